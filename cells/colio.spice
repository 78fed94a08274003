.subckt colio BL BLN PCH_N DW WEN WEQ SAE RST_N DOUT VDD VDDA VSS
* precharge on the array supply, write driver, bitline clamp and sense amplifier on the periphery
* supply
xpre BL BLN PCH_N VDDA precharge
xwd  BL BLN DW WEN VDD VSS wdriver
xcl  BL BLN WEQ VDD VSS blclamp
xsa  BL BLN SAE RST_N DOUT VDD VSS senseamp
.ends colio
