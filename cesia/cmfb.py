"""The output CMFB: two res_high_po resistors sense VOP and VOM, and a differential difference
amplifier sets the gain stage's pass gate VCF to VPG less A times the sense node over VCM. Its sense
pair compares the sense node with VCM and its level pair VCF with VPG, both pairs folding into two nfet
diodes whose copies, one through a pfet mirror, meet at VCF. The gain A is the ratio of the two pairs'
gm, so that at rest the pass device sits on VPG, as in the gain stage's sizing, and the CMFB takes only
the stage's imbalance."""
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np
from scipy.optimize import root

from cesia import bias, mismatch, resistor
from cesia.bias import SWITCH_P, TABLE_FLOOR, Mos
from cesia.driver import LOAD_CAPACITANCE, driver_point
from cesia.gain_stage import _nbias, balanced_gate, gain_point
from cesia.kit import SizeError
from cesia.miller import crossover, miller_values
from cesia.network import Network, gate_capacitance, return_ratio, small_signal
from cesia.numeric import bisect
from cesia.roots import look

SOLVE_TOLERANCE = 1e-12


# SIZES

@dataclass(frozen=True)
class Cmfb:
    sense_width: float             # res_high_po from each output to the sense node, um
    sense_length: float
    tail: Mos                      # pfet from VDD into the sense pair's tail, gate VPG
    pair: Mos                      # pfet, each side; gates on VCM and the sense node
    level_tail: Mos                # pfet from VDD into the level pair's tail, gate VPG
    level_pair: Mos                # pfet, each side; gates on VPG and VCF
    sink: Mos                      # nfet, the two diodes under the pairs and their two copies
    source: Mos                    # pfet diode and its copy into VCF
    gate_off: Mos = SWITCH_P       # VCF to VDD with EN low


CMFB_DEVICES = tuple(name for name, kind in Cmfb.__annotations__.items() if kind is Mos)


# AMPLIFIER

@dataclass
class Amplifier:
    """The amplifier's DC point with its sense node held."""
    sense: float
    tail: float                    # VTA
    level_tail: float              # VTB
    first: float                   # N1, the diode under the VCM and VPG sides
    second: float                  # N2, the diode under the sense and VCF sides
    mirror: float                  # P, the pfet diode
    gate: float                    # VCF
    currents: dict                 # A, each device as drawn
    drops: dict                    # |VDS| of every device, V


NODES = ("tail", "level_tail", "first", "second", "mirror", "gate")


def _currents(design, nmos, pmos, temp, vdd, vpg, vcm, sense, tail, level_tail, first, second, mirror, gate):
    return {
        "tail": look(pmos, "id", design.tail, temp, vdd - vpg, vdd - tail),
        "pair_vcm": look(pmos, "id", design.pair, temp, tail - vcm, tail - first),
        "pair_sense": look(pmos, "id", design.pair, temp, tail - sense, tail - second),
        "level_tail": look(pmos, "id", design.level_tail, temp, vdd - vpg, vdd - level_tail),
        "level_vpg": look(pmos, "id", design.level_pair, temp, level_tail - vpg, level_tail - first),
        "level_gate": look(pmos, "id", design.level_pair, temp, level_tail - gate, level_tail - second),
        "first_diode": look(nmos, "id", design.sink, temp, first, first),
        "second_diode": look(nmos, "id", design.sink, temp, second, second),
        "first_out": look(nmos, "id", design.sink, temp, first, gate),
        "second_out": look(nmos, "id", design.sink, temp, second, mirror),
        "source_diode": look(pmos, "id", design.source, temp, vdd - mirror, vdd - mirror),
        "source_out": look(pmos, "id", design.source, temp, vdd - mirror, vdd - gate),
    }


def _residuals(currents):
    return np.array([currents["tail"] - currents["pair_vcm"] - currents["pair_sense"],
                     currents["level_tail"] - currents["level_vpg"] - currents["level_gate"],
                     currents["first_diode"] - currents["pair_vcm"] - currents["level_vpg"],
                     currents["second_diode"] - currents["pair_sense"] - currents["level_gate"],
                     currents["source_diode"] - currents["second_out"],
                     currents["source_out"] - currents["first_out"]])


