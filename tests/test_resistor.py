import json
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from cesia import resistor, tables
from cesia.device import TableError
from cesia.kit import RESISTOR_WIDTHS, SizeError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
TOLERANCE = 1e-3
HAND_TOLERANCE = 5e-3

# between the tabulated 10 and 50 um
WIDTH, LENGTH = 1.41, 17.3
POINTS = [(corner, temp) for corner in ("high", "low") for temp in (-40, 125)]
PRINTED = re.compile(r"^(i\(vr\)|imag\(i\(vc\)\))\s*=\s*(\S+)", re.M)


def looked_up():
    return resistor.table(str(TABLES))


def worst(errors):
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


# SECOND SIMULATION

def direct_deck(section, temp):
    """One resistor at .temp, read by print rather than by the build's raw files."""
    return "\n".join([
        f"* cesia resistor check: {section}, {temp} C",
        f".lib {LIBRARY} {section}",
        f".temp {temp}",
        "VR r 0 dc 1",
        f"XR r 0 0 sky130_fd_pr__res_high_po w={WIDTH:g} l={LENGTH:g}",
        "VC c 0 dc 0 ac 1",
        f"XC c c 0 sky130_fd_pr__res_high_po w={WIDTH:g} l={LENGTH:g}",
        ".control", "set num_threads=1", "set numdgt=12",
        "op", "print i(vr)",
        "ac lin 1 1e6 1e6", "print imag(i(vc))",
        ".endc", ".end"]) + "\n"


