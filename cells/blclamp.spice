.subckt blclamp BL BLN WEQ VDD VSS
* a read strike pulls its node below ground, and the access device drains the floating line
* through it; a line near ground writes the cell through the other two. The followers hold the
* line near VDD - Vtn in a read cycle. WEQ is latched, so they switch only while the word lines
* are low

* enable: high in a read cycle
XMPE KEN WEQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMNE KEN WEQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* followers: 1 um holds a struck line 0.18 V above ground at ss, -40 C (0.13 V at 150 fC; 0.5 um
* left 0.01 V); off until the line is 0.4 to 0.6 V down, 0.12 uA at the split at ff_hot
XMFB VDD KEN BL  VSS sg13_lv_nmos w=1u l=0.13u
XMFN VDD KEN BLN VSS sg13_lv_nmos w=1u l=0.13u
.ends blclamp
