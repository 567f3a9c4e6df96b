# Verilog-A model of the mixer

MODEL_OUT := build/model

.PHONY: model

model: $(MODEL_OUT)/mixer.osdi

# The old library is removed first, so that a failed compile leaves none behind.
$(MODEL_OUT)/mixer.osdi: model/mixer.va
	@command -v openvaf >/dev/null || { echo "model: openvaf is not on PATH"; exit 1; }
	@mkdir -p $(MODEL_OUT)
	rm -f $@
	openvaf model/mixer.va -o $@
	@test -f $@ || { echo "model: openvaf wrote no $@"; exit 1; }

# model bench: block runs at one corner, then the model's figures
.PHONY: model-bench model-band datasheet-figures

model-bench: logic gds
	@echo "make: model bench at $(CORNER), block runs and the model's sweep, about half a minute"
	signoff sim $(CONFIG) model --corner $(CORNER)

# transistor gain at 8 and 16 GHz IF at tt, outside CI, for doc/model.md
model-band: logic gds
	@echo "make: convert_fixed at 8 and 16 GHz IF at tt, about 3 min each"
	signoff sim model/transistor_band.toml convert_fixed_if8 --corner tt --at rf_hz=38e9 --out build/model_band/if8
	signoff sim model/transistor_band.toml convert_fixed_if16 --corner tt --at rf_hz=46e9 --out build/model_band/if16

# datasheet figures from a finished `make signoff` run; RUN names it and
# POINTS holds the transistor points IF_GHZ:GAIN_DB at tt from model-band.
# The band map runs the model at each of BAND_CORNERS with that corner's
# parameters, beside the run's convert and band_edge gains.
RUN ?=
POINTS ?=
SIGNOFF_RUN ?= build/signoff/dowqcal/spec
BAND_CORNERS ?= tt slow_hot

datasheet-figures:
	@test -n "$(RUN)" || { echo "make: set RUN to the name of the run, such as RUN='CI run of 1234abc'"; exit 1; }
	$(PYTHON) -m measure.figures --run "$(RUN)" --values $(SIGNOFF_RUN)/values.csv \
		--parameters $(SIGNOFF_RUN)/model/tt/parameters.json \
		$(foreach corner,$(BAND_CORNERS),--band $(corner)=$(SIGNOFF_RUN)/model/$(corner)/parameters.json) \
		$(foreach point,$(POINTS),--transistor $(point)) --transistor-run "make model-band" --out doc/figures
