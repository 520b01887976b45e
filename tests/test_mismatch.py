import math
import re
import subprocess

import numpy as np
import pytest

from cesia.kit import DEVICES, FINGER_WIDTHS, LENGTHS, RESISTOR_WIDTHS, SizeError
from cesia.mismatch import (AREA_LAW_TOLERANCE, DEFAULT_PATH, MIN_SAMPLES, RESISTOR,
                            RESISTOR_LENGTHS, MismatchError, area_law_spread, pair_offset_sigma,
                            read, resistor_sigma, threshold_sigma)

LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"


def row(device, width, length):
    """The real table's line for one size."""
    start = f"{device},{width:g},{length:g},"
    found = [line for line in DEFAULT_PATH.read_text().splitlines() if line.startswith(start)]
    assert len(found) == 1, f"the real table has {len(found)} rows for {start}"
    return found[0]


def edited(tmp_path, old, new):
    text = DEFAULT_PATH.read_text()
    assert old in text
    path = tmp_path / "mismatch.csv"
    path.write_text(text.replace(old, new, 1))
    return path


def with_fields(line, **fields):
    names = ("device", "width", "length", "samples", "sigma", "unit")
    values = dict(zip(names, line.split(",")))
    values.update({name: str(value) for name, value in fields.items()})
    return ",".join(values[name] for name in names)


# THE REAL TABLE

def test_real_table():
    table = read()
    assert DEFAULT_PATH.read_text().splitlines()[0] == "# written by python -m tests.cases.make_mismatch"
    assert len(table) == len(DEVICES) * len(FINGER_WIDTHS) * len(LENGTHS) \
        + len(RESISTOR_WIDTHS) * len(RESISTOR_LENGTHS)
    assert min(entry.samples for entry in table.values()) >= MIN_SAMPLES


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("width", FINGER_WIDTHS)
def test_threshold_over_fingers(device, width):
    for length in LENGTHS:
        finger = float(row(device, width, length).split(",")[4])
        assert threshold_sigma(device, width, length) == pytest.approx(finger)
        assert threshold_sigma(device, width, length, 20) == pytest.approx(finger / math.sqrt(20))
        assert pair_offset_sigma(device, width, length, 20) == pytest.approx(finger / math.sqrt(10))


def test_threshold_falls_with_area():
    for device in DEVICES:
        assert threshold_sigma(device, 10, 1.0) < threshold_sigma(device, 4, 0.5) \
            < threshold_sigma(device, 0.75, 0.15)


@pytest.mark.parametrize("width", RESISTOR_WIDTHS)
def test_tabulated_resistor(width):
    for length in RESISTOR_LENGTHS:
        assert resistor_sigma(width, length) == pytest.approx(float(row(RESISTOR, width, length).split(",")[4]))


# LIMITS

def test_sample_count_just_past(tmp_path):
    line = row("pfet_01v8", 4, 0.18)
    path = edited(tmp_path, line, with_fields(line, samples=MIN_SAMPLES))
    assert read(path)[("pfet_01v8", 4.0, 0.18)].samples == MIN_SAMPLES
    path = edited(tmp_path, line, with_fields(line, samples=MIN_SAMPLES - 1))
    with pytest.raises(MismatchError, match="99 samples, fewer than 100"):
        read(path)
    with pytest.raises(MismatchError):
        threshold_sigma("pfet_01v8", 4, 0.18, path=path)


@pytest.mark.parametrize("width", [4.01, 3.99, 0.74, 10.01])
def test_finger_width_off(width):
    with pytest.raises(SizeError, match=f"finger width {width:g} um"):
        threshold_sigma("nfet_01v8", width, 0.18)


@pytest.mark.parametrize("length", [0.14, 0.16, 0.17, 0.19, 1.01])
def test_length_off(length):
    with pytest.raises(SizeError, match=f"length {length:g} um"):
        threshold_sigma("pfet_01v8", 4, length)


@pytest.mark.parametrize("width", [1.42, 1.40, 0.34, 5.74])
def test_resistor_width_off(width):
    with pytest.raises(SizeError, match=f"width {width:g} um"):
        resistor_sigma(width, 20)


@pytest.mark.parametrize("fingers", [0, -2, 1.5, 2.0, True, None])
def test_fingers_refused(fingers):
    with pytest.raises(SizeError, match="whole number of fingers"):
        threshold_sigma("nfet_01v8", 4, 0.18, fingers)


def test_device_refused():
    with pytest.raises(MismatchError, match="nokit"):
        threshold_sigma("nokit", 4, 0.18)
    with pytest.raises(MismatchError, match=RESISTOR):
        threshold_sigma(RESISTOR, 1.41, 20)


# BROKEN TABLES: text of the real table replaced

