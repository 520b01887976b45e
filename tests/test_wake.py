import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from cesia import bias, spec, wake
from cesia.sizes import read_bias
from cesia.wake import WakeError

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "design/cgm_bias.toml"
STAGE = ROOT / "design/inv_pair.toml"
LIMITS = ROOT / "signoff/ota.limits.toml"
TT = next(point for point in spec.corner_points(LIMITS) if point.corner == "tt")
PHASES = ("reference", "first_stage", "slew", "rails", "settle")
PF = 1e-12
NS = 1e-9
CONDUCTANCE = 100e-6
# settle time against ln(1 / band) C / G, relative
SETTLE_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def design():
    return read_bias(RECORD, STAGE)


@pytest.fixture(scope="module")
def tt_loop(design):
    loop = bias.solve(design, TT.process, TT.temp, [TT.vdd], [TT.res])
    return loop, bias.support(design, loop)


@pytest.fixture(scope="module")
def tt_network(design, tt_loop):
    return wake.network(design, *tt_loop, 0)


# HAND-BUILT NETWORKS
# loop_gain and settle_time find VQO, VCM and VMI by their place in NODES, so a small network
# still has every state; those it does not use are fast (1 fs), undriven and apart from the rest.

def isolated(nodes):
    """A network whose named nodes each have their own capacitance, conductance and drive."""
    count = len(wake.NODES)
    capacitance = np.eye(count) * 1e-15
    conductance = np.eye(count)
    drive = np.zeros(count)
    for name, (value, conductive, driven) in nodes.items():
        index = wake.NODES.index(name)
        capacitance[index, index], conductance[index, index], drive[index] = value, conductive, driven
    return wake.Network(capacitance=capacitance, conductance=conductance, broken=conductance.copy(), drive=drive)


def node(tau, final):
    """Capacitance, conductance and drive of a node that rises to final with time constant tau."""
    return tau * CONDUCTANCE, CONDUCTANCE, final * CONDUCTANCE


def one_pole_loop(gain, pole):
    """VQO at -gain / (1 + j f / pole) of the injected voltage, so that T = gain / (1 + j f / pole)."""
    return isolated({"vqo": node(1 / (2 * math.pi * pole), -gain)})


# LOOP GAIN

def test_one_pole_loop():
    found = wake.loop_gain(one_pole_loop(1000.0, 1e3))
    assert found.dc_gain_db == pytest.approx(20 * math.log10(1000 / math.hypot(1, 1)), abs=1e-9)
    assert found.crossover == pytest.approx(1e3 * math.sqrt(1e6 - 1), rel=1e-3)
    assert found.phase_margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1e6 - 1))), abs=0.05)


def test_crossing_just_inside_the_sweep():
    assert wake.loop_gain(one_pole_loop(1000.0, 9.9e6)).crossover == pytest.approx(9.9e9, rel=1e-3)


@pytest.mark.parametrize("gain, pole", [(1000.0, 10.1e6), (0.5, 1e3), (0.999, 1e12)],
                         ids=["crossing just past 10 GHz", "under unity", "just under unity"])
def test_no_unity_crossing_refused(gain, pole):
    with pytest.raises(WakeError, match="does not cross unity"):
        wake.loop_gain(one_pole_loop(gain, pole))


# SETTLE TIME

@pytest.mark.parametrize("band", [0.01, 0.001])
def test_one_pole_settle(band):
    capacitance, conductance = 1.5 * PF, 120e-6
    found = wake.settle_time(isolated({"vcm": (capacitance, conductance, 0.6 * conductance)}), band)
    assert found == pytest.approx(math.log(1 / band) * capacitance / conductance, rel=SETTLE_TOLERANCE)


@pytest.mark.parametrize("later", ["vcm", "vmi"])
def test_later_node_sets_the_settle(later):
    earlier = "vmi" if later == "vcm" else "vcm"
    net = isolated({later: node(20 * NS, 1.2), earlier: node(10 * NS, 0.6)})
    assert wake.settle_time(net, 0.01) == pytest.approx(math.log(100) * 20 * NS, rel=SETTLE_TOLERANCE)


