# sardriverbuffer

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

XSCHEM   ?= xschem
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS    := sardrv_bias sardrv_pair sardrv_stage2 sardrv_comp sardrv_clamp
NETDIR   := build/netlist
NETLISTS := $(CELLS:%=$(NETDIR)/%.spice)

comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: all netlist clean setup test acquire layout extract layout-png op-table plots noise-plot datasheet sar-record psrr-spectra blind-window hold-record model model-cards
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

# the main job: the duty-cycled acquisition sequence at the typical corner, on the extracted core with the
# model loaded, as signoff/sardriverbuffer.toml simulates it
acquire: netlist setup extract model
	signoff sim signoff/sardriverbuffer.toml acquire --corner tt

# the Verilog-A model, compiled by OpenVAF; every signoff run loads it ([spice] osdi)
OPENVAF  ?= openvaf
model: build/model/sardriverbuffer.osdi

build/model/sardriverbuffer.osdi: model/sardriverbuffer.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

# the model's cards: the model bench at each corner on the extracted core, its card copied to model/cards/;
# the bench writes the card only once every simulation and measurement has succeeded (a missed row still
# makes signoff sim exit non-zero, and does not stop the cards)
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
model-cards: model netlist extract
	rm -rf build/model-cards
	mkdir -p model/cards
	for c in $(MODEL_CORNERS); do \
	  signoff sim signoff/sardriverbuffer.toml model --corner $$c --samples 0 --out build/model-cards/$$c; \
	  cp build/model-cards/$$c/spec/model/$$c/sardrv_model.spice model/cards/$$c.spice || exit 1; \
	done

# measurement tests, then the whole sign-off of every configuration (on the drawn and extracted core)
test: netlist setup extract model
	@echo "== signoff/pending: what is not met or not built yet =="; \
	  if [ -s signoff/pending ]; then cat signoff/pending; else echo "(nothing: every row is met and every part built)"; fi
	python3 -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

# the drawn core: Magic writes build/layout/sardrv_core.mag, its device cells and the GDS; then the macro
# round it: build/layout/sardriverbuffer.mag, .gds and its LEF abstract .lef (and the core's LEF, which the
# macro's script reads)
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sardrv_core.tcl > build/layout/magic.log 2>&1 || \
	  { tail -20 build/layout/magic.log >&2; exit 1; }
	@grep -q '^sardrv_core: ' build/layout/magic.log || { tail -20 build/layout/magic.log >&2; exit 1; }
	@test -s build/layout/sardrv_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sardriverbuffer.tcl > build/layout/macro.log 2>&1 || \
	  { tail -20 build/layout/macro.log >&2; exit 1; }
	@grep -q '^sardriverbuffer: ' build/layout/macro.log || { tail -20 build/layout/macro.log >&2; exit 1; }
	@test -s build/layout/sardriverbuffer.gds && test -s build/layout/sardriverbuffer.lef

# the netlist that the benches simulate: Magic's flat extraction with each device's fingers merged
extract: layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl > extract.log 2>&1 || \
	  { tail -20 extract.log >&2; exit 1; }
	@grep -q '^\.subckt sardrv_core_flat ' build/layout/sardrv_core_merged.spice || { tail -20 build/layout/extract.log >&2; exit 1; }
	mkdir -p build/extracted
	python3 layout/merge_fingers.py build/layout/sardrv_core_merged.spice build/extracted/sardrv_core.spice

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/sardriverbuffer.gds doc/layout.png

# every transistor's region at the two extreme corners, IN = 1.0 and 1.3 V, on the schematic (the extracted
# netlist has no device names): doc/operating-points.md (generated; committed with this rule)
OP_CORNERS := ss_cold ff_hot
op-table: netlist extract
	rm -rf build/op
	for c in $(OP_CORNERS); do \
	  signoff sim signoff/sardriverbuffer.toml op --corner $$c --schematic --out build/op/$$c || exit 1; \
	done
	{ echo "# Operating points"; echo; \
	  echo "Generated by \`make op-table\` (benches/op.spice through signoff sim on the schematic of sardrv_core,"; \
	  echo "read by meas/op.py) on commit $$(git rev-parse --short HEAD). Do not edit: run the rule again."; \
	  for c in $(OP_CORNERS); do python3 -m meas.op build/op/$$c/spec/op/$$c/run.log --title "$$c, schematic," || exit 1; done; \
	} > doc/operating-points.md

