import importlib.util
import math
import sys

import numpy as np
import pytest

from ginstrobe import measure, spice

sys.path.insert(0, str(spice.ROOT / "benches"))
spec = importlib.util.spec_from_file_location("wake_bench", spice.ROOT / "benches" / "wake.py")
wake = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wake)

PERIOD = 1 / 600e6
PS = 1e-12


# per-cycle errors

def test_cycle_errors_known_answer():
    reference = np.arange(10) * PERIOD
    pad = np.array([2, 3, 4, 6, 6.2, 7, 8, 9]) * PERIOD + 10 * PS
    pad[1] -= 40 * PS
    edges, errors = wake.cycle_errors(reference, pad, PERIOD, 1.5 * PERIOD, 9.6 * PERIOD)
    assert edges == pytest.approx(np.arange(2, 10) * PERIOD)
    # cycle 5 has no pad edge, cycle 6 has two
    expected = [10, -30, 10, math.nan, math.nan, 10, 10, 10]
    for value, want in zip(errors, expected):
        if math.isnan(want):
            assert math.isnan(value)
        else:
            assert value == pytest.approx(want * PS, abs=1e-3 * PS)


def test_cycle_errors_late_and_early_signs():
    reference = np.arange(4) * PERIOD
    _, late = wake.cycle_errors(reference, reference + 20 * PS, PERIOD, -1, 3 * PERIOD)
    _, early = wake.cycle_errors(reference, reference - 20 * PS, PERIOD, -1, 3 * PERIOD)
    assert late == pytest.approx(np.full(3, 20 * PS))
    assert early == pytest.approx(np.full(3, -20 * PS))


def test_cycle_errors_drops_an_edge_too_near_the_end():
    reference = np.arange(5) * PERIOD
    edges, _ = wake.cycle_errors(reference, reference, PERIOD, -1, 4.2 * PERIOD)
    assert edges.size == 4


@pytest.mark.parametrize("reference, pad, period", [
    (np.array([0.0, np.nan]), np.array([0.0]), PERIOD),
    (np.arange(4) * PERIOD, np.arange(4) * PERIOD, 0.0),
    (np.zeros((2, 2)), np.zeros(2), PERIOD),
    (np.arange(4) * PERIOD, np.arange(4) * PERIOD, -PERIOD),
])
def test_cycle_errors_garbled_input_fails(reference, pad, period):
    with pytest.raises(measure.MeasureError):
        wake.cycle_errors(reference, pad, period, -1, 1)


def test_cycle_errors_without_edges_fails():
    with pytest.raises(measure.MeasureError):
        wake.cycle_errors(np.arange(4) * PERIOD, np.arange(4) * PERIOD, PERIOD, 10 * PERIOD, 20 * PERIOD)


# relock

def settled(count, value=5 * PS):
    return [value] * count


def test_relock_known_answer():
    errors = [math.nan, math.nan, 40 * PS, -30 * PS, 24 * PS] + settled(16)
    assert wake.relock_cycles(errors) == 4


@pytest.mark.parametrize("outside", [[30 * PS, -30 * PS], [-30 * PS, 30 * PS], [30 * PS, math.nan],
                                     [math.nan, -30 * PS]])
def test_relock_takes_the_last_outside_in_either_order(outside):
    errors = [0.0] * 3 + outside + settled(20)
    assert wake.relock_cycles(errors) == 5


def test_relock_counts_a_missing_edge_as_outside():
    errors = settled(10) + [math.nan] + settled(16)
    assert wake.relock_cycles(errors) == 11


def test_relock_zero_when_never_outside():
    assert wake.relock_cycles(settled(20, -24 * PS)) == 0


def test_relock_needs_settled_cycles_after():
    with pytest.raises(measure.MeasureError):
        wake.relock_cycles([math.nan] * 10 + settled(15))


@pytest.mark.parametrize("errors", [[], np.zeros((3, 3))])
def test_relock_garbled_input_fails(errors):
    with pytest.raises(measure.MeasureError):
        wake.relock_cycles(errors)


# lock lost

def test_lock_kept():
    assert wake.lock_lost([7, 7, 4, 4, 5, 5], [0, 0, 0, 0, 1, 1]) == 0


@pytest.mark.parametrize("state, lock", [
    ([7, 4, 1, 2, 3, 4, 5], [0, 0, 0, 0, 0, 0, 1]),   # back to band search
    ([7, 4, 5, 4, 5, 5, 5], [0, 0, 1, 0, 1, 1, 1]),   # lock falls after it returned
    ([7, 7, 4, 4, 4, 4, 4], [0, 0, 0, 0, 0, 0, 0]),   # never returns
])
def test_lock_lost(state, lock):
    assert wake.lock_lost(state, lock) == 1


@pytest.mark.parametrize("state, lock", [([], []), ([4, 5], [1]), (np.zeros((2, 2)), np.zeros((2, 2)))])
def test_lock_lost_garbled_input_fails(state, lock):
    with pytest.raises(measure.MeasureError):
        wake.lock_lost(state, lock)


# bias settling

def test_period_mean_removes_a_ripple_at_the_period():
    t = np.linspace(0, 20 * PERIOD, 4001)
    x = 3.0 + t / PERIOD + np.sin(2 * np.pi * t / PERIOD)
    centre, mean = wake.period_mean(t, x, PERIOD)
    assert centre[0] >= PERIOD / 2 and centre[-1] <= t[-1] - PERIOD / 2
    assert mean == pytest.approx(3.0 + centre / PERIOD, abs=1e-4)


def test_period_mean_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        wake.period_mean([0, 2e-9, 1e-9, 3e-9], [1, 2, 3, 4], PERIOD)
    with pytest.raises(measure.MeasureError):
        wake.period_mean(np.linspace(0, 1e-9, 10), np.ones(10), PERIOD)


def start_up(t, enable, tau, final=50e-6):
    """Current that rises from enable with time constant tau, with a kick every period."""
    rising = final * np.where(t > enable, 1 - np.exp(-(t - enable) / tau), 0)
    return rising + 0.05 * final * np.sin(2 * np.pi * t / PERIOD)


def test_bias_settle_known_answer_in_both_orders():
    t = np.linspace(0, 150e-9, 30001)
    enable = 10e-9
    slow = start_up(t, enable, 8e-9)
    quick = -start_up(t, enable, 4e-9, 40e-6)      # a pmos current comes out negative
    for currents in ({"a": slow, "b": quick}, {"a": quick, "b": slow}):
        settle, finals = wake.bias_settle(t, currents, enable, PERIOD)
        assert settle == pytest.approx(8e-9 * math.log(100), rel=0.02)
    assert sorted(finals.values()) == pytest.approx([40e-6, 50e-6], rel=1e-3)


def test_bias_settle_fails_without_current_or_settling():
    t = np.linspace(0, 150e-9, 30001)
    with pytest.raises(measure.MeasureError):
        wake.bias_settle(t, {}, 10e-9, PERIOD)
    with pytest.raises(measure.MeasureError):
        wake.bias_settle(t, {"a": start_up(t, 10e-9, 60e-9)}, 10e-9, PERIOD)
