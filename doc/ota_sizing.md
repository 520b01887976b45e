# OTA gain stage, driver and compensation

The signal path behind the CMRS is a cascoded inverter gain stage and an inverter driver, with a MIM capacitor Cc and a res_high_po nulling resistor Rz in series across the driver on each side. Both stages follow "Cascoding Inverter Amplifiers: Gain stage" and "Driver Stage" in the tutorial *Inverter-based OTA design techniques*. Each stage has its own rail, fed from VDD by a PMOS pass device, and an NMOS capacitor on that rail. The driver's pass gate is the bias's VPG, and the gain stage's is VCF, which the output CMFB drives. `python -m cesia size ota` sizes the CMRS, both stages, the compensation and the output CMFB from the bias record and writes `design/ota.toml`, and `cesia annotate` writes the sizes into `xschem/cmrs.sch`, `xschem/gain_stage.sch`, `xschem/driver.sch` and `xschem/cmfb.sch`. The CMRS and the output CMFB have their own notes. The OTA's sizing takes the CMRS's gain and output pole at every corner from the CMRS's model, with the gain stage's input as its load, and holds the gain stage at the pass gate where the CMFB balances it.

## Gain stage

Each half is a PMOS main device and a PMOS cascode from the stage rail VMG, over an NMOS cascode and an NMOS main device to VSS. Both main gates take the input, whose common mode the CMRS holds at VCM. The main devices are the replica's own finger (4 um x 0.15 um), because the main NMOS sets the half's pull-down current and only that finger follows the replica over the corners. The NMOS cascode is 0.5 um long, since an NMOS's VGS hardly moves with length while its gm/gds at 0.3 V and 1 uA a finger rises from 12 to 84 at tt (from the tables, in a study outside CI). A PMOS's |VT| rises steeply with length, so the PMOS cascode stays at 0.15 um, or PBIAS would fall near 0 V at ff, 125 C.

| device | fingers x W/L (um) | gate | job |
|---|---|---|---|
| MN1, MN2 | 9 x 4/0.15 | input | main NMOS |
| MNC1, MNC2 | 9 x 4/0.5 | NBIAS | NMOS cascode |
| MP1, MP2 | 27 x 4/0.15 | input | main PMOS |
| MPC1, MPC2 | 27 x 4/0.15 | PBIAS | PMOS cascode |
| MPASS | 9 x 2/0.5 | VCF | pass device, VDD to VMG |
| MCAP | 2 x 10/1 | VMG | rail capacitor, small so that the CM loop's rail pole stays fast |
| MENP, MENN | 2/0.15, 0.75/0.15 | EN | EN to ENB |
| MDG, MDP, MDM | 0.75/0.15 | ENB | VMG and both outputs to VSS with EN low |
| MBP | 1 x 0.75/1 | VPG | NBIAS branch source from VDD |
| MBNC | 2 x 4/0.5 | NBIAS | NMOS diode, a cascode copy at lower density |
| MBNM | 2 x 4/0.15 | XNB | NMOS diode under it, a main copy |
| MBN | 1 x 4/0.15 | VCM | PBIAS branch sink |
| MBPC | 9 x 4/0.15 | PBIAS | PMOS diode, a cascode copy |
| MBPM | 1 x 4/0.18 | PBIAS | PMOS above it, sets the main PMOS's VSD |

The cascode gates come from two branches that copy one half. NBIAS stacks a main-copy diode under a cascode-copy diode, fed from VDD by a small source on VPG (0.55 uA to 0.63 uA). The lower diode sits 44 mV to 91 mV under VCM, and the cascode copy runs at a lower density than the stage's cascode, so the main NMOS's VDS is VCM less a few UT and stays near the replica's own VDS, VCM. The NMOS cascode then keeps 4.5 UT to 4.7 UT at every corner. The PMOS side does not set any current, so PBIAS comes from a self-cascode on the stage rail whose top device leaves the main PMOS 4.3 UT to 8.1 UT of VSD.

