import math
import re
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cesia import bias, numeric, ota, spec
from cesia.__main__ import main
from cesia.annotate import annotate, driver_sizes, gain_stage_sizes
from cesia.bias import Mos
from cesia.kit import SizeError
from cesia.sizes import read_bias, read_ota, read_record, write_ota

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "design/ota.toml"
BIAS = ROOT / "design/cgm_bias.toml"
STAGE = ROOT / "design/inv_pair.toml"
LIMITS = ROOT / "signoff/ota.limits.toml"
COMMAND = "python -m cesia size ota"
TT = spec.Point("tt", "tt", 27, 1.8, "nominal")

# the two-pole case of finding 1: an ideal 180 uS stage into 0.4 pF, then 1.2 mS and 139 uS into 1.1 pF
HAND = dict(gm1=180e-6, g1=0.0, c1=0.4e-12, gm2=1.2e-3, g2=139e-6, c2=1.1e-12)
HAND_CROSSOVER = (105e6, 115e6)
HAND_MARGIN = (9.0, 15.0)

BROKEN = {
    "garbled": (r"^a_cmrs = ", "a_cmrs = = ", "does not parse"),
    "no gain stage": (r"^\[gain_stage\].*\n", "", r"the \[gain_stage\] table is missing"),
    "two numbers": (r"^main_n = .*$", "main_n = [8, 4]", r"'main_n' must be \[fingers, finger width, length\]"),
    "untabulated length": (r"^cascode_n = \[(\d+), 4, 0.5\]$", r"cascode_n = [\1, 4, 0.45]",
                           "length 0.45 um is not tabulated"),
    "unknown device": (r"^(rail_cap = .*)$", r"\1\nnokit = [1, 2, 0.15]", "unknown devices nokit"),
    "no compensation": (r"^\[compensation\](.*\n)+", "", r"the \[compensation\] table is missing"),
    "MIM too large": (r"^(\[compensation\].*\n)width = \S+", r"\g<1>width = 30.5", "outside 2 um to 30 um"),
    "untabulated resistor width": (r"^resistor_width = \S+", "resistor_width = 2.84",
                                   "resistor width 2.84 um is not drawn"),
}


@pytest.fixture(scope="module")
def design():
    return read_ota(RECORD)


@pytest.fixture(scope="module")
def bias_design():
    return read_bias(BIAS, STAGE)


@pytest.fixture(scope="module")
def tt_budget(design, bias_design):
    return ota.corner_budget(design, bias_design, TT)


# TWO-POLE HAND CASE

def hand_crossover(gm1, c1, gm2, g2, c2):
    """Where |A| = 1 for an ideal first stage: w^4 C1^2 C2^2 + w^2 C1^2 g2^2 - (gm1 gm2)^2 = 0."""
    a, b, c = (c1 * c2) ** 2, (c1 * g2) ** 2, -(gm1 * gm2) ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return omega / (2 * math.pi), 90 - math.degrees(math.atan(omega * c2 / g2))


def test_two_pole_hand_case(figure):
    frequency, margin = ota.crossover(ota.FREQUENCIES, ota.response(**HAND))
    figure("two-pole hand case of finding 1", f"{frequency / 1e6:.1f} MHz, {margin:.1f} deg")
    assert HAND_CROSSOVER[0] < frequency < HAND_CROSSOVER[1]
    assert HAND_MARGIN[0] < margin < HAND_MARGIN[1]
    expected, expected_margin = hand_crossover(HAND["gm1"], HAND["c1"], HAND["gm2"], HAND["g2"], HAND["c2"])
    assert frequency == pytest.approx(expected, rel=0.005)
    assert margin == pytest.approx(expected_margin, abs=0.2)


def test_miller_formulas_by_hand():
    # p2 = gm2 Cc / (C1 C2 + Cc (C1 + C2)): 1.9 mS, 2 pF, 0.5 pF and 1.2 pF give 3.8e-15 / 4.0e-24 rad/s
    assert ota.second_pole(1.9e-3, 0.5e-12, 1.2e-12, 2e-12) == pytest.approx(3.8e-15 / 4.0e-24 / (2 * math.pi))
    # the zero moves from the right half plane to the left as Rz passes 1/gm2
    assert ota.nulling_zero(2e-3, 1e-12, 0.0) == pytest.approx(1 / (2 * math.pi * 1e-12 * 500))
    assert ota.nulling_zero(2e-3, 1e-12, 1000.0) == pytest.approx(-1 / (2 * math.pi * 1e-12 * 500))
    assert ota.nulling_zero(2e-3, 1e-12, 500.0) == math.inf


def test_response_follows_formulas_with_miller():
    """A stage of 300 uS bridged by 3 pF crosses near gm / (2 pi Cc), with Rz at 1/gm2 leaving p2 alone."""
    gm1, cc = 300e-6, 3e-12
    gain = ota.response(gm1, 1e-7, 0.4e-12, 1.9e-3, 150e-6, 1.2e-12, cc, 1 / 1.9e-3)
    frequency, margin = ota.crossover(ota.FREQUENCIES, gain)
    gbw = gm1 / (2 * math.pi * cc)
    p2 = ota.second_pole(1.9e-3, 0.4e-12, 1.2e-12, cc)
    assert frequency == pytest.approx(gbw, rel=0.1)
    assert margin == pytest.approx(90 - math.degrees(math.atan(frequency / p2)), abs=3)


