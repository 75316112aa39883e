import importlib.util

import numpy as np
import pytest

from ginstrobe import measure, spice

_spec = importlib.util.spec_from_file_location("bias_bench", spice.ROOT / "benches" / "bias.py")
bias = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bias)

NS = 1e-9
VDD = 1.2


def exponential(t, start, final, step, tau):
    """final * (1 + step * exp(-(t - start) / tau)) after start, final * (1 + step) before."""
    since = np.clip(t - start, 0, None)
    return final * (1 + step * np.exp(-since / tau))


# Settling time

@pytest.mark.parametrize("step", [2.0, -0.8])
def test_settle_time_of_an_exponential(step):
    t = np.linspace(0, 200 * NS, 20001)
    current = exponential(t, 5 * NS, 45e-6, step, 8 * NS)
    settle, final = bias.settle_time(t, current, 5 * NS, 160 * NS)
    assert settle == pytest.approx(8 * NS * np.log(abs(step) / 0.01), abs=0.05 * NS)
    assert final == pytest.approx(45e-6, rel=1e-4)


def test_settle_time_is_zero_when_already_settled():
    t = np.linspace(0, 100 * NS, 1001)
    settle, _ = bias.settle_time(t, np.full(t.size, 40e-6), 5 * NS, 90 * NS)
    assert settle == 0.0


@pytest.mark.parametrize("current", [
    lambda t: 45e-6 * (1 + 0.3 * t / (200 * NS)),
    lambda t: 45e-6 * (1 + 0.02 * np.sin(2 * np.pi * t / (20 * NS))),
])
def test_settle_time_fails_for_a_current_that_never_settles(current):
    t = np.linspace(0, 200 * NS, 4001)
    with pytest.raises(measure.MeasureError):
        bias.settle_time(t, current(t), 5 * NS, 160 * NS)


def test_settle_time_fails_for_a_dead_current():
    t = np.linspace(0, 200 * NS, 2001)
    with pytest.raises(measure.MeasureError):
        bias.settle_time(t, np.zeros(t.size), 5 * NS, 160 * NS)


@pytest.mark.parametrize("t, current", [
    (np.array([]), np.array([])),
    (np.linspace(0, 1e-7, 5), np.array([1, 2, np.nan, 4, 5]) * 1e-5),
    (np.array([0, 2, 1, 3, 4]) * 1e-8, np.full(5, 1e-5)),
    (np.linspace(0, 1e-7, 5), np.full(4, 1e-5)),
])
def test_settle_time_fails_on_garbled_input(t, current):
    with pytest.raises(measure.MeasureError):
        bias.settle_time(t, current, 5 * NS, 90 * NS)


def test_settle_time_fails_when_the_window_lies_outside_the_run():
    t = np.linspace(0, 100 * NS, 1001)
    with pytest.raises(measure.MeasureError):
        bias.settle_time(t, np.full(t.size, 40e-6), 5 * NS, 150 * NS)


@pytest.mark.parametrize("first, second", [(20.0, 44.0), (44.0, 20.0)])
def test_later_takes_the_later_in_both_orders(first, second):
    assert bias.later(first, second) == 44.0


@pytest.mark.parametrize("first, second", [(np.nan, 1.0), (1.0, -2.0)])
def test_later_fails_on_bad_times(first, second):
    with pytest.raises(measure.MeasureError):
        bias.later(first, second)


# Supply coefficients

def test_supply_coefficient_known_answer():
    current = 45e-6
    k = -0.3
    high = current * (1 + k * 0.01 / VDD)
    low = current * (1 - k * 0.01 / VDD)
    assert bias.supply_coefficient(high, low, current, VDD + 0.01, VDD - 0.01, VDD) == pytest.approx(k)
    assert bias.supply_coefficient(low, high, current, VDD + 0.01, VDD - 0.01, VDD) == pytest.approx(-k)


@pytest.mark.parametrize("args", [
    (1.0, 1.0, 1.0, 1.19, 1.21, 1.2),
    (1.0, 1.0, 0.0, 1.21, 1.19, 1.2),
    (np.nan, 1.0, 1.0, 1.21, 1.19, 1.2),
])
def test_supply_coefficient_fails_on_bad_levels(args):
    with pytest.raises(measure.MeasureError):
        bias.supply_coefficient(*args)


def step_run(k, settle_tau=1 * NS):
    t = np.linspace(0, 200 * NS, 8001)
    supply = np.full(t.size, VDD)
    supply[(t >= 40 * NS) & (t < 100 * NS)] = VDD + 0.01
    supply[(t >= 100 * NS) & (t < 160 * NS)] = VDD - 0.01
    target = 45e-6 * (1 + k * (supply - VDD) / VDD)
    current = target.copy()
    # first-order response to each step
    for i in range(1, t.size):
        dt = t[i] - t[i - 1]
        current[i] = current[i - 1] + (target[i] - current[i - 1]) * (1 - np.exp(-dt / settle_tau))
    return t, current, supply


def test_step_coefficient_known_answer():
    t, current, supply = step_run(-0.3)
    assert bias.step_coefficient(t, current, supply, 100 * NS, 160 * NS, 45e-6) == pytest.approx(-0.3, rel=0.02)


def test_step_coefficient_fails_when_the_current_still_moves():
    t, current, supply = step_run(-0.3, settle_tau=40 * NS)
    with pytest.raises(measure.MeasureError):
        bias.step_coefficient(t, current, supply, 100 * NS, 160 * NS, 45e-6)


