* precharge: bitline precharge and equalizer of one Voust column, on while PCH_N is low.
* Ports: BL BLN PCH_N VDD (VDD here is the array supply VDDA in the macro).
* Load: 50 to 65 fF a bitline. Budget: a full-swing bitline (0 V) back within 10 mV of VDDA
* in 3 ns at the slowest PMOS runs (fs_hot, ss at 125 C), which leaves >= 1 ns of the
* 5 ns clock-low half (design review R8).
* Sizing: the last 10 mV are a linear-region settle, so the on-resistance at |Vgs| = VDDA counts.
* benches/colio_check (signoff sim, schematic, real column of 16 cells) measured, after a write left
* one line at 0 V and the other sagged to 0.7 to 0.8 V: restore 0.59 ns at ss, 125 C (--at temp=125),
* 0.53 ns at fs_hot and at ss_cold, 0.39 ns at tt, with 1 um pull-ups (0.30 ns at fs_hot with the
* first cut's 2 um, in an earlier version of the bench). 1 um keeps 5x margin on the 3 ns budget while halving the gate load that the
* timing block's PCH_N driver sees (16 columns x 3.6 fF at tt) and the kick that PCH_N's rising
* edge couples onto both floating lines through the gate-drain overlap (+34 mV above VDDA at tt
* with 1 um, +29 mV at fs_hot, +39 mV at ff_hot; about +60 mV with 2 um).
* Junction areas: as, ad, ps, pd are left at 0, so the kit's model computes them from w and ng
* (each device its own diffusion, no shared drains credited); extraction replaces them.
.subckt precharge BL BLN PCH_N VDD
* pull-ups to the array supply: one a bitline, matched so both lines settle alike
XMPBL  BL  PCH_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPBLN BLN PCH_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* equalizer: shares charge between the lines at the start and removes the last mV of difference
* that the two pull-ups leave (their own mismatch); half the pull-up width is enough since it only
* carries the difference current
XMEQ   BL  PCH_N BLN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends precharge
