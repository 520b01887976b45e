# OTA gain stage, driver and compensation

The signal path behind the CMRS is a cascoded inverter gain stage and an inverter driver, with a MIM capacitor Cc and a res_high_po nulling resistor Rz in series across the driver on each side. Both stages follow "Cascoding Inverter Amplifiers: Gain stage" and "Driver Stage" in the tutorial *Inverter-based OTA design techniques*. Each stage has its own rail, fed from VDD by a PMOS pass device whose gate is the bias's VPG, and an NMOS capacitor on that rail. `python -m cesia size ota` sizes both stages and the compensation from the bias record and writes `design/ota.toml`, and `cesia annotate` writes the sizes into `xschem/gain_stage.sch` and `xschem/driver.sch`. The CMRS is not sized yet, so the tool takes its gain as A_cmrs = 3 (9.5 dB) and its output pole as 225 MHz.

## Gain stage

Each half is a PMOS main device and a PMOS cascode from the stage rail VMG, over an NMOS cascode and an NMOS main device to VSS. Both main gates take the input, whose common mode the CMRS holds at VCM. The main devices are the replica's own finger (4 um x 0.15 um), because the main NMOS sets the half's pull-down current and only that finger follows the replica over the corners. The NMOS cascode is 0.5 um long, since an NMOS's VGS hardly moves with length while its gm/gds at 0.3 V and 1 uA a finger rises from 12 to 84 at tt (from the tables, in a study outside CI). A PMOS's |VT| rises steeply with length, so the PMOS cascode stays at 0.15 um, or PBIAS would fall near 0 V at ff, 125 C.

| device | fingers x W/L (um) | gate | job |
|---|---|---|---|
| MN1, MN2 | 9 x 4/0.15 | input | main NMOS |
| MNC1, MNC2 | 9 x 4/0.5 | NBIAS | NMOS cascode |
| MP1, MP2 | 27 x 4/0.15 | input | main PMOS |
| MPC1, MPC2 | 27 x 4/0.15 | PBIAS | PMOS cascode |
| MPASS | 9 x 2/0.5 | VPG | pass device, VDD to VMG |
| MCAP | 16 x 10/1 | VMG | rail capacitor |
| MBP | 1 x 0.75/1 | VPG | NBIAS branch source from VDD |
| MBNC | 2 x 4/0.5 | NBIAS | NMOS diode, a cascode copy at lower density |
| MBNM | 2 x 4/0.15 | XNB | NMOS diode under it, a main copy |
| MBN | 1 x 4/0.15 | VCM | PBIAS branch sink |
| MBPC | 9 x 4/0.15 | PBIAS | PMOS diode, a cascode copy |
| MBPM | 1 x 4/0.18 | PBIAS | PMOS above it, sets the main PMOS's VSD |

The cascode gates come from two branches that copy one half. NBIAS stacks a main-copy diode under a cascode-copy diode, fed from VDD by a small source on VPG (0.55 uA to 0.63 uA). The lower diode sits 44 mV to 91 mV under VCM, and the cascode copy runs at a lower density than the stage's cascode, so the main NMOS's VDS is VCM less a few UT and stays near the replica's own VDS, VCM. The NMOS cascode then keeps 4.5 UT to 4.7 UT at every corner. The PMOS side does not set any current, so PBIAS comes from a self-cascode on the stage rail whose top device leaves the main PMOS 4.3 UT to 8.1 UT of VSD.

The pass device is a current source from VPG, so the pull-up current follows the bias pass current, while the pull-down current follows the main NMOS at its own VDS. What the two halves disagree by must be taken by the output CMFB, which the plan limits to 5% of the stage current. The tool calls that share the imbalance, (pull-up less pull-down) over pull-down with the output held at the driver's input level. The VMG rail settles where the pass current meets the stage's draw, and the tool solves it at every corner.

## Driver

The driver is 19 replica units a side on its own rail VMD, sized for 1.9 mS at tt. Its pass device (26 x 4/0.5) is sized from the ratio of the driver's current to the bias pass current over the corners (25.3 to 26.7 fingers asked for), so VMD stays within 5 mV of VMB. Its input floats to the level at which its output sits at VCM, and the tool takes it at the driver's trip point on VMD, as the tests' benches do.

## Compensation

