# cmrs

The common-mode rejection stage (CMRS) is the OTA's first stage, following "Common Mode Rejection Stage: Inverter" in the tutorial *Inverter-based OTA design techniques*. The input inverters of the `inv_pair` cell drive a diode-connected inverter load on each side, so the differential gain is about the ratio of the two inverters' gm. Two res_high_po resistors sense the outputs' common mode, and a PMOS-input amplifier compares it with VCM and drives an NMOS steering device on each output. The stage has a low impedance for common-mode signals and holds the gain stage's input common mode at VCM, which is what the gain stage's cascode bias assumes.

The `cmrs` cell holds everything of the stage but the input inverters. At the top level its VOP1 and VOM1 join the outputs of `inv_pair`, and its VCTL joins VST.

| pin | direction | description |
|---|---|---|
| VOP1, VOM1 | inout | the stage's outputs, shared with `inv_pair` |
| VCTL | out | the common-mode amplifier's output |
| VST | in | the gates of the steering devices; tied to VCTL at the top, two pins so that a bench can probe the loop |
| VCM, VPG | in | from `cgm_bias` |
| EN | in | high enables |
| VDD, VSS | supply | |

## Circuit

The loads are whole replica units (3 a side) on the cell's own rail VMC, fed from VDD by a pass device on VPG, with an NMOS capacitor on the rail. The steering devices sink a standing current from each output, a quarter of the load NMOS's current at tt, so the loop can move the common mode either way. The load pass device is sized for the loads plus that current, which lifts VMC 6 mV to 14 mV above VMB over the corners in the tool.

The amplifier's tail is a PMOS on VPG, like the pass devices, and its NMOS mirror is a copy of the steering device. When the amplifier balances, the steering gate sits at the mirror's VGS and each steering device carries half the tail current, so the amplifier has almost no systematic offset at the design point. A common mode above VCM turns the pair's VCM side on harder, VCTL rises, and the steering devices sink more.

| device | fingers x W/L (um) | job |
|---|---|---|
| MLN1, MLN2, MLP1, MLP2 | 3 units (6 x 4/0.15 N, 12 x 4/0.15 P) | diode-connected loads on VMC |
| MPASS | 8 x 2/0.5 | pass device, VDD to VMC, gate VPG |
| MCAP | 16 x 10/1 | rail capacitor |
| XRS1, XRS2 | 0.69 x 87.95 res_high_po | common-mode sense, 42 kOhm at tt |
| MT | 2 x 2/0.5 | amplifier tail, gate VPG |
| MA1, MA2 | 8 x 10/0.18 | PMOS pair, gates on the sense node and VCM, bulk on the tail |
| MM1, MM2 | 1 x 4/1 | NMOS mirror |
| MS1, MS2 | 1 x 4/1 | steering devices, gate VST |
| MENP, MENN | 2/0.15, 0.75/0.15 | EN to ENB |
| MDC, MDP, MDM, MDS | 0.75/0.15 | VMC, VOP1, VOM1 and VST to VSS with EN low |

With EN low the bias pulls VPG to VDD, which turns off the load pass device and the amplifier's tail, and ENB grounds VMC, both outputs and the steering gates. An operating point of the bench's circuit with EN low at ff_hot drew 11.3 nA from VDD in all (bias, `inv_pair`, the cell, gain stage and driver), with VMC, both outputs and VST within 50 nV of VSS. That run is not part of CI, and the block's off bench comes with the top level.

## Sizing

`python -m cesia size ota` sizes the stage from the tables at every corner of the specification, with the bias's VPG, VCM and VMI and the gain stage's input as the load. It writes the sizes into the `[cmrs]` table of `design/ota.toml`, and `cesia annotate cmrs` writes them into `xschem/cmrs.sch`.

- The load count is the one whose differential gain at tt is nearest 10 dB, the tutorial's trade between noise and stability. Two units give 11.7 dB and four give 6.9 dB.
- The tail fingers give a steering current of a quarter of the load NMOS's current at tt, and the pass fingers supply the loads and that current.
- Each sense resistor conducts 5% of a side's differential output conductance at tt, which costs about 0.4 dB of gain.
- The pair is wide and short so that the tail keeps 4 UT at ss, -40 C, where VCM is 0.67 V on a 1.62 V supply.