def direct_run(folder, corner, temp):
    netlist = folder / f"{corner}_{temp}.sp"
    netlist.write_text(direct_deck(resistor.CORNERS[corner], temp))
    result = subprocess.run(["ngspice", "-b", "-n", netlist.name], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    values = dict(PRINTED.findall(result.stdout))
    if result.returncode or len(values) != 2:
        raise RuntimeError(f"ngspice failed on {netlist}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {"resistance": -1 / float(values["i(vr)"]),
            "capacitance": -float(values["imag(i(vc))"]) / (2 * math.pi * 1e6)}


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor")
    with ThreadPoolExecutor(len(POINTS)) as pool:
        runs = {point: pool.submit(direct_run, folder, *point) for point in POINTS}
        return {point: job.result() for point, job in runs.items()}


def test_length_between_tabulated():
    assert LENGTH not in resistor.LENGTHS
    assert resistor.LENGTHS[2] < LENGTH < resistor.LENGTHS[3]


@pytest.mark.parametrize("corner, temp", POINTS)
def test_lookup_against_ngspice(corner, temp, direct, figure):
    table = looked_up()
    errors = {name: getattr(table, name)(WIDTH, LENGTH, temp, corner).item()
              / direct[(corner, temp)][name] - 1 for name in ("resistance", "capacitance")}
    name, error = worst(errors)
    figure(f"resistor: {WIDTH:g}/{LENGTH:g} um against ngspice, worst",
           f"{error * 100:+.2g}% ({name}, {corner}, {temp} C)", error)
    assert max(abs(value) for value in errors.values()) < TOLERANCE, errors


# HAND CALCULATION

def test_hand_calculation(figure):
    # sky130_fd_pr__res_high_po in continuous/models_resistors.spice with the tt values
    # of parameters_res_nom.spice and parameters_cap_nom.spice, at 0.35/5 um and 125 C.
    width, length, temp = 0.35, 5.0, 125
    body_width = width - 0.001 - 0.0672 * (0.69 - width)                  # weff 0.326152 um
    head = 345.8312 / (body_width + 0.1558)                               # 717.56 Ohm
    heating = 1 + 0.514e-3 * (temp - 30) + 0.122e-5 * (temp - 30) ** 2   # 1.05984
    body = 325 * (length + 0.247) / body_width * heating                  # 5541.3 Ohm
    capacitance = body_width * (length + 2.08) * 1.06e-4 * 1e-12          # 0.2448 fF

    table = looked_up()
    errors = {"resistance": table.resistance(width, length, temp, "nominal") / (head + body) - 1,
              "capacitance": table.capacitance(width, length, temp, "nominal") / capacitance - 1}
    figure("resistor: 0.35/5 um, nominal, 125 C against the hand calculation",
           f"{head + body:.1f} Ohm, {capacitance * 1e15:.4f} fF; "
           + ", ".join(f"{name} {error * 100:+.2g}%" for name, error in errors.items()))
    assert max(abs(error) for error in errors.values()) < HAND_TOLERANCE, errors

    # the length for 10 kOhm at the same width, corner and temperature
    wanted = (10e3 - head) / (325 / body_width * heating) - 0.247         # 8.542 um
    error = table.length_for(10e3, width, temp, "nominal") / wanted - 1
    figure("resistor: length for 10 kOhm at 0.35 um, nominal, 125 C against the hand calculation",
           f"{wanted:.4f} um, {error * 100:+.2g}%")
    assert abs(error) < HAND_TOLERANCE


# LOOK-UP

def test_length_for_inverts_resistance():
    table = looked_up()
    lengths = np.array([resistor.LENGTH_RANGE[0], 3.7, 17.3, 444.0, resistor.LENGTH_RANGE[1]])
    for corner in resistor.CORNERS:
        values = table.resistance(0.69, lengths, -40, corner)
        assert np.allclose(table.length_for(values, 0.69, -40, corner), lengths, rtol=1e-12)


def test_lookup_keeps_query_shape():
    table = looked_up()
    assert np.shape(table.resistance(2.85, 10.0, 27, "nominal")) == ()
    assert np.shape(table.resistance(2.85, [[1.0], [2.0]], 27, "nominal")) == (2, 1)
    assert np.shape(table.capacitance(2.85, [1.0, 2.0, 3.0], 27, "high")) == (3,)
    assert np.shape(table.length_for([1e3, 2e3], 2.85, 27, "low")) == (2,)


def test_module_functions_read_the_table():
    assert (resistor.resistance(5.73, 8.0, 27, "low", str(TABLES))
            == looked_up().resistance(5.73, 8.0, 27, "low"))
    assert (resistor.capacitance(5.73, 8.0, 27, "low", str(TABLES))
            == looked_up().capacitance(5.73, 8.0, 27, "low"))
    assert (resistor.length_for(4e3, 5.73, 27, "low", str(TABLES))
            == looked_up().length_for(4e3, 5.73, 27, "low"))


# CORNERS

@pytest.mark.parametrize("width", RESISTOR_WIDTHS)
@pytest.mark.parametrize("temp", resistor.TEMPERATURES)
def test_corner_order(width, temp, figure):
    table = looked_up()
    for name in ("resistance", "capacitance"):
        values = {corner: getattr(table, name)(width, LENGTH, temp, corner).item()
                  for corner in resistor.CORNERS}
        for order in (list(resistor.CORNERS), list(resistor.CORNERS)[::-1]):
            assert max(order, key=values.get) == "high"
            assert min(order, key=values.get) == "low"
        assert values["low"] < values["nominal"] < values["high"]
        if width == WIDTH and temp == 27:
            figure("resistor: corner spread at 1.41/17.3 um, 27 C",
                   f"{name} {values['nominal']:.5g}, high {values['high'] / values['nominal'] - 1:+.2%},"
                   f" low {values['low'] / values['nominal'] - 1:+.2%}")


# REFUSED QUERIES

QUERY = {"width": WIDTH, "length": LENGTH, "temp": 27, "corner": "nominal"}
PAST = 1e-3
INSIDE = 5e-10
SHORTEST, LONGEST = resistor.LENGTH_RANGE
SIZES = [{"width": 1.42}, {"width": 1.40}, {"width": 0.36}, {"width": 0.34}, {"width": 5.74},
         {"length": SHORTEST - PAST}, {"length": LONGEST + PAST}, {"length": [10.0, LONGEST + PAST]},
         {"length": [SHORTEST - PAST, 10.0]}, {"length": float("nan")}, {"temp": 26}, {"temp": 28},
         {"temp": 25}]


def change_label(change):
    return "-".join(f"{name}={value}" for name, value in change.items())


@pytest.mark.parametrize("change", SIZES, ids=change_label)
@pytest.mark.parametrize("quantity", ["resistance", "capacitance"])
def test_refused_size(quantity, change):
    with pytest.raises(SizeError):
        getattr(looked_up(), quantity)(**(QUERY | change))


@pytest.mark.parametrize("length", [SHORTEST, LONGEST, SHORTEST - INSIDE, LONGEST + INSIDE])
def test_range_edges_accepted(length):
    table = looked_up()
    assert table.resistance(**(QUERY | {"length": length})) == table.resistance(
        **(QUERY | {"length": min(max(length, SHORTEST), LONGEST)}))


def test_made_up_corner():
    with pytest.raises(TableError, match="no resistor corner 'nokit'"):
        looked_up().resistance(**(QUERY | {"corner": "nokit"}))
    with pytest.raises(TableError, match="no resistor corner 'nokit'"):
        looked_up().length_for(5e3, WIDTH, 27, "nokit")


@pytest.mark.parametrize("end", ["short", "long"])
def test_length_for_out_of_reach(end):
    table = looked_up()
    edge = table.resistance(WIDTH, SHORTEST if end == "short" else LONGEST, 125, "high").item()
    past = edge * (1 - 1e-6) if end == "short" else edge * (1 + 1e-6)
    with pytest.raises(SizeError, match="out of reach"):
        table.length_for(past, WIDTH, 125, "high")
    with pytest.raises(SizeError, match="out of reach"):
        table.length_for([5e3, past], WIDTH, 125, "high")
    assert SHORTEST <= table.length_for(edge, WIDTH, 125, "high") <= LONGEST


@pytest.mark.parametrize("change", [{"width": 1.42}, {"temp": 26}])
def test_length_for_refused_size(change):
    query = {"width": WIDTH, "temp": 27, "corner": "nominal"} | change
    with pytest.raises(SizeError):
        looked_up().length_for(5e3, **query)


# REFUSED TABLES

@pytest.fixture(scope="module")
def arrays():
    with np.load(TABLES / resistor.TABLE_NAME) as data:
        return {name: data[name] for name in data.files}


def write(folder, contents):
    np.savez(folder / resistor.TABLE_NAME, **contents)
    return folder


def test_copy_loads(arrays, tmp_path):
    copy = resistor.ResistorTable(write(tmp_path, arrays))
    assert copy.resistance(**QUERY) == looked_up().resistance(**QUERY)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="no resistor table"):
        resistor.ResistorTable(tmp_path)


