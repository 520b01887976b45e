import math
import re
import time
from dataclasses import replace
from pathlib import Path

import pytest

from cesia import ota, spec
from cesia.__main__ import main
from cesia.annotate import annotate, cmfb_sizes, cmrs_sizes, driver_sizes, gain_stage_sizes
from cesia.kit import SizeError
from cesia.sizes import read_ota, read_record, write_ota

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "design/ota.toml"
BIAS = ROOT / "design/cgm_bias.toml"
STAGE = ROOT / "design/inv_pair.toml"
LIMITS = ROOT / "signoff/ota.limits.toml"
COMMAND = "python -m cesia size ota"
TT = spec.Point("tt", "tt", 27, 1.8, "nominal")

# LISTED MISSES of the committed design, in the order the sizing prints them
MISSES = ["ss_cold: stage_pass has 78 mV across it, under 4 UT (80 mV)",
          "ss, -40 C, 1.62 V: output common mode +10.43 mV off VCM (+1.56%, limit 1%)",
          "ss, -40 C, 1.62 V: CMFB adds 94% of the stage's current, under 1.2 x 120%",
          "ff_hot: cascode_p has 133 mV across it, under 4 UT (137 mV)"]

BROKEN = {
    "garbled": (r"^load_units = ", "load_units = = ", "does not parse"),
    "no gain stage": (r"^\[gain_stage\].*\n", "", r"the \[gain_stage\] table is missing"),
    "two numbers": (r"^main_n = .*$", "main_n = [8, 4]", r"'main_n' must be \[fingers, finger width, length\]"),
    "untabulated length": (r"^cascode_n = \[(\d+), 4, 0.5\]$", r"cascode_n = [\1, 4, 0.45]",
                           "length 0.45 um is not tabulated"),
    "unknown device": (r"^(pbias_top = .*)$", r"\1\nnokit = [1, 2, 0.15]", "unknown devices nokit"),
    "no compensation": (r"^\[compensation\](.*\n)+", "", r"the \[compensation\] table is missing"),
    "MIM too large": (r"^(\[compensation\].*\n)width = \S+", r"\g<1>width = 30.5", "outside 2 um to 30 um"),
    "untabulated resistor width": (r"^resistor_width = \S+", "resistor_width = 2.84",
                                   "resistor width 2.84 um is not drawn"),
}


@pytest.fixture(scope="module")
def tt_budget(design, bias_design):
    return ota.corner_budget(design, bias_design, TT)


# LIMITS OF ONE CORNER

def test_tt_is_in_range(tt_budget):
    assert ota.problems(tt_budget) == []


@pytest.mark.parametrize("crossover, count", [(48.1e6, 0), (47.9e6, 1)])
def test_crossover_just_past(tt_budget, crossover, count):
    found = ota.problems(replace(tt_budget, crossover=crossover))
    assert len(found) == count, found
    assert all(line.startswith("tt: the Miller loop crosses at 47.9 MHz") for line in found), found


@pytest.mark.parametrize("margin, count", [(58.1, 0), (57.9, 1)])
def test_phase_margin_just_past(tt_budget, margin, count):
    found = ota.problems(replace(tt_budget, phase_margin=margin))
    assert len(found) == count, found
    assert all(line.startswith("tt: the Miller loop's margin is 57.9 deg") for line in found), found


@pytest.mark.parametrize("device", ["main_n", "cascode_p", "stage_pass"])
@pytest.mark.parametrize("step, count", [(-1e-4, 1), (1e-4, 0)])
def test_headroom_just_past(tt_budget, device, step, count):
    least = tt_budget.least_drop[2]
    drops = dict(tt_budget.gain.drops) | {device: least + step}
    budget = replace(tt_budget, gain=replace(tt_budget.gain, drops=drops))
    found = ota.problems(budget)
    assert len(found) == count, found
    assert all(device in line for line in found)


def test_unsolved_figures_are_problems(tt_budget):
    drops = dict(tt_budget.gain.drops) | {"pbias_top": math.nan}
    budget = replace(tt_budget, gain=replace(tt_budget.gain, drops=drops), phase_margin=math.nan)
    found = ota.problems(budget)
    assert any("pbias_top has no solved |VDS|" in line for line in found), found
    assert any("the Miller loop's margin is nan deg" in line for line in found), found


def test_driver_headroom_just_past(tt_budget):
    least = tt_budget.least_drop[2]
    low = replace(tt_budget, driver=replace(tt_budget.driver, trip=least - 1e-4))
    assert [line for line in ota.problems(low) if "driver_n" in line]
    fine = replace(tt_budget, driver=replace(tt_budget.driver, trip=least + 1e-4))
    assert not [line for line in ota.problems(fine) if "driver_n" in line]


def test_memo_hands_out_copies(design, bias_design):
    first = ota.corner_budget(design, bias_design, TT)
    first.gain.drops["main_n"] = 0.0
    assert ota.corner_budget(design, bias_design, TT).gain.drops["main_n"] > 0.0


# THE COMMITTED DESIGN AT EVERY CORNER

@pytest.fixture(scope="module")
def corner_budgets(design, bias_design):
    return ota.budgets(design, bias_design, spec.corner_points(LIMITS))


def every_problem(corner_budgets):
    return [line for budget in corner_budgets for line in ota.problems(budget)]


