import json
import math
import sys
from pathlib import Path


class TimingError(Exception):
    pass


def seconds(value, field):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TimingError(f"{field} is not a number of seconds (got {value!r})")
    if not math.isfinite(value) or value < 0:
        raise TimingError(f"{field} is {value} s, which is no time")
    return float(value)


def fault_seconds(name, folder):
    """Wall time of one planted fault, from its first command line to its last log, waiting for a core included.

    signoff gives the faults check one time for all of them, so each fault is timed by its own
    folder: signoff writes a .cmd file as each tool starts and the log as it runs.
    """
    files = [path for path in folder.rglob("*") if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.suffix == ".cmd"]
    if not starts:
        raise TimingError(f"no command line in {folder}, so fault {name} has no time")
    return seconds(max(path.stat().st_mtime for path in files) - min(starts), f"fault {name} in {folder}")


def timings(path):
    """Each check's time and each planted fault's time, in the report's order."""
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise TimingError(f"cannot read {path} ({error.strerror})") from None
    except ValueError as error:
        raise TimingError(f"{path}: not JSON ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise TimingError(f"{path}: no checks section")

    # CHECKS
    lines = []
    for name, check in checks.items():
        if not isinstance(check, dict):
            raise TimingError(f"{path}: checks.{name} is not a table")
        lines.append((f"signoff {name}", seconds(check.get("seconds"), f"{path}: checks.{name}.seconds")))

    # FAULTS
    items = checks.get("faults", {}).get("items", [])
    if not isinstance(items, list):
        raise TimingError(f"{path}: checks.faults.items is not a list")
    for index, item in enumerate(items):
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str) or not name:
            raise TimingError(f"{path}: checks.faults.items[{index}] has no name")
        # A pending row that covers nothing, or the check's own run when it broke off, is no fault.
        if name == "run" or name.startswith("pending/"):
            continue
        lines.append((f"fault {name}", fault_seconds(name, path.parent / "faults" / name)))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m cesia.timing REPORT", file=sys.stderr)
        return 2
    try:
        lines = timings(Path(argv[0]))
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    for label, value in lines:
        print(f"{label} took {value:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
