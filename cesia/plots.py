from pathlib import Path

import numpy as np

from cesia import device, tables
from cesia.kit import DEVICES

WIDTH = 4.0
VDS = 0.9


def gm_over_id(output, folder=device.DEFAULT_FOLDER):
    """gm/ID against ID/W at tt, 27 C, VDS = 0.9 V, one curve per length; one PNG per device."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []
    vgs = np.array(tables.VGS[4:])
    for name in DEVICES:
        table = device.Table(name, "tt", folder)
        figure, axes = plt.subplots(figsize=(6, 4.2))
        for length in tables.LENGTHS:
            current = table.lookup("id", WIDTH, length, 27, vgs, VDS)
            gm = table.lookup("gm", WIDTH, length, 27, vgs, VDS)
            axes.semilogx(current / WIDTH, gm / current, label=f"L = {length:g} um")
        axes.set_xlabel("ID/W (A/um)")
        axes.set_ylabel("gm/ID (1/V)")
        axes.set_title(f"{name}, tt, 27 C, W = {WIDTH:g} um finger, |VDS| = {VDS:g} V")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend()
        figure.tight_layout()
        path = Path(output) / f"gm_id_{name}.png"
        figure.savefig(path, dpi=110, metadata={"Software": None})
        plt.close(figure)
        written.append(path)
    return written


def proof_scatter(results, output):
    """Predicted against simulated inverter gm, from the proof's results file."""
    import csv

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(results, newline="") as file:
        rows = list(csv.DictReader(file))
    figure, axes = plt.subplots(figsize=(5.4, 5))
    for corner, marker in (("tt", "o"), ("ss", "v"), ("ff", "^"), ("sf", "<"), ("fs", ">")):
        chosen = [row for row in rows if row["corner"] == corner]
        axes.loglog([float(row["simulated_gm_us"]) for row in chosen],
                    [float(row["predicted_gm_us"]) for row in chosen], marker, markersize=3,
                    linestyle="none", label=f"{corner} ({len(chosen)} cases)")
    values = [float(row[key]) for row in rows for key in ("simulated_gm_us", "predicted_gm_us")]
    span = [min(values) / 2, max(values) * 2]
    axes.loglog(span, span, "k-", linewidth=0.8, label="equal")
    axes.loglog(span, [value * 1.1 for value in span], "k:", linewidth=0.8, label="+/-10%")
    axes.loglog(span, [value * 0.9 for value in span], "k:", linewidth=0.8)
    axes.set_xlabel("ngspice gm (uS)")
    axes.set_ylabel("predicted gm (uS)")
    axes.set_title("Inverter solver against ngspice .op")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    path = Path(output) / "inverter_proof_gm.png"
    figure.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(figure)
    return path


def bias_wake(runs, output, corners=("ss_cold", "ff_hot")):
    """VCM and the input pair's rail waking at two corners, from the runs of signoff sim."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from cesia import figures, settle

    figure, axes = plt.subplots(len(corners), 1, figsize=(6.4, 2.8 * len(corners)), sharex=True)
    for axis, corner in zip(np.atleast_1d(axes), corners):
        folder = Path(runs) / corner
        log = (folder / "run.log").read_text()
        values = figures.read_figures(log, figures.SETTLE_FIGURES, "bias_wake")
        time, waves = settle.read_waves(folder / "waves.txt", ("vcm", "vmi"))
        taken = figures.bias_settle("bias_wake", log, folder)["bias_wake_us"]
        start = values["event_s"] * 1e6
        band = 0.01 * values["healthy_vcm_v"]
        for name, healthy in (("vcm", values["healthy_vcm_v"]), ("vmi", values["healthy_vmi_v"])):
            line, = axis.plot(time * 1e6 - start, waves[name], label=name.upper())
            axis.axhspan(healthy - band, healthy + band, color=line.get_color(), alpha=0.2)
        axis.axvline(taken, color="k", linewidth=0.8, linestyle=":", label=f"settled, {taken:.3f} us")
        axis.set_xlim(-0.1, 1.5)
        axis.set_ylabel("V")
        axis.set_title(f"cgm_bias waking at {corner}, EN rising at 0")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="lower right")
    np.atleast_1d(axes)[-1].set_xlabel("time after EN rises (us)")
    figure.tight_layout()
    path = Path(output) / "cgm_bias_wake.png"
    figure.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(figure)
    return path


def bias_equilibria(output, record="design/cgm_bias.toml", input_stage="design/inv_pair.toml",
                    limits="signoff/ota.limits.toml", corners=("ss_cold", "tt", "ff_hot")):
    """The bias loop broken at VPG at three corners: returned against forced VPG, with the start-up
    and without it, and without it with the pin's 1 uA sourced, against the diagonal."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from cesia import equilibria, spec
    from cesia.sizes import read_bias

    design = read_bias(record, input_stage)
    table = spec.corners(limits)
    cases = (("start-up, 1 uA sunk", True, 1e-6, "-"), ("no start-up, 1 uA sunk", False, 1e-6, "--"),
             ("no start-up, 1 uA sourced", False, -1e-6, ":"))
    figure, axes = plt.subplots(1, len(corners), figsize=(4.2 * len(corners), 4.0))
    for axis, name in zip(np.atleast_1d(axes), corners):
        corner = table[name]
        axis.plot([0, corner.vdd], [0, corner.vdd], color="0.6", linewidth=0.8)
        for label, startup, load, style in cases:
            loop = equilibria.transfer(design, corner.process, corner.temp, corner.vdd, corner.res, load, startup)
            line, = axis.plot(loop.forced, loop.returned, style, label=label)
            for found in equilibria.find(loop.forced, loop.returned, loop.current):
                axis.plot(found.vpg, found.vpg, "o", color=line.get_color(),
                          markerfacecolor=line.get_color() if found.stable else "white")
        axis.set_xlabel("forced VPG (V)")
        axis.set_ylabel("returned VPG (V)")
        axis.set_title(f"{name}: {corner.process}, {corner.temp} C, {corner.vdd:g} V")
        axis.grid(True, alpha=0.3)
    np.atleast_1d(axes)[0].legend(loc="center left", fontsize=8)
    figure.tight_layout()
    path = Path(output) / "cgm_bias_equilibria.png"
    figure.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(figure)
    return path
