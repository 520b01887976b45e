import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.optimize import root

from cesia import bias, resistor
from cesia.bias import TABLE_FLOOR, Mos, look, thermal_voltage
from cesia.inverter import Inverter
from cesia.kit import SizeError
from cesia.miller import crossover
from cesia.network import Network, gate_capacitance, return_ratio, small_signal
from cesia.numeric import bisect

SWITCH_N = Mos(1, 0.75, 0.15)
SWITCH_P = Mos(1, 2.0, 0.15)
HEADROOM = bias.HEADROOM       # least |VDS| of every device, in UT
ERROR_LIMIT = 5e-3             # largest output common mode less VCM, V
FREQUENCIES = np.logspace(0, 10, 2001)
NOISE_FREQUENCY = 1e6
LOW_FREQUENCY = 10.0
BOLTZMANN = 1.380649e-23
SOLVE_TOLERANCE = 1e-12        # relative, on each node current


# SIZES

@dataclass(frozen=True)
class Cmrs:
    unit: Inverter                 # a copy of the input stage's unit
    load_units: int                # per side, diode-connected
    sense_width: float             # res_high_po from each output to the sense node, um
    sense_length: float
    load_pass: Mos                 # pfet from VDD to VMC, gate VPG
    rail_cap: Mos                  # nfet capacitor on VMC
    tail: Mos                      # pfet from VDD into the amplifier's tail, gate VPG
    pair: Mos                      # pfet, each side; gates on the sense node and VCM
    mirror: Mos                    # nfet mirror, each side
    steering: Mos                  # nfet from each output to VSS, gate VST
    enable_inverter_n: Mos = SWITCH_N
    enable_inverter_p: Mos = SWITCH_P
    rail_off: Mos = SWITCH_N       # VMC to VSS with EN low
    output_off: Mos = SWITCH_N     # each output to VSS with EN low
    steering_off: Mos = SWITCH_N   # VST to VSS with EN low

    @property
    def load_n(self):
        return Mos(self.unit.nmos_fingers * self.load_units, self.unit.nmos_width, self.unit.length)

    @property
    def load_p(self):
        return Mos(self.unit.pmos_fingers * self.load_units, self.unit.pmos_width, self.unit.length)


CMRS_DEVICES = tuple(name for name, kind in Cmrs.__annotations__.items() if kind is Mos)


def _input_devices(bias_design):
    unit, units = bias_design.input_unit, bias_design.input_units
    return (Mos(unit.nmos_fingers * units, unit.nmos_width, unit.length),
            Mos(unit.pmos_fingers * units, unit.pmos_width, unit.length))


# OPERATING POINT

@dataclass(frozen=True)
class Condition:
    """What the bias and the gain stage give the CMRS at one point."""
    process: str
    temp: float
    vdd: float
    res: str
    vpg: float
    vcm: float
    vmi: float
    load_capacitance: float = 0.0  # the gain stage's input, each side, F
    corner: str = ""


@dataclass
class Operating:
    vout: float                    # each output, inputs at VCM
    rail: float                    # VMC
    vst: float
    diode: float
    tail: float
    currents: dict                 # A, each device as drawn (one side where the device is per side)
    drops: dict                    # |VDS| of every device, V


def _currents(design, bias_design, condition, vout, rail, vst, diode, tail):
    nmos, pmos = bias.device_tables(condition.process)
    temp, vdd, vpg, vcm, vmi = condition.temp, condition.vdd, condition.vpg, condition.vcm, condition.vmi
    input_n, input_p = _input_devices(bias_design)
    return {
        "input_n": look(nmos, "id", input_n, temp, vcm, vout),
        "input_p": look(pmos, "id", input_p, temp, vmi - vcm, vmi - vout),
        "load_n": look(nmos, "id", design.load_n, temp, vout, vout),
        "load_p": look(pmos, "id", design.load_p, temp, rail - vout, rail - vout),
        "steering": look(nmos, "id", design.steering, temp, vst, vout),
        "load_pass": look(pmos, "id", design.load_pass, temp, vdd - vpg, vdd - rail),
        "tail": look(pmos, "id", design.tail, temp, vdd - vpg, vdd - tail),
        "pair_sense": look(pmos, "id", design.pair, temp, tail - vout, tail - diode),
        "pair_vcm": look(pmos, "id", design.pair, temp, tail - vcm, tail - vst),
        "mirror_diode": look(nmos, "id", design.mirror, temp, diode, diode),
        "mirror_out": look(nmos, "id", design.mirror, temp, diode, vst),
    }


