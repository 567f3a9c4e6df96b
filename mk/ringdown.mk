# Common-mode ring-down of the inputs, outside CI

RINGDOWN_CONFIG := ringdown/ringdown.toml
RINGDOWN_OUT := build/ringdown
RINGDOWN_CORNERS ?= tt slow_cold
RINGDOWN_INDUCTANCES ?= 0.5n 1n 2.2n 3.9n
RINGDOWN_MODES ?= idle converting
RINGDOWN_JOBS ?= 4
RINGDOWN_SPACE := $(subst ,, )
RINGDOWN_CASES := $(foreach corner,$(RINGDOWN_CORNERS),$(foreach inductance,$(RINGDOWN_INDUCTANCES),\
	$(foreach mode,$(RINGDOWN_MODES),$(corner)-$(inductance)-$(mode))))

# rough minutes of one case on one core; a converting case runs twice
RINGDOWN_MINUTES_idle := 3
RINGDOWN_MINUTES_converting := 7
RINGDOWN_MINUTES := $(foreach case,$(RINGDOWN_CASES),$(RINGDOWN_MINUTES_$(lastword $(subst -, ,$(case)))))

.PHONY: cm-ringdown

# Every case runs again each time, so the table never mixes two designs.
cm-ringdown: gds logic
	@echo "make: cm-ringdown, $(words $(RINGDOWN_CASES)) cases of common_mode_kick at $(RINGDOWN_CORNERS)," \
		"$(RINGDOWN_JOBS) runs at once, about $(RINGDOWN_MINUTES_idle) min an idle case and" \
		"$(RINGDOWN_MINUTES_converting) min a converting one on one core each," \
		"about $$(( ($(subst $(RINGDOWN_SPACE),+,$(strip $(RINGDOWN_MINUTES))) + $(RINGDOWN_JOBS) - 1) / $(RINGDOWN_JOBS) )) min in all"
	rm -rf $(RINGDOWN_OUT)
	mkdir -p $(RINGDOWN_OUT)
	$(MAKE) --no-print-directory -j $(RINGDOWN_JOBS) $(RINGDOWN_CASES:%=$(RINGDOWN_OUT)/%.status)
	$(PYTHON) -m measure.ringdown table --out $(RINGDOWN_OUT) --corners $(RINGDOWN_CORNERS) \
		--inductances $(RINGDOWN_INDUCTANCES) --modes $(RINGDOWN_MODES)

# one case, named CORNER-INDUCTANCE-MODE
# The status file holds signoff's exit status and the seconds that the case
# took, and the table step fails on any case that did not end with status 0.
ringdown_word = $(word $(1),$(subst -, ,$(2)))
ringdown_converting = $(if $(filter converting,$(1)),1,$(if $(filter idle,$(1)),0,$(error make: ringdown mode $(1) is neither idle nor converting)))
ringdown_command = signoff sim $(RINGDOWN_CONFIG) common_mode_kick -j 1 --corner $(call ringdown_word,1,$(1)) \
	--at inductance=$(call ringdown_word,2,$(1)) --at converting=$(call ringdown_converting,$(call ringdown_word,3,$(1))) \
	--out $(RINGDOWN_OUT)/$(1)

$(RINGDOWN_OUT)/%.status:
	@echo "$(call ringdown_command,$*) > $(RINGDOWN_OUT)/$*.log"
	@start=$$(date +%s); \
	$(call ringdown_command,$*) > $(RINGDOWN_OUT)/$*.log 2>&1; \
	status=$$?; \
	seconds=$$(( $$(date +%s) - start )); \
	echo "$$status $$seconds" > $@; \
	echo "make: ringdown case $* ended with status $$status after $$seconds s"
