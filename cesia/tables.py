import hashlib
import json
import os
import re
import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from cesia.kit import DEVICES, FINGER_WIDTHS, LENGTHS


class TableBuildError(RuntimeError):
    pass


CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
STEP = 0.045
VGS = tuple(round(STEP * index, 4) for index in range(45))           # 0 to 1.98 V
VDS = tuple(round(STEP * index, 4) for index in range(1, 45))        # 0.045 to 1.98 V
VSB = (0.0, 0.15, 0.3, 0.45, 0.6, 0.9)
QUANTITIES = ("id", "gm", "gds", "gmb", "vt", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cbd")
UNITS = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "vt": "V", "cgg": "F", "cgs": "F",
         "cgd": "F", "cdd": "F", "cgso": "F", "cgdo": "F", "cbd": "F", "noise": "A^2/Hz"}

# Source and drain diffusion of one finger as the layout primitives draw it: a 0.34 um
# region shared with the next finger, so half of it is this finger's.
DIFFUSION_HALF = 0.17

# Drain current noise is tabulated on a coarser grid at VSB = 0.
NOISE_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7)
NOISE_VGS = tuple(round(2 * STEP * index, 4) for index in range(23))
NOISE_VDS = (0.135, 0.36, 0.585, 0.81, 1.26, 1.71)

# ngspice's names for the BSIM4 operating-point values
NGSPICE_NAMES = {"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs", "vt": "vth", "cgg": "cgg",
                 "cgs": "cgs", "cgd": "cgd", "cdd": "cdd", "cgso": "cgso", "cgdo": "cgdo",
                 "cbd": "capbd"}


RAW_NAMES = {"id": "i({})", "vt": "v({})"}   # how a saved id and vth come back in the raw file


def vector(quantity, device, index, raw=False):
    name = f"@{instance(device, index)}[{NGSPICE_NAMES[quantity]}]"
    return RAW_NAMES.get(quantity, "{}").format(name) if raw else name
SIGNED = ("id", "vt")   # stored as magnitudes, so that a pfet reads like an nfet


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableBuildError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise TableBuildError(f"no combined SKY130 library at {library}")
    return library


