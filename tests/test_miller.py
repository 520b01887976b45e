import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from cesia import capacitor, ota, resistor, spec
from cesia.sizes import read_bias, read_ota

ROOT = Path(__file__).resolve().parents[1]

TT = spec.Point("tt", "tt", 27, 1.8, "nominal")

# a driver of 0.8 mS with 0.15 pF at its own output, 0.35 pF at the gain stage's output, 3 pF asked
DRIVER = SimpleNamespace(gm=0.8e-3, output_capacitance=0.15e-12)
NODE = 0.35e-12
ASKED = 3e-12


def hand_nulling(gm2, c1, c2, cc):
    """Rz that puts the zero on p2: (1 + (C1 + C2 + C1 C2 / Cc) / Cc) / gm2."""
    return (1 + (c1 + c2 + c1 * c2 / cc) / cc) / gm2


def drawn(compensation):
    miller = float(capacitor.capacitance(compensation.width, compensation.length, 27, "nominal")) * compensation.count
    nulling = float(resistor.resistance(compensation.resistor_width, compensation.resistor_length, 27, "nominal"))
    return miller, nulling


# LOAD IN THE NULLING RESISTOR

def test_nulling_resistor_carries_the_load(figure):
    miller, nulling = drawn(ota._compensation(ASKED, [(TT, None, DRIVER)], NODE))
    loaded = hand_nulling(DRIVER.gm, NODE, DRIVER.output_capacitance + 1e-12, miller)
    unloaded = hand_nulling(DRIVER.gm, NODE, DRIVER.output_capacitance, miller)
    figure("Rz for 0.8 mS, 0.35 pF and 0.15 pF + 1 pF",
           f"tool {nulling:.0f} Ohm, formula {loaded:.0f} Ohm with the load and {unloaded:.0f} Ohm without")

    # the drawn length is rounded to 10 nm of about 3 um
    assert nulling == pytest.approx(loaded, rel=0.005)
    assert abs(nulling / unloaded - 1) > 0.2


def test_nulling_resistor_without_the_load(monkeypatch):
    monkeypatch.setattr(ota, "LOAD_CAPACITANCE", 0.0)
    miller, nulling = drawn(ota._compensation(ASKED, [(TT, None, DRIVER)], NODE))
    assert nulling == pytest.approx(hand_nulling(DRIVER.gm, NODE, DRIVER.output_capacitance, miller), rel=0.005)


# LOAD IN THE SECOND POLE

@pytest.fixture(scope="module")
def tt_budget():
    return ota.corner_budget(read_ota(ROOT / "design/ota.toml"),
                             read_bias(ROOT / "design/cgm_bias.toml", ROOT / "design/inv_pair.toml"), TT)


def test_second_pole_carries_the_load(tt_budget):
    budget = tt_budget
    c1, cc, gm2 = budget.node_capacitance, budget.miller, budget.driver.gm
    loaded = budget.driver.output_capacitance + 1e-12
    assert budget.p2 == pytest.approx(gm2 * cc / (2 * math.pi * (c1 * loaded + cc * (c1 + loaded))), rel=1e-9)

    # 1 pF is most of C2, so dropping it would more than double p2
    unloaded = budget.driver.output_capacitance
    assert budget.p2 < 0.5 * gm2 * cc / (2 * math.pi * (c1 * unloaded + cc * (c1 + unloaded)))
