import numpy as np
import pytest

from ginstrobe import measure


def ramp_clock(period, delay, duty=0.5, cycles=4, edge=20e-12, step=1e-12, swing=1.2):
    t = np.arange(0, cycles * period, step)
    phase = (t - delay) % period
    high = duty * period
    v = np.where(phase < edge, phase / edge,
                 np.where(phase < high, 1.0,
                          np.where(phase < high + edge, 1 - (phase - high) / edge, 0.0)))
    v[t < delay] = 0.0
    return t, swing * v


def test_rising_crossings_known_times():
    t, v = ramp_clock(1e-9, 100e-12)
    rises = measure.crossings(t, v, 0.6, "rise")
    assert rises == pytest.approx(100e-12 + 10e-12 + np.arange(4) * 1e-9, abs=0.05e-12)


def test_falling_crossings_are_not_rising_ones():
    t, v = ramp_clock(1e-9, 100e-12, duty=0.3)
    falls = measure.crossings(t, v, 0.6, "fall")
    assert falls[0] == pytest.approx(100e-12 + 300e-12 + 10e-12, abs=0.05e-12)
    assert len(measure.crossings(t, v, 0.6, "both")) == 8


def test_differential_crossing_sign():
    t, v = ramp_clock(1e-9, 200e-12)
    vp, vn = 0.35 + v / 1.2 * 0.5, 0.85 - v / 1.2 * 0.5
    rises = measure.differential_crossings(t, vp, vn, "rise")
    falls = measure.differential_crossings(t, vp, vn, "fall")
    assert rises[0] == pytest.approx(210e-12, abs=0.05e-12)
    assert falls[0] == pytest.approx(710e-12, abs=0.05e-12)


def test_phase_error_sign_and_wrap():
    period = 1.6e-9
    reference = np.arange(5) * period
    late = reference + 30e-12
    early = reference[1:] - 40e-12
    assert measure.phase_error(reference, late, period)[1] == pytest.approx(np.full(5, 30e-12))
    assert measure.phase_error(reference, early, period)[1] == pytest.approx(np.full(4, -40e-12))
    whole_period_late = reference[:3] + period + 10e-12
    assert measure.phase_error(reference, whole_period_late, period)[1] == pytest.approx(np.full(3, 10e-12))


def test_step_table_ratios():
    steps, mean, low, high = measure.step_table([0, 10, 30, 40])
    assert mean == pytest.approx(40 / 3)
    assert low == pytest.approx(10 / mean)
    assert high == pytest.approx(20 / mean)
    _, _, low, _ = measure.step_table([0, 20, 15, 40])
    assert low < 0


def test_worst_in_both_orders():
    assert measure.worst([3.0, 7.0]) == 7.0
    assert measure.worst([7.0, 3.0]) == 7.0
    assert measure.worst([3.0, 7.0], key=min) == 3.0
    assert measure.worst([7.0, 3.0], key=min) == 3.0


@pytest.mark.parametrize("bad", [[], [1.0, float("nan")]])
def test_worst_rejects_missing(bad):
    with pytest.raises(measure.MeasureError):
        measure.worst(bad)


def test_garbled_waveforms_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, np.nan], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(measure.MeasureError):
        measure.step_table([5.0])
    with pytest.raises(measure.MeasureError):
        measure.phase_error([], [1.0], 1.0)


def test_loop_figures_settling_run():
    errors = np.concatenate([np.linspace(-100e-12, -30e-12, 10), np.tile([5e-12, -5e-12], 20)])
    lock = np.concatenate([np.zeros(8), np.ones(42)])
    figures = measure.loop_figures(errors, lock)
    assert figures["locked"] == 1
    assert figures["relock_cycles"] == 10
    assert figures["static_error_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dj_pp_ps"] == pytest.approx(10.0)


def test_loop_figures_sign_of_mean_and_unlock():
    errors = np.full(40, 12e-12)
    errors[-3] = 30e-12
    figures = measure.loop_figures(errors, np.ones(40))
    assert figures["locked"] == 0
    assert figures["relock_cycles"] == 38
    late = measure.loop_figures(np.full(40, -8e-12), np.ones(40))
    assert late["static_error_ps"] == pytest.approx(8.0)
    dropped = measure.loop_figures(np.zeros(40), np.r_[np.ones(39), 0])
    assert dropped["locked"] == 0


def test_loop_figures_rejects_short_or_gapped_runs():
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(np.zeros(10), np.ones(10))
    gapped = np.zeros(40)
    gapped[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(gapped, np.ones(40))
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(np.zeros(40), np.ones(39))


# Window mean
def test_window_mean_of_a_ramp_between_samples():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    x = 3.0 * t
    assert measure.window_mean(t, x, 0.5, 3.0) == pytest.approx(3.0 * 1.75)


def test_window_mean_of_a_step_weights_each_side_by_its_time():
    t = np.array([0.0, 1.0, 1.0 + 1e-9, 4.0])
    x = np.array([1.0, 1.0, 5.0, 5.0])
    assert measure.window_mean(t, x, 0.0, 4.0) == pytest.approx((1.0 + 3.0 * 5.0) / 4.0, rel=1e-6)


@pytest.mark.parametrize("start, end", [(-1.0, 2.0), (1.0, 5.0), (2.0, 1.0)])
def test_window_mean_fails_outside_the_run(start, end):
    with pytest.raises(measure.MeasureError):
        measure.window_mean([0.0, 1.0, 2.0, 4.0], [0.0, 1.0, 2.0, 3.0], start, end)


@pytest.mark.parametrize("t, x", [([0.0, 1.0], [1.0]), ([0.0, 0.0, 1.0], [1.0, 2.0, 3.0]),
                                  ([0.0, 1.0, 2.0], [1.0, np.nan, 3.0]), ([0.0], [1.0])])
def test_series_fails_on_garbled_input(t, x):
    with pytest.raises(measure.MeasureError):
        measure.series(t, x)
