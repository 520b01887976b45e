import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from test_bias_spice import copy_netlists, header, ngspice
from test_ota_spice import library

from cesia import equilibria, spec
from cesia.equilibria import Equilibrium
from cesia.sizes import read_bias

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "design/cgm_bias.toml"
STAGE = ROOT / "design/inv_pair.toml"
LIMITS = ROOT / "signoff/ota.limits.toml"
STEP = 0.005                   # of the forced VPG, V
GRID = 1e-6                    # largest distance of a forced VPG from its grid point, V
TOLERANCE = 0.020              # of an equilibrium's VPG, tool against ngspice, V
RAILS = ("top", "bottom", "")
CORNERS = ("ss_cold", "tt", "ff_hot")
LOADS = (1e-6, 0.0, -1e-6)     # sunk from VCM as the benches do, none, and sourced against the pin table
GATED = ("XMB", "XMI")
STARTUP = ("XMUQ", "XMUX", "XMUT", "XMEQ", "XMEX", "XMET")

# the sweep's vectors and the names the reader gives them
VECTORS = {"returned": "v(vpg)", "vmb": "v(xbias.vmb)", "vcm": "v(vcm)", "vqo": "v(xbias.vqo)",
           "x": "v(xbias.x)", "current": "@m.xbias.xmb.msky130_fd_pr__pfet_01v8[id]"}

# below the specification's supply range
STUDY_CORNERS = ("tt", "ss_cold")
STUDY_SUPPLIES = (1.2, 0.9)
STUDY_LOADS = (1e-6, 0.0, -1e-6)
RELEASED = 0.9                 # of VDD, X once the start-up has let go


# Listed misses. A sourced load lies outside the pin table of VCM, which allows a sunk one only;
# these cases stay in as the study that led there.
MISSES = {
    ("tt", True, -1e-6): "the tool's replicas turn on within one 5 mV step, at 1.300 V, where its"
                         " zero-current model gives way to the tables, and make a spurious pair of crossings",
    ("ff_hot", False, -1e-6): "the tool puts the separatrix at 1.373 V against ngspice's 1.414 V (-40.6 mV),"
                              " where its zero-current model ends; ngspice's VMB is already 0.33 V there,"
                              " lifted by the sourced load through replica P",
    ("ss_cold", True, -1e-6): "the start-up's sense copies replica P's NMOS, which carries the sourced 1 uA,"
                              " so it lets go at 0.67 uA (ngspice 0.045 uA); both then find a stable state"
                              " at about 0.2 uA (tool 0.733 V, ngspice 0.738 V), and ngspice another pair"
                              " near 0.805 V that the tool does not find",
}
STUDY_MISSES = {
    ("tt", 0.9, 1e-6): "ngspice has a stable state at VPG 0.315 V carrying 15 nA and an unstable one at"
                       " 0.189 V, below the supply range, which the tool does not find",
}


class SweepError(ValueError):
    pass


# DECKS

def break_at_vpg(folder, startup=True):
    """Put the gates of the pass devices on a new port VPGF, and without the start-up leave out its
    sources and their switches. The error amplifier still drives VPG."""
    path = folder / "cgm_bias.spice"
    text = path.read_text()
    text, ports = re.subn(r"^(\.subckt cgm_bias EN VCM VPG VMI VDD VSS)[ \t]*$", r"\1 VPGF", text, flags=re.M)
    if ports != 1:
        raise AssertionError(f"{path}: one '.subckt cgm_bias EN VCM VPG VMI VDD VSS' line is needed, found {ports}")
    for name in GATED:
        text, moved = re.subn(rf"^({name} \S+ )VPG( )", r"\1VPGF\2", text, flags=re.M)
        if moved != 1:
            lines = re.findall(rf"^{name} .*$", text, flags=re.M)
            raise AssertionError(f"{path}: one {name} with its gate on VPG is needed, found {moved} in {lines}")
    if not startup:
        found = re.findall(rf"^({'|'.join(STARTUP)}) ", text, flags=re.M)
        if sorted(found) != sorted(STARTUP):
            raise AssertionError(f"{path}: the start-up's {', '.join(STARTUP)} are needed once each,"
                                 f" found {len(found)} of them: {', '.join(found) or 'none'}")
        text = re.sub(rf"^((?:{'|'.join(STARTUP)}) )", r"* \1", text, flags=re.M)
    path.write_text(text)


