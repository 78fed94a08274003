* qcrit: critical charge by bisection, plain 6T cell (single node) and SCCS-18T-EV cell (claimed
* critical charge by bisection: the plain 6T cell of the same devices (Q and QB alone, both
* stored values) and the SCCS-18T-EV cell (both nodes of each claimed pair), in hold, on the
* upset bench's pulse shape and recovery test (every node within 10% of its rail at 10 ns).
* Each strike is a VCCS from one shape source, its gain set by alter, so one mismatch draw
* serves every pass. A 9-point log scan from 1 to 400 fC finds the first upset even where
* recovery is not monotonic, then 5 halvings (2.4% bracket); the bracket's upper end is printed.

.param ts = 0.6n

Vdda vdda 0 {vdda}
* Word line and PCH_N come from the periphery (supply VDD): held low by their drivers' NMOS with
* the gate at VDD (rowdec's word-line driver NMOS, 4 um; timing's PCH_N pull-down stack, ~4 um)
Vdd vdd 0 {vdd}
XNwlh wlh vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XNpchh pchh vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
* pulse shape: 1 A peak factor into 1 ohm
Iref 0 vref EXP(0 1 {ts} 50p {ts} 200p)
Rref vref 0 1

* ---- 6T cell: single-node strikes, both stored values ----
* 6T, stored 1, Q struck (1, charge out)
xt1q bl_t1q bln_t1q wlh vdda 0 bitcell6t
xpt1q bl_t1q bln_t1q pchh vdda precharge
cbl_t1q bl_t1q 0 60f
cbln_t1q bln_t1q 0 60f
vm_t1q_1 xt1q.Q q_t1q_1 0
g_t1q_1 q_t1q_1 0 vref 0 1m
.ic v(xt1q.Q)={vdda} v(xt1q.QB)=0 v(bl_t1q)={vdda} v(bln_t1q)={vdda}
* 6T, stored 1, QB struck (0, charge in)
xt1qb bl_t1qb bln_t1qb wlh vdda 0 bitcell6t
xpt1qb bl_t1qb bln_t1qb pchh vdda precharge
cbl_t1qb bl_t1qb 0 60f
cbln_t1qb bln_t1qb 0 60f
vm_t1qb_1 q_t1qb_1 xt1qb.QB 0
g_t1qb_1 0 q_t1qb_1 vref 0 1m
.ic v(xt1qb.Q)={vdda} v(xt1qb.QB)=0 v(bl_t1qb)={vdda} v(bln_t1qb)={vdda}
* 6T, stored 0, Q struck (0, charge in)
xt0q bl_t0q bln_t0q wlh vdda 0 bitcell6t
xpt0q bl_t0q bln_t0q pchh vdda precharge
cbl_t0q bl_t0q 0 60f
cbln_t0q bln_t0q 0 60f
vm_t0q_1 q_t0q_1 xt0q.Q 0
g_t0q_1 0 q_t0q_1 vref 0 1m
.ic v(xt0q.Q)=0 v(xt0q.QB)={vdda} v(bl_t0q)={vdda} v(bln_t0q)={vdda}
* 6T, stored 0, QB struck (1, charge out)
xt0qb bl_t0qb bln_t0qb wlh vdda 0 bitcell6t
xpt0qb bl_t0qb bln_t0qb pchh vdda precharge
cbl_t0qb bl_t0qb 0 60f
cbln_t0qb bln_t0qb 0 60f
vm_t0qb_1 xt0qb.QB q_t0qb_1 0
g_t0qb_1 q_t0qb_1 0 vref 0 1m
.ic v(xt0qb.Q)=0 v(xt0qb.QB)={vdda} v(bl_t0qb)={vdda} v(bln_t0qb)={vdda}
* ---- SCCS-18T-EV cell: the eight claimed pairs ----
* stored 1, <I1,I3> struck
xs1_13 bl_s1_13 bln_s1_13 wlh vdda 0 bitcell
xps1_13 bl_s1_13 bln_s1_13 pchh vdda precharge
cbl_s1_13 bl_s1_13 0 60f
cbln_s1_13 bln_s1_13 0 60f
vm_s1_13_1 xs1_13.I1 q_s1_13_1 0
g_s1_13_1 q_s1_13_1 0 vref 0 1m
vm_s1_13_2 xs1_13.I3 q_s1_13_2 0
g_s1_13_2 q_s1_13_2 0 vref 0 1m
.ic v(xs1_13.I1)={vdda} v(xs1_13.I2)=0 v(xs1_13.I3)={vdda} v(xs1_13.I4)=0 v(xs1_13.I5)={vdda} v(xs1_13.I6)=0 v(bl_s1_13)={vdda} v(bln_s1_13)={vdda}
* stored 1, <I1,I5> struck
xs1_15 bl_s1_15 bln_s1_15 wlh vdda 0 bitcell
xps1_15 bl_s1_15 bln_s1_15 pchh vdda precharge
cbl_s1_15 bl_s1_15 0 60f
cbln_s1_15 bln_s1_15 0 60f
vm_s1_15_1 xs1_15.I1 q_s1_15_1 0
g_s1_15_1 q_s1_15_1 0 vref 0 1m
vm_s1_15_2 xs1_15.I5 q_s1_15_2 0
g_s1_15_2 q_s1_15_2 0 vref 0 1m
.ic v(xs1_15.I1)={vdda} v(xs1_15.I2)=0 v(xs1_15.I3)={vdda} v(xs1_15.I4)=0 v(xs1_15.I5)={vdda} v(xs1_15.I6)=0 v(bl_s1_15)={vdda} v(bln_s1_15)={vdda}
* stored 1, <I1,I6> struck
xs1_16 bl_s1_16 bln_s1_16 wlh vdda 0 bitcell
xps1_16 bl_s1_16 bln_s1_16 pchh vdda precharge
cbl_s1_16 bl_s1_16 0 60f
cbln_s1_16 bln_s1_16 0 60f
vm_s1_16_1 xs1_16.I1 q_s1_16_1 0
g_s1_16_1 q_s1_16_1 0 vref 0 1m
vm_s1_16_2 q_s1_16_2 xs1_16.I6 0
g_s1_16_2 0 q_s1_16_2 vref 0 1m
.ic v(xs1_16.I1)={vdda} v(xs1_16.I2)=0 v(xs1_16.I3)={vdda} v(xs1_16.I4)=0 v(xs1_16.I5)={vdda} v(xs1_16.I6)=0 v(bl_s1_16)={vdda} v(bln_s1_16)={vdda}
* stored 1, <I2,I5> struck
xs1_25 bl_s1_25 bln_s1_25 wlh vdda 0 bitcell
xps1_25 bl_s1_25 bln_s1_25 pchh vdda precharge
cbl_s1_25 bl_s1_25 0 60f
cbln_s1_25 bln_s1_25 0 60f
vm_s1_25_1 q_s1_25_1 xs1_25.I2 0
g_s1_25_1 0 q_s1_25_1 vref 0 1m
vm_s1_25_2 xs1_25.I5 q_s1_25_2 0
g_s1_25_2 q_s1_25_2 0 vref 0 1m
.ic v(xs1_25.I1)={vdda} v(xs1_25.I2)=0 v(xs1_25.I3)={vdda} v(xs1_25.I4)=0 v(xs1_25.I5)={vdda} v(xs1_25.I6)=0 v(bl_s1_25)={vdda} v(bln_s1_25)={vdda}
* stored 1, <I3,I4> struck
xs1_34 bl_s1_34 bln_s1_34 wlh vdda 0 bitcell
xps1_34 bl_s1_34 bln_s1_34 pchh vdda precharge
cbl_s1_34 bl_s1_34 0 60f
cbln_s1_34 bln_s1_34 0 60f
vm_s1_34_1 xs1_34.I3 q_s1_34_1 0
g_s1_34_1 q_s1_34_1 0 vref 0 1m
vm_s1_34_2 q_s1_34_2 xs1_34.I4 0
g_s1_34_2 0 q_s1_34_2 vref 0 1m
.ic v(xs1_34.I1)={vdda} v(xs1_34.I2)=0 v(xs1_34.I3)={vdda} v(xs1_34.I4)=0 v(xs1_34.I5)={vdda} v(xs1_34.I6)=0 v(bl_s1_34)={vdda} v(bln_s1_34)={vdda}
* stored 0, <I2,I4> struck
xs0_24 bl_s0_24 bln_s0_24 wlh vdda 0 bitcell
xps0_24 bl_s0_24 bln_s0_24 pchh vdda precharge
cbl_s0_24 bl_s0_24 0 60f
cbln_s0_24 bln_s0_24 0 60f
vm_s0_24_1 xs0_24.I2 q_s0_24_1 0
g_s0_24_1 q_s0_24_1 0 vref 0 1m
vm_s0_24_2 xs0_24.I4 q_s0_24_2 0
g_s0_24_2 q_s0_24_2 0 vref 0 1m
.ic v(xs0_24.I1)=0 v(xs0_24.I2)={vdda} v(xs0_24.I3)=0 v(xs0_24.I4)={vdda} v(xs0_24.I5)=0 v(xs0_24.I6)={vdda} v(bl_s0_24)={vdda} v(bln_s0_24)={vdda}
* stored 0, <I2,I5> struck
xs0_25 bl_s0_25 bln_s0_25 wlh vdda 0 bitcell
xps0_25 bl_s0_25 bln_s0_25 pchh vdda precharge
cbl_s0_25 bl_s0_25 0 60f
cbln_s0_25 bln_s0_25 0 60f
vm_s0_25_1 xs0_25.I2 q_s0_25_1 0
g_s0_25_1 q_s0_25_1 0 vref 0 1m
vm_s0_25_2 q_s0_25_2 xs0_25.I5 0
g_s0_25_2 0 q_s0_25_2 vref 0 1m
.ic v(xs0_25.I1)=0 v(xs0_25.I2)={vdda} v(xs0_25.I3)=0 v(xs0_25.I4)={vdda} v(xs0_25.I5)=0 v(xs0_25.I6)={vdda} v(bl_s0_25)={vdda} v(bln_s0_25)={vdda}
* stored 0, <I3,I4> struck
xs0_34 bl_s0_34 bln_s0_34 wlh vdda 0 bitcell
xps0_34 bl_s0_34 bln_s0_34 pchh vdda precharge
cbl_s0_34 bl_s0_34 0 60f
cbln_s0_34 bln_s0_34 0 60f
vm_s0_34_1 q_s0_34_1 xs0_34.I3 0
g_s0_34_1 0 q_s0_34_1 vref 0 1m
vm_s0_34_2 xs0_34.I4 q_s0_34_2 0
g_s0_34_2 q_s0_34_2 0 vref 0 1m
.ic v(xs0_34.I1)=0 v(xs0_34.I2)={vdda} v(xs0_34.I3)=0 v(xs0_34.I4)={vdda} v(xs0_34.I5)=0 v(xs0_34.I6)={vdda} v(bl_s0_34)={vdda} v(bln_s0_34)={vdda}

.include benches/qcrit_measure.inc

.end
