import importlib.util
import re

import numpy as np
import pytest

from ginstrobe import measure, spice

spec = importlib.util.spec_from_file_location("coarse_bench", spice.ROOT / "benches" / "coarse.py")
coarse = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coarse)

NS = 1e-9
PS = 1e-12


def line(start, step):
    return start + step * np.arange(coarse.CODES)


def square(t, rises, falls, low, high, edge=20e-12):
    v = np.full_like(t, low)
    for rise, fall in zip(rises, falls):
        v = np.where((t >= rise) & (t < rise + edge), low + (high - low) * (t - rise) / edge, v)
        v = np.where((t >= rise + edge) & (t < fall), high, v)
        v = np.where((t >= fall) & (t < fall + edge), high - (high - low) * (t - fall) / edge, v)
    return v


def write_wave(path, columns, t):
    np.savetxt(path, np.column_stack([t] + columns))


# Edge chains

def test_follow_takes_each_first_edge_after_the_one_before():
    chain = [np.array([0.5, 1.5, 2.5]), np.array([0.2, 1.7, 2.7]), np.array([1.8, 2.9])]
    assert coarse.follow(1.0, chain) == pytest.approx([1.5, 1.7, 1.8])


def test_follow_missing_edge_fails():
    with pytest.raises(measure.MeasureError):
        coarse.follow(1.0, [np.array([1.5]), np.array([1.2])])


def test_table_from_chain_known_answer():
    taps = 1.3 * NS + 0.2 * NS * np.arange(coarse.TAPS)
    table = coarse.table_from_chain(1.0 * NS, 2.5 * NS, taps)
    # code 0 is CK to pad, 1.5 ns, and each code adds its tap's delay after tap 0
    assert table == pytest.approx(1.5 * NS + 0.2 * NS * np.arange(coarse.CODES))


@pytest.mark.parametrize("taps", [
    1.3e-9 + 0.2e-9 * np.arange(16),
    np.r_[1.3e-9 + 0.2e-9 * np.arange(16), np.nan],
    1.3e-9 + 0.2e-9 * np.arange(17)[::-1],
])
def test_table_from_chain_garbled_fails(taps):
    with pytest.raises(measure.MeasureError):
        coarse.table_from_chain(1.0 * NS, 5.0 * NS, taps)


def test_table_from_chain_pad_before_tap_fails():
    taps = 1.3 * NS + 0.2 * NS * np.arange(coarse.TAPS)
    with pytest.raises(measure.MeasureError):
        coarse.table_from_chain(1.0 * NS, 1.2 * NS, taps)


def test_agreed_mean_and_spread():
    mean, spread = coarse.agreed([1.0 * NS, 2.0 * NS], [1.0 * NS + 4 * PS, 2.0 * NS - 2 * PS], 10 * PS)
    assert mean == pytest.approx([1.0 * NS + 2 * PS, 2.0 * NS - 1 * PS])
    assert spread == pytest.approx(4 * PS)


@pytest.mark.parametrize("order", [0, 1])
def test_agreed_fails_beyond_tolerance_either_order(order):
    pair = [np.array([1.0, 2.0]) * NS, np.array([1.0, 2.0]) * NS + np.array([0, 11]) * PS]
    with pytest.raises(measure.MeasureError):
        coarse.agreed(pair[order], pair[1 - order], 10 * PS)


def test_agreed_garbled_fails():
    with pytest.raises(measure.MeasureError):
        coarse.agreed([1.0, 2.0], [1.0], 10 * PS)
    with pytest.raises(measure.MeasureError):
        coarse.agreed([1.0, np.nan], [1.0, 2.0], 10 * PS)


