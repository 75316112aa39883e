#!/usr/bin/env python3
"""Model bench: the plant fitted at the corner, and cold lock, the relock sweep and drift relock in the loop model.

Bench notes
- Every table of the plant comes from transistor runs made here at 600 MHz (ginstrobe/plantfit.py): one core
  run a band at phase code 0, a short interpolator run a band, the detector and sampler flip points, and
  bias_gen's start-up. The loop model is the logic RTL around that plant, run in ngspice through d_cosim.
- Cold lock counts CK cycles from the release of rst_n to the rise of lock, band search included, for every
  fourth start code from 0 to 128 and four release phases at 400 and 600 MHz. Each case first holds its
  start code in fine tracking, then resets.
- The relock sweep starts in fine tracking at 600 MHz from codes about 100 ps either side of lock, one at
  each fine code, and counts as the loop bench does: cycle 0 is the first cycle in fine tracking, and the
  relock ends after the last cycle whose pad error lies outside +-25 ps. The fixed lock point puts the
  nine starts of a sign within four fine steps of 100 ps, not at 100 ps each.
- The relock sweep and the drift relock start at the lock point that the loop bench starts near: the lowest
  band with a whole number of periods at a coarse code from 2 to 13, from the fitted plant.
- Drift relock locks from held codes at the corner's junction, enters standby, and wakes with the plant of a
  junction 40 C away, both ways, at 400 and 600 MHz. It counts from the fall of standby, and a cycle
  without a pad edge counts as outside +-25 ps. The second fit covers only the bands that the runs lock
  in, and a run that leaves its band counts as no relock, since band search alone outlasts the limit.
  It keeps the first fit's interpolator steps over the tap spacing and its samplers, which a relock
  from held codes does not use.
- The fast-lock facts (encoder estimate and lock codes of each band) are worked out from the plant, with
  the error that the offset registers' reset values leave; tests/cases/fastlock_offsets.toml holds them
  at three corners, and the reset values are fitted to that file.
- Random jitter is an estimate, since the devices are silent in a transient: one starved line cell's
  impulse sensitivity from 30 charge kicks in one transient, and its current noise from .noise at
  three bias points on its switching edge (10 kHz to 300 MHz). bias_gen's share adds in amplitude over
  the cells at the lock point, the cells' own noise in power, and the other stages from CK to dll_clk
  are scaled from the cells' own noise by delay.
"""

import resource
import sys

import numpy as np

from ginstrobe import fastlock, jitter, measure, plantfit, spice
from ginstrobe.comparison import from_fine_tracking, loop_model, release_time, relock_stimulus

FREQUENCIES = (400e6, 600e6)
RELOCK_FREQUENCY = 600e6
# rst_n is released this share of a period after a rising pin edge of CK
RELEASE_PHASES = (0.125, 0.375, 0.625, 0.875)
START_CODES = range(0, 129, 4)
HOLD_CYCLES = 40
RESET_CYCLES = 4
COLD_WINDOW = 260
# lock must have held this long by the end of a case's window
LOCKED_CYCLES = 32
RELOCK_ERROR = 100e-12
# start codes are looked for this many fine codes either side of the lock point
NEAR_LOCK = 24
RELOCK_CYCLES = 110
BOUND = 25e-12
DRIFT = 40.0
JUNCTION = (-40.0, 125.0)
DRIFT_LOCK_CYCLES = 150
STANDBY_CYCLES = 40
DRIFT_WINDOW = 200


def cold_stimulus(frequency, phase, codes=START_CODES):
    """One run of cold-lock cases: each holds its start code in fine tracking, then resets and
    releases rst_n at the given phase. Returns the stimulus, each case's release and window end, and
    the run's length in cycles."""
    stimulus = loop_model.Stimulus(frequency)
    cases = []
    cycle = 0
    for code in codes:
        stimulus.set(stimulus.edge(cycle) + 0.3 * stimulus.period, rst_n=0)
        stimulus.preset(stimulus.edge(cycle) + 0.3 * stimulus.period, 0, code)
        stimulus.set(stimulus.edge(cycle + 3) + 0.3 * stimulus.period, rst_n=1)
        cycle += HOLD_CYCLES
        stimulus.set(stimulus.edge(cycle) + 0.3 * stimulus.period, rst_n=0, preset=0)
        cycle += RESET_CYCLES
        release = release_time(stimulus, cycle, phase)
        stimulus.set(release, rst_n=1)
        cycle += COLD_WINDOW
        cases.append((code, release, stimulus.edge(cycle)))
    return stimulus, cases, cycle + 1


