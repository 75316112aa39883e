import importlib.util

import numpy as np
import pytest

from ginstrobe import measure, spice

_spec = importlib.util.spec_from_file_location("ldo_bench", spice.ROOT / "benches" / "ldo.py")
ldo = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ldo)

NS = 1e-9


# Ripple rejection

def ripple_run(gain, phase=0.3):
    period = 100 * NS
    t = np.linspace(0, 3 * period, 30001)
    supply = 1.2 + 0.01 * np.sin(2 * np.pi * t / period)
    # the load's 600 MHz content must not read as ripple
    output = 1.0 + gain * 0.01 * np.sin(2 * np.pi * t / period + phase) + 0.004 * np.sin(2 * np.pi * 600e6 * t)
    return t, supply, output, period


@pytest.mark.parametrize("gain, expected", [(0.05, 26.02), (0.5, 6.02), (2.0, -6.02)])
def test_rejection_known_ratio(gain, expected):
    t, supply, output, period = ripple_run(gain)
    assert ldo.rejection_db(t, supply, output, period, period, 2) == pytest.approx(expected, abs=0.05)


def test_rejection_fails_without_supply_ripple():
    t, _, output, period = ripple_run(0.05)
    with pytest.raises(measure.MeasureError):
        ldo.rejection_db(t, np.full(t.size, 1.2), output, period, period, 2)


def test_rejection_fails_when_the_periods_lie_outside_the_run():
    t, supply, output, period = ripple_run(0.05)
    with pytest.raises(measure.MeasureError):
        ldo.rejection_db(t, supply, output, 2 * period, period, 2)


@pytest.mark.parametrize("t, x", [
    (np.array([]), np.array([])),
    (np.linspace(0, 3e-7, 5), np.array([1, 2, np.nan, 4, 5])),
    (np.array([0, 2, 1, 3, 4]) * 1e-7, np.ones(5)),
    (np.linspace(0, 3e-7, 5), np.ones(4)),
])
def test_sine_amplitude_fails_on_garbled_input(t, x):
    with pytest.raises(measure.MeasureError):
        ldo.sine_amplitude(t, x, 0, 1e-7, 2)


# Steps and settling

def exponential_step(size, tau=5 * NS, step=50 * NS, end=200 * NS):
    t = np.linspace(0, end, 20001)
    x = 1.0 + np.where(t >= step, size * (1 - np.exp(-(t - step) / tau)), 0.0)
    return t, x, step, end


@pytest.mark.parametrize("size", [0.004, -0.004])
def test_step_figures_keep_the_sign_and_settle(size):
    t, x, step, end = exponential_step(size)
    change, peak, settle = ldo.step_figures(t, x, step, end)
    assert change == pytest.approx(size, rel=1e-3)
    assert np.sign(peak) == np.sign(size)
    # to within 1 mV of a 4 mV step: 5 ns times ln 4
    assert settle == pytest.approx(5 * NS * np.log(4), abs=0.05 * NS)


def test_settle_time_fails_for_a_level_that_never_settles():
    t = np.linspace(0, 200 * NS, 4001)
    x = 1.0 + 0.01 * t / (200 * NS)
    with pytest.raises(measure.MeasureError):
        ldo.settle_time(t, x, 10 * NS, 200 * NS, 1.0, 1e-3)


def test_settle_time_fails_on_a_zero_band():
    t = np.linspace(0, 200 * NS, 401)
    with pytest.raises(measure.MeasureError):
        ldo.settle_time(t, np.ones(t.size), 10 * NS, 200 * NS, 1.0, 0.0)


def test_running_mean_removes_a_periodic_load():
    period = ldo.PERIOD
    t = np.linspace(0, 40 * period, 40001)
    x = 1.0 + 0.01 * np.sign(np.sin(2 * np.pi * t / period))
    times, mean = ldo.running_mean(t, x, period)
    assert times[0] >= period
    assert np.max(np.abs(mean - 1.0)) < 2e-4


# Ringing

def second_order(zeta, size=-0.003, step=20 * NS, end=170 * NS, frequency=30e6):
    t = np.linspace(0, end, 30001)
    w = 2 * np.pi * frequency
    since = np.clip(t - step, 0, None)
    if zeta < 1:
        wd = w * np.sqrt(1 - zeta ** 2)
        response = 1 - np.exp(-zeta * w * since) * (np.cos(wd * since) + zeta / np.sqrt(1 - zeta ** 2)
                                                     * np.sin(wd * since))
    else:
        response = 1 - np.exp(-w * since) * (1 + w * since)
    return t, 1.0 + size * np.where(t >= step, response, 0.0), step, end


@pytest.mark.parametrize("size", [-0.003, 0.003])
def test_ringing_known_overshoot(size):
    zeta = 0.3
    t, x, step, end = second_order(zeta, size)
    expected = np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    # the first excursion from the final level is the whole step, the overshoot the expected share
    assert ldo.ringing(t, x, step, end) == pytest.approx(expected, rel=0.02)


def test_ringing_of_a_damped_step_is_zero():
    t, x, step, end = second_order(1.0)
    assert ldo.ringing(t, x, step, end) == pytest.approx(0.0, abs=1e-6)


