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
