* fight: contention levels of the SCCS-18T-EV cell, twelve node-and-value cases (design bench, no row)
*
* Each case holds one storage node at the opposite of its stored value (a source with a 50 ps
* edge at 100 ps; a 100 fC strike holds a node for 300 to 500 ps) and reads the levels at the
* end of a 1.5 ns hold, where they have settled: the long pull-downs' gate capacitance makes
* the settling slower than a strike, and the 50 ps edge kicks the contended node (upwards)
* through that device's gate-drain capacitance. The settled level is the DC contention that the
* sizing rule is about; the dynamics of a real strike are the upset bench's. A case whose
* contended node still moves more than 2 mV over the last 200 ps is echoed as not settled and
* voids fight_worst_mv. A plain .op is not used for the held cells: with the node held for
* ever, the nodes left floating (both devices off) may drift by leakage.
* A node whose PMOS gate is below VDDA/2 and whose NMOS gate is above it has both devices on: it
* is contended. Under the cell's PMOS-dominant sizing rule every contended node must stay within
* |Vtp| of VDDA, so that the PMOS it gates stays off. The deck prints, for each case, every
* contended node's excursion below VDDA (fight_<case>_I<k>_mv), the worst per case, the worst
* over all twelve (fight_worst_mv), |Vtp| (vtp_mv) and their difference (fight_margin_mv, must
* be > 0). A case with no contended node, or a held node that did not reach the held level, is
* echoed by name and voids fight_worst_mv.
* |Vtp|: constant-current threshold (100 nA x W/L) of a diode-connected PMOS of the cell's
* pull-up size at the same corner and temperature, from an operating point before the transient.
* Word line low, bitlines at VDDA. The .ic levels start each cell through an operating point.
* Plain ngspice; the header supplies models, the corner, {vdda} and the cells.

* pull-up size of bitcell P1..P6: keep equal to wpu, lpu in cells/bitcell.spice
.param fwp = 0.3u
.param flp = 0.13u

Vdda vdda 0 {vdda}
Vwl wl 0 0

* stored 1: I1 = I3 = I5 = 1, I2 = I4 = I6 = 0; stored 0 the inverse
xs1_1 vdda vdda wl vdda 0 bitcell
xs1_2 vdda vdda wl vdda 0 bitcell
xs1_3 vdda vdda wl vdda 0 bitcell
xs1_4 vdda vdda wl vdda 0 bitcell
xs1_5 vdda vdda wl vdda 0 bitcell
xs1_6 vdda vdda wl vdda 0 bitcell
xs0_1 vdda vdda wl vdda 0 bitcell
xs0_2 vdda vdda wl vdda 0 bitcell
xs0_3 vdda vdda wl vdda 0 bitcell
xs0_4 vdda vdda wl vdda 0 bitcell
xs0_5 vdda vdda wl vdda 0 bitcell
xs0_6 vdda vdda wl vdda 0 bitcell

* the held node of each case, at the opposite of its stored value
Vh_s1_1 xs1_1.I1 0 PWL(0 {vdda} 100p {vdda} 150p 0)
Vh_s1_2 xs1_2.I2 0 PWL(0 0 100p 0 150p {vdda})
Vh_s1_3 xs1_3.I3 0 PWL(0 {vdda} 100p {vdda} 150p 0)
Vh_s1_4 xs1_4.I4 0 PWL(0 0 100p 0 150p {vdda})
Vh_s1_5 xs1_5.I5 0 PWL(0 {vdda} 100p {vdda} 150p 0)
Vh_s1_6 xs1_6.I6 0 PWL(0 0 100p 0 150p {vdda})
Vh_s0_1 xs0_1.I1 0 PWL(0 0 100p 0 150p {vdda})
Vh_s0_2 xs0_2.I2 0 PWL(0 {vdda} 100p {vdda} 150p 0)
Vh_s0_3 xs0_3.I3 0 PWL(0 0 100p 0 150p {vdda})
Vh_s0_4 xs0_4.I4 0 PWL(0 {vdda} 100p {vdda} 150p 0)
Vh_s0_5 xs0_5.I5 0 PWL(0 0 100p 0 150p {vdda})
Vh_s0_6 xs0_6.I6 0 PWL(0 {vdda} 100p {vdda} 150p 0)

* each cell starts from its stored state
.ic v(xs1_1.I1)={vdda} v(xs1_1.I2)=0 v(xs1_1.I3)={vdda} v(xs1_1.I4)=0 v(xs1_1.I5)={vdda} v(xs1_1.I6)=0
.ic v(xs1_2.I1)={vdda} v(xs1_2.I2)=0 v(xs1_2.I3)={vdda} v(xs1_2.I4)=0 v(xs1_2.I5)={vdda} v(xs1_2.I6)=0
.ic v(xs1_3.I1)={vdda} v(xs1_3.I2)=0 v(xs1_3.I3)={vdda} v(xs1_3.I4)=0 v(xs1_3.I5)={vdda} v(xs1_3.I6)=0
.ic v(xs1_4.I1)={vdda} v(xs1_4.I2)=0 v(xs1_4.I3)={vdda} v(xs1_4.I4)=0 v(xs1_4.I5)={vdda} v(xs1_4.I6)=0
.ic v(xs1_5.I1)={vdda} v(xs1_5.I2)=0 v(xs1_5.I3)={vdda} v(xs1_5.I4)=0 v(xs1_5.I5)={vdda} v(xs1_5.I6)=0
.ic v(xs1_6.I1)={vdda} v(xs1_6.I2)=0 v(xs1_6.I3)={vdda} v(xs1_6.I4)=0 v(xs1_6.I5)={vdda} v(xs1_6.I6)=0
.ic v(xs0_1.I1)=0 v(xs0_1.I2)={vdda} v(xs0_1.I3)=0 v(xs0_1.I4)={vdda} v(xs0_1.I5)=0 v(xs0_1.I6)={vdda}
.ic v(xs0_2.I1)=0 v(xs0_2.I2)={vdda} v(xs0_2.I3)=0 v(xs0_2.I4)={vdda} v(xs0_2.I5)=0 v(xs0_2.I6)={vdda}
.ic v(xs0_3.I1)=0 v(xs0_3.I2)={vdda} v(xs0_3.I3)=0 v(xs0_3.I4)={vdda} v(xs0_3.I5)=0 v(xs0_3.I6)={vdda}
.ic v(xs0_4.I1)=0 v(xs0_4.I2)={vdda} v(xs0_4.I3)=0 v(xs0_4.I4)={vdda} v(xs0_4.I5)=0 v(xs0_4.I6)={vdda}
.ic v(xs0_5.I1)=0 v(xs0_5.I2)={vdda} v(xs0_5.I3)=0 v(xs0_5.I4)={vdda} v(xs0_5.I5)=0 v(xs0_5.I6)={vdda}
.ic v(xs0_6.I1)=0 v(xs0_6.I2)={vdda} v(xs0_6.I3)=0 v(xs0_6.I4)={vdda} v(xs0_6.I5)=0 v(xs0_6.I6)={vdda}

* |Vtp| reference: diode-connected PMOS of the pull-up size carrying 100 nA x W/L
XPVT vtp vtp vdda vdda sg13_lv_pmos w={fwp} l={flp}
Ivt vtp 0 {100n*fwp/flp}

.include benches/fight_measure.inc
.end