def test_pass_device_reversed_refused(tt_network):
    assert wake.settle_time(tt_network, wake.BAND) > 0

    where = wake.NODES.index("vmb"), wake.NODES.index("vpg")
    conductance = tt_network.conductance.copy()
    conductance[where] *= -1
    reversed_loop = wake.Network(capacitance=tt_network.capacitance, conductance=conductance,
                                 broken=tt_network.broken, drive=tt_network.drive)
    with pytest.raises(WakeError, match="right half plane"):
        wake.settle_time(reversed_loop, wake.BAND)


@pytest.mark.parametrize("conductance", [0.0, -1e-9], ids=["at the origin", "just right of it"])
def test_pole_not_left_of_origin_refused(conductance):
    with pytest.raises(WakeError, match="right half plane"):
        wake.settle_time(isolated({"vcm": (PF, conductance, CONDUCTANCE)}), 0.01)


def test_pole_just_left_of_origin():
    found = wake.settle_time(isolated({"vcm": (PF, 1e-9, 1e-9)}), 0.01)
    assert found == pytest.approx(math.log(100) * PF / 1e-9, rel=SETTLE_TOLERANCE)


def high_pass(joined):
    """VMI rises to 1.2 V; VCM, undriven, is joined by a capacitor to a driven VMB or not."""
    net = isolated({"vmb": node(10 * NS, 1.0), "vcm": node(10 * NS, 0.0), "vmi": node(10 * NS, 1.2)})
    if joined:
        i, j = wake.NODES.index("vcm"), wake.NODES.index("vmb")
        net.capacitance[[i, j], [i, j]] += PF
        net.capacitance[[i, j], [j, i]] -= PF
    return net


def test_node_back_at_zero_never_settles():
    # VCM's band is relative to where it ends, so a VCM that moves and comes back to zero has none
    with pytest.raises(WakeError, match="does not settle within forty"):
        wake.settle_time(high_pass(joined=True), 0.01)
    assert wake.settle_time(high_pass(joined=False), 0.01) == pytest.approx(math.log(100) * 10 * NS,
                                                                           rel=SETTLE_TOLERANCE)


# PREDICTED WAKE

def test_predict_phases_at_tt(design, tt_loop, figure):
    found = {name: value[0].item() for name, value in vars(wake.predict(design, *tt_loop)).items()}
    phases = ", ".join(f"{name} {found[name] * 1e9:.1f} ns" for name in PHASES)
    figure("bias wake predicted at tt, 27 C, 1.8 V", f"{phases}, total {found['total'] * 1e9:.1f} ns")
    for name in PHASES:
        assert found[name] > 0, name
    assert sum(found[name] for name in PHASES) == pytest.approx(found["total"], rel=1e-12)


# Four times its capacitor makes a rail the slower one at tt by far, and the capacitor is most
# of that rail's load, so doubling it again nearly doubles the rail phase.
@pytest.mark.parametrize("slower", ["bias_cap", "input_cap"], ids=["bias rail slower", "input rail slower"])
def test_slower_rail_sets_the_rail_phase(design, tt_loop, slower):
    capacitor = getattr(design, slower)
    phases = [wake.predict(dataclasses.replace(design, **{slower: dataclasses.replace(
        capacitor, fingers=scale * capacitor.fingers)}), *tt_loop).rails[0] for scale in (4, 8)]
    assert phases[1] == pytest.approx(2 * phases[0], rel=0.05)


# PHASES AGAINST HAND FIGURES
# Charge over current for the slewing phases and time constants of the crossover for the loop,
# from the tables, the loop's levels and the MIM's area. They come within 15% of the prediction at
# tt, so the band is twice that, and the prediction at half or twice its size falls outside it.

