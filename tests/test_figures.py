import math
from types import SimpleNamespace

import pytest

from cesia import cmrs as cmrs_model
from cesia import figures, spec
from cesia.figures import FigureError, inv_pair, pair_figures, read_figures

LOG = """\
Circuit: inv_pair
trip_vom1_v = 0.805131
trip_vop1_v = 0.805140
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gm_vom1_us = 2.1877880213e+04
gm_vop1_us = 2.1876000000e+04
"""
NAMES = ["gm_us", "trip_v", "gm_match_pct", "trip_match_mv"]

# BROKEN LOGS: text to replace in the good one
BROKEN = {
    "missing": ("gm_vop1_us = 2.1876000000e+04\n", ""),
    "nan": ("0.805140", "nan"),
    "infinite": ("0.805140", "inf"),
    "letters": ("2.1876000000e+04", "abc"),
    "twice": ("trip_vop1_v = 0.805140\n", "trip_vop1_v = 0.805140\ntrip_vop1_v = 0.805140\n"),
    "vector": ("gm_vop1_us = 2.1876000000e+04", "gm_vop1_us = 2.1876000000e+04 2.1875000000e+04"),
    "quoted vector": ("trip_vop1_v = 0.805140", '"trip_vop1_v = 0.805140 0.805140[0]"'),
    "other figure garbled": ("Doing analysis", '"vcm_v = 0.597 0.597[0]"\nDoing analysis'),
    "other figure twice": ("Doing analysis", "vcm_v = 0.597\nvcm_v = 0.597\nDoing analysis"),
}


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


# PAIR FIGURES

def test_lower_gm_in_either_order():
    forward = pair_figures(1000.0, 1200.0, 0.80, 0.81)
    backward = pair_figures(1200.0, 1000.0, 0.81, 0.80)
    assert forward["gm_us"] == backward["gm_us"] == 1000.0
    for name in ("gm_match_pct", "trip_match_mv"):
        assert forward[name] == backward[name] >= 0
    assert forward["trip_match_mv"] == pytest.approx(10.0)


def test_gm_match_limit():
    assert pair_figures(1000.0, 1005.02, 0.8, 0.8)["gm_match_pct"] > 0.5
    assert pair_figures(1005.02, 1000.0, 0.8, 0.8)["gm_match_pct"] > 0.5
    assert pair_figures(1000.0, 1004.98, 0.8, 0.8)["gm_match_pct"] < 0.5


def test_trip_match_limit():
    assert pair_figures(1000.0, 1000.0, 0.8, 0.80051)["trip_match_mv"] > 0.5
    assert pair_figures(1000.0, 1000.0, 0.80051, 0.8)["trip_match_mv"] > 0.5
    assert pair_figures(1000.0, 1000.0, 0.8, 0.80049)["trip_match_mv"] < 0.5


def test_refuses_zero_gm():
    with pytest.raises(FigureError):
        pair_figures(0.0, 1000.0, 0.8, 0.8)


# LOG PARSING

def test_good_log():
    result = inv_pair(LOG)
    assert list(result) == NAMES
    assert result["gm_us"] == pytest.approx(2.1876e4)
    assert result["trip_match_mv"] == pytest.approx(0.009)


@pytest.mark.parametrize("case", BROKEN)
def test_broken_log(case):
    old, new = BROKEN[case]
    text = LOG.replace(old, new)
    assert text != LOG
    with pytest.raises(FigureError):
        read_figures(text, figures.INV_PAIR)
    with pytest.raises(FigureError):
        inv_pair(text)


def test_error_names_bench_and_line():
    text = LOG.replace("gm_vop1_us = 2.1876000000e+04", "gm_vop1_us = 1 2")
    with pytest.raises(FigureError, match=r"inv_pair, line 6 \('gm_vop1_us = 1 2'\): gm_vop1_us: '1 2' is not a number"):
        inv_pair(text)


def test_quoted_scalar_is_read():
    text = LOG.replace("trip_vop1_v = 0.805140", '"trip_vop1_v = 0.805140"')
    assert read_figures(text, figures.INV_PAIR)["trip_vop1_v"] == 0.80514


# COMMAND LINE

