.subckt wdriver BL BLN DW WEN VDD VSS
* pulls only: BL low for DW = 0, BLN low for DW = 1; the other line floats while the cell flips

* DW complement
XMPI DWB DW VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNI DWB DW VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* legs: WEN on top, so the lower node is already at VSS when WEN rises.
* 2 um: line below 10% of VDDA 0.29 ns after WEN at ss, 125 C (budget 0.5 ns)
XMNBLW BL  WEN NBL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMNBLD NBL DWB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMNBNW BLN  WEN NBN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMNBND NBN  DW  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends wdriver