SAMPLE = row("nfet_01v8", 4, 0.18)
BROKEN = {
    "wrong header": ("samples,sigma,unit", "samples,sigma_vt,unit", "header"),
    "garbled number": (SAMPLE, with_fields(SAMPLE, sigma="5.9x1"), "garbled"),
    "garbled count": (SAMPLE, with_fields(SAMPLE, samples="12o"), "garbled"),
    "short row": (SAMPLE, SAMPLE.rsplit(",", 1)[0], "5 fields"),
    "long row": (SAMPLE, SAMPLE + ",0", "7 fields"),
    "repeated row": (SAMPLE, SAMPLE + "\n" + SAMPLE, "repeats"),
    "missing row": (SAMPLE + "\n", "", "no row for nfet_01v8 4/0.18"),
    "wrong unit": (SAMPLE, with_fields(SAMPLE, unit="%"), "not mV"),
    "unknown device": (SAMPLE, with_fields(SAMPLE, device="nokit"), "nokit"),
    "zero sigma": (SAMPLE, with_fields(SAMPLE, sigma=0), "not positive"),
    "width off the grid": (SAMPLE, with_fields(SAMPLE, width=4.01), "4.01"),
}


@pytest.mark.parametrize("name", BROKEN)
def test_broken_table(tmp_path, name):
    old, new, message = BROKEN[name]
    path = edited(tmp_path, old, new)
    with pytest.raises(MismatchError, match=message):
        read(path)
    with pytest.raises(MismatchError):
        threshold_sigma("pfet_01v8", 4, 0.18, 20, path=path)


