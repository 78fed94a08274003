.subckt ctrl CLK PCH_N RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ CEQ WEQ AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 VDD VSS
* latches open only while CLK and PCH_N are both low; PCH_N falls only once every word line is down
* GATE_N = CLK or PCH_N, buffered for 22 latch gates (~60 fF)
XGOR GN0 CLK PCH_N VDD VSS sg13g2_or2_2
XGBUF GATE_N GN0 VDD VSS sg13g2_buf_8

* RSTL_N = RST_N or PCH_N: the WE, A and D latches clear only while PCH_N is low, so a reset in an
* access never moves the address while a word line is up
XROR RB0 RST_N PCH_N VDD VSS sg13g2_or2_2
XRBUF RSTL_N RB0 VDD VSS sg13g2_buf_8

* CE clears at once on RST_N: CEQ = 0 ends any access
XLCE CEQ CE GATE_N RST_N VDD VSS sg13g2_dllrq_1
XLWE WEQ WE GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLA0 AQ0 A0 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLA1 AQ1 A1 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLA2 AQ2 A2 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLA3 AQ3 A3 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD0 DQ0 D0 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD1 DQ1 D1 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD2 DQ2 D2 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD3 DQ3 D3 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD4 DQ4 D4 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD5 DQ5 D5 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD6 DQ6 D6 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD7 DQ7 D7 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD8 DQ8 D8 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD9 DQ9 D9 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD10 DQ10 D10 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD11 DQ11 D11 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD12 DQ12 D12 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD13 DQ13 D13 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD14 DQ14 D14 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
XLD15 DQ15 D15 GATE_N RSTL_N VDD VSS sg13g2_dllrq_1
.ends ctrl