def test_main_good_log(tmp_path, capsys):
    assert figures.main(["inv_pair", str(write(tmp_path, LOG))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == NAMES
    assert float(printed["gm_us"]) == pytest.approx(2.1876e4)


def test_main_missing_log(tmp_path):
    assert figures.main(["inv_pair", str(tmp_path / "none.log")]) != 0


@pytest.mark.parametrize("case", ["missing", "letters", "vector", "other figure garbled"])
def test_main_garbled_log(case, tmp_path, capsys):
    old, new = BROKEN[case]
    assert figures.main(["inv_pair", str(write(tmp_path, LOG.replace(old, new)))]) != 0
    assert "inv_pair" in capsys.readouterr().err


# OFF BENCH

OFF_LOG = "Circuit: bias_off\nioff_na = 2.793900e-01\n"
OFF_BENCHES = ["bias_off", "cmfb_off"]


@pytest.mark.parametrize("bench", OFF_BENCHES)
def test_off_log_adds_no_figure(bench, tmp_path, capsys):
    assert figures.main([bench, str(write(tmp_path, OFF_LOG))]) == 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("bench", OFF_BENCHES)
@pytest.mark.parametrize("log", [OFF_LOG.replace("2.793900e-01", "1 2"), OFF_LOG + "ioff_na = 3\n",
                                 "Circuit: bias_off\n", OFF_LOG + "vmg_v = off\n"],
                         ids=["vector", "twice", "missing", "rail a word"])
def test_off_log_garbled(bench, log, tmp_path, capsys):
    assert figures.main([bench, str(write(tmp_path, log))]) == 1
    assert f"run.log: {bench}" in capsys.readouterr().err


# CMRS POST

CMRS_LOG = """\
Circuit: * cmrs
cm_err_mv = 1.250000e+00
vcm_v = 0.871
cmrs_gain_db = 1.088136e+01
cm_gain_db = -2.00000e+01
cm_loop_db = 3.397940e+01
crossover_hz        =  4.558091e+07
crossover_phase     =  -1.132373e+02
cm_crossover_mhz = 4.558091e+01
cm_margin_deg = 6.676270e+01
"""
CMRS_BROKEN = {
    "margin a word": ("cm_margin_deg = 6.676270e+01", "cm_margin_deg = positive feedback"),
    "gain a vector": ("cmrs_gain_db = 1.088136e+01", "cmrs_gain_db = 1.088136e+01 1.0e+01"),
    "gain twice": ("cm_gain_db =", "cmrs_gain_db = 1.088136e+01\ncm_gain_db ="),
} | {f"{name} missing": (f"{name} =", f"other_{name} =") for name in figures.CMRS}
TT = spec.Point("tt", "tt", 27, 1.8, "nominal")
ENVIRONMENT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}


@pytest.fixture
def cmrs_tool(monkeypatch):
    """The tool's CMRS, 10 dB of gain at every point, and the points it was asked about."""
    tool = SimpleNamespace(gain_db=10.0, asked=[])

    def predict(point):
        tool.asked.append(point)
        return SimpleNamespace(gain_db=tool.gain_db, pole=225e6, cm_gain_db=-20.0, cm_error=0.0,
                               cm_crossover=40e6, phase_margin=70.0)

    monkeypatch.setattr(cmrs_model, "predict", predict, raising=False)
    return tool


def test_cmrs_gain_against_tool(cmrs_tool):
    result = figures.cmrs(CMRS_LOG, TT)
    assert result == {"tool_gain_db": 10.0, "gain_err_db": pytest.approx(0.88136)}
    assert cmrs_tool.asked == [TT]


@pytest.mark.parametrize("bench, past", [(11.01, True), (10.99, False), (8.99, True), (9.01, False)])
def test_cmrs_gain_limit(cmrs_tool, bench, past):
    error = figures.cmrs(CMRS_LOG.replace("1.088136e+01", f"{bench!r}"), TT)["gain_err_db"]
    assert error == pytest.approx(bench - 10.0)
    assert (abs(error) > 1) == past


@pytest.mark.parametrize("case", CMRS_BROKEN)
def test_cmrs_log_broken(cmrs_tool, case):
    old, new = CMRS_BROKEN[case]
    text = CMRS_LOG.replace(old, new)
    assert text != CMRS_LOG
    with pytest.raises(FigureError):
        figures.cmrs(text, TT)


@pytest.mark.parametrize("gain", [math.nan, math.inf])
def test_cmrs_tool_without_gain(cmrs_tool, gain):
    cmrs_tool.gain_db = gain
    with pytest.raises(FigureError, match="CMRS gain"):
        figures.cmrs(CMRS_LOG, TT)


def test_cmrs_main(cmrs_tool, monkeypatch, tmp_path, capsys):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    assert figures.main(["cmrs", str(write(tmp_path, CMRS_LOG))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["tool_gain_db", "gain_err_db"]
    assert float(printed["gain_err_db"]) == pytest.approx(0.88136)
    assert cmrs_tool.asked == [TT]


def test_cmrs_main_without_point(cmrs_tool, monkeypatch, tmp_path, capsys):
    for name in ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert figures.main(["cmrs", str(write(tmp_path, CMRS_LOG))]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


# CMFB POST

CMFB_LOG = """\
Circuit: * cmfb: common mode of the driver's outputs and the output CMFB loop
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
cm_err_pct = -5.136581641e-01
vcm_v = 0.585707
vcf_v = 0.738615
vsense_v = 0.582698
cm_loop_db = 8.0603786181e+01
crossover_hz        =  1.783527e+07
crossover_phase     =  -1.413469e+02
cm_crossover_mhz = 1.7835270000e+01
cm_margin_deg = 3.8653100000e+01
"""
CMFB_BROKEN = {
    "error a vector": ("cm_err_pct = -5.136581641e-01", "cm_err_pct = -5.136581641e-01 -0.5"),
    "loop twice": ("cm_crossover_mhz =", "cm_loop_db = 80.6\ncm_crossover_mhz ="),
    "rail a quoted vector": ("vcf_v = 0.738615", '"vcf_v = 0.738615 0.738615[0]"'),
    "rail a word": ("vsense_v = 0.582698", "vsense_v = off"),
} | {f"{name} missing": (f"{name} =", f"other_{name} =")
     for name in ("cm_err_pct", "cm_loop_db", "cm_crossover_mhz", "cm_margin_deg")}


def test_cmfb_log_adds_no_figure(monkeypatch, tmp_path, capsys):
    for name in ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert figures.main(["cmfb", str(write(tmp_path, CMFB_LOG))]) == 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("case", CMFB_BROKEN)
def test_cmfb_log_broken(case, tmp_path, capsys):
    old, new = CMFB_BROKEN[case]
    text = CMFB_LOG.replace(old, new)
    assert text != CMFB_LOG
    assert figures.main(["cmfb", str(write(tmp_path, text))]) == 1
    assert "run.log: cmfb" in capsys.readouterr().err


def test_cmfb_positive_feedback(tmp_path, capsys):
    text = CMFB_LOG.replace("cm_margin_deg = 3.8653100000e+01", "cm_margin_deg = positive feedback")
    assert figures.main(["cmfb", str(write(tmp_path, text))]) == 1
    assert "cm_margin_deg: 'positive feedback' is not a number" in capsys.readouterr().err
