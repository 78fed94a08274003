.subckt saedelay IN OUT VDD VSS
* rising edge only matters: SAE falls with WLEN itself

* slow stages: MOS current into MOS gates, so the delay follows the cell's read current over
* process, supply and temperature. 0.75 um loads: word line to SAE 0.99 ns at ss_cold
XN1 D1 IN VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XP1 D1 IN VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XCN1 VSS D1 VSS VSS sg13_lv_nmos w=0.75u l=0.5u
XCP1 VDD D1 VDD VDD sg13_lv_pmos w=0.75u l=0.5u
XN2 D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XP2 D2 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XCN2 VSS D2 VSS VSS sg13_lv_nmos w=0.75u l=0.5u
XCP2 VDD D2 VDD VDD sg13_lv_pmos w=0.75u l=0.5u
XN3 D3 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XP3 D3 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XCN3 VSS D3 VSS VSS sg13_lv_nmos w=0.75u l=0.5u
XCP3 VDD D3 VDD VDD sg13_lv_pmos w=0.75u l=0.5u
XN4 D4 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XP4 D4 D3 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XCN4 VSS D4 VSS VSS sg13_lv_nmos w=0.75u l=0.5u
XCP4 VDD D4 VDD VDD sg13_lv_pmos w=0.75u l=0.5u

* squaring: the slow edge on D4 would make a slow NAND3 input
XN5 D5 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP5 D5 D4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN6 OUT D5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP6 OUT D5 VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends saedelay
