* bitcell6t: plain 6T SRAM cell built from the SCCS-18T-EV cell's devices, sg13_lv MOS.
* Reference for critical charge only (benches/qcrit.sp); not in the macro.
* Ports: BL BLN WL VDD VSS (same order as bitcell). Storage nodes Q (bit value) and QB.
* Sizes: the pull-up, pull-down and access devices of cells/bitcell.spice, unchanged, so that
* the two cells' critical charges compare devices of one size. With these PMOS-dominant sizes
* (pull-down 1/7 of the pull-up at fs_hot, access stronger than the pull-down) the 6T cell is not
* read-stable and is not meant to be read: only its hold state is struck.
* Junction areas: as, ad, ps, pd left at 0, so the kit computes them from w and ng (unshared
* single-finger diffusion), as in bitcell.
.subckt bitcell6t BL BLN WL VDD VSS
* keep equal to wpu, lpu, wpd, lpd, wac, lac in cells/bitcell.spice
.param wpu=0.3u lpu=0.13u
.param wpd=0.15u lpd=2.5u
.param wac=0.15u lac=0.13u
XP1 Q  QB VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN1 Q  QB VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN7 BL WL Q   VSS sg13_lv_nmos w={wac} l={lac}
XP2 QB Q  VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN2 QB Q  VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN8 BLN WL QB VSS sg13_lv_nmos w={wac} l={lac}
.ends bitcell6t
