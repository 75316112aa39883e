"""Coarse-line bench: loop delay of the forward path per band and code, band reach and overlap, fast-lock offsets."""

import argparse
import csv
import math
import pathlib
import sys

import numpy as np

from ginstrobe import measure, spice

BLOCKS = ["coarse_cell", "bias_gen", "ck_rx", "ck_buf", "clk_mux", "fine_interp", "sa_flop", "replica"]
BANDS = (0, 1, 2, 3)
CODES = 17
FREQUENCIES = (400e6, 600e6)
# the delay table is taken at the lowest loop frequency: at 600 MHz the slowest band no longer settles
# between edges (its pad delay alternates by up to 37 ps from cycle to cycle), and it is not used there
TABLE_FREQUENCY = 400e6
START = 1e-9
# 0-100 % time of a 40 ps 20-80 % ramp
RAMP = 40e-12 / 0.6
CK_LOW, CK_HIGH = 0.35, 0.85
CYCLES_PER_CODE = 3
WARMUP_CYCLES = 2
CONTROL_RAMP = 30e-12
# pad edges count for a code from this long after its selects move until this long after the next move,
# so every counted edge passed the interpolator while the code was steady
WINDOW_OPEN = 1.8e-9
WINDOW_CLOSE = 0.4e-9
# the last two counted edges of one code must agree this closely, or the table is not settled; at 50
# steps a cycle the edge times scatter by up to about 15 ps at 400 MHz, and the first edge after a code
# change can still move
SETTLE_TOLERANCE = 20e-12
# measure mode: time for the replica path and the whole line to refill after a band change
MEASURE_SETTLE = 12e-9
READINGS = 2
STEPS_PER_CYCLE = 50


# Delay table

def select_pattern(code):
    """Even select, odd select and odd weight (0..8) that put the interpolator output on tap `code`."""
    if not 0 <= code < CODES:
        raise measure.MeasureError(f"code {code} outside 0..{CODES - 1}")
    if code % 2 == 0:
        return code // 2, min(code // 2, 7), 0
    return (code + 1) // 2, (code - 1) // 2, 8


def residues(source, output, period):
    """Delay of each output edge after the latest source edge, in [0, period)."""
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if source.size == 0 or output.size == 0:
        raise measure.MeasureError("no edges to pair")
    index = np.searchsorted(source, output, side="right") - 1
    if np.any(index < 0):
        raise measure.MeasureError("an output edge comes before the first source edge")
    delays = output - source[index]
    if np.any(delays >= period * 1.001):
        raise measure.MeasureError("source edges are missing: an output edge lies a period past its source")
    return delays


def settled_residue(values, tolerance=SETTLE_TOLERANCE):
    """Mean delay of the last two counted edges of a code, which must agree."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise measure.MeasureError(f"{values.size} counted edges, two or more are needed")
    last = values[-2:]
    if np.ptp(last) > tolerance:
        raise measure.MeasureError(f"the last counted edges differ by {np.ptp(last) * 1e12:.2f} ps, the code is not settled")
    return float(last.mean())


def unwrap_table(first_delay, code_residues, period):
    """Whole delays from per-code residues (code order), given the whole delay of code 0's first edge.

    Neighbouring codes differ by less than half a period, which sets the number of periods."""
    code_residues = np.asarray(code_residues, dtype=float)
    if code_residues.ndim != 1 or code_residues.size < 2 or not np.all(np.isfinite(code_residues)):
        raise measure.MeasureError("residues must be a finite list of two or more codes")
    if not math.isfinite(first_delay) or first_delay <= 0:
        raise measure.MeasureError("the first delay must be positive")
    turns = round((first_delay - code_residues[0]) / period)
    delays = [code_residues[0] + turns * period]
    for value in code_residues[1:]:
        step = (value - delays[-1]) % period
        if step >= period / 2:
            step -= period
        delays.append(delays[-1] + step)
    return np.array(delays)


def mean_step(delays):
    delays = _table(delays)
    return (delays[-1] - delays[0]) / (delays.size - 1)


def _table(delays):
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size != CODES or not np.all(np.isfinite(delays)):
        raise measure.MeasureError(f"a band table needs {CODES} finite delays")
    if delays[-1] <= delays[0]:
        raise measure.MeasureError("a band table must end above its start")
    return delays


def _tables(tables):
    if not tables:
        raise measure.MeasureError("no band tables")
    return {band: _table(tables[band]) for band in sorted(tables)}


def reach(tables, frequency):
    """Largest, over bands and N, of the smaller margin by which N / frequency lies inside a band's range."""
    if frequency <= 0:
        raise measure.MeasureError("frequency must be positive")
    period = 1 / frequency
    best = -math.inf
    for delays in _tables(tables).values():
        low, high = delays[0], delays[-1]
        for turns in range(1, int(high / period) + 2):
            target = turns * period
            best = max(best, min(target - low, high - target))
    return best


