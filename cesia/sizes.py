import tomllib
from dataclasses import dataclass
from pathlib import Path

from cesia.kit import SizeError, check_finger_width, check_length


@dataclass(frozen=True)
class Unit:
    length: float
    nmos_finger_width: float
    nmos_fingers: int
    pmos_finger_width: float
    pmos_fingers: int


@dataclass(frozen=True)
class InvPair:
    unit: Unit
    units: int
    dummies: int

    @property
    def nmos_fingers(self):
        return self.units * self.unit.nmos_fingers

    @property
    def pmos_fingers(self):
        return self.units * self.unit.pmos_fingers


def _number(table, key, kind, where):
    if key not in table:
        raise SizeError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizeError(f"{where}: '{key}' must be a number, not {value!r}")
    if kind is int:
        if not isinstance(value, int) or value < 1:
            raise SizeError(f"{where}: '{key}' must be a whole number of at least 1, not {value!r}")
        return value
    if value <= 0:
        raise SizeError(f"{where}: '{key}' must be positive, not {value!r}")
    return float(value)


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizeError(f"{path}: cannot read the size record ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: the size record does not parse ({error})") from None


def read_unit(record, where):
    table = record.get("unit")
    if not isinstance(table, dict):
        raise SizeError(f"{where}: the [unit] table is missing")
    where = f"{where} [unit]"
    unit = Unit(
        length=_number(table, "length", float, where),
        nmos_finger_width=_number(table, "nmos_finger_width", float, where),
        nmos_fingers=_number(table, "nmos_fingers", int, where),
        pmos_finger_width=_number(table, "pmos_finger_width", float, where),
        pmos_fingers=_number(table, "pmos_fingers", int, where),
    )
    check_length(unit.length)
    check_finger_width(unit.nmos_finger_width)
    check_finger_width(unit.pmos_finger_width)
    return unit


def read_inv_pair(path):
    record = read_record(path)
    unit = read_unit(record, str(path))
    table = record.get("inv_pair")
    if not isinstance(table, dict):
        raise SizeError(f"{path}: the [inv_pair] table is missing")
    where = f"{path} [inv_pair]"
    return InvPair(unit=unit, units=_number(table, "units", int, where),
                   dummies=_number(table, "dummies", int, where))
