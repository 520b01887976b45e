import csv
import json
import math
import struct
import zipfile
from pathlib import Path

import numpy as np
import pytest

from cesia import tables
from cesia.device import Table, TableError, table
from cesia.kit import DEVICES, FINGER_WIDTHS, SizeError
from spice import QUANTITIES, Point, operating_points

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
TOLERANCE = 0.02
BOLTZMANN = 8.617333262e-5   # k/q in V/K


def read_points():
    with open(ROOT / "tests" / "cases" / "table_points.csv", newline="") as file:
        return [Point(row["device"], row["corner"], float(row["width"]), float(row["length"]),
                      int(row["temp"]), float(row["vgs"]), float(row["vds"]), float(row["vsb"]))
                for row in csv.DictReader(file)]


def label(point):
    return "-".join(f"{value:g}" if isinstance(value, float) else str(value) for value in point)


POINTS = read_points()

# one on-grid bias for the width check
WIDTH_POINTS = [Point(device, "tt", width, 0.15, 27, 0.81, 0.9, 0.0)
                for device in DEVICES for width in FINGER_WIDTHS]


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    return operating_points(POINTS + WIDTH_POINTS, tmp_path_factory.mktemp("op"))


def looked_up(device, corner="tt"):
    return table(device, corner, str(TABLES))


def raw(device, corner="tt"):
    with np.load(TABLES / tables.table_name(device, corner)) as data:
        return {name: data[name] for name in data.files}


def index(values, value):
    return int(np.flatnonzero(np.isclose(values, value, rtol=0, atol=1e-9))[0])


# SECOND SIMULATION

def test_points_cover_devices_and_corners():
    assert ({(point.device, point.corner) for point in POINTS}
            == {(device, corner) for device in DEVICES for corner in tables.CORNERS})


def test_points_off_grid():
    grid = tables.grid()
    for point in POINTS:
        for axis in ("vgs", "vds", "vsb"):
            distance = np.abs(np.array(grid[axis]) - getattr(point, axis)).min()
            assert distance > 0.002, f"{label(point)}: {axis} is on the grid"


def worst(errors):
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


@pytest.mark.parametrize("point", POINTS, ids=label)
def test_lookup_against_ngspice(point, direct, figure):
    errors = {}
    for quantity in QUANTITIES:
        value = looked_up(point.device, point.corner).lookup(
            quantity, point.width, point.length, point.temp, point.vgs, point.vds, point.vsb)
        errors[quantity] = value.item() / direct[point][quantity] - 1
    name, error = worst(errors)
    figure("tables: ID, gm and gds at the off-grid points against ngspice, worst",
           f"{error * 100:+.3f}% ({name}, {label(point)})", error)
    assert max(abs(error) for error in errors.values()) < TOLERANCE, errors


# SELF-CONSISTENCY

@pytest.mark.parametrize("device", DEVICES)
def test_conductances_are_derivatives(device, figure):
    data = raw(device)
    grid = json.loads(str(data["manifest"]))["grid"]
    place = (index(grid["widths"], 4.0), index(grid["lengths"], 0.15),
             index(grid["temperatures"], 27), index(grid["vsb"], 0.0))
    gate, drain = index(grid["vgs"], 0.99), index(grid["vds"], 0.99)
    current = data["id"][place].astype(float)

    gate_slope = ((current[gate + 1, drain] - current[gate - 1, drain])
                  / (grid["vgs"][gate + 1] - grid["vgs"][gate - 1]))
    drain_slope = ((current[gate, drain + 1] - current[gate, drain - 1])
                   / (grid["vds"][drain + 1] - grid["vds"][drain - 1]))
    errors = {"gm": data["gm"][place][gate, drain] / gate_slope - 1,
              "gds": data["gds"][place][gate, drain] / drain_slope - 1}
    name, error = worst(errors)
    figure("tables: gm and gds against differences of the tabulated ID, worst",
           f"{error * 100:+.3f}% ({name}, {device})", error)
    assert max(abs(error) for error in errors.values()) < TOLERANCE, errors


@pytest.mark.parametrize("device", DEVICES)
def test_weak_inversion_gm_over_id(device, figure):
    data = raw(device)
    grid = json.loads(str(data["manifest"]))["grid"]
    place = (index(grid["widths"], 4.0), index(grid["lengths"], 0.5),
             index(grid["temperatures"], 27), index(grid["vsb"], 0.0))
    low, drain = index(grid["vgs"], 0.18), index(grid["vds"], 0.9)
    high = low + 1
    current = data["id"][place].astype(float)
    assert grid["vgs"][high] < data["vt"][place][high, drain] - 0.15

    # subthreshold slope between two neighbouring grid points
    thermal = BOLTZMANN * (27 + 273.15)
    slope = ((grid["vgs"][high] - grid["vgs"][low])
             / math.log(current[high, drain] / current[low, drain]))
    n = slope / thermal
    assert 1 < n < 2

    middle = (grid["vgs"][low] + grid["vgs"][high]) / 2
    values = {quantity: looked_up(device).lookup(quantity, 4.0, 0.5, 27, middle, 0.9)
              for quantity in ("gm", "id")}
    error = values["gm"] / values["id"] * n * thermal - 1
    figure("tables: weak-inversion gm/ID against 1/(n UT)",
           f"{device}: n = {n:.3f}, {error * 100:+.3f}%")
    assert abs(error) < 0.1