def model_hash(library):
    """SHA-256 over every file of the combined library folder, in name order."""
    digest = hashlib.sha256()
    folder = Path(library).parent
    for path in sorted(item for item in folder.rglob("*") if item.is_file()):
        digest.update(str(path.relative_to(folder)).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def devices_of_job():
    return [(width, length) for width in FINGER_WIDTHS for length in LENGTHS]


def instance(device, index):
    return f"m.xm{index}.msky130_fd_pr__{device}"


def diffusion(width):
    area, perimeter = DIFFUSION_HALF * width, width + 2 * DIFFUSION_HALF
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def sweep_range(values, sign):
    first, last = values[0], values[-1]
    return f"{sign * first:g} {sign * last:g} {sign * STEP:g}"


def job_netlist(device, corner, folder, library):
    """One ngspice deck that sweeps every width and length of one device at one corner."""
    sign = 1 if device == "nfet_01v8" else -1
    pairs = devices_of_job()
    lines = [f"* cesia table sweep: {device}, {corner}",
             f".lib {library} {corner}",
             "VG g 0 0", "VD d 0 0", "VB b 0 0",
             "VIN in 0 dc 0 ac 1", "RIN in 0 1", "RSUM sum 0 1"]
    for index, (width, length) in enumerate(pairs, start=1):
        lines += [f"VS{index} d d{index} 0",
                  f"XM{index} d{index} g 0 b sky130_fd_pr__{device} w={width:g} l={length:g}"
                  f" {diffusion(width)}",
                  f"F{index} 0 sum VS{index} 1"]

    operating = " ".join(vector(quantity, device, index)
                         for index in range(1, len(pairs) + 1) for quantity in QUANTITIES)
    noise = " ".join(f"onoise.{instance(device, index)}" for index in range(1, len(pairs) + 1))
    # Operating-point values are kept over a sweep only when saved by name.
    lines += [".control", "set num_threads=1", f"save all {operating}", "op"]
    for index in range(1, len(pairs) + 1):
        lines += [f"showmod {instance(device, index)} : rsh",
                  f"show {instance(device, index)} : nrs nrd"]
    for temp_index, temp in enumerate(TEMPERATURES):
        lines.append(f"option temp={temp}")
        for bias_index, vsb in enumerate(VSB):
            lines += [f"alter vb dc={-sign * vsb:g}",
                      f"dc vg {sweep_range(VGS, sign)} vd {sweep_range(VDS, sign)}",
                      f"write {folder}/dc_{temp_index}_{bias_index}.raw v(g) v(d) {operating}",
                      "destroy all"]
        lines.append("alter vb dc=0")
        for drain_index, vds in enumerate(NOISE_VDS):
            lines.append(f"alter vd dc={sign * vds:g}")
            for gate_index, vgs in enumerate(NOISE_VGS):
                lines += [f"alter vg dc={sign * vgs:g}",
                          "noise v(sum) vin dec 1 1e3 1e7 1",
                          "setplot noise1",
                          f"write {folder}/noise_{temp_index}_{drain_index}_{gate_index}.raw {noise}",
                          "destroy all"]
    # spicelib counts a run without its raw file as failed
    lines += ["op", "write", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


SHEET = re.compile(r"model\s+xm(\d+):\S+\s+rsh\s+(\S+)")
SQUARES = re.compile(r"model\s+xm(\d+):\S+\s+nrs\s+(\S+)\s+nrd\s+(\S+)")


def series_resistances(log_text, count):
    """Source and drain diffusion resistance of every swept device, from its showmod lines."""
    sheet = {int(index): float(value) for index, value in SHEET.findall(log_text)}
    squares = {int(index): (float(source), float(drain))
               for index, source, drain in SQUARES.findall(log_text)}
    missing = [index for index in range(1, count + 1) if index not in sheet or index not in squares]
    if missing:
        raise TableBuildError(f"no diffusion resistance for devices {missing} in the log")
    return {index: (sheet[index] * squares[index][0], sheet[index] * squares[index][1])
            for index in range(1, count + 1)}


def terminal(values, source, drain):
    """gm, gds and gmb at the pins from BSIM4's values at the inner nodes.

    The 01v8 models put the diffusion resistance rsh * nrs and rsh * nrd in series
    with the channel, and ngspice reports gm, gds and gmbs of the channel alone,
    3 to 7% above the derivatives of the terminal current at L = 0.15 um.
    """
    gm, gds, gmb = values["gm"], values["gds"], values["gmb"]
    scale = 1 + (gm + gmb) * source + gds * (source + drain)
    return gm / scale, gds / scale, gmb / scale


def check_log(log):
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    if not text:
        raise TableBuildError(f"{log}: ngspice wrote no log")
    errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
    if errors:
        raise TableBuildError(f"{log}: " + "; ".join(errors[:3]))


def read_job(device, corner, folder, log_text):
    """Assemble the raw files of one job into arrays indexed [width, length, temp, ...]."""
    from spicelib import RawRead

    pairs = devices_of_job()
    resistances = series_resistances(log_text, len(pairs))
    shape = (len(FINGER_WIDTHS), len(LENGTHS), len(TEMPERATURES), len(VSB), len(VGS), len(VDS))
    tables = {quantity: np.empty(shape) for quantity in QUANTITIES}
    noise = np.empty((len(FINGER_WIDTHS), len(LENGTHS), len(TEMPERATURES), len(NOISE_FREQUENCIES),
                      len(NOISE_VGS), len(NOISE_VDS)))
    expected_gate = np.tile(VGS, len(VDS))
    expected_drain = np.repeat(VDS, len(VGS))

    class Raw:
        def __init__(self, path):
            if not path.is_file():
                raise TableBuildError(f"{path} was not written")
            self.path = path
            self.data = RawRead(str(path), verbose=False)

        def get_trace(self, name):
            try:
                return self.data.get_trace(name)
            except IndexError:
                raise TableBuildError(f"{self.path} has no vector {name}") from None

    raw = Raw

    for temp_index in range(len(TEMPERATURES)):
        for bias_index in range(len(VSB)):
            data = raw(folder / f"dc_{temp_index}_{bias_index}.raw")
            gate = np.abs(data.get_trace("v(g)").get_wave())
            drain = np.abs(data.get_trace("v(d)").get_wave())
            if (gate.shape != expected_gate.shape or np.abs(gate - expected_gate).max() > 1e-6
                    or np.abs(drain - expected_drain).max() > 1e-6):
                raise TableBuildError(f"{folder}: the DC sweep is not on the table's grid")
            for index, (width, length) in enumerate(pairs, start=1):
                place = (FINGER_WIDTHS.index(width), LENGTHS.index(length), temp_index, bias_index)
                values = {}
                for quantity in QUANTITIES:
                    name = vector(quantity, device, index, raw=True)
                    wave = np.real(data.get_trace(name).get_wave())
                    if quantity in SIGNED:
                        wave = np.abs(wave)
                    values[quantity] = wave.reshape(len(VDS), len(VGS)).T
                values["gm"], values["gds"], values["gmb"] = terminal(values, *resistances[index])
                for quantity in QUANTITIES:
                    tables[quantity][place] = values[quantity]
        for drain_index in range(len(NOISE_VDS)):
            for gate_index in range(len(NOISE_VGS)):
                data = raw(folder / f"noise_{temp_index}_{drain_index}_{gate_index}.raw")
                frequency = np.real(data.get_trace("frequency").get_wave())
                if not np.allclose(frequency, NOISE_FREQUENCIES, rtol=1e-6):
                    raise TableBuildError(f"{folder}: the noise run is not at the table's frequencies")
                for index, (width, length) in enumerate(pairs, start=1):
                    wave = np.real(data.get_trace(f"onoise.{instance(device, index)}").get_wave())
                    place = (FINGER_WIDTHS.index(width), LENGTHS.index(length), temp_index)
                    noise[place + (slice(None), gate_index, drain_index)] = wave ** 2
    for quantity, values in tables.items():
        if not np.all(np.isfinite(values)):
            raise TableBuildError(f"{device} {corner}: {quantity} has values that are not finite")
    if not np.all(np.isfinite(noise)):
        raise TableBuildError(f"{device} {corner}: noise has values that are not finite")
    return tables, noise


def save_job(job, runs, output, manifest):
    device, corner = job
    log = runs / f"{device}_{corner}.log"
    check_log(log)
    tables, noise = read_job(device, corner, runs / f"{device}_{corner}", log.read_text())
    header = dict(manifest, device=device, corner=corner)
    arrays = {name: values.astype(np.float32) for name, values in tables.items()}
    np.savez(output / table_name(device, corner), manifest=json.dumps(header),
             noise=noise.astype(np.float32), **arrays)


def grid():
    return {"widths": list(FINGER_WIDTHS), "lengths": list(LENGTHS),
            "temperatures": list(TEMPERATURES), "vsb": list(VSB), "vgs": list(VGS),
            "vds": list(VDS), "noise_frequencies": list(NOISE_FREQUENCIES),
            "noise_vgs": list(NOISE_VGS), "noise_vds": list(NOISE_VDS)}


def table_name(device, corner):
    return f"{device}_{corner}.npz"


def read_corners(text):
    """Kit corners from a comma-separated list, every one when the list is not given."""
    if text is None:
        return CORNERS
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise TableBuildError(f"empty corner name in {text!r}")
    unknown = [name for name in names if name not in CORNERS]
    if unknown:
        raise TableBuildError(f"unknown corners {', '.join(unknown)}; the tables have {', '.join(CORNERS)}")
    if len(set(names)) != len(names):
        raise TableBuildError(f"a corner named twice in {text!r}")
    return tuple(names)


def build(output, devices=DEVICES, corners=CORNERS, workers=None, progress=print):
    """Sweep every device and corner and write the tables; nothing is written unless all succeed."""
    from spicelib import SimRunner
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    start = time.monotonic()
    library = kit_library()
    digest = model_hash(library)
    output = Path(output)
    partial = output.with_name(output.name + ".partial")
    shutil.rmtree(partial, ignore_errors=True)
    runs = partial / "runs"
    runs.mkdir(parents=True)
    workers = workers or len(os.sched_getaffinity(0))

    NGspiceSimulator.set_compatibility_mode(None)
    runner = SimRunner(simulator=NGspiceSimulator, parallel_sims=workers, timeout=3600,
                       output_folder=str(runs), cwd=str(runs))
    jobs = [(device, corner) for device in devices for corner in corners]
    finished = []

    def done(raw_file, log_file):
        finished.append(log_file)
        progress(f"tables: {Path(log_file).stem} finished ({len(finished)} of {len(jobs)}, "
                 f"{time.monotonic() - start:.0f} s)")

    for device, corner in jobs:
        folder = (runs / f"{device}_{corner}").resolve()
        folder.mkdir()
        netlist = folder / "sweep.sp"
        netlist.write_text(job_netlist(device, corner, folder, library))
        runner.run(str(netlist), run_filename=f"{device}_{corner}.sp", callback=done,
                   switches=["-n"], exe_log=True)
    runner.wait_completion()
    if runner.failSim or len(finished) != len(jobs):
        raise TableBuildError(f"{runner.failSim} of {len(jobs)} ngspice jobs failed; see {runs}")

    manifest = {"library": str(library), "model_hash": digest, "grid": grid(),
                "quantities": list(QUANTITIES), "units": UNITS, "jobs": len(jobs)}
    try:
        with ProcessPoolExecutor(workers) as pool:
            list(pool.map(save_job, jobs, [runs] * len(jobs), [partial] * len(jobs),
                          [manifest] * len(jobs)))
    except Exception:
        for written in partial.glob("*.npz"):
            written.unlink()
        raise
    shutil.rmtree(runs)
    elapsed = time.monotonic() - start
    manifest["seconds"] = round(elapsed, 1)
    manifest["tables"] = [table_name(device, corner) for device, corner in jobs]
    (partial / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    shutil.rmtree(output, ignore_errors=True)
    partial.rename(output)
    progress(f"tables: {len(jobs)} jobs on {workers} workers in {elapsed:.0f} s, written to {output}")
    return manifest
