import importlib.util

import numpy as np
import pytest

from ginstrobe import measure, spice

spec = importlib.util.spec_from_file_location("supply_bench", spice.ROOT / "benches" / "supply.py")
supply_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply_bench)

PERIOD = 1 / 600e6
RIPPLE = 1 / 10e6
VDD = 1.2
AMPLITUDE = 10e-3


def supply_at(time):
    return VDD + AMPLITUDE * np.sin(2 * np.pi * time / RIPPLE)


def edge_train(delays, k_values, cycles=80):
    """Edge rows along a path of blocks, each block's delay following the supply midway through it."""
    launch = 1e-9 + np.arange(cycles) * PERIOD
    rows = [launch]
    for delay, k in zip(delays, k_values):
        start = rows[-1]
        # the supply midway through the block, found by a few fixed-point steps
        end = start + delay
        for _ in range(6):
            end = start + delay * (1 + k * (supply_at((start + end) / 2) - VDD) / VDD)
        rows.append(end)
    return launch, np.column_stack(rows)


def test_coefficient_known_answer():
    _, rows = edge_train([400e-12], [-1.5])
    middle = rows.mean(axis=1)
    k, delay = supply_bench.supply_coefficient(rows[:, 1] - rows[:, 0], supply_at(middle), VDD)
    assert k == pytest.approx(-1.5, abs=0.01)
    assert delay == pytest.approx(400e-12, abs=0.05e-12)


def test_coefficient_sign_follows_the_delay():
    _, falling = edge_train([400e-12], [-0.8])
    _, rising = edge_train([400e-12], [0.8])
    for rows, sign in ((falling, -1), (rising, 1)):
        k, _ = supply_bench.supply_coefficient(rows[:, 1] - rows[:, 0], supply_at(rows.mean(axis=1)), VDD)
        assert np.sign(k) == sign
        assert abs(k) == pytest.approx(0.8, abs=0.01)


def test_jitter_and_shares_of_a_known_ripple():
    # 1500 ps at k = -2 and 1833 ps at k = +0.5: S = -2083 ps, so 20 mV pp gives 34.7 ps pp
    delays, k_values = [1500e-12, 1833.33e-12], [-2.0, 0.5]
    launch, rows = edge_train(delays, k_values)
    time_axis = np.arange(0, 200e-9, 50e-12)
    start = 1e-9 + 1.5 * PERIOD + 10 * PERIOD
    window = supply_bench.window_rows(rows, start, RIPPLE, PERIOD)
    assert window.shape[0] == 60

    shares = supply_bench.block_shares(window, {"receiver": (0, 1), "line": (1, 2)}, time_axis, supply_at(time_axis), VDD)
    assert shares["receiver"][0] == pytest.approx(-2.0, abs=0.02)
    assert shares["line"][0] == pytest.approx(0.5, abs=0.01)
    assert shares["line"][1] == pytest.approx(1833.33e-12, abs=0.1e-12)

    expected = abs(sum(d * k for d, k in zip(delays, k_values))) * 2 * AMPLITUDE / VDD
    assert supply_bench.jitter_pp(launch, window[:, -1], PERIOD) == pytest.approx(expected, rel=0.02)


def test_rx_allowance():
    shares = {"receiver": (-2.0, 500e-12), "line": (1.0, 1000e-12), "replica": (-2.5, 1200e-12)}
    # others at -2000 ps, and 36 ps at 20 mV on 1.2 V allows 2160 ps: the receiver may take -160 ps
    assert supply_bench.rx_allowance(shares, 1.2) == pytest.approx(-160e-12, abs=1e-15)
    rising = {"receiver": (2.0, 500e-12), "line": (3.0, 1000e-12)}
    assert supply_bench.rx_allowance(rising, 1.2) == pytest.approx(-840e-12, abs=1e-15)


def test_window_takes_pad_edges_only_inside_the_ripple_period():
    _, rows = edge_train([300e-12], [0.0], cycles=100)
    start = rows[20, -1] - PERIOD / 2
    window = supply_bench.window_rows(rows, start, RIPPLE, PERIOD)
    assert window[0, -1] == pytest.approx(rows[20, -1])
    assert window[-1, -1] == pytest.approx(rows[79, -1])


def test_short_run_fails():
    _, rows = edge_train([300e-12], [0.0], cycles=50)
    with pytest.raises(measure.MeasureError):
        supply_bench.window_rows(rows, rows[0, -1] - PERIOD / 2, RIPPLE, PERIOD)


def test_missing_edges_in_the_window_fail():
    _, rows = edge_train([300e-12], [0.0], cycles=80)
    gapped = np.delete(rows, np.s_[30:50], axis=0)
    with pytest.raises(measure.MeasureError):
        supply_bench.window_rows(gapped, rows[0, -1] - PERIOD / 2, RIPPLE, PERIOD)


def test_nan_edge_fails():
    _, rows = edge_train([300e-12], [0.0], cycles=80)
    rows[10, 1] = np.nan
    with pytest.raises(measure.MeasureError):
        supply_bench.window_rows(rows, rows[0, -1] - PERIOD / 2, RIPPLE, PERIOD)
    with pytest.raises(measure.MeasureError):
        supply_bench.jitter_pp(rows[:, 0], rows[:, 1], PERIOD)


@pytest.mark.parametrize("delays, supply", [
    (np.full(5, 1e-10), np.linspace(1.19, 1.21, 5)),
    (np.full(20, 1e-10), np.full(20, 1.2)),
    (np.append(np.full(19, 1e-10), np.nan), np.linspace(1.19, 1.21, 20)),
    (np.full(20, 1e-10), np.linspace(1.19, 1.21, 19)),
    (np.full(20, -1e-10), np.linspace(1.19, 1.21, 20)),
])
def test_coefficient_rejects_garbled_input(delays, supply):
    with pytest.raises(measure.MeasureError):
        supply_bench.supply_coefficient(delays, supply, 1.2)


def test_path_edges_needs_a_start():
    with pytest.raises(measure.MeasureError):
        supply_bench.path_edges([], [np.array([1.0])])


def test_lock_code_counts_periods():
    period = 1 / 600e6
    table = (900e-12, np.arange(17) * 85e-12)
    band, phase, periods = supply_bench.lock_code([table], period)
    assert band == 0
    assert periods == 1
    assert supply_bench.lock_code([(2500e-12, np.arange(17) * 85e-12)], period)[2] == 2


def test_path_edges_leave_out_starts_that_run_past_the_end():
    starts = 1e-9 + np.arange(6) * PERIOD
    # the last pad edge of the run belongs to start 3; starts 4 and 5 have none yet
    blocks = [starts + 300e-12, starts[:4] + 1500e-12]
    rows = supply_bench.path_edges(starts, blocks)
    assert rows.shape == (4, 3)
    assert rows[:, 2] - rows[:, 0] == pytest.approx(np.full(4, 1500e-12))


def test_path_edges_with_no_complete_path_fail():
    starts = 1e-9 + np.arange(3) * PERIOD
    with pytest.raises(measure.MeasureError):
        supply_bench.path_edges(starts, [starts + 300e-12, np.array([0.5e-9])])
