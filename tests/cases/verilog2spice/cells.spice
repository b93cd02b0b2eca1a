* A small cell library for the tests of tools/verilog2spice.py: the .subckt lines of five kit
* cells, pins in the kit's SPICE order (which is not the Liberty order), bodies left out.
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_lgcp_1 GCLK CLK
+ GATE VDD VSS
.ends
