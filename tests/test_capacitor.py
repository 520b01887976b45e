import json
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from cesia import capacitor, tables
from cesia.device import TableError
from cesia.kit import SizeError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
GENERATOR = "sky130A/libs.tech/magic/sky130A.tcl"
TOLERANCE = 1e-3
HAND_TOLERANCE = 5e-3

# neither side is one of the tabulated 2, 5, 12 and 30 um
WIDTH, LENGTH = 3.7, 23.9
POINTS = [("high", 125), ("low", -40)]
PRINTED = re.compile(r"^imag\(i\(vc\)\)\s*=\s*(\S+)", re.M)


def looked_up():
    return capacitor.table(str(TABLES))


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's files cannot be read"
    path = Path(root) / relative
    assert path.is_file(), f"{path} is missing"
    return path.read_text()


# KIT

def test_side_range_is_the_generator():
    text = kit_file(GENERATOR)
    start = text.index("proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults")
    block = text[start:text.index("\n}", start)]
    limits = {name: float(value) for name, value in re.findall(r"\b([wl](?:min|max))\s+(\S+)", block)}
    assert limits == {"wmin": capacitor.SIDE_RANGE[0], "lmin": capacitor.SIDE_RANGE[0],
                      "wmax": capacitor.SIDE_RANGE[1], "lmax": capacitor.SIDE_RANGE[1]}


@pytest.mark.parametrize("corner, parameters", [("nominal", "nom"), ("high", "high"), ("low", "low")])
def test_section_sets_the_capacitor_corner(corner, parameters):
    text = kit_file("sky130A/libs.tech/combined/sky130.lib.spice")
    section = capacitor.CORNERS[corner]
    block = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}$", text, re.M | re.S)
    assert block, f"no section {section} in the combined library"
    included = re.findall(r"parameters_cap_(\w+)\.spice", block.group(1))
    assert included == [parameters]


# SECOND SIMULATION

def direct_deck(section, temp):
    """One capacitor at .temp, read by print rather than by the build's raw files."""
    return "\n".join([
        f"* cesia capacitor check: {section}, {temp} C",
        f".lib {LIBRARY} {section}",
        f".temp {temp}",
        "VC c 0 dc 0 ac 1",
        f"XC c 0 sky130_fd_pr__cap_mim_m3_1 w={WIDTH:g} l={LENGTH:g}",
        ".control", "set num_threads=1", "set numdgt=12",
        "ac lin 1 1e6 1e6", "print imag(i(vc))",
        ".endc", ".end"]) + "\n"


