# Make: converter benches stopped on a fresh clone

`make convert` on a fresh clone stopped at once with "there is no file build/gds/mixer_core.gds".

## Cause

mixer_core and replica carry a `layout` key in signoff/dowqcal.toml, so every bench that holds them simulates the netlists extracted from build/gds/, which only `make gds` writes. The bench targets depended on the logic alone.

## Fix

The Makefile lists the benches that hold a drawn cell in DRAWN_BENCHES, which depend on `gds`, and those that hold the search logic in LOGIC_BENCHES, which depend on `logic`. `make signoff` and `make crossings` depend on both. `make convert CORNER=tt` then runs from a fresh clone.
