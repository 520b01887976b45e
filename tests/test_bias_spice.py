import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from spice import read_wrdata
from test_ota_spice import library

from cesia import bias, figures, settle, spec, wake
from cesia.sizes import read_bias

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build/xschem"
CELLS = ("cgm_bias", "inv_pair")
BENCH = ROOT / "benches/bias_op.sp"
WAKE_BENCH = ROOT / "benches/bias_wake.sp"
GM_BENCH = ROOT / "benches/gm.sp"
RECORD = ROOT / "design/cgm_bias.toml"
STAGE = ROOT / "design/inv_pair.toml"
LIMITS = ROOT / "signoff/ota.limits.toml"
PROJECT = ROOT / "signoff/ota.toml"
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
TT = spec.Point("tt", "tt", 27, 1.8, "nominal")
LOOP_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "sf_cold", "fs_cold")
POINTS_PER_DECADE = 20
FREQUENCIES = (1.0, 1e9)
MIN_LOOP_GAIN_DB = 50.0
MIN_PHASE_MARGIN = 45.0
# limits of the tool against the bench's .op, V
OP_LIMITS = {"vmb": 0.005, "vmi": 0.005, "vcm": 0.002, "vpg": 0.010}
# limits of the tool's start-up detector against the bench's .op
SENSE_CURRENT = 0.05               # relative
DETECTOR_GATE = 0.010              # NREF and the PMOS diode's gate, V
SENSE_DRAIN = 0.030                # SM, V
SINK_CURRENT = 0.05                # relative, at the bench's X
DETECTOR_CORNERS = ("tt", "ss_cold", "ff_hot")
# limits of the tool's loop against the bench's
LOOP_GAIN_TOLERANCE_DB = 3.0
CROSSOVER_TOLERANCE = 0.30         # relative to the bench's
PHASE_MARGIN_TOLERANCE = 12.0      # degrees
# the wake deck's own max_step and half of it, s
WAKE_STEPS = (2e-9, 1e-9)
HALF_STEP_AGREEMENT = 0.02


class AcError(ValueError):
    pass


# DECKS

def copy_netlists(folder, source=NETLISTS):
    missing = [cell for cell in CELLS if not (source / f"{cell}.spice").is_file()]
    if missing:
        raise AssertionError(f"no netlist of {', '.join(missing)} in {source}; run make schematics")
    for cell in CELLS:
        shutil.copy(source / f"{cell}.spice", folder / f"{cell}.spice")


def break_loop(folder):
    """Move the gate of the error amplifier's XM1 off VQO to G1, with the injection source between."""
    path = folder / "cgm_bias.spice"
    text, moved = re.subn(r"^(XM1 \S+ )VQO( )", r"\1G1\2", path.read_text(), flags=re.M)
    text, injected = re.subn(r"^\.ends\b", "VINJ G1 VQO dc 0 ac 1\n.ends", text, flags=re.M)
    if (moved, injected) != (1, 1):
        raise AssertionError(f"{path}: XM1 with its gate on VQO and one .ends are needed to break the loop,"
                             f" found {moved} and {injected}")
    path.write_text(text)


def header(process, temp, vdd, kit=None):
    """kit: the library lines, the kit's own section for the process unless given."""
    return [*(kit or [f".lib {LIBRARY} {process}"]), f".temp {temp}", f".param vdd={vdd:g}", ".option reltol=1e-4",
            *(f".include {cell}.spice" for cell in CELLS)]


def bench_deck(bench, process, temp, vdd, kit=None):
    lines = bench.read_text().splitlines()
    return "\n".join(lines[:1] + header(process, temp, vdd, kit) + lines[1:]) + "\n"


def bias_op_deck(process, temp, vdd):
    return bench_deck(BENCH, process, temp, vdd)


def wake_deck(step, bench=WAKE_BENCH):
    """The wake bench at tt, 27 C, 1.8 V with its max_step of 2 ns set to step."""
    deck, count = re.subn(r"^set max_step = 2n$", f"set max_step = {step * 1e9:g}n",
                          bench_deck(bench, TT.process, TT.temp, TT.vdd), flags=re.M)
    if count != 1:
        raise AssertionError(f"{bench}: one 'set max_step = 2n' line is needed, found {count}")
    return deck


