import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np
from scipy.interpolate import CubicSpline

from cesia import bias, capacitor, numeric, resistor
from cesia.bias import TABLE_FLOOR, Mos, thermal_voltage
from cesia.inverter import Inverter
from cesia.inverter import solve as solve_inverter
from cesia.kit import SizeError

LOAD_CAPACITANCE = 1e-12       # per side, F
A_CMRS = 3.0                   # the CMRS's gain, taken until the CMRS is sized
CMRS_POLE = 225e6              # the CMRS's output pole, Hz, until the CMRS is sized
BALANCE_LIMIT = 5.0            # largest share of a half's current that the output CMFB injects, %
HEADROOM = bias.HEADROOM       # least |VDS| of every device, in UT
BISECTIONS = 22
VSB_TOP = 0.9                  # last VSB plane of the tables
RAIL_GRID = 48                 # VMG or VMD candidates per refinement
FREQUENCIES = np.logspace(0, 10, 2001)
DROPS = np.linspace(0.0, 0.8, 81)   # grid of the self-cascode's |VDS|, V
DIODE_TOP = 1.5                # upper end of every diode's VGS bisection, V
DIODE_CURVE = np.linspace(0.0, DIODE_TOP, 151)   # VGS grid of the diode's tabulated curve, V
GUESS_TRIES = 4                # checks of a guessed bisection before it is run in full
GUESS_STEPS = 6                # regula falsi steps that guess a bisection's root
CACHE = 4096                   # entries kept by each memo


def _look(table, quantity, mos, temp, vgs, vds, vsb=0.0):
    vgs = np.clip(vgs, 0.0, 1.98)
    vds = np.clip(vds, TABLE_FLOOR, 1.98)
    vsb = np.clip(vsb, 0.0, VSB_TOP)
    return mos.fingers * table.lookup(quantity, mos.width, mos.length, temp, vgs, vds, vsb)


# ROOTS

def _path(target, low, high, steps):
    """The bracket that numeric.root leaves after steps had its function turned positive exactly
    above target, and which entries moved their low end and which their high end."""
    moved_low = np.zeros(low.shape, dtype=bool)
    moved_high = np.zeros(low.shape, dtype=bool)
    for _ in range(steps):
        middle = (low + high) / 2
        above = middle > target
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
        moved_high |= above
        moved_low |= ~above
    return low, high, moved_low, moved_high


def _guessed_root(function, guess, low, high, steps=BISECTIONS, tries=GUESS_TRIES):
    """Exactly what numeric.root returns for a function that turns positive once between low and
    high, where function(values, index) evaluates the flat entries index. The bisection's path
    towards the guess is followed without the function, which is then asked only at the two ends
    that the path leaves. Every midpoint on the path lies beyond one of these ends, so their signs
    settle every step. An entry whose ends disagree takes a secant past the failing end, and the
    entries still open after the tries are bisected in full."""
    target, low, high = (np.array(value, dtype=float) for value in np.broadcast_arrays(guess, low, high))
    found = np.empty(low.shape)
    left = np.arange(low.size)
    for _ in range(tries):
        ends = _path(target[left], low[left], high[left], steps)
        at_low = function(ends[0], left)
        at_high = function(ends[1], left)
        too_high = ends[2] & (at_low > 0)
        too_low = ends[3] & ~(at_high > 0)
        settled = ~too_high & ~too_low
        found[left[settled]] = (ends[0][settled] + ends[1][settled]) / 2
        if settled.all():
            return found
        width = ends[1] - ends[0]
        slope = np.where(at_high != at_low, (at_high - at_low) / np.where(width > 0, width, 1.0), np.nan)
        secant = ends[0] - at_low / slope
        step = np.where(too_high, np.fmin(secant, ends[0] - width / 2), np.fmax(secant, ends[1] + width / 2))
        left = left[~settled]
        target[left] = step[~settled]
    found[left] = numeric.root(lambda value: function(value, left), low[left], high[left], steps)
    return found


def _balance(currents, low, high, steps=BISECTIONS):
    """Where the first of two currents overtakes the second, exactly as numeric.root finds it for
    their difference. currents(values, index) gives both currents of the flat entries index, and
    regula falsi on the logarithm of their ratio makes the guess for _guessed_root."""
    low, high = (np.array(value, dtype=float) for value in np.broadcast_arrays(low, high))
    shape = low.shape
    low, high = low.ravel(), high.ravel()
    every = np.arange(low.size)

    def difference(values, index):
        first, second = currents(values, index)
        return first - second

    def ratio(values):
        first, second = currents(values, every)
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.log(first) - np.log(second)

    at_low, at_high = ratio(low), ratio(high)
    guess = numeric.refine(ratio, low, high, at_low, at_high, GUESS_STEPS)
    # without a change of sign the bisection runs to the end that the sign points to
    guess = np.where(at_high > 0, np.where(at_low > 0, low, guess), high)
    return _guessed_root(difference, guess, low, high, steps).reshape(shape)


