* wdriver: NMOS pull-down write driver of one Voust column.
* Ports: BL BLN DW WEN VDD VSS. BL is pulled low when WEN and not DW (write 0), BLN when WEN and
* DW (write 1: a write of 1 pulls BLN low). A local inverter makes DW's complement.
* Budget: the driven bitline below 10% of VDDA within 0.5 ns of WEN at the slowest run, 50 to
* 65 fF a bitline, against the selected cell: three access NMOS on each bitline, each backed by
* the cell's PMOS pull-up that holds its node high until the cell flips.
* Sizing: each leg is two stacked NMOS (WEN on top at the bitline, data below). benches/
* colio_check (signoff sim, schematic, real column of 16 cells, WEN from a buf_16, 60 to 90 ps
* edges) measured WEN 50% to the line below 10% of VDDA with 2 um devices: 0.29 ns at ss, 125 C
* (--at temp=125, the slowest), 0.27 ns at fs_hot, 0.24 ns at ss_cold, 0.22 ns at sf_cold and
* ff_hot, 0.19 ns at tt (0.20 ns at fs_hot with the first cut's 3 um, in an earlier version of the
* bench). 2 um keeps over 40% margin on the 0.5 ns budget and cuts WEN's load to 16 x 6.7 fF (tt).
* WEN on top: the lower node of the selected leg is already at VSS when WEN rises, so no charge
* sharing slows the edge; the lower node of the idle leg charges from its high bitline by a
* few fF (its diffusion), a small step that the write does not mind.
* The driver pulls only: during a write the other bitline floats (precharge off) and the cell's
* three access devices on that side discharge it while the cell flips (to 0.7 to 0.8 V in the
* colio_check runs, from the cell that was in cells/bitcell.spice then); the precharge restores it
* with the low line.
* Junction areas: as, ad, ps, pd are left at 0, so the kit's model computes them from w and ng
* (each device its own diffusion, no shared drains credited); extraction replaces them.
.subckt wdriver BL BLN DW WEN VDD VSS
* DW complement for the BL leg: drives 2 um of gate; 2:1 PMOS for a balanced edge
XMPI DWB DW VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNI DWB DW VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* BL leg: WEN and not DW
XMNBLW BL  WEN NBL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMNBLD NBL DWB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* BLN leg: WEN and DW
XMNBNW BLN  WEN NBN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMNBND NBN  DW  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends wdriver