def test_ringing_fails_when_nothing_moves():
    t = np.linspace(0, 200 * NS, 2001)
    with pytest.raises(measure.MeasureError):
        ldo.ringing(t, np.ones(t.size), 20 * NS, 170 * NS)


# Dropout

def test_dropout_known_supply():
    supply = np.arange(1.14, 0.84, -0.002)
    # regulated at 5/6 of the supply down to 1.0 V, then the pass device leaves 0.12 V
    output = np.minimum(supply * 5 / 6, supply - 0.18)
    edge = ldo.dropout(supply, output)
    # 0.99 * 5/6 * v = v - 0.18
    assert edge == pytest.approx(0.18 / (1 - 0.99 * 5 / 6), abs=1e-3)


def test_dropout_fails_when_regulation_holds():
    supply = np.arange(1.14, 0.84, -0.002)
    with pytest.raises(measure.MeasureError):
        ldo.dropout(supply, supply * 5 / 6)


@pytest.mark.parametrize("supply, output", [
    (np.arange(0.84, 1.14, 0.002), np.arange(0.84, 1.14, 0.002) * 0.8),
    (np.array([1.14, 1.1]), np.array([0.95, 0.9])),
    (np.array([1.14, 1.1, np.nan]), np.array([0.95, 0.9, 0.8])),
])
def test_dropout_fails_on_garbled_sweeps(supply, output):
    with pytest.raises(measure.MeasureError):
        ldo.dropout(supply, output)


# Load copy

def test_load_segments_fail_on_a_short_run():
    times = ldo.load_timing()
    t = np.linspace(0, times["stop"] / 2, 1001)
    with pytest.raises(measure.MeasureError):
        ldo.load_segments(t, np.full(t.size, 1e-3))


def test_load_segments_read_the_mode_currents():
    times = ldo.load_timing()
    t = np.linspace(0, times["stop"], 200001)
    draw = np.where(t < ldo.LOAD_ENABLE, 1e-7, np.where(t < times["measure"], 1.0e-3, 1.2e-3))
    segments = ldo.load_segments(t, draw)
    assert segments["standby"] == pytest.approx(1e-7)
    assert np.mean(segments["lock"][1]) == pytest.approx(1.0e-3, rel=1e-3)
    assert np.mean(segments["measure"][1]) == pytest.approx(1.2e-3, rel=1e-3)


def test_wake_load_repeats_whole_cycles_in_order():
    times = ldo.load_timing()
    t = np.linspace(0, times["stop"], 200001)
    draw = np.where(t < ldo.LOAD_ENABLE, 1e-7, np.where(t < times["measure"], 1.0e-3, 1.2e-3))
    points, step, back = ldo.wake_load(ldo.load_segments(t, draw))
    at = np.array([p[0] for p in points])
    current = np.array([p[1] for p in points])
    assert np.all(np.diff(at) > 0)
    assert current[0] == pytest.approx(1e-7)
    assert np.all(current[(at > step + 1e-12) & (at < back - 1e-12)] == pytest.approx(1.2e-3))
    assert np.all(current[at > back + 1e-12] == pytest.approx(1.0e-3))


def test_wrdata_with_a_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        ldo.read_run(tmp_path)


# Wake

def wake_run(drift):
    times = ldo.wake_timing()
    points, step, back = ldo.wake_load({"standby": 2e-5,
                                       "wake": (np.arange(0, 40e-9, 25e-12), np.full(1600, 1e-3), 40e-9),
                                       "lock": (np.linspace(0, ldo.PERIOD, 67, endpoint=False),
                                                np.full(67, 1e-3), ldo.PERIOD),
                                       "measure": (np.linspace(0, ldo.PERIOD, 67, endpoint=False),
                                                   np.full(67, 1.1e-3), ldo.PERIOD)})
    t = np.arange(0, times["stop"], 20e-12)
    since = np.clip(t - times["back"], 0, None)
    vdll = 1.0 - 0.03 * np.exp(-since / 8e-9) * (t >= times["back"]) + drift * t / times["stop"]
    vdll = vdll - 0.002 * ((t >= step) & (t < back))
    return {"time": t, "vdll": vdll, "vdd": np.full(t.size, 1.2), "supply_current": np.full(t.size, 1e-3)}, step, back


def test_wake_settles_on_a_known_sag():
    data, step, back = wake_run(0.0)
    result = ldo.wake_figures(data, step, back)
    times = ldo.wake_timing()
    # 30 mV back to 10 mV with 8 ns, from the release RETURN_CYCLES earlier; the one-cycle mean lags
    # by about half a cycle
    expected = times["back"] - ldo.SLEEP_RELEASE + 8e-9 * np.log(3) + ldo.PERIOD / 2
    assert result["wake_settle_ns"] == pytest.approx(expected * 1e9, abs=0.6)
    assert result["wake_sag_mv"] < -20
    assert result["step_measure_mv"] == pytest.approx(-2.0, abs=0.05)
    assert result["step_lock_mv"] == pytest.approx(2.0, abs=0.05)


def test_wake_fails_when_vdll_still_moves_before_the_step():
    data, step, back = wake_run(0.2)
    with pytest.raises(measure.MeasureError):
        ldo.wake_figures(data, step, back)
