timing_check: ctrl + timing (with saedelay) + rowdec, every word line loaded, real input edges
* Design bench (no row). Checks the access phases of the Voust macro's periphery (schematic figures):
*   clk_to_wlen_ns      CLK rise (50%) to WLEN (50%), worst of the four access cycles 0..3 (budget 0.3)
*   pch_to_wlen_ns      PCH_N rise (50%) to WLEN rise (50%), smallest of cycles 0..3 (> 0: PCH_N first)
*   wlen_to_wl15_ns     WLEN (50%) to word line 15 at 50% at column 15, worse of cycles 0 and 1 (0.3)
*   wl15_to_sae_ns      word line 15 at 50% at column 15 to SAE 50%, read of word 15 (about 1 ns)
*   wl15_to_wen_ns      word line 15 at 50% at column 15 to WEN 50%, write of word 15 (signed: < 0
*                       when WEN comes first)
*   clkf_to_pch_n_ns    CLK fall (50%) to PCH_N fall (50%), worst of cycles 0..3 (budget 1 ns: the
*                       3 ns precharge and 1 ns of slack in the 5 ns clock-low half)
*   r1_gap_ns           the last word line (either end) below 10% of VDD to PCH_N below 90%, smallest
*                       over cycles 0..3 (design review R1: must be > 0)
*   sae_write_max_mv    highest SAE from each write's CLK rise to the next cycle's CLK rise (design
*                       review R2: must stay low, also as WEQ falls for the read that follows)
*   decode_errors       word lines that pass 10% of VDD though unselected, or do not reach 90% though
*                       selected, in each cycle window (CLK rise to next CLK rise), and any word line
*                       above 10% before the first CLK rise
*   ce0_pch_n_max_mv, ce0_wlen_max_mv   a CE = 0 cycle: precharge stays on, no word line enable
* Mid-access reset, during a write (reset_w_*, RST_N falls at 56 ns, 1 ns into a write of word 15)
* and during a read (reset_r_*, RST_N falls at 76 ns, 1 ns into a read of word 15):
*   reset_*_wl15_was_up     1 if word line 15 (column 15) was above 90% when RST_N fell
*   reset_*_ceq_ns          RST_N fall (50%) to CEQ fall (50%): the CE latch clears at once
*   reset_*_wlen_ns         RST_N fall to WLEN fall (50%)
*   reset_*_wl_off_ns       RST_N fall to the last word line (either end) below 10% of VDD
*   reset_*_pch_gap_ns      last word line below 10% to PCH_N below 90% (> 0)
*   reset_*_latch_gap_ns    last word line below 10% to the first of AQ, WEQ and DQ (those that were
*                           high) below 90% (> 0: the address, data and WE move only after)
*   reset_*_latch_high      latch outputs (CEQ WEQ AQ0..3 DQ0..15) above 10% of VDD at any time
*                           from 1 ns after PCH_N fell to the end of the reset (must be 0); the write
*                           case holds RST_N low through a whole cycle with every input at 1 (CLK low
*                           with the latches' gates open, then CLK high)
*   reset_*_sae_max_mv      highest SAE from RST_N fall to the end of the reset
*   reset_other_wl_max_mv   highest of word lines 0 to 14 (either end) from the write's CLK rise to the
*                           end (the read's CLK rise included), and reset_wl_rose = 1 if it passed 10%
* A figure whose event is not found is not printed.
* CLK comes from an ideal 100 ps edge through a kit buffer (sg13g2_buf_2); the other inputs from
* ideal 100 ps edges through 1 kohm: real source impedances.
* Cycle 10 ns, 50% duty, CLK rises at 5 + 10k ns; inputs change at CLK fall (10k ns):
*   k=0 read word 15 | k=1 write 0xFFFF to 15 | k=2 read word 0 | k=3 write 0xAAAA to 10
*   k=4 CE = 0 (address 5) | k=5 write 0x5555 to 15, RST_N falls at 56 ns | k=6 RST_N still low,
*   CE = WE = 1, address 7, data 0xFFFF; RST_N rises at 72 ns | k=7 read word 15 (data 0xFFFF on the
*   D pins), RST_N falls at 76 ns and stays low to the end (81 ns).

.subckt wlload IN FAR VSS
* One word line: 16 columns of 6 access gates (sg13_lv_nmos w=0.35u l=0.13u, channel side to VSS,
* the largest gate capacitance they can show) and 1.15 fF and 5 ohm of wire each (estimated wire
* load, 5.75 um of Metal1 a column; it goes when the array is drawn), lumped eight columns a section
* (the line's RC, ~80 ohm x ~110 fF, is under 10 ps). FAR is column 15, the critical cell's end.
R0 IN c0 40
X0 VSS c0 VSS VSS sg13_lv_nmos w=0.35u l=0.13u m=48
C0 c0 VSS 9.2f
R1 c0 FAR 40
X1 VSS FAR VSS VSS sg13_lv_nmos w=0.35u l=0.13u m=48
C1 FAR VSS 9.2f
.ends wlload

vdd vdd 0 {vdd}

* ideal edges (100 ps): CLK through a kit buffer, the others through 1 kohm
vclk clki 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst rsti 0 pwl(0 0 2n 0 2.1n {vdd} 56n {vdd} 56.1n 0 72n 0 72.1n {vdd} 76n {vdd} 76.1n 0)
vce cei 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd})
* WE by cycle: 0 1 0 1 0 1 1 0
vwe wei 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd}
+ 70n {vdd} 70.1n 0)
* address by cycle 15, 15, 0, 10, 5, 15, 7, 15 (bits 0 and 2: 1 1 0 0 1 1 1 1; bit 1: 1 1 0 1 0 1 1 1;
* bit 3: 1 1 0 1 0 1 0 1)
va0 a0i 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd})
va1 a1i 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd})
va2 a2i 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd})
va3 a3i 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 70n 0 70.1n {vdd})
* data by cycle: even bits 0 1 1 0 0 1 1 1, odd bits 0 1 1 1 1 0 1 1
* (0x0000, 0xFFFF, -, 0xAAAA, -, 0x5555, 0xFFFF, 0xFFFF)
vde dei 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd})
vdo doi 0 pwl(0 0 10n 0 10.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd})
xbclk CLK clki vdd 0 sg13g2_buf_2
rrst RST_N rsti 1k
rce CE cei 1k
rwe WE wei 1k
ra0 A0 a0i 1k
ra1 A1 a1i 1k
ra2 A2 a2i 1k
ra3 A3 a3i 1k
rde DE dei 1k
rdo DO doi 1k
xctrl CLK PCH_N RST_N CE WE A0 A1 A2 A3 DE DO DE DO DE DO DE DO DE DO DE DO DE DO DE DO
+ CEQ WEQ AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 vdd 0 ctrl
xtiming CLK CEQ WEQ PCH_N WLEN WEN SAE vdd 0 timing
xrowdec AQ0 AQ1 AQ2 AQ3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ vdd 0 rowdec
xl0 WL0 WF0 0 wlload
xl1 WL1 WF1 0 wlload
xl2 WL2 WF2 0 wlload
xl3 WL3 WF3 0 wlload
xl4 WL4 WF4 0 wlload
xl5 WL5 WF5 0 wlload
xl6 WL6 WF6 0 wlload
xl7 WL7 WF7 0 wlload
xl8 WL8 WF8 0 wlload
xl9 WL9 WF9 0 wlload
xl10 WL10 WF10 0 wlload
xl11 WL11 WF11 0 wlload
xl12 WL12 WF12 0 wlload
xl13 WL13 WF13 0 wlload
xl14 WL14 WF14 0 wlload
xl15 WL15 WF15 0 wlload

