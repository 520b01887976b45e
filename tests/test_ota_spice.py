import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from spice import read_wrdata

from cesia import bias, driver, gain_stage, miller, ota, spec

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build/xschem"
LIMITS = ROOT / "signoff/ota.limits.toml"
COMBINED = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined"
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
INDUCTANCE = "1e9"             # DC feedback that is open above a few hertz
LOW_FREQUENCY = 10.0
PASSIVE_FILES = {"nominal": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}

# limits of the tool against ngspice
DRIVER_GAIN_DB = 1.5
DRIVER_POLE = 0.15             # relative
STAGE_RAIL = 0.015             # V, VMG, NBIAS and PBIAS
STAGE_CURRENT = 0.05           # relative, each main device
STAGE_IMBALANCE = 2.0          # percentage points
STAGE_GAIN_DB = 2.0
CROSSOVER = 0.15               # relative, the full two-stage model
FORMULA_GBW = 0.25             # relative, A gm / (2 pi Cc) against the bench's crossover
PHASE_MARGIN = 8.0             # degrees


class BenchError(ValueError):
    pass


# DECKS

def library(corner):
    """The kit's section for the corner's process with the corner's resistor and capacitor files
    put in, as signoff builds it, since the kit has no section that mixes them."""
    text = (COMBINED / "sky130.lib.spice").read_text()
    found = re.search(rf"^\.lib {corner.process}\n(.*?)^\.endl", text, flags=re.M | re.S)
    if not found:
        raise BenchError(f"no section {corner.process} in the kit's combined library")
    res, res_name = PASSIVE_FILES[corner.res]
    cap, cap_name = PASSIVE_FILES[corner.cap]
    lines = []
    for line in found.group(1).splitlines():
        line = line.replace("parameters_res_nom", f"parameters_res_{res}")
        line = line.replace("parameters_cap_nom", f"parameters_cap_{cap}")
        line = line.replace("res_typical__cap_typical", f"res_{res_name}__cap_{cap_name}")
        if line.startswith(".include "):
            line = f".include {COMBINED / line.split()[1]}"
        lines.append(line)
    for line in lines:
        if line.startswith(".include ") and not Path(line.split()[1]).is_file():
            raise BenchError(f"the kit has no {line.split()[1]}")
    return lines


def header(title, corner, cells):
    return [f"* {title}", *library(corner), f".temp {corner.temp}", ".option reltol=1e-4",
            *(f".include {cell}.spice" for cell in cells)]


def copy_netlist(folder, cell):
    source = NETLISTS / f"{cell}.spice"
    if not source.is_file():
        raise AssertionError(f"no netlist {source}; run make schematics")
    shutil.copy(source, folder / f"{cell}.spice")


def without_miller(folder):
    """The driver without its Cc and Rz, so that its own output pole is seen."""
    path = folder / "driver.spice"
    text, count = re.subn(r"^X(CC|XRZ)[12] .*\n", "", path.read_text(), flags=re.M)
    if count != 4:
        raise AssertionError(f"{path}: four Miller elements expected, found {count}")
    path.write_text(text)


def sense_main_nfets(folder):
    """A 0 V source under each main nfet of the gain stage, for its current."""
    path = folder / "gain_stage.spice"
    text = path.read_text()
    for side in ("1", "2"):
        text, count = re.subn(rf"^(XMN{side} XN{side} \S+ )VSS( VSS .*)$", rf"\1SN{side}\2\nVSN{side} SN{side} VSS 0",
                              text, flags=re.M)
        if count != 1:
            raise AssertionError(f"{path}: XMN{side} with its source on VSS expected")
    path.write_text(text)


def ngspice(folder, lines):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in output.lower(), output[-2000:]
    return result.stdout


def printed(text, names):
    """name = value lines of ngspice's print, each name once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M | re.I)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} = {found[0]} is not a number") from None
    return values


def read_response(path):
    """Frequencies and complex values from wrdata's columns."""
    return read_wrdata(path, BenchError)


