import math
import time
from pathlib import Path

import numpy as np
import pytest

from cesia import device
from cesia.inverter import Inverter, noise, solve
from cesia.kit import SizeError

TABLES = str(Path(__file__).resolve().parents[1] / "build" / "tables")
BOLTZMANN = 8.617333262e-5   # k/q in V/K
UNIT = Inverter(4.0, 2, 4.0, 4, 0.15)
RAILS = [0.8, 1.2, 1.8]


def tabulated(name):
    return device.table(name, "tt", TABLES)


def current(name, width, length, vgs, vds):
    return tabulated(name).lookup("id", width, length, 27, vgs, vds)


# SWITCHING POINT

def test_currents_balance_at_trip():
    point = solve(UNIT, RAILS, "tt", 27, TABLES)
    up = point.rail - point.trip
    pull_down = UNIT.nmos_fingers * current("nfet_01v8", UNIT.nmos_width, UNIT.length,
                                            point.trip, point.trip)
    pull_up = UNIT.pmos_fingers * current("pfet_01v8", UNIT.pmos_width, UNIT.length, up, up)
    assert point.trip.shape == (len(RAILS),)
    np.testing.assert_allclose(pull_down, pull_up, rtol=1e-6)
    np.testing.assert_allclose(point.current, pull_down, rtol=1e-6)
    assert np.all(np.diff(point.trip) > 0)


def test_gm_and_scaling():
    point = solve(UNIT, RAILS, "tt", 27, TABLES)
    assert np.array_equal(point.gm, point.gmn + point.gmp)

    scaled = solve(UNIT.scaled(3), RAILS, "tt", 27, TABLES)
    np.testing.assert_allclose(scaled.trip, point.trip, rtol=0, atol=1e-9)
    np.testing.assert_allclose(scaled.current, 3 * point.current, rtol=1e-6)
    np.testing.assert_allclose(scaled.gm, 3 * point.gm, rtol=1e-6)


def test_sweep_time():
    rails = np.linspace(0.8, 1.8, 100)
    solve(UNIT, rails, "tt", 27, TABLES)
    start = time.perf_counter()
    point = solve(UNIT, rails, "tt", 27, TABLES)
    seconds = time.perf_counter() - start
    print(f"100-point rail sweep: {seconds * 1000:.1f} ms")
    assert point.trip.shape == (100,)
    assert seconds < 0.5


# REFUSALS

@pytest.mark.parametrize("sizes", [(5.0, 2, 4.0, 4, 0.15), (4.0, 2, 5.0, 4, 0.15),
                                   (4.0, 2, 4.0, 4, 0.2), (4.0, 0, 4.0, 4, 0.15),
                                   (4.0, 2, 4.0, 1.5, 0.15)],
                         ids=["nmos width", "pmos width", "length", "zero fingers",
                              "fractional fingers"])
def test_refused_sizes(sizes):
    with pytest.raises(SizeError):
        Inverter(*sizes)


# The NMOS is stronger at an output of 45 mV in the first, the PMOS at 45 mV below the
# rail in the second, so the currents never cross on a 0.2 V rail.
UNBALANCED = [(Inverter(10.0, 2000, 0.75, 1, 0.15), "pull-down"),
              (Inverter(0.75, 1, 10.0, 20, 0.15), "pull-up")]


@pytest.mark.parametrize("sizes, stronger", UNBALANCED, ids=["pull-down", "pull-up"])
def test_refused_unbalanced(sizes, stronger):
    with pytest.raises(SizeError, match=f"0.2 V the {stronger} device wins"):
        solve(sizes, 0.2, "tt", 27, TABLES)
    with pytest.raises(SizeError, match=f"0.2 V the {stronger} device wins"):
        solve(sizes, [1.2, 0.2], "tt", 27, TABLES)
    assert solve(sizes, 1.2, "tt", 27, TABLES).trip.shape == (1,)


def test_refused_rail():
    with pytest.raises(SizeError):
        solve(UNIT, [1.2, 0.08], "tt", 27, TABLES)


# HAND CALCULATION

def slope_factor(name, bias, thermal):
    """Subthreshold slope factor from the current at VGS 10 mV either side, VDS held."""
    step = 0.01
    ratio = (current(name, 4.0, 0.15, bias + step, bias)
             / current(name, 4.0, 0.15, bias - step, bias))
    return 2 * step / math.log(ratio) / thermal


def test_weak_inversion_gm():
    thermal = BOLTZMANN * 300.15
    point = solve(UNIT, 0.8, "tt", 27, TABLES)
    trip, drawn = point.trip.item(), point.current.item()
    nmos = slope_factor("nfet_01v8", trip, thermal)
    pmos = slope_factor("pfet_01v8", 0.8 - trip, thermal)

    assert trip == pytest.approx(0.428, abs=0.002)
    assert drawn == pytest.approx(53.5e-9, rel=0.02)
    assert nmos == pytest.approx(1.58, rel=0.03)
    assert pmos == pytest.approx(2.66, rel=0.03)
    assert point.gm.item() == pytest.approx(2.09e-6, rel=0.02)

    assert point.gmn.item() == pytest.approx(drawn / (nmos * thermal), rel=0.05)
    assert point.gmp.item() == pytest.approx(drawn / (pmos * thermal), rel=0.05)


# NOISE

def test_noise():
    point = solve(UNIT, RAILS, "tt", 27, TABLES)
    density, referred = noise(UNIT, point, "tt", 27, 1e3, TABLES)
    assert np.all(density > 0)
    np.testing.assert_allclose(referred, np.sqrt(density) / point.gm, rtol=1e-12)

    up = point.rail - point.trip
    own = (UNIT.nmos_fingers * tabulated("nfet_01v8").noise(4.0, 0.15, 27, 1e3, point.trip, point.trip)
           + UNIT.pmos_fingers * tabulated("pfet_01v8").noise(4.0, 0.15, 27, 1e3, up, up))
    np.testing.assert_allclose(density, own, rtol=1e-9)

    scaled = UNIT.scaled(3)
    larger, quieter = noise(scaled, solve(scaled, RAILS, "tt", 27, TABLES), "tt", 27, 1e3, TABLES)
    np.testing.assert_allclose(larger, 3 * density, rtol=1e-6)
    np.testing.assert_allclose(quieter, referred / math.sqrt(3), rtol=1e-6)