The tool solves the operating point with the common-mode loop closed, then builds the small-signal network of both sides, both rails, the sense node and the amplifier from the tables. It refuses a size that is not tabulated, and it raises an error naming the corner when the output common mode is more than 5 mV from VCM, a device has less than 4 UT across it, or the loop's phase margin is under 60 degrees. The loop gain comes from Middlebrook's double injection at the probe between VCTL and VST, as in the bench. The noise is the differential input-referred noise at 1 MHz of both sides' input, load and steering devices and sense resistors.

## Per corner

Printed by `python -m cesia size ota` when it wrote the committed record. The poles moved by 1 MHz at five corners when the gain stage, the CMRS's load, came to be held at the pass gate where the output CMFB balances it.

| corner | VMC (V) | VST (V) | output CM less VCM (mV) | gain (dB) | pole (MHz) | CM gain (dB) | CM crossing (MHz) | CM margin (deg) | current (uA) | noise (nV/rtHz) | least VDS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.214 | 0.636 | +0.36 | 9.0 | 239 | -1.9 | 14.5 | 83.1 | 25.3 | 9.55 | pair 575 mV |
| ss_hot | 1.006 | 0.607 | +0.56 | 9.6 | 181 | -3.5 | 14.3 | 76.9 | 25.8 | 11.47 | pair 383 mV |
| ss_cold | 1.514 | 0.696 | +0.67 | 9.8 | 226 | -4.8 | 18.1 | 74.3 | 20.9 | 8.56 | load pass 106 mV |
| ff_cold | 1.313 | 0.651 | -0.31 | 8.2 | 318 | 0.9 | 14.4 | 95.2 | 25.4 | 8.11 | load NMOS 597 mV |
| ff_hot | 0.806 | 0.542 | -2.71 | 7.9 | 258 | 2.6 | 5.8 | 130.5 | 30.3 | 10.72 | pair 250 mV |
| sf_cold | 1.451 | 0.642 | +0.47 | 9.1 | 250 | -2.3 | 15.3 | 80.7 | 20.9 | 8.51 | tail 169 mV |
| fs_cold | 1.390 | 0.712 | +0.94 | 8.8 | 249 | -3.7 | 20.1 | 70.5 | 22.8 | 8.51 | tail 220 mV |

The current is the load pass device's and the tail's, without the input pair, which the bias's own pass device feeds. The common-mode gain is from the inputs' common mode to the outputs' at 10 Hz, where both rails follow their pass devices.

## The common-mode loop is weak at ff, 125 C

The loop's gain at DC is the amplifier's gain (11 to 22) times the steering device's gm over the outputs' common-mode conductance. It runs from 5.2 at ss_cold down to 1.3 at ff_hot, where the short pair's gds is highest and the steering device is starved (VST sits 30 mV under the mirror's VGS). The output common mode still sits within 3.3 mV of VCM there (-2.71 mV in the tool, -3.22 mV on the schematic, -2.63 mV in the CI run of 7de3c77), because the stage's own trip point is near VCM at every corner, but the stage rejects little input common mode at that corner (+2.6 dB from input to output). A longer pair gains amplifier gain but leaves the tail under 4 UT at ss, -40 C, and a larger steering share raises the crossover and costs margin (34 to 59 degrees over the corners at a share of 1, in the tool). The output CMFB of the next stage holds the block's common mode, so we kept this sizing.

## Bench

`benches/cmrs.sp` drives the cell with the real bias, the `inv_pair` on VMI and the gain stage with the driver behind it as the load, the driver's outputs returned to its inputs through 1 GH. The inputs sit at VCM. It prints the differential and common-mode gains at 1 kHz, the output common mode against VCM from the operating point, and the common-mode loop's crossover and phase margin from a probe between VCTL and VST by Tian's method (two ac runs, voltage and current injection). `tests/test_cmrs_probe.py` runs the bench's probe lines on three ideal loops whose crossover and margin are known by hand (within 0.2% and 0.05 degrees). The post script adds the bench's gain less the tool's.

| row | limit | CI run of 7de3c77 (`signoff run`) | `signoff sim --schematic` on this tree |
|---|---|---|---|
| `cmrs_gain` | within 1 dB of the tool | -0.064 dB to -0.040 dB | -0.005 dB to +0.005 dB |
| `cmrs_cm_error` | within 5 mV of VCM | -2.63 mV (ff_hot) to +1.14 mV | -3.22 mV (ff_hot) to +0.99 mV |
| `cmrs_cm_margin` | at least 55 deg | 64.1 deg (fs_cold) to 131.4 deg | 67.0 deg (fs_cold) to 140.8 deg |

