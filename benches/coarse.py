"""Coarse-line bench: loop delay per band and code, band reach and overlap, and band search in measure mode."""

import argparse
import csv
import math
import pathlib
import resource
import sys

import numpy as np

from ginstrobe import coredeck, measure, spice

BLOCKS = ["coarse_cell", "bias_gen", "ck_rx", "ck_buf", "clk_mux", "fine_interp", "sa_flop", "replica", "duty_adj"]
BANDS = (0, 1, 2, 3)
CODES = 17
TAPS = 17
# duty aligner code, its mid-code as at reset
DUTY_CODE = 16
FREQUENCIES = (400e6, 600e6)
TABLE_FREQUENCY = 400e6
START = 0.5e-9
# CK legs swing 0.25 V about half the supply, 40 ps 20-80 % edges
CK_SWING = 0.25
CK_EDGE = 40e-12 / 0.6
# 25 ps: with 35 ps the pad edges moved by up to 5 ps against a run at 25 ps, at the slow corner
MAX_STEP = 25e-12

# Delay table runs
WARMUP_CYCLES = 2
# chain allowance of band 0, and of each later band over the one before it
FIRST_ALLOWANCE = 6e-9
ALLOWANCE_GROWTH = 1.45
# Two successive CK edges must give every code's delay within this share of the band's mean step.
# bias_gen starts at its static operating point and its nodes drift with the line's switching, which
# still lengthens band 3 by 5 to 13 ps an edge at the measured rising edges. The drift left after a
# pair within a twentieth of a step moves no code by more than about a tenth of a step. Falling edges
# drift for longer (18 ps an edge in band 3 at fast), and their table feeds only the fall skew.
EDGE_TOLERANCE_STEPS = {"rise": 0.05, "fall": 0.15}

# Measure-mode runs
READINGS = 2
BAND_RAMP = 30e-12
# A band switch shifts the line's delay for some cycles (by up to 66 ps at tap 16 in band 3 at 600 MHz,
# slow corner), and the windows are shorter than the logic's dwell of 16 CK, so successive cycles of
# the measure path may differ by up to this much. Their spread widens the sampler model's guard.
MEASURE_SPREAD_LIMIT = 100e-12
MEASURE_WARMUP_CYCLES = 2
# the sampler clock runs later in measure mode than in the table runs, under its samplers' load
READ_MARGIN = 0.1e-9
# on the line's delay from the table runs, which a band switch can lengthen for some cycles
LINE_MARGIN = 0.1e-9

# Band search as in the logic: the default offsets (OFFSET_BAND0..3 of dll_ctrl) and the code window
DEFAULT_OFFSETS = (4, -6, 2, 2)
WINDOW = (2, 13)
PICK_GRID_MHZ = range(400, 601, 5)
# a sampler reading whose tap edge lies within this of the sampling instant is not held against
# the model, because the sampler's aperture is not modelled
APERTURE_GUARD = 25e-12


# Edge chains

def follow(start, chain):
    """Edge times along a chain of nodes: each node's first edge after the one before it."""
    times = []
    for edges in chain:
        edges = np.asarray(edges, dtype=float)
        after = edges[edges > start]
        if after.size == 0:
            raise measure.MeasureError("an edge is missing along the chain")
        start = after[0]
        times.append(start)
    return np.array(times)


def table_from_chain(source, pad, taps):
    """Loop delay at every coarse code: CK-to-pad at code 0 plus the tap's delay after tap 0."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (TAPS,) or not np.all(np.isfinite(taps)):
        raise measure.MeasureError(f"a chain needs {TAPS} finite tap times")
    if not source < taps[0] < pad:
        raise measure.MeasureError("tap 0 must lie between the CK edge and the pad edge")
    if np.any(np.diff(taps) <= 0):
        raise measure.MeasureError("tap edges must follow one another along the line")
    return (pad - source) + (taps - taps[0])


def agreed(first, second, tolerance):
    """Mean of two tables from successive CK edges, which must agree within tolerance, and their spread."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise measure.MeasureError("two tables of equal length are needed")
    spread = float(np.max(np.abs(first - second)))
    if not spread <= tolerance:
        raise measure.MeasureError(f"successive CK edges differ by {spread * 1e12:.2f} ps, the line is not settled")
    return (first + second) / 2, spread


