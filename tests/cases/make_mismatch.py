import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cesia.kit import DEVICES, FINGER_WIDTHS, LENGTHS, RESISTOR_WIDTHS
from cesia.mismatch import FIELDS, RESISTOR, RESISTOR_LENGTHS, UNITS

COMMAND = "python -m tests.cases.make_mismatch"
OUTPUT = Path(__file__).with_name("mismatch.csv")
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
SECTION = "tt_mm"
TEMP = 27

# ngspice looks up the kit's 48 model bins of every fet instance by name, so setting up
# a deck grows as the square of its instances. About 500 fets a deck is near the cheapest
# per instance, some 8 ms for the nfet and 17 ms for the pfet besides the 4 to 6 s that
# loading the library takes. 120 of each size is what fits in little over a minute on two cores.
FET_SAMPLES = 120
RESISTOR_SAMPLES = 300

# Every deck draws from its own seed, the next after the last deck's. With one seed for
# all, every size would scale the same sequence of draws.
FIRST_SEED = 7

# Bias magnitudes, where the nfet's current spread over gm meets its threshold spread
VGS = 0.9
VDS = 0.9
STEP = 0.001                 # gate step for gm, V
CHECK_LENGTH = 0.15          # the decks of this length also step the gate
RESISTOR_CURRENT = 1e-6      # A
CHUNK = 200                  # ngspice refuses a print of a few thousand vectors


class MismatchRunError(RuntimeError):
    pass


# DECKS

def fet_instance(device, index):
    return f"m.xm{index}.msky130_fd_pr__{device}"


def fet_widths():
    return np.repeat(FINGER_WIDTHS, FET_SAMPLES)


def prints(names):
    return [f"print {' '.join(names[start:start + CHUNK])}" for start in range(0, len(names), CHUNK)]


def deck_start(title, seed):
    return [f"* {title}", f".lib {LIBRARY} {SECTION}", f".option seed={seed}", f".temp {TEMP}"]


def fet_deck(device, length, seed):
    sign = 1 if device == "nfet_01v8" else -1
    widths = fet_widths()
    lines = deck_start(f"mismatch: {device}, L = {length:g} um, {SECTION}", seed)
    lines.append(f"VG g 0 {sign * VGS:g}")
    for index, width in enumerate(widths):
        lines += [f"VD{index} d{index} 0 {sign * VDS:g}",
                  f"XM{index} d{index} g 0 0 sky130_fd_pr__{device} w={width:g} l={length:g}"]
    thresholds = [f"@{fet_instance(device, index)}[vth]" for index in range(len(widths))]
    currents = [f"i(vd{index})" for index in range(len(widths))]

    steps = [("nominal", 0)]
    if length == CHECK_LENGTH:
        steps += [("up", 1), ("down", -1)]
    lines += [".control", "set num_threads=1", "set numdgt=12"]
    for name, direction in steps:
        lines += [f"alter vg dc={sign * (VGS + direction * STEP / 2):.6f}", "op", f"echo step {name}"]
        if name == "nominal":
            lines += prints(thresholds)
        lines += prints(currents)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_sizes():
    return [(width, length) for length in RESISTOR_LENGTHS for width in RESISTOR_WIDTHS
            for _ in range(RESISTOR_SAMPLES)]


def resistor_deck(seed):
    lines = deck_start(f"mismatch: {RESISTOR}, {SECTION}", seed)
    for index, (width, length) in enumerate(resistor_sizes()):
        lines += [f"I{index} 0 r{index} {RESISTOR_CURRENT:g}",
                  f"XR{index} r{index} 0 0 sky130_fd_pr__{RESISTOR} w={width:g} l={length:g}"]
    # Printing thousands of node voltages by name takes longer than the op; print all does not.
    lines += [".control", "set num_threads=1", "set numdgt=12", "op", "echo step nominal",
              "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# NGSPICE

def run(folder, name, deck):
    (folder / name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-n", name], cwd=folder, capture_output=True,
                            text=True, timeout=1800)
    (folder / name).with_suffix(".log").write_text(result.stdout + result.stderr)
    # ngspice writes its Error: lines to standard error and can still exit 0
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if "error" in line.lower()]
    if result.returncode or errors:
        raise MismatchRunError(f"ngspice failed on {folder / name} (exit {result.returncode}):"
                               f" {'; '.join(errors[:3])}")
    parts = re.split(r"^step (\w+)$", result.stdout, flags=re.M)
    return {step: text for step, text in zip(parts[1::2], parts[2::2])}


def values(text, pattern, count, where):
    found = {int(index): float(value) for index, value in re.findall(pattern, text, re.M)}
    if sorted(found) != list(range(count)):
        raise MismatchRunError(f"{where}: ngspice printed {len(found)} of {count} values")
    return np.array([found[index] for index in range(count)])


# STATISTICS

def spread(samples):
    return float(np.std(samples, ddof=1))