def _flat(*values):
    """Arrays broadcast together and flattened, so that a root finder can pick entries."""
    return [np.ravel(value) for value in np.broadcast_arrays(*values)]


# SIZES

@dataclass(frozen=True)
class GainStage:
    main_n: Mos                    # gate on the input
    main_p: Mos
    cascode_n: Mos                 # gate NBIAS
    cascode_p: Mos                 # gate PBIAS
    nbias_source: Mos              # pfet from VDD into NBIAS, gate VPG
    nbias_diode: Mos               # nfet diode on NBIAS, a copy of the cascode at lower density
    nbias_bottom: Mos              # nfet diode under it, a copy of the main device
    pbias_sink: Mos                # nfet from PBIAS, gate VCM
    pbias_diode: Mos               # pfet diode on PBIAS, a copy of the cascode
    pbias_top: Mos                 # pfet above it, gate PBIAS; sets the main pfet's |VDS|
    stage_pass: Mos                # pfet from VDD to VMG, gate VPG
    rail_cap: Mos                  # nfet capacitor on VMG


@dataclass(frozen=True)
class Driver:
    unit: Inverter                 # a copy of the replica unit
    units: int                     # per side
    stage_pass: Mos                # pfet from VDD to VMD, gate VPG
    rail_cap: Mos


@dataclass(frozen=True)
class Compensation:
    width: float                   # MIM, um
    length: float
    count: int                     # MIM squares in parallel, each side
    resistor_width: float          # res_high_po in series, um
    resistor_length: float


@dataclass(frozen=True)
class Design:
    gain: GainStage
    driver: Driver
    compensation: Compensation
    a_cmrs: float = A_CMRS


GAIN_DEVICES = tuple(GainStage.__annotations__)


# GAIN STAGE

def _diodes(table, bottom, diode, temp, current):
    """Two diode-connected devices in series from a rail: a copy of the main device under a
    copy of the cascode. Returns the lower node and the upper node, from the rail, V."""
    lower = _balance(lambda value, index: (_look(table, "id", bottom, temp, value, value), current),
                     0.0, DIODE_TOP)
    upper = _balance(lambda value, index: (_look(table, "id", diode, temp, value, value, lower), current),
                     0.0, DIODE_TOP)
    return lower, lower + upper


@lru_cache(maxsize=64)
def _diode_curve(table, width, length, temp):
    """log ID of one finger with its gate on its drain, over DIODE_CURVE at every VSB of DROPS,
    as the tabulated values and as a cubic spline along VGS."""
    values = np.log(_look(table, "id", Mos(1, width, length), temp, DIODE_CURVE[:, None], DIODE_CURVE[:, None],
                          DROPS))
    return values, CubicSpline(DIODE_CURVE, values)


def _diode_guess(values, spline, column, target):
    """VGS where each entry's column of the curve reaches its target: the chord, then Newton on the cubic."""
    values = values[:, column]
    entries = np.arange(column.size)
    index = np.clip((values <= target).sum(axis=0) - 1, 0, DIODE_CURVE.size - 2)
    lower, upper = values[index, entries], values[index + 1, entries]
    span = DIODE_CURVE[1] - DIODE_CURVE[0]
    offset = np.clip((target - lower) / np.where(upper > lower, upper - lower, 1.0), 0.0, 1.0) * span
    a, b, c, d = spline.c[:, index, column]
    for _ in range(3):
        slope = (3 * a * offset + 2 * b) * offset + c
        error = ((a * offset + b) * offset + c) * offset + d - target
        offset = np.clip(offset - error / np.where(slope > 0, slope, np.inf), 0.0, span)
    return DIODE_CURVE[index] + offset


def _self_cascode(table, diode, top, temp, current):
    """A diode-connected copy of the cascode under a device whose gate shares the diode's node.
    Returns the top device's |VDS| and the node's voltage from the rail, both V. The |VDS| is
    found on a grid of DROPS and interpolated, so that one bisection serves every entry."""
    current = np.asarray(current, dtype=float)
    shape = current.shape

    # equal currents are solved once
    current, inverse = np.unique(current, return_inverse=True)
    flat = np.repeat(current, DROPS.size)
    column = np.tile(np.arange(DROPS.size), current.size)

    def balance(value, index):
        return _look(table, "id", diode, temp, value, value, DROPS[column[index]]) - flat[index]

    with np.errstate(divide="ignore", invalid="ignore"):
        target = np.log(flat / diode.fingers)
    guess = _diode_guess(*_diode_curve(table, diode.width, diode.length, temp), column, target)
    vgs = _guessed_root(balance, guess, 0.0, DIODE_TOP).reshape(current.size, DROPS.size)
    current = current[:, None]
    excess = _look(table, "id", top, temp, DROPS + vgs, DROPS) - current
    rising = (excess[..., :-1] < 0) & (excess[..., 1:] >= 0)
    valid = rising.any(axis=-1)
    index = np.where(valid, rising.argmax(axis=-1), 0)[..., None]
    low, high = (np.take_along_axis(excess, index + step, axis=-1)[..., 0] for step in (0, 1))
    share = np.where(valid, -low / np.where(high == low, 1.0, high - low), np.nan)
    drop = DROPS[0] + (index[..., 0] + share) * (DROPS[1] - DROPS[0])
    node = (np.take_along_axis(vgs, index, axis=-1)[..., 0] * (1 - share)
            + np.take_along_axis(vgs, index + 1, axis=-1)[..., 0] * share)
    return drop[inverse].reshape(shape), (drop + node)[inverse].reshape(shape)


