import importlib.util

import numpy as np
import pytest

from ginstrobe import coredeck, measure, spice

spec = importlib.util.spec_from_file_location("loop_bench", spice.ROOT / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)

PERIOD = 1 / 600e6
PS = 1e-12


@pytest.mark.parametrize("coarse, fine, expected", [
    (0, 0, (0, 0, 0)),
    (0, 3, (0, 0, 3)),
    (0, 8, (1, 0, 8)),
    (1, 0, (1, 0, 8)),
    (1, 2, (1, 0, 6)),
    (6, 5, (3, 3, 5)),
    (7, 5, (4, 3, 3)),
    (15, 8, (8, 7, 0)),
])
def test_select_pattern(coarse, fine, expected):
    assert coredeck.select_pattern(coarse, fine) == expected


def test_same_phase_two_names():
    for coarse in range(15):
        assert coredeck.select_pattern(coarse, 8) == coredeck.select_pattern(coarse + 1, 0)


def linear_table(base_ps, step_ps):
    return base_ps * PS, np.arange(17) * step_ps * PS


def test_lock_code_known_answer():
    band, phase, fine = coredeck.find_lock_code([linear_table(900, 85)], PERIOD)
    assert band == 0
    assert phase == pytest.approx(8 * (1e12 * PERIOD - 900) / 85, abs=1e-6)
    assert fine == pytest.approx(85 * PS / 8)


def test_lock_code_takes_lowest_band_in_window():
    short = linear_table(900, 40)        # lock near code 19: out of reach
    near_end = linear_table(900, 50)     # lock near code 15.3: outside 2..13
    middle = linear_table(900, 85)       # lock near code 9
    assert coredeck.find_lock_code([short, near_end, middle], PERIOD)[0] == 2
    assert coredeck.find_lock_code([middle, near_end, short], PERIOD)[0] == 0


def test_lock_code_out_of_range_fails():
    with pytest.raises(measure.MeasureError):
        coredeck.find_lock_code([linear_table(100, 5)], PERIOD)


def test_follow_unwraps_a_line_longer_than_a_period():
    # tap k fires 0.3 k after each clock edge, so late taps wrap past the next edge
    taps = [np.arange(10) + 0.3 * k for k in range(6)]
    times = coredeck.follow(2.05, taps)
    assert np.diff(times) == pytest.approx(np.full(5, 0.3))
    assert times[0] == pytest.approx(3.0)


def test_follow_missing_edge_fails():
    with pytest.raises(measure.MeasureError):
        coredeck.follow(5.0, [np.array([1.0, 2.0])])


def test_lock_code_skips_unread_band():
    assert coredeck.find_lock_code([None, linear_table(900, 85)], PERIOD)[0] == 1


# Waveforms with known edges

STEP = 1 * PS
EDGE = 20 * PS


def square(time_axis, rises, width, swing=1.2):
    """A clock that rises (20 ps ramp, mid-swing at each time in rises) and stays high for width."""
    value = np.zeros_like(time_axis)
    for rise in rises:
        up = np.clip((time_axis - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time_axis - rise - width) / EDGE + 0.5, 0, 1)
        value += up - down
    return swing * value


def test_start_phase_rounds_away_from_lock():
    # lock at 33.4 with 15 ps steps: 100 ps is 6.67 steps
    assert loop_bench.start_phase(33.4, 15 * PS, 100 * PS, -1) == 26
    assert loop_bench.start_phase(33.4, 15 * PS, 100 * PS, 1) == 41
    # an offset of a whole number of steps is taken as it is
    assert loop_bench.start_phase(30.0, 10 * PS, 100 * PS, -1) == 20
    assert loop_bench.start_phase(30.0, 10 * PS, 100 * PS, 1) == 40


@pytest.mark.parametrize("phase, step, offset, sign", [
    (3.0, 10 * PS, 100 * PS, -1),
    (125.0, 10 * PS, 100 * PS, 1),
    (30.0, 0.0, 100 * PS, 1),
    (30.0, 10 * PS, 100 * PS, 0),
])
def test_start_phase_out_of_reach_fails(phase, step, offset, sign):
    with pytest.raises(measure.MeasureError):
        loop_bench.start_phase(phase, step, offset, sign)


def test_start_error_skips_edges_before_the_preset():
    # cycle 0 carries the reset codes, cycle 1 half the preset, then the start plateau until cycle 14
    errors = np.array([806.1, -109.4] + [-97.1, -97.3, -97.4, -97.5] * 3 + [-31.8, -32.8, -3.1]) * PS
    assert loop_bench.start_error(errors, 7.5 * PS) == (13, pytest.approx(-97.5 * PS))
    late = -errors
    assert loop_bench.start_error(late, 7.5 * PS) == (13, pytest.approx(97.5 * PS))


def test_start_error_after_a_late_preset():
    # the preset codes reach the pad at cycle 4, as at the fast corner
    errors = np.array([384.0, 200.0, 60.0, -40.0] + [-101.0] * 8 + [-40.0]) * PS
    assert loop_bench.start_error(errors, 6 * PS) == (11, pytest.approx(-101 * PS))


