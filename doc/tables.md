# Device tables

The sizing tool reads nfet_01v8 and pfet_01v8 from its own tables, built by ngspice from the combined SKY130 library. A table holds one device at one process corner, with every tabulated finger width, length and temperature, on a grid of VGS, VDS and VSB.

| axis | values |
|---|---|
| device | nfet_01v8, pfet_01v8 |
| process corner | tt, ss, ff, sf, fs (one file each) |
| finger width | 0.75, 2, 4, 10 um |
| length | 0.15, 0.18, 0.25, 0.35, 0.5, 1.0 um |
| temperature | -40, 27, 125 C |
| VGS | 0 to 1.98 V in 45 mV steps |
| VDS | 0.045 to 1.98 V in 45 mV steps |
| VSB | 0, 0.15, 0.3, 0.45, 0.6, 0.9 V |

Each point holds ID, gm, gds, gmb, VT, cgg, cgs, cgd, cdd, the overlap capacitances cgso and cgdo, and the drain junction capacitance cbd. Each finger is swept with the source and drain diffusion that the layout primitives draw, half of a 0.34 um region shared with the next finger (ad = as = 0.17 W, pd = ps = W + 0.34 um), so that cbd is the layout's. The drain current noise density is held on a coarser grid at VSB = 0 (VGS in 90 mV steps, VDS at 0.135, 0.36, 0.585, 0.81, 1.26 and 1.71 V) at 1 kHz, 10 kHz, 100 kHz, 1 MHz and 10 MHz. Voltages and ID of the pfet are magnitudes, so that both devices read alike. The capacitances are ngspice's BSIM4 operating-point values with their own signs. Its cgg and cdd leave out the overlap and junction capacitances, which is why those are held apart.

## Building

`make tables` (or `python -m cesia tables`) writes `build/tables/DEVICE_CORNER.npz` and `build/tables/manifest.json`. Each .npz carries its own manifest with the grid, the library path and a SHA-256 hash over every file of the combined library folder. The build starts one ngspice process for each device and corner through spicelib's runner, as many at once as there are cores, each in its own run folder and on one thread. Every process loads the kit once and instantiates all 24 widths and lengths side by side, so that one nested DC sweep serves all of them.

- The drain of every device has its own 0 V sense source and a unity current-controlled source into a shared 1 Ohm node. One .noise run then gives the noise of every device separately, because ngspice reports each device's contribution to that node.
- A failed ngspice run, an error line in its log, a missing raw file or a sweep off the grid fails the whole build. Tables are written into `build/tables.partial` and moved to `build/tables` only when every job has passed, so a failed build leaves no table behind.

## Traps met on the way

- ngspice keeps BSIM4 operating-point values (`@m...[gm]`) over a DC sweep only when they are saved by name. With `save all` alone it returns the first point's value and zeros after it.
- ngspice reports gm, gds and gmbs of the channel between its inner nodes. The 01v8 models put the diffusion resistance rsh x nrs in series with source and drain (16 Ohm for a 4 um nfet finger and 55 Ohm for a 4 um pfet finger), so the reported gm lay 3.0 to 7.1% above the derivative of the drain current at the three L = 0.15 um points we checked. The tables hold the values at the pins, gm / (1 + (gm + gmb) Rs + gds (Rs + Rd)) and likewise for gds and gmb, with rsh, nrs and nrd read from ngspice for every device. Central differences of the drain current in ngspice agreed with this within 0.1% for gm and 1.5% for gds at four points over the corners.
- ngspice bins a device with nf fingers on its total width. The tables and the schematics therefore use one instance per finger width, as Magic extracts them.
- ngspice puts 1 pS (gmin) across each junction. Below about 100 pA this is a sizeable part of the terminal current, so the checks compare with the channel current `@m...[id]`.

## Look-up

`cesia.device.Table(device, corner).lookup(quantity, width, length, temp, vgs, vds, vsb)` interpolates on the voltage axes only, with cubic interpolation on the logarithm of ID, gm, gds and noise (which follow exponentials in weak inversion) and on the value of the others. It is vectorised over VGS, VDS and VSB. Linear interpolation of the logarithm missed 2% on gm in moderate inversion at -40 C across the 45 mV steps. Cubic holds the 26 check points within 0.05%.

The look-up refuses, with an error that names the value, a width, length or temperature that is not tabulated, a voltage outside the grid (VDS below 45 mV among them), a missing table, a table that does not load or lacks a quantity, and a table whose model hash differs from the kit on the machine.