def table_run(path, period, ck_to_t0, spacing, t0_to_pad, fall_skew, vdd=1.2, cycles=6, drift=0.0, fall_drift=0.0):
    """Waveforms of a table run: CK differential, the pad differential, taps 0..16 and the sampler clock.

    drift lengthens every cell by that much more on each CK cycle, fall_drift only for falling edges."""
    t = np.arange(0, coarse.START + (cycles + 4) * period + 8 * NS, 1 * PS)
    rise = coarse.START + period * np.arange(cycles)
    fall = rise + period / 2
    ck = square(t, rise - 10 * PS, fall - 10 * PS, -0.25, 0.25)
    columns = [vdd / 2 + ck / 2, vdd / 2 - ck / 2]
    taps = []
    for k in range(coarse.TAPS):
        delay = ck_to_t0 + k * (spacing + drift * np.arange(cycles))
        late = k * fall_drift * np.arange(cycles)
        taps.append(square(t, rise + delay - 10 * PS, fall + delay + late + fall_skew - 10 * PS, 0, vdd))
    pad_delay = ck_to_t0 + t0_to_pad
    pad = square(t, rise + pad_delay - 10 * PS, fall + pad_delay + fall_skew - 10 * PS, -0.25, 0.25)
    clock = square(t, rise + 0.2 * NS - 10 * PS, fall + 0.2 * NS - 10 * PS, 0, vdd)
    columns += [vdd / 2 + pad / 2, vdd / 2 - pad / 2] + taps + [clock]
    write_wave(path, columns, t)
    return ck_to_t0 + t0_to_pad + spacing * np.arange(coarse.CODES)


def test_tables_from_run_known_answer(tmp_path):
    period = 1 / coarse.TABLE_FREQUENCY
    path = tmp_path / "table.txt"
    true = table_run(path, period, 0.3 * NS, 0.2 * NS, 1.4 * NS, 7 * PS)
    tables, spread, sample_delay = coarse.tables_from_run(path, 1.2)
    assert tables["rise"] == pytest.approx(true, abs=0.5 * PS)
    assert sample_delay == pytest.approx(0.2 * NS, abs=0.5 * PS)
    # the falling skew sits on the taps and the pad alike, so it shows on the pad only once
    assert tables["fall"] - tables["rise"] == pytest.approx(np.full(coarse.CODES, 7 * PS), abs=0.5 * PS)
    assert spread < 0.5 * PS


def test_tables_from_run_drift_against_the_step(tmp_path):
    period = 1 / coarse.TABLE_FREQUENCY
    path = tmp_path / "table.txt"
    # 0.5 ps a cell and cycle is 8 ps at code 16, inside a twentieth of the 200 ps step
    table_run(path, period, 0.3 * NS, 0.2 * NS, 1.4 * NS, 0.0, drift=0.5 * PS)
    _, spread, _ = coarse.tables_from_run(path, 1.2)
    assert spread == pytest.approx(8 * PS, abs=0.5 * PS)
    # 1 ps a cell and cycle is 16 ps, outside it for the rising edges
    table_run(path, period, 0.3 * NS, 0.2 * NS, 1.4 * NS, 0.0, drift=1 * PS)
    with pytest.raises(measure.MeasureError):
        coarse.tables_from_run(path, 1.2)


def test_edge_tables_hold_falling_edges_to_their_own_tolerance(tmp_path):
    period = 1 / coarse.TABLE_FREQUENCY
    path = tmp_path / "table.txt"
    # the falling edges alone drift by 1 ps a cell and cycle: 16 ps, inside 0.15 of the 200 ps step
    table_run(path, period, 0.3 * NS, 0.2 * NS, 1.4 * NS, 0.0, fall_drift=1 * PS)
    _, spread, _ = coarse.tables_from_run(path, 1.2)
    assert spread == pytest.approx(16 * PS, abs=0.5 * PS)
    table_run(path, period, 0.3 * NS, 0.2 * NS, 1.4 * NS, 0.0, fall_drift=2 * PS)
    with pytest.raises(measure.MeasureError):
        coarse.tables_from_run(path, 1.2)


def test_tables_from_run_too_few_edges_fails(tmp_path):
    period = 1 / coarse.TABLE_FREQUENCY
    path = tmp_path / "table.txt"
    table_run(path, period, 0.3 * NS, 0.2 * NS, 1.4 * NS, 0.0, cycles=coarse.WARMUP_CYCLES + 1)
    with pytest.raises(measure.MeasureError):
        coarse.tables_from_run(path, 1.2)