def edge_tables(data, vdd, reference_edges):
    """Rising and falling tables from the CK edge indices given per direction, and the worst spread."""
    time_axis = data["time"]
    tables, spreads = {}, []
    for edge in ("rise", "fall"):
        source = measure.differential_crossings(time_axis, data["ck_p"], data["ck_n"], edge)
        pad = measure.differential_crossings(time_axis, data["padp"], data["padn"], edge)
        taps = [measure.crossings(time_axis, data[f"t{k}"], vdd / 2, edge) for k in range(TAPS)]
        found = []
        for index in reference_edges[edge]:
            if index >= source.size:
                raise measure.MeasureError(f"CK {edge} edge {index} is missing")
            tap_times = follow(source[index], taps)
            pad_time = follow(tap_times[0], [pad])[0]
            found.append(table_from_chain(source[index], pad_time, tap_times))
        tolerance = EDGE_TOLERANCE_STEPS[edge] * (found[0][-1] - found[0][0]) / (CODES - 1)
        tables[edge], spread = agreed(*found, tolerance)
        spreads.append(spread)
    return tables, max(spreads)


# Band figures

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


# Band search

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


def paired_estimate(first, second):
    """Estimate from two readings of one band: equal, or one sampler apart (the lower is used).

    The logic repeats a pair that disagrees more widely. In a settled run two readings never do, so
    that fails here."""
    estimates = [encoder_estimate(first), encoder_estimate(second)]
    if estimates[0] is None and estimates[1] is None:
        return None
    if None in estimates or abs(estimates[0] - estimates[1]) > 2:
        raise measure.MeasureError(f"readings {first} and {second} disagree by more than one sampler")
    return min(estimates)


def band_search(readings, offsets=DEFAULT_OFFSETS, window=WINDOW):
    """Lowest band whose corrected code (estimate less the band's offset) lies in the window.

    readings maps each band to its two sampler readings. Returns (band, corrected code) or None."""
    if not readings:
        raise measure.MeasureError("no band readings")
    for band in sorted(readings):
        if band not in BANDS:
            raise measure.MeasureError(f"band {band} outside 0..3")
        estimate = paired_estimate(*readings[band])
        if estimate is None:
            continue
        corrected = estimate - offsets[band]
        if window[0] <= corrected <= window[1]:
            return band, corrected
    return None


def offset(estimate, lock):
    """Offset register value: estimate less the true lock code, rounded half up to whole coarse steps."""
    if not (math.isfinite(estimate) and math.isfinite(lock)):
        raise measure.MeasureError("estimate and lock code must be finite")
    return math.floor(estimate - lock + 0.5)


# Sampler model

def sampled_level(rise, fall, sample, period):
    """Level a tap shows at the sampling instant: 1 when its last edge before it was a rising one.

    rise and fall are the tap's delays after CK's rising and falling pin edges, sample the sampling
    instant after CK's rising pin edge, all in seconds. CK has an even duty cycle."""
    if period <= 0:
        raise measure.MeasureError("period must be positive")
    since_rise = (sample - rise) % period
    since_fall = (sample - period / 2 - fall) % period
    return int(since_rise < since_fall)


def edge_distance(rise, fall, sample, period):
    """Time from the sampling instant to the nearest edge of the tap, either direction."""
    distances = []
    for delay, shift in ((rise, 0.0), (fall, period / 2)):
        offset_ = (sample - shift - delay) % period
        distances.append(min(offset_, period - offset_))
    return min(distances)


def interpolated(timing, frequency):
    """Measure-path timing at a frequency, linear between the runs at 400 and 600 MHz."""
    low, high = FREQUENCIES
    if not low <= frequency <= high:
        raise measure.MeasureError(f"{frequency / 1e6:.0f} MHz lies outside the measured {low / 1e6:.0f} to "
                                   f"{high / 1e6:.0f} MHz")
    share = (frequency - low) / (high - low)
    return {key: (1 - share) * np.asarray(timing[low][key], dtype=float)
            + share * np.asarray(timing[high][key], dtype=float) for key in ("rise", "fall", "sample")}


def modelled_bits(timing, period):
    """Sampler readings on taps 2, 4 .. 16 from one band's measure-path timing."""
    rise = np.asarray(timing["rise"], dtype=float)
    fall = np.asarray(timing["fall"], dtype=float)
    if rise.shape != (TAPS,) or fall.shape != (TAPS,) or not np.all(np.isfinite(np.r_[rise, fall])):
        raise measure.MeasureError(f"measure-path timing needs {TAPS} rising and falling tap delays")
    sample = float(timing["sample"])
    return tuple(sampled_level(rise[k], fall[k], sample, period) for k in range(2, TAPS, 2))