## Checks

The tests in `tests/test_tables.py` run in `make test`.

| check | against | limit | worst figure |
|---|---|---|---|
| ID, gm and gds at 26 off-grid points (`tests/cases/table_points.csv`), both devices, all five corners, three temperatures | ngspice .op, gm and gds as central differences (1 mV) of the channel current | 2% | 0.05% (gm, pfet, tt, 0.75/0.5 um, -40 C) |
| gm and gds against central differences of the tabulated ID, W = 4 um, L = 0.15 um, tt, 27 C, VGS = VDS = 0.99 V | the table itself | 2% | 0.32% (gm, nfet) |
| weak-inversion gm/ID at VGS = 0.2 V, L = 0.5 um | 1/(n UT) with n from the tabulated slope (1.44 nfet, 1.26 pfet) | 10% | 0.005% |
| ID per micron of every finger width, L = 0.15 um, VGS = 0.81 V, VDS = 0.9 V, tt, 27 C | ngspice .op at the same width | 2% | below 0.0001% (the point is on the grid) |
| every refusal above, and a build at the made-up corner `nokit` | | must fail | all fail |

Each refusal of a voltage is tested 10 nV past the grid's edge on VGS, VDS and VSB, and on both noise axes, because the look-up clips rounding of up to 1 nV. Widths 0.01 um off an allowed finger and lengths 0.01 um off a tabulated one are refused too.

The worst figures are those that `make unit` prints in its figures section, in `HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 90bb386.

ID per micron at that bias shows why the width axis exists. It is 13.7, 17.6, 20.0 and 23.0 uA/um for nfet fingers of 0.75, 2, 4 and 10 um, and 5.95, 4.87, 4.03 and 3.93 uA/um for the pfet. The fault `width_axis_dropped` (`tests/faults/width_axis_dropped.patch`) sweeps the 4 um finger only and scales it by width, and signoff runs the width check on it with `make test-width`, which must fail.

## Build time

The tables of this change were built from an empty `build/tables` in 111 s with two workers, for 10 jobs (2 devices times 5 corners), against a target of 5 minutes. That figure is the `make tables` line of `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit bbc5abc, on this machine with the run held to two cores. With all eight cores, `make tables` took 63 s. Each table is 39 MB, 394 MB in all.

## Plots

`make plots` writes gm/ID against ID/W at tt, 27 C and |VDS| = 0.9 V for a 4 um finger at every length, from the tables.

![nfet_01v8](gm_id_nfet_01v8.png)
![pfet_01v8](gm_id_pfet_01v8.png)

## Resistor table

The block's resistors are `sky130_fd_pr__res_high_po`, which the kit models in `continuous/models_resistors.spice` as a head resistor and a body resistor in series. The head is rhead_ps = 345.83 Ohm divided by weff + 0.1558 um and does not change with temperature. The body is the sheet resistance of 325 Ohm/sq over leff / weff, with leff = l + 0.247 um, and has tc1 = 0.514e-3 and tc2 = 0.122e-5 about 30 C. The effective width weff is w - 0.001 um, less 0.0672 (0.69 um - w) below 0.69 um. Each end carries half of the poly-to-substrate capacitance to b, 1.06e-4 F/m2 over weff (l + 2.08 um). The voltage coefficients are commented out in the kit, so both the resistance and the capacitance are straight lines in length, and the table holds those lines rather than a grid.

| axis | values |
|---|---|
| width | 0.35, 0.69, 1.41, 2.85, 5.73 um |
| length | 0.5, 2, 10, 50, 200, 500 um for the fit, looked up anywhere from 0.5 to 500 um |
| resistor corner | nominal (`.lib` section tt), high (hh), low (ll) |
| temperature | -40, 27, 125 C |

For every width, corner and temperature the table holds the resistance at zero length and the resistance per micron, and the same two figures for the capacitance to b. The values at zero length include the body's 0.247 um and the capacitor's 2.08 um extensions. The values measured at the six lengths are kept beside the lines.

Only the five widths are drawn. Magic's `sky130A.tech` extracts res_high_po into the fixed devices `sky130_fd_pr__res_high_po_0p35` to `_5p73`, each within 0.01 um of its width, `sky130A.tcl` gives each generator equal wmin and wmax and an lmin of 0.5 um, and the combined library wraps the same five widths in `rescap/sky130_fd_pr__model__res.model.spice`. `cesia.kit.RESISTOR_WIDTHS` holds them, and `check_resistor_width` refuses any other width.