def amplifier(design, process, temp, vdd, vpg, vcm, sense):
    return _amplifier(design, process, *(float(value) for value in (temp, vdd, vpg, vcm, sense)))


@lru_cache(maxsize=4096)
def _amplifier(design, process, temp, vdd, vpg, vcm, sense):
    nmos, pmos = bias.device_tables(process)

    def solved(function, low, high):
        return float(bisect(function, low, high, 1)[0])

    # first guess: each pair split evenly with VCF on VPG
    tail_current = float(look(pmos, "id", design.tail, temp, vdd - vpg, 0.3))
    level_current = float(look(pmos, "id", design.level_tail, temp, vdd - vpg, 0.3))
    each = (tail_current + level_current) / 2
    tail = vcm + solved(lambda vsg: look(pmos, "id", design.pair, temp, vsg, vsg) - tail_current / 2, 0.0, vdd)
    level = vpg + solved(lambda vsg: look(pmos, "id", design.level_pair, temp, vsg, vsg) - level_current / 2,
                         0.0, vdd)
    diode = solved(lambda vgs: look(nmos, "id", design.sink, temp, vgs, vgs) - each, 0.0, vdd)
    mirror = vdd - solved(lambda vsg: look(pmos, "id", design.source, temp, vsg, vsg) - each, 0.0, vdd)
    guess = np.array([min(tail, vdd - TABLE_FLOOR), min(level, vdd - TABLE_FLOOR), diode, diode, mirror, vpg])

    def residuals(values):
        return _residuals(_currents(design, nmos, pmos, temp, vdd, vpg, vcm, sense, *values)) / each

    found = root(residuals, guess, method="hybr", options={"xtol": SOLVE_TOLERANCE})
    worst = float(np.max(np.abs(residuals(found.x))))
    if not found.success or worst > 1e-6:
        raise SizeError(f"output CMFB at {process}, {temp} C, {vdd:g} V: the amplifier does not solve with its"
                        f" sense node at {sense:.3f} V ({found.message.strip()}, worst current error {worst:.1e})")
    values = dict(zip(NODES, (float(value) for value in found.x)))
    currents = {name: float(value) for name, value in _currents(
        design, nmos, pmos, temp, vdd, vpg, vcm, sense, *values.values()).items()}
    tail, level, first, second, mirror, gate = values.values()
    drops = {"tail": vdd - tail, "pair_vcm": tail - first, "pair_sense": tail - second, "level_tail": vdd - level,
             "level_vpg": level - first, "level_gate": level - second, "first_diode": first,
             "second_diode": second, "first_out": gate, "second_out": mirror, "source_diode": vdd - mirror,
             "source_out": vdd - gate}
    return Amplifier(sense=sense, currents=currents, drops=drops, **values)


# LOOP

LOOP_NODES = ("x1", "x2", "n1", "n2", "p1", "p2", "vmg", "nbias", "nb", "pbias", "pb", "y1", "y2", "z1", "z2", "vmd",
              "sense", "ta", "tb", "s1", "s2", "pm", "cfa", "cfg")
LOOP_GROUNDS = ("vdd", "vss", "vcm", "vpg")
PROBE = 0                      # the probe source, from the amplifier's VCF to the pass gate
FREQUENCIES = np.logspace(0, 10, 2001)




@dataclass(frozen=True)
class Setting:
    """What the rest of the OTA gives the CMFB loop at one point."""
    process: str
    temp: float
    vdd: float
    res: str
    vpg: float
    vcm: float
    gate: float                    # the balanced pass gate, V
    sense: float                   # the sense node that gives it, V
    miller: float                  # Cc, F
    nulling: float                 # Rz, Ohm
    load: float                    # on each output beyond the driver's own, F


