from dataclasses import dataclass

import numpy as np

from cesia import resistor
from cesia.bias import (SHIFTS, TABLE_FLOOR, VCM_LOAD, Mos, device_tables, inverter_currents, look,
                        reference_branch, sensed, solve, trip)
from cesia.numeric import bisect

STEP = 0.005                   # of the forced VPG, V
RAIL = 0.005                   # a returned VPG this close to a rail rests there, V
DEAD_RAIL = 3 * TABLE_FLOOR    # under this VMB the replicas' nodes have no room in the tables, V


class EquilibriumError(ValueError):
    pass


@dataclass
class Transfer:
    """The loop broken at VPG: for each VPG forced on the pass devices, from VDD down to 0 V, the
    VPG that the error amplifier drives."""
    forced: np.ndarray
    returned: np.ndarray
    current: np.ndarray            # bias current, through the bias pass device
    vmb: np.ndarray
    vcm: np.ndarray
    vqo: np.ndarray
    released: np.ndarray           # the start-up detector has let go
    vdd: float


@dataclass
class Equilibrium:
    vpg: float
    current: float
    stable: bool
    rail: str                      # "top", "bottom" or "" for a crossing between the rails


def _id(table, mos, temp, vgs, vds):
    """Drain current that falls linearly to nothing under the tables' least VDS, so that a
    starved stage carries nothing instead of the tables' floor."""
    vds = np.asarray(vds, dtype=float)
    share = np.clip(vds / TABLE_FLOOR, 0.0, 1.0)
    return look(table, "id", mos, temp, vgs, np.maximum(vds, TABLE_FLOOR)) * share


# START-UP

def let_go(pull_up, threshold, hysteresis):
    """Whether the detector has let go at each point of a sweep from VDD down. It is on at the first
    point, as EN leaves X low, lets go where the pull-up beats the threshold and hysteresis sinks
    together, takes hold again where the pull-up falls under the threshold sink alone, and keeps
    the state of the point before anywhere else."""
    pull_up, threshold, hysteresis = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                                           for value in (pull_up, threshold, hysteresis)))
    released = np.zeros(pull_up.shape, dtype=bool)
    state = False
    for index in range(pull_up.size):
        if state:
            state = bool(pull_up[index] >= threshold[index])
        else:
            state = bool(pull_up[index] > threshold[index] + hysteresis[index])
        released[index] = state
    return released


def _startup(design, nmos, pmos, temp, vdd, vmb, vcm, nref):
    """Whether the detector has let go, and the gate X of the sources while it has not. The sense
    copies replica P's NMOS at VCM, under a cascode on VMB, into the diode SD, whose mirror pulls X
    up against the sinks from NREF. They are compared with X at mid-rail, as the sizing compares them, and the
    hysteresis sink's switch is taken as closed while X is low."""
    count = vcm.size
    vsg = sensed(design, nmos, pmos, temp, np.full(count, float(vdd)), vmb, vcm)[2]
    pull_up = look(pmos, "id", design.startup_mirror, temp, vsg, vdd / 2)
    threshold = look(nmos, "id", design.startup_threshold, temp, nref, vdd / 2)
    hysteresis = look(nmos, "id", design.startup_hysteresis, temp, nref, vdd / 2)
    released = let_go(pull_up, threshold, hysteresis)
    low = bisect(lambda x: look(nmos, "id", design.startup_threshold, temp, nref, x)
                  + look(nmos, "id", design.startup_hysteresis, temp, nref, x)
                  - look(pmos, "id", design.startup_mirror, temp, vsg, vdd - x), 0.0, vdd, count)
    return released, np.where(released, vdd, low)


def _injected(pmos, mos, temp, vdd, gate, node):
    """A start-up source from VDD into node; its series switch is taken as closed."""
    if mos.fingers == 0:
        return np.zeros(np.shape(node))
    return _id(pmos, mos, temp, vdd - gate, vdd - node)


# REPLICAS

def _replica_nmos(design):
    unit = design.unit
    return Mos(design.replica_units * unit.nmos_fingers, unit.nmos_width, unit.length)


def _replicas(design, nmos, pmos, temp, vmb, resistance, vcm_load, vdd, gate):
    """VCM, VQO and the current that the replicas and the dV source draw from VMB, with Q's output
    free and the start-up source, gate at gate, pushing into it."""
    shifts = dict.fromkeys(SHIFTS, 0.0) | {"vcm_load": vcm_load}
    vcm = trip(nmos, pmos, design, temp, vmb, shifts)
    count = np.size(vmb)

    def balance(vqo):
        source = look(pmos, "id", design.dv_source, temp, vmb - vcm, vmb - vqo)
        for _ in range(3):
            source = look(pmos, "id", design.dv_source, temp, vmb - vcm, vmb - vqo - source * resistance)
        down, up = inverter_currents(nmos, pmos, design.unit, temp, vqo + source * resistance, vqo, vmb)
        pushed = _injected(pmos, design.startup_vqo, temp, vdd, gate, vqo)
        return design.replica_units * (down - up) - source - pushed, source, design.replica_units * up

    vqo = bisect(lambda value: balance(value)[0], TABLE_FLOOR, np.maximum(vmb - TABLE_FLOOR, 2 * TABLE_FLOOR),
                 count)
    _, source, q_pmos = balance(vqo)
    _, unit = inverter_currents(nmos, pmos, design.unit, temp, vcm, vcm, vmb)
    return vcm, vqo, design.replica_units * unit + q_pmos + source


