.subckt rowdec A0 A1 A2 A3 WLEN WEQ VBP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* address inverters: off the WLEN path, so near-minimum
XNA0 A0B A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPA0 A0B A0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA1 A1B A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPA1 A1B A1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA2 A2B A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPA2 A2B A2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA3 A3B A3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPA3 A3B A3 VDD VDD sg13_lv_pmos w=1u l=0.13u
* predecoders: NAND2 and an inverter for four row drivers' NAND3 inputs (~40 fF)
* PL0 = A1_bar and A0_bar (pair = 0)
XNPL0a PL0_n A1B PL0_s VSS sg13_lv_nmos w=1u l=0.13u
XNPL0b PL0_s A0B VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPL0a PL0_n A1B VDD VDD sg13_lv_pmos w=1u l=0.13u
XPPL0b PL0_n A0B VDD VDD sg13_lv_pmos w=1u l=0.13u
XNPL0i PL0 PL0_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPL0i PL0 PL0_n VDD VDD sg13_lv_pmos w=2u l=0.13u
* PL1 = A1_bar and A0 (pair = 1)
XNPL1a PL1_n A1B PL1_s VSS sg13_lv_nmos w=1u l=0.13u
XNPL1b PL1_s A0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPL1a PL1_n A1B VDD VDD sg13_lv_pmos w=1u l=0.13u
XPPL1b PL1_n A0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNPL1i PL1 PL1_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPL1i PL1 PL1_n VDD VDD sg13_lv_pmos w=2u l=0.13u
* PL2 = A1 and A0_bar (pair = 2)
XNPL2a PL2_n A1 PL2_s VSS sg13_lv_nmos w=1u l=0.13u
XNPL2b PL2_s A0B VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPL2a PL2_n A1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPPL2b PL2_n A0B VDD VDD sg13_lv_pmos w=1u l=0.13u
XNPL2i PL2 PL2_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPL2i PL2 PL2_n VDD VDD sg13_lv_pmos w=2u l=0.13u
* PL3 = A1 and A0 (pair = 3)
XNPL3a PL3_n A1 PL3_s VSS sg13_lv_nmos w=1u l=0.13u
XNPL3b PL3_s A0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPL3a PL3_n A1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPPL3b PL3_n A0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNPL3i PL3 PL3_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPL3i PL3 PL3_n VDD VDD sg13_lv_pmos w=2u l=0.13u
* PH0 = A3_bar and A2_bar (pair = 0)
XNPH0a PH0_n A3B PH0_s VSS sg13_lv_nmos w=1u l=0.13u
XNPH0b PH0_s A2B VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPH0a PH0_n A3B VDD VDD sg13_lv_pmos w=1u l=0.13u
XPPH0b PH0_n A2B VDD VDD sg13_lv_pmos w=1u l=0.13u
XNPH0i PH0 PH0_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPH0i PH0 PH0_n VDD VDD sg13_lv_pmos w=2u l=0.13u
* PH1 = A3_bar and A2 (pair = 1)
XNPH1a PH1_n A3B PH1_s VSS sg13_lv_nmos w=1u l=0.13u
XNPH1b PH1_s A2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPH1a PH1_n A3B VDD VDD sg13_lv_pmos w=1u l=0.13u
XPPH1b PH1_n A2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNPH1i PH1 PH1_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPH1i PH1 PH1_n VDD VDD sg13_lv_pmos w=2u l=0.13u
* PH2 = A3 and A2_bar (pair = 2)
XNPH2a PH2_n A3 PH2_s VSS sg13_lv_nmos w=1u l=0.13u
XNPH2b PH2_s A2B VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPH2a PH2_n A3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPPH2b PH2_n A2B VDD VDD sg13_lv_pmos w=1u l=0.13u
XNPH2i PH2 PH2_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPH2i PH2 PH2_n VDD VDD sg13_lv_pmos w=2u l=0.13u
* PH3 = A3 and A2 (pair = 3)
XNPH3a PH3_n A3 PH3_s VSS sg13_lv_nmos w=1u l=0.13u
XNPH3b PH3_s A2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPH3a PH3_n A3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPPH3b PH3_n A2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNPH3i PH3 PH3_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XPPH3i PH3 PH3_n VDD VDD sg13_lv_pmos w=2u l=0.13u
* read or write, set before WLEN rises: ~400 fF of gates in the sixteen rows
XNQ WEQN WEQ VSS VSS sg13_lv_nmos w=2u l=0.13u
XPQ WEQN WEQ VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
* word line k: PL(k mod 4) and PH(k div 4) and WLEN
XW0 PL0 PH0 WLEN WEQN VBP WL0 VDD VSS wldrv
XW1 PL1 PH0 WLEN WEQN VBP WL1 VDD VSS wldrv
XW2 PL2 PH0 WLEN WEQN VBP WL2 VDD VSS wldrv
XW3 PL3 PH0 WLEN WEQN VBP WL3 VDD VSS wldrv
XW4 PL0 PH1 WLEN WEQN VBP WL4 VDD VSS wldrv
XW5 PL1 PH1 WLEN WEQN VBP WL5 VDD VSS wldrv
XW6 PL2 PH1 WLEN WEQN VBP WL6 VDD VSS wldrv
XW7 PL3 PH1 WLEN WEQN VBP WL7 VDD VSS wldrv
XW8 PL0 PH2 WLEN WEQN VBP WL8 VDD VSS wldrv
XW9 PL1 PH2 WLEN WEQN VBP WL9 VDD VSS wldrv
XW10 PL2 PH2 WLEN WEQN VBP WL10 VDD VSS wldrv
XW11 PL3 PH2 WLEN WEQN VBP WL11 VDD VSS wldrv
XW12 PL0 PH3 WLEN WEQN VBP WL12 VDD VSS wldrv
XW13 PL1 PH3 WLEN WEQN VBP WL13 VDD VSS wldrv
XW14 PL2 PH3 WLEN WEQN VBP WL14 VDD VSS wldrv
XW15 PL3 PH3 WLEN WEQN VBP WL15 VDD VSS wldrv
.ends rowdec