def _residuals(currents):
    return np.array([
        currents["input_p"] + currents["load_p"] - currents["input_n"] - currents["load_n"] - currents["steering"],
        currents["load_pass"] - 2 * currents["load_p"],
        currents["tail"] - currents["pair_sense"] - currents["pair_vcm"],
        currents["pair_sense"] - currents["mirror_diode"],
        currents["pair_vcm"] - currents["mirror_out"]])


def operating_point(design, bias_design, condition):
    """The stage with both inputs at VCM and the common-mode loop closed."""
    nmos, pmos = bias.device_tables(condition.process)
    temp, vdd, vpg, vcm = condition.temp, condition.vdd, condition.vpg, condition.vcm
    # first guess: the tail at half its current on each side, with 0.5 V across it
    tail_current = float(look(pmos, "id", design.tail, temp, vdd - vpg, vdd - vcm - 0.5))
    scale = np.array([float(look(nmos, "id", design.load_n, temp, vcm, vcm)), tail_current, tail_current,
                      tail_current, tail_current])
    diode = bisect(lambda vgs: look(nmos, "id", design.mirror, temp, vgs, vgs) - tail_current / 2,
                   0.0, 1.5, 1)[0]
    tail = vcm + bisect(lambda vsg: look(pmos, "id", design.pair, temp, vsg, vsg) - tail_current / 2,
                        0.0, 1.5, 1)[0]
    guess = np.array([vcm, min(vdd - TABLE_FLOOR, condition.vmi), diode, diode, min(tail, vdd - TABLE_FLOOR)])

    def residuals(values):
        return _residuals(_currents(design, bias_design, condition, *values)) / scale

    found = root(residuals, guess, method="hybr", options={"xtol": SOLVE_TOLERANCE})
    worst = float(np.max(np.abs(residuals(found.x))))
    if not found.success or worst > 1e-6:
        raise SizeError(f"CMRS at {condition.process}, {condition.temp} C, {condition.vdd:g} V: the operating"
                        f" point does not solve ({found.message.strip()}, worst current error {worst:.1e})")
    vout, rail, vst, diode, tail = (float(value) for value in found.x)
    currents = {name: float(value) for name, value in
                _currents(design, bias_design, condition, vout, rail, vst, diode, tail).items()}
    drops = {"load_pass": vdd - rail, "load_n": vout, "load_p": rail - vout, "steering": vout,
             "tail": vdd - tail, "pair_sense": tail - diode, "pair_vcm": tail - vst, "mirror_diode": diode,
             "mirror_out": vst, "input_n": vout, "input_p": condition.vmi - vout}
    return Operating(vout=vout, rail=rail, vst=vst, diode=diode, tail=tail, currents=currents, drops=drops)


# SMALL SIGNAL

NODES = ("op", "om", "rail", "vmi", "sense", "tail", "diode", "ctl", "st", "ip", "im")
GROUNDS = ("vdd", "vss", "vcm", "vpg")
PROBE = 2                      # index of the loop probe among the sources, VST less VCTL




