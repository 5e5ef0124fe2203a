"""Output noise integrated from a .noise density."""

import numpy as np

from . import ModelError


def integrated(frequency, density, low=1e3, high=1e6):
    """RMS voltage of density (V/sqrt(Hz)) from low to high.

    The points are log-spaced, so the power is integrated over ln f, which is exact for a
    white or 1/f density between points."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ModelError("the noise density needs matching frequencies and values, at least two")
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("the noise density needs rising positive frequencies and finite values of zero or more")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ModelError(f"the noise density spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    power = density[inside] ** 2 * frequency[inside]
    logs = np.log(frequency[inside])
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(logs))))