def low_frequency_gain(frequencies, values):
    index = int(np.argmin(np.abs(np.log(frequencies / LOW_FREQUENCY))))
    return 20 * math.log10(abs(values[index]))


def pole(frequencies, values):
    """Where |A| first falls 3 dB under its low-frequency value, interpolated in log frequency."""
    magnitude = 20 * np.log10(np.abs(values))
    below = np.flatnonzero(magnitude < magnitude[0] - 3.0103)
    if not below.size or below[0] == 0:
        raise BenchError("the response does not fall 3 dB inside the sweep")
    index = below[0]
    share = (magnitude[index - 1] - (magnitude[0] - 3.0103)) / (magnitude[index - 1] - magnitude[index])
    logs = np.log10(frequencies)
    return 10 ** (logs[index - 1] + share * (logs[index] - logs[index - 1]))


def off(tool, bench, relative):
    return abs(tool / bench - 1) > relative


# SYNTHETIC RESPONSES

def one_pole(gain, frequency):
    frequencies = np.logspace(0, 10, 201)
    return frequencies, gain / (1 + 1j * frequencies / frequency)


@pytest.mark.parametrize("frequency", [1e5, 3e7])
def test_pole_of_one_pole(frequency):
    assert pole(*one_pole(10.0, frequency)) == pytest.approx(frequency, rel=0.01)


def test_pole_outside_sweep():
    with pytest.raises(BenchError, match="does not fall 3 dB"):
        pole(*one_pole(10.0, 1e12))


def test_low_frequency_gain():
    assert low_frequency_gain(*one_pole(10.0, 1e6)) == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("tool, bench, relative, result", [(1.16, 1.0, 0.15, True), (1.14, 1.0, 0.15, False),
                                                           (0.84, 1.0, 0.15, True), (0.86, 1.0, 0.15, False)])
def test_off_just_past(tool, bench, relative, result):
    assert off(tool, bench, relative) is result


@pytest.mark.parametrize("text", ["", "1e3 2.0\n1e4 1.0\n", "1e3 x 0\n1e4 1 0\n", "1e3 1 0\n"])
def test_garbled_response(text, tmp_path):
    (tmp_path / "a.txt").write_text(text)
    with pytest.raises(BenchError):
        read_response(tmp_path / "a.txt")


def test_missing_response(tmp_path):
    with pytest.raises(BenchError, match="no ac output"):
        read_response(tmp_path / "a.txt")


@pytest.mark.parametrize("text", ["", "v(vmg) = 1.2\nv(vmg) = 1.3\n", "v(vmg) = nope\n"])
def test_printed_refuses(text):
    with pytest.raises(BenchError):
        printed(text, ["v(vmg)"])


def test_printed_reads():
    assert printed("v(vmg) = 1.2e+00\ni(vs1) = -3.0e-07\n", ["v(vmg)", "i(vs1)"]) == {"v(vmg)": 1.2,
                                                                                     "i(vs1)": -3e-7}


def test_library_names_the_passive_files():
    corner = spec.corners(LIMITS)["ss_hot"]
    lines = library(corner)
    assert any("parameters_res_high" in line for line in lines)
    assert any("res_high__cap_high" in line for line in lines)
    assert not any("_nom" in line or "typical" in line for line in lines)


def test_library_of_nokit():
    with pytest.raises(BenchError, match="no section nokit"):
        library(spec.Corner("x", "nokit", 1.8, 27))


# AGAINST NGSPICE

def at(name):
    corner = spec.corners(LIMITS)[name]
    return corner, spec.Point(corner.name, corner.process, corner.temp, corner.vdd, corner.res, corner.cap)