def test_cmrs_gain_and_pole():
    bare = ota.response(**HAND, a_cmrs=1.0)
    loaded = ota.response(**HAND, a_cmrs=3.0, cmrs_pole=225e6)
    assert abs(loaded[0] / bare[0]) == pytest.approx(3.0, rel=1e-6)
    index = np.searchsorted(ota.FREQUENCIES, 225e6)
    lag = np.degrees(np.angle(loaded[index] / bare[index]))
    assert lag == pytest.approx(-math.degrees(math.atan(ota.FREQUENCIES[index] / 225e6)), abs=1e-6)


@pytest.mark.parametrize("values, words", [
    ((np.array([1.0, 2.0]), np.array([1.0, np.nan])), "not finite"),
    ((np.array([2.0, 1.0]), np.array([10.0, 0.1])), "do not rise"),
    ((np.array([1.0, 2.0]), np.array([10.0, 5.0])), "does not fall through 1"),
    ((np.array([1.0]), np.array([10.0])), "two frequencies"),
    ((np.array([1.0, 2.0, 3.0]), np.array([10.0, 0.1])), "two frequencies"),
])
def test_crossover_refuses(values, words):
    with pytest.raises(ota.ResponseError, match=words):
        ota.crossover(*values)


def test_crossover_takes_the_first_fall():
    frequencies = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    gain = np.array([10.0, 0.5, 2.0, 0.5, 0.1], dtype=complex)
    frequency, _ = ota.crossover(frequencies, gain)
    assert 1.0 < frequency < 2.0


# LIMITS OF ONE CORNER

def test_tt_is_in_range(tt_budget):
    assert ota.problems(tt_budget) == []


@pytest.mark.parametrize("imbalance, count", [(ota.BALANCE_LIMIT + 0.01, 1), (ota.BALANCE_LIMIT - 0.01, 0),
                                              (-ota.BALANCE_LIMIT - 0.01, 1), (-ota.BALANCE_LIMIT + 0.01, 0)])
def test_imbalance_just_past(tt_budget, imbalance, count):
    budget = replace(tt_budget, gain=replace(tt_budget.gain, imbalance=imbalance))
    found = ota.problems(budget)
    assert len(found) == count, found
    assert all("does not balance within" in line for line in found)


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
    budget = replace(tt_budget, gain=replace(tt_budget.gain, drops=drops, imbalance=math.nan))
    found = ota.problems(budget)
    assert any("pbias_top has no solved |VDS|" in line for line in found), found
    assert any("imbalance is not solved" in line for line in found), found


def test_driver_headroom_just_past(tt_budget):
    least = tt_budget.least_drop[2]
    low = replace(tt_budget, driver=replace(tt_budget.driver, trip=least - 1e-4))
    assert [line for line in ota.problems(low) if "driver_n" in line]
    fine = replace(tt_budget, driver=replace(tt_budget.driver, trip=least + 1e-4))
    assert not [line for line in ota.problems(fine) if "driver_n" in line]


class Drops:
    def __init__(self, drops):
        self.drops = drops


@pytest.mark.parametrize("first, second", [(0.10, 0.09), (0.09, 0.10)])
def test_least_in_both_orders(first, second):
    conditions = [(TT, None, None), (replace(TT, corner="ff_cold"), None, None)]
    least, where = ota._least([Drops({"main_n": first}), Drops({"main_n": second})], conditions)
    assert least == pytest.approx(0.09 / bias.thermal_voltage(27))
    assert where == ("main_n at ff_cold" if second < first else "main_n at tt")


@pytest.mark.parametrize("order", [(1.05, 0.95), (0.95, 1.05)])
def test_centred_in_both_orders(order):
    class Point:
        def __init__(self, ratio):
            self.up, self.down = ratio, 1.0
    passes = ota._centred([Point(order[0]), Point(order[1])], 10)
    assert passes == pytest.approx(10 / math.sqrt(1.05 * 0.95))


# ROOT FINDERS: the same answer as the plain bisection, bit for bit

ROOTS = np.array([0.0, 1e-9, 0.3, 0.75 - 1e-12, 0.75, 0.75 + 1e-12, 0.75 + 1.5 / 2 ** 22, 1.2, 1.5, 2.0, -1.0])
MEMOS = ("_gain_point", "_driver_point", "_nbias_branch", "_pbias_branch")


def rising(values, index):
    return np.exp(3 * values) - np.exp(3 * ROOTS[index])


def bisected(function, size):
    every = np.arange(size)
    return numeric.root(lambda value: function(value, every), np.zeros(size), np.full(size, 1.5), ota.BISECTIONS)