def sweep_deck(corner, load):
    """The broken loop at the corner's process, temperature, supply and passives with load (A)
    sunk from VCM. The forced VPG falls from VDD, the way the bias wakes."""
    bench = [
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "VEN en 0 {vdd}",
        "VF vpgf 0 {vdd}",
        "XBIAS en vcm vpg vmi vdd vss vpgf cgm_bias",
        "XPAIR vcm vcm vop1 vom1 vmi vss inv_pair",
        "",
        "* VCM LOAD: positive sinks, negative sources",
        "IVCM vcm vss {load}",
        "CVCM vcm vss 2p",
        "",
        "* X low as EN leaves it, so the first point is the one the bias wakes from",
        ".nodeset v(xbias.x)=0",
        "",
        "* OUTPUTS: held at VCM",
        "EVOM vom1 0 vcm 0 1",
        "EVOP vop1 0 vcm 0 1",
        "",
        f".dc VF {{vdd}} 0 -{STEP:g}",
        ".control",
        "set num_threads=1",
        f"save {' '.join(VECTORS.values())}",
        "run",
        "set wr_singlescale",
        "set numdgt=9",
        f"wrdata sweep.txt {' '.join(VECTORS.values())}",
        ".endc",
        ".end"]
    return "\n".join(["* cgm_bias loop broken at VPG", *header(corner.process, corner.temp, corner.vdd, library(corner)),
                      f".param load={load:g}", "", *bench]) + "\n"


def read_sweep(path, vdd):
    """The forced VPG and the swept vectors by name, from wrdata's single scale."""
    try:
        text = Path(path).read_text()
    except OSError as reason:
        raise SweepError(f"{path}: no sweep output ({reason.strerror})") from None
    columns = 1 + len(VECTORS)
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) != columns:
                raise ValueError
            values = [float(field) for field in fields]
            if not all(map(math.isfinite, values)):
                raise ValueError
        except ValueError:
            raise SweepError(f"{path}:{number}: not {columns} numbers: {line!r}") from None
        rows.append(values)
    if not rows:
        raise SweepError(f"{path}: empty")
    if len(rows) < 3:
        raise SweepError(f"{path}: fewer than three points")

    values = np.array(rows)
    forced = values[:, 0]
    grid = vdd - STEP * np.arange(len(forced))
    if len(forced) != round(vdd / STEP) + 1 or np.any(np.abs(forced - grid) > GRID):
        raise SweepError(f"{path}: the forced VPG does not fall in {STEP * 1000:g} mV steps from {vdd:g} V to 0 V"
                         f" ({len(forced)} points from {forced[0]:g} V to {forced[-1]:g} V)")
    return forced, dict(zip(VECTORS, values[:, 1:].T))


def run_sweep(folder, corner, load, startup):
    copy_netlists(folder)
    break_at_vpg(folder, startup)
    ngspice(folder, sweep_deck(corner, load))
    return read_sweep(folder / "sweep.txt", corner.vdd)


# COMPARISON

def describe(found):
    if not found:
        return "none"
    parts = []
    for item in found:
        where = {"top": "top rail ", "bottom": "bottom rail "}.get(item.rail, "")
        parts.append(f"{where}{item.vpg:.3f} V {'stable' if item.stable else 'unstable'}"
                     f" ({item.current * 1e6:.3g} uA)")
    return "; ".join(parts)