def loop_network(design, stage, driver, setting):
    """The CM loop's small-signal network with the probe between the amplifier's VCF and the pass gate.
    stage and driver are the OTA's sizes; the gain stage's inputs are held at VCM."""

    nmos, pmos = bias.device_tables(setting.process)
    temp, vdd, vpg, vcm = setting.temp, setting.vdd, setting.vpg, setting.vcm
    drive = driver_point(driver, setting.process, temp, vdd, vpg)
    point = gain_point(stage, setting.process, temp, vdd, vpg, vcm, drive.trip, setting.gate)
    rail, out = point.rail, drive.trip
    lower = float(_nbias(stage, nmos, pmos, temp, vdd, vpg)[1])
    inner = rail - point.drops["pbias_top"]
    net = Network(LOOP_NODES, LOOP_GROUNDS)

    # gain stage, each side, inputs at VCM
    main_n = small_signal(nmos, stage.main_n, temp, vcm, point.drop_n)
    main_p = small_signal(pmos, stage.main_p, temp, rail - vcm, point.drop_p)
    cascode_n = small_signal(nmos, stage.cascode_n, temp, point.nbias - point.drop_n, out - point.drop_n, point.drop_n)
    cascode_p = small_signal(pmos, stage.cascode_p, temp, rail - point.drop_p - point.pbias, rail - point.drop_p - out,
                       point.drop_p)
    output_off = small_signal(nmos, stage.output_off, temp, 0.0, out)
    for x, n, p in (("x1", "n1", "p1"), ("x2", "n2", "p2")):
        net.mos(main_n, n, "vcm", "vss", "vss")
        net.mos(cascode_n, x, "nbias", n, "vss")
        net.mos(main_p, p, "vcm", "vmg", "vmg")
        net.mos(cascode_p, x, "pbias", p, "vmg")
        net.mos(output_off, x, "vss", "vss", "vss")

    # its bias branches and rail
    net.mos(small_signal(pmos, stage.nbias_source, temp, vdd - vpg, vdd - point.nbias), "nbias", "vpg", "vdd", "vdd")
    net.mos(small_signal(nmos, stage.nbias_diode, temp, point.nbias - lower, point.nbias - lower, lower), "nbias",
            "nbias", "nb", "vss")
    net.mos(small_signal(nmos, stage.nbias_bottom, temp, lower, lower), "nb", "nb", "vss", "vss")
    net.mos(small_signal(nmos, stage.pbias_sink, temp, vcm, point.pbias), "pbias", "vcm", "vss", "vss")
    net.mos(small_signal(pmos, stage.pbias_top, temp, rail - point.pbias, rail - inner), "pb", "pbias", "vmg", "vmg")
    net.mos(small_signal(pmos, stage.pbias_diode, temp, inner - point.pbias, inner - point.pbias, rail - inner), "pbias",
            "pbias", "pb", "vmg")
    net.mos(small_signal(pmos, stage.stage_pass, temp, vdd - setting.gate, vdd - rail), "vmg", "cfg", "vdd", "vdd")
    net.capacitor("vmg", "vss", gate_capacitance(small_signal(nmos, stage.rail_cap, temp, rail, TABLE_FLOOR)))
    net.mos(small_signal(nmos, stage.rail_off, temp, 0.0, rail), "vmg", "vss", "vss", "vss")

    # driver, compensation and load, each side
    unit = driver.unit
    driver_n = small_signal(nmos, Mos(driver.units * unit.nmos_fingers, unit.nmos_width, unit.length), temp, out, vcm)
    driver_p = small_signal(pmos, Mos(driver.units * unit.pmos_fingers, unit.pmos_width, unit.length), temp,
                      drive.rail - out, drive.rail - vcm)
    driver_off = small_signal(nmos, driver.output_off, temp, 0.0, vcm)
    for x, y, z in (("x1", "y1", "z1"), ("x2", "y2", "z2")):
        net.mos(driver_n, y, x, "vss", "vss")
        net.mos(driver_p, y, x, "vmd", "vmd")
        net.mos(driver_off, y, "vss", "vss", "vss")
        net.admittance(x, z, 1 / setting.nulling)
        net.capacitor(z, y, setting.miller)
        net.capacitor(y, "vss", setting.load)
    net.mos(small_signal(pmos, driver.stage_pass, temp, vdd - vpg, vdd - drive.rail), "vmd", "vpg", "vdd", "vdd")
    net.capacitor("vmd", "vss", gate_capacitance(small_signal(nmos, driver.rail_cap, temp, drive.rail, TABLE_FLOOR)))
    net.mos(small_signal(nmos, driver.rail_off, temp, 0.0, drive.rail), "vmd", "vss", "vss", "vss")

    # sense resistors
    resistance = float(resistor.resistance(design.sense_width, design.sense_length, temp, setting.res))
    body = float(resistor.capacitance(design.sense_width, design.sense_length, temp, setting.res))
    for y in ("y1", "y2"):
        net.admittance(y, "sense", 1 / resistance)
        net.capacitor(y, "vss", body / 2)
        net.capacitor("sense", "vss", body / 2)

    # amplifier
    amp = amplifier(design, setting.process, temp, vdd, vpg, vcm, setting.sense)
    ta, tb, gate = amp.tail, amp.level_tail, amp.gate
    net.mos(small_signal(pmos, design.tail, temp, vdd - vpg, vdd - ta), "ta", "vpg", "vdd", "vdd")
    net.mos(small_signal(pmos, design.pair, temp, ta - vcm, ta - amp.first), "s1", "vcm", "ta", "ta")
    net.mos(small_signal(pmos, design.pair, temp, ta - amp.sense, ta - amp.second), "s2", "sense", "ta", "ta")
    net.mos(small_signal(pmos, design.level_tail, temp, vdd - vpg, vdd - tb), "tb", "vpg", "vdd", "vdd")
    net.mos(small_signal(pmos, design.level_pair, temp, tb - vpg, tb - amp.first), "s1", "vpg", "tb", "tb")
    net.mos(small_signal(pmos, design.level_pair, temp, tb - gate, tb - amp.second), "s2", "cfa", "tb", "tb")
    net.mos(small_signal(nmos, design.sink, temp, amp.first, amp.first), "s1", "s1", "vss", "vss")
    net.mos(small_signal(nmos, design.sink, temp, amp.second, amp.second), "s2", "s2", "vss", "vss")
    net.mos(small_signal(nmos, design.sink, temp, amp.first, gate), "cfa", "s1", "vss", "vss")
    net.mos(small_signal(nmos, design.sink, temp, amp.second, amp.mirror), "pm", "s2", "vss", "vss")
    net.mos(small_signal(pmos, design.source, temp, vdd - amp.mirror, vdd - amp.mirror), "pm", "pm", "vdd", "vdd")
    net.mos(small_signal(pmos, design.source, temp, vdd - amp.mirror, vdd - gate), "cfa", "pm", "vdd", "vdd")
    net.mos(small_signal(pmos, design.gate_off, temp, 0.0, vdd - gate), "cfa", "vdd", "vdd", "vdd")

    net.source("cfg", "cfa")
    return net


