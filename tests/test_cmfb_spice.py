import numpy as np
import pytest

from test_ota_spice import ROOT, BenchError, at, copy_netlist, header, ngspice, off, printed, sense_main_nfets

from cesia import cmfb, ota
from cesia.bias import TABLE_FLOOR

BENCH = ROOT / "benches/cmfb.sp"
CELLS = ["cgm_bias", "inv_pair", "cmrs", "gain_stage", "driver", "cmfb"]
LOOP_CORNERS = ["ss_hot", "ff_cold", "ff_hot"]
SWEEP_CORNERS = ["tt", "ss_cold", "ff_hot"]
SWEEP_STEP = 1e-3              # V, VCF

# limits of the tool against ngspice
CROSSOVER = 0.10               # relative
MARGIN = 5.0                   # degrees
CM_ERROR = 0.2                 # percentage points of VCM
GATE = 0.003                   # V, the balanced pass gate
RANGE = 0.10                   # relative


def tool_budget(design, bias_design, name):
    corner, point = at(name)
    (row,) = ota._bias_rows(bias_design, [point])
    return corner, row, ota.corner_budget(design, bias_design, point, row)


# LOOP BENCH

def loop_bench(name, folder):
    corner, _ = at(name)
    for cell in CELLS:
        copy_netlist(folder, cell)
    # the committed bench below its title line, with VDD set as signoff sets it
    bench = BENCH.read_text().splitlines()[1:]
    output = ngspice(folder, header(f"cesia cmfb against the tool: {name}", corner, CELLS)
                     + [f".param vdd={corner.vdd:g}", *bench])
    return printed(output, ["cm_err_pct", "cm_crossover_mhz", "cm_margin_deg"])


@pytest.fixture(scope="module")
def loop_runs(tmp_path_factory):
    runs = {}

    def run(name):
        if name not in runs:
            runs[name] = loop_bench(name, tmp_path_factory.mktemp(f"cmfb_{name}"))
        return runs[name]
    return run


@pytest.mark.parametrize("name", LOOP_CORNERS)
def test_loop_against_ngspice(name, design, bias_design, loop_runs, figure):
    _, _, budget = tool_budget(design, bias_design, name)
    point, measured = budget.cmfb, loop_runs(name)
    crossover = measured["cm_crossover_mhz"] * 1e6
    figure(f"cmfb loop at {name}",
           f"crossover {point.crossover / 1e6:.2f} MHz against {crossover / 1e6:.2f} MHz, margin"
           f" {point.phase_margin:.1f} against {measured['cm_margin_deg']:.1f} deg")
    assert not off(point.crossover, crossover, CROSSOVER)
    assert abs(point.phase_margin - measured["cm_margin_deg"]) < MARGIN


@pytest.mark.parametrize("name", LOOP_CORNERS)
def test_cm_error_against_ngspice(name, design, bias_design, loop_runs, figure):
    _, _, budget = tool_budget(design, bias_design, name)
    measured = loop_runs(name)["cm_err_pct"]
    figure(f"cmfb output common mode at {name}", f"{budget.cmfb.cm_error_pct:+.3f}% against {measured:+.3f}% of VCM")
    assert abs(budget.cmfb.cm_error_pct - measured) < CM_ERROR


# AUTHORITY OVER THE GAIN STAGE

def read_sweep(path, count):
    """The sweep and count real vectors from wrdata, which repeats the sweep before every vector."""
    values = np.loadtxt(path, ndmin=2)
    if values.shape[1] != 2 * count or not np.all(values[:, 0::2] == values[:, :1]):
        raise BenchError(f"{path}: {count} vectors against one sweep expected, found {values.shape[1]} columns")
    return values[:, 0], *values[:, 1::2].T


def balance(gate, net):
    """The first VCF of the sweep at which the net current falls through zero, interpolated."""
    falls = np.flatnonzero((net[:-1] > 0) & (net[1:] <= 0))
    if not falls.size:
        raise BenchError("the net current does not fall through zero inside the sweep")
    index = falls[0]
    return gate[index] + net[index] / (net[index] - net[index + 1]) * (gate[index + 1] - gate[index])


