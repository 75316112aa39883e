import numpy as np
import pytest

from ginstrobe import comparison, measure
from tests.test_plantfit import linear_plant

PS = 1e-12


# Model error figure

def test_relock_part_over_the_transistor_figure():
    zeros = np.zeros(48)
    figure, relock, trajectory = comparison.model_error_pct(zeros, 40, zeros, 50)
    assert relock == pytest.approx(25.0)
    assert trajectory == 0
    assert figure == pytest.approx(25.0)
    # the transistor figure is the scale, so swapping the runs gives another answer
    assert comparison.model_error_pct(zeros, 50, zeros, 40)[0] == pytest.approx(20.0)


def test_trajectory_part_is_rms_over_100_ps():
    transistor = np.full(48, -100 * PS)
    model = transistor.copy()
    model[::2] += 20 * PS
    model[1::2] -= 20 * PS
    figure, relock, trajectory = comparison.model_error_pct(transistor, 40, model, 40)
    assert trajectory == pytest.approx(20.0)
    assert relock == 0
    assert figure == pytest.approx(20.0)


def test_larger_part_wins_in_either_order():
    transistor = np.zeros(48)
    model = np.full(48, 30 * PS)
    assert comparison.model_error_pct(transistor, 40, model, 44)[0] == pytest.approx(30.0)
    assert comparison.model_error_pct(transistor, 40, model * 0.1, 44)[0] == pytest.approx(10.0)


def test_only_the_first_48_cycles_count():
    transistor = np.zeros(60)
    model = np.zeros(60)
    model[48:] = 1e-9
    assert comparison.model_error_pct(transistor, 40, model, 40)[0] == 0


@pytest.mark.parametrize("change", ["short", "nan", "none", "zero relock", "no relock"])
def test_missing_input_fails(change):
    transistor, model = np.zeros(48), np.zeros(48)
    relock = 40
    model_relock = 40
    if change == "short":
        model = model[:47]
    elif change == "nan":
        transistor[10] = np.nan
    elif change == "none":
        model = None
    elif change == "zero relock":
        relock = 0
    else:
        model_relock = None
    with pytest.raises(measure.MeasureError):
        comparison.model_error_pct(transistor, relock, model, model_relock)


# The whole comparison, with a fitted plant stood in for by a linear one

def test_compare_runs_the_model_from_the_start_code(tmp_path, monkeypatch):
    plant = linear_plant()
    monkeypatch.setattr(comparison, "comparison_plant", lambda folder, vdd, band, period: (plant, 0.0))
    period = 1 / 600e6
    table = tmp_path / "own.mem"
    comparison.plantfit.write_table(table, plant)
    signals = comparison.loop_model.run(tmp_path, "own", comparison.relock_stimulus(600e6, 0, 40), 130, table)
    errors, lock = comparison.from_fine_tracking(signals, period)
    errors = errors[:100]
    relock = measure.loop_figures(errors, lock[:100])["relock_cycles"]
    figures = comparison.compare(tmp_path, 1.2, 0, 40, period, errors, relock)
    assert figures["model_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["model_relock_cycles"] == relock
    shifted = errors + 10 * PS
    assert comparison.compare(tmp_path, 1.2, 0, 40, period, shifted, relock)["model_error_pct"] == \
        pytest.approx(10.0, rel=1e-6)
