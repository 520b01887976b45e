# cgm_bias

`cgm_bias` is the constant-gm bias of the OTA, following "Constant gm Biasing" in the tutorial *Inverter-based OTA design techniques*. It regulates the rail of a replica inverter so that the replica's gm times a poly resistor is one, and it feeds every inverter stage from VDD through its own PMOS pass device whose gate is the loop's output VPG. The stages are whole numbers of the replica's unit, so they run at the replica's current density and their gm follows the replica's.

## Loop

Replica P (9 units) sits on the bias rail VMB with its input tied to its output, so its output is the unit's trip point. That node is VCM, the common mode of the whole block. Replica Q (9 units) shares VMB. A PMOS dV source, gate at VCM and source at VMB, pushes a current Is into Q's input node VQI, and the res_high_po R joins VQI to Q's output VQO. All of Is flows through R, so VQI sits Is R above VQO. The error amplifier compares VQO with VCM and drives VPG. At balance VQO equals VCM, Q is driven dV = Is R above its trip point, and Q's extra pull-down current equals Is, so

gm_Q,secant x R = Is / dV x R = 1,

whatever Is is. The loop sets the secant gm over the drive dV, not the small-signal gm. The dV source is a copy of the replica's PMOS at the replica's bias, so Is follows the unit current and dV times gm/ID stays nearly constant over corners. The ratio of secant to tangent gm then stays nearly constant too, and the tool folds it into R. A fixed dV would leave that ratio to follow gm/ID, which falls from about 47 to 28 per volt between -40 C and 125 C at the unit's bias. dV is 60 mV at tt, 27 C and runs from 46 mV (cold) to 78 mV (hot).

| node | what sets it |
|---|---|
| VMB | the bias pass device, at the current the loop asks for |
| VCM | P's trip point on VMB |
| VQI | VQO + Is R |
| VQO | held at VCM by the error amplifier |
| VPG | the error amplifier's output, the gate of every pass device |
| VMI | the input pair's rail, fed by its own pass device from VPG |

The pass devices are PMOS current sources from VDD. The input pair's pass device is sized from the ratio of the input pair's current to the bias pass current that the tool solves at each condition (0.700 to 0.735, rounded to 19 fingers against 27), so VMI sits within 5 mV of VMB at every corner. Each rail has an NMOS capacitor to VSS with its gate on the rail.

### Error amplifier

The amplifier is a two-stage Miller amplifier with a PMOS input pair, because its inputs sit at VCM (0.48 V to 0.67 V). The pair is 298 fingers of 10 um x 0.18 um on each side, and the NMOS mirror 56 fingers of 10 um x 1 um, sized by the tool from the mismatch table so that the offset sigma is 0.46 mV (pair 0.35 mV, mirror 0.30 mV referred to the input) against the plan's 0.5 mV. The second stage is an NMOS common source at the mirror's current density, which keeps the systematic offset that the tool solves within 0.49 mV at every corner (-0.490 mV at ff_hot, 0.13 mV or less elsewhere, on commit 7fa6ddc). The tail carries 4 times the reference current and the second stage 2 times.

The mirror that the offset needs is large, and its pole lies near 5 MHz. The Miller capacitor is therefore two 28 um x 28 um MIMs in parallel (Magic draws a MIM of at most 30 um a side), and a res_high_po in series with them (3.5/gm of the second stage, 24.42 um of 0.69 um) puts a zero below the crossover. In transient runs during the design, a 20 um MIM without the resistor oscillated at about 4 MHz at every corner.

### Reference branch and start-up

The reference branch is a PMOS diode PREF from VDD into a res_high_po and an NMOS switch on EN. It biases the amplifier and the start-up detector, so both are alive before the loop carries current. Its current is 6 uA at tt and 3.6 uA to 8.2 uA over the corners. It was 4 uA at tt at first, which woke the bias in 0.82 us at ss, -40 C.

The loop has a start-up, which the wake time and a slow supply ramp need (see the zero-current state below). Its detector compares the current that replica P carries with the reference. A copy of two of P's NMOS fingers, gate on VCM, sits under an NMOS cascode whose gate is VMB, and together they draw current from a PMOS diode SD at VDD. A mirror of that diode pulls node X up. Two sinks that copy the reference through NREF pull X down, a threshold sink that is always in and a hysteresis sink of twice its fingers in series with an NMOS switch. An inverter (2/0.15 PMOS, 0.75/1 NMOS) drives XB from X, and XB is the gate of that switch. While X is low, three PMOS sources push current into VQO, into the amplifier's first-stage output and into its tail. Each source has its source on VDD and its drain on its own PMOS switch, which ENB closes. The amplifier then sees Q's output above VCM, as it does whenever gm is too low, and its first stage is helped to its operating point, so VPG falls at the slew rate of the whole first stage.