# WIDTH

@pytest.mark.parametrize("device", DEVICES)
def test_current_per_micron_every_width(device, direct, figure):
    errors = {}
    per_micron = {}
    for point in (point for point in WIDTH_POINTS if point.device == device):
        tabulated = looked_up(device).lookup("id", point.width, point.length, point.temp,
                                             point.vgs, point.vds, point.vsb) / point.width
        per_micron[point.width] = tabulated.item()
        errors[point.width] = tabulated.item() / (direct[point]["id"] / point.width) - 1
    width, error = worst(errors)
    figure(f"tables: ID per micron of every finger width, {device}",
           ", ".join(f"{value * 1e6:.3g}" for value in per_micron.values())
           + f" uA/um; worst {error * 100:+.2g}% against ngspice ({width:g} um)")
    assert max(abs(error) for error in errors.values()) < TOLERANCE, errors


# LOOK-UP

def test_lookup_order():
    nfet = looked_up("nfet_01v8")
    rising = nfet.lookup("id", 4.0, 0.15, 27, [0.6, 0.9], 1.0)
    falling = nfet.lookup("id", 4.0, 0.15, 27, [0.9, 0.6], 1.0)
    assert rising[0] < rising[1]
    assert np.array_equal(rising, falling[::-1])
    assert nfet.lookup("id", 4.0, 0.15, 27, 0.6, 1.0) == rising[0]


def test_lookup_keeps_query_shape():
    nfet = looked_up("nfet_01v8")
    assert np.shape(nfet.lookup("id", 4.0, 0.15, 27, 0.6, 1.0)) == ()
    assert np.shape(nfet.lookup("id", 4.0, 0.15, 27, [[0.6], [0.9]], [1.0, 1.2])) == (2, 2)
    assert np.shape(nfet.noise(4.0, 0.15, 27, 1e3, 0.9, 0.81)) == ()


@pytest.mark.parametrize("vsb", [{"vsb": []}, {}], ids=["empty", "default"])
def test_empty_lookup(vsb):
    current = looked_up("nfet_01v8").lookup("id", 4.0, 0.15, 27, [], [], **vsb)
    assert current.shape == (0,)
    assert current.dtype == float


# REFUSED QUERIES

QUERY = {"width": 4.0, "length": 0.15, "temp": 27, "vgs": 0.9, "vds": 0.9, "vsb": 0.0}
UNTABULATED = [{"width": 5.0}, {"width": 3.3}, {"width": 4.01}, {"width": 3.99}, {"length": 0.2},
               {"length": 0.16}, {"temp": 25}]
# The look-up clips rounding of up to 1 nV at the grid's edges; 10 nV past an edge is refused.
PAST = 1e-8
INSIDE = 5e-10
OUTSIDE = [{"vgs": 2.1}, {"vds": 0.01}, {"vsb": 1.2}, {"vgs": [0.9, 2.1]},
           {"vds": tables.VDS[0] - PAST}, {"vds": tables.VDS[-1] + PAST},
           {"vgs": tables.VGS[-1] + PAST}, {"vgs": tables.VGS[0] - PAST},
           {"vsb": tables.VSB[-1] + PAST}, {"vsb": tables.VSB[0] - PAST}]
EDGES = [{"vds": tables.VDS[0] - INSIDE}, {"vgs": tables.VGS[-1] + INSIDE},
         {"vsb": tables.VSB[-1] + INSIDE}]


def change_label(change):
    return "-".join(f"{name}={value}" for name, value in change.items())


@pytest.mark.parametrize("change", UNTABULATED, ids=change_label)
def test_untabulated_size(change):
    with pytest.raises(SizeError, match="not tabulated"):
        looked_up("nfet_01v8").lookup("id", **(QUERY | change))


@pytest.mark.parametrize("change", OUTSIDE, ids=change_label)
def test_outside_grid(change):
    with pytest.raises(TableError, match="outside the table's grid"):
        looked_up("pfet_01v8").lookup("gm", **(QUERY | change))


@pytest.mark.parametrize("change", EDGES, ids=change_label)
def test_rounding_at_edge_is_clipped(change):
    pfet = looked_up("pfet_01v8")
    edge = {name: round(value, 6) for name, value in change.items()}
    assert pfet.lookup("gm", **(QUERY | change)) == pfet.lookup("gm", **(QUERY | edge))


def test_unknown_quantity():
    with pytest.raises(TableError, match="unknown quantity"):
        looked_up("nfet_01v8").lookup("vdsat", **QUERY)


