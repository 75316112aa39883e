"""Duty aligner bench: falling-edge delay at every code, and the rising delay over codes."""

import argparse
import pathlib
import resource
import sys

import numpy as np

from ginstrobe import delaytable, measure, spice

BLOCKS = ["duty_adj", "fine_interp", "coarse_cell", "bias_gen", "clk_mux", "sa_flop"]
BITS = 5
CODES = 2 ** BITS
FREQUENCY = 600e6
CYCLES_PER_CODE = 2
# the coarse cells settle from the operating point over these cycles, which are not measured
WARMUP_CYCLES = 3
START = 0.5e-9
# 0-100 % time of a 40 ps 20-80 % ramp
RAMP = 40e-12 / 0.6
# code register: clock-to-output delay and output edge
REGISTER_DELAY = 50e-12
REGISTER_EDGE = 30e-12
# the last two cycles at code 0 must agree this closely, or the bench has not settled
SETTLE_TOLERANCE = 0.5e-12
# estimated load of the tap after t1
TAP_LOAD = 20e-15
STEPS_PER_CYCLE = 250


# Measurement

def code_figures(rising, falling):
    """Figures of the falling-delay table and the rising delay, both in code order (seconds)."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.shape != falling.shape or rising.ndim != 1 or rising.size < 2:
        raise measure.MeasureError("rising and falling tables of equal length, two or more codes, are needed")
    if not (np.all(np.isfinite(rising)) and np.all(np.isfinite(falling))):
        raise measure.MeasureError("a delay is not finite")
    steps, mean, low, high = measure.step_table(falling)
    skew = falling - rising
    return {
        "rise_delay_ps": float(rising.mean()) * 1e12,
        "rise_spread_ps": float(np.ptp(rising)) * 1e12,
        "fall_range_ps": float(falling[-1] - falling[0]) * 1e12,
        "step_mean_ps": mean * 1e12,
        "step_min_ps": float(steps.min()) * 1e12,
        "step_max_ps": float(steps.max()) * 1e12,
        "step_min_ratio": low,
        "step_max_ratio": high,
        "monotonic": int(bool(np.all(steps > 0))),
        "skew_lowest_ps": float(skew[0]) * 1e12,
        "skew_highest_ps": float(skew[-1]) * 1e12,
    }


# Deck

def code_pwl(vdd, bit, period):
    """Next-code bit: code k is set up at the source's falling edge in the last cycle of code k - 1,
    and the register passes it on at the next rising edge of the aligner's input."""
    points = [(0.0, 0.0)]
    level = 0.0
    for code in range(1, CODES):
        new = vdd if (code >> bit) & 1 else 0.0
        if new == level:
            continue
        setup = START + (WARMUP_CYCLES + code * CYCLES_PER_CODE - 1) * period + period / 2
        points += [(setup, level), (setup + RAMP, new)]
        level = new
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def code_register(vdd, period):
    """Code register clocked by the rising edge of the aligner's input, between the code sources and d0..d4."""
    bits = range(BITS)
    lines = [f"VN{k} next{k} vss pwl({code_pwl(vdd, k, period)})" for k in bits]
    lines += [
        f"Aadc [ck_out {' '.join(f'next{k}' for k in bits)}] [ck_out_d {' '.join(f'next{k}_d' for k in bits)}] register_in",
    ]
    lines += [f"Aflop{k} next{k}_d ck_out_d NULL NULL d{k}_d NULL register_flop" for k in bits]
    lines += [
        f"Adac [{' '.join(f'd{k}_d' for k in bits)}] [{' '.join(f'd{k}' for k in bits)}] register_out",
        f".model register_in adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12)",
        f".model register_flop d_dff(clk_delay={REGISTER_DELAY:.6g} set_delay=1e-12 reset_delay=1e-12"
        " rise_delay=1e-12 fall_delay=1e-12)",
        f".model register_out dac_bridge(out_low=0 out_high={vdd:.6g} t_rise={REGISTER_EDGE:.6g}"
        f" t_fall={REGISTER_EDGE:.6g})",
    ]
    return lines