def measure_fets(folder, device, length, seed):
    name = f"{device}_l{length:g}.sp"
    steps = run(folder, name, fet_deck(device, length, seed))
    widths = fet_widths()
    where = folder / name
    threshold = values(steps.get("nominal", ""), r"^@m\.xm(\d+)\.\S+\[vth\] = (\S+)$", len(widths), where)
    current = {step: np.abs(values(text, r"^i\(vd(\d+)\) = (\S+)$", len(widths), where))
               for step, text in steps.items()}
    rows, checks = [], []
    for width in FINGER_WIDTHS:
        chosen = widths == width
        shift = threshold[chosen] - threshold[chosen].mean()
        rows.append((device, width, length, int(chosen.sum()), spread(shift) * 1e3, UNITS[device]))

        # Whatever else the kit drew per instance would stay in the current once the
        # threshold's part is fitted out.
        logarithm = np.log(current["nominal"][chosen])
        fit = np.polyval(np.polyfit(shift, logarithm, 3), shift)
        residual = spread(logarithm - fit) * 100
        check = {"width": width, "residual_pct": residual}
        if "up" in current:
            gm = (current["up"][chosen] - current["down"][chosen]) / STEP
            referred = (current["nominal"][chosen] - current["nominal"][chosen].mean()) / gm
            check["current_over_gm_mv"] = spread(referred) * 1e3
            check["slope"] = abs(np.polyfit(shift, referred, 1)[0])
            check["gm_over_id"] = float(np.mean(gm / current["nominal"][chosen]))
        checks.append(check)
    return rows, checks


def measure_resistors(folder, seed):
    name = f"{RESISTOR}.sp"
    steps = run(folder, name, resistor_deck(seed))
    sizes = resistor_sizes()
    voltage = values(steps.get("nominal", ""), r"^r(\d+) = (\S+)$", len(sizes), folder / name)
    resistance = voltage / RESISTOR_CURRENT
    rows = []
    for width, length in dict.fromkeys(sizes):
        chosen = np.array([size == (width, length) for size in sizes])
        relative = spread(resistance[chosen]) / resistance[chosen].mean() * 100
        rows.append((RESISTOR, width, length, int(chosen.sum()), relative, UNITS[RESISTOR]))
    return rows, []


# KIT FORMULA
# The kit's own expressions (models_fet.spice, models_resistors.spice, models_global.spice
# and parameters_res_nom.spice of the combined library), to hold the draws against.

def kit_sigma(device, width, length):
    area = width * length
    if device == "nfet_01v8":
        return (3.356 / np.sqrt(area) * (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                * (0.001 * 56 / area + 0.999))
    if device == "pfet_01v8":
        return 5.856 / np.sqrt(area)
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    body = 325.0 * (length + 0.247) / effective
    head = 345.8312 / (effective + 0.1558)
    return np.hypot(body * 2.06 / np.sqrt(area), head * 6.3 / np.sqrt(width)) / (body + head)


def standard_errors(row):
    """How far a row lies from the kit's formula, in standard errors of a sample sigma."""
    device, width, length, samples, sigma, _ = row
    return (sigma / kit_sigma(device, width, length) - 1) * np.sqrt(2 * (samples - 1))


# OUTPUT

def jobs():
    """(label, function, arguments), the slowest first, each with its own seed."""
    listed = [(device, length) for device in reversed(DEVICES) for length in LENGTHS]
    listed.sort(key=lambda item: item[1] != CHECK_LENGTH)
    work = [(f"{device} L = {length:g} um", measure_fets, (device, length)) for device, length in listed]
    work.insert(2, (RESISTOR, measure_resistors, ()))
    return [(label, function, arguments + (FIRST_SEED + index,))
            for index, (label, function, arguments) in enumerate(work)]


def row_text(row):
    device, width, length, samples, sigma, unit = row
    digits = 3 if unit == "mV" else 4
    return f"{device},{width:g},{length:g},{samples},{sigma:.{digits}f},{unit}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--runs", default=None, help="run folder; default: a fresh temporary one")
    parser.add_argument("--workers", type=int, default=min(2, len(os.sched_getaffinity(0))))
    args = parser.parse_args(argv)
    folder = Path(args.runs or tempfile.mkdtemp(prefix="mismatch-"))
    folder.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    results = {}

    def measure(job):
        label, function, arguments = job
        rows, checks = function(folder, *arguments)
        print(f"mismatch: {label} done, seed {arguments[-1]}, {time.monotonic() - start:.0f} s", flush=True)
        return label, rows, checks

    try:
        with ThreadPoolExecutor(args.workers) as pool:
            for label, rows, checks in pool.map(measure, jobs()):
                results[label] = (rows, checks)
    except MismatchRunError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    rows = sorted((row for rows, _ in results.values() for row in rows),
                  key=lambda row: (list(UNITS).index(row[0]), row[1], row[2]))
    lines = [f"# written by {COMMAND}", ",".join(FIELDS)] + [row_text(row) for row in rows]
    OUTPUT.write_text("\n".join(lines) + "\n")

    for label, (_, checks) in results.items():
        if not checks:
            continue
        worst = max(checks, key=lambda check: check["residual_pct"])
        print(f"  {label}: current left once the threshold is fitted out, at most"
              f" {worst['residual_pct']:.2g}% ({worst['width']:g} um)")
        for check in checks:
            if "slope" in check:
                print(f"    {check['width']:g} um: current spread over gm {check['current_over_gm_mv']:.3f} mV,"
                      f" slope against the threshold {check['slope']:.4f}, gm/ID {check['gm_over_id']:.1f} /V")
    for device in UNITS:
        chosen = [row for row in rows if row[0] == device]
        worst = max(chosen, key=lambda row: abs(standard_errors(row)))
        print(f"  {device} against the kit's formula: at most {standard_errors(worst):+.2f} standard"
              f" errors ({worst[1]:g}/{worst[2]:g} um, {worst[4]:.4g} {worst[5]} against"
              f" {kit_sigma(*worst[:3]):.4g})")
    print(f"mismatch: {len(rows)} rows written to {OUTPUT} in {time.monotonic() - start:.0f} s"
          f" with {args.workers} workers, decks in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
