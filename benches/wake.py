#!/usr/bin/env python3
"""Wake from standby on transistors at 600 MHz: the closed loop of the loop bench, put to sleep in lock and woken.

Bench notes
- A run by hand (`make wake CORNER=...`), not a sign-off bench. The lock code is found as the loop bench
  finds it, from one held-code run a band, and the whole code nearest lock is read back in held runs. The
  closed loop starts at that code in fine tracking, runs until the logic declares lock, tracks 16 more
  cycles, and then standby is asserted for 40 cycles and released. The run goes on until lock returns and
  32 cycles after it, or 128 cycles after standby falls if it never does.
- Standby is a dc source that the control section alters between stops, because the times depend on when
  the loop locks. A resumed transient keeps its state, the logic's included.
- The closed loop takes 50 steps a cycle (a delay reading, not a jitter one). The first 24 cycles run on
  ngspice's own step control as in the loop bench.
- Cycle 0 is the first CK edge after standby falls. A cycle without exactly one pad edge within half a
  period of its CK edge counts as outside +-25 ps.
- bias_settle_ns runs from bias_en rising to the last time that either diode current of bias_gen, averaged
  over one CK period to remove the line's kicks, lies outside 1 % of its mean over the last 16 cycles.

Runs of commit 1f35ed5 (schematic, 600 MHz, `SIGNOFF_CORNER=... python3 benches/wake.py`, ngspice CPU on the
shared 8-core machine):

| Corner | Preset code, held error | bias_settle_ns | Clock open | Inside +-25 ps from | relock_cycles | Lock back | lock_lost | CPU |
|---|---|---|---|---|---|---|---|---|
| typical | 33, +3.2 ps | 45.5 | cycle 43 | cycle 8 | 56 | cycle 91 | 0 | 2099 s |
| slow | 85, -7.1 ps | 42.7 | cycle 44 | cycle 12 | 57 | cycle 92 | 0 | 2011 s |
| fast | 66, +0.4 ps | 45.0 | cycle 43 | cycle 9 | 56 | cycle 91 | 0 | 2586 s |

In standby both diode currents fell to 0.02 % of their running value, with nbias parked at the supply and
pbias at ground. The pad edges return in cycle 1 (cycle 3 at slow) while the bias starts, up to 236 ps early
at fast, where the parked starving devices let the line run fast, and up to 257 ps late at slow. They lie
inside +-25 ps from cycle 8 to 12 until the first vote at the held code. That vote moves four fine steps
(to +58, +58 and +48 ps at typical, slow and fast), because a wake with valid codes clears the decision filter
and lock is low, so the filter is back in its acquisition gear and the loop's eight cycles on one side of
zero make a unanimous vote. Two more updates bring the error back inside, and those 13 cycles set
relock_cycles. With the first vote in the single-step gear the relock would end at the bias start-up, near
cycle 10.

At slow the loop dithered between -18 and +2 ps before and after standby, inside the window, where the loop
bench (200 steps a cycle) finds its far code just outside. The 50 steps a cycle of this run moved the
errors by 2 to 3 ps at typical, so a run at 200 steps a cycle could show the slow dither outside again.
"""

import argparse
import math
import re
import resource
import sys

import numpy as np

import bias as bias_bench
import loop
from ginstrobe import coredeck, loopdeck, measure, spice

ROOT = spice.ROOT
STEPS_PER_CYCLE = 50
TRACK_CYCLES = 16
STANDBY_CYCLES = 40
# cycles allowed for the first lock after the lead-in, and for lock to return after standby falls
LOCK_LIMIT = 120
WAKE_LIMIT = 128
TAIL_CYCLES = 32
SETTLED_CYCLES = 16
BOUND = 25e-12
BIAS_BAND = 0.01

FINE_TRACK, LOCKED, STANDBY = 4, 5, 7

DIODES = {"nbias_current": "@n.xcore.xbias.xmb.nsg13_lv_nmos[ids]",
          "pbias_current": "@n.xcore.xbias.xmc.nsg13_lv_pmos[ids]"}
PROBES = {"ck_p_src": "v(ck_p_src)", "ck_n_src": "v(ck_n_src)", "padp": "v(padp)", "padn": "v(padn)",
          "bias_en": "v(bias_en)", "standby": "v(standby_src)", "nbias": "v(xcore.nbias)",
          "pbias": "v(xcore.pbias)", **DIODES, "i_core": "i(vcore)",
          **{n + "_obs": f"v({n}_obs)" for n in loopdeck.STATUS}}