def test_tables_from_run_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        coarse.tables_from_run(tmp_path / "absent.txt", 1.2)


# Band figures

def test_mean_step():
    assert coarse.mean_step(line(1 * NS, 0.1 * NS)) == pytest.approx(0.1 * NS)


@pytest.mark.parametrize("table", [
    np.arange(16) * 1e-10,
    np.r_[np.arange(16), np.nan] * 1e-10,
    line(1 * NS, -0.1 * NS),
])
def test_garbled_band_table_fails(table):
    with pytest.raises(measure.MeasureError):
        coarse.mean_step(table)


def test_reach_known_margins():
    # 400 MHz: band a spans 0.9..2.5 ns (margin 0 at N=1), band b 1.0..3.4 ns (margin min(1.5, 0.9))
    tables = {0: line(0.9 * NS, 0.1 * NS), 1: line(1.0 * NS, 0.15 * NS)}
    assert coarse.reach(tables, 400e6) == pytest.approx(0.9 * NS)
    assert coarse.reach({1: tables[1], 0: tables[0]}, 400e6) == pytest.approx(0.9 * NS)
    # 600 MHz: N=1 is 1.667 ns, inside band a by min(0.767, 0.833) and band b by min(0.667, 1.733)
    assert coarse.reach(tables, 600e6) == pytest.approx((1 / 600e6) - 0.9 * NS)


def test_reach_negative_when_no_band_reaches():
    tables = {0: line(0.9 * NS, 0.06875 * NS)}
    # 0.9..2.0 ns against 2.5 ns: 0.5 ns short
    assert coarse.reach(tables, 400e6) == pytest.approx(-0.5 * NS)


def test_overlap_takes_the_worst_pair_in_either_order():
    low, middle = line(0.9 * NS, 0.05 * NS), line(0.9 * NS, 0.1 * NS)
    high = line(1.0 * NS, 0.2 * NS)
    # pair (low, middle): (1.7 - 0.9) / 0.1 = 8; pair (middle, high): (2.5 - 1.0) / 0.2 = 7.5
    assert coarse.overlap_steps({0: low, 1: middle, 2: high}) == pytest.approx(7.5)
    late = line(1.5 * NS, 0.1 * NS)
    # pair (low, late): (1.7 - 1.5) / 0.1 = 2; pair (late, high): (3.1 - 1.0) / 0.2 = 10.5
    assert coarse.overlap_steps({0: low, 1: late, 2: high}) == pytest.approx(2.0)


def test_overlap_needs_two_bands():
    with pytest.raises(measure.MeasureError):
        coarse.overlap_steps({0: line(1 * NS, 0.1 * NS)})
    with pytest.raises(measure.MeasureError):
        coarse.overlap_steps({})


def test_lock_code_known():
    table = line(0.9 * NS, 0.1 * NS)
    turns, code = coarse.lock_code(table, 1 / 600e6)
    assert turns == 1
    assert code == pytest.approx((1 / 600e6 - 0.9 * NS) / (0.1 * NS))
    turns, code = coarse.lock_code(table, 0.8 * NS)
    assert (turns, code) == (2, pytest.approx(7.0))
    assert coarse.lock_code(table, 3 * NS) is None


# Band search

@pytest.mark.parametrize("bits, expected", [
    ([1, 1, 1, 0, 0, 1, 1, 1], 7),
    ([1, 0, 0, 0, 0, 0, 0, 0], 3),
    ([1, 1, 1, 1, 1, 1, 1, 0], 15),
    ([0, 0, 1, 1, 0, 0, 0, 0], 9),
    ([0, 1, 1, 1, 1, 0, 0, 0], 11),
    ([1, 1, 1, 1, 1, 1, 1, 1], None),
    ([0, 0, 0, 0, 0, 0, 0, 0], None),
    ([0, 0, 0, 0, 0, 0, 0, 1], None),
])
def test_encoder_estimate(bits, expected):
    assert coarse.encoder_estimate(bits) == expected


@pytest.mark.parametrize("bits", [[1, 1, 0], [1, 2, 0, 0, 0, 0, 0, 0]])
def test_encoder_garbled_fails(bits):
    with pytest.raises(measure.MeasureError):
        coarse.encoder_estimate(bits)


