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


def read_unit(record, where, key="unit"):
    table = record.get(key)
    if not isinstance(table, dict):
        raise SizeError(f"{where}: the [{key}] table is missing")
    where = f"{where} [{key}]"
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


# CONSTANT-GM BIAS

def _mos(table, key, where, least=1):
    value = table.get(key)
    if (not isinstance(value, list) or len(value) != 3 or isinstance(value[0], bool)
            or not isinstance(value[0], int) or value[0] < least
            or not all(isinstance(item, (int, float)) and not isinstance(item, bool) and item > 0
                       for item in value[1:])):
        raise SizeError(f"{where}: '{key}' must be [fingers, finger width, length], not {value!r}")
    from cesia.bias import Mos

    check_finger_width(float(value[1]))
    check_length(float(value[2]))
    return Mos(value[0], float(value[1]), float(value[2]))


def _inverter(unit, units=1):
    from cesia.inverter import Inverter

    return Inverter(unit.nmos_finger_width, unit.nmos_fingers * units, unit.pmos_finger_width,
                    unit.pmos_fingers * units, unit.length)


def read_bias(path, input_stage="design/inv_pair.toml"):
    """The constant-gm bias from its record, with the input stage from the stage's own record."""
    from cesia.bias import DEVICES, OPTIONAL, Design
    from cesia.kit import check_resistor_width

    record = read_record(path)
    where = str(path)
    pair = read_inv_pair(input_stage)
    replica = read_unit(record, where, "replica")
    units = _number(record.get("replica", {}), "units", int, f"{where} [replica]")
    devices = record.get("devices")
    if not isinstance(devices, dict):
        raise SizeError(f"{where}: the [devices] table is missing")
    unknown = sorted(set(devices) - set(DEVICES))
    if unknown:
        raise SizeError(f"{where} [devices]: unknown devices {', '.join(unknown)}")
    sizes = {name: _mos(devices, name, f"{where} [devices]", 0 if name in OPTIONAL else 1)
             for name in DEVICES}
    resistors = {}
    for key in ("resistor", "reference_resistor"):
        table = record.get(key)
        if not isinstance(table, dict):
            raise SizeError(f"{where}: the [{key}] table is missing")
        width = check_resistor_width(_number(table, "width", float, f"{where} [{key}]"))
        resistors[key] = (width, _number(table, "length", float, f"{where} [{key}]"))
    compensation = record.get("compensation")
    if not isinstance(compensation, dict):
        raise SizeError(f"{where}: the [compensation] table is missing")
    capacitor = (_number(compensation, "width", float, f"{where} [compensation]"),
                 _number(compensation, "length", float, f"{where} [compensation]"),
                 _number(compensation, "count", int, f"{where} [compensation]"))
    nulling = check_resistor_width(_number(compensation, "resistor_width", float, f"{where} [compensation]"))
    target = _number(record, "target_gm_us", float, where) * 1e-6
    return Design(unit=_inverter(replica), replica_units=units, input_unit=_inverter(pair.unit),
                  input_units=pair.units, resistor_width=resistors["resistor"][0],
                  resistor_length=resistors["resistor"][1],
                  reference_width=resistors["reference_resistor"][0],
                  reference_length=resistors["reference_resistor"][1],
                  compensation=capacitor, nulling_width=nulling,
                  nulling_length=_number(compensation, "resistor_length", float, f"{where} [compensation]"),
                  target_gm=target, **sizes)


def write_bias(design, path, command):
    unit = design.unit
    lines = [f"# written by {command}",
             f"target_gm_us = {design.target_gm * 1e6:.6g}          # one input inverter, output at VCM",
             "",
             "# The replica unit is a copy of the input stage's unit at sizing time.",
             "[replica]",
             f"units = {design.replica_units}",
             f"length = {unit.length:g}",
             f"nmos_finger_width = {unit.nmos_width:g}",
             f"nmos_fingers = {unit.nmos_fingers}",
             f"pmos_finger_width = {unit.pmos_width:g}",
             f"pmos_fingers = {unit.pmos_fingers}",
             "",
             "[resistor]                # res_high_po from VQO to VQI, um",
             f"width = {design.resistor_width:g}",
             f"length = {design.resistor_length:.3f}",
             "",
             "[reference_resistor]      # res_high_po from PREF to the EN switch, um",
             f"width = {design.reference_width:g}",
             f"length = {design.reference_length:.2f}",
             "",
             "[compensation]            # MIM and res_high_po in series across the second stage, um",
             f"width = {design.compensation[0]:g}",
             f"length = {design.compensation[1]:g}",
             f"count = {design.compensation[2]}",
             f"resistor_width = {design.nulling_width:g}",
             f"resistor_length = {design.nulling_length:.2f}",
             "",
             "[devices]                 # fingers, finger width (um), length (um)"]
    from cesia.bias import DEVICES

    for name in DEVICES:
        mos = getattr(design, name)
        lines.append(f"{name} = [{mos.fingers}, {mos.width:g}, {mos.length:g}]")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# OTA SIGNAL PATH

