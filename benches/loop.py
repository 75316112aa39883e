#!/usr/bin/env python3
"""Closed loop on transistors at 600 MHz: every analog block as transistors, the logic RTL through d_cosim.

Bench notes
- The run starts from codes at least 100 ps from lock with the logic in fine tracking. Short open-loop runs
  of the same core with the codes held find the lock code: one run a band reads every tap at phase code 0,
  from band 0 up to the first band whose lock code lies in the search window. The start code is then read
  back in a run of its own, with the codes held, and moved a fine step at a time to the code nearest lock
  whose pad error is 100 ps or more. The logic's register writer loads the start codes after reset and
  resumes fine tracking. Cycle 0 of the figures is the first cycle in fine tracking, and start_error_ps is
  read on the last cycle before the first move, where the preset codes have surely reached the pad (they do
  by cycle 1 at typical and cycle 4 at fast). The closed loop read its start up to 2.6 ps nearer lock than
  the held run did, and a run that starts under 100 ps fails.
- Every run starts from the node voltages of an .op of its own circuit with a 1 Gohm node shunt. The .op
  of the open-loop core at phase code 0 converges from scratch, and each later .op starts from the one
  before it.
- The phase error is the replica pad's differential crossing against the CK source's differential crossing.
  dq_mean_error_ps adds the replica's delay of each cycle to dll_clk instead, which is where DQ would leave.
- The transients take 200 steps a cycle (the longest step is a 200th of a period), except the first 24
  cycles of the closed loop, in which the logic is reset and the start codes are written. Those run on
  ngspice's own step control with the truncation tolerance of an analog deck (7, where XSPICE sets 1), at
  about 60 steps a cycle. Every figure at typical and slow agreed to 0.01 ps with a run at 200 steps a cycle
  throughout. Fewer steps later in the run were tried and dropped: a held-code run at typical read its pad
  error 5.7 ps later at 100 steps a cycle than at 200, and ngspice's own step control with XSPICE's
  tolerance took 236 steps a cycle.
- The closed loop ends 34 cycles (the lock window and two) after the lock flag first rises, or at its full
  length if lock is never declared. The flag is low through the lead-in, and the run is the same as a full
  one up to that point.
- Relock from both sides of lock on the schematic (start error, relock cycles, cycle at which lock is
  declared). The early starts and the late start at typical are runs of commit b6796ca and after it; the
  late starts at slow and fast ran 120 cycles on commit 30afb44, with 200 steps a cycle throughout.

  | Corner | Early pad (default) | Late pad |
  |---|---|---|
  | typical | -115.9 ps, 42, 77 | +112.6 ps, 27, 62 |
  | slow | -105.2 ps, 111, 64 | +109.2 ps, 115, 60 |
  | fast | -100.3 ps, 43, 70 | +106.0 ps, 43, 62 |

  At slow the early start relocks in 29 cycles and the late one in 27, and the loop then dithers between
  codes that put the pad 4.4 and 24.5 ps early. The first pad edge after each move to the earlier code
  reads 24.9 to 25.0 ps early, so the last edge outside 25 ps comes near the end of the run and locked
  reads 0. The early start is run by default, as the worse sign at typical and slow.
- With out_mux replaced by a wire (--without-out-mux, typical), the loop still locks the pad (static error
  8.3 ps against 4.0 ps), but the output edge (dq_mean_error_ps) moves from 7.3 ps late to 115.8 ps early.
  That is 123 ps: the mux delay (dll_clk 115.4 ps after ck_out), and 8 ps from the tree's load, which now
  hangs on ck_out and slows rep_src's input as well.
- Cost: before the bench was written, a timed 12-cycle run of the whole transistor deck with the logic in
  d_cosim took 198 s of ngspice CPU (16.5 s a cycle at 200 steps a cycle, 8-core machine under load). A
  whole run at typical (32 open-loop cycles, then 140 closed-loop cycles) took 2459 s of ngspice CPU. The
  runs of commit b6796ca took 1738 s at typical, 1719 s at slow and 1937 s at fast, with 9 to 13 jobs on
  the 8 cores. At a load of 6 to 7 a late-start run at typical took 0.049 s of CPU a time point instead of
  0.066 s, which puts a run at typical near 1300 s.
- Where the time goes, at typical on commit c559bdd (load 9 on the 8 cores): 1245 s of ngspice CPU, of
  which the closed loop took 1074 s, the three held-code runs 133 s and the four .op runs 38 s. The closed
  loop had 27381 time points with 3.9 Newton iterations each, 62 a cycle in the lead-in and 214 a cycle after
  it. Device evaluation took 88 % of its time, and the matrix factor and solve 8 %. The CPU a time point
  varied by a quarter between runs at the same load average, so the time points and iterations are the
  better measure of a change.
- Tried and dropped, on a held-code run at typical (phase code 25, 976 time points at 200 steps a cycle):

  | Step plan | Time points | Largest change of a pad edge |
  |---|---|---|
  | ngspice's own step control, trtol 7, 3, 2, 1 | 315, 510, 584, 772 | 37.8, 14.9, 10.8, 3.1 ps |
  | longest step a 100th of a period, trtol 3 | 575 | 4.5 ps |
  | 400 steps a cycle | 1896 | 1.7 ps |

  Looser Newton tolerances (reltol 3e-3, abstol 1 nA, vntol 10 uV) cut the iterations by 12 % on that run and
  moved no edge by more than 0.04 ps. In the closed loop they cut the iterations a time point by 10 %, and the
  figures at typical moved by up to 0.2 ps, but at fast the start error moved 0.5 ps to 99.8 ps and the run
  failed. KLU saved the factor and solve time and moved nothing, but the first .op at fast then failed
  (timestep too small). Coarse steps through the first six cycles of fine tracking kept every later cycle to
  0.1 ps, but the pad errors read in those cycles were 30 ps off, and the runt that
  dll_clk_min_pulse_from_resume_ps reads there moved from 410.9 to 402.9 ps. Fewer held-code cycles were not
  tried: the held pad error still moves 0.4 ps from the third to the fourth cycle, and the start at fast lies
  0.8 ps past 100 ps.
"""

