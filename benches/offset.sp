offset: input-referred offset of the Voust sense amplifier, one colio with its bitline loads
* offset_mv: v(BL) - v(BLN) on the bitline nodes at SAE's start (3.0 ns) at which DOUT turns
* from 0 to 1, by bisection over transients in one run (one mismatch draw). Positive means BL
* must exceed BLN.
* Each trial: RST_N low to 0.3 ns, PCH_N rises at 0.8 ns and the lines settle through 5 kohm and
* a PMOS pass device onto the trial split, 20 mV below VDDA (a read's common mode is lower, the
* less favourable side); the pass devices turn off at 2.85 ns, so the lines float under the
* amplifier's kickback as in a read; DOUT is read at 3.8 ns.
* Bisection from 0 mV in +-60 mV (4 sigma of the limit): 6 halvings leave a 1.9 mV bracket, whose
* middle is the figure. An end of the range that the bisection never moved is tried last and must
* read its own side, else no figure.
.include cells/colio.spice

.csparam vddc = {vdd}
.csparam vddac = {vdda}

vvdd  vdd  0 {vdd}
vvdda vdda 0 {vdda}
vvss  vss  0 0

* control edges through kit buffers (real source impedance and edges). In the macro the timing
* block drives SAE and PCH_N to all 16 columns, so the other 15 columns hang on them here as kit
* MOS gates (m = 15 copies of the tail device and of the four 0.5 um reset PMOS on SAE, of the
* precharge's 2.5 um of PMOS on PCH_N) plus ~100 um of wire (20 fF, estimated): SAE from a buf_16
* (100 ps edges at tt with these loads in benches/colio_check), PCH_N from a buf_8
vpchs pchs 0 pwl(0 0 0.8n 0 0.85n {vdd})
vsaes saes 0 pwl(0 0 3.0n 0 3.05n {vdd})
vrsts rsts 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbpch pch_n pchs vdd vss sg13g2_buf_8
xbsae sae   saes vdd vss sg13g2_buf_16
xbrst rst_n rsts vdd vss sg13g2_buf_2
xlsae vss sae   vss vss sg13_lv_nmos w=6u l=0.13u m=15
xlsap vdd sae   vdd vdd sg13_lv_pmos w=2u l=0.13u m=15
xlpch vdd pch_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u m=15
cwsae sae   vss 20f
cwpch pch_n vss 20f
* write driver idle: WEN and DW held low by a kit tie-low path (a buffer from VSS)
xbwen wen vss vdd vss sg13g2_buf_1
xbdw  dw  vss vdd vss sg13g2_buf_1
* read cycle: the bitline clamp armed (WEQ low)
xbweq weq vss vdd vss sg13g2_buf_1

* the device under test
xcol bl bln pch_n dw wen weq sae rst_n dout vdd vdda vss colio
* DOUT load: a kit sg13g2_buf_1 input plus 20 fF of wire to the Q pin
xbq q dout vdd vss sg13g2_buf_1
cwq dout vss 20f

* bitline loads outside colio: 48 access drains (~0.5 fF each, 24 fF) and 100 um of Metal2
* (20 fF), about 45 fF a line; with the colio's own devices the line is in the 50 to 65 fF range
cbl  bl  vss 45f
cbln bln vss 45f

* the trial split: two sources at vcm +- split/2 through 5 kohm and a pass device a line (set by
* alter below); PMOS pass devices, since the lines sit near VDDA
vbls bls 0 dc {vdda-0.02}
vbns bns 0 dc {vdda-0.02}
rbl  bls blr  5k
rbln bns blnr 5k
vpass pass 0 pwl(0 0 2.8n 0 2.85n {vdd})
xpbl  blr  pass bl  vdda sg13_lv_pmos w=2u l=0.13u
xpbln blnr pass bln vdda sg13_lv_pmos w=2u l=0.13u

.include benches/offset_measure.inc

.end
