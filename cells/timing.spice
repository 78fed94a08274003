.subckt timing CLK CEQ WEQ PCH_N WLEN WEN SAE VDD VSS
* PCH_N = ACC or not DET: precharge off for an access, on again once the word-line replica is low
* WLEN = PCH_N and CLK and CEQ and not RD; WEN = WLEN and WEQ
* SAE = WLEN and saedelay(WLEN) and not WEQ: ends with WLEN, never on a write

* ACC_N = not (CLK and CEQ): its fall starts the access. CLK at the top of the stack (the late
* input); PMOS 1 um, small load on CLK, since DET holds PCH_N high anyway
XN1a ACC_N CLK n1 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XN1b n1 CEQ VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XP1a ACC_N CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XP1b ACC_N CEQ VDD VDD sg13_lv_pmos w=1u l=0.13u

* PCH_N = not (ACC_N and DET), ~200 fF with no buffer (one stage less on the rise). DET at the
* bottom: at the top, PCH_N's rise pulled DET 0.4 V above VDD at ff_hot
XP3a PCH_N ACC_N VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8
XP3b PCH_N DET VDD VDD sg13_lv_pmos w=2u l=0.13u
XN3a PCH_N ACC_N n3 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XN3b n3 DET VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

* WLB = not (PCH_N and CLK and EN): on the PCH_N net itself, so the word lines follow the real
* PCH_N edge. EN is static before an access, so its width costs the clock nothing
XN6a WLB PCH_N n6 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XN6b n6 CLK n6b VSS sg13_lv_nmos w=6u l=0.13u ng=2
XN6c n6b EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XP6a WLB PCH_N VDD VDD sg13_lv_pmos w=1u l=0.13u
XP6b WLB CLK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XP6c WLB EN VDD VDD sg13_lv_pmos w=2u l=0.13u

* EN = CEQ and not RD
XN16a ENB CEQ n16 VSS sg13_lv_nmos w=1u l=0.13u
XN16b n16 RDN VSS VSS sg13_lv_nmos w=1u l=0.13u
XP16a ENB CEQ VDD VDD sg13_lv_pmos w=1u l=0.13u
XP16b ENB RDN VDD VDD sg13_lv_pmos w=1u l=0.13u
XN17 EN ENB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XP17 EN ENB VDD VDD sg13_lv_pmos w=3u l=0.13u

* read-done latch (NOR SR): RD set by RSET, cleared while ACC_N is high. Ends a read's word line
* once the sense amplifier has decided, which shortens a cell's time on floating bitlines
XN18a RD ACC_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN18b RD RDN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP18a RD ACC_N p18 VDD sg13_lv_pmos w=2u l=0.13u
XP18b p18 RDN VDD VDD sg13_lv_pmos w=2u l=0.13u
XN19a RDN RSET VSS VSS sg13_lv_nmos w=1u l=0.13u
XN19b RDN RD VSS VSS sg13_lv_nmos w=1u l=0.13u
XP19a RDN RSET p19 VDD sg13_lv_pmos w=2u l=0.13u
XP19b p19 RD VDD VDD sg13_lv_pmos w=2u l=0.13u

* RSET = SAE delayed by two of saedelay's stages (same devices, so it tracks the decision):
* about 0.5 ns at ss_cold against a 0.33 ns decision
XN20 R1 SAE VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XP20 R1 SAE VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XC20n VSS R1 VSS VSS sg13_lv_nmos w=0.75u l=0.5u
XC20p VDD R1 VDD VDD sg13_lv_pmos w=0.75u l=0.5u
XN21 R2 R1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XP21 R2 R1 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XC21n VSS R2 VSS VSS sg13_lv_nmos w=0.75u l=0.5u
XC21p VDD R2 VDD VDD sg13_lv_pmos w=0.75u l=0.5u
XN22 R3 R2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP22 R3 R2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN23 RSET R3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP23 RSET R3 VDD VDD sg13_lv_pmos w=1u l=0.13u

* WLEN driver for ~100 fF
XN7 WLEN WLB VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XP7 WLEN WLB VDD VDD sg13_lv_pmos w=18u l=0.13u ng=4

* word-line replica: rowdec's NAND3 and driver, same sizes (change both together)
XNRa RN WLEN rs1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNRb rs1 VDD rs2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNRc rs2 VDD VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPRa RN WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPRb RN VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
XPRc RN VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
XPRd RWL RN VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNRd RWL RN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* replica line: 176 access-size gates, 1.8x a real line's 96 plus its wire, so it falls after
* every real word line (R1 gap 70 ps at ff_hot, 180 ps at ss_cold)
XRL VSS RWL VSS VSS sg13_lv_nmos w=0.35u l=0.13u m=176

* DET = not RWL, low switching threshold: rises only once the replica is well down
XN8 DET RWL VSS VSS sg13_lv_nmos w=2u l=0.13u
XP8 DET RWL VDD VDD sg13_lv_pmos w=1u l=0.13u

* WEN = WLEN and WEQ: NAND2 then a driver for ~170 fF
XN11a WNB WLEN n11 VSS sg13_lv_nmos w=3u l=0.13u
XN11b n11 WEQ VSS VSS sg13_lv_nmos w=3u l=0.13u
XP11a WNB WLEN VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP11b WNB WEQ VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XN12 WEN WNB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XP12 WEN WNB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* SAE = WLEN and saedelay(WLEN) and not WEQ: DLY at the top of the NAND3 (the last to arrive),
* then a driver for ~175 fF
XDLY WLEN DLY VDD VSS saedelay
XN13 WEQN WEQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP13 WEQN WEQ VDD VDD sg13_lv_pmos w=1u l=0.13u
XN14a SNB DLY s14a VSS sg13_lv_nmos w=3u l=0.13u
XN14b s14a WLEN s14b VSS sg13_lv_nmos w=3u l=0.13u
XN14c s14b WEQN VSS VSS sg13_lv_nmos w=3u l=0.13u
XP14a SNB DLY VDD VDD sg13_lv_pmos w=2u l=0.13u
XP14b SNB WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
XP14c SNB WEQN VDD VDD sg13_lv_pmos w=2u l=0.13u
XN15 SAE SNB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XP15 SAE SNB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
.ends timing
