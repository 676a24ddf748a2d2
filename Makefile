# Radial-trip build and checks

PYTHON := /usr/bin/python3
SIGNOFF := signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all function test crossings stress plots clean

all: build/ctrl_cosim.vvp function

# controller for the d_cosim benches
build/ctrl_cosim.vvp: rtl/ctrl.sv rtl/ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# whole circuit at typical
function: build/ctrl_cosim.vvp
	$(SIGNOFF) sim signoff/radial_trip.toml function --corner tt

test: build/ctrl_cosim.vvp
	$(PYTHON) -m pytest -q
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# Sweeps outside CI. Each run's output is kept under runs/, a failed one too, so
# the recipes go on past a missed row and record its exit status.
CROSSINGS := crossings/radial_trip_crossings.toml
ANALOG_CROSSINGS := ss_hot_lowres,ff_cold_highres,ss_cold_lowres,ff_hot_lowsupply
CROSSING_BENCHES := swap margins startup hyst_mid cmloop delay

crossings: build/ctrl_cosim.vvp
	mkdir -p runs/crossings
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $(ANALOG_CROSSINGS) --out build/signoff/crossings.$$bench \
	    > runs/crossings/$$bench.txt 2>&1; \
	  echo "exit status $$?" >> runs/crossings/$$bench.txt; \
	done
	for corner in $$(echo $(ANALOG_CROSSINGS) | tr , ' '); do \
	  echo "# $$corner" >> runs/crossings/margins.txt; \
	  grep -a '^# ' build/signoff/crossings.margins/spec/margins/$$corner/run.log >> runs/crossings/margins.txt; \
	done
	$(SIGNOFF) sim $(CROSSINGS) lshift --corner sf_cold_lowlogic --out build/signoff/crossings.lshift \
	  > runs/crossings/lshift.txt 2>&1; \
	  echo "exit status $$?" >> runs/crossings/lshift.txt

stress: build/ctrl_cosim.vvp
	mkdir -p runs/stress
	for corner in ff_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/radial_trip.toml stress --corner $$corner > runs/stress/$$corner.txt 2>&1; \
	  echo "exit status $$?" >> runs/stress/$$corner.txt; \
	  grep '^#' build/signoff/radial_trip.sim.stress/spec/stress/$$corner/post.log \
	    >> runs/stress/$$corner.txt; \
	done

clean:
	rm -rf build

# datasheet plots from the last make test
plots:
	$(PYTHON) doc/plots.py