* Loads of the 16 column blocks (cells/precharge.spice, wdriver.spice, senseamp.spice) as kit MOS
* gates, channel side on the rail that the gate drives against; wire (~120 um of Metal at 0.2 fF/um,
* estimated) as 25 fF on each net:
* PCH_N: a column's two 2 um pull-ups and 1 um equalizer PMOS (ctrl's two OR2 inputs are real)
XLP2 vdd PCH_N vdd vdd sg13_lv_pmos w=2u l=0.13u m=32
XLP1 vdd PCH_N vdd vdd sg13_lv_pmos w=1u l=0.13u m=16
CLP PCH_N 0 25f
* WEN: a column's two 3 um write-driver NMOS
XLW 0 WEN 0 0 sg13_lv_nmos w=3u l=0.13u m=32
CLW WEN 0 25f
* SAE: a column's 4 um StrongARM tail NMOS and four 0.5 um reset PMOS
XLSN 0 SAE 0 0 sg13_lv_nmos w=4u l=0.13u m=16
XLSP vdd SAE vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=64
CLS SAE 0 25f
* DQk: one write driver's 3 um data NMOS and its 1 um + 0.5 um local inverter, as one 4.5 um gate
XLD0 0 DQ0 0 0 sg13_lv_nmos w=4.5u l=0.13u
XLD1 0 DQ1 0 0 sg13_lv_nmos w=4.5u l=0.13u
XLD2 0 DQ2 0 0 sg13_lv_nmos w=4.5u l=0.13u
XLD3 0 DQ3 0 0 sg13_lv_nmos w=4.5u l=0.13u
XLD4 0 DQ4 0 0 sg13_lv_nmos w=4.5u l=0.13u
XLD5 0 DQ5 0 0 sg13_lv_nmos w=4.5u l=0.13u
XLD6 0 DQ6 0 0 sg13_lv_nmos w=4.5u l=0.13u
XLD7 0 DQ7 0 0 sg13_lv_nmos w=4.5u l=0.13u
XLD8 0 DQ8 0 0 sg13_lv_nmos w=4.5u l=0.13u
XLD9 0 DQ9 0 0 sg13_lv_nmos w=4.5u l=0.13u
XLD10 0 DQ10 0 0 sg13_lv_nmos w=4.5u l=0.13u
XLD11 0 DQ11 0 0 sg13_lv_nmos w=4.5u l=0.13u
XLD12 0 DQ12 0 0 sg13_lv_nmos w=4.5u l=0.13u
XLD13 0 DQ13 0 0 sg13_lv_nmos w=4.5u l=0.13u
XLD14 0 DQ14 0 0 sg13_lv_nmos w=4.5u l=0.13u
XLD15 0 DQ15 0 0 sg13_lv_nmos w=4.5u l=0.13u