def loop_gain(net, frequencies=FREQUENCIES):
    return return_ratio(net, frequencies, PROBE, "cfg", "cfa")


# PREDICTIONS

SPAN = 0.2                     # the amplifier's output swings to this far from either rail, V
OUTPUT_WAKE = 0.3e-6           # the wake budget's share for the common-mode loops and the outputs, s
SIGMAS = 4
RANGE_MARGIN = 1.2             # least range over what the CMFB must take, each way
SENSE_STEP = 1e-3              # for the amplifier's gain, V
SENSE_SPAN = 0.1               # the sense node is searched this far either side of VCM, V
SECANT_STEPS = 8
GATE_TOLERANCE = 1e-6          # V, on VCF
ERROR_LIMIT = 1.0              # output common mode less VCM, % of VCM
MARGIN_TARGET = 58.0           # CM loop, deg, as for the Miller loop: the specification's 55 and room for the model


@dataclass
class CmfbPoint:
    """The output CMFB at one point, the gain stage's inputs at VCM."""
    setting: Setting
    amplifier: Amplifier           # holding the balanced pass gate
    gain: float                    # of the amplifier, VCF over the sense node, at rest
    cm_error: float                # the outputs' common mode less VCM, V
    crossover: float               # of the CM loop, Hz
    phase_margin: float
    loop_db: float                 # the CM loop's gain at 1 Hz
    rest: float                    # the stage's imbalance with VCF at the amplifier's rest, %
    mismatch: float                # one sigma of the stage's pull-up to pull-down current, %
    slewing: float                 # pull-up current to slew the outputs in OUTPUT_WAKE, % of the stage's
    range_up: float                # pull-up current the amplifier can add, % of the stage's
    range_down: float              # and take away
    current: float                 # from VDD, A
    least_drop: tuple              # (device, |VDS|, HEADROOM UT)

    @property
    def needed_up(self):
        return max(-self.rest, 0.0) + SIGMAS * self.mismatch + self.slewing

    @property
    def needed_down(self):
        return max(self.rest, 0.0) + SIGMAS * self.mismatch

    @property
    def cm_error_pct(self):
        return self.cm_error / self.setting.vcm * 100


