* colio: one Voust column's periphery, level above the leaf cells precharge, wdriver, senseamp.
* Ports: BL BLN PCH_N DW WEN SAE RST_N DOUT VDD VDDA VSS.
* The precharge is supplied from the array supply VDDA; the write driver and the sense
* amplifier from the periphery supply VDD. The bitline wire (100 um, 20 fF) is in column.spice;
* the few um of wire between these three blocks are left out here (under 1 fF a line).
* Gate load that one colio puts on each shared control (charge for a 0 to 1.2 V swing at tt, kit
* models, scratch deck): SAE 13 fF (6 um tail NMOS, four 0.5 um reset PMOS), WEN 6.7 fF (two 2 um
* NMOS), PCH_N 3.6 fF (2.5 um of PMOS); times 16 columns plus wire for the timing block's drivers.
* This level holds no devices of its own; the leaf cells state how their junction areas are set.
.subckt colio BL BLN PCH_N DW WEN SAE RST_N DOUT VDD VDDA VSS
xpre BL BLN PCH_N VDDA precharge
xwd  BL BLN DW WEN VDD VSS wdriver
xsa  BL BLN SAE RST_N DOUT VDD VSS senseamp
.ends colio