* Operating point: CLK low and RST_N low at t = 0 (CEQ = 0, no access). The loop through ctrl and
* timing (PCH_N -> latch resets -> CEQ -> PCH_N) kept Newton from converging at ss_cold (gmin and
* source stepping failed); these start values of the one consistent state let it converge.
.nodeset v(pch_n)=0 v(ceq)=0 v(wlen)=0 v(xtiming.rwl)=0 v(xtiming.det)={vdd}
* Largest step 250 ps between edges (the edges set their own steps): 15% fewer iterations than 50 ps,
* every printed figure the same to 0.5 ps at ss_cold.
.tran 50p 81n 0 250p
.control
save v(vdd) v(clk) v(rst_n) v(ceq) v(weq) v(pch_n) v(wlen) v(wen) v(sae)
+ v(aq0) v(aq1) v(aq2) v(aq3) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7)
+ v(dq8) v(dq9) v(dq10) v(dq11) v(dq12) v(dq13) v(dq14) v(dq15)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12)
+ v(wl13) v(wl14) v(wl15) v(wf0) v(wf1) v(wf2) v(wf3) v(wf4) v(wf5) v(wf6) v(wf7) v(wf8) v(wf9)
+ v(wf10) v(wf11) v(wf12) v(wf13) v(wf14) v(wf15)
run
let vh = v(vdd)[0]
let hi = 0.5*vh
let p10 = 0.1*vh
let p90 = 0.9*vh
* every word line's highest point (driver end and column 15) as one waveform
let wlmax = v(wl0)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wlmax = (v(wl$k) gt wlmax)*v(wl$k) + (v(wl$k) le wlmax)*wlmax
  let wlmax = (v(wf$k) gt wlmax)*v(wf$k) + (v(wf$k) le wlmax)*wlmax
