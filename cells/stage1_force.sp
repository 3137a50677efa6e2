.subckt stage1_force CH CL TEST F1 F0 FH FL VDD VSS

* forced pair {F1 & F0, F1} while TEST is high and F1 F0 is not 00
xforceany forced_any F1 F0 VDD VSS sg13g2_or2_1
xforce forced TEST forced_any VDD VSS sg13g2_and2_1
xforcehigh forced_high F1 F0 VDD VSS sg13g2_and2_1
xmuxh FH CH forced_high forced VDD VSS sg13g2_mux2_1
xmuxl FL CL F1 forced VDD VSS sg13g2_mux2_1

.ends stage1_force
