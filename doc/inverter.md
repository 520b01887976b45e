# Inverter solver

`cesia.inverter.solve` finds the switching point of an inverter from the device tables: the output voltage at which input equals output and the NMOS and PMOS currents are equal. The NMOS bulk is at VSS and the PMOS bulk at the rail, as in the block. An inverter is given by its finger width and finger count for each device and one length. The solver scales the tabulated values by finger count and refuses a width or length that is not tabulated.

The pull-down current rises and the pull-up current falls as the output rises, so the logarithm of their ratio crosses zero once between 45 mV and the rail less 45 mV, which is the range the tables cover. Bisection on that logarithm, 40 steps at once for every rail voltage, gives the trip point. At that point:

| figure | from |
|---|---|
| current | NMOS fingers x ID of one finger |
| gm, gmn, gmp | gm = gmn + gmp, each at its own device's bias (VGS = VDS) |
| gds | gdsn + gdsp |
| input capacitance | cgg + cgso + cgdo of both devices |
| output capacitance | cdd + cbd + cgdo of both devices |
| noise | drain current noise of both devices, and that over gm referred to the input |

Where one device is stronger at both ends of the range, the currents never cross on the grid. The solver then refuses the inverter, naming the rail and the stronger device, rather than return a trip point at the grid's edge. `tests/test_inverter.py` holds both cases on a 0.2 V rail, a 2000-finger NMOS against one PMOS finger and one NMOS finger against a 20-finger PMOS.

ngspice's cgg and cdd of BSIM4 leave out the overlap and junction capacitances, which the tables hold apart (see the device tables note). The junction capacitance is for the diffusion the layout primitives draw, half of a 0.34 um region for each finger.

`python -m cesia inverter --nmos-width 4 --nmos-fingers 28 --pmos-width 4 --pmos-fingers 56 --length 0.15 --rail 1.2 1.5 --corner ss --temp -40` prints the figures of the input pair's inverter at two rails. At 1.5 V it gives a trip point of 0.668 V and gm of 1399 uS, against 1400 uS from the unit scan in the inv_pair note.

The solver is vectorised over the rail. A sweep of 100 rail voltages from 0.8 V to 1.8 V at tt, 27 C took 9 ms after a first call that loads the tables (`tests/test_inverter.py`, run on this machine).

## Proof against ngspice

`make proof` (or `python -m cesia.proof`) runs every case of `tests/cases/inverters.csv` in ngspice and compares. Each case is first self-biased with input tied to output to find its trip point. The output is then held at that point by a voltage source, the input is stepped by 1 mV about it, and gm is the change in output current per volt. The limits are 10% in gm and 20 mV in trip point, for every case.

The 1044 cases are seven families of finger widths and counts, each at L = 0.15, 0.18 and 0.5 um, rails of 0.8, 1.1, 1.4 and 1.8 V, and -40, 27 and 125 C. All seven families run at tt, ss and ff. Four of them (w1_2, w5_10, w10_20_f2 and unit, one for each finger width) also run at sf and fs, where the two devices sit at opposite corners and a look-up that reads one device at the mirrored corner is caught. `tests/cases/make_inverters.py` writes the file.

| family | NMOS | PMOS | total Wn/Wp (um) |
|---|---|---|---|
| w1_2 | 1 x 0.75 um | 1 x 2 um | 0.75/2 |
| w5_10 | 1 x 4 um | 1 x 10 um | 4/10 |
| w7_14 | 4 x 2 um | 7 x 2 um | 8/14 |
| w10_20 | 1 x 10 um | 2 x 10 um | 10/20 |
| w10_20_f2 | 5 x 2 um | 10 x 2 um | 10/20 |
| w10_20_f075 | 13 x 0.75 um | 27 x 0.75 um | 9.75/20.25 |
| unit | 2 x 4 um | 4 x 4 um | 8/16 |

The plan asked for inverters of Wn/Wp = 1/2, 5/10, 7/14 and 10/20 um. Widths of 1, 5 and 7 um lie exactly on the model's bin edges, which the tool refuses by design, so the families take the nearest tabulated fingers. Every tabulated finger width is used by both devices, and 10/20 um is built three ways, from 10, 2 and 0.75 um fingers, which is the case that showed the width binning in the design review.