@pytest.mark.parametrize("in_phase, ahead", [(-0.3, 0.0), (-0.2, 0.25), (0.4, -0.1)])
def test_sine_coefficient_known_answer(in_phase, ahead):
    period = 100 * NS
    t = np.linspace(0, 2 * period, 3001)
    ripple = 0.01 * np.sin(2 * np.pi * t / period)
    lead = 0.01 * np.cos(2 * np.pi * t / period)
    supply = VDD + ripple
    current = 45e-6 * (1 + (in_phase * ripple + ahead * lead) / VDD)
    got = bias.sine_coefficient(t, current, supply, period, period)
    assert got == pytest.approx((in_phase, ahead), abs=2e-3)


def test_sine_coefficient_fails_without_ripple():
    t = np.linspace(0, 200 * NS, 2001)
    with pytest.raises(measure.MeasureError):
        bias.sine_coefficient(t, np.full(t.size, 45e-6), np.full(t.size, VDD), 100 * NS, 100 * NS)


def test_sine_coefficient_fails_when_the_period_lies_outside_the_run():
    t = np.linspace(0, 150 * NS, 1501)
    supply = VDD + 0.01 * np.sin(2 * np.pi * t / (100 * NS))
    with pytest.raises(measure.MeasureError):
        bias.sine_coefficient(t, np.full(t.size, 45e-6), supply, 100 * NS, 100 * NS)


# Whole figure set on a synthetic run

def synthetic_run(tau_n, tau_p):
    times = bias.timing()
    t = np.linspace(0, times["stop"], 40001)
    supply = np.full(t.size, VDD)
    supply[(t >= times["step_up"]) & (t < times["step_down"])] = VDD + bias.STEP
    supply[(t >= times["step_down"]) & (t < times["step_back"])] = VDD - bias.STEP
    ripple = t >= times["ripple"]
    supply[ripple] += bias.RIPPLE_AMPLITUDE * np.sin(2 * np.pi * (t[ripple] - times["ripple"]) / bias.RIPPLE_PERIOD)
    on = (t >= bias.EN_RISE) & (t < times["ripple_end"])
    data = {"time": t, "supply": supply}
    for name, tau, final in (("nbias", tau_n, 45e-6), ("pbias", tau_p, 47e-6)):
        current = final * (1 - 0.3 * (supply - VDD) / VDD) * np.where(on, 1 - np.exp(-(t - bias.EN_RISE) / tau), 0)
        data[f"{name}_current"] = current
    data["block_current"] = np.where(on, 290e-6, 0.05e-6)
    data["nbias"] = np.where(on, 0.56, VDD)
    data["pbias"] = np.where(on, 0.48, 0.0)
    data["en"] = np.where(on, VDD, 0.0)
    return data


@pytest.mark.parametrize("tau_n, tau_p, later_name", [(4 * NS, 9 * NS, "pbias"), (9 * NS, 4 * NS, "nbias")])
def test_figures_take_the_later_diode(tau_n, tau_p, later_name):
    result = bias.figures(synthetic_run(tau_n, tau_p))
    assert result["settle_ns"] == pytest.approx(9 * np.log(100), abs=0.1)
    assert result["settle_ns"] == result[f"settle_{later_name}_ns"]
    assert result["k_nbias_step"] == pytest.approx(-0.3, rel=0.02)
    assert result["k_pbias_sine"] == pytest.approx(-0.3, rel=0.02)
    assert abs(result["k_pbias_sine_quad"]) < 0.01
    assert result["standby_ua"] == pytest.approx(0.05)
    assert result["i_pbias_ua"] == pytest.approx(47, rel=1e-3)


def test_figures_fail_on_a_dead_diode():
    data = synthetic_run(4 * NS, 9 * NS)
    data["pbias_current"] = data["pbias_current"] * 1e-3
    with pytest.raises(measure.MeasureError):
        bias.figures(data)


def test_wrdata_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "bias.txt"
    np.savetxt(path, np.ones((10, len(bias.PROBES))))
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path, list(bias.PROBES))


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "bias.txt", list(bias.PROBES))


def test_standby_after_entry_is_read_and_the_larger_reading_kept():
    data = synthetic_run(4 * NS, 9 * NS)
    times = bias.timing()
    data["block_current"] = np.where(data["time"] >= times["ripple_end"] + 20 * NS, 0.4e-6,
                                     data["block_current"])
    result = bias.figures(data)
    assert result["standby_entry_ua"] == pytest.approx(0.4)
    assert result["standby_start_ua"] == pytest.approx(0.05)
    assert result["standby_ua"] == pytest.approx(0.4)


def test_a_core_left_on_after_entry_reads_its_current():
    data = synthetic_run(4 * NS, 9 * NS)
    on = data["time"] >= bias.EN_RISE
    data["block_current"] = np.where(on, 290e-6, 0.05e-6)
    assert bias.figures(data)["standby_ua"] == pytest.approx(290, rel=1e-3)


def test_latch_current_reads_the_printed_value():
    assert bias.latch_current("i(vmeas) = 3.52e-04\n") == pytest.approx(3.52e-4)


@pytest.mark.parametrize("log", ["", "i(vmeas) = nan\n", "no current here\n"])
def test_latch_current_fails_without_a_value(log):
    with pytest.raises(measure.MeasureError):
        bias.latch_current(log)


def test_latch_deck_seeds_the_core_and_holds_en_low():
    text = bias.latch_deck(1.2, "h.spice", "n.spice", {"xbias.pcore": 0.33, "xbias.ncore": 0.87})
    assert ".nodeset v(xbias.pcore)=0.33 v(xbias.ncore)=0.87" in text
    assert "VEN en_n vss 1.2" in text
