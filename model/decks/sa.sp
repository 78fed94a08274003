Voust model block: sense decision time against bitline split
* column 15 on its colio, as in a read: a sink on one line sets the split, the line floats from
* 0.1 ns before sense enable, SAE is the periphery run's own edge (sae_edge.inc, written by the
* model's bench). A read of 1 (BLN low, DOUT 0 to 1), precharge, then a read of 0 (BL low, DOUT 1
* to 0), for each sink current
.param isink = 10u
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vpchs pchs 0 pwl(0 0 0.4n 0 0.45n {vdd} 2.4n {vdd} 2.45n 0 5.4n 0 5.45n {vdd})
xbpch pch_n pchs vdd 0 sg13g2_buf_8
vrsts rsts 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbrst rst_n rsts vdd 0 sg13g2_buf_2
vwl wl 0 0
vwen wen 0 0
vweq weq 0 0
vdw dw 0 0
xcol bl bln wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl vdda 0 column
xcolio bl bln pch_n dw wen weq sae rst_n dout vdd vdda 0 colio
xqload qb dout vdd 0 sg13g2_buf_1
isink_bln bln 0 pwl(0 0 0.6n 0 0.61n {isink} 1.1n {isink} 1.11n 0)
isink_bl bl 0 pwl(0 0 5.6n 0 5.61n {isink} 6.1n {isink} 6.11n 0)
.include sae_edge.inc
* the column holds 0 (I1 low)
.ic v(xcol.xc0.I1)=0
.ic v(xcol.xc0.I2)={vdda}
.ic v(xcol.xc0.I3)=0
.ic v(xcol.xc0.I4)={vdda}
.ic v(xcol.xc0.I5)=0
.ic v(xcol.xc0.I6)={vdda}
.ic v(xcol.xc1.I1)=0
.ic v(xcol.xc1.I2)={vdda}
.ic v(xcol.xc1.I3)=0
.ic v(xcol.xc1.I4)={vdda}
.ic v(xcol.xc1.I5)=0
.ic v(xcol.xc1.I6)={vdda}
.ic v(xcol.xc2.I1)=0
.ic v(xcol.xc2.I2)={vdda}
.ic v(xcol.xc2.I3)=0
.ic v(xcol.xc2.I4)={vdda}
.ic v(xcol.xc2.I5)=0
.ic v(xcol.xc2.I6)={vdda}
.ic v(xcol.xc3.I1)=0
.ic v(xcol.xc3.I2)={vdda}
.ic v(xcol.xc3.I3)=0
.ic v(xcol.xc3.I4)={vdda}
.ic v(xcol.xc3.I5)=0
.ic v(xcol.xc3.I6)={vdda}
.ic v(xcol.xc4.I1)=0
.ic v(xcol.xc4.I2)={vdda}
.ic v(xcol.xc4.I3)=0
.ic v(xcol.xc4.I4)={vdda}
.ic v(xcol.xc4.I5)=0
.ic v(xcol.xc4.I6)={vdda}
.ic v(xcol.xc5.I1)=0
.ic v(xcol.xc5.I2)={vdda}
.ic v(xcol.xc5.I3)=0
.ic v(xcol.xc5.I4)={vdda}
.ic v(xcol.xc5.I5)=0
.ic v(xcol.xc5.I6)={vdda}
.ic v(xcol.xc6.I1)=0
.ic v(xcol.xc6.I2)={vdda}
.ic v(xcol.xc6.I3)=0
.ic v(xcol.xc6.I4)={vdda}
.ic v(xcol.xc6.I5)=0
.ic v(xcol.xc6.I6)={vdda}
.ic v(xcol.xc7.I1)=0
.ic v(xcol.xc7.I2)={vdda}
.ic v(xcol.xc7.I3)=0
.ic v(xcol.xc7.I4)={vdda}
.ic v(xcol.xc7.I5)=0
.ic v(xcol.xc7.I6)={vdda}
.ic v(xcol.xc8.I1)=0
.ic v(xcol.xc8.I2)={vdda}
.ic v(xcol.xc8.I3)=0
.ic v(xcol.xc8.I4)={vdda}
.ic v(xcol.xc8.I5)=0
.ic v(xcol.xc8.I6)={vdda}
.ic v(xcol.xc9.I1)=0
.ic v(xcol.xc9.I2)={vdda}
.ic v(xcol.xc9.I3)=0
.ic v(xcol.xc9.I4)={vdda}
.ic v(xcol.xc9.I5)=0
.ic v(xcol.xc9.I6)={vdda}
.ic v(xcol.xc10.I1)=0
.ic v(xcol.xc10.I2)={vdda}
.ic v(xcol.xc10.I3)=0
.ic v(xcol.xc10.I4)={vdda}
.ic v(xcol.xc10.I5)=0
.ic v(xcol.xc10.I6)={vdda}
.ic v(xcol.xc11.I1)=0
.ic v(xcol.xc11.I2)={vdda}
.ic v(xcol.xc11.I3)=0
.ic v(xcol.xc11.I4)={vdda}
.ic v(xcol.xc11.I5)=0
.ic v(xcol.xc11.I6)={vdda}
.ic v(xcol.xc12.I1)=0
.ic v(xcol.xc12.I2)={vdda}
.ic v(xcol.xc12.I3)=0
.ic v(xcol.xc12.I4)={vdda}
.ic v(xcol.xc12.I5)=0
.ic v(xcol.xc12.I6)={vdda}
.ic v(xcol.xc13.I1)=0
.ic v(xcol.xc13.I2)={vdda}
.ic v(xcol.xc13.I3)=0
.ic v(xcol.xc13.I4)={vdda}
.ic v(xcol.xc13.I5)=0
.ic v(xcol.xc13.I6)={vdda}
.ic v(xcol.xc14.I1)=0
.ic v(xcol.xc14.I2)={vdda}
.ic v(xcol.xc14.I3)=0
.ic v(xcol.xc14.I4)={vdda}
.ic v(xcol.xc14.I5)=0
.ic v(xcol.xc14.I6)={vdda}
.ic v(xcol.xc15.I1)=0
.ic v(xcol.xc15.I2)={vdda}
.ic v(xcol.xc15.I3)=0
.ic v(xcol.xc15.I4)={vdda}
.ic v(xcol.xc15.I5)=0
.ic v(xcol.xc15.I6)={vdda}
.include cells/column.spice
.include cells/colio.spice