def overlap_steps(tables):
    """Smallest, over adjacent bands, of (longest of band b - shortest of band b+1) over the step of band b+1."""
    tables = _tables(tables)
    bands = sorted(tables)
    if len(bands) < 2:
        raise measure.MeasureError("overlap needs two or more bands")
    return min((tables[low][-1] - tables[high][0]) / mean_step(tables[high])
               for low, high in zip(bands, bands[1:]))


def lock_code(delays, period):
    """Smallest N the band reaches and the fractional code at which its delay equals N periods, or None."""
    delays = _table(delays)
    if period <= 0:
        raise measure.MeasureError("period must be positive")
    turns = math.ceil(delays[0] / period)
    target = turns * period
    if target > delays[-1]:
        return None
    for code in range(CODES - 1):
        low, high = delays[code], delays[code + 1]
        if low <= target <= high and high > low:
            return turns, code + (target - low) / (high - low)
    raise measure.MeasureError("the band table is not monotonic where it crosses N periods")


# Fast lock

def encoder_estimate(bits):
    """Lock tap estimate from the samplers on taps 2, 4 .. 16: the tap 2j before the first 1-to-0 step, plus one.

    Leading zeros are skipped, since a tap more than half a period short of the lock point reads 0 too.
    None when there is no step inside the line."""
    bits = [int(bit) for bit in bits]
    if len(bits) != 8 or any(bit not in (0, 1) for bit in bits):
        raise measure.MeasureError("eight sampler bits of 0 or 1 are needed")
    for index in range(7):
        if bits[index] == 1 and bits[index + 1] == 0:
            return 2 * index + 3
    return None


def offset(estimate, lock):
    """Offset register value: estimate less the true lock code, rounded half up to whole coarse steps."""
    if not (math.isfinite(estimate) and math.isfinite(lock)):
        raise measure.MeasureError("estimate and lock code must be finite")
    return math.floor(estimate - lock + 0.5)


# Decks