@pytest.mark.parametrize("name", ["tt", "ff_hot"])
def test_driver_against_tool(name, design, bias_design, tmp_path, figure):
    corner, point = at(name)
    budget = ota.corner_budget(design, bias_design, point)
    (row,) = bias.solve_points(bias_design, [point])
    copy_netlist(tmp_path, "driver")
    without_miller(tmp_path)
    ngspice(tmp_path, header(f"cesia driver into 1 pF: {name}", corner, ["driver"]) + [
        f"VDD vdd 0 {corner.vdd:g}", f"VPG vpg 0 {row['vpg']:.6f}",
        "XD inp inm outp outm vpg vmd vdd vdd 0 driver",
        f"L1 outm inp {INDUCTANCE}", f"L2 outp inm {INDUCTANCE}",
        "C1 inp srcp 1", "C2 inm srcm 1", "VSP srcp 0 dc 0 ac 0.5", "VSM srcm 0 dc 0 ac 0.5 180",
        f"CL1 outp 0 {driver.LOAD_CAPACITANCE:g}", f"CL2 outm 0 {driver.LOAD_CAPACITANCE:g}",
        ".control", "op", "print v(vmd) v(inp)", "ac dec 40 1 1e10",
        "let gain = (v(outm) - v(outp)) / (v(inp) - v(inm))", "wrdata gain.txt gain", ".endc", ".end"])
    frequencies, gain = read_response(tmp_path / "gain.txt")
    gain_db, measured_pole = low_frequency_gain(frequencies, gain), pole(frequencies, gain)
    predicted_pole = budget.driver.pole()
    figure(f"driver at {name}", f"gain {budget.driver.gain_db:.2f} dB against {gain_db:.2f} dB, pole"
           f" {predicted_pole / 1e6:.2f} MHz against {measured_pole / 1e6:.2f} MHz")
    assert abs(budget.driver.gain_db - gain_db) < DRIVER_GAIN_DB
    assert not off(predicted_pole, measured_pole, DRIVER_POLE)


@pytest.mark.parametrize("name", ["ff_hot", "ss_cold"])
def test_gain_stage_against_tool(name, design, bias_design, tmp_path, figure):
    corner, point = at(name)
    budget = ota.corner_budget(design, bias_design, point)
    (row,) = bias.solve_points(bias_design, [point])
    copy_netlist(tmp_path, "gain_stage")
    sense_main_nfets(tmp_path)
    names = ["v(vmg)", "v(nbias)", "v(pbias)", "i(vs1)", "i(v.xg.vsn1)"]
    output = ngspice(tmp_path, header(f"cesia gain stage: {name}", corner, ["gain_stage"]) + [
        f"VDD vdd 0 {corner.vdd:g}", f"VPG vpg 0 {row['vpg']:.6f}", f"VCM vcm 0 {row['vcm']:.6f}",
        f"VIP inp 0 dc {row['vcm']:.6f} ac 0.5", f"VIM inm 0 dc {row['vcm']:.6f} ac 0.5 180",
        f"VCF vcf 0 {budget.gate:.6f}", "XG inp inm outp outm vcm vpg vcf vmg nbias pbias vdd vdd 0 gain_stage",
        f"VHOLD hold 0 {budget.driver.trip:.6f}",
        "VS1 outm x1 0", f"L1 x1 hold {INDUCTANCE}", "VS2 outp x2 0", f"L2 x2 hold {INDUCTANCE}",
        ".control", "op", "print " + " ".join(names), "ac dec 20 1 1e9",
        "let gain = (v(outm) - v(outp)) / (v(inp) - v(inm))", "wrdata gain.txt gain", ".endc", ".end"])
    values = printed(output, names)
    down = values["i(v.xg.vsn1)"]
    imbalance = values["i(vs1)"] / down * 100
    gain_db = low_frequency_gain(*read_response(tmp_path / "gain.txt"))
    stage = budget.gain
    figure(f"gain stage at {name}",
           f"VMG {stage.rail:.4f}/{values['v(vmg)']:.4f} V, NBIAS {stage.nbias:.4f}/{values['v(nbias)']:.4f} V,"
           f" PBIAS {stage.pbias:.4f}/{values['v(pbias)']:.4f} V, main nfet {stage.down * 1e6:.3f}/{down * 1e6:.3f} uA,"
           f" imbalance {stage.imbalance:+.2f}/{imbalance:+.2f}%, gain {stage.gain_db:.2f}/{gain_db:.2f} dB"
           " (tool/ngspice)")
    assert abs(stage.rail - values["v(vmg)"]) < STAGE_RAIL
    assert abs(stage.nbias - values["v(nbias)"]) < STAGE_RAIL
    assert abs(stage.pbias - values["v(pbias)"]) < STAGE_RAIL
    assert not off(stage.down, down, STAGE_CURRENT)
    assert abs(stage.imbalance - imbalance) < STAGE_IMBALANCE
    assert abs(stage.gain_db - gain_db) < STAGE_GAIN_DB


