import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from cesia.proof import GM_LIMIT_PCT, TRIP_LIMIT_MV, read_cases  # noqa: E402

HERE = Path(__file__).resolve().parent
CASES = HERE.parent / "cases" / "inverters.csv"

# Where each fault's copy runs its cases. The width fault's copy builds the tt tables alone; the
# other two show at every case of their corners, so one temperature is enough.
RULES = {
    "width_axis_dropped": ({"tt"}, None, "tt, whose tables its copy builds alone"),
    "gmp_dropped": ({"tt"}, {27}, "tt and 27 C, one ngspice job"),
    "pfet_corner_mirrored": ({"sf", "fs"}, {27}, "sf and fs and 27 C, one ngspice job each"),
}


def passed(row):
    return abs(float(row["trip_error_mv"])) <= TRIP_LIMIT_MV and abs(float(row["gm_error_pct"])) <= GM_LIMIT_PCT


def read_results(path):
    with open(path, newline="") as file:
        rows = {row["name"]: row for row in csv.DictReader(file)}
    if not rows:
        raise SystemExit(f"{path}: no results")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tests/faults/make_cases.py")
    parser.add_argument("--clean", required=True, help="results.csv of the proof on the clean tree")
    parser.add_argument("--planted", action="append", required=True, metavar="FAULT=CSV",
                        help="results.csv of the proof on a copy with the fault's patch")
    args = parser.parse_args(argv)
    cases = read_cases(CASES)
    clean = read_results(args.clean)
    if set(clean) != {case.name for case in cases}:
        raise SystemExit(f"{args.clean}: not the cases of {CASES}")
    for entry in args.planted:
        fault, _, path = entry.partition("=")
        if fault not in RULES:
            raise SystemExit(f"unknown fault {fault!r}")
        planted = read_results(path)
        if set(planted) != set(clean):
            raise SystemExit(f"{path}: not the cases of {CASES}")
        corners, temps, where = RULES[fault]
        moved = [case for case in cases if passed(clean[case.name]) and not passed(planted[case.name])]
        chosen = [case.name for case in moved
                  if case.corner in corners and (temps is None or case.temp in temps)]
        if not chosen:
            raise SystemExit(f"{fault}: no case moved past a limit at {where}")
        lines = [f"# written by tests/faults/make_cases.py: the proof's cases that {fault} moves past a limit",
                 f"# at {where}, {len(chosen)} of the {len(moved)} it moves over the whole proof"]
        (HERE / f"{fault}.cases").write_text("\n".join(lines + chosen) + "\n")
        print(f"{fault}: {len(chosen)} cases of {len(moved)} moved")


if __name__ == "__main__":
    main()