def sense_for(design, process, temp, vdd, vpg, vcm, gate):
    """The sense node at which the amplifier holds VCF at gate, by secant steps from VCM; the
    amplifier's output is close to a straight line there."""
    def output(value):
        return amplifier(design, process, temp, vdd, vpg, vcm, value).gate

    points = [(vcm, output(vcm)), (vcm + SENSE_STEP, output(vcm + SENSE_STEP))]
    for _ in range(SECANT_STEPS):
        (first, at_first), (second, at_second) = points[-2:]
        if at_second == at_first:
            break
        value = second + (gate - at_second) * (second - first) / (at_second - at_first)
        if abs(value - vcm) > SENSE_SPAN:
            break
        points.append((value, output(value)))
        if abs(points[-1][1] - gate) < GATE_TOLERANCE:
            return value
    raise SizeError(f"output CMFB at {process}, {temp} C, {vdd:g} V: VCF = {gate:.3f} V is not reached with the"
                    f" sense node within {SENSE_SPAN * 1000:.0f} mV of VCM")


def mismatch_sigma(stage, process, temp, vdd, vcm, gate, point):
    """One sigma of the stage's pull-up less its pull-down, in % of the pull-down: the pass device's
    threshold against both main nfets'. The pfets share the rail, so their own mismatch only moves it."""
    nmos, pmos = bias.device_tables(process)
    passing, main = stage.stage_pass, stage.main_n
    gm_pass = float(look(pmos, "gm", passing, temp, vdd - gate, vdd - point.rail))
    gm_main = float(look(nmos, "gm", main, temp, vcm, point.drop_n))
    pass_sigma = mismatch.threshold_sigma("pfet_01v8", passing.width, passing.length, passing.fingers) * 1e-3
    main_sigma = mismatch.threshold_sigma("nfet_01v8", main.width, main.length, main.fingers) * 1e-3
    spread = (gm_pass * pass_sigma) ** 2 + 2 * (gm_main * main_sigma) ** 2
    return spread ** 0.5 / (2 * point.down) * 100


def _pull_up(stage, process, temp, vdd, vpg, vcm, vout, gate, rest):
    """Both pull-ups' current with the pass gate at gate and the outputs held, A. Past the gate at
    which the rail reaches its top the current is the top's; with too little pass current for the rail
    to stay above the outputs it is taken as none."""
    def up(value):
        return 2 * gain_point(stage, process, temp, vdd, vpg, vcm, vout, value).up

    try:
        return up(gate)
    except SizeError:
        if gate > rest:
            return 0.0
    low, high = gate, rest                 # low fails, high solves
    for _ in range(30):
        middle = (low + high) / 2
        try:
            up(middle)
            high = middle
        except SizeError:
            low = middle
    return up(high)