The start-up lets go when the mirrored copy of P's current beats both sinks. Once X is high, XB switches the hysteresis sink out, and the start-up takes hold again only where P's current falls under the threshold sink alone. There is no latch. The detector senses current that flows through P rather than a copy of the pass device's gate, so a pass device that is on while the rail is too low for the replicas to conduct does not make it let go, and with no current in the reference branch neither the sinks nor the mirror hold any state. Whenever the reference conducts and the loop carries less than the re-take current, X is pulled low and the sources push, on a supply ramp of any rate and after a supply dip with EN high alike.

The cascode is there because VCM can rise while P carries nothing. Without a DC load on VCM, as in the block, the gates that hang on it lift it when EN rises (the error amplifier's tail rises under a 298-finger pair whose other gate is VCM), and a copy of P's NMOS alone would then read a current that P does not carry. The cascode's gate on VMB holds the copy off until the rail is up, and it also opens the copy's path with EN low, when VMB is grounded.

The tool places the release at 5% of the bias current at ss, -40 C, 1.62 V with VCM unloaded. The copy of P's NMOS carries a share of the pin's DC load, which at a few microamps of loop current is large, so the release moves with that load: the 1 uA that the benches sink delays it, and a sourced current, which the pin table does not allow, advances it. The release lies late in VPG's slew, after the rail has begun to charge, so it is placed low to keep the loop's overshoot at ff, 125 C short. The tool solves the release and the re-take on the rail as the loop climbs it and gives both with the idle margin, the bias current over the release current, at every corner. The sizing keeps the fewest mirror fingers that place the release within 10% of its target, with the NREF diode that comes nearest. The PMOS diode and its mirror are two fingers of 2/0.5 each and the sinks are 0.75/1, so that SD, which starts at VDD after power-down, is small and falls quickly once P conducts.

Pulling VPG low directly, as the plan drew the start-up, also dragged the amplifier's first stage down through the Miller capacitor. In transient runs the loop then overshot on release and started again for more than 1 us at tt and ss, -40 C, so the sources drive the amplifier's own nodes instead.

The switches in series with the sources are 0.5 um long. A 0.15 um switch leaked 119 nA at ff, 125 C with EN low, through the sources and the amplifier's input pair into the grounded first stage.

### Power-down

EN low turns off the reference branch, pulls PREF and VPG to VDD, opens the start-up's three switches and grounds VMB, VMI, VCM, the amplifier's first stage output and X through NMOS switches, so the start-up is on when EN rises. ENB comes from an inverter inside the cell.

## Pins

| pin | direction | description |
|---|---|---|
| EN | in | high enables, low powers down (CMOS levels) |
| VCM | out | common-mode reference, replica P's output; drives gates only, sinks at most 1 uA DC and sources none, at most 2 pF |
| VPG | out | gate of the stages' pass devices |
| VMI | out | rail of the input pair, from its own pass device |
| VDD | supply | 1.62 V to 1.98 V |
| VSS | supply | ground |

VCM is replica P's node and the loop's reference, so a load on it moves gm (second review, case 3). It is not buffered. The pin may sink at most 1 uA of DC load and carry 2 pF. It must not source current into the cell, because a sourced load gives the loop a stable zero-current state (see below). The pin's own switch is an NMOS to VSS, and the blocks that VCM feeds take it on gates. Every bench of the bias sinks that 1 uA and puts the 2 pF on the pin, and the tool carries both (`bias.VCM_LOAD`, `bias.VCM_CAPACITANCE`). The loop-gain test of `tests/test_bias_spice.py` inherits the load from the bias_op bench. At tt, 27 C the tool's solve moves gm from -0.08% with no load to +0.61% with the 1 uA sink and -0.83% with 1 uA sourced. The bound on the capacitance comes from the wake: with 5 pF on VCM a design run woke in 0.98 us at ss, -40 C, against 0.74 us with 2 pF, before the reference current was raised.

## Sizes

`python -m cesia size bias` writes `design/cgm_bias.toml` from the input stage's record, `design/inv_pair.toml`, and `cesia annotate` writes the record into the schematic. The replica unit is copied into the bias record, so a change to the input stage's record alone does not move the replicas. The target gm of one input inverter, 1400 uS (14 units of 100 uS), is written in the record once, and every bench and post script reads it there.

| device | fingers | finger (um) | notes |
|---|---|---|---|
| replicas P and Q | 9 units each | NMOS 2 x 4/0.15, PMOS 4 x 4/0.15 | the input stage's unit |
| R | | 2.85 x 5.813 res_high_po | 805 Ohm at tt, 27 C |
| dV source | 118 | 4/0.15 PMOS | about 60 mV at tt |
| bias pass | 27 | 4/0.5 PMOS | |
| input pair pass | 19 | 4/0.5 PMOS | |
| rail capacitors | 16 each | 10/1 NMOS | VMB and VMI |
| error amplifier pair | 298 each side | 10/0.18 PMOS | |
| mirror and second stage | 56 each | 10/1 NMOS | |
| tail, second-stage source | 8, 4 | 4/1 PMOS | |
| compensation | | 2 x 28 x 28 MIM, 0.69 x 24.42 res_high_po | |
| reference | 2 | 4/1 PMOS diode, 0.69 x 237.09 res_high_po | 6 uA at tt |
| start-up sense | 2, 2 | 4/0.15 copy of P's NMOS finger, gate VCM, and its 4/0.15 cascode, gate VMB | |
| start-up detector | 2, 2, 1, 2, 16 | 2/0.5 PMOS diode SD and mirror into X, 0.75/1 threshold and hysteresis sinks, 4/1 NREF | release at 5% of the bias current at ss, -40 C, 1.62 V, VCM unloaded |
| start-up sources | 1, 1, 1 | 2/1 into VQO, 0.75/1 into the first-stage output and into the tail | from VDD, each through its own 2/0.5 PMOS switch on ENB |
| start-up inverter | 1, 1, 1 | 2/0.15 PMOS and 0.75/1 NMOS from X to XB, 0.75/0.15 hysteresis switch | switches the hysteresis sink out once released |

The record holds every device, switches included.

## Figures

The tool's budget at the seven corners of the specification, as `python -m cesia size bias` printed it on 2026-12-25 with the committed record. The start-up's currents are with the 1 uA that the benches sink from VCM:

| corner | VDD (V) | VMB (V) | VCM (V) | dV (mV) | VPG (V) | VMI (V) | gm dev (%) | bias current (uA) | pass VDS / 2 ID/gm (V) | tail VDS (V) | gain (dB) | release (uA) | re-take (uA) | idle margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 1.203 | 0.586 | 59.8 | 0.736 | 1.202 | +0.78 | 110.2 | 0.597 / 0.156 | 0.723 | 66.1 | 13.8 | 7.1 | 8.0 |
| ss_hot | 1.62 | 0.994 | 0.544 | 77.6 | 0.698 | 0.994 | -16.45 | 118.2 | 0.626 / 0.192 | 0.779 | 67.5 | 11.5 | 6.2 | 10.3 |
| ss_cold | 1.62 | 1.505 | 0.669 | 49.4 | 0.432 | 1.505 | +4.88 | 91.5 | 0.115 / 0.140 | 0.252 | 67.7 | 8.3 | 5.3 | 11.0 |
| ff_cold | 1.98 | 1.304 | 0.597 | 45.9 | 0.826 | 1.302 | +21.85 | 103.3 | 0.676 / 0.128 | 0.723 | 64.4 | 16.0 | 7.7 | 6.5 |
| ff_hot | 1.98 | 0.800 | 0.480 | 75.9 | 1.087 | 0.796 | -3.78 | 136.1 | 1.180 / 0.194 | 1.298 | 63.1 | 24.1 | 9.6 | 5.7 |
| sf_cold | 1.62 | 1.442 | 0.595 | 48.2 | 0.401 | 1.441 | +4.37 | 90.6 | 0.178 / 0.128 | 0.299 | 65.4 | 9.7 | 5.6 | 9.3 |
| fs_cold | 1.62 | 1.376 | 0.675 | 47.9 | 0.505 | 1.375 | +4.35 | 89.9 | 0.244 / 0.126 | 0.345 | 65.8 | 9.0 | 5.5 | 10.0 |

The bias current is what flows through the bias pass device. The reference branch, the amplifier and the start-up add 28 uA to 67 uA from VDD. gm dev at ss_hot and ff_cold follows the resistor corner (high and low), which the gm_spread row leaves out. At ff, 125 C, 1.98 V the tool places the start-up's release at 24.1 uA of bias current against the 136.1 uA the bias runs at, an idle margin of 5.7, and the least margin is 5.7 there too. With VCM unloaded the release at ss, -40 C, 1.62 V is 4.4 uA, the 5% that the sizing asks for. On the bench the start-up sources see at most 4.2 mV across gate and source with EN high (bias_startup_idle below), at ff_hot.

The rail is highest at ss, -40 C, 1.62 V, where VMB must reach 1.505 V. There the bias pass device has 115 mV across it against 4 UT (80 mV), and VPG is 0.432 V against the 0.3 V that the tool allows the amplifier's output. VPG is lowest at sf, -40 C, 1.62 V (0.401 V). The pass device's 2 ID/gm is 140 mV at ss, -40 C, so it runs in triode, which holds the current ratio to the input pair's pass device because both see nearly the same VDS. A bias pass device of one finger is refused there.

The figures below come from `signoff sim signoff/ota.toml BENCH --schematic` on 2026-12-25 with the committed record, which runs the schematic of `inv_pair` where signoff's run takes its extraction. Every item passed on the schematic (the `/schematic` items, see the pending list).

| figure | bench | result |
|---|---|---|
| gm_spread, 45 points | gm | -4.58% to +5.64%, against +/-20% |
| gm_spread_mc, 40 samples at tt | gm | -10.07% to +8.11% |
| sigma(gm) predicted by `bias.gm_sigma` | | 3.30% |
| error amplifier offset sigma, 40 samples (bias_amp_offset) | bias_op | 0.474 mV against 0.5 mV, 0.460 mV predicted |
| tool against bench, VMB and VMI (bias_rail_error) | bias_op | worst -0.53 mV (ss_hot), against 30 mV |
| tool against bench, VCM (bias_vcm_error) | bias_op | worst -0.23 mV (ss_hot), against 15 mV |
| tool against bench, gm_dev_pct (bias_gm_prediction) | gm | worst +0.43 points (ss_cold), against 5 |
| error amplifier tail (bias_tail_headroom) | bias_op | least 12.1 UT (ss_cold), against 4 |
| bias pass device (bias_pass_headroom) | bias_op | least 5.72 UT (ss_cold), against 4 |
| start-up source VGS with EN high (bias_startup_idle) | bias_op | at most 4.2 mV (ff_hot), against 0.1 V |
| bias_wake | bias_wake | at most 0.550 us (ss_cold), against 0.8 us |
| bias_rewake | bias_rewake | at most 0.339 us (sf_cold), against 0.8 us |
| bias_ramp, from the end of the ramp | bias_ramp | at most 0.364 us (ss_cold), against 5 us |
| bias_held, from the zero-current state at ss_cold | bias_held | 0.567 us, against 5 us |
| bias_off_current, EN low (stretch row) | bias_off | at most 11.5 nA (ff_hot), against 25 nA |
| bias_wake_prediction | bias_wake | -23.4% (ff_hot) to +17.0% (ss_hot), against +/-25% |
| ota_ramp_slow, the six cells joined, 100 us and 1 ms ramps | ota_ramp_slow | 0 us at every corner and ramp, against 5 us |

In the CI run of 7fa6ddc, before the latch, the samples of gm_spread_mc ran from -4.40% to +10.42%. The sample at +10.42% (sample 39) was 3.2 sigma out. Its other input inverter, which shares the rail, gave +6.2%, so about 6% came from the loop and about 4% from the input inverter's own mismatch. The start-up was idle in that sample, with X at 1.786 V, 14 mV under VDD, and VQO 0.05 mV under VCM. These numbers came from a rerun of that sample's deck from the CI run, with the CI run's `.spiceinit`. Without that file ngspice selects no compatibility mode, and the same deck gave -3.4%, so a rerun of a signoff deck needs it. The samples of 4504397 are not the draws of 7fa6ddc, because the start-up's devices changed in between and ngspice draws the mismatch in netlist order. That is reasoning from the netlists; the draws were not compared.

The sigma of gm is shared as the tool lists it: Q's NMOS 2.59%, the input inverter's own NMOS 1.61%, the error amplifier's offset 0.85%, P's NMOS 0.58%, the two pass devices 0.52% and 0.44%, and the rest under 0.3% each. Q's NMOS leads because it carries the dV source's current as well as the unit's, so its gm is the largest in the loop.

### gm at the resistor corners

The loop sets gm of the input inverters to a multiple of 1/R of the reference resistor, so gm follows the res_high_po corner one for one. The gm_spread row is stated with nominal passives and runs at the five corners that have them. With the passives at their low corner and the transistors at -40 C, the third review measured gm at +21.4% (ff, 1.98 V) and +24% (ss, 1.62 V) from its nominal value, outside the +/-20% that gm_spread holds with nominal passives.

`test_gm_with_low_passives_against_tool` runs the specification's gm bench on the bias schematic at both points and compares the bench with the tool. Its run on 2026-12-23, on the tree committed as 74f05b2, gave:

| point | passives | bench gm dev (%) | tool gm dev (%) | tool, nominal passives (%) |
|---|---|---|---|---|
| ss, -40 C, 1.62 V | low | +23.96 | +23.45 | +4.87 |
| ff, -40 C, 1.98 V (ff_cold) | low | +21.43 | +21.85 | +3.65 |

The test fails when the bench and the tool part by more than the bias_gm_prediction limit, or when the bench falls back inside the gm_spread band, which would mean the bench no longer sees the resistor.

These points touch the rows that follow gm rather than gm_spread itself:

- gbw, gbw_mc and gbw_prediction, because GBW is A_cmrs gm / (2 pi Cc). The MIM Miller capacitor moves with its own corner, which the specification ties to the resistor's at ss_hot (both high) and ff_cold (both low), so gm and 1/Cc rise and fall together there.
- phase_margin, because the crossover moves against p2 and the nulling zero, and Rz moves with the resistor corner as well.
- total_current, because every stage's current is its gm over its gm/ID, so at a given process and temperature it rises with 1/R as well.

The crossing study of the third review, which runs the ac and loop benches at these points, is not done yet (pending row cesia:crossings).

### Wake

Per corner, from the same signoff sim runs (us; the prediction is the tool's, printed by the bias_wake post script):

| corner | bias_wake | predicted | error | bias_rewake | bias_ramp | bias_off_current (nA) |
|---|---|---|---|---|---|---|
| tt | 0.251 | 0.270 | +7.3% | 0.215 | 0.004 | 0.29 |
| ss_hot | 0.317 | 0.371 | +17.0% | 0.210 | 0.015 | 5.38 |
| ss_cold | 0.550 | 0.553 | +0.6% | 0.330 | 0.364 | 0.20 |
| ff_cold | 0.238 | 0.222 | -6.7% | 0.247 | 0 | 0.30 |
| ff_hot | 0.267 | 0.205 | -23.4% | 0.332 | 0.009 | 11.45 |
| sf_cold | 0.510 | 0.576 | +13.0% | 0.339 | 0.027 | 0.20 |
| fs_cold | 0.454 | 0.411 | -9.6% | 0.244 | 0.000 | 0.20 |

The start-up lets go once in each of these wakes and rewakes and does not take hold again (X, read off the waveforms of the same decks run again with more probes). bias_held took 0.567 us at ss_cold, the only corner of its row. A bias_ramp of 0 means that VCM and VMI were in their bands when the ramp ended and stayed there. The settle code (`cesia.settle`) holds VCM and VMI within 1% of VCM around the healthy values, which the bench takes from an `.op` with EN high at the same corner and never from the end of the transient. The bias_wake bench at tt, run at its own 2 ns maximum step and at 1 ns, is compared by `make unit` (`test_wake_half_step`).

The joined cells on a slow supply ramp (the project row `ota_ramp_slow`, VCM unloaded, EN tied high) settle by the end of the 100 us and of the 1 ms ramp at all seven corners in the same runs. Outside the row's conditions, the same deck at ss_cold with 16 mismatch samples and the 100 us ramp, and at the four -40 C corners with ramps of 10 us, 30 us and 3 ms, settled by the ramp's end, except 0.19 us after it at ss_cold with 10 us. The joined cells waking from EN low in unity feedback (a deck of our own with the row's circuit, EN rising at 200 ns, then low for 50 ns at 2 us), run at the seven corners on the same day, settled in 0.27 us (ff_cold) to 0.55 us (sf_cold) and rewoke in 0.23 us to 0.40 us, against 0.37 us to 0.66 us and 0.24 us to 0.52 us with the start-up that had a latch.

The tool's prediction is the sum of five phases, which `python -m cesia size bias` prints per corner. At ss, -40 C, 1.62 V they are, with a hand calculation of each phase that has a closed form:

| phase | tool (ns) | hand calculation |
|---|---|---|
| reference: PREF falls from VDD through the 109.0 kOhm resistor onto the diode | 50.5 | R C ln(VDD / (VDD - VSG)) = 109.0 kOhm x 0.348 pF x ln(1.62 / 0.416) = 51.6 ns, with C from the gate area below |
| first stage: the tail's node and the first-stage output charged, from EN's edge by the start-up's sources and from PREF's arrival by the tail as well, until the output holds the second stage's VGS; the part after the reference phase | 196.2 | tail: 3.746 pC, of which the tail's source gives 9.2 uA x 50.5 ns = 0.463 pC before PREF, the rest at 24.2 uA, ready at 185.9 ns; output: 6.97 pF x 0.542 V = 3.778 pC, 9.3 uA x 185.9 ns = 1.737 pC of it by then, the rest at 33.6 uA, ready at 246.7 ns, 196.2 ns after the reference phase |
| slew: VPG from VDD to its operating point through the Miller capacitor | 112.2 | Cc (VDD - VPG) / I = 3.170 pF x 1.188 V / (15.1 + 9.2 + 9.3) uA = 112.2 ns |
| rails: VMB and VMI charged through their pass devices | 25.0 | none |
| settle: the loop from its small-signal network, from what the slew leaves, into the band | 168.9 | the tail slews VPG at 15.1 uA / 3.170 pF = 4.76 V/us, and the loop's time constant is 1 / (2 pi 3.36 MHz) = 47.4 ns, so 0.226 V of the 1.188 V step (a share of 0.190) is left to the loop. VMI's band is 1% of VCM, 0.445% of its own step, so a single pole takes 47.4 ns x ln(0.190 / 0.00445) = 178 ns |
| total | 552.8 | the bench gave 549.7 ns |

PREF carries the gates of four PMOS of 1 um length, the diode (2 x 4 um), the tail (8 x 4 um), the second stage's source (4 x 4 um) and the start-up's reference mirror (2 x 4 um), 64 um2 in all. With the kit's oxide of 4.23 nm (8.16 fF/um2) and 2/3 of it in saturation, that is 0.348 pF, 2% over the 0.341 pF that the tool's tables give. The 3.170 pF is two 28 um x 28 um MIMs at 2.02 fF/um2 from the MIM capacitor table (Device tables note, "MIM capacitor table"). The 15.1 uA is the tail at the reference's VSG, and 9.2 uA and 9.3 uA are the start-up's sources into the tail and the first-stage output with all of VDD across gate and source. The tool's settle is 5% under the single pole, because its network has a second pole and 62.6 degrees of phase margin at this corner.

![cgm_bias waking at ss_cold and ff_hot](cgm_bias_wake.png)

The plot is written by `make plots`, which runs `signoff sim signoff/ota.toml bias_wake --schematic --corner ss_cold,ff_hot` on the present sizes. At ff_hot the start-up lets go once, about 75 ns after EN rises, as VMI overshoots, and VMI then dips once and recovers before it settles.

#### The prediction against the bench

The reference and first-stage phases overlap, because the start-up's sources push from EN's edge while the tail waits for PREF, and the slew gives way to the loop once the tail's slew rate falls under what the loop's time constant asks for, so the loop settles only slew rate x time constant of VPG's step. Each signal settles into its own band against its own step (VCM's is 1% of VCM, VMI's 1% of VCM over VMI's step). The prediction misses the bench's own overshoot. The start-up lets go only once P carries current, close to VPG's arrival at its operating point, and at ff_hot the first-stage output is then left above its own operating point. VPG swings back up and VMB dips before the loop settles, which the linear settle from a smooth approach does not see, so the tool is 23% low there. At ss_hot the sources push through the slew and the rail comes up faster than the tool's phases allow, and the tool is 17% high.

### Zero-current state

A self-biased loop can rest with no current at all. `python -m cesia equilibria --corner C` (every corner without the option) breaks the loop at VPG. It forces VPG on the pass devices from VDD down to 0 V in 5 mV steps, solves VMB with the replicas, the dV source and R on it, the reference branch, the start-up's detector and sources, and the amplifier's two stages from the tables, and returns the VPG that the amplifier drives. An equilibrium lies where the returned VPG meets the forced one, and it is stable where the returned VPG rises more slowly than the forced one. One on the top rail, VPG at VDD with no current, is the zero-current state. The command prints each equilibrium with the start-up as sized and with it removed, the bias current there, the current at which the start-up lets go and the equilibrium that it leaves the loop at. `--vdd` and `--vcm-load` (uA, negative to source) move the supply and the pin's load.

Close to the tables' least VDS the replicas carry nothing, and the tool then places VCM and Q's output from the pin's load alone. A sunk load pulls VCM under Q's output, which rests at 0 V unless the start-up pushes it, and a sourced load lifts VCM to the VGS of P's NMOS at that current. The sweep runs the way the bias wakes, so the start-up is on at the first point, lets go where the mirrored sense beats both sinks and takes hold again where it falls under the threshold sink alone, as an ngspice DC sweep follows its previous point.

`tests/test_equilibria_spice.py` holds the tool against an ngspice DC sweep of the same loop, broken at the same gates, with X set low at the first point as EN leaves it. Its run on 2026-12-25 with the committed record gave (VPG of each equilibrium, s stable, u unstable, and the bias current at which the start-up lets go):

| corner | VCM load | start-up | tool | ngspice |
|---|---|---|---|---|
| ss_cold | 1 uA sunk | sized | 0.434 s, lets go at 8.37 uA | 0.433 s, 8.26 uA |
| ss_cold | none | sized | 0.434 s, 4.88 uA | 0.434 s, 4.82 uA |
| ss_cold | 1 uA sunk, none | removed | 0.434 s | 0.433 s, 0.434 s |
| ss_cold | 1 uA sourced | sized | 0.733 s (0.225 uA), 0.637 u, 0.439 s, 0.671 uA | 0.808 s, 0.802 u, 0.738 s (0.199 uA), 0.636 u, 0.438 s, 0.045 uA |
| ss_cold | 1 uA sourced | removed | top s, 0.637 u (1.63 uA), 0.439 s | top s, 0.636 u (1.64 uA), 0.438 s |
| tt | 1 uA sunk | sized | 0.738 s, 14.4 uA | 0.738 s, 14.4 uA |
| tt | none | sized | 0.738 s, 10.2 uA | 0.738 s, 10.2 uA |
| tt | 1 uA sunk, none | removed | 0.738 s | 0.738 s |
| tt | 1 uA sourced | sized | 1.301 s, 1.299 u, 0.742 s, 6.67 uA | 0.742 s, 6.67 uA |
| tt | 1 uA sourced | removed | top s, 0.998 u (1.61 uA), 0.742 s | top s, 0.998 u (1.61 uA), 0.742 s |
| ff_hot | 1 uA sunk | sized | 1.087 s, 24.3 uA | 1.087 s, 26.5 uA |
| ff_hot | none | sized | 1.087 s, 21.2 uA | 1.092 s, 23.1 uA |
| ff_hot | 1 uA sunk, none | removed | 1.087 s | 1.087 s, 1.092 s |
| ff_hot | 1 uA sourced | sized | 1.092 s, 18.5 uA | 1.092 s, 18.8 uA |
| ff_hot | 1 uA sourced | removed | top s, 1.373 u (3.11 uA), 1.092 s | top s, 1.414 u (1.59 uA), 1.092 s |

The test asks for the same equilibria within 20 mV, of the same stability and on the same rail. Three cases miss and stay in as listed misses, all with the load sourced. At tt with the start-up as sized, the tool's replicas turn on within one step at 1.300 V and make a spurious pair of crossings. At ff_hot with no start-up, the tool's unstable equilibrium lies 40.6 mV under ngspice's, where its zero-current model ends, while in ngspice the sourced current has already lifted VMB to 0.33 V through replica P. At ss_cold with the start-up as sized, both find a stable state at about 0.2 uA and ngspice a further pair near 0.805 V that the tool does not find. All three lie outside the pin table.

![the bias loop broken at VPG at three corners](cgm_bias_equilibria.png)

The plot is written by `make plots` from the tool's transfer (filled circles are stable equilibria, open ones unstable).

With the load that the pin table allows, a sink of up to 1 uA or none, the broken loop has one equilibrium at each of the three corners, with or without its start-up, and it is the operating point. With no current both of the amplifier's inputs sit near 0 V, VCM under Q's output when the load sinks, and the amplifier drives VPG low. The DC study does not say how long the loop takes to leave a state of nearly no current, however. In the joined cells, with VCM unloaded and the supply ramped slowly, the gates that hang on VCM lift it above Q's output while the rail is still low, the amplifier drives VPG high as the reference comes up, and without its start-up the block then stays near zero current for a millisecond or more at the -40 C corners (`startup_removed` below). The start-up is needed for starting as well as for the wake time.

A sourced load changes the DC picture. With 1 uA sourced into VCM the loop without its start-up rests at zero current at all three corners, with an unstable equilibrium at 1.6 uA to 3.1 uA of bias current between that state and the operating point. The start-up's sense copies P's NMOS, which carries the sourced current, so at ss_cold it lets go at 0.67 uA, under that equilibrium, and the loop can rest at about 0.2 uA, in both the tool and ngspice. `test_start_up_lets_go_inside_the_operating_basin` asks for a release above twice the separatrix there and is a listed miss. The pin table therefore allows no sourced load.

Below the supply range, with the start-up removed, the same test ran tt and ss_cold at 1.2 V and 0.9 V. The loop rests on the top rail at every one of those points with the load sourced and at none with the load sunk or with no load, in both the tool and ngspice. At tt, 0.9 V with the load sunk ngspice also finds a stable state at VPG 0.315 V carrying 15 nA, with an unstable one at 0.189 V, which the tool does not find (a listed miss of the test). At 1.2 V and under, every point has a stable equilibrium at VPG 0 V as well, where the pass devices are fully on and the loop no longer regulates. The zero-current state with a load the pin allows thus first appears, as far as these runs go, at tt and 0.9 V, half the least supply of the specification.

### Start-up fault

The fault `startup_removed` (`tests/faults/startup_removed.patch`) sets the three start-up sources to 0 fingers in the bias record, so the build redraws the schematic without them and leaves their switches and the detector. Its command runs `ota_ramp_slow` at ss_cold with the 100 us ramp, where the block without its sources does not settle within the run, so the post reports no figure and the row is not measured. In a run of that command on a copy with the fault, on 2026-12-25, it was caught so.

The second fault, `startup_removed_wake`, removes the same sources and is caught by bias_wake. On the same day its command gave 0.909 us and 0.912 us at ss_cold and sf_cold, against 0.8 us.

The fault `input_nmos_halved_gm` (`tests/faults/input_nmos_halved_gm.patch`) draws the input stage's NMOS fingers at 2 um in the input stage's record only, so the replicas keep their 4 um. In the same CI run it was caught by `gm_spread/schematic` at -25.96% to -40.69% over the 45 points. The design review expected about -29%. Until the bias has a layout, the fault names the schematic item, because the `gm_spread` item fails for want of the layout.

### Loop gain

The loop gain, broken at the gate of the amplifier's input device on VQO, is in the figures section of `make unit`. In the CI run of 7fa6ddc, with the 2 pF and 1 uA on VCM, it gave:

| corner | DC gain (dB) | unity (MHz) | phase margin (deg) | tool: unity (MHz) / phase margin (deg) |
|---|---|---|---|---|
| tt | 61.8 | 6.96 | 66.5 | 6.34 / 57.1 |
| ss_hot | 63.3 | 5.49 | 53.6 | 4.35 / 52.0 |
| ss_cold | 60.8 | 3.37 | 69.2 | 3.36 / 62.6 |
| ff_cold | 59.3 | 12.34 | 54.3 | 11.05 / 52.0 |
| ff_hot | 57.0 | 10.17 | 54.2 | 8.21 / 51.6 |
| sf_cold | 60.3 | 3.62 | 66.0 | 3.50 / 59.3 |
| fs_cold | 61.1 | 4.81 | 68.1 | 4.61 / 59.9 |

The tool's small-signal network, which the wake prediction uses, stays within 2.0 dB in DC gain, 21% in unity frequency and 9.4 degrees in phase margin of ngspice, and `tests/test_bias_spice.py` holds it within 3 dB, 30% and 12 degrees.

## Tests

| file | holds |
|---|---|
| `tests/test_bias.py` | each limit of the tool just either side (VPG floor, 4 UT on the tail and the pass device, 60 dB, the start-up's idle margin), the start-up's re-take as the release without the hysteresis sink, a one-finger pass device and a resistor too long for any balance, broken and missing records, the hand calculation below, and the records and schematic against each other and against a fresh sizing |
| `tests/test_bias_spice.py` | ngspice .op of the schematic netlists at tt against the tool (within 0.01 mV in that run), the start-up's sense current, SD, SM, NREF and threshold sink against the .op at tt, ss_cold and ff_hot (within 0.2%, 1.9 mV, 2.6 mV, 1.1 mV and 1.8% in a run on 2026-12-25), and the loop gain and phase margin at the seven corners of the specification against the tool, with the crossing finder tested on one- and two-pole cases |
| `tests/test_bias_figures.py` | the post scripts of bias_op, gm and the wake benches, the pick of the worse rail error and the later signal in both orders, waves that end just inside and just outside the band, and every missing or garbled input |
| `tests/test_spec.py` | the corners and points read from the specification |
| `tests/test_settle.py` | the settle code on synthetic waveforms: a healthy value of zero, re-entry into the band, an end settled around the wrong value, never settling, excursions just over and under the band, uneven time steps, two signals settling in both orders, a run just shorter than three budgets, and missing or garbled waves |
| `tests/test_wake.py` | the tool's loop network and settle on one-pole cases, a pole just left of the origin and refused ones, a node that never settles, the wake phases at tt, each node's own band, the slew's share left to the loop just either side of the whole step, and the first stage's time with the tail's node charged just before and just after PREF arrives |
| `tests/test_bias_spice.py` (wake) | the bias_wake deck at half its maximum step within 2%, and that comparison just either side of 2% |
| `tests/test_bias_spice.py` (edge) | the wake prediction against the bias_wake bench at ff, 125 C, 1.62 V with high passives and the extracted `inv_pair`, within the bias_wake_prediction row |
| `tests/test_equilibria.py` | the crossing finder on drawn transfers: one crossing, the zero-current state with its separatrix, the top rail just either side of its 5 mV, the bottom rail, a slope just either side of 1, a band and its mirror image, and garbled transfers; the start-up's hysteresis along a sweep, just either side of both sinks and of the threshold alone; the broken loop's operating point within 10 mV of the closed solve at ss_cold, tt and ff_hot; the start-up's release above the separatrix (a listed miss); the command |
| `tests/test_equilibria_spice.py` | the tool's equilibria against an ngspice DC sweep of the loop broken at VPG (see the zero-current state), the comparison just either side of 20 mV in both senses, counts, stability and rails that differ, the deck's edits of the netlist, and missing or garbled sweeps |
| `tests/test_block_figures.py` | the post of `ota_ramp_slow` on synthetic waveforms: the later of the differential output and the common mode in both orders, each band just inside and just outside, a re-entry, a run too short, and every missing or garbled input |
| `tests/test_resistor.py`, `tests/test_capacitor.py`, `tests/test_mismatch.py` | the resistor, MIM capacitor and mismatch tables (Device tables note, Mismatch note) |

The hand calculation takes the tool's VMB, VCM, VQI and R at tt, 27 C, 1.8 V (1.2029 V, 0.5856 V, 0.6454 V and 805.3 Ohm). Q's extra pull-down from the device tables, 9 units with the input at VQI and the output at VCM, is 74.26 uA, and (VQI - VCM)/R is 59.80 mV / 805.3 Ohm = 74.26 uA, so the secant gm times R is 1.000. The tangent gm of Q times R is 0.73, so the secant is 1.36 times the tangent at this drive, and R is that much smaller than 1/gm_Q.
