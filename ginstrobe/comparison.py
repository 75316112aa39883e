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


def relock_stimulus(frequency, band, code):
    """Reset, with the register writer loading (band, code) and resuming fine tracking."""
    stimulus = loop_model.Stimulus(frequency)
    stimulus.preset(stimulus.edge(0) / 2, band, code)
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
    """The plant with its rising forward delay moved so that the pad error at phase code `code` is
    `error`, as a held-code run of the core reads it there. The tap table stays as calibrated."""
    if not np.isfinite(error) or abs(error) >= period / 2 or not 0 <= code <= 128:
        raise ComparisonError(f"a pad error of {error!r} s at code {code!r} cannot pin the model")
    delay = plantfit.pad_delay(plant, band, code)
    shift = (error - delay + period / 2) % period - period / 2
    plant = dict(plant)
    plant["replica"] = plant["replica"] + np.array([shift, 0.0])
    return plant


def run_model(folder, vdd, band, code, period, cycles, line, fitted=None, pin=None):
    """Fit the band (or take `fitted`, the plant and CPU time that comparison_plant gave for it),
    calibrate it on the open-loop line (forward delay, tap table), pin it to `pin`, a (phase code, pad
    error) of a held-code run, when given, and run the model from the start code in fine tracking. Returns its per-cycle errors and lock flags from the first cycle in fine tracking,
    and the CPU times of the fit and the run."""
    plant, fit_cpu = fitted if fitted is not None else comparison_plant(folder / "fit", vdd, band, period)
    plant = calibrate(plant, band, *line)
    if pin is not None:
        plant = pinned(plant, band, *pin, period)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "plant.mem"
    plantfit.write_table(table, plant)
    before = spice.cpu()
    signals = loop_model.run(folder, "relock", relock_stimulus(1 / period, band, code), cycles + LEAD_IN, table)
    run_cpu = spice.cpu() - before
    errors, lock = from_fine_tracking(signals, period)
    if errors.size < cycles:
        raise ComparisonError(f"the model run gives {errors.size} cycles in fine tracking, {cycles} needed")
    ck = loop_model.rising(signals["ck"])
    if np.any(loop_model.word_at(signals, "band", 2, ck[ck.size - errors.size:]) != band):
        raise ComparisonError(f"the model run left band {band}")
    return {"errors": errors[:cycles], "lock": lock[:cycles], "fit_cpu": fit_cpu, "run_cpu": run_cpu}
