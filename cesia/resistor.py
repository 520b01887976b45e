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

from cesia import tables
from cesia.device import DEFAULT_FOLDER, TableError
from cesia.kit import RESISTOR_WIDTHS, SizeError, check_resistor_width

DEVICE = "res_high_po"
TABLE_NAME = f"{DEVICE}.npz"

# Resistor corners of the specification and the .lib sections that give them. hh and ll
# hold the MOS devices at tt, so the poly CD and with it the body width stay nominal, and
# move the capacitors with the resistor as the specification's ss_hot and ff_cold do.
CORNERS = {"nominal": "tt", "high": "hh", "low": "ll"}
TEMPERATURES = tables.TEMPERATURES

# Magic's res_high_po generator has lmin = 0.5 um at every width.
LENGTH_RANGE = (0.5, 500.0)
LENGTHS = (LENGTH_RANGE[0], 2.0, 10.0, 50.0, 200.0, LENGTH_RANGE[1])
LENGTH_ROUNDING = 1e-9

FIT_LIMIT = 1e-3
FREQUENCY = 1e6
MEASURED = ("resistance", "capacitance")
LINES = ("end_resistance", "resistance_per_um", "end_capacitance", "capacitance_per_um")
ARRAYS = MEASURED + LINES
UNITS = {"resistance": "Ohm", "capacitance": "F", "end_resistance": "Ohm",
         "resistance_per_um": "Ohm/um", "end_capacitance": "F", "capacitance_per_um": "F/um"}


# DECK

def sizes():
    return [(width, length) for width in RESISTOR_WIDTHS for length in LENGTHS]


