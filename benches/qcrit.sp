* qcrit: critical charge by bisection, plain 6T cell (single node) and SCCS-18T-EV cell (claimed
* node pairs), hold
*
* Cells on their own bitline pairs (the column's precharge cell, on, and 60 fF a bitline), word
* line held low by its driver's NMOS:
*   6T (bitcell6t, the SCCS cell's device sizes): Q and QB struck alone, both stored values
*     (t1q t1qb t0q t0qb: t<stored value><node>);
*   SCCS-18T-EV (bitcell): both nodes of each claimed pair struck at once, each with the charge
*     under search (stored 1: <I1,I3> <I1,I5> <I1,I6> <I2,I5> <I3,I4>; stored 0: <I2,I4>
*     <I2,I5> <I3,I4>).
* Pulse: I(t) = Ipeak (exp(-t/200 ps) - exp(-t/50 ps)) from 0.6 ns, Q = Ipeak x 150 ps, at the
* polarity of the struck node's off device, as in the upset and dnu benches. The shape is an
* EXP current into 1 ohm (node vref, 1 V = 1 A of shape); each strike is a VCCS from vref whose
* gain is Ipeak, set by alter between runs (no netlist change, so a mismatch draw stays).
* Upset: a cell is upset when any of its nodes is not within 10% of its rail at the end of the
* 10 ns window (the recovery test of the upset and dnu benches).
* Search, in one ngspice run, every case at once: a scan of 12 charges evenly spaced on a log
* scale from 1 fC to 400 fC (each 1.72 times the last), then 5 halvings, on a log scale, of the
* bracket between the last charge that recovered and the first that upset (final bracket 1.7%
* wide). The scan makes the search find the smallest charge that upsets even where recovery is
* not monotonic in charge (a case that recovers again at a larger scan charge is echoed), up to
* windows narrower than one scan step. A case prints the bracket's upper end (the smallest
* charge seen to upset). A case never upset prints 400 and says that it is a lower bound; a case
* upset at 1 fC prints 1 and says that it is an upper bound.
* Prints q6t_<case>_fc and q6t_fc (the smallest of the four), qdnu_<pair>_fc and qdnu_fc (the
* smallest over the eight pairs), and charge_ratio_min/max: the integrated charge of every
* source in the top-bound run over the intended 400 fC (each source reaches its node through a
* 0 V ammeter; its node's response is checked in the upset and dnu benches).
* Start: the .ic levels are held through an operating point (no uic: with uic these MOS models
* start from uncharged capacitances and the cells jump at t = 0). Time step at most 10 ps.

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

.control
set c6 = ( t1q t1qb t0q t0qb )
set cp = ( s1_13 s1_15 s1_16 s1_25 s1_34 s0_24 s0_25 s0_34 )
* stored level of each SCCS node for stored 1 (odd nodes high)
set odd = ( 1 0 1 0 1 0 )
set ps = ( 1 1 1 1 1 0 0 0 )
* charges in ln(fC): scan point k (1 to 12) is ln 1 + (k - 1)/11 ln 400
let lqbot = ln(1)
let lqtop = ln(400)
let lstep = (lqtop - lqbot)/11
foreach c $c6 $cp
  let found_{$c} = 0
  let lo_{$c} = lqbot
  let hi_{$c} = lqtop
  let upbot_{$c} = 0
  let reup_{$c} = 0
end
let rmin = 1e9
let rmax = -1e9
* passes 1 to 12: the scan; passes 13 to 17: halvings
foreach pass 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  setplot const
  let np = $pass
  foreach c $c6 $cp
    if np le 12
      let lq_{$c} = lqbot + (np - 1)*lstep
    else
      let lq_{$c} = 0.5*(lo_{$c} + hi_{$c})
    end
    let ipk = exp(lq_{$c})*1e-15/150e-12
    alter @g_{$c}_1[gain] = $&ipk
  end
  foreach c $cp
    let ipk = exp(lq_{$c})*1e-15/150e-12
    alter @g_{$c}_2[gain] = $&ipk
  end
  tran 10p 10.6n
  set tp = $curplot
  let e = length(time) - 1
  let vs = v(vdda)[e]
  * upset flags of this pass, in the run's plot
  foreach c t1q t1qb
    let qe = v(x{$c}.q)[e]
    let qbe = v(x{$c}.qb)[e]
    let ok = (qe gt 0.9*vs) and (qbe lt 0.1*vs)
    let up_{$c} = 1 - ok
  end
  foreach c t0q t0qb
    let qe = v(x{$c}.q)[e]
    let qbe = v(x{$c}.qb)[e]
    let ok = (qe lt 0.1*vs) and (qbe gt 0.9*vs)
    let up_{$c} = 1 - ok
  end
  foreach i 1 2 3 4 5 6 7 8
    set c = $cp[$i]
    set s = $ps[$i]
    let ok = 1
    foreach j 1 2 3 4 5 6
      let vj = v(x{$c}.i{$j})[e]
      if $odd[$j] = $s
        let ok = ok and (vj gt 0.9*vs)
      else
        let ok = ok and (vj lt 0.1*vs)
      end
    end
    let up_{$c} = 1 - ok
  end
  * charge check in the top-bound run (pass 12): integrated over intended
  if np = 12
    foreach src t1q_1 t1qb_1 t0q_1 t0qb_1 s1_13_1 s1_13_2 s1_15_1 s1_15_2 s1_16_1 s1_16_2 s1_25_1 s1_25_2 s1_34_1 s1_34_2 s0_24_1 s0_24_2 s0_25_1 s0_25_2 s0_34_1 s0_34_2
      meas tran qsrc integ i(vm_{$src}) from=0 to=10.6n
      let r = qsrc/400e-15
      let rmin = r*(r lt rmin) + rmin*(r ge rmin)
      let rmax = r*(r gt rmax) + rmax*(r le rmax)
    end
    set rmin = "$&rmin"
    set rmax = "$&rmax"
  end
  * update the brackets in the constants plot
  setplot const
  foreach c $c6 $cp
    let u = {$tp}.up_{$c}
    let f = found_{$c}
    if np le 12
      if f
        if u = 0
          let reup_{$c} = 1
        end
      else
        if u
          let found_{$c} = 1
          let hi_{$c} = lq_{$c}
          let lo_{$c} = lq_{$c} - lstep
          if np = 1
            let upbot_{$c} = 1
          end
        end
      end
    else
      if f
        if u
          let hi_{$c} = lq_{$c}
        else
          let lo_{$c} = lq_{$c}
        end
      end
    end
  end
  destroy $tp
end
echo "charge_ratio_min = $rmin"
echo "charge_ratio_max = $rmax"
* results
let q6 = 1e9
let qd = 1e9
foreach c $c6 $cp
  let q = exp(hi_{$c})
  let f = found_{$c}
  let ub = upbot_{$c}
  let ru = reup_{$c}
  if f = 0
    let q = exp(lqtop)
    echo "qcrit: {$c}: no upset up to 400 fC a node; 400 fC is a lower bound"
  end
  if ub = 1
    let q = exp(lqbot)
    echo "qcrit: {$c}: upset at 1 fC a node; 1 fC is an upper bound"
  end
  if ru = 1
    echo "qcrit: {$c}: recovers again at a scan charge above its first upset"
  end
end
foreach c $c6
  let q = exp(hi_{$c})
  let f = found_{$c}
  let ub = upbot_{$c}
  if f = 0
    let q = exp(lqtop)
  end
  if ub = 1
    let q = exp(lqbot)
  end
  echo "q6t_{$c}_fc = $&q"
  let q6 = q*(q lt q6) + q6*(q ge q6)
end
foreach c $cp
  let q = exp(hi_{$c})
  let f = found_{$c}
  let ub = upbot_{$c}
  if f = 0
    let q = exp(lqtop)
  end
  if ub = 1
    let q = exp(lqbot)
  end
  echo "qdnu_{$c}_fc = $&q"
  let qd = q*(q lt qd) + qd*(q ge qd)
end
echo "q6t_fc = $&q6"
echo "qdnu_fc = $&qd"
.endc
.end
