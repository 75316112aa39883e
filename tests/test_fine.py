import importlib.util
import pathlib

import numpy as np
import pytest

from ginstrobe import measure

_spec = importlib.util.spec_from_file_location(
    "fine_bench", pathlib.Path(__file__).resolve().parent.parent / "benches" / "fine.py")
fine = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fine)

PS = 1e-12


def test_band_figures_known_answer():
    # band 0: steps 5,10,...; mean 10 ps, smallest 0.5, largest 1.5
    band0 = np.cumsum([0, 5, 10, 10, 10, 10, 10, 10, 15]) * PS
    band1 = np.arange(9) * 20 * PS
    figures = fine.band_figures({0: band0, 1: band1})
    assert figures["mean_step_b0_ps"] == pytest.approx(10.0)
    assert figures["mean_step_b1_ps"] == pytest.approx(20.0)
    assert figures["min_ratio_b0"] == pytest.approx(0.5)
    assert figures["max_ratio_b0"] == pytest.approx(1.5)
    assert figures["min_ratio_b1"] == pytest.approx(1.0)
    assert figures["mean_step_lowest_band_ps"] == pytest.approx(10.0)
    assert figures["step_min_ratio"] == pytest.approx(0.5)
    assert figures["step_max_ratio"] == pytest.approx(1.5)


def test_band_figures_worst_in_both_orders():
    even = np.arange(9) * 10 * PS
    low = np.cumsum([0, 4, 11, 11, 11, 11, 11, 11, 10]) * PS
    high = np.cumsum([0, 20, 10, 10, 10, 10, 10, 5, 5]) * PS
    for tables in ({0: low, 1: high, 2: even}, {0: high, 1: low, 2: even}):
        figures = fine.band_figures(tables)
        assert figures["step_min_ratio"] == pytest.approx(0.4)
        assert figures["step_max_ratio"] == pytest.approx(2.0)


def test_band_figures_shows_non_monotonic_step():
    table = np.array([0, 10, 25, 20, 40, 50, 60, 70, 80]) * PS
    assert fine.band_figures({0: table})["step_min_ratio"] < 0


def test_band_figures_fall_prefix():
    figures = fine.band_figures({0: np.arange(9) * 7 * PS}, prefix="fall_")
    assert figures["fall_mean_step_lowest_band_ps"] == pytest.approx(7.0)
    assert "step_min_ratio" not in figures


@pytest.mark.parametrize("tables", [{}, {0: np.array([0.0, np.nan, 2e-11])}, {0: np.zeros(9)}])
def test_band_figures_rejects_garbled(tables):
    with pytest.raises(measure.MeasureError):
        fine.band_figures(tables)


@pytest.mark.parametrize("period", [1 / 400e6, 1 / 600e6])
def test_weight_codes_are_set_up_in_the_last_cycle_of_the_weight_before(period):
    vdd = 1.2
    for unit in range(8):
        points = [float(x) for x in fine.weight_pwl(vdd, unit, period).split()]
        setup = points[2]
        cycle = fine.WARMUP_CYCLES + (unit + 1) * fine.CYCLES_PER_WEIGHT - 1
        source_fall = fine.START + cycle * period + period / 2
        next_rise = fine.START + (cycle + 1) * period
        assert source_fall - 1e-15 <= setup < next_rise
        assert points[-1] == pytest.approx(vdd)


def test_band_clock_from_the_table():
    table = {"typical": (600, 455, None, 400)}
    assert fine.band_clock("typical", 0, table) == (600e6, True)
    assert fine.band_clock("typical", 1, table) == (455e6, True)
    # never picked: the lowest CK
    assert fine.band_clock("typical", 2, table) == (400e6, False)
    assert fine.band_clock("typical", 3, table) == (400e6, True)


@pytest.mark.parametrize("table, corner", [({"typical": (600, None, None, None)}, "slow"),
                                           ({"typical": (650, None, None, None)}, "typical"),
                                           ({"typical": (250, None, None, None)}, "typical")])
def test_band_clock_missing_or_out_of_range_fails(table, corner):
    with pytest.raises(measure.MeasureError):
        fine.band_clock(corner, 0, table)


def test_band_clock_table_covers_every_corner_and_band():
    for corner in ("typical", "slow", "fast"):
        for band in fine.BANDS:
            frequency, _ = fine.band_clock(corner, band)
            assert 400e6 <= frequency <= 600e6
