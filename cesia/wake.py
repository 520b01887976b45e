import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg

from cesia import capacitor, resistor
from cesia.bias import TABLE_FLOOR, VCM_CAPACITANCE, Mos, device_tables, look, open_loop, solve, support
from cesia.numeric import bisect

BAND = 0.01                    # of VCM, on VCM and on the input pair's rail
STEP = 2e-3                    # finite difference of VMB, V
FREQUENCIES = np.logspace(3, 10, 1401)

# state of the small-signal model
NODES = ("tail", "d1", "vx", "cz", "vpg", "vmb", "vcm", "vqo", "vmi")


class WakeError(ValueError):
    pass


# DEVICE CAPACITANCE

def capacitances(table, mos, temp, vgs, vds):
    """Gate, drain and source capacitance of a fingered device at its bias. The tables keep
    BSIM's cgs with its own sign, and the source junction is taken equal to the drain's,
    since both are drawn alike."""
    value = {name: look(table, name, mos, temp, vgs, vds) for name in ("cgg", "cgs", "cdd", "cgso", "cgdo", "cbd")}
    return (value["cgg"] + value["cgso"] + value["cgdo"], value["cdd"] + value["cbd"] + value["cgdo"],
            np.abs(value["cgs"]) + value["cgso"] + value["cbd"])


def _conductance(table, mos, temp, vgs, vds):
    return look(table, "gm", mos, temp, vgs, vds), look(table, "gds", mos, temp, vgs, vds)


# SMALL SIGNAL

@dataclass
class Network:
    """C dx/dt + G x = B u for the states of NODES at one condition; u is a voltage at the
    gate of the amplifier's input device on VQO when the loop is broken there."""
    capacitance: np.ndarray
    conductance: np.ndarray
    broken: np.ndarray             # G with that gate taken off VQO
    drive: np.ndarray              # B of the broken loop


