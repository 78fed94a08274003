.subckt bitcell6t BL BLN WL VDD VSS
* critical-charge reference only (qcrit): the SCCS-18T-EV cell's devices in a plain 6T cell.
* With these PMOS-dominant sizes it is not read-stable; only its hold state is struck

* keep equal to wpu, lpu, wpd, lpd, wac, lac in bitcell.spice
.param wpu=0.3u lpu=0.13u
.param wpd=0.15u lpd=1.8u
.param wac=0.15u lac=0.13u

XP1 Q  QB VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN1 Q  QB VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN7 BL WL Q   VSS sg13_lv_nmos w={wac} l={lac}
XP2 QB Q  VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN2 QB Q  VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN8 BLN WL QB VSS sg13_lv_nmos w={wac} l={lac}
.ends bitcell6t