# ERROR AMPLIFIER

def _amplifier(design, nmos, pmos, temp, vdd, vref, vqo, vcm, gate):
    """The VPG that the two-stage amplifier drives at DC with its inputs at VQO (XM1) and VCM (XM2),
    the start-up sources, gate at gate, pushing into the tail and the first stage's output."""
    count = vqo.size

    def first_stage(tail):
        diode = bisect(lambda vgs: _id(nmos, design.load, temp, vgs, vgs)
                        - _id(pmos, design.pair, temp, tail - vqo, tail - vgs), 0.0, tail, count)
        one = _id(pmos, design.pair, temp, tail - vqo, tail - diode)

        def output(vx):
            return (_id(nmos, design.load, temp, diode, vx)
                    - _id(pmos, design.pair, temp, tail - vcm, tail - vx)
                    - _injected(pmos, design.startup_vx, temp, vdd, gate, vx))

        vx = bisect(output, 0.0, tail, count)
        two = _id(pmos, design.pair, temp, tail - vcm, tail - vx)
        return one + two, vx

    def tail_error(tail):
        drawn, _ = first_stage(tail)
        return (drawn - _id(pmos, design.tail, temp, vref, vdd - tail)
                - _injected(pmos, design.startup_tail, temp, vdd, gate, tail))

    tail = bisect(tail_error, 0.0, vdd, count)
    _, vx = first_stage(tail)
    return bisect(lambda vpg: _id(nmos, design.second, temp, vx, vpg)
                  - _id(pmos, design.second_load, temp, vref, vdd - vpg), 0.0, vdd, count)


# LOOP BROKEN AT VPG

def _bias(design, nmos, pmos, temp, vdd, forced, resistance, vcm_load, released, gate):
    """VMB, VCM, VQO and the bias current at every forced VPG, with the start-up's sources, gate at
    gate, on wherever the detector has not let go."""
    count = forced.size

    def rail_error(vmb):
        drawn = _replicas(design, nmos, pmos, temp, vmb, resistance, vcm_load, vdd, gate)[2]
        return drawn - look(pmos, "id", design.bias_pass, temp, vdd - forced, vdd - vmb)

    vmb = bisect(rail_error, 2 * TABLE_FLOOR, vdd - TABLE_FLOOR, count)
    vcm, vqo, current = _replicas(design, nmos, pmos, temp, vmb, resistance, vcm_load, vdd, gate)

    # Near the tables' least VDS the replicas carry nothing, and the pin's load alone places VCM:
    # sourced into P's NMOS diode, or pulled under Q's output when sunk. Q's output rests at 0 V
    # unless the start-up pushes it.
    dead = (rail_error(np.full(count, 2 * TABLE_FLOOR)) >= 0) | (vmb < DEAD_RAIL)
    diode = bisect(lambda vgs: look(nmos, "id", _replica_nmos(design), temp, vgs, vgs) + vcm_load,
                   0.0, vdd, count)
    if vcm_load < 0:
        vcm = np.maximum(vcm, diode)
    if np.any(dead):
        pushed = np.where(released, 0.0, _injected(pmos, design.startup_vqo, temp, vdd, gate, np.zeros(count)))
        rest = bisect(lambda vqo: look(nmos, "id", _replica_nmos(design), temp, vqo, vqo) - pushed,
                      0.0, vdd, count)
        rest = np.where(pushed > 0, rest, 0.0)
        vcm = np.where(dead, np.where(vcm_load < 0, diode, -TABLE_FLOOR if vcm_load > 0 else 0.0), vcm)
        vqo = np.where(dead, rest, vqo)
        vmb = np.where(dead, 0.0, vmb)
        current = np.where(dead, look(pmos, "id", design.bias_pass, temp, vdd - forced, vdd), current)
    return vmb, vcm, vqo, current


def transfer(design, process, temp, vdd, res="nominal", vcm_load=VCM_LOAD, startup=True, step=STEP):
    """The returned VPG for every forced VPG from VDD down to 0 V, at one process corner,
    temperature, supply and resistor corner; vcm_load is sunk from VCM (negative sources it)."""
    nmos, pmos = device_tables(process)
    forced = np.round(np.arange(vdd, -step / 2, -step), 9)
    count = forced.size
    supply = np.full(count, float(vdd))
    resistance = float(resistor.resistance(design.resistor_width, design.resistor_length, temp, res))
    vref, _, nref = reference_branch(design, nmos, pmos, temp, supply, [res] * count)
    released, gate = np.ones(count, dtype=bool), supply
    bias = _bias(design, nmos, pmos, temp, vdd, forced, resistance, vcm_load, released, gate)

    # The detector decides on the bias without the sources' push. Where it lets go, X has risen
    # towards mid-rail and the push lifts VCM by a few millivolts at most; a second pass puts it in.
    if startup:
        released, gate = _startup(design, nmos, pmos, temp, vdd, bias[0], bias[1], nref)
        bias = _bias(design, nmos, pmos, temp, vdd, forced, resistance, vcm_load, released, gate)
    vmb, vcm, vqo, current = bias
    returned = _amplifier(design, nmos, pmos, temp, vdd, vref, vqo, vcm, gate)
    return Transfer(forced=forced, returned=returned, current=current, vmb=vmb, vcm=vcm, vqo=vqo,
                    released=released, vdd=float(vdd))


