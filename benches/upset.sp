* upset: 100 fC single-node injection into every storage node of the SCCS-18T-EV cell
*
* Twenty-four cells side by side in one transient, each on its own bitline pair (the column's
* precharge cell and 60 fF a bitline):
*   hold: word line low, precharge on (PCH_N low) throughout;
*   read: the strike early in a read. PCH_N rises from 0.3 ns (100 ps edge), the word line rises
*         from 0.45 ns (100 ps edge, 50% at 0.5 ns), the strike starts at 0.6 ns (100 ps after
*         the word line's 50%), the word line falls from 2.95 ns (2.5 ns after it rose: the
*         macro ends a read's word line once the sense amplifier has decided, and its longest
*         read word line is 2.5 ns, at ss_cold: timing_check, word line 15 from 50% at column 15
*         to below 10%) and PCH_N falls at 3.35 ns, once the word line is below 10%. Between 0.4
*         and 3.35 ns the bitlines float.
*   In the read cases the word line and PCH_N come through 100 ohm from sources at VDD (the
*   periphery supply); in the hold cases their drivers' NMOS hold them low.
* Each of I1..I6, for both stored values, is struck at the polarity of its off device: a node
* at 1 loses charge (current out of the node, its off NMOS's drain), a node at 0 gains it
* (current into the node, its off PMOS's drain).
* Injection I(t) = Ipeak (exp(-t/200 ps) - exp(-t/50 ps)) from ts = 0.6 ns: an ngspice EXP
* source with both delays at ts gives exactly this; Q = Ipeak x 150 ps, Ipeak = 0.667 mA for
* 100 fC. Each source feeds its node through a 0 V ammeter, whose current is integrated:
* charge_fc (the smallest of the 24) and charge_max_fc (the largest).
* The source must reach its node: the struck node's peak excursion from its rail after ts
* (excursion_<case>_mv) must exceed half the supply, else the case fails by name.
* Window: 10 ns from injection start. A case recovers when the struck node ends within 10% of
* its rail (above 0.9 VDDA for a 1, below 0.1 VDDA for a 0) and all six nodes end within 10%
* of their rails; its recovery time is from ts to the struck node's LAST entry into that band
* (a node that returns and is pulled over again counts from its final return).
* recovery_ns, the worst over all 24 cases, is printed only when every case recovered; else
* each failed case is echoed by name ("unrecovered: <case>"), upset_failed_cases = N is
* printed, and recovery_ns is not. Case names: s<stored value>_I<node>_<hold|read>.
* Measures are taken only where their event is known to exist, so none can fail.
* Start: the .ic levels are held through an operating point (no uic: with uic these MOS models
* start from uncharged capacitances and the cells jump at t = 0). Time step at most 10 ps; a
* 2 ps step moved the recovery times by under 1 ps.

.param ts = 0.6n
.param ipk = {100f/150p}

Vdda vdda 0 {vdda}
* Word line and PCH_N come from the periphery (supply VDD): held low by their drivers' NMOS with
* the gate at VDD (rowdec's word-line driver NMOS, 4 um; timing's PCH_N pull-down stack, ~4 um)
Vdd vdd 0 {vdd}
XNwlh wlh vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XNpchh pchh vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
* read cells
Vpchr pchrs 0 PWL(0 0 0.3n 0 0.4n {vdd} 3.35n {vdd} 3.45n 0)
Rpchr pchrs pchr 100
Vwlr wlrs 0 PWL(0 0 0.45n 0 0.55n {vdd} 2.95n {vdd} 3.05n 0)
Rwlr wlrs wlr 100

* ---- hold cases ----
* stored 1, I1 struck (1, charge out of the node), hold
xhold_s1_1 bl_hold_s1_1 bln_hold_s1_1 wlh vdda 0 bitcell
xphold_s1_1 bl_hold_s1_1 bln_hold_s1_1 pchh vdda precharge
cbl_hold_s1_1 bl_hold_s1_1 0 60f
cbln_hold_s1_1 bln_hold_s1_1 0 60f
vm_hold_s1_1 xhold_s1_1.I1 q_hold_s1_1 0
ii_hold_s1_1 q_hold_s1_1 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xhold_s1_1.I1)={vdda} v(xhold_s1_1.I2)=0 v(xhold_s1_1.I3)={vdda} v(xhold_s1_1.I4)=0 v(xhold_s1_1.I5)={vdda} v(xhold_s1_1.I6)=0 v(bl_hold_s1_1)={vdda} v(bln_hold_s1_1)={vdda}
* stored 1, I2 struck (0, charge into the node), hold
xhold_s1_2 bl_hold_s1_2 bln_hold_s1_2 wlh vdda 0 bitcell
xphold_s1_2 bl_hold_s1_2 bln_hold_s1_2 pchh vdda precharge
cbl_hold_s1_2 bl_hold_s1_2 0 60f
cbln_hold_s1_2 bln_hold_s1_2 0 60f
vm_hold_s1_2 q_hold_s1_2 xhold_s1_2.I2 0
ii_hold_s1_2 0 q_hold_s1_2 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xhold_s1_2.I1)={vdda} v(xhold_s1_2.I2)=0 v(xhold_s1_2.I3)={vdda} v(xhold_s1_2.I4)=0 v(xhold_s1_2.I5)={vdda} v(xhold_s1_2.I6)=0 v(bl_hold_s1_2)={vdda} v(bln_hold_s1_2)={vdda}
* stored 1, I3 struck (1, charge out of the node), hold
xhold_s1_3 bl_hold_s1_3 bln_hold_s1_3 wlh vdda 0 bitcell
xphold_s1_3 bl_hold_s1_3 bln_hold_s1_3 pchh vdda precharge
cbl_hold_s1_3 bl_hold_s1_3 0 60f
cbln_hold_s1_3 bln_hold_s1_3 0 60f
vm_hold_s1_3 xhold_s1_3.I3 q_hold_s1_3 0
ii_hold_s1_3 q_hold_s1_3 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xhold_s1_3.I1)={vdda} v(xhold_s1_3.I2)=0 v(xhold_s1_3.I3)={vdda} v(xhold_s1_3.I4)=0 v(xhold_s1_3.I5)={vdda} v(xhold_s1_3.I6)=0 v(bl_hold_s1_3)={vdda} v(bln_hold_s1_3)={vdda}
* stored 1, I4 struck (0, charge into the node), hold
xhold_s1_4 bl_hold_s1_4 bln_hold_s1_4 wlh vdda 0 bitcell
xphold_s1_4 bl_hold_s1_4 bln_hold_s1_4 pchh vdda precharge
cbl_hold_s1_4 bl_hold_s1_4 0 60f
cbln_hold_s1_4 bln_hold_s1_4 0 60f
vm_hold_s1_4 q_hold_s1_4 xhold_s1_4.I4 0
ii_hold_s1_4 0 q_hold_s1_4 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xhold_s1_4.I1)={vdda} v(xhold_s1_4.I2)=0 v(xhold_s1_4.I3)={vdda} v(xhold_s1_4.I4)=0 v(xhold_s1_4.I5)={vdda} v(xhold_s1_4.I6)=0 v(bl_hold_s1_4)={vdda} v(bln_hold_s1_4)={vdda}
* stored 1, I5 struck (1, charge out of the node), hold
xhold_s1_5 bl_hold_s1_5 bln_hold_s1_5 wlh vdda 0 bitcell
xphold_s1_5 bl_hold_s1_5 bln_hold_s1_5 pchh vdda precharge
cbl_hold_s1_5 bl_hold_s1_5 0 60f
cbln_hold_s1_5 bln_hold_s1_5 0 60f
vm_hold_s1_5 xhold_s1_5.I5 q_hold_s1_5 0
ii_hold_s1_5 q_hold_s1_5 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xhold_s1_5.I1)={vdda} v(xhold_s1_5.I2)=0 v(xhold_s1_5.I3)={vdda} v(xhold_s1_5.I4)=0 v(xhold_s1_5.I5)={vdda} v(xhold_s1_5.I6)=0 v(bl_hold_s1_5)={vdda} v(bln_hold_s1_5)={vdda}
* stored 1, I6 struck (0, charge into the node), hold
xhold_s1_6 bl_hold_s1_6 bln_hold_s1_6 wlh vdda 0 bitcell
xphold_s1_6 bl_hold_s1_6 bln_hold_s1_6 pchh vdda precharge
cbl_hold_s1_6 bl_hold_s1_6 0 60f
cbln_hold_s1_6 bln_hold_s1_6 0 60f
vm_hold_s1_6 q_hold_s1_6 xhold_s1_6.I6 0
ii_hold_s1_6 0 q_hold_s1_6 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xhold_s1_6.I1)={vdda} v(xhold_s1_6.I2)=0 v(xhold_s1_6.I3)={vdda} v(xhold_s1_6.I4)=0 v(xhold_s1_6.I5)={vdda} v(xhold_s1_6.I6)=0 v(bl_hold_s1_6)={vdda} v(bln_hold_s1_6)={vdda}
* stored 0, I1 struck (0, charge into the node), hold
xhold_s0_1 bl_hold_s0_1 bln_hold_s0_1 wlh vdda 0 bitcell
xphold_s0_1 bl_hold_s0_1 bln_hold_s0_1 pchh vdda precharge
cbl_hold_s0_1 bl_hold_s0_1 0 60f
cbln_hold_s0_1 bln_hold_s0_1 0 60f
vm_hold_s0_1 q_hold_s0_1 xhold_s0_1.I1 0
ii_hold_s0_1 0 q_hold_s0_1 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xhold_s0_1.I1)=0 v(xhold_s0_1.I2)={vdda} v(xhold_s0_1.I3)=0 v(xhold_s0_1.I4)={vdda} v(xhold_s0_1.I5)=0 v(xhold_s0_1.I6)={vdda} v(bl_hold_s0_1)={vdda} v(bln_hold_s0_1)={vdda}
* stored 0, I2 struck (1, charge out of the node), hold
xhold_s0_2 bl_hold_s0_2 bln_hold_s0_2 wlh vdda 0 bitcell
xphold_s0_2 bl_hold_s0_2 bln_hold_s0_2 pchh vdda precharge
cbl_hold_s0_2 bl_hold_s0_2 0 60f
cbln_hold_s0_2 bln_hold_s0_2 0 60f
vm_hold_s0_2 xhold_s0_2.I2 q_hold_s0_2 0
ii_hold_s0_2 q_hold_s0_2 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xhold_s0_2.I1)=0 v(xhold_s0_2.I2)={vdda} v(xhold_s0_2.I3)=0 v(xhold_s0_2.I4)={vdda} v(xhold_s0_2.I5)=0 v(xhold_s0_2.I6)={vdda} v(bl_hold_s0_2)={vdda} v(bln_hold_s0_2)={vdda}
* stored 0, I3 struck (0, charge into the node), hold
xhold_s0_3 bl_hold_s0_3 bln_hold_s0_3 wlh vdda 0 bitcell
xphold_s0_3 bl_hold_s0_3 bln_hold_s0_3 pchh vdda precharge
cbl_hold_s0_3 bl_hold_s0_3 0 60f
cbln_hold_s0_3 bln_hold_s0_3 0 60f
vm_hold_s0_3 q_hold_s0_3 xhold_s0_3.I3 0
ii_hold_s0_3 0 q_hold_s0_3 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xhold_s0_3.I1)=0 v(xhold_s0_3.I2)={vdda} v(xhold_s0_3.I3)=0 v(xhold_s0_3.I4)={vdda} v(xhold_s0_3.I5)=0 v(xhold_s0_3.I6)={vdda} v(bl_hold_s0_3)={vdda} v(bln_hold_s0_3)={vdda}
* stored 0, I4 struck (1, charge out of the node), hold
xhold_s0_4 bl_hold_s0_4 bln_hold_s0_4 wlh vdda 0 bitcell
xphold_s0_4 bl_hold_s0_4 bln_hold_s0_4 pchh vdda precharge
cbl_hold_s0_4 bl_hold_s0_4 0 60f
cbln_hold_s0_4 bln_hold_s0_4 0 60f
vm_hold_s0_4 xhold_s0_4.I4 q_hold_s0_4 0
ii_hold_s0_4 q_hold_s0_4 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xhold_s0_4.I1)=0 v(xhold_s0_4.I2)={vdda} v(xhold_s0_4.I3)=0 v(xhold_s0_4.I4)={vdda} v(xhold_s0_4.I5)=0 v(xhold_s0_4.I6)={vdda} v(bl_hold_s0_4)={vdda} v(bln_hold_s0_4)={vdda}
* stored 0, I5 struck (0, charge into the node), hold
xhold_s0_5 bl_hold_s0_5 bln_hold_s0_5 wlh vdda 0 bitcell
xphold_s0_5 bl_hold_s0_5 bln_hold_s0_5 pchh vdda precharge
cbl_hold_s0_5 bl_hold_s0_5 0 60f
cbln_hold_s0_5 bln_hold_s0_5 0 60f
vm_hold_s0_5 q_hold_s0_5 xhold_s0_5.I5 0
ii_hold_s0_5 0 q_hold_s0_5 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xhold_s0_5.I1)=0 v(xhold_s0_5.I2)={vdda} v(xhold_s0_5.I3)=0 v(xhold_s0_5.I4)={vdda} v(xhold_s0_5.I5)=0 v(xhold_s0_5.I6)={vdda} v(bl_hold_s0_5)={vdda} v(bln_hold_s0_5)={vdda}
* stored 0, I6 struck (1, charge out of the node), hold
xhold_s0_6 bl_hold_s0_6 bln_hold_s0_6 wlh vdda 0 bitcell
xphold_s0_6 bl_hold_s0_6 bln_hold_s0_6 pchh vdda precharge
cbl_hold_s0_6 bl_hold_s0_6 0 60f
cbln_hold_s0_6 bln_hold_s0_6 0 60f
vm_hold_s0_6 xhold_s0_6.I6 q_hold_s0_6 0
ii_hold_s0_6 q_hold_s0_6 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xhold_s0_6.I1)=0 v(xhold_s0_6.I2)={vdda} v(xhold_s0_6.I3)=0 v(xhold_s0_6.I4)={vdda} v(xhold_s0_6.I5)=0 v(xhold_s0_6.I6)={vdda} v(bl_hold_s0_6)={vdda} v(bln_hold_s0_6)={vdda}
* ---- read cases ----
* stored 1, I1 struck (1, charge out of the node), read
xread_s1_1 bl_read_s1_1 bln_read_s1_1 wlr vdda 0 bitcell
xpread_s1_1 bl_read_s1_1 bln_read_s1_1 pchr vdda precharge
cbl_read_s1_1 bl_read_s1_1 0 60f
cbln_read_s1_1 bln_read_s1_1 0 60f
vm_read_s1_1 xread_s1_1.I1 q_read_s1_1 0
ii_read_s1_1 q_read_s1_1 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xread_s1_1.I1)={vdda} v(xread_s1_1.I2)=0 v(xread_s1_1.I3)={vdda} v(xread_s1_1.I4)=0 v(xread_s1_1.I5)={vdda} v(xread_s1_1.I6)=0 v(bl_read_s1_1)={vdda} v(bln_read_s1_1)={vdda}
* stored 1, I2 struck (0, charge into the node), read
xread_s1_2 bl_read_s1_2 bln_read_s1_2 wlr vdda 0 bitcell
xpread_s1_2 bl_read_s1_2 bln_read_s1_2 pchr vdda precharge
cbl_read_s1_2 bl_read_s1_2 0 60f
cbln_read_s1_2 bln_read_s1_2 0 60f
vm_read_s1_2 q_read_s1_2 xread_s1_2.I2 0
ii_read_s1_2 0 q_read_s1_2 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xread_s1_2.I1)={vdda} v(xread_s1_2.I2)=0 v(xread_s1_2.I3)={vdda} v(xread_s1_2.I4)=0 v(xread_s1_2.I5)={vdda} v(xread_s1_2.I6)=0 v(bl_read_s1_2)={vdda} v(bln_read_s1_2)={vdda}
* stored 1, I3 struck (1, charge out of the node), read
xread_s1_3 bl_read_s1_3 bln_read_s1_3 wlr vdda 0 bitcell
xpread_s1_3 bl_read_s1_3 bln_read_s1_3 pchr vdda precharge
cbl_read_s1_3 bl_read_s1_3 0 60f
cbln_read_s1_3 bln_read_s1_3 0 60f
vm_read_s1_3 xread_s1_3.I3 q_read_s1_3 0
ii_read_s1_3 q_read_s1_3 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xread_s1_3.I1)={vdda} v(xread_s1_3.I2)=0 v(xread_s1_3.I3)={vdda} v(xread_s1_3.I4)=0 v(xread_s1_3.I5)={vdda} v(xread_s1_3.I6)=0 v(bl_read_s1_3)={vdda} v(bln_read_s1_3)={vdda}
* stored 1, I4 struck (0, charge into the node), read
xread_s1_4 bl_read_s1_4 bln_read_s1_4 wlr vdda 0 bitcell
xpread_s1_4 bl_read_s1_4 bln_read_s1_4 pchr vdda precharge
cbl_read_s1_4 bl_read_s1_4 0 60f
cbln_read_s1_4 bln_read_s1_4 0 60f
vm_read_s1_4 q_read_s1_4 xread_s1_4.I4 0
ii_read_s1_4 0 q_read_s1_4 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xread_s1_4.I1)={vdda} v(xread_s1_4.I2)=0 v(xread_s1_4.I3)={vdda} v(xread_s1_4.I4)=0 v(xread_s1_4.I5)={vdda} v(xread_s1_4.I6)=0 v(bl_read_s1_4)={vdda} v(bln_read_s1_4)={vdda}
* stored 1, I5 struck (1, charge out of the node), read
xread_s1_5 bl_read_s1_5 bln_read_s1_5 wlr vdda 0 bitcell
xpread_s1_5 bl_read_s1_5 bln_read_s1_5 pchr vdda precharge
cbl_read_s1_5 bl_read_s1_5 0 60f
cbln_read_s1_5 bln_read_s1_5 0 60f
vm_read_s1_5 xread_s1_5.I5 q_read_s1_5 0
ii_read_s1_5 q_read_s1_5 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xread_s1_5.I1)={vdda} v(xread_s1_5.I2)=0 v(xread_s1_5.I3)={vdda} v(xread_s1_5.I4)=0 v(xread_s1_5.I5)={vdda} v(xread_s1_5.I6)=0 v(bl_read_s1_5)={vdda} v(bln_read_s1_5)={vdda}
* stored 1, I6 struck (0, charge into the node), read
xread_s1_6 bl_read_s1_6 bln_read_s1_6 wlr vdda 0 bitcell
xpread_s1_6 bl_read_s1_6 bln_read_s1_6 pchr vdda precharge
cbl_read_s1_6 bl_read_s1_6 0 60f
cbln_read_s1_6 bln_read_s1_6 0 60f
vm_read_s1_6 q_read_s1_6 xread_s1_6.I6 0
ii_read_s1_6 0 q_read_s1_6 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xread_s1_6.I1)={vdda} v(xread_s1_6.I2)=0 v(xread_s1_6.I3)={vdda} v(xread_s1_6.I4)=0 v(xread_s1_6.I5)={vdda} v(xread_s1_6.I6)=0 v(bl_read_s1_6)={vdda} v(bln_read_s1_6)={vdda}
* stored 0, I1 struck (0, charge into the node), read
xread_s0_1 bl_read_s0_1 bln_read_s0_1 wlr vdda 0 bitcell
xpread_s0_1 bl_read_s0_1 bln_read_s0_1 pchr vdda precharge
cbl_read_s0_1 bl_read_s0_1 0 60f
cbln_read_s0_1 bln_read_s0_1 0 60f
vm_read_s0_1 q_read_s0_1 xread_s0_1.I1 0
ii_read_s0_1 0 q_read_s0_1 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xread_s0_1.I1)=0 v(xread_s0_1.I2)={vdda} v(xread_s0_1.I3)=0 v(xread_s0_1.I4)={vdda} v(xread_s0_1.I5)=0 v(xread_s0_1.I6)={vdda} v(bl_read_s0_1)={vdda} v(bln_read_s0_1)={vdda}
* stored 0, I2 struck (1, charge out of the node), read
xread_s0_2 bl_read_s0_2 bln_read_s0_2 wlr vdda 0 bitcell
xpread_s0_2 bl_read_s0_2 bln_read_s0_2 pchr vdda precharge
cbl_read_s0_2 bl_read_s0_2 0 60f
cbln_read_s0_2 bln_read_s0_2 0 60f
vm_read_s0_2 xread_s0_2.I2 q_read_s0_2 0
ii_read_s0_2 q_read_s0_2 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xread_s0_2.I1)=0 v(xread_s0_2.I2)={vdda} v(xread_s0_2.I3)=0 v(xread_s0_2.I4)={vdda} v(xread_s0_2.I5)=0 v(xread_s0_2.I6)={vdda} v(bl_read_s0_2)={vdda} v(bln_read_s0_2)={vdda}
* stored 0, I3 struck (0, charge into the node), read
xread_s0_3 bl_read_s0_3 bln_read_s0_3 wlr vdda 0 bitcell
xpread_s0_3 bl_read_s0_3 bln_read_s0_3 pchr vdda precharge
cbl_read_s0_3 bl_read_s0_3 0 60f
cbln_read_s0_3 bln_read_s0_3 0 60f
vm_read_s0_3 q_read_s0_3 xread_s0_3.I3 0
ii_read_s0_3 0 q_read_s0_3 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xread_s0_3.I1)=0 v(xread_s0_3.I2)={vdda} v(xread_s0_3.I3)=0 v(xread_s0_3.I4)={vdda} v(xread_s0_3.I5)=0 v(xread_s0_3.I6)={vdda} v(bl_read_s0_3)={vdda} v(bln_read_s0_3)={vdda}
* stored 0, I4 struck (1, charge out of the node), read
xread_s0_4 bl_read_s0_4 bln_read_s0_4 wlr vdda 0 bitcell
xpread_s0_4 bl_read_s0_4 bln_read_s0_4 pchr vdda precharge
cbl_read_s0_4 bl_read_s0_4 0 60f
cbln_read_s0_4 bln_read_s0_4 0 60f
vm_read_s0_4 xread_s0_4.I4 q_read_s0_4 0
ii_read_s0_4 q_read_s0_4 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xread_s0_4.I1)=0 v(xread_s0_4.I2)={vdda} v(xread_s0_4.I3)=0 v(xread_s0_4.I4)={vdda} v(xread_s0_4.I5)=0 v(xread_s0_4.I6)={vdda} v(bl_read_s0_4)={vdda} v(bln_read_s0_4)={vdda}
* stored 0, I5 struck (0, charge into the node), read
xread_s0_5 bl_read_s0_5 bln_read_s0_5 wlr vdda 0 bitcell
xpread_s0_5 bl_read_s0_5 bln_read_s0_5 pchr vdda precharge
cbl_read_s0_5 bl_read_s0_5 0 60f
cbln_read_s0_5 bln_read_s0_5 0 60f
vm_read_s0_5 q_read_s0_5 xread_s0_5.I5 0
ii_read_s0_5 0 q_read_s0_5 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xread_s0_5.I1)=0 v(xread_s0_5.I2)={vdda} v(xread_s0_5.I3)=0 v(xread_s0_5.I4)={vdda} v(xread_s0_5.I5)=0 v(xread_s0_5.I6)={vdda} v(bl_read_s0_5)={vdda} v(bln_read_s0_5)={vdda}
* stored 0, I6 struck (1, charge out of the node), read
xread_s0_6 bl_read_s0_6 bln_read_s0_6 wlr vdda 0 bitcell
xpread_s0_6 bl_read_s0_6 bln_read_s0_6 pchr vdda precharge
cbl_read_s0_6 bl_read_s0_6 0 60f
cbln_read_s0_6 bln_read_s0_6 0 60f
vm_read_s0_6 xread_s0_6.I6 q_read_s0_6 0
ii_read_s0_6 q_read_s0_6 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xread_s0_6.I1)=0 v(xread_s0_6.I2)={vdda} v(xread_s0_6.I3)=0 v(xread_s0_6.I4)={vdda} v(xread_s0_6.I5)=0 v(xread_s0_6.I6)={vdda} v(bl_read_s0_6)={vdda} v(bln_read_s0_6)={vdda}

.include benches/upset_measure.inc

.end
