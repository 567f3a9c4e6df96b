# layout of the mixer core, the replica and the IF buffer

# $(PYTHON_EXE) is the Python that has the klayout module. The GDS files go to
# build/gds/ and are never committed; `make gds` draws all three every time, in seconds.
LAYOUT_OUT := build/gds

.PHONY: gds layout-figure

gds:
	@test -n "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE is not set; it names the Python that has the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/core.py --out $(LAYOUT_OUT)
	$(PYTHON_EXE) layout/if_buffer.py --out $(LAYOUT_OUT)

layout-figure: gds
	$(PYTHON_EXE) layout/plot.py --gds $(LAYOUT_OUT)/mixer_core.gds --out doc/figures/core_layout.png --script layout/core.py
	$(PYTHON_EXE) layout/plot.py --gds $(LAYOUT_OUT)/if_buffer.gds --out doc/figures/buffer_layout.png --script layout/if_buffer.py

# benches of the drawn blocks alone, on the extracted netlists
CORE_CONFIG := signoff/core.toml
CORE_BENCHES := core_feedthrough replica_drop buffer_alone wiring

.PHONY: $(CORE_BENCHES)

$(CORE_BENCHES): gds
	@echo "make: $@ at $(CORNER) on the extracted cell, well under a minute"
	signoff sim $(CORE_CONFIG) $@ --corner $(CORNER)