With its gate on VPG the pass device would be a current source that follows the bias pass current, while the pull-down current follows the main NMOS at its own VDS. The tool calls what the two disagree by the imbalance, (pull-up less pull-down) over pull-down with the output held at the driver's input level, and the search of pass fingers keeps the one that centres it over the corners with the gate on VPG. The output CMFB then moves the gate to where the two balance. The tool finds that gate (`balanced_gate`) at every corner and takes the stage there, with the VMG rail where the pass current meets the stage's draw, and it checks every |VDS| against 4 UT at that point.

## Driver

The driver is 19 replica units a side on its own rail VMD, sized for 1.9 mS at tt. Its pass device (26 x 4/0.5) is sized from the ratio of the driver's current to the bias pass current over the corners (25.3 to 26.7 fingers asked for), so VMD stays within 5 mV of VMB. Its input floats to the level at which its output sits at VCM, and the tool takes it at the driver's trip point on VMD, as the tests' benches do. Like the gain stage, it has its own EN inverter and 0.75/0.15 switches that ground VMD and both outputs with EN low.

The plan lets the driver grow within the current budget for the phase margin. In a run here with Rz still on p2 at the corner of greatest crossover, 19, 22 and 25 units a side (the pass device scaled alike) gave 54.3, 54.7 and 54.9 degrees at ss, -40 C, the least margin of the corners. Moving Rz did far more (below), so the driver keeps 19 units.

## Compensation

Cc is two MIM squares of 24.21 um in parallel on each side (2.37 pF at nominal), and Rz is 10.91 um of 2.85 um res_high_po. The crossover follows A_cmrs / (R Cc) and spreads about 2x over the corners, so no one pair of Cc and Rz is best at both ends. The tool sizes Cc from A_cmrs gm_gain / (2 pi Cc) at the corner of least A_cmrs gm per capacitance, with the CMRS's gain and the gain stage's gm at its NMOS-set current at each corner, and then scales it until the least crossover of its full model over the corners, with the CMRS's pole, is 48 MHz. The model reads 6% to 7% above ngspice, so that is about 45 MHz in ngspice, over the specification's 40 MHz for mismatch. Rz first puts the zero on p2 at the corner of greatest crossover (ss_cold), Rz = (1 + (C_X + C_out + C_X C_out / Cc) / Cc) / gm_drv, and a golden-section search over 4 um to 16 um then moves it, with Cc scaled again each time, to the largest least phase margin over the corners. C_out holds the driver's own output capacitance, the 1 pF load and the input of one input inverter, which loads each output in unity feedback (0.31 pF at tt). The tool's targets are 48 MHz and 58 degrees in both the Miller loop and the CMFB loop at the seven corners, and it prints both loops at the crossings of the third review as well (below).

The tool's model is the small-signal network of both stages with Cc and Rz in series across the driver, the CMRS as its gain and its pole in front. The gain stage's gm is split into its NMOS and PMOS paths, each with the pole of the node between main device and cascode (446 MHz and 328 MHz at tt). Without these two poles, an earlier Cc of this design put the model's phase margin 8 degrees above the bench's at tt. Each main device sits only a few UT into saturation, so part of its signal current returns through its own gds rather than the cascode, and the model counts only the part that passes: 362.9 uS at tt against 389.8 uS for the two main devices' gm, and 307.1 uS against 342.5 uS at ff_hot. An ac run of the gain stage with its outputs held at the driver's trip point gave 362.8 uS, 309.6 uS and 377.6 uS at tt, ff_hot and ss_cold (a run outside CI on the tree of the CMRS work); before this, the tool's crossover of CMRS, gain stage and driver at ff_hot read 14.5% above ngspice. It also prints the plan's GBW = A_cmrs gm_gain / (2 pi Cc), p2 = gm_drv Cc / (C_X C_out + Cc (C_X + C_out)) and the zero that Rz moves.

## Budget