# Measurement

def cycle_errors(reference, pad, period, start, stop):
    """Pad error of each CK cycle whose edge lies after start and half a period before stop.

    A cycle's error is its one pad edge within half a period of the CK edge; a cycle with none, or with
    more than one, gets NaN. Returns the CK edges and the errors."""
    reference = np.asarray(reference, dtype=float)
    pad = np.asarray(pad, dtype=float)
    if period <= 0:
        raise measure.MeasureError("period must be positive")
    if reference.ndim != 1 or pad.ndim != 1 or not (np.all(np.isfinite(reference)) and np.all(np.isfinite(pad))):
        raise measure.MeasureError("edge times must be 1-D arrays of finite values")
    edges = reference[(reference > start) & (reference + period / 2 <= stop)]
    if edges.size == 0:
        raise measure.MeasureError("no CK edge between start and stop")
    errors = np.full(edges.size, np.nan)
    for k, edge in enumerate(edges):
        near = pad[np.abs(pad - edge) < period / 2]
        if near.size == 1:
            errors[k] = near[0] - edge
    return edges, errors


def relock_cycles(errors, bound=BOUND, settled=SETTLED_CYCLES):
    """Cycles to the last cycle outside +-bound (NaN counts as outside), with `settled` inside after it."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise measure.MeasureError("relock needs a 1-D array of per-cycle errors")
    outside = np.nonzero(~(np.abs(errors) <= bound))[0]
    count = int(outside[-1] + 1) if outside.size else 0
    if errors.size - count < settled:
        raise measure.MeasureError(f"the run ends {errors.size - count} cycles after the last cycle outside "
                                   f"+-{bound * 1e12:.0f} ps, fewer than {settled}")
    return count


def lock_lost(state, lock):
    """1 if after the wake the logic leaves tracking, lock falls once it has risen, or lock ends low."""
    state = np.asarray(state)
    lock = np.asarray(lock, dtype=bool)
    if state.ndim != 1 or state.shape != lock.shape or state.size == 0:
        raise measure.MeasureError("state and lock must be equal 1-D arrays, one entry a cycle")
    if not np.all(np.isin(state, (FINE_TRACK, LOCKED, STANDBY))):
        return 1
    if np.any(lock[:-1] & ~lock[1:]):
        return 1
    return int(not lock[-1])


def period_mean(t, x, period):
    """x averaged over one period centred on each sample at least half a period from both ends."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise measure.MeasureError("time and value must be equal 1-D arrays of finite samples")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("time must rise strictly")
    if period <= 0 or t[-1] - t[0] <= period:
        raise measure.MeasureError("the record must be longer than one period")
    integral = np.concatenate(([0.0], np.cumsum((x[1:] + x[:-1]) * np.diff(t) / 2)))
    inside = (t >= t[0] + period / 2) & (t <= t[-1] - period / 2)
    centre = t[inside]
    mean = (np.interp(centre + period / 2, t, integral) - np.interp(centre - period / 2, t, integral)) / period
    return centre, mean


def bias_settle(t, currents, enable, period, tail_cycles=SETTLED_CYCLES, band=BIAS_BAND):
    """Settling time of bias_gen from enable: the later of its diode currents, each period-averaged.

    Returns the time and each current's final value."""
    if not currents:
        raise measure.MeasureError("no bias current to settle")
    times, finals = [], {}
    for name, current in currents.items():
        centre, mean = period_mean(t, np.abs(current), period)
        settle, final = bias_bench.settle_time(centre, mean, enable, centre[-1], band, tail_cycles * period)
        times.append(settle)
        finals[name] = final
    return max(times), finals


def single_crossing(t, v, level, edge):
    found = measure.crossings(t, v, level, edge)
    if found.size != 1:
        raise measure.MeasureError(f"expected one {edge} crossing, found {found.size}")
    return float(found[0])


