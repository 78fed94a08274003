* dnu: 100 fC into both nodes of each claimed node pair of the SCCS-18T-EV cell, hold
* the eight pairs that the cell claims to recover from (Yan et al., "Two sextuple cross-coupled
* SRAM cells with double-node-upset protection and cost optimization for aerospace
* applications", Section IV), both nodes struck at once with 100 fC each, in hold, on the
* upset bench's pulse and recovery test; failed_pairs counts the pairs that did not recover and
* names each.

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