Printed by `python -m cesia size ota` when it wrote the committed record. The gain stage is at its balanced pass gate VCF. Gains are DC, GBW is the plan's formula with the CMRS's gain at the corner, and crossing and margin come from the full model with the CMRS's gain and pole. The current is that of the CMRS (without the input pair), both stages and the output CMFB from VDD. NBIAS is the tool's wake phase of NBIAS (below), and the last column is the device with the least |VDS|. The last two rows are the crossings of the third review, which are not corners of the specification: ss, -40 C, 1.62 V with low passives, and ff, 125 C, 1.98 V with high passives.

| corner | VMG (V) | VMD (V) | VCF (V) | CMRS (dB) | gain stage (dB) | driver (dB) | total (dB) | GBW (MHz) | p2 (MHz) | crossing (MHz) | margin (deg) | current (uA) | NBIAS (us) | least VDS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.224 | 1.204 | 0.739 | 9.0 | 43.5 | 21.7 | 74.2 | 67.7 | 135 | 78.4 | 74.1 | 199.6 | 0.261 | cascode_n 119 mV |
| ss_hot | 0.974 | 0.997 | 0.698 | 9.6 | 46.8 | 23.2 | 79.6 | 53.9 | 115 | 67.9 | 74.3 | 210.0 | 0.243 | main_p 147 mV |
| ss_cold | 1.542 | 1.507 | 0.415 | 9.8 | 47.5 | 24.7 | 81.9 | 82.0 | 141 | 103.8 | 61.4 | 167.6 | 0.310 | stage_pass 78 mV |
| ff_cold | 1.372 | 1.302 | 0.831 | 8.2 | 38.6 | 19.5 | 66.4 | 83.7 | 157 | 87.3 | 73.9 | 192.5 | 0.273 | cascode_n 95 mV |
| ff_hot | 0.767 | 0.796 | 1.098 | 7.9 | 36.8 | 17.6 | 62.3 | 48.8 | 126 | 48.1 | 85.0 | 241.9 | 0.195 | cascode_p 133 mV |
| sf_cold | 1.502 | 1.443 | 0.398 | 9.1 | 43.4 | 22.2 | 74.6 | 72.6 | 140 | 86.9 | 72.0 | 164.7 | 0.300 | cascode_n 93 mV |
| fs_cold | 1.418 | 1.377 | 0.512 | 8.8 | 43.7 | 22.5 | 75.0 | 71.7 | 139 | 85.5 | 72.0 | 169.4 | 0.326 | cascode_n 91 mV |
| ss_cold_low | 1.557 | 1.520 | 0.377 | 9.9 | 47.3 | 24.7 | 82.0 | 112.1 | 161 | 130.9 | 52.8 | 196.5 | 0.268 | stage_pass 63 mV |
| ff_hot_high | 0.748 | 0.779 | 1.111 | 7.8 | 36.5 | 17.6 | 61.9 | 37.7 | 113 | 37.6 | 89.6 | 212.6 | 0.217 | cascode_p 123 mV |

At ff, 125 C the DC gain is 62.3 dB (7.9 + 36.8 + 17.6), 7.3 dB over the specification's 55 dB; the CMFB's sense resistors load the driver's outputs in the ac bench but not in this model. The Miller loop's margin is least at ss, -40 C (61.4 degrees) and its crossover least at ff, 125 C (48.1 MHz), so both targets hold at the seven corners. At the crossings they do not: 52.8 degrees at ss, -40 C with low passives, where the crossover reaches 131 MHz, and 37.6 MHz at ff, 125 C with high passives. The third review's stand-in gave 49.5 degrees and 30.4 MHz there. The crossings are for the study that waits under `cesia:crossings`.

With the pass gate where the CMFB holds it, two devices fall under 4 UT: the pass device at ss, -40 C (78 mV, 3.9 UT), because the balanced stage draws the current its main NMOS sets and VMG rises 7 mV over its level with the gate on VPG, and the PMOS cascode at ff, 125 C (133 mV against 137 mV). The search found no gain stage that leaves 4 UT at both: a pull-up ratio of 3.5 or 4 lowers VMG at ss_cold but leaves the PMOS cascode 3.2 UT to 3.3 UT at ff_hot, so the tool keeps the nearest, ratio 3 with 9 nfet and 9 pass fingers (`cesia:ota_sizing:headroom`).