STEP_AT_4 = (1, 1, 0, 0, 0, 0, 0, 0)      # estimate 5
STEP_AT_6 = (1, 1, 1, 0, 0, 0, 0, 0)      # estimate 7
STEP_AT_8 = (1, 1, 1, 1, 0, 0, 0, 0)      # estimate 9
NO_STEP = (1, 1, 1, 1, 1, 1, 1, 1)
LATE_STEP = (1, 1, 1, 1, 1, 1, 1, 0)      # estimate 15


def test_paired_estimate_equal_and_one_apart_in_either_order():
    assert coarse.paired_estimate(STEP_AT_6, STEP_AT_6) == 7
    assert coarse.paired_estimate(STEP_AT_6, STEP_AT_4) == 5
    assert coarse.paired_estimate(STEP_AT_4, STEP_AT_6) == 5
    assert coarse.paired_estimate(NO_STEP, NO_STEP) is None


@pytest.mark.parametrize("first, second", [(STEP_AT_4, STEP_AT_8), (STEP_AT_8, STEP_AT_4),
                                           (STEP_AT_4, NO_STEP), (NO_STEP, STEP_AT_4)])
def test_paired_estimate_wide_disagreement_fails(first, second):
    with pytest.raises(measure.MeasureError):
        coarse.paired_estimate(first, second)


def test_band_search_takes_the_lowest_band_in_the_window():
    readings = {0: (NO_STEP, NO_STEP), 1: (LATE_STEP, LATE_STEP), 2: (STEP_AT_8, STEP_AT_8),
                3: (STEP_AT_4, STEP_AT_4)}
    assert coarse.band_search(readings, offsets=(0, 0, 0, 0)) == (2, 9)
    assert coarse.band_search(readings, offsets=(0, 0, 2, 0)) == (2, 7)
    # listing the bands in another order changes nothing
    assert coarse.band_search(dict(reversed(list(readings.items()))), offsets=(0, 0, 0, 0)) == (2, 9)


def test_band_search_subtracts_the_offset():
    readings = {0: (LATE_STEP, LATE_STEP), 1: (STEP_AT_8, STEP_AT_8)}
    # band 0's 15 becomes 13 with an offset of 2, inside the window
    assert coarse.band_search(readings, offsets=(2, 0, 0, 0)) == (0, 13)
    # a negative offset raises the code: band 1's 9 becomes 12
    assert coarse.band_search(readings, offsets=(0, -3, 0, 0)) == (1, 12)
    # an offset that takes band 1 below the window leaves no band
    assert coarse.band_search(readings, offsets=(0, 8, 0, 0)) is None


def test_band_search_garbled_fails():
    with pytest.raises(measure.MeasureError):
        coarse.band_search({})
    with pytest.raises(measure.MeasureError):
        coarse.band_search({4: (STEP_AT_4, STEP_AT_4)})


def test_offsets_and_window_match_the_logic():
    rtl = (spice.ROOT / "rtl" / "dll_ctrl.sv").read_text()
    found = {}
    for band, sign, value in re.findall(r"OFFSET_BAND(\d)\s*=\s*(-?)\s*8'sd(\d+)", rtl):
        found[int(band)] = -int(value) if sign else int(value)
    assert found == dict(enumerate(coarse.DEFAULT_OFFSETS))
    search = (spice.ROOT / "rtl" / "band_search.sv").read_text()
    low, high = re.search(r"corrected >= 10'sd(\d+)\) && \(corrected <= 10'sd(\d+)", search).groups()
    assert (int(low), int(high)) == coarse.WINDOW


@pytest.mark.parametrize("estimate, lock, expected", [
    (7, 5.6, 1),
    (7, 5.4, 2),
    (5, 5.6, -1),
    (7, 6.5, 1),
    (5, 7.9, -3),
])
def test_offset(estimate, lock, expected):
    assert coarse.offset(estimate, lock) == expected


def test_offset_non_finite_fails():
    with pytest.raises(measure.MeasureError):
        coarse.offset(7, float("nan"))


