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