def network(design, bias_design, condition, operating):
    """The stage's small-signal network at its operating point."""
    nmos, pmos = bias.device_tables(condition.process)
    temp, vdd, vpg, vcm, vmi = condition.temp, condition.vdd, condition.vpg, condition.vcm, condition.vmi
    point = operating
    vout, rail = point.vout, point.rail
    input_n, input_p = _input_devices(bias_design)
    net = Network(NODES, GROUNDS)

    # input pair, loads and steering, each side
    devices = {"input_n": small_signal(nmos, input_n, temp, vcm, vout),
               "input_p": small_signal(pmos, input_p, temp, vmi - vcm, vmi - vout),
               "load_n": small_signal(nmos, design.load_n, temp, vout, vout),
               "load_p": small_signal(pmos, design.load_p, temp, rail - vout, rail - vout),
               "steering": small_signal(nmos, design.steering, temp, point.vst, vout),
               "output_off": small_signal(nmos, design.output_off, temp, 0.0, vout)}
    for out, gate in (("op", "ip"), ("om", "im")):
        net.mos(devices["input_n"], out, gate, "vss", "vss")
        net.mos(devices["input_p"], out, gate, "vmi", "vmi")
        net.mos(devices["load_n"], out, out, "vss", "vss")
        net.mos(devices["load_p"], out, out, "rail", "rail")
        net.mos(devices["steering"], out, "st", "vss", "vss")
        net.mos(devices["output_off"], out, "vss", "vss", "vss")
        net.capacitor(out, "vss", condition.load_capacitance)

    # rails
    net.mos(small_signal(pmos, design.load_pass, temp, vdd - vpg, vdd - rail), "rail", "vpg", "vdd", "vdd")
    net.capacitor("rail", "vss", gate_capacitance(small_signal(nmos, design.rail_cap, temp, rail, TABLE_FLOOR)))
    net.mos(small_signal(nmos, design.rail_off, temp, 0.0, rail), "rail", "vss", "vss", "vss")
    net.mos(small_signal(pmos, bias_design.input_pass, temp, vdd - vpg, vdd - vmi), "vmi", "vpg", "vdd", "vdd")
    net.capacitor("vmi", "vss", gate_capacitance(small_signal(nmos, bias_design.input_cap, temp, vmi, TABLE_FLOOR)))

    # sense resistors
    resistance = float(resistor.resistance(design.sense_width, design.sense_length, temp, condition.res))
    body = float(resistor.capacitance(design.sense_width, design.sense_length, temp, condition.res))
    for out in ("op", "om"):
        net.admittance(out, "sense", 1 / resistance)
        net.capacitor(out, "vss", body / 2)
        net.capacitor("sense", "vss", body / 2)

    # common-mode amplifier
    net.mos(small_signal(pmos, design.tail, temp, vdd - vpg, vdd - point.tail), "tail", "vpg", "vdd", "vdd")
    net.mos(small_signal(pmos, design.pair, temp, point.tail - vout, point.tail - point.diode), "diode", "sense", "tail",
            "tail")
    net.mos(small_signal(pmos, design.pair, temp, point.tail - vcm, point.tail - point.vst), "ctl", "vcm", "tail", "tail")
    net.mos(small_signal(nmos, design.mirror, temp, point.diode, point.diode), "diode", "diode", "vss", "vss")
    net.mos(small_signal(nmos, design.mirror, temp, point.diode, point.vst), "ctl", "diode", "vss", "vss")
    net.mos(small_signal(nmos, design.steering_off, temp, 0.0, point.vst), "st", "vss", "vss", "vss")

    # inputs, then the probe between VCTL and VST
    net.source("ip", "vss")
    net.source("im", "vss")
    net.source("st", "ctl")
    return net, devices, resistance


def loop_gain(net, frequencies):
    """The common-mode loop's gain at the probe, positive at DC for negative feedback."""
    return return_ratio(net, frequencies, PROBE, "st", "ctl")


# PREDICTIONS