Results of `make proof` in `HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 90bb386:

| corner | cases | worst trip point error | median | worst gm error | median |
|---|---|---|---|---|---|
| tt | 252 | -8.74 mV | 0.0005 mV | -1.49% | 0.0019% |
| ss | 252 | -16.14 mV | 0.0006 mV | -9.26% | 0.0022% |
| ff | 252 | -4.59 mV | 0.0006 mV | +0.66% | 0.0017% |
| sf | 144 | -14.13 mV | 0.0005 mV | -6.76% | 0.0020% |
| fs | 144 | -5.22 mV | 0.0005 mV | +0.81% | 0.0018% |

Every case meets both limits, so the list of known misses (`tests/cases/inverter_misses.txt`) is empty. A listed case needs its reason on the same line. The proof fails on any miss that is not listed and on any listed case that passes, so the list can only shrink. An ngspice run that exits with an error, or prints an error line on either output stream, fails the proof.

The worst cases are all at a 0.8 V rail, -40 C and L = 0.5 um, where the inverter runs in deep weak inversion. The w10_20_f2 case at ss carries 3.4 pA with a gm of 0.27 nS. ngspice puts 1 pS (gmin) across each junction, a current that the tables leave out, so the two part as the current falls to picoamperes. At 1.1 V and above, the worst errors of all 783 cases are 0.14 mV and 0.07% (`build/proof/results.csv` of the same run).

![gm predicted against ngspice](inverter_proof_gm.png)

The plot comes from `make plots`, which reads the results of the proof.

## Hand calculation

The CESIA unit inverter (NMOS 2 x 4 um, PMOS 4 x 4 um, L = 0.15 um) at a 0.8 V rail, tt, 27 C runs in weak inversion, where gm = ID/(n UT) for each device, and both carry the same current.

- The solver gives a trip point of 0.4278 V and 53.5 nA.
- The subthreshold slope of each device, from the tables at its own bias with VGS stepped by 10 mV either side, gives n = 1.58 for the NMOS and 2.66 for the PMOS. The PMOS has VGS = VDS = 0.372 V, 0.38 V below its threshold, where short-channel effects raise n.
- With UT = 25.87 mV, gmn = 53.5 nA / (1.58 x 25.87 mV) = 1.31 uS and gmp = 53.5 nA / (2.66 x 25.87 mV) = 0.78 uS, so gm = 2.09 uS.

The solver gives gmn = 1.310 uS, gmp = 0.778 uS and gm = 2.0875 uS, and ngspice gives 2.0875 uS for the same case in the proof. Dropping the PMOS would take gm from 2.09 uS to 1.31 uS (37% low), and swapping the devices would exchange 1.31 and 0.78, both far outside the 5% that `tests/test_inverter.py` allows.

## Second simulations

`tests/test_inverter_ac.py` holds the small-signal and noise figures against ngspice at the solver's trip point, with input and output held by sources. Each finger is its own instance, as in the layout.

- An AC run at 1 MHz for the unit inverter at tt, 27 C, 1.2 V and for a 3 x 0.75 um / 2 x 2 um inverter at ss, -40 C, 1.5 V. Driving the input gives the input capacitance from the imaginary part of its current and gm from the real part of the output current. Driving the output gives the output capacitance and gds. The limit is 5% for each.
- A .noise run for the unit inverter at tt, 27 C, 1.2 V, where a noiseless current-controlled voltage source turns the current into the output's holding source into a voltage. The drain current noise density and the input-referred noise are compared at 1 kHz and 1 MHz, with a limit of 5%.

`make unit` prints the errors in its figures section. In `HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 90bb386 they were:

| figure | tt, 27 C, 1.2 V | ss, -40 C, 1.5 V |
|---|---|---|
| input capacitance | +0.022% | +0.011% |
| output capacitance | +0.007% | +0.002% |
| gm | +0.002% | -0.000% |
| gds | +0.003% (8.136 uS, gain 12.2) | -0.005% (0.491 uS, gain 24.9) |
| noise density, 1 kHz | -0.03% (1.162e-21 A^2/Hz) | |
| noise density, 1 MHz | +0.26% (5.02e-24 A^2/Hz) | |
| input-referred noise, 1 kHz | -0.02% (343.9 nV/rtHz) | |
| input-referred noise, 1 MHz | +0.13% (22.61 nV/rtHz) | |

The noise table holds the square of ngspice's noise voltage. Storing the voltage instead would read ten orders of magnitude too high, and leaving out the PMOS gds would read 61% low at tt (gdsn is 3.19 uS of 8.14 uS), so either fails by far.

## Faults

| fault | planted as | caught by |
|---|---|---|
| gmp_dropped | `tests/faults/gmp_dropped.patch`, gm = gmn | `make proof` fails on every case |
| width_axis_dropped_proof | `tests/faults/width_axis_dropped.patch`, tables swept at the 4 um finger only and scaled | `make proof` fails on the families of other finger widths |
| gdsp_dropped | `tests/faults/gdsp_dropped.patch`, gds = gdsn | `make test-ac` fails on `test_gds_against_ac` |
| pfet_corner_mirrored | `tests/faults/pfet_corner_mirrored.patch`, the PMOS read at fs for sf and at sf for fs | `make proof` fails on the sf and fs cases |

All are `[[fault]]` entries in `signoff/ota.toml`, run by `signoff run` in CI.
