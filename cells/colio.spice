.subckt colio BL BLN PCH_N DW WEN SAE RST_N DOUT VDD VDDA VSS
* precharge on the array supply, write driver and sense amplifier on the periphery supply
xpre BL BLN PCH_N VDDA precharge
xwd  BL BLN DW WEN VDD VSS wdriver
xsa  BL BLN SAE RST_N DOUT VDD VSS senseamp
.ends colio