def check_model(timing, bits, period, guard=APERTURE_GUARD):
    """The model must give every simulated reading whose tap edge lies clear of the sampling instant.

    The guard widens by the spread of the measured timing between its two cycles."""
    model = modelled_bits(timing, period)
    guard += timing.get("spread", 0.0)
    for index, (seen, expected) in enumerate(zip(bits, model)):
        tap = 2 * index + 2
        distance = edge_distance(timing["rise"][tap], timing["fall"][tap], timing["sample"], period)
        if seen != expected and distance > guard:
            raise measure.MeasureError(f"tap {tap} read {seen}, the sampler model gives {expected} with its edge "
                                       f"{distance * 1e12:.0f} ps from the sampling instant")


def pick_limits(timing, offsets=DEFAULT_OFFSETS, grid=PICK_GRID_MHZ):
    """Per band, the highest CK on the grid (MHz) at which band search picks it, or -1.

    timing maps each measured frequency (400 and 600 MHz) to every band's measure-path timing: each
    tap's rising and falling delays after CK's rising and falling pin edges, and the sampler clock's
    delay after CK's rising pin edge. The samplers are modelled from it alone. Between the two runs
    the delays are interpolated linearly in frequency. A sampler decides at its clock's mid-swing
    crossing, where the flop's aperture is centred, and reads 1 when its tap's last edge before that
    instant was a rising one. CK has an even duty cycle and the line is taken as settled, so both
    readings of a band agree. The readings then pass the encoder, the default offsets and the 2..13
    window as in the logic, and the lowest band that passes is picked. The bench holds the model to
    every simulated reading at 400 and 600 MHz (check_model)."""
    picked = {band: -1 for band in BANDS}
    for megahertz in grid:
        readings = {}
        for band in BANDS:
            bits = modelled_bits(interpolated({f: timing[f][band] for f in FREQUENCIES}, megahertz * 1e6),
                                 1 / (megahertz * 1e6))
            readings[band] = (bits, bits)
        found = band_search(readings, offsets)
        if found is not None:
            picked[found[0]] = max(picked[found[0]], megahertz)
    return picked


# Decks

def clock_sources(period, vdd):
    """CK legs from 50 ohm sources, complementary, crossing at half the supply, with real edges."""
    low, high = vdd / 2 - CK_SWING, vdd / 2 + CK_SWING
    width = period / 2 - CK_EDGE
    return [
        f"VCKP ckp_src vss pulse({low:.6g} {high:.6g} {START:.6g} {CK_EDGE:.6g} {CK_EDGE:.6g} {width:.6g} {period:.6g})",
        f"VCKN ckn_src vss pulse({high:.6g} {low:.6g} {START:.6g} {CK_EDGE:.6g} {CK_EDGE:.6g} {width:.6g} {period:.6g})",
        "RCKP ckp_src ck_p 50",
        "RCKN ckn_src ck_n 50",
    ]


def band_sources(vdd, band=None, switches=None):
    """Band bits: held at `band`, or stepping 0..3 at the given switch times."""
    lines = []
    for bit in range(2):
        if switches is None:
            lines.append(f"VB{bit} b{bit} vss {vdd * ((band >> bit) & 1):.6g}")
            continue
        points = [(0.0, 0.0)]
        for step, time in enumerate(switches, start=1):
            points += [(time, points[-1][1]), (time + BAND_RAMP, vdd * ((step >> bit) & 1))]
        lines.append(f"VB{bit} b{bit} vss pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")")
    return lines


def bias_deck(header, netlist, vdd):
    return "\n".join([
        "* bias_gen operating point",
        f".include {header}",
        f".include {netlist}",
        ".options rshunt=1e12",
        f"VDD vdd 0 {vdd}",
        f"VEN en 0 {vdd}",
        "Xbias en nbias pbias vdd 0 bias_gen",
        ".op",
        ".control",
        "run",
        "print all",
        ".endc",
        ".end",
    ]) + "\n"


