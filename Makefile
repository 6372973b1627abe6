# ============================================================================
# Makefile   build flow of the ain_esd cells
# ============================================================================

# The kit xschemrc sources the helper scripts of $(PDK), so a PDK value left
# in the environment by another kit makes it fail. It is pinned here.
PDK_ROOT ?= /opt/pdk
PDK       = ihp-sg13g2
export PDK_ROOT PDK

CELLS        = clamp_trigger clamp_driver clamp_bigfet pad_steer pad_secondary
LAYOUT_CELLS = clamp_bigfet
XSCHEMRC     = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC      = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
NETLIST      = build/netlist

.PHONY: netlist layout plots bus-check sweep zap test signoff check clean
.DELETE_ON_ERROR:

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

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# Each script writes build/mag/CELL.mag and build/gds/CELL.gds itself.
build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds build/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $<
	test -s $@

# Magic's netlist comes from signoff, with a configuration that does not set
# extracted for the cell, so make only reports a missing or stale one.
build/extracted/%.spice: build/gds/%.gds
	@echo "make: $@ is missing or older than $<; run signoff extract CONFIG $*" >&2
	@exit 1

build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.py
	python3 layout/merge_fingers.py $< $@

# Supply wiring resistance of one cell from an rc extraction. RC_CONFIG
# names a configuration that sets parasitics = "rc" for BUS_CELL, which no
# configuration of the project does, so the target stays out of CI.
BUS_CELL ?= clamp_bigfet

bus-check:
	test -n "$(RC_CONFIG)"
	signoff extract $(RC_CONFIG) $(BUS_CELL) --to build/rc
	python3 layout/bus_resistance.py build/rc/$(BUS_CELL).spice VDD VSS

plots: doc/plots/clamp_bigfet_layout.png

doc/plots/%_layout.png: build/gds/%.gds layout/plot_layout.py
	$${PYTHON_EXE:-python3} layout/plot_layout.py $< $@

# ----------------------------------------------------------------------------
# Length sweep, recorded in doc/
# ----------------------------------------------------------------------------

sweep:
	mkdir -p doc/plots
	python3 model/length_sweep.py

# ----------------------------------------------------------------------------
# Whole-IP zap, tests and sign-off
# ----------------------------------------------------------------------------

zap: netlist
	signoff sim signoff/ain_esd.toml hbm_pad --corner tt

test: netlist
	python3 -m pytest -q tests

signoff: netlist
	signoff run signoff/ain_esd.toml

check: test signoff

clean:
	rm -rf build
