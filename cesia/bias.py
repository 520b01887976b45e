import math
from dataclasses import dataclass, replace

import numpy as np

from cesia import device, mismatch, resistor
from cesia.inverter import Inverter
from cesia.kit import SizeError
from cesia.numeric import bisect, refine

BOLTZMANN = 8.617333262e-5     # k/q, V/K
GRID = 0.005                   # VMB grid of the loop solve, V
RAIL_RANGE = (0.5, 1.95)       # where the loop solve looks for VMB, V
HEADROOM = 4                   # least tail and pass |VDS|, in UT
TABLE_FLOOR = 0.045            # least |VDS| of the tables
VPG_FLOOR = 0.3                # lowest VPG that the error amplifier is asked to reach
MIN_GAIN_DB = 60.0
RAIL_BISECTIONS = 14           # of the rail at which the start-up lets go, 0.1 mV at the top of its range

# Threshold shifts that the mismatch prediction perturbs, V
SHIFTS = ("p_nmos", "p_pmos", "q_nmos", "q_pmos", "input_nmos", "input_pmos", "dv_source",
          "bias_pass", "input_pass", "offset")
VCM_LOAD = 1e-6                # largest DC current of the VCM pin, A; the benches sink it
VCM_CAPACITANCE = 2e-12        # largest capacitance on the VCM pin; the benches put it there


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15)


# SIZES

@dataclass(frozen=True)
class Mos:
    fingers: int
    width: float
    length: float


@dataclass(frozen=True)
class Design:
    unit: Inverter                 # replica unit, a copy of the input stage's unit
    replica_units: int
    input_unit: Inverter           # the input stage's own unit, from its record
    input_units: int               # per input inverter
    resistor_width: float          # res_high_po from VQO to VQI
    resistor_length: float
    reference_width: float         # res_high_po of the reference branch
    reference_length: float
    compensation: tuple            # MIM width, length (um) and count in parallel
    nulling_width: float           # res_high_po in series with the MIM
    nulling_length: float
    target_gm: float               # one input inverter, S
    dv_source: Mos                 # pfet, gate VCM, source VMB, drain VQI
    bias_pass: Mos                 # pfet from VDD to VMB
    input_pass: Mos                # pfet from VDD to the input pair's rail
    bias_cap: Mos                  # nfet capacitor on VMB
    input_cap: Mos                 # nfet capacitor on the input pair's rail
    pair: Mos                      # error amplifier input pair, each side
    load: Mos                      # nfet mirror, each side
    tail: Mos                      # pfet from PREF
    second: Mos                    # nfet common source driving VPG
    second_load: Mos               # pfet from PREF
    reference: Mos                 # pfet diode PREF
    reference_switch: Mos          # nfet, gate EN, in series with the reference resistor
    reference_mirror: Mos          # pfet from PREF into NREF
    reference_nmos: Mos            # nfet diode NREF
    startup_sense: Mos             # nfet copy of replica P's NMOS, gate VCM
    startup_sense_cascode: Mos     # nfet from SD onto the sense, gate VMB
    startup_mirror_diode: Mos      # pfet diode SD from VDD
    startup_mirror: Mos            # pfet from VDD to X, gate SD
    startup_threshold: Mos         # nfet sink from X, gate NREF
    startup_hysteresis: Mos        # nfet sink from X, gate NREF, while the start-up is on
    startup_hysteresis_switch: Mos # nfet in series with it, gate XB
    startup_vqo: Mos               # pfet from VDD towards VQO, gate X
    startup_vx: Mos                # pfet from VDD towards the first stage's output, gate X
    startup_tail: Mos              # pfet from VDD towards the first stage's tail, gate X
    startup_vqo_switch: Mos        # pfet in series with each source, gate ENB
    startup_vx_switch: Mos
    startup_tail_switch: Mos
    startup_inverter_p: Mos        # inverter from X to XB
    startup_inverter_n: Mos
    enable_inverter_n: Mos         # EN to ENB
    enable_inverter_p: Mos
    vpg_off: Mos                   # pfet, VPG to VDD while EN is low
    pref_off: Mos                  # pfet, PREF to VDD
    vmb_off: Mos                   # nfet, VMB to VSS while ENB is high
    vmi_off: Mos
    vcm_off: Mos
    vx_off: Mos
    x_off: Mos                     # holds X low, so the start-up source is the only one left on


DEVICES = tuple(name for name, kind in Design.__annotations__.items() if kind is Mos)
OPTIONAL = ("startup_vqo", "startup_vx", "startup_tail")   # zero fingers leaves the device undrawn


# DEVICE CURRENTS

def device_tables(process):
    # the folder is named as the inverter solver names it, so both share one load of every table
    folder = str(device.DEFAULT_FOLDER)
    return device.table("nfet_01v8", process, folder), device.table("pfet_01v8", process, folder)


def _clip(vgs, vds):
    return np.clip(vgs, 0.0, 1.98), np.clip(vds, TABLE_FLOOR, 1.98)


def look(table, quantity, mos, temp, vgs, vds, shift=0.0):
    """quantity of a fingered device, its threshold raised by shift."""
    vgs, vds = _clip(np.asarray(vgs) - shift, vds)
    return mos.fingers * table.lookup(quantity, mos.width, mos.length, temp, vgs, vds)


