# CESIA

CESIA is a Python tool that sizes pseudo-differential inverter OTAs and the constant-gm bias that feeds them on SKY130. It stands on its own device tables and inverter model, built from ngspice runs of the kit's models, and it writes its sizes into xschem schematics and klayout.db layouts.

The block that the tool is to be proven on is a fully differential two-stage inverter OTA with constant-gm bias, start-up and enable, driving 1 pF per side. It uses `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`, `sky130_fd_pr__res_high_po`, and MIM capacitors for Miller compensation only, and it must meet its specification (`signoff/ota.limits.toml`) over corners and mismatch after extraction. That block does not exist yet, so nothing here is proven on it.

What exists is the device tables and their look-up, a res_high_po table, mismatch coefficients from a Monte Carlo of the kit's devices, the inverter solver with its proof against ngspice, and six cells of the block. `inv_pair`, the pair of input inverters of the common-mode rejection stage, is drawn in xschem, laid out by the tool's own primitives and taken through DRC, LVS, extraction and its own bench. `cgm_bias`, the constant-gm bias, is sized by the tool (`python -m cesia size bias`) and drawn in xschem, and the specification's gm bench and the bias's own operating-point, wake, rewake, ramp and off benches run on its schematic with the extracted `inv_pair` on its rail. It has no layout yet. `cmrs`, the common-mode rejection stage around `inv_pair` (its loads, sense resistors, common-mode amplifier and steering devices), the gain stage and the driver with their Miller compensation, and `cmfb`, the output common-mode feedback on the gain stage's pass gate, are sized by the tool (`python -m cesia size ota`) and drawn in xschem with their power-down, and the project's tests hold them against ngspice. The CMRS's and the CMFB's own benches run their rows on the schematics, and the project row `ota_ramp_slow` runs the six cells joined in unity feedback through slow supply ramps with EN tied high. Everything not built yet is listed in `signoff/pending`, which CI prints.

## Use

On a fresh machine, from the repository root:

```
make         # venv, device tables, schematics and netlists, layouts, signoff run
make test    # everything from source, unit tests, then signoff run signoff/ota.toml whole
```