def deck(corner, section, folder, library):
    """One deck of every width and length at one resistor corner, run at every temperature."""
    count = len(sizes())
    lines = [f"* cesia resistor sweep: {DEVICE}, {corner} ({section})",
             f".lib {library} {section}"]
    for index, (width, length) in enumerate(sizes(), start=1):
        lines += [f"VR{index} r{index} 0 dc 1",
                  f"XR{index} r{index} 0 0 sky130_fd_pr__{DEVICE} w={width:g} l={length:g}"]
    # Both ends of the second copy sit on one source, so that its AC current is that of
    # the parasitic capacitance to b alone.
    for index, (width, length) in enumerate(sizes(), start=1):
        lines += [f"VC{index} c{index} 0 dc 0 ac 1",
                  f"XC{index} c{index} c{index} 0 sky130_fd_pr__{DEVICE} w={width:g} l={length:g}"]

    currents = " ".join(f"i(vr{index})" for index in range(1, count + 1))
    charging = " ".join(f"i(vc{index})" for index in range(1, count + 1))
    lines += [".control", "set num_threads=1"]
    for temp_index, temp in enumerate(TEMPERATURES):
        lines += [f"option temp={temp}",
                  "op",
                  f"write {folder}/op_{temp_index}.raw {currents}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"write {folder}/ac_{temp_index}.raw {charging}",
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

def waves(path, names):
    from spicelib import RawRead

    if not path.is_file():
        raise tables.TableBuildError(f"{path} was not written")
    data = RawRead(str(path), verbose=False)
    try:
        return [data.get_trace(name).get_wave()[0] for name in names]
    except IndexError:
        raise tables.TableBuildError(f"{path} lacks one of {names[0]} to {names[-1]}") from None


def read_corner(folder):
    """Resistance and capacitance of one corner, indexed [width, length, temp]."""
    shape = (len(RESISTOR_WIDTHS), len(LENGTHS), len(TEMPERATURES))
    count = len(sizes())
    resistance, capacitance = np.empty(shape), np.empty(shape)
    for temp_index in range(len(TEMPERATURES)):
        currents = waves(folder / f"op_{temp_index}.raw",
                         [f"i(vr{index})" for index in range(1, count + 1)])
        charging = waves(folder / f"ac_{temp_index}.raw",
                         [f"i(vc{index})" for index in range(1, count + 1)])
        for index, (width, length) in enumerate(sizes()):
            place = (RESISTOR_WIDTHS.index(width), LENGTHS.index(length), temp_index)
            # ngspice counts a source's current from its + node through the source, so
            # both currents come back negative.
            resistance[place] = -1 / np.real(currents[index])
            capacitance[place] = -np.imag(charging[index]) / (2 * math.pi * FREQUENCY)
    for name, values in (("resistance", resistance), ("capacitance", capacitance)):
        if not np.all(np.isfinite(values) & (values > 0)):
            raise tables.TableBuildError(f"{folder}: {name} has values that are not positive and finite")
    return resistance, capacitance


# FIT

def worst_miss(fitted, measured):
    with np.errstate(divide="ignore", invalid="ignore"):
        misses = np.abs(np.asarray(fitted, dtype=float) / np.asarray(measured, dtype=float) - 1)
    if not np.all(np.isfinite(misses)):
        raise tables.TableBuildError("the line cannot be checked against values that are not finite")
    return float(misses.max())


def check_miss(miss, what):
    if not miss <= FIT_LIMIT:
        raise tables.TableBuildError(f"{what}: the straight line misses a tabulated length by "
                                     f"{miss * 100:.3g}%, more than {FIT_LIMIT * 100:g}%")
    return miss


def fit_line(values, what):
    """End value and slope per um of length, fitted over LENGTHS."""
    lengths = np.array(LENGTHS)
    slope, end = np.polyfit(lengths, values, 1)
    miss = check_miss(worst_miss(end + slope * lengths, values), what)
    return end, slope, miss


def fit(resistance, capacitance, corners):
    """Lines over length of every width, corner and temperature, indexed [width, corner, temp]."""
    shape = (len(RESISTOR_WIDTHS), len(corners), len(TEMPERATURES))
    arrays = {name: np.empty(shape) for name in LINES}
    misses = dict.fromkeys(MEASURED, 0.0)
    for width_index, width in enumerate(RESISTOR_WIDTHS):
        for corner_index, corner in enumerate(corners):
            for temp_index, temp in enumerate(TEMPERATURES):
                place = (width_index, corner_index, temp_index)
                what = f"{DEVICE} {width:g} um, {corner}, {temp} C"
                for name, values in zip(MEASURED, (resistance, capacitance)):
                    end, slope, miss = fit_line(values[width_index, :, corner_index, temp_index],
                                                f"{name} of {what}")
                    arrays[f"end_{name}"][place] = end
                    arrays[f"{name}_per_um"][place] = slope
                    misses[name] = max(misses[name], miss)
    return arrays, misses


# BUILD

def build(output=DEFAULT_FOLDER, corners=CORNERS, workers=None, progress=print):
    """Run every corner and write the table; a failed run or fit writes nothing."""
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

    # The combined library takes about 5 s to parse, and a second and third load in the
    # same ngspice process took about 12 and 20 s more, so each corner has its own process.
    with ThreadPoolExecutor(workers) as pool:
        folders = list(pool.map(run, corners, corners.values(), [runs] * len(corners),
                                [library] * len(corners)))
    measured = [read_corner(folder) for folder in folders]
    resistance = np.stack([values[0] for values in measured], axis=2)
    capacitance = np.stack([values[1] for values in measured], axis=2)
    arrays, misses = fit(resistance, capacitance, list(corners))

    elapsed = time.monotonic() - start
    manifest = {"device": DEVICE, "library": str(library), "model_hash": digest,
                "sections": dict(corners),
                "grid": {"widths": list(RESISTOR_WIDTHS), "lengths": list(LENGTHS),
                         "corners": list(corners), "temperatures": list(TEMPERATURES)},
                "length_range": list(LENGTH_RANGE), "frequency": FREQUENCY, "units": UNITS,
                "worst_miss": misses, "seconds": round(elapsed, 1)}
    partial = output / f"{TABLE_NAME}.partial"
    with open(partial, "wb") as file:
        np.savez(file, manifest=json.dumps(manifest), resistance=resistance,
                 capacitance=capacitance, **arrays)
    partial.replace(path)
    shutil.rmtree(runs)
    progress(f"resistor table: {len(corners)} corners on {workers} workers in {elapsed:.0f} s, "
             f"worst miss of the line {misses['resistance'] * 100:.2g}% (resistance), "
             f"{misses['capacitance'] * 100:.2g}% (capacitance), written to {path}")
    return manifest


# LOOK-UP

@lru_cache(maxsize=None)
def kit_hash():
    return tables.model_hash(tables.kit_library())


def outside_range(length):
    """Lengths outside LENGTH_RANGE, NaN among them; rounding of up to 1e-9 um is let through."""
    low, high = LENGTH_RANGE
    return ~((length >= low - LENGTH_ROUNDING) & (length <= high + LENGTH_ROUNDING))


def check_lengths(length):
    length = np.asarray(length, dtype=float)
    outside = length[outside_range(length)]
    if outside.size:
        raise SizeError(f"resistor length {outside.flat[0]:g} um is outside "
                        f"{LENGTH_RANGE[0]:g} um to {LENGTH_RANGE[1]:g} um")
    return np.clip(length, *LENGTH_RANGE)


class ResistorTable:
    """Resistance and capacitance to b of res_high_po, a straight line in length."""

    def __init__(self, folder=DEFAULT_FOLDER):
        path = Path(folder) / TABLE_NAME
        if not path.is_file():
            raise TableError(f"no resistor table at {path}; run make tables")
        try:
            with np.load(path) as data:
                missing = [name for name in ARRAYS + ("manifest",) if name not in data.files]
                if missing:
                    raise TableError(f"{path} lacks " + ", ".join(missing))
                self.manifest = json.loads(str(data["manifest"]))
                arrays = {name: np.asarray(data[name], dtype=float) for name in LINES}
            grid = self.manifest["grid"]
            self.widths, self.corners = grid["widths"], grid["corners"]
            self.temperatures = grid["temperatures"]
        except (OSError, ValueError, KeyError, TypeError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path} does not load ({error})") from None
        if self.manifest.get("model_hash") != kit_hash():
            raise TableError(f"{path} was built from other model files than the kit on this machine;"
                             " run make tables")
        shape = (len(self.widths), len(self.corners), len(self.temperatures))
        for name, values in arrays.items():
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise TableError(f"{name} in {path} is garbled")
            if np.any(values <= 0):
                raise TableError(f"{name} in {path} is not positive")
        self.arrays = arrays
        self.path = path

    def _place(self, width, temp, corner):
        width = check_resistor_width(width)
        if corner not in self.corners:
            raise TableError(f"no resistor corner {corner!r}; the table holds "
                             + ", ".join(self.corners))
        temps = [index for index, value in enumerate(self.temperatures)
                 if math.isclose(temp, value, rel_tol=0, abs_tol=1e-9)]
        if not temps:
            raise SizeError(f"temperature {temp:g} C is not tabulated; the resistor table holds "
                            + ", ".join(f"{value:g}" for value in self.temperatures) + " C")
        widths = [index for index, value in enumerate(self.widths)
                  if math.isclose(width, value, rel_tol=0, abs_tol=1e-9)]
        if not widths:
            raise TableError(f"{self.path} holds no width {width:g} um")
        return widths[0], self.corners.index(corner), temps[0]

    def _line(self, name, width, length, temp, corner):
        place = self._place(width, temp, corner)
        return (self.arrays[f"end_{name}"][place]
                + self.arrays[f"{name}_per_um"][place] * check_lengths(length))

    def resistance(self, width, length, temp, corner):
        """Resistance r0 to r1 in Ohm, over an array of lengths in um."""
        return self._line("resistance", width, length, temp, corner)

    def capacitance(self, width, length, temp, corner):
        """Capacitance of both ends to b in F, over an array of lengths in um."""
        return self._line("capacitance", width, length, temp, corner)

    def length_for(self, resistance, width, temp, corner):
        """Length in um that gives a resistance in Ohm, refused outside LENGTH_RANGE."""
        place = self._place(width, temp, corner)
        resistance = np.asarray(resistance, dtype=float)
        length = ((resistance - self.arrays["end_resistance"][place])
                  / self.arrays["resistance_per_um"][place])
        outside = outside_range(length)
        if np.any(outside):
            low, high = (self.resistance(width, value, temp, corner) for value in LENGTH_RANGE)
            raise SizeError(f"{resistance[outside].flat[0]:g} Ohm is out of reach at width {width:g} um,"
                            f" {corner}, {temp:g} C; res_high_po spans {low:.6g} to {high:.6g} Ohm there")
        return np.clip(length, *LENGTH_RANGE)


@lru_cache(maxsize=None)
def table(folder=str(DEFAULT_FOLDER)):
    return ResistorTable(folder)


def resistance(width, length, temp, corner, folder=str(DEFAULT_FOLDER)):
    return table(folder).resistance(width, length, temp, corner)


def capacitance(width, length, temp, corner, folder=str(DEFAULT_FOLDER)):
    return table(folder).capacitance(width, length, temp, corner)


def length_for(resistance, width, temp, corner, folder=str(DEFAULT_FOLDER)):
    return table(folder).length_for(resistance, width, temp, corner)