MIM_DENSITY = 2e-15            # cap_mim_m3_1, F/um2
HAND_TOLERANCE = 0.3


def near_hand(predicted, hand):
    return abs(predicted / hand - 1) < HAND_TOLERANCE


@pytest.fixture(scope="module")
def tt_wake(design, tt_loop):
    return {name: value[0].item() for name, value in vars(wake.predict(design, *tt_loop)).items()}


@pytest.fixture(scope="module")
def tt_hand(design, tt_loop, tt_network):
    loop, parts = tt_loop
    nmos, pmos = bias.device_tables(loop.process)
    temp, vdd, vpg, vmb, vcm, vmi = loop.temp, loop.vdd, loop.vpg, loop.vmb, loop.vcm, loop.vmi
    vref, mirror, second_vgs = parts.reference_vsg, parts.mirror_vgs, parts.second_vgs
    tail_node = vdd - parts.tail_vds
    pair_vds = tail_node - mirror

    def table(device, quantity, mos, vgs, vds):
        return bias.look(device, quantity, mos, temp, vgs, vds)

    # reference: C_pref vref / I, I the mean of VDD / R and I_ref, R = (VDD - vref) / I_ref
    pref = sum(table(pmos, "cgg", mos, vref, vref) for mos in (design.reference, design.tail, design.second_load,
                                                                design.reference_mirror))
    resistance = (vdd - vref) / parts.reference_current
    reference = pref * vref / ((vdd / resistance + parts.reference_current) / 2)

    # slew: C_mim (VDD - VPG) / (I_tail + I_boost), the start-up's sources at VSG = VDD
    width, length, count = design.compensation
    miller = count * width * length * MIM_DENSITY
    boost = (table(pmos, "id", design.startup_tail, vdd, vdd / 2)
             + table(pmos, "id", design.startup_vx, vdd, vdd / 2))
    slew = miller * (vdd - vpg) / (parts.tail_current + boost)

    # first stage: (C_tail V_tail + C_out VGS2 - I_boost t_ref) / (I_tail + I_boost); at tt the tail
    # is still charging when PREF arrives and the output when the tail is ready, so one charge
    # balance covers both; a source junction is taken as its drain's
    pair_junction = table(pmos, "cbd", design.pair, parts.pair_vsg, pair_vds)
    pair_source = np.abs(table(pmos, "cgs", design.pair, parts.pair_vsg, pair_vds)) + pair_junction
    first_output = (table(nmos, "cgg", design.second, second_vgs, vpg) + pair_junction
                    + table(nmos, "cbd", design.load, mirror, mirror) + miller)
    charge = 2 * pair_source * tail_node + first_output * second_vgs
    first_stage = (charge - boost * reference) / (parts.tail_current + boost)

    # rails: C_cap V / I_pass for each rail, the pass devices saturated at their own current
    rails = np.maximum(table(nmos, "cgg", design.bias_cap, vmb, bias.TABLE_FLOOR) * vmb / loop.bias_current,
                       table(nmos, "cgg", design.input_cap, vmi, bias.TABLE_FLOOR) * vmi / loop.input_current)

    # settle: ln(1 / band) / wc on the input rail, band = 1% VCM / (share VMI), where the share of
    # VPG's step left to the loop is (I_tail / C_mim) / wc / (VDD - VPG)
    omega = 2 * math.pi * wake.loop_gain(tt_network).crossover
    share = parts.tail_current / miller / omega / (vdd - vpg)
    settle = np.log(share * vmi / (wake.BAND * vcm)) / omega

    phases = {"reference": reference, "first_stage": first_stage, "slew": slew, "rails": rails, "settle": settle}
    return {name: value[0].item() for name, value in phases.items()}