def bias_start(log, vdd):
    """.ic line that starts the bench's bias_gen at the operating point printed by its own run.

    Kit capacitors have an inner node behind their series resistor, which needs its value too."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip().lower()
        if name in ("nbias", "pbias") or name.startswith("xbias."):
            try:
                values[name] = float(parts[1])
            except ValueError:
                raise measure.MeasureError(f"unreadable bias operating point line: {line.strip()}") from None
    if "nbias" not in values or "pbias" not in values:
        raise measure.MeasureError("the bias operating point has no nbias or pbias")
    if not (0.2 < values["nbias"] < vdd - 0.2 and 0.2 < values["pbias"] < vdd - 0.2):
        raise measure.MeasureError(f"bias_gen is not running: nbias {values['nbias']}, pbias {values['pbias']}")
    return ".ic " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(values.items()))


# The cold crossing (ss, -40 C) found no .op from scratch: gmin and source stepping and the pseudo-transient
# all ended in NaN. The same deck 40 C warmer converges, and its voltages as node sets lead the cold .op
# straight to its own solution, so no figure moves. Only corners below 0 C try it, so the others keep
# their earlier start.
WARM_GUESS_OFFSET = 40
WARM_GUESS_BELOW = 0


def warm_guess(text, folder, temp):
    """Node sets from an .op of the deck at a higher temperature, which overrides the corner's."""
    marker = ".options rshunt=1e12\n"
    if marker not in text:
        raise spice.SpiceError("the deck has no shunt line to place the warmer .temp after")
    warm = text.replace(marker, f"{marker}.temp {temp + WARM_GUESS_OFFSET:g}\n", 1)
    return coredeck.operating_point(warm, folder, "op_b0_warm", "")


# nodes driven by the bench's sources, and bias_gen's, which starts from .ic instead
DRIVEN = {"vdd", "vss", "ckp_src", "ckn_src", "rx_en", "bias_en", "line_en", "meas", "b0", "b1", "nbias", "pbias"} \
    | {f"se{k}" for k in range(9)} | {f"so{k}" for k in range(8)} | {f"w{k}" for k in range(8)} \
    | {f"d{k}" for k in range(5)}


def first_nodesets():
    """Node sets for the first run: with CK's positive leg low, the path rests low from the receiver on."""
    nodes = [f"t{k}" for k in range(TAPS)] + ["ckr", "fbr", "ck_logic", "ck_out", "dll_clk", "rep_in"]
    return [".nodeset " + " ".join(f"v({node})=0" for node in nodes)]


def operating_point(log):
    """Node sets from the initial transient solution that an earlier run printed in its log."""
    if "Initial Transient Solution" not in log:
        raise measure.MeasureError("the log holds no initial transient solution")
    values = {}
    for line in log.split("Initial Transient Solution", 1)[1].splitlines():
        parts = line.split()
        if len(parts) != 2 or "#" in parts[0]:
            continue
        try:
            value = float(parts[1])
        except ValueError:
            continue
        name = parts[0].lower()
        if name not in DRIVEN and not name.startswith("xbias."):
            values[name] = value
    if not {f"t{k}" for k in range(TAPS)} <= set(values):
        raise measure.MeasureError("the initial transient solution lacks the line's taps")
    items = [f"v({name})={value:.6g}" for name, value in values.items()]
    return [".nodeset " + " ".join(items[k:k + 16]) for k in range(0, len(items), 16)]