def test_start_error_without_a_plateau_fails():
    with pytest.raises(measure.MeasureError):
        loop_bench.start_error(np.array([100.0, 60.0, 20.0, -20.0, -60.0]) * PS, 5 * PS)
    with pytest.raises(measure.MeasureError):
        loop_bench.start_error(np.array([100.0, np.nan, 100.0, 100.0, 100.0]) * PS, 5 * PS)


def test_pulse_widths_known_answer():
    time_axis = np.arange(0, 10e-9, STEP)
    rises = np.arange(6) * PERIOD + 0.3e-9
    value = square(time_axis, rises, 700 * PS)
    high, low = loop_bench.pulse_widths(time_axis, value, 0.6)
    assert high == pytest.approx(700 * PS, abs=0.5 * PS)
    assert low == pytest.approx(PERIOD - 700 * PS, abs=0.5 * PS)
    # the same clock inverted swaps the two
    low_inverted, high_inverted = loop_bench.pulse_widths(time_axis, 1.2 - value, 0.6)
    assert (low_inverted, high_inverted) == (pytest.approx(low), pytest.approx(high))


def test_pulse_widths_find_a_runt():
    time_axis = np.arange(0, 10e-9, STEP)
    value = square(time_axis, np.arange(5) * PERIOD + 0.3e-9, 800 * PS) + square(time_axis, [8.9e-9], 90 * PS)
    high, _ = loop_bench.pulse_widths(time_axis, value, 0.6)
    assert high == pytest.approx(90 * PS, abs=0.5 * PS)


def test_pulse_widths_without_whole_pulses_fail():
    time_axis = np.arange(0, 2e-9, STEP)
    with pytest.raises(measure.MeasureError):
        loop_bench.pulse_widths(time_axis, square(time_axis, [1e-9], 5e-9), 0.6)


def test_mean_current_known_answer():
    # 1 mA rising to 2 mA over 10 ns, on uneven time points, averaged over windows off the points
    time_axis = np.sort(np.random.default_rng(1).uniform(0, 10e-9, 200))
    time_axis = np.concatenate(([0.0], time_axis, [10e-9]))
    current = 1e-3 + 1e-3 * time_axis / 10e-9
    assert loop_bench.mean_current(time_axis, current, 0.0, 10e-9) == pytest.approx(1.5e-3)
    assert loop_bench.mean_current(time_axis, current, 2.5e-9, 7.5e-9) == pytest.approx(1.5e-3)
    # a pulse of 10 mA more for 1 ns in 10 ns adds 1 mA
    time_axis = np.array([0, 4e-9, 4e-9 + 1e-15, 5e-9, 5e-9 + 1e-15, 10e-9])
    current = np.array([2e-3, 2e-3, 12e-3, 12e-3, 2e-3, 2e-3])
    assert loop_bench.mean_current(time_axis, current, 0.0, 10e-9) == pytest.approx(3e-3, rel=1e-4)


def test_mean_current_bad_window_or_samples_fail():
    time_axis = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        loop_bench.mean_current(time_axis, np.ones(11), 5e-9, 12e-9)
    with pytest.raises(measure.MeasureError):
        loop_bench.mean_current(time_axis, np.ones(10), 0.0, 5e-9)
    with pytest.raises(measure.MeasureError):
        loop_bench.mean_current(time_axis, np.full(11, np.nan), 0.0, 5e-9)


def test_dq_errors_add_the_replica_delay_to_dll_clk():
    ck = np.arange(40) * PERIOD
    # dll_clk 30 ps after rep_in, whose pad edge follows 2T + 500 ps later with the pad 5 ps late
    rep_in = ck + PERIOD - 500 * PS + 5 * PS
    dll_clk = rep_in + 30 * PS
    pad = rep_in + 500 * PS + 2 * PERIOD - 2 * PERIOD
    errors = loop_bench.dq_errors(ck, dll_clk[5:30], rep_in, pad, PERIOD)
    assert errors == pytest.approx(np.full(25, 35 * PS), abs=1e-15)
    # dll_clk ahead of rep_in gives an early output
    errors = loop_bench.dq_errors(ck, rep_in[5:30] - 70 * PS, rep_in, pad, PERIOD)
    assert errors == pytest.approx(np.full(25, -65 * PS), abs=1e-15)


def test_dq_errors_without_replica_edges_fail():
    ck = np.arange(10) * PERIOD
    with pytest.raises(measure.MeasureError):
        loop_bench.dq_errors(ck, ck + 0.1e-9, np.array([]), ck, PERIOD)
    # every pad edge comes before the replica's input edges
    with pytest.raises(measure.MeasureError):
        loop_bench.dq_errors(ck, ck[:3] + 0.1e-9, ck[:3] + 0.12e-9, np.array([0.05e-9]), PERIOD)
    # a replica edge far from its dll_clk edge
    with pytest.raises(measure.MeasureError):
        loop_bench.dq_errors(ck, ck[:3] + 0.1e-9, ck[:3] + 1.0e-9, ck + 0.2e-9, PERIOD)