def direct_run(folder, corner, temp):
    netlist = folder / f"{corner}_{temp}.sp"
    netlist.write_text(direct_deck(capacitor.CORNERS[corner], temp))
    result = subprocess.run(["ngspice", "-b", "-n", netlist.name], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    values = PRINTED.findall(result.stdout)
    if result.returncode or len(values) != 1:
        raise RuntimeError(f"ngspice failed on {netlist}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return -float(values[0]) / (2 * math.pi * 1e6)


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitor")
    with ThreadPoolExecutor(len(POINTS)) as pool:
        runs = {point: pool.submit(direct_run, folder, *point) for point in POINTS}
        return {point: job.result() for point, job in runs.items()}


def test_size_not_tabulated():
    assert WIDTH not in capacitor.SIDES and LENGTH not in capacitor.SIDES
    assert capacitor.SIDES[0] < WIDTH < capacitor.SIDES[1]
    assert capacitor.SIDES[2] < LENGTH < capacitor.SIDES[3]


@pytest.mark.parametrize("corner, temp", POINTS)
def test_lookup_against_ngspice(corner, temp, direct, figure):
    error = looked_up().capacitance(WIDTH, LENGTH, temp, corner).item() / direct[(corner, temp)] - 1
    figure(f"capacitor: {WIDTH:g}/{LENGTH:g} um against ngspice, worst",
           f"{error * 100:+.2g}% ({corner}, {temp} C, {direct[(corner, temp)] * 1e15:.4f} fF)", error)
    assert abs(error) < TOLERANCE


# HAND CALCULATION

def test_hand_calculation(figure):
    # sky130_fd_pr__cap_mim_m3_1 in continuous/models_capacitors.spice with the nominal
    # sw_cap_mim_ca = 2e-15 F/um2 and sw_cap_mim_dw = 0.15 um of parameters_cap_nom.spice.
    # The model takes ca (w + dw) (l + dw), at 10/20 um and 27 C.
    width, length, area, grown = 10.0, 20.0, 2e-15, 0.15
    perimeter = area * grown / 2                                    # 0.15 fF/um
    fixed = area * grown ** 2                                       # 0.045 fF
    wanted = area * width * length + perimeter * 2 * (width + length) + fixed
    # 400 fF + 0.15 fF/um x 60 um + 0.045 fF = 409.045 fF
    assert wanted == pytest.approx(area * (width + grown) * (length + grown), rel=1e-12)

    table = looked_up()
    error = table.capacitance(width, length, 27, "nominal") / wanted - 1
    figure("capacitor: 10/20 um, nominal, 27 C against the hand calculation",
           f"{wanted * 1e15:.3f} fF, {error * 100:+.2g}%")
    assert abs(error) < HAND_TOLERANCE

    # the square for 1 pF: ca (s + dw)^2 = 1 pF, s = sqrt(500 um2) - 0.15 um = 22.2107 um
    side = math.sqrt(1e-12 / area) - grown
    error = table.side_for(1e-12, 27, "nominal") / side - 1
    figure("capacitor: square side for 1 pF, nominal, 27 C against the hand calculation",
           f"{side:.4f} um, {error * 100:+.2g}%")
    assert abs(error) < HAND_TOLERANCE


# LOOK-UP

def test_side_for_inverts_capacitance():
    table = looked_up()
    sides = np.array([capacitor.SIDE_RANGE[0], 3.3, 11.1, 27.4, capacitor.SIDE_RANGE[1]])
    for corner in capacitor.CORNERS:
        values = table.capacitance(sides, sides, -40, corner)
        assert np.allclose(table.side_for(values, -40, corner), sides, rtol=1e-12)


def test_lookup_keeps_query_shape():
    table = looked_up()
    assert np.shape(table.capacitance(5.0, 10.0, 27, "nominal")) == ()
    assert np.shape(table.capacitance([[3.0], [4.0]], [5.0, 6.0, 7.0], 27, "high")) == (2, 3)
    assert np.shape(table.side_for([1e-13, 2e-13], 27, "low")) == (2,)


def test_module_functions_read_the_table():
    assert (capacitor.capacitance(7.0, 9.0, 27, "low", str(TABLES))
            == looked_up().capacitance(7.0, 9.0, 27, "low"))
    assert capacitor.side_for(3e-13, 27, "low", str(TABLES)) == looked_up().side_for(3e-13, 27, "low")


@pytest.mark.parametrize("corner", list(capacitor.CORNERS))
def test_no_temperature_dependence(corner):
    values = [looked_up().capacitance(WIDTH, LENGTH, temp, corner) for temp in capacitor.TEMPERATURES]
    assert max(values) == min(values)


# CORNERS

@pytest.mark.parametrize("temp", capacitor.TEMPERATURES)
def test_corner_order(temp, figure):
    table = looked_up()
    values = {corner: table.capacitance(WIDTH, LENGTH, temp, corner).item() for corner in capacitor.CORNERS}
    for order in (list(capacitor.CORNERS), list(capacitor.CORNERS)[::-1]):
        assert max(order, key=values.get) == "high"
        assert min(order, key=values.get) == "low"
    assert values["low"] < values["nominal"] < values["high"]
    if temp == 27:
        figure(f"capacitor: corner spread at {WIDTH:g}/{LENGTH:g} um, 27 C",
               f"{values['nominal'] * 1e15:.4f} fF, high {values['high'] / values['nominal'] - 1:+.2%},"
               f" low {values['low'] / values['nominal'] - 1:+.2%}")


# REFUSED QUERIES

QUERY = {"width": WIDTH, "length": LENGTH, "temp": 27, "corner": "nominal"}
PAST = 1e-3
INSIDE = 5e-10
SMALLEST, LARGEST = capacitor.SIDE_RANGE
SIZES = [{"width": SMALLEST - PAST}, {"width": LARGEST + PAST}, {"length": SMALLEST - PAST},
         {"length": LARGEST + PAST}, {"width": [5.0, LARGEST + PAST]}, {"length": [SMALLEST - PAST, 5.0]},
         {"width": float("nan")}, {"length": float("nan")}, {"temp": 26}, {"temp": 28}, {"temp": 25}]


def change_label(change):
    return "-".join(f"{name}={value}" for name, value in change.items())


@pytest.mark.parametrize("change", SIZES, ids=change_label)
def test_refused_size(change):
    with pytest.raises(SizeError):
        looked_up().capacitance(**(QUERY | change))


@pytest.mark.parametrize("side", [SMALLEST, LARGEST, SMALLEST - INSIDE, LARGEST + INSIDE])
def test_range_edges_accepted(side):
    table = looked_up()
    clipped = min(max(side, SMALLEST), LARGEST)
    assert (table.capacitance(**(QUERY | {"width": side, "length": side}))
            == table.capacitance(**(QUERY | {"width": clipped, "length": clipped})))


def test_made_up_corner():
    with pytest.raises(TableError, match="no capacitor corner 'nokit'"):
        looked_up().capacitance(**(QUERY | {"corner": "nokit"}))
    with pytest.raises(TableError, match="no capacitor corner 'nokit'"):
        looked_up().side_for(1e-12, 27, "nokit")


@pytest.mark.parametrize("end", ["small", "large"])
def test_side_for_out_of_reach(end):
    table = looked_up()
    side = SMALLEST if end == "small" else LARGEST
    edge = table.capacitance(side, side, 125, "high").item()
    past = edge * (1 - 1e-6) if end == "small" else edge * (1 + 1e-6)
    with pytest.raises(SizeError, match="out of reach"):
        table.side_for(past, 125, "high")
    with pytest.raises(SizeError, match="out of reach"):
        table.side_for([1e-13, past], 125, "high")
    assert SMALLEST <= table.side_for(edge, 125, "high") <= LARGEST


@pytest.mark.parametrize("wanted", [0.0, -1e-12, float("nan")])
def test_side_for_refuses_no_capacitance(wanted):
    with pytest.raises(SizeError, match="out of reach"):
        looked_up().side_for(wanted, 27, "nominal")


def test_side_for_refused_temperature():
    with pytest.raises(SizeError, match="not tabulated"):
        looked_up().side_for(1e-12, 26, "nominal")


# REFUSED TABLES

@pytest.fixture(scope="module")
def arrays():
    with np.load(TABLES / capacitor.TABLE_NAME) as data:
        return {name: data[name] for name in data.files}


def write(folder, contents):
    np.savez(folder / capacitor.TABLE_NAME, **contents)
    return folder


def test_copy_loads(arrays, tmp_path):
    copy = capacitor.CapacitorTable(write(tmp_path, arrays))
    assert copy.capacitance(**QUERY) == looked_up().capacitance(**QUERY)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="no capacitor table"):
        capacitor.CapacitorTable(tmp_path)


@pytest.mark.parametrize("kind", ["text", "truncated", "empty"])
def test_garbled_table(kind, tmp_path):
    content = {"text": b"not a table\n", "empty": b"",
               "truncated": (TABLES / capacitor.TABLE_NAME).read_bytes()[:1024]}[kind]
    (tmp_path / capacitor.TABLE_NAME).write_bytes(content)
    with pytest.raises(TableError, match="does not load"):
        capacitor.CapacitorTable(tmp_path)


def test_garbled_manifest(arrays, tmp_path):
    with pytest.raises(TableError, match="does not load"):
        capacitor.CapacitorTable(write(tmp_path, arrays | {"manifest": "{not json"}))


@pytest.mark.parametrize("name", ["area_capacitance", "fixed_capacitance", "capacitance", "manifest"])
def test_table_lacks_array(name, arrays, tmp_path):
    contents = {key: values for key, values in arrays.items() if key != name}
    with pytest.raises(TableError, match=f"lacks {name}"):
        capacitor.CapacitorTable(write(tmp_path, contents))


@pytest.mark.parametrize("damage", ["nan", "shape", "negative"])
def test_garbled_values(damage, arrays, tmp_path):
    values = arrays["area_capacitance"].copy()
    if damage == "nan":
        values[1, 2] = np.nan
    elif damage == "shape":
        values = values[:, :2]
    else:
        values[2, 0] = -values[2, 0]
    with pytest.raises(TableError, match="garbled|not positive"):
        capacitor.CapacitorTable(write(tmp_path, arrays | {"area_capacitance": values}))


def test_model_hash_mismatch(arrays, tmp_path):
    manifest = json.loads(str(arrays["manifest"]))
    manifest["model_hash"] = "0" * 64
    with pytest.raises(TableError, match="other model files"):
        capacitor.CapacitorTable(write(tmp_path, arrays | {"manifest": json.dumps(manifest)}))


# FIT

@pytest.mark.parametrize("miss", [capacitor.FIT_LIMIT * (1 + 1e-6), 1.0, float("nan")])
def test_miss_past_limit_fails(miss):
    with pytest.raises(tables.TableBuildError):
        capacitor.check_miss(miss, "check")


def test_miss_at_limit_passes():
    assert capacitor.check_miss(capacitor.FIT_LIMIT * (1 - 1e-6), "check") < capacitor.FIT_LIMIT


def test_fit_reproduces_table(arrays):
    manifest = json.loads(str(arrays["manifest"]))
    terms, miss = capacitor.fit(arrays["capacitance"], manifest["grid"]["corners"])
    for name, values in terms.items():
        assert np.allclose(values, arrays[name], rtol=1e-9, atol=0)
    assert miss < capacitor.FIT_LIMIT


@pytest.mark.parametrize("side_index", [0, len(capacitor.SIDES) - 1])
def test_bowed_size_fails_fit(arrays, side_index):
    capacitance = arrays["capacitance"].copy()
    capacitance[side_index, side_index, 1, 0] *= 1.01
    with pytest.raises(tables.TableBuildError, match="misses a tabulated size"):
        capacitor.fit(capacitance, list(capacitor.CORNERS))


def test_area_and_perimeter_alone_miss(arrays):
    # The fixed term ca dw^2 left out, as a fit of area and perimeter alone would.
    widths, lengths = np.meshgrid(capacitor.SIDES, capacitor.SIDES, indexing="ij")
    terms = capacitor.basis(widths, lengths).reshape(-1, 3)[:, :2]
    measured = arrays["capacitance"][:, :, 0, 1].reshape(-1)
    coefficients = np.linalg.lstsq(terms, measured, rcond=None)[0]
    with pytest.raises(tables.TableBuildError, match="misses a tabulated size"):
        capacitor.check_miss(capacitor.worst_miss(terms @ coefficients, measured), "two terms")


# BOTTOM PLATE

def test_plates_to_ground_measured_zero(arrays):
    assert json.loads(str(arrays["manifest"]))["plates_to_ground"] == 0


@pytest.mark.parametrize("share", [capacitor.PLATE_LIMIT * (1 + 1e-3), 0.05])
def test_plates_to_ground_fails(share):
    capacitance = np.array([1e-13, 2e-13, 4e-13])
    plates = np.array([0.0, share * 2e-13, 0.0])
    with pytest.raises(tables.TableBuildError, match="to ground"):
        capacitor.check_plates(capacitance, plates, "check")
    with pytest.raises(tables.TableBuildError, match="to ground"):
        capacitor.check_plates(capacitance[::-1], plates[::-1], "check")


def test_plates_within_limit_pass():
    capacitance = np.array([1e-13, 2e-13])
    share = capacitor.PLATE_LIMIT * (1 - 1e-3)
    assert capacitor.check_plates(capacitance, capacitance * share, "check") == pytest.approx(share)


@pytest.mark.parametrize("plates", [[0.0, np.nan], [0.0, np.inf]])
def test_plates_garbled_fails(plates):
    with pytest.raises(tables.TableBuildError, match="cannot be checked"):
        capacitor.check_plates(np.array([1e-13, 2e-13]), np.array(plates), "check")


# BUILD

def test_table_built_at_the_kit(arrays):
    manifest = json.loads(str(arrays["manifest"]))
    assert manifest["sections"] == capacitor.CORNERS
    assert manifest["grid"]["widths"] == list(capacitor.SIDES)
    assert manifest["grid"]["lengths"] == list(capacitor.SIDES)
    assert manifest["grid"]["temperatures"] == list(capacitor.TEMPERATURES)
    assert manifest["model_hash"] == tables.model_hash(tables.kit_library())


def test_made_up_corner_fails_build(tmp_path):
    with pytest.raises(tables.TableBuildError):
        capacitor.build(tmp_path / "tables", corners={"nokit": "nokit"}, workers=1,
                        progress=lambda line: None)
    assert not (tmp_path / "tables" / capacitor.TABLE_NAME).exists()