The sections hh and ll were chosen because they keep the MOS parameters at tt, so the poly CD and with it weff stay nominal, and they move the capacitors with the resistor as the specification's ss_hot and ff_cold corners do. hl and lh differ from them in the capacitor corner only. At 0.35/5 um they agreed with hh and ll in resistance to all ten printed digits at -40 and 125 C, while their capacitance came from the other capacitor corner, 19% below nominal for hl and 19% above for lh.

### Building

`make tables` runs `python -m cesia resistor` after the MOS build and writes `build/tables/res_high_po.npz`, with a manifest that carries the library path, the model hash of `cesia.tables.model_hash`, the grid and the sections. The MOS build replaces the whole folder, so the Makefile rebuilds the resistor table whenever the MOS tables change. There is one deck for each corner, run by ngspice in batch mode on one thread. It instantiates all 30 widths and lengths twice. One copy sits between a 1 V source and ground and gives the resistance from `op`. The other has both ends on one AC source, so that its current at 1 MHz is that of the capacitance to b alone, and gives the total capacitance from `ac`. Both analyses are run at each temperature with `option temp`.

A straight line is fitted over length for every width, corner and temperature, and the build fails if it misses any tabulated length by more than 0.1%. In this build the worst miss was 4.6e-12 of the resistance and 1.6e-14 of the capacitance. A failed ngspice run, an error line in its log, a missing raw file or a value that is not positive and finite fails the build as well, and leaves no resistor table behind.

The three decks run as three ngspice processes at once. The table was built in 6 s by `taskset -c 4-7 make -o build/tables/manifest.json tables` on this machine, and in 10 s by `python -m cesia resistor` held to two cores with `taskset -c 4,5`. A single process that loaded the three sections in turn took 35 s, because every further load of the combined library in the same process took longer than the one before it. Parsing the library takes about 5 s of each process, so the build cannot get much faster than that.

### Look-up

`cesia.resistor.resistance(width, length, temp, corner)` and `capacitance(width, length, temp, corner)` return ohms and farads and are vectorised over length. `length_for(resistance, width, temp, corner)` returns the length that gives a wanted resistance and is vectorised over the resistance. `ResistorTable(folder)` does the same for a table in another folder. The look-up raises `SizeError` for a width that is not drawn, a length outside 0.5 to 500 um (rounding of up to 1e-9 um is clipped), a temperature that is not tabulated and a resistance that no length in the range reaches. It raises `TableError` for a corner that the table does not hold, a missing table, a table that does not load, lacks an array or holds values that are not finite and positive, and a table whose model hash differs from the kit on the machine.

### Checks

The tests in `tests/test_resistor.py` and the width tests in `tests/test_kit.py` run in `make unit`.

| check | against | limit | worst figure |
|---|---|---|---|
| resistance and capacitance at 1.41/17.3 um (between the tabulated 10 and 50 um), high and low, -40 and 125 C | ngspice `op` and `ac` on one resistor at `.temp`, read by `print` | 0.1% | 2.3e-10% (resistance, high, 125 C) |
| resistance and capacitance at 0.35/5 um, nominal, 125 C | the hand calculation below | 0.5% | 1e-10% (resistance), 4.4e-14% (capacitance) |
| length for 10 kOhm at 0.35 um, nominal, 125 C | the hand calculation below, 8.542 um | 0.5% | 6.3e-11% |
| high above nominal above low, resistance and capacitance, every width and temperature, 17.3 um | the largest and smallest corner, picked from the corners in both orders | must hold | holds, with +13.78% and -14.65% in resistance and +19.00% and -19.00% in capacitance at 1.41/17.3 um and 27 C |
| RESISTOR_WIDTHS | the fixed-width res_high_po devices in `sky130A.tech` | equal | equal |
| widths 0.01 um either side of an allowed one, lengths 1 nm outside the range, temperatures 25, 26 and 28 C, the corner `nokit`, a resistance 1 ppm past either end of its range | | must fail | all fail |
| a missing table, a text file, an empty or truncated table, a broken manifest, a missing array, a NaN, negative or misshapen array, another model hash | | must fail | all fail |
| a miss of the line just past 0.1%, a 1% bow at the first or the last length, a NaN or zero value, a build at the made-up section `nokit` | | must fail | all fail, and the build writes no table |

