import csv
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

from cesia.kit import (DEVICES, FINGER_WIDTHS, LENGTHS, RESISTOR_WIDTHS, SizeError,
                       check_finger_width, check_length, check_resistor_width)

DEFAULT_PATH = Path(__file__).resolve().parents[1] / "tests" / "cases" / "mismatch.csv"
FIELDS = ("device", "width", "length", "samples", "sigma", "unit")
RESISTOR = "res_high_po"
UNITS = {"nfet_01v8": "mV", "pfet_01v8": "mV", RESISTOR: "%"}

RESISTOR_LENGTHS = (5.0, 20.0, 80.0)

MIN_SAMPLES = 100

# sigma x sqrt(length) may differ by this much over the tabulated lengths of one width
# before a length between them is refused.
AREA_LAW_TOLERANCE = 0.03


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    samples: int
    sigma: float


# SIZES

def _resistor_length(length):
    for tabulated in RESISTOR_LENGTHS:
        if math.isclose(length, tabulated, rel_tol=0, abs_tol=1e-9):
            return tabulated
    raise SizeError(f"length {length:g} um of {RESISTOR} is not tabulated; the mismatch table holds "
                    + ", ".join(f"{item:g}" for item in RESISTOR_LENGTHS) + " um")


def _size(device, width, length):
    if device == RESISTOR:
        return check_resistor_width(width), _resistor_length(length)
    return check_finger_width(width), check_length(length)


def _sizes(device):
    if device == RESISTOR:
        return RESISTOR_WIDTHS, RESISTOR_LENGTHS
    return FINGER_WIDTHS, LENGTHS


def _fingers(count):
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
        raise SizeError(f"a device needs a whole number of fingers, at least one, not {count!r}")
    return int(count)


# FILE

def read(path=DEFAULT_PATH):
    """Rows of the mismatch table by (device, width, length), every one checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MismatchError(f"{path}: cannot read the mismatch table ({error.strerror})") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or tuple(field.strip() for field in rows[0]) != FIELDS:
        raise MismatchError(f"{path}: the header must be {','.join(FIELDS)}")

    table = {}
    for number, fields in enumerate(rows[1:], start=1):
        if len(fields) != len(FIELDS):
            raise MismatchError(f"{path}: row {number} has {len(fields)} fields, not {len(FIELDS)}")
        device, width, length, samples, sigma, unit = (field.strip() for field in fields)
        if device not in UNITS:
            raise MismatchError(f"{path}: row {number} names device {device!r}, which is not one of "
                                + ", ".join(UNITS))
        try:
            width, length, sigma, samples = float(width), float(length), float(sigma), int(samples)
        except ValueError as error:
            raise MismatchError(f"{path}: row {number} is garbled: {error}") from None
        if not all(math.isfinite(value) and value > 0 for value in (width, length, sigma)):
            raise MismatchError(f"{path}: row {number} has a size or sigma that is not positive")
        if unit != UNITS[device]:
            raise MismatchError(f"{path}: row {number} gives {device} in {unit!r}, not {UNITS[device]}")
        if samples < MIN_SAMPLES:
            raise MismatchError(f"{path}: row {number} ({device} {width:g}/{length:g} um) rests on"
                                f" {samples} samples, fewer than {MIN_SAMPLES}")
        try:
            key = (device,) + _size(device, width, length)
        except SizeError as error:
            raise MismatchError(f"{path}: row {number}: {error}") from None
        if key in table:
            raise MismatchError(f"{path}: row {number} repeats {device} {width:g}/{length:g} um")
        table[key] = Row(samples, sigma)

    expected = [(device, width, length) for device in UNITS
                for width in _sizes(device)[0] for length in _sizes(device)[1]]
    missing = [key for key in expected if key not in table]
    if missing:
        raise MismatchError(f"{path}: no row for " + ", ".join(
            f"{device} {width:g}/{length:g} um" for device, width, length in missing[:4])
            + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return table


# THRESHOLD

def threshold_sigma(device, width, length, fingers=1, path=DEFAULT_PATH):
    """Sigma of the threshold of a device of independent fingers, in mV."""
    if device not in DEVICES:
        raise MismatchError(f"no threshold mismatch for {device!r}; the table holds "
                            + ", ".join(DEVICES))
    fingers = _fingers(fingers)
    key = (device,) + _size(device, width, length)
    return read(path)[key].sigma / math.sqrt(fingers)


def pair_offset_sigma(device, width, length, fingers, path=DEFAULT_PATH):
    """Sigma of the offset of two like devices of the given fingers each, taken as the
    difference of their thresholds, in mV."""
    return math.sqrt(2) * threshold_sigma(device, width, length, fingers, path)


# RESISTOR

def area_law_spread(sigmas):
    """Largest over least of sigma x sqrt(length), less one, from {length: sigma}."""
    if len(sigmas) < 2:
        raise MismatchError("the area law needs sigma at two lengths at least")
    products = [sigma * math.sqrt(length) for length, sigma in sigmas.items()]
    return max(products) / min(products) - 1


def resistor_sigma(width, length, path=DEFAULT_PATH):
    """Sigma of R/R of one res_high_po, in %."""
    width = check_resistor_width(width)
    table = read(path)
    sigmas = {tabulated: table[(RESISTOR, width, tabulated)].sigma for tabulated in RESISTOR_LENGTHS}
    for tabulated, sigma in sigmas.items():
        if math.isclose(length, tabulated, rel_tol=0, abs_tol=1e-9):
            return sigma

    listed = ", ".join(f"{item:g}" for item in RESISTOR_LENGTHS) + " um"
    if not RESISTOR_LENGTHS[0] < length < RESISTOR_LENGTHS[-1]:
        raise SizeError(f"length {length:g} um of {RESISTOR} is outside the tabulated lengths, {listed}")
    spread = area_law_spread(sigmas)
    if spread > AREA_LAW_TOLERANCE:
        raise SizeError(f"length {length:g} um of {RESISTOR} {width:g} um wide is not tabulated, and"
                        f" sigma x sqrt(L) varies by {spread:.0%} over {listed}, more than the"
                        f" {AREA_LAW_TOLERANCE:.0%} that interpolation as 1/sqrt(area) allows")
    products = [sigma * math.sqrt(tabulated) for tabulated, sigma in sigmas.items()]
    return sum(products) / len(products) / math.sqrt(length)