def inverter_currents(nmos, pmos, unit, temp, vin, vout, rail, shift_n=0.0, shift_p=0.0):
    """Pull-down and pull-up current of one unit with input and output held."""
    down = look(nmos, "id", Mos(unit.nmos_fingers, unit.nmos_width, unit.length), temp, vin, vout, shift_n)
    up = look(pmos, "id", Mos(unit.pmos_fingers, unit.pmos_width, unit.length), temp,
               rail - vin, rail - vout, shift_p)
    return down, up


# LOOP

def trip(nmos, pmos, design, temp, rail, shifts):
    """VCM: replica P's output, which also carries the load of the VCM pin."""
    def imbalance(voltage):
        down, up = inverter_currents(nmos, pmos, design.unit, temp, voltage, voltage, rail,
                                      shifts["p_nmos"], shifts["p_pmos"])
        return down + shifts["vcm_load"] / design.replica_units - up
    return bisect(imbalance, TABLE_FLOOR, rail - TABLE_FLOOR, np.size(rail), 28)


def _loop_error(nmos, pmos, design, temp, vmb, resistance, shifts):
    """Q's excess pull-down less the dV source current, with VQO held at VCM plus the offset."""
    vcm = trip(nmos, pmos, design, temp, vmb, shifts)
    vqo = vcm + shifts["offset"]
    source = look(pmos, "id", design.dv_source, temp, vmb - vcm, vmb - vcm - 0.06, shifts["dv_source"])
    for _ in range(4):
        vqi = vqo + source * resistance
        source = look(pmos, "id", design.dv_source, temp, vmb - vcm, vmb - vqi, shifts["dv_source"])
    vqi = vqo + source * resistance
    down, up = inverter_currents(nmos, pmos, design.unit, temp, vqi, vqo, vmb,
                                  shifts["q_nmos"], shifts["q_pmos"])
    return design.replica_units * (down - up) - source, vcm, vqi, source, design.replica_units * up


def open_loop(nmos, pmos, design, temp, vmb, resistance, vcm_load=VCM_LOAD):
    """VCM, VQO and the bias current at a VMB, with Q's output left to find its own level."""
    shifts = dict.fromkeys(SHIFTS, 0.0) | {"vcm_load": vcm_load}
    vcm = trip(nmos, pmos, design, temp, vmb, shifts)

    def balance(vqo):
        source = look(pmos, "id", design.dv_source, temp, vmb - vcm, vmb - vqo)
        for _ in range(3):
            source = look(pmos, "id", design.dv_source, temp, vmb - vcm, vmb - vqo - source * resistance)
        down, up = inverter_currents(nmos, pmos, design.unit, temp, vqo + source * resistance, vqo, vmb)
        return design.replica_units * (down - up) - source, source, design.replica_units * up

    vqo = bisect(lambda value: balance(value)[0], TABLE_FLOOR, vmb - TABLE_FLOOR, np.size(vmb))
    _, source, q_pmos = balance(vqo)
    _, unit = inverter_currents(nmos, pmos, design.unit, temp, vcm, vcm, vmb)
    return vcm, vqo, design.replica_units * unit + q_pmos + source


@dataclass
class Loop:
    """The bias at a set of conditions of one process corner and temperature, an entry each."""
    process: str
    temp: int
    vdd: np.ndarray
    res: np.ndarray
    resistance: np.ndarray
    vmb: np.ndarray
    vcm: np.ndarray
    vqi: np.ndarray
    unit_current: np.ndarray       # one replica unit
    source_current: np.ndarray     # dV source, through R
    bias_current: np.ndarray       # through the bias pass device into VMB
    vpg: np.ndarray
    vmi: np.ndarray                # rail of the input pair
    input_current: np.ndarray      # into the input pair's rail
    gm: np.ndarray                 # one input inverter, output held at VCM
    pass_vds: np.ndarray
    pass_vdsat: np.ndarray         # 2 ID / gm of the bias pass device
    target_gm: float
    vcm_load: float                # sunk from the VCM pin, A
    reasons: list                  # why a condition is out of range, '' where it is in

    @property
    def dv(self):
        return self.vqi - self.vcm

    @property
    def gm_dev_pct(self):
        return (self.gm / self.target_gm - 1) * 100

    @property
    def in_range(self):
        return np.array([not reason for reason in self.reasons])


