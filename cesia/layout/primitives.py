import math
from dataclasses import dataclass, field

import klayout.db as db

from cesia.kit import check_finger_width, check_length
from cesia.layout import tech
from cesia.layout.tech import box


class Drawer:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, name, x1, y1, x2, y2):
        self.cell.shapes(tech.layer(self.layout, name)).insert(box(x1, y1, x2, y2))
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def frame(self, name, x1, y1, x2, y2, width):
        """A closed ring whose outer edge is the given box."""
        outer = db.Region(box(x1, y1, x2, y2))
        inner = db.Region(box(x1 + width, y1 + width, x2 - width, y2 - width))
        self.cell.shapes(tech.layer(self.layout, name)).insert(outer - inner)

    def cuts(self, name, x1, y1, x2, y2, size, space):
        """Fill a box with a centred array of square cuts; return their centres."""
        columns = math.floor((x2 - x1 + space) / (size + space) + 1e-9)
        rows = math.floor((y2 - y1 + space) / (size + space) + 1e-9)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for a {name} cut in ({x1}, {y1}) to ({x2}, {y2})")
        pitch = size + space
        left = (x1 + x2 - (columns * pitch - space)) / 2
        bottom = (y1 + y2 - (rows * pitch - space)) / 2
        centres = []
        for column in range(columns):
            for row in range(rows):
                x = tech.snap(left + column * pitch) * tech.DBU
                y = tech.snap(bottom + row * pitch) * tech.DBU
                self.rect(name, x, y, x + size, y + size)
                centres.append((x + size / 2, y + size / 2))
        return centres

    def label(self, metal, text, x1, y1, x2, y2):
        """Pin shape and text on a metal, inside the given box."""
        self.rect(f"{metal}_pin", x1, y1, x2, y2)
        where = db.Trans(tech.snap((x1 + x2) / 2), tech.snap((y1 + y2) / 2))
        self.cell.shapes(tech.layer(self.layout, f"{metal}_label")).insert(db.Text(text, where))


# CONTACT AND VIA STACKS

def li_to_met1(drawer, x1, y1, x2, y2):
    """mcon array over li in the box, met1 enclosing it."""
    drawer.rect("li", x1, y1, x2, y2)
    drawer.cuts("mcon", x1, y1, x2, y2, tech.CONTACT, tech.MCON_SPACE)
    grow = tech.MET1_ENCLOSE_MCON
    return drawer.rect("met1", x1 - grow, y1 - grow, x2 + grow, y2 + grow)


