Voust model block: timing, saedelay and rowdec driving the critical word line
* one read of word 15 from idle; row 15's sixteen cells load the word line through its
* extracted resistance, sixteen sense amplifiers load SAE and sixteen precharges PCH_N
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

xtiming clk ceq weq pch_n wlen wen sae vdd 0 timing
xrowdec aq aq aq aq wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec

* row 15 as in the critical column: 15 ohm a cell pitch, each cell on its own precharged lines
rwl0 wl15 wl15_c0 15
xr15c0 bl0 bln0 wl15_c0 vdda 0 bitcell
cbl0 bl0 0 40f
cbln0 bln0 0 40f
xpre0 bl0 bln0 pch_n vdda precharge
xsa0 bl0 bln0 sae rst_n q0 vdd 0 senseamp
rwl1 wl15_c0 wl15_c1 15
xr15c1 bl1 bln1 wl15_c1 vdda 0 bitcell
cbl1 bl1 0 40f
cbln1 bln1 0 40f
xpre1 bl1 bln1 pch_n vdda precharge
xsa1 bl1 bln1 sae rst_n q1 vdd 0 senseamp
rwl2 wl15_c1 wl15_c2 15
xr15c2 bl2 bln2 wl15_c2 vdda 0 bitcell
cbl2 bl2 0 40f
cbln2 bln2 0 40f
xpre2 bl2 bln2 pch_n vdda precharge
xsa2 bl2 bln2 sae rst_n q2 vdd 0 senseamp
rwl3 wl15_c2 wl15_c3 15
xr15c3 bl3 bln3 wl15_c3 vdda 0 bitcell
cbl3 bl3 0 40f
cbln3 bln3 0 40f
xpre3 bl3 bln3 pch_n vdda precharge
xsa3 bl3 bln3 sae rst_n q3 vdd 0 senseamp
rwl4 wl15_c3 wl15_c4 15
xr15c4 bl4 bln4 wl15_c4 vdda 0 bitcell
cbl4 bl4 0 40f
cbln4 bln4 0 40f
xpre4 bl4 bln4 pch_n vdda precharge
xsa4 bl4 bln4 sae rst_n q4 vdd 0 senseamp
rwl5 wl15_c4 wl15_c5 15
xr15c5 bl5 bln5 wl15_c5 vdda 0 bitcell
cbl5 bl5 0 40f
cbln5 bln5 0 40f
xpre5 bl5 bln5 pch_n vdda precharge
xsa5 bl5 bln5 sae rst_n q5 vdd 0 senseamp
rwl6 wl15_c5 wl15_c6 15
xr15c6 bl6 bln6 wl15_c6 vdda 0 bitcell
cbl6 bl6 0 40f
cbln6 bln6 0 40f
xpre6 bl6 bln6 pch_n vdda precharge
xsa6 bl6 bln6 sae rst_n q6 vdd 0 senseamp
rwl7 wl15_c6 wl15_c7 15
xr15c7 bl7 bln7 wl15_c7 vdda 0 bitcell
cbl7 bl7 0 40f
cbln7 bln7 0 40f
xpre7 bl7 bln7 pch_n vdda precharge
xsa7 bl7 bln7 sae rst_n q7 vdd 0 senseamp
rwl8 wl15_c7 wl15_c8 15
xr15c8 bl8 bln8 wl15_c8 vdda 0 bitcell
cbl8 bl8 0 40f
cbln8 bln8 0 40f
xpre8 bl8 bln8 pch_n vdda precharge
xsa8 bl8 bln8 sae rst_n q8 vdd 0 senseamp
rwl9 wl15_c8 wl15_c9 15
xr15c9 bl9 bln9 wl15_c9 vdda 0 bitcell
cbl9 bl9 0 40f
cbln9 bln9 0 40f
xpre9 bl9 bln9 pch_n vdda precharge
xsa9 bl9 bln9 sae rst_n q9 vdd 0 senseamp
rwl10 wl15_c9 wl15_c10 15
xr15c10 bl10 bln10 wl15_c10 vdda 0 bitcell
cbl10 bl10 0 40f
cbln10 bln10 0 40f
xpre10 bl10 bln10 pch_n vdda precharge
xsa10 bl10 bln10 sae rst_n q10 vdd 0 senseamp
rwl11 wl15_c10 wl15_c11 15
xr15c11 bl11 bln11 wl15_c11 vdda 0 bitcell
cbl11 bl11 0 40f
cbln11 bln11 0 40f
xpre11 bl11 bln11 pch_n vdda precharge
xsa11 bl11 bln11 sae rst_n q11 vdd 0 senseamp
rwl12 wl15_c11 wl15_c12 15
xr15c12 bl12 bln12 wl15_c12 vdda 0 bitcell
cbl12 bl12 0 40f
cbln12 bln12 0 40f
xpre12 bl12 bln12 pch_n vdda precharge
xsa12 bl12 bln12 sae rst_n q12 vdd 0 senseamp
rwl13 wl15_c12 wl15_c13 15
xr15c13 bl13 bln13 wl15_c13 vdda 0 bitcell
cbl13 bl13 0 40f
cbln13 bln13 0 40f
xpre13 bl13 bln13 pch_n vdda precharge
xsa13 bl13 bln13 sae rst_n q13 vdd 0 senseamp
rwl14 wl15_c13 wl15_c14 15
xr15c14 bl14 bln14 wl15_c14 vdda 0 bitcell
cbl14 bl14 0 40f
cbln14 bln14 0 40f
xpre14 bl14 bln14 pch_n vdda precharge
xsa14 bl14 bln14 sae rst_n q14 vdd 0 senseamp
rwl15 wl15_c14 wl15_c15 15
xr15c15 bl15 bln15 wl15_c15 vdda 0 bitcell
cbl15 bl15 0 40f
cbln15 bln15 0 40f
xpre15 bl15 bln15 pch_n vdda precharge
xsa15 bl15 bln15 sae rst_n q15 vdd 0 senseamp