@dataclass
class CmrsPoint:
    """The stage at one condition, inputs at VCM."""
    condition: Condition
    operating: Operating
    gain_db: float                 # differential, at LOW_FREQUENCY
    pole: float                    # differential, 3 dB under the low-frequency gain, Hz
    cm_gain_db: float              # output common mode over input common mode, at LOW_FREQUENCY
    cm_error: float                # output common mode less VCM, V
    cm_crossover: float            # of the common-mode loop, Hz
    phase_margin: float            # of the common-mode loop, deg
    current: float                 # through the load pass device and the amplifier's tail, A
    noise: float                   # differential, input referred, at NOISE_FREQUENCY, V/rtHz
    gm: float                      # one input inverter, S
    resistance: float              # each sense resistor, Ohm
    least_drop: tuple              # (device, |VDS|, HEADROOM UT)

    @property
    def gain(self):
        return 10 ** (self.gain_db / 20)


def three_db(frequencies, values):
    """Where |values| first falls 3 dB under its first value, interpolated in log frequency."""
    magnitude = 20 * np.log10(np.abs(values))
    below = np.flatnonzero(magnitude < magnitude[0] - 10 * math.log10(2))
    if not below.size or below[0] == 0:
        raise SizeError("the CMRS's response does not fall 3 dB inside the sweep")
    index = below[0]
    target = magnitude[0] - 10 * math.log10(2)
    share = (magnitude[index - 1] - target) / (magnitude[index - 1] - magnitude[index])
    logs = np.log10(frequencies)
    return 10 ** (logs[index - 1] + share * (logs[index] - logs[index - 1]))


def _noise(design, bias_design, condition, operating, devices, resistance, net):
    """Differential input-referred noise: every device of a side and its sense resistor into that side's output."""
    nmos, pmos = bias.device_tables(condition.process)
    temp, vcm, vmi, vout, rail = condition.temp, condition.vcm, condition.vmi, operating.vout, operating.rail
    input_n, input_p = _input_devices(bias_design)

    def density(table, mos, vgs, vds):
        return mos.fingers * float(table.noise(mos.width, mos.length, temp, NOISE_FREQUENCY, vgs, vds))

    side = (density(nmos, input_n, vcm, vout) + density(pmos, input_p, vmi - vcm, vmi - vout)
            + density(nmos, design.load_n, vout, vout) + density(pmos, design.load_p, rail - vout, rail - vout)
            + density(nmos, design.steering, operating.vst, vout)
            + 4 * BOLTZMANN * (temp + 273.15) / resistance)
    voltages, _ = net.solve([NOISE_FREQUENCY], currents={"op": 1.0})
    transfer = abs(voltages["op"][0] - voltages["om"][0])
    voltages, _ = net.solve([NOISE_FREQUENCY], voltages={0: 0.5, 1: -0.5})
    gain = abs(voltages["op"][0] - voltages["om"][0])
    return math.sqrt(2 * side) * transfer / gain


@lru_cache(maxsize=256)
def point_at(design, bias_design, condition):
    operating = operating_point(design, bias_design, condition)
    net, devices, resistance = network(design, bias_design, condition, operating)
    voltages, _ = net.solve(FREQUENCIES, voltages={0: 0.5, 1: -0.5})
    differential = voltages["op"] - voltages["om"]
    voltages, _ = net.solve([LOW_FREQUENCY], voltages={0: 0.5, 1: -0.5})
    gain = abs(voltages["op"][0] - voltages["om"][0])
    voltages, _ = net.solve([LOW_FREQUENCY], voltages={0: 1.0, 1: 1.0})
    common = abs(voltages["op"][0] + voltages["om"][0]) / 2

    loop = loop_gain(net, FREQUENCIES)
    frequency, margin = crossover(FREQUENCIES, loop)
    least = HEADROOM * thermal_voltage(condition.temp)
    name = min(operating.drops, key=operating.drops.get)
    gm = devices["input_n"]["gm"] + devices["input_p"]["gm"]
    return CmrsPoint(condition=condition, operating=operating, gain_db=20 * math.log10(gain),
                     pole=three_db(FREQUENCIES, differential), cm_gain_db=20 * math.log10(common),
                     cm_error=operating.vout - condition.vcm, cm_crossover=frequency, phase_margin=margin,
                     current=operating.currents["load_pass"] + operating.currents["tail"],
                     noise=_noise(design, bias_design, condition, operating, devices, resistance, net), gm=gm,
                     resistance=resistance, least_drop=(name, operating.drops[name], least))


