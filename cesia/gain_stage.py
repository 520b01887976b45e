import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np
from scipy.interpolate import CubicSpline

from cesia import bias, roots
from cesia.bias import HEADROOM, SWITCH_N, SWITCH_P, TABLE_FLOOR, Mos, thermal_voltage
from cesia.kit import SizeError
from cesia.roots import CACHE, look

DROPS = np.linspace(0.0, 0.8, 81)   # grid of the self-cascode's |VDS|, V
DIODE_TOP = 1.5                # upper end of every diode's VGS bisection, V
DIODE_CURVE = np.linspace(0.0, DIODE_TOP, 151)   # VGS grid of the diode's tabulated curve, V
GATE_SPAN = 0.3                # the balanced pass gate is searched this far either side of VPG, V
GATE_STEPS = 10
NBIAS_SETTLED = 0.99           # NBIAS's wake phase ends at this share of its settled level
NBIAS_STEPS = 64
MAIN_DROP = 0.15               # V, about the main nfets' settled |VDS| at every corner
GATE_SECANTS = 6
BALANCE_TOLERANCE = 0.01       # %, of the balanced stage's imbalance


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
    stage_pass: Mos                # pfet from VDD to VMG, gate VCF from the output CMFB
    rail_cap: Mos                  # nfet capacitor on VMG
    enable_inverter_n: Mos = SWITCH_N
    enable_inverter_p: Mos = SWITCH_P
    rail_off: Mos = SWITCH_N       # VMG to VSS with EN low
    output_off: Mos = SWITCH_N     # each output to VSS with EN low


GAIN_DEVICES = tuple(GainStage.__annotations__)


# GAIN STAGE

def _diodes(table, bottom, diode, temp, current):
    """Two diode-connected devices in series from a rail: a copy of the main device under a
    copy of the cascode. Returns the lower node and the upper node, from the rail, V."""
    lower = roots.balance(lambda value, index: (look(table, "id", bottom, temp, value, value), current),
                          0.0, DIODE_TOP)
    upper = roots.balance(lambda value, index: (look(table, "id", diode, temp, value, value, lower), current),
                          0.0, DIODE_TOP)
    return lower, lower + upper