The hand calculation takes the tt values of the model. weff = 0.35 - 0.001 - 0.0672 x 0.34 = 0.326152 um. The head is 345.8312 / (0.326152 + 0.1558) = 717.56 Ohm. At 125 C the body is multiplied by 1 + 0.514e-3 x 95 + 0.122e-5 x 95^2 = 1.05984, so it is 325 x 5.247 / 0.326152 x 1.05984 = 5541.3 Ohm, and the resistance is 6258.9 Ohm. The capacitance is 0.326152 x 7.08 um2 x 1.06e-4 F/m2 = 0.2448 fF. The length for 10 kOhm is (10000 - 717.56) / (325 / 0.326152 x 1.05984) - 0.247 = 8.542 um.

The figures are those that `taskset -c 4-7 make -o build/tables/manifest.json unit` printed in its figures section on the uncommitted working tree. `-o` kept the MOS tables of the earlier build, which a change to `cesia/kit.py` would otherwise rebuild.

## MIM capacitor table

The Miller capacitors are `sky130_fd_pr__cap_mim_m3_1`, which the kit models in `continuous/models_capacitors.spice` as one capacitor between c0 and c1 of sw_cap_mim_ca (w + dw) (l + dw), with w and l in um and dw = sw_cap_mim_dw. The model has no temperature or voltage coefficient and no element to the substrate, so the parasitic capacitance of the bottom plate is not in it. That parasitic has to come from extraction. In `sky130A.tech` the capm layer has a plane of its own, so the metal3 plate under it should be extracted by the metal3 rules, 12.37 aF/um2 and 40.99 aF/um to the substrate in the nominal style, but no MIM capacitor has been extracted for this table. The subcircuit's own `mult` parameter enters only the mismatch term. In ngspice, `mult=2` left the capacitance of one device unchanged, while an instance `m=2` doubled it, and `m` is what xschem's symbol writes.

Expanding the product gives C = Ca W L + Cp 2 (W + L) + C0, with Ca = sw_cap_mim_ca, Cp = Ca dw / 2 and C0 = Ca dw^2. The table holds these three terms for every corner and temperature, which is the model's form exactly. The fixed term C0 is 0.49% of a 2 um square at nominal, and a fit of area and perimeter alone missed that square by 0.40% at nominal, 0.98% at high and 0.059% at low, beyond the fit limit of 0.1%.

| axis | values |
|---|---|
| width | 2, 5, 12, 30 um for the fit, looked up anywhere from 2 to 30 um |
| length | the same |
| capacitor corner | nominal (`.lib` section tt), high (hh), low (ll) |
| temperature | -40, 27, 125 C |

| corner | sw_cap_mim_ca | sw_cap_mim_dw | Ca | Cp | C0 |
|---|---|---|---|---|---|
| nominal | 2.00 fF/um2 | 0.150 um | 2.00 fF/um2 | 0.1500 fF/um | 0.0450 fF |
| high | 2.23 fF/um2 | 0.245 um | 2.23 fF/um2 | 0.2732 fF/um | 0.1339 fF |
| low | 1.78 fF/um2 | 0.055 um | 1.78 fF/um2 | 0.0490 fF/um | 0.0054 fF |

The resistor table's sections serve the capacitor as well. tt, hh and ll include `parameters_cap_nom.spice`, `parameters_cap_high.spice` and `parameters_cap_low.spice`, and these set the only two parameters of the model that are not mismatch terms, which are off in these sections. hl and lh gave exactly the capacitance of ll and hh at 10/20 um, 358.94 fF and 462.52 fF, to all twelve printed digits.

The allowed sizes are those of Magic's generator. `sky130::sky130_fd_pr__cap_mim_m3_1_defaults` in `sky130A.tcl` sets wmin = lmin = 2 um and wmax = lmax = 30 um, and `cap_check` clamps w and l to them. The DRC rules in `sky130A.tech` are looser, with a minimum capm width of 1 um (capm.1), a rectangular capm (capm.7) and no maximum. `cesia.capacitor.SIDE_RANGE` holds the generator's range, beside the fit sizes, as the resistor keeps its length range. The generator's own value estimate uses carea = 2.00 fF/um2 and cperi = 0.19 fF/um, which its file marks as values to be corrected, so the table follows the model and not the generator.

### Building

`make tables` runs `python -m cesia capacitor` after the MOS build and writes `build/tables/cap_mim_m3_1.npz`, with a manifest that carries the library path, the model hash of `cesia.tables.model_hash`, the grid, the sections, the worst miss of the fit and the largest capacitance from the plates to ground. There is one deck for each corner, run by ngspice in batch mode on one thread, and the three run as three processes at once. Each deck instantiates all 16 widths and lengths twice. One copy has c0 on an AC source and c1 on ground, and gives the capacitance from `ac` at 1 MHz. The other has both plates on one source, so that its current is that of any capacitance from the plates to ground. Both are run at each temperature with `option temp`.

