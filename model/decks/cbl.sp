Voust model block: charge against voltage of the critical column's bitlines
* column 15 (sixteen cells, word lines low) on its colio with the precharge off; a 20 uA sink
* discharges one line at a time, so the charge drawn against the line's voltage gives C_BL
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vpchs pchs 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbpch pch_n pchs vdd 0 sg13g2_buf_8
vwl wl 0 0
vsae sae 0 0
vwen wen 0 0
* the bitline clamp held off (WEQ high), so that the sink sees capacitance alone
vweq weq 0 {vdd}
vdw dw 0 0
vrst rst_n 0 {vdd}
xcol bl bln wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl vdda 0 column
xcolio bl bln pch_n dw wen weq sae rst_n dout vdd vdda 0 colio
xqload qb dout vdd 0 sg13g2_buf_1
isink_bl bl 0 pwl(0 0 0.6n 0 0.62n 0)
isink_bln bln 0 pwl(0 0 0.6n 0 0.62n 20u)
* the column holds 0 (I1 low), as around the critical cell in a read of 1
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
save v(vdd) v(bl) v(bln)
set wr_singlescale
set wr_vecnames
tran 20p 5n
wrdata cbl_bln.txt v(bln)
alter @isink_bln[pwl] = [ 0 0 0.6n 0 0.62n 0 ]
alter @isink_bl[pwl] = [ 0 0 0.6n 0 0.62n 20u ]
tran 20p 5n
wrdata cbl_bl.txt v(bl)
echo "cbl_sink_ua = 20"
echo "cbl_sink_start_ns = 0.61"
.endc
.end
