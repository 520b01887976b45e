# CESIA

CESIA is a Python tool that sizes pseudo-differential inverter OTAs and the constant-gm bias that feeds them on SKY130. It stands on its own device tables and inverter model, built from ngspice runs of the kit's models, and it writes its sizes into xschem schematics and klayout.db layouts.

The block that the tool is to be proven on is a fully differential two-stage inverter OTA with constant-gm bias, start-up and enable, driving 1 pF per side. It uses `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`, `sky130_fd_pr__res_high_po`, and MIM capacitors for Miller compensation only, and it must meet its specification (`signoff/ota.limits.toml`) over corners and mismatch after extraction. That block does not exist yet, so nothing here is proven on it.

What exists is the device tables and their look-up, a res_high_po table, mismatch coefficients from a Monte Carlo of the kit's devices, the inverter solver with its proof against ngspice, and four cells of the block. `inv_pair`, the pair of input inverters of the common-mode rejection stage, is drawn in xschem, laid out by the tool's own primitives and taken through DRC, LVS, extraction and its own bench. `cgm_bias`, the constant-gm bias, is sized by the tool (`python -m cesia size bias`) and drawn in xschem, and the specification's gm bench and the bias's own operating-point, wake, rewake, ramp and off benches run on its schematic with the extracted `inv_pair` on its rail. It has no layout yet. The gain stage and the driver with their Miller compensation are sized by the tool and drawn in xschem, and the project's tests hold them against ngspice. Everything not built yet is listed in `signoff/pending`, which CI prints.

## Use

On a fresh machine, from the repository root:

```
make         # venv, device tables, schematics and netlists, layouts, signoff run
make test    # everything from source, unit tests, then signoff run signoff/ota.toml whole
```

`make tables` builds the device, resistor and MIM capacitor tables alone (about two minutes on two cores), `make proof` holds the inverter solver against ngspice, and `make plots` redraws the plots in `doc/`, the bias waking at two corners among them. `python -m cesia inverter --help` shows how to solve one inverter from the tables, and `python -m cesia size bias` sizes the bias, rewrites `design/cgm_bias.toml` and prints its budget at the specification's corners. `python -m cesia size ota` does the same for the gain stage, the driver and their Miller compensation in `design/ota.toml`, and ends with exit code 1 while the gain stage misses its balance limit at four corners.

`make test` is the test command, and `.ci/run` calls it. Both create a venv under `build/venv` with numpy, scipy, spicelib, klayout, pytest and matplotlib (for the plots) from PyPI. Every generated file goes under `build/`. On this machine, `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 7fa6ddc, held to two cores, took 38 minutes, 2271 s of it in `make test`, of which 810 s went to signoff's benches and 1070 s to its fault runs. The apt packages were already installed there.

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
