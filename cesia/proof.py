import argparse
import csv
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

GM_LIMIT_PCT = 10.0
TRIP_LIMIT_MV = 20.0
STEP = 0.001          # input step for gm, V
FIELDS = ("name", "nmos_width", "nmos_fingers", "pmos_width", "pmos_fingers", "length", "rail",
          "corner", "temp")
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"


class ProofError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    nmos_width: float
    nmos_fingers: int
    pmos_width: float
    pmos_fingers: int
    length: float
    rail: float
    corner: str
    temp: int


@dataclass(frozen=True)
class Result:
    case: Case
    trip_error_mv: float
    gm_error_pct: float
    predicted_trip: float
    simulated_trip: float
    predicted_gm: float
    simulated_gm: float

    @property
    def passed(self):
        return abs(self.trip_error_mv) <= TRIP_LIMIT_MV and abs(self.gm_error_pct) <= GM_LIMIT_PCT


# CASE FILES

def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ProofError(f"{path}: cannot read the {what} ({error.strerror})") from None


def read_cases(path):
    path = Path(path)
    text = _read(path, "case file")
    rows = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    reader = csv.DictReader(rows)
    if reader.fieldnames is None or tuple(reader.fieldnames) != FIELDS:
        raise ProofError(f"{path}: the header must be {','.join(FIELDS)}")
    cases = []
    for number, row in enumerate(reader, start=1):
        if None in row or any(value is None for value in row.values()):
            raise ProofError(f"{path}: case {number} does not have {len(FIELDS)} fields")
        try:
            case = Case(row["name"], float(row["nmos_width"]), int(row["nmos_fingers"]),
                        float(row["pmos_width"]), int(row["pmos_fingers"]), float(row["length"]),
                        float(row["rail"]), row["corner"], int(row["temp"]))
        except ValueError as error:
            raise ProofError(f"{path}: case {number} ({row['name']}) is garbled: {error}") from None
        if not case.name or not all(math.isfinite(value) and value > 0 for value in
                                    (case.nmos_width, case.pmos_width, case.length, case.rail)):
            raise ProofError(f"{path}: case {number} ({case.name}) has an empty name or a size of zero")
        if case.nmos_fingers < 1 or case.pmos_fingers < 1:
            raise ProofError(f"{path}: case {case.name} has no fingers")
        cases.append(case)
    if not cases:
        raise ProofError(f"{path}: no cases")
    names = [case.name for case in cases]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ProofError(f"{path}: repeated case names: {', '.join(repeated)}")
    return cases


