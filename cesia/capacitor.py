import json
import math
import os
import shutil
import subprocess
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import numpy as np

from cesia import resistor, tables
from cesia.device import DEFAULT_FOLDER, TableError
from cesia.kit import SizeError
from cesia.resistor import kit_hash, waves, worst_miss

DEVICE = "cap_mim_m3_1"
TABLE_NAME = f"{DEVICE}.npz"

# The sections that set the resistor corners also set the capacitor corner: tt, hh and ll
# include parameters_cap_nom, _high and _low, and the MIM model reads nothing else.
CORNERS = resistor.CORNERS
TEMPERATURES = tables.TEMPERATURES

# wmin, lmin, wmax and lmax of Magic's cap_mim_m3_1 generator in sky130A.tcl (um)
SIDE_RANGE = (2.0, 30.0)
SIDES = (SIDE_RANGE[0], 5.0, 12.0, SIDE_RANGE[1])
SIDE_ROUNDING = 1e-9

FIT_LIMIT = 1e-3
FREQUENCY = 1e6

# The model grows both sides by dw before it multiplies them, so the capacitance is
# Ca W L + Cp 2 (W + L) + Ca dw^2. The last term is 0.5% of a 2 um square at nominal,
# too much for a fit of area and perimeter alone.
TERMS = ("area_capacitance", "perimeter_capacitance", "fixed_capacitance")
MEASURED = ("capacitance",)
ARRAYS = MEASURED + TERMS
UNITS = {"capacitance": "F", "area_capacitance": "F/um2", "perimeter_capacitance": "F/um",
         "fixed_capacitance": "F"}

# The model has no element to the substrate. The build measures both plates against
# ground all the same, and fails if a later kit adds one that this table would leave out.
PLATE_LIMIT = 1e-9


# DECK

def sizes():
    return [(width, length) for width in SIDES for length in SIDES]


