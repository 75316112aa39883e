"""Logic testbenches of dll_ctrl, built and run from pytest."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TB = ROOT / "tb"

# Hang guard only: every bench ends after a fixed number of cycles
TIMEOUT_S = 900

SUMMARY = re.compile(r"^(?:(\w+): )?(?:\d+ cases, )?(\d+) passed, (\d+) failed\s*$")


def summary(text):
    """Counts of the last 'N passed, M failed' line; a bench without one has not run."""
    found = None
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if match:
            found = (int(match.group(2)), int(match.group(3)))
        elif "passed," in line and "failed" in line:
            raise ValueError(f"garbled summary line: {line!r}")
    if found is None:
        raise ValueError("no 'N passed, M failed' summary")
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def sources(*names):
    paths = list(RTL) + [TB / name for name in names]
    for path in paths:
        if not path.is_file():
            pytest.fail(f"missing source {path}")
    if not RTL:
        pytest.fail("no RTL sources in rtl/")
    return [str(path) for path in paths]


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    return result.returncode, result.stdout + result.stderr


def verilator_bench(tmp_path, top, *names):
    tool("verilator")
    build = tmp_path / "obj"
    command = [
        "verilator", "--binary", "--timing", "-Wno-fatal", "--x-initial-edge", "-j", "2",
        "--top-module", top, "-Mdir", str(build),
        "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
        *sources(*names),
    ]
    code, log = run(command, tmp_path)
    assert code == 0, f"verilator build of {top} failed:\n{log[-4000:]}"
    code, log = run([str(build / f"V{top}")], tmp_path)
    print(log)
    assert code == 0, f"{top} exited with {code}"
    return log


def assert_clean(log):
    passed, failed = summary(log)
    misses = [line for line in log.splitlines() if line.startswith(("FAIL", "miss"))]
    assert failed == 0, "\n".join(misses)
    assert passed > 0


# Summary parser

def test_summary_known_answers():
    assert summary("phase_code: 12 passed, 0 failed\n") == (12, 0)
    assert summary("loop: 38 cases, 400 passed, 2 failed") == (400, 2)
    assert summary("a: 1 passed, 5 failed\nb: 7 passed, 0 failed\n") == (7, 0)
    assert summary("b: 7 passed, 0 failed\na: 1 passed, 5 failed\n") == (1, 5)


@pytest.mark.parametrize("text", ["", "loop: finished\n", "loop: x passed, 0 failed\n", "3 passed, 1 failed, 2"])
def test_summary_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        summary(text)


# Benches

def test_phase_code_transitions(tmp_path):
    assert_clean(verilator_bench(tmp_path, "phase_code_tb", "phase_code_tb.sv"))


def test_band_search_tables(tmp_path):
    assert_clean(verilator_bench(tmp_path, "band_search_tb", "band_search_tb.sv"))


def test_closed_loop(tmp_path):
    log = verilator_bench(tmp_path, "loop_tb", "loop_tb.sv")
    assert_clean(log)
    relocks = [int(value) for value in re.findall(r"^relock f=.*: (\d+) cycles$", log, re.M)]
    assert len(relocks) == 20, "relock cases missing from the log"
    assert max(relocks) <= 48


def test_reset_in_icarus(tmp_path):
    tool("iverilog")
    tool("vvp")
    image = tmp_path / "reset.vvp"
    code, log = run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", *sources("reset_tb.sv")], tmp_path)
    assert code == 0, log
    code, log = run(["vvp", "-n", str(image)], tmp_path)
    print(log)
    assert code == 0
    assert re.search(r"^unknown outputs: 0$", log, re.M), "unknown outputs after reset"
    assert_clean(log)


def test_lint_clean():
    tool("verilator")
    code, log = run(["verilator", "--lint-only", "-Wall", "--top-module", "dll_ctrl", *map(str, RTL)], ROOT)
    assert code == 0, log
    assert "%Warning" not in log and "%Error" not in log, log


def test_synthesis(tmp_path):
    tool("yosys")
    files = " ".join(str(path) for path in RTL)
    code, log = run(["yosys", "-p", f"read_slang {files}; synth -top dll_ctrl; stat"], tmp_path)
    assert code == 0, log[-4000:]
    assert "Found and reported 0 problems" in log, log[-4000:]


def test_cosim_smoke(tmp_path):
    tool("ngspice")
    tool("verilator")
    build = tmp_path / "cosim"
    code, log = run(["sh", str(TB / "build_cosim.sh"), str(build)], tmp_path)
    assert code == 0, log[-4000:]
    assert (build / "dll_ctrl_cosim.so").is_file()
    code, log = run(["ngspice", "-b", str(TB / "cosim_smoke.cir")], build)
    print(log[-3000:])
    assert code == 0
    toggles = re.search(r"clk_div4 toggles: (\d+)", log)
    period = re.search(r"clk_div4 period: ([0-9.eE+-]+)", log)
    assert toggles and period, "smoke deck printed no clk_div4 figures"
    # 600 MHz CK from 10 ns to 100 ns gives 27 half periods of CK/4
    assert int(toggles.group(1)) >= 24
    assert float(period.group(1)) == pytest.approx(4 * 1.667e-9, rel=0.01)
