import math

import numpy as np
import pytest

from cesia.settle import SettleError, read_waves, settle_time, settled

NS = 1e-9
VCM = 0.6
BAND = 0.01 * VCM
TAU = 10 * NS
START = 100 * NS
BUDGET = 100 * NS
END = START + 3 * BUDGET
ANALYTIC = START + TAU * math.log(VCM / BAND)
UNIFORM = np.linspace(0, END, 4001)

# Linear interpolation on the exponential is off by about h^2 / (8 tau) for a step h,
# 12.5 ps for the longest random step of 1 ns.
TOLERANCE = 25e-12


def approach(time, healthy=VCM):
    """Zero until START, then an exponential approach to the healthy value."""
    return np.where(time < START, 0.0, healthy * (1 - np.exp(-(time - START) / TAU)))


def corners(*points):
    """A piecewise linear signal through (time in ns, deviation from VCM in bands) corners."""
    time = np.array([point[0] for point in points]) * NS
    return time, VCM + BAND * np.array([point[1] for point in points])


def watch(time, values, healthy=VCM, band=BAND, start=START, budget=BUDGET):
    return settled(time, {"vcm": values}, {"vcm": healthy}, {"vcm": band}, start, budget)


def wrdata(rows):
    """Rows of numbers as ngspice's wrdata writes them, or of text as they stand."""
    return "".join("".join(f"{item: .8e} " if isinstance(item, float) else f"{item} " for item in row) + "\n"
                   for row in rows)