def test_header_alone(tmp_path):
    path = tmp_path / "mismatch.csv"
    path.write_text("\n".join(DEFAULT_PATH.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(MismatchError, match="no row for"):
        read(path)
    path.write_text("")
    with pytest.raises(MismatchError, match="header"):
        read(path)


def test_every_row_removed_in_turn_is_missed(tmp_path):
    lines = DEFAULT_PATH.read_text().splitlines()
    path = tmp_path / "mismatch.csv"
    for index in range(2, len(lines)):
        path.write_text("\n".join(lines[:index] + lines[index + 1:]) + "\n")
        with pytest.raises(MismatchError, match="no row for"):
            read(path)


def test_missing_table(tmp_path):
    with pytest.raises(MismatchError, match="cannot read"):
        read(tmp_path / "absent.csv")
    with pytest.raises(MismatchError, match="cannot read"):
        resistor_sigma(1.41, 20, path=tmp_path / "absent.csv")


# AREA LAW OF THE RESISTOR

def lawful(tmp_path, product, offsets=None):
    """The real table with res_high_po 1.41 um following sigma = product / sqrt(L)."""
    text = DEFAULT_PATH.read_text()
    for length in RESISTOR_LENGTHS:
        line = row(RESISTOR, 1.41, length)
        sigma = product / math.sqrt(length) * (1 + (offsets or {}).get(length, 0))
        text = text.replace(line, with_fields(line, sigma=f"{sigma:.6f}"))
    path = tmp_path / "mismatch.csv"
    path.write_text(text)
    return path


def test_real_resistor_refuses_untabulated_length():
    # The head term of res_high_po does not shrink with length, so the law fails.
    assert area_law_spread({length: resistor_sigma(1.41, length) for length in RESISTOR_LENGTHS}) \
        > AREA_LAW_TOLERANCE
    with pytest.raises(SizeError, match="1/sqrt"):
        resistor_sigma(1.41, 40)


@pytest.mark.parametrize("length", [4.99, 80.01, 2.0, 100.0])
def test_resistor_length_outside(tmp_path, length):
    path = lawful(tmp_path, 1.0)
    with pytest.raises(SizeError, match="outside the tabulated lengths"):
        resistor_sigma(1.41, length, path=path)


def test_area_law_interpolates(tmp_path):
    path = lawful(tmp_path, 1.2)
    assert resistor_sigma(1.41, 40, path=path) == pytest.approx(1.2 / math.sqrt(40), rel=1e-5)
    assert resistor_sigma(1.41, 5.01, path=path) == pytest.approx(1.2 / math.sqrt(5.01), rel=1e-5)


@pytest.mark.parametrize("length", [RESISTOR_LENGTHS[0], RESISTOR_LENGTHS[-1]])
@pytest.mark.parametrize("sign", [1, -1])
def test_area_law_just_past(tmp_path, length, sign):
    inside = lawful(tmp_path, 1.2, {length: sign * (AREA_LAW_TOLERANCE - 0.002)})
    assert resistor_sigma(1.41, 40, path=inside) == pytest.approx(1.2 / math.sqrt(40), rel=0.01)
    outside = lawful(tmp_path, 1.2, {length: sign * (AREA_LAW_TOLERANCE + 0.002)})
    with pytest.raises(SizeError, match="1/sqrt"):
        resistor_sigma(1.41, 40, path=outside)


def test_area_law_spread_either_order():
    assert area_law_spread({5.0: 2.0, 20.0: 1.0, 80.0: 0.5}) == pytest.approx(0)
    assert area_law_spread({5.0: 2.2, 20.0: 1.0, 80.0: 0.5}) == pytest.approx(0.1)
    assert area_law_spread({80.0: 0.5, 20.0: 1.0, 5.0: 2.2}) == pytest.approx(0.1)
    assert area_law_spread({5.0: 2.0, 20.0: 1.0, 80.0: 0.55}) == pytest.approx(0.1)
    assert area_law_spread({80.0: 0.55, 5.0: 2.0, 20.0: 1.0}) == pytest.approx(0.1)
    with pytest.raises(MismatchError):
        area_law_spread({5.0: 2.0})


# SECOND SIMULATION
# A pair of 4/0.18 um pfets of 20 fingers each, with a tail current and a loop that sets the
# second gate where the drain currents are equal, so that the offset is read at the gate.
# The fingers of one device share one instance with m = mult = 20: m scales its current,
# and mult divides the kit's threshold draw by sqrt(20) as for 20 fingers drawn apart.

PAIRS = 150
FINGERS = 20
SEED = 101                 # the table's decks use seeds 7 to 19
TAIL = 160e-6              # 4 uA a finger, |VGS| near 0.86 V
GATE = 0.6
LOOP_GAIN = 1e7            # V/A from the current difference to the second gate

# The pairs' sigma carries a standard error of 1/sqrt(2 (N - 1)), 5.8% for 150 pairs, and
# the table's 120 fingers add 6.5%. 15% is 1.7 of the two together, so a lost sqrt(2)
# or sqrt(n) fails. The pfet's current moves by less than its threshold shift, about 0.95
# of it at this size as the test reports, so the ratio is expected near 0.95.
TOLERANCE = 0.15


def pair_deck():
    lines = ["* mismatch check: pfet pairs", f".lib {LIBRARY} tt_mm", f".option seed={SEED}",
             ".temp 27", "VDD vdd 0 1.8", f"VCM cm 0 {GATE}"]
    device = f"sky130_fd_pr__pfet_01v8 w=4 l=0.18 m={FINGERS} mult={FINGERS}"
    for index in range(PAIRS):
        lines += [f"IT{index} vdd s{index} {TAIL:g}",
                  f"XA{index} da{index} cm s{index} vdd {device}",
                  f"XB{index} db{index} gb{index} s{index} vdd {device}",
                  f"VA{index} da{index} 0 0",
                  f"VB{index} db{index} 0 0",
                  f"BL{index} gb{index} 0 v = {GATE} + {LOOP_GAIN:g} * (i(VB{index}) - i(VA{index}))"]
    thresholds = [f"@m.x{side}{index}.msky130_fd_pr__pfet_01v8[vth]" for index in range(PAIRS)
                  for side in "ab"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "save all"]
    lines += [f"save {' '.join(thresholds[start:start + 100])}" for start in range(0, len(thresholds), 100)]
    lines += ["op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(text, pattern):
    found = {int(index): float(value) for index, value in re.findall(pattern, text, re.M)}
    assert sorted(found) == list(range(PAIRS)), f"ngspice printed {len(found)} of {PAIRS} values"
    return np.array([found[index] for index in range(PAIRS)])


def test_pair_offset_against_ngspice(tmp_path, figure):
    (tmp_path / "pairs.sp").write_text(pair_deck())
    result = subprocess.run(["ngspice", "-b", "-n", "pairs.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    (tmp_path / "pairs.log").write_text(log)
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    assert result.returncode == 0 and not errors, f"ngspice failed on {tmp_path / 'pairs.sp'}: {errors[:3]}"

    offset = printed(result.stdout, r"^gb(\d+) = (\S+)$") - GATE
    first = printed(result.stdout, r"^va(\d+)#branch = (\S+)$")
    second = printed(result.stdout, r"^vb(\d+)#branch = (\S+)$")
    assert np.allclose(first + second, TAIL, rtol=1e-6)
    # 1.6 nA apart would be under 2 uV at the gate
    assert np.max(np.abs(first - second)) < 1e-5 * TAIL, "the loop left the drain currents apart"

    threshold = (printed(result.stdout, r"^@m\.xb(\d+)\.\S+\[vth\] = (\S+)$")
                 - printed(result.stdout, r"^@m\.xa(\d+)\.\S+\[vth\] = (\S+)$"))

    measured = float(np.std(offset, ddof=1)) * 1e3
    predicted = pair_offset_sigma("pfet_01v8", 4, 0.18, FINGERS)
    ratio = measured / predicted
    figure("mismatch pair offset", f"pfet 4/0.18 um x {FINGERS}, {PAIRS} pairs: {measured:.3f} mV"
           f" at the gate against {predicted:.3f} mV predicted ({ratio - 1:+.1%}, limit {TOLERANCE:.0%});"
           f" threshold difference {np.std(threshold, ddof=1) * 1e3:.3f} mV, gate offset"
           f" {abs(np.polyfit(threshold, offset, 1)[0]):.3f} of it")
    assert abs(ratio - 1) <= TOLERANCE
