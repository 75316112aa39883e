"""Loop model against the transistor loop on the relock from a held start code."""

import importlib.util

import numpy as np

from ginstrobe import measure, plantfit, spice

# model/loop_model.py by path, because a bench script named model.py hides the model folder
_spec = importlib.util.spec_from_file_location("loop_model", spice.ROOT / "model" / "loop_model.py")
loop_model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop_model)

TRAJECTORY_CYCLES = 48
ERROR_SCALE = 100e-12
# the model runs this many cycles past the transistor trace, to cover its reset and register writes
LEAD_IN = 30


class ComparisonError(measure.MeasureError):
    pass


def release_time(stimulus, cycle, phase):
    return stimulus.edge(cycle) + phase * stimulus.period


def relock_stimulus(frequency, band, code, classes):
    """Reset, with the register writer loading (band, code) and resuming fine tracking, and the bands'
    step classes set."""
    stimulus = loop_model.Stimulus(frequency)
    stimulus.preset(stimulus.edge(0) / 2, band, code)
    stimulus.classes(stimulus.edge(0) / 2, classes)
    stimulus.set(release_time(stimulus, 3, 0.25), rst_n=1)
    return stimulus


# cycles after the preset in which the pad edge may still be in flux
PRESET_CYCLES = 3


def from_fine_tracking(signals, period):
    """Per-cycle pad error and lock flag from the first CK cycle in fine tracking."""
    ck = loop_model.rising(signals["ck"])
    state = loop_model.word_at(signals, "state", 4, ck)
    tracking = np.nonzero(state == loop_model.FINE_TRACK)[0]
    if tracking.size == 0:
        raise measure.MeasureError("the logic never entered fine tracking")
    first = tracking[0]
    errors = loop_model.cycle_errors(ck, loop_model.rising(signals["pad"]), period)
    # The preset moves the pad edge by up to a period, so the first cycles in fine tracking may have
    # no pad edge within half a period of CK; the response starts at the first one that has.
    found = np.nonzero(np.isfinite(errors[first:first + PRESET_CYCLES + 1]))[0]
    if found.size == 0:
        raise measure.MeasureError(f"no pad edge in the first {PRESET_CYCLES + 1} cycles of fine tracking")
    first += found[0]
    return errors[first:], loop_model.level_at(signals["lock"], ck)[first:]


def model_error_pct(transistor_errors, transistor_relock, model_errors, model_relock,
                    cycles=TRAJECTORY_CYCLES, scale=ERROR_SCALE):
    """Model error in %: the larger of the relock-time difference over the transistor's relock time,
    and the RMS difference of the two per-cycle error trajectories over their first `cycles` cycles
    over `scale`. Returns (figure, relock part, trajectory part)."""
    for name, value in (("transistor", transistor_relock), ("model", model_relock)):
        if value is None or isinstance(value, bool) or not np.isfinite(value) or value < 0:
            raise ComparisonError(f"the {name} relock time {value!r} is not a count")
    if transistor_relock == 0:
        raise ComparisonError("a transistor relock time of 0 cycles gives no scale")
    trajectories = []
    for name, errors in (("transistor", transistor_errors), ("model", model_errors)):
        if errors is None:
            raise ComparisonError(f"no {name} error trajectory")
        errors = np.asarray(errors, dtype=float)
        if errors.ndim != 1 or errors.size < cycles:
            raise ComparisonError(f"the {name} trajectory has fewer than {cycles} cycles")
        if not np.all(np.isfinite(errors[:cycles])):
            raise ComparisonError(f"the {name} trajectory misses a cycle's error")
        trajectories.append(errors[:cycles])
    relock = abs(model_relock - transistor_relock) / transistor_relock * 100
    rms = float(np.sqrt(np.mean((trajectories[1] - trajectories[0]) ** 2)))
    trajectory = rms / scale * 100
    return max(relock, trajectory), relock, trajectory


def comparison_plant(folder, vdd, band, period):
    """Plant fitted in the transistor run's band alone; the other bands' tables stay zero, and a model
    run that leaves the band fails the comparison rather than borrowing another corner's tables."""
    empty = {"taps": np.zeros((len(plantfit.BANDS), plantfit.TAPS, 2)),
             "interp": np.zeros((len(plantfit.BANDS), plantfit.WEIGHTS, 2))}
    plant, cpu, _ = plantfit.fit(folder, vdd, bands=[band], base=empty, period=period)
    return plant, cpu


