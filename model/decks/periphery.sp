Voust model block: timing, saedelay and rowdec driving the critical word line
* one read of word 15 from idle on critper, the critical column's periphery and row 15 with the
* loads that the critical column puts on the word line and the controls
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}

* latched inputs of an access: read of word 15
vceq ceq_src 0 {vdd}
rceq ceq_src ceq 1k
vweq weq 0 0
vaq aq 0 {vdd}
vrst rst_n 0 {vdd}
vclk clk_src 0 pwl(0 0 2n 0 2.1n {vdd})
rclk clk_src clk 1k

.include cells/colio.spice
.include cells/critper.spice
xp clk ceq weq aq aq aq aq rst_n pch_n wlen wen sae vdd vdda 0 critper

* row 15 holds a checkerboard
.ic v(xp.xr15c0.I1)={vdda}
.ic v(xp.xr15c0.I2)=0
.ic v(xp.xr15c0.I3)={vdda}
.ic v(xp.xr15c0.I4)=0
.ic v(xp.xr15c0.I5)={vdda}
.ic v(xp.xr15c0.I6)=0
.ic v(xp.xr15c1.I1)=0
.ic v(xp.xr15c1.I2)={vdda}
.ic v(xp.xr15c1.I3)=0
.ic v(xp.xr15c1.I4)={vdda}
.ic v(xp.xr15c1.I5)=0
.ic v(xp.xr15c1.I6)={vdda}
.ic v(xp.xr15c2.I1)={vdda}
.ic v(xp.xr15c2.I2)=0
.ic v(xp.xr15c2.I3)={vdda}
.ic v(xp.xr15c2.I4)=0
.ic v(xp.xr15c2.I5)={vdda}
.ic v(xp.xr15c2.I6)=0
.ic v(xp.xr15c3.I1)=0
.ic v(xp.xr15c3.I2)={vdda}
.ic v(xp.xr15c3.I3)=0
.ic v(xp.xr15c3.I4)={vdda}
.ic v(xp.xr15c3.I5)=0
.ic v(xp.xr15c3.I6)={vdda}
.ic v(xp.xr15c4.I1)={vdda}
.ic v(xp.xr15c4.I2)=0
.ic v(xp.xr15c4.I3)={vdda}
.ic v(xp.xr15c4.I4)=0
.ic v(xp.xr15c4.I5)={vdda}
.ic v(xp.xr15c4.I6)=0
.ic v(xp.xr15c5.I1)=0
.ic v(xp.xr15c5.I2)={vdda}
.ic v(xp.xr15c5.I3)=0
.ic v(xp.xr15c5.I4)={vdda}
.ic v(xp.xr15c5.I5)=0
.ic v(xp.xr15c5.I6)={vdda}
.ic v(xp.xr15c6.I1)={vdda}
.ic v(xp.xr15c6.I2)=0
.ic v(xp.xr15c6.I3)={vdda}
.ic v(xp.xr15c6.I4)=0
.ic v(xp.xr15c6.I5)={vdda}
.ic v(xp.xr15c6.I6)=0
.ic v(xp.xr15c7.I1)=0
.ic v(xp.xr15c7.I2)={vdda}
.ic v(xp.xr15c7.I3)=0
.ic v(xp.xr15c7.I4)={vdda}
.ic v(xp.xr15c7.I5)=0
.ic v(xp.xr15c7.I6)={vdda}
.ic v(xp.xr15c8.I1)={vdda}
.ic v(xp.xr15c8.I2)=0
.ic v(xp.xr15c8.I3)={vdda}
.ic v(xp.xr15c8.I4)=0
.ic v(xp.xr15c8.I5)={vdda}
.ic v(xp.xr15c8.I6)=0
.ic v(xp.xr15c9.I1)=0
.ic v(xp.xr15c9.I2)={vdda}
.ic v(xp.xr15c9.I3)=0
.ic v(xp.xr15c9.I4)={vdda}
.ic v(xp.xr15c9.I5)=0
.ic v(xp.xr15c9.I6)={vdda}
.ic v(xp.xr15c10.I1)={vdda}
.ic v(xp.xr15c10.I2)=0
.ic v(xp.xr15c10.I3)={vdda}
.ic v(xp.xr15c10.I4)=0
.ic v(xp.xr15c10.I5)={vdda}
.ic v(xp.xr15c10.I6)=0
.ic v(xp.xr15c11.I1)=0
.ic v(xp.xr15c11.I2)={vdda}
.ic v(xp.xr15c11.I3)=0
.ic v(xp.xr15c11.I4)={vdda}
.ic v(xp.xr15c11.I5)=0
.ic v(xp.xr15c11.I6)={vdda}
.ic v(xp.xr15c12.I1)={vdda}
.ic v(xp.xr15c12.I2)=0
.ic v(xp.xr15c12.I3)={vdda}
.ic v(xp.xr15c12.I4)=0
.ic v(xp.xr15c12.I5)={vdda}
.ic v(xp.xr15c12.I6)=0
.ic v(xp.xr15c13.I1)=0
.ic v(xp.xr15c13.I2)={vdda}
.ic v(xp.xr15c13.I3)=0
.ic v(xp.xr15c13.I4)={vdda}
.ic v(xp.xr15c13.I5)=0
.ic v(xp.xr15c13.I6)={vdda}
.ic v(xp.xr15c14.I1)={vdda}
.ic v(xp.xr15c14.I2)=0
.ic v(xp.xr15c14.I3)={vdda}
.ic v(xp.xr15c14.I4)=0
.ic v(xp.xr15c14.I5)={vdda}
.ic v(xp.xr15c14.I6)=0
.ic v(xp.xr15c15.I1)=0
.ic v(xp.xr15c15.I2)={vdda}
.ic v(xp.xr15c15.I3)=0
.ic v(xp.xr15c15.I4)={vdda}
.ic v(xp.xr15c15.I5)=0
.ic v(xp.xr15c15.I6)={vdda}