# Sampler model

def test_sampled_level_known_answers():
    period = 2.5 * NS
    # a tap 1.6 ns after CK is high over 1.6..2.85 ns of each cycle: high at 2.5 + 0.1 ns, low at 2.5 + 0.5 ns
    assert coarse.sampled_level(1.6 * NS, 1.6 * NS, 0.1 * NS, period) == 1
    assert coarse.sampled_level(1.6 * NS, 1.6 * NS, 0.5 * NS, period) == 0
    # a falling edge 0.5 ns late keeps it high at 0.5 ns, and a rising edge as late does not
    assert coarse.sampled_level(1.6 * NS, 2.1 * NS, 0.5 * NS, period) == 1
    assert coarse.sampled_level(2.1 * NS, 1.6 * NS, 0.5 * NS, period) == 0


def test_edge_distance():
    period = 2.5 * NS
    # the falling edge at 1.25 + 1.6 ns comes back 0.35 ns into the cycle, 0.25 ns after the instant
    assert coarse.edge_distance(1.6 * NS, 1.6 * NS, 0.1 * NS, period) == pytest.approx(0.25 * NS)
    assert coarse.edge_distance(2.45 * NS, 1.0 * NS, 0.0, period) == pytest.approx(0.05 * NS)


def linear_timing(base, step, sample=0.0):
    delays = base + step * np.arange(coarse.TAPS)
    return {"rise": delays, "fall": delays, "sample": sample}


def test_modelled_bits_known_answer():
    # taps 2..16 at 1.4, 1.8 .. 4.2 ns against a 2.5 ns period: high while the delay lies in 1.25..2.5 ns
    # (mod 2.5), so taps 2..6 read 1, taps 8..12 (2.6 to 3.4 ns) read 0 and taps 14 and 16 read 1
    bits = coarse.modelled_bits(linear_timing(1.0 * NS, 0.2 * NS), 2.5 * NS)
    assert bits == (1, 1, 1, 0, 0, 0, 1, 1)
    assert coarse.encoder_estimate(bits) == 7


def test_modelled_bits_garbled_fails():
    with pytest.raises(measure.MeasureError):
        coarse.modelled_bits({"rise": np.zeros(16), "fall": np.zeros(16), "sample": 0.0}, 2.5 * NS)
    timing = linear_timing(1.0 * NS, 0.2 * NS)
    timing["fall"] = np.r_[timing["fall"][:-1], np.nan]
    with pytest.raises(measure.MeasureError):
        coarse.modelled_bits(timing, 2.5 * NS)


def test_interpolated_between_the_runs():
    timing = {400e6: linear_timing(1.0 * NS, 0.2 * NS, 0.1 * NS), 600e6: linear_timing(1.2 * NS, 0.2 * NS, 0.3 * NS)}
    middle = coarse.interpolated(timing, 500e6)
    assert middle["rise"][0] == pytest.approx(1.1 * NS)
    assert middle["sample"] == pytest.approx(0.2 * NS)
    with pytest.raises(measure.MeasureError):
        coarse.interpolated(timing, 650e6)


def test_check_model_passes_agreement_and_edges_near_the_instant():
    timing = linear_timing(1.0 * NS, 0.2 * NS)
    coarse.check_model(timing, (1, 1, 1, 0, 0, 0, 1, 1), 2.5 * NS)
    # tap 6 at 2.49 ns lies 10 ps before the sampling instant, so its reading is not held against the model
    timing["rise"][6] = timing["fall"][6] = 2.49 * NS
    coarse.check_model(timing, (1, 1, 0, 0, 0, 0, 1, 1), 2.5 * NS)


def test_check_model_guard_widens_with_the_spread():
    timing = linear_timing(1.0 * NS, 0.2 * NS)
    timing["rise"][6] = timing["fall"][6] = 2.44 * NS
    with pytest.raises(measure.MeasureError):
        coarse.check_model(timing, (1, 1, 0, 0, 0, 0, 1, 1), 2.5 * NS)
    # 60 ps from the instant lies inside a guard widened by a 50 ps spread
    timing["spread"] = 50 * PS
    coarse.check_model(timing, (1, 1, 0, 0, 0, 0, 1, 1), 2.5 * NS)