Cc is two MIM squares of 26.1 um in parallel on each side (2.76 pF at nominal), and Rz is 6.31 um of 2.85 um res_high_po. The tool sizes Cc from A_cmrs gm_gain / (2 pi Cc) at the corner of least gm per capacitance and then scales it until the least crossover of its full model over the corners, with the CMRS pole, is 46 MHz, 15% over the specification's 40 MHz for mismatch. Rz puts the zero on p2 at tt, Rz = (1 + (C_X + C_out + C_X C_out / Cc) / Cc) / gm_drv.

The tool's model is the small-signal network of both stages with Cc and Rz in series across the driver, the CMRS as a gain and one pole in front. The gain stage's gm is split into its NMOS and PMOS paths, each with the pole of the node between main device and cascode (424 MHz and 296 MHz at tt). Without these two poles, an earlier Cc of this design put the model's phase margin 8 degrees above the bench's at tt. It also prints the plan's GBW = A_cmrs gm_gain / (2 pi Cc), p2 = gm_drv Cc / (C_X C_out + Cc (C_X + C_out)) and the zero that Rz moves.

## Budget

Printed by `python -m cesia size ota` when it wrote the committed record. Gains are DC, GBW is the plan's formula, and crossing and margin come from the full model with A_cmrs = 3 and the 225 MHz CMRS pole. The current is that of both stages from VDD, and the last column is the device with the least |VDS| against 4 UT.

| corner | VMG (V) | VMD (V) | imbalance (%) | gain stage (dB) | driver (dB) | total (dB) | GBW (MHz) | p2 (MHz) | crossing (MHz) | margin (deg) | current (uA) | least VDS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.226 | 1.204 | +3.14 | 44.0 | 21.7 | 75.3 | 67.5 | 165 | 60.7 | 65.8 | 129.4 | cascode_n 119 mV |
| ss_hot | 0.974 | 0.997 | -0.52 | 47.4 | 23.2 | 80.2 | 49.2 | 138 | 46.0 | 71.9 | 137.7 | main_p 147 mV |
| ss_cold | 1.535 | 1.507 | -11.93 | 48.4 | 24.7 | 82.7 | 69.0 | 172 | 63.6 | 64.4 | 105.2 | stage_pass 85 mV |
| ff_cold | 1.376 | 1.302 | +7.24 | 39.1 | 19.5 | 68.2 | 94.6 | 194 | 79.6 | 58.0 | 122.8 | cascode_n 95 mV |
| ff_hot | 0.778 | 0.796 | +11.56 | 37.5 | 17.6 | 64.7 | 59.3 | 153 | 50.8 | 69.3 | 159.0 | cascode_p 147 mV |
| sf_cold | 1.500 | 1.443 | -3.94 | 44.2 | 22.2 | 75.9 | 69.4 | 171 | 62.7 | 65.4 | 105.6 | cascode_n 93 mV |
| fs_cold | 1.424 | 1.377 | +9.43 | 43.9 | 22.5 | 75.9 | 74.5 | 170 | 67.4 | 63.8 | 107.5 | cascode_n 91 mV |

At ff, 125 C the DC gain is 64.7 dB (9.5 + 37.5 + 17.6), 9.7 dB over the specification's 55 dB. That margin has yet to pay for the CMFB's loading of the gain-stage output and for the CMRS's own gain at that corner, neither of which exists yet. The phase margin is least at ff, -40 C (58.0 degrees against 55), where the gain stage's gm and so the crossover are highest. GBW by the formula runs from 49 MHz to 95 MHz because the gain stage is not a unit multiple, so its gm is not held by the constant-gm loop.

## The gain stage does not balance within 5%

The imbalance runs from -11.9% at ss, -40 C to +11.6% at ff, 125 C, so the stage misses the CMFB's 5% at ss_cold, ff_cold, ff_hot and fs_cold, and `python -m cesia size ota` ends with those four lines and exit code 1. The test of that limit stays in as a listed miss, and the pending list holds it. The causes, and what was tried:

- The main NMOS must be the replica's finger. In a study outside CI with the tables (not kept in the repository), the current of one main finger at VCM less 4.5 UT, over half the replica unit's at VCM, was 0.828 to 0.862 at six corners but 0.736 at ff, 125 C, where VCM is 0.48 V and the device is nearer strong inversion, so its current still rises with VDS. Lengths of 0.18 um to 1 um, and widths of 2 um and 10 um, followed the replica far worse (spreads of 28% to 85%).
- The NMOS cascode needs 4 UT (137 mV at 125 C), so the main NMOS cannot sit at VCM. A first NBIAS branch, a self-cascode, set the main NMOS's VDS in absolute terms (about 0.2 V) and left a 20% spread. The two-diode branch above holds the cascode at 4.5 UT to 4.7 UT instead.
- A 4 um pass finger, like the bias's own, gives the same process pattern as the bias pass but steps 13% per finger at this stage current. The 2 um finger halves the step and adds its own pattern over process (up to 11% at fs_cold). We kept the 2 um finger, and the tool's search now tries only it.
- At ss, -40 C the rail leaves the pass device 85 mV, and the pass current falls with it, so that corner sits at the low end.

The output CMFB, not sized yet, can take the imbalance only if its range grows past 12%, or the CMRS can hold the gain stage's input common mode where the stage balances instead of at VCM. Both belong to the CMRS and CMFB work (`cesia:ota_sizing:gain_balance`).

## Held against ngspice

The project's tests in `tests/test_ota.py` and `tests/test_ota_spice.py` run in `make test`. The figures below are from a run of both files on this tree before the commit that adds this note, and the CI run of 638f775 printed the same lines under "figures". Each ngspice deck uses the kit's section for the corner with the corner's resistor and capacitor files, and reltol = 1e-4.

| test | tool | ngspice | limit in the test |
|---|---|---|---|
| two-pole hand case of finding 1 (180 uS into 0.4 pF, then 1.2 mS and 139 uS into 1.1 pF) | 110.6 MHz, 10.3 deg | closed form: same within 0.5%, 0.2 deg | 105 to 115 MHz, 9 to 15 deg |
| driver gain into 1 pF, tt | 21.71 dB | 21.71 dB | 1.5 dB |
| driver output pole, tt | 21.45 MHz | 22.59 MHz | 15% |
| driver gain into 1 pF, ff_hot | 17.62 dB | 17.62 dB | 1.5 dB |
| driver output pole, ff_hot | 32.07 MHz | 34.24 MHz | 15% |
| gain stage at ff_hot: VMG, NBIAS, PBIAS | 0.7779, 0.9015, 0.2874 V | 0.7774, 0.9019, 0.2733 V | 15 mV |
| gain stage at ff_hot: main NMOS, imbalance, gain | 11.750 uA, +11.56%, 37.54 dB | 11.753 uA, +13.29%, 36.42 dB | 5%, 2 points, 2 dB |
| gain stage at ss_cold: VMG, NBIAS, PBIAS | 1.5352, 1.3562, 0.5791 V | 1.5345, 1.3562, 0.5706 V | 15 mV |
| gain stage at ss_cold: main NMOS, imbalance, gain | 8.967 uA, -11.93%, 48.40 dB | 8.969 uA, -12.02%, 47.96 dB | 5%, 2 points, 2 dB |
| both stages with Cc and Rz, tt: crossing, margin | 62.9 MHz (formula 67.5), 80.5 deg | 59.2 MHz, 80.6 deg | 15% (formula 25%), 8 deg |
| the same at ss_hot, least formula GBW | 47.0 MHz (formula 49.2), 83.3 deg | 43.8 MHz, 83.0 deg | 15% (formula 25%), 8 deg |
| the same at ff_cold, least margin | 84.5 MHz (formula 94.6), 76.7 deg | 79.6 MHz, 77.1 deg | 15% (formula 25%), 8 deg |

The driver bench ties each output to its input through 1 GH, drives the inputs through 1 F and loads each output with 1 pF, with Cc and Rz taken out of its copy of the netlist. The gain-stage bench drives the inputs at the bias's VCM with VPG and VDD at the bias's solved values, and holds each output at the driver's trip point through a 0 V source and 1 GH, so the source's current is the imbalance. A 0 V source under each main NMOS gives its current. The two-stage bench drives the gain stage from an ideal differential source, ties each driver output to its input through 1 GH and loads it with 1 pF. Its response is multiplied by A_cmrs = 3 and compared with the tool's model with the same factor and no CMRS pole, so the phase margins of that table are higher than the budget's. The corners of least formula GBW and least margin are picked by the tool's budget.

The MIM model is compared with a hand calculation from area and perimeter at one point in the MIM table's tests (`tests/test_capacitor.py`).
