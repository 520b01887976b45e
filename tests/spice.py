import os
from pathlib import Path
import re
import subprocess
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
QUANTITIES = ("id", "gm", "gds")
CURRENT = re.compile(r"^@m\.xm(\d+)\.\S+\[id\]\s*=\s*(\S+)", re.M)
STEP = 0.001   # central difference of the channel current, V

Point = namedtuple("Point", "device corner width length temp vgs vds vsb")


def volts(value):
    return f"{value + 0.0:.9g}"


def deck(corner, temp, points):
    """One deck with its own gate, drain and bulk sources for every point.

    gm and gds are central differences of the channel current against the terminal
    voltages, so they see the diffusion resistance in series with the channel. The
    channel current leaves out the 1 pS that ngspice puts across each junction (gmin),
    which is a sizeable part of the drain current below 100 pA.
    """
    lines = [f"* cesia table check: {corner}, {temp} C",
             f".lib {LIBRARY} {corner}",
             f".temp {temp}"]
    signs = []
    for index, point in enumerate(points, start=1):
        sign = 1 if point.device == "nfet_01v8" else -1
        signs.append(sign)
        lines += [f"VG{index} g{index} 0 {volts(sign * point.vgs)}",
                  f"VD{index} d{index} 0 {volts(sign * point.vds)}",
                  f"VB{index} b{index} 0 {volts(-sign * point.vsb)}",
                  f"XM{index} d{index} g{index} 0 b{index} sky130_fd_pr__{point.device}"
                  f" w={point.width:g} l={point.length:g}"]
    currents = " ".join(f"@m.xm{index}.msky130_fd_pr__{point.device}[id]"
                        for index, point in enumerate(points, start=1))
    lines += [".control", "set num_threads=1", "set numdgt=12"]
    steps = [("nominal", 0, 0), ("gate_up", 1, 0), ("gate_down", -1, 0),
             ("drain_up", 0, 1), ("drain_down", 0, -1)]
    for name, gate, drain in steps:
        for index, point in enumerate(points, start=1):
            sign = signs[index - 1]
            lines += [f"alter vg{index} dc={volts(sign * (point.vgs + gate * STEP / 2))}",
                      f"alter vd{index} dc={volts(sign * (point.vds + drain * STEP / 2))}"]
        lines += ["op", f"echo step {name}", f"print {currents}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, corner, temp, points):
    netlist = folder / f"{corner}_{temp}.sp"
    netlist.write_text(deck(corner, temp, points))
    result = subprocess.run(["ngspice", "-b", "-n", netlist.name], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    parts = re.split(r"^step (\w+)$", result.stdout, flags=re.M)
    steps = {name: {int(index): abs(float(value)) for index, value in CURRENT.findall(text)}
             for name, text in zip(parts[1::2], parts[2::2])}
    complete = len(steps) == 5 and all(len(values) == len(points) for values in steps.values())
    if result.returncode or not complete:
        raise RuntimeError(f"ngspice failed on {netlist}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    results = {}
    for index, point in enumerate(points, start=1):
        results[point] = {
            "id": steps["nominal"][index],
            "gm": (steps["gate_up"][index] - steps["gate_down"][index]) / STEP,
            "gds": (steps["drain_up"][index] - steps["drain_down"][index]) / STEP,
        }
    return results


def operating_points(points, folder):
    """Magnitudes of ID, gm and gds at the terminals from ngspice .op, one deck per corner and temperature."""
    groups = {}
    for point in dict.fromkeys(points):
        groups.setdefault((point.corner, point.temp), []).append(point)
    workers = min(len(groups), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(workers) as pool:
        runs = [pool.submit(run, folder, corner, temp, group)
                for (corner, temp), group in groups.items()]
        results = {}
        for job in runs:
            results.update(job.result())
    return results


def read_wrdata(path, error):
    """Frequencies and complex values from wrdata's columns: frequency, real, imaginary."""
    import numpy as np

    try:
        text = Path(path).read_text()
    except OSError as reason:
        raise error(f"{path}: no ac output ({reason.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}:{number}: not a frequency, real and imaginary part: {line!r}") from None
    if len(rows) < 2:
        raise error(f"{path}: fewer than two frequencies")
    values = np.array(rows)
    return values[:, 0], values[:, 1] + 1j * values[:, 2]
