# Mismatch

The sizing tool predicts the spread of the bias loop's gm and of the amplifiers' offsets from mismatch coefficients of the kit's own devices. These are measured by a small ngspice Monte Carlo of nfet_01v8, pfet_01v8 and res_high_po in the `tt_mm` section of the combined SKY130 library at 27 C, and kept in `tests/cases/mismatch.csv` beside the script that wrote them. `cesia.mismatch` reads that file.

## What the kit varies

The `tt_mm` section sets MC_MM_SWITCH to 1 and leaves MC_PR_SWITCH at 0. The process parameters therefore stay at tt, and each instance draws only its own mismatch terms, each with AGAUSS(0, 1, 1).

| device | drawn for each instance | sigma in the kit (W and L drawn, in um) |
|---|---|---|
| nfet_01v8 | delvto, through swx_vth | 3.356 mV um / sqrt(W L mult), times (0.064/L + 0.992) (0.245/W + 0.965) (0.056/(W L) + 0.999) |
| pfet_01v8 | delvto | 5.856 mV um / sqrt(W L mult) |
| res_high_po | sheet resistance of the body, and separately that of the head | 2.06% / sqrt(W L mult) on the body, 6.3% / sqrt(W mult) on the head |

Nothing else varies per instance. Both fet subcircuits in `continuous/models_fet.spice` carry a deltox line with its own draw, and lines for mulu0 and mulvsat, but all three are commented out, and the 48 model cards of each device hold no draw. The simulation agrees. The threshold spreads the drain current of the instances of one size by 0.65 to 22%, and once a cubic in the threshold shift is fitted to the logarithm of each instance's current, at most 0.0028% is left (pfet, 0.75/0.25 um). The table therefore holds no current factor.

The draw is divided by sqrt(l w mult), and ngspice's `m` on an instance multiplies its current but leaves `mult` at 1. A device of n fingers written as one instance with `m=n` alone thus draws one finger's shift for all of them, sqrt(n) too large. The netlist that xschem writes for inv_pair does exactly that (`m=56`, no `mult`). The figures here are for fingers that draw apart, as `m=n mult=n` does.

## Measurement

`python -m tests.cases.make_mismatch` writes one deck for each device and length, with 120 instances of each finger width, and one deck with 300 resistors of each width and length. Every fet has its own drain source and shares the gate, at VGS = VDS = 0.9 V in magnitude with source and bulk at 0. Every resistor is fed 1 uA. Each deck has its own `.option seed`, 7 to 19, because decks with one seed would all scale the same sequence of draws. ngspice runs in batch mode with `set num_threads=1`, two decks at once.

The threshold sigma of a finger is the sample standard deviation of `@m...[vth]` over the instances of one size. All of them sit at one bias, so its spread is that of delvto. The current spread over gm was read as well, at L = 0.15 um, with gm from a 1 mV step of the gate.

| 4/0.15 um finger | threshold | current over gm | current over gm against threshold, slope | gm/ID |
|---|---|---|---|---|
| nfet_01v8 | 7.084 mV | 7.053 mV | 0.996 | 7.5 /V |
| pfet_01v8 | 6.998 mV | 6.237 mV | 0.891 | 7.8 /V |

The two agree for the nfet. For the pfet they do not, because its current moves by less than its threshold shift. Over the four finger widths at L = 0.15 um the pfet's slope was 0.87 to 0.89, and the second simulation below finds 0.955 at 4/0.18 um. One-off decks of 150 pfets at seed 7, outside the tree, gave 0.92 at VGS = 0.45 V and 0.89 at 0.9 V for 4/0.15 um, and 1.00 for 10/1 um. The table holds the threshold, so the offsets it predicts for pfets at L = 0.15 and 0.18 um are some 5 to 16% larger than those at the gate, which errs on the safe side.

The sample standard deviation has a standard error of 1/sqrt(2 (N - 1)), 6.5% for 120 fingers and 4.1% for 300 resistors. Against the kit's own formula the table lies within 1.28 standard errors for the nfet, 2.26 for the pfet and 1.36 for the resistor at every size, which the script prints.

## Coefficients

Sigma of the threshold of one finger, in mV. A_VT = sigma sqrt(W L) comes to 5.0 to 6.3 mV um for the pfet, around the kit's 5.856. For the nfet it is 3.4 to 8.9 mV um, because the kit's factors raise the narrow and short fingers well above 3.356.