def status_at(data, times, vdd):
    """Lock, state and codes sampled at the given times."""
    index = np.clip(np.searchsorted(data["time"], times), 0, data["time"].size - 1)
    bit = {n: data[n + "_obs"][index] > vdd / 2 for n in loopdeck.STATUS}
    return {"lock": bit["lock"],
            "state": sum(bit[f"state{k}"].astype(int) << k for k in range(4)),
            "coarse": sum(bit[f"c{k}"].astype(int) << k for k in range(4)),
            "fine": sum(bit[f"f{k}"].astype(int) << k for k in range(4))}


# Deck

def wake_deck(folder, period, vdd, code, bias):
    """The loop bench's closed loop, with its own step, stops and standby pulse."""
    coarse_end = loop.START + loop.COARSE_CYCLES * period
    cycles = loop.COARSE_CYCLES + LOCK_LIMIT + TRACK_CYCLES + STANDBY_CYCLES + WAKE_LIMIT + TAIL_CYCLES + 8
    deck, _ = loop.closed_loop_deck(folder, period, cycles, vdd, code, bias)
    body = deck.split(".control", 1)[0]
    if body.count("\nVstandby standby_src 0 0\n") != 1:
        raise measure.MeasureError("the closed-loop deck has no single dc standby source")
    body, count = re.subn(r"^\.tran .*$", f".tran {period / STEPS_PER_CYCLE:.6g} {loop.START + cycles * period:.6g}", body,
                          flags=re.MULTILINE)
    if count != 1:
        raise measure.MeasureError("the closed-loop deck has no single .tran line")
    last = "time[length(time)-1]"
    control = [
        ".control",
        "save all " + " ".join(DIODES.values()),
        # lead-in as in the loop bench
        "set nostepsizelimit",
        "set xtrtol=7",
        f"stop when time > {coarse_end:.6g}",
        "run",
        "unset nostepsizelimit",
        "unset xtrtol",
        "delete all",

        # first lock, then tracking
        f"stop when v(lock_obs) > {vdd / 2}",
        f"stop when time > {coarse_end + LOCK_LIMIT * period:.6g}",
        "resume",
        f"let standby_rise = {last} + {TRACK_CYCLES * period:.6g}",
        "delete all",
        "stop when time > $&standby_rise",
        "resume",

        # standby
        f"alter vstandby dc={vdd}",
        f"let standby_fall = {last} + {STANDBY_CYCLES * period:.6g}",
        "delete all",
        "stop when time > $&standby_fall",
        "resume",

        # wake, until lock returns and a tail after it
        "alter vstandby dc=0",
        f"let wake_limit = {last} + {WAKE_LIMIT * period:.6g}",
        "delete all",
        f"stop when v(lock_obs) > {vdd / 2}",
        "stop when time > $&wake_limit",
        "resume",
        f"let run_end = {last} + {TAIL_CYCLES * period:.6g}",
        "delete all",
        "stop when time > $&run_end",
        "resume",
        "set wr_singlescale",
        "wrdata wake.txt " + " ".join(PROBES.values()),
        ".endc",
        ".end",
    ]
    return body + "\n".join(control) + "\n"