def loop_deck(process, temp, vdd):
    lines = BENCH.read_text().splitlines()
    circuit = lines[1:lines.index(".control")]
    start, stop = FREQUENCIES
    return "\n".join(lines[:1] + header(process, temp, vdd) + circuit + [
        ".control", "set num_threads=1",
        f"ac dec {POINTS_PER_DECADE} {start:g} {stop:g}",
        "let loop = -(v(xbias.vqo) - v(vcm)) / (v(xbias.g1) - v(vcm))",
        "wrdata loop.txt loop",
        ".endc", ".end"]) + "\n"


def ngspice(folder, deck):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in output.lower(), output[-2000:]
    assert "Compatibility modes selected: hs a" in output, output[-2000:]
    return result.stdout


# LOOP GAIN

def read_loop(path):
    """Frequencies and complex loop gain from wrdata's columns."""
    return read_wrdata(path, AcError)


def margins(frequencies, loop_gain):
    """DC loop gain in dB at the lowest frequency, the first frequency at which |T| falls through 1,
    and the phase margin there, interpolated in log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size < 2 or loop_gain.shape != frequencies.shape:
        raise AcError("the loop gain needs two frequencies or more, each with one value")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(loop_gain)) and np.all(loop_gain != 0)):
        raise AcError("the loop gain is not finite and non-zero at every frequency")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise AcError("the frequencies do not rise from above 0 Hz")
    if loop_gain[0].real <= 0:
        raise AcError(f"the loop gain at {frequencies[0]:g} Hz is {loop_gain[0]:.4g}; the feedback is not negative")

    magnitude = 20 * np.log10(np.abs(loop_gain))
    falls = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if not falls.size:
        raise AcError(f"|T| does not fall through 1 between {frequencies[0]:g} Hz and {frequencies[-1]:g} Hz")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logs = np.log10(frequencies)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossing = 10 ** (logs[index] + share * (logs[index + 1] - logs[index]))
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return magnitude[0], crossing, margin


def loop_disagreements(tool, bench):
    """Where the tool's DC loop gain (dB), crossover (Hz) and phase margin (degrees) are off the bench's."""
    if not (all(math.isfinite(value) for value in (*tool, *bench)) and tool[1] > 0 and bench[1] > 0):
        return [f"the loops cannot be compared: tool {tool}, bench {bench}"]
    found = []
    gain = tool[0] - bench[0]
    if abs(gain) > LOOP_GAIN_TOLERANCE_DB:
        found.append(f"DC loop gain {tool[0]:.2f} dB against {bench[0]:.2f} dB, {gain:+.2f} dB off,"
                     f" over {LOOP_GAIN_TOLERANCE_DB:g} dB")
    crossover = tool[1] / bench[1] - 1
    if abs(crossover) > CROSSOVER_TOLERANCE:
        found.append(f"crossover {tool[1] / 1e6:.3g} MHz against {bench[1] / 1e6:.3g} MHz, {crossover:+.1%} off,"
                     f" over {CROSSOVER_TOLERANCE:.0%}")
    margin = tool[2] - bench[2]
    if abs(margin) > PHASE_MARGIN_TOLERANCE:
        found.append(f"phase margin {tool[2]:.2f} deg against {bench[2]:.2f} deg, {margin:+.2f} deg off,"
                     f" over {PHASE_MARGIN_TOLERANCE:g} deg")
    return found


def half_step_problems(full, half):
    """Whether the wake times (us) at the deck's max_step and at half of it agree."""
    if not (math.isfinite(full) and math.isfinite(half) and full > 0 and half > 0):
        return [f"the wake times cannot be compared: {full} us and {half} us"]
    change = half / full - 1
    if abs(change) > HALF_STEP_AGREEMENT:
        return [f"the wake takes {full:.4f} us at the deck's max_step and {half:.4f} us at half of it,"
                f" {change:+.2%} apart, over {HALF_STEP_AGREEMENT:.0%}"]
    return []


