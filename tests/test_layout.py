import re
from pathlib import Path

import klayout.db as db
import pytest

from cesia.kit import SizeError
from cesia.layout import inv_pair, tech
from cesia.layout.primitives import Drawer, common_centroid, mos_row
from cesia.sizes import read_inv_pair

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ["design/inv_pair.toml", "tests/cases/inv_pair_rows.toml"]
PINS = ["VIP", "VIM", "VOP1", "VOM1", "VM", "VSS"]
GATES = {"A": "VIP", "B": "VIM"}
DRAINS = {"A": "VOM1", "B": "VOP1"}
BUSES = ["VOM1", "VSS", "VOP1"]


def draw(record):
    pair = read_inv_pair(ROOT / record)
    layout = tech.new_layout()
    cell = layout.create_cell("inv_pair")
    shape = inv_pair.draw(layout, cell, pair)
    return pair, layout, cell, shape


def gate_area(layout, cell):
    poly = db.Region(cell.begin_shapes_rec(tech.layer(layout, "poly")))
    diff = db.Region(cell.begin_shapes_rec(tech.layer(layout, "diff")))
    return (poly & diff).area() * layout.dbu ** 2


def single_row(finger_width, length, pattern="ABBA"):
    layout = tech.new_layout()
    cell = layout.create_cell("row")
    row = mos_row(Drawer(layout, cell), "nfet", 0.0, 0.0, finger_width, length, pattern, 1,
                  "VSS", GATES, DRAINS, BUSES)
    return layout, cell, row


def points(shape):
    if shape.is_text():
        return [shape.text.trans.disp]
    return [edge.p1 for edge in shape.polygon.each_edge()]


# GATE WIDTH

@pytest.mark.parametrize("record", RECORDS)
def test_drawn_gate_width(record):
    pair, layout, cell, _ = draw(record)
    unit = pair.unit
    pmos_rows = unit.pmos_fingers // unit.nmos_fingers
    nmos = 2 * pair.nmos_fingers + 2 * pair.dummies
    pmos = 2 * pair.pmos_fingers + 2 * pair.dummies * pmos_rows
    expected = nmos * unit.nmos_finger_width + pmos * unit.pmos_finger_width
    assert gate_area(layout, cell) / unit.length == pytest.approx(expected)


@pytest.mark.parametrize("record", RECORDS)
def test_gate_width_per_net(record):
    pair, _, _, shape = draw(record)
    nmos_row, *pmos_rows = shape["rows"]
    nmos = pair.nmos_fingers * pair.unit.nmos_finger_width
    pmos = pair.pmos_fingers * pair.unit.pmos_finger_width
    assert nmos_row.gate_width == pytest.approx({"VIP": nmos, "VIM": nmos})
    for net in ("VIP", "VIM"):
        assert sum(row.gate_width[net] for row in pmos_rows) == pytest.approx(pmos)


def test_single_row_gate_width():
    layout, cell, row = single_row(4.0, 0.15)
    assert row.gate_width == pytest.approx({"VIP": 4 * 4.0, "VIM": 4 * 4.0})
    assert gate_area(layout, cell) / 0.15 == pytest.approx((8 + 2) * 4.0)


# BUSES

# DRC and LVS pass a bus drawn 50 nm narrower or wider than its track, so the row is held to
# its own bus table here, within the 5 nm grid the drawer snaps to.
@pytest.mark.parametrize("finger_width", [4.0, 2.0])
def test_buses_fill_their_tracks(finger_width):
    layout, cell, row = single_row(finger_width, 0.15)
    dbu = layout.dbu
    span = db.Box(round(row.x1 / dbu), round((row.y1 + 0.1) / dbu), round(row.x2 / dbu), round((row.y2 - 0.1) / dbu))
    metal = db.Region(cell.begin_shapes_rec(tech.layer(layout, "met2"))).merged() & db.Region(span)
    drawn = sorted((box.bottom * dbu, box.top * dbu, box.left * dbu, box.right * dbu)
                   for box in (polygon.bbox() for polygon in metal.each()))
    width = (row.y2 - row.y1 - 0.5 - (len(BUSES) - 1) * 0.2) / len(BUSES)
    assert len(drawn) == len(BUSES)
    for (low, high), (bottom, top, left, right) in zip(sorted(row.buses.values()), drawn):
        assert high - low == pytest.approx(width)
        assert (bottom, top, left, right) == pytest.approx((low, high, row.x1, row.x2), abs=0.005)
    assert metal.area() * dbu ** 2 == pytest.approx(len(BUSES) * width * (row.x2 - row.x1), rel=0.01)


# GDS CONTENTS

@pytest.mark.parametrize("record", RECORDS)
def test_gds_on_grid(record, tmp_path):
    _, layout, _, _ = draw(record)
    layout.write(str(tmp_path / "inv_pair.gds"))
    stored = db.Layout()
    stored.read(str(tmp_path / "inv_pair.gds"))
    assert stored.dbu == pytest.approx(0.001)
    off_grid = []
    for index in stored.layer_indexes():
        for cell in stored.each_cell():
            for shape in cell.shapes(index).each():
                off_grid += [point for point in points(shape) if point.x % 5 or point.y % 5]
    assert off_grid == []


def test_pin_labels(tmp_path):
    _, layout, _, _ = draw(RECORDS[0])
    layout.write(str(tmp_path / "inv_pair.gds"))
    stored = db.Layout()
    stored.read(str(tmp_path / "inv_pair.gds"))
    label = stored.layer(*tech.LAYERS["met1_label"])
    texts = [shape.text_string for cell in stored.each_cell()
             for shape in cell.shapes(label).each() if shape.is_text()]
    assert {pin: texts.count(pin) for pin in PINS} == dict.fromkeys(PINS, 1)


# REFUSED SIZES

@pytest.mark.parametrize("width", [5.0, 3.3])
def test_row_refuses_untabulated_width(width):
    with pytest.raises(SizeError, match=re.escape(f"{width} um")):
        single_row(width, 0.15)


def test_row_refuses_untabulated_length():
    with pytest.raises(SizeError, match=re.escape("0.2 um")):
        single_row(4.0, 0.2)


# COMMON CENTROID

@pytest.mark.parametrize("pairs", [2, 4, 6, 14])
def test_common_centroid(pairs):
    order = common_centroid(pairs)
    first = [index for index, letter in enumerate(order) if letter == "A"]
    second = [index for index, letter in enumerate(order) if letter == "B"]
    assert len(first) == len(second) == pairs
    assert sum(first) / pairs == sum(second) / pairs


@pytest.mark.parametrize("pairs", [0, 3, 7])
def test_common_centroid_refuses(pairs):
    with pytest.raises(ValueError):
        common_centroid(pairs)