The two runs differ in the `inv_pair` netlist: `signoff run` takes the extracted one, since `inv_pair` is the only cell of the bench with a layout, and `signoff sim --schematic` takes its schematic. The rows hold at all seven corners in both. The cell has no layout yet, so they stand in the pending list until it does.

The fault `cmrs_load_pmos_dropped` (`tests/faults/cmrs_load_pmos_dropped.patch`) leaves the load PMOS out of the tool's small-signal network. Its tool predicts 12.65 dB at tt against the bench's 9.00 dB, and `cmrs_gain` misses by 3.65 dB in `signoff sim` on a patched copy here.

## Held against ngspice

`tests/test_cmrs_spice.py` runs one deck per corner with the bias, the `inv_pair`, the cell and the gain stage and driver as in the bench, with a single differential source for the noise run. The figures are from a run of the unit tests on the tree of this work before its commit, and the CI runs of 7de3c77 and 6f15a26 printed the same lines.

| figure | tt | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|
| gain (dB), tool / ngspice | 9.00 / 9.00 | 9.57 / 9.57 | 8.18 / 8.18 | 7.88 / 7.89 | 0.5 dB |
| output pole (MHz) | 239.3 / 266.3 | 181.1 / 203.3 | 317.5 / 359.1 | 256.8 / 287.5 | 15% |
| common-mode gain (dB) | -1.91 / -1.94 | -3.52 / -3.62 | 0.85 / 1.43 | 2.62 / 3.21 | 3 dB |
| common-mode margin (deg) | 83.1 / 80.4 | 76.9 / 74.0 | 95.2 / 97.8 | 130.5 / 140.7 | 5 deg |
| noise at 1 MHz (nV/rtHz) | 9.549 / 9.538 | 11.471 / 11.458 | 8.114 / 8.051 | 10.720 / 10.724 | 15% |

- The pole reads 10% to 12% low at every corner, inside the 15% but with little room. Its source has not been traced.
- The common-mode margin at ff_hot misses by 10 degrees and stays in as a listed miss. The loop's DC gain there is 1.30 in the tool and 1.16 in ngspice, so |T| stays near 1 up to the crossover (5.82 MHz against 5.13 MHz) and the margin follows small gain errors.
- ngspice's noise is its total input-referred noise. In per-device runs at the four corners the bias, gain stage and driver gave under 2e-8 of the output noise power, so the total is the input pair's and the cell's, which the tool counts.
- A hand calculation of the gain from the unit counts and current densities at tt (`test_gain_by_hand`) gives 2.822 against the tool's 2.818. Half or twice the tool's gain fails it.

The crossover of CMRS, gain stage and driver with the committed Cc and Rz, with 1 pF and a second `inv_pair`'s input on each output as in unity feedback, is within 10% of an ac run at both ends of finding 11: 46.0 MHz against 44.9 MHz at ff_hot (margin 73.6 against 73.1 degrees) and 75.6 MHz against 78.6 MHz at ss_cold (59.6 against 55.7 degrees). The first run of this test read 14.5% high at ff_hot, because the gain stage's model took the main devices' whole gm. It now counts only the part of each main device's signal current that passes its cascode (OTA sizing note, section "Compensation").

## What the real gain does to GBW

With the CMRS's own gain and pole per corner in place of 9.5 dB and 225 MHz, the gain runs from 7.9 dB at ff_hot to 9.8 dB at ss_cold. The least crossover stays at ff_hot, where the CMRS gives 1.6 dB less than the old assumption, and the gain stage's corrected gm is 10% lower there. Cc falls from two 26.1 um squares to two 23.78 um squares to keep the model's least crossover at 46 MHz (OTA sizing note, section "Budget"). The ss_cold margin of the three stages is 55.7 degrees in ngspice against 59.6 in the tool, close to the specification's 55 degrees before the output CMFB is in. The output CMFB's work then set Cc to two 24.21 um squares for 48 MHz in the tool and searched Rz to 10.91 um for the least margin (OTA sizing note), and the three stages' margin at ss_cold became 61.4 degrees in the tool and 56.8 degrees in ngspice.
