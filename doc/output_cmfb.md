# Output CMFB

The output common-mode feedback holds the driver's outputs VOP and VOM at VCM. It senses their midpoint through two res_high_po resistors and drives the gate VCF of the gain stage's own pass device, so the stage's pull-up current follows its main NMOS, which tracks the replica. With the CMFB closed, the gain stage's output common mode is wherever the driver needs it to put its outputs at VCM, and the CMFB's range covers the stage's whole imbalance without a device at the high-impedance output.

The `cmfb` cell holds the sense resistors and the amplifier. At the top level its VCF joins the gain stage's VCF pin, and the two pins are kept apart in the benches so that a probe can go between them.

| pin | direction | description |
|---|---|---|
| VOP, VOM | in | the driver's outputs |
| VCM, VPG | in | from `cgm_bias` |
| VCF | out | the gain stage's pass gate |
| EN | in | high enables |
| VDD, VSS | supply | |

## Circuit

The amplifier is a differential difference amplifier with a PMOS input. Its sense pair compares the sense node with VCM, and its level pair, in unity feedback, compares VCF with VPG. Both pairs fold into two NMOS diodes. A copy of the first diode sinks from VCF, and a copy of the second, through a PMOS mirror, sources into VCF, so VCF is the amplifier's only high-impedance node. In balance VCF = VPG - A (V_sense - VCM), where A is the ratio of the two pairs' gm. At rest the pass device therefore sits on VPG, exactly where the gain stage was sized, and the CMFB only has to take what the stage's pull-up and pull-down disagree by. A common mode above VCM lowers VCF, which raises the pass current, lifts the gain stage's outputs and pulls the driver's outputs down.

Both tails are PMOS devices on VPG with the pass devices' finger, so the amplifier's gain follows the bias over the corners. The gain is kept near 2. The third review measured 54.4 degrees with an ideal amplifier of gain 3 at ff_cold, and our own search below reaches 58 degrees in the tool at a gain of 1.9.

| device | fingers x W/L (um) | job |
|---|---|---|
| XRS1, XRS2 | 0.69 x 131.16 res_high_po | sense, 62 kOhm each at tt |
| MTA | 6 x 2/0.5 | sense pair's tail, gate VPG |
| MA1, MA2 | 8 x 10/0.15 | sense pair, gates on VCM and the sense node |
| MTB | 3 x 2/0.5 | level pair's tail, gate VPG |
| MB1, MB2 | 6 x 4/0.18 | level pair, gates on VPG and VCF |
| MN1, MN2 | 4 x 4/0.5 | NMOS diodes under the pairs (N1, N2) |
| MN3 | 4 x 4/0.5 | copy of N1, sinks from VCF |
| MN4, MP1, MP2 | 4 x 4/0.5 | copy of N2 into the PMOS mirror P, which sources into VCF |
| MOFF | 2/0.15 | VCF to VDD with EN low |

The sense is resistive. A capacitive sense would need its own DC restore, and MIM capacitors are kept for the Miller capacitors. Each sense resistor conducts a tenth of the driver's output conductance at tt, which costs the driver about 0.8 dB of gain. The sense node's pole (half a resistor against the sense pair's gate and the resistors' own capacitance, 75 fF at tt) is then at 68 MHz, against the loop's crossover of 14.6 MHz.

The sense pair is wide for its offset and 0.15 um long, because at ss, -40 C its tail has only about 80 mV left with VCM at 0.67 V on 1.62 V. The diodes are wide so that the pairs' drains sit low enough for the sense pair's |VDS| at ff, 125 C, where VCM is 0.48 V.

## Power-down

