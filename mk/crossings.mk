# Crossings, outside CI

.PHONY: crossings

crossings: logic gds
	@echo "make: crossings, about 61 runs of a few minutes each on 4 cores"
	$(PYTHON) crossings/run.py