def equilibrium_disagreements(tool, bench, tolerance=TOLERANCE):
    """Where the tool's equilibria differ from the bench's, both paired in order from the top."""
    every = [*tool, *bench]
    if not all(math.isfinite(item.vpg) and item.rail in RAILS for item in every):
        return [f"the equilibria cannot be compared: tool {tool}, bench {bench}"]
    tool, bench = (sorted(side, key=lambda item: -item.vpg) for side in (tool, bench))
    if len(tool) != len(bench):
        return [f"the tool finds {len(tool)} equilibria and the bench {len(bench)}:"
                f" tool {describe(tool)}, bench {describe(bench)}"]

    found = []
    kinds = {"top": "at the top rail", "bottom": "at the bottom rail", "": "between the rails"}
    for number, (ours, theirs) in enumerate(zip(tool, bench), start=1):
        error = ours.vpg - theirs.vpg
        if abs(error) > tolerance:
            found.append(f"equilibrium {number} from the top at VPG {ours.vpg:.4f} V against {theirs.vpg:.4f} V,"
                         f" {error * 1000:+.1f} mV off, over {tolerance * 1000:g} mV")
        if ours.stable != theirs.stable:
            found.append(f"equilibrium {number} from the top is {'stable' if ours.stable else 'unstable'} in the"
                         f" tool and {'stable' if theirs.stable else 'unstable'} on the bench")
        if ours.rail != theirs.rail:
            found.append(f"equilibrium {number} from the top is {kinds[ours.rail]} in the tool and"
                         f" {kinds[theirs.rail]} on the bench")
    return found


def bench_release(x, current, vdd):
    """The bias current at the first point where X has snapped up to the supply, the start-up let go,
    None where it never takes hold and NaN where it never lets go. X climbs to mid-rail before it
    snaps, as the pull-up nears both sinks."""
    up = np.flatnonzero(np.asarray(x) > RELEASED * vdd)
    if up.size and up[0] == 0:
        return None
    return float(current[up[0]]) if up.size else float("nan")


def microamps(current):
    if current is None:
        return "never held"
    return "never" if math.isnan(current) else f"{current * 1e6:.3g} uA"


def top_rest(found):
    """Whether a stable equilibrium rests on the top rail, with no bias current."""
    return any(item.rail == "top" and item.stable for item in found)


# SYNTHETIC EQUILIBRIA

THREE = [Equilibrium(1.62, 0.0, True, "top"), Equilibrium(0.95, 2e-6, False, ""),
         Equilibrium(0.435, 60e-6, True, "")]


def moved(index, **change):
    return [dataclasses.replace(item, **change) if number == index else item for number, item in enumerate(THREE)]


def test_same_equilibria_agree():
    assert equilibrium_disagreements(THREE, list(THREE)) == []


@pytest.mark.parametrize("sign", [1, -1], ids=["tool above", "tool below"])
def test_vpg_just_past_tolerance(sign):
    (found,) = equilibrium_disagreements(moved(2, vpg=0.435 + sign * 1.001 * TOLERANCE), THREE)
    assert found.startswith("equilibrium 3 from the top at VPG") and "over 20 mV" in found, found


@pytest.mark.parametrize("sign", [1, -1], ids=["tool above", "tool below"])
def test_vpg_just_inside_tolerance(sign):
    assert equilibrium_disagreements(moved(2, vpg=0.435 + sign * 0.999 * TOLERANCE), THREE) == []


def test_tool_finds_more():
    (found,) = equilibrium_disagreements(THREE, THREE[2:])
    assert found.startswith("the tool finds 3 equilibria and the bench 1"), found


def test_bench_finds_more():
    (found,) = equilibrium_disagreements(THREE[2:], THREE)
    assert found.startswith("the tool finds 1 equilibria and the bench 3"), found


@pytest.mark.parametrize("tool_stable", [True, False], ids=["tool stable", "tool unstable"])
def test_stability_differs(tool_stable):
    tool = moved(1, stable=tool_stable)
    bench = moved(1, stable=not tool_stable)
    (found,) = equilibrium_disagreements(tool, bench)
    assert found.startswith("equilibrium 2 from the top is") and "on the bench" in found, found


@pytest.mark.parametrize("tool_rail, bench_rail", [("top", ""), ("", "top"), ("bottom", "")])
def test_rail_differs(tool_rail, bench_rail):
    (found,) = equilibrium_disagreements(moved(0, rail=tool_rail), moved(0, rail=bench_rail))
    assert found.startswith("equilibrium 1 from the top is"), found


