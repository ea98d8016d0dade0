PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bitrim_retime bitrim_driver bitrim_ladder bitrim_ota bitrim_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

clean:
	rm -rf build

# MODULATOR CO-SIMULATION
COSIM_SOURCES := rtl/bitrim_modulator_cosim.v rtl/bitrim_modulator.sv
COSIM_LIBRARY := build/cosim/bitrim_modulator_cosim.so

.PHONY: cosim

all: cosim

cosim: $(COSIM_LIBRARY)

# vlnggen names the library after its first .v argument and refuses to run
# beside an old inputs.h, so the wrapper goes first and the folder starts empty.
$(COSIM_LIBRARY): $(COSIM_SOURCES)
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat $(@D)/vlnggen.log; exit 1; }

# TESTS
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit rules signoff

test: unit rules signoff

unit:
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# MODULATOR TESTBENCHES
.PHONY: logic

logic:
	python3 benches/logic.py build/logic

# MODULATOR FLOW
.PHONY: flow

flow:
	flow/run.sh

# RECORDED RUNS OUTSIDE CI
.PHONY: driver-skew crossings stop-repro stop-trace reading-agreement schematic-run window-dc window-mismatch window-model

reading-agreement: all
	python3 sweeps/reading_agreement.py doc/reading_agreement.txt

# The model bench at vrefl 0.3 V and at vrefl 0, every corner, two runs at a time. The window's
# curves are left in build/window_model/model for doc/plots.py.
window-model: all
	python3 sweeps/window_model.py doc/window_model.txt --runs build/window_model

crossings: all
	python3 sweeps/crossings.py doc/crossings.txt -j 4

