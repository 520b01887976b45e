import math
import re
import subprocess

import pytest

from cesia.inverter import Inverter, solve
from cesia.tables import diffusion

CASES = [
    (Inverter(4.0, 2, 4.0, 4, 0.15), 1.2, "tt", 27),
    (Inverter(0.75, 3, 2.0, 2, 0.18), 1.5, "ss", -40),
]
FREQUENCY = 1e6
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)


def ac_deck(sizes, rail, corner, temp, trip):
    """Input and output held at the trip point; one AC run drives each in turn."""
    omega = 2 * math.pi * FREQUENCY
    return "\n".join([
        f"* inverter capacitance against the solver: {corner}, {temp} C",
        f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
        f".temp {temp}",
        f"VR r 0 {rail}",
        f"VI i 0 dc {trip:.9f} ac 0",
        f"VO o 0 dc {trip:.9f} ac 0",
        f"XN o i 0 0 sky130_fd_pr__nfet_01v8 w={sizes.nmos_width:g} l={sizes.length:g}"
        f" {diffusion(sizes.nmos_width)} m={sizes.nmos_fingers}",
        f"XP o i r r sky130_fd_pr__pfet_01v8 w={sizes.pmos_width:g} l={sizes.length:g}"
        f" {diffusion(sizes.pmos_width)} m={sizes.pmos_fingers}",
        ".control", "set num_threads=1", "set numdgt=10", "op",
        "alter vi ac=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let input_capacitance = -imag(i(vi)) / {omega}",
        "let gm = abs(real(i(vo)))",
        "print input_capacitance gm",
        "alter vi ac=0", "alter vo ac=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let output_capacitance = -imag(i(vo)) / {omega}",
        "print output_capacitance",
        ".endc", ".end"]) + "\n"


@pytest.mark.parametrize("sizes, rail, corner, temp", CASES)
def test_capacitance_and_gm_against_ac(sizes, rail, corner, temp, tmp_path):
    point = solve(sizes, rail, corner, temp)
    deck = tmp_path / "ac.sp"
    deck.write_text(ac_deck(sizes, rail, corner, temp, point.trip.item()))
    result = subprocess.run(["ngspice", "-b", "-n", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    simulated = {name: float(value) for name, value in VALUE.findall(result.stdout)}
    assert set(simulated) == {"input_capacitance", "gm", "output_capacitance"}, result.stdout[-1500:]
    predicted = {"input_capacitance": point.input_capacitance.item(), "gm": point.gm.item(),
                 "output_capacitance": point.output_capacitance.item()}
    errors = {name: predicted[name] / simulated[name] - 1 for name in predicted}
    print(corner, temp, {name: f"{error * 100:+.2f}%" for name, error in errors.items()})
    assert max(abs(error) for error in errors.values()) < 0.05, errors