def test_pairs_from_the_top():
    shuffled = [THREE[2], THREE[0], THREE[1]]
    assert equilibrium_disagreements(shuffled, THREE) == []


@pytest.mark.parametrize("side", ["tool", "bench"])
@pytest.mark.parametrize("change", [{"vpg": math.nan}, {"vpg": math.inf}, {"rail": "middle"}],
                         ids=["vpg nan", "vpg infinite", "unknown rail"])
def test_equilibria_not_comparable(side, change):
    broken = moved(1, **change)
    tool, bench = (broken, THREE) if side == "tool" else (THREE, broken)
    (found,) = equilibrium_disagreements(tool, bench)
    assert found.startswith("the equilibria cannot be compared"), found


def test_opposed():
    forced = np.array([1.0, 0.8, 0.6, 0.4, 0.2, 0.0])
    bench = np.array([1.2, 1.2, 0.0, 0.0, 0.0, 0.0])
    assert opposed(forced, bench, bench) == "both drive VPG the same way everywhere"
    tool = np.array([0.0, 1.2, 1.2, 1.2, 0.0, 1.2])
    assert opposed(forced, tool, bench) == "opposite drive at 1.000 V, 0.600 to 0.400 V, 0.000 V"
    assert opposed(forced, tool, bench, shown=1) == "opposite drive at 1.000 V and 2 more"


def test_bench_release():
    current = np.array([1e-6, 2e-6, 3e-6, 4e-6, 5e-6])
    assert bench_release([0.0, 0.9, 1.7, 0.9, 1.7], current, 1.8) == 3e-6
    assert bench_release([0.0, 1.7, 0.9, 1.7, 0.0], current[::-1], 1.8) == 4e-6
    assert bench_release([1.7, 1.7, 0.0, 0.0, 0.0], current, 1.8) is None
    assert np.isnan(bench_release([0.0, 0.9, 1.6, 0.9, 0.0], current, 1.8))


def test_top_rest():
    assert top_rest(THREE)
    assert not top_rest(THREE[1:])
    assert not top_rest(moved(0, stable=False))


# SWEEP OUTPUT

def sweep_text(vdd=0.02, forced=None, columns=None):
    forced = vdd - STEP * np.arange(round(vdd / STEP) + 1) if forced is None else forced
    width = 1 + len(VECTORS) if columns is None else columns
    return "".join(" ".join(f"{value:.9e}" for value in [point, *[0.5 + index for index in range(width - 1)]]) + "\n"
                   for point in forced)


