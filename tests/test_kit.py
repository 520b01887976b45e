import os
import re
from pathlib import Path

import pytest

from cesia.kit import (BIN_EDGES, BIN_MARGIN, DEVICES, FINGER_WIDTHS, LENGTHS, RESISTOR_WIDTHS,
                       SizeError, bin_margin, check_finger_width, check_length,
                       check_resistor_width)

MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"
MAGIC = "sky130A/libs.tech/magic/sky130A.tech"


def model_bin_edges(device):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the SKY130 model file cannot be read"
    text = (Path(root) / MODELS).read_text()
    start = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s", text, re.M | re.I)
    assert start, f"sky130_fd_pr__{device} is not defined in {MODELS}"
    block = text[start.start():text.index(".ends", start.start())]
    widths = {float(value) for value in re.findall(r"\bw(?:min|max)\s*=\s*(\S+)", block, re.I)}
    return {round(width * 1e6, 6) for width in widths if 0 < width < 1e-3}


# BINS

@pytest.mark.parametrize("width", FINGER_WIDTHS)
def test_finger_width_clear_of_bin_edges(width):
    assert bin_margin(width) >= BIN_MARGIN


def test_bin_margin_just_past():
    assert BIN_MARGIN == 0.25
    assert bin_margin(4.0) == pytest.approx(BIN_MARGIN)
    assert bin_margin(4.01) < BIN_MARGIN
    assert bin_margin(3.99) < BIN_MARGIN


@pytest.mark.parametrize("device", DEVICES)
def test_bin_edges_match_models(device):
    assert model_bin_edges(device) == set(BIN_EDGES)


# TABULATED SIZES

@pytest.mark.parametrize("width", FINGER_WIDTHS)
def test_tabulated_width(width):
    assert check_finger_width(width + 1e-12) == width


@pytest.mark.parametrize("length", LENGTHS)
def test_tabulated_length(length):
    assert check_length(length - 1e-12) == length


@pytest.mark.parametrize("width", [3.3, 5.0, 0.42, 0.0, 4.01, 3.99, 0.74, 10.01])
def test_untabulated_width(width):
    with pytest.raises(SizeError, match=re.escape(f"finger width {width} um")):
        check_finger_width(width)


@pytest.mark.parametrize("length", [0.2, 0.13, 0.16, 0.17])
def test_untabulated_length(length):
    with pytest.raises(SizeError, match=re.escape(f"length {length} um")):
        check_length(length)


# RESISTOR WIDTHS

def magic_resistor_widths():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so Magic's tech file cannot be read"
    text = (Path(root) / MAGIC).read_text()
    names = re.findall(r"^\s*device\s+rsubcircuit\s+sky130_fd_pr__res_high_po_(\d+)p(\d+)\s", text, re.M)
    assert names, f"{MAGIC} extracts no fixed-width res_high_po"
    return {float(f"{whole}.{fraction}") for whole, fraction in names}


def test_resistor_widths_match_magic():
    assert magic_resistor_widths() == set(RESISTOR_WIDTHS)


@pytest.mark.parametrize("width", RESISTOR_WIDTHS)
def test_allowed_resistor_width(width):
    assert check_resistor_width(width + 1e-12) == width
    assert check_resistor_width(width - 1e-12) == width


@pytest.mark.parametrize("width", [0.34, 0.36, 0.68, 0.70, 1.40, 1.42, 2.84, 2.86, 5.72, 5.74,
                                   1.0, 0.0, 10.0, float("nan")])
def test_refused_resistor_width(width):
    with pytest.raises(SizeError, match=re.escape(f"resistor width {width} um")):
        check_resistor_width(width)
