import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np

from cesia import bias, roots
from cesia.bias import SWITCH_N, SWITCH_P, TABLE_FLOOR, Mos
from cesia.gain_stage import RAIL_CAP
from cesia.inverter import Inverter
from cesia.inverter import solve as solve_inverter
from cesia.kit import SizeError
from cesia.roots import CACHE, look

LOAD_CAPACITANCE = 1e-12       # per side, F
DRIVER_GM = 1.9e-3             # per side at tt
DRIVER_PASS = (4.0, 0.5)
DESIGN_CORNER = "tt"


@dataclass(frozen=True)
class Driver:
    unit: Inverter                 # a copy of the replica unit
    units: int                     # per side
    stage_pass: Mos                # pfet from VDD to VMD, gate VPG
    rail_cap: Mos
    enable_inverter_n: Mos = SWITCH_N
    enable_inverter_p: Mos = SWITCH_P
    rail_off: Mos = SWITCH_N       # VMD to VSS with EN low
    output_off: Mos = SWITCH_N     # each output to VSS with EN low


DRIVER_DEVICES = tuple(name for name, kind in Driver.__annotations__.items() if kind is Mos)


# OPERATING POINT

@dataclass
class DriverPoint:
    """The driver at one condition, each side's inverter at its switching point."""
    rail: float                    # VMD
    trip: float
    current: float                 # from VDD through the driver's pass device
    gm: float
    gds: float
    input_capacitance: float
    output_capacitance: float      # without the load

    @property
    def gain_db(self):
        return 20 * math.log10(self.gm / self.gds)

    def pole(self, load=LOAD_CAPACITANCE):
        """Output pole without compensation, Hz."""
        return self.gds / (2 * math.pi * (load + self.output_capacitance))


def driver_point(driver, process, temp, vdd, vpg):
    return replace(_driver_point(driver, process, temp, float(vdd), float(vpg)))


@lru_cache(maxsize=CACHE)
def _driver_point(driver, process, temp, vdd, vpg):
    _, pmos = bias.device_tables(process)
    side = driver.unit.scaled(driver.units)

    def supply(rail):
        return look(pmos, "id", driver.stage_pass, temp, vdd - vpg, vdd - rail)

    def draw(rail):
        return 2 * solve_inverter(side, rail, process, temp).current

    rail = roots.rail(draw, supply, 0.5, vdd - TABLE_FLOOR)
    if not math.isfinite(rail):
        raise SizeError(f"driver at {process}, {temp} C, {vdd:g} V: its pass device and its draw do not meet")
    point = solve_inverter(side, rail, process, temp)
    return DriverPoint(rail=rail, trip=float(point.trip[0]), current=float(supply(rail)),
                       gm=float(point.gm[0]), gds=float(point.gds[0]),
                       input_capacitance=float(point.input_capacitance[0]),
                       output_capacitance=float(point.output_capacitance[0]))


# SIZING

def size_driver(bias_design, conditions, log):
    unit = bias_design.unit
    point, row = next(item for item in conditions if item[0].corner == DESIGN_CORNER)
    units = math.ceil(DRIVER_GM / solve_inverter(unit, row["vmb"], point.process, point.temp).gm.item())
    ratio = []
    for point, row in conditions:
        side = solve_inverter(unit.scaled(units), row["vmb"], point.process, point.temp)
        finger = look(bias.device_tables(point.process)[1], "id", Mos(1, *DRIVER_PASS), point.temp,
                      point.vdd - row["vpg"], point.vdd - row["vmb"])
        ratio.append(2 * side.current.item() / float(finger))
    fingers = round(float(np.median(ratio)))
    log(f"size ota: driver {units} units a side, pass device {fingers} fingers"
        f" ({min(ratio):.2f} to {max(ratio):.2f} asked for over the corners)")
    return Driver(unit=unit, units=units, stage_pass=Mos(fingers, *DRIVER_PASS), rail_cap=RAIL_CAP)