def write(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    return path


def test_read_sweep(tmp_path):
    text = sweep_text().replace("0.000000000e+00", "1.627691038e-14", 1)
    forced, vectors = read_sweep(write(tmp_path, text), 0.02)
    assert list(vectors) == list(VECTORS)
    assert forced == pytest.approx([0.02, 0.015, 0.01, 0.005, 0.0], abs=1e-12)
    assert vectors["current"] == pytest.approx([5.5] * 5)


def test_missing_sweep(tmp_path):
    with pytest.raises(SweepError, match="no sweep output"):
        read_sweep(tmp_path / "sweep.txt", 0.02)


@pytest.mark.parametrize("text", [
    "",
    sweep_text(columns=len(VECTORS)),
    sweep_text(columns=len(VECTORS) + 2),
    sweep_text().replace("5.500000000e+00", "abc", 1),
    sweep_text().replace("5.500000000e+00", "nan", 1),
    sweep_text(forced=[0.0, 0.005, 0.01, 0.015, 0.02]),
    sweep_text(forced=[0.02, 0.015, 0.015, 0.005, 0.0]),
    sweep_text(forced=[0.02, 0.015, 0.01, 0.005]),
    sweep_text(forced=[0.025, 0.02, 0.015, 0.01, 0.005, 0.0]),
    sweep_text(forced=[0.02, 0.015]),
], ids=["empty", "a column short", "two columns over", "letters", "nan", "rising", "stalled", "stops short",
        "starts over vdd", "too few points"])
def test_garbled_sweep(text, tmp_path):
    with pytest.raises(SweepError):
        read_sweep(write(tmp_path, text), 0.02)


# NETLIST EDITS

def gates(folder):
    text = (folder / "cgm_bias.spice").read_text()
    return {name: re.search(rf"^{name} \S+ (\S+) ", text, flags=re.M).group(1)
            for name in (*GATED, "XMUP", "XM5", "XM6")}


@pytest.mark.parametrize("startup", [True, False], ids=["start-up", "no start-up"])
def test_break_at_vpg(startup, tmp_path):
    copy_netlists(tmp_path)
    break_at_vpg(tmp_path, startup)
    text = (tmp_path / "cgm_bias.spice").read_text()
    assert re.search(r"^\.subckt cgm_bias EN VCM VPG VMI VDD VSS VPGF$", text, flags=re.M)
    assert gates(tmp_path) == {"XMB": "VPGF", "XMI": "VPGF", "XMUP": "SD", "XM5": "VX", "XM6": "PREF"}
    assert re.search(r"^XM6 VPG ", text, flags=re.M) and re.search(r"^XM5 VPG ", text, flags=re.M)
    left = [name for name in STARTUP if re.search(rf"^{name} ", text, flags=re.M)]
    assert left == ([] if not startup else list(STARTUP))


@pytest.mark.parametrize("name", GATED)
def test_break_needs_each_gate(name, tmp_path):
    copy_netlists(tmp_path)
    path = tmp_path / "cgm_bias.spice"
    path.write_text(re.sub(rf"^{name} ", "XMZ ", path.read_text(), flags=re.M))
    with pytest.raises(AssertionError, match=f"one {name} with its gate on VPG is needed, found 0"):
        break_at_vpg(tmp_path)


def test_break_refuses_a_doubled_gate(tmp_path):
    copy_netlists(tmp_path)
    path = tmp_path / "cgm_bias.spice"
    text = path.read_text()
    (line,) = [line for line in text.splitlines() if line.startswith("XMI ")]
    path.write_text(text.replace(line, f"{line}\n{line}"))
    with pytest.raises(AssertionError, match="one XMI with its gate on VPG is needed, found 2"):
        break_at_vpg(tmp_path)


def test_break_needs_the_port_line(tmp_path):
    copy_netlists(tmp_path)
    path = tmp_path / "cgm_bias.spice"
    path.write_text(path.read_text().replace("VDD VSS\n", "VDD VSS EXTRA\n", 1))
    with pytest.raises(AssertionError, match="found 0"):
        break_at_vpg(tmp_path)


@pytest.mark.parametrize("count", [5, 7])
def test_break_needs_six_startup_devices(count, tmp_path):
    copy_netlists(tmp_path)
    path = tmp_path / "cgm_bias.spice"
    text = path.read_text()
    (line,) = [line for line in text.splitlines() if line.startswith("XMET ")]
    path.write_text(text.replace(line, "" if count == 5 else f"{line}\n{line}"))
    with pytest.raises(AssertionError, match=f"found {count} of them"):
        break_at_vpg(tmp_path, startup=False)


def test_break_refuses_a_doubled_startup_device(tmp_path):
    copy_netlists(tmp_path)
    path = tmp_path / "cgm_bias.spice"
    path.write_text(re.sub(r"^XMET ", "XMEX ", path.read_text(), flags=re.M))
    with pytest.raises(AssertionError, match="found 6 of them: .*XMEX, XMEX"):
        break_at_vpg(tmp_path, startup=False)


def test_sweep_deck():
    corner = spec.corners(LIMITS)["ss_cold"]
    lines = sweep_deck(corner, -1e-6).splitlines()
    assert lines[0] == "* cgm_bias loop broken at VPG"
    for line in (".temp -40", ".param vdd=1.62", ".param load=-1e-06", ".option reltol=1e-4",
                 "XBIAS en vcm vpg vmi vdd vss vpgf cgm_bias", "VF vpgf 0 {vdd}", "IVCM vcm vss {load}",
                 ".dc VF {vdd} 0 -0.005"):
        assert line in lines, line


# NGSPICE AGAINST THE TOOL

@pytest.fixture(scope="module")
def design():
    return read_bias(RECORD, STAGE)


def compare(design, corner, load, startup, folder):
    """Both sides' equilibria, where their amplifiers drive VPG opposite ways, and the bias current
    at which each side's start-up lets go."""
    forced, vectors = run_sweep(folder, corner, load, startup)
    loop = equilibria.transfer(design, corner.process, corner.temp, corner.vdd, corner.res, vcm_load=load,
                               startup=startup)
    if loop.forced.shape != forced.shape or np.any(np.abs(loop.forced - forced) > GRID):
        raise AssertionError(f"the tool's forced VPG ({loop.forced.size} points) is not on the bench's grid"
                             f" ({forced.size} points)")
    bench = equilibria.find(forced, vectors["returned"], vectors["current"])
    tool = equilibria.find(loop.forced, loop.returned, loop.current)
    releases = equilibria.release(loop), bench_release(vectors["x"], vectors["current"], corner.vdd)
    return tool, bench, opposed(forced, loop.returned, vectors["returned"]), releases


def opposed(forced, tool, bench, shown=4):
    """The spans of forced VPG over which the tool's amplifier and the bench's drive VPG opposite ways."""
    apart = np.flatnonzero((tool > forced) != (bench > forced))
    if not apart.size:
        return "both drive VPG the same way everywhere"
    runs = np.split(apart, np.flatnonzero(np.diff(apart) > 1) + 1)
    spans = [f"{forced[run[0]]:.3f} V" if run.size == 1 else f"{forced[run[0]]:.3f} to {forced[run[-1]]:.3f} V"
             for run in runs]
    more = f" and {len(spans) - shown} more" if len(spans) > shown else ""
    return f"opposite drive at {', '.join(spans[:shown])}{more}"


def condition(corner, load, startup=None):
    where = f"{corner.process} {corner.temp} C {corner.vdd:g} V, load {load * 1e6:+g} uA"
    return where if startup is None else f"{where}, start-up {'on' if startup else 'off'}"


@pytest.mark.parametrize("load", LOADS, ids=["sunk", "none", "sourced"])
@pytest.mark.parametrize("startup", [True, False], ids=["start-up", "no start-up"])
@pytest.mark.parametrize("name", CORNERS)
def test_equilibria_against_ngspice(name, startup, load, design, tmp_path, figure, request):
    if (name, startup, load) in MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=MISSES[name, startup, load]))
    corner = spec.corners(LIMITS)[name]
    tool, bench, drive, releases = compare(design, corner, load, startup, tmp_path)
    lets_go = (f"; the start-up lets go at {microamps(releases[0])}, bench {microamps(releases[1])}"
               if startup else "")
    figure(f"bias equilibria, tool against ngspice, {condition(corner, load, startup)}",
           f"tool {describe(tool)}; bench {describe(bench)}; {drive}{lets_go}")
    assert equilibrium_disagreements(tool, bench) == []


# ZERO-CURRENT STATE BELOW THE SUPPLY RANGE

@pytest.mark.parametrize("load", STUDY_LOADS, ids=["sunk", "none", "sourced"])
@pytest.mark.parametrize("vdd", STUDY_SUPPLIES)
@pytest.mark.parametrize("name", STUDY_CORNERS)
def test_top_rest_below_supply_range(name, vdd, load, design, tmp_path, figure, request):
    corner = dataclasses.replace(spec.corners(LIMITS)[name], vdd=vdd)
    tool, bench, drive, _ = compare(design, corner, load, False, tmp_path)
    figure("bias resting at zero current below the supply range, start-up off",
           f"{condition(corner, load)}: bench {'rests' if top_rest(bench) else 'does not rest'},"
           f" tool {'rests' if top_rest(tool) else 'does not rest'}; tool {describe(tool)};"
           f" bench {describe(bench)}; {drive}")
    assert top_rest(tool) == top_rest(bench)
    if (name, vdd, load) in STUDY_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=STUDY_MISSES[name, vdd, load]))
    assert equilibrium_disagreements(tool, bench) == []