def deck(title, vdd, header, netlist, period, stop, meas, bands, start, probes, output):
    taps = " ".join(f"t{k}" for k in range(1, TAPS))
    sampler_clock = "ck_logic" if meas else "vss"
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {spice.ROOT / 'blocks' / 'coarse_line.spice'}",
        "* KLU gives the same waveforms as the default solver in about half the time",
        ".options method=trap klu",
        "* the trim capacitors of disabled bands float their bottom plates, so the operating point needs",
        "* a shunt; 1 Tohm passes about a picoamp",
        ".options rshunt=1e12",
        "",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        *clock_sources(period, vdd),
        "",
        "* modes and codes: static logic levels, phase code 0",
        f"VRXEN rx_en vss {vdd}",
        f"VBIASEN bias_en vss {vdd}",
        f"VLINEEN line_en vss {vdd}",
        f"VMEAS meas vss {vdd if meas else 0}",
        *bands,
        *[f"VSE{k} se{k} vss {vdd if k == 0 else 0}" for k in range(9)],
        *[f"VSO{k} so{k} vss {vdd if k == 0 else 0}" for k in range(8)],
        *[f"VW{k} w{k} vss 0" for k in range(8)],
        *[f"VD{k} d{k} vss {vdd if (DUTY_CODE >> k) & 1 else 0}" for k in range(5)],
        "",
        "* receivers and clock buffer, equal loads on both receivers",
        "Xrx ck_p ck_n rx_en ckr ckr_b vdd vss ck_rx",
        "Xrx_copy padp padn rx_en fbr fbr_b vdd vss ck_rx",
        "Xbuf ckr ck_logic vdd vss ck_buf",
        "Xbuf_dummy fbr vdd vss ck_buf_dummy",
        "Xmux_dummy vss fbr vss mux_dummy_y vdd vss clk_mux",
        "Xbuf_dummy_ckr_b ckr_b vdd vss ck_buf_dummy",
        "Xmux_dummy_ckr_b ckr_b ckr_b vss mux_dummy_ckr_b_y vdd vss clk_mux",
        "Xbuf_dummy_fbr_b fbr_b vdd vss ck_buf_dummy",
        "Xmux_dummy_fbr_b1 vss fbr_b vss mux_dummy_fbr_b1_y vdd vss clk_mux",
        "Xmux_dummy_fbr_b2 vss fbr_b vss mux_dummy_fbr_b2_y vdd vss clk_mux",
        "* detector inputs, estimated from their ref and fb gates",
        "XCref ckr vss cparasitic c=8f",
        "XCfb fbr vss cparasitic c=8f",
        "XCref_b ckr_b vss cparasitic c=8f",
        "XCfb_b fbr_b vss cparasitic c=8f",
        "",
        "* line source, bias and line",
        "Xline_src ckr fbr meas t0 vdd vss clk_mux",
        "Xbias bias_en nbias pbias vdd vss bias_gen",
        f"Xline t0 {' '.join(['line_en'] * 16)} b0 b1 nbias pbias {taps} vdd vss coarse_line",
        "",
        "* samplers on even taps, dummies on odd taps; their clock is gated outside measure mode",
        *[f"Xsa{j} t{2 * j + 2} {sampler_clock} q{j} vdd vss sa_flop" for j in range(8)],
        *[f"Xsa_dummy{j} t{2 * j + 1} {sampler_clock} vdd vss sa_flop_dummy" for j in range(8)],
        "XClogic ck_logic vss cparasitic c=6f",
        "",
        "* interpolator, duty aligner at its mid-code, output mux and replica",
        "Xfine t0 " + taps,
        "+ " + " ".join(f"se{k}" for k in range(9)),
        "+ " + " ".join(f"so{k}" for k in range(8)),
        "+ " + " ".join(f"w{k}" for k in range(8)),
        "+ b0 b1 ck_out vdd vss fine_interp",
        "Xadj ck_out d0 d1 d2 d3 d4 ck_adj vdd vss duty_adj",
        "Xout_mux ck_adj vss vss dll_clk vdd vss clk_mux",
        "XCtree dll_clk vss cparasitic c=20f",
        "XCretime ck_out vss cparasitic c=4f",
        "Xrep_src ck_adj ckr meas rep_in vdd vss clk_mux",
        "Xreplica rep_in vdd padp padn vdd vss replica",
        "",
        "* bias_gen from its own operating point, and node sets that spare the operating point the",
        "* gmin and source stepping it needs otherwise (3700 iterations at typical)",
        *start,
        f".tran 1p {stop:.6g} 0 {MAX_STEP:.4g}",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata {output} " + " ".join(f"v({probe})" for probe in probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


TABLE_PROBES = ["ck_p", "ck_n", "padp", "padn"] + [f"t{k}" for k in range(TAPS)] + ["ck_logic"]
MEASURE_PROBES = TABLE_PROBES + [f"q{j}" for j in range(8)]


def table_deck(band, vdd, header, netlist, start, allowance):
    """One band at phase code 0, long enough for the chain of the last measured falling edge."""
    period = 1 / TABLE_FREQUENCY
    stop = START + (WARMUP_CYCLES + 1.5) * period + allowance
    return deck(f"coarse line delay table, band {band}", vdd, header, netlist, period, stop, False,
                band_sources(vdd, band), start, TABLE_PROBES, f"table_b{band}.txt")