def test_band_table_from_known_edges():
    time_axis = np.arange(0, 8e-9, STEP)
    ck_edges = loop_bench.START + np.arange(5) * PERIOD
    data = {"time": time_axis,
            "ck_p_src": 0.35 + square(time_axis, ck_edges, PERIOD / 2, 0.5),
            "ck_n_src": 0.85 - square(time_axis, ck_edges, PERIOD / 2, 0.5)}
    for k in range(17):
        data[f"t{k}"] = square(time_axis, ck_edges + 200 * PS + k * 110 * PS, 600 * PS)
    pad = ck_edges + 1300 * PS
    data["padp"] = 0.3 + square(time_axis, pad, PERIOD / 2, 0.6)
    data["padn"] = 0.9 - square(time_axis, pad, PERIOD / 2, 0.6)
    forward, taps = loop_bench.band_table(data, PERIOD, 1.2)
    assert forward == pytest.approx(1300 * PS, abs=0.5 * PS)
    assert taps == pytest.approx(np.arange(17) * 110 * PS, abs=0.5 * PS)
    assert loop_bench.held_error(data, PERIOD) == pytest.approx(1300 * PS - PERIOD, abs=0.5 * PS)


def test_band_table_with_a_missing_tap_fails():
    time_axis = np.arange(0, 4e-9, STEP)
    ck_edges = loop_bench.START + np.arange(2) * PERIOD
    data = {"time": time_axis,
            "ck_p_src": 0.35 + square(time_axis, ck_edges, PERIOD / 2, 0.5),
            "ck_n_src": 0.85 - square(time_axis, ck_edges, PERIOD / 2, 0.5),
            "padp": np.full_like(time_axis, 0.3), "padn": np.full_like(time_axis, 0.9)}
    for k in range(17):
        data[f"t{k}"] = square(time_axis, ck_edges + 200 * PS + k * 110 * PS, 600 * PS)
    with pytest.raises(measure.MeasureError):
        loop_bench.band_table(data, PERIOD, 1.2)


def test_decisions_read_at_the_logic_clock():
    time_axis = np.arange(0, 10e-9, STEP)
    clock_edges = 1e-9 + np.arange(5) * PERIOD
    # the detector output is high from 2.5 to 5.5 ns
    dec = 1.2 * ((time_axis > 2.5e-9) & (time_axis < 5.5e-9))
    data = {"time": time_axis, "ck_logic": square(time_axis, clock_edges, PERIOD / 2), "dec": dec}
    clock, late = loop_bench.decisions(data, 1.2)
    assert clock == pytest.approx(clock_edges, abs=0.5 * PS)
    assert list(late) == [False, True, True, False, False]


def test_delays_after_pair_each_end_with_the_last_start():
    starts = np.arange(6) * PERIOD
    ends = starts[1:] + 90 * PS
    assert loop_bench.delays_after(starts, ends) == pytest.approx(np.full(5, 90 * PS))
    # an end edge before every start edge is left out, and a late end pairs with the start just before it
    ends = np.array([-10 * PS, PERIOD + 400 * PS, 3 * PERIOD + 5 * PS])
    assert loop_bench.delays_after(starts, ends) == pytest.approx([400 * PS, 5 * PS])
    with pytest.raises(measure.MeasureError):
        loop_bench.delays_after(starts, np.array([-1e-9]))
    with pytest.raises(measure.MeasureError):
        loop_bench.delays_after(np.array([]), ends)


def test_without_out_mux():
    netlist = (spice.ROOT / "blocks" / "dll_core.spice").read_text()
    changed = loop_bench.without_out_mux(netlist)
    assert "Xout_mux" not in changed
    assert "Rout_mux_removed ck_adj dll_clk 1" in changed
    assert changed.count("\n") == netlist.count("\n")
    with pytest.raises(measure.MeasureError):
        loop_bench.without_out_mux(changed)


@pytest.mark.parametrize("rise, end", [(30e-9, 49.5e-9), (None, 100e-9), (90e-9, 100e-9)])
def test_lock_window_end(tmp_path, rise, end):
    lock = "0" if rise is None else f"pwl(0 0 {rise} 0 {rise + 1e-9} 1)"
    control = (["stop when time > 5n", "run", "delete all"] + loop_bench.lock_window_end(100e-9, 19e-9, 0.5)
               + ["wrdata out.txt v(b)"])
    deck = "\n".join(["* lock window", "v1 a 0 pulse(0 1 0 1n 1n 4n 10n)", "r1 a b 1k", "c1 b 0 1p",
                      f"vlock lock_obs 0 {lock}", ".tran 0.1n 100n", ".control", *control, ".endc", ".end"]) + "\n"
    spice.run(deck, tmp_path)
    time_axis = np.loadtxt(tmp_path / "out.txt", usecols=0)
    assert time_axis[-1] == pytest.approx(end, abs=0.2e-9)