# The long SAR record on the model at every corner (5000 acquisitions each), and its first 500 on the
# extracted core at tt; one run a corner, in parallel under make -j. A failed run is written into the page.
# The page is written aside and moved in, so that the commit it names is not marked changed by the page itself.
RECORD_CORNERS := tt ss_cold ss_hot ff_hot
SAR_RUNS := $(RECORD_CORNERS:%=build/records/sar/%.run) build/records/sar/check.run
sar-record: model netlist extract setup
	rm -rf build/records/sar
	-$(MAKE) -k $(SAR_RUNS)
	python3 -m records.report sar build/records/sar $(RECORD_CORNERS) > build/records/sar-record.md
	mv build/records/sar-record.md doc/sar-record.md

build/records/sar/check.run:
	mkdir -p $(@D)
	signoff sim signoff/sardriverbuffer.toml sar_check --corner tt --out build/records/sar/check > $@ 2>&1

build/records/sar/%.run:
	mkdir -p $(@D)
	signoff sim signoff/sardriverbuffer.toml sar_record --corner $* --out build/records/sar/$* > $@ 2>&1

# PSRR spectra of the model and the extracted core at every corner, in parallel under make -j
PSRR_RUNS := $(RECORD_CORNERS:%=build/records/psrr/%.run)
psrr-spectra: model netlist extract setup
	rm -rf build/records/psrr
	-$(MAKE) -k $(PSRR_RUNS)
	python3 -m records.report psrr build/records/psrr $(RECORD_CORNERS) > build/records/psrr-spectra.md
	mv build/records/psrr-spectra.md doc/psrr-spectra.md

build/records/psrr/%.run:
	mkdir -p $(@D)
	signoff sim signoff/sardriverbuffer.toml psrr_spectra --corner $* --out build/records/psrr/$* > $@ 2>&1

# the datasheet's plots: loop, step, PSRR, wake-up, noise and the SAR interface's timing (skew and gate
# benches) at every corner on the extracted core, into
# build/plots/spec/BENCH/CORNER; doc/plots.py draws tt and the worst corner of each into doc/*.png
PLOTS := build/plots
PLOT_CORNERS := tt,ss_cold,ss_hot,ff_hot

# The model's PSRR curve comes from the PSRR spectra record (make psrr-spectra) at tt, IN = 1.15 V
MODEL_PSRR := build/records/psrr/tt/spec/psrr_spectra/tt/psrr_model_1.15.txt

plots: netlist extract
	@test -s $(MODEL_PSRR) || { echo "plots: no $(MODEL_PSRR): run make psrr-spectra first" >&2; exit 1; }
	signoff sim signoff/sardriverbuffer.toml loop step psrr wake noise skew gate --corner $(PLOT_CORNERS) --samples 0 -j 2 --out $(PLOTS)
	python3 doc/plots.py $(PLOTS)/spec --commit $$(git rev-parse --short HEAD) --out doc --model-psrr $(MODEL_PSRR) --model-label "model (make psrr-spectra), tt, IN = 1.15 V"

# the noise density plot alone (doc/noise.png), a few seconds
noise-plot: netlist extract
	signoff sim signoff/sardriverbuffer.toml noise --corner $(PLOT_CORNERS) --samples 0 -j 2 --out $(PLOTS)-noise
	python3 doc/plots.py $(PLOTS)-noise/spec --commit $$(git rev-parse --short HEAD) --out doc --only noise

