from pathlib import Path

import numpy as np
import pytest

from cesia import equilibria, spec
from cesia.equilibria import RAIL, EquilibriumError, Transfer, find, let_go
from cesia.sizes import read_bias

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "design/cgm_bias.toml"
STAGE = ROOT / "design/inv_pair.toml"
LIMITS = ROOT / "signoff/ota.limits.toml"
VDD = 1.8
FORCED = np.round(np.arange(VDD, -0.0025, -0.005), 9)
CURRENT = 1e-4 * (1 - FORCED / VDD)
THRESHOLD = 1e-6               # start-up sinks, A
HYSTERESIS = 2e-6
BOTH = THRESHOLD + HYSTERESIS


@pytest.fixture(scope="module")
def design():
    return read_bias(RECORD, STAGE)


def step(at, high=VDD, low=0.0):
    """An amplifier of very high gain: VPG driven to VDD once the forced VPG is under at."""
    return np.where(FORCED < at, high, low)


# CROSSINGS ON SYNTHETIC TRANSFERS

def test_operating_point_alone():
    (found,) = find(FORCED, step(0.74), CURRENT)
    assert found.vpg == pytest.approx(0.7375, abs=0.003)
    assert found.stable and found.rail == ""


def test_zero_current_state_and_its_separatrix():
    returned = np.where(FORCED > 1.0, VDD, step(0.74))
    top, middle, operating = find(FORCED, returned, CURRENT)
    assert (top.rail, top.stable) == ("top", True)
    assert (middle.rail, middle.stable) == ("", False)
    assert middle.vpg == pytest.approx(1.0, abs=0.003)
    assert (operating.rail, operating.stable) == ("", True)


@pytest.mark.parametrize("shortfall, rests", [(RAIL * 0.9, True), (RAIL * 1.1, False)])
def test_top_rail_just_either_side(shortfall, rests):
    returned = np.where(FORCED > 1.0, VDD - shortfall, step(0.74))
    found = find(FORCED, returned, CURRENT)
    assert len(found) == 3
    assert (found[0].rail, found[0].stable) == ("top" if rests else "", True)
    assert found[0].vpg == pytest.approx(VDD if rests else VDD - shortfall, abs=1e-6)


def test_bottom_rail():
    found = find(FORCED, np.zeros(FORCED.size), CURRENT)
    assert [(item.rail, item.stable) for item in found] == [("bottom", True)]


@pytest.mark.parametrize("slope, stable", [(0.99, True), (1.01, False)])
def test_stability_just_either_side_of_unit_slope(slope, stable):
    returned = 0.9 + slope * (FORCED - 0.9)
    returned = returned + np.where(FORCED > 0.9, 0.001, -0.001) * (1 if slope > 1 else -1)
    found = [item for item in find(FORCED, returned, CURRENT) if item.rail == ""]
    assert len(found) == 1
    assert found[0].stable is stable


def test_mirrored_transfers():
    """A band where the amplifier drives VPG high, and its mirror image, which rests on the top rail."""
    band = np.where(FORCED > 1.2, 0.0, np.where(FORCED > 0.6, VDD, 0.0))
    assert [(round(item.vpg, 1), item.stable, item.rail) for item in find(FORCED, band, CURRENT)] == [
        (1.2, True, ""), (0.6, False, ""), (0.0, True, "bottom")]
    assert [(round(item.vpg, 1), item.stable, item.rail) for item in find(FORCED, VDD - band, CURRENT)] == [
        (1.8, True, "top"), (1.2, False, ""), (0.6, True, "")]


@pytest.mark.parametrize("forced, returned, current", [
    (FORCED[:2], step(0.74)[:2], CURRENT[:2]),
    (FORCED, step(0.74)[:-1], CURRENT),
    (FORCED[::-1], step(0.74)[::-1], CURRENT[::-1]),
    (FORCED, np.where(FORCED == FORCED[40], np.nan, step(0.74)), CURRENT),
    (FORCED, step(0.74), np.full(FORCED.size, np.inf)),
], ids=["two points", "lengths differ", "forced rising", "nan", "current infinite"])
def test_garbled_transfer_refused(forced, returned, current):
    with pytest.raises(EquilibriumError):
        find(forced, returned, current)


# START-UP DETECTOR ON DRAWN CURRENTS

def detector(*pull_up):
    return list(let_go(np.array(pull_up), THRESHOLD, HYSTERESIS))


@pytest.mark.parametrize("share, released", [(1.001, True), (0.999, False)])
def test_lets_go_just_either_side_of_both_sinks(share, released):
    assert detector(0.0, 0.5 * BOTH, share * BOTH) == [False, False, released]


@pytest.mark.parametrize("share, released", [(1.001, True), (0.999, False)])
def test_takes_hold_again_just_either_side_of_the_threshold(share, released):
    assert detector(0.0, 1.1 * BOTH, share * THRESHOLD) == [False, True, released]


