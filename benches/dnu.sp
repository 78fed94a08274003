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

.control
tran 10p 10.6n
let e = length(time) - 1
let vs = v(vdda)[e]
let ts = 0.6n
let after = time gt ts
let lvh = 0.9*vs
let lvl = 0.1*vs
* stored level of each node for stored 1 (odd nodes high)
set odd = ( 1 0 1 0 1 0 )
* the eight pairs: stored value, first node, second node
set ps = ( 1 1 1 1 1 0 0 0 )
set pa = ( 1 1 1 2 3 2 2 3 )
set pb = ( 3 5 6 5 4 4 5 4 )
let nfail = 0
let qmin = 1e9
let qmax = -1e9
foreach i 1 2 3 4 5 6 7 8
  set s = $ps[$i]
  set a = $pa[$i]
  set b = $pb[$i]
  set c = s{$s}_{$a}{$b}
  set name = s{$s}_I{$a}_I{$b}
  let ok = 1
  * all six nodes within 10% of their rails at the end of the window
  foreach j 1 2 3 4 5 6
    let vj = v(x{$c}.i{$j})[e]
    if $odd[$j] = $s
      if vj lt lvh
        let ok = 0
      end
    else
      if vj gt lvl
        let ok = 0
      end
    end
  end
  let rec = 0
  foreach k $a $b
    meas tran qc integ i(vm_{$c}_{$k}) from=0 to=10.6n
    let qfc = qc*1e15
    let qmin = qfc*(qfc lt qmin) + qmin*(qfc ge qmin)
    let qmax = qfc*(qfc gt qmax) + qmax*(qfc le qmax)
    let vn = v(x{$c}.i{$k})
    if $odd[$k] = $s
      let ex = 1000*(vs - vecmin(after*vn + (1 - after)*10))
    else
      let ex = 1000*vecmax(after*vn - (1 - after)*10)
    end
    echo "excursion_{$name}_I{$k}_mv = $&ex"
    if ex lt 500*vs
      let ok = 0
      echo "dnu: {$name}: struck node I{$k} moved less than half the supply (source not on its node?)"
    end
    if ok = 1
      * it left the band after ts and ends in it: its last entry exists
      if $odd[$k] = $s
        meas tran tin when v(x{$c}.i{$k})=$&lvh rise=last
      else
        meas tran tin when v(x{$c}.i{$k})=$&lvl fall=last
      end
      let rk = (tin - ts)*1e9
      let rec = rk*(rk gt rec) + rec*(rk le rec)
    end
  end
  if ok = 1
    echo "recovery_{$name}_ns = $&rec"
  else
    echo "unrecovered: {$name}"
    let nfail = nfail + 1
  end
end
echo "charge_fc = $&qmin"
echo "charge_max_fc = $&qmax"
echo "failed_pairs = $&nfail"
.endc
.end
