import math
import re
import time
from dataclasses import replace
from pathlib import Path

import pytest

from cesia import bias, device, resistor, spec
from cesia.annotate import annotate, bias_sizes
from cesia.kit import RESISTOR_WIDTHS, SizeError
from cesia.sizes import read_bias, read_inv_pair, read_record, read_unit, write_bias

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "design/cgm_bias.toml"
STAGE = ROOT / "design/inv_pair.toml"
SCHEMATIC = ROOT / "xschem/cgm_bias.sch"
LIMITS = ROOT / "signoff/ota.limits.toml"
COMMAND = "python -m cesia size bias"
COLD = spec.Point("ss_cold", "ss", -40, 1.62, "nominal")
TT = spec.Point("tt", "tt", 27, 1.8, "nominal")
HAIR = 1e-6

# BROKEN RECORDS: pattern and replacement in the committed one, and the refusal
BROKEN = {
    "garbled": (r"^units = ", "units = = ", "does not parse"),
    "no devices table": (r"^\[devices\].*\n", "", r"the \[devices\] table is missing"),
    "two numbers": (r"^tail = .*$", "tail = [8, 4]", r"'tail' must be \[fingers, finger width, length\]"),
    "untabulated finger width": (r"^dv_source = .*$", "dv_source = [118, 3.99, 0.15]",
                                 "finger width 3.99 um is not tabulated"),
    "untabulated resistor width": (r"^(\[resistor\].*\n)width = \S+", r"\g<1>width = 2.84",
                                   "resistor width 2.84 um is not drawn"),
    "unknown device": (r"^(x_off = .*)$", r"\1\nnokit = [1, 2, 0.15]", "unknown devices nokit"),
}


@pytest.fixture(scope="module")
def design():
    return read_bias(RECORD, STAGE)


@pytest.fixture(scope="module")
def cold(design):
    (row,) = bias.solve_points(design, [COLD])
    assert not row["problems"], row["problems"]
    return row


def only_problem(found, words):
    assert len(found) == 1, found
    assert found[0].startswith("ss, -40 C, 1.62 V, resistor nominal: "), found
    assert words in found[0], found


def with_fingers(mos, fingers):
    return replace(mos, fingers=fingers)


# LIMITS: a hair either side of the solved figure at ss, -40 C, 1.62 V

def test_vpg_floor(design, cold, monkeypatch, figure):
    figure("bias VPG at ss, -40 C, 1.62 V", f"{cold['vpg']:.4f} V against the floor {bias.VPG_FLOOR:g} V")
    monkeypatch.setattr(bias, "VPG_FLOOR", cold["vpg"] - HAIR)
    assert bias.check(design, [COLD]) == []

    monkeypatch.setattr(bias, "VPG_FLOOR", cold["vpg"] + HAIR)
    only_problem(bias.check(design, [COLD]), f"VPG must fall to {cold['vpg']:.3f} V, under the")


def test_pass_headroom(design, cold, monkeypatch, figure):
    thermal = bias.thermal_voltage(COLD.temp)
    figure("bias pass |VDS| at ss, -40 C, 1.62 V", f"{cold['pass_vds'] * 1000:.1f} mV"
           f" ({cold['pass_vds'] / thermal:.2f} UT)")
    monkeypatch.setattr(bias, "HEADROOM", cold["pass_vds"] / thermal * (1 - HAIR))
    assert bias.check(design, [COLD]) == []

    monkeypatch.setattr(bias, "HEADROOM", cold["pass_vds"] / thermal * (1 + HAIR))
    only_problem(bias.check(design, [COLD]),
                 f"the bias pass device has {cold['pass_vds'] * 1000:.0f} mV across it, under")


def test_tail_headroom(design, monkeypatch, figure):
    # The tail has more |VDS| than the pass device at every point, and problems() gives a loop
    # out of range its reason alone, so the loop is solved at 4 UT and only support() sees the
    # moved headroom.
    loop = bias.solve(design, COLD.process, COLD.temp, COLD.vdd, COLD.res)
    tail = bias.support(design, loop).tail_vds.item()
    thermal = bias.thermal_voltage(COLD.temp)
    figure("bias error amplifier tail |VDS| at ss, -40 C, 1.62 V", f"{tail * 1000:.1f} mV ({tail / thermal:.2f} UT)")
    monkeypatch.setattr(bias, "HEADROOM", tail / thermal * (1 - HAIR))
    assert bias.problems(loop, bias.support(design, loop)) == []

    monkeypatch.setattr(bias, "HEADROOM", tail / thermal * (1 + HAIR))
    only_problem(bias.problems(loop, bias.support(design, loop)),
                 f"the error amplifier's tail has {tail * 1000:.0f} mV, under")


