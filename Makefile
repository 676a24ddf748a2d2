# Radial-trip build and checks

PYTHON := /usr/bin/python3
# KLayout's Python, for the layout script and its plot
LAYOUT_PYTHON = $(or $(PYTHON_EXE),$(error PYTHON_EXE must name a Python with the klayout module))
SIGNOFF := signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all function test gds merged lvs-klayout ci-cost model layout-plot crossings stress offset-share flow delay-sweep input-sweep plots clean model-decisions model-temperature

all: build/ctrl_cosim.vvp function

# controller for the d_cosim benches
build/ctrl_cosim.vvp: rtl/ctrl.sv rtl/ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# whole circuit at typical
function: build/ctrl_cosim.vvp
	$(SIGNOFF) sim signoff/radial_trip.toml function --corner tt

# Verilog-A model; the model bench compiles its own copy into each run folder
model: build/model/radial_trip.osdi

build/model/radial_trip.osdi: model/radial_trip.va
	mkdir -p build/model
	openvaf $< -o $@

test: build/ctrl_cosim.vvp merged build/model/radial_trip.osdi lvs-klayout
	$(PYTHON) -m pytest -q
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# pre12 layout; the script writes the GDS before it judges its own rule figures.
# The kit's PCell library writes preprocessed modules into the temporary folder and
# deletes them after loading, so two builds at once each get a folder of their own.
gds:
	rm -f build/gds/pre12.gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(LAYOUT_PYTHON) layout/pre12.py build/gds/pre12.gds; \
	  status=$$?; rm -rf $$tmp; exit $$status

# pre12 as the whole-circuit benches simulate it: Magic's extraction with the fingers of
# each device merged into one multi-finger device, every capacitor kept
merged: gds
	rm -f build/extracted/pre12.spice build/merged/pre12.spice
	$(SIGNOFF) extract signoff/pre12.toml pre12
	$(PYTHON) layout/merge_fingers.py build/extracted/pre12.spice build/merged/pre12.spice

# CPU time of the last signoff runs, bench by bench; AGAINST=folders adds an older run's
# cost, the ratio and every row's figures side by side
CI_COST_RUNS ?= build/signoff/pre12 build/signoff/radial_trip

ci-cost:
	$(PYTHON) radial_trip/ci_cost.py $(CI_COST_RUNS) $(if $(AGAINST),--against $(AGAINST))

# Drawn cells through the kit's own KLayout LVS. The schematic side is written from
# circuits/ into build/lvs-klayout/<cell>.cdl, with the taps and tied-off dummies of the layout.
CELLS ?= pre12