# SIZING

GAIN_TARGET_DB = 10.0          # at the design corner, a trade between noise and the Miller loop's margin
STEERING_SHARE = 0.25          # nominal steering current over the load nfet's, each side
SENSE_SHARE = 0.05             # conductance of a sense resistor over the side's differential conductance
SENSE_WIDTH = 0.69
LOAD_UNITS = range(1, 9)
LOAD_PASS = (2.0, 0.5)         # the pass devices' finger, so that the tail tracks them
TAIL = (2.0, 0.5)
PAIR = Mos(8, 10.0, 0.18)
MIRROR = Mos(1, 4.0, 1.0)
STEERING = Mos(1, 4.0, 1.0)    # a copy of the mirror, so that the amplifier idles at its mirror's VGS
RAIL_CAP = Mos(16, 10.0, 1.0)
MARGIN_TARGET = 60.0           # least phase margin of the common-mode loop over the corners, deg
DESIGN_CORNER = "tt"


def condition_of(point, row, load_capacitance=0.0):
    return Condition(process=point.process, temp=point.temp, vdd=point.vdd, res=point.res, vpg=row["vpg"],
                     vcm=row["vcm"], vmi=row["vmi"], load_capacitance=load_capacitance, corner=point.corner)


def _draft(unit, units, condition, sense_length):
    """Tail and pass fingers for the nominal steering share at one condition."""
    nmos, pmos = bias.device_tables(condition.process)
    temp, vdd, vpg, vcm = condition.temp, condition.vdd, condition.vpg, condition.vcm
    load_n = Mos(unit.nmos_fingers * units, unit.nmos_width, unit.length)
    steering = STEERING_SHARE * float(look(nmos, "id", load_n, temp, vcm, vcm))
    tail = float(look(pmos, "id", Mos(1, *TAIL), temp, vdd - vpg, vdd - vcm - 0.5))
    ratio = STEERING.fingers / MIRROR.fingers
    tail_fingers = max(1, round(2 * steering / ratio / tail))
    steering = ratio * tail_fingers * tail / 2
    load_p = Mos(unit.pmos_fingers * units, unit.pmos_width, unit.length)
    rail = vcm + bisect(lambda vsg: look(pmos, "id", load_p, temp, vsg, vsg)
                        - look(nmos, "id", load_n, temp, vcm, vcm) - steering, 0.0, vdd - vcm, 1)[0]
    supply = float(look(pmos, "id", Mos(1, *LOAD_PASS), temp, vdd - vpg, vdd - rail))
    pass_fingers = max(1, round(2 * float(look(pmos, "id", load_p, temp, rail - vcm, rail - vcm)) / supply))
    return Cmrs(unit=unit, load_units=units, sense_width=SENSE_WIDTH, sense_length=sense_length,
                load_pass=Mos(pass_fingers, *LOAD_PASS), rail_cap=RAIL_CAP, tail=Mos(tail_fingers, *TAIL),
                pair=PAIR, mirror=MIRROR, steering=STEERING)


def _sense_length(design, bias_design, condition):
    """Sense resistors whose conductance is SENSE_SHARE of the side's differential conductance."""
    point = point_at(design, bias_design, condition)
    conductance = point.gm / point.gain - 1 / point.resistance
    resistance = 1 / (SENSE_SHARE * conductance)
    return round(float(resistor.length_for(resistance, SENSE_WIDTH, condition.temp, condition.res)), 2)