def test_input_pass_headroom(design, cold, figure):
    # a wider input pass device carries the pair's current with less |VDS|
    least = max(bias.HEADROOM * bias.thermal_voltage(COLD.temp), bias.TABLE_FLOOR)

    def widened(fingers):
        wide = replace(design, input_pass=with_fingers(design.input_pass, fingers))
        (row,) = bias.solve_points(wide, [COLD])
        return wide, COLD.vdd - row["vmi"]

    # fewest fingers that leave less than the headroom
    inside, past = design.input_pass.fingers, 2 * design.input_pass.fingers
    assert widened(inside)[1] >= least
    while widened(past)[1] >= least:
        inside, past = past, 2 * past
    while past - inside > 1:
        middle = (inside + past) // 2
        if widened(middle)[1] >= least:
            inside = middle
        else:
            past = middle

    (roomy, roomy_vds), (crowded, crowded_vds) = widened(inside), widened(past)
    figure("bias input pass |VDS| at ss, -40 C, 1.62 V",
           f"{(COLD.vdd - cold['vmi']) * 1000:.1f} mV with {design.input_pass.fingers} fingers,"
           f" {roomy_vds * 1000:.1f} mV with {inside}, {crowded_vds * 1000:.1f} mV with {past},"
           f" against {least * 1000:.1f} mV")
    assert bias.check(roomy, [COLD]) == []

    only_problem(bias.check(crowded, [COLD]),
                 f"the input pair's pass device has {crowded_vds * 1000:.0f} mV across it,"
                 f" under {least * 1000:.0f} mV")


def test_gain(design, cold, monkeypatch, figure):
    figure("bias error amplifier gain at ss, -40 C, 1.62 V", f"{cold['gain_db']:.2f} dB")
    monkeypatch.setattr(bias, "MIN_GAIN_DB", cold["gain_db"] - HAIR)
    assert bias.check(design, [COLD]) == []

    monkeypatch.setattr(bias, "MIN_GAIN_DB", cold["gain_db"] + HAIR)
    only_problem(bias.check(design, [COLD]), f"the error amplifier's gain is {cold['gain_db']:.1f} dB, under")


def sinks_times(design, factor):
    """The start-up's threshold and hysteresis sinks, each with factor times its fingers."""
    threshold, hysteresis = design.startup_threshold, design.startup_hysteresis
    return replace(design, startup_threshold=with_fingers(threshold, factor * threshold.fingers),
                   startup_hysteresis=with_fingers(hysteresis, factor * hysteresis.fingers))


def test_startup_idle_margin(design, cold, figure):
    # The release rises with the sinks, but not in proportion, because the pin's load is a fixed share
    # of P's current, so the factor at which the margin falls under 1 is bisected.
    rows = {}

    def margin(factor):
        if factor not in rows:
            (rows[factor],) = bias.solve_points(sinks_times(design, factor), [COLD])
        return rows[factor]["idle_margin"]

    low, high = 1, 64
    assert margin(low) > 1 > margin(high)
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if margin(middle) > 1 else (low, middle)
    factor = low
    weak, strong = sinks_times(design, factor), sinks_times(design, factor + 1)
    weak_row, strong_row = rows[factor], rows[factor + 1]
    figure("bias start-up idle margin at ss, -40 C, 1.62 V",
           f"{cold['idle_margin']:.2f} as sized, {weak_row['idle_margin']:.3f} with {factor} times the sinks,"
           f" {strong_row['idle_margin']:.3f} with {factor + 1} times")
    assert weak_row["idle_margin"] > 1 > strong_row["idle_margin"]
    assert bias.check(weak, [COLD]) == []

    only_problem(bias.check(strong, [COLD]),
                 f"the start-up detector is not idle (margin {strong_row['idle_margin']:.2f})")


def test_startup_takes_hold_again_at_the_threshold_alone(design, cold):
    # without the hysteresis sink the start-up would let go where it now takes hold again
    (alone,) = bias.solve_points(replace(design, startup_hysteresis=with_fingers(design.startup_hysteresis, 0)), [COLD])
    assert cold["retake_current"] == pytest.approx(alone["release_current"], rel=1e-9)
    assert cold["retake_current"] < cold["release_current"]
    assert cold["hysteresis_current"] == pytest.approx(
        cold["threshold_current"] * design.startup_hysteresis.fingers / design.startup_threshold.fingers, rel=1e-9)


# LOOPS THAT CANNOT BALANCE

def test_one_finger_pass_device(design):
    one = replace(design, bias_pass=with_fingers(design.bias_pass, 1))
    only_problem(bias.check(one, [COLD]), "VPG must fall to 0.000 V, under the 0.3 V that the error amplifier reaches")


