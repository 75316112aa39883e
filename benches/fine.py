"""Fine-step bench: the interpolator between two coarse taps, in every band and at every weight."""

import argparse
import pathlib
import resource
import sys

import numpy as np

from ginstrobe import delaytable, measure, spice

BLOCKS = ["fine_interp", "coarse_cell", "bias_gen", "clk_mux", "sa_flop", "duty_adj"]
BANDS = (0, 1, 2, 3)
WEIGHTS = 9
CYCLES_PER_WEIGHT = 2
# the coarse cells settle from the operating point over these cycles, which are not measured; with two,
# band 3 at 400 MHz still moved by 1.2 ps between the cycles at weight 0 at the slow corner
WARMUP_CYCLES = 3
# CK per band and corner, in MHz: the highest at which band search picks the band, which is where
# its mixer must settle. None marks a band that band search never picks at that corner, and it runs
# at the lowest CK. From pick_max_mhz_b0..3 of the coarse bench (schematic, signoff sim at each
# corner) on the blocks of commit bca07c7, and at typical and fast again with the duty aligner in the
# forward path; refill it when the line, the samplers, the offsets or the forward path change.
BAND_CLOCK_MHZ = {
    "typical": (600, 415, None, None),
    "slow": (600, None, None, None),
    "fast": (600, 520, 470, 450),
    # crossings of the specification's ranges, from the coarse bench at each (schematic, commit 0b25f5e)
    "fast_hot": (600, 480, 450, 435),
    "slow_bcs": (600, None, None, None),
    "slow_cold": (600, None, None, None),
}
LOWEST_CLOCK_MHZ = 400
# duty aligner code, its mid-code as at reset
DUTY_CODE = 16
START = 0.5e-9
# 0-100 % time of a 40 ps 20-80 % ramp
RAMP = 40e-12 / 0.6
# weight register: clock-to-output delay and output edge
REGISTER_DELAY = 50e-12
REGISTER_EDGE = 30e-12
# the last two cycles of weight 0 must agree this closely, or the bench has not settled
SETTLE_TOLERANCE = 0.5e-12
# estimated load of the tap after t1
TAP_LOAD = 20e-15
# Largest time step as a fraction of the period (10 ps at 400 MHz). With 20 ps at 400 MHz, repeated
# cycles of one weight disagreed by up to 0.4 ps at the fast corner.
STEPS_PER_CYCLE = 250


def band_figures(tables, prefix=""):
    """Step figures from per-band delay tables (seconds, in weight order), keyed by band number."""
    if not tables:
        raise measure.MeasureError("no band tables")
    figures = {}
    lows, highs = [], []
    for band in sorted(tables):
        _, mean, low, high = measure.step_table(tables[band])
        figures[f"{prefix}mean_step_b{band}_ps"] = mean * 1e12
        figures[f"{prefix}min_ratio_b{band}"] = low
        figures[f"{prefix}max_ratio_b{band}"] = high
        lows.append(low)
        highs.append(high)
    figures[f"{prefix}step_min_ratio"] = measure.worst(lows, key=min)
    figures[f"{prefix}step_max_ratio"] = measure.worst(highs, key=max)
    lowest = min(tables)
    figures[f"{prefix}mean_step_lowest_band_ps"] = figures[f"{prefix}mean_step_b{lowest}_ps"]
    return figures


def band_clock(corner_name, band, table=BAND_CLOCK_MHZ):
    """CK for a band at a corner in Hz, and whether band search picks the band there."""
    if corner_name not in table:
        raise measure.MeasureError(f"no band clock for the {corner_name} corner")
    megahertz = table[corner_name][band]
    if megahertz is None:
        return LOWEST_CLOCK_MHZ * 1e6, False
    if not LOWEST_CLOCK_MHZ <= megahertz <= 600:
        raise measure.MeasureError(f"band {band} clock of {megahertz} MHz lies outside 400 to 600 MHz")
    return megahertz * 1e6, True