def met1_to_met2(drawer, x1, y1, x2, y2):
    """via array in the box, met1 and met2 enclosing it."""
    drawer.cuts("via", x1, y1, x2, y2, tech.VIA, tech.VIA_SPACE)
    grow = tech.MET1_ENCLOSE_VIA
    drawer.rect("met1", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    return drawer.rect("met2", x1 - grow, y1 - grow, x2 + grow, y2 + grow)


def junction(drawer, x1, y1, x2, y2):
    """met1 to met2 where two wires cross: as many vias as the crossing holds, or one
    via with its own pads where it holds none."""
    margin = tech.MET2_ENCLOSE_VIA
    box = []
    for low, high in ((x1, x2), (y1, y2)):
        if high - low - 2 * margin >= tech.VIA:
            box += [low + margin, high - margin]
        else:
            middle = (low + high) / 2
            box += [middle - tech.VIA / 2, middle + tech.VIA / 2]
    return met1_to_met2(drawer, box[0], box[2], box[1], box[3])


def li_to_met2(drawer, x1, y1, x2, y2):
    li_to_met1(drawer, x1, y1, x2, y2)
    return met1_to_met2(drawer, x1, y1, x2, y2)


# FINGERED MOS ROW

SOURCE_DRAIN = tech.CONTACT + 2 * tech.LICON_TO_GATE   # diffusion between two gates
CONTACT_MARGIN = 0.1                                    # licon column to diffusion end
BAND_GAP = 0.2                                          # diffusion edge to gate contact bar
BAR = tech.CONTACT + 2 * tech.POLY_ENCLOSE_LICON        # height of a gate contact bar
BUS_GAP = 0.2


@dataclass
class Row:
    """Where a drawn MOS row puts the ends that routing connects to."""
    x1: float
    x2: float
    y1: float
    y2: float
    buses: dict = field(default_factory=dict)     # net -> (y1, y2) of its met2 bus
    straps: dict = field(default_factory=dict)    # net -> (x1, y1, x2, y2) of its met2 gate strap
    gate_width: dict = field(default_factory=dict)  # net -> drawn gate width in um
    outline: tuple = ()                           # extent of every shape of the row


def common_centroid(pairs_each, labels="AB"):
    """Pair order for two devices sharing one row: ABBA repeated."""
    if pairs_each < 2 or pairs_each % 2:
        raise ValueError(
            f"{pairs_each} finger pairs per device cannot be placed common-centroid in one row;"
            " use an even number of at least 2")
    first, second = labels
    return (first + second + second + first) * (pairs_each // 2)


def mos_row(drawer, kind, x0, y0, finger_width, length, pattern, dummies, source, gates, drains,
            bus_order):
    """Draw one row of fingers that share diffusion.

    pattern holds one letter per finger pair; gates and drains map each letter to its net.
    The first letter's gates are contacted above the diffusion, the second's below.
    Dummy fingers at both ends have gate, source and drain on the source net.
    """
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown device kind {kind!r}")
    finger_width = check_finger_width(finger_width)
    length = check_length(length)
    if dummies < 1:
        raise ValueError("a row needs at least one dummy finger at each end")
    letters = sorted(set(pattern))
    if len(letters) > 2 or not set(letters) <= set(gates) or not set(letters) <= set(drains):
        raise ValueError(f"pattern {pattern!r} does not match the gate and drain nets")
    order = list(dict.fromkeys(pattern))
    sides = {order[0]: "top"}
    if len(order) > 1:
        sides[order[1]] = "bottom"

    pitch = SOURCE_DRAIN + length
    fingers = 2 * dummies + 2 * len(pattern)
    regions = fingers + 1
    x_end = x0 + regions * SOURCE_DRAIN + fingers * length
    top = y0 + finger_width
    row = Row(x1=x0, x2=x_end, y1=y0, y2=top)

    # DIFFUSION AND IMPLANT
    drawer.rect("diff", x0, y0, x_end, top)
    implant = "nsdm" if kind == "nfet" else "psdm"
    grow = tech.IMPLANT_ENCLOSE
    drawer.rect(implant, x0 - grow, y0 - grow, x_end + grow, top + grow)

    # SOURCE AND DRAIN NET OF EACH REGION
    def region_net(index):
        offset = index - dummies
        if 0 <= offset <= 2 * len(pattern) and offset % 2:
            return drains[pattern[offset // 2]]
        return source

    # BUSES
    nets = list(bus_order)
    span_low, span_high = y0 + 0.25, top - 0.25
    bus_width = (span_high - span_low - (len(nets) - 1) * BUS_GAP) / len(nets)
    if bus_width < tech.VIA + 2 * tech.MET2_ENCLOSE_VIA:
        raise ValueError(f"finger width {finger_width} um leaves no room for {len(nets)} buses")
    for index, net in enumerate(nets):
        low = span_low + index * (bus_width + BUS_GAP)
        row.buses[net] = (low, low + bus_width)
        drawer.rect("met2", x0, low, x_end, low + bus_width)

    # SOURCE AND DRAIN CONTACTS
    contact_low, contact_high = y0 + CONTACT_MARGIN, top - CONTACT_MARGIN
    for index in range(regions):
        left = x0 + index * pitch
        centre = left + SOURCE_DRAIN / 2
        half = tech.CONTACT / 2
        licons = drawer.cuts("licon", centre - half, contact_low, centre + half, contact_high,
                             tech.CONTACT, tech.LICON_SPACE)
        low = min(y for _, y in licons) - half
        high = max(y for _, y in licons) + half
        drawer.rect("li", centre - half, low - tech.LI_ENCLOSE_LICON, centre + half,
                    high + tech.LI_ENCLOSE_LICON)
        drawer.cuts("mcon", centre - half, low, centre + half, high, tech.CONTACT, tech.MCON_SPACE)
        strip = 0.13
        drawer.rect("met1", centre - strip, low - tech.MET1_ENCLOSE_MCON, centre + strip,
                    high + tech.MET1_ENCLOSE_MCON)
        net = region_net(index)
        if net not in row.buses:
            raise ValueError(f"net {net} has no bus in this row")
        bus_low, bus_high = row.buses[net]
        drawer.cuts("via", centre - tech.VIA / 2, bus_low + tech.MET2_ENCLOSE_VIA,
                    centre + tech.VIA / 2, bus_high - tech.MET2_ENCLOSE_VIA, tech.VIA, tech.VIA_SPACE)

    # GATES
    bar_low = top + BAND_GAP
    bar_high = bar_low + BAR
    below_high = y0 - BAND_GAP
    below_low = below_high - BAR

    def finger_x(index):
        return x0 + SOURCE_DRAIN + index * pitch

    contacts = {"top": [], "bottom": []}
    for pair, letter in enumerate(pattern):
        first = dummies + 2 * pair
        side = sides[letter]
        left, right = finger_x(first), finger_x(first + 1) + length
        for finger in (first, first + 1):
            x = finger_x(finger)
            if side == "top":
                drawer.rect("poly", x, y0 - tech.POLY_ENDCAP, x + length, bar_high)
            else:
                drawer.rect("poly", x, below_low, x + length, top + tech.POLY_ENDCAP)
        low, high = (bar_low, bar_high) if side == "top" else (below_low, below_high)
        drawer.rect("poly", left, low, right, high)
        middle = (left + right) / 2
        drawer.rect("licon", middle - tech.CONTACT / 2, low + tech.POLY_ENCLOSE_LICON,
                    middle + tech.CONTACT / 2, high - tech.POLY_ENCLOSE_LICON)
        contacts[side].append((middle, letter))
        row.gate_width[gates[letter]] = row.gate_width.get(gates[letter], 0) + 2 * finger_width

    # DUMMY FINGERS, GATES TIED TO THE SOURCE ABOVE THE DIFFUSION
    for start in (0, fingers - dummies):
        for finger in range(start, start + dummies):
            x = finger_x(finger)
            drawer.rect("poly", x, y0 - tech.POLY_ENDCAP, x + length, bar_high)
        left, right = finger_x(start), finger_x(start + dummies - 1) + length
        middle = (left + right) / 2
        half_bar = max(right - left, tech.CONTACT + 2 * tech.POLY_ENCLOSE_LICON) / 2
        drawer.rect("poly", middle - half_bar, bar_low, middle + half_bar, bar_high)
        drawer.rect("licon", middle - tech.CONTACT / 2, bar_low + tech.POLY_ENCLOSE_LICON,
                    middle + tech.CONTACT / 2, bar_high - tech.POLY_ENCLOSE_LICON)
        contacts["top"].append((middle, None))
        end_region = 0 if start == 0 else regions - 1
        centre = x0 + end_region * pitch + SOURCE_DRAIN / 2
        half = tech.CONTACT / 2
        drawer.rect("li", centre - half, top - 0.3, centre + half, bar_high)
        pad_low = min(centre - half, middle - half - tech.LI_ENCLOSE_LICON)
        pad_high = max(centre + half, middle + half + tech.LI_ENCLOSE_LICON)
        drawer.rect("li", pad_low, bar_low, pad_high, bar_high)

    # GATE STRAPS: li over the bar contacts, then mcon, met1, via and met2
    for side, low, high in (("top", bar_low, bar_high), ("bottom", below_low, below_high)):
        if not contacts[side]:
            continue
        npc = tech.NPC_ENCLOSE_LICON
        xs = [x for x, _ in contacts[side]]
        drawer.rect("npc", min(xs) - tech.CONTACT / 2 - npc, low + tech.POLY_ENCLOSE_LICON - npc,
                    max(xs) + tech.CONTACT / 2 + npc, high - tech.POLY_ENCLOSE_LICON + npc)
        for letter in order:
            if sides.get(letter) != side:
                continue
            xs = [x for x, owner in contacts[side] if owner == letter]
            half = tech.CONTACT / 2
            drawer.rect("li", min(xs) - half - tech.LI_ENCLOSE_LICON, low,
                        max(xs) + half + tech.LI_ENCLOSE_LICON, high)
            cut_low = low + tech.POLY_ENCLOSE_LICON
            cut_high = high - tech.POLY_ENCLOSE_LICON
            for x in xs:
                drawer.rect("mcon", x - half, cut_low, x + half, cut_high)
                drawer.rect("via", x - tech.VIA / 2, cut_low + 0.01, x + tech.VIA / 2, cut_low + 0.16)
            grow = tech.MET1_ENCLOSE_MCON
            strap = (min(xs) - 0.2, cut_low - grow, max(xs) + 0.2, cut_high + grow)
            drawer.rect("met1", *strap)
            drawer.rect("met2", *strap)
            row.straps[gates[letter]] = strap

    # OUTLINE
    band = BAND_GAP + BAR + tech.NPC_ENCLOSE_LICON
    edge = tech.IMPLANT_ENCLOSE
    row.outline = (x0 - edge, y0 - band, x_end + edge, top + band)
    return row


# RINGS

RING = tech.CONTACT + 2 * 0.12   # tap width: 0.12 of tap around each licon


def tap_ring(drawer, kind, x1, y1, x2, y2, met1_sides=("left", "right", "top", "bottom"),
             outward=0.0):
    """Substrate (p+) or n-well (n+) tap ring whose outer edge is the given box.

    li runs the whole ring; met1 only on the named sides, so that met1 routing can cross
    the others. The met1 widens by outward beyond the ring's outer edge, to carry a supply.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown ring kind {kind!r}")
    width = RING
    drawer.frame("tap", x1, y1, x2, y2, width)
    implant = "psdm" if kind == "ptap" else "nsdm"
    grow = tech.IMPLANT_ENCLOSE
    drawer.frame(implant, x1 - grow, y1 - grow, x2 + grow, y2 + grow, width + 2 * grow)
    inset = (width - tech.CONTACT) / 2
    li_inset = inset - 0.03
    drawer.frame("li", x1 + li_inset, y1 + li_inset, x2 - li_inset, y2 - li_inset,
                 width - 2 * li_inset)
    half = tech.CONTACT / 2
    centre = {"left": x1 + width / 2, "right": x2 - width / 2,
              "bottom": y1 + width / 2, "top": y2 - width / 2}
    spans = {
        "bottom": (x1 + inset, centre["bottom"] - half, x2 - inset, centre["bottom"] + half),
        "top": (x1 + inset, centre["top"] - half, x2 - inset, centre["top"] + half),
        "left": (centre["left"] - half, y1 + width + 0.1, centre["left"] + half, y2 - width - 0.1),
        "right": (centre["right"] - half, y1 + width + 0.1, centre["right"] + half, y2 - width - 0.1),
    }
    for side, span in spans.items():
        drawer.cuts("licon", *span, tech.CONTACT, tech.LICON_SPACE)
    metal = {}
    grow_metal = tech.MET1_ENCLOSE_MCON
    for side in met1_sides:
        span = spans[side]
        drawer.cuts("mcon", *span, tech.CONTACT, tech.MCON_SPACE)
        low_x, low_y, high_x, high_y = (span[0] - grow_metal, span[1] - grow_metal,
                                        span[2] + grow_metal, span[3] + grow_metal)
        if side == "left":
            low_x -= outward
        elif side == "right":
            high_x += outward
        elif side == "bottom":
            low_y -= outward
        else:
            high_y += outward
        if side in ("left", "right"):
            if "bottom" in met1_sides:
                low_y = spans["bottom"][1] - grow_metal - outward
            if "top" in met1_sides:
                high_y = spans["top"][3] + grow_metal + outward
        metal[side] = drawer.rect("met1", low_x, low_y, high_x, high_y)
    return metal
