import math

import pytest

from test_ota_spice import (INDUCTANCE, at, copy_netlist, header, low_frequency_gain, ngspice, off, pole, printed,
                            read_response)

from cesia import bias, cmrs, driver, miller, ota
from cesia.bias import Mos, look

CELLS = ["cgm_bias", "inv_pair", "cmrs", "gain_stage", "driver"]
STAGE_CORNERS = ["tt", "ss_hot", "ff_cold", "ff_hot"]

# limits of the tool against ngspice
GAIN_DB = 0.5
POLE = 0.15                    # relative
CM_GAIN_DB = 3.0
MARGIN = 5.0                   # degrees, the common-mode loop
NOISE = 0.15                   # relative
CROSSOVER = 0.10               # relative, CMRS, gain stage and driver with Cc and Rz
LOOP_MARGIN = 5.0              # degrees, the same loop
HAND = 0.10                    # relative, the hand calculation against the tool


def tool_budget(design, bias_design, name):
    corner, point = at(name)
    return corner, ota.corner_budget(design, bias_design, point)


# DECKS

def front_end(corner):
    """The real bias, the input pair and the CMRS, loaded by the gain stage and the driver as in
    benches/cmrs.sp, with the inputs at VCM."""
    return [
        f"VDD vdd 0 {corner.vdd:g}", "VSS vss 0 0", f"VEN en 0 {corner.vdd:g}",
        "XBIAS en vcm vpg vmi vdd vss cgm_bias",
        "XPAIR vip vim vop1 vom1 vmi vss inv_pair",
        "IVCM vcm vss 1u", "CVCM vcm vss 2p",
        "XG vop1 vom1 xop xom vcm vpg vpg vmg nbias pbias en vdd vss gain_stage",
        "XD xom xop ob oa vpg vmd en vdd vss driver",
        f"L1 oa xom {INDUCTANCE}", f"L2 ob xop {INDUCTANCE}",
        f"CL1 oa vss {driver.LOAD_CAPACITANCE:g}", f"CL2 ob vss {driver.LOAD_CAPACITANCE:g}",
        # one differential source, so that .noise refers the output to the differential input
        "EBASE base vss vcm vss 1", "VCOM common base dc 0 ac 0", "VDIFF diff vss dc 0 ac 0",
        "EVIP vip common diff vss 0.5", "EVIM vim common diff vss -0.5"]


def stage_bench(name, folder):
    corner, _ = at(name)
    for cell in CELLS:
        copy_netlist(folder, cell)
    output = ngspice(folder, header(f"cesia cmrs against the tool: {name}", corner, CELLS) + front_end(corner) + [
        "XCMRS vop1 vom1 vctl vst vcm vpg en vdd vss cmrs",
        "VPROBE vst vctl dc 0 ac 0", "IPROBE vss vst dc 0 ac 0",
        ".control", "op",

        # DIFFERENTIAL
        "alter @vdiff[acmag] = 1", "ac dec 40 1 10g",
        "let differential = (v(vop1) - v(vom1)) / (v(vip) - v(vim))", "wrdata differential.txt differential",
        f"noise v(vop1, vom1) vdiff dec 1 {cmrs.NOISE_FREQUENCY:g} {cmrs.NOISE_FREQUENCY:g}",
        "print inoise_spectrum", "alter @vdiff[acmag] = 0",

        # COMMON MODE
        "alter @vcom[acmag] = 1", "ac dec 10 1 100",
        "let common = (v(vop1) + v(vom1)) / (v(vip) + v(vim))", "wrdata common.txt common", "alter @vcom[acmag] = 0",

        # COMMON-MODE LOOP
        "alter @vprobe[acmag] = 1", "ac dec 40 1 10g", "set voltage_run = $curplot", "alter @vprobe[acmag] = 0",
        "alter @iprobe[acmag] = 1", "ac dec 40 1 10g", "alter @iprobe[acmag] = 0",
        "let tian = 2 * ({$voltage_run}.vprobe#branch * v(vst) - {$voltage_run}.vst * vprobe#branch)",
        "let tian = tian + {$voltage_run}.vst + vprobe#branch",
        "let loop = -1 / (1 - 1 / tian)", "wrdata loop.txt loop",
        ".endc", ".end"])
    frequencies, differential = read_response(folder / "differential.txt")
    loop_frequencies, loop = read_response(folder / "loop.txt")
    # The loop is read with the tool's own crossover (first fall through 1, phase unwrapped from 1 Hz),
    # not the bench's meas, so that both sides are found the same way.
    crossover, margin = miller.crossover(loop_frequencies, loop)
    return {"gain_db": low_frequency_gain(frequencies, differential), "pole": pole(frequencies, differential),
            "cm_gain_db": low_frequency_gain(*read_response(folder / "common.txt")),
            "cm_crossover": crossover, "phase_margin": margin, "loop_dc": abs(loop[0]),
            "noise": printed(output, ["inoise_spectrum"])["inoise_spectrum"]}


