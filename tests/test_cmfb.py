import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from cesia import bias, cmfb, ota, spec
from cesia.bias import Mos, thermal_voltage
from cesia.gain_stage import gain_point
from cesia.kit import SizeError
from cesia.miller import crossover
from cesia.mismatch import threshold_sigma
from cesia.roots import look
from cesia.sizes import read_ota, write_ota

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "design/ota.toml"
LIMITS = ROOT / "signoff/ota.limits.toml"
COMMAND = "python -m cesia size ota"
WHERE = "tt, 27 C, 1.8 V: "

# BROKEN RECORDS: pattern and replacement in the committed one, and the refusal
BROKEN = {
    "no cmfb table": (r"^\[cmfb\].*\n(.+\n)*", "", r"the \[cmfb\] table is missing"),
    "unknown entry": (r"^(gate_off = .*)$", r"\1\nnokit = [1, 2, 0.15]", r"\[cmfb\]: unknown entries nokit"),
    "two numbers": (r"^level_pair = .*$", "level_pair = [6, 4]",
                    r"\[cmfb\]: 'level_pair' must be \[fingers, finger width, length\]"),
    "length as text": (r"^sense_length = 131\.16$", 'sense_length = "long"', "'sense_length' must be a number"),
}


@pytest.fixture(scope="module")
def corner_budgets(design, bias_design):
    return ota.budgets(design, bias_design, spec.corner_points(LIMITS))


@pytest.fixture(scope="module")
def tt_budget(corner_budgets):
    return next(budget for budget in corner_budgets if budget.point.corner == "tt")


@pytest.fixture(scope="module")
def tt_point(tt_budget):
    return tt_budget.cmfb


def amplifier_at(design, setting, sense):
    return cmfb.amplifier(design.cmfb, setting.process, setting.temp, setting.vdd, setting.vpg, setting.vcm, sense)


# AMPLIFIER

def test_amplifier_rests_on_vpg(design, corner_budgets):
    for budget in corner_budgets:
        setting, corner = budget.cmfb.setting, budget.point.corner
        rest = amplifier_at(design, setting, setting.vcm)
        assert abs(rest.gate - setting.vpg) < 5e-3, corner
        assert 1 < budget.cmfb.gain < 3, corner

        # a higher output common mode must lower VCF
        assert amplifier_at(design, setting, setting.vcm + 0.01).gate < rest.gate, corner


def test_sense_node_holds_the_balanced_gate(design, corner_budgets):
    for budget in corner_budgets:
        assert budget.cmfb.amplifier.gate == pytest.approx(budget.gate, abs=cmfb.GATE_TOLERANCE), budget.point.corner


@pytest.mark.parametrize("step", [-0.02, 0.02])
def test_sense_for_round_trip(design, tt_point, step):
    setting = tt_point.setting
    gate = setting.vpg + step
    sense = cmfb.sense_for(design.cmfb, setting.process, setting.temp, setting.vdd, setting.vpg, setting.vcm, gate)
    assert amplifier_at(design, setting, sense).gate == pytest.approx(gate, abs=cmfb.GATE_TOLERANCE)
    assert (sense - setting.vcm) * step < 0


def test_sense_for_out_of_reach(design, tt_point):
    setting = tt_point.setting
    with pytest.raises(SizeError, match=r"^output CMFB at tt, 27 C, 1\.8 V: VCF = 1\.750 V is not reached"):
        cmfb.sense_for(design.cmfb, setting.process, setting.temp, setting.vdd, setting.vpg, setting.vcm,
                       setting.vdd - 0.05)


# AUTHORITY

def test_authority_by_hand(design, tt_budget):
    point, setting, stage = tt_budget.cmfb, tt_budget.cmfb.setting, tt_budget.gain
    temp, vdd, vcm, trip = setting.temp, setting.vdd, setting.vcm, tt_budget.driver.trip
    down = 2 * stage.down

    # charge to slew both outputs and their Miller capacitors in OUTPUT_WAKE
    node = stage.output_capacitance + tt_budget.driver.input_capacitance
    charge = node * trip + tt_budget.miller * (tt_budget.driver.rail - vcm)
    slewing = 2 * charge / cmfb.OUTPUT_WAKE / down * 100
    assert point.slewing == pytest.approx(slewing, rel=1e-9)

    # the pass device's threshold against both main nfets'
    nmos, pmos = bias.device_tables(setting.process)
    passing, main = design.gain.stage_pass, design.gain.main_n
    gm_pass = float(look(pmos, "gm", passing, temp, vdd - tt_budget.gate, vdd - stage.rail))
    gm_main = float(look(nmos, "gm", main, temp, vcm, stage.drop_n))
    pass_sigma = threshold_sigma("pfet_01v8", passing.width, passing.length, passing.fingers) * 1e-3
    main_sigma = threshold_sigma("nfet_01v8", main.width, main.length, main.fingers) * 1e-3
    four_sigma = 4 * math.sqrt((gm_pass * pass_sigma) ** 2 + 2 * (gm_main * main_sigma) ** 2) / down * 100
    assert cmfb.SIGMAS * point.mismatch == pytest.approx(four_sigma, rel=1e-9)

    # the pull-ups with VCF at the amplifier's rest and at SPAN
    def pull_up(gate):
        return 2 * gain_point(design.gain, setting.process, temp, vdd, setting.vpg, vcm, trip, gate).up

    at_rest = pull_up(amplifier_at(design, setting, vcm).gate)
    rest = (at_rest / down - 1) * 100
    assert point.rest == pytest.approx(rest, rel=1e-9)
    assert point.needed_up == pytest.approx(max(-rest, 0) + four_sigma + slewing, rel=1e-9)
    assert point.needed_down == pytest.approx(max(rest, 0) + four_sigma, rel=1e-9)
    assert point.range_up == pytest.approx((pull_up(cmfb.SPAN) - at_rest) / down * 100, rel=1e-9)