def deck(vdd, header, netlist, period):
    cycles = WARMUP_CYCLES + CODES * CYCLES_PER_CODE
    stop = START + (cycles + 0.5) * period
    taps = " ".join(["t0", "t1"] + ["vss"] * 15)
    lines = [
        "* duty aligner over its codes, band 0",
        f".include {header}",
        f".include {netlist}",
        ".options method=trap",
        "",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "",
        "* clock from a 50 ohm source, 40 ps 20-80 % edges",
        f"VCK ck_src vss pwl({delaytable.clock_pwl(vdd, cycles, period, START, RAMP)})",
        "RCK ck_src ck_in 50",
        "",
        "* two coarse cells and the interpolator at weight 0 make ck_out with its own edges",
        "Xbias vdd nbias pbias vdd vss bias_gen",
        "XcellA ck_in t0 vdd vss vss nbias pbias vdd vss coarse_cell",
        "XcellB t0 t1 vdd vss vss nbias pbias vdd vss coarse_cell",
        "XcellC t1 t2 vdd vss vss nbias pbias vdd vss coarse_cell",
        "XCW0 t0 vss cparasitic c=2.5f",
        "XCW1 t1 vss cparasitic c=2.5f",
        "Xsampler t0 vss q0 vdd vss sa_flop",
        "Xsampler_dummy t1 vss vdd vss sa_flop_dummy",
        f"XCt2 t2 vss cparasitic c={TAP_LOAD * 1e15:g}f",
        f"Xfine {taps}",
        "+ " + " ".join(["vdd"] + ["vss"] * 8),
        "+ " + " ".join(["vdd"] + ["vss"] * 7),
        "+ " + " ".join(["vss"] * 8),
        "+ vss vss ck_out vdd vss fine_interp",
        "* code retiming flop clock and wire",
        "XCretime ck_out vss cparasitic c=4f",
        "",
        "* aligner and its code register",
        f"Xadj ck_out {' '.join(f'd{k}' for k in range(BITS))} aligned vdd vss duty_adj",
    ]
    lines += code_register(vdd, period)
    lines += [
        "",
        "* loads: out_mux and rep_src inputs, the tree input and the replica's first stage",
        "Xout_mux aligned vss vss dll_clk vdd vss clk_mux",
        "Xrep_src aligned vss vss rep_in vdd vss clk_mux",
        "XCtree dll_clk vss cparasitic c=20f",
        "XCreplica rep_in vss cparasitic c=10f",
        "",
        f".tran 1p {stop:.6g} 0 {period / STEPS_PER_CYCLE:.3g}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata duty.txt v(ck_out) v(aligned)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_run(path, vdd, period):
    data = spice.read_wrdata(path, ["ck_out", "aligned"])
    t = data["time"]
    tables = {}
    for edge in ("rise", "fall"):
        source = measure.crossings(t, data["ck_out"], vdd / 2, edge)
        output = measure.crossings(t, data["aligned"], vdd / 2, edge)
        delays = delaytable.edge_delays(source, output, period)
        tables[edge] = delaytable.settled_table(delays, CODES, CYCLES_PER_CODE, WARMUP_CYCLES, SETTLE_TOLERANCE)
    return tables


def plot(path, rising, falling, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot(range(CODES), np.asarray(falling) * 1e12, marker="o", markersize=3, label="falling")
    axes.plot(range(CODES), np.asarray(rising) * 1e12, marker="o", markersize=3, label="rising")
    axes.set_xlabel("duty code")
    axes.set_ylabel("delay, ck_out to aligned (ps)")
    axes.set_title(f"duty bench, schematic, {corner_name} corner", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the delay tables to this PNG")
    args = parser.parse_args(argv)

    corner_name, vdd, _ = spice.corner()
    folder = spice.run_folder("build/duty")
    header = spice.header_path(folder)
    netlist = spice.netlist_path(folder, BLOCKS)
    period = 1 / FREQUENCY

    spice.run(deck(vdd, header, netlist, period), folder, name="duty")
    tables = measure_run(folder / "duty.txt", vdd, period)
    figures = code_figures(tables["rise"], tables["fall"])
    for code in range(CODES):
        figures[f"fall_delay_c{code}_ps"] = tables["fall"][code] * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")

    if args.plot:
        plot(args.plot, tables["rise"], tables["fall"], corner_name)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