def measure_windows(frequency, line_delays, sample_delay):
    """Begin, band switch and end of each band's window in a measure run.

    line_delays holds, per band, an upper estimate of the line's delay from tap 0 to tap 16, and
    sample_delay a lower estimate of the sampler clock's delay after CK. A window holds two sampler
    decisions on taps whose last edges all entered the line after the switch, each read half a period
    later, and then the next band's switch. Band 0 also holds the warm-up."""
    period = 1 / frequency
    windows, switch = [], START
    for band in BANDS:
        ready = switch + line_delays[band] + period / 2 + BAND_RAMP
        if band == BANDS[0]:
            ready += MEASURE_WARMUP_CYCLES * period
        first = START + math.ceil((ready - START - sample_delay) / period) * period + sample_delay
        end = first + (READINGS - 1) * period + period / 2 + READ_MARGIN
        windows.append((switch, switch, end))
        switch = end
    return windows


def measure_deck(frequency, vdd, header, netlist, start, windows):
    period = 1 / frequency
    name = f"measure_{frequency / 1e6:.0f}"
    switches = [switch for _, switch, _ in windows[1:]]
    text = deck(f"coarse line in measure mode, {frequency / 1e6:.0f} MHz", vdd, header, netlist, period,
                windows[-1][2], True, band_sources(vdd, switches=switches), start, MEASURE_PROBES, f"{name}.txt")
    return text, name


# Measurement

def tables_from_run(path, vdd):
    """Rising and falling tables of a band, their worst spread, and the sampler clock's delay after CK.

    The sampler clock has no sampler load here, so its delay is a lower bound of the measure runs'."""
    data = spice.read_wrdata(path, TABLE_PROBES)
    edges = (WARMUP_CYCLES, WARMUP_CYCLES + 1)
    tables, spread = edge_tables(data, vdd, {"rise": edges, "fall": edges})
    source = measure.differential_crossings(data["time"], data["ck_p"], data["ck_n"], "rise")[WARMUP_CYCLES]
    clock = measure.crossings(data["time"], data["ck_logic"], vdd / 2, "rise")
    return tables, spread, follow(source, [clock])[0] - source


def last_chains(source, nodes, switch, end):
    """Delays along the chain of the last two successive CK edges whose chains run inside a window.

    A chain counts when its tap-0 edge comes after the band switch and its last edge before the end."""
    found = []
    for index in np.nonzero(source < end)[0][::-1]:
        try:
            chain = follow(source[index], nodes)
        except measure.MeasureError:
            continue
        if chain[-1] > end:
            continue
        if chain[1] < switch + BAND_RAMP:
            break
        if found and found[-1][0] != index + 1:
            raise measure.MeasureError("the two measured CK cycles of a band are not successive")
        found.append((index, chain - source[index]))
        if len(found) == 2:
            return found
    raise measure.MeasureError(f"fewer than two CK cycles run the whole line inside a {(end - switch) * 1e9:.1f} ns "
                               "band window")


def edges_kept(first, last, switch, end):
    """Check that the line passes every edge: tap 16 carries as many as tap 0 in the window's second half."""
    middle = (switch + end) / 2
    counts = [int(np.count_nonzero((np.asarray(edges) >= middle) & (np.asarray(edges) < end))) for edges in (first, last)]
    if abs(counts[0] - counts[1]) > 1:
        raise measure.MeasureError(f"the line loses edges: tap 0 carries {counts[0]} and tap 16 {counts[1]} in the "
                                   "second half of a band window")


def window_timing(edges, switch, end, period):
    """Measure-path timing of one band, from the last two CK cycles of each direction inside the window.

    edges holds, per edge direction, CK edge times and the edge lists of the chain's nodes (pad, then
    taps 0..16), and the sampler clock's rising edges. Tap delays are from the CK pin edge of their
    direction, the sampler clock's from CK's rising pin edge."""
    timing, spreads = {}, []
    for direction in ("rise", "fall"):
        source, nodes = edges[direction]
        chains = last_chains(source, nodes, switch, end)
        timing[direction], spread = agreed(chains[0][1][1:], chains[1][1][1:], MEASURE_SPREAD_LIMIT)
        spreads.append(spread)
        if direction == "rise":
            samples = [follow(source[index], [edges["sample"]])[0] - source[index] for index, _ in chains]
    sample, spread = agreed(samples[:1], samples[1:], MEASURE_SPREAD_LIMIT)
    timing["sample"] = float(sample[0])
    timing["spread"] = max(spreads + [spread])
    if not 0 < timing["sample"] < period:
        raise measure.MeasureError("the sampler clock edge lies outside the CK cycle")
    return timing


