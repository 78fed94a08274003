.subckt precharge BL BLN PCH_N VDD
* pull-ups: 1 um restores a 0 V line in 0.53 ns at fs_hot (budget 3 ns) and halves the PCH_N
* load and kick of 2 um
XMPBL  BL  PCH_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPBLN BLN PCH_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* equalizer: carries only the difference current
XMEQ   BL  PCH_N BLN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends precharge
