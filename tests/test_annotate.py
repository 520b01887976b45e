import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from cesia.annotate import (CMFB_INSTANCES, CMRS_INSTANCES, GAIN_INSTANCES, annotate, cmfb_sizes, cmrs_sizes,
                            driver_sizes, gain_stage_sizes, inv_pair_sizes)
from cesia.bias import Mos
from cesia.cmfb import CMFB_DEVICES, Cmfb
from cesia.cmrs import CMRS_DEVICES, Cmrs
from cesia.gain_stage import GAIN_DEVICES
from cesia.inverter import Inverter
from cesia.kit import SizeError
from cesia.sizes import read_inv_pair, read_ota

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


# CMRS

CMRS_SCHEMATIC = (ROOT / "xschem/cmrs.sch").read_text()
CMRS_RECORD = read_ota(ROOT / "design/ota.toml").cmrs

# every device of its own size, so that two instances swapped show
CMRS_DISTINCT = Cmrs(unit=Inverter(4.0, 2, 10.0, 3, 0.18), load_units=5, sense_width=1.41, sense_length=33.5,
                     load_pass=Mos(21, 2.0, 0.5), rail_cap=Mos(17, 10.0, 1.0), tail=Mos(5, 2.0, 0.35),
                     pair=Mos(6, 4.0, 0.18), mirror=Mos(3, 4.0, 1.0), steering=Mos(7, 4.0, 0.5),
                     enable_inverter_n=Mos(2, 0.75, 0.15), enable_inverter_p=Mos(8, 2.0, 0.15),
                     rail_off=Mos(9, 0.75, 0.25), output_off=Mos(11, 0.75, 0.35), steering_off=Mos(12, 0.75, 0.5))


def test_cmrs_every_instance_sized():
    drawn = set(re.findall(r"^C \{sky130_fd_pr/\S+\.sym\} .*\{name=(\w+)$", CMRS_SCHEMATIC, re.M))
    assert drawn == set(cmrs_sizes(SimpleNamespace(cmrs=CMRS_RECORD)))
    assert set(CMRS_INSTANCES.values()) == set(CMRS_DEVICES)


def test_cmrs_sizes_written():
    text = annotate(CMRS_SCHEMATIC, cmrs_sizes(SimpleNamespace(cmrs=CMRS_DISTINCT)))
    expected = {"MLN1": (10, 4.0, 0.18), "MLN2": (10, 4.0, 0.18), "MLP1": (15, 10.0, 0.18),
                "MLP2": (15, 10.0, 0.18), "MPASS": (21, 2.0, 0.5), "MCAP": (17, 10.0, 1.0),
                "MT": (5, 2.0, 0.35), "MA1": (6, 4.0, 0.18), "MA2": (6, 4.0, 0.18), "MM1": (3, 4.0, 1.0),
                "MM2": (3, 4.0, 1.0), "MS1": (7, 4.0, 0.5), "MS2": (7, 4.0, 0.5), "MENN": (2, 0.75, 0.15),
                "MENP": (8, 2.0, 0.15), "MDC": (9, 0.75, 0.25), "MDP": (11, 0.75, 0.35),
                "MDM": (11, 0.75, 0.35), "MDS": (12, 0.75, 0.5)}
    for name, (mult, width, length) in expected.items():
        assert attributes(text, name) == {"L": length, "W": width, "nf": 1, "mult": mult}, name
    for name in ("XRS1", "XRS2"):
        assert attributes(text, name) == {"W": 1.41, "L": 33.5, "mult": 1}, name


@pytest.mark.parametrize("name", ["MLP2", "MDS", "XRS1"])
def test_cmrs_missing_instance(name):
    with pytest.raises(SizeError, match=name):
        annotate(CMRS_SCHEMATIC.replace(f"name={name}\n", "name=MX\n"), cmrs_sizes(SimpleNamespace(cmrs=CMRS_RECORD)))


# OUTPUT CMFB

CMFB_SCHEMATIC = (ROOT / "xschem/cmfb.sch").read_text()
CMFB_RECORD = read_ota(ROOT / "design/ota.toml").cmfb

