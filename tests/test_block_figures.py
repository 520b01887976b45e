import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cesia import figures
from cesia.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
BENCH = "ota_ramp_slow"
US = 1e-6
# the ramp bench's healthy values and event, and a run as long as the bench's in steps of 5 ns
HEALTHY = {"vd": -0.2, "cm": 0.6012}
BANDS = {"vd": figures.DIFFERENTIAL_BAND, "cm": 0.01 * HEALTHY["cm"]}
EVENT = 100 * US
TIME = np.linspace(0, EVENT + 15.1 * US, 23021)
TAU = 0.5 * US


def ramp_log(vd=HEALTHY["vd"], vcm=HEALTHY["cm"]):
    return f"Circuit: * ota_ramp_slow\nhealthy_vd_v = {vd!r}\nhealthy_vcm_v = {vcm!r}\nevent_s = {EVENT!r}\n"


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def post(log):
    variables = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "cesia.figures", BENCH, str(log)], cwd=ROOT,
                          env=variables, capture_output=True, text=True, timeout=120)


def approach(final, tau, begin=EVENT):
    """Zero until begin, then an exponential approach to final."""
    return np.where(TIME < begin, 0.0, final * (1 - np.exp(-(TIME - begin) / tau)))


def entry(final, name, tau):
    """Time after the event at which an approach from zero to final, between zero and the healthy
    value, enters the band."""
    return tau * math.log(abs(final) / (BANDS[name] - abs(final - HEALTHY[name])))


def off(name, fraction):
    """The healthy value moved toward zero by a fraction of its band."""
    return HEALTHY[name] - math.copysign(fraction * BANDS[name], HEALTHY[name])


def write_waves(folder, vd, cm, time=TIME):
    """VOP and VOM as wrdata writes them with numdgt at 15: a time and a value column each."""
    vop, vom = cm + vd / 2, cm - vd / 2
    (folder / "waves.txt").write_text("".join(f" {t:.15e}  {a:.15e}  {t:.15e}  {b:.15e} \n"
                                              for t, a, b in zip(time, vop, vom)))


def write_ramp(folder):
    write_waves(folder, approach(HEALTHY["vd"], TAU), approach(HEALTHY["cm"], TAU))


# SETTLE INSTANT

@pytest.mark.parametrize("later", ["vd", "cm"])
def test_ramp_settles_at_later_entry(later, tmp_path, figure):
    taus = {"vd": TAU, "cm": TAU} | {later: 0.8 * US}
    write_waves(tmp_path, approach(HEALTHY["vd"], taus["vd"]), approach(HEALTHY["cm"], taus["cm"]))
    found = figures.block_settle(BENCH, ramp_log(), tmp_path)
    expected = max(entry(HEALTHY[name], name, taus[name]) for name in taus) / US
    figure(f"ota_ramp_slow post on a synthetic ramp, {later} later",
           f"settled_us {found['settled_us']:.4f} (analytic {expected:.4f})")
    assert list(found) == ["settled_us"]
    assert found["settled_us"] == pytest.approx(expected, rel=1e-4)


def test_settled_before_event(tmp_path):
    write_waves(tmp_path, approach(HEALTHY["vd"], TAU, 50 * US), approach(HEALTHY["cm"], TAU, 50 * US))
    assert figures.block_settle(BENCH, ramp_log(), tmp_path) == {"settled_us": 0.0}


@pytest.mark.parametrize("name", ["vd", "cm"])
def test_ends_just_outside_band(name, tmp_path):
    finals = HEALTHY | {name: off(name, 1.001)}
    write_waves(tmp_path, approach(finals["vd"], TAU), approach(finals["cm"], TAU))
    with pytest.raises(FigureError, match=f"{name}: not settled"):
        figures.block_settle(BENCH, ramp_log(), tmp_path)


@pytest.mark.parametrize("name", ["vd", "cm"])
def test_ends_just_inside_band(name, tmp_path):
    finals = HEALTHY | {name: off(name, 0.999)}
    write_waves(tmp_path, approach(finals["vd"], TAU), approach(finals["cm"], TAU))
    found = figures.block_settle(BENCH, ramp_log(), tmp_path)
    assert found["settled_us"] == pytest.approx(entry(finals[name], name, TAU) / US, rel=1e-4)


