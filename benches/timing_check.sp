timing_check: ctrl + wlbias + timing (with saedelay) + rowdec, every word line loaded, real input edges
* Design bench (no row). Checks the access phases of the Voust macro's periphery (schematic figures).
* A read's word line rises to its read level (clamped, well below VDD), a write's to VDD. A read level
* is the line's highest point, at that end, from its cycle's CLK rise to SAE's 50% rise.
*   clk_to_wlen_ns      CLK rise (50%) to WLEN (50%), worst of the four access cycles 0..3 (budget 0.3)
*   pch_to_wlen_ns      PCH_N rise (50%) to WLEN rise (50%), smallest of cycles 0..3 (> 0: PCH_N first)
*   wlen_to_wl15_ns     WLEN (50%) to word line 15 at column 15 at 50% of its read level (cycle 0)
*                       or of VDD (write, cycle 1), the worse (0.3)
*   wlen_to_read90_ns   WLEN (50%) to the read word line at column 15 at 90% of its read level, worse
*                       of cycles 0 and 2 (1 ns)
*   read_level_mv       highest read level of cycles 0 and 2, either end of the line
*   wl15_to_sae_ns      word line 15 at column 15 at 50% of its read level to SAE 50%, cycle 0 (1 to
*                       3.5 ns)
*   sae_to_wl_off_ns    SAE 50% to the read word line below 10% of VDD (both ends), worse of cycles 0
*                       and 2: the read-done latch ends the line
*   read_wl_off_before_clkf_ns   CLK fall (50%) less that time, smaller of cycles 0 and 2 (< 0: the
*                       line was still up when CLK fell)
*   wl15_to_wen_ns      word line 15 at 50% of VDD at column 15 to WEN 50%, write of word 15 (signed:
*                       < 0 when WEN comes first)
*   write_wl_pct        the written word line's highest point (lower end) while WEN is above 50%, in %
*                       of VDD, lower of the writes of cycles 1 and 3 (at least 95)
*   clkf_to_pch_n_ns    CLK fall (50%) to PCH_N fall (50%), worst of cycles 0..3 (budget 1 ns: the
*                       3 ns precharge and 1 ns of slack in the 5 ns clock-low half)
*   r1_gap_ns           the last word line (either end) below 10% of VDD to PCH_N below 90%, smallest
*                       over cycles 0..3 (design review R1: must be > 0)
*   sae_write_max_mv    highest SAE from each write's CLK rise to the next cycle's CLK rise (design
*                       review R2: must stay low, also as WEQ falls for the read that follows)
*   decode_errors       in each cycle window (CLK rise to next CLK rise), word lines that pass 10% of
*                       VDD at either end though unselected; a selected write line that does not reach
*                       90% of VDD at both ends; a selected read line whose highest point at either end
*                       is outside 30% to 75% of VDD (a read line driven to VDD, or left low); and any
*                       word line above 10% before the first CLK rise
*   ce0_pch_n_max_mv, ce0_wlen_max_mv   a CE = 0 cycle: precharge stays on, no word line enable
* Mid-access reset, during a write (reset_w_*, RST_N falls at 56 ns, 1 ns into a write of word 15)
* and during a read (reset_r_*, RST_N falls at 76 ns, 1 ns into a read of word 15):
*   reset_*_wl15_was_up     1 if word line 15 (column 15) was above 90% of VDD (write) or of its read
*                           level in cycle 0 (read) when RST_N fell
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
* Writes follow reads (cycles 1 and 3) and reads follow writes (cycles 2 and 7), so each row driver
* changes between its write pull-up and its read clamp from one access to the next.

