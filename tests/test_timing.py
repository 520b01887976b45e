import json
import os
import shutil
from pathlib import Path

import pytest

from cesia import timing

CASE = Path(__file__).parent / "cases" / "timing_report.json"
FAULTS = {"width_axis_dropped": 348.0, "gmp_dropped": 153.0, "startup_removed": 6.0}
START = 1.8e9


def plant(folder, name, wall):
    """A fault's folder as signoff leaves it: the patch and command lines, then the command's log."""
    folder = folder / "faults" / name
    folder.mkdir(parents=True)
    for file, at in (("patch.log.cmd", 0), ("patch.log", 0.1), ("command.log.cmd", 0.2), ("command.log", wall)):
        (folder / file).write_text(file)
        os.utime(folder / file, (START + at, START + at))
    return folder


@pytest.fixture
def run(tmp_path):
    shutil.copy(CASE, tmp_path / "report.json")
    for name, wall in FAULTS.items():
        plant(tmp_path, name, wall)
    return tmp_path


def edit(run, change):
    report = json.loads((run / "report.json").read_text())
    change(report)
    (run / "report.json").write_text(json.dumps(report))
    return run / "report.json"


def test_good_report(run, capsys):
    assert timing.main([str(run / "report.json")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "signoff lock took 0 s", "signoff drc took 4 s", "signoff lvs took 2 s", "signoff faults took 784 s",
        "fault width_axis_dropped took 348 s", "fault gmp_dropped took 153 s", "fault startup_removed took 6 s"]


def test_fault_runs_from_first_command_to_last_log(run):
    (run / "faults" / "gmp_dropped" / "build.log.cmd").write_text("make tables")
    os.utime(run / "faults" / "gmp_dropped" / "build.log.cmd", (START - 20, START - 20))
    assert dict(timing.timings(run / "report.json"))["fault gmp_dropped"] == pytest.approx(173)


def test_pending_row_and_broken_run_are_no_faults(run):
    path = edit(run, lambda report: report["checks"]["faults"]["items"].extend(
        [{"name": "pending/gone", "status": "fail", "text": ""}, {"name": "run", "status": "error", "text": ""}]))
    assert [label for label, _ in timing.timings(path)][-1] == "fault startup_removed"


def test_report_without_faults(run):
    path = edit(run, lambda report: report["checks"].pop("faults"))
    assert [label for label, _ in timing.timings(path)] == ["signoff lock", "signoff drc", "signoff lvs"]


# GARBLED REPORTS: the field that each must name

def drop_checks(report):
    del report["checks"]


def check_without_seconds(report):
    del report["checks"]["lvs"]["seconds"]


def seconds_as_text(report):
    report["checks"]["lvs"]["seconds"] = "1.6"


def seconds_as_flag(report):
    report["checks"]["lvs"]["seconds"] = True


def negative_seconds(report):
    report["checks"]["drc"]["seconds"] = -0.1


def nameless_fault(report):
    del report["checks"]["faults"]["items"][1]["name"]


def items_not_a_list(report):
    report["checks"]["faults"]["items"] = {"gmp_dropped": 153}


def check_not_a_table(report):
    report["checks"]["drc"] = 4.5


GARBLED = {drop_checks: "no checks section", check_without_seconds: "checks.lvs.seconds",
           seconds_as_text: "checks.lvs.seconds", seconds_as_flag: "checks.lvs.seconds",
           negative_seconds: "checks.drc.seconds", nameless_fault: "checks.faults.items[1]",
           items_not_a_list: "checks.faults.items", check_not_a_table: "checks.drc"}


@pytest.mark.parametrize("change", GARBLED, ids=lambda change: change.__name__)
def test_garbled_report(change, run, capsys):
    assert timing.main([str(edit(run, change))]) == 1
    error = capsys.readouterr()
    assert error.out == ""
    assert GARBLED[change] in error.err and "report.json" in error.err


@pytest.mark.parametrize("value", ["NaN", "Infinity", "-Infinity"])
def test_non_finite_seconds(value, run, capsys):
    path = run / "report.json"
    path.write_text(path.read_text().replace('"seconds": 1.6', f'"seconds": {value}'))
    assert timing.main([str(path)]) == 1
    assert "checks.lvs.seconds" in capsys.readouterr().err


def test_zero_seconds_is_a_time(run):
    assert dict(timing.timings(run / "report.json"))["signoff lock"] == 0


def test_missing_report(tmp_path, capsys):
    assert timing.main([str(tmp_path / "report.json")]) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("text", ['{"checks": {"lvs": {"seconds": 1.6}', "", "\xff\xfe", "[1, 2]", '{"checks": {}}'])
def test_garbled_json(text, tmp_path, capsys):
    (tmp_path / "report.json").write_bytes(text.encode("latin-1"))
    assert timing.main([str(tmp_path / "report.json")]) == 1
    assert "report.json" in capsys.readouterr().err


def test_fault_without_logs(run, capsys):
    shutil.rmtree(run / "faults" / "gmp_dropped")
    assert timing.main([str(run / "report.json")]) == 1
    error = capsys.readouterr().err
    assert "fault gmp_dropped" in error and "faults/gmp_dropped" in error


def test_fault_with_logs_but_no_command_line(run, capsys):
    for path in (run / "faults" / "startup_removed").glob("*.cmd"):
        path.unlink()
    assert timing.main([str(run / "report.json")]) == 1
    assert "fault startup_removed" in capsys.readouterr().err


def test_usage(capsys):
    assert timing.main([]) == 2
