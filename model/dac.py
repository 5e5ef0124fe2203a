"""The DAC from its unit table: string taps, the output where the unit currents cancel, INL and yield."""

import numpy as np

from measure import linearity

from . import ModelError

UNITS = 32
SEGMENTS = 32
CODES = SEGMENTS * UNITS
VREFP = 0.45
VREFN = 0.15
SOURCE = 500.0
CHUNK = 32


def taps(segments, bottom, top, source=SOURCE, vrefp=VREFP, vrefn=VREFN):
    """Tap voltages (..., 33) of a string of segment resistances (..., 32), between its end
    switches bottom and top and the bench's source resistances."""
    segments = np.asarray(segments, dtype=float)
    if segments.shape[-1] < 1 or np.any(segments <= 0) or bottom < 0 or top < 0:
        raise ModelError("the string needs positive segments and end switches of zero or more")
    below = source + bottom + np.concatenate([np.zeros(segments.shape[:-1] + (1,)), np.cumsum(segments, axis=-1)], axis=-1)
    current = (vrefp - vrefn) / (below[..., -1] + top + source)
    return vrefn + current[..., None] * below


def code_taps(tap_voltages, codes):
    """Lower and upper tap (..., len(codes)) and the count of units on the upper tap."""
    codes = np.asarray(codes)
    segment, count = codes // UNITS, codes % UNITS
    if np.any(codes < 0) or np.any(segment + 1 >= tap_voltages.shape[-1]):
        raise ModelError("a code lies outside the string")
    return tap_voltages[..., segment], tap_voltages[..., segment + 1], count


def solve(table, low, high, count, offsets, alphas, tolerance=1e-10, iterations=40):
    """OUT (samples, codes) where the summed unit currents cancel (Eq. 1 of "Yield-Ensuring
    DAC-Embedded Opamp Design Based on Accurate Behavioral Model Development"):

        sum_j (1 + alpha_j) T(V_j - OUT - Vos_j, OUT) = 0

    with unit j on the upper tap when j < k.

    low and high are (samples, codes) tap voltages, count (codes,) the units on high, and
    offsets and alphas (samples, 32) each unit's input offset and tail error."""
    low, high = np.atleast_2d(low).astype(float), np.atleast_2d(high).astype(float)
    offsets, alphas = np.atleast_2d(offsets).astype(float), np.atleast_2d(alphas).astype(float)
    count = np.asarray(count)
    units = offsets.shape[-1]
    if low.shape != high.shape or low.shape[-1] != len(count) or offsets.shape != alphas.shape or len(offsets) != len(low):
        raise ModelError("taps, counts, offsets and tail errors don't match in shape")
    if np.any(count < 0) or np.any(count >= units):
        raise ModelError("the units on the upper tap must number 0 to one less than the units")
    on_high = np.arange(units)[None, :] < count[:, None]
    result = np.empty_like(low)
    for start in range(0, len(low), CHUNK):
        part = slice(start, start + CHUNK)
        inputs = np.where(on_high[None], high[part, :, None], low[part, :, None]) - offsets[part, None, :]
        scale = 1 + alphas[part, None, :]
        out = low[part] + count / units * (high[part] - low[part])
        for _ in range(iterations):
            current, slope = table.current(inputs - out[..., None], out[..., None])
            step = np.sum(scale * current, axis=-1) / np.sum(scale * slope, axis=-1)
            out = out + step
            if np.max(np.abs(step)) < tolerance:
                break
        else:
            raise ModelError(f"the output did not settle to {tolerance:g} V in {iterations} steps")
        result[part] = out
    return result


def inl(codes, outputs):
    """Endpoint-fit INL (LSB) of each row of outputs."""
    outputs = np.atleast_2d(outputs)
    try:
        return np.array([linearity.endpoint_errors(list(codes), list(row))[0] for row in outputs])
    except linearity.LinearityError as error:
        raise ModelError(f"INL: {error}") from None


def draw(rng, samples, offset_sigma, alpha_sigma, segment_sigmas, units=UNITS):
    """Per-unit offsets and tail errors, and each segment's relative error."""
    segment_sigmas = np.asarray(segment_sigmas, dtype=float)
    return (rng.normal(0.0, offset_sigma, (samples, units)), rng.normal(0.0, alpha_sigma, (samples, units)),
            rng.normal(0.0, 1.0, (samples, len(segment_sigmas))) * segment_sigmas)


def transfer(table, segments, bottom, top, offsets, alphas, codes=None):
    """OUT of every code for each sample: segments (samples, 32) in ohm."""
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    low, high, count = code_taps(taps(segments, bottom, top), codes)
    return solve(table, low, high, count, offsets, alphas)


def inl_yield(worst, limit=1.0):
    """Share in percent of samples whose largest |INL| is at most limit."""
    worst = np.asarray(worst, dtype=float)
    if worst.ndim != 1 or len(worst) == 0 or not np.all(np.isfinite(worst)):
        raise ModelError("the yield needs one finite worst INL for each sample")
    return 100.0 * np.count_nonzero(worst <= limit) / len(worst)


def median_sample(worst):
    """The index of the sample whose largest |INL| is the median (the upper one of an even count)."""
    worst = np.asarray(worst, dtype=float)
    if worst.ndim != 1 or len(worst) == 0:
        raise ModelError("no samples to take a median of")
    return int(np.argsort(worst, kind="stable")[len(worst) // 2])