def test_resistor_too_long(design):
    # the narrowest and longest res_high_po of the tables, near 500 kOhm
    long = replace(design, resistor_width=min(RESISTOR_WIDTHS), resistor_length=resistor.LENGTH_RANGE[1])
    assert bias.check(long, [TT]) == [
        "tt, 27 C, 1.8 V, resistor nominal: the loop has no balance for VMB between 0.5 V and 1.95 V"]


# HAND CALCULATION AT TT, 27 C, 1.8 V

def test_hand_calculation(design, figure):
    loop = bias.solve(design, TT.process, TT.temp, TT.vdd, TT.res)
    vmb, vcm, vqi, resistance = (value.item() for value in (loop.vmb, loop.vcm, loop.vqi, loop.resistance))
    nmos, pmos = device.table("nfet_01v8", TT.process), device.table("pfet_01v8", TT.process)
    unit, units = design.unit, design.replica_units

    def replica_q(quantity, vin, vout):
        down = unit.nmos_fingers * nmos.lookup(quantity, unit.nmos_width, unit.length, TT.temp, vin, vout)
        up = unit.pmos_fingers * pmos.lookup(quantity, unit.pmos_width, unit.length, TT.temp,
                                             vmb - vin, vmb - vout)
        return units * down.item(), units * up.item()

    down, up = replica_q("id", vqi, vcm)
    excess = down - up
    source = (vqi - vcm) / resistance
    secant = excess / (vqi - vcm) * resistance

    # tangent gm at Q's trip point, where the input inverters sit
    gm_nmos, gm_pmos = replica_q("gm", vcm, vcm)
    tangent = (gm_nmos + gm_pmos) * resistance
    figure("bias hand calculation at tt, 27 C, 1.8 V",
           f"VMB {vmb:.4f} V, VCM {vcm:.4f} V, dV {(vqi - vcm) * 1000:.2f} mV, R {resistance:.1f} Ohm,"
           f" excess {excess * 1e6:.3f} uA against {source * 1e6:.3f} uA,"
           f" secant gm R {secant:.4f}, tangent gm R {tangent:.4f}")
    assert excess == pytest.approx(source, rel=0.01)
    assert secant == pytest.approx(1.0, rel=0.01)

    # 0.734 on these tables: Q's excess pull-down is convex in its input, so the secant gm over the
    # 60 mV drive, which the loop holds, is about 1.36 times the tangent gm at VCM
    assert 0.5 < tangent < 0.95


# RECORDS

def test_replica_is_the_input_unit():
    assert read_unit(read_record(RECORD), str(RECORD), "replica") == read_inv_pair(STAGE).unit


def test_schematic_carries_the_record(design):
    text = SCHEMATIC.read_text()
    assert annotate(text, bias_sizes(design)) == text


def test_record_says_who_wrote_it():
    assert RECORD.read_text().splitlines()[0] == f"# written by {COMMAND}"


def test_record_is_current(tmp_path, figure):
    stage = read_inv_pair(STAGE)
    lines = []
    start = time.monotonic()
    sized = bias.size(stage.unit, stage.units, spec.points("gm_spread", LIMITS), spec.corner_points(LIMITS),
                      log=lines.append)
    seconds = time.monotonic() - start
    figure("bias sizing from design/inv_pair.toml", f"{seconds:.1f} s; {lines[-1]}")
    write_bias(sized, tmp_path / "cgm_bias.toml", COMMAND)
    assert (tmp_path / "cgm_bias.toml").read_bytes() == RECORD.read_bytes(), "\n".join(lines)


def size_input_stage():
    stage = read_inv_pair(STAGE)
    return bias.size(stage.unit, stage.units, spec.points("gm_spread", LIMITS), spec.corner_points(LIMITS),
                     log=lambda line: None)


def test_mirror_still_moving(monkeypatch):
    monkeypatch.setattr(bias, "MIRROR_PASSES", 1)
    with pytest.raises(SizeError, match=r"mirror moves from \d+ to \d+ fingers on the last of 1 sizing passes"):
        size_input_stage()


def test_write_and_read_back(design, tmp_path):
    write_bias(design, tmp_path / "cgm_bias.toml", COMMAND)
    assert read_bias(tmp_path / "cgm_bias.toml", STAGE) == design


# BROKEN RECORDS

def test_missing_record(tmp_path):
    with pytest.raises(SizeError, match="cannot read the size record"):
        read_bias(tmp_path / "none.toml", STAGE)


@pytest.mark.parametrize("case", BROKEN)
def test_broken_record(case, tmp_path):
    pattern, replacement, refusal = BROKEN[case]
    text = RECORD.read_text()
    broken = re.sub(pattern, replacement, text, count=1, flags=re.M)
    assert broken != text
    (tmp_path / "cgm_bias.toml").write_text(broken)
    with pytest.raises(SizeError, match=refusal):
        read_bias(tmp_path / "cgm_bias.toml", STAGE)