def solve(design, process, temp, vdd, res="nominal", vcm_load=VCM_LOAD, **shift):
    """The constant-gm loop at one process corner and temperature, vectorised over VDD and the
    resistor corner. Threshold shifts of the SHIFTS devices (V) and the error amplifier's offset
    (VQO less VCM) are keyword arguments; vcm_load is the current sunk from the VCM pin."""
    unknown = set(shift) - set(SHIFTS)
    if unknown:
        raise ValueError(f"unknown shifts {sorted(unknown)}")
    vdd = np.atleast_1d(np.asarray(vdd, dtype=float))
    res = np.array(np.broadcast_to(np.asarray(res, dtype=object), vdd.shape))
    count = vdd.size
    shifts = {name: np.broadcast_to(np.asarray(value, dtype=float), vdd.shape)
              for name, value in (dict.fromkeys(SHIFTS, 0.0) | shift | {"vcm_load": vcm_load}).items()}
    nmos, pmos = device_tables(process)
    resistance = np.array([float(resistor.resistance(design.resistor_width, design.resistor_length,
                                                     temp, corner)) for corner in res])

    # the VMB at which gm_Q * R = 1 over the secant drive
    grid = np.arange(RAIL_RANGE[0], RAIL_RANGE[1] + GRID / 2, GRID)
    reasons = [""] * count
    low = np.empty(count)
    ends = np.empty((2, count))
    for index, value in enumerate(resistance):
        own = {name: values[index] for name, values in shifts.items()}
        error = _loop_error(nmos, pmos, design, temp, grid, value, own)[0]
        crossing = np.flatnonzero((error[:-1] < 0) & (error[1:] >= 0))
        if crossing.size == 0:
            reasons[index] = (f"the loop has no balance for VMB between {RAIL_RANGE[0]:g} V and"
                              f" {RAIL_RANGE[1]:g} V")
            crossing = [0]
        low[index] = grid[crossing[0]]
        ends[:, index] = error[crossing[0]], error[crossing[0] + 1]
    vmb = refine(lambda rail: _loop_error(nmos, pmos, design, temp, rail, resistance, shifts)[0],
                  low, low + GRID, *ends)
    _, vcm, vqi, source, q_pmos = _loop_error(nmos, pmos, design, temp, vmb, resistance, shifts)
    _, unit_current = inverter_currents(nmos, pmos, design.unit, temp, vcm, vcm, vmb,
                                         shifts["p_nmos"], shifts["p_pmos"])
    bias_current = design.replica_units * unit_current + q_pmos + source

    # VPG from the bias pass device, then the input pair's rail from its own
    vds = vdd - vmb
    vsg = bisect(lambda vsg: look(pmos, "id", design.bias_pass, temp, vsg, vds, shifts["bias_pass"])
                  - bias_current, 0.0, vdd, count)
    vpg = vdd - vsg
    gm_pass = look(pmos, "gm", design.bias_pass, temp, vsg, vds, shifts["bias_pass"])

    def input_load(rail):
        _, up = inverter_currents(nmos, pmos, design.input_unit, temp, vcm, vcm, rail,
                                   shifts["input_nmos"], shifts["input_pmos"])
        return 2 * design.input_units * up

    vmi = bisect(lambda rail: input_load(rail)
                  - look(pmos, "id", design.input_pass, temp, vsg, vdd - rail, shifts["input_pass"]),
                  vcm + TABLE_FLOOR, vdd - TABLE_FLOOR, count)
    unit = design.input_unit
    gm = design.input_units * (
        look(nmos, "gm", Mos(unit.nmos_fingers, unit.nmos_width, unit.length), temp, vcm, vcm,
              shifts["input_nmos"])
        + look(pmos, "gm", Mos(unit.pmos_fingers, unit.pmos_width, unit.length), temp, vmi - vcm,
                vmi - vcm, shifts["input_pmos"]))

    least = max(HEADROOM * thermal_voltage(temp), TABLE_FLOOR)
    for index in range(count):
        if reasons[index]:
            continue
        if vds[index] < least:
            reasons[index] = (f"the bias pass device has {vds[index] * 1000:.0f} mV across it,"
                              f" under {least * 1000:.0f} mV")
        elif vpg[index] < VPG_FLOOR:
            reasons[index] = (f"VPG must fall to {vpg[index]:.3f} V, under the {VPG_FLOOR:g} V"
                              " that the error amplifier reaches")
        elif vdd[index] - vmi[index] < least:
            reasons[index] = (f"the input pair's pass device has {(vdd[index] - vmi[index]) * 1000:.0f} mV"
                              f" across it, under {least * 1000:.0f} mV")
    return Loop(process=process, temp=temp, vdd=vdd, res=res, resistance=resistance, vmb=vmb, vcm=vcm,
                vqi=vqi, unit_current=unit_current, source_current=source, bias_current=bias_current,
                vpg=vpg, vmi=vmi, input_current=input_load(vmi), gm=gm, pass_vds=vds,
                pass_vdsat=2 * bias_current / gm_pass, target_gm=design.target_gm, vcm_load=vcm_load,
                reasons=reasons)


# ERROR AMPLIFIER, REFERENCE AND START-UP

@dataclass
class Support:
    """Reference branch, error amplifier and start-up detector at the loop's conditions."""
    reference_current: np.ndarray
    tail_current: np.ndarray
    tail_vds: np.ndarray
    least_vds: np.ndarray          # HEADROOM x UT
    pair_vsg: np.ndarray
    gain_db: np.ndarray
    systematic_offset: np.ndarray  # input referred, VQO less VCM, V
    second_current: np.ndarray
    threshold_current: np.ndarray  # start-up sink
    hysteresis_current: np.ndarray # second sink, while the start-up is on
    sense_current: np.ndarray      # copy of replica P's NMOS, through its cascode from SD
    sense_drain: np.ndarray        # SM, between the sense and its cascode
    mirror_vsg: np.ndarray         # of the PMOS diode SD, which the mirror into X shares
    reference_gate: np.ndarray     # NREF, which the sinks share
    release_current: np.ndarray    # bias pass current at which the start-up lets go
    retake_current: np.ndarray     # bias pass current under which it takes hold again
    idle_margin: np.ndarray        # bias pass current over the release current
    supply_current: np.ndarray     # reference, amplifier and start-up from VDD
    gm_ratio: np.ndarray           # gm of the mirror over gm of the pair
    second_gm: np.ndarray
    pair_gm: np.ndarray            # one side
    mirror_vgs: np.ndarray
    second_vgs: np.ndarray
    reference_vsg: np.ndarray