end
* --- rising phases, access cycles 0..3: CLK -> PCH_N -> WLEN
let clkw = 0
let pchw = 1e3
let found = 1
foreach c 0 1 2 3
  let t0 = $c*10n + 4.5n
  let t1 = $c*10n + 7n
  let tc = -1
  let tp = -1
  let tw = -1
  meas tran tc when v(clk)=hi rise=1 from=$&t0 to=$&t1
  meas tran tp when v(pch_n)=hi rise=1 from=$&t0 to=$&t1
  meas tran tw when v(wlen)=hi rise=1 from=$&t0 to=$&t1
  if tc > 0
    if tp > 0
      if tw > 0
        if tw - tc > clkw
          let clkw = tw - tc
        end
        if tw - tp < pchw
          let pchw = tw - tp
        end
      else
        let found = 0
      end
    else
      let found = 0
    end
  else
    let found = 0
  end
end
if found > 0
  let clk_to_wlen_ns = clkw*1e9
  let pch_to_wlen_ns = pchw*1e9
  print clk_to_wlen_ns pch_to_wlen_ns
end
* --- WLEN to word line 15 at column 15 (cycles 0 and 1, both word 15), then to SAE (read, cycle 0)
let wlw = 0
let found = 1
foreach c 0 1
  let t0 = $c*10n + 4.5n
  let t1 = $c*10n + 7.5n
  let twl = -1
  let tx = -1
  meas tran twl when v(wlen)=hi rise=1 from=$&t0 to=$&t1
  meas tran tx when v(wf15)=hi rise=1 from=$&t0 to=$&t1
  if twl > 0
    if tx > twl
      if tx - twl > wlw
        let wlw = tx - twl
      end
    else
      let found = 0
    end
  else
    let found = 0
  end
end
if found > 0
  let wlen_to_wl15_ns = wlw*1e9
  print wlen_to_wl15_ns
end
let tx = -1
let ts = -1
meas tran tx when v(wf15)=hi rise=1 from=4.5n to=7.5n
meas tran ts when v(sae)=hi rise=1 from=4.5n to=9.9n
if tx > 0
  if ts > tx
    let wl15_to_sae_ns = (ts - tx)*1e9
    print wl15_to_sae_ns
  end
end
let tx = -1
let te = -1
meas tran tx when v(wf15)=hi rise=1 from=14.5n to=17.5n
meas tran te when v(wen)=hi rise=1 from=14.5n to=17.5n
if tx > 0
  if te > 0
    let wl15_to_wen_ns = (te - tx)*1e9
    print wl15_to_wen_ns
  end
end
* --- falling phases, cycles 0..3: CLK fall -> PCH_N fall, and the R1 gap
let cpf = 0
let gap = 1e3
let found = 1
foreach c 0 1 2 3
  let t0 = $c*10n + 9.5n
  let t0r = $c*10n + 5.5n
  let t1 = $c*10n + 14.5n
  let tc = -1
  let tl = -1
  let tp = -1
  let tp5 = -1
  meas tran tc when v(clk)=hi fall=1 from=$&t0 to=$&t1