def clock_pwl(period, cycles, low, high, invert=False):
    first, second = (high, low) if invert else (low, high)
    points = [(0.0, first)]
    for n in range(cycles):
        rise = START + n * period
        fall = rise + period / 2
        points += [(rise, first), (rise + RAMP, second), (fall, second), (fall + RAMP, first)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def step_pwl(levels, times):
    """Levels held from t=0 and switched at the given times, with a short ramp."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times):
        points += [(time, points[-1][1]), (time + CONTROL_RAMP, level)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def code_levels(vdd, codes):
    """Per control source, its level for each code in turn."""
    levels = {}
    for code in codes:
        even, odd, weight = select_pattern(code)
        for index in range(9):
            levels.setdefault(f"se{index}", []).append(vdd if index == even else 0.0)
        for index in range(8):
            levels.setdefault(f"so{index}", []).append(vdd if index == odd else 0.0)
            levels.setdefault(f"w{index}", []).append(vdd if index < weight else 0.0)
    return levels


def deck(title, vdd, header, netlist, period, cycles, meas, band_levels, code_sources, probes, output):
    taps = " ".join(f"t{i}" for i in range(1, 17))
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {spice.ROOT / 'blocks' / 'coarse_line.spice'}",
        ".options method=trap",
        "* the trim capacitors of disabled bands have floating bottom plates, which the operating point needs tied",
        ".options rshunt=1e12",
        "",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "",
        "* CK from two 50 ohm sources, 40 ps 20-80 % edges",
        f"VCKP ckp_src vss pwl({clock_pwl(period, cycles, CK_LOW, CK_HIGH)})",
        f"VCKN ckn_src vss pwl({clock_pwl(period, cycles, CK_LOW, CK_HIGH, invert=True)})",
        "RCKP ckp_src ck_p 50",
        "RCKN ckn_src ck_n 50",
        "",
        "* modes and codes, static logic levels",
        "VRXEN rx_en vss {vdd}",
        "VBIASEN bias_en vss {vdd}",
        "VLINEEN line_en vss {vdd}",
        f"VMEAS meas vss {vdd if meas else 0}",
        f"VB0 b0 vss pwl({band_levels[0]})",
        f"VB1 b1 vss pwl({band_levels[1]})",
    ]
    lines += [f"V{name.upper()} {name} vss pwl({text})" for name, text in code_sources.items()]
    lines += [
        "",
        "* receivers and clock buffer, equal loads on both receivers",
        "Xrx ck_p ck_n rx_en ckr vdd vss ck_rx",
        "Xrx_copy padp padn rx_en fbr vdd vss ck_rx",
        "Xbuf ckr ck_logic vdd vss ck_buf",
        "Xbuf_dummy fbr vdd vss ck_buf_dummy",
        "Xmux_dummy vss fbr vss mux_dummy_y vdd vss clk_mux",
        "* detector inputs, estimated from its ref and fb gates",
        "XCref ckr vss cparasitic c=8f",
        "XCfb fbr vss cparasitic c=8f",
        "",
        "* line source, bias and line",
        "Xline_src ckr fbr meas t0 vdd vss clk_mux",
        "Xbias bias_en nbias pbias vdd vss bias_gen",
        f"Xline t0 line_en b0 b1 nbias pbias {taps} vdd vss coarse_line",
        "",
        "* samplers on even taps, dummies on odd taps",
    ]
    # the samplers are clocked only in measure mode; otherwise their clock is gated, as in the chip
    sampler_clock = "ck_logic" if meas else "vss"
    lines += [f"Xsa{j} t{2 * j + 2} {sampler_clock} q{j} vdd vss sa_flop" for j in range(8)]
    lines += [f"Xsa_dummy{j} t{2 * j + 1} {sampler_clock} vdd vss sa_flop_dummy" for j in range(8)]
    lines += [
        "XClogic ck_logic vss cparasitic c=6f",
        "",
        "* interpolator, output mux and replica",
        "Xfine t0 " + taps,
        "+ " + " ".join(f"se{i}" for i in range(9)),
        "+ " + " ".join(f"so{i}" for i in range(8)),
        "+ " + " ".join(f"w{i}" for i in range(8)),
        "+ b0 b1 ck_out vdd vss fine_interp",
        "Xout_mux ck_out vss vss dll_clk vdd vss clk_mux",
        "XCtree dll_clk vss cparasitic c=20f",
        "XCretime ck_out vss cparasitic c=4f",
        "Xrep_src ck_out ckr meas rep_in vdd vss clk_mux",
        "Xreplica rep_in padp padn vdd vss replica",
        "",
        f".tran 1p {START + cycles * period:.6g} 0 {period / STEPS_PER_CYCLE:.4g}",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata {output} " + " ".join(f"v({probe})" for probe in probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def table_deck(band, vdd, header, netlist):
    period = 1 / TABLE_FREQUENCY
    cycles = WARMUP_CYCLES + CODES * CYCLES_PER_CODE + 1
    switches = [START + (WARMUP_CYCLES + code * CYCLES_PER_CODE) * period + period / 4 for code in range(1, CODES)]
    sources = {name: step_pwl(levels, switches) for name, levels in code_levels(vdd, range(CODES)).items()}
    bits = [step_pwl([vdd if band & (1 << bit) else 0.0], []) for bit in (0, 1)]
    text = deck(f"coarse line delay table, band {band}", vdd, header, netlist, period, cycles, False, bits,
                sources, ["ck_p", "ck_n", "padp", "padn"], f"table_b{band}.txt")
    return text, [0.0] + switches


def measure_deck(frequency, vdd, header, netlist):
    period = 1 / frequency
    per_band = math.ceil(MEASURE_SETTLE / period) + READINGS
    cycles = len(BANDS) * per_band + 1
    switches = [START + index * per_band * period + period / 4 for index in range(1, len(BANDS))]
    bits = [step_pwl([vdd if band & (1 << bit) else 0.0 for band in BANDS], switches) for bit in (0, 1)]
    sources = {name: step_pwl(levels, []) for name, levels in code_levels(vdd, [0]).items()}
    probes = ["ck_logic"] + [f"t{2 * j + 2}" for j in range(8)]
    name = f"measure_{frequency / 1e6:.0f}"
    text = deck(f"coarse line in measure mode, {frequency / 1e6:.0f} MHz", vdd, header, netlist, period, cycles,
                True, bits, sources, probes, f"{name}.txt")
    ends = switches + [START + cycles * period]
    return text, name, ends


# Measurement

def table_from_run(path, switches, period):
    data = spice.read_wrdata(path, ["ck_p", "ck_n", "padp", "padn"])
    t = data["time"]
    tables = {}
    for edge in ("rise", "fall"):
        source = measure.differential_crossings(t, data["ck_p"], data["ck_n"], edge)
        pad = measure.differential_crossings(t, data["padp"], data["padn"], edge)
        if source.size == 0 or pad.size == 0:
            raise measure.MeasureError(f"no {edge} edges at the pins or the pads")
        if pad[0] < source[0]:
            raise measure.MeasureError(f"a pad {edge} edge comes before the first CK edge")
        code_residues, scatter = [], []
        for code, switch in enumerate(switches):
            # code 0 holds from the start, so its window opens after the first cycle instead
            open_ = max(switch, START + WARMUP_CYCLES * period) + WINDOW_OPEN
            close = switches[code + 1] + WINDOW_CLOSE if code + 1 < len(switches) else source[-1] + period
            counted = pad[(pad > open_) & (pad < close)]
            values = residues(source, counted, period)
            code_residues.append(settled_residue(values))
            scatter.append(float(np.ptp(values[-2:])))
        tables[edge] = unwrap_table(pad[0] - source[0], code_residues, period)
        tables[f"{edge}_scatter"] = max(scatter)
    return tables


def readings_from_run(path, ends, vdd):
    names = ["ck_logic"] + [f"t{2 * j + 2}" for j in range(8)]
    data = spice.read_wrdata(path, names)
    t = data["time"]
    reference = measure.crossings(t, data["ck_logic"], vdd / 2, "rise")
    readings = []
    for end in ends:
        edges = reference[reference < end][-READINGS:]
        if edges.size < READINGS:
            raise measure.MeasureError("too few reference edges in a band of the measure run")
        words = [tuple(int(np.interp(edge, t, data[name]) > vdd / 2) for name in names[1:]) for edge in edges]
        if len(set(words)) != 1:
            raise measure.MeasureError(f"sampler readings differ between cycles: {words}")
        readings.append(words[0])
    return readings


def write_csv(path, rising, falling):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "delay_rise_ps", "delay_fall_ps"])
        for band in sorted(rising):
            for code in range(CODES):
                writer.writerow([band, code, f"{rising[band][code] * 1e12:.2f}", f"{falling[band][code] * 1e12:.2f}"])


def plot(path, tables, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    for band in sorted(tables):
        axes.plot(range(CODES), np.asarray(tables[band]) * 1e9, marker="o", markersize=3, label=f"band {band}")
    top = max(np.max(delays) for delays in tables.values()) * 1e9
    for frequency, style in zip(FREQUENCIES, (":", "--")):
        turns = 1
        while turns / frequency * 1e9 <= top:
            axes.axhline(turns / frequency * 1e9, color="grey", linestyle=style, linewidth=0.8)
            turns += 1
        axes.plot([], [], color="grey", linestyle=style, linewidth=0.8, label=f"N/F, {frequency / 1e6:.0f} MHz")
    axes.set_xlabel("coarse code")
    axes.set_ylabel("loop delay, CK pins to pads (ns)")
    axes.set_title(f"coarse bench, schematic, {corner_name} corner, CK at {TABLE_FREQUENCY / 1e6:.0f} MHz",
                   fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the rising-edge delay table to this PNG")
    args = parser.parse_args(argv)

    corner_name, vdd, _ = spice.corner()
    folder = spice.run_folder("build/coarse")
    header = spice.header_path(folder)
    netlist = spice.netlist_path(folder, BLOCKS)
    period = 1 / TABLE_FREQUENCY

    rising, falling, scatter = {}, {}, []
    for band in BANDS:
        text, switches = table_deck(band, vdd, header, netlist)
        spice.run(text, folder, name=f"table_b{band}")
        tables = table_from_run(folder / f"table_b{band}.txt", switches, period)
        rising[band], falling[band] = tables["rise"], tables["fall"]
        scatter += [tables["rise_scatter"], tables["fall_scatter"]]
    write_csv(folder / "coarse_delay.csv", rising, falling)

    figures = {}
    for band in BANDS:
        for code in range(CODES):
            figures[f"delay_b{band}_c{code}_ps"] = rising[band][code] * 1e12
    for band in BANDS:
        figures[f"step_b{band}_ps"] = mean_step(rising[band]) * 1e12
    figures["table_scatter_max_ps"] = max(scatter) * 1e12
    figures["fall_skew_max_ps"] = max(float(np.max(np.abs(falling[band] - rising[band]))) for band in BANDS) * 1e12
    for frequency in FREQUENCIES:
        figures[f"reach_{frequency / 1e6:.0f}_ps"] = reach(rising, frequency) * 1e12
    figures["overlap_steps"] = overlap_steps(rising)

    for frequency in FREQUENCIES:
        text, name, ends = measure_deck(frequency, vdd, header, netlist)
        spice.run(text, folder, name=name)
        readings = readings_from_run(folder / f"{name}.txt", ends, vdd)
        for band, bits in zip(BANDS, readings):
            megahertz = f"{frequency / 1e6:.0f}"
            found = lock_code(rising[band], 1 / frequency)
            estimate = encoder_estimate(bits)
            print(f"band {band} at {megahertz} MHz: samplers {''.join(map(str, bits))}, estimate {estimate}, "
                  f"lock {'none' if found is None else f'{found[1]:.2f} at N {found[0]}'}", file=sys.stderr)
            if found is None or estimate is None:
                continue
            figures[f"lock_code_b{band}_{megahertz}"] = found[1]
            figures[f"offset_b{band}_{megahertz}"] = offset(estimate, found[1])

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")

    if args.plot:
        plot(args.plot, rising, corner_name)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"coarse bench failed: {error}", file=sys.stderr)
        sys.exit(1)
