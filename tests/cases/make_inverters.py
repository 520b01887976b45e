from pathlib import Path

# name, nmos finger width and count, pmos finger width and count
FAMILIES = [
    ("w1_2", 0.75, 1, 2.0, 1),          # 0.75/2 um
    ("w5_10", 4.0, 1, 10.0, 1),         # 4/10 um
    ("w7_14", 2.0, 4, 2.0, 7),          # 8/14 um
    ("w10_20", 10.0, 1, 10.0, 2),       # 10/20 um of 10 um fingers
    ("w10_20_f2", 2.0, 5, 2.0, 10),     # 10/20 um of 2 um fingers
    ("w10_20_f075", 0.75, 13, 0.75, 27),  # 9.75/20.25 um of 0.75 um fingers
    ("unit", 4.0, 2, 4.0, 4),           # the CESIA unit, 8/16 um
]
LENGTHS = (0.15, 0.18, 0.5)
RAILS = (0.8, 1.1, 1.4, 1.8)
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)

# The skewed corners read the two devices at opposite corners, which a mirrored look-up
# gets wrong. One family for each finger width is enough to show it.
SKEWED_CORNERS = ("sf", "fs")
SKEWED_FAMILIES = ("w1_2", "w5_10", "w10_20_f2", "unit")


def main():
    lines = ["# written by tests/cases/make_inverters.py",
             "name,nmos_width,nmos_fingers,pmos_width,pmos_fingers,length,rail,corner,temp"]
    chosen = [(corner, FAMILIES) for corner in CORNERS]
    chosen += [(corner, [family for family in FAMILIES if family[0] in SKEWED_FAMILIES])
               for corner in SKEWED_CORNERS]
    for corner, families in chosen:
        for temp in TEMPERATURES:
            for family, nmos_width, nmos_fingers, pmos_width, pmos_fingers in families:
                for length in LENGTHS:
                    for rail in RAILS:
                        name = f"{family}_l{length:g}_r{rail:g}_{corner}_{temp}".replace("-", "m")
                        lines.append(f"{name},{nmos_width:g},{nmos_fingers},{pmos_width:g},"
                                     f"{pmos_fingers},{length:g},{rail:g},{corner},{temp}")
    Path(__file__).with_name("inverters.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
