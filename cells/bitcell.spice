.subckt bitcell BL BLN WL VDD VSS
* SCCS-18T-EV (Yan et al., "Two sextuple cross-coupled SRAM cells with double-node-upset
* protection and cost optimization for aerospace applications", Section IV)
* every stage PMOS-dominant: a node whose PMOS and NMOS are both on stays within 65 mV of VDD
* (fight), so the PMOS it gates stays off while a strike holds its neighbour flipped

* pull-up: near minimum, yet the contended node stays 317 mV clear of |Vtp| at fs_hot. Wider
* costs write margin at sf_cold
.param wpu=0.3u lpu=0.13u
* pull-down: long and narrow. Hold recovery grows about as its length; 1.8 um keeps a strike's
* recovery within 4 ns at ss, 125 C. It also sets the read current
.param wpd=0.15u lpd=1.8u
* access: minimum; write margin 236 mV at sf_cold over 40 samples. Reads see it on a clamped word
* line only (rowdec)
.param wac=0.15u lac=0.13u

* I1: stored bit
XP1  I1 I2  VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN1  I1 I6  VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN7  BL WL  I1  VSS sg13_lv_nmos w={wac} l={lac}

* I2
XP2  I2 I3  VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN2  I2 I5  VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN8  BLN WL I2  VSS sg13_lv_nmos w={wac} l={lac}

* I3
XP3  I3 I6  VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN3  I3 I4  VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN9  BL WL  I3  VSS sg13_lv_nmos w={wac} l={lac}

* I4
XP4  I4 I1  VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN4  I4 I3  VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN10 BLN WL I4  VSS sg13_lv_nmos w={wac} l={lac}

* I5
XP5  I5 I4  VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN5  I5 I2  VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN11 BL WL  I5  VSS sg13_lv_nmos w={wac} l={lac}

* I6
XP6  I6 I5  VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN6  I6 I1  VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN12 BLN WL I6  VSS sg13_lv_nmos w={wac} l={lac}
.ends bitcell