@lru_cache(maxsize=64)
def _diode_curve(table, width, length, temp):
    """log ID of one finger with its gate on its drain, over DIODE_CURVE at every VSB of DROPS,
    as the tabulated values and as a cubic spline along VGS."""
    values = np.log(look(table, "id", Mos(1, width, length), temp, DIODE_CURVE[:, None], DIODE_CURVE[:, None],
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
        return look(table, "id", diode, temp, value, value, DROPS[column[index]]) - flat[index]

    with np.errstate(divide="ignore", invalid="ignore"):
        target = np.log(flat / diode.fingers)
    guess = _diode_guess(*_diode_curve(table, diode.width, diode.length, temp), column, target)
    vgs = roots.guessed_root(balance, guess, 0.0, DIODE_TOP).reshape(current.size, DROPS.size)
    current = current[:, None]
    excess = look(table, "id", top, temp, DROPS + vgs, DROPS) - current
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
        current = look(pmos, "id", source, temp, vdd - vpg, vdd - node)
        lower, node = _diodes(nmos, bottom, diode, temp, current)
    return node, lower, current


def nbias_time(stage, process, temp, vdd, vpg, share=NBIAS_SETTLED):
    """Wake phase of NBIAS: from VSS to share of its settled level, charged by its source's current less
    what its two diodes in series already take, s. The gates of both cascode nfets and of the diodes are
    counted."""
    nmos, pmos = bias.device_tables(process)
    node, _, current = (float(value) for value in _nbias(stage, nmos, pmos, temp, vdd, vpg))

    # the diode stack's current against its top, tabulated through its own solve
    currents = np.geomspace(1e-13, 2 * current, NBIAS_STEPS)
    stack = [_diodes(nmos, stage.nbias_bottom, stage.nbias_diode, temp, value) for value in currents]
    lowers, tops = (np.array([float(item[index]) for item in stack]) for index in (0, 1))

    levels = np.linspace(0.0, share * node, NBIAS_STEPS + 1)[1:] - share * node / (2 * NBIAS_STEPS)
    taken = np.exp(np.interp(levels, tops, np.log(currents), left=np.log(currents[0])))
    inner = np.interp(levels, tops, lowers, left=0.0)
    # a cascode's source, the main nfet's drain, follows its gate once the cascode reaches the main nfet's
    # current, so its gate-source part is charged only below that
    follows = levels > node - MAIN_DROP
    vgs = np.minimum(levels, node - MAIN_DROP)
    cascode = (look(nmos, "cgg", stage.cascode_n, temp, vgs, 0.5)
               - np.where(follows, np.abs(look(nmos, "cgs", stage.cascode_n, temp, vgs, 0.5)), 0.0))
    capacitance = (2 * cascode + look(nmos, "cgg", stage.nbias_diode, temp, levels - inner, levels - inner, inner)
                   + look(nmos, "cgg", stage.nbias_bottom, temp, inner, inner))
    charging = look(pmos, "id", stage.nbias_source, temp, vdd - vpg, vdd - levels) - taken
    return float(np.sum(capacitance / charging) * share * node / NBIAS_STEPS)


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
        current = look(nmos, "id", sink, temp, vcm, rail - node)
        drop, node = _self_cascode(pmos, diode, top, temp, current)
    return rail - node, drop, current


def _pull_up(stage, pmos, temp, rail, vin, vout, pbias):
    """The main pfet's |VDS| and current with the output held."""
    rails, gates = roots.flat(rail, pbias)

    def up(drop, index):
        rail, pbias = rails[index], gates[index]
        return (look(pmos, "id", stage.main_p, temp, rail - vin, drop),
                look(pmos, "id", stage.cascode_p, temp, rail - drop - pbias, rail - drop - vout, drop))

    drop = roots.balance(up, 0.0, rail - vout)
    return drop, look(pmos, "id", stage.main_p, temp, rail - vin, drop)


def _halves(stage, nmos, pmos, temp, rail, vin, vout, nbias, pbias):
    """Each side's pull-down and pull-up with the output held: the main devices' |VDS| and currents."""
    def down(drop, index):
        return (look(nmos, "id", stage.main_n, temp, vin, drop),
                look(nmos, "id", stage.cascode_n, temp, nbias - drop, vout - drop, drop))

    drop_n = roots.balance(down, 0.0, vout)
    return (drop_n, look(nmos, "id", stage.main_n, temp, vin, drop_n),
            *_pull_up(stage, pmos, temp, rail, vin, vout, pbias))


def _stage_draw(stage, nmos, pmos, temp, rail, vcm, vout, nbias):
    pbias, _, pbias_current = _pbias(stage, nmos, pmos, temp, rail, vcm)
    _, up = _pull_up(stage, pmos, temp, rail, vcm, vout, pbias)
    return 2 * up + pbias_current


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
    input_capacitance: float       # at each input, gate-drain capacitance times its Miller factor
    current: float                 # from VDD through the stage's pass device
    drops: dict                    # |VDS| of every device, V


def gain_point(stage, process, temp, vdd, vpg, vcm, vout, gate=None):
    """The stage with its outputs held at vout and its pass gate at gate (VPG when not given)."""
    gate = vpg if gate is None else gate
    point = _gain_point(stage, process, temp, *(float(value) for value in (vdd, vpg, vcm, vout, gate)))
    return replace(point, drops=dict(point.drops))


def balanced_gate(stage, process, temp, vdd, vpg, vcm, vout):
    """The pass gate at which the pull-ups carry exactly what the main nfets set, as the output CMFB
    holds it, and the stage's point there."""
    nmos, pmos = bias.device_tables(process)
    nbias = float(_nbias(stage, nmos, pmos, temp, vdd, vpg)[0])
    top = vdd - TABLE_FLOOR

    def imbalance(gate):
        return gain_point(stage, process, temp, vdd, vpg, vcm, vout, gate).imbalance

    def above(gate):
        try:
            return imbalance(gate) > 0
        except SizeError:
            # no rail between the outputs and VDD: the pass device gives too much even at the top, or too little
            supply = look(pmos, "id", stage.stage_pass, temp, vdd - gate, vdd - top)
            return bool(supply > _stage_draw(stage, nmos, pmos, temp, top, vcm, vout, nbias))

    low, high = vpg - GATE_SPAN, vpg + GATE_SPAN
    for _ in range(GATE_STEPS):
        middle = (low + high) / 2
        low, high = (middle, high) if above(middle) else (low, middle)

    # the imbalance is smooth inside the bracket, so secant steps finish it
    gate = (low + high) / 2
    try:
        points = [(low, imbalance(low)), (high, imbalance(high))]
        for _ in range(GATE_SECANTS):
            (first, at_first), (second, at_second) = points[-2:]
            if at_second == at_first or abs(at_second) < BALANCE_TOLERANCE / 10:
                break
            gate = min(max(second - at_second * (second - first) / (at_second - at_first), low), high)
            points.append((gate, imbalance(gate)))
        gate = min(points, key=lambda item: abs(item[1]))[0]
    except SizeError:
        pass
    point = gain_point(stage, process, temp, vdd, vpg, vcm, vout, gate)
    if abs(point.imbalance) > BALANCE_TOLERANCE:
        raise SizeError(f"gain stage at {process}, {temp} C, {vdd:g} V: no pass gate within {GATE_SPAN * 1000:.0f} mV"
                        f" of VPG balances it ({point.imbalance:+.2f}% left)")
    return gate, point


# the search, the compensation and the budgets ask for the same points again
@lru_cache(maxsize=CACHE)
def _gain_point(stage, process, temp, vdd, vpg, vcm, vout, pass_gate):
    nmos, pmos = bias.device_tables(process)
    supply_mos = stage.stage_pass

    def supply(rail):
        return look(pmos, "id", supply_mos, temp, vdd - pass_gate, vdd - rail)

    nbias, _, nbias_current = (float(value) for value in _nbias(stage, nmos, pmos, temp, vdd, vpg))
    rail = roots.rail(lambda value: _stage_draw(stage, nmos, pmos, temp, value, vcm, vout, nbias), supply,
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
        return {name: float(look(table, name, mos, temp, vgs, vds, vsb))
                for name in ("gm", "gds", "gmb", "cdd", "cbd", "cgdo", "cgs", "cgso", "cgd")}

    main_n = small(nmos, stage.main_n, vcm, drop_n)
    main_p = small(pmos, stage.main_p, rail - vcm, drop_p)
    top_n = small(nmos, stage.cascode_n, *cascode_n)
    top_p = small(pmos, stage.cascode_p, *cascode_p)

    def looking_down(main, cascode):
        return main["gds"] * cascode["gds"] / (cascode["gm"] + cascode["gmb"] + cascode["gds"] + main["gds"])

    # The main devices sit a few UT into saturation, so part of their signal current returns
    # through their own gds instead of passing the cascode.
    def passed(main, cascode):
        into = cascode["gm"] + cascode["gmb"] + cascode["gds"]
        return main["gm"] * into / (into + main["gds"])

    output = looking_down(main_n, top_n) + looking_down(main_p, top_p)
    gm = passed(main_n, top_n) + passed(main_p, top_p)

    # the node between main device and cascode; the source junction is taken equal to the drain's
    def inner_pole(main, cascode):
        node = (main["cdd"] + main["cbd"] + main["cgdo"] + abs(cascode["cgs"]) + cascode["cgso"]
                + cascode["cbd"])
        return (cascode["gm"] + cascode["gmb"] + cascode["gds"] + main["gds"]) / (2 * math.pi * node)

    def gate(main, cascode):
        miller = 1 + main["gm"] / (cascode["gm"] + cascode["gmb"] + cascode["gds"])
        return abs(main["cgs"]) + main["cgso"] + (abs(main["cgd"]) + main["cgdo"]) * miller

    drops = {"stage_pass": vdd - rail, "main_n": drop_n, "cascode_n": vout - drop_n, "main_p": drop_p,
             "cascode_p": rail - drop_p - vout, "nbias_source": vdd - nbias, "pbias_sink": pbias,
             "pbias_top": float(pbias_drop)}
    return StagePoint(rail=rail, nbias=nbias, pbias=pbias, drop_n=drop_n, drop_p=drop_p, down=down, up=up,
                      imbalance=(up / down - 1) * 100, gm=gm,
                      paths=((passed(main_n, top_n), inner_pole(main_n, top_n)),
                             (passed(main_p, top_p), inner_pole(main_p, top_p))),
                      output_conductance=output,
                      gain_db=20 * math.log10(gm / output),
                      output_capacitance=sum(top_n[name] + top_p[name] for name in ("cdd", "cbd", "cgdo")),
                      input_capacitance=gate(main_n, top_n) + gate(main_p, top_p),
                      current=float(supply(rail)) + nbias_current, drops=drops)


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
MAIN_P_RATIOS = (2.5, 3, 3.5, 4)   # main pfet fingers per main nfet finger
CASCODE_TARGET = 4.5           # least cascode and main |VDS| that the bias branches aim for, in UT


def _stage(n, p, cascode_p_length, bottom, diode, pbias_diode, passes, top=PBIAS_TOPS[0]):
    return GainStage(main_n=Mos(n, *MAIN), main_p=Mos(p, *MAIN), cascode_n=Mos(n, *CASCODE_N),
                     cascode_p=Mos(p, MAIN[0], cascode_p_length), nbias_source=NBIAS_SOURCE,
                     nbias_diode=Mos(diode, *CASCODE_N), nbias_bottom=Mos(bottom, *MAIN),
                     pbias_sink=Mos(1, *MAIN), pbias_diode=Mos(pbias_diode, MAIN[0], cascode_p_length),
                     pbias_top=top, stage_pass=Mos(passes, *PASS), rail_cap=RAIL_CAP)


def evaluate(stage, conditions, balanced=False):
    """Every condition's point with the pass gate on VPG, or balanced where the output CMFB holds it;
    None when one does not solve."""
    found = []
    for point, row, driver in conditions:
        arguments = (stage, point.process, point.temp, point.vdd, row["vpg"], row["vcm"], driver.trip)
        try:
            found.append(balanced_gate(*arguments)[1] if balanced else gain_point(*arguments))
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
                drop = roots.balance(lambda value, index: (
                    look(nmos, "id", stage.main_n, point.temp, row["vcm"], value),
                    look(nmos, "id", stage.cascode_n, point.temp, nbias - value, driver.trip - value, value)),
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


def size_gain_stage(conditions, log, ratios=MAIN_P_RATIOS):
    """For each pfet ratio, the PBIAS branch at FIRST_FINGERS nfet fingers for the largest least |VDS|;
    then, ratio by ratio in that order, the nfet and pass fingers, with the bias branches scaled alike,
    for the smallest worst imbalance with the pass gate on VPG and every |VDS| at HEADROOM UT or more
    with the pass gate where the output CMFB holds it. The first ratio that leaves one is kept."""
    n0 = FIRST_FINGERS
    bottom, diode = _nbias_diodes(n0, conditions)
    passes = n0
    trial = evaluate(_stage(n0, 3 * n0, CASCODE_P_LENGTH, bottom, diode, 2, passes), conditions)
    if trial is None:
        raise SizeError("the first gain stage of the search does not solve at every corner")
    passes = max(1, round(_centred(trial, passes)))

    sides = {}
    for ratio in ratios:
        for top in PBIAS_TOPS:
            for pbias_diode in PBIAS_DIODES:
                stage = _stage(n0, round(ratio * n0), CASCODE_P_LENGTH, bottom, diode, pbias_diode, passes, top)
                points = evaluate(stage, conditions)
                if points is None:
                    continue
                least, where = _least(points, conditions)
                score = (round(least, 1), min(point.gain_db for point in points))
                if ratio not in sides or score > sides[ratio][0]:
                    sides[ratio] = (score, ratio, top, pbias_diode, points, where)
    if not sides:
        raise SizeError("no gain stage of the search solves at every corner")

    closest = None
    for _, ratio, top, pbias_diode, points, where in sorted(sides.values(), key=lambda side: side[0], reverse=True):
        log(f"size ota: pfet ratio {ratio:g}, PBIAS diode {pbias_diode} and top {top.fingers} x {top.width:g}/"
            f"{top.length:g}, least |VDS| {_least(points, conditions)[0]:.2f} UT ({where})")
        kept, nearest = _nfet_side(conditions, log, ratio, top, pbias_diode, bottom, diode,
                                   _centred(points, passes) / n0)
        if kept is not None:
            return kept
        if nearest is not None and (closest is None or nearest[0] > closest[0]):
            closest = nearest
    if closest is None:
        raise SizeError("no gain stage of the search solves at every corner")
    log(f"size ota: no gain stage leaves every |VDS| at {HEADROOM:g} UT; kept the one nearest: {closest[2]}")
    return closest[1]


def _nfet_side(conditions, log, ratio, top, pbias_diode, bottom, diode, per_finger):
    n0 = FIRST_FINGERS
    kept = nearest = None
    tried = []
    for n in MAIN_N_FINGERS:
        scale = n / n0
        for count in sorted({max(1, math.floor(per_finger * n)), max(1, math.ceil(per_finger * n))}):
            stage = _stage(n, round(ratio * n), CASCODE_P_LENGTH, max(1, round(bottom * scale)),
                           max(1, round(diode * scale)), max(1, round(pbias_diode * scale)), count, top)
            points = evaluate(stage, conditions)
            held = evaluate(stage, conditions, balanced=True)
            if points is None or held is None:
                tried.append(f"{n} nfet and {count} pass fingers: does not solve")
                continue
            worst = max(abs(point.imbalance) for point in points)
            least, where = _least(held, conditions)
            tried.append(f"{n} nfet and {count} pass fingers: worst imbalance {worst:.2f}%,"
                         f" least |VDS| {least:.2f} UT ({where})")
            if least >= HEADROOM and (kept is None or worst < kept[0] - 1e-9):
                kept = (worst, stage, tried[-1])
            if nearest is None or (round(least, 2), -worst) > nearest[0]:
                nearest = ((round(least, 2), -worst), stage, tried[-1])
    for line in tried:
        log(f"size ota: tried {line}")
    if kept is None:
        log(f"size ota: no nfet side leaves every |VDS| at {HEADROOM:g} UT with a pfet ratio of {ratio:g}")
        return None, nearest
    log(f"size ota: gain stage kept: {kept[2]}")
    return kept[1], nearest
