import numpy as np
import pytest

from ginstrobe import delaytable, measure

PS = 1e-12
PERIOD = 2.5e-9
TOLERANCE = 0.5 * PS


# Edge pairing

def test_edge_delays_known_answer():
    source = np.array([1.0, 3.5, 6.0]) * 1e-9
    output = source + np.array([310, 320, 330]) * PS
    assert delaytable.edge_delays(source, output, PERIOD) == pytest.approx(np.array([310, 320, 330]) * PS)


def test_edge_delays_rejects_output_before_source():
    source = np.array([1.0, 3.5]) * 1e-9
    with pytest.raises(measure.MeasureError):
        delaytable.edge_delays(source, source - 50 * PS, PERIOD)


def test_edge_delays_rejects_delay_past_the_period():
    source = np.array([1.0, 3.5]) * 1e-9
    with pytest.raises(measure.MeasureError):
        delaytable.edge_delays(source, source + 2.6e-9, PERIOD)


@pytest.mark.parametrize("output", [[1.3e-9], [1.3e-9, 3.8e-9, 6.3e-9]])
def test_edge_delays_rejects_missing_or_extra_edges(output):
    with pytest.raises(measure.MeasureError):
        delaytable.edge_delays([1.0e-9, 3.5e-9], output, PERIOD)


def test_edge_delays_rejects_no_edges():
    with pytest.raises(measure.MeasureError):
        delaytable.edge_delays([], [], PERIOD)


# Settled tables

def test_settled_table_takes_last_cycle_of_each_step():
    delays = np.array([130, 100, 100, 112, 110.2, 125, 120]) * PS
    table = delaytable.settled_table(delays, steps=3, cycles=2, warmup=1, tolerance=TOLERANCE)
    assert table == pytest.approx(np.array([100, 110.2, 120]) * PS)


def test_settled_table_with_a_longer_warm_up():
    per_code = [[110, 100], [121, 108], [130, 116], [141, 124]]
    delays = np.array([300, 200, 100] + [d for pair in per_code for d in pair]) * PS
    delays[3] = 100 * PS
    table = delaytable.settled_table(delays, steps=4, cycles=2, warmup=3, tolerance=TOLERANCE)
    assert table == pytest.approx(np.array([100, 108, 116, 124]) * PS)


@pytest.mark.parametrize("moved", [3, 4])
def test_settled_table_rejects_drift_at_step_zero_either_cycle(moved):
    delays = np.full(3 + 4 * 2, 100 * PS)
    delays[moved] += 1 * PS
    with pytest.raises(measure.MeasureError, match="weight 0"):
        delaytable.settled_table(delays, 4, 2, 3, TOLERANCE, "weight")


@pytest.mark.parametrize("count", [6, 8])
def test_settled_table_rejects_wrong_count(count):
    with pytest.raises(measure.MeasureError):
        delaytable.settled_table(np.zeros(count), steps=3, cycles=2, warmup=1, tolerance=TOLERANCE)


def test_settled_table_needs_two_cycles_at_step_zero():
    with pytest.raises(measure.MeasureError):
        delaytable.settled_table(np.zeros(3), steps=3, cycles=1, warmup=0, tolerance=TOLERANCE)


# Clock source

def test_clock_pwl_edges():
    start, ramp, vdd = 0.5e-9, 40 * PS, 1.2
    values = np.array(delaytable.clock_pwl(vdd, 3, PERIOD, start, ramp).split(), dtype=float)
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) >= 0)
    # high from each rise plus the ramp to the fall, low between the fall's ramp and the next rise
    for n in range(3):
        rise = start + n * PERIOD
        assert np.interp(rise + ramp / 2, times, levels) == pytest.approx(vdd / 2)
        assert np.interp(rise + PERIOD / 4, times, levels) == pytest.approx(vdd)
        assert np.interp(rise + PERIOD / 2 + ramp / 2, times, levels) == pytest.approx(vdd / 2)
        assert np.interp(rise + 3 * PERIOD / 4, times, levels) == pytest.approx(0)
    assert levels[-1] == 0
