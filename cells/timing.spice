.subckt timing CLK CEQ WEQ VBP PCH_N WLEN WEN SAE VDD VSS
* PCH_N = ACC or not DET: precharge off for an access, on again once the word-line replica is low
* WLEN = PCH_N and CLK and CEQ and not RD; WEN = WLEN and WEQ
* SAE = CLK and CEQ and saedelay(replica read) and not WEQ: ends with CLK, never on a write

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
* PCH_N edge. EN is set before an access and falls only to end a read, through the 6 um XP6c
XN6a WLB PCH_N n6 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XN6b n6 CLK n6b VSS sg13_lv_nmos w=6u l=0.13u ng=2
XN6c n6b EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XP6a WLB PCH_N VDD VDD sg13_lv_pmos w=1u l=0.13u
XP6b WLB CLK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XP6c WLB EN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2

* EN = CEQ and not RD
XN16a ENB CEQ n16 VSS sg13_lv_nmos w=1u l=0.13u
XN16b n16 RDN VSS VSS sg13_lv_nmos w=1u l=0.13u
XP16a ENB CEQ VDD VDD sg13_lv_pmos w=1u l=0.13u
XP16b ENB RDN VDD VDD sg13_lv_pmos w=1u l=0.13u
XN17 EN ENB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XP17 EN ENB VDD VDD sg13_lv_pmos w=3u l=0.13u

* read-done latch (NOR SR): RD set by RSET, cleared while ACC_N is high. Ends a read's word line
* once SAE has fired, which shortens a cell's time on floating bitlines
XN18a RD ACC_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN18b RD RDN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP18a RD ACC_N p18 VDD sg13_lv_pmos w=2u l=0.13u
XP18b p18 RDN VDD VDD sg13_lv_pmos w=2u l=0.13u
XN19a RDN RSET VSS VSS sg13_lv_nmos w=1u l=0.13u
XN19b RDN RD VSS VSS sg13_lv_nmos w=1u l=0.13u
XP19a RDN RSET p19 VDD sg13_lv_pmos w=2u l=0.13u
XP19b p19 RD VDD VDD sg13_lv_pmos w=2u l=0.13u

* RSET = SAE through two small gates: the line may fall once the amplifier has sampled the
* bitlines, which hold their split while they float; SAE stays up until CLK falls
XN20 R1 SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP20 R1 SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN21 RSET R1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP21 RSET R1 VDD VDD sg13_lv_pmos w=1u l=0.13u

* WLEN driver for ~100 fF
XN7 WLEN WLB VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XP7 WLEN WLB VDD VDD sg13_lv_pmos w=18u l=0.13u ng=4

* word-line replicas: rowdec's row driver, always selected. RWL writes, so it falls from VDD as
* the slowest real line does; RWR reads, for the replica column in saedelay
XRW VDD VDD WLEN VSS VBP RWL VDD VSS wldrv
XRR VDD VDD WLEN VDD VBP RWR VDD VSS wldrv
* RWR: a row's 96 access gates and 18 fF of wire, less saedelay's twelve
XRRL VSS RWR VSS VSS sg13_lv_nmos w=0.15u l=0.13u m=84
CRRW RWR VSS 18f

* replica line: 176 access-size gates, 1.8x a real line's 96 plus its wire, so it falls after
* every real word line (R1 gap 84 ps at ff_hot, 211 ps at ss_cold)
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

* SAE = CLK and CEQ and DLY and not WEQ: DLY at the top of the NAND4 (the last to arrive), then
* a driver for ~175 fF. CLK and CEQ, not WLEN, so that the read-done latch can end the word line
* while SAE holds the amplifier's decision, and SAE still ends at once with CLK or a reset. DLY
* stays high until PCH_N restores the replica line, after CLK has fallen
XDLY RWR PCH_N DLY VDD VSS saedelay
XN13 WEQN WEQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP13 WEQN WEQ VDD VDD sg13_lv_pmos w=1u l=0.13u
XN14a SNB DLY s14a VSS sg13_lv_nmos w=4u l=0.13u
XN14b s14a CLK s14b VSS sg13_lv_nmos w=4u l=0.13u
XN14c s14b CEQ s14c VSS sg13_lv_nmos w=4u l=0.13u
XN14d s14c WEQN VSS VSS sg13_lv_nmos w=4u l=0.13u
XP14a SNB DLY VDD VDD sg13_lv_pmos w=2u l=0.13u
XP14b SNB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u
XP14c SNB CEQ VDD VDD sg13_lv_pmos w=2u l=0.13u
XP14d SNB WEQN VDD VDD sg13_lv_pmos w=2u l=0.13u
XN15 SAE SNB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XP15 SAE SNB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
.ends timing
