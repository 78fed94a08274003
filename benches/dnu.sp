* dnu: 100 fC into both nodes of each claimed node pair of the SCCS-18T-EV cell, hold
*
* The eight pairs that the cell claims to recover from (Yan et al., "Two sextuple cross-coupled
* SRAM cells with double-node-upset protection and cost optimization for aerospace
* applications", Section IV): stored 1: <I1,I3> <I1,I5> <I1,I6> <I2,I5> <I3,I4>; stored 0:
* <I2,I4> <I2,I5> <I3,I4>.
* Eight cells side by side in one transient, each on its own bitline pair (the column's
* precharge cell, on, and 60 fF a bitline), word line held low by its driver's NMOS.
* Both nodes of a pair are struck at the same time, each at the polarity of its off device (a
* node at 1 loses charge, a node at 0 gains it), each with 100 fC:
* I(t) = Ipeak (exp(-t/200 ps) - exp(-t/50 ps)) from ts = 0.6 ns (ngspice EXP source with both
* delays at ts), Ipeak = 0.667 mA; every source's charge is integrated through its 0 V ammeter
* (charge_fc: the smallest of the 16, charge_max_fc: the largest).
* Each struck node's peak excursion after ts must exceed half the supply (the source reaches
* its node), else the pair fails by name.
* Window 10 ns from ts. A pair recovers when all six nodes end within 10% of their rails; its
* recovery time (recovery_<pair>_ns) is from ts to the later of its two struck nodes' last
* entry into that band. failed_pairs counts the pairs that did not recover (0 when all did),
* and each is echoed by name ("unrecovered: <pair>"). Pair names: s<stored value>_I<a>_I<b>.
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

