#!/usr/bin/env python3
"""Behavioural loop: the logic RTL around the fitted plant, both in one d_cosim library in ngspice."""

import argparse
import pathlib
import re
import sys

import numpy as np

from ginstrobe import loopdeck, measure, plantfit, spice

ROOT = spice.ROOT
MODEL_LIBRARY = ROOT / "build" / "cosim" / "loop_drive.so"

MODEL_IN = (["ck", "rst_n", "standby", "preset", "pband0", "pband1"] + [f"pcoarse{k}" for k in range(4)]
            + [f"pfine{k}" for k in range(4)])
MODEL_OUT = (["pad", "lock", "cal_fail"] + [f"c{k}" for k in range(4)] + [f"f{k}" for k in range(4)]
             + [f"state{k}" for k in range(4)] + ["dll_clk", "band0", "band1"])
# loop_drive adds the CK it makes to model_top's outputs, and whether its stimulus and plant table read well
DRIVE_OUT = MODEL_OUT + ["ck", "valid"]
STIMULUS_MAGIC = 0x53544D4C
STIMULUS_EVENTS = 65536

# d_cosim passes an output on exactly this long after the model made it, as long as no analog time
# step is longer, so every output is read back this much earlier. With the default 1 ps the outputs
# come through a truncated time step, up to one step late.
OUTPUT_DELAY = 500e-12
MAX_STEP = 50e-12
START = 2e-9

FINE_TRACK = 4
STATES = {0: "reset", 1: "band search", 2: "fast lock", 3: "coarse tracking", 4: "fine tracking", 5: "locked",
          6: "calibration failure", 7: "standby"}


class ModelError(measure.MeasureError):
    pass


# Stimulus

class Stimulus:
    """CK and the logic's inputs as timed events for model/loop_drive.sv."""

    def __init__(self, frequency, start=START):
        if frequency <= 0:
            raise ModelError("frequency must be positive")
        self.period = 1 / frequency
        self.start = start
        self.events = []

    def edge(self, cycle):
        """Time of CK's rising pin edge of a cycle."""
        return self.start + cycle * self.period

    def set(self, time, **levels):
        unknown = set(levels) - set(MODEL_IN[1:])
        if unknown:
            raise ModelError(f"no model input {sorted(unknown)}")
        self.events += [(time, name, int(bool(level))) for name, level in levels.items()]

    def preset(self, time, band, phase):
        """Preset bits of a start code P = 8c + f, with P = 128 as (15, 8)."""
        coarse, fine = (15, 8) if phase == 128 else divmod(phase, 8)
        levels = {"preset": 1, "pband0": band & 1, "pband1": band >> 1 & 1}
        levels.update({f"pcoarse{k}": coarse >> k & 1 for k in range(4)})
        levels.update({f"pfine{k}": fine >> k & 1 for k in range(4)})
        self.set(time, **levels)

    def words(self, cycles):
        """stimulus.mem for model/loop_drive.sv: the CK header, then each change of the other inputs."""
        changes = {}
        for time, name, level in self.events:
            if time <= 0:
                raise ModelError("stimulus events must come after time zero")
            changes.setdefault(int(round(time * 1e15)), {})[name] = level
        if len(changes) > STIMULUS_EVENTS:
            raise ModelError(f"{len(changes)} input changes, more than {STIMULUS_EVENTS}")
        state = {name: 0 for name in MODEL_IN}
        words = [STIMULUS_MAGIC, int(round(self.period * 1e18)), int(round(self.start * 1e15)), cycles, len(changes)]
        for time in sorted(changes):
            state.update(changes[time])
            bits = sum(state[name] << k for k, name in enumerate(MODEL_IN) if name != "ck")
            words.append(time << 14 | bits)
        return "".join(f"{word:016x}\n" for word in words)


def deck(stop):
    return "\n".join([
        "* ginstrobe loop model",
        "Aunused d_unused pulldown",
        ".model pulldown d_pulldown(load=1e-15)",
        f"Amodel [d_unused] {loopdeck.vector(DRIVE_OUT)} model",
        f'.model model d_cosim simulation="{MODEL_LIBRARY}" delay={OUTPUT_DELAY:g}',
        "* the transient needs one analog node",
        "Vbase base 0 0",
        "Rbase base 0 1k",
        f".tran 10p {stop:.9g} 0 {MAX_STEP:g}",
        ".control",
        "run",
        "eprvcd " + " ".join(f"d_{name}" for name in DRIVE_OUT) + " > loop.vcd",
        ".endc",
        ".end",
    ]) + "\n"


def run(folder, name, stimulus, cycles, table):
    """Run the model over `cycles` CK cycles with a plant table; return each signal's changes."""
    if not MODEL_LIBRARY.is_file():
        raise ModelError(f"{MODEL_LIBRARY} is missing: run make build")
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    plantfit.read_table(table)
    (folder / "plant.mem").write_text(pathlib.Path(table).read_text())
    (folder / "stimulus.mem").write_text(stimulus.words(cycles))
    spice.run(deck(stimulus.edge(cycles)), folder, "loop")
    signals = read_vcd(folder / "loop.vcd", DRIVE_OUT, shift={name: OUTPUT_DELAY for name in DRIVE_OUT})
    if level_at(signals["valid"], [stimulus.edge(cycles)])[0] != 1:
        raise ModelError(f"{folder}: the model did not accept plant.mem or stimulus.mem")
    return signals


