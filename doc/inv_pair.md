# inv_pair

`inv_pair` is the input pair of the common-mode rejection stage: two identical inverters on one rail. VIP drives VOM1 and VIM drives VOP1. The PMOS devices sit in one n-well tied to the rail VM through an n+ ring, and the NMOS bulk is the substrate, tied to VSS through the p+ ring around the cell.

| pin | direction | description |
|---|---|---|
| VIP | in | input of the inverter that drives VOM1 |
| VIM | in | input of the inverter that drives VOP1 |
| VOP1 | out | output of the VIM inverter |
| VOM1 | out | output of the VIP inverter |
| VM | supply | inverter rail, PMOS sources and n-well |
| VSS | supply | NMOS sources and substrate |

## Size

The sizes of the schematic and the layout both come from `design/inv_pair.toml`. `cesia annotate` writes them into the schematic and `cesia layout` draws from the same record.

| item | value |
|---|---|
| length | 0.15 um |
| unit inverter | NMOS 2 fingers of 4 um, PMOS 4 fingers of 4 um |
| units per inverter | 14 |
| devices per inverter | NMOS 28 fingers (112 um), PMOS 56 fingers (224 um) |
| dummies | 2 fingers at each row end |
| p+ ring, outer edge | 39.68 um x 21.92 um, 870 um2 |
| bounding box | 41.56 um x 23.80 um, 989 um2 |

The bounding box is larger than the ring because the VSS metal on the p+ ring reaches 0.94 um past the ring's outer edge on every side. `cesia layout` prints both boxes, and signoff's `inv_pair.area_um2` (989.1 um2 in the run of commit 90bb386) is the bounding box.

The unit finger was picked with `ngspice -b design/unit_scan.sp`, which self-biases an inverter of one NMOS finger and two PMOS fingers at ss, -40 C on a 1.50 V rail for every allowed finger width.

| finger (um) | trip point (V) | gm (uS) | gm per NMOS um (uS/um) | units of 2 N fingers for 1.4 mS |
|---|---|---|---|---|
| 0.75 | 0.699 | 11.4 | 15.2 | 61.3 |
| 2 | 0.678 | 28.9 | 14.5 | 24.2 |
| 4 | 0.668 | 50.0 | 12.5 | 14.0 |
| 10 | 0.655 | 143.3 | 14.3 | 4.9 |

We chose 4 um. Fourteen units give 1.40 mS, and 14 finger pairs per inverter is an even count, which a common-centroid row needs. A 4 um finger also leaves room for three met2 buses over the diffusion. The 10 um finger would need 5 units of 2 fingers, an odd pair count. The 0.75 um and 2 um fingers give longer rows with more gate contacts for the same gm. Note that gm per micron changes by up to 22% between bins, which is why a unit is always drawn with its tabulated finger width.

## Finger widths

The nfet_01v8 and pfet_01v8 models of the combined SKY130 library are binned in width at 0.42, 0.55, 1, 3, 5 and 7 um, read from the model file. The allowed finger widths are 0.75, 2, 4 and 10 um, each at least 25% of its own width away from the nearest edge (`cesia.kit.BIN_MARGIN`). The 4 um finger sits exactly at that margin, 1 um from the edge at 5 um. The 5 to 7 um bin has no allowed width, because its centre is only 17% away from both edges and the model steps hard across it. `cesia.kit.check_finger_width` refuses any other width, and the layout primitives call it for every row.

ngspice bins a device with nf fingers on its total width, so a 112 um device with nf = 28 takes the model of the widest bin and carries 33% more current than 28 separate 4 um devices at tt. The schematic therefore draws each device at its finger width with `m` fingers, which is what Magic extracts from the layout.

## Layout

The NMOS devices of both inverters share one row, and the PMOS devices share two rows inside the n-well. Finger pairs that share a drain are interleaved ABBA along each row, so each row is a palindrome and both inverters have their centroid at the row centre. The second PMOS row is ordered BAAB, which crosses the pair in two dimensions. Each row ends in two dummy fingers whose gate, source and drain are on the row's source net.

Gates of the first letter of a row are contacted above the diffusion and those of the second letter below it. Sources and drains are strapped in li and met1 and collected by three met2 buses over the diffusion. Vertical met1 columns at each side join the rows, so VIP and VOM1 leave on the left and VIM and VOP1 on the right. The n+ ring carries met1 on three sides only, so that the met1 columns can cross its bottom side, which is in li. Both rings carry the supplies, so their met1 widens outward (1 um beyond the p+ ring and 0.8 um beyond the n+ ring), and every crossing of a met2 bus with a column or ring holds as many vias as it fits.

## Figures

The bench `benches/inv_pair.sp` runs on the extracted cell with RC parasitics. VM is an ideal source at VDD - 0.12 V. Each inverter is closed from output to input by a 1 GH inductor, its output is held at AC ground by a 1 F capacitor, and gm is the AC output current per volt of input at 1 MHz. `python3 -m cesia.figures inv_pair` reads the log and prints the lower gm, the mean trip point and the two mismatch figures.

The figures below come from `HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit a5cdfa8, with the locked files beside it. That run's verdict was SIGNOFF OPEN, with lock, drc, lvs, pex and faults passing.

| corner | VM (V) | gm_us (uS) | trip_v (V) | gm_match_pct (%) | trip_match_mv (mV) |
|---|---|---|---|---|---|
| tt | 1.68 | 29412 | 0.798 | 0.173 | 0.091 |
| ss_hot | 1.50 | 19955 | 0.765 | 0.117 | 0.063 |
| ss_cold | 1.50 | 1384.2 | 0.668 | 0.008 | 0.001 |
| ff_cold | 1.86 | 48926 | 0.845 | 0.311 | 0.212 |
| ff_hot | 1.86 | 49632 | 0.936 | 0.300 | 0.417 |
| sf_cold | 1.50 | 2848.5 | 0.621 | 0.017 | 0.003 |
| fs_cold | 1.50 | 5710.2 | 0.732 | 0.033 | 0.008 |

Both project rows hold at every corner: `pair_gm_match` at most 0.5% and `pair_trip_match` at most 0.5 mV. The tightest is the trip match at ff_hot, 0.417 mV, where the rail and the current are highest.

The schematic netlist of the same bench (`signoff sim signoff/ota.toml inv_pair --corner ss_cold --schematic`) gives 1399.2 uS at ss_cold, which matches the unit scan (28 x 50.0 = 1400 uS) and the inverter solver (1399 uS). The extracted cell is 1.1% lower there. At tt the schematic gives 36258 uS and the extracted cell 19% less, because the bench's 1.68 V rail drives milliamperes through each inverter and the wiring resistance in the sources then degenerates gm. The first version of the layout, with 0.29 um of ring metal and one via at each crossing, lost 40% at tt (21912 uS in the run of commit 7d4d54d). The rail that the constant-gm bias sets is far lower than this bench's at tt and at the fast corners, so gm there is not a design figure of the OTA. The loss that remains at high current is a known weakness of this layout.
