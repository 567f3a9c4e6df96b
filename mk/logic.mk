# sar logic for d_cosim

LOGIC_BUILD := build/logic
LOGIC_LIBRARY := $(LOGIC_BUILD)/sar_cosim.so
LOGIC_SOURCES := rtl/sar_cosim.sv rtl/sar.sv
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen

.PHONY: logic
logic: $(LOGIC_LIBRARY)

# vlnggen names its output after the first source that ends in .v and writes
# a bare ".so" otherwise, so the wrapper goes in through a link of that name.
# Its failures still leave ngspice with status 0, so the library is removed
# first and tested for afterwards.
$(LOGIC_LIBRARY): $(LOGIC_SOURCES) mk/logic.mk
	@echo "logic: verilating $(LOGIC_SOURCES) into $@"
	rm -rf $@ $(LOGIC_BUILD)/sar_cosim_obj_dir
	mkdir -p $(LOGIC_BUILD)
	ln -sfn $(abspath rtl/sar_cosim.sv) $(LOGIC_BUILD)/sar_cosim.v
	cd $(LOGIC_BUILD) && ngspice -b $(VLNGGEN) -- -sv -Wall --top-module sar_cosim \
		sar_cosim.v $(abspath rtl/sar.sv) > vlnggen.log 2>&1
	@test -s $@ || { tail -20 $(LOGIC_BUILD)/vlnggen.log; echo "logic: vlnggen made no $@"; exit 1; }
	@echo "logic: built $@"

# self-checking bench in Verilator and reset test in Icarus
LOGIC_PYTHON := $(or $(PYTHON),python3)

.PHONY: logic-bench logic-reset
logic-bench:
	$(LOGIC_PYTHON) -m measure.logic bench --out build/logic_bench

logic-reset:
	$(LOGIC_PYTHON) -m measure.logic reset --out build/logic_reset