def network(design, loop, parts, index):
    """The bias's small-signal network at one condition of a loop, from the tables."""
    nmos, pmos = device_tables(loop.process)
    temp = loop.temp
    vdd, vpg, vmb, vcm, vqi, vmi = (value[index] for value in (loop.vdd, loop.vpg, loop.vmb, loop.vcm,
                                                               loop.vqi, loop.vmi))
    corner = loop.res[index]
    vsg = vdd - vpg
    up = vmb - vcm
    pair_vsg, mirror, second_vgs, reference = (value[index] for value in (
        parts.pair_vsg, parts.mirror_vgs, parts.second_vgs, parts.reference_vsg))
    tail_node = vdd - parts.tail_vds[index]
    pair_vds = max(tail_node - mirror, TABLE_FLOOR)
    unit, units = design.unit, design.replica_units
    replica_n = Mos(units * unit.nmos_fingers, unit.nmos_width, unit.length)
    replica_p = Mos(units * unit.pmos_fingers, unit.pmos_width, unit.length)
    source = design.input_unit
    input_p = Mos(2 * design.input_units * source.pmos_fingers, source.pmos_width, source.length)

    millers = float(capacitor.capacitance(*design.compensation[:2], temp, corner)) * design.compensation[2]
    nulling = float(resistor.resistance(design.nulling_width, design.nulling_length, temp, corner))

    # conductances
    gm_pair, gds_pair = _conductance(pmos, design.pair, temp, pair_vsg, pair_vds)
    gm_load, gds_load = _conductance(nmos, design.load, temp, mirror, mirror)
    gds_tail = look(pmos, "gds", design.tail, temp, reference, parts.tail_vds[index])
    gm_second, gds_second = _conductance(nmos, design.second, temp, second_vgs, vpg)
    gds_second += look(pmos, "gds", design.second_load, temp, reference, vsg)
    gm_pass, gds_pass = _conductance(pmos, design.bias_pass, temp, vsg, vdd - vmb)
    gm_input_pass, gds_input_pass = _conductance(pmos, design.input_pass, temp, vsg, vdd - vmi)
    gm_rail_input = look(pmos, "gm", input_p, temp, vmi - vcm, vmi - vcm) + look(pmos, "gds", input_p, temp,
                                                                                     vmi - vcm, vmi - vcm)

    # the replicas' levels and the bias current against VMB, Q's output free
    levels = [open_loop(nmos, pmos, design, temp, np.array([vmb + sign * STEP]), loop.resistance[index:index + 1])
              for sign in (1, -1)]
    common_slope = float((levels[0][0] - levels[1][0])[0] / (2 * STEP))
    output_slope = float((levels[0][1] - levels[1][1])[0] / (2 * STEP))
    rail_load = float((levels[0][2] - levels[1][2])[0] / (2 * STEP))
    common_gm = float(look(nmos, "gm", replica_n, temp, vcm, vcm) + look(pmos, "gm", replica_p, temp, up, up))
    output_gm = float(look(nmos, "gm", replica_n, temp, vqi, vcm) + look(pmos, "gm", replica_p, temp,
                                                                          vmb - vqi, up))

    # node capacitances
    c_d1 = 2 * capacitances(nmos, design.load, temp, mirror, mirror)[0] + capacitances(
        pmos, design.pair, temp, pair_vsg, pair_vds)[1] + capacitances(nmos, design.load, temp, mirror, mirror)[1]
    c_vx = (capacitances(nmos, design.second, temp, second_vgs, vpg)[0]
            + capacitances(pmos, design.pair, temp, pair_vsg, pair_vds)[1]
            + capacitances(nmos, design.load, temp, mirror, mirror)[1])
    c_vpg = (capacitances(pmos, design.bias_pass, temp, vsg, vdd - vmb)[0]
             + capacitances(pmos, design.input_pass, temp, vsg, vdd - vmi)[0]
             + capacitances(nmos, design.second, temp, second_vgs, vpg)[1]
             + capacitances(pmos, design.second_load, temp, reference, vsg)[1])
    c_vmb = (capacitances(nmos, design.bias_cap, temp, vmb, TABLE_FLOOR)[0]
             + 2 * capacitances(pmos, replica_p, temp, up, up)[2]
             + capacitances(pmos, design.dv_source, temp, up, vmb - vqi)[2]
             + capacitances(nmos, design.startup_sense_cascode, temp, vmb / 2, vdd / 2)[0]
             + capacitances(pmos, design.bias_pass, temp, vsg, vdd - vmb)[1])
    c_vcm = (VCM_CAPACITANCE + capacitances(pmos, design.pair, temp, pair_vsg, pair_vds)[0]
             + capacitances(pmos, design.dv_source, temp, up, vmb - vqi)[0]
             + capacitances(nmos, replica_n, temp, vcm, vcm)[0] + capacitances(pmos, replica_p, temp, up, up)[0]
             + capacitances(nmos, design.startup_sense, temp, vcm, vcm)[0])
    c_vqo = (capacitances(pmos, design.pair, temp, pair_vsg, pair_vds)[0]
             + capacitances(nmos, replica_n, temp, vqi, vcm)[1] + capacitances(pmos, replica_p, temp, vmb - vqi, up)[1])
    c_vmi = (capacitances(nmos, design.input_cap, temp, vmi, TABLE_FLOOR)[0]
             + capacitances(pmos, design.input_pass, temp, vsg, vdd - vmi)[1])

    n = len(NODES)
    where = {name: position for position, name in enumerate(NODES)}
    capacitance = np.zeros((n, n))
    conductance = np.zeros((n, n))

    def stamp(matrix, a, b, value):
        """A two-terminal element between nodes a and b (None for ground)."""
        i = where[a]
        matrix[i, i] += value
        if b is not None:
            j = where[b]
            matrix[j, j] += value
            matrix[i, j] -= value
            matrix[j, i] -= value

    def cap(a, b, value):
        stamp(capacitance, a, b, value)

    def conduct(a, b, value):
        stamp(conductance, a, b, value)

    def transconduct(into, control, value):
        """A current value * v(control) drawn out of node into."""
        conductance[where[into], where[control]] += value

    c_tail = (2 * capacitances(pmos, design.pair, temp, pair_vsg, pair_vds)[2]
              + capacitances(pmos, design.tail, temp, reference, parts.tail_vds[index])[1])
    for node, value in (("tail", c_tail), ("d1", c_d1), ("vx", c_vx), ("vpg", c_vpg), ("vmb", c_vmb), ("vcm", c_vcm),
                        ("vqo", c_vqo), ("vmi", c_vmi)):
        cap(node, None, float(value))
    cap("vx", "cz", millers)

    # first stage: each side of the pair carries gm (v(tail) - v(gate)) + gds (v(tail) - v(drain))
    # from the tail into its drain, and the tail source holds the sum
    for drain, gate in (("d1", "vqo"), ("vx", "vcm")):
        transconduct("tail", "tail", float(gm_pair))
        transconduct("tail", gate, -float(gm_pair))
        transconduct(drain, "tail", -float(gm_pair))
        transconduct(drain, gate, float(gm_pair))
        conduct("tail", drain, float(gds_pair))
    conduct("tail", None, float(gds_tail))
    conduct("d1", None, float(gm_load + gds_load))
    transconduct("vx", "d1", float(gm_load))
    conduct("vx", None, float(gds_load))

    # second stage and the nulling resistor
    conduct("cz", "vpg", 1 / nulling)
    transconduct("vpg", "vx", float(gm_second))
    conduct("vpg", None, float(gds_second))

    # pass devices, the rails and the replicas that follow VMB
    transconduct("vmb", "vpg", float(gm_pass))
    conduct("vmb", None, float(rail_load + gds_pass))
    transconduct("vmi", "vpg", float(gm_input_pass))
    conduct("vmi", None, float(gm_rail_input + gds_input_pass))
    conduct("vcm", None, common_gm)
    transconduct("vcm", "vmb", -common_gm * common_slope)
    conduct("vqo", None, output_gm)
    transconduct("vqo", "vmb", -output_gm * output_slope)

    broken = conductance.copy()
    drive = np.zeros(n)
    broken[where["d1"], where["vqo"]] -= float(gm_pair)
    broken[where["tail"], where["vqo"]] += float(gm_pair)
    drive[where["d1"]] = -float(gm_pair)
    drive[where["tail"]] = float(gm_pair)
    return Network(capacitance=capacitance, conductance=conductance, broken=broken, drive=drive)