def reference_branch(design, nmos, pmos, temp, vdd, res):
    """VSG of the PMOS diode PREF, its current, and the gate of NREF, which the start-up's sink copies."""
    count = vdd.size
    resistance = np.array([float(resistor.resistance(design.reference_width, design.reference_length,
                                                     temp, corner)) for corner in res])
    vref = bisect(lambda vsg: look(pmos, "id", design.reference, temp, vsg, vsg)
                   - (vdd - vsg) / resistance, 0.0, vdd, count)
    reference = look(pmos, "id", design.reference, temp, vref, vref)
    nref = bisect(lambda vgs: look(nmos, "id", design.reference_nmos, temp, vgs, vgs)
                   - look(pmos, "id", design.reference_mirror, temp, vref, vdd - vgs), 0.0, 1.5, count)
    return vref, reference, nref


def sense(design, nmos, pmos, temp, vmb, vcm, top):
    """Current of the start-up's copy of replica P's NMOS, gate at VCM, under its cascode with the
    gate on VMB and the drain at top, and the node SM between them. The cascode holds the sense off
    while VMB is too low for P to carry current."""
    cascode = design.startup_sense_cascode

    def through_cascode(drain):
        vgs, vds = _clip(vmb - drain, top - drain)
        return cascode.fingers * nmos.lookup("id", cascode.width, cascode.length, temp, vgs, vds,
                                             np.clip(drain, 0.0, SENSE_VSB))

    drain = bisect(lambda value: look(nmos, "id", design.startup_sense, temp, vcm, value) - through_cascode(value),
                   0.0, np.maximum(np.minimum(vmb, top), TABLE_FLOOR), np.size(vmb))
    return look(nmos, "id", design.startup_sense, temp, vcm, drain), drain


def sensed(design, nmos, pmos, temp, vdd, vmb, vcm):
    """The sense's current, SM, and the VSG of the PMOS diode SD that it feeds, which the mirror
    into X shares. SD, the cascode's drain, sits a diode's VSG under VDD, which at the slow corners
    leaves the stack little room, so the two are solved in turn."""
    top = vdd / 2
    for _ in range(SENSE_PASSES):
        current, drain = sense(design, nmos, pmos, temp, vmb, vcm, top)
        vsg = bisect(lambda value: look(pmos, "id", design.startup_mirror_diode, temp, value, value) - current,
                     0.0, vdd, np.size(vdd))
        top = vdd - vsg
    return current, drain, vsg


def _startup_currents(design, nmos, pmos, loop, *sinks):
    """The bias current at which the mirrored sense meets each of the sinks (infinite where it never
    does below the operating point). The pin's load is a fixed share of P's current, large near the
    release, so each is found on the rail the loop climbs rather than scaled from rest."""
    count = loop.vdd.size
    vdd, vmb, resistance = (np.tile(value, len(sinks)) for value in (loop.vdd, loop.vmb, loop.resistance))
    wanted = np.concatenate(sinks)
    shifts = dict.fromkeys(SHIFTS, 0.0) | {"vcm_load": loop.vcm_load}

    # the sense current that meets a sink, with SD where the mirror then sits
    vsg = bisect(lambda value: look(pmos, "id", design.startup_mirror, loop.temp, value, vdd / 2) - wanted,
                 0.0, vdd, vdd.size)
    needed = look(pmos, "id", design.startup_mirror_diode, loop.temp, vsg, vsg)

    def surplus(rail):
        vcm = trip(nmos, pmos, design, loop.temp, rail, shifts)
        return sense(design, nmos, pmos, loop.temp, rail, vcm, vdd - vsg)[0] - needed

    # Where the sense beats a sink even on the tables' least rail, it does so with no loop current.
    floor = np.full(vdd.size, 2 * TABLE_FLOOR)
    rail = bisect(surplus, floor, vmb, vdd.size, RAIL_BISECTIONS)
    current = open_loop(nmos, pmos, design, loop.temp, rail, resistance, loop.vcm_load)[2]
    current = np.where(surplus(vmb) > 0, np.where(surplus(floor) > 0, 0.0, current), np.inf)
    return tuple(current[index * count:(index + 1) * count] for index in range(len(sinks)))


