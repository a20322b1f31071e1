# Input buffers leaked with vio below VINT

input_levels at the fast corner (ff, 70 C, schematic) with vio 1.62 V against VINT 1.90 V registered every input correctly, but drew 15.2 uA from VINT while every input was held high.

Cause: a high input at 1.62 V leaves the first inverter's PMOS (0.84/0.15 um) only 0.28 V below its source, which at the fast hot corner is close to its threshold, and 21 buffers leak at once.

Fix: that PMOS is 0.42/1 um. The same run draws 1.74 uA and still registers every input (reg_errors 0, CLK to DQ 0.32 ns rising and 0.39 ns falling). The crossed case, vio 1.98 V against VINT 1.40 V at the slow corner, registers every input as well (CLK to DQ 0.69 and 0.87 ns).
