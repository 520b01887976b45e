import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cesia.kit import SizeError
from cesia.sizes import read_inv_pair

ROOT = Path(__file__).resolve().parents[1]
GOOD = """\
[unit]
length = 0.15
nmos_finger_width = 4.0
nmos_fingers = 2
pmos_finger_width = 4.0
pmos_fingers = 4

[inv_pair]
units = 14
dummies = 2
"""

# BROKEN RECORDS: text to replace in the good one
BROKEN = {
    "garbled": ("length = 0.15", "length = = 0.15"),
    "no unit table": ("[unit]\n", ""),
    "no inv_pair table": ("[inv_pair]\n", ""),
    "missing key": ("pmos_fingers = 4\n", ""),
    "missing count": ("dummies = 2\n", ""),
    "string": ("length = 0.15", 'length = "0.15"'),
    "zero fingers": ("nmos_fingers = 2", "nmos_fingers = 0"),
    "fractional fingers": ("pmos_fingers = 4", "pmos_fingers = 1.5"),
    "zero units": ("units = 14", "units = 0"),
    "negative length": ("length = 0.15", "length = -0.15"),
}


def write(tmp_path, text):
    path = tmp_path / "record.toml"
    path.write_text(text)
    return path


def run_layout(record, gds):
    return subprocess.run([sys.executable, "-m", "cesia", "layout", "inv_pair", "--record",
                           str(record), "--gds", str(gds)],
                          cwd=ROOT, capture_output=True, text=True)


def test_good_record(tmp_path):
    pair = read_inv_pair(write(tmp_path, GOOD))
    assert (pair.units, pair.dummies, pair.nmos_fingers, pair.pmos_fingers) == (14, 2, 28, 56)
    assert pair.unit.length == 0.15


def test_missing_file(tmp_path):
    with pytest.raises(SizeError, match="record"):
        read_inv_pair(tmp_path / "none.toml")


@pytest.mark.parametrize("case", BROKEN)
def test_broken_record(case, tmp_path):
    old, new = BROKEN[case]
    with pytest.raises(SizeError):
        read_inv_pair(write(tmp_path, GOOD.replace(old, new)))


@pytest.mark.parametrize("key, value", [("nmos_finger_width", "5.0"),
                                        ("pmos_finger_width", "3.3"),
                                        ("length", "0.2")])
def test_untabulated_size(key, value, tmp_path):
    text = re.sub(rf"^{key} = \S+", f"{key} = {value}", GOOD, flags=re.M)
    with pytest.raises(SizeError, match=re.escape(f"{value} um")):
        read_inv_pair(write(tmp_path, text))


# COMMAND LINE

def test_cli_writes_gds(tmp_path):
    result = run_layout(write(tmp_path, GOOD), tmp_path / "out" / "inv_pair.gds")
    assert result.returncode == 0, result.stderr
    stored = db.Layout()
    stored.read(str(tmp_path / "out" / "inv_pair.gds"))
    extent = stored.top_cell().dbbox()
    printed = re.search(r"bounding box (\S+) x (\S+) um \((\S+) um2\)", result.stdout)
    assert printed, result.stdout
    width, height, area = (float(value) for value in printed.groups())
    assert (width, height) == (round(extent.width(), 2), round(extent.height(), 2))
    assert area == pytest.approx(extent.width() * extent.height(), abs=0.05)


@pytest.mark.parametrize("case", ["garbled", "string", "fractional fingers"])
def test_cli_refuses_broken_record(case, tmp_path):
    old, new = BROKEN[case]
    result = run_layout(write(tmp_path, GOOD.replace(old, new)), tmp_path / "out" / "inv_pair.gds")
    assert result.returncode != 0
    assert "cesia:" in result.stderr
    assert not (tmp_path / "out").exists()


def test_cli_refuses_untabulated_width(tmp_path):
    record = write(tmp_path, GOOD.replace("pmos_finger_width = 4.0", "pmos_finger_width = 3.3"))
    result = run_layout(record, tmp_path / "inv_pair.gds")
    assert result.returncode != 0
    assert "3.3" in result.stderr
    assert not (tmp_path / "inv_pair.gds").exists()


def test_cli_refuses_missing_record(tmp_path):
    result = run_layout(tmp_path / "none.toml", tmp_path / "inv_pair.gds")
    assert result.returncode != 0
    assert not (tmp_path / "inv_pair.gds").exists()
