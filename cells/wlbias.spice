.subckt wlbias EN VBP VDD VSS
* VBP for the rows' read sources, copied 1:1: VDD less the diode's Vsg across a kit poly resistor
* (rppd, 170 ppm/K), 170 to 375 uA over the corners. On while EN (the latched CE) is high, so
* nothing flows in standby; VBP settles inside the 1 ns setup of CE, so the first read after CE
* reaches its level as later ones do (wordline bench)

XPR VBP VBP VDD VDD sg13_lv_pmos w=15u l=0.13u ng=2
XR VBP RB VSS rppd w=1u l=7.5u
XNE RB EN VSS VSS sg13_lv_nmos w=4u l=0.13u

* off: the sources off with it
XPO VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends wlbias
