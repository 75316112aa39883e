import importlib.util

import numpy as np
import pytest

from ginstrobe import measure, spice
from tb import logic_bench

spec = importlib.util.spec_from_file_location("duty_bench", spice.ROOT / "benches" / "duty.py")
duty = importlib.util.module_from_spec(spec)
spec.loader.exec_module(duty)

PERIOD = 1 / 600e6
VDD = 1.2


def tables(rise=90e-12, first=100e-12, step=8e-12):
    codes = np.arange(duty.CODES)
    return np.full(duty.CODES, rise), first + step * codes


# Figures

def test_figures_known_answer():
    rising, falling = tables()
    figures = duty.code_figures(rising, falling)
    assert figures["rise_delay_ps"] == pytest.approx(90, abs=1e-9)
    assert figures["rise_spread_ps"] == pytest.approx(0, abs=1e-9)
    assert figures["fall_range_ps"] == pytest.approx(248, abs=1e-9)
    assert figures["step_mean_ps"] == pytest.approx(8, abs=1e-9)
    assert figures["step_min_ps"] == pytest.approx(8, abs=1e-9)
    assert figures["step_max_ps"] == pytest.approx(8, abs=1e-9)
    assert figures["monotonic"] == 1
    assert figures["skew_lowest_ps"] == pytest.approx(10, abs=1e-9)
    assert figures["skew_highest_ps"] == pytest.approx(258, abs=1e-9)


def test_swapped_edges_show_as_negative_skew():
    rising, falling = tables()
    rising = rising + 0.1e-12 * np.arange(duty.CODES)
    figures = duty.code_figures(falling, rising)
    assert figures["skew_lowest_ps"] == pytest.approx(-10, abs=1e-9)
    assert figures["rise_spread_ps"] == pytest.approx(248, abs=1e-9)


def test_flat_falling_table_fails():
    rising, _ = tables()
    with pytest.raises(measure.MeasureError):
        duty.code_figures(rising, rising)


@pytest.mark.parametrize("where", [1, duty.CODES - 2])
def test_worst_steps_found_in_either_order(where):
    rising, falling = tables()
    falling[where:] += 5e-12
    falling[where + 1:] -= 9e-12
    figures = duty.code_figures(rising, falling)
    assert figures["step_max_ps"] == pytest.approx(13, abs=1e-9)
    assert figures["step_min_ps"] == pytest.approx(-1, abs=1e-9)
    assert figures["monotonic"] == 0


@pytest.mark.parametrize("where", [0, duty.CODES - 1])
def test_rise_spread_in_either_order(where):
    rising, falling = tables()
    rising[where] += 3e-12
    assert duty.code_figures(rising, falling)["rise_spread_ps"] == pytest.approx(3, abs=1e-9)


def test_figures_reject_garbled_tables():
    rising, falling = tables()
    with pytest.raises(measure.MeasureError):
        duty.code_figures(rising[:-1], falling)
    falling[4] = np.nan
    with pytest.raises(measure.MeasureError):
        duty.code_figures(rising, falling)


# Code sources

def test_code_pwl_sets_each_code_before_its_cycles():
    waves = []
    for bit in range(duty.BITS):
        values = [float(x) for x in duty.code_pwl(VDD, bit, PERIOD).split()]
        waves.append((np.array(values[0::2]), np.array(values[1::2])))
    for code in range(duty.CODES):
        # the register takes the code at the aligner input's rising edge in the first cycle of the code
        taken = duty.START + (duty.WARMUP_CYCLES + code * duty.CYCLES_PER_CODE) * PERIOD + PERIOD / 4
        bits = [int(np.interp(taken, times, levels) > VDD / 2) for times, levels in waves]
        assert sum(bit << k for k, bit in enumerate(bits)) == code


# Whole measurement from a written run

def write_run(path, rise_delays, fall_delays):
    cycles = rise_delays.size
    time_axis = np.arange(0, duty.START + (cycles + 1) * PERIOD, 1e-12)
    edge = 60e-12

    def square(delays_r, delays_f):
        wave = np.zeros_like(time_axis)
        for n in range(cycles):
            rise = duty.START + n * PERIOD + delays_r[n]
            fall = duty.START + n * PERIOD + PERIOD / 2 + delays_f[n]
            wave += np.clip((time_axis - rise) / edge + 0.5, 0, 1) - np.clip((time_axis - fall) / edge + 0.5, 0, 1)
        return VDD * wave

    zero = np.zeros(cycles)
    data = np.column_stack([time_axis, square(zero, zero), square(rise_delays, fall_delays)])
    np.savetxt(path, data)


def test_measure_run_known_answer(tmp_path):
    cycles = duty.WARMUP_CYCLES + duty.CODES * duty.CYCLES_PER_CODE
    codes = np.r_[np.zeros(duty.WARMUP_CYCLES), np.repeat(np.arange(duty.CODES), duty.CYCLES_PER_CODE)]
    rise = np.full(cycles, 90e-12)
    fall = 100e-12 + 7e-12 * codes
    write_run(tmp_path / "duty.txt", rise, fall)
    result = duty.measure_run(tmp_path / "duty.txt", VDD, PERIOD)
    assert result["rise"] == pytest.approx(np.full(duty.CODES, 90e-12), abs=0.05e-12)
    assert result["fall"] == pytest.approx(100e-12 + 7e-12 * np.arange(duty.CODES), abs=0.05e-12)


def test_measure_run_fails_on_a_missing_edge_or_file(tmp_path):
    cycles = duty.WARMUP_CYCLES + duty.CODES * duty.CYCLES_PER_CODE
    rise = np.full(cycles, 90e-12)
    fall = np.full(cycles, 100e-12)
    # an output falling edge one period late swallows a cycle
    fall[10] += PERIOD
    write_run(tmp_path / "duty.txt", rise, fall)
    with pytest.raises(measure.MeasureError):
        duty.measure_run(tmp_path / "duty.txt", VDD, PERIOD)
    with pytest.raises(spice.SpiceError):
        duty.measure_run(tmp_path / "missing.txt", VDD, PERIOD)


# Tracker

def test_duty_tracker(tmp_path):
    log = logic_bench.verilator_bench(tmp_path, "duty_tracker_tb", "duty_tracker_tb.sv")
    _, passed, failed = logic_bench.summary(log)
    assert failed == 0, "\n".join(logic_bench.misses(log))
    assert passed > 0
