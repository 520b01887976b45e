from cesia.layout.primitives import RING, Drawer, common_centroid, junction, mos_row, tap_ring

COLUMN = 0.7           # met1 width of a vertical route, room for two vias across
COLUMN_PITCH = 1.0
COLUMN_INSET = 0.9     # row edge to the inner column's centre
RING_CLEAR = 0.6       # row or column to the inside of a ring
WELL_ENCLOSE_TAP = 0.3
WELL_TO_PTAP = 1.0
SUPPLY = 1.0           # met1 of a supply ring beyond the ring's outer edge
WELL_TO_NROW = 0.5
ROW_GAP = 0.6


def _row_pitch(width):
    band = 0.2 + 0.33 + 0.1
    return width + 2 * band, band


def draw(layout, cell, pair):
    """Draw the input inverter pair from its size record."""
    unit = pair.unit
    drawer = Drawer(layout, cell)
    nmos_pairs = pair.nmos_fingers // 2
    pmos_pairs = pair.pmos_fingers // 2
    if pair.nmos_fingers % 2 or pair.pmos_fingers % 2:
        raise ValueError("each inverter needs an even number of fingers per device")
    pmos_rows = pmos_pairs // nmos_pairs if pmos_pairs % nmos_pairs == 0 else 1
    pmos_pairs_per_row = pmos_pairs // pmos_rows

    gates = {"A": "VIP", "B": "VIM"}
    drains = {"A": "VOM1", "B": "VOP1"}
    left_columns = ["VIP", "VOM1"]
    right_columns = ["VIM", "VOP1"]

    # VERTICAL PLAN
    nmos_height, nmos_band = _row_pitch(unit.nmos_finger_width)
    pmos_height, pmos_band = _row_pitch(unit.pmos_finger_width)
    pring_bottom = 0.0
    nmos_y = pring_bottom + RING + RING_CLEAR + nmos_band
    well_bottom = nmos_y + unit.nmos_finger_width + nmos_band + WELL_TO_NROW
    nring_bottom = well_bottom + WELL_ENCLOSE_TAP
    pmos_y = [nring_bottom + RING + RING_CLEAR + pmos_band + index * (pmos_height + ROW_GAP)
              for index in range(pmos_rows)]
    nring_top = pmos_y[-1] + unit.pmos_finger_width + pmos_band + RING_CLEAR + RING
    well_top = nring_top + WELL_ENCLOSE_TAP
    pring_top = well_top + WELL_TO_PTAP + RING

    # ROWS
    rows = []
    rows.append(mos_row(drawer, "nfet", 0.0, nmos_y, unit.nmos_finger_width, unit.length,
                        common_centroid(nmos_pairs), pair.dummies, "VSS", gates, drains,
                        ["VOM1", "VSS", "VOP1"]))
    for index, y in enumerate(pmos_y):
        labels = "AB" if index % 2 == 0 else "BA"
        rows.append(mos_row(drawer, "pfet", 0.0, y, unit.pmos_finger_width, unit.length,
                            common_centroid(pmos_pairs_per_row, labels), pair.dummies, "VM",
                            gates, drains, ["VOM1", "VM", "VOP1"]))
    row_left = min(row.x1 for row in rows)
    row_right = max(row.x2 for row in rows)

    # HORIZONTAL PLAN
    column_x = {}
    for index, net in enumerate(left_columns):
        column_x[net] = row_left - COLUMN_INSET - index * COLUMN_PITCH
    for index, net in enumerate(right_columns):
        column_x[net] = row_right + COLUMN_INSET + index * COLUMN_PITCH
    outer_left = min(column_x.values()) - COLUMN / 2
    outer_right = max(column_x.values()) + COLUMN / 2
    nring_left = outer_left - RING_CLEAR - RING
    nring_right = outer_right + RING_CLEAR + RING
    well_left = nring_left - WELL_ENCLOSE_TAP
    well_right = nring_right + WELL_ENCLOSE_TAP
    pring_left = well_left - WELL_TO_PTAP - RING
    pring_right = well_right + WELL_TO_PTAP + RING

    # WELL AND RINGS
    drawer.rect("nwell", well_left, well_bottom, well_right, well_top)
    # The n+ ring's met1 runs past the well edge and stays 0.6 um clear of the p+ ring's.
    nring = tap_ring(drawer, "ntap", nring_left, nring_bottom, nring_right, nring_top,
                     met1_sides=("left", "right", "top"), outward=WELL_ENCLOSE_TAP + 0.5)
    pring = tap_ring(drawer, "ptap", pring_left, pring_bottom, pring_right, pring_top,
                     outward=SUPPLY)

    # ROUTES TO THE COLUMNS
    reach = {net: [] for net in column_x}
    for row in rows:
        spans = {net: (low, high, row.x1, row.x2) for net, (low, high) in row.buses.items()}
        for net, strap in row.straps.items():
            spans[net] = (strap[1], strap[3], strap[0], strap[2])
        for net, (low, high, left, right) in spans.items():
            if net in column_x:
                x = column_x[net]
                start = left if x < left else right
                drawer.rect("met2", x, low, start, high)
                junction(drawer, x - COLUMN / 2, low, x + COLUMN / 2, high)
                reach[net].append((low + high) / 2)
            else:
                ring_metal = nring if net == "VM" else pring
                for side in ("left", "right"):
                    metal_left, _, metal_right, _ = ring_metal[side]
                    start = left if side == "left" else right
                    drawer.rect("met2", metal_left if side == "left" else metal_right, low,
                                start, high)
                    junction(drawer, metal_left, low, metal_right, high)

    for net, x in column_x.items():
        low, high = min(reach[net]) - 0.2, max(reach[net]) + 0.2
        drawer.rect("met1", x - COLUMN / 2, low, x + COLUMN / 2, high)
        middle = (low + high) / 2
        drawer.label("met1", net, x - COLUMN / 2, middle - 0.2, x + COLUMN / 2, middle + 0.2)

    top = nring["top"]
    drawer.label("met1", "VM", (top[0] + top[2]) / 2 - 0.5, top[1], (top[0] + top[2]) / 2 + 0.5,
                 top[3])
    top = pring["top"]
    drawer.label("met1", "VSS", (top[0] + top[2]) / 2 - 0.5, top[1], (top[0] + top[2]) / 2 + 0.5,
                 top[3])

    return {"rows": rows, "width": pring_right - pring_left, "height": pring_top - pring_bottom}
