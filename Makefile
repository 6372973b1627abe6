# ============================================================================
# Makefile   build flow of the ain_esd cells
# ============================================================================

# The kit xschemrc sources the helper scripts of $(PDK), so a PDK value left
# in the environment by another kit makes it fail. It is pinned here.
PDK_ROOT ?= /opt/pdk
PDK       = ihp-sg13g2
export PDK_ROOT PDK

CELLS        = clamp_trigger clamp_driver clamp_bigfet pad_steer pad_secondary
XSCHEMRC     = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC      = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
NETLIST      = build/netlist

.PHONY: netlist layout extracted plots bus-check pad-rc pad-views sweep kit-diode crossings header-sweep supply-step bound stress curves tlp pad-cap zap test signoff check clean
.DELETE_ON_ERROR:
.SECONDARY:

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlist: $(CELLS:%=$(NETLIST)/%.spice)

# $HOME/.xschem is created first because xschem can exit 1 without a netlist
# when it is missing. top_is_subckt takes the port order from the cell symbol.
$(NETLIST)/%.spice: design/%.sch design/%.sym
	mkdir -p $(NETLIST) $$HOME/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(NETLIST) -N $*.spice $<
	test -s $@
	grep -q '^\.subckt $* ' $@
	! grep -q 'sub!' $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

LAYOUT_CELLS   = clamp_trigger clamp_driver clamp_bigfet pad_steer pad_secondary
RESISTOR_CELLS = clamp_trigger clamp_driver pad_steer pad_secondary
MERGED_CELLS   = clamp_bigfet
SLICED_CELLS   = pad_steer
PYTHON_EXE    ?= python3

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# Magic stays at its prompt after a failed script, so stdin is closed and the
# GDS is checked. Each script writes build/mag/CELL.mag and the GDS itself.
# The kit's device generators echo a box report for every device, tens of
# thousands of lines for the BigFET, so Magic's output goes to a log that is
# printed only when the cell fails. Cells with poly resistors get their
# missing implant layers.
build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds build/mag
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1 \
	  && test -s $@ || { cat build/gds/$*.log; echo "magic: $* failed, log above" >&2; rm -f $@; exit 1; }
	@echo "magic: $@ written, log in build/gds/$*.log"
	$(if $(filter $*,$(RESISTOR_CELLS)),$(PYTHON_EXE) layout/resistor_layers.py $@)

# ----------------------------------------------------------------------------
# Extracted netlists with merged fingers and sliced junctions
# ----------------------------------------------------------------------------

extracted: $(MERGED_CELLS:%=build/merged/%.spice) $(SLICED_CELLS:%=build/sliced/%.spice)

# signoff extract writes a cell's configured extracted netlist in place of
# Magic's, so the setting of a merged or sliced cell is emptied here to get
# Magic's own netlist. The other cells have no such entry, which -D refuses.
# signoff/pad_cells.toml lists every drawn cell.
build/extracted/%.spice: build/gds/%.gds $(NETLIST)/%.spice
	rm -f $@
	signoff extract -j 1 $(if $(filter $*,$(MERGED_CELLS)),-D $*_merged=) \
	  $(if $(filter $*,$(SLICED_CELLS)),-D $*_sliced=) signoff/pad_cells.toml $*
	test -s $@

build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.py
	mkdir -p build/merged
	python3 layout/merge_fingers.py $< $@

# The steering units' drains carry amperes, so each is cut into the
# schematic's slices after the merge (architecture, Layout and model).
build/sliced/%.spice: build/extracted/%.spice $(NETLIST)/%.spice layout/slice_junctions.py layout/merge_fingers.py
	mkdir -p build/sliced
	python3 layout/slice_junctions.py $(NETLIST)/$*.spice $< $@

# ----------------------------------------------------------------------------
# Inputs of the sign-off configurations
# ----------------------------------------------------------------------------

# Every target that runs a sign-off configuration needs the netlists, the
# drawn cells, the merged BigFET and the sliced steering cell that they read.
CONFIG_INPUTS = $(CELLS:%=$(NETLIST)/%.spice) $(LAYOUT_CELLS:%=build/gds/%.gds) \
                $(MERGED_CELLS:%=build/merged/%.spice) $(SLICED_CELLS:%=build/sliced/%.spice)

# ----------------------------------------------------------------------------
# Bus resistance against an rc extraction, recorded outside CI
# ----------------------------------------------------------------------------

BUS_CELL ?= clamp_bigfet

bus-check: build/gds/$(BUS_CELL).gds $(NETLIST)/$(BUS_CELL).spice
	signoff extract layout/bus_rc.toml $(BUS_CELL) --to build/rc
	python3 layout/bus_resistance.py build/rc/$(BUS_CELL).spice VDD VSS

# The steering units' wiring per unit, pad side and tap side, against the
# estimate that design/ain_esd.spice carries.
pad-rc: build/gds/pad_steer.gds $(NETLIST)/pad_steer.spice
	signoff extract layout/bus_rc.toml pad_steer --to build/rc
	python3 layout/pad_resistance.py $(NETLIST)/pad_steer.spice build/rc/pad_steer.spice \
	  --source PSOURCE --source NSOURCE --output doc/pad_rc.csv