* a read's word line ends once the read is done, before CLK falls: look from the CLK rise
  meas tran tl when wlmax=p10 fall=1 from=$&t0r to=$&t1
  meas tran tp when v(pch_n)=p90 fall=1 from=$&t0 to=$&t1
  meas tran tp5 when v(pch_n)=hi fall=1 from=$&t0 to=$&t1
  if tc > 0
    if tl > 0
      if tp > 0
        if tp5 > 0
          if tp - tl < gap
            let gap = tp - tl
          end
          if tp5 - tc > cpf
            let cpf = tp5 - tc
          end
        else
          let found = 0
        end
      else
        let found = 0
      end
    else
      let found = 0
    end
  else
    let found = 0
  end
end
if found > 0
  let clkf_to_pch_n_ns = cpf*1e9
  let r1_gap_ns = gap*1e9
  print clkf_to_pch_n_ns r1_gap_ns
end
* --- SAE in the writes: cycles 1 and 3 up to the next CLK rise (the read of cycle 2, a CE = 0
* cycle), and the write of cycle 5 up to the read of cycle 7
let s1 = -1
let s3 = -1
let s5 = -1
meas tran s1 max v(sae) from=15n to=25n
meas tran s3 max v(sae) from=35n to=45n
meas tran s5 max v(sae) from=55n to=75n
if s1 > -1
  if s3 > -1
    if s5 > -1
      let sw = (s1 gt s3)*s1 + (s1 le s3)*s3
      let sw = (sw gt s5)*sw + (sw le s5)*s5
      let sae_write_max_mv = sw*1e3
      print sae_write_max_mv
    end
  end
end
* --- decode: selected word line of each cycle window (CLK rise to next CLK rise), -1 for none
let sel = vector(8)
let sel[0] = 15
let sel[1] = 15
let sel[2] = 0
let sel[3] = 10
let sel[4] = -1
let sel[5] = 15
let sel[6] = -1
let sel[7] = 15
let decode_errors = 0
let nfound = 0
foreach c 0 1 2 3 4 5 6 7
  let t0 = $c*10n + 4.9n
  let t1 = $c*10n + 14.9n
  if t1 > 80.9n
    let t1 = 80.9n
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let mk = -1
    let mk0 = -1
    meas tran mk max v(wf$k) from=$&t0 to=$&t1
    meas tran mk0 max v(wl$k) from=$&t0 to=$&t1
    if mk > -1
      if mk0 > -1
        let nfound = nfound + 1
      end
    end
    let mk = (mk gt mk0)*mk + (mk le mk0)*mk0
    if sel[$c] = $k
      if mk < p90
        let decode_errors = decode_errors + 1
        echo "word line $k did not rise in cycle $c"
      end
    else
      if mk > p10
        let decode_errors = decode_errors + 1
        echo "word line $k rose in cycle $c"
      end
    end
  end
end
let m0 = -1
meas tran m0 max wlmax from=0 to=4.9n
if m0 > p10
  let decode_errors = decode_errors + 1
  echo "a word line rose before the first CLK rise"
end
if nfound = 128
  if m0 > -1
    print decode_errors
  end
end
* --- CE = 0 cycle
let c4p = -1
let c4w = -1
meas tran c4p max v(pch_n) from=44.9n to=50n
meas tran c4w max v(wlen) from=44.9n to=50n
if c4p > -1
  if c4w > -1
    let ce0_pch_n_max_mv = c4p*1e3
    let ce0_wlen_max_mv = c4w*1e3
    print ce0_pch_n_max_mv ce0_wlen_max_mv
  end