import argparse
import concurrent.futures
import math
import pathlib
import re
import resource
import sys

import numpy as np

from ginstrobe import comparison, loopdeck, measure, spice
from ginstrobe.coredeck import (START, bias_start, clock_sources, core_instance, find_lock_code, follow,
                                held_codes, includes, operating_point, with_nodesets)

ROOT = spice.ROOT
LOGIC_LIBRARY = ROOT / "build" / "cosim" / "loop_cosim.so"
FINE_TRACK = 4

# 1 Gohm on every node, about 1 nA a node; every transient starts from an .op's node voltages
SHUNT = "1e9"

WINDOW = 32
STEPS_PER_CYCLE = 200
TABLE_CYCLES = 4
CHECK_CYCLES = 4
START_ERROR = 100e-12
# CK cycles from the start of the transient to the first cycle in fine tracking, with one to spare
LEAD_IN = 27
# cycles of the lead-in, up to the resume, that run on ngspice's own step control
COARSE_CYCLES = 24

SIGNS = {"early": -1, "late": 1}


def logic_drivers(vdd):
    """Logic outputs through dac bridges into output cells, and analog nodes into the logic."""
    lines = [loopdeck.bridges(vdd)]
    codes = loopdeck.CODES
    lines.append(f"Adac [{' '.join('d_' + n for n in codes)}] [{' '.join(n + '_logic' for n in codes)}] from_logic")
    for name in codes:
        lines.append(f"Xdrive_{name} {name} {name}_logic vdd 0 sg13g2_buf_1")
    inputs = ["ck_logic", "ck_out", "dec"] + [f"q{k}" for k in range(8)]
    lines.append(f"Aadc [{' '.join(inputs)}] [{' '.join('d_' + ('ck' if n == 'ck_logic' else n) for n in inputs)}] to_logic")
    lines.append("Aobserve [" + " ".join("d_" + n for n in loopdeck.STATUS) + "] ["
                 + " ".join(n + "_obs" for n in loopdeck.STATUS) + "] observe")
    lines.append(f".model observe dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)")
    return "\n".join(lines)


def supply(vdd):
    """The bench supply, and the core's own supply node behind a 0 V source that reads its current."""
    return f"Vdd vdd 0 {vdd}\nVcore vdd vdd_core 0"