`make tables` builds the device, resistor and MIM capacitor tables alone (about two minutes on two cores), `make proof` holds the inverter solver against ngspice (`make proof PROOF_CASES=FILE` runs only the cases named in FILE, as the proof's faults do), and `make plots` redraws the plots in `doc/`, the bias waking at two corners and its loop broken at VPG at three among them. `python -m cesia inverter --help` shows how to solve one inverter from the tables, and `python -m cesia size bias` sizes the bias, rewrites `design/cgm_bias.toml` and prints its budget at the specification's corners. `python -m cesia size ota` does the same for the CMRS, the gain stage, the driver, their Miller compensation and the output CMFB in `design/ota.toml`, and ends with exit code 1 while the four listed misses of the OTA sizing note and the output CMFB note stand (two headroom lines, the CMFB's error and range at ss, -40 C). With the CMFB's search and the Rz search it took 115 s wall on one core of this machine, with other jobs sharing it, in a run before the commit of the output CMFB. `size bias` took 78 s on one core in a run on 2026-12-25, most of it the search for the start-up's release, while a CI run held two other cores. `python -m cesia equilibria --corner tt` breaks the bias loop at VPG and prints its equilibria with and without the start-up, and where the start-up lets go.

`make test` is the test command, and `.ci/run` calls it. Both create a venv under `build/venv` with numpy, scipy, spicelib, klayout, pytest and matplotlib (for the plots) from PyPI. Every generated file goes under `build/`. `make test` ends with one line per group, `GROUP took N s`, and the section below gives the figures.

## CI time

`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 33da439 (the output CMFB), with the locked files beside it, ran every group on this machine held to two cores. Its verdict was SIGNOFF FAIL, because the two common-mode rows of the CMFB miss on the schematic and their ROW/schematic items had no pending rows of their own; the next commit adds them. The groups add up to about 2345 s (39 minutes). The right column is the run of 7de3c77 (the CMRS, about 1450 s), with our own tests and benches on other cores beside it.

| group | 33da439 (s) | 7de3c77 (s) |
|---|---|---|
| tables | 118 | 119 |
| unit tests | 384 | 229 |
| proof | 63 | 50 |
| signoff drc, lvs, pex | 5, 1, 3 | 4, 1, 2 |
| signoff spec | 1551 | 875 |
| signoff faults | 220 | 161 |
| fault width_axis_dropped | 93 | 72 |
| fault width_axis_dropped_proof | 83 | 72 |
| fault gmp_dropped | 11 | 8 |
| fault pfet_corner_mirrored | 23 | 17 |
| fault cmrs_load_pmos_dropped | 11 | 7 |
| fault cmfb_level_on_vcm | 3 | |
| fault input_nmos_halved_gm | 14 | 12 |
| fault gdsp_dropped | 18 | 12 |
| fault startup_removed_wake | 4 | 3 |
| fault startup_removed | 3 | 3 |

Faults run side by side on both cores, so their lines add up to more than the faults group. Each is timed from its own run folder and leaves out signoff's clean runs, which run each fault's command once on an unpatched copy. The output CMFB added its bench at seven corners and over 40 samples at tt, its off bench at ff_hot and one fault of 3 s, and signoff spec grew by 676 s; we have not split that growth by bench. The unit tests grew from 1066 to 1145 (1134 passed, 11 listed misses), and `test_record_is_current`, which runs the whole OTA sizing with the CMFB's and Rz's searches, took about 130 s of them in a run on shared cores outside CI. The run of f59f41d, before the proof's faults ran a subset of cases, spent 630 s in its faults group.

Earlier runs on two cores: 4504397 took 2603 s and b9eb105 2846 s with nothing else on the machine (tables 159 s, unit tests 356 s, proof 91 s, signoff spec 1402 s and faults 814 s), and ab617c5 took 2142 s. Both runs above were faster at every group than the run of b9eb105 (signoff spec 961 s and 941 s against 1402 s) on nearly the same benches, and we have not traced why. `startup_removed`, which took 887 s on eight cores at 7fa6ddc, runs one bench at one corner.

### Projection for the extracted block

`make projection` runs the bias wake bench at tt on three netlists of `cgm_bias` with `inv_pair`. The wiring is the extracted `inv_pair`'s capacitance spread evenly over its fingers (1.81 fF a finger), put half on the drain and half on the source of every finger. One core, 2026-12-23, on the tree committed as 5c0a3ba:

| netlist | devices | wiring capacitors | CPU (s) | wake (us) |
|---|---|---|---|---|
| schematic | 43 | 0 | 0.53 | 0.2549 |
| every finger its own device | 1282 | 2214 | 36.2 (39.7 in a second run) | 0.3212 |
| schematic devices, same wiring | 43 | 58 | 0.48 | 0.3212 |

Every finger as its own device costs about 70 times the schematic's CPU. The netlist has no wiring resistance and the bias's 10 um fingers carry more wiring than the input pair's, so this is a lower bound. The merged netlist gives the same wake time to 0.01% at the schematic's cost.

The block will have about 2100 fingers (bias 1114, input pair 168, gain stage 185, driver 274, and about 350 assumed for the CMRS loads and the output CMFB), 1.6 times the netlist above. Scaled by that count and by simulated time, a per-finger extraction of everything costs about 14 s of CPU per simulated microsecond for the bias benches and 23 s for the block's. The bias's four transient benches simulate 228 us over their corners (3300 s), the block's wake, ramp and THD benches about 175 us (4000 s), and about 300 operating-point, ac, noise and mismatch runs add about 1200 s, most of it loading the kit. That is 8500 s of CPU, 71 minutes on two cores for the benches alone, and CI would take about 100 minutes.

The levers of the plan, in its order:

- Benches end at their limit plus a margin. bias_ramp runs 25.1 us where its limit ends at 15 us; ending it at 15.5 us saves 67 us of the 228.
- Faults at their one showing corner, which is done (`startup_removed` above).
- C-only parasitics where a figure does not need R. The per-finger netlist above is already C-only.
- The project's own merged extraction through signoff's `extracted` key. The merged netlist above takes the transients back to the schematic's cost, about 0.2 s per simulated microsecond for the bias, so the 400 us of transients cost minutes rather than an hour.

With the merged extraction the benches add about 10 minutes on two cores to today's 36, which keeps CI under 60 minutes. Without it, no other lever is enough.

## Tools

| tool | use |
|---|---|
| ngspice | device tables and benches |
| xschem | schematics and their netlists, with the kit's `xschemrc` |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| KLayout (Python module `klayout`) | layout generation and DRC |
| OpenVAF | the Verilog-A model, later |
| `signoff` | the project's sign-off command |

The kit is read from `$PDK_ROOT/sky130A`. xschem needs a `~/.xschem` folder, which the Makefile creates.

## Sign-off

`signoff run signoff/ota.toml` judges the layouts, the extracted netlists and the benches against the specification. Only a last line of `SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| file | holds |
|---|---|
| `signoff/ota.limits.toml` | the specification, an exact copy of the locked file |
| `signoff/ota.toml` | cells, benches and the project's own rows |
| `signoff/pending` | every row not met and every part not built |

## Repository

| folder | holds |
|---|---|
| `cesia/` | the Python package |
| `xschem/` | schematics and symbols |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configuration, specification and pending list |
| `design/` | size records |
| `tests/` | unit tests, `cases/` (our own inputs), `fixtures/` (taken from elsewhere), `faults/` (patches) |
| `doc/` | design notes |
| `build/` | ignored: venv, netlists, GDS, signoff runs |