def plain_bisection(function, guess, low, high, steps=ota.BISECTIONS, tries=None):
    guess, low, high = np.broadcast_arrays(guess, low, high)
    every = np.arange(guess.size)
    return numeric.root(lambda value: function(value, every), low.ravel(), high.ravel(), steps).reshape(guess.shape)


@pytest.fixture
def fresh_memos():
    for name in MEMOS:
        getattr(ota, name).cache_clear()
    yield
    for name in MEMOS:
        getattr(ota, name).cache_clear()


@pytest.mark.parametrize("offset", [0.0, 1e-7, -1e-7, 0.1, -0.1, 5.0, -5.0, math.nan])
def test_guessed_root_is_the_bisection(offset):
    found = ota._guessed_root(rising, ROOTS + offset, 0.0, 1.5)
    assert np.array_equal(found, bisected(rising, ROOTS.size))


@pytest.mark.parametrize("tries", [0, 1])
def test_guessed_root_falls_back_to_the_bisection(tries):
    found = ota._guessed_root(rising, ROOTS + 0.1, 0.0, 1.5, tries=tries)
    assert np.array_equal(found, bisected(rising, ROOTS.size))


def test_guessed_root_without_a_function():
    def unknown(values, index):
        return np.full(values.shape, math.nan)

    found = ota._guessed_root(unknown, ROOTS, 0.0, 1.5)
    assert np.array_equal(found, bisected(unknown, ROOTS.size))


@pytest.mark.parametrize("second", [lambda index: np.exp(3 * ROOTS[index]), lambda index: math.nan])
def test_balance_is_the_bisection(second):
    def currents(values, index):
        return np.exp(3 * values), second(index)

    found = ota._balance(currents, 0.0, np.full(ROOTS.size, 1.5))
    assert np.array_equal(found, bisected(lambda values, index: np.subtract(*currents(values, index)), ROOTS.size))


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_gain_point_is_the_plain_bisection(corner, design, bias_design, fresh_memos, monkeypatch):
    point = next(item for item in spec.corner_points(LIMITS) if item.corner == corner)
    (row,) = bias.solve_points(bias_design, [point])
    driver = ota.driver_point(design.driver, point.process, point.temp, point.vdd, row["vpg"])
    conditions = (point.process, point.temp, point.vdd, row["vpg"], row["vcm"], driver.trip)
    quick = ota.gain_point(design.gain, *conditions)
    for name in MEMOS:
        getattr(ota, name).cache_clear()
    monkeypatch.setattr(ota, "_guessed_root", plain_bisection)
    assert repr(ota.gain_point(design.gain, *conditions)) == repr(quick)


def test_memo_hands_out_copies(design, bias_design):
    first = ota.corner_budget(design, bias_design, TT)
    first.gain.drops["main_n"] = 0.0
    assert ota.corner_budget(design, bias_design, TT).gain.drops["main_n"] > 0.0


# THE COMMITTED DESIGN AT EVERY CORNER

@pytest.fixture(scope="module")
def corner_budgets(design, bias_design):
    return ota.budgets(design, bias_design, spec.corner_points(LIMITS))


def test_headroom_at_every_corner(corner_budgets):
    found = [line for budget in corner_budgets for line in ota.problems(budget) if "does not balance" not in line]
    assert found == []


@pytest.mark.xfail(strict=True, reason="listed miss: the gain stage does not balance within the output CMFB's"
                   " 5% at ss_cold, ff_cold, ff_hot and fs_cold (cesia:ota_sizing:gain_balance)")
def test_balance_at_every_corner(corner_budgets):
    found = [line for budget in corner_budgets for line in ota.problems(budget)]
    assert found == []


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

    # the listed miss of the gain stage's balance is the command's only complaint
    problems = output.err.splitlines()
    assert len(problems) == 4 and all("does not balance" in line for line in problems), problems
    assert code == 1


@pytest.mark.parametrize("pattern, replacement, words", [
    (r"^count = \d+$", "count = = 2", "does not parse"),
    (r"^units = .*\n", "", "driver.units: 19 in the record, missing written"),
    (r"^resistor_length = \S+", "resistor_length = 6.32",
     "compensation.resistor_length: 6.31 in the record, 6.32 written"),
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


def test_driver_unit_is_the_replica_unit(design, bias_design):
    assert design.driver.unit == bias_design.unit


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


@pytest.mark.parametrize("cell, sizes", [("gain_stage", gain_stage_sizes), ("driver", driver_sizes)])
def test_schematic_carries_the_record(design, cell, sizes):
    text = (ROOT / f"xschem/{cell}.sch").read_text()
    assert annotate(text, sizes(design)) == text


def test_untabulated_size_refused(design, bias_design):
    (row,) = bias.solve_points(bias_design, [TT])
    stage = replace(design.gain, main_n=Mos(design.gain.main_n.fingers, 3.0, 0.15))
    with pytest.raises(SizeError, match="finger width 3 um is not tabulated"):
        ota.gain_point(stage, "tt", 27, 1.8, row["vpg"], row["vcm"], row["vcm"])