.option reltol=3e-4
.control
save v(vdd) v(clk) v(wlen) v(xp.wl15) v(xp.wl15_c15) v(sae)
tran 20p 7.5n
meas tran vsup find v(vdd) at=1.9n
let half = 0.5*vsup
let tenth = 0.1*vsup
let t_clk = -1
let t_wlen = -1
let t_wl = -1
let t_sae = -1
let t_sae_start = -1
let wl_level = -1
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_wlen when v(wlen)=$&half rise=1 td=2n
meas tran t_sae when v(sae)=$&half rise=1 td=2n
meas tran t_sae_start when v(sae)=$&tenth rise=1 td=2n
if (t_clk gt 2n) and (t_wlen gt t_clk) and (t_sae gt t_sae_start) and (t_sae_start gt t_clk)
  * the read word line stops at its clamp: its 50% is half of its own level, the line's highest
  * point at the driver between CLK and SAE (near 0 V if SAE comes first, and then so is its 50%)
  meas tran wl_level max v(xp.wl15) from=$&t_clk to=$&t_sae
  let wl_half = 0.5*wl_level
  meas tran t_wl when v(xp.wl15)=$&wl_half rise=1 td=2n
end
if t_wl gt t_clk
  let t_wlen_ns = 1e9*t_wlen
  let t_wl_ns = 1e9*t_wl
  let t_sae_ns = 1e9*t_sae
  let t_sae_start_ns = 1e9*t_sae_start
  echo "t_wlen_ns = $&t_wlen_ns"
  echo "t_wl_ns = $&t_wl_ns"
  echo "t_sae_ns = $&t_sae_ns"
  echo "t_sae_start_ns = $&t_sae_start_ns"
  echo "wl_level_v = $&wl_level"
  set wr_singlescale
  set wr_vecnames
  wrdata periphery_waves.txt v(xp.wl15_c15) v(sae)
else
  echo "periphery: an edge of CLK, WLEN, word line 15 or SAE is missing or out of order"
end
.endc
.end