def support(design, loop, startup=True):
    """The reference, the error amplifier and the start-up's detector at the loop's conditions; the
    start-up's release and re-take currents are left NaN unless startup is set."""
    nmos, pmos = device_tables(loop.process)
    temp, vdd = loop.temp, loop.vdd
    count = vdd.size
    vref, reference, nref = reference_branch(design, nmos, pmos, temp, vdd, loop.res)

    # stage 1: tail, pair and NMOS mirror, solved for the tail's drain voltage
    tail_vds = np.full(count, 0.3)
    for _ in range(6):
        tail = look(pmos, "id", design.tail, temp, vref, tail_vds)
        side = tail / 2
        diode = bisect(lambda vgs: look(nmos, "id", design.load, temp, vgs, vgs) - side, 0.0, 1.5, count)
        vsg = np.empty(count)
        for _ in range(3):
            pair_vds = np.maximum(vdd - tail_vds - diode, TABLE_FLOOR)
            vsg = bisect(lambda value: look(pmos, "id", design.pair, temp, value, pair_vds) - side,
                          0.0, 1.5, count)
            tail_vds = np.maximum(vdd - loop.vcm - vsg, TABLE_FLOOR)
    pair_vds = np.maximum(loop.vcm + vsg - diode, TABLE_FLOOR)
    gm_pair = look(pmos, "gm", design.pair, temp, vsg, pair_vds)
    gds_pair = look(pmos, "gds", design.pair, temp, vsg, pair_vds)
    gds_load = look(nmos, "gds", design.load, temp, diode, diode)
    gm_load = look(nmos, "gm", design.load, temp, diode, diode)
    first = gm_pair / (gds_pair + gds_load)

    # stage 2: NMOS common source against the PMOS source from PREF
    second = look(pmos, "id", design.second_load, temp, vref, vdd - loop.vpg)
    vgs = bisect(lambda value: look(nmos, "id", design.second, temp, value, loop.vpg) - second,
                  0.0, 1.5, count)
    gm_second = look(nmos, "gm", design.second, temp, vgs, loop.vpg)
    gds_second = (look(nmos, "gds", design.second, temp, vgs, loop.vpg)
                  + look(pmos, "gds", design.second_load, temp, vref, vdd - loop.vpg))
    gain = first * gm_second / gds_second

    # start-up: replica P's current through the sense diode, mirrored into X, against the sinks
    # from NREF, with X at half the supply
    threshold = look(nmos, "id", design.startup_threshold, temp, nref, vdd / 2)
    hysteresis = look(nmos, "id", design.startup_hysteresis, temp, nref, vdd / 2)
    sensing, sense_drain, mirror_vsg = sensed(design, nmos, pmos, temp, vdd, loop.vmb, loop.vcm)

    if startup:
        release, retake = _startup_currents(design, nmos, pmos, loop, threshold + hysteresis, threshold)
    else:
        release = retake = np.full(count, np.nan)
    mirrored = look(pmos, "id", design.reference_mirror, temp, vref, vdd - nref)
    supply = reference + tail + second + mirrored + sensing + threshold
    return Support(reference_current=reference, tail_current=tail, tail_vds=tail_vds,
                   least_vds=np.full(count, HEADROOM * thermal_voltage(temp)), pair_vsg=vsg,
                   gain_db=20 * np.log10(gain), systematic_offset=(vgs - diode) / first,
                   second_current=second, threshold_current=threshold, hysteresis_current=hysteresis,
                   sense_current=sensing, sense_drain=sense_drain, mirror_vsg=mirror_vsg, reference_gate=nref,
                   release_current=release,
                   retake_current=retake,
                   idle_margin=loop.bias_current / release, supply_current=supply,
                   gm_ratio=gm_load / gm_pair, second_gm=gm_second, pair_gm=gm_pair,
                   mirror_vgs=diode, second_vgs=vgs, reference_vsg=vref)


def problems(loop, parts):
    """Every condition out of range, with its reason."""
    found = []
    for index in range(loop.vdd.size):
        where = (f"{loop.process}, {loop.temp} C, {loop.vdd[index]:g} V, resistor {loop.res[index]}")
        if loop.reasons[index]:
            found.append(f"{where}: {loop.reasons[index]}")
            continue
        if parts.tail_vds[index] < parts.least_vds[index]:
            found.append(f"{where}: the error amplifier's tail has {parts.tail_vds[index] * 1000:.0f} mV,"
                         f" under {HEADROOM:g} UT ({parts.least_vds[index] * 1000:.0f} mV)")
        if parts.gain_db[index] < MIN_GAIN_DB:
            found.append(f"{where}: the error amplifier's gain is {parts.gain_db[index]:.1f} dB,"
                         f" under {MIN_GAIN_DB:g} dB")
        if parts.idle_margin[index] <= 1:
            found.append(f"{where}: the start-up detector is not idle (margin {parts.idle_margin[index]:.2f})")
    return found


def solve_points(design, points, **shift):
    """Loop and support at every spec.Point, as one dict of scalars per point, in order."""
    rows = [None] * len(points)
    groups = {}
    for index, point in enumerate(points):
        groups.setdefault((point.process, point.temp), []).append(index)
    for (process, temp), indices in groups.items():
        vdd = [points[index].vdd for index in indices]
        res = [points[index].res for index in indices]
        loop = solve(design, process, temp, vdd, res, **shift)
        parts = support(design, loop, startup="offset" in shift)
        if "offset" not in shift:
            # the error amplifier's own systematic offset, from a first pass
            loop = solve(design, process, temp, vdd, res, **(shift | {"offset": parts.systematic_offset}))
            parts = support(design, loop)
        found = problems(loop, parts)
        for position, index in enumerate(indices):
            row = {"point": points[index]}
            for source in (loop, parts):
                for name, value in vars(source).items():
                    if isinstance(value, np.ndarray) and value.shape == loop.vdd.shape:
                        row[name] = value[position].item() if value.dtype != object else value[position]
            row["dv"] = loop.dv[position].item()
            row["gm_dev_pct"] = loop.gm_dev_pct[position].item()
            row["reason"] = loop.reasons[position]
            row["problems"] = [line for line in found if line.startswith(
                f"{process}, {temp} C, {loop.vdd[position]:g} V, resistor {loop.res[position]}:")]
            rows[index] = row
    return rows


# MISMATCH

def _finger_sigma(name, mos):
    return mismatch.threshold_sigma(name, mos.width, mos.length, 1) * 1e-3