def point_at(design, stage, driver, compensation, process, temp, vdd, res, cap, vpg, vcm, feedback):
    """The CMFB with the OTA's gain stage, driver and compensation, feedback being the feedback's
    input capacitance on each output."""
    drive = driver_point(driver, process, temp, vdd, vpg)
    gate, point = balanced_gate(stage, process, temp, vdd, vpg, vcm, drive.trip)
    sense = sense_for(design, process, temp, vdd, vpg, vcm, gate)
    miller, nulling = miller_values(compensation, temp, res, cap)
    setting = Setting(process=process, temp=temp, vdd=vdd, res=res, vpg=vpg, vcm=vcm, gate=gate, sense=sense,
                      miller=miller, nulling=nulling, load=LOAD_CAPACITANCE + feedback)
    net = loop_network(design, stage, driver, setting)
    loop = loop_gain(net)
    frequency, margin = crossover(FREQUENCIES, loop)

    held = amplifier(design, process, temp, vdd, vpg, vcm, sense)
    rest = amplifier(design, process, temp, vdd, vpg, vcm, vcm)
    gain = (rest.gate - amplifier(design, process, temp, vdd, vpg, vcm, vcm + SENSE_STEP).gate) / SENSE_STEP
    down = 2 * point.down

    def pull_up(value):
        return _pull_up(stage, process, temp, vdd, vpg, vcm, drive.trip, value, rest.gate)

    at_rest = pull_up(rest.gate)
    node = point.output_capacitance + drive.input_capacitance
    charge = node * drive.trip + miller * (drive.rail - vcm)
    least = bias.HEADROOM * bias.thermal_voltage(temp)
    name = min(held.drops, key=held.drops.get)
    return CmfbPoint(setting=setting, amplifier=held, gain=gain, cm_error=sense - vcm, crossover=frequency,
                     phase_margin=margin, loop_db=20 * np.log10(abs(loop[0])), rest=(at_rest / down - 1) * 100,
                     mismatch=mismatch_sigma(stage, process, temp, vdd, vcm, gate, point),
                     slewing=2 * charge / OUTPUT_WAKE / down * 100,
                     range_up=(pull_up(SPAN) - at_rest) / down * 100,
                     range_down=(at_rest - pull_up(vdd - SPAN)) / down * 100,
                     current=held.currents["tail"] + held.currents["level_tail"] + held.currents["first_out"]
                     + held.currents["source_diode"],
                     least_drop=(name, held.drops[name], least))


def problems(point):
    """Why the CMFB is out of range at one point; empty when it is in."""
    where = f"{point.setting.process}, {point.setting.temp:g} C, {point.setting.vdd:g} V"
    found = []
    if not abs(point.cm_error_pct) <= ERROR_LIMIT:
        found.append(f"{where}: output common mode {point.cm_error * 1000:+.2f} mV off VCM"
                     f" ({point.cm_error_pct:+.2f}%, limit {ERROR_LIMIT:g}%)")
    if not point.phase_margin >= MARGIN_TARGET:
        found.append(f"{where}: CMFB loop margin {point.phase_margin:.1f} deg under {MARGIN_TARGET:g}")
    if not point.range_up >= RANGE_MARGIN * point.needed_up:
        found.append(f"{where}: CMFB adds {point.range_up:.0f}% of the stage's current, under {RANGE_MARGIN:g} x"
                     f" {point.needed_up:.0f}%")
    if not point.range_down >= RANGE_MARGIN * point.needed_down:
        found.append(f"{where}: CMFB takes away {point.range_down:.0f}% of the stage's current, under"
                     f" {RANGE_MARGIN:g} x {point.needed_down:.0f}%")
    name, drop, least = point.least_drop
    if not drop >= least:
        found.append(f"{where}: {name} has {drop * 1000:.0f} mV across it, under {least * 1000:.0f} mV")
    return found


# SIZING