@dataclass
class Loop:
    dc_gain_db: float
    crossover: float               # Hz
    phase_margin: float            # degrees


def loop_gain(net):
    """The loop broken at the input device's gate on VQO: T = -(v(vqo) - v(vcm)) / (u - v(vcm))."""
    qo, cm = NODES.index("vqo"), NODES.index("vcm")
    values = []
    for frequency in FREQUENCIES:
        state = linalg.solve(net.broken + 2j * math.pi * frequency * net.capacitance, net.drive)
        values.append(-(state[qo] - state[cm]) / (1 - state[cm]))
    values = np.array(values)
    magnitude = np.abs(values)
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if not below.size:
        raise WakeError("the loop gain does not cross unity between 1 kHz and 10 GHz")
    k = below[0]
    fraction = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    crossover = 10 ** (math.log10(FREQUENCIES[k]) + fraction * math.log10(FREQUENCIES[k + 1] / FREQUENCIES[k]))
    phase = np.degrees(np.unwrap(np.angle(values)))
    return Loop(dc_gain_db=20 * math.log10(magnitude[0]), crossover=crossover,
                phase_margin=180 + phase[k] + fraction * (phase[k + 1] - phase[k]))


def settle_time(net, band):
    """Time for VCM and the input rail to come within band (relative to their own step, one for
    both or a dict by node) after the loop's reference steps; the step response comes from the
    closed network's eigenvalues."""
    bands = band if isinstance(band, dict) else {"vcm": band, "vmi": band}
    system = -linalg.solve(net.capacitance, net.conductance)
    rates = linalg.eigvals(system)
    if np.any(rates.real >= 0):
        raise WakeError("the closed loop has a pole in the right half plane")
    # a step of the amplifier's offset: the drive of the broken loop seen at the closed loop's input
    forcing = linalg.solve(net.capacitance, net.drive)
    final = linalg.solve(system, -forcing)
    slowest = np.min(np.abs(rates.real))
    times = np.linspace(0, 40 / slowest, 4001)
    latest = 0.0
    values, vectors = linalg.eig(system)
    weights = linalg.solve(vectors, -final)
    for name in ("vcm", "vmi"):
        node = NODES.index(name)
        response = final[node] + np.real((vectors[node] * weights) @ np.exp(np.outer(values, times)))
        error = np.abs(response - final[node])
        outside = np.flatnonzero(error > bands[name] * abs(final[node]))
        if outside.size and outside[-1] == times.size - 1:
            raise WakeError("the closed loop does not settle within forty of its slowest time constants")
        latest = max(latest, times[outside[-1] + 1] if outside.size else 0.0)
    return latest