def held_deck(folder, period, cycles, vdd, code, bias, core=None):
    """Open-loop core with the codes held at (band, coarse, fine), probing CK, the pad and every tap."""
    band, coarse, fine = code
    probes = ["ck_p_src", "ck_n_src", "padp", "padn"] + [f"xcore.t{k}" for k in range(17)]
    deck = "\n".join([
        f"* open-loop core, band {band}, phase code {8 * coarse + fine}",
        includes(folder, SHUNT, core),
        supply(vdd),
        clock_sources(period, vdd),
        held_codes(coarse, fine, vdd, band=band),
        core_instance("vdd_core"),
        bias,
        f".tran {period / STEPS_PER_CYCLE} {START + cycles * period}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata held.txt " + " ".join(f"v({p})" for p in probes),
        ".endc",
        ".end",
    ]) + "\n"
    return deck, [p.replace("xcore.", "") for p in probes]


def run_held(folder, name, period, vdd, code, bias, guess, cycles, core=None):
    """Run a held-code deck from its own .op; returns its waveforms and node sets."""
    deck, probes = held_deck(folder, period, cycles, vdd, code, bias, core)
    nodesets = operating_point(deck, folder, name + "_op", guess)
    spice.run(with_nodesets(deck, nodesets), folder, name)
    (folder / "held.txt").rename(folder / f"{name}.txt")
    return spice.read_wrdata(folder / f"{name}.txt", probes), nodesets


def band_table(data, period, vdd):
    """Forward delay (CK to pad) at phase code 0 and each tap's delay after tap 0, from the CK edge a
    period after the start."""
    time_axis = data["time"]
    ck = measure.differential_crossings(time_axis, data["ck_p_src"], data["ck_n_src"], "rise")
    pad = measure.differential_crossings(time_axis, data["padp"], data["padn"], "rise")
    taps = [measure.crossings(time_axis, data[f"t{k}"], vdd / 2, "rise") for k in range(17)]
    later = ck[ck > START + period / 2]
    if later.size == 0:
        raise measure.MeasureError("no CK edge after the first")
    reference = later[0]
    tap_times = follow(reference, taps)
    forward = follow(tap_times[0], [pad])[0] - reference
    return forward, tap_times - tap_times[0]


def held_error(data, period):
    """Pad error of the last pad edge of a held-code run."""
    time_axis = data["time"]
    ck = measure.differential_crossings(time_axis, data["ck_p_src"], data["ck_n_src"], "rise")
    pad = measure.differential_crossings(time_axis, data["padp"], data["padn"], "rise")
    return float(measure.phase_error(ck, pad, period)[1][-1])


def start_phase(phase, fine_step, offset, sign):
    """Whole phase code at least offset from the fractional lock code, on the side of sign."""
    if fine_step <= 0 or offset < 0 or sign not in (-1, 1):
        raise measure.MeasureError("a start code needs a positive step, an offset and a sign of +-1")
    away = phase + sign * offset / fine_step
    code = math.ceil(away - 1e-9) if sign > 0 else math.floor(away + 1e-9)
    if not 0 <= code <= 128:
        raise measure.MeasureError(f"start code {code} lies outside 0..128")
    return code


def closed_loop_deck(folder, period, cycles, vdd, start_code, bias, core=None):
    """Closed loop from reset: the register writer loads start_code and resumes fine tracking."""
    band, coarse, fine = start_code
    coarse_end = START + COARSE_CYCLES * period
    stop = START + cycles * period
    probes = (["ck_p_src", "ck_n_src", "padp", "padn", "ck_out", "dll_clk", "xcore.rep_in", "dec", "ck_logic"]
              + [n + "_obs" for n in loopdeck.STATUS])
    reset_end = START + 3 * period
    deck = "\n".join([
        "* closed loop on transistors",
        includes(folder, SHUNT, core),
        supply(vdd),
        clock_sources(period, vdd),
        core_instance("vdd_core"),
        bias,
        logic_drivers(vdd),
        # reset falls after 20 ps: d_cosim evaluates the logic only on an input event, and the receivers
        # must be enabled by reset before CK can reach the logic
        f"Vrst rst_src 0 pwl(0 {vdd} 20p {vdd} 40p 0 {reset_end} 0 {reset_end + 20e-12} {vdd})",
        "Vstandby standby_src 0 0",
        "Actl [rst_src standby_src] [d_rst_n d_standby] to_logic",
        loopdeck.preset_lines(True, band, coarse, fine),
        loopdeck.logic_instance(LOGIC_LIBRARY),
        f".tran {period / STEPS_PER_CYCLE} {stop}",
        ".control",
        # Reset and the register writes need no accuracy, so they run with the step control of an analog
        # deck and no longest step. ngspice reads both settings again when the run resumes.
        "set nostepsizelimit",
        "set xtrtol=7",
        f"stop when time > {coarse_end:.6g}",
        "run",
        "unset nostepsizelimit",
        "unset xtrtol",
        "delete all",
        *lock_window_end(stop, (WINDOW + 2) * period, vdd / 2),
        "set wr_singlescale",
        "wrdata loop.txt " + " ".join(f"v({p})" for p in probes) + " i(vcore)",
        ".endc",
        ".end",
    ]) + "\n"
    return deck, [p.replace("xcore.", "") for p in probes] + ["i_core"]