def read_ota(path):
    """CMRS, gain stage, driver and compensation from the OTA's record."""
    from cesia.cmfb import CMFB_DEVICES, Cmfb
    from cesia.cmrs import CMRS_DEVICES, Cmrs
    from cesia.driver import DRIVER_DEVICES, Driver
    from cesia.gain_stage import GAIN_DEVICES, GainStage
    from cesia.miller import Compensation
    from cesia.ota import Design

    record = read_record(path)
    where = str(path)
    stage = record.get("gain_stage")
    if not isinstance(stage, dict):
        raise SizeError(f"{where}: the [gain_stage] table is missing")
    unknown = sorted(set(stage) - set(GAIN_DEVICES))
    if unknown:
        raise SizeError(f"{where} [gain_stage]: unknown devices {', '.join(unknown)}")
    gain = GainStage(**{name: _mos(stage, name, f"{where} [gain_stage]") for name in GAIN_DEVICES})
    table = record.get("driver")
    if not isinstance(table, dict):
        raise SizeError(f"{where}: the [driver] table is missing")
    unknown = sorted(set(table) - set(DRIVER_DEVICES) - {"units"})
    if unknown:
        raise SizeError(f"{where} [driver]: unknown entries {', '.join(unknown)}")
    driver = Driver(unit=_inverter(read_unit(record, where, "driver_unit")),
                    units=_number(table, "units", int, f"{where} [driver]"),
                    **{name: _mos(table, name, f"{where} [driver]") for name in DRIVER_DEVICES})
    table = record.get("compensation")
    if not isinstance(table, dict):
        raise SizeError(f"{where}: the [compensation] table is missing")
    at = f"{where} [compensation]"
    from cesia import capacitor
    from cesia.kit import check_resistor_width

    for key in ("width", "length"):
        capacitor.check_sides(_number(table, key, float, at), key)
    compensation = Compensation(width=_number(table, "width", float, at), length=_number(table, "length", float, at),
                                count=_number(table, "count", int, at),
                                resistor_width=check_resistor_width(_number(table, "resistor_width", float, at)),
                                resistor_length=_number(table, "resistor_length", float, at))
    table = record.get("cmrs")
    if not isinstance(table, dict):
        raise SizeError(f"{where}: the [cmrs] table is missing")
    at = f"{where} [cmrs]"
    unknown = sorted(set(table) - set(CMRS_DEVICES) - {"load_units", "sense_width", "sense_length"})
    if unknown:
        raise SizeError(f"{at}: unknown entries {', '.join(unknown)}")
    first = Cmrs(unit=_inverter(read_unit(record, where, "cmrs_unit")),
                 load_units=_number(table, "load_units", int, at),
                 sense_width=check_resistor_width(_number(table, "sense_width", float, at)),
                 sense_length=_number(table, "sense_length", float, at),
                 **{name: _mos(table, name, at) for name in CMRS_DEVICES})
    table = record.get("cmfb")
    if not isinstance(table, dict):
        raise SizeError(f"{where}: the [cmfb] table is missing")
    at = f"{where} [cmfb]"
    unknown = sorted(set(table) - set(CMFB_DEVICES) - {"sense_width", "sense_length"})
    if unknown:
        raise SizeError(f"{at}: unknown entries {', '.join(unknown)}")
    output = Cmfb(sense_width=check_resistor_width(_number(table, "sense_width", float, at)),
                  sense_length=_number(table, "sense_length", float, at),
                  **{name: _mos(table, name, at) for name in CMFB_DEVICES})
    return Design(gain=gain, driver=driver, compensation=compensation, cmrs=first, cmfb=output)


def write_ota(design, path, command):
    from cesia.cmfb import CMFB_DEVICES
    from cesia.driver import DRIVER_DEVICES

    unit = design.driver.unit
    compensation = design.compensation
    first = design.cmrs

    def mos(name, value):
        return f"{name} = [{value.fingers}, {value.width:g}, {value.length:g}]"

    def unit_lines(unit):
        return [f"length = {unit.length:g}",
                f"nmos_finger_width = {unit.nmos_width:g}",
                f"nmos_fingers = {unit.nmos_fingers}",
                f"pmos_finger_width = {unit.pmos_width:g}",
                f"pmos_fingers = {unit.pmos_fingers}"]

    lines = [f"# written by {command}",
             "",
             "[cmrs]                    # fingers, finger width (um), length (um)",
             f"load_units = {first.load_units}            # per side, diode-connected",
             f"sense_width = {first.sense_width:g}         # res_high_po, um",
             f"sense_length = {first.sense_length:g}"]
    lines += [mos(name, getattr(first, name)) for name in type(first).__annotations__
              if name not in ("unit", "load_units", "sense_width", "sense_length")]
    lines += ["",
              "# The CMRS's load unit is a copy of the input stage's unit at sizing time.",
              "[cmrs_unit]", *unit_lines(first.unit),
              "",
              "[gain_stage]              # fingers, finger width (um), length (um)"]
    lines += [mos(name, getattr(design.gain, name)) for name in type(design.gain).__annotations__]
    lines += ["",
              "[driver]",
              f"units = {design.driver.units}                # per side"]
    lines += [mos(name, getattr(design.driver, name)) for name in DRIVER_DEVICES]
    lines += ["",
              "# The driver's unit is a copy of the replica unit at sizing time.",
              "[driver_unit]", *unit_lines(unit),
              "",
              "[compensation]            # each side: MIM squares in parallel, then res_high_po in series, um",
              f"width = {compensation.width:g}",
              f"length = {compensation.length:g}",
              f"count = {compensation.count}",
              f"resistor_width = {compensation.resistor_width:g}",
              f"resistor_length = {compensation.resistor_length:g}",
              "",
              "[cmfb]                    # fingers, finger width (um), length (um)",
              f"sense_width = {design.cmfb.sense_width:g}         # res_high_po, um",
              f"sense_length = {design.cmfb.sense_length:g}"]
    lines += [mos(name, getattr(design.cmfb, name)) for name in CMFB_DEVICES]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