NBIAS_TIME = 0.25              # relative, NBIAS's wake phase


@pytest.mark.parametrize("name", ["tt", "ff_hot", pytest.param("ss_cold", marks=pytest.mark.xfail(
    strict=True, reason="listed miss: the tool's NBIAS phase is 0.310 us against 0.233 us in ngspice at ss_cold"
    " (cesia:ota_sizing:predictions)"))])
def test_nbias_wake_against_tool(name, design, bias_design, tmp_path, figure):
    """VPG steps from VDD to its settled level with the rest held, and NBIAS climbs from VSS."""
    corner, point = at(name)
    budget = ota.corner_budget(design, bias_design, point)
    (row,) = bias.solve_points(bias_design, [point])
    tool = gain_stage.nbias_time(design.gain, point.process, point.temp, point.vdd, row["vpg"])
    copy_netlist(tmp_path, "gain_stage")
    output = ngspice(tmp_path, header(f"cesia NBIAS wake: {name}", corner, ["gain_stage"]) + [
        f"VDD vdd 0 {corner.vdd:g}", f"VPG vpg 0 pwl(0 {corner.vdd:g} 1n {row['vpg']:.6f})",
        f"VCM vcm 0 {row['vcm']:.6f}", f"VCF vcf 0 {budget.gate:.6f}",
        "XG vcm vcm outp outm vcm vpg vcf vmg nbias pbias vdd vdd 0 gain_stage",
        f"VHOLD1 outp 0 {budget.driver.trip:.6f}", f"VHOLD2 outm 0 {budget.driver.trip:.6f}",
        ".ic v(nbias)=0 v(xg.xnb)=0", ".control", "tran 1n 3u uic",
        "meas tran settled find v(nbias) at=3u",
        "let target = 0.99 * settled", "meas tran nbias_s when v(nbias)=target rise=1",
        ".endc", ".end"])
    bench = printed(output, ["nbias_s"])["nbias_s"] - 1e-9
    figure(f"NBIAS wake at {name}", f"{tool * 1e6:.3f} us tool, {bench * 1e6:.3f} us ngspice (to 99%)")
    assert not off(tool, bench, NBIAS_TIME)


def worst_corners(design, bias_design):
    """The corner of least formula GBW and the corner of least phase margin, by the tool."""
    budgets = ota.budgets(design, bias_design, spec.corner_points(LIMITS))
    return {"tt": "tt", "least_gbw": min(budgets, key=lambda budget: budget.gbw).point.corner,
            "least_margin": min(budgets, key=lambda budget: budget.phase_margin).point.corner}


def two_stage_model(budget):
    """The tool's two-stage response behind a CMRS of gain A_cmrs and no pole, as in the bench."""
    return miller.response(budget.gain.gm, budget.gain.output_conductance, budget.node_capacitance,
                           budget.driver.gm, budget.driver.gds,
                           budget.driver.output_capacitance + driver.LOAD_CAPACITANCE, budget.miller, budget.nulling,
                           a_cmrs=budget.a_cmrs, paths=budget.gain.paths)


@pytest.fixture(scope="module")
def miller_runs():
    return {}