def find(forced, returned, current, rail=RAIL):
    """Equilibria of a loop broken at VPG, from VDD down: where the returned VPG meets the forced
    one, or rests on a rail that the forced VPG is at. One is stable where the returned VPG rises
    more slowly than the forced one."""
    forced, returned, current = (np.asarray(value, dtype=float) for value in (forced, returned, current))
    if not (forced.ndim == 1 and forced.size >= 3 and returned.shape == forced.shape == current.shape):
        raise EquilibriumError("the forced and returned VPG and the current need three points or more each")
    if not all(np.all(np.isfinite(value)) for value in (forced, returned, current)):
        raise EquilibriumError("the transfer is not finite everywhere")
    if np.any(np.diff(forced) >= 0):
        raise EquilibriumError("the forced VPG does not fall steadily from VDD")

    found = []
    error = returned - forced
    top = returned[0] >= forced[0] - rail
    if top:
        slope = (returned[1] - returned[0]) / (forced[1] - forced[0])
        found.append(Equilibrium(float(forced[0]), float(current[0]), bool(slope < 1), "top"))
    sign = np.where(error > 0, 1, -1)
    if top:
        sign[0] = 1
    bottom = returned[-1] <= rail
    for index in np.flatnonzero(sign[:-1] != sign[1:]):
        if bottom and index == forced.size - 2:
            break
        share = error[index] / (error[index] - error[index + 1])
        vpg = forced[index] + share * (forced[index + 1] - forced[index])
        slope = (returned[index + 1] - returned[index]) / (forced[index + 1] - forced[index])
        found.append(Equilibrium(float(vpg), float(current[index] + share * (current[index + 1] - current[index])),
                                 bool(slope < 1), ""))
    if bottom:
        slope = (returned[-1] - returned[-2]) / (forced[-1] - forced[-2])
        found.append(Equilibrium(float(forced[-1]), float(current[-1]), bool(slope < 1), "bottom"))
    return found


def equilibria(design, process, temp, vdd, res="nominal", vcm_load=VCM_LOAD, startup=True, step=STEP):
    loop = transfer(design, process, temp, vdd, res, vcm_load, startup, step)
    return find(loop.forced, loop.returned, loop.current)


def release(loop):
    """The bias current at the first point where the start-up lets go, None where it never takes
    hold, and NaN where it never lets go."""
    if loop.released[0]:
        return None
    first = np.flatnonzero(loop.released)
    return float(loop.current[first[0]]) if first.size else float("nan")


def operating_vpg(design, process, temp, vdd, res="nominal", vcm_load=VCM_LOAD):
    """The VPG of the closed loop's own solve, for a check of the broken loop's crossing."""
    return float(solve(design, process, temp, vdd, res, vcm_load=vcm_load).vpg[0])


# REPORT

def report(design, corner, vdd=None, vcm_load=VCM_LOAD):
    """Each equilibrium with and without the start-up at one of the specification's corners."""
    supply = corner.vdd if vdd is None else vdd
    lines = [f"{corner.name}: {corner.process}, {corner.temp} C, {supply:g} V, passives {corner.res},"
             f" VCM load {vcm_load * 1e6:+g} uA (positive sinks)",
             "start-up  VPG (V)  bias current (uA)  stable  where"]
    left = None
    for startup in (True, False):
        loop = transfer(design, corner.process, corner.temp, supply, corner.res, vcm_load, startup)
        found = find(loop.forced, loop.returned, loop.current)
        if startup:
            left = next((item for item in found if item.stable
                         and loop.released[np.argmin(np.abs(loop.forced - item.vpg))]), None)
            letting_go = release(loop)
        for item in found:
            where = {"top": "VPG at VDD, no current", "bottom": "VPG at 0 V", "": ""}[item.rail]
            if startup and item is left:
                where = (where + ", " if where else "") + "left by the start-up"
            lines.append(f"{'sized' if startup else 'removed':9s} {item.vpg:7.3f}  {item.current * 1e6:17.4g}"
                         f"  {'yes' if item.stable else 'no':6s}  {where}".rstrip())
        if not found:
            lines.append(f"{'sized' if startup else 'removed':9s} none")
    if letting_go is not None:
        lines.append(f"the start-up lets go at {letting_go * 1e6:.3g} uA of bias current")
    if left is None:
        lines.append("the start-up leaves the loop at no stable equilibrium")
    return "\n".join(lines)