def shift_sigmas(design):
    """Threshold sigma (V) of every device group that SHIFTS perturbs, the offset included."""
    unit, source = design.unit, design.input_unit
    replica_n = Mos(design.replica_units * unit.nmos_fingers, unit.nmos_width, unit.length)
    replica_p = Mos(design.replica_units * unit.pmos_fingers, unit.pmos_width, unit.length)
    input_n = Mos(design.input_units * source.nmos_fingers, source.nmos_width, source.length)
    input_p = Mos(design.input_units * source.pmos_fingers, source.pmos_width, source.length)
    groups = {"p_nmos": ("nfet_01v8", replica_n), "p_pmos": ("pfet_01v8", replica_p),
              "q_nmos": ("nfet_01v8", replica_n), "q_pmos": ("pfet_01v8", replica_p),
              "input_nmos": ("nfet_01v8", input_n), "input_pmos": ("pfet_01v8", input_p),
              "dv_source": ("pfet_01v8", design.dv_source), "bias_pass": ("pfet_01v8", design.bias_pass),
              "input_pass": ("pfet_01v8", design.input_pass)}
    sigmas = {name: _finger_sigma(kind, mos) / math.sqrt(mos.fingers) for name, (kind, mos) in groups.items()}
    sigmas["offset"] = offset_sigma(design)
    return sigmas


def offset_sigma(design, process="tt", temp=27, vdd=1.8):
    """Input-referred offset sigma of the error amplifier from its pair and its mirror."""
    loop = solve(design, process, temp, vdd)
    parts = support(design, loop, startup=False)
    pair = _finger_sigma("pfet_01v8", design.pair) / math.sqrt(design.pair.fingers)
    load = _finger_sigma("nfet_01v8", design.load) / math.sqrt(design.load.fingers)
    return math.sqrt(2) * math.hypot(pair, load * parts.gm_ratio.item())


def gm_sigma(design, process="tt", temp=27, vdd=1.8, res="nominal", step=1e-3):
    """Predicted sigma of the input inverter's gm in percent, and each term's share."""
    sigmas = shift_sigmas(design)
    base = solve(design, process, temp, vdd, res).gm.item()
    terms = {}
    for name, sigma in sigmas.items():
        up = solve(design, process, temp, vdd, res, **{name: step}).gm.item()
        down = solve(design, process, temp, vdd, res, **{name: -step}).gm.item()
        terms[name] = (up - down) / (2 * step) * sigma / base * 100
    return math.sqrt(sum(value ** 2 for value in terms.values())), terms, sigmas


# SIZING

REPLICA_UNITS = 9
DV_TARGET = 0.06               # at the design point, V
RESISTOR_WIDTH = 2.85
REFERENCE_WIDTH = 0.69
REFERENCE_CURRENT = 6e-6       # at the design point
TARGET_GM_PER_UNIT = 100e-6    # the unit's gm at ss, -40 C on a 1.50 V rail
OFFSET_PAIR = 0.35e-3          # shares of the error amplifier's offset sigma, 0.46 mV against 0.5 mV, V
OFFSET_LOAD = 0.3e-3
VPG_MARGIN = 0.1               # above VPG_FLOOR at every condition, V
# The sense lets go only once P carries current, late in VPG's slew, so the release is placed low
# to keep the loop's overshoot at ff, 125 C short.
RELEASE_FRACTION = 0.05        # of the bias pass current at ss, -40 C, 1.62 V
SENSE_FINGERS = 2              # of replica P's NMOS finger, copied by the start-up's sense
SENSE_VSB = 0.9                # the tables' largest VSB, for the sense's cascode
SENSE_PASSES = 3               # of the sense's stack and its diode in turn
HYSTERESIS_FINGERS = 2         # against the threshold's one, so the start-up takes hold again at a third
DETECTOR = (2.0, 0.5)          # PMOS diode and mirror into X
SINK = (0.75, 1.0)             # threshold and hysteresis sinks from NREF
RELEASE_TOLERANCE = 0.1        # of the release current, relative
LEAST_PASS_FINGERS = 8         # so that the input pass device's ratio rounds within a few percent
DESIGN_POINT = ("tt", 27, 1.8, "nominal")
STARTUP_POINT = ("ss", -40, 1.62, "nominal")
STARTUP_LOAD = 0.0             # sunk from VCM where the release is placed; in the block VCM drives gates alone
PASS = (4.0, 0.5)
PAIR = (10.0, 0.18)
LOAD = (10.0, 1.0)
CURRENT_SOURCE = (4.0, 1.0)
CAP = (10.0, 1.0)
SWITCH_N = Mos(1, 0.75, 0.15)
SWITCH_P = Mos(1, 2.0, 0.15)
STARTUP_SWITCH = Mos(1, 2.0, 0.5)   # 0.15 um leaks too much at ff, 125 C with EN low
FIXED = {"bias_cap": Mos(16, *CAP), "input_cap": Mos(16, *CAP), "reference_switch": Mos(1, 2.0, 0.15),
         "startup_vqo": Mos(1, 2.0, 1.0), "startup_vx": Mos(1, 0.75, 1.0), "startup_tail": Mos(1, 0.75, 1.0),
         "startup_vqo_switch": STARTUP_SWITCH, "startup_vx_switch": STARTUP_SWITCH,
         "startup_tail_switch": STARTUP_SWITCH, "startup_threshold": Mos(1, *SINK),
         "startup_hysteresis": Mos(HYSTERESIS_FINGERS, *SINK), "startup_hysteresis_switch": SWITCH_N,
         "startup_mirror_diode": Mos(SENSE_FINGERS, *DETECTOR),
         "startup_inverter_p": Mos(1, 2.0, 0.15), "startup_inverter_n": Mos(1, 0.75, 1.0),
         "enable_inverter_n": SWITCH_N, "enable_inverter_p": SWITCH_P, "vpg_off": SWITCH_P,
         "pref_off": SWITCH_P, "vmb_off": Mos(1, 2.0, 0.15), "vmi_off": Mos(1, 2.0, 0.15),
         "vcm_off": SWITCH_N, "vx_off": SWITCH_N, "x_off": SWITCH_N}
