# Logic: vlnggen wrote a hidden library

## Cause

vlnggen names its library and its Verilator folder after the first source whose name ends in `.v`. With SystemVerilog sources alone it found no such name, so it wrote `.so` and `_obj_dir` in the working folder, and ngspice reported nothing wrong.

## Fix

mk/logic.mk links rtl/sar_cosim.sv into build/logic as sar_cosim.v and passes `-sv` to Verilator, so the library is build/logic/sar_cosim.so. ngspice leaves status 0 when vlnggen fails, so the rule removes the old library first and fails when no new one appears.
