import numpy as np


def coherent_bins(time, value, start, length, bins, points=8192):
    """Complex peak amplitudes at the given bins of one coherent window.

    The transient's own time steps are uneven, so the window is resampled by linear
    interpolation onto a uniform grid fine enough that nothing below bin points/2 aliases.
    """
    time = np.asarray(time, dtype=float)
    if start < time[0] or start + length > time[-1] * (1 + 1e-9):
        raise ValueError(f"window {start:.4g} s to {start + length:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = start + length * np.arange(points) / points
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples) * 2 / points
    bins = np.asarray(bins, dtype=int)
    if np.any(bins < 1) or np.any(bins >= points // 2):
        raise ValueError("bins must lie between 1 and half the number of points")
    return spectrum[bins]


def db(ratio):
    return 20 * np.log10(np.abs(ratio))
