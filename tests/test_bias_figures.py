import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cesia import figures, spec, wake
from cesia.figures import FigureError
from cesia.sizes import read_bias

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/ota.limits.toml"
RECORD = ROOT / "design/cgm_bias.toml"
STAGE = ROOT / "design/inv_pair.toml"
ENVIRONMENT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}
TT = spec.Point("tt", "tt", 27, 1.8, "nominal")
WAKE_POINT = next(point for point in spec.corner_points(LIMITS) if point.corner == "tt")
NS = 1e-9
# the wake bench's healthy values and event, and a run as long as the bench's
HEALTHY = {"vcm": 0.5857, "vmi": 1.2021}
EVENT = 200.5 * NS
WAKE_TIME = np.linspace(0, 2650 * NS, 5301)
WAKE_BAND = 0.01 * HEALTHY["vcm"]


@pytest.fixture(scope="module")
def tool():
    return figures.predicted(TT, RECORD, STAGE)[1]


def bias_log(vmb, vcm, vmi, tail_vds, pass_vds):
    return (f"Circuit: * bias_op\nvmb_v = {vmb!r}\nvcm_v = {vcm!r}\nvmi_v = {vmi!r}\n"
            f"tail_vds_mv = {tail_vds * 1000!r}\npass_vds_mv = {pass_vds * 1000!r}\n")


def tool_log(row):
    return bias_log(row["vmb"], row["vcm"], row["vmi"], row["tail_vds"], row["pass_vds"])


def gm_log(gm_us):
    return f"Circuit: * gm\ngm_us = {gm_us!r}\ngm_other_us = {gm_us!r}\n"


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def post(bench, log, environment):
    variables = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "cesia.figures", bench, str(log)], cwd=ROOT,
                          env=variables | environment, capture_output=True, text=True, timeout=120)


