import numpy as np
import pytest

from ginstrobe import jitter

PS = 1e-12
FC = 1e-15
FREQUENCIES = np.logspace(3, 9, 121)


def test_white_noise_folds_whole():
    # 1 ps/fC at 11 kicks 10 ps apart
    gamma = np.full(11, PS / FC)
    spacing = 10 * PS
    floor = 1e-24
    expected = np.sqrt(floor / 2 * (PS / FC) ** 2 * 110 * PS)
    assert jitter.edge_jitter(gamma, spacing, FREQUENCIES, np.full(FREQUENCIES.size, floor)) == \
        pytest.approx(expected, rel=1e-9)
    # four times the density doubles the jitter
    assert jitter.edge_jitter(gamma, spacing, FREQUENCIES, np.full(FREQUENCIES.size, 4 * floor)) == \
        pytest.approx(2 * expected, rel=1e-9)


def test_flicker_counts_with_the_whole_sensitivity_over_the_band():
    gamma = np.full(11, PS / FC)
    spacing = 10 * PS
    corner = 1e-18
    density = corner / FREQUENCIES
    floor = corner / 300e6
    grid = np.logspace(np.log10(10e3), np.log10(300e6), 4000)
    values = corner / grid - floor
    low = np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))
    whole = (PS / FC) * 110 * PS
    expected = np.sqrt(floor / 2 * (PS / FC) ** 2 * 110 * PS + whole ** 2 * low)
    assert jitter.edge_jitter(gamma, spacing, FREQUENCIES, density) == pytest.approx(expected, rel=2e-3)
    # a sensitivity of both signs cancels for the slow part, not for the white one
    mixed = gamma * np.where(np.arange(11) < 5, 1, -1)
    mixed[5] = 0
    white_only = np.sqrt(floor / 2 * (PS / FC) ** 2 * 100 * PS)
    assert jitter.edge_jitter(mixed, spacing, FREQUENCIES, density) == pytest.approx(white_only, rel=2e-3)


def test_path_adds_own_in_power_and_shared_in_amplitude():
    total, line = jitter.path_jitter(own=0.2 * PS, shared=0.1 * PS, cells=4, cell_delay=150 * PS, other_delay=0)
    assert line == pytest.approx(np.sqrt(4 * 0.04 + 0.16) * PS)
    assert total == pytest.approx(line)
    total, _ = jitter.path_jitter(own=0.2 * PS, shared=0, cells=4, cell_delay=150 * PS, other_delay=300 * PS)
    assert total == pytest.approx(np.sqrt(4 * 0.04 + 2 * 0.04) * PS)


def test_sensitivity_against_the_cycles_either_side():
    reference = np.array([100.0, 102.0, 104.0]) * PS
    kicked = np.array([111.0, 100.0]) * PS
    assert jitter.sensitivity(reference, kicked, charge=FC) == pytest.approx([10 * PS / FC, -3 * PS / FC])


@pytest.mark.parametrize("change", ["nan gamma", "short density", "band outside", "negative density", "no spacing"])
def test_garbled_input_fails(change):
    gamma, spacing = np.ones(5), 1 * PS
    frequencies, density = FREQUENCIES, np.ones(FREQUENCIES.size)
    if change == "nan gamma":
        gamma[2] = np.nan
    elif change == "short density":
        density = density[:-1]
    elif change == "band outside":
        frequencies = np.logspace(5, 9, density.size)
    elif change == "negative density":
        density[3] = -1
    else:
        spacing = 0
    with pytest.raises(jitter.JitterError):
        jitter.edge_jitter(gamma, spacing, frequencies, density)
    with pytest.raises(jitter.JitterError):
        jitter.sensitivity(np.ones(2), np.ones(2))