CMFB_DISTINCT = Cmfb(sense_width=1.41, sense_length=41.5, tail=Mos(6, 2.0, 0.35), pair=Mos(7, 4.0, 0.5),
                     level_tail=Mos(3, 2.0, 0.5), level_pair=Mos(5, 4.0, 0.18), sink=Mos(2, 2.0, 1.0),
                     source=Mos(9, 2.0, 0.5), gate_off=Mos(11, 2.0, 0.15))


def drawn(text):
    return set(re.findall(r"^C \{sky130_fd_pr/\S+\.sym\} [-\d. ]+\{name=(\w+)\b", text, re.M))


def test_cmfb_every_instance_sized():
    assert drawn(CMFB_SCHEMATIC) == set(cmfb_sizes(SimpleNamespace(cmfb=CMFB_RECORD)))
    assert set(CMFB_INSTANCES.values()) == set(CMFB_DEVICES)


def test_cmfb_sizes_written():
    text = annotate(CMFB_SCHEMATIC, cmfb_sizes(SimpleNamespace(cmfb=CMFB_DISTINCT)))
    expected = {"MTA": (6, 2.0, 0.35), "MA1": (7, 4.0, 0.5), "MA2": (7, 4.0, 0.5), "MTB": (3, 2.0, 0.5),
                "MB1": (5, 4.0, 0.18), "MB2": (5, 4.0, 0.18), "MN1": (2, 2.0, 1.0), "MN2": (2, 2.0, 1.0),
                "MN3": (2, 2.0, 1.0), "MN4": (2, 2.0, 1.0), "MP1": (9, 2.0, 0.5), "MP2": (9, 2.0, 0.5),
                "MOFF": (11, 2.0, 0.15)}
    for name, (mult, width, length) in expected.items():
        assert attributes(text, name) == {"L": length, "W": width, "nf": 1, "mult": mult}, name
    for name in ("XRS1", "XRS2"):
        assert attributes(text, name) == {"W": 1.41, "L": 41.5, "mult": 1}, name


def test_cmfb_schematic_carries_record():
    assert annotate(CMFB_SCHEMATIC, cmfb_sizes(SimpleNamespace(cmfb=CMFB_RECORD))) == CMFB_SCHEMATIC


@pytest.mark.parametrize("name", ["MB2", "MN4", "MP2", "XRS2"])
def test_cmfb_missing_instance(name):
    with pytest.raises(SizeError, match=name):
        annotate(CMFB_SCHEMATIC.replace(f"name={name}\n", "name=MX\n"), cmfb_sizes(SimpleNamespace(cmfb=CMFB_RECORD)))


# POWER-DOWN OF THE GAIN STAGE AND THE DRIVER

OTA_RECORD = read_ota(ROOT / "design/ota.toml")
SWITCHES = {"enable_inverter_n": Mos(2, 0.75, 0.15), "enable_inverter_p": Mos(3, 2.0, 0.15),
            "rail_off": Mos(4, 0.75, 0.25), "output_off": Mos(5, 0.75, 0.35)}


@pytest.mark.parametrize("cell, sizes", [("gain_stage", gain_stage_sizes), ("driver", driver_sizes)])
def test_every_instance_sized(cell, sizes):
    assert drawn((ROOT / f"xschem/{cell}.sch").read_text()) == set(sizes(OTA_RECORD))


def test_gain_stage_devices_all_drawn():
    assert set(GAIN_INSTANCES.values()) == set(GAIN_DEVICES)


@pytest.mark.parametrize("cell, sizes, rail", [("gain_stage", gain_stage_sizes, "MDG"),
                                               ("driver", driver_sizes, "MDD")])
def test_power_down_sizes_written(cell, sizes, rail):
    design = replace(OTA_RECORD, gain=replace(OTA_RECORD.gain, **SWITCHES),
                     driver=replace(OTA_RECORD.driver, **SWITCHES))
    text = annotate((ROOT / f"xschem/{cell}.sch").read_text(), sizes(design))
    expected = {"MENN": (2, 0.75, 0.15), "MENP": (3, 2.0, 0.15), rail: (4, 0.75, 0.25), "MDP": (5, 0.75, 0.35),
                "MDM": (5, 0.75, 0.35)}
    for name, (mult, width, length) in expected.items():
        assert attributes(text, name) == {"L": length, "W": width, "nf": 1, "mult": mult}, name