def stability_problems(gain_db, crossing, margin):
    found = []
    if gain_db < MIN_LOOP_GAIN_DB:
        found.append(f"DC loop gain {gain_db:.2f} dB, under {MIN_LOOP_GAIN_DB:g} dB")
    if margin < MIN_PHASE_MARGIN:
        found.append(f"phase margin {margin:.2f} deg at {crossing / 1e6:.3g} MHz, under {MIN_PHASE_MARGIN:g} deg")
    return found


# SYNTHETIC LOOPS

def frequencies():
    start, stop = FREQUENCIES
    decades = round(math.log10(stop / start))
    return np.logspace(math.log10(start), math.log10(stop), decades * POINTS_PER_DECADE + 1)


def one_pole(gain_db, pole):
    return 10 ** (gain_db / 20) / (1 + 1j * frequencies() / pole)


def two_pole(crossing, margin, first=1e3):
    """Two poles placed so that |T| is 1 at crossing with the given phase margin."""
    second = crossing / math.tan(math.radians(180 - margin) - math.atan(crossing / first))
    gain = abs((1 + 1j * crossing / first) * (1 + 1j * crossing / second))
    return gain / ((1 + 1j * frequencies() / first) * (1 + 1j * frequencies() / second))


def test_one_pole():
    gain_db, crossing, margin = margins(frequencies(), one_pole(60.0, 1e3))
    assert gain_db == pytest.approx(60.0, abs=1e-4)
    assert crossing == pytest.approx(1e3 * math.sqrt(1e6 - 1), rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1e6 - 1))), abs=0.02)


@pytest.mark.parametrize("target", [44.9, 45.1, 60.0])
def test_two_pole(target):
    _, crossing, margin = margins(frequencies(), two_pole(1.234e6, target))
    assert crossing == pytest.approx(1.234e6, rel=1e-3)
    assert margin == pytest.approx(target, abs=0.02)


def test_phase_margin_just_past():
    (found,) = stability_problems(*margins(frequencies(), two_pole(1.234e6, 44.9)))
    assert found.startswith("phase margin 44.9")
    assert stability_problems(*margins(frequencies(), two_pole(1.234e6, 45.1))) == []


def test_loop_gain_just_past():
    (found,) = stability_problems(*margins(frequencies(), one_pole(49.9, 1e3)))
    assert found.startswith("DC loop gain 49.90 dB")
    assert stability_problems(*margins(frequencies(), one_pole(50.1, 1e3))) == []


@pytest.mark.parametrize("loop_gain", [-one_pole(60.0, 1e3), one_pole(-6.0, 1e3), one_pole(60.0, 1e12)],
                         ids=["positive feedback", "under unity", "no crossing"])
def test_no_margin_refused(loop_gain):
    with pytest.raises(AcError):
        margins(frequencies(), loop_gain)


def test_unsorted_frequencies_refused():
    with pytest.raises(AcError, match="do not rise"):
        margins(frequencies()[::-1], one_pole(60.0, 1e3))


# TOOL AGAINST BENCH: synthetic loops

BENCH_LOOP = (60.0, 5e6, 60.0)


def off(sign, share):
    """BENCH_LOOP with each figure moved by share of its tolerance, one at a time."""
    gain, crossing, margin = BENCH_LOOP
    return [(gain + sign * share * LOOP_GAIN_TOLERANCE_DB, crossing, margin),
            (gain, crossing * (1 + sign * share * CROSSOVER_TOLERANCE), margin),
            (gain, crossing, margin + sign * share * PHASE_MARGIN_TOLERANCE)]


@pytest.mark.parametrize("sign", [1, -1], ids=["tool above", "tool below"])
def test_loop_just_past_tolerance(sign):
    for tool, name in zip(off(sign, 1.001), ["DC loop gain", "crossover", "phase margin"]):
        (found,) = loop_disagreements(tool, BENCH_LOOP)
        assert found.startswith(name), found


@pytest.mark.parametrize("sign", [1, -1], ids=["tool above", "tool below"])
def test_loop_just_inside_tolerance(sign):
    for tool in off(sign, 0.999):
        assert loop_disagreements(tool, BENCH_LOOP) == []


