import re
from pathlib import Path

import pytest

from cesia import projection
from cesia.projection import NetlistError, per_finger, wiring_per_finger

THREE = "XMA D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=3 mult=3"


def cell(*lines, ports="D G S B VSS"):
    return "\n".join(["** sch_path: test.sch", f".subckt test {ports}", "*.PININFO D:B G:I S:B B:B VSS:B",
                      *lines, ".ends"]) + "\n"


def devices(text):
    return [line for line in text.splitlines() if line[:1] in "XC"]


# SPLIT

def test_three_fingers():
    assert devices(per_finger(cell(THREE), "test")) == [
        f"XMA_{finger} D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1 mult=1" for finger in (1, 2, 3)]


@pytest.mark.parametrize("line", ["XMB D G S B sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1",
                                  "XMB D G S B sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 m=1 mult=1",
                                  "XCC D S sky130_fd_pr__cap_mim_m3_1 W=28 L=28 m=2",
                                  "XXR D S VSS sky130_fd_pr__res_high_po W=0.69 L=24.42 mult=1 m=1"],
                         ids=["no m", "one finger", "mim", "resistor"])
def test_left_alone(line):
    assert per_finger(cell(line), "test") == cell(line)


GARBLED = {
    "three nodes": "XMA D G S sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=3 mult=3",
    "m a word": THREE.replace("m=3 ", "m=three "),
    "m zero": THREE.replace("m=3 mult=3", "m=0 mult=0"),
    "mult differs": THREE.replace("mult=3", "mult=2"),
    "nf two": THREE.replace("nf=1", "nf=2"),
    "bare parameter": THREE.replace("W=4", "W"),
    "other model": THREE.replace("nfet_01v8", "nfet_01v8_lvt"),
    "no kit model": "XMA D G S B nfet L=0.15 W=4 m=3",
    "continuation": "+ m=3",
    "ideal capacitor": "C1 D VSS 1f",
    "include": ".include other.spice",
}


@pytest.mark.parametrize("line", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_line_fails(line):
    with pytest.raises(NetlistError, match="test, line 5"):
        per_finger(cell(THREE, line), "test")


def test_bias_netlist():
    text = projection.read(projection.NETLISTS / "cgm_bias.spice")
    fingers = sum(int(m) for m in re.findall(r" sky130_fd_pr__[np]fet_01v8 .* m=(\d+) mult=\1$", text, re.M))
    passives = len(re.findall(r" sky130_fd_pr__(?:res|cap)_", text))
    assert fingers > 100
    assert len(devices(per_finger(text, "cgm_bias"))) == fingers + passives


# WIRING

def test_wiring_on_drain_and_source():
    text = per_finger(cell("XMA D G VSS B sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 m=2 mult=2",
                           "XMB D G S B sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1"), "test", 2e-15)
    assert [line for line in devices(text) if line.startswith("C")] == [
        "CWXMA_1_D D VSS 1e-15", "CWXMA_2_D D VSS 1e-15", "CWXMB_D D VSS 1e-15", "CWXMB_S S VSS 1e-15"]


def test_wiring_of_whole_devices():
    text = per_finger(cell("XMA D G VSS B sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 m=2 mult=2",
                           "XMB D G S B sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 m=3 mult=3"), "test", 2e-15, whole=True)
    assert devices(text) == [
        "XMA D G VSS B sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 m=2 mult=2", "CWXMA_D D VSS 2e-15",
        "XMB D G S B sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 m=3 mult=3", "CWXMB_D D VSS 3e-15", "CWXMB_S S VSS 3e-15"]


def test_wiring_needs_ground():
    with pytest.raises(NetlistError, match="VSS port"):
        per_finger(cell(THREE, ports="D G S B"), "test", 1e-15)


def test_wiring_per_finger():
    extracted = "Cw0 A B 1e-15\nCw1 A VSS 2.5e-15\nRw0 A A__1 2.6\n"
    schematic = cell(THREE, "XCC D S sky130_fd_pr__cap_mim_m3_1 W=28 L=28 m=2")
    assert wiring_per_finger(extracted, schematic) == pytest.approx(3.5e-15 / 3)


@pytest.mark.parametrize("extracted", ["Cw0 A B 1f\n", "Cw0 A 1e-15\n", "Rw0 A B 2.6\n"],
                         ids=["suffix", "two fields", "no capacitor"])
def test_garbled_extraction_fails(extracted):
    with pytest.raises(NetlistError):
        wiring_per_finger(extracted, cell(THREE))


# INPUTS

def test_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(projection, "NETLISTS", tmp_path)
    assert projection.main(["--runs", str(tmp_path / "runs")]) == 1
    assert "cgm_bias.spice: cannot read it" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_missing_extraction(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(projection, "EXTRACTED", tmp_path / "inv_pair.spice")
    assert projection.main(["--wiring", "--runs", str(tmp_path / "runs")]) == 1
    assert "run signoff extract" in capsys.readouterr().err


def test_unknown_corner(tmp_path, capsys):
    assert projection.main(["--corner", "tt_warm", "--runs", str(tmp_path / "runs")]) == 1
    assert "no corner tt_warm" in capsys.readouterr().err


def test_library_section():
    lines = projection.section("ss")
    assert ".param MC_MM_SWITCH=0" in lines
    includes = [Path(line.split()[1]) for line in lines if line.startswith(".include")]
    assert includes and all(path.is_file() for path in includes)
    with pytest.raises(NetlistError, match="no section ss_warm"):
        projection.section("ss_warm")
