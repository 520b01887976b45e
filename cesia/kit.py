import math

DEVICES = ("nfet_01v8", "pfet_01v8")

# Width bin edges of nfet_01v8 and pfet_01v8 in the combined SKY130 library (um).
# Both devices share them; the last bin runs to 1010 um.
BIN_EDGES = (0.42, 0.55, 1.0, 3.0, 5.0, 7.0)

# Allowed finger widths, each at least BIN_MARGIN of its own width inside one bin, so
# that a drawn finger never sits on an edge where the model steps.
FINGER_WIDTHS = (0.75, 2.0, 4.0, 10.0)
BIN_MARGIN = 0.25

LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0)

# Widths of Magic's fixed res_high_po devices, _0p35 to _5p73 in sky130A.tech (um).
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


class SizeError(ValueError):
    pass


def check_finger_width(width):
    for allowed in FINGER_WIDTHS:
        if math.isclose(width, allowed, abs_tol=1e-9):
            return allowed
    raise SizeError(
        f"finger width {width} um is not tabulated; allowed widths are "
        + ", ".join(f"{value:g}" for value in FINGER_WIDTHS) + " um")


def check_resistor_width(width):
    for allowed in RESISTOR_WIDTHS:
        if math.isclose(width, allowed, abs_tol=1e-9):
            return allowed
    raise SizeError(
        f"resistor width {width} um is not drawn in this kit; res_high_po widths are "
        + ", ".join(f"{value:g}" for value in RESISTOR_WIDTHS) + " um")


def check_length(length):
    for allowed in LENGTHS:
        if math.isclose(length, allowed, abs_tol=1e-9):
            return allowed
    raise SizeError(
        f"length {length} um is not tabulated; allowed lengths are "
        + ", ".join(f"{value:g}" for value in LENGTHS) + " um")


def bin_margin(width):
    """Distance from a width to the nearest bin edge, relative to the width."""
    return min(abs(width - edge) for edge in BIN_EDGES) / width