# the datasheet's generated tables, from a whole signoff run (RUN, made on RUN_COMMIT) and the op bench
# on the schematic at every corner; only the blocks between the markers in doc/datasheet.md are rewritten
RUN ?= build/signoff/sardriverbuffer
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
DATASHEET := build/datasheet

datasheet: netlist extract
	signoff sim signoff/sardriverbuffer.toml op --corner $(PLOT_CORNERS) --samples 0 --schematic -j 2 --out $(DATASHEET)/op
	python3 doc/datasheet_tables.py --run $(RUN) --commit $(RUN_COMMIT) --op $(DATASHEET)/op/spec \
	  --here $$(git rev-parse --short HEAD) doc/datasheet.md

# the blind window: the blind bench at every corner, one after the other, on the extracted core, then
# doc/blind-window.md and its plot (generated; committed with this rule). A corner whose run fails is
# recorded so in the table, and the rule then fails. The commit it names carries "-modified" when the
# sources differ from it.
BLIND_CORNERS := tt ss_cold ss_hot ff_hot
blind-window: netlist extract setup
	rm -rf build/blind
	failed=""; for c in $(BLIND_CORNERS); do \
	  signoff sim signoff/sardriverbuffer.toml blind --corner $$c --samples 0 --out build/blind/$$c || failed="$$failed $$c"; \
	done; \
	commit=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':(exclude)doc/blind-window.*' || echo "-modified"); \
	python3 -m meas.blind_doc --commit $$commit --plot doc/blind-window.png \
	  $(foreach c,$(BLIND_CORNERS),$(c)=build/blind/$(c)/spec/blind/$(c)/blind.json) > doc/blind-window.md.new && \
	mv doc/blind-window.md.new doc/blind-window.md; \
	test -z "$$failed" || { echo "blind-window: no record at$$failed" >&2; exit 1; }


# the held sample's droop through the SAR's gate: the hold bench at every corner and crossing on the extracted
# core, two runs at a time, then doc/hold.md (generated; committed with this rule). A corner whose run fails is
# recorded so in the page, and the rule then fails. The commit it names carries "-modified" when the sources
# differ from it.
HOLD_CORNERS := tt ss_cold ss_hot ff_hot
HOLD_CROSSINGS := fs_hot fs_hot_high fs_cold sf_hot sf_cold ff_hot_low ff_hot_slow_passives ss_hot_fast_passives
hold-record: netlist extract model setup
	rm -rf build/hold
	failed=""; \
	signoff sim signoff/sardriverbuffer.toml hold --corner $(subst $(space),$(comma),$(HOLD_CORNERS)) --samples 0 -j 2 \
	  --out build/hold/corners || failed="$$failed corners"; \
	signoff sim signoff/sardriverbuffer_crossings.toml hold --corner $(subst $(space),$(comma),$(HOLD_CROSSINGS)) --samples 0 -j 2 \
	  --out build/hold/crossings || failed="$$failed crossings"; \
	commit=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':(exclude)doc/hold.md' || echo "-modified"); \
	python3 -m meas.hold_doc --commit $$commit --config signoff/sardriverbuffer.toml --config signoff/sardriverbuffer_crossings.toml \
	  $(foreach c,$(HOLD_CORNERS),$(c)=build/hold/corners/spec/hold/$(c)/hold.json) \
	  $(foreach c,$(HOLD_CROSSINGS),$(c)=build/hold/crossings/spec/hold/$(c)/hold.json) > doc/hold.md.new && \
	mv doc/hold.md.new doc/hold.md; \
	missing=$$(for c in $(HOLD_CORNERS); do test -s build/hold/corners/spec/hold/$$c/hold.json || echo $$c; done; \
	  for c in $(HOLD_CROSSINGS); do test -s build/hold/crossings/spec/hold/$$c/hold.json || echo $$c; done); \
	test -z "$$failed$$missing" || { echo "hold-record: failed run of the$$failed; no record at" $$missing >&2; exit 1; }

clean:
	rm -rf build