def _nbias(stage, nmos, pmos, temp, vdd, vpg):
    """NBIAS from a source off VDD into the two nfet diodes, so that the main nfet's |VDS|
    follows its gate, VCM, less what the cascode's lower density gives back."""
    return _nbias_branch(stage.nbias_source, stage.nbias_bottom, stage.nbias_diode, nmos, pmos, temp, vdd, vpg)


@lru_cache(maxsize=CACHE)
def _nbias_branch(source, bottom, diode, nmos, pmos, temp, vdd, vpg):
    node = 0.9
    for _ in range(2):
        current = _look(pmos, "id", source, temp, vdd - vpg, vdd - node)
        lower, node = _diodes(nmos, bottom, diode, temp, current)
    return node, lower, current


def _pbias(stage, nmos, pmos, temp, rail, vcm):
    """PBIAS, the top device's |VDS| and the branch current. The branch leaves out the main devices,
    so that candidates of the search that differ only there share it."""
    rail = np.asarray(rail, dtype=float)
    return _pbias_branch(stage.pbias_sink, stage.pbias_diode, stage.pbias_top, nmos, pmos, temp,
                         tuple(rail.ravel()), rail.shape, vcm)


@lru_cache(maxsize=CACHE)
def _pbias_branch(sink, diode, top, nmos, pmos, temp, rails, shape, vcm):
    rail = np.reshape(rails, shape)
    node = rail - vcm                  # from the rail
    for _ in range(2):
        current = _look(nmos, "id", sink, temp, vcm, rail - node)
        drop, node = _self_cascode(pmos, diode, top, temp, current)
    return rail - node, drop, current


def _pull_up(stage, pmos, temp, rail, vin, vout, pbias):
    """The main pfet's |VDS| and current with the output held."""
    rails, gates = _flat(rail, pbias)

    def up(drop, index):
        rail, pbias = rails[index], gates[index]
        return (_look(pmos, "id", stage.main_p, temp, rail - vin, drop),
                _look(pmos, "id", stage.cascode_p, temp, rail - drop - pbias, rail - drop - vout, drop))

    drop = _balance(up, 0.0, rail - vout)
    return drop, _look(pmos, "id", stage.main_p, temp, rail - vin, drop)


def _halves(stage, nmos, pmos, temp, rail, vin, vout, nbias, pbias):
    """Each side's pull-down and pull-up with the output held: the main devices' |VDS| and currents."""
    def down(drop, index):
        return (_look(nmos, "id", stage.main_n, temp, vin, drop),
                _look(nmos, "id", stage.cascode_n, temp, nbias - drop, vout - drop, drop))

    drop_n = _balance(down, 0.0, vout)
    return (drop_n, _look(nmos, "id", stage.main_n, temp, vin, drop_n),
            *_pull_up(stage, pmos, temp, rail, vin, vout, pbias))


def _stage_draw(stage, nmos, pmos, temp, rail, vcm, vout, nbias):
    pbias, _, pbias_current = _pbias(stage, nmos, pmos, temp, rail, vcm)
    _, up = _pull_up(stage, pmos, temp, rail, vcm, vout, pbias)
    return 2 * up + pbias_current


def _rail(draw, supply, low, high):
    """The rail where a rising draw meets a falling supply, by two rounds of grid and interpolation."""
    for _ in range(2):
        grid = np.linspace(low, high, RAIL_GRID)
        excess = draw(grid) - supply(grid)
        rising = np.flatnonzero((excess[:-1] < 0) & (excess[1:] >= 0))
        if not rising.size:
            return math.nan
        index = rising[0]
        low, high = grid[index], grid[index + 1]
        share = -excess[index] / (excess[index + 1] - excess[index])
        found = low + share * (high - low)
    return found


@dataclass
class StagePoint:
    """The gain stage at one condition, per side, with its outputs held at vout."""
    rail: float                    # VMG
    nbias: float
    pbias: float
    drop_n: float                  # |VDS| of the main nfet
    drop_p: float
    down: float                    # current of the main nfet, A
    up: float
    imbalance: float               # (up - down) / down, %: what the output CMFB must take
    gm: float
    paths: tuple                   # (gm, pole at the cascode's source in Hz) of the nfet and of the pfet
    output_conductance: float
    gain_db: float
    output_capacitance: float      # at the stage's output, without the driver
    current: float                 # from VDD through the stage's pass device
    drops: dict                    # |VDS| of every device, V