lvs-klayout: gds
	for cell in $(CELLS); do \
	  $(LAYOUT_PYTHON) layout/lvs_klayout.py $$cell build/gds/$$cell.gds circuits/*.spice --out build/lvs-klayout || exit 1; \
	done

# Sweeps outside CI. Each run's output is kept under runs/, a failed one too, so
# the recipes go on past a missed row and record its exit status.
CROSSINGS := crossings/radial_trip_crossings.toml
ANALOG_CROSSINGS := ss_hot_lowres,ff_cold_highres,ss_cold_lowres,ff_hot_lowsupply
CROSSING_BENCHES := swap margins startup hyst_mid hyst_codes cmloop delay
JOBS ?= 3

crossings: build/ctrl_cosim.vvp gds
	mkdir -p runs/crossings
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $(ANALOG_CROSSINGS) -j $(JOBS) --out build/signoff/crossings.$$bench \
	    $$(test $$bench = margins && echo --schematic) \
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

# The same deck again with the hv cards' safe-operating-area check on (SWSOA=1), whose
# warnings benches/soa_record.py counts device by device.
STRESS_RUN := build/signoff/radial_trip.sim.stress/spec/stress

stress: build/ctrl_cosim.vvp merged
	mkdir -p runs/stress
	for corner in ff_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/radial_trip.toml stress --corner $$corner > runs/stress/$$corner.txt 2>&1; \
	  echo "exit status $$?" >> runs/stress/$$corner.txt; \
	  grep '^#' $(STRESS_RUN)/$$corner/post.log >> runs/stress/$$corner.txt; \
	  echo "# safe-operating-area warnings of the kit's hv model cards (SWSOA=1)" >> runs/stress/$$corner.txt; \
	  sed '/^\.option seed=/a .param SWSOA=1' $(STRESS_RUN)/$$corner/run.sp > $(STRESS_RUN)/$$corner/soa.sp; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(STRESS_RUN)/$$corner/; \
	  (cd $(STRESS_RUN)/$$corner && PDK=ihp-sg13g2 ngspice -b soa.sp 2>&1) | $(PYTHON) benches/soa_record.py \
	    >> runs/stress/$$corner.txt 2>&1; \
	  echo "exit status $$?" >> runs/stress/$$corner.txt; \
	done

# each matched pair's share of the code-00 offset at tt, schematic
offset-share:
	mkdir -p runs/offset-share
	echo "made by make offset-share" > runs/offset-share/tt.txt
	$(PYTHON) benches/offset_share.py --corner tt --jobs 3 --out build/offset-share \
	  >> runs/offset-share/tt.txt 2>&1; \
	  echo "exit status $$?" >> runs/offset-share/tt.txt

# controller through the stock OpenROAD flow, routed and reported
flow:
	mkdir -p runs/flow
	echo "made by make flow" > runs/flow/ctrl.txt
	flow/run_flow.sh build/flow >> runs/flow/ctrl.txt 2>&1; \
	  status=$$?; echo "exit status $$status" >> runs/flow/ctrl.txt; exit $$status

# delay against overdrive at three common modes, tt and ss_hot, pre12 extracted
SWEEP := sweeps/radial_trip_delay.toml
SWEEP_BENCHES := delay_sweep_low delay_sweep_mid delay_sweep_high

delay-sweep: gds
	mkdir -p runs/delay-sweep
	$(SIGNOFF) sim $(SWEEP) $(SWEEP_BENCHES) --corner tt,ss_hot -j $(JOBS) --out build/signoff/delay-sweep \
	  > runs/delay-sweep/signoff.txt 2>&1; \
	  echo "exit status $$?" >> runs/delay-sweep/signoff.txt
	echo "made by make delay-sweep" > runs/delay-sweep/delay.txt
	$(PYTHON) benches/delay_sweep_table.py build/signoff/delay-sweep >> runs/delay-sweep/delay.txt 2>&1; \
	  echo "exit status $$?" >> runs/delay-sweep/delay.txt

# supply current against input common mode, and the input pairs' g_m against tail current
INPUT := sweeps/radial_trip_input.toml
INPUT_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

input-sweep: gds build/ctrl_cosim.vvp
	mkdir -p runs/input-sweep
	$(SIGNOFF) sim $(INPUT) gm_pairs iq_cm --corner $(INPUT_CORNERS) -j $(JOBS) --out build/signoff/input-sweep \
	  > runs/input-sweep/signoff.txt 2>&1; \
	  echo "exit status $$?" >> runs/input-sweep/signoff.txt
	echo "made by make input-sweep: supply current against input common mode, pre12 extracted" \
	  > runs/input-sweep/iq.txt
	status=0; for corner in $$(echo $(INPUT_CORNERS) | tr , ' '); do \
	  echo "# $$corner" >> runs/input-sweep/iq.txt; \
	  grep -a '^# cm_v' build/signoff/input-sweep/spec/iq_cm/$$corner/run.log >> runs/input-sweep/iq.txt \
	    || status=1; \
	done; echo "exit status $$status" >> runs/input-sweep/iq.txt

clean:
	rm -rf build

# datasheet plots from the last make test, runs/delay-sweep, runs/input-sweep and runs/model
OFFSET_RUN ?= build/signoff/radial_trip/spec/offset

plots:
	$(PYTHON) doc/plots.py --offset-run $(OFFSET_RUN)

layout-plot: gds
	$(LAYOUT_PYTHON) doc/layout_plot.py build/gds/pre12.gds doc/pre12_layout.png

# Long records on the Verilog-A model, outside CI. Each first runs the model bench for
# its fit, with pre12 extracted, and keeps that bench's output beside its own.
TEMPERATURE := crossings/radial_trip_temperature.toml
TEMPERATURE_CORNERS := tt_m40,tt_0,tt_27,tt_65,tt_105

model-decisions: gds build/model/radial_trip.osdi
	mkdir -p runs/model
	echo "made by make model-decisions: 10000 random decisions on the Verilog-A model," \
	  "fitted by the model bench at tt (pre12 extracted, run build/signoff/model-decisions)" \
	  > runs/model/decisions.txt
	$(SIGNOFF) sim signoff/radial_trip.toml model --corner tt --out build/signoff/model-decisions \
	  >> runs/model/decisions.txt 2>&1; \
	  echo "model bench exit status $$?" >> runs/model/decisions.txt
	$(PYTHON) benches/model_decisions.py build/signoff/model-decisions/spec/model/tt \
	  --out build/model/decisions >> runs/model/decisions.txt 2>&1; \
	  echo "exit status $$?" >> runs/model/decisions.txt

model-temperature: gds build/model/radial_trip.osdi
	mkdir -p runs/model
	echo "made by make model-temperature: hysteresis of the Verilog-A model, each point fitted" \
	  "by the model bench at its own temperature, tt process, 3.3 V (pre12 extracted," \
	  "run build/signoff/model-temperature)" > runs/model/temperature.txt
	$(SIGNOFF) sim $(TEMPERATURE) model --corner $(TEMPERATURE_CORNERS) -j $(JOBS) \
	  --out build/signoff/model-temperature >> runs/model/temperature.txt 2>&1; \
	  echo "model bench exit status $$?" >> runs/model/temperature.txt
	$(PYTHON) benches/model_temperature.py $(TEMPERATURE) build/signoff/model-temperature \
	  runs/model/hysteresis_temperature.csv >> runs/model/temperature.txt 2>&1; \
	  echo "exit status $$?" >> runs/model/temperature.txt