# WAKE

@dataclass
class Wake:
    """Predicted wake of the bias from power-down, each phase in s, an entry per condition."""
    reference: np.ndarray          # PREF falls through the reference resistor
    first_stage: np.ndarray        # tail and first-stage output up to the second stage's threshold
    slew: np.ndarray               # VPG from VDD to its operating point through the Miller capacitor
    rails: np.ndarray              # VMB and the input pair's rail charged through their pass devices
    settle: np.ndarray             # the closed loop into the band
    crossover: np.ndarray          # Hz
    phase_margin: np.ndarray       # degrees
    total: np.ndarray


def first_stage_time(reference, tail_charge, output_charge, tail, boost_tail, boost_output):
    """From PREF's arrival until the first stage's output holds the second stage's VGS. The
    start-up's sources push from EN's edge on while the tail waits for PREF, so the tail's node
    may be charged before PREF arrives; the output is charged by its own source until the tail is
    ready, and by both sources and the tail after it."""
    head = boost_tail * reference
    tail_time = np.where(tail_charge <= head, tail_charge / np.maximum(boost_tail, 1e-30),
                         reference + (tail_charge - head) / (tail + boost_tail))
    early = boost_output * tail_time
    ready = np.where(early >= output_charge, output_charge / np.maximum(boost_output, 1e-30),
                     tail_time + (output_charge - early) / (boost_output + tail + boost_tail))
    return np.maximum(ready - reference, 0.0)


def linear_share(slew_rate, crossover, step):
    """Share of VPG's step left when the tail's slew gives way to the loop: the slew rate times
    the loop's time constant, at most the whole step."""
    return min(1.0, slew_rate / (2 * math.pi * crossover) / step)