## The output CMFB takes the imbalance

With the gate on VPG the stage's imbalance runs from -11.9% at ss, -40 C to +11.6% at ff, 125 C (what the old 5% limit of the CMFB could not take), and with VCF at the CMFB amplifier's rest it runs from -13.1% to +9.6% (output CMFB note). The CMFB's range takes that, 4 sigma of the stage's mismatch and the slewing at wake at every corner but ss, -40 C, where it can add 94% of the stage's current against 143% asked for, because the rail is pinned 78 mV under VDD (`cesia:ota_sizing:cmfb_range`). The causes of the imbalance found before the CMFB moved onto the pass gate still hold:

- The main NMOS must be the replica's finger. In a study outside CI with the tables (not kept in the repository), the current of one main finger at VCM less 4.5 UT, over half the replica unit's at VCM, was 0.828 to 0.862 at six corners but 0.736 at ff, 125 C, where VCM is 0.48 V and the device is nearer strong inversion, so its current still rises with VDS. Lengths of 0.18 um to 1 um, and widths of 2 um and 10 um, followed the replica far worse (spreads of 28% to 85%).
- The NMOS cascode needs 4 UT (137 mV at 125 C), so the main NMOS cannot sit at VCM. A first NBIAS branch, a self-cascode, set the main NMOS's VDS in absolute terms (about 0.2 V) and left a 20% spread. The two-diode branch above holds the cascode at 4.5 UT to 4.7 UT instead.
- A 4 um pass finger, like the bias's own, gives the same process pattern as the bias pass but steps 13% per finger at this stage current. The 2 um finger halves the step and adds its own pattern over process (up to 11% at fs_cold). We kept the 2 um finger, and the tool's search now tries only it.

## NBIAS at wake

NBIAS is charged from VSS by its 0.6 uA source on VPG, and its charge is a phase of the OTA's wake. The tool integrates the gates it holds (both NMOS cascodes and the two diodes) over the source's current less what the diode stack already takes, up to 99% of the settled level, and leaves out each cascode's gate-source part once the cascode carries the main NMOS's current, since its source then follows. It gives 0.195 us to 0.326 us over the corners. `test_nbias_wake_against_tool` holds it against a transient of the gain stage with VPG stepped from VDD: 0.261 against 0.219 us at tt, 0.195 against 0.196 us at ff_hot, and 0.310 against 0.233 us at ss_cold, which is outside the test's 25% and a listed miss. The model's ramp is slow in its middle: at tt it reaches 50% in 0.098 us against ngspice's 0.108 us but 90% in 0.251 us against 0.183 us (a probe run here). The cause is not traced.

## Held against ngspice

The project's tests in `tests/test_ota.py`, `tests/test_ota_spice.py` and `tests/test_cmrs_spice.py` run in `make test`. The figures below are from a run of those spice tests on the tree of the output CMFB work before its commit, with the committed record (64 passed, 6 listed misses with the CMRS's and the CMFB's own tests). Each ngspice deck uses the kit's section for the corner with the corner's resistor and capacitor files, and reltol = 1e-4.