def printed(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def wake_log():
    return (f"Circuit: * bias_wake\nhealthy_vcm_v = {HEALTHY['vcm']!r}\nhealthy_vmi_v = {HEALTHY['vmi']!r}\n"
            f"event_s = {EVENT!r}\n")


def approach(final, tau):
    """Zero until the event, then an exponential approach to final."""
    return np.where(WAKE_TIME < EVENT, 0.0, final * (1 - np.exp(-(WAKE_TIME - EVENT) / tau)))


def write_waves(folder, vcm, vmi):
    """VCM and VMI as wrdata writes them with numdgt at 15: a time and a value column each."""
    (folder / "waves.txt").write_text("".join(f" {time:.15e}  {a:.15e}  {time:.15e}  {b:.15e} \n"
                                              for time, a, b in zip(WAKE_TIME, vcm, vmi)))


def write_wake(folder):
    write_waves(folder, approach(HEALTHY["vcm"], 30 * NS), approach(HEALTHY["vmi"], 30 * NS))


@pytest.fixture(scope="module")
def tool_wake_us():
    (found,) = wake.predict_points(read_bias(RECORD, STAGE), [WAKE_POINT])
    return found["total"] * 1e6


# WORST ERROR

def test_worst_largest_magnitude_either_order():
    assert figures.worst([1.0, 3.0]) == 3.0
    assert figures.worst([3.0, 1.0]) == 3.0


def test_worst_negative_against_positive():
    assert figures.worst([-3.0, 2.0]) == -3.0
    assert figures.worst([2.0, -3.0]) == -3.0
    assert figures.worst([3.0, -2.0]) == 3.0
    assert figures.worst([-2.0, 3.0]) == 3.0


def test_worst_first_on_tie():
    assert figures.worst([2.0, -2.0]) == 2.0
    assert figures.worst([-2.0, 2.0]) == -2.0


def test_worst_refuses_empty():
    with pytest.raises(FigureError):
        figures.worst([])


# RAIL ERROR: the worse of VMB and VMI

def test_rail_error_from_vmb(tool):
    log = bias_log(tool["vmb"] - 0.003, tool["vcm"], tool["vmi"] + 0.001, tool["tail_vds"], tool["pass_vds"])
    assert figures.bias_op(log, TT, RECORD, STAGE)["rail_err_mv"] == pytest.approx(3.0, abs=1e-6)


def test_rail_error_from_vmi(tool):
    log = bias_log(tool["vmb"] - 0.001, tool["vcm"], tool["vmi"] + 0.003, tool["tail_vds"], tool["pass_vds"])
    assert figures.bias_op(log, TT, RECORD, STAGE)["rail_err_mv"] == pytest.approx(-3.0, abs=1e-6)


def test_bias_op_figures(tool):
    log = bias_log(tool["vmb"], tool["vcm"] + 0.002, tool["vmi"], 0.2585, 0.1150)
    found = figures.bias_op(log, TT, RECORD, STAGE)
    thermal = figures.BOLTZMANN * 300.15 * 1000
    assert found["vcm_err_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert found["tail_vds_ut"] == pytest.approx(258.5 / thermal)
    assert found["pass_vds_ut"] == pytest.approx(115.0 / thermal)
    assert (found["tool_vmb_v"], found["tool_vcm_v"]) == (tool["vmb"], tool["vcm"])


def test_gm_figures(tool):
    target = read_bias(RECORD, STAGE).target_gm * 1e6
    found = figures.gm(gm_log(1.05 * target), TT, RECORD, STAGE)
    assert found["gm_dev_pct"] == pytest.approx(5.0)
    assert found["gm_pred_err_pp"] == pytest.approx(5.0 - tool["gm_dev_pct"])


# MISSING OR GARBLED INPUTS

@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_run_point_missing_variable(name):
    environment = {key: value for key, value in ENVIRONMENT.items() if key != name}
    with pytest.raises(FigureError, match=f"not set: {name}"):
        figures.run_point(environment, LIMITS)


def test_run_point_unknown_corner():
    with pytest.raises(FigureError, match="corner nokit is not in"):
        figures.run_point(ENVIRONMENT | {"SIGNOFF_CORNER": "nokit"}, LIMITS)


@pytest.mark.parametrize("temp", ["2x7", "27.5"])
def test_run_point_garbled_temperature(temp):
    with pytest.raises(FigureError, match="number"):
        figures.run_point(ENVIRONMENT | {"SIGNOFF_TEMP": temp}, LIMITS)


def test_run_point():
    assert figures.run_point(ENVIRONMENT, LIMITS) == TT
    assert figures.run_point(ENVIRONMENT | {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_PROCESS": "ss",
                                            "SIGNOFF_TEMP": "125", "SIGNOFF_VDD": "1.62"},
                             LIMITS) == spec.Point("ss_hot", "ss", 125, 1.62, "high", "high")


@pytest.mark.parametrize("name", figures.BIAS_OP)
def test_bias_op_lacks_figure(name, tool):
    text = "".join(line + "\n" for line in tool_log(tool).splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(FigureError, match=f"missing from the log: {name}"):
        figures.bias_op(text, TT, RECORD, STAGE)


@pytest.mark.parametrize("value", ["abc", "nan"])
def test_bias_op_not_a_number(value, tool):
    text = tool_log(tool).replace(f"vcm_v = {tool['vcm']!r}", f"vcm_v = {value}")
    with pytest.raises(FigureError, match="vcm_v"):
        figures.bias_op(text, TT, RECORD, STAGE)


def test_gm_lacks_figure():
    with pytest.raises(FigureError, match="missing from the log: gm_us"):
        figures.gm(gm_log(1400.0).replace("gm_us =", "gm_first_us ="), TT, RECORD, STAGE)


def test_gm_not_a_number():
    with pytest.raises(FigureError, match="gm_us: 'abc' is not a number"):
        figures.gm("gm_us = abc\n", TT, RECORD, STAGE)


def test_gm_vector_line():
    text = gm_log(1400.0) + '"vcm_v = 0.597 0.597[0]"\n'
    with pytest.raises(FigureError, match=r"gm, line 4 .*vcm_v: '0.597 0.597\[0\]' is not a number"):
        figures.gm(text, TT, RECORD, STAGE)


def test_gm_zero():
    with pytest.raises(FigureError, match="gm must be positive"):
        figures.gm(gm_log(0.0), TT, RECORD, STAGE)


# POST SCRIPTS END TO END

def test_post_bias_op(tool, tmp_path, figure):
    result = post("bias_op", write(tmp_path, tool_log(tool)), ENVIRONMENT)
    assert result.returncode == 0, result.stderr
    found = printed(result)
    figure("bias_op post on the tool's own point, tt 27 C 1.8 V",
           f"rail_err_mv {found['rail_err_mv']:.3g}, vcm_err_mv {found['vcm_err_mv']:.3g}")
    assert found["rail_err_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["vcm_err_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["tool_vmb_v"] == pytest.approx(tool["vmb"], abs=1e-5)


def test_post_gm(tool, tmp_path, figure):
    result = post("gm", write(tmp_path, gm_log(tool["gm"] * 1e6)), ENVIRONMENT)
    assert result.returncode == 0, result.stderr
    found = printed(result)
    figure("gm post on the tool's own point, tt 27 C 1.8 V", f"gm_pred_err_pp {found['gm_pred_err_pp']:.3g}")
    assert found["gm_pred_err_pp"] == pytest.approx(0.0, abs=1e-6)
    assert found["gm_dev_pct"] == pytest.approx(tool["gm_dev_pct"], abs=1e-5)


@pytest.mark.parametrize("bench", ["bias_op", "gm"])
def test_post_without_environment(bench, tool, tmp_path):
    text = tool_log(tool) if bench == "bias_op" else gm_log(tool["gm"] * 1e6)
    result = post(bench, write(tmp_path, text), {})
    assert result.returncode != 0
    assert "the run's point is not set" in result.stderr
    assert not result.stdout


# WAKE POST SCRIPT
# An approach tau ln(healthy / band) after the event enters the band of 1% of VCM.

@pytest.mark.parametrize("later", ["vcm", "vmi"])
def test_bias_wake_figures(later, tool_wake_us, tmp_path, figure):
    taus = {"vcm": 30 * NS, "vmi": 30 * NS} | {later: 45 * NS}
    write_waves(tmp_path, *(approach(HEALTHY[name], taus[name]) for name in ("vcm", "vmi")))
    found = figures.bias_wake(wake_log(), tmp_path, WAKE_POINT, RECORD, STAGE)
    expected = max(taus[name] * math.log(HEALTHY[name] / WAKE_BAND) for name in ("vcm", "vmi")) * 1e6
    figure(f"bias_wake post on a synthetic wake at {WAKE_POINT.corner}, {later} later",
           f"bias_wake_us {found['bias_wake_us']:.4f} (analytic {expected:.4f}), tool {found['tool_wake_us']:.4f} us,"
           f" bias_wake_err_pct {found['bias_wake_err_pct']:+.2f}")
    assert found["bias_wake_us"] == pytest.approx(expected, rel=1e-4)
    assert found["tool_wake_us"] == pytest.approx(tool_wake_us, rel=1e-12)
    assert found["bias_wake_err_pct"] == pytest.approx((tool_wake_us / found["bias_wake_us"] - 1) * 100, rel=1e-12)


@pytest.mark.parametrize("name", ["vcm", "vmi"])
def test_bias_wake_ends_just_outside_band(name, tmp_path):
    waves = {other: approach(HEALTHY[other], 30 * NS) for other in ("vcm", "vmi")}
    waves[name] = approach(HEALTHY[name] - 1.001 * WAKE_BAND, 30 * NS)
    write_waves(tmp_path, waves["vcm"], waves["vmi"])
    with pytest.raises(FigureError, match=f"{name}: not settled"):
        figures.bias_wake(wake_log(), tmp_path, WAKE_POINT, RECORD, STAGE)


@pytest.mark.parametrize("name", ["vcm", "vmi"])
def test_bias_wake_ends_just_inside_band(name, tmp_path):
    final = HEALTHY[name] - 0.999 * WAKE_BAND
    waves = {other: approach(HEALTHY[other], 30 * NS) for other in ("vcm", "vmi")}
    waves[name] = approach(final, 30 * NS)
    write_waves(tmp_path, waves["vcm"], waves["vmi"])
    found = figures.bias_wake(wake_log(), tmp_path, WAKE_POINT, RECORD, STAGE)
    assert found["bias_wake_us"] == pytest.approx(30e-3 * math.log(final / (0.001 * WAKE_BAND)), rel=1e-4)


def test_bias_wake_missing_waves(tmp_path):
    with pytest.raises(FigureError, match="cannot read the waveforms"):
        figures.bias_wake(wake_log(), tmp_path, WAKE_POINT, RECORD, STAGE)


def test_bias_wake_garbled_waves(tmp_path):
    write_wake(tmp_path)
    path = tmp_path / "waves.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(FigureError, match="not a number"):
        figures.bias_wake(wake_log(), tmp_path, WAKE_POINT, RECORD, STAGE)


@pytest.mark.parametrize("name", figures.SETTLE_FIGURES)
def test_bias_wake_lacks_figure(name, tmp_path):
    write_wake(tmp_path)
    text = "".join(line + "\n" for line in wake_log().splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(FigureError, match=f"missing from the log: {name}"):
        figures.bias_wake(text, tmp_path, WAKE_POINT, RECORD, STAGE)


def test_bias_wake_settled_at_event(tmp_path):
    write_waves(tmp_path, np.full(WAKE_TIME.size, HEALTHY["vcm"]), np.full(WAKE_TIME.size, HEALTHY["vmi"]))
    assert figures.bias_settle("bias_wake", wake_log(), tmp_path) == {"bias_wake_us": 0.0}
    with pytest.raises(FigureError, match="woke in 0.0 us"):
        figures.bias_wake(wake_log(), tmp_path, WAKE_POINT, RECORD, STAGE)


def test_post_bias_wake_without_environment(tmp_path):
    write_wake(tmp_path)
    result = post("bias_wake", write(tmp_path, wake_log()), {})
    assert result.returncode != 0
    assert "the run's point is not set" in result.stderr
    assert not result.stdout


def test_post_bias_wake(tool_wake_us, tmp_path):
    write_wake(tmp_path)
    result = post("bias_wake", write(tmp_path, wake_log()), ENVIRONMENT)
    assert result.returncode == 0, result.stderr
    found = printed(result)
    assert list(found) == ["bias_wake_us", "tool_wake_us", "bias_wake_err_pct"]
    assert found["bias_wake_us"] == pytest.approx(30e-3 * math.log(HEALTHY["vmi"] / WAKE_BAND), rel=1e-4)
    assert found["tool_wake_us"] == pytest.approx(tool_wake_us, rel=1e-5)