.control
save v(vdd) v(bl) v(bln) v(sae) v(dout)
let k = 0
foreach i 5u 20u 60u
  alterparam isink = $i
  reset
  tran 10p 7.5n
  meas tran vsup find v(vdd) at=0.2n
  let half = 0.5*vsup
  let tenth = 0.1*vsup
  let ta = -1
  let ta50 = -1
  let da = -1
  let tb = -1
  let tb50 = -1
  let db = -1
  meas tran ta when v(sae)=$&tenth rise=1
  meas tran ta50 when v(sae)=$&half rise=1
  meas tran da when v(dout)=$&half rise=1 td=1n
  meas tran tb when v(sae)=$&tenth rise=2
  meas tran tb50 when v(sae)=$&half rise=2
  meas tran db when v(dout)=$&half fall=1 td=5n
  if (ta gt 1n) and (ta lt 2n) and (da gt ta50) and (da lt 2.4n) and (tb gt 6n) and (tb lt 7n) and (db gt tb50)
    meas tran bla find v(bl) at=$&ta
    meas tran blna find v(bln) at=$&ta
    meas tran blb find v(bl) at=$&tb
    meas tran blnb find v(bln) at=$&tb
    let split_one = 1e3*(bla - blna)
    let split_zero = 1e3*(blnb - blb)
    let dec_one = 1e9*(da - ta50)
    let dec_zero = 1e9*(db - tb50)
    echo "sa_split_one_mv_$&k = $&split_one"
    echo "sa_decision_one_ns_$&k = $&dec_one"
    echo "sa_split_zero_mv_$&k = $&split_zero"
    echo "sa_decision_zero_ns_$&k = $&dec_zero"
  else
    echo "sa: sink $i: a sense enable or an output edge is missing"
  end
  let k = k + 1
end
.endc
.end
