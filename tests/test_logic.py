"""Logic testbenches of dll_ctrl, built and run from pytest."""

import re

import numpy as np
import pytest

from ginstrobe import plantfit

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


ENABLES = "line enables: 16533 checks, 2 mismatches, 148 tap changes in tracking, 15 of 16 upper taps\n"
WORST = ENABLES + "cold lock worst 128 cycles, relock worst 37 cycles\n"
ENABLE_FIGURES = {"line_enable_checks": 16533, "line_enable_mismatches": 2, "line_enable_tap_changes": 148,
                  "line_enable_upper_taps": 15}


def test_loop_figures():
    assert logic_bench.loop_figures(WORST + "relock: 33 cycles\nloop: 39 cases, 524 passed, 0 failed\n") == \
        {"failures": 0, "cases": 39, "cold_lock_worst_cycles": 128, "relock_worst_cycles": 37, **ENABLE_FIGURES}
    assert logic_bench.loop_figures(ENABLES + "cold lock worst 37 cycles, relock worst 128 cycles\n"
                                    "loop: 6 cases, 40 passed, 3 failed\n") == \
        {"failures": 3, "cases": 6, "cold_lock_worst_cycles": 37, "relock_worst_cycles": 128, **ENABLE_FIGURES}


@pytest.mark.parametrize("text", [
    "cold lock worst 12 cycles, relock worst 37 cycles\nloop: 39 cases, 524 passed, 0 failed\n",
    ENABLES + WORST + "loop: 39 cases, 524 passed, 0 failed\n",
    "line enables: 0 checks, 0 mismatches, 0 tap changes in tracking, 0 of 16 upper taps\n"
    "cold lock worst 12 cycles, relock worst 37 cycles\nloop: 39 cases, 524 passed, 0 failed\n",
    "line enables: 12 checks, x mismatches, 0 tap changes in tracking, 0 of 16 upper taps\n"
    "cold lock worst 12 cycles, relock worst 37 cycles\nloop: 39 cases, 524 passed, 0 failed\n",
])
def test_loop_figures_need_one_line_enable_count(text):
    with pytest.raises(BenchError):
        logic_bench.loop_figures(text)