SENSE_SHARE = 0.1              # conductance of a sense resistor over the driver's output conductance, at tt
SENSE_WIDTH = 0.69
PAIR = Mos(8, 10.0, 0.15)      # wide for its offset, short for the tail's headroom at ss, -40 C
TAIL_FINGER = (2.0, 0.5)       # the pass devices' finger, so that both tails follow VPG
LEVEL = 3                      # fingers of the level pair's tail
LEVEL_PAIR = (4.0, 0.18)       # two fingers a side for each tail finger
GAINS = (1.0, 1.33, 1.67, 2.0, 2.33, 2.67, 3.0)   # sense tail over level tail, in fingers
MIRROR = (4, 4.0, 0.5)         # wide, so that the pairs' drains sit low for their |VDS| at ff, 125 C
PASS_STEPS = (-2, -1, 0, 1)    # pass fingers tried about the gain stage's own
RAIL_CAPS = (16, 8, 4, 2, 1)   # fingers of the gain stage's rail capacitor, largest first


def draft(sense_length, ratio, level=LEVEL):
    return Cmfb(sense_width=SENSE_WIDTH, sense_length=sense_length, tail=Mos(max(1, round(ratio * level)), *TAIL_FINGER),
                pair=PAIR, level_tail=Mos(level, *TAIL_FINGER), level_pair=Mos(2 * level, *LEVEL_PAIR),
                sink=Mos(*MIRROR), source=Mos(*MIRROR))


def sense_length(driver, process, temp, vdd, vpg, res):
    drive = driver_point(driver, process, temp, vdd, vpg)
    return round(float(resistor.length_for(1 / (SENSE_SHARE * drive.gds), SENSE_WIDTH, temp, res)), 2)


def _scores(design, stage, driver, compensation, settings):
    points = [point_at(design, stage, driver, compensation, **item) for item in settings]
    return (min(point.phase_margin for point in points), max(abs(point.cm_error_pct) for point in points),
            min(point.least_drop[1] - point.least_drop[2] for point in points))


def size(stage, driver, compensation, settings, log=print):
    """The sense tail and the pass device's fingers for the least worst output common-mode error over the
    settings with the CM loop's margin at MARGIN_TARGET or more, the gain stage's rail capacitor at one
    finger; then the largest rail capacitor that keeps the margin. settings holds, for each point, the
    keyword arguments of point_at less the sizes. Returns the CMFB and the gain stage it was sized with."""
    tt = next(item for item in settings if item["process"] == "tt")
    length = sense_length(driver, tt["process"], tt["temp"], tt["vdd"], tt["vpg"], tt["res"])
    base = replace(stage, rail_cap=Mos(1, stage.rail_cap.width, stage.rail_cap.length))
    best = None
    for step in PASS_STEPS:
        passes = stage.stage_pass.fingers + step
        if passes < 1:
            continue
        trial = replace(base, stage_pass=Mos(passes, stage.stage_pass.width, stage.stage_pass.length))
        for ratio in GAINS:
            design = draft(length, ratio)
            try:
                margin, error, drop = _scores(design, trial, driver, compensation, settings)
            except SizeError as problem:
                log(f"size cmfb: pass {passes}, sense tail {design.tail.fingers}: {problem}")
                continue
            log(f"size cmfb: pass {passes} fingers, sense tail {design.tail.fingers}: worst error {error:.2f}%,"
                f" least margin {margin:.1f} deg")
            feasible = margin >= MARGIN_TARGET and drop >= 0
            score = (feasible, -error) if feasible else (False, min(margin - MARGIN_TARGET, drop * 1000))
            if best is None or score > best[0]:
                best = (score, design, trial)
            if margin < MARGIN_TARGET:
                break
    if best is None:
        raise SizeError("no output CMFB of the search solves at every point")
    _, design, trial = best
    for fingers in RAIL_CAPS:
        widened = replace(trial, rail_cap=Mos(fingers, trial.rail_cap.width, trial.rail_cap.length))
        margin, error, _ = _scores(design, widened, driver, compensation, settings)
        if margin >= MARGIN_TARGET or fingers == 1:
            log(f"size cmfb: gain stage rail capacitor {fingers} fingers, least margin {margin:.1f} deg")
            return design, widened
