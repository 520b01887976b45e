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
| cell | 38.98 um x 21.92 um, 870 um2 |

The unit finger was picked with `ngspice -b design/unit_scan.sp`, which self-biases an inverter of one NMOS finger and two PMOS fingers at ss, -40 C on a 1.50 V rail for every allowed finger width.

| finger (um) | trip point (V) | gm (uS) | gm per NMOS um (uS/um) | units of 2 N fingers for 1.4 mS |
|---|---|---|---|---|
| 0.75 | 0.699 | 11.4 | 15.2 | 61.3 |
| 2 | 0.678 | 28.9 | 14.5 | 24.2 |
| 4 | 0.668 | 50.0 | 12.5 | 14.0 |
| 10 | 0.655 | 143.3 | 14.3 | 4.9 |

We chose 4 um. Fourteen units give 1.40 mS, and 14 finger pairs per inverter is an even count, which a common-centroid row needs. A 4 um finger also leaves room for three met2 buses over the diffusion. The 10 um finger would need 5 units of 2 fingers, an odd pair count. The 0.75 um and 2 um fingers give longer rows with more gate contacts for the same gm. Note that gm per micron changes by up to 22% between bins, which is why a unit is always drawn with its tabulated finger width.

## Finger widths

The nfet_01v8 and pfet_01v8 models of the combined SKY130 library are binned in width at 0.42, 0.55, 1, 3, 5 and 7 um, read from the model file. The allowed finger widths are 0.75, 2, 4 and 10 um, each at least 25% of its own width away from the nearest edge. The 5 to 7 um bin has no allowed width, because its centre is only 17% away from both edges and the model steps hard across it. `cesia.kit.check_finger_width` refuses any other width, and the layout primitives call it for every row.

ngspice bins a device with nf fingers on its total width, so a 112 um device with nf = 28 takes the model of the widest bin and carries 33% more current than 28 separate 4 um devices at tt. The schematic therefore draws each device at its finger width with `m` fingers, which is what Magic extracts from the layout.

## Layout

The NMOS devices of both inverters share one row, and the PMOS devices share two rows inside the n-well. Finger pairs that share a drain are interleaved ABBA along each row, so each row is a palindrome and both inverters have their centroid at the row centre. The second PMOS row is ordered BAAB, which crosses the pair in two dimensions. Each row ends in two dummy fingers whose gate, source and drain are on the row's source net.

Gates of the first letter of a row are contacted above the diffusion and those of the second letter below it. Sources and drains are strapped in li and met1 and collected by three met2 buses over the diffusion. Vertical met1 columns at each side join the rows, so VIP and VOM1 leave on the left and VIM and VOP1 on the right. The n+ ring carries met1 on three sides only, so that the met1 columns can cross its bottom side, which is in li.

## Figures

The bench `benches/inv_pair.sp` runs on the extracted cell with RC parasitics. VM is an ideal source at VDD - 0.12 V. Each inverter is closed from output to input by a 1 GH inductor, its output is held at AC ground by a 1 F capacitor, and gm is the AC output current per volt of input at 1 MHz. `python3 -m cesia.figures inv_pair` reads the log and prints the lower gm, the mean trip point and the two mismatch figures.

The figures below come from `HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 7d4d54d, with the locked files beside it. That run's verdict was SIGNOFF OPEN, with lock, drc, lvs and pex passing.

| corner | VM (V) | gm_us (uS) | trip_v (V) | gm_match_pct (%) | trip_match_mv (mV) |
|---|---|---|---|---|---|
| tt | 1.68 | 21912 | 0.805 | 0.147 | 0.076 |
| ss_hot | 1.50 | 16009 | 0.770 | 0.104 | 0.056 |
| ss_cold | 1.50 | 1356.6 | 0.669 | 0.008 | 0.002 |
| ff_cold | 1.86 | 32092 | 0.859 | 0.248 | 0.158 |
| ff_hot | 1.86 | 32678 | 0.965 | 0.250 | 0.312 |
| sf_cold | 1.50 | 2734.6 | 0.621 | 0.016 | 0.004 |
| fs_cold | 1.50 | 5289.8 | 0.732 | 0.031 | 0.007 |

Both project rows hold at every corner: `pair_gm_match` at most 0.5% and `pair_trip_match` at most 0.5 mV. The worst case is ff_hot, which has the highest rail and gm.

At ss_cold the extracted gm of 1356.6 uS agrees with the unit scan, which gives 28 x 50.0 = 1400 uS for the same devices without wiring, within 3.1%. The trip points agree within 0.3 mV. The rail of this bench is far above the rail that the constant-gm bias will set at tt and at the fast corners, so gm there is not a design figure of the OTA.