def calibrate(plant, band, forward, taps):
    """The plant with its line and forward delay in `band` taken from an open-loop run of the whole
    core: rising tap delays after tap 0, and CK to pad at phase code 0. The falling taps and the
    interpolator's steps scale with the line, and the replica's rising delay takes up the rest."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (plantfit.TAPS,) or not np.all(np.diff(taps) > 0) or not np.isfinite(forward):
        raise ComparisonError("an open-loop line needs a rising table of every tap and a finite forward delay")
    plant = {name: np.array(value, dtype=float) if isinstance(value, np.ndarray) else value
             for name, value in plant.items()}
    spacing = plant["taps"][band, 1, :].copy()
    plant["taps"][band, :, 1] *= taps[-1] / plant["taps"][band, -1, 0]
    plant["taps"][band, :, 0] = taps
    for edge in range(2):
        interp = plant["interp"][band, :, edge]
        plant["interp"][band, :, edge] = interp[0] + (interp - interp[0]) * plant["taps"][band, 1, edge] / spacing[edge]
    plant["replica"] = plant["replica"] + np.array([forward - plantfit.pad_delay(plant, band, 0), 0.0])
    return plant


def pinned(plant, band, code, error, period):
    """The plant with its replica's rising delay moved so that the pad error at phase code `code` is
    `error`, as a held-code run of the core reads it there."""
    if not (0 <= code <= 128 and np.isfinite(error) and abs(error) < period / 2):
        raise ComparisonError(f"a pad error of {error!r} s at code {code!r} cannot pin the model")
    now = plantfit.pad_delay(plant, band, code)
    now = (now + period / 2) % period - period / 2
    plant = dict(plant)
    plant["replica"] = np.asarray(plant["replica"], dtype=float) + np.array([error - now, 0.0])
    return plant


def model_plant(folder, vdd, band, period, line, fitted=None, pin=None):
    """The band fitted (or `fitted`, the plant and CPU time that comparison_plant gave for it) and
    calibrated on the open-loop line (forward delay, tap table), written to folder/plant.mem, and with
    `pin`, a (code, pad error) of a held-code run, pinned there. Returns the plant, its table and the
    fit's CPU time."""
    plant, fit_cpu = fitted if fitted is not None else comparison_plant(folder / "fit", vdd, band, period)
    plant = calibrate(plant, band, *line)
    if pin is not None:
        plant = pinned(plant, band, *pin, period)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "plant.mem"
    plantfit.write_table(table, plant)
    return plant, table, fit_cpu


# Relock sweep: starts this far either side of lock, one at each fine code within NEAR_LOCK codes
SWEEP_ERROR = 100e-12
NEAR_LOCK = 24


def relock_starts(plant, band, lock, period, error=SWEEP_ERROR):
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


def relock_run(folder, name, table, band, code, period, cycles, classes):
    """One relock of the loop model from a held start code: per-cycle pad errors (nan for a cycle without
    a pad edge) and lock flags from the first cycle in fine tracking, `cycles` long."""
    signals = loop_model.run(folder, name, relock_stimulus(1 / period, band, code, classes), cycles + LEAD_IN, table)
    errors, lock = from_fine_tracking(signals, period)
    if errors.size < cycles:
        raise ComparisonError(f"the model run gives {errors.size} cycles in fine tracking, {cycles} needed")
    ck = loop_model.rising(signals["ck"])
    if np.any(loop_model.word_at(signals, "band", 2, ck[ck.size - errors.size:]) != band):
        raise ComparisonError(f"the model run left band {band}")
    return errors[:cycles], lock[:cycles]


def worst_start(sweep, margin, low=SWEEP_ERROR, high=1.1 * SWEEP_ERROR):
    """The comparison's start among (relock cycles, code, start error, held margin) rows of a relock
    sweep: among the starts low to high from lock, or where none lies there (a fine step wider than that
    band) the nearest beyond `low` on each side, those whose held errors all stay `margin` or more from
    +-25 ps, and the longest relock of them, ties going to the larger error. Where none of them keeps the
    margin, because a code that every approach passes lies next to the bound, those that keep the most
    are taken. None if no start lies beyond `low`."""
    if not np.isfinite(margin) or margin < 0:
        raise ComparisonError(f"a margin of {margin!r} s from the bound is not a distance")
    candidates = [row for row in sweep if low <= abs(row[2]) <= high]
    if not candidates:
        for sign in (-1, 1):
            beyond = [row for row in sweep if sign * row[2] >= low]
            if beyond:
                candidates.append(min(beyond, key=lambda row: abs(row[2])))
    if not candidates:
        return None
    if not all(np.isfinite(row[3]) for row in candidates):
        raise ComparisonError("a start of the sweep has no held margin")
    kept = [row for row in candidates if row[3] >= margin]
    if not kept:
        most = max(row[3] for row in candidates)
        kept = [row for row in candidates if row[3] == most]
    return max(kept, key=lambda row: (row[0], abs(row[2])))


def run_model(folder, vdd, band, code, period, cycles, line, classes, fitted=None):
    """Run the model from the start code in fine tracking with the logic's step classes, on the band
    fitted and calibrated on the open-loop line (or on `fitted`, a (plant, table, fit CPU) of
    model_plant). Returns its per-cycle errors and lock flags from the first cycle in fine tracking, and
    the CPU times of the fit and the run."""
    _, table, fit_cpu = fitted if fitted is not None else model_plant(folder, vdd, band, period, line)
    before = spice.cpu()
    errors, lock = relock_run(folder, "relock", table, band, code, period, cycles, classes)
    run_cpu = spice.cpu() - before
    return {"errors": errors, "lock": lock, "fit_cpu": fit_cpu, "run_cpu": run_cpu}
