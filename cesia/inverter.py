from dataclasses import dataclass

import numpy as np

from cesia import device
from cesia.kit import SizeError, check_finger_width, check_length

BISECTIONS = 40
MARGIN = 0.045   # least VDS of the tables


@dataclass(frozen=True)
class Inverter:
    nmos_width: float      # finger width, um
    nmos_fingers: int
    pmos_width: float
    pmos_fingers: int
    length: float

    def __post_init__(self):
        check_finger_width(self.nmos_width)
        check_finger_width(self.pmos_width)
        check_length(self.length)
        for name in ("nmos_fingers", "pmos_fingers"):
            count = getattr(self, name)
            if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
                raise SizeError(f"{name} must be a whole number of at least 1, not {count!r}")

    def scaled(self, units):
        return Inverter(self.nmos_width, self.nmos_fingers * units, self.pmos_width,
                        self.pmos_fingers * units, self.length)


@dataclass
class OperatingPoint:
    """An inverter at its switching point, one entry per rail voltage."""
    rail: np.ndarray
    trip: np.ndarray
    current: np.ndarray
    gmn: np.ndarray
    gmp: np.ndarray
    gdsn: np.ndarray
    gdsp: np.ndarray
    input_capacitance: np.ndarray
    output_capacitance: np.ndarray

    @property
    def gm(self):
        return self.gmn + self.gmp

    @property
    def gds(self):
        return self.gdsn + self.gdsp

    @property
    def gain(self):
        return self.gm / self.gds


def _devices(corner, folder):
    return device.table("nfet_01v8", corner, str(folder)), device.table("pfet_01v8", corner, str(folder))


def solve(inverter, rail, corner, temp, folder=device.DEFAULT_FOLDER):
    """Switching point of an inverter with input tied to output, NMOS bulk at VSS, PMOS bulk at the rail."""
    rail = np.atleast_1d(np.asarray(rail, dtype=float))
    if np.any(rail < 2 * MARGIN):
        raise SizeError(f"a rail of {rail.min():g} V leaves no room for both devices")
    nmos, pmos = _devices(corner, folder)
    n = (inverter.nmos_width, inverter.length, temp)
    p = (inverter.pmos_width, inverter.length, temp)

    def imbalance(voltage):
        pull_down = inverter.nmos_fingers * nmos.lookup("id", *n, voltage, voltage)
        pull_up = inverter.pmos_fingers * pmos.lookup("id", *p, rail - voltage, rail - voltage)
        return np.log(pull_down) - np.log(pull_up)

    # The pull-down current rises and the pull-up current falls with the output voltage.
    low = np.full_like(rail, MARGIN)
    high = rail - MARGIN
    for stronger, side, edge in (("pull-down", imbalance(low) > 0, "low"),
                                 ("pull-up", imbalance(high) < 0, "high")):
        if np.any(side):
            raise SizeError(f"the inverter does not balance inside the tables' grid: at a rail of"
                            f" {rail[side][0]:g} V the {stronger} device wins even at the {edge}"
                            f" end, {MARGIN * 1000:g} mV from its rail")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        above = imbalance(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    trip = (low + high) / 2
    up = rail - trip

    def both(quantity):
        return (inverter.nmos_fingers * nmos.lookup(quantity, *n, trip, trip),
                inverter.pmos_fingers * pmos.lookup(quantity, *p, up, up))

    gmn, gmp = both("gm")
    gdsn, gdsp = both("gds")
    # ngspice's cgg and cdd leave out the overlap and junction capacitances
    overlap = sum(both("cgso")) + sum(both("cgdo"))
    junction = sum(both("cbd"))
    return OperatingPoint(rail=rail, trip=trip,
                          current=inverter.nmos_fingers * nmos.lookup("id", *n, trip, trip),
                          gmn=gmn, gmp=gmp, gdsn=gdsn, gdsp=gdsp,
                          input_capacitance=sum(both("cgg")) + overlap,
                          output_capacitance=sum(both("cdd")) + junction + sum(both("cgdo")))


def noise(inverter, point, corner, temp, frequency, folder=device.DEFAULT_FOLDER):
    """Output current noise density (A^2/Hz) and input-referred voltage noise (V/rtHz)."""
    nmos, pmos = _devices(corner, folder)
    up = point.rail - point.trip
    current = (inverter.nmos_fingers * nmos.noise(inverter.nmos_width, inverter.length, temp,
                                                  frequency, point.trip, point.trip)
               + inverter.pmos_fingers * pmos.noise(inverter.pmos_width, inverter.length, temp,
                                                    frequency, up, up))
    return current, np.sqrt(current) / point.gm