@pytest.mark.parametrize("phase", PHASES)
def test_phase_near_hand_figure_at_tt(tt_wake, tt_hand, figure, phase):
    predicted, hand = tt_wake[phase], tt_hand[phase]
    figure("bias wake at tt against the hand figures", f"{phase} {predicted / NS:.1f} ns, hand {hand / NS:.1f} ns")
    assert near_hand(predicted, hand), f"{phase}: predicted {predicted / NS:.1f} ns, hand {hand / NS:.1f} ns"


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_hand_band_refuses_half_and_twice(tt_wake, tt_hand, scale):
    for phase in PHASES:
        assert not near_hand(scale * tt_wake[phase], tt_hand[phase]), phase


# BAND BY NODE

def test_each_node_has_its_own_band():
    """VCM and the input rail rise alike; a wider band on the one that sets the settle shortens it."""
    net = isolated({"vcm": node(20 * NS, 0.6), "vmi": node(10 * NS, 1.2)})
    same = wake.settle_time(net, 0.01)
    wider = wake.settle_time(net, {"vcm": 0.02, "vmi": 0.01})
    assert same == pytest.approx(math.log(100) * 20 * NS, rel=SETTLE_TOLERANCE)
    assert wider == pytest.approx(math.log(50) * 20 * NS, rel=SETTLE_TOLERANCE)
    assert wake.settle_time(net, {"vcm": 0.01, "vmi": 0.02}) == pytest.approx(same, rel=SETTLE_TOLERANCE)


# SLEW INTO THE LINEAR LOOP

@pytest.mark.parametrize("share", [0.999, 1.001])
def test_linear_share_just_either_side_of_the_whole_step(share):
    """slew rate x time constant against a 1 V step: the whole step once it reaches 1 V."""
    crossover = 5e6
    rate = share * 2 * math.pi * crossover
    assert wake.linear_share(rate, crossover, 1.0) == pytest.approx(min(share, 1.0))


def test_linear_share_hand_calculation():
    # 5 V/us against 3.36 MHz is 0.237 V, a fifth of a 1.19 V step
    assert wake.linear_share(5e6, 3.36e6, 1.19) == pytest.approx(5e6 / (2 * math.pi * 3.36e6) / 1.19)
    assert wake.linear_share(5e6, 3.36e6, 1.19) == pytest.approx(0.199, abs=0.001)


# FIRST STAGE, OVERLAPPING THE REFERENCE

UA = 1e-6


def test_first_stage_after_the_reference():
    """Tail of 1 pC at 10 uA and 2 uA, the output's 1 pC at 5 uA: the tail is ready at
    50 ns + (1 pC - 100 fC) / 12 uA, the output has 5 uA of that time, and the rest comes at 17 uA."""
    reference, tail_charge, output_charge = 50 * NS, 1e-12, 1e-12
    found = wake.first_stage_time(reference, tail_charge, output_charge, 10 * UA, 2 * UA, 5 * UA)
    tail_ready = reference + (tail_charge - 2 * UA * reference) / (12 * UA)
    ready = tail_ready + (output_charge - 5 * UA * tail_ready) / (17 * UA)
    assert found == pytest.approx(ready - reference)


@pytest.mark.parametrize("share, before", [(0.99, True), (1.01, False)])
def test_tail_charged_by_the_start_up_alone_just_either_side(share, before):
    """A tail charge just under and just over what the start-up's tail source gives before PREF."""
    reference, boost = 50 * NS, 2 * UA
    tail_charge = share * boost * reference
    found = wake.first_stage_time(reference, tail_charge, 1e-12, 10 * UA, boost, 5 * UA)
    tail_ready = tail_charge / boost if before else reference + (tail_charge - boost * reference) / (12 * UA)
    ready = tail_ready + (1e-12 - 5 * UA * tail_ready) / (17 * UA)
    assert found == pytest.approx(ready - reference)


def test_output_charged_before_the_reference_leaves_no_first_stage():
    assert wake.first_stage_time(50 * NS, 1e-15, 1e-14, 10 * UA, 2 * UA, 5 * UA) == 0.0