def cold_cases(signals, cases, period):
    """Per case: start code, cycles to lock (None if lock has not held its last LOCKED_CYCLES), and
    the band and phase code at the end of the window."""
    ck = loop_model.rising(signals["ck"])
    results = []
    for code, release, end in cases:
        cycles = loop_model.lock_cycles(ck, release, end, signals["lock"])
        if cycles is not None and cycles > COLD_WINDOW - LOCKED_CYCLES:
            cycles = None
        at_end = [end - period / 2]
        band = int(loop_model.word_at(signals, "band", 2, at_end)[0])
        phase = int(8 * loop_model.word_at(signals, "c", 4, at_end)[0] + loop_model.word_at(signals, "f", 4, at_end)[0])
        results.append((code, cycles, band, phase))
    return results


def worst_cold(results):
    """Worst case of (frequency, release phase, start code, cycles, band, phase code) rows; a case
    that never locked is the worst."""
    if not results:
        raise measure.MeasureError("no cold-lock cases")
    return max(results, key=lambda row: np.inf if row[3] is None else row[3])


def relock_starts(plant, band, lock, period, error=RELOCK_ERROR):
    """Start codes of the relock sweep around a lock point: for each sign, the phase codes within four
    fine codes of the one whose pad error lies nearest +-error, so every fine code is met. Returns
    (code, start error) pairs."""
    near = [code for code in range(129) if abs(code - lock) <= NEAR_LOCK]
    errors = {code: plantfit.pad_delay(plant, band, code) for code in near}
    errors = {code: (value + period / 2) % period - period / 2 for code, value in errors.items()}
    starts = []
    for sign in (-1, 1):
        centre = min(near, key=lambda code: abs(errors[code] - sign * error))
        starts += [(code, errors[code]) for code in range(centre - 4, centre + 5) if code in errors]
    return starts


