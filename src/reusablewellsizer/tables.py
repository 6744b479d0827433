import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import calibrate, physics
from .calibrate import CalibrationError

DIRECTORY = Path("data/calibration")


@dataclass(frozen=True)
class Device:
    """One device size at one corner, read off the calibration table by interpolation in 1/W between
    the two calibrated widths around it, at a calibrated length."""

    kind: str
    width: float
    length: float
    rows: tuple

    def column(self, name, vsb):
        for row in self.rows:
            if abs(row["vsb"] - vsb) < 1e-9:
                return row[name]
        raise CalibrationError(f"{self.kind} {self.width:g}/{self.length:g}: no calibration at VSB {vsb:g} V")

    def threshold(self, vsb=0.0):
        return self.column("vth", vsb)

    def body_effect(self):
        """VTH0, gamma and 2 phiF through the fitting biases alone."""
        biases = calibrate.FIT_BIASES
        return physics.fit_body_effect(list(biases), [self.threshold(bias) for bias in biases])

    def predicted_shift(self, vsb):
        _, gamma, phi2 = self.body_effect()
        return physics.threshold_shift(gamma, phi2, vsb)

    def on_current(self):
        return self.column("ion", 0.0) * self.width

    def beta(self, vdd):
        """Square-law gain factor per square from the on-current, 2 Ion L / (W (VDD - VT)^2)."""
        overdrive = vdd - self.threshold(0.0)
        if overdrive <= 0:
            raise CalibrationError(f"{self.kind} {self.width:g}/{self.length:g}: threshold above the supply")
        return 2 * self.column("ion", 0.0) * self.length / overdrive ** 2


class Corner:
    """The calibration table of one corner."""

    def __init__(self, name, rows):
        self.name = name
        self.rows = rows
        self.widths = {}
        for row in rows:
            self.widths.setdefault((row.kind, row.length), set()).add(row.width)

    def device(self, kind, width, length) -> Device:
        key = next((candidate for candidate in self.widths
                    if candidate[0] == kind and abs(candidate[1] - length) < 1e-9), None)
        if key is None:
            raise CalibrationError(f"corner {self.name}: {kind} of length {length:g} um is not calibrated")
        widths = sorted(self.widths[key])
        if not widths[0] - 1e-9 <= width <= widths[-1] + 1e-9:
            raise CalibrationError(f"corner {self.name}: {kind} width {width:g} um lies outside the calibrated "
                                   f"{widths[0]:g} to {widths[-1]:g} um")
        upper = next(index for index, value in enumerate(widths) if value >= width - 1e-9)
        lower = max(upper - 1, 0) if widths[upper] > width + 1e-9 else upper
        near, far = widths[lower], widths[upper]
        share = 0.0 if near == far else (1 / width - 1 / near) / (1 / far - 1 / near)
        merged = []
        for bias in calibrate.BIASES:
            first, second = (self._row(kind, length, value, bias) for value in (near, far))
            merged.append({name: _blend(getattr(first, name), getattr(second, name), share, name)
                           for name in ("vsb", "vth", "slope", "i0", "ion", "ioff", "gidl", "floor")})
        return Device(kind, width, length, tuple(merged))

    def _row(self, kind, length, width, bias):
        for row in self.rows:
            if (row.kind == kind and abs(row.length - length) < 1e-9 and abs(row.width - width) < 1e-9
                    and abs(row.vsb - bias) < 1e-9):
                return row
        raise CalibrationError(f"corner {self.name}: no row for {kind} {width:g}/{length:g} at VSB {bias:g} V")


def _blend(first, second, share, name):
    if math.isnan(first) or math.isnan(second):
        return math.nan
    if name in ("i0", "ion", "ioff", "gidl", "floor") and first > 0 and second > 0:
        return float(np.exp(np.log(first) + share * (np.log(second) - np.log(first))))
    return first + share * (second - first)


def load(name, directory=DIRECTORY) -> Corner:
    return Corner(name, calibrate.read_table(calibrate.table_path(directory, name)))