def lock_code(folder, period, vdd, bias):
    """Band and whole phase code nearest lock, with the held runs' pad errors and the last node sets."""
    nodesets = None
    for band in range(4):
        data, nodesets = loop.run_held(folder, f"table_b{band}", period, vdd, (band, 0, 0), bias, nodesets,
                                       loop.TABLE_CYCLES)
        try:
            table = loop.band_table(data, period, vdd)
        except measure.MeasureError:
            print(f"# band {band}: the line outlasts the run, band left out")
            continue
        try:
            _, phase, fine_step = coredeck.find_lock_code([table], period)
            break
        except measure.MeasureError:
            continue
    else:
        raise measure.MeasureError("no band reaches a whole number of periods within the code window")
    print(f"lock_band = {band}")
    print(f"lock_phase_code = {phase:.2f}")
    print(f"fine_step_ps = {fine_step * 1e12:.2f}")

    # the nearer of the two whole codes around lock, by their held pad errors
    held = {}
    code = int(round(phase))
    for _ in range(2):
        data, nodesets = loop.run_held(folder, f"held{code}", period, vdd, (band, code // 8, code % 8), bias,
                                       nodesets, loop.CHECK_CYCLES)
        held[code] = loop.held_error(data, period)
        print(f"# code {code}: held pad error {held[code] * 1e12:.1f} ps")
        code += -1 if held[code] > 0 else 1
    best = min(held, key=lambda c: abs(held[c]))
    return band, best, held[best], nodesets


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--frequency", type=float, default=600e6)
    args = parser.parse_args()

    if not loop.LOGIC_LIBRARY.is_file():
        sys.exit(f"{loop.LOGIC_LIBRARY} is missing: run make build")
    folder = spice.run_folder(ROOT / "build" / "wake")
    _, vdd, _ = spice.corner()
    period = 1 / args.frequency

    bias = coredeck.bias_start(folder, vdd, loop.SHUNT)
    band, code, error, nodesets = lock_code(folder, period, vdd, bias)
    print(f"preset_phase_code = {code}")
    print(f"held_preset_error_ps = {error * 1e12:.1f}")

    deck = wake_deck(folder, period, vdd, (band, code // 8, code % 8), bias)
    nodesets = coredeck.operating_point(deck, folder, "wake_op", nodesets)
    spice.run(coredeck.with_nodesets(deck, nodesets), folder, "wake")
    data = spice.read_wrdata(folder / "wake.txt", list(PROBES))
    t = data["time"]
    half = vdd / 2

    # standby and enable edges
    standby_rise = single_crossing(t, data["standby"], half, "rise")
    standby_fall = single_crossing(t, data["standby"], half, "fall")
    if not status_at(data, np.array([standby_rise]), vdd)["lock"][0]:
        raise measure.MeasureError("lock was low when standby rose, so the wake searches the bands")
    off = measure.crossings(t, data["bias_en"], half, "fall")
    if not np.any((off > standby_rise) & (off < standby_fall)):
        raise measure.MeasureError("bias_en never fell in standby")
    enable = measure.crossings(t, data["bias_en"], half, "rise")
    enable = enable[enable > standby_fall]
    if enable.size == 0:
        raise measure.MeasureError("bias_en did not rise after standby")

    # phase error of every cycle
    ck = measure.differential_crossings(t, data["ck_p_src"], data["ck_n_src"], "rise")
    pad = measure.differential_crossings(t, data["padp"], data["padn"], "rise")
    before_edges, before = cycle_errors(ck, pad, period, standby_rise - SETTLED_CYCLES * period, standby_rise)
    edges, errors = cycle_errors(ck, pad, period, standby_fall, t[-1])
    status = status_at(data, edges, vdd)

    # bias_gen
    settle, finals = bias_settle(t, {n: data[n] for n in DIODES}, enable[0], period)
    centre_last = {}
    for name in DIODES:
        centre, mean = period_mean(t, np.abs(data[name]), period)
        centre_last[name] = np.interp(standby_fall - period / 2, centre, mean) / finals[name]
    at_fall = np.searchsorted(t, standby_fall)
    print(f"wake.standby_cycles = {(standby_fall - standby_rise) / period:.1f}")
    print(f"wake.error_before_ps = {np.nanmean(before) * 1e12:.1f}")
    print(f"wake.standby_nbias_v = {data['nbias'][at_fall]:.3f}")
    print(f"wake.standby_pbias_v = {data['pbias'][at_fall]:.3f}")
    print(f"wake.standby_current_pct = {100 * max(centre_last.values()):.3f}")
    for name, final in finals.items():
        print(f"wake.{name.replace('_current', '')}_ua = {final * 1e6:.2f}")
    awake = np.nonzero(status["state"] != STANDBY)[0]
    if awake.size == 0:
        raise measure.MeasureError("the logic never left standby")
    print(f"wake.clock_open_cycles = {awake[0]}")
    print(f"wake.bias_settle_ns = {settle * 1e9:.1f}")
    print(f"wake.lock_lost = {lock_lost(status['state'], status['lock'])}")
    regained = np.nonzero(status["lock"])[0]
    print(f"wake.lock_cycle = {regained[0] if regained.size else 'none'}")
    for k in range(errors.size):
        value = "   none" if math.isnan(errors[k]) else f"{errors[k] * 1e12:7.1f}"
        print(f"# cycle {k:3d} error {value} ps state {status['state'][k]} "
              f"code {status['coarse'][k]},{status['fine'][k]} lock {int(status['lock'][k])}")
    print(f"wake.cycles_run = {errors.size}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    print(f"wake.relock_cycles = {relock_cycles(errors)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError) as failure:
        sys.exit(f"wake run failed: {failure}")
