PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := inv_pair cgm_bias gain_stage driver cmrs cmfb
LAYOUT_CELLS := inv_pair
LAYOUT_SOURCES := $(wildcard cesia/*.py cesia/layout/*.py)

SCHEMATICS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(LAYOUT_CELLS:%=build/gds/%.gds)

TABLES := build/tables/manifest.json
WAKE_RUNS := build/signoff/ota.sim.bias_wake/spec/bias_wake
RESISTOR_TABLE := build/tables/res_high_po.npz
CAPACITOR_TABLE := build/tables/cap_mim_m3_1.npz

.PHONY: all venv tables plots schematics layout signoff unit proof projection test test-width test-ac clean
.DELETE_ON_ERROR:
.SECONDARY:

all: signoff

# ENVIRONMENT
# Only the dependencies go into the venv. cesia itself is imported from the working
# tree, so that a copy of the project planted with a fault runs its own code.
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	  print("\n".join(project["dependencies"] + sum(project["optional-dependencies"].values(), [])))' \
	  > $(VENV)/requirements.txt
	$(PY) -m pip install --quiet -r $(VENV)/requirements.txt
	touch $@

# DEVICE TABLES
tables: $(TABLES) $(RESISTOR_TABLE) $(CAPACITOR_TABLE)

# A fault's copy may build some corners alone (TABLE_CORNERS=tt), for the cases it runs.
$(TABLES): cesia/tables.py cesia/kit.py $(VENV)/.installed
	$(PY) -m cesia tables --output build/tables $(if $(TABLE_CORNERS),--corners $(TABLE_CORNERS))

# The MOS build replaces the whole folder, so the resistor table is written after it.
$(RESISTOR_TABLE): cesia/resistor.py cesia/tables.py cesia/kit.py $(TABLES)
	$(PY) -m cesia resistor --output build/tables

$(CAPACITOR_TABLE): cesia/capacitor.py cesia/resistor.py cesia/tables.py $(TABLES)
	$(PY) -m cesia capacitor --output build/tables

# Written by cesia.plots from the tables and committed in doc/.
plots: $(TABLES)
	test -f build/proof/results.csv || $(MAKE) proof
	$(MAKE) schematics
	# signoff sim exits 1 when a row misses; the plot needs only the waveforms of both runs
	signoff sim signoff/ota.toml bias_wake --schematic --corner ss_cold,ff_hot; \
	  test -f $(WAKE_RUNS)/ss_cold/waves.txt && test -f $(WAKE_RUNS)/ff_hot/waves.txt
	$(PY) -m cesia plots --output doc --proof build/proof/results.csv --wake $(WAKE_RUNS)

# SCHEMATICS: sizes from the size record, netlist from xschem
schematics: $(SCHEMATICS)

build/xschem/%.sch: xschem/%.sch design/%.toml cesia/annotate.py cesia/sizes.py $(VENV)/.installed
	$(PY) -m cesia annotate $* --record design/$*.toml --schematic $< --output $@

# The bias takes the input stage's unit and count from the stage's record.
build/xschem/cgm_bias.sch: design/inv_pair.toml cesia/bias.py

# The CMRS, the gain stage, the driver and the output CMFB share the OTA's record.
OTA_SOURCES := $(addprefix cesia/,annotate.py sizes.py ota.py cmrs.py cmfb.py network.py gain_stage.py \
  driver.py miller.py roots.py)

build/xschem/cmrs.sch build/xschem/gain_stage.sch build/xschem/driver.sch build/xschem/cmfb.sch: \
  build/xschem/%.sch: xschem/%.sch \
  design/ota.toml $(OTA_SOURCES) $(VENV)/.installed
	$(PY) -m cesia annotate $* --record design/ota.toml --schematic $< --output $@

# xschem exits 1 without a netlist when HOME has no .xschem folder. Its LVS netlist gives a
# kit MOS only m, but the kit scales threshold mismatch by the mult parameter, so m is copied
# into mult; netgen drops mult before it compares.
build/xschem/%.spice: build/xschem/%.sch
	mkdir -p "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $<
	sed -i -E '/ sky130_fd_pr__[np]fet_01v8 /s/ m=([0-9]+)$$/ m=\1 mult=\1/' $@
	grep -q '^\.subckt $* ' $@

# LAYOUT
layout: $(LAYOUTS)

build/gds/%.gds: design/%.toml $(LAYOUT_SOURCES) $(VENV)/.installed
	$(PY) -m cesia layout $* --record $< --gds $@

# SIGN-OFF
signoff: tables schematics layout
	signoff run signoff/ota.toml

# TESTS
# The wake prediction is held near the row's edge on the extracted input pair.
build/extracted/inv_pair.spice: build/gds/inv_pair.gds
	signoff extract signoff/ota.toml inv_pair

unit: $(VENV)/.installed $(TABLES) $(RESISTOR_TABLE) $(CAPACITOR_TABLE) build/extracted/inv_pair.spice
	$(PY) -m pytest -q tests

# Inverter solver against ngspice .op over tests/cases/inverters.csv, or over the cases named
# in PROOF_CASES (a fault's own list)
proof: $(VENV)/.installed $(TABLES)
	rm -rf build/proof
	$(PY) -m cesia.proof --runs build/proof --csv build/proof/results.csv $(if $(PROOF_CASES),--only $(PROOF_CASES))

# The width cases alone, for the width_axis_dropped fault.
test-width: $(VENV)/.installed $(TABLES)
	$(PY) -m pytest -q tests/test_tables.py -k per_micron

# The inverter's small-signal and noise figures against ngspice, for the gdsp_dropped fault.
test-ac: $(VENV)/.installed $(TABLES)
	$(PY) -m pytest -q tests/test_inverter_ac.py

# Wall time of a group, printed also when the group fails. A signoff report whose times can't
# be read fails the target too, though signoff's own exit status goes first.
timed = start=$$(date +%s); status=0; $(2) || status=$$?; echo "$(1) took $$(($$(date +%s) - start)) s"; exit $$status

# The wake bench at tt on the schematics, on a netlist with every finger as its own device and on
# one with whole devices, both with the extracted inv_pair's wiring per finger.
projection: $(VENV)/.installed schematics layout
	signoff extract signoff/ota.toml inv_pair
	$(PY) -m cesia.projection --corner tt --wiring --runs build/projection

test: $(VENV)/.installed
	rm -rf build/xschem build/gds
	@$(call timed,tables,$(MAKE) tables)
	$(MAKE) schematics layout
	@$(call timed,unit tests,$(MAKE) unit)
	@$(call timed,proof,$(MAKE) proof)
	status=0; signoff run signoff/ota.toml || status=$$?; \
	echo; $(PY) -m cesia.timing build/signoff/ota/report.json || test $$status -ne 0 || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