def entered_after(decision, ck_edges, timing, switch):
    """Whether every tap's last edge before a decision entered the line after the band switch."""
    for tap in range(TAPS):
        latest = (-math.inf, -math.inf)
        for direction in ("rise", "fall"):
            source = np.asarray(ck_edges[direction], dtype=float)
            arrivals = source + timing[direction][tap]
            before = np.nonzero(arrivals < decision)[0]
            if before.size:
                latest = max(latest, (arrivals[before[-1]], source[before[-1]] + timing[direction][0]))
        if latest[1] < switch + BAND_RAMP:
            return False
    return True


def window_readings(time_axis, outputs, ck_edges, sample_edges, timing, switch, end, period, vdd):
    """The last two sampler decisions of a window, each read half a period after its clock edge.

    Half a period is more than twice the slowest clock-to-output delay seen (380 ps, slow corner)."""
    decisions = sample_edges[(sample_edges > switch) & (sample_edges + period / 2 < end)][-READINGS:]
    if decisions.size < READINGS:
        raise measure.MeasureError("too few sampler clock edges in a band window")
    if not entered_after(decisions[0], ck_edges, timing, switch):
        raise measure.MeasureError("a sampler decision sees an edge that entered the line before the band switch")
    return [tuple(int(np.interp(decision + period / 2, time_axis, output) > vdd / 2) for output in outputs)
            for decision in decisions]


def measure_from_run(path, vdd, frequency, windows):
    """Per band: the two sampler readings and the measure-path timing."""
    period = 1 / frequency
    data = spice.read_wrdata(path, MEASURE_PROBES)
    time_axis = data["time"]
    edges = {"sample": measure.crossings(time_axis, data["ck_logic"], vdd / 2, "rise")}
    for direction in ("rise", "fall"):
        ck = measure.differential_crossings(time_axis, data["ck_p"], data["ck_n"], direction)
        pad = measure.differential_crossings(time_axis, data["padp"], data["padn"], direction)
        taps = [measure.crossings(time_axis, data[f"t{k}"], vdd / 2, direction) for k in range(TAPS)]
        edges[direction] = (ck, [pad] + taps)
    ck_edges = {direction: edges[direction][0] for direction in ("rise", "fall")}
    outputs = [data[f"q{j}"] for j in range(8)]
    results = []
    for band, (_, switch, end) in zip(BANDS, windows):
        for direction in ("rise", "fall"):
            try:
                edges_kept(edges[direction][1][1], edges[direction][1][-1], switch, end)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"band {band} at {frequency / 1e6:.0f} MHz: {error}") from None
        timing = window_timing(edges, switch, end, period)
        words = window_readings(time_axis, outputs, ck_edges, edges["sample"], timing, switch, end, period, vdd)
        results.append((words, timing))
    return results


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


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")


