import importlib.util

import numpy as np
import pytest

from ginstrobe import measure, spice

spec = importlib.util.spec_from_file_location("coarse_bench", spice.ROOT / "benches" / "coarse.py")
coarse = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coarse)

NS = 1e-9


def line(start, step):
    return start + step * np.arange(coarse.CODES)


# Code to interpolator selects

@pytest.mark.parametrize("code, expected", [
    (0, (0, 0, 0)),
    (1, (1, 0, 8)),
    (2, (1, 1, 0)),
    (7, (4, 3, 8)),
    (15, (8, 7, 8)),
    (16, (8, 7, 0)),
])
def test_select_pattern(code, expected):
    assert coarse.select_pattern(code) == expected


@pytest.mark.parametrize("code", [-1, 17])
def test_select_pattern_outside_range_fails(code):
    with pytest.raises(measure.MeasureError):
        coarse.select_pattern(code)


# Edge pairing and the delay table

def test_residues_known_delays():
    source = np.array([0.0, 1.0, 2.0]) * NS
    output = np.array([0.3, 1.35, 2.9]) * NS
    assert coarse.residues(source, output, 1 * NS) == pytest.approx(np.array([0.3, 0.35, 0.9]) * NS)


def test_residues_output_before_source_fails():
    with pytest.raises(measure.MeasureError):
        coarse.residues(np.array([1.0]) * NS, np.array([0.5]) * NS, 1 * NS)


def test_residues_missing_source_edge_fails():
    with pytest.raises(measure.MeasureError):
        coarse.residues(np.array([0.0, 1.0]) * NS, np.array([2.4]) * NS, 1 * NS)


def test_settled_residue_mean_of_the_last_two():
    assert coarse.settled_residue(np.array([300e-12, 304e-12])) == pytest.approx(302e-12)
    assert coarse.settled_residue(np.array([340e-12, 300e-12, 304e-12])) == pytest.approx(302e-12)
    with pytest.raises(measure.MeasureError):
        coarse.settled_residue(np.array([300e-12, 330e-12]))
    with pytest.raises(measure.MeasureError):
        coarse.settled_residue(np.array([300e-12, 304e-12, 340e-12]))
    with pytest.raises(measure.MeasureError):
        coarse.settled_residue(np.array([300e-12]))


def test_unwrap_rising_table():
    delays = np.array([1.2, 1.5, 1.8, 2.1, 2.4]) * NS
    found = coarse.unwrap_table(1.2 * NS, delays % (1 * NS), 1 * NS)
    assert found == pytest.approx(delays)


def test_unwrap_uses_first_edge_only_for_whole_periods():
    # the first edge is 30 ps off the settled code-0 delay, which must not move the table
    delays = np.array([2.2, 2.6, 3.0]) * NS
    found = coarse.unwrap_table(2.23 * NS, delays % (1 * NS), 1 * NS)
    assert found == pytest.approx(delays)


def test_unwrap_garbled_fails():
    with pytest.raises(measure.MeasureError):
        coarse.unwrap_table(1 * NS, np.array([0.2, np.nan]) * NS, 1 * NS)
    with pytest.raises(measure.MeasureError):
        coarse.unwrap_table(-1 * NS, np.array([0.2, 0.3]) * NS, 1 * NS)


def write_wave(path, columns, t):
    np.savetxt(path, np.column_stack([t] + columns))


def square(t, rises, falls, low, high, edge=20e-12):
    v = np.full_like(t, low)
    for rise, fall in zip(rises, falls):
        v = np.where((t >= rise) & (t < rise + edge), low + (high - low) * (t - rise) / edge, v)
        v = np.where((t >= rise + edge) & (t < fall), high, v)
        v = np.where((t >= fall) & (t < fall + edge), high - (high - low) * (t - fall) / edge, v)
    return v


def test_table_from_run_known_answer(tmp_path):
    period = 1 / coarse.TABLE_FREQUENCY
    true = line(1.0 * NS, 0.15 * NS)
    cycles = coarse.WARMUP_CYCLES + coarse.CODES * coarse.CYCLES_PER_CODE + 1
    switches = [0.0] + [coarse.START + (coarse.WARMUP_CYCLES + code * coarse.CYCLES_PER_CODE) * period + period / 4
                        for code in range(1, coarse.CODES)]
    ck_rise = coarse.START + period * np.arange(cycles)
    ck_fall = ck_rise + period / 2

    def code_at(time):
        return max(code for code, switch in enumerate(switches) if switch <= time)

    def pad_edges(edges, skew):
        # the code that counts is the one the interpolator saw, 1 ns before the pad
        out = []
        for edge in edges:
            for code in range(coarse.CODES):
                pad = edge + true[code] + skew
                if code_at(pad - 1 * NS) == code:
                    out.append(pad)
                    break
        return np.array(out)

    pad_rise, pad_fall = pad_edges(ck_rise, 0.0), pad_edges(ck_fall, 7e-12)
    keep = min(pad_rise.size, pad_fall.size)
    t = np.arange(0, coarse.START + cycles * period + 3 * NS, 1e-12)
    ck = square(t, ck_rise - 10e-12, ck_fall - 10e-12, -0.25, 0.25)
    pad = square(t, pad_rise[:keep] - 10e-12, pad_fall[:keep] - 10e-12, -0.25, 0.25)
    path = tmp_path / "table.txt"
    write_wave(path, [0.6 + ck / 2, 0.6 - ck / 2, 0.6 + pad / 2, 0.6 - pad / 2], t)

    tables = coarse.table_from_run(path, switches, period)
    assert tables["rise"] == pytest.approx(true, abs=0.5e-12)
    assert tables["rise_scatter"] < 0.5e-12
    assert tables["fall"] - tables["rise"] == pytest.approx(np.full(coarse.CODES, 7e-12), abs=0.5e-12)


def test_table_from_run_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        coarse.table_from_run(tmp_path / "absent.txt", [0.0], 1 * NS)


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


# Fast lock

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


def test_readings_from_run(tmp_path):
    vdd = 1.2
    t = np.arange(0, 10 * NS, 1e-12)
    reference = square(t, [1 * NS, 3 * NS, 6 * NS, 8 * NS], [2 * NS, 4 * NS, 7 * NS, 9 * NS], 0, vdd)
    # band 0 (to 5 ns): taps 2..6 high, band 1: only tap 2 high
    taps = []
    for j in range(8):
        level = np.where(t < 5 * NS, vdd if j < 3 else 0.0, vdd if j < 1 else 0.0)
        taps.append(level)
    path = tmp_path / "measure.txt"
    write_wave(path, [reference] + taps, t)
    readings = coarse.readings_from_run(path, [5 * NS, 10 * NS], vdd)
    assert readings == [(1, 1, 1, 0, 0, 0, 0, 0), (1, 0, 0, 0, 0, 0, 0, 0)]


def test_readings_that_differ_between_cycles_fail(tmp_path):
    vdd = 1.2
    t = np.arange(0, 5 * NS, 1e-12)
    reference = square(t, [1 * NS, 3 * NS], [2 * NS, 4 * NS], 0, vdd)
    taps = [np.where(t < 2.5 * NS, vdd, 0.0)] + [np.zeros_like(t)] * 7
    path = tmp_path / "measure.txt"
    write_wave(path, [reference] + taps, t)
    with pytest.raises(measure.MeasureError):
        coarse.readings_from_run(path, [5 * NS], vdd)
