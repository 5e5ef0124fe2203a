"""The unit pair's differential current against input voltage, from DC sweeps at several common modes."""

import numpy as np

from . import ModelError, spice

COMMON_MODES = (0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45)
VID_SPAN = 0.04
VID_STEP = 0.00025


class UnitTable:
    """delta[m, n] = I(inp side) - I(inn side) and total[m, n] = their sum, at common mode
    cm[m] (the inn gate) and differential input vid[n] = V(inp) - V(inn).

    Between points the table is bilinear, which is exact enough on a 0.25 mV grid: the
    pair's current bends over tens of millivolts."""

    def __init__(self, vid, cm, delta, total):
        self.vid, self.cm = np.asarray(vid, dtype=float), np.asarray(cm, dtype=float)
        self.delta, self.total = np.asarray(delta, dtype=float), np.asarray(total, dtype=float)
        if self.vid.ndim != 1 or len(self.vid) < 3 or self.cm.ndim != 1 or len(self.cm) < 1:
            raise ModelError("a unit table needs at least three input points and one common mode")
        if self.delta.shape != (len(self.cm), len(self.vid)) or self.total.shape != self.delta.shape:
            raise ModelError("the unit table's currents don't match its axes")
        steps = np.diff(self.vid)
        self.step = float(np.mean(steps))
        if self.step <= 0 or np.max(np.abs(steps - self.step)) > 1e-6 * self.step:
            raise ModelError("the unit table's input points must rise in equal steps")
        if len(self.cm) > 1 and np.any(np.diff(self.cm) <= 0):
            raise ModelError("the unit table's common modes must rise")
        if not (np.all(np.isfinite(self.delta)) and np.all(np.isfinite(self.total))) or np.any(self.total <= 0):
            raise ModelError("the unit table holds a current that is not finite, or a tail that carries nothing")
        if np.any(np.diff(self.delta, axis=1) >= 0):
            raise ModelError("the unit's differential current must fall as its input rises")
        self.slope = np.gradient(self.delta, self.step, axis=1)

    def _weights(self, vid, cm):
        vid, cm = np.asarray(vid, dtype=float), np.asarray(cm, dtype=float)
        position = (vid - self.vid[0]) / self.step
        if np.any(position < 0) or np.any(position > len(self.vid) - 1):
            raise ModelError(f"a unit input of {np.min(vid) * 1e3:.3g} to {np.max(vid) * 1e3:.3g} mV lies outside the table")
        column = np.minimum(position.astype(int), len(self.vid) - 2)
        across = position - column
        if len(self.cm) == 1:
            return column, across, np.zeros_like(column), np.zeros_like(across)
        # the string ends sit a few mV inside 0.15 V and 0.45 V; a little beyond is held at the edge
        margin = 0.02
        if np.any(cm < self.cm[0] - margin) or np.any(cm > self.cm[-1] + margin):
            raise ModelError(f"a common mode of {np.min(cm):.4g} to {np.max(cm):.4g} V lies outside the table")
        cm = np.clip(cm, self.cm[0], self.cm[-1])
        row = np.clip(np.searchsorted(self.cm, cm, side="right") - 1, 0, len(self.cm) - 2)
        up = (cm - self.cm[row]) / (self.cm[row + 1] - self.cm[row])
        return column, across, row, up

    def _blend(self, grid, weights):
        column, across, row, up = weights
        if len(self.cm) == 1:
            return grid[0, column] * (1 - across) + grid[0, column + 1] * across
        low = grid[row, column] * (1 - across) + grid[row, column + 1] * across
        high = grid[row + 1, column] * (1 - across) + grid[row + 1, column + 1] * across
        return low * (1 - up) + high * up

    def current(self, vid, cm):
        """Differential current and its slope against vid."""
        weights = self._weights(vid, cm)
        return self._blend(self.delta, weights), self._blend(self.slope, weights)

    def share(self, vid, cm):
        """delta / total, which a tail error leaves unchanged."""
        weights = self._weights(vid, cm)
        return self._blend(self.delta, weights) / self._blend(self.total, weights)

    def tail(self, vid, cm):
        return self._blend(self.total, self._weights(vid, cm))

    def input_for_share(self, share, cm):
        """The input at which delta / total equals share, at common mode cm (scalars)."""
        weights = self._weights(self.vid, np.full(len(self.vid), float(cm)))
        curve = self._blend(self.delta, weights) / self._blend(self.total, weights)
        if not curve[-1] < share < curve[0]:
            raise ModelError(f"a unit current share of {share:.4g} lies outside the table")
        return float(np.interp(share, curve[::-1], self.vid[::-1]))


def deck(bias, common_modes=COMMON_MODES):
    """One unitpair at each common mode. inn sits at the common mode and inp at common mode plus
    vid; the drains are held at the DAC's mirror and output-stage gate voltages and the tail at
    the DAC's tail line."""
    lines = ["vsupply vdd 0 {vdd}", f"vtail tail 0 {bias['tail']:.9g}", "vvid vid 0 0", ""]
    saves = ["v(vid)"]
    for index, cm in enumerate(common_modes):
        lines += [f"vcm{index} cm{index} 0 {cm:g}", f"einp{index} inp{index} cm{index} vid 0 1",
                  f"vdp{index} dp{index} 0 {bias['x']:.9g}", f"vdn{index} dn{index} 0 {bias['mir']:.9g}",
                  f"xunit{index} vdd tail inp{index} cm{index} dp{index} dn{index} unitpair"]
        saves += [f"i(vdp{index})", f"i(vdn{index})"]
    lines += ["", f".dc vvid {-VID_SPAN} {VID_SPAN} {VID_STEP}", ".control", "set filetype=ascii",
              spice.save_lines(saves), "run", "write table.raw", ".endc"]
    return "\n".join(lines)


def from_run(vectors, common_modes=COMMON_MODES):
    vid = spice.vector(vectors, "v(vid)")
    delta, total = [], []
    for index, _ in enumerate(common_modes):
        into_p, into_n = spice.vector(vectors, f"i(vdp{index})"), spice.vector(vectors, f"i(vdn{index})")
        # both drain currents flow the same way through their sources; take them as magnitudes
        if not (np.all(into_p > 0) and np.all(into_n > 0)) and not (np.all(into_p < 0) and np.all(into_n < 0)):
            raise ModelError(f"the drain currents at common mode {common_modes[index]} V change sign")
        delta.append(np.abs(into_p) - np.abs(into_n))
        total.append(np.abs(into_p) + np.abs(into_n))
    return UnitTable(vid, common_modes, delta, total)