def sized_at(unit, units, bias_design, condition):
    # a provisional sense length, for the conductance that sets the real one
    design = _draft(unit, units, condition, 50.0)
    return _draft(unit, units, condition, _sense_length(design, bias_design, condition))


def problems(point):
    """Why one corner's stage is out of range; empty when it is in."""
    condition = point.condition
    where = f"CMRS at {condition.process}, {condition.temp} C, {condition.vdd:g} V"
    found = []
    if not math.isfinite(point.cm_error):
        found.append(f"{where}: the output common mode is not solved")
    elif abs(point.cm_error) > ERROR_LIMIT:
        found.append(f"{where}: the output common mode is {point.cm_error * 1000:+.1f} mV from VCM, outside"
                     f" {ERROR_LIMIT * 1000:g} mV")
    least = point.least_drop[2]
    for name, drop in point.operating.drops.items():
        if not math.isfinite(drop):
            found.append(f"{where}: {name} has no solved |VDS|")
        elif drop < least:
            found.append(f"{where}: {name} has {drop * 1000:.0f} mV across it, under {HEADROOM:g} UT"
                         f" ({least * 1000:.0f} mV)")
    if not math.isfinite(point.phase_margin):
        found.append(f"{where}: the common-mode loop's phase margin is not solved")
    elif point.phase_margin < MARGIN_TARGET:
        found.append(f"{where}: the common-mode loop has {point.phase_margin:.1f} deg of phase margin, under"
                     f" {MARGIN_TARGET:g}")
    return found


def size(bias_design, conditions, log=print):
    """The load count whose gain at the design corner is nearest GAIN_TARGET_DB, then the rest from it;
    conditions are (spec.Point, Condition) pairs."""
    design_condition = next(condition for point, condition in conditions if point.corner == DESIGN_CORNER)
    unit = bias_design.input_unit
    tried = []
    for units in LOAD_UNITS:
        design = sized_at(unit, units, bias_design, design_condition)
        gain = point_at(design, bias_design, design_condition).gain_db
        tried.append((abs(gain - GAIN_TARGET_DB), units, design, gain))
        log(f"size cmrs: {units} load units a side give {gain:.2f} dB at {DESIGN_CORNER}")
    _, units, design, gain = min(tried, key=lambda item: item[:2])
    found = [line for _, condition in conditions for line in problems(point_at(design, bias_design, condition))]
    if found:
        raise SizeError("\n".join(found))
    log(f"size cmrs: {units} load units, tail {design.tail.fingers} and pass {design.load_pass.fingers} fingers,"
        f" sense {design.sense_width:g} x {design.sense_length:g} um")
    return design


def report(points):
    lines = ["corner   VMC    VST    output CM  gain  pole  CM gain  CM crossing  margin  current  noise     least VDS",
             "         V      V      mV         dB    MHz   dB       MHz          deg     uA       nV/rtHz"]
    for point in points:
        lines.append(
            f"{point.condition.corner:8s} {point.operating.rail:.3f}"
            f"  {point.operating.vst:.3f}  {point.cm_error * 1000:+6.2f}     {point.gain_db:4.1f}  {point.pole / 1e6:4.0f}"
            f"  {point.cm_gain_db:5.1f}    {point.cm_crossover / 1e6:5.1f}        {point.phase_margin:5.1f}"
            f"   {point.current * 1e6:5.1f}    {point.noise * 1e9:5.2f}     {point.least_drop[0]}"
            f" {point.least_drop[1] * 1000:.0f} mV")
    return "\n".join(lines)


def predict(point, record="design/ota.toml", bias_record="design/cgm_bias.toml",
            input_stage="design/inv_pair.toml"):
    """The stage at one spec.Point as the committed records size it, with the gain stage as its load."""
    from cesia import ota
    from cesia.sizes import read_bias, read_ota

    return ota.corner_budget(read_ota(record), read_bias(bias_record, input_stage), point).cmrs