@pytest.fixture(scope="module")
def stage_runs(tmp_path_factory):
    """One ngspice run per corner, in its own folder, shared by the figures of that corner."""
    runs = {}

    def run(name):
        if name not in runs:
            runs[name] = stage_bench(name, tmp_path_factory.mktemp(f"cmrs_{name}"))
        return runs[name]
    return run


# STAGE FIGURES

@pytest.mark.parametrize("name", STAGE_CORNERS)
def test_gain_against_ngspice(name, design, bias_design, stage_runs, figure):
    _, budget = tool_budget(design, bias_design, name)
    measured = stage_runs(name)["gain_db"]
    figure(f"cmrs gain at {name}", f"{budget.cmrs.gain_db:.2f} dB against {measured:.2f} dB")
    assert abs(budget.cmrs.gain_db - measured) < GAIN_DB


@pytest.mark.parametrize("name", STAGE_CORNERS)
def test_pole_against_ngspice(name, design, bias_design, stage_runs, figure):
    _, budget = tool_budget(design, bias_design, name)
    measured = stage_runs(name)["pole"]
    figure(f"cmrs pole at {name}", f"{budget.cmrs.pole / 1e6:.1f} MHz against {measured / 1e6:.1f} MHz")
    assert not off(budget.cmrs.pole, measured, POLE)


@pytest.mark.parametrize("name", STAGE_CORNERS)
def test_cm_gain_against_ngspice(name, design, bias_design, stage_runs, figure):
    _, budget = tool_budget(design, bias_design, name)
    measured = stage_runs(name)["cm_gain_db"]
    figure(f"cmrs common-mode gain at {name}", f"{budget.cmrs.cm_gain_db:.2f} dB against {measured:.2f} dB")
    assert abs(budget.cmrs.cm_gain_db - measured) < CM_GAIN_DB


WEAK_LOOP = pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "ff_hot: the common-mode loop's DC gain is 1.30 in the tool and 1.16 in ngspice, so the margin is"
    " ill-conditioned; 130.5 deg at 5.82 MHz against 140.7 deg at 5.13 MHz"))


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold", pytest.param("ff_hot", marks=WEAK_LOOP)])
def test_cm_margin_against_ngspice(name, design, bias_design, stage_runs, figure):
    _, budget = tool_budget(design, bias_design, name)
    measured = stage_runs(name)
    figure(f"cmrs common-mode loop at {name}",
           f"margin {budget.cmrs.phase_margin:.1f} deg against {measured['phase_margin']:.1f} deg, crossover"
           f" {budget.cmrs.cm_crossover / 1e6:.2f} MHz against {measured['cm_crossover'] / 1e6:.2f} MHz, ngspice's"
           f" DC loop gain {measured['loop_dc']:.2f}")
    assert abs(budget.cmrs.phase_margin - measured["phase_margin"]) < MARGIN


@pytest.mark.parametrize("name", STAGE_CORNERS)
def test_noise_against_ngspice(name, design, bias_design, stage_runs, figure):
    # The whole of ngspice's input-referred noise is compared. In per-device runs (noise with a summary,
    # tt, ss_hot, ff_cold and ff_hot) the bias, gain stage and driver gave under 2e-8 of the output noise
    # power, because the bias is common mode and the later stages sit behind the gain stage's input, so
    # the total is the input pair's and the CMRS's own, as the tool counts it.
    _, budget = tool_budget(design, bias_design, name)
    measured = stage_runs(name)["noise"]
    figure(f"cmrs noise at {name}", f"{budget.cmrs.noise * 1e9:.3f} nV/rtHz against {measured * 1e9:.3f} nV/rtHz")
    assert not off(budget.cmrs.noise, measured, NOISE)


# THREE STAGES WITH CC AND RZ

