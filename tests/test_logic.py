"""Logic testbenches of dll_ctrl, built and run from pytest."""

import re

import pytest

from tb import logic_bench
from tb.logic_bench import BenchError, ROOT, TB_DIR, run, summary, tool


def assert_clean(log):
    _, passed, failed = summary(log)
    assert failed == 0, "\n".join(logic_bench.misses(log))
    assert passed > 0


# Summary parser

def test_summary_known_answers():
    assert summary("phase_code: 12 passed, 0 failed\n") == (None, 12, 0)
    assert summary("loop: 38 cases, 400 passed, 2 failed") == (38, 400, 2)
    assert summary("a: 1 passed, 5 failed\nb: 7 passed, 0 failed\n") == (None, 7, 0)
    assert summary("b: 7 passed, 0 failed\na: 1 passed, 5 failed\n") == (None, 1, 5)


@pytest.mark.parametrize("text", ["", "loop: finished\n", "loop: x passed, 0 failed\n", "3 passed, 1 failed, 2"])
def test_summary_rejects_missing_or_garbled(text):
    with pytest.raises(BenchError):
        summary(text)


def test_loop_figures():
    assert logic_bench.loop_figures("relock: 33 cycles\nloop: 39 cases, 524 passed, 0 failed\n") == \
        {"failures": 0, "cases": 39}
    assert logic_bench.loop_figures("loop: 6 cases, 40 passed, 3 failed\n") == {"failures": 3, "cases": 6}


@pytest.mark.parametrize("text", [
    "",
    "loop: 39 cases\n",
    "loop: 524 passed, 0 failed\n",
    "loop: 0 cases, 0 passed, 0 failed\n",
    "loop: 39 cases, 5z4 passed, 0 failed\n",
])
def test_loop_figures_reject_missing_or_garbled(text):
    with pytest.raises(BenchError):
        logic_bench.loop_figures(text)


def test_reset_figures():
    clean = "unknown outputs: 0\nreset: 5602 passed, 0 failed\n"
    assert logic_bench.reset_figures(clean) == {"unknown_outputs": 0}
    unknown = "FAIL se unknown in reset\nunknown outputs: 2\nreset: 5600 passed, 2 failed\n"
    assert logic_bench.reset_figures(unknown) == {"unknown_outputs": 2}


@pytest.mark.parametrize("text", [
    "reset: 5602 passed, 0 failed\n",
    "unknown outputs: 0\n",
    "unknown outputs: none\nreset: 5602 passed, 0 failed\n",
    "unknown outputs: 0\nunknown outputs: 0\nreset: 5602 passed, 0 failed\n",
    "unknown outputs: 0\nreset: 5601 passed, 1 failed\n",
    "unknown outputs: 0\nreset: 0 passed, 0 failed\n",
])
def test_reset_figures_reject_missing_garbled_or_other_failures(text):
    with pytest.raises(BenchError):
        logic_bench.reset_figures(text)


def test_missing_tool_and_source():
    with pytest.raises(BenchError):
        tool("no-such-simulator")
    with pytest.raises(BenchError):
        logic_bench.sources("no_such_tb.sv")


# Benches

def test_phase_code_transitions(tmp_path):
    assert_clean(logic_bench.verilator_bench(tmp_path, "phase_code_tb", "phase_code_tb.sv"))


def test_band_search_tables(tmp_path):
    assert_clean(logic_bench.verilator_bench(tmp_path, "band_search_tb", "band_search_tb.sv"))


def test_closed_loop(tmp_path):
    log = logic_bench.verilator_bench(tmp_path, "loop_tb", "loop_tb.sv")
    print(log)
    assert_clean(log)
    relocks = [int(value) for value in re.findall(r"^relock from fine code .*: (\d+) cycles$", log, re.M)]
    assert len(relocks) == 20, "relock cases missing from the log"
    assert max(relocks) <= 48


def test_reset_in_icarus(tmp_path):
    log = logic_bench.icarus_bench(tmp_path, "reset_tb", "reset_tb.sv")
    print(log)
    assert logic_bench.reset_figures(log) == {"unknown_outputs": 0}
    assert_clean(log)


def test_bench_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main(["--reset"]) == 0
    assert capsys.readouterr().out.splitlines() == ["unknown_outputs = 0"]
    assert (tmp_path / "reset_tb.log").is_file()


def test_lint_clean():
    tool("verilator")
    sources = [str(path) for path in logic_bench.rtl_sources()]
    code, log = run(["verilator", "--lint-only", "-Wall", "--top-module", "dll_ctrl", *sources], ROOT)
    assert code == 0, log
    assert "%Warning" not in log and "%Error" not in log, log


def test_synthesis(tmp_path):
    tool("yosys")
    files = " ".join(str(path) for path in logic_bench.rtl_sources())
    code, log = run(["yosys", "-p", f"read_slang {files}; synth -top dll_ctrl; stat"], tmp_path)
    assert code == 0, log[-4000:]
    assert "Found and reported 0 problems" in log, log[-4000:]


def test_cosim_smoke(tmp_path):
    tool("ngspice")
    tool("verilator")
    build = tmp_path / "cosim"
    command = ["sh", str(TB_DIR / "build_cosim.sh"), str(build), "dll_ctrl_cosim",
               *logic_bench.sources("dll_ctrl_cosim.sv")]
    code, log = run(command, tmp_path)
    assert code == 0, log[-4000:]
    assert (build / "dll_ctrl_cosim.so").is_file()
    code, log = run(["ngspice", "-b", str(TB_DIR / "cosim_smoke.cir")], build)
    print(log[-3000:])
    assert code == 0
    toggles = re.search(r"clk_div4 toggles: (\d+)", log)
    period = re.search(r"clk_div4 period: ([0-9.eE+-]+)", log)
    assert toggles and period, "smoke deck printed no clk_div4 figures"
    # 600 MHz CK from 10 ns to 100 ns gives 27 half periods of CK/4
    assert int(toggles.group(1)) >= 24
    assert float(period.group(1)) == pytest.approx(4 * 1.667e-9, rel=0.01)
