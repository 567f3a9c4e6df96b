# Logic bench: forms that one simulator rejects

## Cause

The self-checking bench runs in Verilator for signoff and in Icarus for the quick tests in tests/test_logic.py. Its first draft held the reset cycles in an unpacked array parameter, which Icarus 13 rejects ("unpacked array parameters are not supported yet"). It also printed the offset with `%+.1f`, which Verilator 5.046 rejects as an unknown format code, and gave `clk` and `comp` a declaration value as well as a process that drives them, which Verilator's -Wall stops on (PROCASSINIT).

## Fix

The reset cases are calls of one task with the cycle as its argument, the offset prints with `%.1f`, and every bench signal gets its first value in the process that drives it. Build both after a change to benches/logic/sar_bench.sv, with `make logic-bench` and `python3 -m pytest -q tests/test_logic.py`.
