import re
from pathlib import Path

import pytest

from cesia.annotate import annotate, inv_pair_sizes
from cesia.kit import SizeError
from cesia.sizes import read_inv_pair

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = (ROOT / "xschem/inv_pair.sch").read_text()


def attributes(text, name):
    block = re.search(rf"\{{name={name}\n(.*?)\}}", text, re.S).group(1)
    return {key: float(value) for key, value in re.findall(r"^(L|W|nf|mult)=(\S+)$", block, re.M)}


def test_sizes_written():
    pair = read_inv_pair(ROOT / "tests/cases/inv_pair_rows.toml")
    text = annotate(SCHEMATIC, inv_pair_sizes(pair))
    for name in ("MN1", "MN2"):
        assert attributes(text, name) == {"L": 0.18, "W": 10.0, "nf": 1, "mult": 8}
    for name in ("MP1", "MP2"):
        assert attributes(text, name) == {"L": 0.18, "W": 4.0, "nf": 1, "mult": 24}


def test_checked_in_schematic_matches_record():
    pair = read_inv_pair(ROOT / "design/inv_pair.toml")
    assert annotate(SCHEMATIC, inv_pair_sizes(pair)) == SCHEMATIC


def test_missing_instance():
    pair = read_inv_pair(ROOT / "design/inv_pair.toml")
    with pytest.raises(SizeError, match="MN2"):
        annotate(SCHEMATIC.replace("name=MN2", "name=MN3"), inv_pair_sizes(pair))


def test_missing_attribute():
    pair = read_inv_pair(ROOT / "design/inv_pair.toml")
    with pytest.raises(SizeError, match="MP1.*mult"):
        annotate(SCHEMATIC.replace("mult=56\n", "", 1), inv_pair_sizes(pair))