@pytest.mark.parametrize("side", ["tool", "bench"])
@pytest.mark.parametrize("position, value", [(0, math.nan), (1, math.inf), (2, math.nan), (1, 0.0), (1, -5e6)],
                         ids=["gain nan", "crossover infinite", "margin nan", "crossover zero",
                              "crossover negative"])
def test_loops_not_comparable(side, position, value):
    broken = tuple(value if index == position else figure for index, figure in enumerate(BENCH_LOOP))
    tool, bench = (broken, BENCH_LOOP) if side == "tool" else (BENCH_LOOP, broken)
    (found,) = loop_disagreements(tool, bench)
    assert found.startswith("the loops cannot be compared")


# HALF STEP: synthetic wake times, relative to the one at the deck's max_step

@pytest.mark.parametrize("sign", [1, -1], ids=["half longer", "half shorter"])
def test_half_step_just_past(sign):
    (found,) = half_step_problems(0.25, 0.25 * (1 + sign * 1.001 * HALF_STEP_AGREEMENT))
    assert " apart, over 2%" in found


@pytest.mark.parametrize("sign", [1, -1], ids=["half longer", "half shorter"])
def test_half_step_just_inside(sign):
    assert half_step_problems(0.25, 0.25 * (1 + sign * 0.999 * HALF_STEP_AGREEMENT)) == []


@pytest.mark.parametrize("full, half", [(0.0, 0.25), (0.25, 0.0), (math.nan, 0.25), (0.25, math.inf), (-0.25, -0.25)],
                         ids=["full zero", "half zero", "full nan", "half infinite", "both negative"])
def test_half_step_not_comparable(full, half):
    (found,) = half_step_problems(full, half)
    assert found.startswith("the wake times cannot be compared")


# AC OUTPUT

