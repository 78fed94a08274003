Voust hold: inputs change at the hold time after CLK rises, on the critical column
* four cycles, each input moving to the next cycle's value at thold after CLK rises:
* write word 15 with 0, read word 0 (holds 1: Q 0 to 1), read word 15 (Q 1 to 0), write word 0
* with 0. A latch still open at thold takes the next cycle's address, data or WE into the
* access, which the Q levels after the reads and the two words' cells at the end show.
.param thold = 0.5n
.include benches/critcol_setup.inc
vclk clk_src 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0
+ 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0)
rclk clk_src clk 1k
vrst rst_n_src 0 pwl(0 0 3n 0 3.1n {vdd})
rrst rst_n_src rst_n 1k
vce ce_src 0 pwl(0 0 3n 0 3.1n {vdd} {35n+thold} {vdd} {35n+thold+0.1n} 0)
rce ce_src ce 1k
vwe we_src 0 pwl(0 0 3n 0 3.1n {vdd} {5n+thold} {vdd} {5n+thold+0.1n} 0 {25n+thold} 0 {25n+thold+0.1n} {vdd} {35n+thold} {vdd} {35n+thold+0.1n} 0)
rwe we_src we 1k
vd d_src 0 pwl(0 0 {5n+thold} 0 {5n+thold+0.1n} {vdd} {25n+thold} {vdd} {25n+thold+0.1n} 0 {35n+thold} 0 {35n+thold+0.1n} {vdd})
rd d_src d 1k
va0 a0_src 0 pwl(0 0 3n 0 3.1n {vdd} {5n+thold} {vdd} {5n+thold+0.1n} 0 {15n+thold} 0 {15n+thold+0.1n} {vdd} {25n+thold} {vdd} {25n+thold+0.1n} 0 {35n+thold} 0 {35n+thold+0.1n} {vdd})
ra0 a0_src a0 1k
va1 a1_src 0 pwl(0 0 3n 0 3.1n {vdd} {5n+thold} {vdd} {5n+thold+0.1n} 0 {15n+thold} 0 {15n+thold+0.1n} {vdd} {25n+thold} {vdd} {25n+thold+0.1n} 0 {35n+thold} 0 {35n+thold+0.1n} {vdd})
ra1 a1_src a1 1k
va2 a2_src 0 pwl(0 0 3n 0 3.1n {vdd} {5n+thold} {vdd} {5n+thold+0.1n} 0 {15n+thold} 0 {15n+thold+0.1n} {vdd} {25n+thold} {vdd} {25n+thold+0.1n} 0 {35n+thold} 0 {35n+thold+0.1n} {vdd})
ra2 a2_src a2 1k
va3 a3_src 0 pwl(0 0 3n 0 3.1n {vdd} {5n+thold} {vdd} {5n+thold+0.1n} 0 {15n+thold} 0 {15n+thold+0.1n} {vdd} {25n+thold} {vdd} {25n+thold+0.1n} 0 {35n+thold} 0 {35n+thold+0.1n} {vdd})
ra3 a3_src a3 1k
* column 15 at the start: words 0 and 15 hold 1, the rest 0
.ic v(xcc.xcol15.xc0.I1)={vdda}
.ic v(xcc.xcol15.xc0.I2)=0
.ic v(xcc.xcol15.xc0.I3)={vdda}
.ic v(xcc.xcol15.xc0.I4)=0
.ic v(xcc.xcol15.xc0.I5)={vdda}
.ic v(xcc.xcol15.xc0.I6)=0
.ic v(xcc.xcol15.xc1.I1)=0
.ic v(xcc.xcol15.xc1.I2)={vdda}
.ic v(xcc.xcol15.xc1.I3)=0
.ic v(xcc.xcol15.xc1.I4)={vdda}
.ic v(xcc.xcol15.xc1.I5)=0
.ic v(xcc.xcol15.xc1.I6)={vdda}
.ic v(xcc.xcol15.xc2.I1)=0
.ic v(xcc.xcol15.xc2.I2)={vdda}
.ic v(xcc.xcol15.xc2.I3)=0
.ic v(xcc.xcol15.xc2.I4)={vdda}
.ic v(xcc.xcol15.xc2.I5)=0
.ic v(xcc.xcol15.xc2.I6)={vdda}
.ic v(xcc.xcol15.xc3.I1)=0
.ic v(xcc.xcol15.xc3.I2)={vdda}
.ic v(xcc.xcol15.xc3.I3)=0
.ic v(xcc.xcol15.xc3.I4)={vdda}
.ic v(xcc.xcol15.xc3.I5)=0
.ic v(xcc.xcol15.xc3.I6)={vdda}
.ic v(xcc.xcol15.xc4.I1)=0
.ic v(xcc.xcol15.xc4.I2)={vdda}
.ic v(xcc.xcol15.xc4.I3)=0
.ic v(xcc.xcol15.xc4.I4)={vdda}
.ic v(xcc.xcol15.xc4.I5)=0
.ic v(xcc.xcol15.xc4.I6)={vdda}
.ic v(xcc.xcol15.xc5.I1)=0
.ic v(xcc.xcol15.xc5.I2)={vdda}
.ic v(xcc.xcol15.xc5.I3)=0
.ic v(xcc.xcol15.xc5.I4)={vdda}
.ic v(xcc.xcol15.xc5.I5)=0
.ic v(xcc.xcol15.xc5.I6)={vdda}
.ic v(xcc.xcol15.xc6.I1)=0
.ic v(xcc.xcol15.xc6.I2)={vdda}
.ic v(xcc.xcol15.xc6.I3)=0
.ic v(xcc.xcol15.xc6.I4)={vdda}
.ic v(xcc.xcol15.xc6.I5)=0
.ic v(xcc.xcol15.xc6.I6)={vdda}
.ic v(xcc.xcol15.xc7.I1)=0
.ic v(xcc.xcol15.xc7.I2)={vdda}
.ic v(xcc.xcol15.xc7.I3)=0
.ic v(xcc.xcol15.xc7.I4)={vdda}
.ic v(xcc.xcol15.xc7.I5)=0
.ic v(xcc.xcol15.xc7.I6)={vdda}
.ic v(xcc.xcol15.xc8.I1)=0
.ic v(xcc.xcol15.xc8.I2)={vdda}
.ic v(xcc.xcol15.xc8.I3)=0
.ic v(xcc.xcol15.xc8.I4)={vdda}
.ic v(xcc.xcol15.xc8.I5)=0
.ic v(xcc.xcol15.xc8.I6)={vdda}
.ic v(xcc.xcol15.xc9.I1)=0
.ic v(xcc.xcol15.xc9.I2)={vdda}
.ic v(xcc.xcol15.xc9.I3)=0
.ic v(xcc.xcol15.xc9.I4)={vdda}
.ic v(xcc.xcol15.xc9.I5)=0
.ic v(xcc.xcol15.xc9.I6)={vdda}
.ic v(xcc.xcol15.xc10.I1)=0
.ic v(xcc.xcol15.xc10.I2)={vdda}
.ic v(xcc.xcol15.xc10.I3)=0
.ic v(xcc.xcol15.xc10.I4)={vdda}
.ic v(xcc.xcol15.xc10.I5)=0
.ic v(xcc.xcol15.xc10.I6)={vdda}
.ic v(xcc.xcol15.xc11.I1)=0
.ic v(xcc.xcol15.xc11.I2)={vdda}
.ic v(xcc.xcol15.xc11.I3)=0
.ic v(xcc.xcol15.xc11.I4)={vdda}
.ic v(xcc.xcol15.xc11.I5)=0
.ic v(xcc.xcol15.xc11.I6)={vdda}
.ic v(xcc.xcol15.xc12.I1)=0
.ic v(xcc.xcol15.xc12.I2)={vdda}
.ic v(xcc.xcol15.xc12.I3)=0
.ic v(xcc.xcol15.xc12.I4)={vdda}
.ic v(xcc.xcol15.xc12.I5)=0
.ic v(xcc.xcol15.xc12.I6)={vdda}
.ic v(xcc.xcol15.xc13.I1)=0
.ic v(xcc.xcol15.xc13.I2)={vdda}
.ic v(xcc.xcol15.xc13.I3)=0
.ic v(xcc.xcol15.xc13.I4)={vdda}
.ic v(xcc.xcol15.xc13.I5)=0
.ic v(xcc.xcol15.xc13.I6)={vdda}
.ic v(xcc.xcol15.xc14.I1)=0
.ic v(xcc.xcol15.xc14.I2)={vdda}
.ic v(xcc.xcol15.xc14.I3)=0
.ic v(xcc.xcol15.xc14.I4)={vdda}
.ic v(xcc.xcol15.xc14.I5)=0
.ic v(xcc.xcol15.xc14.I6)={vdda}
.ic v(xcc.xcol15.xc15.I1)={vdda}
.ic v(xcc.xcol15.xc15.I2)=0
.ic v(xcc.xcol15.xc15.I3)={vdda}
.ic v(xcc.xcol15.xc15.I4)=0
.ic v(xcc.xcol15.xc15.I5)={vdda}
.ic v(xcc.xcol15.xc15.I6)=0
.option reltol=3e-4 klu
.tran 50p 45n
.control
save v(vdd) v(q) v(xcc.xcol15.xc0.I1) v(xcc.xcol15.xc0.I2) v(xcc.xcol15.xc15.I1) v(xcc.xcol15.xc15.I2)
run
meas tran vsup find v(vdd) at=4n
let errors = 0
meas tran q_read0 find v(q) at=24.8n
meas tran q_read15 find v(q) at=34.8n
meas tran w0_i1 find v(xcc.xcol15.xc0.I1) at=44.8n
meas tran w0_i2 find v(xcc.xcol15.xc0.I2) at=44.8n
meas tran w15_i1 find v(xcc.xcol15.xc15.I1) at=44.8n
meas tran w15_i2 find v(xcc.xcol15.xc15.I2) at=44.8n
if q_read0 lt 0.8*vsup
  let errors = errors + 1
  echo "hold: the read of word 0 gave Q = $&q_read0 V (1 expected)"
end
if q_read15 gt 0.2*vsup
  let errors = errors + 1
  echo "hold: the read of word 15 gave Q = $&q_read15 V (0 expected)"
end
if (w0_i1 gt 0.1*vsup) or (w0_i2 lt 0.9*vsup)
  let errors = errors + 1
  echo "hold: word 0 does not hold 0 at the end"
end
if (w15_i1 gt 0.1*vsup) or (w15_i2 lt 0.9*vsup)
  let errors = errors + 1
  echo "hold: word 15 does not hold 0 at the end"
end
echo "hold_errors = $&errors"
.endc
.end