@pytest.mark.parametrize("kind", ["text", "truncated", "empty"])
def test_garbled_table(kind, tmp_path):
    content = {"text": b"not a table\n", "empty": b"",
               "truncated": (TABLES / resistor.TABLE_NAME).read_bytes()[:2048]}[kind]
    (tmp_path / resistor.TABLE_NAME).write_bytes(content)
    with pytest.raises(TableError, match="does not load"):
        resistor.ResistorTable(tmp_path)


def test_garbled_manifest(arrays, tmp_path):
    with pytest.raises(TableError, match="does not load"):
        resistor.ResistorTable(write(tmp_path, arrays | {"manifest": "{not json"}))


@pytest.mark.parametrize("name", ["resistance_per_um", "end_capacitance", "manifest"])
def test_table_lacks_array(name, arrays, tmp_path):
    contents = {key: values for key, values in arrays.items() if key != name}
    with pytest.raises(TableError, match=f"lacks {name}"):
        resistor.ResistorTable(write(tmp_path, contents))


@pytest.mark.parametrize("damage", ["nan", "shape", "negative"])
def test_garbled_values(damage, arrays, tmp_path):
    values = arrays["resistance_per_um"].copy()
    if damage == "nan":
        values[1, 2, 0] = np.nan
    elif damage == "shape":
        values = values[:, :2]
    else:
        values[4, 0, 2] = -values[4, 0, 2]
    with pytest.raises(TableError, match="garbled|not positive"):
        resistor.ResistorTable(write(tmp_path, arrays | {"resistance_per_um": values}))