def read_misses(path, cases):
    """Names of the cases listed as known misses, each once and with its reason after it."""
    text = _read(path, "list of misses")
    entries = [line.split(maxsplit=1) for line in text.splitlines()
               if line.strip() and not line.lstrip().startswith("#")]
    names = [entry[0] for entry in entries]
    unknown = sorted(set(names) - {case.name for case in cases})
    if unknown:
        raise ProofError(f"{path}: not cases: {', '.join(unknown)}")
    bare = [entry[0] for entry in entries if len(entry) < 2]
    if bare:
        raise ProofError(f"{path}: listed without a reason: {', '.join(bare)}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ProofError(f"{path}: listed twice: {', '.join(repeated)}")
    return set(names)


def read_subset(path, cases):
    """The cases named in the file, one name a line, in the case file's order."""
    text = _read(path, "list of cases")
    names = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not names:
        raise ProofError(f"{path}: no cases named")
    garbled = [name for name in names if len(name.split()) != 1]
    if garbled:
        raise ProofError(f"{path}: not one name a line: {', '.join(garbled)}")
    unknown = sorted(set(names) - {case.name for case in cases})
    if unknown:
        raise ProofError(f"{path}: not cases: {', '.join(unknown)}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ProofError(f"{path}: named twice: {', '.join(repeated)}")
    return [case for case in cases if case.name in set(names)]


# PREDICTION

def predict(cases, folder=None):
    from cesia import device, inverter

    folder = folder or device.DEFAULT_FOLDER
    groups = {}
    for case in cases:
        sizes = inverter.Inverter(case.nmos_width, case.nmos_fingers, case.pmos_width,
                                  case.pmos_fingers, case.length)
        groups.setdefault((sizes, case.corner, case.temp), []).append(case)
    predicted = {}
    for (sizes, corner, temp), group in groups.items():
        point = inverter.solve(sizes, [case.rail for case in group], corner, temp, folder)
        for index, case in enumerate(group):
            predicted[case.name] = (point.trip[index], point.gm[index])
    return predicted


# SIMULATION

def _devices(case, index, gate, drain, rail):
    """One instance per device with m fingers: the kit's subcircuit keeps m exactly, and
    setting up a repeated instance of it costs about 20 ms."""
    return [f"XN{index} {drain} {gate} 0 0 sky130_fd_pr__nfet_01v8"
            f" w={case.nmos_width:g} l={case.length:g} m={case.nmos_fingers}",
            f"XP{index} {drain} {gate} {rail} {rail} sky130_fd_pr__pfet_01v8"
            f" w={case.pmos_width:g} l={case.length:g} m={case.pmos_fingers}"]


def trip_deck(corner, temp, cases):
    lines = [f"* inverter proof, trip points: {corner}, {temp} C", f".lib {LIBRARY} {corner}",
             f".temp {temp}"]
    for index, case in enumerate(cases):
        lines.append(f"VR{index} r{index} 0 {case.rail:g}")
        lines += _devices(case, index, f"o{index}", f"o{index}", f"r{index}")
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += [f"print v(o{index})" for index in range(len(cases))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gm_deck(corner, temp, cases, trips):
    """Output held at the trip point, input stepped by STEP about it."""
    lines = [f"* inverter proof, gm: {corner}, {temp} C", f".lib {LIBRARY} {corner}",
             f".temp {temp}"]
    for index, case in enumerate(cases):
        trip = trips[case.name]
        lines += [f"VR{index} r{index} 0 {case.rail:g}", f"VI{index} i{index} 0 {trip:.9f}",
                  f"VO{index} o{index} 0 {trip:.9f}"]
        lines += _devices(case, index, f"i{index}", f"o{index}", f"r{index}")
    lines += [".control", "set num_threads=1", "set numdgt=12"]
    for name, sign in (("up", 1), ("down", -1)):
        for index, case in enumerate(cases):
            lines.append(f"alter vi{index} dc={trips[case.name] + sign * STEP / 2:.9f}")
        lines += ["op", f"echo step {name}"]
        lines += [f"print i(vo{index})" for index in range(len(cases))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ngspice(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-n", name], cwd=folder, capture_output=True,
                            text=True, timeout=1800)
    (folder / name).with_suffix(".log").write_text(result.stdout + result.stderr)
    # ngspice writes its Error: lines to standard error and can still exit 0
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if "error" in line.lower()]
    if result.returncode or errors:
        raise ProofError(f"ngspice failed on {folder / name} (exit {result.returncode}):"
                         f" {'; '.join(errors[:3])}")
    return result.stdout


def _values(text, pattern, count, where):
    values = {int(index): float(value) for index, value in re.findall(pattern, text, re.M)}
    if sorted(values) != list(range(count)):
        raise ProofError(f"{where}: ngspice printed {len(values)} of {count} values")
    return values


def simulate_group(folder, corner, temp, cases):
    text = _ngspice(folder, "trip.sp", trip_deck(corner, temp, cases))
    voltages = _values(text, r"^v\(o(\d+)\) = (\S+)$", len(cases), folder / "trip.sp")
    trips = {case.name: voltages[index] for index, case in enumerate(cases)}
    text = _ngspice(folder, "gm.sp", gm_deck(corner, temp, cases, trips))
    parts = re.split(r"^step (\w+)$", text, flags=re.M)
    steps = {name: _values(part, r"^i\(vo(\d+)\) = (\S+)$", len(cases), folder / "gm.sp")
             for name, part in zip(parts[1::2], parts[2::2])}
    if set(steps) != {"up", "down"}:
        raise ProofError(f"{folder / 'gm.sp'}: the input steps are missing from the log")
    return {case.name: (trips[case.name], abs(steps["up"][index] - steps["down"][index]) / STEP)
            for index, case in enumerate(cases)}


def simulate(cases, folder, workers=None):
    groups = {}
    for case in cases:
        groups.setdefault((case.corner, case.temp), []).append(case)
    workers = workers or len(os.sched_getaffinity(0))
    simulated = {}
    with ThreadPoolExecutor(min(workers, len(groups))) as pool:
        jobs = [pool.submit(simulate_group, Path(folder) / f"{corner}_{temp}", corner, temp, group)
                for (corner, temp), group in sorted(groups.items())]
        for job in jobs:
            simulated.update(job.result())
    return simulated


# COMPARISON

def compare(cases, predicted, simulated):
    results = []
    for case in cases:
        if case.name not in predicted or case.name not in simulated:
            raise ProofError(f"case {case.name} has no prediction or no simulation")
        trip, gm = predicted[case.name]
        real_trip, real_gm = simulated[case.name]
        if not real_gm > 0:
            raise ProofError(f"case {case.name}: ngspice gives no gm")
        results.append(Result(case, (trip - real_trip) * 1000, (gm / real_gm - 1) * 100, trip,
                              real_trip, gm, real_gm))
    return results


def worst(results, figure):
    """The result with the largest magnitude of the figure; the first one on a tie."""
    if not results:
        raise ProofError("no results to pick from")
    return max(results, key=lambda result: abs(getattr(result, figure)))


def summary(results):
    corners = {}
    for result in results:
        corners.setdefault(result.case.corner, []).append(result)
    lines = []
    for corner, group in sorted(corners.items()):
        trip, gm = worst(group, "trip_error_mv"), worst(group, "gm_error_pct")
        lines.append(
            f"{corner}: {len(group)} cases; trip point worst {trip.trip_error_mv:+.2f} mV"
            f" ({trip.case.name}), median {statistics.median(abs(r.trip_error_mv) for r in group):.2g} mV;"
            f" gm worst {gm.gm_error_pct:+.2f}% ({gm.case.name}),"
            f" median {statistics.median(abs(r.gm_error_pct) for r in group):.2g}%")
    return lines


def verdict(results, misses):
    """Unlisted misses and listed cases that pass; the proof holds when both are empty."""
    unlisted = [result for result in results if not result.passed and result.case.name not in misses]
    healed = [result for result in results if result.passed and result.case.name in misses]
    return unlisted, healed


def describe(result):
    return (f"{result.case.name}: trip {result.trip_error_mv:+.2f} mV"
            f" ({result.predicted_trip:.4f} V against {result.simulated_trip:.4f} V),"
            f" gm {result.gm_error_pct:+.2f}% ({result.predicted_gm * 1e6:.4g} uS against"
            f" {result.simulated_gm * 1e6:.4g} uS)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cesia.proof")
    parser.add_argument("--cases", default="tests/cases/inverters.csv")
    parser.add_argument("--misses", default="tests/cases/inverter_misses.txt")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--runs", default=None, help="run folder; default: a fresh temporary one")
    parser.add_argument("--csv", default=None, help="write every case's figures here")
    parser.add_argument("--only", default=None, help="file of case names to run; default: every case")
    args = parser.parse_args(argv)
    try:
        cases = read_cases(args.cases)
        misses = read_misses(args.misses, cases)
        if args.only:
            cases = read_subset(args.only, cases)
        predicted = predict(cases, args.tables)
        runs = Path(args.runs or tempfile.mkdtemp(prefix="proof-"))
        results = compare(cases, predicted, simulate(cases, runs))
    except (ProofError, ValueError, RuntimeError) as error:
        print(f"proof: {error}", file=sys.stderr)
        return 1
    if args.csv:
        with open(args.csv, "w", newline="") as file:
            writer = csv.writer(file)
            writer.writerow(["name", "corner", "trip_error_mv", "gm_error_pct", "predicted_gm_us",
                             "simulated_gm_us"])
            for result in results:
                writer.writerow([result.case.name, result.case.corner, f"{result.trip_error_mv:.3f}",
                                 f"{result.gm_error_pct:.3f}", f"{result.predicted_gm * 1e6:.5g}",
                                 f"{result.simulated_gm * 1e6:.5g}"])
    subset = f" named in {args.only}" if args.only else ""
    print(f"proof: {len(results)} inverter cases{subset} against ngspice .op,"
          f" limits {GM_LIMIT_PCT:g}% in gm and {TRIP_LIMIT_MV:g} mV in trip point")
    for line in summary(results):
        print("  " + line)
    unlisted, healed = verdict(results, misses)
    listed = [result for result in results if result.case.name in misses and not result.passed]
    for result in listed:
        print("  listed miss " + describe(result))
    for result in unlisted:
        print("  MISS " + describe(result))
    for result in healed:
        print(f"  listed miss now passes, take it off {args.misses}: " + describe(result))
    failed = bool(unlisted or healed)
    print(f"proof: {'FAIL' if failed else 'PASS'}, {len(unlisted)} unlisted misses,"
          f" {len(listed)} listed misses, {len(healed)} listed cases passing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
