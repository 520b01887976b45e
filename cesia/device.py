import json
import math
import zipfile
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline

from cesia import tables
from cesia.kit import SizeError

# Quantities that stay positive and follow exponentials in weak inversion are
# interpolated in their logarithm. Linear interpolation missed 2% on gm in moderate
# inversion at -40 C across the 45 mV steps, so every axis is cubic.
LOGARITHMIC = ("id", "gm", "gds", "noise")
DEFAULT_FOLDER = Path("build/tables")


class TableError(RuntimeError):
    pass


def _index(values, value, what, unit):
    for index, tabulated in enumerate(values):
        if math.isclose(value, tabulated, rel_tol=0, abs_tol=1e-9):
            return index
    raise SizeError(f"{what} {value:g} {unit} is not tabulated; the tables hold "
                    + ", ".join(f"{item:g}" for item in values) + f" {unit}")


@lru_cache(maxsize=None)
def _kit_hash():
    return tables.model_hash(tables.kit_library())


class Table:
    """Look-up in the tables of one device at one process corner."""

    def __init__(self, device, corner, folder=DEFAULT_FOLDER):
        self.device = device
        self.corner = corner
        path = Path(folder) / tables.table_name(device, corner)
        if not path.is_file():
            raise TableError(f"no table for {device} at corner {corner} ({path}); run make tables")
        try:
            self.data = np.load(path)
            self.manifest = json.loads(str(self.data["manifest"]))
            self.grid = self.manifest["grid"]
            missing = [name for name in tables.QUANTITIES + ("noise",) if name not in self.data.files]
        except (OSError, ValueError, KeyError, zipfile.BadZipFile, json.JSONDecodeError) as error:
            raise TableError(f"{path} does not load ({error})") from None
        if missing:
            raise TableError(f"{path} lacks " + ", ".join(missing))
        if self.manifest.get("model_hash") != _kit_hash():
            raise TableError(f"{path} was built from other model files than the kit on this machine;"
                             " run make tables")
        self._interpolators = {}
        self._arrays = {}
        self._bias_spline = CubicSpline(self.grid["vsb"], np.eye(len(self.grid["vsb"])))

    def _place(self, width, length, temp):
        return (_index(self.grid["widths"], width, "finger width", "um"),
                _index(self.grid["lengths"], length, "length", "um"),
                _index(self.grid["temperatures"], temp, "temperature", "C"))

    def _values(self, quantity, place):
        try:
            if quantity not in self._arrays:
                self._arrays[quantity] = self.data[quantity]
            values = np.asarray(self._arrays[quantity][place], dtype=float)
        except (OSError, ValueError, zipfile.BadZipFile) as error:
            raise TableError(f"{quantity} of {self.device} {self.corner} does not load ({error})") \
                from None
        if quantity in LOGARITHMIC:
            if np.any(values <= 0):
                raise TableError(f"{quantity} of {self.device} {self.corner} is not positive")
            values = np.log(values)
        return values

    def _surface(self, quantity, place, rows, columns):
        """Bicubic spline over the two voltage axes at one index of every other axis."""
        key = (quantity, place)
        if key not in self._interpolators:
            self._interpolators[key] = RectBivariateSpline(rows, columns, self._values(quantity, place),
                                                           kx=3, ky=3, s=0)
        return self._interpolators[key]

    @staticmethod
    def _check_range(name, values, axis):
        """Refuse a voltage off the grid; rounding of up to 1 nV is clipped by the caller."""
        low, high = axis[0], axis[-1]
        outside = values[(values < low - 1e-9) | (values > high + 1e-9)]
        if outside.size:
            raise TableError(f"{name} = {outside.flat[0]:g} V is outside the table's grid, "
                             f"{low:g} V to {high:g} V")

    def lookup(self, quantity, width, length, temp, vgs, vds, vsb=0.0):
        """Interpolated value at the given magnitudes of VGS, VDS and VSB (arrays broadcast)."""
        if quantity not in tables.QUANTITIES:
            raise TableError(f"unknown quantity {quantity!r}")
        place = self._place(width, length, temp)
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                              for value in (vgs, vds, vsb)))
        for name, values in (("VGS", vgs), ("VDS", vds), ("VSB", vsb)):
            self._check_range(name, values, self.grid[name.lower()])
        vgs, vds, vsb = (np.clip(values, self.grid[axis][0], self.grid[axis][-1])
                         for values, axis in ((vgs, "vgs"), (vds, "vds"), (vsb, "vsb")))
        def plane(index):
            return self._surface(quantity, place + (index,), self.grid["vgs"],
                                 self.grid["vds"]).ev(vgs.ravel(), vds.ravel())

        bias = self.grid["vsb"]
        first = vsb.flat[0] if vsb.size else 0.0
        on_plane = []
        if np.all(np.abs(vsb - first) < 1e-9):
            on_plane = [index for index, value in enumerate(bias) if abs(first - value) < 1e-9]
        if on_plane:
            result = plane(on_plane[0])
        else:
            # a cubic spline across the VSB planes, as weights of each plane at every point
            weights = self._bias_spline(vsb.ravel())
            used = np.flatnonzero(np.any(np.abs(weights) > 1e-12, axis=0))
            result = sum(weights[:, index] * plane(index) for index in used)
        result = result.reshape(vgs.shape)
        return np.exp(result) if quantity in LOGARITHMIC else result

    def noise(self, width, length, temp, frequency, vgs, vds):
        """Drain current noise density in A^2/Hz at VSB = 0, at a tabulated frequency."""
        place = self._place(width, length, temp)
        place += (_index(self.grid["noise_frequencies"], frequency, "frequency", "Hz"),)
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
        self._check_range("VGS", vgs, self.grid["noise_vgs"])
        self._check_range("VDS", vds, self.grid["noise_vds"])
        vgs = np.clip(vgs, self.grid["noise_vgs"][0], self.grid["noise_vgs"][-1])
        vds = np.clip(vds, self.grid["noise_vds"][0], self.grid["noise_vds"][-1])
        surface = self._surface("noise", place, self.grid["noise_vgs"], self.grid["noise_vds"])
        return np.exp(surface.ev(vgs.ravel(), vds.ravel()).reshape(vgs.shape))


@lru_cache(maxsize=None)
def table(device, corner, folder=str(DEFAULT_FOLDER)):
    return Table(device, corner, folder)
