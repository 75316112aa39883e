import importlib.util
import pathlib

import numpy as np
import pytest

from ginstrobe import measure

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "pd.py"
spec = importlib.util.spec_from_file_location("pd_bench", BENCH)
pd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pd)

GRID = np.arange(-8, 8.25, 0.5)


def decide(skews, flip):
    return (np.asarray(skews) > flip).astype(int)


# flip point

def test_flip_known_answer():
    assert pd.flip_skew(GRID, decide(GRID, 1.3)) == pytest.approx(1.25)
    assert pd.flip_skew(GRID, decide(GRID, -3.1)) == pytest.approx(-3.25)


def test_flip_does_not_depend_on_order():
    skews = np.array(pd.sweep()) * 1e12
    order = np.random.default_rng(5).permutation(skews.size)
    assert pd.flip_skew(skews, decide(skews, 2.2)) == pytest.approx(2.25)
    assert pd.flip_skew(skews[order], decide(skews, 2.2)[order]) == pytest.approx(2.25)


def test_flip_averages_a_dither_at_the_threshold():
    decisions = decide(GRID, 0.2)
    decisions[GRID == 0.5] = 0
    decisions[GRID == 0.0] = 1
    assert pd.flip_skew(GRID, decisions) == pytest.approx(0.25)


def test_flip_with_sign_swapped_fails():
    with pytest.raises(measure.MeasureError):
        pd.flip_skew(GRID, 1 - decide(GRID, 1.0))


def test_flip_outside_window_fails():
    with pytest.raises(measure.MeasureError):
        pd.flip_skew(GRID, decide(GRID, 20.0))
    with pytest.raises(measure.MeasureError):
        pd.flip_skew(GRID, decide(GRID, -20.0))


def test_flip_wrong_decision_far_away_fails():
    decisions = decide(GRID, 0.0)
    decisions[GRID == 6.0] = 0
    with pytest.raises(measure.MeasureError):
        pd.flip_skew(GRID, decisions)


def test_flip_garbled_inputs_fail():
    with pytest.raises(measure.MeasureError):
        pd.flip_skew(GRID[:-1], decide(GRID, 0.0))
    with pytest.raises(measure.MeasureError):
        pd.flip_skew(GRID, decide(GRID, 0.0) * 2)
    skews = GRID.copy()
    skews[3] = np.nan
    with pytest.raises(measure.MeasureError):
        pd.flip_skew(skews, decide(GRID, 0.0))
    with pytest.raises(measure.MeasureError):
        pd.flip_skew([], [])


# duty-cycle verdict

def test_duty_all_right():
    skews = np.array([30, 30, -30, -30, 30, -30])
    assert pd.duty_verdict(skews, decide(skews, 0)) == 1


def test_duty_one_wrong_in_either_place():
    skews = np.array([30, -30, 30, -30])
    first = decide(skews, 0)
    first[0] = 0
    last = decide(skews, 0)
    last[-1] = 1
    assert pd.duty_verdict(skews, first) == 0
    assert pd.duty_verdict(skews, last) == 0


def test_duty_every_cycle_late_is_wrong():
    skews = np.array([30, -30, 30, -30])
    assert pd.duty_verdict(skews, np.ones(4, int)) == 0


def test_duty_garbled_inputs_fail():
    with pytest.raises(measure.MeasureError):
        pd.duty_verdict([], [])
    with pytest.raises(measure.MeasureError):
        pd.duty_verdict([30, 0], [1, 0])
    with pytest.raises(measure.MeasureError):
        pd.duty_verdict([30, -30], [1, 0.5])
    with pytest.raises(measure.MeasureError):
        pd.duty_verdict([30, -30], [1])


# reading the retimed decision

def test_logic_levels_known_answer():
    t = np.array([0, 1, 2, 3, 4.0])
    v = np.array([0, 0, 1.2, 1.2, 0])
    assert list(pd.logic_levels(t, v, [0.5, 2.5, 3.99], 1.2)) == [0, 1, 0]


