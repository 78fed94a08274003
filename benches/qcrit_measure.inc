.control
set c6 = ( t1q t1qb t0q t0qb )
set cp = ( s1_13 s1_15 s1_16 s1_25 s1_34 s0_24 s0_25 s0_34 )
* stored level of each SCCS node for stored 1 (odd nodes high)
set odd = ( 1 0 1 0 1 0 )
set ps = ( 1 1 1 1 1 0 0 0 )
* charges in ln(fC): scan point k (1 to 9) is ln 1 + (k - 1)/8 ln 400
let lqbot = ln(1)
let lqtop = ln(400)
let lstep = (lqtop - lqbot)/8
foreach c $c6 $cp
  let found_{$c} = 0
  let lo_{$c} = lqbot
  let hi_{$c} = lqtop
  let upbot_{$c} = 0
  let reup_{$c} = 0
end
let rmin = 1e9
let rmax = -1e9
* passes 1 to 9: the scan; passes 10 to 14: halvings
foreach pass 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  setplot const
  let np = $pass
  foreach c $c6 $cp
    if np le 9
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
  * charge check in the top-bound run (pass 9): integrated over intended
  if np = 9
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
    if np le 9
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