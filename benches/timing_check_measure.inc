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
* --- reads of cycles 0 (word 15) and 2 (word 0): each line's read level, its rise, SAE and its end
let lev15 = -1
let t50r = -1
let twr = -1
let rlev = 0
let r90 = 0
let soff = 0
let cfm = 1e3
let found = 1
foreach c 0 2
  if $c = 0
    set k = 15
  else
    set k = 0
  end
  let t0 = $c*10n + 4.5n
  let t1 = $c*10n + 14.5n
  let tc = -1
  let tw = -1
  let ts = -1
  let tf = -1
  meas tran tc when v(clk)=hi rise=1 from=$&t0 to=$&t1
  meas tran tw when v(wlen)=hi rise=1 from=$&t0 to=$&t1
  meas tran ts when v(sae)=hi rise=1 from=$&t0 to=$&t1
  meas tran tf when v(clk)=hi fall=1 from=$&t0 to=$&t1
  let ok = 0
  if tc > 0
    if tw > tc
      if ts > tw
        if tf > tc
          let ok = 1
        end
      end
    end
  end
  if ok > 0
    let ld = -1
    let lf = -1
    meas tran ld max v(wl$k) from=$&tc to=$&ts
    meas tran lf max v(wf$k) from=$&tc to=$&ts
    let l50 = 0.5*lf
    let l90 = 0.9*lf
    let t50 = -1
    let t90 = -1
    let toff = -1
    meas tran t50 when v(wf$k)=l50 rise=1 from=$&tc to=$&ts
    meas tran t90 when v(wf$k)=l90 rise=1 from=$&tc to=$&ts
    * the line's end: both ends below 10%
    let wboth = (v(wl$k) gt v(wf$k))*v(wl$k) + (v(wl$k) le v(wf$k))*v(wf$k)
    meas tran toff when wboth=p10 fall=1 from=$&ts to=$&t1
    let ok = 0
    if t50 > tw
      if t90 > tw
        if toff > ts
          let ok = 1
        end
      end
    end
  end
  if ok > 0
    if $c = 0
      let lev15 = lf
      let t50r = t50
      let twr = tw
      let tsr = ts
    end
    let lh = (ld gt lf)*ld + (ld le lf)*lf
    let rlev = (lh gt rlev)*lh + (lh le rlev)*rlev
    let r90 = ((t90 - tw) gt r90)*(t90 - tw) + ((t90 - tw) le r90)*r90
    let soff = ((toff - ts) gt soff)*(toff - ts) + ((toff - ts) le soff)*soff
    let cfm = ((tf - toff) lt cfm)*(tf - toff) + ((tf - toff) ge cfm)*cfm
  else
    let found = 0
    echo "the read of cycle $c has no SAE, level or word-line end in its cycle"
  end
end
if t50r > 0
  let wl15_to_sae_ns = (tsr - t50r)*1e9
  print wl15_to_sae_ns
end
if found > 0
  let wlen_to_read90_ns = r90*1e9
  let read_level_mv = rlev*1e3
  let sae_to_wl_off_ns = soff*1e9
  let read_wl_off_before_clkf_ns = cfm*1e9
  print wlen_to_read90_ns read_level_mv sae_to_wl_off_ns read_wl_off_before_clkf_ns
end
* --- WLEN to word line 15 at column 15 at half its level: the read of cycle 0, the write of cycle 1
let tw = -1
let tx = -1
meas tran tw when v(wlen)=hi rise=1 from=14.5n to=17.5n
meas tran tx when v(wf15)=hi rise=1 from=14.5n to=17.5n
if t50r > 0
  if tw > 0
    if tx > tw
      let w0 = t50r - twr
      let w1 = tx - tw
      let wlen_to_wl15_ns = ((w0 gt w1)*w0 + (w0 le w1)*w1)*1e9
      print wlen_to_wl15_ns
    end
  end
end
* --- writes of cycles 1 (word 15) and 3 (word 10): WEN against the written line
let te = -1
meas tran te when v(wen)=hi rise=1 from=14.5n to=17.5n
if tx > 0
  if te > 0
    let wl15_to_wen_ns = (te - tx)*1e9
    print wl15_to_wen_ns
  end
end
let wlo = 1e3
let found = 1
foreach c 1 3
  if $c = 1
    set k = 15
  else
    set k = 10
  end
  let t0 = $c*10n + 4.5n
  let t1 = $c*10n + 14.5n
  let te = -1
  let tef = -1
  meas tran te when v(wen)=hi rise=1 from=$&t0 to=$&t1
  meas tran tef when v(wen)=hi fall=1 from=$&t0 to=$&t1
  if te > 0
    if tef > te
      let md = -1
      let mf = -1
      meas tran md max v(wl$k) from=$&te to=$&tef
      meas tran mf max v(wf$k) from=$&te to=$&tef
      let ml = (md lt mf)*md + (md ge mf)*mf
      let wlo = (ml lt wlo)*ml + (ml ge wlo)*wlo
    else
      let found = 0
    end
  else
    let found = 0
  end
end
if found > 0
  let write_wl_pct = 100*wlo/vh
  print write_wl_pct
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
* reads among them
let rd = vector(8)*0
let rd[0] = 1
let rd[2] = 1
let rd[7] = 1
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
    * a selected write line must reach 90% of VDD at both ends, a selected read line stop between
    * 30% and 75% of VDD at both ends, an unselected one stay below 10% at both
    let mkhi = (mk gt mk0)*mk + (mk le mk0)*mk0
    let mklo = (mk lt mk0)*mk + (mk ge mk0)*mk0
    if sel[$c] = $k
      if rd[$c] > 0
        if mklo < 0.3*vh
          let decode_errors = decode_errors + 1
          echo "read word line $k did not rise to its level in cycle $c"
        end
        if mkhi > 0.75*vh
          let decode_errors = decode_errors + 1
          echo "read word line $k rose above 75% of VDD in cycle $c"
        end
      else
        if mklo < p90
          let decode_errors = decode_errors + 1
          echo "word line $k did not rise in cycle $c"
        end
      end
    else
      if mkhi > p10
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
    * up: above 90% of VDD in the write, of word 15's read level (cycle 0) in the read
    if $ri = 0
      let reset_{$rc}_wl15_was_up = w15 gt p90
      print reset_{$rc}_wl15_was_up
    else
      if lev15 > 0
        let reset_{$rc}_wl15_was_up = w15 gt 0.9*lev15
        print reset_{$rc}_wl15_was_up
      end
    end
    let reset_{$rc}_ceq_ns = (tq - tr)*1e9
    let reset_{$rc}_wlen_ns = (twn - tr)*1e9
    let reset_{$rc}_wl_off_ns = (tl - tr)*1e9
    let reset_{$rc}_pch_gap_ns = (tp - tl)*1e9
    print reset_{$rc}_ceq_ns reset_{$rc}_wlen_ns reset_{$rc}_wl_off_ns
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