def test_logic_levels_mid_level_and_range_fail():
    t = np.array([0, 1, 2.0])
    v = np.array([0, 1.2, 1.2])
    with pytest.raises(measure.MeasureError):
        pd.logic_levels(t, v, [0.5], 1.2)
    with pytest.raises(measure.MeasureError):
        pd.logic_levels(t, v, [2.5], 1.2)
    with pytest.raises(measure.MeasureError):
        pd.logic_levels(t, v[:2], [0.5], 1.2)


def synthetic_run(flip_ps, duty_wrong=None, period=1 / 600e6, step=2e-12):
    """ref and dec waveforms of a detector whose decision flips at flip_ps, retimed half a cycle later."""
    cycles = pd.schedule()
    start = period / 2
    t = np.arange(0, start + (len(cycles) + 0.25) * period, step)
    phase = (t - start) % period
    ref = np.where((phase < period / 2) & (t >= start) & (t < start + len(cycles) * period), 1.2, 0.0)
    dec = np.zeros_like(t)
    for k, (segment, skew, _) in enumerate(cycles):
        late = skew * 1e12 > flip_ps
        if segment == duty_wrong:
            late = not late
        dec[t >= start + (k + 0.5) * period + 100e-12] = 1.2 if late else 0.0
    return cycles, {"time": t, "ref": ref, "dec": dec}


def test_detector_figures_known_offset():
    cycles, data = synthetic_run(1.3)
    decisions = pd.cycle_decisions(data, 1.2, len(cycles))
    figures = pd.detector_figures(cycles, decisions)
    assert figures["offset_ps"] == pytest.approx(1.25)
    assert figures["offset_duty_hi_ps"] == pytest.approx(1.0)
    assert figures["duty_hi_correct"] == 1
    assert figures["duty_lo_correct"] == 1


def test_detector_figures_negative_offset_and_a_failed_duty_case():
    cycles, data = synthetic_run(-2.6, duty_wrong="duty_lo")
    figures = pd.detector_figures(cycles, pd.cycle_decisions(data, 1.2, len(cycles)))
    assert figures["offset_ps"] == pytest.approx(-2.75)
    assert figures["duty_hi_correct"] == 1
    assert figures["duty_lo_correct"] == 0


def test_falling_detector_offset_apart_from_the_rising_one():
    cycles, rising = synthetic_run(1.3)
    _, falling = synthetic_run(-4.2)
    figures = pd.detector_figures(cycles, pd.cycle_decisions(rising, 1.2, len(cycles)),
                                  pd.cycle_decisions(falling, 1.2, len(cycles)))
    assert figures["offset_ps"] == pytest.approx(1.25)
    assert figures["fall_offset_ps"] == pytest.approx(-4.25)
    # swapped, each figure follows its own decisions
    figures = pd.detector_figures(cycles, pd.cycle_decisions(falling, 1.2, len(cycles)),
                                  pd.cycle_decisions(rising, 1.2, len(cycles)))
    assert figures["offset_ps"] == pytest.approx(-4.25)
    assert figures["fall_offset_ps"] == pytest.approx(1.25)


def test_falling_detector_without_a_flip_is_reported_and_the_rest_stands(capsys):
    cycles, data = synthetic_run(0.7)
    decisions = pd.cycle_decisions(data, 1.2, len(cycles))
    figures = pd.detector_figures(cycles, decisions, np.ones_like(decisions))
    assert "fall_offset_ps" not in figures
    assert figures["offset_ps"] == pytest.approx(0.75)
    assert "fall_offset_ps not measured" in capsys.readouterr().out


def test_cycle_decisions_read_the_named_detector():
    cycles, data = synthetic_run(1.3)
    _, other = synthetic_run(-4.2)
    data["ref_b"], data["dec_fall"] = other["ref"], other["dec"]
    assert np.array_equal(pd.cycle_decisions(data, 1.2, len(cycles), "ref_b", "dec_fall"),
                          pd.cycle_decisions(other, 1.2, len(cycles)))
    with pytest.raises(KeyError):
        pd.cycle_decisions(data, 1.2, len(cycles), "ref_b", "dec_missing")


def test_cycle_decisions_missing_edge_fails():
    cycles, data = synthetic_run(0.0)
    with pytest.raises(measure.MeasureError):
        pd.cycle_decisions(data, 1.2, len(cycles) + 1)


# stimulus