def deck(corner, section, folder, library):
    """One deck of every width and length at one capacitor corner, run at every temperature."""
    count = len(sizes())
    lines = [f"* cesia capacitor sweep: {DEVICE}, {corner} ({section})",
             f".lib {library} {section}"]
    for index, (width, length) in enumerate(sizes(), start=1):
        lines += [f"VC{index} c{index} 0 dc 0 ac 1",
                  f"XC{index} c{index} 0 sky130_fd_pr__{DEVICE} w={width:g} l={length:g}"]
    for index, (width, length) in enumerate(sizes(), start=1):
        lines += [f"VP{index} p{index} 0 dc 0 ac 1",
                  f"XP{index} p{index} p{index} sky130_fd_pr__{DEVICE} w={width:g} l={length:g}"]

    currents = " ".join(f"i(vc{index}) i(vp{index})" for index in range(1, count + 1))
    lines += [".control", "set num_threads=1"]
    for temp_index, temp in enumerate(TEMPERATURES):
        lines += [f"option temp={temp}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"write {folder}/ac_{temp_index}.raw {currents}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, section, runs, library):
    folder = (runs / corner).resolve()
    folder.mkdir(parents=True)
    (folder / "sweep.sp").write_text(deck(corner, section, folder, library))
    log = folder / "sweep.log"
    try:
        result = subprocess.run(["ngspice", "-b", "-n", "sweep.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise tables.TableBuildError(f"ngspice did not run for {corner} ({error})") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise tables.TableBuildError(f"ngspice exited with {result.returncode} for {corner}; see {log}")
    tables.check_log(log)
    return folder


# READING

def check_plates(capacitance, plates, what):
    """Refuse a capacitance from the plates to ground above PLATE_LIMIT of the plate capacitance."""
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.abs(np.asarray(plates, dtype=float)) / np.asarray(capacitance, dtype=float)
    if not np.all(np.isfinite(share)):
        raise tables.TableBuildError(f"{what}: the plates' capacitance to ground cannot be checked")
    worst = float(share.max())
    if not worst <= PLATE_LIMIT:
        raise tables.TableBuildError(f"{what}: the plates have {worst:.3g} of their capacitance to ground,"
                                     f" which the capacitor table does not hold")
    return worst


def read_corner(folder):
    """Plate capacitance of one corner, indexed [width, length, temp], and the share to ground."""
    shape = (len(SIDES), len(SIDES), len(TEMPERATURES))
    count = len(sizes())
    capacitance, plates = np.empty(shape), np.empty(shape)
    for temp_index in range(len(TEMPERATURES)):
        names = [f"i(v{kind}{index})" for index in range(1, count + 1) for kind in "cp"]
        currents = waves(folder / f"ac_{temp_index}.raw", names)
        for index, (width, length) in enumerate(sizes()):
            place = (SIDES.index(width), SIDES.index(length), temp_index)
            # ngspice counts a source's current from its + node through the source, so
            # the charging current comes back negative.
            capacitance[place] = -np.imag(currents[2 * index]) / (2 * math.pi * FREQUENCY)
            plates[place] = np.abs(currents[2 * index + 1]) / (2 * math.pi * FREQUENCY)
    if not np.all(np.isfinite(capacitance) & (capacitance > 0)):
        raise tables.TableBuildError(f"{folder}: capacitance has values that are not positive and finite")
    return capacitance, check_plates(capacitance, plates, str(folder))


# FIT

def check_miss(miss, what):
    if not miss <= FIT_LIMIT:
        raise tables.TableBuildError(f"{what}: the fit misses a tabulated size by "
                                     f"{miss * 100:.3g}%, more than {FIT_LIMIT * 100:g}%")
    return miss


def basis(width, length):
    width, length = np.broadcast_arrays(np.asarray(width, dtype=float), np.asarray(length, dtype=float))
    return np.stack([width * length, 2 * (width + length), np.ones_like(width)], axis=-1)


def fit(capacitance, corners):
    """Area, perimeter and fixed terms of every corner and temperature, indexed [corner, temp]."""
    widths, lengths = np.meshgrid(SIDES, SIDES, indexing="ij")
    terms = basis(widths, lengths).reshape(-1, len(TERMS))
    shape = (len(corners), len(TEMPERATURES))
    arrays = {name: np.empty(shape) for name in TERMS}
    worst = 0.0
    for corner_index, corner in enumerate(corners):
        for temp_index, temp in enumerate(TEMPERATURES):
            measured = capacitance[:, :, corner_index, temp_index].reshape(-1)
            coefficients = np.linalg.lstsq(terms, measured, rcond=None)[0]
            miss = check_miss(worst_miss(terms @ coefficients, measured), f"{DEVICE} {corner}, {temp} C")
            for name, value in zip(TERMS, coefficients):
                arrays[name][corner_index, temp_index] = value
            worst = max(worst, miss)
    return arrays, worst


# BUILD

def build(output=DEFAULT_FOLDER, corners=CORNERS, workers=None, progress=print):
    """Run every corner and write the table; a failed run, fit or plate check writes nothing."""
    start = time.monotonic()
    library = tables.kit_library()
    digest = tables.model_hash(library)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    path = output / TABLE_NAME
    path.unlink(missing_ok=True)
    runs = output.with_name(f"{output.name}.{DEVICE}.runs")
    shutil.rmtree(runs, ignore_errors=True)
    runs.mkdir(parents=True)
    workers = min(len(corners), workers or len(os.sched_getaffinity(0)))

    with ThreadPoolExecutor(workers) as pool:
        folders = list(pool.map(run, corners, corners.values(), [runs] * len(corners),
                                [library] * len(corners)))
    measured = [read_corner(folder) for folder in folders]
    capacitance = np.stack([values[0] for values in measured], axis=2)
    plates = max(values[1] for values in measured)
    arrays, miss = fit(capacitance, list(corners))

    elapsed = time.monotonic() - start
    manifest = {"device": DEVICE, "library": str(library), "model_hash": digest,
                "sections": dict(corners),
                "grid": {"widths": list(SIDES), "lengths": list(SIDES),
                         "corners": list(corners), "temperatures": list(TEMPERATURES)},
                "side_range": list(SIDE_RANGE), "frequency": FREQUENCY, "units": UNITS,
                "worst_miss": miss, "plates_to_ground": plates, "seconds": round(elapsed, 1)}
    partial = output / f"{TABLE_NAME}.partial"
    with open(partial, "wb") as file:
        np.savez(file, manifest=json.dumps(manifest), capacitance=capacitance, **arrays)
    partial.replace(path)
    shutil.rmtree(runs)
    progress(f"capacitor table: {len(corners)} corners on {workers} workers in {elapsed:.0f} s, "
             f"worst miss of the fit {miss * 100:.2g}%, plates to ground {plates:.2g} of the"
             f" capacitance, written to {path}")
    return manifest


# LOOK-UP

def outside_range(side):
    """Sides outside SIDE_RANGE, NaN among them; rounding of up to 1e-9 um is let through."""
    low, high = SIDE_RANGE
    return ~((side >= low - SIDE_ROUNDING) & (side <= high + SIDE_ROUNDING))


def check_sides(side, name):
    side = np.asarray(side, dtype=float)
    outside = side[outside_range(side)]
    if outside.size:
        raise SizeError(f"MIM capacitor {name} {outside.flat[0]:g} um is outside "
                        f"{SIDE_RANGE[0]:g} um to {SIDE_RANGE[1]:g} um")
    return np.clip(side, *SIDE_RANGE)


class CapacitorTable:
    """Capacitance of cap_mim_m3_1 between its plates, from area, perimeter and fixed terms."""

    def __init__(self, folder=DEFAULT_FOLDER):
        path = Path(folder) / TABLE_NAME
        if not path.is_file():
            raise TableError(f"no capacitor table at {path}; run make tables")
        try:
            with np.load(path) as data:
                missing = [name for name in ARRAYS + ("manifest",) if name not in data.files]
                if missing:
                    raise TableError(f"{path} lacks " + ", ".join(missing))
                self.manifest = json.loads(str(data["manifest"]))
                arrays = {name: np.asarray(data[name], dtype=float) for name in TERMS}
            grid = self.manifest["grid"]
            self.corners, self.temperatures = grid["corners"], grid["temperatures"]
        except (OSError, ValueError, KeyError, TypeError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path} does not load ({error})") from None
        if self.manifest.get("model_hash") != kit_hash():
            raise TableError(f"{path} was built from other model files than the kit on this machine;"
                             " run make tables")
        shape = (len(self.corners), len(self.temperatures))
        for name, values in arrays.items():
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise TableError(f"{name} in {path} is garbled")
        if np.any(arrays["area_capacitance"] <= 0):
            raise TableError(f"area_capacitance in {path} is not positive")
        self.arrays = arrays
        self.path = path

    def _place(self, temp, corner):
        if corner not in self.corners:
            raise TableError(f"no capacitor corner {corner!r}; the table holds "
                             + ", ".join(self.corners))
        temps = [index for index, value in enumerate(self.temperatures)
                 if math.isclose(temp, value, rel_tol=0, abs_tol=1e-9)]
        if not temps:
            raise SizeError(f"temperature {temp:g} C is not tabulated; the capacitor table holds "
                            + ", ".join(f"{value:g}" for value in self.temperatures) + " C")
        return self.corners.index(corner), temps[0]

    def _terms(self, temp, corner):
        place = self._place(temp, corner)
        return [self.arrays[name][place] for name in TERMS]

    def capacitance(self, width, length, temp, corner):
        """Capacitance c0 to c1 in F, over arrays of widths and lengths in um."""
        terms = self._terms(temp, corner)
        sizes = basis(check_sides(width, "width"), check_sides(length, "length"))
        return sizes @ np.array(terms)

    def side_for(self, capacitance, temp, corner):
        """Side in um of a square capacitor that gives a capacitance in F."""
        area, perimeter, fixed = self._terms(temp, corner)
        capacitance = np.asarray(capacitance, dtype=float)
        with np.errstate(invalid="ignore"):
            side = (np.sqrt(4 * perimeter ** 2 + area * (capacitance - fixed)) - 2 * perimeter) / area
        outside = outside_range(side)
        if np.any(outside):
            low, high = (self.capacitance(value, value, temp, corner) for value in SIDE_RANGE)
            raise SizeError(f"{capacitance[outside].flat[0]:g} F is out of reach at {corner}, {temp:g} C;"
                            f" a square {DEVICE} spans {low:.6g} to {high:.6g} F there")
        return np.clip(side, *SIDE_RANGE)


@lru_cache(maxsize=None)
def table(folder=str(DEFAULT_FOLDER)):
    return CapacitorTable(folder)


def capacitance(width, length, temp, corner, folder=str(DEFAULT_FOLDER)):
    return table(folder).capacitance(width, length, temp, corner)


def side_for(capacitance, temp, corner, folder=str(DEFAULT_FOLDER)):
    return table(folder).side_for(capacitance, temp, corner)
