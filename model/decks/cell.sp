Voust model block: read current of the bitcell against word line, bitline and 0-node voltage
* stored 1 discharges BLN through I2, I4 and I6, stored 0 discharges BL through I1, I3 and I5;
* the other line sits at VDDA. The three 0 nodes are held together at vn, so that the sweep gives
* the line's current and the nodes' net charging current (access in, pull-down out) at each
* point; the nodes' capacitance comes from an .ac run at the hold point.
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vwl wl 0 0
vline line 0 {vdda}
vn nodes 0 dc 0 ac 1

xone vdda line_one wl vdda 0 bitcell
vm_one line line_one 0
vn_one2 xone.I2 nodes_one2 0
vn_one4 xone.I4 nodes_one4 0
vn_one6 xone.I6 nodes_one6 0
rn_one2 nodes_one2 nodes 1m
rn_one4 nodes_one4 nodes 1m
rn_one6 nodes_one6 nodes 1m

xzero line_zero vdda wl vdda 0 bitcell
vm_zero line line_zero 0
vn_zero1 xzero.I1 nodes_zero1 0
vn_zero3 xzero.I3 nodes_zero3 0
vn_zero5 xzero.I5 nodes_zero5 0
rn_zero1 nodes_zero1 nodes 1m
rn_zero3 nodes_zero3 nodes 1m
rn_zero5 nodes_zero5 nodes 1m

.nodeset v(xone.I1)={vdda} v(xone.I3)={vdda} v(xone.I5)={vdda}
.nodeset v(xzero.I2)={vdda} v(xzero.I4)={vdda} v(xzero.I6)={vdda}

.control
save i(vm_one) i(vm_zero) i(vn_one2) i(vn_one4) i(vn_one6) i(vn_zero1) i(vn_zero3) i(vn_zero5) v(vdda)
op
let vv = v(vdda)
set vsup = $&vv
set wr_singlescale
set wr_vecnames

* the nodes' capacitance: 1 GHz admittance of the held nodes, access off
ac lin 1 1e9 1e9
let c_one = imag(i(vn_one2) + i(vn_one4) + i(vn_one6))/(2*pi*1e9)
let c_zero = imag(i(vn_zero1) + i(vn_zero3) + i(vn_zero5))/(2*pi*1e9)
let c_one_ff = 1e15*abs(c_one)
let c_zero_ff = 1e15*abs(c_zero)
echo "cell_node_one_ff = $&c_one_ff"
echo "cell_node_zero_ff = $&c_zero_ff"

* word line levels: fine steps where a clamped read word line sits and the access device is near
* threshold, coarse below it and up to VDD
set wls = ( 0 0.1 0.2 0.3 0.35 0.375 0.4 0.425 0.45 0.475 0.5 0.525 0.55 0.575 0.6 0.625 0.65 0.675 0.7 0.725 0.75 0.775 0.8 0.9 1.0 $vsup )
set nodes = ( 0 0.025 0.05 0.075 0.1 0.125 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
  echo "cell_wl_v$k = $wls[$k]"
end
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vn dc = $nodes[$n]
  echo "cell_node_v$n = $nodes[$n]"
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
    alter vwl dc = $wls[$k]
    dc vline 0 $vsup 0.02
    let node_one = i(vn_one2) + i(vn_one4) + i(vn_one6)
    let node_zero = i(vn_zero1) + i(vn_zero3) + i(vn_zero5)
    wrdata cell_n{$n}_wl{$k}.txt i(vm_one) node_one i(vm_zero) node_zero
  end
end
.endc
.end