@pytest.mark.parametrize("text", [
    "",
    "loop: 39 cases\n",
    "loop: 524 passed, 0 failed\n",
    WORST + "loop: 0 cases, 0 passed, 0 failed\n",
    "loop: 39 cases, 5z4 passed, 0 failed\n",
    "loop: 39 cases, 524 passed, 0 failed\n",
    WORST + WORST + "loop: 39 cases, 524 passed, 0 failed\n",
    "cold lock worst 12x cycles, relock worst 37 cycles\nloop: 39 cases, 524 passed, 0 failed\n",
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
    log = logic_bench.loop_bench(tmp_path)
    print(log)
    _, passed, failed = summary(log)
    assert passed > 0
    # every failed check belongs to a case listed as a miss with its reason
    failing = set(re.findall(r"^FAIL \[(.*?)\] ", log, re.M))
    listed = set(re.findall(r"^listed miss: (.*?): \S", log, re.M))
    assert not re.search(r"^miss: ", log, re.M), "\n".join(logic_bench.misses(log))
    assert failing <= listed and (failed == 0) == (not failing), "\n".join(logic_bench.misses(log))
    relocks = [int(value) for value in re.findall(r"^relock from code .*: (\d+) cycles$", log, re.M)]
    assert len(relocks) == 20, "relock cases missing from the log"
    assert max(relocks) <= 48


# Plant table and the references picked from it

@pytest.fixture(scope="module")
def plant():
    return logic_bench.read_plant(logic_bench.TABLE)


def test_table_says_where_it_came_from():
    lines = logic_bench.TABLE.read_text().splitlines()
    comments = [line for line in lines if line.startswith("//")]
    assert any("tb/plant_table.py" in line for line in comments)
    assert any("commit " in line for line in comments)
    assert any("typical" in line for line in comments)


def test_table_words_drop_comments():
    assert logic_bench.table_words("// made by a fit\n504c4e54\n\n  000000e8\n") == "504c4e54\n000000e8\n"


def test_read_plant_rejects_missing_or_garbled(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.read_plant(tmp_path / "none.mem")
    garbled = tmp_path / "garbled.mem"
    garbled.write_text(logic_bench.TABLE.read_text().replace("504c4e54", "504c4e55"))
    with pytest.raises(BenchError):
        logic_bench.read_plant(garbled)
    short = tmp_path / "short.mem"
    short.write_text("\n".join(logic_bench.TABLE.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(BenchError):
        logic_bench.read_plant(short)


def test_fail_frequency_lies_below_every_band(plant):
    megahertz = logic_bench.fail_frequency(plant)
    assert megahertz % 10 == 0
    # about 200 MHz at typical, and short of the 245 MHz that the longest delay allows
    assert 150 <= megahertz <= 0.8e-6 / logic_bench.longest_delay(plant)
    for band in plantfit.BANDS:
        assert not logic_bench.reaches(plant, band, 1e-6 / megahertz)
    # a reference twice as fast reaches band 3
    assert logic_bench.reaches(plant, 3, 0.5e-6 / megahertz)


def linear_plant(spans):
    """A plant with no fixed delays, a 1 ns interpolator and taps evenly spread over each band's span."""
    taps = np.zeros((4, 17, 2))
    interp = np.zeros((4, 9, 2))
    for band, span in enumerate(spans):
        taps[band] = np.linspace(0, span, 17)[:, None]
        interp[band] = (1e-9 + np.linspace(0, 1, 9) * taps[band, 1, 0])[:, None]
    zero = np.zeros(2)
    return {"rx": zero, "line_src": zero, "rep_src": zero, "replica": zero, "taps": taps, "interp": interp}


@pytest.mark.parametrize("spans", [(2e-9, 2.5e-9, 3e-9, 3.5e-9), (3.5e-9, 3e-9, 2.5e-9, 2e-9)])
def test_fail_frequency_known_answer(spans):
    # 4.5 ns of reach in the longest band, at 80 %, gives 177.8 MHz, rounded down to 170
    plant_model = linear_plant(spans)
    assert logic_bench.longest_delay(plant_model) == pytest.approx(4.5e-9, abs=1e-15)
    assert logic_bench.fail_frequency(plant_model) == 170


def test_short_frequency_known_answer():
    # band 0 reaches 3 ns and misses by two 125 ps steps at 3.25 ns (307.7 MHz, rounded to 300);
    # band 3 reaches 4.5 ns
    plant_model = linear_plant((2e-9, 2.5e-9, 3e-9, 3.5e-9))
    assert logic_bench.short_frequency(plant_model) == 300
    with pytest.raises(BenchError):
        logic_bench.short_frequency(linear_plant((3.5e-9, 3e-9, 2.5e-9, 2e-9)))


def test_short_frequency_misses_band_0_only(plant):
    megahertz = logic_bench.short_frequency(plant)
    period = 1e-6 / megahertz
    assert not logic_bench.reaches(plant, 0, period)
    assert logic_bench.reaches(plant, 3, period)
    assert megahertz > logic_bench.fail_frequency(plant)


def test_relock_starts_every_fine_code_both_signs(plant):
    starts = logic_bench.relock_starts(plant)
    assert sorted((sign, fine) for sign, fine, _, _ in starts) == [(sign, fine) for sign in (0, 1) for fine in range(9)]
    band, turns, _ = plantfit.lock_point(plant, 1 / 600e6)
    for sign, fine, code, period in starts:
        assert code % 8 == fine % 8 and 0 <= code <= 128
        error = plantfit.pad_delay(plant, band, code) - turns * period
        assert error == pytest.approx(100e-12 if sign else -100e-12, abs=1e-15)
        # never faster than 600 MHz, and within eight fine steps of it
        assert 1 / 600e6 - 1e-15 <= period <= 1 / 600e6 + 8 * 25e-12


def test_relock_starts_file(tmp_path):
    path = tmp_path / "starts.txt"
    logic_bench.write_relock_starts(path, [(1, 0, 40, 1.6931e-9), (0, 8, 32, 1.7649e-9)])
    assert path.read_text() == "1 0 40 1693100\n0 8 32 1764900\n"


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
