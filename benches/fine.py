"""Fine-step bench: the interpolator between two coarse taps, in every band and at every weight."""

import argparse
import pathlib
import sys

import numpy as np

from ginstrobe import measure, spice

BLOCKS = ["fine_interp", "coarse_cell", "bias_gen", "clk_mux", "replica", "sa_flop"]
BANDS = (0, 1, 2, 3)
WEIGHTS = 9
CYCLES_PER_WEIGHT = 3
# the bias and the taps settle over these first cycles, which are not measured
WARMUP_CYCLES = 2
PERIOD = 2.5e-9
START = 0.5e-9
# 0-100 % time of a 40 ps 20-80 % ramp
RAMP = 40e-12 / 0.6
# weights move this long before a source rise, while every tap is low
WEIGHT_LEAD = 0.2e-9
WEIGHT_RAMP = 30e-12
# the last two cycles of a weight must agree this closely, or the table is not settled
SETTLE_TOLERANCE = 0.5e-12
# largest time step; edges get finer steps from the truncation-error control
MAX_STEP = 10e-12


def edge_delays(source, output, period):
    """Delay from each source edge to the output edge of the same index.

    The two lists must hold equally many edges and every delay must lie inside (0, period), so a
    missing, extra or runt output edge fails instead of shifting the pairing."""
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if source.size == 0:
        raise measure.MeasureError("no source edges")
    if source.size != output.size:
        raise measure.MeasureError(f"{source.size} source edges against {output.size} output edges")
    delays = output - source
    if not np.all((delays > 0) & (delays < period)):
        raise measure.MeasureError("an output edge lies outside the cycle of its source edge")
    return delays


def settled_table(delays, weights, cycles, tolerance=SETTLE_TOLERANCE):
    """Delay of the last cycle at each weight, from a run that holds every weight for `cycles` cycles."""
    delays = np.asarray(delays, dtype=float)
    if cycles < 2:
        raise measure.MeasureError("two or more cycles a weight are needed to see settling")
    if delays.size != weights * cycles:
        raise measure.MeasureError(f"{delays.size} delays, expected {weights} weights x {cycles} cycles")
    by_weight = delays.reshape(weights, cycles)
    drift = np.abs(by_weight[:, -1] - by_weight[:, -2])
    if np.any(drift > tolerance):
        worst_weight = int(np.argmax(drift))
        raise measure.MeasureError(f"delay at weight {worst_weight} still moves by {drift.max() * 1e12:.2f} ps")
    return by_weight[:, -1]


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


def clock_pwl(vdd, cycles):
    points = [(0.0, 0.0)]
    for n in range(cycles):
        rise = START + n * PERIOD
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + RAMP, vdd), (fall, vdd), (fall + RAMP, 0.0)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def weight_pwl(vdd, unit):
    # unit k takes the odd tap from weight k+1 on
    switch = START + (WARMUP_CYCLES + (unit + 1) * CYCLES_PER_WEIGHT) * PERIOD - WEIGHT_LEAD
    return f"0 0 {switch:.6g} 0 {switch + WEIGHT_RAMP:.6g} {vdd:.6g}"


def deck(band, vdd, header, netlist):
    cycles = WARMUP_CYCLES + WEIGHTS * CYCLES_PER_WEIGHT
    stop = START + cycles * PERIOD + 0.5e-9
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
        f"VCK ck_src vss pwl({clock_pwl(vdd, cycles)})",
        "RCK ck_src ck_in 50",
        "",
        "* two coarse cells make taps t0 and t1, each loaded like a line tap",
        "Xbias vdd nbias pbias vdd vss bias_gen",
        "XcellA ck_in t0 vdd b0 b1 nbias pbias vdd vss coarse_cell",
        "XcellB t0 t1 vdd b0 b1 nbias pbias vdd vss coarse_cell",
        "XcellC t1 t2_load vdd b0 b1 nbias pbias vdd vss coarse_cell",
        "XcellD t2_load t3_load vdd b0 b1 nbias pbias vdd vss coarse_cell",
        "Xsampler t0 vss q0 vdd vss sa_flop",
        "Xsampler_dummy t1 vss vdd vss sa_flop_dummy",
        "Xsampler_next t2_load vss q1 vdd vss sa_flop",
        "XCnext t3_load vss cparasitic c=5f",
        "",
        "* interpolator, even select on t0 and odd select on t1",
        f"Xfine {taps}",
        f"+ {even_selects}",
        f"+ {odd_selects}",
        f"+ {weights}",
        "+ b0 b1 out vdd vss fine_interp",
        "",
        "* thermometer weight, stepped while every tap is low",
    ]
    lines += [f"VW{k} w{k} vss pwl({weight_pwl(vdd, k)})" for k in range(8)]
    lines += [
        "",
        "* output loads: out_mux and rep_src inputs, retiming flop clock, wire",
        "Xout_mux out vss vss dll_clk vdd vss clk_mux",
        "Xrep_src out vss vss rep_in vdd vss clk_mux",
        "XCtree dll_clk vss cparasitic c=20f",
        "Xreplica rep_in padp padn vdd vss replica",
        "XCflop out vss cparasitic c=3f",
        "XCwire out vss cparasitic c=10f",
        "",
        f".tran 1p {stop:.6g} 0 {MAX_STEP:.3g}",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata fine_b{band}.txt v(ck_in) v(t0) v(t1) v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_band(path, vdd):
    data = spice.read_wrdata(path, ["ck_in", "t0", "t1", "out"])
    t = data["time"]
    half = vdd / 2
    result = {}
    for edge in ("rise", "fall"):
        source = measure.crossings(t, data["ck_in"], half, edge)
        output = measure.crossings(t, data["out"], half, edge)
        delays = edge_delays(source, output, PERIOD)[WARMUP_CYCLES:]
        result[edge] = settled_table(delays, WEIGHTS, CYCLES_PER_WEIGHT)
    first = measure.crossings(t, data["t0"], half, "rise")
    second = measure.crossings(t, data["t1"], half, "rise")
    result["spacing"] = float(np.median(edge_delays(first, second, PERIOD)))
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

    rising, falling, spacing = {}, {}, {}
    for band in BANDS:
        spice.run(deck(band, vdd, header, netlist), folder, name=f"fine_b{band}")
        result = measure_band(folder / f"fine_b{band}.txt", vdd)
        rising[band], falling[band], spacing[band] = result["rise"], result["fall"], result["spacing"]

    figures = band_figures(rising)
    figures.update(band_figures(falling, prefix="fall_"))
    for band in BANDS:
        figures[f"tap_spacing_b{band}_ps"] = spacing[band] * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    if args.plot:
        plot(args.plot, rising, corner_name)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"fine bench failed: {error}", file=sys.stderr)
        sys.exit(1)