def write(tmp_path, text, name="waves.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ZERO HEALTHY VALUE

@pytest.mark.parametrize("sign", [1, -1])
def test_zero_healthy_value_absolute_band(sign):
    time = np.array([0.0, 100, 200, 400]) * NS
    values = sign * np.array([0.5, 0.5, 0.0, 0.0])
    assert settle_time(time, values, 0.0, 0.005, START) == pytest.approx(199 * NS)
    assert settled(time, {"vx": values}, {"vx": 0.0}, {"vx": 0.005}, START, BUDGET) == (
        pytest.approx(99 * NS), "vx")


# SETTLE INSTANT

def test_later_entry_counts():
    time, values = corners((0, -5), (100, -5), (110, 0), (120, 0), (130, 3), (140, 0), (400, 0))
    assert settle_time(time, values, VCM, BAND, START) == pytest.approx(130 * NS + 10 * NS * 2 / 3)
    assert watch(time, values)[0] == pytest.approx(30 * NS + 10 * NS * 2 / 3)


@pytest.mark.parametrize("sign", [1, -1])
def test_swing_across_band_in_one_step(sign):
    time, values = corners((0, 3 * sign), (100, 3 * sign), (110, -0.5 * sign), (400, -0.5 * sign))
    assert settle_time(time, values, VCM, BAND, START) == pytest.approx(100 * NS + 10 * NS * 2 / 3.5)


@pytest.mark.parametrize("start, instant", [(100 * NS, 106 * NS), (108 * NS, 108 * NS)],
                         ids=["entry after start", "entry before start"])
def test_start_between_samples(start, instant):
    time, values = corners((0, -5), (90, -5), (110, 0), (400, 0))
    assert settle_time(time, values, VCM, BAND, start) == pytest.approx(instant)


def test_inside_throughout():
    time, values = corners((0, 0.5), (100, -0.5), (400, 0.5))
    assert watch(time, values) == (0.0, "vcm")


# NOT SETTLED

def test_settled_around_wrong_value():
    values = approach(UNIFORM, healthy=0.55)
    assert settle_time(UNIFORM, values, 0.55, 0.0055, START) == pytest.approx(ANALYTIC, abs=TOLERANCE)
    with pytest.raises(SettleError, match="not settled"):
        settle_time(UNIFORM, values, VCM, BAND, START)
    with pytest.raises(SettleError, match="vcm: not settled"):
        watch(UNIFORM, values)


def test_never_settles():
    ringing = np.where(UNIFORM < START, 0.0, 3 * BAND * np.cos(2 * math.pi * (UNIFORM - START) / (25 * NS)))
    with pytest.raises(SettleError, match="not settled"):
        watch(UNIFORM, VCM + ringing)


def test_outside_only_at_last_point():
    values = approach(UNIFORM)
    values[-1] = VCM + 1.01 * BAND
    with pytest.raises(SettleError, match="not settled"):
        watch(UNIFORM, values)


def test_inside_at_last_point():
    values = approach(UNIFORM)
    values[-1] = VCM + 0.99 * BAND
    assert watch(UNIFORM, values)[0] == pytest.approx(ANALYTIC - START, abs=TOLERANCE)


# JUST PAST THE BAND: the last excursion peaks at 210 ns

@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_just_above_band_counts(sign):
    time, values = corners((0, -10), (100, -10), (110, 0), (200, 0), (210, 1.001 * sign), (220, 0), (400, 0))
    assert watch(time, values)[0] == pytest.approx(110 * NS + 10 * NS * 0.001 / 1.001)


@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_just_below_band_ignored(sign):
    time, values = corners((0, -10), (100, -10), (110, 0), (200, 0), (210, 0.999 * sign), (220, 0), (400, 0))
    assert watch(time, values)[0] == pytest.approx(9 * NS)


# NON-UNIFORM TIME STEPS

def random_grid(seed=2):
    steps = np.random.default_rng(seed).uniform(0.02, 1.0, 2000) * NS
    points = np.concatenate([[0.0], np.cumsum(steps)])
    return np.unique(np.concatenate([points[points < END], [START, END]]))


def test_non_uniform_steps(tmp_path, figure):
    grid = random_grid()
    after = grid[grid > ANALYTIC][0]
    assert after - ANALYTIC > 4 * TOLERANCE, "a grid point near the crossing would hide a missing interpolation"

    found = {}
    for name, time in [("uniform", UNIFORM), ("non-uniform", grid)]:
        path = write(tmp_path, wrdata(zip(time, approach(time))), f"{name}.txt")
        time, waves = read_waves(path, ["vcm"])
        found[name], _ = settled(time, waves, {"vcm": VCM}, {"vcm": BAND}, START, BUDGET)

    figure("settle of an exponential approach, tau 10 ns, into 1%",
           f"analytic {(ANALYTIC - START) / NS:.4f} ns, uniform 0.1 ns steps {found['uniform'] / NS:.4f} ns,"
           f" {grid.size - 1} random steps of 0.02 to 1 ns {found['non-uniform'] / NS:.4f} ns")
    assert found["uniform"] == pytest.approx(found["non-uniform"], abs=TOLERANCE)
    assert found["uniform"] == pytest.approx(ANALYTIC - START, abs=TOLERANCE)
    assert found["non-uniform"] == pytest.approx(ANALYTIC - START, abs=TOLERANCE)


# LATEST OF TWO SIGNALS

@pytest.mark.parametrize("later", ["vcm", "vmi"])
@pytest.mark.parametrize("order", [["vcm", "vmi"], ["vmi", "vcm"]], ids=["vcm first", "vmi first"])
def test_later_signal_named(later, order):
    time, early = corners((0, -5), (100, -5), (110, 0), (150, 0), (400, 0))
    _, late = corners((0, -5), (100, -5), (110, -5), (150, 0), (400, 0))
    waves = {name: late if name == later else early for name in order}
    healthy = {name: VCM for name in order}
    bands = {name: BAND for name in order}
    assert settled(time, waves, healthy, bands, START, BUDGET) == (pytest.approx(42 * NS), later)


def test_missing_signal():
    time, values = corners((0, -5), (100, -5), (110, 0), (400, 0))
    bands = {"vcm": BAND, "vmi": BAND}
    with pytest.raises(SettleError, match="vmi"):
        settled(time, {"vcm": values}, {"vcm": VCM, "vmi": VCM}, bands, START, BUDGET)
    with pytest.raises(SettleError, match="vmi"):
        settled(time, {"vcm": values, "vmi": values}, {"vcm": VCM}, bands, START, BUDGET)
    with pytest.raises(SettleError, match="no signals"):
        settled(time, {"vcm": values}, {"vcm": VCM}, {}, START, BUDGET)


# LIMITS OF THE RUN

@pytest.mark.parametrize("band", [0.0, -BAND, math.nan, math.inf])
def test_band_refused(band):
    with pytest.raises(SettleError, match="band"):
        settle_time(UNIFORM, approach(UNIFORM), VCM, band, START)
    with pytest.raises(SettleError, match="band"):
        watch(UNIFORM, approach(UNIFORM), band=band)


@pytest.mark.parametrize("budget", [0.0, -BUDGET, math.nan])
def test_budget_refused(budget):
    with pytest.raises(SettleError, match="budget"):
        watch(UNIFORM, approach(UNIFORM), budget=budget)


@pytest.mark.parametrize("start", [END * (1 + 1e-6), -1 * NS, math.nan], ids=["after the end", "before the run", "nan"])
def test_start_outside_run(start):
    with pytest.raises(SettleError, match="outside the run"):
        settle_time(UNIFORM, approach(UNIFORM), VCM, BAND, start)
    with pytest.raises(SettleError, match="outside the run"):
        watch(UNIFORM, approach(UNIFORM), start=start)


def test_run_just_shorter_than_three_budgets():
    with pytest.raises(SettleError, match="less than three times the budget"):
        watch(UNIFORM, approach(UNIFORM), budget=BUDGET * (1 + 1e-6))


@pytest.mark.parametrize("budget", [BUDGET * (1 - 1e-6), BUDGET], ids=["just longer", "exactly three"])
def test_run_of_three_budgets_accepted(budget):
    assert watch(UNIFORM, approach(UNIFORM), budget=budget)[0] == pytest.approx(ANALYTIC - START, abs=TOLERANCE)


def test_healthy_value_not_finite():
    with pytest.raises(SettleError, match="healthy"):
        watch(UNIFORM, approach(UNIFORM), healthy=math.nan)


# WAVEFORMS GIVEN DIRECTLY

def test_values_against_time_refused():
    with pytest.raises(SettleError, match="values against"):
        settle_time(UNIFORM, approach(UNIFORM)[:-1], VCM, BAND, START)


def test_values_not_finite_refused():
    values = approach(UNIFORM)
    values[2000] = math.nan
    with pytest.raises(SettleError, match="not finite"):
        settle_time(UNIFORM, values, VCM, BAND, START)


def test_time_not_rising_refused():
    time = UNIFORM.copy()
    time[2000] = time[1999]
    with pytest.raises(SettleError, match="time does not rise"):
        settle_time(time, approach(UNIFORM), VCM, BAND, START)


@pytest.mark.parametrize("points", [1, 0])
def test_too_few_points_refused(points):
    with pytest.raises(SettleError, match="fewer than two"):
        settle_time(UNIFORM[:points], approach(UNIFORM)[:points], VCM, BAND, 0.0)
    with pytest.raises(SettleError, match="fewer than two"):
        settled(UNIFORM[:points], {"vcm": approach(UNIFORM)[:points]}, {"vcm": VCM}, {"vcm": BAND}, 0.0, BUDGET)


# WAVEFORM FILE: VCM and VMI

GOOD = [[0.0, 0.0, 0.0, 0.0], [1e-9, 0.3, 1e-9, 0.9], [2.5e-9, 0.59, 2.5e-9, 1.2],
        [4e-9, 0.6, 4e-9, 1.201], [7e-9, 0.6, 7e-9, 1.2]]


def replaced(row, column, item):
    def edit(rows):
        rows[row][column] = item
        return rows
    return edit


def repeated_time(rows):
    rows[3][0] = rows[3][2] = rows[2][0]
    return rows


# Edits of the good rows, and the error each must raise
BROKEN = {
    "missing column": (lambda rows: rows[:2] + [rows[2][:3]] + rows[3:], "has 3 columns, not 4"),
    "vector missing": (lambda rows: [row[:2] for row in rows], "has 2 columns, not 4"),
    "garbled number": (replaced(2, 1, "5.9x000000e-01"), "not a number"),
    "digit separator": (replaced(2, 1, "5.9_0000000e-01"), "not a number"),
    "header line": (lambda rows: [["time", "v(vcm)", "time", "v(vmi)"]] + rows, "not a number"),
    "nan": (replaced(2, 3, "nan"), "not finite"),
    "infinity": (replaced(2, 3, "-inf"), "not finite"),
    "overflow": (replaced(2, 3, "1.0e+999"), "not finite"),
    "time repeats": (repeated_time, "time does not rise"),
    "time falls": (lambda rows: [rows[0], rows[2], rows[1], *rows[3:]], "time does not rise"),
    "time columns differ": (replaced(2, 2, 2.50000001e-9), "time columns of vcm and vmi differ"),
    "one point": (lambda rows: rows[:1], "fewer than two"),
    "empty file": (lambda rows: [], "fewer than two"),
}


def test_good_waves(tmp_path):
    time, waves = read_waves(write(tmp_path, wrdata(GOOD)), ["vcm", "vmi"])
    assert list(waves) == ["vcm", "vmi"]
    assert time == pytest.approx([row[0] for row in GOOD], rel=1e-8)
    assert waves["vcm"] == pytest.approx([row[1] for row in GOOD], rel=1e-8)
    assert waves["vmi"] == pytest.approx([row[3] for row in GOOD], rel=1e-8)


def test_blank_lines_skipped(tmp_path):
    time, _ = read_waves(write(tmp_path, "\n" + wrdata(GOOD) + "\n\n"), ["vcm", "vmi"])
    assert time.size == len(GOOD)


@pytest.mark.parametrize("fault", BROKEN)
def test_broken_waves(fault, tmp_path):
    edit, message = BROKEN[fault]
    text = wrdata(edit([list(row) for row in GOOD]))
    assert text != wrdata(GOOD)
    with pytest.raises(SettleError, match=message):
        read_waves(write(tmp_path, text), ["vcm", "vmi"])


@pytest.mark.parametrize("blank, line", [(0, 3), (1, 4)], ids=["no blank line", "blank line first"])
def test_short_row_named_by_line(blank, line, tmp_path):
    rows = [list(row) for row in GOOD]
    rows[2] = rows[2][:3]
    with pytest.raises(SettleError, match=f"line {line} has 3 columns, not 4"):
        read_waves(write(tmp_path, "\n" * blank + wrdata(rows)), ["vcm", "vmi"])


def test_more_vectors_named_than_written(tmp_path):
    with pytest.raises(SettleError, match="has 4 columns, not 6"):
        read_waves(write(tmp_path, wrdata(GOOD)), ["vcm", "vmi", "vpg"])


@pytest.mark.parametrize("names", [[], ["vcm", "vcm"]], ids=["none", "twice"])
def test_vector_names_refused(names, tmp_path):
    with pytest.raises(SettleError, match="named"):
        read_waves(write(tmp_path, wrdata(GOOD)), names)


def test_missing_waves(tmp_path):
    with pytest.raises(SettleError, match="cannot read"):
        read_waves(tmp_path / "none.txt", ["vcm", "vmi"])
