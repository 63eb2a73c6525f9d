# sardriverbuffer

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

XSCHEM   ?= xschem
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS    := sardrv_bias sardrv_pair sardrv_stage2 sardrv_comp sardrv_clamp
NETDIR   := build/netlist
NETLISTS := $(CELLS:%=$(NETDIR)/%.spice)

.PHONY: all netlist clean setup test acquire layout extract layout-png
.DELETE_ON_ERROR:

all: netlist

netlist: $(NETLISTS)

# xschem can exit 0 without writing: the netlist must exist and hold the cell's subckt line;
# bespice_listen_port {} keeps parallel runs from fighting over the rc file's TCP port 2022
$(NETDIR)/%.spice: cells/%.sch | $(NETDIR) $(HOME)/.xschem
	@rm -f $@
	$(XSCHEM) -n -s -q -x --tcl 'set undo_type memory; set bespice_listen_port {}' --rcfile $(XSCHEMRC) \
	  -o $(NETDIR) -N $*.spice $<
	@grep -Eq '^(\*\*)?\.subckt $*( |$$)' $@ 2>/dev/null || \
	  { echo "error: xschem wrote no subckt $* to $@" >&2; rm -f $@; exit 1; }

# created once, before any xschem runs (xschem would create it racily under make -j)
$(HOME)/.xschem $(NETDIR):
	mkdir -p $@

# Python packages of the measurements and their tests
setup: | $(HOME)/.xschem
	python3 -m pip install --quiet -r requirements.txt

# the main job: the duty-cycled acquisition sequence at the typical corner
acquire: netlist setup
	signoff sim signoff/sardriverbuffer.toml acquire --corner tt

# measurement tests, then the whole sign-off of every configuration (on the drawn and extracted core)
test: netlist setup extract
	python3 -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

# the drawn core: Magic writes build/layout/sardrv_core.mag, its device cells and the GDS
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sardrv_core.tcl > build/layout/magic.log 2>&1 || \
	  { tail -20 build/layout/magic.log >&2; exit 1; }
	@grep -q '^sardrv_core: ' build/layout/magic.log || { tail -20 build/layout/magic.log >&2; exit 1; }
	@test -s build/layout/sardrv_core.gds

# the netlist that the benches simulate: Magic's flat extraction with each device's fingers merged
extract: layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl > extract.log 2>&1 || \
	  { tail -20 extract.log >&2; exit 1; }
	@grep -q '^\.subckt sardrv_core_flat ' build/layout/sardrv_core_merged.spice || { tail -20 build/layout/extract.log >&2; exit 1; }
	mkdir -p build/extracted
	python3 layout/merge_fingers.py build/layout/sardrv_core_merged.spice build/extracted/sardrv_core.spice

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/sardrv_core.gds doc/layout.png

clean:
	rm -rf build