def miller_run(name, design, bias_design, runs, factory):
    """The gain stage and driver with Cc and Rz at one corner, the gain stage's pass gate where the
    output CMFB holds it: the tool's and the bench's crossover and margin, run once for both tests."""
    if name in runs:
        return runs[name]
    corner_name = worst_corners(design, bias_design)[name]
    corner, point = at(corner_name)
    budget = ota.corner_budget(design, bias_design, point)
    (row,) = bias.solve_points(bias_design, [point])
    folder = factory.mktemp(f"miller_{name}")
    copy_netlist(folder, "gain_stage")
    copy_netlist(folder, "driver")
    ngspice(folder, header(f"cesia gain stage and driver with Miller: {corner_name}", corner,
                           ["gain_stage", "driver"]) + [
        f"VDD vdd 0 {corner.vdd:g}", f"VPG vpg 0 {row['vpg']:.6f}", f"VCM vcm 0 {row['vcm']:.6f}",
        f"VCF vcf 0 {budget.gate:.6f}",
        f"VIP inp 0 dc {row['vcm']:.6f} ac 0.5", f"VIM inm 0 dc {row['vcm']:.6f} ac 0.5 180",
        "XG inp inm xop xom vcm vpg vcf vmg nbias pbias vdd vdd 0 gain_stage",
        "XD xom xop ob oa vpg vmd vdd vdd 0 driver",
        f"L1 oa xom {INDUCTANCE}", f"L2 ob xop {INDUCTANCE}",
        f"CL1 oa 0 {driver.LOAD_CAPACITANCE:g}", f"CL2 ob 0 {driver.LOAD_CAPACITANCE:g}",
        ".control", "op", "print v(xom) v(oa)", f"ac dec 100 1 {miller.FREQUENCIES[-1]:g}",
        "let gain = (v(oa) - v(ob)) / (v(inp) - v(inm))", "wrdata gain.txt gain", ".endc", ".end"])
    # the CMRS's gain is put in front of the bench's response as an ideal factor
    frequencies, gain = read_response(folder / "gain.txt")
    gain = gain * budget.a_cmrs
    measured, measured_margin = miller.crossover(frequencies, gain)
    predicted, predicted_margin = miller.crossover(miller.FREQUENCIES, two_stage_model(budget))
    runs[name] = dict(corner=corner_name, budget=budget, measured=measured, measured_margin=measured_margin,
                      predicted=predicted, predicted_margin=predicted_margin,
                      gain_db=low_frequency_gain(frequencies, gain))
    return runs[name]


@pytest.mark.parametrize("name", ["tt", "least_gbw", pytest.param("least_margin", marks=pytest.mark.xfail(
    strict=True, reason="listed miss: at ss_cold, without the CMRS's pole, the tool's margin is 84.2 deg against"
    " 73.9 deg in ngspice (OTA sizing note, section Held against ngspice)"))])
def test_miller_loop_against_tool(name, design, bias_design, miller_runs, tmp_path_factory, figure):
    run = miller_run(name, design, bias_design, miller_runs, tmp_path_factory)
    budget = run["budget"]
    figure(f"gain stage and driver with Miller at {run['corner']}",
           f"crossover {run['predicted'] / 1e6:.1f} MHz (formula {budget.gbw / 1e6:.1f}) against"
           f" {run['measured'] / 1e6:.1f} MHz, margin {run['predicted_margin']:.1f} against"
           f" {run['measured_margin']:.1f} deg, DC gain with A_cmrs {budget.a_cmrs:g} {budget.total_db:.1f} against"
           f" {run['gain_db']:.1f} dB")
    assert not off(run["predicted"], run["measured"], CROSSOVER)
    assert abs(run["predicted_margin"] - run["measured_margin"]) < PHASE_MARGIN


# Rz sits past the zero on p2 wherever that lifts the least margin, and its zero then lifts the
# crossover over the plan's formula.
FORMULA_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the plan's formula A gm / (2 pi Cc) reads 27% and"
                                 " 44% under the bench's crossover at tt and ss_cold with Rz moved for the least"
                                 " margin (OTA sizing note, section Held against ngspice)")


@pytest.mark.parametrize("name", [pytest.param("tt", marks=FORMULA_MISS), "least_gbw",
                                  pytest.param("least_margin", marks=FORMULA_MISS)])
def test_formula_gbw_against_bench(name, design, bias_design, miller_runs, tmp_path_factory):
    run = miller_run(name, design, bias_design, miller_runs, tmp_path_factory)
    assert not off(run["budget"].gbw, run["measured"], FORMULA_GBW)
