#!/usr/bin/env python3
"""Supply-induced jitter of the forward path, codes held at the lock code (aligner at mid-code), 20 mV ripple at 10 MHz."""

import argparse
import os
import resource
import sys

import numpy as np

from ginstrobe import coredeck, measure, spice

RIPPLE_PP = 20e-3
RIPPLE_FREQUENCY = 10e6
AIM_PP = 36e-12
# Cycles of the ripple run before the first CK edge whose path is read. Against 6, at typical and 600 MHz,
# 3 left jitter_pp_ps at 46.19 ps and moved the largest coefficient by 0.3 % (k_rep_src, -2.1389 to
# -2.1325); 2 had moved s_line_ps by 2.9 ps.
WARM_UP_CYCLES = 3
# Each band's window in the open-loop table run. At slow, 600 MHz, band 0's last tap fires 2.9 ns after the CK
# edge that is read, 2.7 cycles into the window. Four cycles instead of eight halved that run (6954 to 3561
# time points at typical, 600 MHz) and left the lock code as it was. Band 0 runs alone first, and the other
# bands only when it holds no lock code, which cuts that run to a quarter wherever band 0 locks.
BAND_WINDOW_CYCLES = 4
# At typical, 600 MHz, the ripple run gave 59.60 ps at 200 steps a cycle, 58.94 ps at 100 and 60.56 ps
# at 50, where rep_src's coefficient was off by a fifth. 100 steps keeps within 1 ps at about half the CPU.
STEPS_PER_CYCLE = 100

# KLU gave the same figures as the default solver at typical, 600 MHz, and, with the run ending a
# quarter period after the window instead of two and a half periods, 447 s of ripple run against 517 s
SOLVER = ".options klu"

# 1 Gohm on every node, about 1 nA a node; the transients start from an .op's node voltages
SHUNT = "1e9"

# Tried and dropped, at typical and 600 MHz. A ripple deck without the loads on the receiver copy's
# outputs alone and with sa_flop_dummy for the samplers saved a tenth of the ripple run but moved
# k_line_src from -1.711 to -1.621 (fbr is line_src's unselected input). Codes tied to the rails in place
# of their logic cells left the ripple run's .op without a solution.

BLOCKS = ("receiver", "line_src", "line", "interpolator", "aligner", "rep_src", "replica")


def path_edges(starts, chain):
    """Edge times along the path for each start edge, one row a start edge, the start in column 0.

    Start edges at the end of the run whose edges have not all arrived are left out."""
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0:
        raise measure.MeasureError("no start edges")
    rows = []
    for start in np.sort(starts):
        try:
            rows.append(np.concatenate(([start], coredeck.follow(start, chain))))
        except measure.MeasureError:
            # this start edge and every later one run past the end
            break
    if not rows:
        raise measure.MeasureError("no start edge reaches the end of the path")
    return np.array(rows)