def gain_point(stage, process, temp, vdd, vpg, vcm, vout):
    point = _gain_point(stage, process, temp, *(float(value) for value in (vdd, vpg, vcm, vout)))
    return replace(point, drops=dict(point.drops))


# the search, the compensation and the budgets ask for the same points again
@lru_cache(maxsize=CACHE)
def _gain_point(stage, process, temp, vdd, vpg, vcm, vout):
    nmos, pmos = bias.device_tables(process)
    supply_mos = stage.stage_pass

    def supply(rail):
        return _look(pmos, "id", supply_mos, temp, vdd - vpg, vdd - rail)

    nbias, _, nbias_current = (float(value) for value in _nbias(stage, nmos, pmos, temp, vdd, vpg))
    rail = _rail(lambda value: _stage_draw(stage, nmos, pmos, temp, value, vcm, vout, nbias), supply,
                 vout + 2 * TABLE_FLOOR, vdd - TABLE_FLOOR)
    if not math.isfinite(rail):
        raise SizeError(f"gain stage at {process}, {temp} C, {vdd:g} V: its pass device and its draw"
                        f" do not meet between {vout + 2 * TABLE_FLOOR:.3f} V and {vdd - TABLE_FLOOR:.3f} V")
    pbias, pbias_drop, pbias_current = (float(value) for value in _pbias(stage, nmos, pmos, temp, rail, vcm))
    drop_n, down, drop_p, up = (float(value) for value in
                                _halves(stage, nmos, pmos, temp, rail, vcm, vout, nbias, pbias))
    # the draw at the solved rail, so that the split between the halves and the branches is exact
    up = (float(supply(rail)) - pbias_current) / 2

    cascode_n = (nbias - drop_n, vout - drop_n, drop_n)
    cascode_p = (rail - drop_p - pbias, rail - drop_p - vout, drop_p)

    def small(table, mos, vgs, vds, vsb=0.0):
        return {name: float(_look(table, name, mos, temp, vgs, vds, vsb))
                for name in ("gm", "gds", "gmb", "cdd", "cbd", "cgdo", "cgs", "cgso")}

    main_n = small(nmos, stage.main_n, vcm, drop_n)
    main_p = small(pmos, stage.main_p, rail - vcm, drop_p)
    top_n = small(nmos, stage.cascode_n, *cascode_n)
    top_p = small(pmos, stage.cascode_p, *cascode_p)

    def looking_down(main, cascode):
        return main["gds"] * cascode["gds"] / (cascode["gm"] + cascode["gmb"] + cascode["gds"] + main["gds"])

    output = looking_down(main_n, top_n) + looking_down(main_p, top_p)
    gm = main_n["gm"] + main_p["gm"]

    # the node between main device and cascode; the source junction is taken equal to the drain's
    def inner_pole(main, cascode):
        node = (main["cdd"] + main["cbd"] + main["cgdo"] + abs(cascode["cgs"]) + cascode["cgso"]
                + cascode["cbd"])
        return (cascode["gm"] + cascode["gmb"] + cascode["gds"]) / (2 * math.pi * node)
    drops = {"stage_pass": vdd - rail, "main_n": drop_n, "cascode_n": vout - drop_n, "main_p": drop_p,
             "cascode_p": rail - drop_p - vout, "nbias_source": vdd - nbias, "pbias_sink": pbias,
             "pbias_top": float(pbias_drop)}
    return StagePoint(rail=rail, nbias=nbias, pbias=pbias, drop_n=drop_n, drop_p=drop_p, down=down, up=up,
                      imbalance=(up / down - 1) * 100, gm=gm,
                      paths=((main_n["gm"], inner_pole(main_n, top_n)), (main_p["gm"], inner_pole(main_p, top_p))),
                      output_conductance=output,
                      gain_db=20 * math.log10(gm / output),
                      output_capacitance=sum(top_n[name] + top_p[name] for name in ("cdd", "cbd", "cgdo")),
                      current=float(supply(rail)) + nbias_current, drops=drops)


# DRIVER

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
        return _look(pmos, "id", driver.stage_pass, temp, vdd - vpg, vdd - rail)

    def draw(rail):
        return 2 * solve_inverter(side, rail, process, temp).current

    rail = _rail(draw, supply, 0.5, vdd - TABLE_FLOOR)
    if not math.isfinite(rail):
        raise SizeError(f"driver at {process}, {temp} C, {vdd:g} V: its pass device and its draw do not meet")
    point = solve_inverter(side, rail, process, temp)
    return DriverPoint(rail=rail, trip=float(point.trip[0]), current=float(supply(rail)),
                       gm=float(point.gm[0]), gds=float(point.gds[0]),
                       input_capacitance=float(point.input_capacitance[0]),
                       output_capacitance=float(point.output_capacitance[0]))