def test_sweep_grid_is_half_a_picosecond_inside_the_wings():
    skews = np.array([s for segment, s, _ in pd.schedule() if segment == "offset"]) * 1e12
    levels = np.unique(np.round(skews, 6))
    fine = levels[np.abs(levels) <= 8]
    assert fine[0] == pytest.approx(-8) and fine[-1] == pytest.approx(8)
    assert np.diff(fine) == pytest.approx(np.full(fine.size - 1, 0.5))
    assert levels[0] == pytest.approx(-40) and levels[-1] == pytest.approx(40)


def test_flip_in_a_wing_is_found_at_wing_resolution():
    skews = np.array(pd.sweep()) * 1e12
    assert pd.flip_skew(skews, decide(skews, 11.0)) == pytest.approx(11.5)
    assert pd.flip_skew(skews, decide(skews, -22.0)) == pytest.approx(-22.5)


def test_duty_segments_use_the_stated_high_times():
    cycles = pd.schedule()
    ratios = {segment: ratio for segment, _, ratio in cycles}
    assert ratios["duty_hi"] == pytest.approx(1.1)
    assert ratios["duty_lo"] == pytest.approx(0.9)
    assert ratios["offset"] == pytest.approx(1.0)
    skews = [s for segment, s, _ in cycles if segment == "duty_lo"]
    assert sorted(set(np.round(np.array(skews) * 1e12, 6))) == [-30, 30]


def test_leg_edges_are_40_ps_at_the_stated_times():
    text = pd.leg_pwl([(1e-9, 2e-9)], 0.35, 0.85)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    t, v = values[:, 0], values[:, 1]
    assert measure.crossings(t, v, 0.6, "rise")[0] == pytest.approx(1e-9)
    assert measure.crossings(t, v, 0.6, "fall")[0] == pytest.approx(2e-9)
    twenty = measure.crossings(t, v, 0.45, "rise")[0]
    eighty = measure.crossings(t, v, 0.75, "rise")[0]
    assert eighty - twenty == pytest.approx(40e-12)


def test_overlapping_edges_fail():
    with pytest.raises(pd.BenchError):
        pd.leg_pwl([(1e-9, 1.02e-9)], 0.35, 0.85)


# sampler check

def square(t, edges, high=1.2):
    v = np.zeros_like(t)
    for rise, fall in edges:
        v[(t >= rise) & (t < fall)] = high
    return v


def test_sampler_cases_known_skews():
    period = 1 / pd.FREQUENCY
    t = np.arange(0, 6 * period, 1e-12)
    clk_rises = period / 2 + np.arange(5) * period
    clk = square(t, [(r, r + period / 2) for r in clk_rises])
    tap = square(t, [(clk_rises[1] - 12e-12, clk_rises[3] + 7e-12)])
    q = square(t, [(clk_rises[1] + 50e-12, clk_rises[4] + 50e-12)])
    edges, skews, rising, levels = pd.sampler_cases({"time": t, "ck_logic": clk, "tap": tap, "q": q}, 1.2)
    assert edges[1] == pytest.approx(clk_rises[1], abs=1e-12)
    assert skews[1] == pytest.approx(-12e-12, abs=1e-12)
    assert rising[1]
    assert skews[3] == pytest.approx(7e-12, abs=1e-12)
    assert not rising[3]
    assert list(levels[:4]) == [0, 1, 1, 1]


def test_sampler_cases_without_tap_edges_fail():
    period = 1 / pd.FREQUENCY
    t = np.arange(0, 4 * period, 1e-12)
    clk = square(t, [(period / 2 + k * period, period + k * period) for k in range(3)])
    with pytest.raises(measure.MeasureError):
        pd.sampler_cases({"time": t, "ck_logic": clk, "tap": np.zeros_like(t), "q": np.zeros_like(t)}, 1.2)


def test_duty_offsets_left_out_beyond_their_sweep():
    cycles, data = synthetic_run(12.2)
    figures = pd.detector_figures(cycles, pd.cycle_decisions(data, 1.2, len(cycles)))
    assert figures["offset_ps"] == pytest.approx(11.5)
    assert "offset_duty_hi_ps" not in figures and "offset_duty_lo_ps" not in figures
    assert figures["duty_hi_correct"] == 1
