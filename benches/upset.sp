* upset: 100 fC single-node injection into every storage node of the SCCS-18T-EV cell
* 24 cells, each on its own precharge and 60 fF bitlines: each of I1..I6 struck, both stored
* values, at the polarity of its off device, in hold (word line low) and early in a read (PCH_N
* up at 0.3 ns, word line 50% at 0.5 ns and up for 2.5 ns, the macro's longest read word line,
* bitlines floating until 3.35 ns).
* I(t) = Ipeak (exp(-t/200 ps) - exp(-t/50 ps)) from 0.6 ns, 100 fC, through a 0 V ammeter whose
* charge is printed; the struck node must move by more than half the supply, else the source is
* off its node and the case fails by name.
* A case recovers when, 10 ns after the strike, the struck node is within 10% of its rail and all
* six nodes are at their rails; its time runs to the struck node's last entry into that band.
* recovery_ns (all 24) and recovery_hold_ns (the 12 hold cases) are printed only when every case
* of their set recovered; else each failed case is named.
* No uic: with uic these MOS models start from uncharged capacitances and the cells jump.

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