def lock_window_end(stop, window, threshold):
    """Control lines that resume a paused run and end it `window` after lock_obs first rises, or at stop."""
    return [
        f"stop when v(lock_obs) > {threshold}",
        "resume",
        f"let lock_end = time[length(time) - 1] + {window:.6g}",
        "delete all",
        f"if lock_end < {stop:.6g}",
        "stop when time > $&lock_end",
        "end",
        # a run that has already reached its stop time ignores this
        "resume",
    ]


def loop_trace(data, period, vdd):
    """Per-cycle pad error, lock flag, logic state and codes, from the first cycle in fine tracking."""
    time_axis = data["time"]
    ck = measure.differential_crossings(time_axis, data["ck_p_src"], data["ck_n_src"], "rise")
    pad = measure.differential_crossings(time_axis, data["padp"], data["padn"], "rise")
    edges, errors = measure.phase_error(ck, pad, period)
    index = np.clip(np.searchsorted(time_axis, edges), 0, time_axis.size - 1)
    bit = {n: data[n + "_obs"][index] > vdd / 2 for n in loopdeck.STATUS}
    state = sum(bit[f"state{k}"].astype(int) << k for k in range(4))
    coarse = sum(bit[f"c{k}"].astype(int) << k for k in range(4))
    fine = sum(bit[f"f{k}"].astype(int) << k for k in range(4))
    tracking = np.nonzero(state == FINE_TRACK)[0]
    if tracking.size == 0:
        raise measure.MeasureError("the logic never entered fine tracking")
    first = tracking[0]
    return {"edges": edges[first:], "errors": errors[first:], "lock": bit["lock"][first:],
            "state": state[first:], "coarse": coarse[first:], "fine": fine[first:]}


def start_error(errors, tolerance, plateau=3):
    """Index and value of the error on the last cycle before the first move.

    The first move is the first change larger than tolerance after `plateau` or more cycles that agree
    within it, so edges that still carry the codes from before the preset are passed over."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < plateau + 1 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a start error needs a run of finite errors")
    run_start = 0
    for k in range(1, errors.size):
        if abs(errors[k] - errors[k - 1]) > tolerance:
            if k - run_start >= plateau:
                return k - 1, float(errors[k - 1])
            run_start = k
    raise measure.MeasureError("no steady start before the first move")


def decisions(data, vdd):
    """Detector output as the logic reads it: its level at each rising edge of the logic clock."""
    time_axis = data["time"]
    clock = measure.crossings(time_axis, data["ck_logic"], vdd / 2, "rise")
    return clock, np.interp(clock, time_axis, data["dec"]) > vdd / 2


def pulse_widths(time_axis, values, level):
    """Shortest high and shortest low pulse, between crossings of level; the ends of the record do not count."""
    rises = measure.crossings(time_axis, values, level, "rise")
    falls = measure.crossings(time_axis, values, level, "fall")
    highs = [f - r for r in rises for f in falls[falls > r][:1]]
    lows = [r - f for f in falls for r in rises[rises > f][:1]]
    if not highs or not lows:
        raise measure.MeasureError("no whole high and low pulse")
    return min(highs), min(lows)


def mean_current(time_axis, current, start, stop):
    """Mean of a current over [start, stop], by the trapezoid rule on the simulator's own time points."""
    time_axis = np.asarray(time_axis, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != current.shape or not np.all(np.isfinite(current)):
        raise measure.MeasureError("time and current must be equal 1-D arrays of finite samples")
    if not time_axis[0] <= start < stop <= time_axis[-1]:
        raise measure.MeasureError("the averaging window lies outside the record")
    inside = (time_axis > start) & (time_axis < stop)
    t = np.concatenate(([start], time_axis[inside], [stop]))
    i = np.interp(t, time_axis, current)
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 / (stop - start))


