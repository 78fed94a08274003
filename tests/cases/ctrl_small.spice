.subckt ctrl CLK PCH_N RST_N D0 D1 DQ0 DQ1 VDD VSS
* cells without devices left out: 2 (sg13g2_fill_1 1, sg13g2_fill_2 1)
Xtie_1 tie_hi VDD VSS sg13g2_tiehi
X_0_ gate_n CLK PCH_N VDD VSS sg13g2_or2_1
X_1_ clear_n PCH_N RST_N VDD VSS sg13g2_or2_1
Xinput1 net1 D0 VDD VSS sg13g2_buf_1
XDQ_0___DLATCH_NN0_ DQ0 net1 gate_n clear_n VDD VSS sg13g2_dllrq_1
XDQ_1___DLATCH_NN0_ DQ1 D1 gate_n clear_n VDD VSS sg13g2_dllrq_1
Xclkload0 clkload0_X_open gate_n VDD VSS sg13g2_buf_2
Xspare_gate spare RST_N tie_hi VDD VSS sg13g2_nand2_1
.ends ctrl