def test_noise_refusals():
    nfet = looked_up("nfet_01v8")
    with pytest.raises(SizeError, match="frequency"):
        nfet.noise(4.0, 0.15, 27, 2e3, 0.9, 0.81)
    with pytest.raises(SizeError, match="finger width"):
        nfet.noise(5.0, 0.15, 27, 1e3, 0.9, 0.81)
    with pytest.raises(TableError, match="outside the table's grid"):
        nfet.noise(4.0, 0.15, 27, 1e3, 0.9, 1.9)


NOISE_OUTSIDE = [(0.9, tables.NOISE_VDS[0] - PAST), (0.9, tables.NOISE_VDS[-1] + PAST),
                 (tables.NOISE_VGS[-1] + PAST, 0.81), (tables.NOISE_VGS[0] - PAST, 0.81)]


@pytest.mark.parametrize("vgs, vds", NOISE_OUTSIDE, ids=lambda value: f"{value:.9g}")
def test_noise_grid_edges(vgs, vds):
    nfet = looked_up("nfet_01v8")
    with pytest.raises(TableError, match="outside the table's grid"):
        nfet.noise(4.0, 0.15, 27, 1e3, vgs, vds)
    inside = (min(max(vgs, tables.NOISE_VGS[0]), tables.NOISE_VGS[-1]),
              min(max(vds, tables.NOISE_VDS[0]), tables.NOISE_VDS[-1]))
    assert nfet.noise(4.0, 0.15, 27, 1e3, *inside) > 0


# REFUSED TABLES

@pytest.fixture(scope="module")
def arrays():
    return raw("nfet_01v8")


def write(folder, contents):
    np.savez(folder / tables.table_name("nfet_01v8", "tt"), **contents)
    return folder


def test_copy_loads(arrays, tmp_path):
    copy = Table("nfet_01v8", "tt", write(tmp_path, arrays))
    assert copy.lookup("id", **QUERY) == looked_up("nfet_01v8").lookup("id", **QUERY)


@pytest.mark.parametrize("corner, folder", [("nokit", TABLES), ("tt", None)], ids=["corner", "empty"])
def test_missing_table(corner, folder, tmp_path):
    with pytest.raises(TableError, match="no table"):
        Table("nfet_01v8", corner, folder or tmp_path)


@pytest.mark.parametrize("kind", ["text", "truncated"])
def test_garbled_table(kind, tmp_path):
    path = TABLES / tables.table_name("nfet_01v8", "tt")
    content = b"not a table\n" if kind == "text" else path.read_bytes()[:4096]
    (tmp_path / path.name).write_bytes(content)
    with pytest.raises(TableError, match="does not load"):
        Table("nfet_01v8", "tt", tmp_path)


def test_garbled_quantity(arrays, tmp_path):
    path = write(tmp_path, arrays) / tables.table_name("nfet_01v8", "tt")
    with zipfile.ZipFile(path) as archive:
        member = archive.getinfo("gds.npy")
    with open(path, "r+b") as file:
        file.seek(member.header_offset + 26)
        name_length, extra_length = struct.unpack("<HH", file.read(4))
        file.seek(member.header_offset + 30 + name_length + extra_length + member.compress_size // 2)
        file.write(b"\xff" * 64)
    garbled = Table("nfet_01v8", "tt", tmp_path)
    with pytest.raises(TableError, match="does not load"):
        garbled.lookup("gds", **QUERY)


@pytest.mark.parametrize("quantity", ["gds", "noise"])
def test_table_lacks_quantity(quantity, arrays, tmp_path):
    contents = {name: values for name, values in arrays.items() if name != quantity}
    with pytest.raises(TableError, match=f"lacks {quantity}"):
        Table("nfet_01v8", "tt", write(tmp_path, contents))


def test_model_hash_mismatch(arrays, tmp_path):
    manifest = json.loads(str(arrays["manifest"]))
    manifest["model_hash"] = "0" * 64
    with pytest.raises(TableError, match="other model files"):
        Table("nfet_01v8", "tt", write(tmp_path, arrays | {"manifest": json.dumps(manifest)}))


def test_current_not_positive(arrays, tmp_path):
    current = arrays["id"].copy()
    current[2, 0, 1, 0, 10, 10] = 0
    copy = Table("nfet_01v8", "tt", write(tmp_path, arrays | {"id": current}))
    with pytest.raises(TableError, match="not positive"):
        copy.lookup("id", **QUERY)


# BUILD

def test_made_up_corner_fails_build(tmp_path):
    with pytest.raises(RuntimeError):
        tables.build(tmp_path / "tables", devices=("nfet_01v8",), corners=("nokit",), workers=1,
                     progress=lambda line: None)
    assert not (tmp_path / "tables").exists()


@pytest.mark.parametrize("text, corners", [(None, tables.CORNERS), ("tt", ("tt",)), ("sf, fs", ("sf", "fs"))])
def test_corners_named_for_a_build(text, corners):
    assert tables.read_corners(text) == corners


@pytest.mark.parametrize("text, wording", [("tt,nokit", "unknown corners nokit"), ("tt,,ss", "empty"),
                                           ("", "empty"), ("ss,ss", "twice")])
def test_corners_refused(text, wording):
    with pytest.raises(tables.TableBuildError, match=wording):
        tables.read_corners(text)
