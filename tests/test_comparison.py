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


# Calibration on an open-loop run, and the model run

def test_calibrate_sets_line_and_forward_delay():
    plant = linear_plant()
    period = 1 / 600e6
    taps = np.arange(17) * 130 * PS
    forward = 1300 * PS
    calibrated = comparison.calibrate(plant, 1, forward, taps)
    assert calibrated["taps"][1, :, 0] == pytest.approx(taps)
    assert calibrated["taps"][1, -1, 1] == pytest.approx(16 * 130 * 1.05 * PS)
    assert comparison.plantfit.pad_delay(calibrated, 1, 0) == pytest.approx(forward)
    # the interpolator spans the new tap spacing, and the other bands and the given plant are untouched
    interp = calibrated["interp"][1, :, 0]
    assert interp[8] - interp[0] == pytest.approx(130 * PS)
    assert calibrated["taps"][0, 1, 0] == pytest.approx(124 * PS)
    assert plant["taps"][1, 1, 0] == pytest.approx(140 * PS)
    assert comparison.plantfit.pad_delay(calibrated, 1, 8) - forward == pytest.approx(130 * PS)
    with pytest.raises(measure.MeasureError):
        comparison.calibrate(plant, 1, forward, taps[::-1])
    with pytest.raises(measure.MeasureError):
        comparison.calibrate(plant, 1, np.nan, taps)


def test_pin_moves_the_forward_delay_to_the_held_error():
    plant = linear_plant()
    period = 1 / 600e6
    pad = comparison.plantfit.pad_delay
    for error in (-111 * PS, 96 * PS):
        pinned = comparison.pinned(plant, 0, 57, error, period)
        wrapped = (pad(pinned, 0, 57) + period / 2) % period - period / 2
        assert wrapped == pytest.approx(error, abs=0.001 * PS)
        # one shift for every code: the steps and the falling edge stay as they were
        assert pad(pinned, 0, 65) - pad(pinned, 0, 57) == pytest.approx(pad(plant, 0, 65) - pad(plant, 0, 57))
        assert pad(pinned, 0, 57, 1) == pytest.approx(pad(plant, 0, 57, 1))
        assert abs(pad(pinned, 0, 57) - pad(plant, 0, 57)) <= period / 2
    for code, error in ((57, np.nan), (57, period), (129, 0.0), (-1, 0.0)):
        with pytest.raises(measure.MeasureError):
            comparison.pinned(plant, 0, code, error, period)


def test_model_run_from_the_start_code(tmp_path, monkeypatch):
    plant = linear_plant()
    monkeypatch.setattr(comparison, "comparison_plant", lambda folder, vdd, band, period: (plant, 0.0))
    period = 1 / 600e6
    forward = comparison.plantfit.pad_delay(plant, 0, 0)
    model = comparison.run_model(tmp_path, 1.2, 0, 40, period, 100, (forward, plant["taps"][0, :, 0]))
    assert model["errors"].size == 100
    assert np.all(np.isfinite(model["errors"][1:]))
    # the held start code before the first move
    start = comparison.plantfit.pad_delay(plant, 0, 40)
    assert model["errors"][5] == pytest.approx((start + period / 2) % period - period / 2, abs=0.01 * PS)


# Response from the first cycle in fine tracking

def tracking_signals(pad_offsets, state_from=2):
    """CK at 1 ns, the state word FINE_TRACK from cycle `state_from`, a pad edge at each given offset
    after its CK edge (None for no edge near it), lock low."""
    period = 1e-9
    ck_times = np.arange(len(pad_offsets)) * period + 0.1e-9
    ck = (np.sort(np.concatenate([ck_times, ck_times + period / 2])),
          np.tile([1, 0], len(pad_offsets)))
    pad_times = [t + offset for t, offset in zip(ck_times, pad_offsets) if offset is not None]
    pad = (np.sort(np.concatenate([pad_times, np.asarray(pad_times) + period / 2])), np.tile([1, 0], len(pad_times)))
    state = comparison.loop_model.FINE_TRACK
    change = np.array([0.0, ck_times[state_from] - 0.2e-9])
    signals = {"ck": ck, "pad": pad, "lock": (np.array([0.0]), np.array([0]))}
    for bit in range(4):
        signals[f"state{bit}"] = (change, np.array([0, state >> bit & 1]))
    return signals, period


def test_response_starts_at_the_first_pad_edge_in_fine_tracking():
    offsets = [10e-12, 10e-12, None, -40e-12, -30e-12, -20e-12]
    signals, period = tracking_signals(offsets)
    errors, lock = comparison.from_fine_tracking(signals, period)
    assert errors == pytest.approx([-40e-12, -30e-12, -20e-12])
    assert list(lock) == [0, 0, 0]
    signals, period = tracking_signals([10e-12, 10e-12, 30e-12, -40e-12])
    assert comparison.from_fine_tracking(signals, period)[0] == pytest.approx([30e-12, -40e-12])


def test_response_without_a_pad_edge_fails():
    signals, period = tracking_signals([10e-12, None, None, None, None, None, None], state_from=1)
    with pytest.raises(measure.MeasureError):
        comparison.from_fine_tracking(signals, period)
