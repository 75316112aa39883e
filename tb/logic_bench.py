#!/usr/bin/env python3
"""dll_ctrl benches: the self-checking loop bench in Verilator, or with --reset the reset test in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL_DIR = ROOT / "rtl"
TB_DIR = ROOT / "tb"

# Hang guard only: every bench ends after a fixed number of cycles
TIMEOUT_S = 900

SUMMARY = re.compile(r"^(?:(\w+): )?(?:(\d+) cases, )?(\d+) passed, (\d+) failed\s*$")
UNKNOWN = re.compile(r"^unknown outputs: (\d+)\s*$")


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


def sources(*names):
    paths = rtl_sources() + [TB_DIR / name for name in names]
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


def verilator_bench(workdir, top, *names):
    """Build TOP with Verilator in WORKDIR, run it and return its log."""
    tool("verilator")
    workdir = Path(workdir)
    build = workdir / f"obj_{top}"
    shutil.rmtree(build, ignore_errors=True)
    command = [
        "verilator", "--binary", "--timing", "-Wno-fatal", "--x-initial-edge", "-j", "2",
        "--top-module", top, "-Mdir", str(build),
        "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
        *sources(*names),
    ]
    code, log = run(command, workdir)
    (workdir / f"{top}.build.log").write_text(log)
    if code != 0:
        raise BenchError(f"verilator build of {top} failed:\n{log[-4000:]}")
    code, log = run([str(build / f"V{top}")], workdir)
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


def misses(log):
    return [line for line in log.splitlines() if line.startswith(("FAIL", "miss"))]


def loop_figures(log):
    """failures and cases of the loop bench; the summary must name its cases and count some checks."""
    cases, passed, failed = summary(log)
    if cases is None or cases == 0 or passed + failed == 0:
        raise BenchError("the loop bench summary names no cases or checks")
    return {"failures": failed, "cases": cases}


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
            log = verilator_bench(workdir("bench"), "loop_tb", "loop_tb.sv")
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
