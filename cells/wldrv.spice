.subckt wldrv SA SB WLEN WEQN VBP WL VDD VSS
* a write pulls the line to VDD. A read (WEQN high) feeds it wlbias's current and a clamp holds
* it at an access device's own Vgs, so a struck cell's unheld 0 node is lifted by a few uA,
* not tens

* select: WLEN at the top of the stack, the address settles while it is low
XNa WN WLEN s1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XNb s1 SB s2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XNc s2 SA VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XPa WN WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
XPb WN SB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPc WN SA VDD VDD sg13_lv_pmos w=1u l=0.13u

* write pull-up: 12 um pair, WEQN next to the line so that the middle node never reaches a
* read's line
XPW1 wm WN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XPW2 WL WEQN wm VDD sg13_lv_pmos w=12u l=0.13u ng=4

* read source: a copy of wlbias's reference device, switched by the select
XPR1 rm VBP VDD VDD sg13_lv_pmos w=15u l=0.13u ng=2
XPR2 WL WN rm VDD sg13_lv_pmos w=12u l=0.13u ng=4

* read clamp: 50 access devices (0.15/0.13) as diodes, about 4 uA each; off in a write
XNCL WL WL cm VSS sg13_lv_nmos w=0.15u l=0.13u m=50
XNCE cm WEQN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2

* off: holds the line at VSS
XND WL WN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends wldrv
