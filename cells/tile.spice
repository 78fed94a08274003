.subckt tile BL1 BLN1 WL0 WL1 PCH_N DW WEN WEQ SAE RST_N DOUT VDD VDDA VSS
* 2 x 2 bitcells; column 0 on its drawn periphery, column 1 to its pins
xc00 BL0 BLN0 WL0 VDDA VSS bitcell
xc10 BL0 BLN0 WL1 VDDA VSS bitcell
xc01 BL1 BLN1 WL0 VDDA VSS bitcell
xc11 BL1 BLN1 WL1 VDDA VSS bitcell

* column 0 periphery
xpre BL0 BLN0 PCH_N VDDA precharge
xwd  BL0 BLN0 DW WEN VDD VSS wdriver
xcl  BL0 BLN0 WEQ VDD VSS blclamp
xsa  BL0 BLN0 SAE RST_N DOUT VDD VSS senseamp
.ends tile