def test_current_falling_back_after_release():
    """Let go, back into the band, under the threshold, into the band again, over both sinks."""
    assert detector(0.0, 1.1 * BOTH, 1.1 * THRESHOLD, 0.9 * THRESHOLD, 1.1 * THRESHOLD, 0.9 * BOTH,
                    1.1 * BOTH) == [False, True, True, False, False, False, True]


@pytest.mark.parametrize("share, released", [(1.1, True), (0.9, False)])
def test_first_point_starts_on(share, released):
    """X is low at the first point, so only a pull-up over both sinks lets go there."""
    assert detector(share * BOTH, share * BOTH) == [released, released]


def test_sinks_follow_the_sweep():
    pull_up = np.full(3, 1.5 * THRESHOLD)
    assert list(let_go(pull_up, THRESHOLD, np.array([HYSTERESIS, 0.4 * THRESHOLD, HYSTERESIS]))) == [
        False, True, True]


def drawn(released, current):
    count = len(released)
    return Transfer(forced=FORCED[:count], returned=np.zeros(count), current=np.asarray(current, dtype=float),
                    vmb=np.zeros(count), vcm=np.zeros(count), vqo=np.zeros(count),
                    released=np.asarray(released), vdd=VDD)


@pytest.mark.parametrize("current", [[1e-6, 2e-6, 3e-6, 4e-6, 5e-6], [5e-6, 4e-6, 3e-6, 2e-6, 1e-6]],
                         ids=["current rising", "current falling"])
def test_release_is_the_first_let_go(current):
    assert equilibria.release(drawn([False, True, False, True, True], current)) == current[1]


def test_release_where_it_never_holds_or_never_lets_go():
    assert equilibria.release(drawn([True, True, False], [1e-6, 2e-6, 3e-6])) is None
    assert np.isnan(equilibria.release(drawn([False, False, False], [1e-6, 2e-6, 3e-6])))


# THE TOOL'S LOOP

@pytest.mark.parametrize("name", ["ss_cold", "tt", "ff_hot"])
def test_broken_loop_meets_the_closed_solve(design, name, figure):
    """The operating equilibrium of the broken loop against the tool's closed-loop solve, which
    finds VPG from the pass device's current instead of from the amplifier."""
    corner = spec.corners(LIMITS)[name]
    loop = equilibria.transfer(design, corner.process, corner.temp, corner.vdd, corner.res)
    found = find(loop.forced, loop.returned, loop.current)
    closed = equilibria.operating_vpg(design, corner.process, corner.temp, corner.vdd, corner.res)
    figure(f"broken loop at {name}", ", ".join(f"{item.vpg:.4f} V {item.current * 1e6:.4g} uA"
                                             f" {'stable' if item.stable else 'unstable'} {item.rail}"
                                             for item in found)
           + f"; closed solve {closed:.4f} V; the start-up lets go at {equilibria.release(loop) * 1e6:.3g} uA")
    stable = [item for item in found if item.stable and item.rail == ""]
    assert len(stable) == 1
    assert stable[0].vpg == pytest.approx(closed, abs=0.010)


@pytest.mark.xfail(strict=True, reason="the start-up's sense copies replica P's NMOS, which carries the 1 uA"
                   " sourced into VCM, so at ss_cold it lets go at 0.67 uA, under the separatrix at 1.63 uA")
def test_start_up_lets_go_inside_the_operating_basin(design):
    """With the pin's 1 uA sourced, the loop without its start-up has a separatrix, and the start-up
    must let go at a higher current than it."""
    corner = spec.corners(LIMITS)["ss_cold"]
    without = equilibria.equilibria(design, corner.process, corner.temp, corner.vdd, corner.res,
                                    vcm_load=-1e-6, startup=False)
    separatrix = [item for item in without if not item.stable]
    loop = equilibria.transfer(design, corner.process, corner.temp, corner.vdd, corner.res, -1e-6)
    assert len(separatrix) == 1
    assert equilibria.release(loop) > 2 * separatrix[0].current


def test_report_names_the_equilibrium_left(design):
    text = equilibria.report(design, spec.corners(LIMITS)["tt"])
    assert "left by the start-up" in text
    assert "lets go at" in text


# COMMAND

def test_command_prints_each_corner_asked(capsys):
    from cesia.__main__ import main

    assert main(["equilibria", "--corner", "tt", "--vcm-load", "-1"]) == 0
    text = capsys.readouterr().out
    assert text.startswith("tt: tt, 27 C, 1.8 V, passives nominal, VCM load -1 uA")
    assert "VPG at VDD, no current" in text


def test_command_refuses_an_unknown_corner(capsys):
    from cesia.__main__ import main

    assert main(["equilibria", "--corner", "nocorner"]) == 1
    assert "unknown corners nocorner" in capsys.readouterr().err
