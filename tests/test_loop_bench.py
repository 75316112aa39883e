import importlib.util

import pytest

from ginstrobe import spice

spec = importlib.util.spec_from_file_location("loop_bench", spice.ROOT / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)


@pytest.mark.parametrize("coarse, fine, expected", [
    (0, 0, (0, 0, 0)),
    (0, 3, (0, 0, 3)),
    (0, 8, (1, 0, 8)),
    (1, 0, (1, 0, 8)),
    (1, 2, (1, 0, 6)),
    (6, 5, (3, 3, 5)),
    (7, 5, (4, 3, 3)),
    (15, 8, (8, 7, 0)),
])
def test_select_pattern(coarse, fine, expected):
    assert loop_bench.select_pattern(coarse, fine) == expected


def test_same_phase_two_names():
    for coarse in range(15):
        assert loop_bench.select_pattern(coarse, 8) == loop_bench.select_pattern(coarse + 1, 0)


def linear_table(base_ps, step_ps):
    import numpy as np
    return base_ps * 1e-12, np.arange(17) * step_ps * 1e-12


def test_lock_code_known_answer():
    period = 1 / 600e6
    band, phase, fine = loop_bench.find_lock_code([linear_table(900, 85)], period)
    assert band == 0
    assert phase == pytest.approx(8 * (1e12 * period - 900) / 85, abs=1e-6)
    assert fine == pytest.approx(85e-12 / 8)


def test_lock_code_takes_lowest_band_in_window():
    period = 1 / 600e6
    short = linear_table(900, 40)        # lock near code 19: out of reach
    near_end = linear_table(900, 50)     # lock near code 15.3: outside 2..13
    middle = linear_table(900, 85)       # lock near code 9
    assert loop_bench.find_lock_code([short, near_end, middle], period)[0] == 2
    assert loop_bench.find_lock_code([middle, near_end, short], period)[0] == 0


def test_lock_code_out_of_range_fails():
    with pytest.raises(loop_bench.measure.MeasureError):
        loop_bench.find_lock_code([linear_table(100, 5)], 1 / 600e6)


def test_follow_unwraps_a_line_longer_than_a_period():
    import numpy as np
    period = 1.0
    # tap k fires 0.3 k after each clock edge, so late taps wrap past the next edge
    taps = [np.arange(10) * period + 0.3 * k for k in range(6)]
    times = loop_bench.follow(2.05, taps)
    assert np.diff(times) == pytest.approx(np.full(5, 0.3))
    assert times[0] == pytest.approx(3.0)


def test_follow_missing_edge_fails():
    import numpy as np
    with pytest.raises(loop_bench.measure.MeasureError):
        loop_bench.follow(5.0, [np.array([1.0, 2.0])])


def test_lock_code_skips_unread_band():
    period = 1 / 600e6
    assert loop_bench.find_lock_code([None, linear_table(900, 85)], period)[0] == 1