def write(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    return path


def test_read_loop(tmp_path):
    found, loop_gain = read_loop(write(tmp_path, " 1.0e+00  1.2e+03 -5.8e-01 \n 1.1e+00  1.2e+03 -6.5e-01 \n"))
    assert list(found) == [1.0, 1.1]
    assert loop_gain[1] == pytest.approx(1.2e3 - 0.65j)


def test_missing_ac_output(tmp_path):
    with pytest.raises(AcError, match="no ac output"):
        read_loop(tmp_path / "loop.txt")


@pytest.mark.parametrize("text", ["", " 1.0e+00  1.2e+03 -5.8e-01\n", " 1.0e+00  1.2e+03\n 1.1e+00  1.2e+03\n",
                                  " 1.0e+00  1.2e+03 -5.8e-01\n 1.1e+00  abc -6.5e-01\n"],
                         ids=["empty", "one row", "two columns", "letters"])
def test_garbled_ac_output(text, tmp_path):
    with pytest.raises(AcError):
        read_loop(write(tmp_path, text))


# NETLISTS

def test_missing_netlists(tmp_path):
    with pytest.raises(AssertionError, match="run make schematics"):
        copy_netlists(tmp_path, tmp_path / "none")


def test_loop_cannot_break_without_the_gate(tmp_path):
    copy_netlists(tmp_path)
    path = tmp_path / "cgm_bias.spice"
    path.write_text(re.sub(r"^XM1 ", "XM9 ", path.read_text(), flags=re.M))
    with pytest.raises(AssertionError, match="XM1"):
        break_loop(tmp_path)


# SECOND SIMULATION: the schematic's .op against the tool

def test_bias_op_against_tool(tmp_path, figure):
    copy_netlists(tmp_path)
    text = ngspice(tmp_path, bias_op_deck(TT.process, TT.temp, TT.vdd))
    simulated = figures.read_figures(text, ("vmb_v", "vcm_v", "vpg_v", "vmi_v"))
    _, row = figures.predicted(TT, RECORD, STAGE)
    errors = {name: row[name] - simulated[f"{name}_v"] for name in OP_LIMITS}
    figure("bias tool against the schematic's .op, tt 27 C 1.8 V",
           ", ".join(f"{name.upper()} {row[name]:.4f} V ({error * 1000:+.2f} mV)" for name, error in errors.items()))
    for name, limit in OP_LIMITS.items():
        assert abs(errors[name]) < limit, (name, errors)


# The PMOS diode SD carries the copy of replica P's current and the threshold sink the copy of the
# reference. With the start-up let go, X sits near VDD and the hysteresis sink is switched out, so
# the tool's sink is taken at the bench's X. The tool takes the sense's cascode at half the supply,
# so SM is held loosely.
def detector_deck(process, temp, vdd):
    probes = ["let sense_ua = abs(@m.xbias.xmsd.msky130_fd_pr__pfet_01v8[id]) * 1e6",
              "let sink_ua = abs(@m.xbias.xmun.msky130_fd_pr__nfet_01v8[id]) * 1e6",
              "print sense_ua sink_ua", 'echo "sd_v = $&v(xbias.sd)"', 'echo "sm_v = $&v(xbias.sm)"',
              'echo "nref_v = $&v(xbias.nref)"',
              'echo "x_v = $&v(xbias.x)"']
    return bias_op_deck(process, temp, vdd).replace("\n.endc\n", "\n" + "\n".join(probes) + "\n.endc\n", 1)


@pytest.mark.parametrize("name", DETECTOR_CORNERS)
def test_detector_against_tool(name, design, tmp_path, figure):
    corner = spec.corners(LIMITS)[name]
    point = spec.Point(corner.name, corner.process, corner.temp, corner.vdd, corner.res, corner.cap)
    copy_netlists(tmp_path)
    text = ngspice(tmp_path, detector_deck(corner.process, corner.temp, corner.vdd))
    bench = figures.read_figures(text, ("sense_ua", "sink_ua", "sd_v", "sm_v", "nref_v", "x_v"))
    _, row = figures.predicted(point, RECORD, STAGE)
    nmos, _ = bias.device_tables(corner.process)
    sink = bias.look(nmos, "id", design.startup_threshold, corner.temp, row["reference_gate"], bench["x_v"]).item()
    sense_error = row["sense_current"] * 1e6 / bench["sense_ua"] - 1
    gate_errors = {"SD": corner.vdd - row["mirror_vsg"] - bench["sd_v"], "NREF": row["reference_gate"] - bench["nref_v"]}
    drain_error = row["sense_drain"] - bench["sm_v"]
    sink_error = sink * 1e6 / bench["sink_ua"] - 1
    figure("bias start-up detector, tool against the schematic's .op",
           f"{name}: sense {row['sense_current'] * 1e6:.3f} uA against {bench['sense_ua']:.3f} uA ({sense_error:+.1%}),"
           + "".join(f" {node} {error * 1000:+.1f} mV," for node, error in (gate_errors | {"SM": drain_error}).items())
           + f" sink at X {sink * 1e6:.4f} uA against {bench['sink_ua']:.4f} uA ({sink_error:+.1%})")
    assert bench["x_v"] > corner.vdd - 0.1, "the start-up has not let go"
    assert abs(sense_error) < SENSE_CURRENT
    assert all(abs(error) < DETECTOR_GATE for error in gate_errors.values()), gate_errors
    assert abs(drain_error) < SENSE_DRAIN
    assert abs(sink_error) < SINK_CURRENT


# LOOP STABILITY
# Above a few hundred MHz the pair's gate capacitance loads VQO through VINJ, and the measured
# |T| rises past 1 again; the first fall through 1 is the loop's crossing.

@pytest.fixture(scope="module")
def design():
    return read_bias(RECORD, STAGE)


@pytest.fixture(scope="module", params=LOOP_CORNERS)
def bench_loop(request, tmp_path_factory):
    """The loop gain in ngspice at one corner, run once for every test that reads it."""
    corner = spec.corners(LIMITS)[request.param]
    folder = tmp_path_factory.mktemp(f"loop_{corner.name}")
    copy_netlists(folder)
    break_loop(folder)
    ngspice(folder, loop_deck(corner.process, corner.temp, corner.vdd))
    return corner, read_loop(folder / "loop.txt")


def test_loop_stability(bench_loop, figure):
    corner, measured = bench_loop
    gain_db, crossing, margin = margins(*measured)
    figure(f"bias loop at {corner.name} ({corner.process}, {corner.temp} C, {corner.vdd:g} V)",
           f"DC gain {gain_db:.1f} dB, unity at {crossing / 1e6:.2f} MHz, phase margin {margin:.1f} deg")
    assert stability_problems(gain_db, crossing, margin) == []


def test_loop_against_tool(bench_loop, design, figure):
    corner, measured = bench_loop
    bench = margins(*measured)
    loop = bias.solve(design, corner.process, corner.temp, [corner.vdd], [corner.res])
    found = wake.loop_gain(wake.network(design, loop, bias.support(design, loop), 0))
    tool = (found.dc_gain_db, found.crossover, found.phase_margin)
    figure(f"bias loop, tool against ngspice at {corner.name}",
           f"DC gain {tool[0]:.1f} / {bench[0]:.1f} dB, unity {tool[1] / 1e6:.2f} / {bench[1] / 1e6:.2f} MHz"
           f" ({tool[1] / bench[1] - 1:+.1%}), phase margin {tool[2]:.1f} / {bench[2]:.1f} deg")
    assert loop_disagreements(tool, bench) == []


# WAKE AT HALF THE TIME STEP (design review, finding 9)

def test_wake_deck_halved():
    (line,) = [line for line in wake_deck(1e-9).splitlines() if "max_step =" in line]
    assert line == "set max_step = 1n"


@pytest.mark.parametrize("edit, count", [("set max_step = 3n", 0), ("set max_step = 2n\nset max_step = 2n", 2)],
                         ids=["other step", "set twice"])
def test_wake_deck_needs_one_max_step(edit, count, tmp_path):
    bench = tmp_path / "bias_wake.sp"
    bench.write_text(WAKE_BENCH.read_text().replace("set max_step = 2n", edit))
    with pytest.raises(AssertionError, match=f"found {count}"):
        wake_deck(1e-9, bench)


def test_wake_half_step(tmp_path, figure):
    found = {}
    for step in WAKE_STEPS:
        folder = tmp_path / f"step_{step * 1e9:g}n"
        folder.mkdir()
        copy_netlists(folder)
        text = ngspice(folder, wake_deck(step))
        found[step] = figures.bias_settle("bias_wake", text, folder)["bias_wake_us"]
        time, _ = settle.read_waves(folder / "waves.txt", ("vcm", "vmi"))
        assert np.diff(time).max() <= step * (1 + 1e-9), f"steps of up to {np.diff(time).max():g} s, over {step:g} s"
    full, half = (found[step] for step in WAKE_STEPS)
    figure("bias_wake at tt, 27 C, 1.8 V, max_step 2 ns and 1 ns",
           f"{full:.4f} us and {half:.4f} us ({half / full - 1:+.2%})")
    assert half_step_problems(full, half) == []


# GM WITH LOW PASSIVES
# gm follows 1/R of the bias, so with the resistors at their low corner it leaves the band that
# gm_spread holds with nominal passives, and the tool must still follow the bench there.

def low_passive_problems(bench, tool, agreement, band):
    """Where the bench's gm deviation (%) less the tool's leaves agreement (points), or the bench's lies inside band."""
    if not all(math.isfinite(value) for value in (bench, tool)):
        return [f"the gm deviations cannot be compared: bench {bench}, tool {tool}"]
    found = []
    error = bench - tool
    if not agreement[0] <= error <= agreement[1]:
        found.append(f"bench {bench:+.2f}% against the tool's {tool:+.2f}%, {error:+.2f} points apart,"
                     f" outside {agreement[0]:g} to {agreement[1]:g}")
    low, high = band
    if low <= bench <= high:
        found.append(f"bench {bench:+.2f}% lies inside the {low:g}% to {high:g}% of nominal passives")
    return found


@pytest.mark.parametrize("sign", [1, -1], ids=["bench above", "bench below"])
def test_low_passives_just_past_agreement(sign):
    (found,) = low_passive_problems(30.0 + sign * 5.001, 30.0, (-5.0, 5.0), (-20.0, 20.0))
    assert "points apart, outside -5 to 5" in found
    assert low_passive_problems(30.0 + sign * 4.999, 30.0, (-5.0, 5.0), (-20.0, 20.0)) == []


@pytest.mark.parametrize("bench, inside", [(19.999, True), (20.001, False), (-19.999, True), (-20.001, False)])
def test_low_passives_band_edges(bench, inside):
    found = low_passive_problems(bench, bench, (-5.0, 5.0), (-20.0, 20.0))
    assert found == ([f"bench {bench:+.2f}% lies inside the -20% to 20% of nominal passives"] if inside else [])


@pytest.mark.parametrize("bench, tool", [(math.nan, 24.0), (24.0, math.inf)], ids=["bench nan", "tool infinite"])
def test_low_passives_not_comparable(bench, tool):
    (found,) = low_passive_problems(bench, tool, (-5.0, 5.0), (-20.0, 20.0))
    assert found.startswith("the gm deviations cannot be compared")


@pytest.mark.parametrize("name", ["ss_cold", "ff_cold"])
def test_gm_with_low_passives_against_tool(name, tmp_path, figure):
    corner = spec.corners(LIMITS)[name]
    point = spec.Point(corner.name, corner.process, corner.temp, corner.vdd, "low", "low")
    nominal = spec.Point(corner.name, corner.process, corner.temp, corner.vdd, "nominal", "nominal")
    copy_netlists(tmp_path)
    text = ngspice(tmp_path, bench_deck(GM_BENCH, point.process, point.temp, point.vdd, library(point)))
    found = figures.gm(text, point, RECORD, STAGE)
    _, row = figures.predicted(nominal, RECORD, STAGE)
    agreement = spec.row("bias_gm_prediction", PROJECT)
    band = spec.row("gm_spread", LIMITS)
    figure(f"gm with low passives, {point.process} {point.temp} C {point.vdd:g} V",
           f"bench {found['gm_dev_pct']:+.2f}%, tool {found['gm_pred_pct']:+.2f}%"
           f" ({found['gm_pred_err_pp']:+.2f} points); tool with nominal passives {row['gm_dev_pct']:+.2f}%")
    assert band["min"] <= row["gm_dev_pct"] <= band["max"]
    assert low_passive_problems(found["gm_dev_pct"], found["gm_pred_pct"], (agreement["min"], agreement["max"]),
                                (band["min"], band["max"])) == []


# WAKE PREDICTION NEAR THE ROW'S EDGE (third review, finding 14)
# ff at 125 C on the lowest supply with high passives, away from the specification's corners, on the
# extracted input pair, where the third review saw the prediction at +25.02%.

EDGE = spec.Point("edge", "ff", 125, 1.62, "high", "high")
EXTRACTED = ROOT / "build/extracted"


def test_wake_prediction_near_the_edge(tmp_path, figure):
    copy_netlists(tmp_path)
    if not (EXTRACTED / "inv_pair.spice").is_file():
        raise AssertionError(f"no extracted inv_pair in {EXTRACTED}; run signoff extract signoff/ota.toml inv_pair")
    shutil.copy(EXTRACTED / "inv_pair.spice", tmp_path / "inv_pair.spice")
    text = ngspice(tmp_path, bench_deck(WAKE_BENCH, EDGE.process, EDGE.temp, EDGE.vdd, library(EDGE)))
    found = figures.bias_wake(text, tmp_path, EDGE, RECORD, STAGE)
    (phases,) = wake.predict_points(read_bias(RECORD, STAGE), [EDGE])
    limits = spec.row("bias_wake_prediction", PROJECT)
    figure("bias wake at ff, 125 C, 1.62 V, high passives, extracted inv_pair",
           f"bench {found['bias_wake_us']:.3f} us, tool {found['tool_wake_us']:.3f} us"
           f" ({found['bias_wake_err_pct']:+.1f}%); tool's phases "
           + ", ".join(f"{name} {phases[name] * 1e9:.1f} ns" for name in ("reference", "first_stage", "slew",
                                                                         "rails", "settle")))
    assert limits["min"] <= found["bias_wake_err_pct"] <= limits["max"]
