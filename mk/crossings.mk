# Crossings, outside CI

.PHONY: crossings

crossings: logic
	@echo "make: crossings, about 45 runs of a few minutes each on 4 cores"
	$(PYTHON) crossings/run.py
