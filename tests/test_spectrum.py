import numpy as np
import pytest

from moulin.spectrum import coherent_bins, db

WINDOW = 32 / 433.92e6


def uneven_time(start, stop, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 3e-12, int((stop - start) / 1.5e-12) + 100)
    time = start + np.concatenate([[0], np.cumsum(steps)])
    return time[time <= stop + 5e-12]


def test_known_tones_on_uneven_steps():
    time = uneven_time(0, 1.2 * WINDOW)
    value = 0.3 * np.cos(2 * np.pi * 3 / WINDOW * time + 0.4) + 0.0003 * np.sin(2 * np.pi * 5 / WINDOW * time) + 0.6
    bins = coherent_bins(time, value, 0.1 * WINDOW, WINDOW, [1, 3, 5])
    assert abs(bins[1]) == pytest.approx(0.3, rel=1e-4)
    assert abs(bins[2]) == pytest.approx(0.0003, rel=1e-3)
    assert abs(bins[0]) < 1e-7


def test_factor_of_two_is_seen():
    time = uneven_time(0, WINDOW)
    small = coherent_bins(time, 0.01 * np.sin(2 * np.pi * 2 / WINDOW * time), 0, WINDOW, [2])
    large = coherent_bins(time, 0.02 * np.sin(2 * np.pi * 2 / WINDOW * time), 0, WINDOW, [2])
    assert db(large / small)[0] == pytest.approx(6.0206, abs=1e-3)


def test_window_outside_run_fails():
    time = uneven_time(0, WINDOW)
    with pytest.raises(ValueError):
        coherent_bins(time, np.zeros_like(time), 0.5 * WINDOW, WINDOW, [1])
    with pytest.raises(ValueError):
        coherent_bins(time, np.zeros_like(time), 0, WINDOW, [0])