def window_rows(times, start, ripple_period, period):
    """Rows whose last edge (the pad) falls in [start, start + ripple_period), covering the whole ripple period."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 2 or times.shape[0] == 0:
        raise measure.MeasureError("no edge rows")
    if not np.all(np.isfinite(times)):
        raise measure.MeasureError("an edge time is not finite")
    pads = times[:, -1]
    rows = times[(pads >= start) & (pads < start + ripple_period)]
    cycles = int(round(ripple_period / period))
    if rows.shape[0] < max(cycles - 1, 8):
        raise measure.MeasureError(f"{rows.shape[0]} pad edges in the ripple period, {cycles} expected")
    covered = rows[-1, -1] - rows[0, -1] + period
    if covered < ripple_period - period / 4:
        raise measure.MeasureError(f"pad edges cover {covered * 1e9:.2f} ns of a {ripple_period * 1e9:.2f} ns ripple period")
    return rows


def jitter_pp(reference, pads, period):
    """Peak-to-peak of the pad edges against the nearest reference edges."""
    pads = np.asarray(pads, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if pads.size < 8 or not (np.all(np.isfinite(pads)) and np.all(np.isfinite(reference))):
        raise measure.MeasureError("fewer than 8 finite pad edges")
    _, errors = measure.phase_error(reference, pads, period)
    return float(np.ptp(errors))


def supply_coefficient(delays, supply, vdd):
    """Delay t at vdd and normalised coefficient k = (dt/t) / (dV/V), by a least-squares line of delay on supply."""
    delays = np.asarray(delays, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if delays.ndim != 1 or delays.shape != supply.shape or delays.size < 8:
        raise measure.MeasureError("a coefficient needs 8 or more delays, each with its supply")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(supply))):
        raise measure.MeasureError("a delay or supply sample is not finite")
    if np.ptp(supply) < 1e-4 * vdd:
        raise measure.MeasureError("the supply does not move over the samples")
    slope, delay = np.polyfit(supply - vdd, delays, 1)
    if delay <= 0:
        raise measure.MeasureError(f"fitted delay {delay * 1e12:.2f} ps is not positive")
    return float(slope * vdd / delay), float(delay)


def block_shares(rows, boundaries, time_axis, supply, vdd):
    """Each block's (k, t) from its per-cycle delay against the supply midway through its edge.

    rows holds the path's edge times, and boundaries names each block's input and output columns."""
    shares = {}
    for name, (first, last) in boundaries.items():
        delays = rows[:, last] - rows[:, first]
        middle = (rows[:, last] + rows[:, first]) / 2
        shares[name] = supply_coefficient(delays, np.interp(middle, time_axis, supply), vdd)
    return shares


def rx_allowance(shares, vdd, ripple_pp=RIPPLE_PP, aim_pp=AIM_PP):
    """Receiver share k*t that would put the whole path at aim_pp for this ripple, the other shares fixed.

    Of the two such values, the one on the side of the present total is given."""
    others = sum(k * t for name, (k, t) in shares.items() if name != "receiver")
    total = others + shares["receiver"][0] * shares["receiver"][1]
    bound = aim_pp * vdd / ripple_pp
    return (bound if total >= 0 else -bound) - others


def lock_code(tables, period):
    """Band, fractional phase code and the number of periods in the forward path at lock."""
    band, phase, _ = coredeck.find_lock_code(tables, period)
    base, taps = tables[band]
    forward = base + np.interp(phase / 8, np.arange(taps.size), taps)
    return band, phase, int(round(forward / period))


def window_start(period, periods):
    """Start of the ripple window: its first pad edge comes from the first CK edge after the warm-up."""
    return coredeck.START + (WARM_UP_CYCLES + periods - 0.5) * period


def ripple_deck(folder, period, vdd, band, phase_code, periods, bias, steps):
    """Forward path under supply ripple, codes held, probing every block boundary."""
    coarse, fine = divmod(phase_code, 8)
    taps = [f"xcore.t{k}" for k in range(coarse + 1)]
    probes = ["ck_p_src", "ck_n_src", "ck_p", "ck_n", "xcore.ckr"] + taps \
        + ["ck_out", "xcore.ck_adj", "xcore.rep_in", "padp", "padn", "vdd"]
    # the window's last pad edge comes about half a period before its end
    stop = window_start(period, periods) + 1 / RIPPLE_FREQUENCY + period / 4
    deck = "\n".join([
        "* forward path under supply ripple, codes held",
        coredeck.includes(folder, SHUNT),
        SOLVER,
        # CK comes from clean sources whose levels do not follow the ripple
        f"Vdd vdd 0 sin({vdd} {RIPPLE_PP / 2} {RIPPLE_FREQUENCY})",
        coredeck.clock_sources(period, vdd),
        coredeck.held_codes(coarse, fine, vdd, band=band),
        coredeck.core_instance(),
        bias,
        f".tran {period / steps} {stop}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata ripple.txt " + " ".join(f"v({p})" for p in probes),
        ".endc",
        ".end",
    ]) + "\n"
    return deck, [p.replace("xcore.", "") for p in probes], coarse


def ripple_figures(data, period, vdd, coarse, periods):
    """Jitter over one ripple period and each block's share, from the ripple run's waveforms."""
    time_axis, supply = data["time"], data["vdd"]

    # inner nodes are read at half the rippled supply, where their next stage switches
    def rising(name):
        return measure.crossings(time_axis, data[name] - supply / 2, 0.0, "rise")

    ck_source = measure.differential_crossings(time_axis, data["ck_p_src"], data["ck_n_src"], "rise")
    ck_pins = measure.differential_crossings(time_axis, data["ck_p"], data["ck_n"], "rise")
    pads = measure.differential_crossings(time_axis, data["padp"], data["padn"], "rise")
    chain = [rising("ckr")] + [rising(f"t{k}") for k in range(coarse + 1)] \
        + [rising("ck_out"), rising("ck_adj"), rising("rep_in"), pads]

    ripple_period = 1 / RIPPLE_FREQUENCY
    start = window_start(period, periods)
    launch = ck_pins[(ck_pins > start - (periods + 1) * period) & (ck_pins < start + ripple_period)]
    rows = window_rows(path_edges(launch, chain), start, ripple_period, period)

    # the line ends at tap c, the earlier tap of the mixed pair, and the interpolator adds the fraction
    tap = 2 + coarse
    boundaries = {"receiver": (0, 1), "line_src": (1, 2), "line": (2, tap), "interpolator": (tap, tap + 1),
                  "aligner": (tap + 1, tap + 2), "rep_src": (tap + 2, tap + 3), "replica": (tap + 3, tap + 4)}
    shares = block_shares(rows, boundaries, time_axis, supply, vdd)
    inside = (time_axis >= rows[0, -1]) & (time_axis <= rows[-1, -1])
    return {
        "jitter_pp": jitter_pp(ck_source, rows[:, -1], period),
        "shares": shares,
        "ripple_pp": float(np.ptp(supply[inside])),
        "edges": rows.shape[0],
    }


def frequency():
    value = os.environ.get("SIGNOFF_FCK")
    if not value:
        sys.exit("SIGNOFF_FCK is not set: the supply bench runs at the frequency that signoff passes")
    try:
        return float(value)
    except ValueError:
        sys.exit(f"SIGNOFF_FCK {value!r} is not a frequency")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--steps-per-cycle", type=int, default=STEPS_PER_CYCLE)
    args = parser.parse_args()
    fck = frequency()
    folder = spice.run_folder(spice.ROOT / "build" / "supply")
    _, vdd, _ = spice.corner()
    period = 1 / fck

    # lock code from the open-loop band tables, band 0 alone first
    bias = coredeck.bias_start(folder, vdd, SHUNT)
    open_deck = coredeck.open_loop_deck(folder, period, BAND_WINDOW_CYCLES, vdd, SHUNT)[0].replace("BIAS_START", bias)
    start = coredeck.operating_point(coredeck.with_nodesets(open_deck, SOLVER + "\n"), folder, "open_op")
    try:
        band, phase, periods = lock_code(coredeck.band_tables(
            folder, period, vdd, (SHUNT,), BAND_WINDOW_CYCLES, start + SOLVER + "\n", bias, bands=1), period)
    except measure.MeasureError:
        print("# band 0 holds no lock code, every band is run")
        band, phase, periods = lock_code(coredeck.band_tables(
            folder, period, vdd, (SHUNT,), BAND_WINDOW_CYCLES, start + SOLVER + "\n", bias), period)
    phase_code = int(round(phase))
    print(f"lock_band = {band}")
    print(f"lock_phase_code = {phase:.2f}")
    print(f"held_phase_code = {phase_code}")
    print(f"lock_periods = {periods}")

    # ripple run
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    deck, probes, coarse = ripple_deck(folder, period, vdd, band, phase_code, periods, bias, args.steps_per_cycle)
    spice.run(coredeck.with_nodesets(deck, coredeck.operating_point(deck, folder, "ripple_op", start)), folder, "ripple")
    ripple_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures = ripple_figures(spice.read_wrdata(folder / "ripple.txt", probes), period, vdd, coarse, periods)

    # a supply that misses its ripple voids the run
    if abs(figures["ripple_pp"] - RIPPLE_PP) > 0.05 * RIPPLE_PP:
        raise measure.MeasureError(f"supply ripple {figures['ripple_pp'] * 1e3:.2f} mV pp, {RIPPLE_PP * 1e3:.0f} mV set")

    shares = figures["shares"]
    for name in BLOCKS:
        k, delay = shares[name]
        print(f"k_{name} = {k:.4f}")
        print(f"t_{name}_ps = {delay * 1e12:.2f}")
        print(f"s_{name}_ps = {k * delay * 1e12:.1f}")
    total = sum(k * delay for k, delay in shares.values())
    print(f"s_total_ps = {total * 1e12:.1f}")
    print(f"jitter_from_shares_pp_ps = {abs(total) * RIPPLE_PP / vdd * 1e12:.2f}")
    print(f"rx_allowance_ps = {rx_allowance(shares, vdd) * 1e12:.1f}")
    print(f"pad_edges = {figures['edges']}")
    print(f"jitter_pp_ps = {figures['jitter_pp'] * 1e12:.2f}")
    print(f"ripple_cpu_s = {ripple_cpu:.0f}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


if __name__ == "__main__":
    main()