def predict(design, loop, parts):
    nmos, pmos = device_tables(loop.process)
    temp, vdd, count = loop.temp, loop.vdd, loop.vdd.size
    corner = loop.res
    vref = parts.reference_vsg
    millers = np.array([float(capacitor.capacitance(*design.compensation[:2], temp, name))
                        for name in corner]) * design.compensation[2]

    # reference: PREF starts at VDD and falls through the resistor onto the diode
    pref = sum(capacitances(pmos, mos, temp, vref, vds)[0] for mos, vds in (
        (design.reference, vref), (design.tail, parts.tail_vds), (design.second_load, vdd - loop.vpg),
        (design.reference_mirror, vdd - parts.mirror_vgs)))
    pref = pref + 0.5 * np.array([float(resistor.capacitance(design.reference_width, design.reference_length,
                                                              temp, name)) for name in corner])
    resistance = np.array([float(resistor.resistance(design.reference_width, design.reference_length, temp, name))
                           for name in corner])
    reference = resistance * pref * np.log(vdd / (vdd - vref))

    # first stage: while the start-up is on its sources see all of VDD across gate and source
    tail_node = vdd - parts.tail_vds
    pair_vds = np.maximum(tail_node - parts.mirror_vgs, TABLE_FLOOR)
    tail_capacitance = (2 * capacitances(pmos, design.pair, temp, parts.pair_vsg, pair_vds)[2]
                        + capacitances(pmos, design.tail, temp, vref, parts.tail_vds)[1])
    output = (capacitances(nmos, design.second, temp, parts.second_vgs, loop.vpg)[0]
              + capacitances(pmos, design.pair, temp, parts.pair_vsg, pair_vds)[1]
              + capacitances(nmos, design.load, temp, parts.mirror_vgs, parts.mirror_vgs)[1] + millers)
    tail = look(pmos, "id", design.tail, temp, vref, vdd / 2)
    boost_tail = look(pmos, "id", design.startup_tail, temp, vdd, vdd / 2)
    boost_output = look(pmos, "id", design.startup_vx, temp, vdd, vdd - parts.second_vgs / 2)
    first = first_stage_time(reference, tail_capacitance * tail_node, output * parts.second_vgs, tail,
                             boost_tail, boost_output)

    # slew: the first stage's whole current through the Miller capacitor
    slew = millers * (vdd - loop.vpg) / (tail + boost_tail + boost_output)

    # rails: each pass device at its operating gate voltage with the whole supply across it
    vsg = vdd - loop.vpg
    unit, units = design.unit, design.replica_units
    replica_p = Mos(units * unit.pmos_fingers, unit.pmos_width, unit.length)
    up = loop.vmb - loop.vcm
    bias_rail = (capacitances(nmos, design.bias_cap, temp, loop.vmb, TABLE_FLOOR)[0]
                 + 2 * capacitances(pmos, replica_p, temp, up, up)[2]
                 + capacitances(pmos, design.bias_pass, temp, vsg, vdd - loop.vmb)[1])
    input_rail = (capacitances(nmos, design.input_cap, temp, loop.vmi, TABLE_FLOOR)[0]
                  + capacitances(pmos, design.input_pass, temp, vsg, vdd - loop.vmi)[1])
    rails = np.maximum(bias_rail * loop.vmb / look(pmos, "id", design.bias_pass, temp, vsg, vdd),
                       input_rail * loop.vmi / look(pmos, "id", design.input_pass, temp, vsg, vdd))

    # the closed loop from its small-signal network
    settle, crossover, margin = np.empty(count), np.empty(count), np.empty(count)
    for index in range(count):
        net = network(design, loop, parts, index)
        response = loop_gain(net)
        crossover[index], margin[index] = response.crossover, response.phase_margin
        # The slew gives way to the loop once the tail's slew rate falls under what the loop asks
        # for, which leaves slew rate x time constant of VPG's step to settle. The bench's band is 1%
        # of VCM on both, so the input rail's is narrower against its own step.
        left = linear_share(tail[index] / millers[index], crossover[index], vdd[index] - loop.vpg[index])
        settle[index] = settle_time(net, {"vcm": BAND / left,
                                          "vmi": BAND * loop.vcm[index] / loop.vmi[index] / left})
    return Wake(reference=reference, first_stage=first, slew=slew, rails=rails, settle=settle,
                crossover=crossover, phase_margin=margin, total=reference + first + slew + rails + settle)


def predict_points(design, points):
    """Predicted wake at every spec.Point, in order."""
    found = [None] * len(points)
    groups = {}
    for index, point in enumerate(points):
        groups.setdefault((point.process, point.temp), []).append(index)
    for (process, temp), indices in groups.items():
        loop = solve(design, process, temp, [points[index].vdd for index in indices],
                     [points[index].res for index in indices])
        result = predict(design, loop, support(design, loop, startup=False))
        for position, index in enumerate(indices):
            found[index] = {name: value[position].item() for name, value in vars(result).items()}
    return found


def report(design, points):
    lines = ["corner   crossover  phase margin  wake: reference  first stage  slew   rails  settle  total",
             "         MHz        deg                 ns         ns           ns     ns     ns      us"]
    for point, predicted in zip(points, predict_points(design, points)):
        lines.append(
            f"{point.corner:8s} {predicted['crossover'] / 1e6:6.2f}     {predicted['phase_margin']:5.1f}"
            f"               {predicted['reference'] * 1e9:5.1f}      {predicted['first_stage'] * 1e9:5.1f}"
            f"        {predicted['slew'] * 1e9:5.1f}  {predicted['rails'] * 1e9:5.1f}  {predicted['settle'] * 1e9:5.1f}"
            f"   {predicted['total'] * 1e6:.3f}")
    return "\n".join(lines)