# ----------------------------------------------------------------------------
# Layout plots
# ----------------------------------------------------------------------------

plots: $(LAYOUT_CELLS:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: build/gds/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# ----------------------------------------------------------------------------
# Length sweep, recorded in doc/
# ----------------------------------------------------------------------------

sweep:
	mkdir -p doc/plots
	python3 model/length_sweep.py

# ----------------------------------------------------------------------------
# High-current I-V of the kit's ESD diodes, recorded in doc/
# ----------------------------------------------------------------------------

# The steering units' junction resistance per perimeter comes from this table.
kit-diode:
	python3 model/kit_diode.py --output doc/kit_diode_iv.csv

# ----------------------------------------------------------------------------
# Corner crossings, recorded in doc/
# ----------------------------------------------------------------------------

CROSSING_JOBS ?= 4

crossings: $(CONFIG_INPUTS)
	python3 bench/crossings.py --jobs $(CROSSING_JOBS)

# ----------------------------------------------------------------------------
# Release against header resistance, recorded in doc/
# ----------------------------------------------------------------------------

# HEADER_CORNERS limits a run to the corners it names, and the record then
# holds only those.
HEADER_CORNERS ?=
HEADER_JOBS    ?= 4

header-sweep: $(CONFIG_INPUTS)
	python3 bench/header_sweep.py --jobs $(HEADER_JOBS) $(HEADER_CORNERS:%=--corner %)

# ----------------------------------------------------------------------------
# Smallest supply step that fires the clamp, recorded in doc/
# ----------------------------------------------------------------------------

STEP_CORNERS ?=
STEP_JOBS    ?= 4

supply-step: $(CONFIG_INPUTS)
	python3 bench/supply_step.py --jobs $(STEP_JOBS) $(STEP_CORNERS:%=--corner %)

# ----------------------------------------------------------------------------
# Charged-rail turn-on bound with an ideal gate, recorded in doc/
# ----------------------------------------------------------------------------

# An analysis only: a behavioural source drives GATE, and no row reads it.
BOUND_JOBS ?= 2

bound: $(CONFIG_INPUTS)
	python3 bench/bound.py --jobs $(BOUND_JOBS)

# ----------------------------------------------------------------------------
# Device stress table, recorded in doc/
# ----------------------------------------------------------------------------

stress: netlist
	python3 bench/stress.py

# ----------------------------------------------------------------------------
# Peak rail curve of the model with transistor points, recorded in doc/
# ----------------------------------------------------------------------------

CURVE_CORNERS = tt,ss_hot

curves: $(CONFIG_INPUTS)
	MODEL_CURVE=1 signoff sim signoff/ain_esd.toml model --corner $(CURVE_CORNERS) --out build/curves -j 2
	python3 model/plot_curves.py build/curves doc/rail_peak_curve.csv doc/plots/rail_peak_curve.png \
	  --corners $(CURVE_CORNERS)

# ----------------------------------------------------------------------------
# TLP I-V of the clamp and the pad, recorded in doc/
# ----------------------------------------------------------------------------

TLP_CORNERS ?= tt ss_cold ss_hot ff_hot ff_cold
TLP_INPUTS   = build/extracted/clamp_trigger.spice build/extracted/clamp_driver.spice \
               build/merged/clamp_bigfet.spice $(NETLIST)/pad_steer.spice $(NETLIST)/pad_secondary.spice

# The plot needs matplotlib, which requirements.txt installs into python3 and
# not into the klayout interpreter that PYTHON_EXE may name.
tlp: $(TLP_INPUTS)
	mkdir -p doc/plots
	python3 model/tlp.py $(TLP_CORNERS:%=--corner %)

# ----------------------------------------------------------------------------
# Added pad capacitance, recorded in the datasheet
# ----------------------------------------------------------------------------

pad-cap: $(CONFIG_INPUTS)
	signoff sim signoff/ain_esd.toml pad_cap --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --at vdd=1.32 \
	  --out build/pad_cap -j 1

# ----------------------------------------------------------------------------
# Extracted pad cells against their schematics, recorded in doc/
# ----------------------------------------------------------------------------

PAD_VIEW_JOBS ?= 2

pad-views: $(CONFIG_INPUTS)
	python3 bench/pad_views.py --jobs $(PAD_VIEW_JOBS)

# ----------------------------------------------------------------------------
# Whole-IP zap, tests and sign-off
# ----------------------------------------------------------------------------

zap: $(CONFIG_INPUTS)
	signoff sim signoff/ain_esd.toml hbm_pad --corner tt

test: netlist
	python3 -m pytest -q tests

CONFIGS = signoff/ain_esd.toml signoff/clamp_core.toml signoff/pad_cells.toml

# Every configuration runs even when an earlier one fails.
signoff: $(CONFIG_INPUTS)
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

clean:
	rm -rf build