* row 15 holds a checkerboard
.ic v(xr15c0.I1)={vdda}
.ic v(xr15c0.I2)=0
.ic v(xr15c0.I3)={vdda}
.ic v(xr15c0.I4)=0
.ic v(xr15c0.I5)={vdda}
.ic v(xr15c0.I6)=0
.ic v(xr15c1.I1)=0
.ic v(xr15c1.I2)={vdda}
.ic v(xr15c1.I3)=0
.ic v(xr15c1.I4)={vdda}
.ic v(xr15c1.I5)=0
.ic v(xr15c1.I6)={vdda}
.ic v(xr15c2.I1)={vdda}
.ic v(xr15c2.I2)=0
.ic v(xr15c2.I3)={vdda}
.ic v(xr15c2.I4)=0
.ic v(xr15c2.I5)={vdda}
.ic v(xr15c2.I6)=0
.ic v(xr15c3.I1)=0
.ic v(xr15c3.I2)={vdda}
.ic v(xr15c3.I3)=0
.ic v(xr15c3.I4)={vdda}
.ic v(xr15c3.I5)=0
.ic v(xr15c3.I6)={vdda}
.ic v(xr15c4.I1)={vdda}
.ic v(xr15c4.I2)=0
.ic v(xr15c4.I3)={vdda}
.ic v(xr15c4.I4)=0
.ic v(xr15c4.I5)={vdda}
.ic v(xr15c4.I6)=0
.ic v(xr15c5.I1)=0
.ic v(xr15c5.I2)={vdda}
.ic v(xr15c5.I3)=0
.ic v(xr15c5.I4)={vdda}
.ic v(xr15c5.I5)=0
.ic v(xr15c5.I6)={vdda}
.ic v(xr15c6.I1)={vdda}
.ic v(xr15c6.I2)=0
.ic v(xr15c6.I3)={vdda}
.ic v(xr15c6.I4)=0
.ic v(xr15c6.I5)={vdda}
.ic v(xr15c6.I6)=0
.ic v(xr15c7.I1)=0
.ic v(xr15c7.I2)={vdda}
.ic v(xr15c7.I3)=0
.ic v(xr15c7.I4)={vdda}
.ic v(xr15c7.I5)=0
.ic v(xr15c7.I6)={vdda}
.ic v(xr15c8.I1)={vdda}
.ic v(xr15c8.I2)=0
.ic v(xr15c8.I3)={vdda}
.ic v(xr15c8.I4)=0
.ic v(xr15c8.I5)={vdda}
.ic v(xr15c8.I6)=0
.ic v(xr15c9.I1)=0
.ic v(xr15c9.I2)={vdda}
.ic v(xr15c9.I3)=0
.ic v(xr15c9.I4)={vdda}
.ic v(xr15c9.I5)=0
.ic v(xr15c9.I6)={vdda}
.ic v(xr15c10.I1)={vdda}
.ic v(xr15c10.I2)=0
.ic v(xr15c10.I3)={vdda}
.ic v(xr15c10.I4)=0
.ic v(xr15c10.I5)={vdda}
.ic v(xr15c10.I6)=0
.ic v(xr15c11.I1)=0
.ic v(xr15c11.I2)={vdda}
.ic v(xr15c11.I3)=0
.ic v(xr15c11.I4)={vdda}
.ic v(xr15c11.I5)=0
.ic v(xr15c11.I6)={vdda}
.ic v(xr15c12.I1)={vdda}
.ic v(xr15c12.I2)=0
.ic v(xr15c12.I3)={vdda}
.ic v(xr15c12.I4)=0
.ic v(xr15c12.I5)={vdda}
.ic v(xr15c12.I6)=0
.ic v(xr15c13.I1)=0
.ic v(xr15c13.I2)={vdda}
.ic v(xr15c13.I3)=0
.ic v(xr15c13.I4)={vdda}
.ic v(xr15c13.I5)=0
.ic v(xr15c13.I6)={vdda}
.ic v(xr15c14.I1)={vdda}
.ic v(xr15c14.I2)=0
.ic v(xr15c14.I3)={vdda}
.ic v(xr15c14.I4)=0
.ic v(xr15c14.I5)={vdda}
.ic v(xr15c14.I6)=0
.ic v(xr15c15.I1)=0
.ic v(xr15c15.I2)={vdda}
.ic v(xr15c15.I3)=0
.ic v(xr15c15.I4)={vdda}
.ic v(xr15c15.I5)=0
.ic v(xr15c15.I6)={vdda}