def loop_bench(name, folder):
    corner, _ = at(name)
    for cell in CELLS:
        copy_netlist(folder, cell)
    # The feedback's input pair loads each output. Its rail follows VMI through an ideal source,
    # because a second pair on the bias's own VMI would double that rail's current.
    ngspice(folder, header(f"cesia cmrs, gain stage and driver: {name}", corner, CELLS) + front_end(corner) + [
        "XCMRS vop1 vom1 vctl vctl vcm vpg en vdd vss cmrs",
        "EFVM fvm vss vmi vss 1", "EFBP fbp vss vcm vss 1", "EFBM fbm vss vcm vss 1",
        "XFB oa ob fbm fbp fvm vss inv_pair",
        ".control", "op", "alter @vdiff[acmag] = 1", f"ac dec 100 1 {miller.FREQUENCIES[-1]:g}",
        "let gain = (v(oa) - v(ob)) / (v(vip) - v(vim))", "wrdata gain.txt gain", ".endc", ".end"])
    frequencies, gain = read_response(folder / "gain.txt")
    crossover, margin = miller.crossover(frequencies, gain)
    return {"crossover": crossover, "phase_margin": margin, "gain_db": low_frequency_gain(frequencies, gain)}


@pytest.fixture(scope="module")
def loop_runs(tmp_path_factory):
    runs = {}

    def run(name):
        if name not in runs:
            runs[name] = loop_bench(name, tmp_path_factory.mktemp(f"loop_{name}"))
        return runs[name]
    return run


@pytest.mark.parametrize("name", ["ff_hot", "ss_cold", "ff_cold"])
def test_loop_crossover_against_ngspice(name, design, bias_design, loop_runs, figure):
    _, budget = tool_budget(design, bias_design, name)
    measured = loop_runs(name)
    figure(f"cmrs, gain stage and driver at {name}",
           f"crossover {budget.crossover / 1e6:.1f} MHz against {measured['crossover'] / 1e6:.1f} MHz, DC gain"
           f" {budget.total_db:.2f} against {measured['gain_db']:.2f} dB")
    assert not off(budget.crossover, measured["crossover"], CROSSOVER)


@pytest.mark.parametrize("name", ["ss_cold", "ff_cold"])
def test_loop_margin_against_ngspice(name, design, bias_design, loop_runs, figure):
    _, budget = tool_budget(design, bias_design, name)
    measured = loop_runs(name)["phase_margin"]
    figure(f"cmrs, gain stage and driver margin at {name}", f"{budget.phase_margin:.1f} deg against {measured:.1f} deg")
    assert abs(budget.phase_margin - measured) < LOOP_MARGIN


# HAND CALCULATION

def hand_gain(design, bias_design, point):
    """gm_in / (gm_load + g_out) for one side. The diode loads are copies of the input unit, so their gm
    is the input's scaled by the unit count and by their own current density."""
    condition, operating, currents = point.condition, point.operating, point.operating.currents
    nmos, pmos = bias.device_tables(condition.process)
    temp, vcm, vmi, vout, rail = condition.temp, condition.vcm, condition.vmi, operating.vout, operating.rail
    unit, units, load = bias_design.input_unit, bias_design.input_units, design.cmrs
    input_n = Mos(unit.nmos_fingers * units, unit.nmos_width, unit.length)
    input_p = Mos(unit.pmos_fingers * units, unit.pmos_width, unit.length)

    # input inverter
    gm_n = float(look(nmos, "gm", input_n, temp, vcm, vout))
    gm_p = float(look(pmos, "gm", input_p, temp, vmi - vcm, vmi - vout))

    # diode loads
    count = load.load_units / units
    density_n = (currents["load_n"] / load.load_n.fingers) / (currents["input_n"] / input_n.fingers)
    density_p = (currents["load_p"] / load.load_p.fingers) / (currents["input_p"] / input_p.fingers)
    gm_load = count * (gm_n * density_n + gm_p * density_p)

    # output conductance, the sense node being a virtual ground for the differential signal
    g_out = (float(look(nmos, "gds", input_n, temp, vcm, vout))
             + float(look(pmos, "gds", input_p, temp, vmi - vcm, vmi - vout))
             + float(look(nmos, "gds", load.load_n, temp, vout, vout))
             + float(look(pmos, "gds", load.load_p, temp, rail - vout, rail - vout))
             + float(look(nmos, "gds", load.steering, temp, operating.vst, vout))
             + 1 / point.resistance)
    return (gm_n + gm_p) / (gm_load + g_out)


def test_gain_by_hand(design, bias_design, figure):
    _, budget = tool_budget(design, bias_design, "tt")
    hand = hand_gain(design, bias_design, budget.cmrs)
    tool = budget.cmrs.gain
    figure("cmrs gain by hand at tt", f"{hand:.3f} by hand against {tool:.3f} from the tool"
           f" ({20 * math.log10(hand):.2f} against {budget.cmrs.gain_db:.2f} dB)")
    assert not off(tool, hand, HAND)
    for wrong in (tool / 2, tool * 2):
        assert off(wrong, hand, HAND)
