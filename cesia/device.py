import json
import math
import zipfile
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from cesia import tables
from cesia.kit import SizeError

# Quantities that stay positive and follow exponentials in weak inversion are
# interpolated in their logarithm. Linear interpolation missed 2% on gm in moderate
# inversion at -40 C across the 45 mV steps; cubic holds it.
LOGARITHMIC = ("id", "gm", "gds", "noise")
DEFAULT_FOLDER = Path("build/tables")
METHOD = "cubic"   # on the logarithm for id, gm, gds and noise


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

    def _place(self, width, length, temp):
        return (_index(self.grid["widths"], width, "finger width", "um"),
                _index(self.grid["lengths"], length, "length", "um"),
                _index(self.grid["temperatures"], temp, "temperature", "C"))

    def _interpolator(self, quantity, place, axes):
        key = (quantity, place)
        if key not in self._interpolators:
            try:
                values = np.asarray(self.data[quantity][place], dtype=float)
            except (OSError, ValueError, zipfile.BadZipFile) as error:
                raise TableError(f"{quantity} of {self.device} {self.corner} does not load ({error})") \
                    from None
            if quantity in LOGARITHMIC:
                if np.any(values <= 0):
                    raise TableError(f"{quantity} of {self.device} {self.corner} is not positive")
                values = np.log(values)
            self._interpolators[key] = RegularGridInterpolator(axes, values, method=METHOD)
        return self._interpolators[key]

    @staticmethod
    def _check_range(name, values, axis):
        low, high = axis[0], axis[-1]
        outside = values[(values < low - 1e-12) | (values > high + 1e-12)]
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
        axes = (np.array(self.grid["vsb"]), np.array(self.grid["vgs"]), np.array(self.grid["vds"]))
        interpolate = self._interpolator(quantity, place, axes)
        result = interpolate(np.stack([vsb, vgs, vds], axis=-1)).reshape(vgs.shape)
        return np.exp(result) if quantity in LOGARITHMIC else result

    def noise(self, width, length, temp, frequency, vgs, vds):
        """Drain current noise density in A^2/Hz at VSB = 0, at a tabulated frequency."""
        place = self._place(width, length, temp)
        place += (_index(self.grid["noise_frequencies"], frequency, "frequency", "Hz"),)
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
        self._check_range("VGS", vgs, self.grid["noise_vgs"])
        self._check_range("VDS", vds, self.grid["noise_vds"])
        axes = (np.array(self.grid["noise_vgs"]), np.array(self.grid["noise_vds"]))
        interpolate = self._interpolator("noise", place, axes)
        return np.exp(interpolate(np.stack([vgs, vds], axis=-1)).reshape(vgs.shape))


@lru_cache(maxsize=None)
def table(device, corner, folder=str(DEFAULT_FOLDER)):
    return Table(device, corner, folder)