| nfet_01v8, L (um) | W = 0.75 um | 2 um | 4 um | 10 um |
|---|---|---|---|---|
| 0.15 | 26.07 | 11.88 | 7.08 | 3.71 |
| 0.18 | 24.34 | 9.41 | 5.92 | 3.20 |
| 0.25 | 16.29 | 6.96 | 4.46 | 2.68 |
| 0.35 | 11.25 | 5.78 | 3.46 | 2.16 |
| 0.5 | 9.49 | 4.46 | 2.98 | 1.65 |
| 1 | 5.79 | 2.72 | 1.82 | 1.09 |

| pfet_01v8, L (um) | W = 0.75 um | 2 um | 4 um | 10 um |
|---|---|---|---|---|
| 0.15 | 17.10 | 11.22 | 7.00 | 4.97 |
| 0.18 | 17.16 | 9.74 | 6.24 | 4.27 |
| 0.25 | 14.00 | 8.83 | 6.16 | 3.16 |
| 0.35 | 11.36 | 7.43 | 4.94 | 3.15 |
| 0.5 | 9.09 | 6.14 | 4.16 | 2.79 |
| 1 | 6.67 | 3.57 | 3.03 | 1.96 |

A device of n fingers has sigma / sqrt(n), and a pair of such devices has an offset of sqrt(2) sigma / sqrt(n).

Sigma of R/R of res_high_po, in %. The last column is how far sigma sqrt(L) strays over the three lengths.

| W (um) | L = 5 um | 20 um | 80 um | spread of sigma sqrt(L) |
|---|---|---|---|---|
| 0.35 | 1.785 | 0.813 | 0.404 | 11% |
| 0.69 | 1.445 | 0.632 | 0.288 | 25% |
| 1.41 | 1.022 | 0.422 | 0.207 | 24% |
| 2.85 | 0.794 | 0.322 | 0.135 | 48% |
| 5.73 | 0.519 | 0.220 | 0.098 | 33% |

The head's draw does not shrink with length, so sigma does not follow 1/sqrt(area). By the kit's formula the head carries 61% of the variance at 1.41/5 um, 30% at 1.41/20 um and 10% at 1.41/80 um.

## Look-up

`cesia.mismatch.threshold_sigma(device, width, length, fingers)` gives the threshold sigma of a device of that many fingers in mV, and `pair_offset_sigma` that of a pair. `resistor_sigma(width, length)` gives sigma of R/R in %. Between two tabulated lengths it would interpolate as 1/sqrt(area), but only where sigma sqrt(L) stays within 3% over the tabulated lengths of that width. No width in this table does, so only 5, 20 and 80 um are given.

The module raises `cesia.kit.SizeError` for a finger width, length, resistor width or resistor length that is not tabulated, and for a finger count that is not a whole number of at least one. It raises `MismatchError` for a missing file, a header that differs, a row with too few or too many fields, a garbled number, a unit that does not fit the device, an unknown device, a size off the grid, a repeated or missing row, and a row of fewer than 100 samples.

## Second simulation

`tests/test_mismatch.py` holds the prediction against a separate ngspice run at a point that fitted nothing, a pair of 4/0.18 um pfets of 20 fingers each. One deck at seed 101 holds 150 independent pairs, each with a 160 uA tail current and both drains held at 0 V. A behavioural source sets the second gate where the two drain currents are equal, so that the offset is read at the gate. Each device is one instance with `m=20 mult=20`. The test allows 15%, which is 1.7 standard errors of the pairs' 5.8% and the table's 6.5% together.

| figure | value |
|---|---|
| offset at the gate, sigma | 2.166 mV |
| predicted by `pair_offset_sigma` | 1.973 mV |
| difference | +9.8% |
| threshold difference of the pairs, sigma | 2.268 mV |
| offset at the gate over threshold difference, slope | 0.955 |

The figures are those of `taskset -c 2 build/venv/bin/python -m pytest -q tests/test_mismatch.py` on the uncommitted working tree on this machine, which took 9 to 10 s, most of it in the deck. The table's 4/0.18 um pfet row lies 9.6% below the kit's formula by chance, and the gate sees 0.955 of the threshold, so the two errors partly cancel here.

## Run time

`taskset -c 2-3 build/venv/bin/python -m tests.cases.make_mismatch` took 67 to 75 s in three runs on this machine, the last of them on the script as it stands, with 121 to 142 s of processor time. All three wrote the same file. ngspice takes 4 to 6 s to load the library for each deck, and the setting-up of a fet instance grows with the number of instances in the deck, so the 120 fingers of each size are what fits in little over a minute.
