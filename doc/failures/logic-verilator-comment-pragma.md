# Logic: a comment read as a Verilator pragma

## Cause

A comment in rtl/sar_cosim.sv began with the word Verilator. Verilator takes any comment that starts with its own name as a pragma, so the lint stopped with BADVLTPRAGMA.

## Fix

The comment was reworded. Never begin a comment in the RTL with "Verilator" or "verilator".