EN low pulls VCF to VDD through MOFF, and the bias pulls VPG to VDD, which cuts both tails. The gain stage and the driver each have their own EN inverter, and their rails (VMG, VMD) and outputs go to VSS through 0.75/0.15 NMOS switches. The `cmfb_off` bench (the `cmfb` bench's circuit without its probe, its VCM load and its DC feedback, with EN at 0 V) gave at ff_hot, in `signoff sim --schematic` on the tree of 33da439:

| node | V |
|---|---|
| VMG, VMD, VMI, VMC | 5.0e-8, 9.7e-8, 2.6e-8, 4.4e-8 |
| VPG, VCF | 1.98, 1.98 |
| driver outputs, gain stage outputs | 2.7e-9, 2.5e-10 |

The supply current was 12.3 nA (bias, input stage, CMRS, gain stage, driver and CMFB), against a stretch row of 25 nA, and the CI run of 33da439 printed the same 12.30 nA. Finding 15 of the third review measured 1.06 mA with the pass gate left to the amplifier.

## Sizing

`python -m cesia size ota` sizes the CMFB after the Miller loop, from the tables at the seven corners of the specification, and writes the `[cmfb]` table of `design/ota.toml`; `cesia annotate cmfb` writes it into `xschem/cmfb.sch`.

- The sense pair, level pair and mirrors are fixed as above. The level tail is 3 fingers.
- The search tries the sense tail from 1 to 3 times the level tail, and the gain stage's pass device from 2 fingers under to 1 over its own sizing, and keeps the design with the least worst output common-mode error among those whose CM loop has 58 degrees or more in the tool at every corner and every device 4 UT or more. The margin falls and the error shrinks as the gain rises, so the search stops each pass count at the first gain under 58 degrees. It kept 6 fingers (a gain of 1.7 to 1.9) and the gain stage's own 9 pass fingers.
- The gain stage's rail capacitor slows the CM loop, because the loop passes through VMG. The search runs with one finger, then keeps the largest of 16, 8, 4, 2 and 1 fingers that holds the margin. It kept 2. With 16, as before, the least margin is 43.1 degrees in the tool.

The tool solves the amplifier's DC point, finds the sense node at which it holds the gain stage's balanced pass gate (the output common-mode error), and builds the CM loop's small-signal network of both sides of the gain stage with its bias branches and rail, the driver with its rail, Cc and Rz, the 1 pF load and the feedback's input inverter on each output, the sense resistors and the amplifier. The loop gain comes from Middlebrook's double injection at the probe between the amplifier's VCF and the pass gate, as in the bench.

### Authority

The CMFB must be able to add and take away the pull-up current that the stage's imbalance at rest, 4 sigma of the stage's pull-up to pull-down current mismatch and, upward, the slewing at wake ask for, with 20% more range than that sum.

- At rest, the imbalance is that of the stage with VCF at the amplifier's output for a sense node at VCM.
- The mismatch is the pass device's threshold against both main NMOS devices' (the pfets share the rail, so their own mismatch only moves VMG), from the project's mismatch table. The amplifier's own mismatch is not counted.
- The slewing is the current that moves each gain stage output from VSS to the driver's trip point while its Cc swings by VMD - VCM, 2 (C_X trip + Cc (VMD - VCM)), in the wake budget's 0.3 us for the common-mode loops and the outputs.
- The range is the pull-up current with VCF 0.2 V above VSS (up) or under VDD (down) against the current at rest, with the outputs held at the driver's trip point and VMG solved.

At tt, with C_X = 0.488 pF (the gain stage's output and the driver's input), Cc = 2.374 pF, a trip point of 0.587 V, VMD = 1.204 V and VCM = 0.586 V, the slewing asks for 2 (0.488 x 0.587 + 2.374 x 0.618) pC / 0.3 us = 11.7 uA, 55.8% of the stage's 20.9 uA.

## Per corner

Printed by `python -m cesia size ota` when it wrote the committed record. The last two rows are the crossings of the third review (ss, -40 C, 1.62 V with low passives; ff, 125 C, 1.98 V with high passives), which are not corners of the specification.

| corner | output CM less VCM (%) | gain | CM crossing (MHz) | CM margin (deg) | at rest (%) | mismatch sigma (%) | slewing (%) | adds, asked (%) | takes, asked (%) | current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.09 | 1.89 | 14.6 | 65.2 | +1.2 | 4.49 | 56 | 1526, 89 | 101, 23 | 45.6 |
| ss_hot | +0.26 | 1.86 | 11.3 | 68.8 | -2.7 | 3.54 | 44 | 1078, 73 | 97, 17 | 46.5 |
| ss_cold | +1.56 | 1.69 | 6.7 | 79.3 | -13.1 | 5.07 | 86 | 94, 143 | 87, 24 | 39.5 |
| ff_cold | -0.32 | 1.94 | 19.3 | 60.2 | +5.7 | 5.58 | 59 | 2712, 97 | 106, 34 | 45.8 |
| ff_hot | -0.99 | 1.91 | 13.1 | 65.6 | +9.6 | 3.51 | 28 | 3170, 50 | 110, 28 | 55.4 |
| sf_cold | +0.46 | 1.78 | 11.4 | 70.5 | -5.9 | 5.40 | 88 | 170, 138 | 94, 26 | 37.6 |
| fs_cold | -0.41 | 1.81 | 14.4 | 66.4 | +7.6 | 5.58 | 76 | 471, 117 | 108, 36 | 40.8 |
| ss_cold_low | +3.76 | 1.63 | 5.5 | 81.8 | -20.6 | 4.80 | 66 | 59, 127 | 79, 23 | 46.3 |
| ff_hot_high | -1.13 | 1.91 | 10.6 | 68.2 | +11.3 | 3.57 | 34 | 3646, 58 | 111, 31 | 49.0 |

"Asked" is 1.2 times the sum above. The upward range is large wherever the pass device has room, and small at ss, -40 C, where VMG sits 78 mV under VDD and the pull-up current can only rise as far as the main PMOS's VSG to a rail pinned near VDD. The downward range is the whole pull-up current at rest, because with VCF 0.2 V under VDD the pass device cannot hold the rail above the outputs and the tool takes the pull-up as none; it says what the pass device can do, not what the amplifier's own swing is.

## Rows

The project's rows on the `cmfb` bench (`benches/cmfb.sp`): the gain stage with its inputs at VCM, the driver with 1 pF per output, the OTA's own input stage and CMRS on the outputs as the feedback's load, the CMFB, and a Tian probe between the CMFB's VCF and the gain stage's pass gate. A DC-only feedback of the outputs' difference to the gain stage's inputs (a 1e9 s time constant) keeps a mismatch sample from driving the open-loop outputs apart; the ac runs from 1 kHz do not see it.

| row | limit | CI run of 33da439 |
|---|---|---|
| cmfb_cm_error | within 1% of VCM, seven corners | -0.93% (ff_hot) to +1.48% (ss_cold), missed at ss_cold |
| cmfb_cm_error_mc | within 1% of VCM, 40 samples at tt | -3.65% to +3.18%, 21 outside |
| cmfb_margin | 55 deg or more | 61.7 deg (ff_cold) to 80.3 deg, with ideal sources at the gain stage's inputs |
| cmfb_off_current | 25 nA, stretch, ff_hot | 12.3 nA |

The CI run takes the extracted `inv_pair`, part of the bench's load. `signoff sim --schematic` on the same tree gave 62.1 deg to 80.4 deg and, over the 40 samples, -3.18% to +2.71% with 17 outside; we have not traced which part of the netlist moves the samples.

Both common-mode rows miss and stay in the pending list. At ss, -40 C the stage's imbalance at rest is -13%, and with a gain of 1.7 the CMFB leaves +1.5% of VCM. A larger gain cuts the margin at ff_cold under 58 degrees in the tool. Over mismatch, the error's spread comes mostly from the amplifier itself: the sense pair's offset enters one to one, and the level pair's and the two mirrors' offsets enter divided by the gain. The tool does not predict that spread yet.

The fault `cmfb_level_on_vcm` puts the level pair's reference on VCM. The `cmfb` bench at tt then reads -9.67% and 20.9 degrees, and signoff reports "row cmfb_cm_error, missed".