# Reading the run

TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}


def read_vcd(path, names, shift=None):
    """Changes of one-bit signals named d_NAME in a VCD file: NAME -> (times in s, levels).

    shift maps a name to a delay taken off its times. Unknown levels, unread lines and missing
    signals fail."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    text = path.read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us)\s+\$end", text)
    if not scale or "$enddefinitions" not in text:
        raise ModelError(f"{path} has no timescale or definitions")
    unit = int(scale.group(1)) * TIME_UNITS[scale.group(2)]
    codes = {}
    for code, name in re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        codes[code] = name[2:] if name.startswith("d_") else name
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise ModelError(f"{path} lacks {missing}")
    changes = {name: ([], []) for name in codes.values()}
    time = 0
    for line in text.split("$enddefinitions", 1)[1].splitlines():
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                time = int(line[1:])
            except ValueError:
                raise ModelError(f"{path}: unreadable time {line!r}") from None
            continue
        if line[0] not in "01" or line[1:] not in codes:
            raise ModelError(f"{path}: unreadable change {line!r}")
        times, levels = changes[codes[line[1:]]]
        times.append(time * unit)
        levels.append(int(line[0]))
    shift = shift or {}
    return {name: (np.array(changes[name][0]) - shift.get(name, 0.0), np.array(changes[name][1], dtype=int))
            for name in names}


def rising(trace):
    times, levels = trace
    return times[levels == 1]


def level_at(trace, times):
    """Level of a signal at each of the given times (the last change at or before it; 0 before the first)."""
    change_times, levels = trace
    index = np.searchsorted(change_times, np.asarray(times, dtype=float), side="right") - 1
    return np.where(index >= 0, levels[np.clip(index, 0, None)], 0)


def word_at(signals, prefix, width, times):
    return sum(level_at(signals[f"{prefix}{k}"], times) << k for k in range(width))


def cycle_errors(ck_edges, pad_edges, period):
    """Pad error at each CK rising edge: the nearest pad edge within half a period, else nan."""
    ck_edges = np.asarray(ck_edges, dtype=float)
    pad_edges = np.asarray(pad_edges, dtype=float)
    errors = np.full(ck_edges.size, np.nan)
    if pad_edges.size == 0:
        return errors
    index = np.clip(np.searchsorted(pad_edges, ck_edges), 1, max(pad_edges.size - 1, 1))
    for k, edge in enumerate(ck_edges):
        candidates = pad_edges[max(index[k] - 1, 0):index[k] + 1]
        nearest = candidates[np.argmin(np.abs(candidates - edge))]
        if abs(nearest - edge) < period / 2:
            errors[k] = nearest - edge
    return errors


def lock_cycles(ck_edges, release, end, lock):
    """CK cycles from a release to the rise of a lock flag that then holds until end, or None.

    A lock that falls again before end does not count; the last rise before end does."""
    times, levels = lock
    if level_at(lock, [end])[0] != 1:
        return None
    rises = times[(levels == 1) & (times > release) & (times <= end)]
    if rises.size == 0:
        return None if level_at(lock, [release])[0] != 1 else 0
    ck_edges = np.asarray(ck_edges, dtype=float)
    return int(np.count_nonzero((ck_edges > release) & (ck_edges <= rises[-1])))


def plateaus(errors, tolerance=0.5e-12):
    """Errors held for two or more cycles in a row: the loop's error after each update."""
    errors = np.asarray(errors, dtype=float)
    held = []
    start = 0
    for k in range(1, errors.size + 1):
        if k == errors.size or not abs(errors[k] - errors[start]) <= tolerance:
            if k - start >= 2:
                held.append(float(errors[start]))
            start = k
    return held


def bound_margin(errors, bound=25e-12):
    """Smallest distance of a held error from +-bound."""
    held = plateaus(errors)
    if not held:
        raise ModelError("no error is held for two cycles")
    return min(abs(abs(error) - bound) for error in held)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=pathlib.Path, help="plant table written by the fit")
    parser.add_argument("--frequency", type=float, default=600e6)
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--phase", type=int, help="start in fine tracking from this phase code")
    args = parser.parse_args()

    folder = spice.run_folder(ROOT / "build" / "model")
    stimulus = Stimulus(args.frequency)
    if args.phase is not None:
        stimulus.preset(stimulus.edge(0) / 2, args.band, args.phase)
    stimulus.set(stimulus.edge(3) + stimulus.period / 4, rst_n=1)
    signals = run(folder, "loop", stimulus, args.cycles, args.table)
    ck = rising(signals["ck"])
    errors = cycle_errors(ck, rising(signals["pad"]), stimulus.period)
    state = word_at(signals, "state", 4, ck)
    coarse = word_at(signals, "c", 4, ck)
    fine = word_at(signals, "f", 4, ck)
    band = word_at(signals, "band", 2, ck)
    lock = level_at(signals["lock"], ck)
    for k, edge in enumerate(ck):
        print(f"cycle {k:3d} t={edge * 1e9:8.3f} ns error={errors[k] * 1e12:8.1f} ps {STATES[state[k]]:>19} "
              f"band {band[k]} code {coarse[k]},{fine[k]} lock {lock[k]}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError) as error:
        sys.exit(f"loop model failed: {error}")