# COMPENSATION

def response(gm1, g1, c1, gm2, g2, c2, cc=0.0, rz=0.0, frequencies=FREQUENCIES, a_cmrs=1.0, cmrs_pole=None,
             paths=None):
    """Open-loop gain of two inverting stages, the second bridged by Cc in series with Rz,
    with an optional first stage of gain a_cmrs and one pole in front. With paths, the first
    stage's gm is the sum of (gm, pole in Hz) pairs, one for each cascoded side."""
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    if paths is not None:
        gm1 = sum(gm / (1 + s / (2 * math.pi * pole)) for gm, pole in paths)
    bridge = s * cc / (1 + s * cc * rz)
    gain = gm1 * (gm2 - bridge) / ((g1 + s * c1 + bridge) * (g2 + s * c2 + bridge) + bridge * (gm2 - bridge))
    if cmrs_pole is not None:
        gain = gain / (1 + s / (2 * math.pi * cmrs_pole))
    return a_cmrs * gain


class ResponseError(ValueError):
    pass


def crossover(frequencies, gain):
    """The first frequency at which |A| falls through 1 and the phase margin there, interpolated
    in log frequency. The phase is unwrapped from the lowest frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size < 2 or gain.shape != frequencies.shape:
        raise ResponseError("the response needs two frequencies or more, each with one value")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gain)) and np.all(gain != 0)):
        raise ResponseError("the response is not finite and non-zero at every frequency")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ResponseError("the frequencies do not rise from above 0 Hz")
    magnitude = 20 * np.log10(np.abs(gain))
    falls = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if not falls.size:
        raise ResponseError(f"|A| does not fall through 1 between {frequencies[0]:g} Hz and"
                            f" {frequencies[-1]:g} Hz")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logs = np.log10(frequencies)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return (10 ** (logs[index] + share * (logs[index + 1] - logs[index])),
            180 + phase[index] + share * (phase[index + 1] - phase[index]))


def second_pole(gm2, c1, c2, cc):
    """p2 of the Miller pair, Hz."""
    return gm2 * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))


def nulling_zero(gm2, cc, rz):
    """The zero of Cc and Rz, Hz; negative in the left half plane, infinite at Rz = 1/gm2."""
    difference = 1 / gm2 - rz
    return math.inf if difference == 0 else 1 / (2 * math.pi * cc * difference)


# CORNERS

@dataclass
class CornerBudget:
    point: object                  # spec.Point
    gain: StagePoint
    driver: DriverPoint
    miller: float                  # Cc, F
    nulling: float                 # Rz, Ohm
    node_capacitance: float        # at the gain stage's output, the driver's input included, F
    gbw: float                     # A_cmrs gm / (2 pi Cc), Hz
    p2: float                      # Hz
    zero: float                    # Hz
    crossover: float               # of the full model, the CMRS pole included, Hz
    phase_margin: float
    a_cmrs: float
    least_drop: tuple              # (device, |VDS|, 4 UT)

    @property
    def total_db(self):
        return 20 * math.log10(self.a_cmrs) + self.gain.gain_db + self.driver.gain_db


def miller_values(compensation, temp, res, cap):
    miller = float(capacitor.capacitance(compensation.width, compensation.length, temp, cap)) * compensation.count
    nulling = float(resistor.resistance(compensation.resistor_width, compensation.resistor_length, temp, res))
    return miller, nulling


def corner_budget(design, bias_design, point, bias_row=None):
    if bias_row is None:
        (bias_row,) = _bias_rows(bias_design, [point])
    vdd, vpg, vcm = point.vdd, bias_row["vpg"], bias_row["vcm"]
    driver = driver_point(design.driver, point.process, point.temp, vdd, vpg)
    gain = gain_point(design.gain, point.process, point.temp, vdd, vpg, vcm, driver.trip)
    miller, nulling = miller_values(design.compensation, point.temp, point.res, getattr(point, "cap", point.res))
    c1 = gain.output_capacitance + driver.input_capacitance
    c2 = driver.output_capacitance + LOAD_CAPACITANCE
    model = response(gain.gm, gain.output_conductance, c1, driver.gm, driver.gds, c2, miller, nulling,
                     a_cmrs=design.a_cmrs, cmrs_pole=CMRS_POLE, paths=gain.paths)
    frequency, margin = crossover(FREQUENCIES, model)
    least = HEADROOM * thermal_voltage(point.temp)
    drops = dict(gain.drops) | {"driver_pass": vdd - driver.rail, "driver_n": driver.trip,
                                "driver_p": driver.rail - driver.trip}
    name = min(drops, key=drops.get)
    return CornerBudget(point=point, gain=gain, driver=driver, miller=miller, nulling=nulling,
                        node_capacitance=c1, gbw=design.a_cmrs * gain.gm / (2 * math.pi * miller),
                        p2=second_pole(driver.gm, c1, c2, miller), zero=nulling_zero(driver.gm, miller, nulling),
                        crossover=frequency, phase_margin=margin, a_cmrs=design.a_cmrs,
                        least_drop=(name, drops[name], least))


@lru_cache(maxsize=16)
def _solved_points(bias_design, points):
    return bias.solve_points(bias_design, list(points))


def _bias_rows(bias_design, points):
    """The bias at every point, solved once for every sizing step and budget."""
    return [dict(row) for row in _solved_points(bias_design, tuple(points))]


def budgets(design, bias_design, points):
    rows = _bias_rows(bias_design, points)
    return [corner_budget(design, bias_design, point, row) for point, row in zip(points, rows)]


def problems(budget):
    """Why one corner's budget is out of range; empty when it is in."""
    found = []
    where = f"{budget.point.corner}"
    for name, drop in {**budget.gain.drops, "driver_pass": budget.point.vdd - budget.driver.rail,
                       "driver_n": budget.driver.trip,
                       "driver_p": budget.driver.rail - budget.driver.trip}.items():
        if not math.isfinite(drop):
            found.append(f"{where}: {name} has no solved |VDS|")
        elif drop < budget.least_drop[2]:
            found.append(f"{where}: {name} has {drop * 1000:.0f} mV across it, under {HEADROOM:g} UT"
                         f" ({budget.least_drop[2] * 1000:.0f} mV)")
    if not math.isfinite(budget.gain.imbalance):
        found.append(f"{where}: the gain stage's imbalance is not solved")
    elif abs(budget.gain.imbalance) > BALANCE_LIMIT:
        found.append(f"{where}: the gain stage does not balance within {BALANCE_LIMIT:g}% of its current"
                     f" ({budget.gain.imbalance:+.2f}%)")
    return found


