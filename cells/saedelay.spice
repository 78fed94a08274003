* saedelay: sense-enable delay (Voust SRAM macro). Non-inverting: OUT follows IN's rise ~0.95 ns later
* at ss_cold, so that SAE (timing: WLEN and saedelay(WLEN) and not WEQ) comes about 1 ns after the
* word line reaches 50% at column 15 (WLEN to that point is ~0.18 ns, timing's SAE gate and driver
* ~0.22 ns at ss_cold). timing_check gives word line 15 (column 15) to SAE of 0.99 ns at ss_cold and
* fs_hot, 0.75 ns at tt, 0.66 ns at ff_hot (schematic).
* Only the rising edge matters: SAE falls with WLEN itself; OUT falls back ~0.95 ns after WLEN at
* ss_cold, far inside the clock-low half.
* Four slow stages: inverters with l = 0.25 um, each loaded by kit MOS gates (an NMOS and a PMOS,
* w = 0.75 um, l = 0.5 um, source and drain on their own rail): the delay is set by MOS current into
* gate oxide, so it slows with the MOS current over process, supply and temperature, as the bitcell's
* read current does, rather than being a fixed capacitor's. How closely it follows the cell's
* current is not checked here: the split bench shows the result. Load width 1 um gave 1.19 ns from
* word line to SAE at ss_cold, 0.8 um 1.05 ns, 0.7 um 0.98 ns (design runs of timing and rowdec
* alone, before timing's SAE gate was widened; with it, 0.75 um gives 0.99 ns in timing_check).
* Two short-channel inverters then square the edge for the NAND3 input in timing.
* Junction areas and perimeters (as, ad, ps, pd) are left at 0: the kit's sg13_lv model then computes
* them from w and ng; extraction replaces them once the block is drawn.
.subckt saedelay IN OUT VDD VSS
* slow stages: NMOS 0.3/0.25, PMOS 0.6/0.25 (PMOS twice as wide for similar edges; the falling
* edge is not measured)
XN1 D1 IN VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XP1 D1 IN VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XCN1 VSS D1 VSS VSS sg13_lv_nmos w=0.75u l=0.5u
XCP1 VDD D1 VDD VDD sg13_lv_pmos w=0.75u l=0.5u
XN2 D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XP2 D2 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XCN2 VSS D2 VSS VSS sg13_lv_nmos w=0.75u l=0.5u
XCP2 VDD D2 VDD VDD sg13_lv_pmos w=0.75u l=0.5u
XN3 D3 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XP3 D3 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XCN3 VSS D3 VSS VSS sg13_lv_nmos w=0.75u l=0.5u
XCP3 VDD D3 VDD VDD sg13_lv_pmos w=0.75u l=0.5u
XN4 D4 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XP4 D4 D3 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XCN4 VSS D4 VSS VSS sg13_lv_nmos w=0.75u l=0.5u
XCP4 VDD D4 VDD VDD sg13_lv_pmos w=0.75u l=0.5u
* output squaring: short-channel inverters (the slow edge on D4 would make a slow NAND3 input)
XN5 D5 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP5 D5 D4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN6 OUT D5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP6 OUT D5 VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends saedelay
