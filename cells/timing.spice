* timing: access phases from CLK (Voust SRAM macro)
*   ACC_N = not (CLK and CEQ)                 (an access is asked for)
*   PCH_N = not (ACC_N and DET) = ACC or not DET
*                                             (precharge off from the start of an access, and on
*                                              again only once the word-line replica is low: DET)
*   WLEN  = PCH_N and CLK and EN,  EN = CEQ and not RD
*                                             (the word lines rise only after PCH_N has risen; they
*                                              fall first, straight from CLK, CEQ or RD)
*   RD    = set by SAE delayed (RDLY), cleared while ACC is low: a read's word line ends about
*           0.5 ns after sense enable, once the sense amplifier has decided, rather than at CLK
*           fall. It shortens the time a cell sits on floating bitlines with its word line up,
*           where a strike is hardest to recover (benches/upset.sp, read cases), and the low
*           bitline's swing. A write has no SAE, so its word line stays up until CLK falls.
*   WEN   = WLEN and WEQ
*   SAE   = WLEN and saedelay(WLEN) and not WEQ   (ends with WLEN; never on a write: design review R2)
* Interlock (design review R1): the block has no word-line inputs, so WLEN also drives a replica of
* the decoder's last stage (the rowdec NAND3 and driver, same sizes) into a replica word line of kit
* MOS gates heavier than a real one. DET rises once the replica is below the detector's low switching
* threshold; only then does PCH_N fall. The replica sees the same WLEN edge, supply, process and
* temperature as the 16 real drivers, and it falls later than any of them.
* With CEQ = 0 (no access, or RST_N low): ACC_N = 1 and WLB = 1, so WLEN is low at once, and PCH_N
* falls as soon as the replica is low (DET = 1).
* Budgets at the slowest runs (fs_hot, ss_cold): CLK rise to WLEN <= 0.3 ns; CLK fall to PCH_N fall
* <= 1 ns (3 ns of precharge and 1 ns of slack in the 5 ns clock-low half, design review R8); last
* word line below 10% of VDD to PCH_N below 90% > 0 (R1).
* The rising path is four stages, CLK -> ACC_N -> PCH_N -> WLB -> WLEN, with the two heavy nets
* (PCH_N, WLEN) on it: each gate is skewed toward its critical edge (the NMOS of the falling
* stages, the PMOS of the rising ones, large). The falling path is two stages, CLK -> WLB -> WLEN,
* because CLK and CEQ also enter the WLEN gate.
* Output loads (benches/timing_check.sp holds them as kit MOS gates): PCH_N ~200 fF (16 columns of
* 2 + 2 + 1 um precharge and equalizer PMOS gate, wire, two OR2 inputs in ctrl), WLEN ~100 fF
* (16 rowdec NAND3 inputs of 3.4 um, the replica, saedelay and the WEN and SAE gates), WEN ~170 fF
* (16 x 2 x 3 um write-driver NMOS), SAE ~175 fF (16 x 4 um tail NMOS + 64 x 0.5 um reset PMOS), each
* with ~25 fF of wire.
* All l = 0.13 um unless stated. Junction areas and perimeters (as, ad, ps, pd) are left at 0: the
* kit's sg13_lv model then computes them from w and ng (outer and shared inner diffusions of a
* multi-finger device); extraction replaces them once the block is drawn.
.subckt timing CLK CEQ WEQ PCH_N WLEN WEN SAE VDD VSS
* ACC_N = not (CLK and CEQ). Its fall starts the access: NMOS 8 um a device (ng=2), CLK at the top
* (the late input); 6 um here and a 32 um PCH_N PMOS gave 13 ps more CLK to WLEN at ss_cold. Its
* rise only ends PCH_N's pull-up, which DET holds anyway until the word lines are down, so the PMOS
* are 1 um: small load on the CLK pin.
XN1a ACC_N CLK n1 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XN1b n1 CEQ VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XP1a ACC_N CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XP1b ACC_N CEQ VDD VDD sg13_lv_pmos w=1u l=0.13u
* PCH_N = not (ACC_N and DET), driving ~200 fF directly (no buffer: one stage less on the rise).
* The ACC_N PMOS, 40 um (ng=8), raises PCH_N to 50% ~0.07 ns after ACC_N at ss_cold. The DET PMOS
* only holds PCH_N high between ACC_N's rise and DET's, so 2 um. NMOS 8 um a device (ng=2): PCH_N
* reaches 50% ~0.2 ns after DET at ss_cold, which starts the precharge. DET at the bottom of the
* stack: at the top, its NMOS is on with its channel tied to PCH_N when an access starts, and PCH_N's
* rise pulled DET (held only by the detector's 1 um PMOS) 0.4 V above VDD at ff_hot.
XP3a PCH_N ACC_N VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8
XP3b PCH_N DET VDD VDD sg13_lv_pmos w=2u l=0.13u
XN3a PCH_N ACC_N n3 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XN3b n3 DET VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
* WLB = not (PCH_N and CLK and CEQ): NAND3 on the PCH_N net itself, so the word lines follow the
* real PCH_N edge. NMOS 6 um (PCH_N at the top: the last to arrive; CLK next), CEQ 8 um at the
* bottom (static during an access, so its width costs the clock nothing). The CLK PMOS, 3 um
* (ng=2), ends WLEN straight from the clock edge; the CEQ PMOS, 2 um, ends it on a reset; the
* PCH_N PMOS never acts first (PCH_N falls last), so 1 um.
* EN (CEQ and not RD) takes CEQ's place at the bottom of the stack: static high before an access,
* so the rising path is unchanged; its fall ends WLEN on a reset or once a read is done.
XN6a WLB PCH_N n6 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XN6b n6 CLK n6b VSS sg13_lv_nmos w=6u l=0.13u ng=2
XN6c n6b EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XP6a WLB PCH_N VDD VDD sg13_lv_pmos w=1u l=0.13u
XP6b WLB CLK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XP6c WLB EN VDD VDD sg13_lv_pmos w=2u l=0.13u
* EN = CEQ and not RD = not (CEQ and RDN): NAND2 then an inverter that drives the 8 um NMOS and
* 2 um PMOS above (~15 fF); neither is on the rising path of an access.
XN16a ENB CEQ n16 VSS sg13_lv_nmos w=1u l=0.13u
XN16b n16 RDN VSS VSS sg13_lv_nmos w=1u l=0.13u
XP16a ENB CEQ VDD VDD sg13_lv_pmos w=1u l=0.13u
XP16b ENB RDN VDD VDD sg13_lv_pmos w=1u l=0.13u
XN17 EN ENB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XP17 EN ENB VDD VDD sg13_lv_pmos w=3u l=0.13u
* Read-done latch, NOR SR: RD = NOR(ACC_N, RDN), RDN = NOR(RSET, RD). Cleared while ACC_N is high
* (CLK low, or CEQ low on a reset); set by RSET, SAE delayed; holds until CLK falls, so the word
* line cannot rise again in the same cycle. Small gates: nothing here is on a critical edge but
* RSET -> RDN -> EN -> WLB, which sets how long SAE stays high (it must outlast the decision).
XN18a RD ACC_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN18b RD RDN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP18a RD ACC_N p18 VDD sg13_lv_pmos w=2u l=0.13u
XP18b p18 RDN VDD VDD sg13_lv_pmos w=2u l=0.13u
XN19a RDN RSET VSS VSS sg13_lv_nmos w=1u l=0.13u
XN19b RDN RD VSS VSS sg13_lv_nmos w=1u l=0.13u
XP19a RDN RSET p19 VDD sg13_lv_pmos w=2u l=0.13u
XP19b p19 RD VDD VDD sg13_lv_pmos w=2u l=0.13u
* RSET = SAE delayed by two of saedelay's slow stages (same devices and MOS-gate loads, so the
* delay tracks the sense amplifier's over process, supply and temperature) and two squaring
* inverters: about 0.5 ns at ss_cold, where the decision takes 0.33 ns (colio_check). SAE then
* stays high about 0.8 to 1 ns.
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
* WLEN driver for ~100 fF: PMOS 18 um (ng=4) for the budgeted rise; NMOS 5 um (ng=2) drops WLEN in
* ~0.1 ns, which starts the end of the access and the interlock.
XN7 WLEN WLB VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XP7 WLEN WLB VDD VDD sg13_lv_pmos w=18u l=0.13u ng=4
* Word-line replica: the rowdec NAND3 (WLEN at the top, both predecoded inputs tied on) and driver,
* same sizes as in rowdec: change both together.
XNRa RN WLEN rs1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNRb rs1 VDD rs2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XNRc rs2 VDD VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XPRa RN WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPRb RN VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
XPRc RN VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
XPRd RWL RN VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XNRd RWL RN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* Replica word line: 176 access-size gates (w = 0.35 um, l = 0.13 um, channel to VSS: the largest
* capacitance such a gate shows), about 1.8 times the 96 of a real line, in place of its ~18 fF of
* wire as well: the replica falls well after any real word line. 128 gates left an R1 gap of ~46 ps
* at ff_hot in a design run of timing and rowdec alone; with 176 timing_check gives 70 ps at ff_hot,
* 140 ps at fs_hot and 180 ps at ss_cold (schematic).
XRL VSS RWL VSS VSS sg13_lv_nmos w=0.35u l=0.13u m=176
* Detector DET = not RWL with a low switching threshold (NMOS 2 um against PMOS 1 um): DET rises
* only once the replica is well down. It drives the PCH_N gate's DET inputs (8 um NMOS + 2 um PMOS).
XN8 DET RWL VSS VSS sg13_lv_nmos w=2u l=0.13u
XP8 DET RWL VDD VDD sg13_lv_pmos w=1u l=0.13u
* WEN = WLEN and WEQ: NAND2 (NMOS 3 um: with 1.5 um WEN came ~0.07 ns after the word line's 50% at
* column 15 at ss_cold in a design run of timing and rowdec alone; now within 0.015 ns of it, every
* corner) then a driver for ~170 fF (PMOS 8 um, ng=4)
XN11a WNB WLEN n11 VSS sg13_lv_nmos w=3u l=0.13u
XN11b n11 WEQ VSS VSS sg13_lv_nmos w=3u l=0.13u
XP11a WNB WLEN VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP11b WNB WEQ VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XN12 WEN WNB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XP12 WEN WNB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
* sense-enable delay and SAE = WLEN and DLY and not WEQ: NAND3 (DLY at the top: the last to arrive;
* NMOS 3 um, PMOS 2 um: with 1.8 um and 1 um SAE fell ~0.41 ns after WLEN at ss_cold, now ~0.32 ns)
* then a driver for ~175 fF (PMOS 16 um, ng=8: ~0.12 ns at ss_cold, 10 um took ~0.16 ns). The two add
* ~0.22 ns at ss_cold to saedelay's ~0.95 ns from WLEN.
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