# The mirror that the offset asks for puts a pole near 5 MHz, so the Miller capacitor is large
# and the nulling resistor, 3.5 / gm of the second stage, sets a zero below the crossover.
COMPENSATION = (28.0, 28.0, 2)  # Magic draws a MIM of at most 30 um a side
NULLING_WIDTH = 0.69
NULLING_FACTOR = 3.5
TAIL_RATIO = 4                 # tail fingers per reference finger
SECOND_RATIO = 2               # second-stage source fingers per reference finger
MIRROR_PASSES = 4              # mirror sizing passes, of which the last must leave it unchanged


def _at(design, point, **shift):
    process, temp, vdd, res = point
    return solve(design, process, temp, vdd, res, **shift)


def size(input_unit, input_units, spread_points, corner_points, log=print):
    """Size the bias for an input stage of input_units units of input_unit. gm is centred over
    spread_points, and the pass devices hold VPG at every one of both lists."""
    source = _inverter_of(input_unit)
    process, temp, vdd, res = DESIGN_POINT
    length = float(resistor.length_for(1 / (REPLICA_UNITS * TARGET_GM_PER_UNIT * 1.4), RESISTOR_WIDTH,
                                       temp, res))
    design = Design(
        unit=source, replica_units=REPLICA_UNITS, input_unit=source, input_units=input_units,
        resistor_width=RESISTOR_WIDTH, resistor_length=length, reference_width=REFERENCE_WIDTH,
        reference_length=100.0, compensation=COMPENSATION, nulling_width=NULLING_WIDTH,
        nulling_length=10.0,
        target_gm=TARGET_GM_PER_UNIT * input_units, dv_source=Mos(100, source.pmos_width, source.length),
        bias_pass=Mos(LEAST_PASS_FINGERS, *PASS), input_pass=Mos(LEAST_PASS_FINGERS, *PASS),
        pair=Mos(40, *PAIR), load=Mos(4, *LOAD), tail=Mos(2 * TAIL_RATIO, *CURRENT_SOURCE),
        second=Mos(4, *LOAD), second_load=Mos(2 * SECOND_RATIO, *CURRENT_SOURCE),
        reference=Mos(2, *CURRENT_SOURCE),
        reference_mirror=Mos(2, *CURRENT_SOURCE), reference_nmos=Mos(2, *CURRENT_SOURCE),
        startup_sense=Mos(SENSE_FINGERS, source.nmos_width, source.length),
        startup_sense_cascode=Mos(SENSE_FINGERS, source.nmos_width, source.length), startup_mirror=Mos(1, *DETECTOR),
        **FIXED)

    for _ in range(2):
        design = _calibrate(design, spread_points, log)
        design = _pass_devices(design, spread_points + corner_points, log)
    design = _calibrate(design, spread_points, log)

    # reference resistor for the design point's current
    reference_length = design.reference_length
    for _ in range(12):
        parts = support(design, _at(design, DESIGN_POINT), startup=False)
        reference_length *= parts.reference_current.item() / REFERENCE_CURRENT
        design = replace(design, reference_length=reference_length)

    # error amplifier: pair and mirror from their offset shares, the mirror's referred by its gm over
    # the pair's; the second stage carries what one side of the pair does, at the mirror's density
    pair = math.ceil((math.sqrt(2) * _finger_sigma("pfet_01v8", Mos(1, *PAIR)) / OFFSET_PAIR) ** 2)
    design = replace(design, pair=Mos(pair, *PAIR))
    for _ in range(MIRROR_PASSES):
        ratio = support(design, _at(design, DESIGN_POINT), startup=False).gm_ratio.item()
        load = math.ceil((math.sqrt(2) * _finger_sigma("nfet_01v8", Mos(1, *LOAD)) * ratio
                          / OFFSET_LOAD) ** 2)
        if load == design.load.fingers:
            break
        moved = design.load.fingers
        design = replace(design, load=Mos(load, *LOAD), second=Mos(load, *LOAD))
    else:
        raise SizeError(f"the error amplifier's mirror moves from {moved} to {load} fingers on the last"
                        f" of {MIRROR_PASSES} sizing passes")
    log(f"size bias: error amplifier pair {pair} and mirror {load} fingers,"
        f" offset sigma {offset_sigma(design) * 1000:.3f} mV")

    # nulling resistor from the second stage's gm at the design point
    gm_second = support(design, _at(design, DESIGN_POINT), startup=False).second_gm.item()
    process, temp, vdd, res = DESIGN_POINT
    design = replace(design, nulling_length=float(resistor.length_for(NULLING_FACTOR / gm_second,
                                                                      NULLING_WIDTH, temp, res)))

    # start-up threshold: the sink that releases at the fraction of the start-up point's current
    return _threshold(design)


def _calibrate(design, points, log):
    """R and the dV source for the target gm and dV at the design point, then R for a centred spread."""
    process, temp, vdd, res = DESIGN_POINT
    resistance = float(resistor.resistance(design.resistor_width, design.resistor_length, temp, res))
    fingers = float(design.dv_source.fingers)
    for _ in range(12):
        loop = _at(design, DESIGN_POINT)
        resistance *= loop.gm.item() / design.target_gm
        fingers *= DV_TARGET / loop.dv.item()
        design = replace(design, resistor_length=float(resistor.length_for(resistance, design.resistor_width,
                                                                            temp, res)),
                         dv_source=replace(design.dv_source, fingers=max(1, round(fingers))))
    # gm follows 1/R closely, so R moves by the geometric mean of the extremes
    for _ in range(3):
        deviation = _spread(design, points)
        resistance *= math.sqrt((1 + deviation.max() / 100) * (1 + deviation.min() / 100))
        design = replace(design, resistor_length=float(resistor.length_for(resistance, design.resistor_width,
                                                                            temp, res)))
    deviation = _spread(design, points)
    log(f"size bias: R {resistance:.1f} Ohm ({design.resistor_width:g} x {design.resistor_length:.3f} um),"
        f" dV source {design.dv_source.fingers} fingers, gm {deviation.min():+.2f}% to {deviation.max():+.2f}%")
    return design


