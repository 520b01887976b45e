import math
from dataclasses import dataclass

import numpy as np

from cesia import capacitor, resistor
from cesia.driver import DESIGN_CORNER, LOAD_CAPACITANCE

FREQUENCIES = np.logspace(0, 10, 2001)
NULLING_WIDTH = 2.85


@dataclass(frozen=True)
class Compensation:
    width: float                   # MIM, um
    length: float
    count: int                     # MIM squares in parallel, each side
    resistor_width: float          # res_high_po in series, um
    resistor_length: float


# RESPONSE

def response(gm1, g1, c1, gm2, g2, c2, cc=0.0, rz=0.0, frequencies=FREQUENCIES, a_cmrs=1.0, cmrs_pole=None,
             paths=None):
    """Open-loop gain of two inverting stages, the second bridged by Cc in series with Rz,
    with an optional first stage of gain a_cmrs and one pole in front. With paths, the first
    stage's gm is the sum of (gm, pole in Hz) pairs, one for each cascoded side."""
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    if paths is not None:
        gm1 = sum(gm / (1 + s / (2 * math.pi * pole)) for gm, pole in paths)
    bridge = s * cc / (1 + s * cc * rz)
    gain = gm1 * (gm2 - bridge) / ((g1 + s * c1 + bridge) * (g2 + s * c2 + bridge) + bridge * (gm2 - bridge))
    if cmrs_pole is not None:
        gain = gain / (1 + s / (2 * math.pi * cmrs_pole))
    return a_cmrs * gain


class ResponseError(ValueError):
    pass


def crossover(frequencies, gain):
    """The first frequency at which |A| falls through 1 and the phase margin there, interpolated
    in log frequency. The phase is unwrapped from the lowest frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size < 2 or gain.shape != frequencies.shape:
        raise ResponseError("the response needs two frequencies or more, each with one value")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gain)) and np.all(gain != 0)):
        raise ResponseError("the response is not finite and non-zero at every frequency")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ResponseError("the frequencies do not rise from above 0 Hz")
    magnitude = 20 * np.log10(np.abs(gain))
    falls = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if not falls.size:
        raise ResponseError(f"|A| does not fall through 1 between {frequencies[0]:g} Hz and"
                            f" {frequencies[-1]:g} Hz")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logs = np.log10(frequencies)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return (10 ** (logs[index] + share * (logs[index + 1] - logs[index])),
            180 + phase[index] + share * (phase[index + 1] - phase[index]))


def second_pole(gm2, c1, c2, cc):
    """p2 of the Miller pair, Hz."""
    return gm2 * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))


def nulling_zero(gm2, cc, rz):
    """The zero of Cc and Rz, Hz; negative in the left half plane, infinite at Rz = 1/gm2."""
    difference = 1 / gm2 - rz
    return math.inf if difference == 0 else 1 / (2 * math.pi * cc * difference)


# DRAWN VALUES

def miller_values(compensation, temp, res, cap):
    miller = float(capacitor.capacitance(compensation.width, compensation.length, temp, cap)) * compensation.count
    nulling = float(resistor.resistance(compensation.resistor_width, compensation.resistor_length, temp, res))
    return miller, nulling


def compensation_for(miller, conditions, node, feedback=0.0, corner=DESIGN_CORNER):
    """MIM squares for a Cc at tt, and Rz for a zero on p2 at the named corner, node being the gain
    stage's output capacitance there and feedback what the feedback adds to each output."""
    largest = float(capacitor.capacitance(capacitor.SIDE_RANGE[1], capacitor.SIDE_RANGE[1], 27, "nominal"))
    count = math.ceil(miller / largest)
    side = math.ceil(float(capacitor.side_for(miller / count, 27, "nominal")) * 100) / 100
    miller = float(capacitor.capacitance(side, side, 27, "nominal")) * count
    point, _, driver = next(item for item in conditions if item[0].corner == corner)
    load = driver.output_capacitance + LOAD_CAPACITANCE + feedback
    nulling = (1 + (node + load + node * load / miller) / miller) / driver.gm
    length = round(float(resistor.length_for(nulling, NULLING_WIDTH, point.temp, point.res)), 2)
    return Compensation(width=side, length=side, count=count, resistor_width=NULLING_WIDTH, resistor_length=length)
