import itertools
from pathlib import Path

import pytest

from cesia import spec
from cesia.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/ota.limits.toml"
SPREAD_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold")
GOOD = """\
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"

[[spec]]
name = "gm_spread"
corners = ["tt", "ss_hot"]
at = {temp = [-40, 27], vdd = [1.62, 1.98]}
"""


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# THE SPECIFICATION'S POINTS

def test_gm_spread_points():
    points = spec.points("gm_spread", LIMITS)
    corners = spec.corners(LIMITS)
    assert len(points) == 45
    assert {(point.corner, point.temp, point.vdd) for point in points} == set(
        itertools.product(SPREAD_CORNERS, (-40, 27, 125), (1.62, 1.8, 1.98)))
    assert all(point.process == corners[point.corner].process for point in points)
    assert {point.res for point in points} == {"nominal"}


def test_corner_points():
    points = spec.corner_points(LIMITS)
    assert [point.corner for point in points] == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot",
                                                 "sf_cold", "fs_cold"]
    resistors = {point.corner: point.res for point in points}
    assert resistors.pop("ss_hot") == "high"
    assert resistors.pop("ff_cold") == "low"
    assert set(resistors.values()) == {"nominal"}


def test_points_of_a_small_file(tmp_path):
    points = spec.points("gm_spread", write(tmp_path, GOOD))
    assert points == [spec.Point("tt", "tt", -40, 1.62, "nominal"), spec.Point("tt", "tt", -40, 1.98, "nominal"),
                      spec.Point("tt", "tt", 27, 1.62, "nominal"), spec.Point("tt", "tt", 27, 1.98, "nominal"),
                      spec.Point("ss_hot", "ss", -40, 1.62, "high"), spec.Point("ss_hot", "ss", -40, 1.98, "high"),
                      spec.Point("ss_hot", "ss", 27, 1.62, "high"), spec.Point("ss_hot", "ss", 27, 1.98, "high")]


# MISSING OR GARBLED FILES

def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match="cannot read"):
        spec.corners(tmp_path / "none.toml")
    with pytest.raises(SpecError, match="cannot read"):
        spec.points("gm_spread", tmp_path / "none.toml")


def test_garbled_file(tmp_path):
    path = write(tmp_path, GOOD.replace('name = "tt"', 'name = = "tt"', 1))
    with pytest.raises(SpecError, match="does not parse"):
        spec.corners(path)
    with pytest.raises(SpecError, match="does not parse"):
        spec.points("gm_spread", path)


def test_unknown_corner_in_row(tmp_path):
    path = write(tmp_path, GOOD.replace('corners = ["tt", "ss_hot"]', 'corners = ["tt", "nokit"]'))
    with pytest.raises(SpecError, match="unknown corners.*nokit"):
        spec.points("gm_spread", path)


def test_garbled_corner(tmp_path):
    with pytest.raises(SpecError, match="incomplete or garbled"):
        spec.corners(write(tmp_path, GOOD.replace("vdd = 1.8", 'vdd = "high"')))


def test_unknown_passive_corner(tmp_path):
    with pytest.raises(SpecError, match="ss_hot has an unknown passive corner"):
        spec.corners(write(tmp_path, GOOD.replace('res = "high"', 'res = "nokit"')))


def test_unknown_row(tmp_path):
    with pytest.raises(SpecError, match="no row named nokit"):
        spec.points("nokit", write(tmp_path, GOOD))


def test_corner_points_carry_the_capacitor_corner():
    points = {point.corner: point for point in spec.corner_points(ROOT / "signoff/ota.limits.toml")}
    assert (points["ss_hot"].res, points["ss_hot"].cap) == ("high", "high")
    assert (points["ff_cold"].res, points["ff_cold"].cap) == ("low", "low")
    assert points["tt"].cap == "nominal"