def _pass_devices(design, points, log):
    """The bias pass device from the least VPG over the points, the input pair's from the current ratio."""
    needed = []
    ratio = []
    for (process, temp), group in _groups(points).items():
        loop = solve(design, process, temp, [point.vdd for point in group], [point.res for point in group])
        nmos, pmos = device_tables(process)
        vsg = loop.vdd - VPG_FLOOR - VPG_MARGIN
        finger = look(pmos, "id", Mos(1, *PASS), temp, vsg, loop.pass_vds)
        needed.extend(loop.bias_current / finger)
        _, up = inverter_currents(nmos, pmos, design.input_unit, temp, loop.vcm, loop.vcm, loop.vmb)
        ratio.extend(2 * design.input_units * up / loop.bias_current)
    bias_fingers = max(LEAST_PASS_FINGERS, math.ceil(max(needed)))
    input_fingers = max(1, round(bias_fingers * float(np.median(ratio))))
    log(f"size bias: pass devices {bias_fingers} and {input_fingers} fingers, input to bias current"
        f" {min(ratio):.3f} to {max(ratio):.3f}")
    return replace(design, bias_pass=Mos(bias_fingers, *PASS), input_pass=Mos(input_fingers, *PASS))


def _inverter_of(unit):
    return Inverter(unit.nmos_width, unit.nmos_fingers, unit.pmos_width, unit.pmos_fingers, unit.length) \
        if isinstance(unit, Inverter) else Inverter(unit.nmos_finger_width, unit.nmos_fingers,
                                                     unit.pmos_finger_width, unit.pmos_fingers, unit.length)


def _groups(points):
    groups = {}
    for point in points:
        groups.setdefault((point.process, point.temp), []).append(point)
    return groups


def _spread(design, points):
    values = []
    for (process, temp), group in _groups(points).items():
        loop = solve(design, process, temp, [point.vdd for point in group], [point.res for point in group])
        values.extend(loop.gm_dev_pct)
    return np.array(values)


def _threshold(design):
    """The fewest mirror fingers, with the NREF diode that places the release nearest the start-up
    point's fraction, that come within the tolerance. Few fingers keep the sense diode's node small,
    and that node has to fall from VDD before the start-up can let go."""
    loop = _at(design, STARTUP_POINT, vcm_load=STARTUP_LOAD)
    wanted = RELEASE_FRACTION * loop.bias_current.item()
    for mirror in range(1, 25):
        best = None
        for diode in range(1, 17):
            trial = replace(design, reference_nmos=Mos(diode, *CURRENT_SOURCE),
                            startup_mirror=Mos(mirror, *DETECTOR))
            error = abs(math.log(support(trial, loop).release_current.item() / wanted))
            if best is None or error < best[0] - 1e-9:
                best = (error, trial)
        if best[0] <= math.log(1 + RELEASE_TOLERANCE):
            return best[1]
    raise SizeError(f"no start-up mirror of up to 24 fingers releases within {RELEASE_TOLERANCE:.0%} of"
                    f" {wanted * 1e6:.2f} uA at {STARTUP_POINT}")


# REPORT

def check(design, points):
    """Every problem of the design at the points: out-of-range loops, headroom, gain, start-up."""
    found = []
    for row in solve_points(design, points):
        found.extend(row["problems"])
    return found


def budget(design, points):
    rows = solve_points(design, points)
    lines = ["corner   VDD   VMB    VCM    dV    VPG    VMI    gm dev  Ibias  pass VDS/VDSAT  tail VDS"
             "  gain   release  retake  margin",
             "         V     V      V      mV    V      V      %       uA     V               V"
             "         dB     uA       uA"]
    for row in rows:
        point = row["point"]
        lines.append(
            f"{point.corner:8s} {point.vdd:<5g} {row['vmb']:.3f}  {row['vcm']:.3f}  {row['dv'] * 1e3:4.1f}"
            f"  {row['vpg']:.3f}  {row['vmi']:.3f}  {row['gm_dev_pct']:+6.2f}  {row['bias_current'] * 1e6:5.1f}"
            f"  {row['pass_vds']:.3f}/{row['pass_vdsat']:.3f}     {row['tail_vds']:.3f}    {row['gain_db']:4.1f}"
            f"   {row['release_current'] * 1e6:5.1f}    {row['retake_current'] * 1e6:5.1f}   {row['idle_margin']:4.1f}")
    sigma, terms, _ = gm_sigma(design)
    share = ", ".join(f"{name} {value:+.2f}%" for name, value in sorted(terms.items(), key=lambda item: -abs(item[1])))
    lines.append(f"sigma(gm) at tt, 27 C, 1.8 V: {sigma:.2f}% ({share})")
    lines.append(f"error amplifier offset sigma: {offset_sigma(design) * 1e3:.3f} mV")
    return "\n".join(lines)
