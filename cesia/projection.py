import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from cesia import figures, spec
from cesia.proof import LIBRARY

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("cgm_bias", "inv_pair")
NETLISTS = ROOT / "build/xschem"
EXTRACTED = ROOT / "build/extracted/inv_pair.spice"
BENCH = ROOT / "benches/bias_wake.sp"
LIMITS = ROOT / "signoff/ota.limits.toml"
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
PASSIVE = re.compile(r"sky130_fd_pr__(res|cap)_\w+")
GROUND = "VSS"


class NetlistError(ValueError):
    pass


# NETLISTS

def read(path, hint="run make schematics"):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read it ({error.strerror}); {hint}") from None


def split(line, where, wiring, whole=False):
    """The line as one device for every finger, each with half of wiring on its drain and source;
    with whole, the line as it is, with the wiring of all its fingers."""
    fields = line.split()
    if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends"):
        return [line]
    models = [index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
    if fields[0][0] not in "Xx" or len(models) != 1:
        raise NetlistError(f"{where}: not a kit device: {line!r}")
    (position,) = models
    model, pairs = fields[position], [field.split("=") for field in fields[position + 1:]]
    if not all(len(pair) == 2 and all(pair) for pair in pairs):
        raise NetlistError(f"{where}: parameters are not name=value: {line!r}")
    if PASSIVE.fullmatch(model):
        return [line]
    if model not in MOS or position != 5:
        raise NetlistError(f"{where}: not a MOS with four nodes or a kit passive: {line!r}")
    sizes = {name.lower(): value for name, value in pairs}
    fingers = sizes.get("m", "1")
    if not re.fullmatch(r"[1-9][0-9]*", fingers) or sizes.get("mult", fingers) != fingers \
            or sizes.get("nf", "1") != "1":
        raise NetlistError(f"{where}: m must be a count, mult equal to it and nf 1: {line!r}")

    name, nodes = fields[0], fields[1:5]
    one = " ".join(f"{key}=1" if key.lower() in ("m", "mult") else f"{key}={value}" for key, value in pairs)
    share = wiring * (int(fingers) if whole else 1) / 2
    devices = {name: line} if fingers == "1" or whole else {
        f"{name}_{finger}": f"{name}_{finger} {' '.join(nodes)} {model} {one}" for finger in range(1, int(fingers) + 1)}
    lines = []
    for device, text in devices.items():
        lines.append(text)
        if wiring:
            lines += [f"CW{device}_{end} {node} {GROUND} {share:.4g}"
                      for end, node in (("D", nodes[0]), ("S", nodes[2])) if node.upper() != GROUND]
    return lines


def per_finger(text, cell, wiring=0.0, whole=False):
    """A copy of a cell's netlist with every multi-finger kit MOS as one device for every finger,
    or with whole, each MOS kept as one device with the wiring of all its fingers."""
    subcircuits = [line.split()[2:] for line in text.splitlines() if line.lower().startswith(".subckt ")]
    if len(subcircuits) != 1:
        raise NetlistError(f"{cell}: one .subckt is needed, found {len(subcircuits)}")
    if wiring and GROUND not in subcircuits[0]:
        raise NetlistError(f"{cell}: the wiring needs a {GROUND} port")
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        lines += split(line, f"{cell}, line {number}", wiring, whole)
    return "\n".join(lines) + "\n"


# The extracted netlist also cuts each net into pieces joined by resistors; we keep every
# net whole, so the per-finger run has fewer nodes and its time is a lower bound.
def wiring_per_finger(extracted, schematic):
    """Total wiring capacitance of an extracted cell over the fingers of its schematic, F."""
    total = 0.0
    for number, line in enumerate(extracted.splitlines(), 1):
        fields = line.split()
        if line[:1].upper() == "C":
            if len(fields) != 4 or not re.fullmatch(r"[0-9.]+(e[-+]?[0-9]+)?", fields[3], re.I):
                raise NetlistError(f"extracted netlist, line {number}: not a capacitor: {line!r}")
            total += float(fields[3])
    fingers = sum(1 for line in per_finger(schematic, "schematic").splitlines() if set(line.split()) & set(MOS))
    if not total > 0 or not fingers:
        raise NetlistError(f"no wiring to share: {total:g} F over {fingers} fingers")
    return total / fingers


# RUNS

# A .lib line makes ngspice read every section of the combined library, about 8 s on each run,
# which would swamp the 1 s schematic run; the section's own lines are copied in instead.
def section(process, library=LIBRARY):
    path = Path(os.path.expandvars(library))
    lines = read(path, "PDK_ROOT must name the kit").splitlines()
    if f".lib {process}" not in lines or f".endl {process}" not in lines:
        raise NetlistError(f"{path}: no section {process}")
    lines = lines[lines.index(f".lib {process}") + 1:lines.index(f".endl {process}")]
    return [re.sub(r"^\.include (\S+)", lambda match: f".include {path.parent / match[1]}", line) for line in lines]


def deck(corner, bench=BENCH):
    lines = read(bench, "the bench is missing").splitlines()
    header = [*section(corner.process), f".temp {corner.temp}", f".param vdd={corner.vdd:g}",
              ".option reltol=1e-4", *(f".include {cell}.spice" for cell in CELLS)]
    return "\n".join(lines[:1] + header + lines[1:]) + "\n"


def run(folder, netlists, corner):
    """Wall time and ngspice's CPU time in s, and the wake time in us, of the wake bench."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell, text in netlists.items():
        (folder / f"{cell}.spice").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck(corner))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode or "error" in output.lower() or "Compatibility modes selected: hs a" not in output:
        raise RuntimeError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return wall, cpu, figures.bias_settle("bias_wake", result.stdout, folder)["bias_wake_us"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cesia.projection")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wiring", action="store_true", help="add the extracted inv_pair's wiring per finger")
    parser.add_argument("--runs", default="build/projection")
    args = parser.parse_args(argv)
    try:
        corner = spec.corners(LIMITS).get(args.corner)
        if corner is None:
            raise NetlistError(f"no corner {args.corner} in {LIMITS}")
        schematic = {cell: read(NETLISTS / f"{cell}.spice") for cell in CELLS}
        extracted = read(EXTRACTED, "run signoff extract signoff/ota.toml inv_pair") if args.wiring else None
        wiring = wiring_per_finger(extracted, schematic["inv_pair"]) if args.wiring else 0.0
        netlists = {"schematic": schematic,
                    "per finger": {cell: per_finger(text, cell, wiring) for cell, text in schematic.items()}}
        if args.wiring:
            netlists["merged"] = {cell: per_finger(text, cell, wiring, whole=True) for cell, text in schematic.items()}
        results = {name: run(Path(args.runs) / args.corner / name.replace(" ", "_"), cells, corner)
                   for name, cells in netlists.items()}
    except (NetlistError, spec.SpecError, figures.FigureError, RuntimeError) as error:
        print(f"projection: {error}", file=sys.stderr)
        return 1

    print(f"projection: bias_wake at {corner.name} ({corner.process}, {corner.temp} C, {corner.vdd:g} V),"
          f" wiring {wiring * 1e15:.3g} fF per finger")
    print(f"  {'netlist':<12}{'devices':>9}{'capacitors':>12}{'wall s':>9}{'cpu s':>9}{'wake us':>10}")
    for name, cells in netlists.items():
        wall, cpu, wake = results[name]
        devices, capacitors = (sum(line[:1].upper() == letter for text in cells.values() for line in text.splitlines())
                               for letter in "XC")
        print(f"  {name:<12}{devices:>9}{capacitors:>12}{wall:>9.2f}{cpu:>9.2f}{wake:>10.4f}")
    wall, cpu, wake = results["schematic"]
    for name in list(results)[1:]:
        other_wall, other_cpu, other_wake = results[name]
        print(f"  {name} over schematic: wall {other_wall / wall:.1f}x, cpu {other_cpu / cpu:.1f}x,"
              f" wake {other_wake / wake - 1:+.2%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