def sweep_bench(name, design, bias_design, folder):
    """The gain stage with its inputs at VCM, both outputs held at the driver's trip point and VCF swept.
    The current into the two output sources is the pull-up less the pull-down."""
    corner, row, budget = tool_budget(design, bias_design, name)
    copy_netlist(folder, "gain_stage")
    sense_main_nfets(folder)
    trip = budget.driver.trip
    ngspice(folder, header(f"cesia gain stage under the cmfb: {name}", corner, ["gain_stage"]) + [
        f"VDD vdd 0 {corner.vdd:g}", f"VPG vpg 0 {row['vpg']:.6f}", f"VCM vcm 0 {row['vcm']:.6f}",
        f"VCF vcf 0 {budget.gate:.6f}",
        "XG vcm vcm vop vom vcm vpg vcf vmg nbias pbias vdd vdd 0 gain_stage",
        f"VHP vop 0 {trip:.6f}", f"VHM vom 0 {trip:.6f}",
        ".control", f"dc vcf 0 {corner.vdd:g} {SWEEP_STEP:g}",
        "let net = i(vhp) + i(vhm)", "let down = i(v.xg.vsn1) + i(v.xg.vsn2)",
        "wrdata sweep.txt net down v(vmg)", ".endc", ".end"])
    gate, net, down, rail = read_sweep(folder / "sweep.txt", 3)
    return {"gate": gate, "net": net, "down": down, "rail": rail, "balance": balance(gate, net)}


@pytest.fixture(scope="module")
def sweep_runs(design, bias_design, tmp_path_factory):
    runs = {}

    def run(name):
        if name not in runs:
            runs[name] = sweep_bench(name, design, bias_design, tmp_path_factory.mktemp(f"cmfb_sweep_{name}"))
        return runs[name]
    return run


@pytest.mark.parametrize("name", SWEEP_CORNERS)
def test_balanced_gate_against_ngspice(name, design, bias_design, sweep_runs, figure):
    _, _, budget = tool_budget(design, bias_design, name)
    measured = sweep_runs(name)["balance"]
    figure(f"cmfb balanced pass gate at {name}", f"{budget.gate:.4f} V against {measured:.4f} V")
    assert abs(budget.gate - measured) < GATE


# The tool's tables stop at a |VDS| of TABLE_FLOOR, so its pass device's rail is held at VDD less that
# and the pull-up stops growing once VCF is low enough for the rail to reach it.
RAIL_AT_TOP = pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "ss_cold: the CMFB can add 93.9% of the stage's current in the tool and 109.3% in ngspice. At VCF = SPAN"
    " the pass device has 41 mV across it in ngspice, under the tables' 45 mV, so the tool holds the pull-up"
    " at the rail's top below VCF = 0.25 V"))


@pytest.mark.parametrize("name", ["tt", pytest.param("ss_cold", marks=RAIL_AT_TOP), "ff_hot"])
def test_range_up_against_ngspice(name, design, bias_design, sweep_runs, figure):
    corner, row, budget = tool_budget(design, bias_design, name)
    run = sweep_runs(name)
    rest = cmfb.amplifier(design.cmfb, corner.process, corner.temp, corner.vdd, row["vpg"], row["vcm"],
                          row["vcm"]).gate

    def net(gate):
        return float(np.interp(gate, run["gate"], run["net"]))

    down = float(np.interp(run["balance"], run["gate"], run["down"]))
    measured = (net(cmfb.SPAN) - net(rest)) / down * 100
    pass_drop = corner.vdd - float(np.interp(cmfb.SPAN, run["gate"], run["rail"]))
    figure(f"cmfb range up at {name}",
           f"{budget.cmfb.range_up:.1f}% against {measured:.1f}% of the stage's current, VCF at rest {rest:.4f} V,"
           f" the pass device's |VDS| at VCF = {cmfb.SPAN:g} V {pass_drop * 1000:.0f} mV in ngspice"
           f" (tables from {TABLE_FLOOR * 1000:.0f} mV)")
    assert not off(budget.cmfb.range_up, measured, RANGE)