def test_model_hash_mismatch(arrays, tmp_path):
    manifest = json.loads(str(arrays["manifest"]))
    manifest["model_hash"] = "0" * 64
    with pytest.raises(TableError, match="other model files"):
        resistor.ResistorTable(write(tmp_path, arrays | {"manifest": json.dumps(manifest)}))


def test_table_without_a_width(arrays, tmp_path):
    manifest = json.loads(str(arrays["manifest"]))
    manifest["grid"]["widths"] = manifest["grid"]["widths"][:-1]
    contents = {name: values[:-1] for name, values in arrays.items() if name in resistor.ARRAYS}
    copy = resistor.ResistorTable(write(tmp_path, contents | {"manifest": json.dumps(manifest)}))
    with pytest.raises(TableError, match="holds no width 5.73"):
        copy.resistance(5.73, 10.0, 27, "nominal")


# FIT

@pytest.mark.parametrize("miss", [resistor.FIT_LIMIT * (1 + 1e-6), 1.0, float("nan")])
def test_miss_past_limit_fails(miss):
    with pytest.raises(tables.TableBuildError):
        resistor.check_miss(miss, "check")


def test_miss_at_limit_passes():
    assert resistor.check_miss(resistor.FIT_LIMIT * (1 - 1e-6), "check") < resistor.FIT_LIMIT


@pytest.mark.parametrize("order", [1, -1])
def test_worst_miss_either_order(order):
    measured = np.array([100.0, 200.0, 300.0])[::order]
    fitted = np.array([100.05, 199.0, 300.3])[::order]
    assert resistor.worst_miss(fitted, measured) == pytest.approx(5e-3)
    assert resistor.worst_miss(measured, fitted) == pytest.approx(1 / 199.0)


@pytest.mark.parametrize("measured", [[100.0, np.nan, 300.0], [100.0, 0.0, 300.0]])
def test_worst_miss_refuses_garbled(measured):
    with pytest.raises(tables.TableBuildError):
        resistor.worst_miss([100.0, 200.0, 300.0], measured)


def test_fit_reproduces_table(arrays):
    manifest = json.loads(str(arrays["manifest"]))
    lines, misses = resistor.fit(arrays["resistance"], arrays["capacitance"], manifest["grid"]["corners"])
    for name, values in lines.items():
        assert np.allclose(values, arrays[name], rtol=1e-12, atol=0)
    assert max(misses.values()) < resistor.FIT_LIMIT


@pytest.mark.parametrize("length_index", [0, len(resistor.LENGTHS) - 1])
def test_bowed_length_fails_fit(arrays, length_index):
    resistance = arrays["resistance"].copy()
    resistance[2, length_index, 1, 0] *= 1.01
    with pytest.raises(tables.TableBuildError, match="misses a tabulated length"):
        resistor.fit(resistance, arrays["capacitance"], list(resistor.CORNERS))


# BUILD

def test_table_built_at_the_kit(arrays):
    manifest = json.loads(str(arrays["manifest"]))
    assert manifest["sections"] == resistor.CORNERS
    assert manifest["grid"]["widths"] == list(RESISTOR_WIDTHS)
    assert manifest["grid"]["lengths"] == list(resistor.LENGTHS)
    assert manifest["grid"]["temperatures"] == list(resistor.TEMPERATURES)
    assert manifest["model_hash"] == tables.model_hash(tables.kit_library())


def test_made_up_corner_fails_build(tmp_path):
    with pytest.raises(tables.TableBuildError):
        resistor.build(tmp_path / "tables", corners={"nokit": "nokit"}, workers=1,
                       progress=lambda line: None)
    assert not (tmp_path / "tables" / resistor.TABLE_NAME).exists()