# A chain reading cut from a run that stops on a time step too small
NGSPICE_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
stop-repro: cosim
	rm -rf build/stop_repro && mkdir -p build/stop_repro
	sed 's#$$ROOT#$(CURDIR)#' tests/cases/timestep_stop.sp > build/stop_repro/deck.sp
	{ for osdi in $(NGSPICE_KIT)/osdi/*.osdi; do echo "osdi '$$osdi'"; done; \
	  echo "set num_threads=1"; echo "set norefvalue"; echo "setcs sourcepath = ( \$$sourcepath $(NGSPICE_KIT)/models )"; } > build/stop_repro/.spiceinit
	cd build/stop_repro && SPICE_USERINIT_DIR=. ngspice -b deck.sp > deck.log 2>&1; grep -E "too small|^reading =" deck.log

# The same reading with each kit model loaded through sweeps/osdi_trace.c, which prints the
# first Newton iterate of each time point at the retiming flip-flop's qb pull-down from
# 4.9399 us on, and every evaluation that is not finite.
STOP_TRACE := build/stop_trace
stop-trace: cosim
	rm -rf $(STOP_TRACE) && mkdir -p $(STOP_TRACE)/osdi
	sed 's#$$ROOT#$(CURDIR)#' tests/cases/timestep_stop.sp > $(STOP_TRACE)/deck.sp
	for osdi in $(NGSPICE_KIT)/osdi/*.osdi; do \
	  cc -O1 -shared -fPIC -DREAL="\"$$osdi\"" sweeps/osdi_trace.c -o $(STOP_TRACE)/osdi/$$(basename $$osdi) -ldl -lm || exit 1; \
	  echo "osdi '$(CURDIR)/$(STOP_TRACE)/osdi/$$(basename $$osdi)'"; done > $(STOP_TRACE)/.spiceinit
	{ echo "set num_threads=1"; echo "set norefvalue"; echo "setcs sourcepath = ( \$$sourcepath $(NGSPICE_KIT)/models )"; } >> $(STOP_TRACE)/.spiceinit
	cd $(STOP_TRACE) && OSDI_TRACE_FROM=4.9399e-6 OSDI_TRACE_INST=xret.xm28 SPICE_USERINIT_DIR=. ngspice -b deck.sp > deck.log 2>&1; \
	  grep -E "^trace|too small" deck.log

# The output and vrefl's sink current at codes 32, 128 and 224 of a 0.3 V window
window-dc: all
	python3 sweeps/window_dc.py doc/window_dc.txt

# The window's change of trimmed code 128 over mismatch, beside its budget in volts. signoff sim
# exits non-zero when it judges the row missed, so the script reads its verdict from the output,
# and fails on an output without one.
WINDOW_MISMATCH := build/window_mismatch
window-mismatch: all
	rm -rf $(WINDOW_MISMATCH) && mkdir -p $(WINDOW_MISMATCH)
	signoff sim signoff/bitrim.toml trim --corner ss_cold,ff_hot --samples 10 --at vrefl=0.3 -j 4 \
	  --out $(WINDOW_MISMATCH)/trim > $(WINDOW_MISMATCH)/trim.log 2>&1 || true
	python3 sweeps/window_mismatch.py $(WINDOW_MISMATCH)/trim.log $(WINDOW_MISMATCH)/trim/spec/trim \
	  doc/driver_skew_window.txt doc/window_mismatch.txt

driver-skew: netlists layout
	python3 sweeps/driver_skew.py doc/driver_skew.txt; status=$$?; \
	python3 sweeps/driver_skew.py --vrefl 0.3 doc/driver_skew_window.txt && exit $$status

# The chain's whole sign-off run with every cell on its schematic, for the README's
# schematic column. Its verdict is recorded with it, whatever it is.
schematic-run: all
	python3 sweeps/schematic_config.py signoff/bitrim.toml build/schematic/bitrim_schematic.toml
	signoff run build/schematic/bitrim_schematic.toml -v > doc/schematic_run.txt 2>&1; status=$$?; cat doc/schematic_run.txt; exit $$status

# MAIN JOB
CODE ?= 128
TRIM ?= 0
GAIN ?= 0
FINE ?= 0

# The code and the trim words are checked while the Makefile is read, so that a bad one stops
# make before anything is built, even under -n. Only the plain decimal spellings pass.
whole_in = $(if $(and $(filter 1,$(words $($(1)))),$(filter $(shell seq -- $(2) $(3)),$($(1)))),,$(error $(1)=$($(1)) is not a whole number from $(2) to $(3)))
ifneq ($(filter run,$(MAKECMDGOALS)),)
$(call whole_in,CODE,0,255)
$(call whole_in,TRIM,-16,15)
$(call whole_in,GAIN,-64,63)
$(call whole_in,FINE,0,15)
endif

# The second reference rail, 0 V to 0.3 V, as a plain decimal number. A quote would end the
# Python argument below, so it is refused first.
VREFL ?= 0
VREFL_ERROR := VREFL=$(VREFL) is not a decimal number from 0 V to 0.3 V
ifneq ($(filter run,$(MAKECMDGOALS)),)
ifneq ($(findstring ',$(VREFL)),)
$(error $(VREFL_ERROR))
endif
ifneq ($(shell python3 -c 'import re, sys; v = sys.argv[1]; print(int(bool(re.fullmatch(r"[0-9]*\.?[0-9]+", v)) and float(v) <= 0.3))' '$(VREFL)'),1)
$(error $(VREFL_ERROR))
endif
endif

.PHONY: run

run: all
	signoff sim signoff/bitrim.toml dc --corner tt --at code=$(CODE) --at trim=$(TRIM) --at gain=$(GAIN) --at fine=$(FINE) --at vrefl=$(VREFL) --out build/run

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/bitrim_*.tcl))
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

.PHONY: layout

all: layout

layout: $(LAYOUTS)

# Each cell is drawn in a folder of its own, because Magic reads any stale .mag of a
# generated device it finds beside the script in place of drawing it again.
build/gds/%.gds: layout/%.tcl layout/rhigh_layers.py
	rm -rf build/layout/$* && mkdir -p build/layout/$* $(@D)
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1 < /dev/null || { cat $(abspath build/layout/$*)/magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { cat build/layout/$*/magic.log; echo "no GDS from $<"; exit 1; }
	python3 layout/rhigh_layers.py build/layout/$*/$*.gds
	cp build/layout/$*/$*.gds $@

# Committed pictures of the drawn cells
PLOTS := $(DRAWN:%=doc/%.png)

.PHONY: plots

plots: $(PLOTS)

doc/%.png: build/gds/%.gds layout/plot.py
	python3 layout/plot.py $(PDK_ROOT) $< $@

# LU.b and the wide-metal spacing rules, measured by our own script on every drawn cell
rules: layout
	python3 layout/rules.py $(LAYOUTS)

# Start, end and duration of every run of the last whole sign-off run of the chain
.PHONY: run-times

run-times:
	python3 sweeps/run_times.py build/signoff/bitrim/spec doc/run_times.txt