def test_agreed_with_a_wider_tolerance():
    mean, spread = coarse.agreed([1.0 * NS], [1.0 * NS + 50 * PS], coarse.MEASURE_SPREAD_LIMIT)
    assert (mean[0], spread) == (pytest.approx(1.025 * NS), pytest.approx(50 * PS))
    with pytest.raises(measure.MeasureError):
        coarse.agreed([1.0 * NS], [1.0 * NS + 150 * PS], coarse.MEASURE_SPREAD_LIMIT)


def test_check_model_fails_on_a_clear_disagreement():
    with pytest.raises(measure.MeasureError):
        coarse.check_model(linear_timing(1.0 * NS, 0.2 * NS), (1, 1, 1, 1, 0, 0, 1, 1), 2.5 * NS)


def pick_timing(bands):
    return {frequency: {band: linear_timing(1.0 * NS, step) for band, step in bands.items()}
            for frequency in coarse.FREQUENCIES}


def test_pick_limits_known_answers():
    # With the sampler at the CK edge, band search takes a band while tap 14 lies past the period
    # (corrected code 13 or less): band 0 (50 ps taps) above 1 / 1.7 ns, band 1 (100 ps) above
    # 1 / 2.4 ns, and band 2 (200 ps) from 400 MHz up. Band 3 is never the lowest that passes.
    timing = pick_timing({0: 0.05 * NS, 1: 0.1 * NS, 2: 0.2 * NS, 3: 0.3 * NS})
    assert coarse.pick_limits(timing, offsets=(0, 0, 0, 0)) == {0: 600, 1: 585, 2: 415, 3: -1}


def test_pick_limits_follow_the_offsets():
    timing = pick_timing({0: 0.05 * NS, 1: 0.1 * NS, 2: 0.2 * NS, 3: 0.3 * NS})
    # an offset of 2 on band 1 accepts its 15 too, so band 2 is never reached
    assert coarse.pick_limits(timing, offsets=(0, 2, 0, 0)) == {0: 600, 1: 585, 2: -1, 3: -1}


# Decks and runs

def test_bias_start_reads_the_operating_point():
    log = "nbias = 6.5e-01\npbias = 4.5e-01\nxbias.pcore = 6.2e-01\nxbias.xcn.1 = 6.5e-01\nvdd = 1.2\n"
    line_ = coarse.bias_start(log, 1.2)
    assert line_ == ".ic v(nbias)=0.65 v(pbias)=0.45 v(xbias.pcore)=0.62 v(xbias.xcn.1)=0.65"


@pytest.mark.parametrize("log", [
    "pbias = 4.5e-01\n",
    "nbias = 1.19\npbias = 4.5e-01\n",
    "nbias = 6.5e-01\npbias = garbled\n",
])
def test_bias_start_garbled_or_stopped_fails(log):
    with pytest.raises(measure.MeasureError):
        coarse.bias_start(log, 1.2)


def test_sampler_clock_gated_outside_measure_mode():
    table = coarse.table_deck(0, 1.2, "h.spice", "n.spice", [".ic v(nbias)=0.6"], 5 * NS)
    assert "Xsa0 t2 vss q0 vdd vss sa_flop" in table
    assert "VMEAS meas vss 0" in table
    windows = coarse.measure_windows(400e6, {band: 5 * NS for band in coarse.BANDS}, 0.1 * NS)
    text, _ = coarse.measure_deck(400e6, 1.2, "h.spice", "n.spice", [".ic v(nbias)=0.6"], windows)
    assert "Xsa0 t2 ck_logic q0 vdd vss sa_flop" in text
    assert "VMEAS meas vss 1.2" in text