def fine_step(plant, band, phase):
    coarse = min(int(phase // 8), 15)
    taps = plant["taps"][band, :, 0]
    return (taps[coarse + 1] - taps[coarse]) / 8


def drift_stimulus(frequency, band, phase):
    """Lock from held codes at the lock point, standby, and the wake."""
    stimulus = relock_stimulus(frequency, band, int(round(phase)))
    standby = stimulus.edge(DRIFT_LOCK_CYCLES) + 0.3 * stimulus.period
    stimulus.set(standby, standby=1)
    wake = stimulus.edge(DRIFT_LOCK_CYCLES + STANDBY_CYCLES) + 0.3 * stimulus.period
    stimulus.set(wake, standby=0)
    return stimulus, standby, wake, DRIFT_LOCK_CYCLES + STANDBY_CYCLES + DRIFT_WINDOW


def drift_cycles(signals, standby, wake, period):
    """Cycles from the fall of standby to the end of the last cycle whose pad error is missing or outside
    +-25 ps, or None if the loop was not locked when standby rose, or if lock and the error have not
    held over the last LOCKED_CYCLES."""
    if loop_model.level_at(signals["lock"], [standby])[0] != 1:
        return None
    ck = loop_model.rising(signals["ck"])
    ck = ck[ck > wake]
    errors = loop_model.cycle_errors(ck, loop_model.rising(signals["pad"]), period)
    lock = loop_model.level_at(signals["lock"], ck)
    if ck.size < LOCKED_CYCLES:
        raise measure.MeasureError("the run ends too soon after the wake")
    tail = errors[-LOCKED_CYCLES:]
    if not (np.all(lock[-LOCKED_CYCLES:] == 1) and np.all(np.abs(tail) <= BOUND)):
        return None
    outside = np.nonzero(~(np.abs(errors) <= BOUND))[0]
    return int(outside[-1] + 1) if outside.size else 0


def other_junction(temp):
    """A junction DRIFT away inside the specification's range, hotter where it fits."""
    if temp + DRIFT <= JUNCTION[1]:
        return temp + DRIFT
    if temp - DRIFT >= JUNCTION[0]:
        return temp - DRIFT
    raise measure.MeasureError(f"no junction {DRIFT:g} C from {temp:g} C lies inside the range")


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def fit_figures(plant, prefix="fit_", bands=plantfit.BANDS):
    for name in plantfit.PAIRS:
        for index, edge in enumerate(plantfit.EDGES):
            show(f"{prefix}{name}_{edge}_ps", plant[name][index] * 1e12)
    for band in bands:
        taps = plant["taps"][band, :, 0]
        show(f"{prefix}step_b{band}_ps", (taps[-1] - taps[0]) / 16 * 1e12)
        show(f"{prefix}interp0_b{band}_ps", plant["interp"][band, 0, 0] * 1e12)
    show(f"{prefix}pd_flip_ps", plant["pd_flip"] * 1e12)
    show(f"{prefix}pd_delay_ps", plant["pd_delay"] * 1e12)
    show(f"{prefix}sa_delay_ps", plant["sa_delay"] * 1e12)
    show(f"{prefix}bias_settle_ns", plant["bias_settle"] * 1e9)


def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def main():
    _, vdd, temp = spice.corner()
    folder = spice.run_folder(spice.ROOT / "build" / "model")
    plant, fit_cpu, nodesets = plantfit.fit(folder / "fit", vdd)
    table = folder / "plant.mem"
    plantfit.write_table(table, plant)
    fit_figures(plant)
    show("fit_cpu_s", fit_cpu)

    # fast-lock facts of the plant, and the error with the offset registers' reset values
    offsets = fastlock.reset_offsets(spice.ROOT / "rtl" / "register_block.sv")
    for frequency in FREQUENCIES:
        megahertz = f"{frequency / 1e6:.0f}"
        case = fastlock.plant_case(plant, 1 / frequency)
        for band in plantfit.BANDS:
            locks = ", ".join(f"{code:.3f}" for code in fastlock.lock_list(case["lock"][band])) or "none"
            print(f"# {megahertz} MHz, band {band}: estimate {case['estimate'][band]}, lock codes {locks}")
        show(f"fastlock_error_{megahertz}_steps", float(fastlock.errors([case], offsets)[0]))

    # cold lock
    before = cpu()
    rows = []
    for frequency in FREQUENCIES:
        for phase in RELEASE_PHASES:
            stimulus, cases, cycles = cold_stimulus(frequency, phase)
            name = f"cold_{frequency / 1e6:.0f}_{phase:g}"
            signals = loop_model.run(folder / "runs", name, stimulus, cycles, table)
            rows += [(frequency, phase, *case) for case in cold_cases(signals, cases, stimulus.period)]
    unlocked = sum(row[3] is None for row in rows)
    for frequency in FREQUENCIES:
        megahertz = f"{frequency / 1e6:.0f}"
        worst = worst_cold([row for row in rows if row[0] == frequency])
        show(f"cold_lock_{megahertz}_cycles", COLD_WINDOW if worst[3] is None else worst[3])
        show(f"cold_lock_{megahertz}_worst_start_code", worst[2])
        show(f"cold_lock_{megahertz}_worst_release_phase", worst[1])
        bands = sorted({row[4] for row in rows if row[0] == frequency and row[3] is not None})
        print(f"# {megahertz} MHz: locked in band {', '.join(map(str, bands)) or 'none'}")
    worst = worst_cold(rows)
    if unlocked:
        print(f"# {unlocked} of {len(rows)} cases did not hold lock over the last {LOCKED_CYCLES} of "
              f"{COLD_WINDOW} cycles; the figure gives the window")
    show("cold_lock_unlocked_cases", unlocked)
    show("cold_lock_cases", len(rows))
    show("cold_lock_cycles", COLD_WINDOW if worst[3] is None else worst[3])
    show("cold_lock_cpu_s", cpu() - before)

    # relock sweep from held codes at 600 MHz, at the lock point that the loop bench starts near
    before = cpu()
    period = 1 / RELOCK_FREQUENCY
    band, turns, lock_phase = plantfit.lock_point(plant, period)
    step = fine_step(plant, band, lock_phase)
    show("lock_band_600", band)
    show("lock_periods_600", turns)
    show("lock_phase_code_600", lock_phase)
    show("fine_step_600_ps", step * 1e12)
    sweep = []
    for code, error in relock_starts(plant, band, lock_phase, period):
        signals = loop_model.run(folder / "runs", f"relock_{code}", relock_stimulus(RELOCK_FREQUENCY, band, code),
                                 RELOCK_CYCLES + 30, table)
        errors, lock = from_fine_tracking(signals, period)
        # a later cycle without a pad edge counts as outside +-25 ps, as in the drift runs
        errors = np.where(np.isfinite(errors), errors, period / 2)
        figures = measure.loop_figures(errors[:RELOCK_CYCLES], lock[:RELOCK_CYCLES])
        margin = loop_model.bound_margin(errors[:RELOCK_CYCLES], BOUND)
        sweep.append((figures["relock_cycles"], code, error, margin, figures["locked"]))
        print(f"# relock from code {code} ({error * 1e12:+.1f} ps): {figures['relock_cycles']} cycles, "
              f"locked {figures['locked']}, held errors {margin * 1e12:.1f} ps from +-25 ps at the nearest")
    worst = max(sweep)
    show("relock_worst_cycles", worst[0])
    show("relock_worst_start_code", worst[1])
    show("relock_worst_start_error_ps", worst[2] * 1e12)
    show("relock_unlocked_starts", sum(not row[4] for row in sweep))
    for sign, name in ((-1, "early"), (1, "late")):
        nearest = min(sweep, key=lambda row: abs(row[2] - sign * RELOCK_ERROR))
        show(f"relock_{name}_100_cycles", nearest[0])
        show(f"relock_{name}_100_start_error_ps", nearest[2] * 1e12)
    # the transistor loop starts from the worst start whose held errors keep half a fine step from the
    # bound, or failing that from the start that keeps the most
    clear = [row for row in sweep if row[3] >= step / 2]
    chosen = max(clear) if clear else max(sweep, key=lambda row: row[3])
    if not clear:
        print("# no start of the sweep keeps every held error half a fine step from +-25 ps")
    show("comparison_start_code", chosen[1])
    show("comparison_start_error_ps", chosen[2] * 1e12)
    show("comparison_relock_cycles", chosen[0])
    show("comparison_margin_ps", chosen[3] * 1e12)
    show("relock_cpu_s", cpu() - before)

    # Drift relock, from a second fit at the other junction. It fits only the bands that the runs lock
    # in; the runs start from the corner's lock points, and a run that leaves its band counts as no relock.
    other = other_junction(temp)
    starts = {frequency: plantfit.lock_point(plant, 1 / frequency) for frequency in FREQUENCIES}
    drift_bands = sorted({band for band, _, _ in starts.values()})
    drifted, drift_fit_cpu, _ = plantfit.fit(folder / f"fit_{other:g}C", vdd, other, drift_bands, plant, nodesets,
                                             wake_only=True)
    show("drift_junction_c", other)
    print(f"# second fit in band {', '.join(map(str, drift_bands))}")
    fit_figures(drifted, prefix="drift_fit_", bands=drift_bands)
    show("drift_fit_cpu_s", drift_fit_cpu)
    before = cpu()
    results = []
    for order, (first, second) in (("to", (plant, drifted)), ("from", (drifted, plant))):
        path = folder / f"plant_drift_{order}.mem"
        plantfit.write_table(path, first, second)
        for frequency in FREQUENCIES:
            band, _, phase = starts[frequency]
            stimulus, standby, wake, cycles = drift_stimulus(frequency, band, phase)
            signals = loop_model.run(folder / "runs", f"drift_{order}_{frequency / 1e6:.0f}", stimulus, cycles, path)
            found = drift_cycles(signals, standby, wake, stimulus.period)
            ck = loop_model.rising(signals["ck"])
            tracked = ck[ck > release_time(stimulus, 3, 0.25) + 40 * stimulus.period]
            if np.any(loop_model.word_at(signals, "band", 2, tracked) != band):
                print(f"# wake {order} {other:g} C at {frequency / 1e6:.0f} MHz left band {band}")
                found = None
            print(f"# wake {order} {other:g} C at {frequency / 1e6:.0f} MHz, band {band}: "
                  f"{'no relock' if found is None else f'{found} cycles'}")
            results.append(DRIFT_WINDOW if found is None else found)
    show("drift_relock_cycles", max(results))
    show("drift_cpu_s", cpu() - before)
    # random jitter estimate at the 600 MHz lock point
    before = cpu()
    band, _, phase = starts[RELOCK_FREQUENCY]
    header, netlist = plantfit.corner_header(folder), spice.netlist_path(folder)
    bias = plantfit.bias_point(header, netlist, vdd, folder / "jitter", "bias_point")
    cell = jitter.cell_jitter(folder / "jitter", header, netlist, vdd, bias, band, 1 / RELOCK_FREQUENCY)
    cells = int(phase // 8) + 1
    fine = min(int(round(phase % 8)), 8)
    rest = plant["rx"][0] + plant["line_src"][0] + plant["interp"][band, fine, 0] + plant["out_mux"][0]
    total, line = jitter.path_jitter(cell["own"], cell["shared"], cells, cell["delay"], rest)
    show("rj_cell_own_ps", cell["own"] * 1e12)
    show("rj_cell_shared_ps", cell["shared"] * 1e12)
    show("rj_cell_delay_ps", cell["delay"] * 1e12)
    show("rj_isf_peak_ps_per_fc", cell["gamma_peak"] * 1e12 / 1e15)
    show("rj_line_cells", cells)
    show("rj_line_ps", line * 1e12)
    show("rj_other_stages_delay_ps", rest * 1e12)
    print("# rj_rms_ps is an estimate: the starved cells from .noise and charge kicks, the other stages of the "
          "path from CK to dll_clk scaled from the cells' own noise by delay")
    show("rj_rms_ps", total * 1e12)
    show("rj_cpu_s", cpu() - before)
    show("ngspice_cpu_s", cpu())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
