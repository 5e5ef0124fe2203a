"""Edges and settling times in sampled transient waveforms."""

import bisect


class SettlingError(Exception):
    pass


def _check(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise SettlingError("need matching times and values, at least two")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SettlingError("times must rise strictly")


def crossing(times, values, level, rising, after=None):
    """The first time after `after` at which values cross level in the given direction, interpolated."""
    _check(times, values)
    start = 1 if after is None else max(1, bisect.bisect_right(times, after))
    for index in range(start, len(times)):
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            share = (level - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    direction = "rising" if rising else "falling"
    raise SettlingError(f"no {direction} crossing of {level:g} after {after if after is not None else times[0]:g} s")


def final_value(times, values, start, stop, share=0.05):
    """The mean of the last share of the window, by samples."""
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if len(inside) < 2:
        raise SettlingError(f"fewer than two samples between {start:g} and {stop:g} s")
    tail = inside[-max(2, int(len(inside) * share)):]
    return sum(tail) / len(tail)


def settle_time(times, values, start, stop, tolerance, final=None):
    """Time from start until values stay within tolerance of final, up to stop.

    The waveform must be inside the band over the last tenth of the window, so a
    signal that never settles is an error and never a short time."""
    _check(times, values)
    if tolerance <= 0:
        raise SettlingError("the tolerance must be positive")
    if final is None:
        final = final_value(times, values, start, stop)
    window = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(window) < 2:
        raise SettlingError(f"fewer than two samples between {start:g} and {stop:g} s")
    quiet = start + 0.9 * (stop - start)
    if any(abs(value - final) > tolerance for time, value in window if time >= quiet):
        raise SettlingError(f"not settled within {tolerance:g} of {final:g} by {stop:g} s")
    last_out = None
    for index, (time, value) in enumerate(window):
        if abs(value - final) > tolerance:
            last_out = index
    if last_out is None:
        return 0.0
    (t0, v0), (t1, v1) = window[last_out], window[last_out + 1]
    edge = final + (tolerance if v0 > final else -tolerance)
    return t0 + (edge - v0) / (v1 - v0) * (t1 - t0) - start
