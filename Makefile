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

.PHONY: test unit signoff

test: unit signoff

unit:
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# RECORDED RUNS OUTSIDE CI
.PHONY: driver-skew

driver-skew: netlists
	python3 benches/driver_skew.py build/driver_skew.txt

# MAIN JOB
CODE ?= 128

.PHONY: run

run: all
	signoff sim signoff/bitrim.toml dc --corner tt --at code=$(CODE) --out build/run
