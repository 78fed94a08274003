Voust model block: input-referred noise of the sense amplifier while it integrates
* SAE high, both inputs at VDDA, and the latch's outputs SA and SB held at VDD, as in the first
* phase of a decision, before the latch regenerates: the input pair discharges XA and XB, and
* .noise of v(XA, XB) referred to BL gives the density that the model integrates over the
* decision window. ngspice has no periodic noise, so this is an estimate.
vvdd vdd 0 {vdd}
vbl bl 0 dc {vdda} ac 1
vbln bln 0 {vdda}
vsae sae 0 {vdd}
vrst rst_n 0 {vdd}
xsa bl bln sae rst_n dout vdd 0 senseamp
xqload qb dout vdd 0 sg13g2_buf_1
vhold_a xsa.sa vdd 0
vhold_b xsa.sb vdd 0

.control
op
let unbalance = 1e3*abs(v(xsa.xa) - v(xsa.xb))
echo "noise_balance_mv = $&unbalance"
noise v(xsa.xa, xsa.xb) vbl dec 10 1e6 1e11
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum onoise_spectrum
.endc
.end