# A kick of the same time constant away from the healthy value adds to what is left of the step.
@pytest.mark.parametrize("name", ["vd", "cm"])
def test_later_entry_counts(name, tmp_path):
    kick, size = EVENT + 4 * US, 4 * BANDS[name]
    waves = {other: approach(HEALTHY[other], TAU) for other in HEALTHY}
    waves[name] = waves[name] - math.copysign(size, HEALTHY[name]) * np.where(
        TIME < kick, 0.0, np.exp(-(TIME - kick) / TAU))
    write_waves(tmp_path, waves["vd"], waves["cm"])
    left = abs(HEALTHY[name]) * math.exp(-(kick - EVENT) / TAU) + size
    expected = (kick - EVENT + TAU * math.log(left / BANDS[name])) / US
    found = figures.block_settle(BENCH, ramp_log(), tmp_path)
    assert found["settled_us"] == pytest.approx(expected, rel=1e-4)


def test_run_shorter_than_three_budgets(tmp_path):
    short = TIME <= EVENT + 14.9 * US
    write_waves(tmp_path, approach(HEALTHY["vd"], TAU)[short], approach(HEALTHY["cm"], TAU)[short], TIME[short])
    with pytest.raises(FigureError, match="less than three times the budget"):
        figures.block_settle(BENCH, ramp_log(), tmp_path)


# MISSING OR GARBLED INPUTS

def test_missing_waves(tmp_path):
    with pytest.raises(FigureError, match="cannot read the waveforms"):
        figures.block_settle(BENCH, ramp_log(), tmp_path)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("e-", "x-", 1), "not a number"),
    (lambda text: text.replace(" \n", " 0.0 \n", 1), "line 1 has 5 columns, not 4"),
], ids=["word", "columns"])
def test_garbled_waves(garble, message, tmp_path):
    write_ramp(tmp_path)
    path = tmp_path / "waves.txt"
    path.write_text(garble(path.read_text()))
    with pytest.raises(FigureError, match=message):
        figures.block_settle(BENCH, ramp_log(), tmp_path)


@pytest.mark.parametrize("name", figures.BLOCK_SETTLE_FIGURES)
def test_lacks_figure(name, tmp_path):
    write_ramp(tmp_path)
    text = "".join(line + "\n" for line in ramp_log().splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(FigureError, match=f"missing from the log: {name}"):
        figures.block_settle(BENCH, text, tmp_path)


@pytest.mark.parametrize("name", figures.BLOCK_SETTLE_FIGURES)
def test_figure_not_a_number(name, tmp_path):
    write_ramp(tmp_path)
    text = "".join(f"{name} = abc\n" if line.startswith(f"{name} =") else line + "\n"
                   for line in ramp_log().splitlines())
    with pytest.raises(FigureError, match=f"{name}: 'abc' is not a number"):
        figures.block_settle(BENCH, text, tmp_path)


def test_figure_printed_twice(tmp_path):
    write_ramp(tmp_path)
    with pytest.raises(FigureError, match="event_s is printed twice"):
        figures.block_settle(BENCH, ramp_log() + f"event_s = {EVENT!r}\n", tmp_path)


@pytest.mark.parametrize("vcm", [0.0, -0.6])
def test_healthy_vcm_not_positive(vcm, tmp_path):
    write_ramp(tmp_path)
    with pytest.raises(FigureError, match="healthy VCM must be positive"):
        figures.block_settle(BENCH, ramp_log(vcm=vcm), tmp_path)


# POST SCRIPT END TO END

def test_post_ramp(tmp_path):
    write_ramp(tmp_path)
    result = post(write(tmp_path, ramp_log()))
    assert result.returncode == 0, result.stderr
    (line,) = result.stdout.splitlines()
    name, value = line.split(" = ")
    assert name == "settled_us"
    assert float(value) == pytest.approx(entry(HEALTHY["vd"], "vd", TAU) / US, rel=1e-4)


def test_post_garbled_waves(tmp_path):
    write_ramp(tmp_path)
    path = tmp_path / "waves.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    result = post(write(tmp_path, ramp_log()))
    assert result.returncode == 1
    assert "not a number" in result.stderr
    assert not result.stdout


def test_post_unreadable_log(tmp_path):
    write_ramp(tmp_path)
    result = post(tmp_path / "run.log")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert not result.stdout
