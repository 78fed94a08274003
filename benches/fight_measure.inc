.control
op
let vtp_op = 1000*(v(vdda) - v(vtp))
set vtp_op = "$&vtp_op"
* no uic: the .ic levels are held through an operating point, so every device starts charged
* (with uic these MOS models start from uncharged capacitances and the cells jump at t = 0)
tran 1p 1.6n
let vtp_mv = $vtp_op
* levels at the last point, the end of the 1.5 ns hold, and 200 ps before it
let e = length(time) - 1
let vs = v(vdda)[e]
let ntime = length(time)
let e2 = vecmax((time le 1.4n)*vector(ntime))
* gate of each node's PMOS and NMOS (connectivity table of the cell)
set pg = ( 2 3 6 1 4 5 )
set ng = ( 6 5 4 3 2 1 )
* stored level of each node for stored 1 (odd nodes high)
set odd = ( 1 0 1 0 1 0 )
let worst_mv = 0
let ncases = 0
let bad = 0
foreach s 1 0
  foreach h 1 2 3 4 5 6
    set c = s{$s}_{$h}
    * the held node must sit at its held level (the source reaches its node)
    let vh = v(x{$c}.i{$h})[e]
    if $odd[$h] = $s
      let miss = vh gt 0.05*vs
    else
      let miss = vh lt 0.95*vs
    end
    if miss
      echo "fight: {$c}: held node I{$h} not at its held level"
      let bad = bad + 1
    end
    let cw = 0
    let nc = 0
    foreach k 1 2 3 4 5 6
      set p = $pg[$k]
      set n = $ng[$k]
      let vn = v(x{$c}.i{$k})[e]
      let vp = v(x{$c}.i{$p})[e]
      let vg = v(x{$c}.i{$n})[e]
      if (vp lt vs/2) and (vg gt vs/2)
        let ex = 1000*(vs - vn)
        echo "fight_{$c}_I{$k}_mv = $&ex"
        if (nc eq 0) or (ex gt cw)
          let cw = ex
        end
        let nc = nc + 1
        let drift = 1000*abs(vn - v(x{$c}.i{$k})[e2])
        if drift gt 2
          echo "fight: {$c}: contended node I{$k} not settled ($&drift mV in the last 200 ps)"
          let bad = bad + 1
        end
      end
    end
    if nc eq 0
      echo "fight: {$c}: no contended node"
      let bad = bad + 1
    else
      echo "fight_{$c}_worst_mv = $&cw"
      if (ncases eq 0) or (cw gt worst_mv)
        let worst_mv = cw
      end
      let ncases = ncases + 1
    end
  end
end
echo "vtp_mv = $&vtp_mv"
if bad = 0
  echo "fight_worst_mv = $&worst_mv"
  let margin = vtp_mv - worst_mv
  echo "fight_margin_mv = $&margin"
end
.endc