.option reltol=3e-4
.control
save v(vdd) v(wlen) v(wl15) v(wl15_c15) v(sae)
tran 20p 4.6n
meas tran vsup find v(vdd) at=1.9n
let half = 0.5*vsup
let tenth = 0.1*vsup
let t_wlen = -1
let t_wl = -1
let t_sae = -1
let t_sae_start = -1
meas tran t_wlen when v(wlen)=$&half rise=1 td=2n
meas tran t_wl when v(wl15)=$&half rise=1 td=2n
meas tran t_sae when v(sae)=$&half rise=1 td=2n
meas tran t_sae_start when v(sae)=$&tenth rise=1 td=2n
if (t_wlen gt 2n) and (t_wl gt t_wlen) and (t_sae gt t_sae_start) and (t_sae_start gt 2n)
  let t_wlen_ns = 1e9*t_wlen
  let t_wl_ns = 1e9*t_wl
  let t_sae_ns = 1e9*t_sae
  let t_sae_start_ns = 1e9*t_sae_start
  echo "t_wlen_ns = $&t_wlen_ns"
  echo "t_wl_ns = $&t_wl_ns"
  echo "t_sae_ns = $&t_sae_ns"
  echo "t_sae_start_ns = $&t_sae_start_ns"
  set wr_singlescale
  set wr_vecnames
  wrdata periphery_waves.txt v(wl15_c15) v(sae)
else
  echo "periphery: an edge of WLEN, word line 15 or SAE is missing"
end
.endc
.end
