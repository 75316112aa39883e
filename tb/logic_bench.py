#!/usr/bin/env python3
"""dll_ctrl benches: the self-checking loop bench in Verilator, or with --reset the reset test in Icarus."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from ginstrobe import measure, plantfit

ROOT = Path(__file__).resolve().parents[1]
RTL_DIR = ROOT / "rtl"
TB_DIR = ROOT / "tb"
MODEL_DIR = ROOT / "model"
PLANT = MODEL_DIR / "plant.sv"
TABLE = MODEL_DIR / "plant_typical.mem"

# Hang guard only: every bench ends after a fixed number of cycles
TIMEOUT_S = 900

SUMMARY = re.compile(r"^(?:(\w+): )?(?:(\d+) cases, )?(\d+) passed, (\d+) failed\s*$")
UNKNOWN = re.compile(r"^unknown outputs: (\d+)\s*$")
WORST = re.compile(r"^cold lock worst (\d+) cycles, relock worst (\d+) cycles\s*$")
LINE_ENABLES = re.compile(r"^line enables: (\d+) checks, (\d+) mismatches, (\d+) tap changes in tracking, "
                          r"(\d+) of 16 upper taps\s*$")


class BenchError(Exception):
    """A bench that could not be built or run, or whose log cannot be read."""


def summary(text):
    """(cases, passed, failed) of the last 'N passed, M failed' line; cases is None if not given."""
    found = None
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if match:
            cases = None if match.group(2) is None else int(match.group(2))
            found = (cases, int(match.group(3)), int(match.group(4)))
        elif "passed," in line and "failed" in line:
            raise BenchError(f"garbled summary line: {line!r}")
    if found is None:
        raise BenchError("no 'N passed, M failed' summary")
    return found


def unknown_outputs(text):
    """Count from the reset test's 'unknown outputs: N' line, which must appear exactly once."""
    counts = [int(match.group(1)) for match in map(UNKNOWN.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise BenchError(f"expected one 'unknown outputs: N' line, found {len(counts)}")
    return counts[0]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def rtl_sources():
    sources = sorted(RTL_DIR.glob("*.sv"))
    if not sources:
        raise BenchError(f"no RTL sources in {RTL_DIR}")
    return sources


def sources(*names, extra=()):
    paths = rtl_sources() + list(extra) + [TB_DIR / name for name in names]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"missing source {path}")
    return [str(path) for path in paths]


def run(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} still running after {TIMEOUT_S} s") from error
    return result.returncode, result.stdout + result.stderr


def verilator_bench(workdir, top, *names, extra=(), arguments=(), options=()):
    """Build TOP with Verilator in WORKDIR, run it there with the given plusargs and return its log."""
    tool("verilator")
    workdir = Path(workdir)
    build = workdir / f"obj_{top}"
    shutil.rmtree(build, ignore_errors=True)
    command = [
        "verilator", "--binary", "--timing", "-Wno-fatal", "--x-initial-edge", "-j", "2",
        "--top-module", top, "-Mdir", str(build), *options,
        "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
        *sources(*names, extra=extra),
    ]
    code, log = run(command, workdir)
    (workdir / f"{top}.build.log").write_text(log)
    if code != 0:
        raise BenchError(f"verilator build of {top} failed:\n{log[-4000:]}")
    code, log = run([str(build / f"V{top}"), *arguments], workdir)
    (workdir / f"{top}.log").write_text(log)
    if code != 0:
        raise BenchError(f"{top} exited with {code}:\n{log[-4000:]}")
    return log


def icarus_bench(workdir, top, *names):
    """Compile TOP with Icarus in WORKDIR, run it and return its log."""
    tool("iverilog")
    tool("vvp")
    workdir = Path(workdir)
    image = workdir / f"{top}.vvp"
    code, log = run(["iverilog", "-g2012", "-o", str(image), "-s", top, *sources(*names)], workdir)
    if code != 0:
        raise BenchError(f"iverilog of {top} failed:\n{log[-4000:]}")
    code, log = run(["vvp", "-n", str(image)], workdir)
    (workdir / f"{top}.log").write_text(log)
    if code != 0:
        raise BenchError(f"{top} exited with {code}:\n{log[-4000:]}")
    return log


# Plant table

def table_words(text):
    """The table's words without its // comment lines."""
    return "".join(line.strip() + "\n" for line in text.splitlines()
                   if line.strip() and not line.lstrip().startswith("//"))


def read_plant(path):
    """First set of a plant table file with comment lines, as plantfit.read_table checks it."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"plant table {path} is missing")
    words = path.with_name(path.name + ".words")
    try:
        words.write_text(table_words(path.read_text()))
        return plantfit.read_table(words)[0]
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    finally:
        words.unlink(missing_ok=True)


def longest_delay(plant):
    """CK pin to pad at the last phase code of the highest band: the line's reach."""
    return max(plantfit.pad_delay(plant, band, 128) for band in plantfit.BANDS)


def reaches(plant, band, period):
    """Whether a phase code of the band puts the pad a whole number of periods after CK."""
    try:
        return bool(plantfit.lock_phases(plant, band, period))
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def fail_frequency(plant, share=0.8):
    """A reference whose period is longer than the line's reach by 1/share, rounded down to 10 MHz."""
    megahertz = math.floor(share / longest_delay(plant) / 1e7) * 10
    if megahertz <= 0 or any(reaches(plant, band, 1e-6 / megahertz) for band in plantfit.BANDS):
        raise BenchError("no reference below the line's reach")
    return megahertz


def short_frequency(plant, band=0, margin_steps=2):
    """A reference that the band misses by margin_steps coarse steps beyond its last code while a
    higher band reaches it, rounded down to 10 MHz."""
    taps = np.asarray(plant["taps"])[band, :, 0]
    step = (taps[-1] - taps[0]) / (len(taps) - 1)
    megahertz = math.floor(1 / (plantfit.pad_delay(plant, band, 128) + margin_steps * step) / 1e7) * 10
    period = 1e-6 / megahertz
    if megahertz <= 0 or reaches(plant, band, period) or \
            not any(reaches(plant, other, period) for other in plantfit.BANDS if other > band):
        raise BenchError(f"no reference that band {band} misses and a higher band reaches")
    return megahertz


def relock_starts(plant, frequency=600e6, error=100e-12):
    """Relock starts at every fine code and both signs: (sign, fine code, phase code, period in s).

    Each start takes the lowest phase code with that fine code at or beyond the code that puts the pad
    `error` from CK at `frequency` in the lock band, and the period that puts it exactly `error` late
    (sign 1) or early (sign 0), so CK never runs faster than `frequency`."""
    band, turns, phase = plantfit.lock_point(plant, 1 / frequency)
    starts = []
    for sign in (1, 0):
        wanted = error if sign else -error
        delays = np.array([plantfit.pad_delay(plant, band, code) for code in range(129)])
        target = float(np.interp(turns / frequency + wanted, delays, np.arange(129)))
        for fine in range(9):
            codes = [8 * coarse + fine for coarse in range(16) if 8 * coarse + fine >= target]
            if not codes:
                raise BenchError(f"no phase code with fine code {fine} beyond {target:.1f}")
            code = min(codes)
            period = (plantfit.pad_delay(plant, band, code) - wanted) / turns
            if turns not in plantfit.lock_phases(plant, band, period):
                raise BenchError(f"band {band} has no lock point at {period * 1e12:.1f} ps for start {code}")
            starts.append((sign, fine, code, period))
    return starts


def write_relock_starts(path, starts):
    Path(path).write_text("".join(f"{sign} {fine} {code} {round(period * 1e15)}\n"
                                  for sign, fine, code, period in starts))


def loop_arguments(plant):
    """Plusargs of loop_tb from the table."""
    return [f"+fail_mhz={fail_frequency(plant)}", f"+short_mhz={short_frequency(plant)}", "+short_band=0"]


def loop_bench(folder, table=TABLE):
    """loop_tb around model/plant.sv with the table as plant.mem in FOLDER; returns its log."""
    plant = read_plant(table)
    (Path(folder) / "plant.mem").write_text(Path(table).read_text())
    arguments = loop_arguments(plant)
    write_relock_starts(Path(folder) / "relock_starts.txt", relock_starts(plant))
    print(f"# plant table {Path(table).name}, {' '.join(arguments)}")
    return verilator_bench(folder, "loop_tb", "loop_tb.sv", extra=[PLANT], arguments=arguments)


def misses(log):
    return [line for line in log.splitlines() if line.startswith(("FAIL", "miss", "listed miss"))]


def loop_figures(log):
    """failures, cases and the worst cold lock and relock of the loop bench; the summary must name
    its cases and count some checks, and the worst-case line must appear exactly once."""
    cases, passed, failed = summary(log)
    if cases is None or cases == 0 or passed + failed == 0:
        raise BenchError("the loop bench summary names no cases or checks")
    worst = [match for match in map(WORST.match, log.splitlines()) if match]
    if len(worst) != 1:
        raise BenchError(f"expected one 'cold lock worst' line, found {len(worst)}")
    figures = {"failures": failed, "cases": cases, "cold_lock_worst_cycles": int(worst[0].group(1)),
               "relock_worst_cycles": int(worst[0].group(2))}
    figures.update(line_enable_figures(log))
    return figures


def line_enable_figures(log):
    """Checks, mismatches, tap changes and upper taps reached from the line enable monitor's one line."""
    found = [match for match in map(LINE_ENABLES.match, log.splitlines()) if match]
    if len(found) != 1:
        raise BenchError(f"expected one 'line enables' line, found {len(found)}")
    checks, mismatches, changes, taps = (int(value) for value in found[0].groups())
    if checks == 0:
        raise BenchError("the line enable monitor made no checks")
    return {"line_enable_checks": checks, "line_enable_mismatches": mismatches,
            "line_enable_tap_changes": changes, "line_enable_upper_taps": taps}


def reset_figures(log):
    """unknown_outputs of the reset test; a failed check other than an unknown output is an error."""
    unknown = unknown_outputs(log)
    _, passed, failed = summary(log)
    if passed == 0:
        raise BenchError("the reset test counted no checks")
    if failed != unknown:
        raise BenchError(f"the reset test failed {failed - unknown} checks besides unknown outputs")
    return {"unknown_outputs": unknown}


def workdir(name):
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else ROOT / "build" / "logic" / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reset", action="store_true", help="run the reset test in Icarus")
    arguments = parser.parse_args(argv)

    try:
        if arguments.reset:
            log = icarus_bench(workdir("reset"), "reset_tb", "reset_tb.sv")
            figures = reset_figures(log)
        else:
            log = loop_bench(workdir("bench"))
            figures = loop_figures(log)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in misses(log):
        print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
