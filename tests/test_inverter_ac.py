import math
import re
import subprocess

import pytest

from cesia.inverter import Inverter, noise, solve
from cesia.tables import diffusion

LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
CASES = [
    (Inverter(4.0, 2, 4.0, 4, 0.15), 1.2, "tt", 27),
    (Inverter(0.75, 3, 2.0, 2, 0.18), 1.5, "ss", -40),
]
UNIT = Inverter(4.0, 2, 4.0, 4, 0.15)
FREQUENCY = 1e6
NOISE_FREQUENCIES = (1e3, 1e6)
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)
SPECTRUM = re.compile(r"^\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def case_label(case):
    sizes, rail, corner, temp = case
    return f"{corner}_{temp}_{rail:g}V"


def header(title, corner, temp, rail, trip):
    return [f"* {title}: {corner}, {temp} C", f".lib {LIBRARY} {corner}", f".temp {temp}",
            f"VR r 0 {rail}", f"VI i 0 dc {trip:.9f} ac 0", f"VO o 0 dc {trip:.9f} ac 0"]


def fingers(sizes):
    """One instance per finger, as the layout draws them."""
    lines = []
    for index in range(sizes.nmos_fingers):
        lines.append(f"XN{index} o i 0 0 sky130_fd_pr__nfet_01v8 w={sizes.nmos_width:g}"
                     f" l={sizes.length:g} {diffusion(sizes.nmos_width)}")
    for index in range(sizes.pmos_fingers):
        lines.append(f"XP{index} o i r r sky130_fd_pr__pfet_01v8 w={sizes.pmos_width:g}"
                     f" l={sizes.length:g} {diffusion(sizes.pmos_width)}")
    return lines


def ac_deck(sizes, rail, corner, temp, trip):
    """Input and output held at the trip point; one AC run drives each in turn."""
    omega = 2 * math.pi * FREQUENCY
    return "\n".join(header("inverter against the solver", corner, temp, rail, trip) + fingers(sizes) + [
        ".control", "set num_threads=1", "set numdgt=10", "op",
        "alter vi ac=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let input_capacitance = -imag(i(vi)) / {omega}",
        "let gm = abs(real(i(vo)))",
        "print input_capacitance gm",
        "alter vi ac=0", "alter vo ac=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let output_capacitance = -imag(i(vo)) / {omega}",
        "let gds = -real(i(vo))",
        "print output_capacitance gds",
        ".endc", ".end"]) + "\n"


def noise_deck(sizes, rail, corner, temp, trip):
    """The output current into the holding source, turned into a voltage by a noiseless CCVS."""
    low, high = NOISE_FREQUENCIES
    decades = round(math.log10(high / low))
    return "\n".join(header("inverter noise against the solver", corner, temp, rail, trip)
                     + ["HSENSE sense 0 VO 1"] + fingers(sizes) + [
        ".control", "set num_threads=1", "set numdgt=10",
        f"noise v(sense) vi dec 1 {low:g} {high:g} 1",
        "setplot noise1", "print onoise_spectrum inoise_spectrum",
        ".endc", ".end"]) + "\n"


def ngspice(folder, deck):
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-n", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0 and "error" not in (result.stdout + result.stderr).lower(), \
        result.stdout[-1500:] + result.stderr[-1500:]
    return result.stdout


@pytest.fixture(scope="module", params=CASES, ids=case_label)
def simulated(request, tmp_path_factory):
    sizes, rail, corner, temp = request.param
    point = solve(sizes, rail, corner, temp)
    text = ngspice(tmp_path_factory.mktemp("ac"), ac_deck(sizes, rail, corner, temp, point.trip.item()))
    values = {name: float(value) for name, value in VALUE.findall(text)}
    assert set(values) == {"input_capacitance", "gm", "output_capacitance", "gds"}, text[-1500:]
    return request.param, point, values


def errors(predicted, simulated):
    return {name: predicted[name] / simulated[name] - 1 for name in predicted}


def test_capacitance_and_gm_against_ac(simulated, figure):
    (_, _, corner, temp), point, values = simulated
    found = errors({"input_capacitance": point.input_capacitance.item(), "gm": point.gm.item(),
                    "output_capacitance": point.output_capacitance.item()}, values)
    figure(f"inverter against ac, {corner} {temp} C",
           ", ".join(f"{name} {error * 100:+.3f}%" for name, error in found.items()))
    assert max(abs(error) for error in found.values()) < 0.05, found


def test_gds_against_ac(simulated, figure):
    (_, _, corner, temp), point, values = simulated
    found = errors({"gds": point.gds.item()}, values)
    figure(f"inverter gds against ac, {corner} {temp} C", f"{found['gds'] * 100:+.3f}%"
           f" ({point.gds.item() * 1e6:.4g} uS, gain {point.gain.item():.3g})")
    assert abs(found["gds"]) < 0.05, found


@pytest.mark.parametrize("rail", [1.2])
def test_noise_against_ngspice(rail, tmp_path, figure):
    point = solve(UNIT, rail, "tt", 27)
    text = ngspice(tmp_path, noise_deck(UNIT, rail, "tt", 27, point.trip.item()))
    spectrum = {float(frequency): (float(output), float(referred))
                for frequency, output, referred in SPECTRUM.findall(text)}
    assert len(spectrum) == 4, text[-1500:]
    for frequency in NOISE_FREQUENCIES:
        output, referred = spectrum[frequency]
        density, input_referred = noise(UNIT, point, "tt", 27, frequency)
        found = {"density": density.item() / output ** 2 - 1,
                 "input_referred": input_referred.item() / referred - 1}
        figure(f"unit inverter noise against .noise, tt 27 C, {rail:g} V, {frequency:g} Hz",
               f"density {density.item():.4g} A^2/Hz ({found['density'] * 100:+.2f}%),"
               f" input referred {input_referred.item() * 1e9:.4g} nV/rtHz"
               f" ({found['input_referred'] * 100:+.2f}%)")
        assert max(abs(error) for error in found.values()) < 0.05, (frequency, found)
