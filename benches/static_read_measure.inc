.control
* needs sr_cells (cell names: instance xNAME on bitlines bl_NAME and bln_NAME), sr_values (each
* cell's stored value, 1 or 0), sr_lines (word-line nodes) and sr_start (a time in hold, before
* the word lines rise)
save all
run
let e = length(time) - 1
let vs = v(vdda)[e]
let ok = 1

* word lines: held at a read level, well inside the rails, and settled
let wl_high = 0
let wl_low = 1e3
foreach w $sr_lines
  let vw = v($w)[e]
  let vw_early = -1
  let t_early = time[e] - 5n
  meas tran vw_early find v($w) at=$&t_early
  if (vw lt 0.25*vs) or (vw gt 0.75*vs)
    let ok = 0
    let vw_mv = 1000*vw
    echo "static_read: word line $w ends at $&vw_mv mV, not at a read level"
  end
  if abs(vw - vw_early) gt 1m
    let ok = 0
    echo "static_read: word line $w still moving in the last 5 ns"
  end
  let wl_high = vw*(vw gt wl_high) + wl_high*(vw le wl_high)
  let wl_low = vw*(vw lt wl_low) + wl_low*(vw ge wl_low)
end

* cells: every node within 10% of its rail in hold; at the end a cell holds when all six nodes
* are on their own side of half the supply
set odd = ( 1 0 1 0 1 0 )
let ncell = 0
let flips = 0
foreach c $sr_cells
  let ncell = ncell + 1
  set s = $sr_values[$&ncell]
  let start_ok = 1
  let holds = 1
  foreach j 1 2 3 4 5 6
    let v0 = -1
    meas tran v0 find v(x{$c}.i{$j}) at=$sr_start
    let v1 = v(x{$c}.i{$j})[e]
    if $odd[$j] = $s
      if v0 lt 0.9*vs
        let start_ok = 0
      end
      if v1 lt 0.5*vs
        let holds = 0
      end
    else
      if (v0 gt 0.1*vs) or (v0 lt -0.1*vs)
        let start_ok = 0
      end
      if v1 gt 0.5*vs
        let holds = 0
      end
    end
  end
  if start_ok = 0
    let ok = 0
    echo "static_read: cell $c not holding $s in hold (no operating point?)"
  end
  if holds = 0
    let flips = flips + 1
    echo "flipped: $c (stored $s)"
  end
  foreach b bl bln
    let vb = v({$b}_{$c})[e]
    if vb lt 0.95*vs
      let ok = 0
      echo "static_read: $b of cell $c below 95% of VDDA"
    end
  end
end
if ncell = 0
  let ok = 0
  echo "static_read: no cells listed"
end
echo "static_read: $&ncell cells"
if ok = 1
  let wl_high_mv = 1000*wl_high
  let wl_low_mv = 1000*wl_low
  echo "wl_high_mv = $&wl_high_mv"
  echo "wl_low_mv = $&wl_low_mv"
  echo "flips = $&flips"
end
.endc