def report(rows):
    lines = ["corner   VMG    NBIAS  PBIAS  VMD    imbalance  gain stage  driver  total  GBW    p2     zero"
             "    crossing  margin  current  least VDS",
             "         V      V      V      V      %          dB          dB      dB     MHz    MHz    MHz"
             "     MHz       deg     uA"]
    for row in rows:
        zero = row.zero / 1e6
        lines.append(
            f"{row.point.corner:8s} {row.gain.rail:.3f}  {row.gain.nbias:.3f}  {row.gain.pbias:.3f}"
            f"  {row.driver.rail:.3f}  {row.gain.imbalance:+6.2f}     {row.gain.gain_db:5.1f}       "
            f"{row.driver.gain_db:4.1f}    {row.total_db:4.1f}   {row.gbw / 1e6:5.1f}  {row.p2 / 1e6:5.0f}"
            f"  {zero:6.0f}  {row.crossover / 1e6:6.1f}    {row.phase_margin:5.1f}"
            f"   {(row.gain.current + row.driver.current) * 1e6:5.1f}    {row.least_drop[0]}"
            f" {row.least_drop[1] * 1000:.0f} mV")
    return "\n".join(lines)


# SIZING

MAIN = (4.0, 0.15)             # the replica's finger, so that the main nfet's current follows the replica's
CASCODE_N = (4.0, 0.5)         # nfet VGS hardly moves with length, and gm/gds is seven times that at 0.15 um
CASCODE_P_LENGTH = 0.15        # at 0.18 um the pfet's |VT| leaves PBIAS near 0 V at ff, 125 C
PASS = (2.0, 0.5)              # the narrower finger halves the current step of the bias's own 4 um one
NBIAS_SOURCE = Mos(1, 0.75, 1.0)
PBIAS_TOPS = (Mos(1, 4.0, 0.15), Mos(1, 4.0, 0.18))
PBIAS_DIODES = (2, 4, 6, 8)
FIRST_FINGERS = 8              # main nfet fingers while the rest is searched
RAIL_CAP = Mos(16, 10.0, 1.0)
MAIN_N_FINGERS = range(6, 13)
MAIN_P_RATIOS = (2.5, 3, 4)    # main pfet fingers per main nfet finger
CASCODE_TARGET = 4.5           # least cascode and main |VDS| that the bias branches aim for, in UT
GBW_FLOOR = 46e6               # least crossover over the corners, 15% over the specification's 40 MHz
DRIVER_GM = 1.9e-3             # per side at tt
DRIVER_PASS = (4.0, 0.5)
NULLING_WIDTH = 2.85
DESIGN_CORNER = "tt"