@pytest.mark.xfail(strict=True, reason="listed misses: stage_pass at ss_cold (78 mV, under 4 UT) and cascode_p"
                   " at ff_hot (133 mV, under 137 mV)")
def test_headroom_at_every_corner(corner_budgets):
    assert [line for line in every_problem(corner_budgets) if "across it" in line or "no solved" in line] == []


@pytest.mark.xfail(strict=True, reason="listed miss: the output CMFB adds 94% of the stage's current at ss_cold,"
                   " under 1.2 x 120%")
def test_cmfb_range_at_every_corner(corner_budgets):
    found = [line for line in every_problem(corner_budgets) if "CMFB adds" in line or "CMFB takes away" in line]
    assert found == []


def test_only_the_listed_misses(corner_budgets):
    assert every_problem(corner_budgets) == MISSES


def test_predicted_rows_hold(corner_budgets, figure):
    """The specification's limits on gain, GBW and phase margin against the tool's prediction."""
    gain = spec.row("dc_gain", LIMITS)["min"]
    gbw = spec.row("gbw", LIMITS)["min"]
    margin = spec.row("phase_margin", LIMITS)["min"]
    least = {name: min(corner_budgets, key=key) for name, key in (
        ("gain", lambda budget: budget.total_db), ("gbw", lambda budget: budget.crossover),
        ("margin", lambda budget: budget.phase_margin))}
    figure("OTA prediction, least over the corners",
           f"gain {least['gain'].total_db:.1f} dB at {least['gain'].point.corner}, crossover"
           f" {least['gbw'].crossover / 1e6:.1f} MHz at {least['gbw'].point.corner}, phase margin"
           f" {least['margin'].phase_margin:.1f} deg at {least['margin'].point.corner}")
    assert least["gain"].total_db >= gain
    assert least["gbw"].crossover >= gbw * 1e6
    assert least["margin"].phase_margin >= margin


# RECORD

def fields(path):
    """Every value of a size record under its dotted name, each as written."""
    found = {}

    def walk(table, prefix):
        for key, value in table.items():
            if isinstance(value, dict):
                walk(value, f"{prefix}{key}.")
            else:
                found[prefix + key] = repr(value)

    walk(read_record(path), "")
    return found


def record_differences(expected, written):
    expected, written = fields(expected), fields(written)
    return [f"{name}: {expected.get(name, 'missing')} in the record, {written.get(name, 'missing')} written"
            for name in sorted(expected.keys() | written.keys()) if expected.get(name) != written.get(name)]


def test_record_says_who_wrote_it():
    assert RECORD.read_text().splitlines()[0] == f"# written by {COMMAND}"


def test_record_is_current(tmp_path, capsys, figure):
    written = tmp_path / "ota.toml"
    start = time.monotonic()
    code = main(["size", "ota", "--bias", str(BIAS), "--input-stage", str(STAGE), "--limits", str(LIMITS),
                 "--record", str(written)])
    seconds = time.monotonic() - start
    output = capsys.readouterr()
    kept = next(line for line in output.out.splitlines() if line.startswith("size ota: Cc"))
    figure("OTA sizing from design/cgm_bias.toml", f"{seconds:.1f} s; {kept}")
    assert record_differences(RECORD, written) == [], output.out
    assert written.read_bytes() == RECORD.read_bytes()

    # the listed misses are the command's only complaints
    assert output.err.splitlines() == [f"size ota: {line}" for line in MISSES]
    assert code == 1


@pytest.mark.parametrize("pattern, replacement, words", [
    (r"^count = \d+$", "count = = 2", "does not parse"),
    (r"^units = .*\n", "", "driver.units: 19 in the record, missing written"),
    (r"^resistor_length = \S+", "resistor_length = 6.32",
     "compensation.resistor_length: 10.91 in the record, 6.32 written"),
])
def test_record_comparison_fails(pattern, replacement, words, tmp_path):
    text = RECORD.read_text()
    broken, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    assert count == 1
    (tmp_path / "ota.toml").write_text(broken)
    try:
        found = record_differences(RECORD, tmp_path / "ota.toml")
    except SizeError as error:
        found = [str(error)]
    assert len(found) == 1 and words in found[0], found


def test_write_and_read_back(design, tmp_path):
    write_ota(design, tmp_path / "ota.toml", COMMAND)
    assert read_ota(tmp_path / "ota.toml") == design


def test_missing_record(tmp_path):
    with pytest.raises(SizeError, match="cannot read the size record"):
        read_ota(tmp_path / "none.toml")


@pytest.mark.parametrize("case", BROKEN)
def test_broken_record(case, tmp_path):
    pattern, replacement, refusal = BROKEN[case]
    text = RECORD.read_text()
    broken, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    assert count == 1, case
    (tmp_path / "ota.toml").write_text(broken)
    with pytest.raises(SizeError, match=refusal):
        read_ota(tmp_path / "ota.toml")


@pytest.mark.parametrize("cell, sizes", [("gain_stage", gain_stage_sizes), ("driver", driver_sizes),
                                         ("cmrs", cmrs_sizes), ("cmfb", cmfb_sizes)])
def test_schematic_carries_the_record(design, cell, sizes):
    text = (ROOT / f"xschem/{cell}.sch").read_text()
    assert annotate(text, sizes(design)) == text

