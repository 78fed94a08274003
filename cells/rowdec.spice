.subckt rowdec A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* address inverters: off the WLEN path, so near-minimum
XNA0 A0B A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPA0 A0B A0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA1 A1B A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPA1 A1B A1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA2 A2B A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPA2 A2B A2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA3 A3B A3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPA3 A3B A3 VDD VDD sg13_lv_pmos w=1u l=0.13u
* predecoders: NAND2 and an inverter for four NAND3 inputs (~25 fF)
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
* word lines: NAND3 with WLEN at the top of the stack (the address settles while WLEN is low),
* then a driver for ~110 fF: PMOS 7 um, WL 50% at column 15 0.18 ns after WLEN at ss_cold;
* NMOS 4 um holds every unselected line at VSS. timing keeps a replica: change both together
* word line 0: PL0 and PH0 and WLEN
XNW0a W0_n WLEN W0_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW0b W0_s1 PH0 W0_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW0c W0_s2 PL0 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW0a W0_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW0b W0_n PH0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW0c W0_n PL0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW0d WL0 W0_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW0d WL0 W0_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* word line 1: PL1 and PH0 and WLEN
XNW1a W1_n WLEN W1_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW1b W1_s1 PH0 W1_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW1c W1_s2 PL1 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW1a W1_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW1b W1_n PH0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW1c W1_n PL1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW1d WL1 W1_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW1d WL1 W1_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* word line 2: PL2 and PH0 and WLEN
XNW2a W2_n WLEN W2_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW2b W2_s1 PH0 W2_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW2c W2_s2 PL2 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW2a W2_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW2b W2_n PH0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW2c W2_n PL2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW2d WL2 W2_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW2d WL2 W2_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* word line 3: PL3 and PH0 and WLEN
XNW3a W3_n WLEN W3_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW3b W3_s1 PH0 W3_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW3c W3_s2 PL3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW3a W3_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW3b W3_n PH0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW3c W3_n PL3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW3d WL3 W3_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW3d WL3 W3_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* word line 4: PL0 and PH1 and WLEN
XNW4a W4_n WLEN W4_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW4b W4_s1 PH1 W4_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW4c W4_s2 PL0 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW4a W4_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW4b W4_n PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW4c W4_n PL0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW4d WL4 W4_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW4d WL4 W4_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* word line 5: PL1 and PH1 and WLEN
XNW5a W5_n WLEN W5_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW5b W5_s1 PH1 W5_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW5c W5_s2 PL1 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW5a W5_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW5b W5_n PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW5c W5_n PL1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW5d WL5 W5_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW5d WL5 W5_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* word line 6: PL2 and PH1 and WLEN
XNW6a W6_n WLEN W6_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW6b W6_s1 PH1 W6_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW6c W6_s2 PL2 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW6a W6_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW6b W6_n PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW6c W6_n PL2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW6d WL6 W6_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW6d WL6 W6_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* word line 7: PL3 and PH1 and WLEN
XNW7a W7_n WLEN W7_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW7b W7_s1 PH1 W7_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW7c W7_s2 PL3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW7a W7_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW7b W7_n PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW7c W7_n PL3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW7d WL7 W7_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW7d WL7 W7_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* word line 8: PL0 and PH2 and WLEN
XNW8a W8_n WLEN W8_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW8b W8_s1 PH2 W8_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW8c W8_s2 PL0 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW8a W8_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW8b W8_n PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW8c W8_n PL0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW8d WL8 W8_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW8d WL8 W8_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* word line 9: PL1 and PH2 and WLEN
XNW9a W9_n WLEN W9_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW9b W9_s1 PH2 W9_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW9c W9_s2 PL1 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW9a W9_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW9b W9_n PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW9c W9_n PL1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW9d WL9 W9_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW9d WL9 W9_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* word line 10: PL2 and PH2 and WLEN
XNW10a W10_n WLEN W10_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW10b W10_s1 PH2 W10_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW10c W10_s2 PL2 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW10a W10_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW10b W10_n PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW10c W10_n PL2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW10d WL10 W10_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW10d WL10 W10_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* word line 11: PL3 and PH2 and WLEN
XNW11a W11_n WLEN W11_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW11b W11_s1 PH2 W11_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW11c W11_s2 PL3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW11a W11_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW11b W11_n PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW11c W11_n PL3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW11d WL11 W11_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW11d WL11 W11_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* word line 12: PL0 and PH3 and WLEN
XNW12a W12_n WLEN W12_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW12b W12_s1 PH3 W12_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW12c W12_s2 PL0 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW12a W12_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW12b W12_n PH3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW12c W12_n PL0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW12d WL12 W12_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW12d WL12 W12_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* word line 13: PL1 and PH3 and WLEN
XNW13a W13_n WLEN W13_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW13b W13_s1 PH3 W13_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW13c W13_s2 PL1 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW13a W13_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW13b W13_n PH3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW13c W13_n PL1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW13d WL13 W13_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW13d WL13 W13_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* word line 14: PL2 and PH3 and WLEN
XNW14a W14_n WLEN W14_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW14b W14_s1 PH3 W14_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW14c W14_s2 PL2 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW14a W14_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW14b W14_n PH3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW14c W14_n PL2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW14d WL14 W14_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW14d WL14 W14_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* word line 15: PL3 and PH3 and WLEN
XNW15a W15_n WLEN W15_s1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW15b W15_s1 PH3 W15_s2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNW15c W15_s2 PL3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPW15a W15_n WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW15b W15_n PH3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW15c W15_n PL3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPW15d WL15 W15_n VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNW15d WL15 W15_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends rowdec