# LIMITS OF ONE POINT

def test_tt_is_in_range(tt_point):
    assert cmfb.problems(tt_point) == []


@pytest.mark.parametrize("percent, count", [(0.99, 0), (1.01, 1), (-0.99, 0), (-1.01, 1)])
def test_common_mode_error_just_past(tt_point, percent, count):
    found = cmfb.problems(replace(tt_point, cm_error=percent / 100 * tt_point.setting.vcm))
    assert len(found) == count, found
    assert all(line.startswith(WHERE + "output common mode") for line in found), found


@pytest.mark.parametrize("margin, count", [(58.1, 0), (57.9, 1), (math.nan, 1)])
def test_phase_margin_just_past(tt_point, margin, count):
    found = cmfb.problems(replace(tt_point, phase_margin=margin))
    assert len(found) == count, found
    assert all(line.startswith(WHERE + "CMFB loop margin") for line in found), found


@pytest.mark.parametrize("way, words", [("up", "CMFB adds"), ("down", "CMFB takes away")])
@pytest.mark.parametrize("scale, count", [(1.001, 0), (0.999, 1)])
def test_range_just_past(tt_point, way, words, scale, count):
    needed = getattr(tt_point, f"needed_{way}")
    found = cmfb.problems(replace(tt_point, **{f"range_{way}": scale * 1.2 * needed}))
    assert len(found) == count, found
    assert all(line.startswith(WHERE + words) for line in found), found


@pytest.mark.parametrize("step, count", [(1e-4, 0), (-1e-4, 1)])
def test_headroom_just_past(tt_point, step, count):
    least = 4 * thermal_voltage(27)
    found = cmfb.problems(replace(tt_point, least_drop=("pair_sense", least + step, least)))
    assert len(found) == count, found
    assert all(line.startswith(WHERE + "pair_sense has") for line in found), found


# LOOP

def test_loop_at_tt(design, tt_point):
    loop = cmfb.loop_gain(cmfb.loop_network(design.cmfb, design.gain, design.driver, tt_point.setting))
    assert loop[0].real > 0
    assert 20 * math.log10(abs(loop[0])) > 40
    assert tt_point.loop_db == pytest.approx(20 * math.log10(abs(loop[0])), rel=1e-9)
    frequency, margin = crossover(cmfb.FREQUENCIES, loop)
    assert tt_point.crossover == pytest.approx(frequency, rel=1e-9)
    assert tt_point.phase_margin == pytest.approx(margin, rel=1e-9)


# SIZING

# made-up (margin, worst error, drop) by pass fingers and sense tail fingers; the rest score 3%
SEARCHES = {
    "least first": ({(8, 5): (70, 0.8, 0.01), (7, 3): (70, 2.0, 0.01), (10, 7): (70, 1.5, 0.01),
                     (8, 6): (57, 0.1, 0.01), (9, 4): (70, 0.5, -0.001)}, (8, 5)),
    "least last": ({(7, 3): (70, 1.5, 0.01), (8, 5): (70, 2.0, 0.01), (10, 7): (70, 0.8, 0.01),
                    (8, 6): (57, 0.1, 0.01), (9, 4): (70, 0.5, -0.001)}, (10, 7)),
}


@pytest.mark.parametrize("case", SEARCHES)
def test_size_keeps_the_least_error(design, tt_point, monkeypatch, case):
    scores, kept = SEARCHES[case]

    def made_up(output, stage, driver, compensation, settings):
        if stage.rail_cap.fingers > 1:
            return 60.0, 0.0, 0.01
        return scores.get((stage.stage_pass.fingers, output.tail.fingers), (70, 3.0, 0.01))

    monkeypatch.setattr(cmfb, "_scores", made_up)
    setting = tt_point.setting
    settings = [dict(process="tt", temp=27, vdd=1.8, res="nominal", vpg=setting.vpg)]
    output, stage = cmfb.size(design.gain, design.driver, design.compensation, settings, log=lambda line: None)
    assert (stage.stage_pass.fingers, output.tail.fingers) == kept
    assert stage.rail_cap.fingers == cmfb.RAIL_CAPS[0]


# RECORD

@pytest.mark.parametrize("case", BROKEN)
def test_broken_record(case, tmp_path):
    pattern, replacement, refusal = BROKEN[case]
    broken, count = re.subn(pattern, replacement, RECORD.read_text(), count=1, flags=re.M)
    assert count == 1, case
    (tmp_path / "ota.toml").write_text(broken)
    with pytest.raises(SizeError, match=refusal):
        read_ota(tmp_path / "ota.toml")


def test_record_round_trip(design, tmp_path):
    changed = replace(design, cmfb=replace(design.cmfb, sense_length=98.76, tail=Mos(5, 2.0, 0.5),
                                           sink=Mos(3, 4.0, 1.0)))
    write_ota(changed, tmp_path / "ota.toml", COMMAND)
    assert read_ota(tmp_path / "ota.toml") == changed
