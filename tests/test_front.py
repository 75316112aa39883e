import importlib.util
import pathlib

import numpy as np
import pytest

from ginstrobe import measure

_spec = importlib.util.spec_from_file_location(
    "front_bench", pathlib.Path(__file__).resolve().parent.parent / "benches" / "front.py")
front = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(front)

PS = 1e-12
PERIOD = 1 / 600e6


def ramp_clock(rise, fall, cycles=4, period=PERIOD, step=0.5 * PS):
    """A 0..1.2 V clock with linear edges of the given 0-100 % times, rising at period/4."""
    t = np.arange(0, cycles * period, step)
    phase = (t - period / 4) % period
    v = np.clip(phase / rise, 0, 1)
    falling = phase >= period / 2
    v[falling] = np.clip(1 - (phase[falling] - period / 2) / fall, 0, 1)
    return t, 1.2 * v


# Edge pairing

def test_edge_delays_known_answer():
    source = np.array([1.0, 2.7, 4.4]) * 1e-9
    output = source + np.array([180, 190, 200]) * PS
    assert front.edge_delays(source, output, PERIOD) == pytest.approx(np.array([180, 190, 200]) * PS)


def test_edge_delays_skips_output_edges_before_the_first_input():
    source = np.array([1.0, 2.7]) * 1e-9
    output = np.array([0.5e-9, 1.0e-9 + 150 * PS, 2.7e-9 + 150 * PS])
    assert front.edge_delays(source, output, PERIOD) == pytest.approx(np.array([150, 150]) * PS)


def test_edge_delays_swapped_order_fails():
    source = np.array([1.0, 2.7]) * 1e-9
    output = source - 200 * PS
    delays = front.edge_delays(source, output, PERIOD)
    # paired with the next cycle's edge, never a negative delay
    assert np.all(delays > PERIOD / 2)


def test_edge_delays_beyond_a_period_fails():
    with pytest.raises(measure.MeasureError):
        front.edge_delays([1e-9], [1e-9 + 2 * PERIOD], PERIOD)


@pytest.mark.parametrize("source, output", [([], [1e-9]), ([1e-9], [])])
def test_edge_delays_missing_edges_fail(source, output):
    with pytest.raises(measure.MeasureError):
        front.edge_delays(source, output, PERIOD)


# Transition times

def test_transition_times_known_answer():
    t, v = ramp_clock(rise=100 * PS, fall=50 * PS)
    assert front.mean_figure(front.transition_times(t, v, "rise")) == pytest.approx(60 * PS, abs=0.5 * PS)
    assert front.mean_figure(front.transition_times(t, v, "fall")) == pytest.approx(30 * PS, abs=0.5 * PS)


def test_transition_times_follow_the_edge_in_both_orders():
    t, v = ramp_clock(rise=50 * PS, fall=100 * PS)
    assert front.mean_figure(front.transition_times(t, v, "rise")) == pytest.approx(30 * PS, abs=0.5 * PS)
    assert front.mean_figure(front.transition_times(t, v, "fall")) == pytest.approx(60 * PS, abs=0.5 * PS)


def test_transition_times_use_the_own_swing():
    t, v = ramp_clock(rise=100 * PS, fall=100 * PS)
    small = 0.35 + v / 1.2 * 0.5
    assert front.mean_figure(front.transition_times(t, small, "rise")) == pytest.approx(60 * PS, abs=0.5 * PS)


def test_transition_times_flat_or_garbled_input_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        front.transition_times(t, np.full_like(t, 0.6))
    with pytest.raises(measure.MeasureError):
        front.transition_times(t, np.linspace(0, 1.2, 100), "sideways")
    with pytest.raises(measure.MeasureError):
        front.transition_times(t, np.where(t > 0.5e-9, np.nan, 0.0))


def test_mean_figure_rejects_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        front.mean_figure([])
    with pytest.raises(measure.MeasureError):
        front.mean_figure([1.0, np.nan])


# Whole front-end figures from synthetic waveforms

def synthetic_front(delay_rx, delay_copy):
    t, clock = ramp_clock(rise=40 * PS, fall=40 * PS, cycles=6)
    half = 0.25 * (clock / 1.2 * 2 - 1)

    def shifted(delay):
        return np.interp(t - delay, t, clock, left=0.0)

    data = {"time": t,
            "ck_p": 0.6 + half, "ck_n": 0.6 - half,
            "ckr": shifted(delay_rx),
            "ck_logic": shifted(delay_rx + 100 * PS),
            "t0": shifted(delay_rx + 90 * PS),
            "rep_in": shifted(delay_rx + 190 * PS),
            "irx": np.full_like(t, -100e-6), "irep": np.full_like(t, -400e-6)}
    pad = 0.25 * (np.interp(t - delay_rx - 690 * PS, t, clock, left=0.0) / 1.2 * 2 - 1)
    data["padp"], data["padn"] = 0.6 + pad, 0.6 - pad
    data["fbr"] = shifted(delay_rx + 690 * PS + delay_copy)
    return data


@pytest.mark.parametrize("rx, copy", [(180, 195), (195, 180)])
def test_front_figures_known_answer(rx, copy):
    figures = front.front_figures(synthetic_front(rx * PS, copy * PS), 1.2, PERIOD, meas=0)
    assert figures["t_rx_rise_ps"] == pytest.approx(rx, abs=1)
    assert figures["t_rx_copy_fall_ps"] == pytest.approx(copy, abs=1)
    assert figures["rx_copy_excess_rise_ps"] == pytest.approx(copy - rx, abs=1)
    assert figures["t_buf_rise_ps"] == pytest.approx(100, abs=1)
    assert figures["t_mux_a_fall_ps"] == pytest.approx(90, abs=1)
    assert figures["t_replica_rise_ps"] == pytest.approx(500, abs=1)
    assert figures["padp_min_v"] == pytest.approx(0.35, abs=0.01)
    assert figures["padn_max_v"] == pytest.approx(0.85, abs=0.01)
    assert figures["rx_current_ua"] == pytest.approx(100)
    assert figures["replica_current_ua"] == pytest.approx(400)


def test_front_figures_missing_output_fails():
    data = synthetic_front(180 * PS, 180 * PS)
    data["fbr"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        front.front_figures(data, 1.2, PERIOD, meas=0)