def _stage(n, p, cascode_p_length, bottom, diode, pbias_diode, passes, top=PBIAS_TOPS[0]):
    return GainStage(main_n=Mos(n, *MAIN), main_p=Mos(p, *MAIN), cascode_n=Mos(n, *CASCODE_N),
                     cascode_p=Mos(p, MAIN[0], cascode_p_length), nbias_source=NBIAS_SOURCE,
                     nbias_diode=Mos(diode, *CASCODE_N), nbias_bottom=Mos(bottom, *MAIN),
                     pbias_sink=Mos(1, *MAIN), pbias_diode=Mos(pbias_diode, MAIN[0], cascode_p_length),
                     pbias_top=top, stage_pass=Mos(passes, *PASS), rail_cap=RAIL_CAP)


def _evaluate(stage, conditions):
    """Every condition's point, or None when one does not solve."""
    found = []
    for point, row, driver in conditions:
        try:
            found.append(gain_point(stage, point.process, point.temp, point.vdd, row["vpg"], row["vcm"],
                                    driver.trip))
        except SizeError:
            return None
    return found


def _least(points, conditions):
    """The least |VDS| in UT over the conditions, and where it is."""
    found = []
    for point, (condition, _, _) in zip(points, conditions):
        ut = thermal_voltage(condition.temp)
        found.extend((value / ut, f"{name} at {condition.corner}") for name, value in point.drops.items())
    return min(found)


def size_driver(bias_design, conditions, log):
    unit = bias_design.unit
    point, row = next(item for item in conditions if item[0].corner == DESIGN_CORNER)
    units = math.ceil(DRIVER_GM / solve_inverter(unit, row["vmb"], point.process, point.temp).gm.item())
    ratio = []
    for point, row in conditions:
        side = solve_inverter(unit.scaled(units), row["vmb"], point.process, point.temp)
        finger = _look(bias.device_tables(point.process)[1], "id", Mos(1, *DRIVER_PASS), point.temp,
                       point.vdd - row["vpg"], point.vdd - row["vmb"])
        ratio.append(2 * side.current.item() / float(finger))
    fingers = round(float(np.median(ratio)))
    log(f"size ota: driver {units} units a side, pass device {fingers} fingers"
        f" ({min(ratio):.2f} to {max(ratio):.2f} asked for over the corners)")
    return Driver(unit=unit, units=units, stage_pass=Mos(fingers, *DRIVER_PASS), rail_cap=RAIL_CAP)


