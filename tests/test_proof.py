from pathlib import Path

import pytest

from cesia import proof
from cesia.proof import (Case, ProofError, Result, compare, read_cases, read_misses, read_subset,
                         summary, verdict, worst)

CASES = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"
HEADER = "name,nmos_width,nmos_fingers,pmos_width,pmos_fingers,length,rail,corner,temp\n"
ROWS = "unit_08,4,2,4,4,0.15,0.8,tt,27\nunit_18,0.75,1,2,3,0.5,1.8,ss,-40\n"
GOOD = "# two inverters\n" + HEADER + ROWS

# BROKEN CASE FILES: text to replace in the good one
BROKEN = {
    "wrong header": ("pmos_fingers,length", "pmos_fingers,width"),
    "garbled number": ("0.15,0.8", "0.1x5,0.8"),
    "too few fields": ("0.8,tt,27\n", "0.8,tt\n"),
    "zero fingers": ("unit_18,0.75,1", "unit_18,0.75,0"),
    "repeated name": ("unit_18", "unit_08"),
    "no cases": (ROWS, ""),
}


def case(name="unit", corner="tt"):
    return Case(name, 4.0, 2, 4.0, 4, 0.15, 0.8, corner, 27)


def result(name="unit", trip=0.0, gm=0.0, corner="tt"):
    """A result with the given trip error (mV) and gm error (%)."""
    return Result(case(name, corner), trip, gm, 0.4, 0.4 - trip / 1000, 2e-6, 2e-6 / (1 + gm / 100))


