import importlib.util

import numpy as np
import pytest

from ginstrobe import measure, plantfit, spice
from model import loop_model
from tests.test_plantfit import linear_plant

spec = importlib.util.spec_from_file_location("model_bench", spice.ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

PS = 1e-12
STEPS_SCALE = (1.0, 140 / 124, 150 / 124, 180 / 124)
VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! d_ck $end
$var wire 1 " d_pad $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#2000000
1!
#2500000
1"
#2833333
0!
"""


# Reading the model's runs

def test_read_vcd_times_and_shift(tmp_path):
    path = tmp_path / "loop.vcd"
    path.write_text(VCD)
    signals = loop_model.read_vcd(path, ["ck", "pad"], shift={"pad": 500e-12})
    assert loop_model.rising(signals["ck"]) == pytest.approx([2e-9])
    assert loop_model.rising(signals["pad"]) == pytest.approx([2e-9])
    times, levels = signals["ck"]
    assert times[-1] == pytest.approx(2.833333e-9) and levels[-1] == 0


def test_read_vcd_picosecond_scale(tmp_path):
    path = tmp_path / "loop.vcd"
    path.write_text(VCD.replace("1 fs", "1 ps").replace("#2000000", "#2000"))
    assert loop_model.rising(loop_model.read_vcd(path, ["ck"])["ck"]) == pytest.approx([2e-9])


@pytest.mark.parametrize("change", [
    lambda text: text.replace('1"', 'x"'),
    lambda text: text.replace("#2500000", "#25e5"),
    lambda text: text.replace("$timescale 1 fs $end", ""),
    lambda text: text.replace('$var wire 1 " d_pad $end', ""),
])
def test_read_vcd_garbled_or_missing_fails(tmp_path, change):
    path = tmp_path / "loop.vcd"
    path.write_text(change(VCD))
    with pytest.raises(loop_model.ModelError):
        loop_model.read_vcd(path, ["ck", "pad"])


def test_read_vcd_missing_file_fails(tmp_path):
    with pytest.raises(loop_model.ModelError):
        loop_model.read_vcd(tmp_path / "none.vcd", ["ck"])


def test_stimulus_words():
    stimulus = loop_model.Stimulus(600e6)
    stimulus.set(3e-9, rst_n=1)
    stimulus.preset(1e-9, 2, 128)
    words = [int(word, 16) for word in stimulus.words(10).split()]
    assert words[:5] == [loop_model.STIMULUS_MAGIC, 1666666667, 2000000, 10, 2]
    # preset at 1 ns: preset (bit 3), band 2 (bit 5), coarse 15 (bits 6-9), fine 8 (bit 13)
    assert words[5] >> 14 == 1000000
    assert words[5] & 0x3FFF == (1 << 3) | (1 << 5) | (0xF << 6) | (1 << 13)
    # rst_n (bit 1) joins at 3 ns, and bit 0 (CK) stays clear
    assert words[6] >> 14 == 3000000
    assert words[6] & 0x3FFF == words[5] & 0x3FFF | 1 << 1


def test_stimulus_rejects_unknown_inputs_and_time_zero():
    stimulus = loop_model.Stimulus(600e6)
    with pytest.raises(loop_model.ModelError):
        stimulus.set(1e-9, ck=1)
    stimulus.set(0.0, rst_n=1)
    with pytest.raises(loop_model.ModelError):
        stimulus.words(10)


def test_cycle_errors_nearest_pad_or_none():
    period = 1e-9
    ck = np.arange(5) * period
    pad = np.array([0.02, 0.97, 2.95, 4.01]) * period
    errors = loop_model.cycle_errors(ck, pad, period)
    # no pad edge within half a period of the third CK edge
    assert errors == pytest.approx([0.02e-9, -0.03e-9, np.nan, -0.05e-9, 0.01e-9], nan_ok=True)


def test_lock_cycles_counts_to_the_last_rise():
    ck = np.arange(1, 101) * 1.0
    lock = (np.array([0.0, 40.5, 45.5, 60.5]), np.array([0, 1, 0, 1]))
    assert loop_model.lock_cycles(ck, 10.2, 100.0, lock) == 50
    assert loop_model.lock_cycles(ck, 10.2, 50.0, lock) is None
    assert loop_model.lock_cycles(ck, 10.2, 42.0, lock) == 30


def test_plateaus_and_bound():
    errors = np.array([-100, -100, -60, -60, -60, -24, -8, -8, 6, 6]) * PS
    assert loop_model.plateaus(errors) == pytest.approx([-100 * PS, -60 * PS, -8 * PS, 6 * PS])
    assert loop_model.bound_margin(errors) == pytest.approx(17 * PS)
    errors[5:7] = -28 * PS
    assert loop_model.bound_margin(errors) == pytest.approx(3 * PS)
    with pytest.raises(loop_model.ModelError):
        loop_model.bound_margin(np.arange(5) * PS)


def test_word_at_least_significant_bit_first():
    signals = {"c0": (np.array([0.0]), np.array([1])), "c1": (np.array([0.0]), np.array([0])),
               "c2": (np.array([0.0, 5.0]), np.array([0, 1])), "c3": (np.array([0.0]), np.array([0]))}
    assert list(loop_model.word_at(signals, "c", 4, [1.0, 6.0])) == [1, 5]


# Bench helpers

def test_cold_stimulus_releases_at_each_phase():
    stimulus, cases, cycles = model_bench.cold_stimulus(600e6, 0.375, codes=[0, 64])
    period = 1 / 600e6
    case_length = model_bench.HOLD_CYCLES + model_bench.RESET_CYCLES + model_bench.COLD_WINDOW
    assert cycles == 2 * case_length + 1
    code, release, end = cases[1]
    assert code == 64
    assert release == pytest.approx(stimulus.edge(case_length + model_bench.HOLD_CYCLES + model_bench.RESET_CYCLES)
                                    + 0.375 * period)
    assert end == pytest.approx(stimulus.edge(2 * case_length))


def test_worst_cold_case_either_order():
    rows = [(600e6, 0.1, 5, 120, 1, 40), (600e6, 0.3, 9, 140, 1, 40)]
    assert model_bench.worst_cold(rows)[3] == 140
    assert model_bench.worst_cold(rows[::-1])[3] == 140
    assert model_bench.worst_cold(rows + [(600e6, 0.1, 7, None, 0, 0)])[3] is None
    with pytest.raises(measure.MeasureError):
        model_bench.worst_cold([])


def test_relock_starts_cover_every_fine_code_at_both_signs():
    plant = linear_plant()
    period = 1 / 600e6
    lock = plantfit.lock_phases(plant, 0, period)[1]
    starts = model_bench.relock_starts(plant, 0, lock, period)
    early = [code for code, error in starts if error < 0]
    late = [code for code, error in starts if error > 0]
    assert len(early) == len(late) == 9
    assert sorted({code % 8 for code in early}) == list(range(8))
    assert max(early) < lock < min(late)
    step = 124 * PS / 8
    centre = [error for code, error in starts if abs(abs(error) - 100 * PS) <= step / 2]
    assert len(centre) == 2


def test_relock_starts_stay_near_their_own_lock_point():
    # two periods up in a slow band: the codes near one period's lock point are not taken
    plant = linear_plant(steps=(360, 124, 140, 150))
    period = 1 / 600e6
    phases = plantfit.lock_phases(plant, 0, period)
    starts = model_bench.relock_starts(plant, 0, phases[2], period)
    assert all(abs(code - phases[2]) <= model_bench.NEAR_LOCK + 4 for code, _ in starts)


def test_drift_cycles_counts_missing_edges_as_outside():
    period = 1e-9
    ck = np.arange(0, 120) * period
    pad = ck[ck > 10.5e-9] + 5 * PS
    pad[:20] += 60 * PS
    signals = {"ck": (np.repeat(ck, 2) + np.tile([0, period / 2], ck.size), np.tile([1, 0], ck.size)),
               "pad": (np.repeat(pad, 2) + np.tile([0, period / 2], pad.size), np.tile([1, 0], pad.size)),
               "lock": (np.array([0.0, 1e-9, 4e-9, 50e-9]), np.array([0, 1, 0, 1]))}
    # locked at standby (2 ns), woken at 5.3 ns: cycles 6 to 10 have no pad edge, the next 20 are late by 65 ps
    assert model_bench.drift_cycles(signals, 2e-9, 5.3e-9, period) == 25
    # not locked when standby rose
    assert model_bench.drift_cycles(signals, 0.5e-9, 5.3e-9, period) is None
    signals["lock"] = (np.array([0.0, 1e-9, 60e-9]), np.array([0, 1, 0]))
    assert model_bench.drift_cycles(signals, 2e-9, 5.3e-9, period) is None


def test_other_junction_inside_the_range():
    assert model_bench.other_junction(25.0) == 65.0
    assert model_bench.other_junction(125.0) == 85.0
    assert model_bench.other_junction(-40.0) == 0.0
    model_bench.JUNCTION, saved = (0.0, 30.0), model_bench.JUNCTION
    try:
        with pytest.raises(measure.MeasureError):
            model_bench.other_junction(20.0)
    finally:
        model_bench.JUNCTION = saved


# The built model against the plant's equations

def held_code_error(tmp_path, plant, band, code, edge):
    """Pad edge against CK at a start code, from the first cycles in fine tracking before any move."""
    period = 1 / 600e6
    table = tmp_path / "plant.mem"
    plantfit.write_table(table, plant)
    stimulus = model_bench.relock_stimulus(600e6, band, code)
    signals = loop_model.run(tmp_path, f"held_{code}_{edge}", stimulus, 40, table)
    ck = loop_model.rising(signals["ck"])
    state = loop_model.word_at(signals, "state", 4, ck)
    first = np.nonzero(state == loop_model.FINE_TRACK)[0][0]
    times, levels = signals["pad"]
    pads = times[levels == (1 if edge == 0 else 0)]
    reference = ck if edge == 0 else ck + period / 2
    _, errors = measure.phase_error(reference, pads, period)
    at = np.searchsorted(pads, ck[first + 5])
    return errors[at]


@pytest.mark.parametrize("band, code", [(0, 27), (1, 34), (3, 61)])
def test_model_pad_edge_matches_the_plant_equations(tmp_path, band, code):
    plant = linear_plant()
    plant["interp"][:, :, 0] = (290 + np.array([0, 30, 52, 70, 84, 96, 106, 114, 128])[None, :]
                                * np.array(STEPS_SCALE)[:, None]) * PS
    period = 1 / 600e6
    for edge in (0, 1):
        expected = plantfit.pad_delay(plant, band, code, edge)
        expected = (expected + period / 2) % period - period / 2
        assert held_code_error(tmp_path, plant, band, code, edge) == pytest.approx(expected, abs=0.01 * PS)



def test_model_refuses_a_garbled_table(tmp_path):
    table = tmp_path / "plant.mem"
    table.write_text("0\n" * 466)
    with pytest.raises(plantfit.FitError):
        loop_model.run(tmp_path, "garbled", model_bench.relock_stimulus(600e6, 0, 20), 20, table)


def test_library_rejects_a_table_with_a_flip_point_beyond_its_reach(tmp_path):
    plant = linear_plant()
    plant["pd_flip"] = 150 * PS
    table = tmp_path / "plant.mem"
    plantfit.write_table(table, plant)
    with pytest.raises(loop_model.ModelError):
        loop_model.run(tmp_path, "far", model_bench.relock_stimulus(600e6, 0, 20), 20, table)


def test_library_rejects_a_sampler_aperture_past_its_output(tmp_path):
    plant = linear_plant()
    plant["sa_aperture"] = np.array([-10.0, 260.0]) * PS
    table = tmp_path / "plant.mem"
    plantfit.write_table(table, plant)
    with pytest.raises(loop_model.ModelError):
        loop_model.run(tmp_path, "late", model_bench.relock_stimulus(600e6, 0, 20), 20, table)