The three terms are fitted by least squares over the 16 sizes for every corner and temperature, and the build fails if the fit misses any of them by more than 0.1%. In this build the worst miss was 1.2e-14, the capacitance from the plates to ground was zero at every size, corner and temperature, and the three temperatures gave the same capacitance to the last bit. The build fails if the plates have more than 1e-9 of their capacitance to ground, so a kit that adds a bottom-plate parasitic cannot pass unnoticed. A failed ngspice run, an error line in its log, a missing raw file or a capacitance that is not positive and finite fails the build as well, and leaves no capacitor table behind.

The table was built in 8 s by `taskset -c 6-7 make tables` on this machine, which rebuilt the capacitor table alone. Most of that time is ngspice parsing the combined library, once in each process.

### Look-up

`cesia.capacitor.capacitance(width, length, temp, corner)` returns farads and is vectorised over width and length. `side_for(capacitance, temp, corner)` returns the side of a square capacitor that gives a wanted capacitance and is vectorised over the capacitance. `CapacitorTable(folder)` does the same for a table in another folder. The look-up raises `SizeError` for a width or length outside 2 to 30 um (rounding of up to 1e-9 um is clipped), a temperature that is not tabulated and a capacitance that no square in the range reaches. It raises `TableError` for a corner that the table does not hold, a missing table, a table that does not load, lacks an array or holds terms that are not finite (or an area term that is not positive), and a table whose model hash differs from the kit on the machine. There is no look-up of a bottom-plate parasitic, because the model has none.

### Checks

The tests in `tests/test_capacitor.py` run in `make unit`.

| check | against | limit | worst figure |
|---|---|---|---|
| capacitance at 3.7/23.9 um (between the tabulated sizes), high at 125 C and low at -40 C | ngspice `ac` on one capacitor at `.temp`, read by `print` | 0.1% | 9e-11% (high, 125 C, 212.412 fF) |
| capacitance at 10/20 um, nominal, 27 C | the hand calculation below, 409.045 fF | 0.5% | 4.4e-14% |
| side of a square for 1 pF, nominal, 27 C | the hand calculation below, 22.2107 um | 0.5% | 2.2e-14% |
| high above nominal above low at 3.7/23.9 um, every temperature | the largest and smallest corner, picked from the corners in both orders | must hold | holds, with +14.70% and -13.54% about 185.185 fF at 27 C |
| SIDE_RANGE | wmin, lmin, wmax and lmax of the generator in `sky130A.tcl` | equal | equal |
| the parameter file that each section includes | tt, hh and ll in `sky130.lib.spice` | nom, high, low | as stated |
| the same capacitance at -40, 27 and 125 C, every corner | the table itself | equal | equal |
| widths and lengths 1e-3 um outside 2 to 30 um, NaN sides, temperatures 25, 26 and 28 C, the corner `nokit`, a capacitance 1 ppm past either end of its range, a zero, negative or NaN capacitance | | must fail | all fail |
| a missing table, a text file, an empty or truncated table, a broken manifest, a missing array, a NaN, negative or misshapen area term, another model hash | | must fail | all fail |
| a miss of the fit just past 0.1%, a 1% bow at the smallest or the largest square, a fit of area and perimeter alone, plates to ground just past 1e-9 of the capacitance or NaN, a build at the made-up section `nokit` | | must fail | all fail, and the build writes no table |

The hand calculation takes the nominal values of `parameters_cap_nom.spice`, Ca = 2e-15 F/um2 and dw = 0.15 um. At 10/20 um the area term is 2 fF/um2 x 200 um2 = 400 fF, the perimeter term is 0.15 fF/um x 2 x 30 um = 9 fF and the fixed term is 2 fF/um2 x 0.0225 um2 = 0.045 fF, 409.045 fF in all, which is 2 fF/um2 x 10.15 um x 20.15 um. A square of 1 pF has (s + 0.15 um)^2 = 1 pF / 2 fF/um2 = 500 um2, so s = 22.3607 - 0.15 = 22.2107 um.

The figures are those that `taskset -c 6-7 make unit` printed in its figures section on the uncommitted working tree, where the MOS tables were up to date and were not rebuilt. In that run `tests/test_bias.py::test_record_is_current` failed, and no capacitor test did.
