* senseamp: StrongARM latch sense amplifier with a set-reset output latch, one Voust column.
* Ports: BL BLN SAE RST_N DOUT VDD VSS.
* DOUT = 1 when BL > BLN at the rise of SAE (a stored 1 reads with BL high and BLN falling).
* SAE low: the four reset PMOS hold SA and SB (and the pair drains XA, XB) at VDD, so SAB = SBB
* = 0 and SAD = 1: neither output device is on and the keeper holds DOUT. DOUT changes only after
* SAE rises. RST_N low pulls DOUT to 0 (through RST). The control clears CE at once, which ends
* WLEN and so SAE within about 0.6 ns (benches/timing_check.sp, reset during a read); a decision
* in that window can set DOUT against the reset device until SAE falls, and the reset device
* clears it after that while RST_N stays low (the march's reset in the middle of a read of word 15
* checks Q = 0 after it).
* Budgets: offset sigma <= 8 mV design target (limit 15 mV); decision (SAE 50% to DOUT 50%)
* <= 0.3 ns at 150 mV; DOUT drives a kit sg13g2_buf_1 input plus about 20 fF of wire.
*
* Offset. The kit's threshold mismatch is 3.9 mV um / sqrt(W L) for sg13_lv_nmos and 2.2 mV um
* for sg13_lv_pmos (plus current-factor and a 2 nm length mismatch that area does not shrink).
* Weights in the offset, from scratch runs of benches/offset.sp's bisection at nominal models with
* a 10 mV source in one gate at a time (schematic; not kept in the project): input pair 1.0 at
* every corner; cross-coupled NMOS 2.0 at tt without the XA/XB capacitors below, 1.0 with them
* (1.2 at ff_hot); cross-coupled PMOS 0.23 (0.52 at ff_hot); first inverter's PMOS 0.14.
* Threshold terms a side at tt: input 4u x 0.3u 3.6 mV, latch NMOS 3u x 0.3u 4.1 mV x 1.0,
* latch PMOS 4.0 mV x 0.23, inverter 3.0 mV x 0.14: 5.5 mV, ~7.7 mV for the two sides.
* Offset sigma over 40 mismatch samples (benches/offset.sp, signoff sim offset --samples 40,
* schematic): tt 8.6 mV, ss_cold 6.8, sf_cold 7.1, fs_hot 9.3, ff_hot 11.9 mV. The limit (15 mV)
* holds at all five; the 8 mV target does not at tt, fs_hot and ff_hot (at 1.32 V the input pair
* runs at a large overdrive, so current-factor mismatch and the latch weigh more). Longer devices
* or more XA/XB capacitance would buy it back at ~20 ps of decision each; the decision budget is
* already missed at ss (below), so the sizes stop here.
* Why the latch NMOS weighs so much: the tail pulls XA and XB down in ~10 ps, the input pair
* drops into triode and the latch NMOS then set the currents that discharge SA and SB. Extra
* capacitance on XA and XB keeps the input pair in saturation for longer, so more of the decision
* is made by the input pair.
* Systematic offset: SA and SB each drive one identical inverter whose load (the next gate plus
* a dummy) is the same on both sides and does not depend on the value held in the output latch:
* -0.17 mV at tt and -0.48 mV at ff_hot with DOUT held at 0 before the decision, -0.22 and -0.33 mV
* with DOUT held at 1 (scratch runs as above). The first cut fed the SR latch's NAND gates straight
* from SA and SB and read ~55 mV of systematic offset at tt.
* Decision, SAE 50% to DOUT 50% at a 150 mV split from a real cell (benches/colio_check, schematic;
* worse of DOUT rising and falling): tt 0.22 ns, sf_cold 0.27, fs_hot 0.29, ff_hot 0.17 (met);
* ss_cold 0.33 ns and ss at 125 C 0.35 ns (budget 0.3 ns missed, see docs/failures.md).
* At 1.08 V and ss, Vtn + |Vtp| is ~1.02 V, so the cross-coupled pairs regenerate near threshold.
* A 1 is set three gates after SA (SAB, SAD, XOP), a 0 two after SB (SBB, XON).
* Matched devices are separate instances (the kit draws one mismatch per instance).
* Junction areas: as, ad, ps, pd are left at 0 on every device, so the kit's model computes them
* from w and ng (its own diffusion each, no shared drains credited); extraction replaces them.
* All l = 0.13 um unless stated.
.subckt senseamp BL BLN SAE RST_N DOUT VDD VSS
* tail: 6 um. 10 um was 14 ps faster at ss, 125 C (0.338 against 0.352 ns, colio_check) but its 16
* columns slowed the SAE edge from 146 to 206 ps; with 6 um each column puts 13 fF on SAE
XMT   TAIL SAE VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1
* input pair on the bitlines; BL drives the XA side, so SA falls first when BL > BLN.
* 4 um x 0.3 um: 3.6 mV threshold mismatch a device; 0.4 um long cost 20 ps at fs_hot (scratch)
XMIA  XA BL  TAIL VSS sg13_lv_nmos w=4u l=0.3u ng=1
XMIB  XB BLN TAIL VSS sg13_lv_nmos w=4u l=0.3u ng=1
* XA, XB capacitors (kit MOS gates, ~30 fF each while XA is above Vtn, estimated from the oxide):
* halve the latch NMOS's weight in the offset (2.0 -> 1.0) for 36 ps of decision at ss, 125 C
* (0.352 against 0.316 ns without them, colio_check)
XCXA  VSS XA VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XCXB  VSS XB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* cross-coupled NMOS: regeneration. 3 um x 0.3 um (4.1 mV). At 0.15 um long and weighted 2.0 they
* gave ~12 mV a device (17.3 mV offset sigma in all at tt, 40 samples, first resized cut)
XMNA  SA SB XA VSS sg13_lv_nmos w=3u l=0.3u ng=1
XMNB  SB SA XB VSS sg13_lv_nmos w=3u l=0.3u ng=1
* cross-coupled PMOS: restores the losing side to VDD. Weaker than the NMOS pair: a stronger
* PMOS pair (3 um against 1.5 um NMOS) was slower (scratch); 0.3 um long lowered its own weight
* but raised the NMOS pair's to 1.4 at ff_hot
XMPA  SA SB VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMPB  SB SA VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
* reset PMOS while SAE is low: outputs and pair drains to VDD (no memory of the last decision);
* 0.5 um restores ~40 fF from 0 V well within the 5 ns clock-low half (estimate; colio_check's
* back-to-back reads of opposite values decide correctly at every corner run)
XMRSA SA SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRSB SB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRXA XA SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRXB XB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
*
* First inverters, equal: SAB = not SA, SBB = not SB. 4 um / 1 um puts the switching point high
* (DC sweeps, scratch: 0.65 V tt, 0.56 V fs_hot, 0.56 V ss_cold, 0.61 V sf_cold, 0.75 V ff_hot),
* so the winner's inverter fires early in its fall; the loser's common dip at a 150 mV split (to
* 0.65 V fs_hot, 0.71 V ss_cold, 0.81 V ff_hot; scratch runs with 5 kohm sources) raises the
* loser's inverter output by at most 0.15 V (ff_hot), under the next gates' thresholds.
XIAP  SAB SA VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XIAN  SAB SA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIBP  SBB SB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XIBN  SBB SB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* Second inverters, equal: SAD = not SAB drives the set device; SBD is the B side's twin, so that
* SAB and SBB see the same load. Wide NMOS: SAD's fall is the edge that sets a 1
XJAP  SAD SAB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XJAN  SAD SAB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XJBP  SBD SBB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XJBN  SBD SBB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* dummies: SAB carries a gate equal to XON's (SBB's), SBD one equal to XOP's (SAD's); both off at
* rest like the devices they copy
XDAN  VSS SAB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDBP  VDD SBD VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
*
* Output latch on DOUT: set by XOP (SAD low), reset by XON (SBB high); only one side ever decides,
* so the two never fight. 6 um PMOS / 2 um NMOS into ~25 fF: 47 ps rise, 58 ps fall (10-90%) at
* tt (colio_check deck, scratch copy).
XOP   DOUT SAD VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XON   DOUT SBB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* keeper: holds DOUT between reads; the feedback inverter is long (0.4 um) and narrow so that
* XOP, XON and XRN overpower it (colio_check: DOUT set and cleared at tt, ss_cold, sf_cold, fs_hot,
* ff_hot and ss at 125 C; a held 1 cleared by RST_N at tt, scratch copy started with DOUT = 1)
XKIP  DK DOUT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XKIN  DK DOUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKP   DOUT DK VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XKN   DOUT DK VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1
* reset: RST = not RST_N; XRN clears DOUT (and the keeper) while RST_N is low
XRIP  RST RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRIN  RST RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRN   DOUT RST VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends senseamp