def write(tmp_path, text, name="cases.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


# WORST CASE

@pytest.mark.parametrize("figure, error", [("trip_error_mv", "trip"), ("gm_error_pct", "gm")])
def test_worst_either_order(figure, error):
    negative = result("negative", **{error: -3.0})
    positive = result("positive", **{error: 2.0})
    assert worst([negative, positive], figure) is negative
    assert worst([positive, negative], figure) is negative

    larger = result("larger", **{error: 4.0})
    assert worst([negative, larger], figure) is larger
    assert worst([larger, negative], figure) is larger


def test_worst_refuses_empty():
    with pytest.raises(ProofError):
        worst([], "trip_error_mv")


# LIMITS

@pytest.mark.parametrize("trip, gm", [(0.0, 10.01), (0.0, -10.01), (20.01, 0.0), (-20.01, 0.0)])
def test_just_past_limit_fails(trip, gm):
    assert not result(trip=trip, gm=gm).passed


@pytest.mark.parametrize("trip, gm", [(19.99, 9.99), (-19.99, -9.99)])
def test_just_inside_limit_passes(trip, gm):
    assert result(trip=trip, gm=gm).passed


# VERDICT

def test_verdict():
    unlisted = result("unlisted", gm=12.0)
    listed = result("listed", trip=-25.0)
    healed = result("healed", gm=1.0)
    passing = result("passing")
    missing, passed = verdict([unlisted, listed, healed, passing], {"listed", "healed"})
    assert missing == [unlisted]
    assert passed == [healed]


def test_verdict_clean():
    assert verdict([result("listed", gm=-15.0), result("passing")], {"listed"}) == ([], [])


# SUMMARY

def test_summary_per_corner():
    results = [result("tt_trip", trip=-8.0, gm=1.0), result("tt_gm", trip=5.0, gm=-6.0),
               result("tt_small", trip=1.0, gm=0.5),
               result("ss_gm", trip=2.0, gm=7.5, corner="ss"),
               result("ss_trip", trip=12.0, gm=-3.0, corner="ss")]
    lines = summary(results)
    assert len(lines) == 2
    ss, tt = lines
    assert ss.startswith("ss: 2 cases")
    assert "worst +12.00 mV (ss_trip)" in ss and "worst +7.50% (ss_gm)" in ss
    assert tt.startswith("tt: 3 cases")
    assert "worst -8.00 mV (tt_trip)" in tt and "worst -6.00% (tt_gm)" in tt


# COMPARISON

def test_compare():
    (compared,) = compare([case()], {"unit": (0.41, 2.2e-6)}, {"unit": (0.40, 2.0e-6)})
    assert compared.trip_error_mv == pytest.approx(10.0)
    assert compared.gm_error_pct == pytest.approx(10.0)


def test_compare_refuses_missing_simulation():
    with pytest.raises(ProofError, match="no simulation"):
        compare([case("a"), case("b")], {"a": (0.4, 2e-6), "b": (0.4, 2e-6)}, {"a": (0.4, 2e-6)})


# CASE FILES

def test_good_cases(tmp_path):
    cases = read_cases(write(tmp_path, GOOD))
    assert cases == [Case("unit_08", 4.0, 2, 4.0, 4, 0.15, 0.8, "tt", 27),
                     Case("unit_18", 0.75, 1, 2.0, 3, 0.5, 1.8, "ss", -40)]
    assert all(isinstance(item.nmos_fingers, int) and isinstance(item.temp, int) for item in cases)


def test_missing_cases(tmp_path):
    with pytest.raises(ProofError, match="cannot read"):
        read_cases(tmp_path / "none.csv")


@pytest.mark.parametrize("fault", BROKEN)
def test_broken_cases(fault, tmp_path):
    old, new = BROKEN[fault]
    text = GOOD.replace(old, new)
    assert text != GOOD
    with pytest.raises(ProofError):
        read_cases(write(tmp_path, text))


def test_project_cases():
    cases = read_cases(CASES / "inverters.csv")
    assert len(cases) > 100
    assert {(item.corner, item.temp) for item in cases} == {
        (corner, temp) for corner in ("tt", "ss", "ff", "sf", "fs") for temp in (-40, 27, 125)}
    read_misses(CASES / "inverter_misses.txt", cases)


# NGSPICE RUNS

DECK = ("* proof runner check\n{netlist}V1 a 0 1\nR1 a 0 1k\n.control\n{control}op\nprint v(a)\n"
        ".endc\n.end\n")


def test_ngspice_good_deck(tmp_path):
    assert "v(a) = 1" in proof._ngspice(tmp_path, "good.sp", DECK.format(netlist="", control=""))


@pytest.mark.parametrize("kept", ["up", "down"])
def test_gm_log_missing_a_step(kept, tmp_path, monkeypatch):
    logs = iter(["v(o0) = 0.4\n", f"step {kept}\ni(vo0) = 1e-06\n"])
    monkeypatch.setattr(proof, "_ngspice", lambda folder, name, deck: next(logs))
    with pytest.raises(ProofError, match="input steps are missing"):
        proof.simulate_group(tmp_path, "tt", 27, [case()])


# The first writes its error to standard error alone and exits 0; the second exits 1.
@pytest.mark.parametrize("netlist, control", [("", "alter vnokit dc=2\n"),
                                               (".include nokit.spice\n", "")],
                         ids=["error on stderr", "fatal error"])
def test_ngspice_failed_deck(netlist, control, tmp_path):
    with pytest.raises(ProofError, match="(?i)error"):
        proof._ngspice(tmp_path, "bad.sp", DECK.format(netlist=netlist, control=control))


# LIST OF MISSES

def test_misses(tmp_path):
    cases = read_cases(write(tmp_path, GOOD))
    text = ("# known misses\nunit_18 gm 12% high in weak inversion\n\n  # indented note\n"
            "unit_08 trip point 21 mV low\n")
    assert read_misses(write(tmp_path, text, "misses.txt"), cases) == {"unit_08", "unit_18"}


def test_misses_without_reason(tmp_path):
    cases = read_cases(write(tmp_path, GOOD))
    with pytest.raises(ProofError, match="unit_08"):
        read_misses(write(tmp_path, "unit_18 gm 12% high\nunit_08\n", "misses.txt"), cases)


def test_misses_repeated(tmp_path):
    cases = read_cases(write(tmp_path, GOOD))
    with pytest.raises(ProofError, match="unit_08"):
        read_misses(write(tmp_path, "unit_08 low\nunit_08 low again\n", "misses.txt"), cases)


def test_misses_unknown_name(tmp_path):
    cases = read_cases(write(tmp_path, GOOD))
    with pytest.raises(ProofError, match="unit_99"):
        read_misses(write(tmp_path, "unit_08 low\nunit_99 renamed\n", "misses.txt"), cases)


def test_misses_missing_file(tmp_path):
    cases = read_cases(write(tmp_path, GOOD))
    with pytest.raises(ProofError, match="cannot read"):
        read_misses(tmp_path / "none.txt", cases)


# SUBSET OF CASES

def test_subset_in_case_order(tmp_path):
    cases = read_cases(write(tmp_path, GOOD))
    subset = read_subset(write(tmp_path, "# both\nunit_18\n\n  unit_08\n", "only.txt"), cases)
    assert [case.name for case in subset] == ["unit_08", "unit_18"]


@pytest.mark.parametrize("text, wording", [
    ("# nothing\n\n", "no cases"),
    ("unit_08 low\n", "one name a line"),
    ("unit_08\nunit_99\n", "unit_99"),
    ("unit_18\nunit_18\n", "named twice"),
])
def test_subset_refused(text, wording, tmp_path):
    cases = read_cases(write(tmp_path, GOOD))
    with pytest.raises(ProofError, match=wording):
        read_subset(write(tmp_path, text, "only.txt"), cases)


def test_subset_missing_file(tmp_path):
    cases = read_cases(write(tmp_path, GOOD))
    with pytest.raises(ProofError, match="cannot read"):
        read_subset(tmp_path / "none.txt", cases)


def test_fault_subsets_name_project_cases():
    cases = read_cases(CASES / "inverters.csv")
    lists = sorted(FAULTS.glob("*.cases"))
    assert lists
    for path in lists:
        assert read_subset(path, cases)


def test_main_runs_only_the_subset(tmp_path, capsys):
    paths = [str(write(tmp_path, GOOD)), str(write(tmp_path, "unit_18 a reason\n", "misses.txt")),
             str(write(tmp_path, "unit_08\n", "only.txt"))]
    proof.main(["--cases", paths[0], "--misses", paths[1], "--only", paths[2],
                "--runs", str(tmp_path / "runs")])
    output = capsys.readouterr().out
    assert "proof: 1 inverter cases named in" in output
    assert "unit_18" not in output
    assert not (tmp_path / "runs" / "ss_-40").exists()


def test_main_garbled_subset(tmp_path, capsys):
    paths = [str(write(tmp_path, GOOD)), str(write(tmp_path, "# none\n", "misses.txt")),
             str(write(tmp_path, "unit_08, unit_18\n", "only.txt"))]
    assert proof.main(["--cases", paths[0], "--misses", paths[1], "--only", paths[2]]) != 0
    assert "one name a line" in capsys.readouterr().err


# COMMAND LINE

def test_main_missing_cases(tmp_path, capsys):
    assert proof.main(["--cases", str(tmp_path / "none.csv")]) != 0
    assert "cannot read" in capsys.readouterr().err


def test_main_missing_misses(tmp_path):
    assert proof.main(["--cases", str(write(tmp_path, GOOD)),
                       "--misses", str(tmp_path / "none.txt")]) != 0
