.subckt saedelay IN PCH_N OUT VDD VSS
* replica column on a read word line of its own (IN), clamped as a real one: OUT rises once its
* line has fallen to the detector's threshold, which a real bitline reaches in about a quarter of
* that fall, so the split at SAE stays near 250 to 310 mV at every corner and temperature

* line: precharged with the bitlines
XPP RBL PCH_N VDD VDD sg13_lv_pmos w=1u l=0.13u

* read paths: the cell's access device into its pull-down, gate at VDD. Twelve, four times a
* cell's three, on about a bitline's load
XNA RBL IN RN VSS sg13_lv_nmos w=0.15u l=0.13u m=12
XNP RN VDD VSS VSS sg13_lv_nmos w=0.15u l=2.5u m=12

* load: the other access drains of a bitline, off, and its wire
XNO RBL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u m=36
XCW RBL VSS cap_cmim w=5u l=5u

* detector near VDD/2, squared for the SAE gate
XN1 D1 RBL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP1 D1 RBL VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 D2 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 D2 D1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN3 OUT D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP3 OUT D2 VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends saedelay