* stored 1, <I1,I3> struck
xs1_13 bl_s1_13 bln_s1_13 wlh vdda 0 bitcell
xps1_13 bl_s1_13 bln_s1_13 pchh vdda precharge
cbl_s1_13 bl_s1_13 0 60f
cbln_s1_13 bln_s1_13 0 60f
vm_s1_13_1 xs1_13.I1 q_s1_13_1 0
ii_s1_13_1 q_s1_13_1 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
vm_s1_13_3 xs1_13.I3 q_s1_13_3 0
ii_s1_13_3 q_s1_13_3 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xs1_13.I1)={vdda} v(xs1_13.I2)=0 v(xs1_13.I3)={vdda} v(xs1_13.I4)=0 v(xs1_13.I5)={vdda} v(xs1_13.I6)=0 v(bl_s1_13)={vdda} v(bln_s1_13)={vdda}
* stored 1, <I1,I5> struck
xs1_15 bl_s1_15 bln_s1_15 wlh vdda 0 bitcell
xps1_15 bl_s1_15 bln_s1_15 pchh vdda precharge
cbl_s1_15 bl_s1_15 0 60f
cbln_s1_15 bln_s1_15 0 60f
vm_s1_15_1 xs1_15.I1 q_s1_15_1 0
ii_s1_15_1 q_s1_15_1 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
vm_s1_15_5 xs1_15.I5 q_s1_15_5 0
ii_s1_15_5 q_s1_15_5 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xs1_15.I1)={vdda} v(xs1_15.I2)=0 v(xs1_15.I3)={vdda} v(xs1_15.I4)=0 v(xs1_15.I5)={vdda} v(xs1_15.I6)=0 v(bl_s1_15)={vdda} v(bln_s1_15)={vdda}
* stored 1, <I1,I6> struck
xs1_16 bl_s1_16 bln_s1_16 wlh vdda 0 bitcell
xps1_16 bl_s1_16 bln_s1_16 pchh vdda precharge
cbl_s1_16 bl_s1_16 0 60f
cbln_s1_16 bln_s1_16 0 60f
vm_s1_16_1 xs1_16.I1 q_s1_16_1 0
ii_s1_16_1 q_s1_16_1 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
vm_s1_16_6 q_s1_16_6 xs1_16.I6 0
ii_s1_16_6 0 q_s1_16_6 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xs1_16.I1)={vdda} v(xs1_16.I2)=0 v(xs1_16.I3)={vdda} v(xs1_16.I4)=0 v(xs1_16.I5)={vdda} v(xs1_16.I6)=0 v(bl_s1_16)={vdda} v(bln_s1_16)={vdda}
* stored 1, <I2,I5> struck
xs1_25 bl_s1_25 bln_s1_25 wlh vdda 0 bitcell
xps1_25 bl_s1_25 bln_s1_25 pchh vdda precharge
cbl_s1_25 bl_s1_25 0 60f
cbln_s1_25 bln_s1_25 0 60f
vm_s1_25_2 q_s1_25_2 xs1_25.I2 0
ii_s1_25_2 0 q_s1_25_2 EXP(0 {ipk} {ts} 50p {ts} 200p)
vm_s1_25_5 xs1_25.I5 q_s1_25_5 0
ii_s1_25_5 q_s1_25_5 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xs1_25.I1)={vdda} v(xs1_25.I2)=0 v(xs1_25.I3)={vdda} v(xs1_25.I4)=0 v(xs1_25.I5)={vdda} v(xs1_25.I6)=0 v(bl_s1_25)={vdda} v(bln_s1_25)={vdda}
* stored 1, <I3,I4> struck
xs1_34 bl_s1_34 bln_s1_34 wlh vdda 0 bitcell
xps1_34 bl_s1_34 bln_s1_34 pchh vdda precharge
cbl_s1_34 bl_s1_34 0 60f
cbln_s1_34 bln_s1_34 0 60f
vm_s1_34_3 xs1_34.I3 q_s1_34_3 0
ii_s1_34_3 q_s1_34_3 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
vm_s1_34_4 q_s1_34_4 xs1_34.I4 0
ii_s1_34_4 0 q_s1_34_4 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xs1_34.I1)={vdda} v(xs1_34.I2)=0 v(xs1_34.I3)={vdda} v(xs1_34.I4)=0 v(xs1_34.I5)={vdda} v(xs1_34.I6)=0 v(bl_s1_34)={vdda} v(bln_s1_34)={vdda}
* stored 0, <I2,I4> struck
xs0_24 bl_s0_24 bln_s0_24 wlh vdda 0 bitcell
xps0_24 bl_s0_24 bln_s0_24 pchh vdda precharge
cbl_s0_24 bl_s0_24 0 60f
cbln_s0_24 bln_s0_24 0 60f
vm_s0_24_2 xs0_24.I2 q_s0_24_2 0
ii_s0_24_2 q_s0_24_2 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
vm_s0_24_4 xs0_24.I4 q_s0_24_4 0
ii_s0_24_4 q_s0_24_4 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xs0_24.I1)=0 v(xs0_24.I2)={vdda} v(xs0_24.I3)=0 v(xs0_24.I4)={vdda} v(xs0_24.I5)=0 v(xs0_24.I6)={vdda} v(bl_s0_24)={vdda} v(bln_s0_24)={vdda}
* stored 0, <I2,I5> struck
xs0_25 bl_s0_25 bln_s0_25 wlh vdda 0 bitcell
xps0_25 bl_s0_25 bln_s0_25 pchh vdda precharge
cbl_s0_25 bl_s0_25 0 60f
cbln_s0_25 bln_s0_25 0 60f
vm_s0_25_2 xs0_25.I2 q_s0_25_2 0
ii_s0_25_2 q_s0_25_2 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
vm_s0_25_5 q_s0_25_5 xs0_25.I5 0
ii_s0_25_5 0 q_s0_25_5 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xs0_25.I1)=0 v(xs0_25.I2)={vdda} v(xs0_25.I3)=0 v(xs0_25.I4)={vdda} v(xs0_25.I5)=0 v(xs0_25.I6)={vdda} v(bl_s0_25)={vdda} v(bln_s0_25)={vdda}
* stored 0, <I3,I4> struck
xs0_34 bl_s0_34 bln_s0_34 wlh vdda 0 bitcell
xps0_34 bl_s0_34 bln_s0_34 pchh vdda precharge
cbl_s0_34 bl_s0_34 0 60f
cbln_s0_34 bln_s0_34 0 60f
vm_s0_34_3 q_s0_34_3 xs0_34.I3 0
ii_s0_34_3 0 q_s0_34_3 EXP(0 {ipk} {ts} 50p {ts} 200p)
vm_s0_34_4 xs0_34.I4 q_s0_34_4 0
ii_s0_34_4 q_s0_34_4 0 EXP(0 {ipk} {ts} 50p {ts} 200p)
.ic v(xs0_34.I1)=0 v(xs0_34.I2)={vdda} v(xs0_34.I3)=0 v(xs0_34.I4)={vdda} v(xs0_34.I5)=0 v(xs0_34.I6)={vdda} v(bl_s0_34)={vdda} v(bln_s0_34)={vdda}

.include benches/dnu_measure.inc

.end
