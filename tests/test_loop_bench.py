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