def weight_pwl(vdd, unit, period):
    # Unit k takes the odd tap from weight k+1 on. The new code is set up at the source's falling
    # edge in the last cycle of the weight before, and the register passes it on at out's fall.
    cycle = WARMUP_CYCLES + (unit + 1) * CYCLES_PER_WEIGHT - 1
    setup = START + cycle * period + period / 2
    return f"0 0 {setup:.9g} 0 {setup + RAMP:.9g} {vdd:.6g}"


def weight_register(vdd, period):
    """Code register clocked by out's falling edge, as in the core, between the code sources and w0..w7."""
    units = range(8)
    digital_in = " ".join(f"next{k}_d" for k in units)
    next_codes = " ".join(f"next{k}" for k in units)
    lines = [f"VN{k} next{k} vss pwl({weight_pwl(vdd, k, period)})" for k in units]
    lines += [
        f"Aadc [out {next_codes}] [out_d {digital_in}] register_in",
        "Aclock out_d clock_n register_clock",
    ]
    lines += [f"Aflop{k} next{k}_d clock_n NULL NULL w{k}_d NULL register_flop" for k in units]
    lines += [
        f"Adac [{' '.join(f'w{k}_d' for k in units)}] [{' '.join(f'w{k}' for k in units)}] register_out",
        f".model register_in adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12)",
        ".model register_clock d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        f".model register_flop d_dff(clk_delay={REGISTER_DELAY:.6g} set_delay=1e-12 reset_delay=1e-12"
        " rise_delay=1e-12 fall_delay=1e-12)",
        f".model register_out dac_bridge(out_low=0 out_high={vdd:.6g} t_rise={REGISTER_EDGE:.6g}"
        f" t_fall={REGISTER_EDGE:.6g})",
    ]
    return lines


def deck(band, vdd, header, netlist, period):
    cycles = WARMUP_CYCLES + WEIGHTS * CYCLES_PER_WEIGHT
    stop = START + (cycles + 0.5) * period
    b0 = vdd if band & 1 else 0.0
    b1 = vdd if band & 2 else 0.0
    taps = " ".join(["t0", "t1"] + ["vss"] * 15)
    even_selects = " ".join(["vdd"] + ["vss"] * 8)
    odd_selects = " ".join(["vdd"] + ["vss"] * 7)
    weights = " ".join(f"w{k}" for k in range(8))
    lines = [
        f"* fine interpolator steps, band {band}",
        f".include {header}",
        f".include {netlist}",
        ".options method=trap",
        "",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VB0 b0 vss {b0}",
        f"VB1 b1 vss {b1}",
        "",
        "* clock from a 50 ohm source, 40 ps 20-80 % edges",
        f"VCK ck_src vss pwl({delaytable.clock_pwl(vdd, cycles, period, START, RAMP)})",
        "RCK ck_src ck_in 50",
        "",
        "* two coarse cells make taps t0 and t1, each loaded like a line tap",
        "Xbias vdd nbias pbias vdd vss bias_gen",
        "XcellA ck_in t0 vdd b0 b1 nbias pbias vdd vss coarse_cell",
        "XcellB t0 t1 vdd b0 b1 nbias pbias vdd vss coarse_cell",
        "XcellC t1 t2 vdd b0 b1 nbias pbias vdd vss coarse_cell",
        "XCW0 t0 vss cparasitic c=2.5f",
        "XCW1 t1 vss cparasitic c=2.5f",
        "Xsampler t0 vss q0 vdd vss sa_flop",
        "Xsampler_dummy t1 vss vdd vss sa_flop_dummy",
        "* t2 carries its tap load as an estimate: next cell, sampler, select input and wire",
        f"XCt2 t2 vss cparasitic c={TAP_LOAD * 1e15:g}f",
        "",
        "* interpolator, even select on t0 and odd select on t1",
        f"Xfine {taps}",
        f"+ {even_selects}",
        f"+ {odd_selects}",
        f"+ {weights}",
        "+ b0 b1 out vdd vss fine_interp",
        "",
        "* thermometer weight through the code register",
    ]
    lines += weight_register(vdd, period)
    lines += [
        "",
        "* output loads: the duty aligner at its mid-code with out_mux and rep_src behind it, retiming flop",
        "* clock, wire",
        *[f"VD{k} d{k} vss {vdd if (DUTY_CODE >> k) & 1 else 0}" for k in range(5)],
        "Xadj out d0 d1 d2 d3 d4 aligned vdd vss duty_adj",
        "Xout_mux aligned vss vss dll_clk vdd vss clk_mux",
        "Xrep_src aligned vss vss rep_in vdd vss clk_mux",
        "XCtree dll_clk vss cparasitic c=20f",
        "XCreplica rep_in vss cparasitic c=10f",
        "XCflop out vss cparasitic c=3f",
        "XCwire out vss cparasitic c=10f",
        "",
        f".tran 1p {stop:.6g} 0 {period / STEPS_PER_CYCLE:.3g}",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata fine_b{band}.txt v(ck_in) v(t0) v(t1) v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_band(path, vdd, period):
    data = spice.read_wrdata(path, ["ck_in", "t0", "t1", "out"])
    t = data["time"]
    half = vdd / 2
    result = {}
    for edge in ("rise", "fall"):
        source = measure.crossings(t, data["ck_in"], half, edge)
        output = measure.crossings(t, data["out"], half, edge)
        delays = delaytable.edge_delays(source, output, period)
        result[edge] = delaytable.settled_table(delays, WEIGHTS, CYCLES_PER_WEIGHT, WARMUP_CYCLES,
                                                SETTLE_TOLERANCE, "weight")
    first = measure.crossings(t, data["t0"], half, "rise")
    second = measure.crossings(t, data["t1"], half, "rise")
    output = measure.crossings(t, data["out"], half, "rise")
    settled_zero = WARMUP_CYCLES + CYCLES_PER_WEIGHT - 1
    result["spacing"] = delaytable.edge_delays(first, second, period)[settled_zero]
    result["tap_to_out"] = delaytable.edge_delays(first, output, period)[settled_zero]
    return result


def plot(path, tables, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for band in sorted(tables):
        delays = np.asarray(tables[band])
        axes.plot(range(WEIGHTS), (delays - delays[0]) * 1e12, marker="o", markersize=3, label=f"band {band}")
    axes.set_xlabel("weight (units on the odd tap)")
    axes.set_ylabel("delay over weight 0 (ps)")
    axes.set_title(f"fine bench, schematic, {corner_name} corner", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the rising-edge delay tables to this PNG")
    args = parser.parse_args(argv)

    corner_name, vdd, _ = spice.corner()
    folder = spice.run_folder("build/fine")
    header = spice.header_path(folder)
    netlist = spice.netlist_path(folder, BLOCKS)

    rising, falling, extra = {}, {}, {}
    for band in BANDS:
        frequency, picked = band_clock(corner_name, band)
        if not picked:
            print(f"# band {band}: band search never picks it at the {corner_name} corner, run at "
                  f"{frequency / 1e6:.0f} MHz")
        extra[f"clock_b{band}_mhz"] = frequency / 1e6
        extra[f"picked_b{band}"] = int(picked)
        spice.run(deck(band, vdd, header, netlist, 1 / frequency), folder, name=f"fine_b{band}")
        result = measure_band(folder / f"fine_b{band}.txt", vdd, 1 / frequency)
        rising[band], falling[band] = result["rise"], result["fall"]
        extra[f"tap_spacing_b{band}_ps"] = result["spacing"] * 1e12
        extra[f"tap_to_out_b{band}_ps"] = result["tap_to_out"] * 1e12

    figures = band_figures(rising)
    figures.update(band_figures(falling, prefix="fall_"))
    figures.update(extra)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")

    if args.plot:
        plot(args.plot, rising, corner_name)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"fine bench failed: {error}", file=sys.stderr)
        sys.exit(1)