def dq_errors(ck, dll_clk, rep_in, pad, period):
    """Error against CK of each dll_clk edge plus the replica's delay in its cycle.

    The replica copies the tree and output driver behind dll_clk, so this is where DQ would leave. It
    differs from the pad's own error by the delay of out_mux less that of rep_src. An edge whose replica
    edge has not reached the pad by the end of the record is left out."""
    rep_in = np.asarray(rep_in, dtype=float)
    pad = np.asarray(pad, dtype=float)
    if rep_in.size == 0 or pad.size == 0:
        raise measure.MeasureError("no replica edges")
    out = []
    for edge in np.asarray(dll_clk, dtype=float):
        launch = rep_in[np.argmin(np.abs(rep_in - edge))]
        if abs(launch - edge) > period / 2:
            raise measure.MeasureError("a dll_clk edge has no replica input edge within half a period")
        after = pad[pad > launch]
        if after.size == 0:
            break
        out.append(edge + after[0] - launch)
    if not out:
        raise measure.MeasureError("no dll_clk edge with a pad edge after it")
    return measure.phase_error(ck, np.array(out), period)[1]


def delays_after(starts, ends):
    """Each end edge less the last start edge before it; end edges with no start edge before them are left out."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    index = np.searchsorted(starts, ends) - 1
    if starts.size == 0 or not np.any(index >= 0):
        raise measure.MeasureError("no end edge follows a start edge")
    return ends[index >= 0] - starts[index[index >= 0]]


def without_out_mux(netlist):
    """dll_core with out_mux replaced by a wire, for the case that shows what the mux copy is for."""
    pattern = re.compile(r"^Xout_mux (\S+) \S+ \S+ dll_clk .*$", re.MULTILINE)
    if len(pattern.findall(netlist)) != 1:
        raise measure.MeasureError("dll_core has no single out_mux into dll_clk")
    return pattern.sub(r"Rout_mux_removed \1 dll_clk 1", netlist)


def plot(path, errors, lock, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cycles = np.arange(errors.size)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.axhspan(-25, 25, color="0.9", label="±25 ps")
    axis.plot(cycles, errors * 1e12, marker=".", lw=1, label="phase error at the pad")
    axis.step(cycles, np.where(lock, 100, np.nan), where="post", color="C2", lw=3, label="lock")
    axis.set_ylim(-150, 150)
    axis.set_xlabel("CK cycle from the start of fine tracking")
    axis.set_ylabel("ps")
    axis.set_title(f"Relock at 600 MHz, {corner} corner (schematic, transistor loop)")
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def model_comparison(folder, vdd, band, code, period, errors, lock, line, fine_step, fitted, pin):
    """The loop model, fitted in the lock band at this corner (`fitted`, from comparison_plant),
    calibrated on this bench's own open-loop band run and pinned to `pin`, the held-code run's pad error
    at the lock code, from the same start code. Both responses count from their last cycle before the
    first move."""
    transistor_cpu = spice.cpu()
    model = comparison.run_model(folder / "model", vdd, band, code, period, errors.size, line, fitted, pin)
    runs = [(errors, lock), (model["errors"], model["lock"])]
    starts = [start_error(trace, fine_step / 2)[0] for trace, _ in runs]
    length = min(trace.size - start for (trace, _), start in zip(runs, starts))
    responses = [(trace[start:start + length], flags[start:start + length]) for (trace, flags), start in zip(runs, starts)]
    relocks = [measure.loop_figures(trace, flags, WINDOW)["relock_cycles"] for trace, flags in responses]
    figure, relock, trajectory = comparison.model_error_pct(responses[0][0], relocks[0], responses[1][0], relocks[1])
    for k in range(comparison.TRAJECTORY_CYCLES):
        print(f"# step response cycle {k:2d}: model {responses[1][0][k] * 1e12:7.1f} ps, "
              f"transistors {responses[0][0][k] * 1e12:7.1f} ps")
    print(f"model_start_cycle = {starts[1]}")
    print(f"transistor_step_relock_cycles = {relocks[0]}")
    print(f"model_step_relock_cycles = {relocks[1]}")
    print(f"model_relock_error_pct = {relock:.2f}")
    print(f"model_trajectory_error_pct = {trajectory:.2f}")
    print(f"model_error_pct = {figure:.2f}")
    print(f"model_fit_cpu_s = {model['fit_cpu']:.0f}")
    print(f"transistor_to_model_cpu = {transistor_cpu / model['run_cpu']:.4g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--frequency", type=float, default=600e6)
    parser.add_argument("--cycles", type=int, default=112, help="CK cycles after the start of fine tracking")
    parser.add_argument("--sign", choices=sorted(SIGNS), default="early",
                        help="start short of lock (early pad) or past it (late pad)")
    parser.add_argument("--without-out-mux", action="store_true", help="replace out_mux in dll_core by a wire")
    parser.add_argument("--band", type=int, choices=range(4),
                        help="lock in this band (the one that band search picks) instead of the lowest that reaches")
    parser.add_argument("--plot", type=pathlib.Path)
    args = parser.parse_args()

    if not LOGIC_LIBRARY.is_file():
        sys.exit(f"{LOGIC_LIBRARY} is missing: run make build")
    folder = spice.run_folder(ROOT / "build" / "loop")
    name, vdd, _ = spice.corner()
    period = 1 / args.frequency
    sign = SIGNS[args.sign]
    core = None
    if args.without_out_mux:
        core = folder / "dll_core_without_out_mux.spice"
        core.write_text(without_out_mux((ROOT / "blocks" / "dll_core.spice").read_text()))
        print("# out_mux replaced by a wire")

    # lock code from one short run a band
    bias = bias_start(folder, vdd, SHUNT)
    nodesets = None
    for band in range(4) if args.band is None else [args.band]:
        data, nodesets = run_held(folder, f"table_b{band}", period, vdd, (band, 0, 0), bias, nodesets,
                                  TABLE_CYCLES, core)
        try:
            table = band_table(data, period, vdd)
        except measure.MeasureError:
            print(f"# band {band}: the line outlasts the run, band left out")
            continue
        print(f"forward_b{band}_ps = {table[0] * 1e12:.1f}")
        print(f"line_b{band}_ps = {table[1][-1] * 1e12:.1f}")
        try:
            _, phase, fine_step = find_lock_code([table], period)
            break
        except measure.MeasureError:
            continue
    else:
        raise measure.MeasureError("no band reaches a whole number of periods within the code window")
    print(f"lock_band = {band}")
    print(f"lock_phase_code = {phase:.2f}")
    print(f"fine_step_ps = {fine_step * 1e12:.2f}")

    # The model's fit in the lock band needs nothing more from this bench, so it runs beside the
    # transistor runs, one more ngspice process, and halves the bench's time at slow.
    fitter = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    fit = fitter.submit(comparison.comparison_plant, folder / "model" / "fit", vdd, band, period)

    # start code: the code nearest lock whose held pad error is START_ERROR or more
    code = start_phase(phase, fine_step, START_ERROR, sign)
    held = {}
    for attempt in range(6):
        data, nodesets = run_held(folder, f"start{attempt}", period, vdd, (band, code // 8, code % 8), bias,
                                  nodesets, CHECK_CYCLES, core)
        held[code] = held_error(data, period)
        print(f"# start code {code}: held pad error {held[code] * 1e12:.1f} ps")
        enough = sign * held[code] >= START_ERROR
        if enough and code - sign in held:
            break
        if not enough and code + sign in held:
            code += sign
            break
        code += -sign if enough else sign
    else:
        raise measure.MeasureError("the start code search did not settle within six runs")
    print(f"start_phase_code = {code}")
    print(f"held_start_error_ps = {held[code] * 1e12:.1f}")

    # The delay through the interpolator depends on the tap each input selects, which the model's one
    # delay an input does not follow, so the model is pinned at the lock code, where the relock count is
    # decided, from a held-code run there.
    lock_code = int(round(phase))
    data, nodesets = run_held(folder, "lock_code", period, vdd, (band, lock_code // 8, lock_code % 8), bias,
                              nodesets, CHECK_CYCLES, core)
    pin = (lock_code, held_error(data, period))
    print(f"held_lock_code = {lock_code}")
    print(f"held_lock_error_ps = {pin[1] * 1e12:.1f}")

    # closed loop
    deck, probes = closed_loop_deck(folder, period, args.cycles + LEAD_IN, vdd, (band, code // 8, code % 8), bias,
                                    core)
    nodesets = operating_point(deck, folder, "loop_op", nodesets)
    spice.run(with_nodesets(deck, nodesets), folder, "loop")
    data = spice.read_wrdata(folder / "loop.txt", probes)
    trace = loop_trace(data, period, vdd)
    errors, lock = trace["errors"], trace["lock"]
    clock, decided = decisions(data, vdd)
    late = decided[np.clip(np.searchsorted(clock, trace["edges"]), 0, clock.size - 1)]
    for k in range(errors.size):
        print(f"# cycle {k:3d} error {errors[k] * 1e12:7.1f} ps state {trace['state'][k]} "
              f"code {trace['coarse'][k]},{trace['fine'][k]} lock {int(lock[k])} late {int(late[k])}")
    at, value = start_error(errors, fine_step / 2)
    print(f"start_error_ps = {value * 1e12:.1f}")
    print(f"start_error_cycle = {at}")
    if abs(value) < START_ERROR:
        raise measure.MeasureError(f"the closed loop started {abs(value) * 1e12:.1f} ps from lock, under "
                                   f"{START_ERROR * 1e12:.0f} ps")
    print(f"cycles_run = {errors.size}")
    unlocked = np.nonzero(~lock)[0]
    print(f"lock_cycle = {unlocked[-1] + 1 if unlocked.size else 0}")
    for key, figure in measure.loop_figures(errors, lock, WINDOW).items():
        print(f"{key} = {figure:.6g}" if isinstance(figure, float) else f"{key} = {figure}")

    # falling pad edges against CK's falling edges
    time_axis = data["time"]
    falling = measure.phase_error(
        measure.differential_crossings(time_axis, data["ck_p_src"], data["ck_n_src"], "fall"),
        measure.differential_crossings(time_axis, data["padp"], data["padn"], "fall"), period)[1][-WINDOW:]
    print(f"falling_static_error_ps = {abs(falling.mean()) * 1e12:.2f}")
    print(f"falling_dj_pp_ps = {np.ptp(falling) * 1e12:.2f}")

    # dll_clk pulses in tracking, from the cycle the preset codes are in, and from the resume on
    tracking = time_axis >= trace["edges"][at] - period
    high, low = pulse_widths(time_axis[tracking], data["dll_clk"][tracking], vdd / 2)
    print(f"dll_clk_min_high_ps = {high * 1e12:.1f}")
    print(f"dll_clk_min_low_ps = {low * 1e12:.1f}")
    print(f"dll_clk_min_pulse_ps = {min(high, low) * 1e12:.1f}")
    resumed = time_axis >= trace["edges"][0] - period
    print(f"dll_clk_min_pulse_from_resume_ps = "
          f"{min(pulse_widths(time_axis[resumed], data['dll_clk'][resumed], vdd / 2)) * 1e12:.1f}")

    # the output edge that dll_clk gives, through a copy of the replica
    ck = measure.differential_crossings(time_axis, data["ck_p_src"], data["ck_n_src"], "rise")
    pad = measure.differential_crossings(time_axis, data["padp"], data["padn"], "rise")
    window_start = time_axis[-1] - WINDOW * period
    dll_clk = measure.crossings(time_axis, data["dll_clk"], vdd / 2, "rise")
    out = dq_errors(ck, dll_clk[dll_clk > window_start - period],
                    measure.crossings(time_axis, data["rep_in"], vdd / 2, "rise"), pad, period)
    print(f"mean_error_ps = {errors[-WINDOW:].mean() * 1e12:.2f}")
    ck_out = measure.crossings(time_axis, data["ck_out"], vdd / 2, "rise")
    out_mux = delays_after(ck_out, dll_clk[dll_clk > window_start])
    print(f"dll_clk_after_ck_out_ps = {out_mux.mean() * 1e12:.2f}")
    print(f"dq_mean_error_ps = {out[-WINDOW:].mean() * 1e12:.2f}")

    # analog supply current in lock
    supply_a = mean_current(time_axis, data["i_core"], window_start, time_axis[-1])
    print(f"supply_ma = {supply_a * 1e3:.3f}")
    print(f"ngspice_cpu_s = {spice.cpu():.0f}")
    plot(folder / "lock_transient.png", errors, lock, name)
    if args.plot:
        plot(args.plot, errors, lock, name)

    model_comparison(folder, vdd, band, code, period, errors, lock, table, fine_step, fit.result(), pin)
    fitter.shutdown()
    print(f"bench_ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


if __name__ == "__main__":
    main()