end
* --- mid-access resets: w (write of word 15, RST_N falls at 56 ns), r (read of word 15, at 76 ns)
foreach ri 0 1
  if $ri = 0
    set rc = w
    let t0 = 55.5n
    let t1 = 71.9n
    let tend = 71.9n
  else
    set rc = r
    let t0 = 75.5n
    let t1 = 80.9n
    let tend = 80.9n
  end
  let tr = -1
  let tq = -1
  let twn = -1
  let tl = -1
  let tp = -1
  let tp5 = -1
  meas tran tr when v(rst_n)=hi fall=1 from=$&t0 to=$&t1
  meas tran tq when v(ceq)=hi fall=1 from=$&t0 to=$&t1
  meas tran twn when v(wlen)=hi fall=1 from=$&t0 to=$&t1
  meas tran tl when wlmax=p10 fall=1 from=$&t0 to=$&t1
  meas tran tp when v(pch_n)=p90 fall=1 from=$&t0 to=$&t1
  meas tran tp5 when v(pch_n)=hi fall=1 from=$&t0 to=$&t1
  let ok = 0
  if tr > 0
    if tq > tr
      if twn > tr
        if tl > tr
          if tp > 0
            if tp5 > 0
              let ok = 1
            end
          end
        end
      end
    end
  end
  if ok > 0
    let w15 = -1
    meas tran w15 find v(wf15) at=$&tr
    let reset_{$rc}_wl15_was_up = w15 gt p90
    let reset_{$rc}_ceq_ns = (tq - tr)*1e9
    let reset_{$rc}_wlen_ns = (twn - tr)*1e9
    let reset_{$rc}_wl_off_ns = (tl - tr)*1e9
    let reset_{$rc}_pch_gap_ns = (tp - tl)*1e9
    print reset_{$rc}_wl15_was_up reset_{$rc}_ceq_ns reset_{$rc}_wlen_ns reset_{$rc}_wl_off_ns
    print reset_{$rc}_pch_gap_ns
    * first of the latch outputs that were high at RST_N fall to pass 90% on its way down
    let tfirst = 1
    let nhigh = 0
    foreach q weq aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
      let qv = -1
      meas tran qv find v($q) at=$&tr
      if qv > p90
        let nhigh = nhigh + 1
        let tf = -1
        meas tran tf when v($q)=p90 fall=1 from=$&tr to=$&tend
        if tf > 0
          if tf < tfirst
            let tfirst = tf
          end
        else
          let tfirst = -1
          echo "latch output $q did not clear in reset $rc"
        end
      end
    end
    if nhigh > 0
      if tfirst > 0
        let reset_{$rc}_latch_gap_ns = (tfirst - tl)*1e9
        print reset_{$rc}_latch_gap_ns
      end
    end
    * every latch output low from 1 ns after PCH_N fell to the end of the reset
    let tchk = tp5 + 1n
    let nq = 0
    let reset_{$rc}_latch_high = 0
    foreach q ceq weq aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
      let qm = -1
      meas tran qm max v($q) from=$&tchk to=$&tend
      if qm > -1
        let nq = nq + 1
        if qm > p10
          let reset_{$rc}_latch_high = reset_{$rc}_latch_high + 1
          echo "latch output $q above 10% during reset $rc"
        end
      end
    end
    if nq = 22
      print reset_{$rc}_latch_high
    end
    let sm = -1
    meas tran sm max v(sae) from=$&tr to=$&tend
    if sm > -1
      let reset_{$rc}_sae_max_mv = sm*1e3
      print reset_{$rc}_sae_max_mv
    end
  end
end
* other word lines through both resets
let orw = -1
let nfound = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let rk = -1
  let rk0 = -1
  meas tran rk max v(wl$k) from=54.9n to=80.9n
  meas tran rk0 max v(wf$k) from=54.9n to=80.9n
  if rk > -1
    if rk0 > -1
      let nfound = nfound + 1
      let rk = (rk gt rk0)*rk + (rk le rk0)*rk0
      if rk > orw
        let orw = rk
      end
    end
  end
end
if nfound = 15
  let reset_other_wl_max_mv = orw*1e3
  let reset_wl_rose = orw gt p10
  print reset_other_wl_max_mv reset_wl_rose
end
.endc
.end