def test_measure_windows_known_times():
    windows = coarse.measure_windows(400e6, {0: 3 * NS, 1: 5 * NS, 2: 6 * NS, 3: 9 * NS}, 0.3 * NS)
    # band 0: ready at 0.5 + 3 + 1.25 + 0.03 ns and the warm-up; the next sampler edge, at 10.8 ns, and the
    # one after it are read 1.25 ns later, and 0.1 ns after that band 1 begins
    warmup = coarse.MEASURE_WARMUP_CYCLES * 2.5 * NS
    ready = 0.5 * NS + 3 * NS + 1.28 * NS + warmup
    first = 0.5 * NS + np.ceil((ready - 0.8 * NS) / (2.5 * NS)) * 2.5 * NS + 0.3 * NS
    assert windows[0] == (coarse.START, coarse.START, pytest.approx(first + 3.85 * NS))
    # band 1: ready 6.28 ns after its switch
    ready = windows[0][2] + 6.28 * NS
    first = 0.5 * NS + np.ceil((ready - 0.8 * NS) / (2.5 * NS)) * 2.5 * NS + 0.3 * NS
    assert windows[1][2] == pytest.approx(first + 3.85 * NS)
    assert all(windows[k][2] == windows[k + 1][0] == windows[k + 1][1] for k in range(3))


def test_measure_windows_longer_line_longer_window():
    short = coarse.measure_windows(600e6, {band: 2 * NS for band in coarse.BANDS}, 0.3 * NS)
    long = coarse.measure_windows(600e6, {0: 2 * NS, 1: 2 * NS, 2: 6 * NS, 3: 2 * NS}, 0.3 * NS)
    span = [end - begin for begin, _, end in short]
    assert (long[2][2] - long[2][0]) - span[2] == pytest.approx(4 * NS, abs=1 / 600e6)
    assert long[1] == short[1]


def test_band_sources_step_through_the_bands():
    lines = coarse.band_sources(1.2, switches=[10 * NS, 20 * NS, 30 * NS])
    levels = [[float(x) for x in line_.split("pwl(")[1].rstrip(")").split()[1::2]] for line_ in lines]
    # b0 then b1, each switched with a short ramp: bands 0, 1, 2, 3
    assert levels[0] == [0, 0, 1.2, 1.2, 0, 0, 1.2]
    assert levels[1] == [0, 0, 0, 0, 1.2, 1.2, 1.2]
    assert coarse.band_sources(1.2, band=2) == ["VB0 b0 vss 0", "VB1 b1 vss 1.2"]


def measure_edges(period, bands, windows, sample_delay):
    """Edge lists of a measure run: each band's linear tap delays for the edges that enter the line
    after its switch, 1.2 ns after their CK edge, the pad 0.2 ns before tap 0."""
    count = int(windows[-1][2] / period) + 2
    ck_rise = coarse.START + period * np.arange(count)
    ck_fall = ck_rise + period / 2
    edges = {"sample": ck_rise + sample_delay}
    for direction, source in (("rise", ck_rise), ("fall", ck_fall)):
        chain = [[] for _ in range(coarse.TAPS + 1)]
        for launch in source:
            band = max([0] + [k for k, (_, switch, _) in enumerate(windows) if switch <= launch + 1.2 * NS])
            step = bands[band]
            chain[0].append(launch + 1.0 * NS)
            for k in range(coarse.TAPS):
                chain[k + 1].append(launch + 1.2 * NS + k * step)
        edges[direction] = (source, [np.sort(np.array(node)) for node in chain])
    return edges


BAND_STEPS = {0: 0.1 * NS, 1: 0.15 * NS, 2: 0.2 * NS, 3: 0.25 * NS}


def test_window_timing_known_answer():
    period = 1 / 400e6
    windows = coarse.measure_windows(400e6, {band: 16 * step for band, step in BAND_STEPS.items()}, 0.15 * NS)
    edges = measure_edges(period, BAND_STEPS, windows, 0.15 * NS)
    for band, (begin, switch, end) in enumerate(windows):
        timing = coarse.window_timing(edges, switch, end, period)
        assert timing["rise"] == pytest.approx(1.2 * NS + BAND_STEPS[band] * np.arange(coarse.TAPS))
        assert timing["fall"] == pytest.approx(1.2 * NS + BAND_STEPS[band] * np.arange(coarse.TAPS))
        assert timing["sample"] == pytest.approx(0.15 * NS)
        assert timing["spread"] < 0.01 * PS


