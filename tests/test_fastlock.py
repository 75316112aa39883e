import numpy as np
import pytest

from ginstrobe import fastlock, spice

CASES = spice.ROOT / "tests" / "cases" / "fastlock_offsets.toml"


def case(estimate, lock, name="case"):
    return {"name": name, "estimate": estimate, "lock": lock}


def test_band_search_takes_the_lowest_band_in_the_window():
    found = case([15, 9, 7, 5], [10.0, 7.0, 6.0, 4.0])
    assert fastlock.band_search(found, (0, 0, 0, 0)) == (1, 9)
    assert fastlock.band_search(found, (2, 0, 0, 0)) == (0, 13)
    assert fastlock.band_search(case([None, 3, 3, 3], [None, 9.0, 8.0, 7.0]), (0, 2, -6, 0)) == (2, 9)
    assert fastlock.band_search(case([None] * 4, [None] * 4), (0, 0, 0, 0)) is None


def test_errors_in_coarse_steps_with_sign():
    cases = [case([7, 7, 7, 5], [4.0, 3.5, 3.3, 2.6]), case([9, 7, 7, 7], [5.5, 4.6, 4.4, 3.4])]
    assert fastlock.errors(cases, (3, 0, 0, 0)) == pytest.approx([0.0, 0.5])
    assert fastlock.errors(cases[::-1], (3, 0, 0, 0)) == pytest.approx([0.5, 0.0])
    assert fastlock.errors(cases, (0, 0, 0, 0)) == pytest.approx([3.0, 3.5])
    assert np.isinf(fastlock.errors([case([3, 3, 3, 3], [None, None, None, 7.0])], (0, 0, 0, 0))[0])


def test_fit_serves_a_case_one_period_out():
    near = case([7, 7, 7, 5], [4.0, 3.5, 3.3, 2.5])
    period_out = case([3, 3, 3, 3], [10.6, 9.4, 8.9, 7.2])
    for cases in ([near, period_out], [period_out, near]):
        offsets, worst = fastlock.fit_offsets(cases, span=range(-8, 5))
        assert offsets[0] == 3
        assert worst < 0.5
        assert all(abs(error) < 0.5 for error in fastlock.errors(cases, offsets))


def test_fit_fails_when_no_set_serves():
    with pytest.raises(fastlock.OffsetError):
        fastlock.fit_offsets([case([None] * 4, [None] * 4)], span=range(-2, 3))


@pytest.mark.parametrize("bad", [case([7, 7, 7], [4.0, 3.5, 3.3, 2.5]), case([7, 7, 7, 5], None),
                                 case([7.5, 7, 7, 5], [4.0, 3.5, 3.3, 2.5]),
                                 case([7, 7, 7, 5], [4.0, np.nan, 3.3, 2.5])])
def test_garbled_case_fails(bad):
    with pytest.raises(fastlock.OffsetError):
        fastlock.fit_offsets([bad], span=range(-1, 2))


def test_read_cases_missing_or_garbled(tmp_path):
    with pytest.raises(fastlock.OffsetError):
        fastlock.read_cases(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[case]\nestimate = [1")
    with pytest.raises(fastlock.OffsetError):
        fastlock.read_cases(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("# nothing\n")
    with pytest.raises(fastlock.OffsetError):
        fastlock.read_cases(empty)


def test_reset_values_read_with_sign(tmp_path):
    text = "\n".join(f"    parameter logic signed [7:0] OFFSET_BAND{band} = {value}," for band, value in
                     enumerate(["8'sd3", "8'sd2", "-8'sd6", "8'sd0"]))
    path = tmp_path / "registers.sv"
    path.write_text(text)
    assert fastlock.reset_offsets(path) == (3, 2, -6, 0)
    path.write_text(text.replace("OFFSET_BAND3", "OFFSET_BANDX"))
    with pytest.raises(fastlock.OffsetError):
        fastlock.reset_offsets(path)


def test_register_block_holds_the_fitted_offsets():
    cases = fastlock.read_cases(CASES)
    offsets, worst = fastlock.fit_offsets(cases)
    assert fastlock.reset_offsets(spice.ROOT / "rtl" / "register_block.sv") == offsets
    # the specification's fast lock lands within two coarse steps
    assert worst <= 2


# Facts from a fitted plant

def test_plant_estimate_at_the_measure_point():
    from tests.test_plantfit import linear_plant
    plant = linear_plant()
    # measure-path events at 1144 ps + 124 ps a tap against the sampler at 334 ps + 1667 ps: tap 6.9
    assert fastlock.plant_estimate(plant, 0, 1 / 600e6) == 7
    # 180 ps a tap: tap 4.8
    assert fastlock.plant_estimate(plant, 3, 1 / 600e6) == 5
    # 124 ps a tap at 400 MHz: tap 13.6
    assert fastlock.plant_estimate(plant, 0, 1 / 400e6) == 13
    flat = linear_plant()
    flat["taps"][0] = 0.0
    assert fastlock.plant_estimate(flat, 0, 1 / 600e6) is None


def test_plant_locks_on_the_detector_flip_point():
    from tests.test_plantfit import linear_plant
    plant = linear_plant()
    # fb at code 0: 1217 ps pad delay + 199 - 194 + 1 ps; 124 ps a coarse code up to 1667 ps
    assert fastlock.plant_locks(plant, 0, 1 / 600e6) == pytest.approx([443.667 / 124], abs=2e-3)
    assert fastlock.plant_locks(plant, 0, 1 / 400e6) == pytest.approx([1277 / 124], abs=2e-3)
    # at 300 MHz the first lock point lies past the line
    assert fastlock.plant_locks(plant, 0, 1 / 300e6) == []
    case = fastlock.plant_case(plant, 1 / 600e6)
    assert case["estimate"][0] == 7
    assert fastlock.errors([case], (3, 0, 0, 0))[0] == pytest.approx(4 - 443.667 / 124, abs=2e-3)


def test_nearest_of_two_lock_codes_counts():
    two = case([9, 9, 9, 9], [[3.0, 12.0]] * 4)
    assert fastlock.errors([two], (0, 0, 0, 0))[0] == pytest.approx(-3.0)
    assert fastlock.errors([two], (5, 0, 0, 0))[0] == pytest.approx(1.0)