def _nbias_diodes(n, conditions):
    """The NBIAS diodes whose nfet cascode |VDS| is least over the corners while at CASCODE_TARGET UT or
    more, since the main nfet follows the replica closer the nearer its VDS is to VCM."""
    best = None
    for bottom in range(1, n // 2 + 1):
        for diode in range(1, n // 2 + 1):
            stage = _stage(n, n, CASCODE_P_LENGTH, bottom, diode, 1, 1)
            least = math.inf
            for point, row, driver in conditions:
                nmos, pmos = bias.device_tables(point.process)
                nbias = _nbias(stage, nmos, pmos, point.temp, point.vdd, row["vpg"])[0]
                drop = _balance(lambda value, index: (
                    _look(nmos, "id", stage.main_n, point.temp, row["vcm"], value),
                    _look(nmos, "id", stage.cascode_n, point.temp, nbias - value, driver.trip - value, value)),
                    0.0, driver.trip)
                least = min(least, float(driver.trip - drop) / thermal_voltage(point.temp))
            if least >= CASCODE_TARGET and (best is None or least < best[0]):
                best = (least, bottom, diode)
    if best is None:
        raise SizeError(f"no NBIAS diodes leave the nfet cascode {CASCODE_TARGET:g} UT at every corner")
    return best[1], best[2]


def _centred(points, passes):
    """Pass fingers, not rounded, that centre up/down over the corners; up follows the pass device."""
    ratios = np.array([point.up / point.down for point in points])
    return passes / math.sqrt(ratios.max() * ratios.min())


def size_gain_stage(conditions, log):
    """The pfet side's fingers, PBIAS branch and pass device at FIRST_FINGERS nfet fingers for the largest
    least |VDS|, then the nfet and pass fingers, with the bias branches scaled alike, for the smallest
    worst imbalance over the corners with every |VDS| at HEADROOM UT or more."""
    n0 = FIRST_FINGERS
    bottom, diode = _nbias_diodes(n0, conditions)
    passes = n0
    trial = _evaluate(_stage(n0, 3 * n0, CASCODE_P_LENGTH, bottom, diode, 2, passes), conditions)
    if trial is None:
        raise SizeError("the first gain stage of the search does not solve at every corner")
    passes = max(1, round(_centred(trial, passes)))

    best = None
    for ratio in MAIN_P_RATIOS:
        for top in PBIAS_TOPS:
            for pbias_diode in PBIAS_DIODES:
                stage = _stage(n0, round(ratio * n0), CASCODE_P_LENGTH, bottom, diode, pbias_diode, passes, top)
                points = _evaluate(stage, conditions)
                if points is None:
                    continue
                least, where = _least(points, conditions)
                gain = min(point.gain_db for point in points)
                if best is None or (round(least, 1), gain) > best[0]:
                    best = ((round(least, 1), gain), ratio, top, pbias_diode, points, where)
    if best is None:
        raise SizeError("no gain stage of the search solves at every corner")
    _, ratio, top, pbias_diode, points, where = best
    log(f"size ota: pfet ratio {ratio:g}, PBIAS diode {pbias_diode} and top {top.fingers} x {top.width:g}/"
        f"{top.length:g}, least |VDS| {_least(points, conditions)[0]:.2f} UT ({where})")
    per_finger = _centred(points, passes) / n0

    kept = None
    tried = []
    for n in MAIN_N_FINGERS:
        scale = n / n0
        for count in sorted({max(1, math.floor(per_finger * n)), max(1, math.ceil(per_finger * n))}):
            stage = _stage(n, round(ratio * n), CASCODE_P_LENGTH, max(1, round(bottom * scale)),
                           max(1, round(diode * scale)), max(1, round(pbias_diode * scale)), count, top)
            points = _evaluate(stage, conditions)
            if points is None:
                tried.append(f"{n} nfet and {count} pass fingers: does not solve")
                continue
            worst = max(abs(point.imbalance) for point in points)
            least, where = _least(points, conditions)
            tried.append(f"{n} nfet and {count} pass fingers: worst imbalance {worst:.2f}%,"
                         f" least |VDS| {least:.2f} UT ({where})")
            if least >= HEADROOM and (kept is None or worst < kept[0] - 1e-9):
                kept = (worst, stage, tried[-1])
    for line in tried:
        log(f"size ota: tried {line}")
    if kept is None:
        raise SizeError(f"no gain stage of the search leaves every |VDS| at {HEADROOM:g} UT at every corner")
    log(f"size ota: gain stage kept: {kept[2]}")
    return kept[1]


def _compensation(miller, conditions, node):
    """MIM squares for a Cc at tt, and Rz for a zero on p2 at tt, node being the gain stage's
    output capacitance there."""
    largest = float(capacitor.capacitance(capacitor.SIDE_RANGE[1], capacitor.SIDE_RANGE[1], 27, "nominal"))
    count = math.ceil(miller / largest)
    side = math.ceil(float(capacitor.side_for(miller / count, 27, "nominal")) * 100) / 100
    miller = float(capacitor.capacitance(side, side, 27, "nominal")) * count
    _, _, driver_tt = next(item for item in conditions if item[0].corner == DESIGN_CORNER)
    load = driver_tt.output_capacitance + LOAD_CAPACITANCE
    nulling = (1 + (node + load + node * load / miller) / miller) / driver_tt.gm
    length = round(float(resistor.length_for(nulling, NULLING_WIDTH, 27, "nominal")), 2)
    return Compensation(width=side, length=side, count=count, resistor_width=NULLING_WIDTH, resistor_length=length)


def size_compensation(gain, driver, a_cmrs, bias_design, points, conditions):
    """Cc from the formula at the corner of least gm per capacitance, then scaled until the full model's
    least crossover over the corners, the CMRS pole included, reaches GBW_FLOOR."""
    needed = []
    reference = float(capacitor.capacitance(20.0, 20.0, 27, "nominal"))
    stages = _evaluate(gain, conditions)
    for (point, _, _), stage_point in zip(conditions, stages):
        scale = float(capacitor.capacitance(20.0, 20.0, point.temp, point.cap)) / reference
        needed.append(a_cmrs * stage_point.gm / (2 * math.pi * GBW_FLOOR) / scale)
    miller = min(needed)
    index = next(index for index, item in enumerate(conditions) if item[0].corner == DESIGN_CORNER)
    node = stages[index].output_capacitance + conditions[index][2].input_capacitance
    for _ in range(4):
        compensation = _compensation(miller, conditions, node)
        design = Design(gain=gain, driver=driver, compensation=compensation, a_cmrs=a_cmrs)
        least = min(budget.crossover for budget in budgets(design, bias_design, points))
        miller *= least / GBW_FLOOR
    return _compensation(miller, conditions, node)


def conditions_at(bias_design, driver, points):
    rows = _bias_rows(bias_design, points)
    return [(point, row, driver_point(driver, point.process, point.temp, point.vdd, row["vpg"]))
            for point, row in zip(points, rows)]


def size(bias_design, points, a_cmrs=A_CMRS, log=print):
    rows = _bias_rows(bias_design, points)
    driver = size_driver(bias_design, list(zip(points, rows)), log)
    conditions = conditions_at(bias_design, driver, points)
    gain = size_gain_stage(conditions, log)
    compensation = size_compensation(gain, driver, a_cmrs, bias_design, points, conditions)
    log(f"size ota: Cc {compensation.count} x {compensation.width:g} x {compensation.length:g} um,"
        f" Rz {compensation.resistor_width:g} x {compensation.resistor_length:g} um")
    return Design(gain=gain, driver=driver, compensation=compensation, a_cmrs=a_cmrs)
