# dowqcal

CONFIG := signoff/dowqcal.toml
CORNER ?= tt
PYTHON ?= python3

# Benches of signoff/dowqcal.toml; each runs alone at one corner with
# `make BENCH CORNER=slow_hot`. SAMPLES=0 skips the mismatch samples of a row.
# Benches that hold mixer_core, replica or if_buffer simulate their extracted layouts, so
# they draw them first; those that hold the search logic build it first.
DRAWN_BENCHES := convert startup convert_fixed band_edge isolation calibrate port_impedance \
	core_gain core_pole buffer_rout bias_levels replica_match
LOGIC_BENCHES := convert startup calibrate logic_cosim
BENCHES := $(DRAWN_BENCHES) \
	dac_compliance dac_settle \
	comparator_trip comparator_kickback comparator_decision comparator_offset \
	trim_offset \
	logic_cosim
SAMPLE_OPTION := $(if $(SAMPLES),--samples $(SAMPLES),)

include mk/logic.mk
include mk/crossings.mk
include mk/layout.mk
include mk/flow.mk
include mk/model.mk
include mk/ringdown.mk

.PHONY: all test lint signoff clean $(BENCHES)

all: logic

test: logic lint
	$(PYTHON) -m pytest -q tests

lint:
	verilator --lint-only -Wall rtl/sar.sv

# rough minutes of one run on one core, with the extracted core
MINUTES_convert := 9
MINUTES_startup := 3
MINUTES_convert_fixed := 4
MINUTES_band_edge := 4
MINUTES_isolation := 60 (20 samples of 3)
MINUTES_calibrate := 6

$(DRAWN_BENCHES): gds
$(LOGIC_BENCHES): logic

$(BENCHES):
	@echo "make: $@ at $(CORNER), about $(or $(MINUTES_$@),1) min of simulation; signoff prints its figures at the end"
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(SAMPLE_OPTION)

signoff: logic gds
	signoff run $(CONFIG)

clean:
	rm -rf build