| test | tool | ngspice | limit in the test |
|---|---|---|---|
| two-pole hand case of finding 1 (180 uS into 0.4 pF, then 1.2 mS and 139 uS into 1.1 pF) | 110.6 MHz, 10.3 deg | closed form: same within 0.5%, 0.2 deg | 105 to 115 MHz, 9 to 15 deg |
| driver gain into 1 pF, tt | 21.71 dB | 21.71 dB | 1.5 dB |
| driver output pole, tt | 21.45 MHz | 22.58 MHz | 15% |
| driver gain into 1 pF, ff_hot | 17.62 dB | 17.62 dB | 1.5 dB |
| driver output pole, ff_hot | 32.07 MHz | 34.23 MHz | 15% |
| gain stage at ff_hot, balanced gate: VMG, NBIAS, PBIAS | 0.7673, 0.9015, 0.2790 V | 0.7669, 0.9019, 0.2644 V | 15 mV |
| gain stage at ff_hot: main NMOS, imbalance, gain | 11.750 uA, 0.00%, 36.80 dB | 11.753 uA, +1.57%, 36.52 dB | 5%, 2 points, 2 dB |
| gain stage at ss_cold, balanced gate: VMG, NBIAS, PBIAS | 1.5422, 1.3562, 0.5857 V | 1.5418, 1.3562, 0.5774 V | 15 mV |
| gain stage at ss_cold: main NMOS, imbalance, gain | 8.967 uA, 0.00%, 47.47 dB | 8.969 uA, +0.24%, 47.48 dB | 5%, 2 points, 2 dB |
| both stages with Cc and Rz, tt: crossing, margin | 89.2 MHz (formula 67.7), 95.4 deg | 92.5 MHz, 91.5 deg | 15% (formula 25%), 8 deg |
| the same at ff_hot, least formula GBW | 49.9 MHz (formula 48.8), 98.7 deg | 50.7 MHz, 97.7 deg | 15% (formula 25%), 8 deg |
| the same at ss_cold, least margin | 133.1 MHz (formula 82.0), 84.2 deg | 145.4 MHz, 73.9 deg | 15% (formula 25%), 8 deg |
| CMRS, gain stage and driver: crossing at ff_hot, ss_cold, ff_cold | 48.1, 103.8, 87.3 MHz | 49.7, 103.5, 92.6 MHz | 10% |
| CMRS, gain stage and driver: margin at ss_cold, ff_cold | 61.4, 73.9 deg | 56.8, 69.1 deg | 5 deg |
| NBIAS wake to 99%, tt, ff_hot, ss_cold | 0.261, 0.195, 0.310 us | 0.219, 0.196, 0.233 us | 25% |

Four comparisons are listed misses. With Rz moved for the least margin, its zero lifts the crossover over the plan's formula, which reads 27% under the bench at tt and 44% under at ss_cold (limit 25%). At ss_cold the two-stage model's margin is 10.3 degrees over the bench's (limit 8). We saw that error grow with Rz in runs here at ss_cold: 3.5 degrees at 7.76 um, 4.7 at 9.0 um, 10.3 at 10.91 um and 15.9 at 12 um, and it is smaller once the CMRS's pole is in (4.6 degrees at ss_cold). A search held to 9.5 um (in a trial that also bridged the driver by its gate-drain capacitance, since taken out) gave 2 x 22.9 um and 9.43 um, whose three-stage margin at ss_cold was 53.6 degrees in ngspice, against 56.8 degrees for the committed pair, so the tool's search keeps its span of 4 um to 16 um. The fourth miss is NBIAS at ss_cold. The cause of the model's error at high frequency is not traced. The 56.8 degrees in ngspice at ss, -40 C hold for the three-stage deck, whose feedback input stage is driven from ideal sources at VCM; the loop closed through the block's own extracted input pair fails the specification's 55 degrees at ss, -40 C (`ota:spec:phase_margin`).

The driver bench ties each output to its input through 1 GH, drives the inputs through 1 F and loads each output with 1 pF, with Cc and Rz taken out of its copy of the netlist. The gain-stage bench drives the inputs at the bias's VCM with VPG, VDD and the pass gate at the tool's balanced VCF, and holds each output at the driver's trip point through a 0 V source and 1 GH, so the source's current is the imbalance. A 0 V source under each main NMOS gives its current. The two-stage bench drives the gain stage from an ideal differential source, ties each driver output to its input through 1 GH and loads it with 1 pF. Its response is multiplied by the CMRS's gain at the corner (2.82 at tt, 2.48 at ff_hot, 3.08 at ss_cold) and compared with the tool's model with the same factor and no CMRS pole, so the phase margins of that table are higher than the budget's. The three-stage deck of `tests/test_cmrs_spice.py` adds the CMRS and the feedback's input stage. The corners of least formula GBW and least margin are picked by the tool's budget. The NBIAS bench steps VPG from VDD to its settled level in 1 ns with the rest held.

The MIM model is compared with a hand calculation from area and perimeter at one point in the MIM table's tests (`tests/test_capacitor.py`).