.subckt wlload IN FAR VSS
* One word line: 16 columns of 6 access gates (the cell's 0.15/0.13 access device, channel side to
* VSS, the largest gate capacitance they can show) and 1.15 fF and 5 ohm of wire each (estimated
* wire load, 5.75 um of Metal1 a column; it goes when the array is drawn), lumped eight columns a
* section (the line's RC is under 10 ps). FAR is column 15, the critical cell's end.
R0 IN c0 40
X0 VSS c0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u m=48
C0 c0 VSS 9.2f
R1 c0 FAR 40
X1 VSS FAR VSS VSS sg13_lv_nmos w=0.15u l=0.13u m=48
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
xwlbias CEQ VBP vdd 0 wlbias
xtiming CLK CEQ WEQ VBP PCH_N WLEN WEN SAE vdd 0 timing
xrowdec AQ0 AQ1 AQ2 AQ3 WLEN WEQ VBP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14
+ WL15 vdd 0 rowdec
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
* PCH_N: a column's two 1 um pull-ups and 0.5 um equalizer PMOS (ctrl's two OR2 inputs are real)
XLP2 vdd PCH_N vdd vdd sg13_lv_pmos w=1u l=0.13u m=32
XLP1 vdd PCH_N vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=16
CLP PCH_N 0 25f
* WEN: a column's two 2 um write-driver NMOS
XLW 0 WEN 0 0 sg13_lv_nmos w=2u l=0.13u m=32
CLW WEN 0 25f
* SAE: a column's 6 um StrongARM tail NMOS and four 0.5 um reset PMOS
XLSN 0 SAE 0 0 sg13_lv_nmos w=6u l=0.13u m=16
XLSP vdd SAE vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=64
CLS SAE 0 25f
* DQk: one write driver's 2 um data NMOS and its 1 um + 0.5 um local inverter, as one 3.5 um gate
XLD0 0 DQ0 0 0 sg13_lv_nmos w=3.5u l=0.13u
XLD1 0 DQ1 0 0 sg13_lv_nmos w=3.5u l=0.13u
XLD2 0 DQ2 0 0 sg13_lv_nmos w=3.5u l=0.13u
XLD3 0 DQ3 0 0 sg13_lv_nmos w=3.5u l=0.13u
XLD4 0 DQ4 0 0 sg13_lv_nmos w=3.5u l=0.13u
XLD5 0 DQ5 0 0 sg13_lv_nmos w=3.5u l=0.13u
XLD6 0 DQ6 0 0 sg13_lv_nmos w=3.5u l=0.13u
XLD7 0 DQ7 0 0 sg13_lv_nmos w=3.5u l=0.13u
XLD8 0 DQ8 0 0 sg13_lv_nmos w=3.5u l=0.13u
XLD9 0 DQ9 0 0 sg13_lv_nmos w=3.5u l=0.13u
XLD10 0 DQ10 0 0 sg13_lv_nmos w=3.5u l=0.13u
XLD11 0 DQ11 0 0 sg13_lv_nmos w=3.5u l=0.13u
XLD12 0 DQ12 0 0 sg13_lv_nmos w=3.5u l=0.13u
XLD13 0 DQ13 0 0 sg13_lv_nmos w=3.5u l=0.13u
XLD14 0 DQ14 0 0 sg13_lv_nmos w=3.5u l=0.13u
XLD15 0 DQ15 0 0 sg13_lv_nmos w=3.5u l=0.13u

* Operating point: CLK low and RST_N low at t = 0 (CEQ = 0, no access). The loop through ctrl and
* timing (PCH_N -> latch resets -> CEQ -> PCH_N) kept Newton from converging at ss_cold (gmin and
* source stepping failed); these start values of the one consistent state let it converge.
.nodeset v(pch_n)=0 v(ceq)=0 v(wlen)=0 v(xtiming.rwl)=0 v(xtiming.det)={vdd} v(vbp)={vdd}
+ v(xtiming.rwr)=0
* Largest step 250 ps between edges (the edges set their own steps): 15% fewer iterations than 50 ps,
* every printed figure the same to 0.5 ps at ss_cold.
.tran 50p 81n 0 250p
.include benches/timing_check_measure.inc
.end