def test_window_timing_fails_when_the_line_outlasts_its_window():
    period = 1 / 400e6
    windows = coarse.measure_windows(400e6, {band: 1 * NS for band in coarse.BANDS}, 0.15 * NS)
    edges = measure_edges(period, BAND_STEPS, windows, 0.15 * NS)
    with pytest.raises(measure.MeasureError):
        coarse.window_timing(edges, windows[3][1], windows[3][2], period)


def test_entered_after_known_answer():
    period = 2.5 * NS
    ck = {"rise": 1 * NS + period * np.arange(10)}
    ck["fall"] = ck["rise"] + period / 2
    delays = 1.2 * NS + 0.2 * NS * np.arange(coarse.TAPS)
    timing = {"rise": delays, "fall": delays}
    # at 14.1 ns the oldest last edge is tap 16's, launched by CK at 8.5 ns, which entered tap 0 at 9.7 ns
    assert coarse.entered_after(14.1 * NS, ck, timing, 9.6 * NS)
    assert not coarse.entered_after(14.1 * NS, ck, timing, 9.7 * NS)


def test_window_readings_known_answer_and_early_decision():
    period = 1 / 400e6
    t = np.arange(0, 30 * NS, 5 * PS)
    ck = {"rise": 1 * NS + period * np.arange(12)}
    ck["fall"] = ck["rise"] + period / 2
    sample_edges = ck["rise"] + 0.15 * NS
    delays = 1.2 * NS + 0.2 * NS * np.arange(coarse.TAPS)
    timing = {"rise": delays, "fall": delays}
    # decisions at 11.15 and 13.65 ns, read 1.25 ns later; q0 rises between them
    outputs = [np.where(t > 13 * NS, 1.2, 0.0)] + [np.zeros_like(t)] * 7
    words = coarse.window_readings(t, outputs, ck, sample_edges, timing, 5 * NS, 17 * NS, period, 1.2)
    assert words == [(0,) * 8, (1,) + (0,) * 7]
    # at 11.15 ns tap 16 still shows the edge launched at 6 ns, which entered tap 0 at 7.2 ns
    with pytest.raises(measure.MeasureError):
        coarse.window_readings(t, outputs, ck, sample_edges, timing, 7.5 * NS, 17 * NS, period, 1.2)


def test_measure_from_run_missing_file_fails(tmp_path):
    windows = coarse.measure_windows(400e6, {band: 4 * NS for band in coarse.BANDS}, 0.15 * NS)
    with pytest.raises(spice.SpiceError):
        coarse.measure_from_run(tmp_path / "absent.txt", 1.2, 400e6, windows)


def test_edges_kept_passes_a_full_line_and_fails_a_lossy_one():
    first = 1 * NS + 2.5 * NS * np.arange(8)
    coarse.edges_kept(first, first + 3 * NS, 1 * NS, 21 * NS)
    # the last tap lost every other edge
    with pytest.raises(measure.MeasureError):
        coarse.edges_kept(first, (first + 3 * NS)[::2], 1 * NS, 21 * NS)
    with pytest.raises(measure.MeasureError):
        coarse.edges_kept(first, [], 1 * NS, 21 * NS)


def test_warm_guess_sets_a_warmer_temperature(tmp_path, monkeypatch):
    seen = {}

    def fake_operating_point(text, folder, name, guess):
        seen["text"] = text
        return ".nodeset v(t0)=0.1"

    monkeypatch.setattr(coarse.coredeck, "operating_point", fake_operating_point)
    deck = "* deck\n.options rshunt=1e12\nVDD vdd 0 1.14\n.end\n"
    assert coarse.warm_guess(deck, tmp_path, -40) == ".nodeset v(t0)=0.1"
    assert ".options rshunt=1e12\n.temp 0\nVDD" in seen["text"]
    coarse.warm_guess(deck, tmp_path, -10)
    assert ".temp 30\n" in seen["text"]
    with pytest.raises(coarse.spice.SpiceError):
        coarse.warm_guess("* deck\nVDD vdd 0 1.14\n.end\n", tmp_path, -40)