def run(text, folder, name):
    """Run a deck and note its share of ngspice CPU time."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(text, folder, name=name)
    print(f"# {name}: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.0f} s of ngspice CPU")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the rising-edge delay table to this PNG")
    args = parser.parse_args(argv)

    corner_name, vdd, temp = spice.corner()
    folder = spice.run_folder("build/coarse")
    header = spice.header_path(folder)
    netlist = spice.netlist_path(folder, BLOCKS)
    bias = bias_start(run(bias_deck(header, netlist, vdd), folder, "bias"), vdd)

    # delay tables, each band's run sized from the band before it
    rising, falling, spreads, sample_delays = {}, {}, [], []
    allowance = FIRST_ALLOWANCE
    # The first transient starts from a plain .op of its own deck where one converges: at slow its
    # transient operating point from node sets alone did not converge, and at typical the plain .op
    # did not, with or without the receivers' guess, while the transient's own did. The core's rest
    # state, as in the loop and supply benches, comes after the plain .op. With the aligner in the deck
    # the plain .op converged at typical, where the rest state did not, and the rest state at fast.
    first = table_deck(BANDS[0], vdd, header, netlist, [bias] + first_nodesets(), allowance)
    start = [bias] + first_nodesets()
    guesses = [("op_b0", lambda: ""),
               ("op_b0_rest", lambda: coredeck.rest_guess(vdd, decided=True, prefix="")),
               ("op_b0_rest_undecided", lambda: coredeck.rest_guess(vdd, decided=False, prefix="")),
               ("op_b0_guess", lambda: coredeck.receiver_guess(prefix=""))]
    if temp < WARM_GUESS_BELOW:
        guesses.append(("op_b0_from_warm", lambda: warm_guess(first, folder, temp)))
    for name, guess in guesses:
        try:
            start = [bias, coredeck.operating_point(first, folder, name, guess()).rstrip("\n")]
            break
        except spice.SpiceError as error:
            print(f"# {name}: no operating point ({str(error).splitlines()[0][:80]})")
    for band in BANDS:
        log = run(table_deck(band, vdd, header, netlist, start, allowance), folder, f"table_b{band}")
        if band == BANDS[0]:
            start = [bias] + operating_point(log)
        tables, spread, sample_delay = tables_from_run(folder / f"table_b{band}.txt", vdd)
        sample_delays.append(sample_delay)
        rising[band], falling[band] = tables["rise"], tables["fall"]
        spreads.append(spread)
        allowance = ALLOWANCE_GROWTH * max(rising[band][-1], falling[band][-1])
    write_csv(folder / "coarse_delay.csv", rising, falling)

    figures = {}
    for band in BANDS:
        for code in range(CODES):
            figures[f"delay_b{band}_c{code}_ps"] = rising[band][code] * 1e12
    for band in BANDS:
        figures[f"step_b{band}_ps"] = mean_step(rising[band]) * 1e12
    figures["table_scatter_max_ps"] = max(spreads) * 1e12
    figures["fall_skew_max_ps"] = max(float(np.max(np.abs(falling[band] - rising[band]))) for band in BANDS) * 1e12
    for frequency in FREQUENCIES:
        figures[f"reach_{frequency / 1e6:.0f}_ps"] = reach(rising, frequency) * 1e12
    figures["overlap_steps"] = overlap_steps(rising)
    show(figures)

    # measure mode and band search
    line_delays = {band: max(rising[band][-1] - rising[band][0], falling[band][-1] - falling[band][0]) + LINE_MARGIN
                   for band in BANDS}
    timing, figures = {}, {}
    for frequency in FREQUENCIES:
        megahertz = f"{frequency / 1e6:.0f}"
        windows = measure_windows(frequency, line_delays, min(sample_delays))
        text, name = measure_deck(frequency, vdd, header, netlist, start, windows)
        run(text, folder, name)
        results = measure_from_run(folder / f"{name}.txt", vdd, frequency, windows)
        readings, timing[frequency] = {}, {}
        for band, (words, band_timing) in zip(BANDS, results):
            for word in words:
                check_model(band_timing, word, 1 / frequency)
            readings[band] = tuple(words)
            timing[frequency][band] = band_timing
            found = lock_code(rising[band], 1 / frequency)
            estimate = paired_estimate(*readings[band])
            print(f"# band {band} at {megahertz} MHz: samplers {' '.join(''.join(map(str, w)) for w in words)}, "
                  f"estimate {estimate}, lock {'none' if found is None else f'{found[1]:.2f} at N {found[0]}'}")
            if found is not None and estimate is not None:
                figures[f"lock_code_b{band}_{megahertz}"] = found[1]
                figures[f"offset_b{band}_{megahertz}"] = offset(estimate, found[1])
        picked = band_search(readings)
        figures[f"accepted_band_{megahertz}"] = -1 if picked is None else picked[0]
        figures[f"band_accepted_{megahertz}"] = int(picked is not None)
        if picked is not None:
            figures[f"corrected_code_{megahertz}"] = picked[1]
            found = lock_code(rising[picked[0]], 1 / frequency)
            if found is None:
                print(f"# band {picked[0]} is accepted at {megahertz} MHz, but its table reaches no whole period")
            else:
                figures[f"fastlock_error_{megahertz}_steps"] = picked[1] - found[1]

    figures["measure_spread_max_ps"] = max(timing[f][band]["spread"] for f in FREQUENCIES for band in BANDS) * 1e12
    for band, megahertz in pick_limits(timing).items():
        figures[f"pick_max_mhz_b{band}"] = megahertz

    show(figures)
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")

    if args.plot:
        plot(args.plot, rising, corner_name)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"coarse bench failed: {error}", file=sys.stderr)
        sys.exit(1)
