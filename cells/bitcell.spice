* bitcell: SCCS-18T-EV radiation-hardened SRAM cell (sextuple cross-coupled, enhanced version;
* Yan et al., "Two sextuple cross-coupled SRAM cells with double-node-upset protection and cost
* optimization for aerospace applications", Section IV), sg13_lv MOS.
* Ports: BL BLN WL VDD VSS (VDD is the array supply VDDA in the macro). Storage nodes I1..I6.
* Bit value = I1. Stored 1: I1 = I3 = I5 = 1, I2 = I4 = I6 = 0; it reads with BL high, BLN
* falling through N8, N10, N12 (three parallel pull-down paths).
*
* Each node has one PMOS to VDD and one NMOS to VSS, gated by two other nodes; the loop is
* I1 -> I6 -> I3 -> I4 -> I5 -> I2 -> I1 (stored 1). The cell is three NMOS cross-coupled pairs
* (I1/I6, I2/I5, I3/I4) joined by a ring of PMOS.
*
* Sizing rule: every stage PMOS-dominant. While a strike holds one node flipped, a neighbour
* sees its PMOS and its NMOS both fully on; that node must stay above VDD - |Vtp| so that the
* PMOS it gates stays off, at fs_hot and sf_cold and over mismatch (benches/fight.sp). So the
* pull-ups are near minimum and the pull-downs long and narrow, 1/7 of a pull-up's saturation
* current at fs_hot (5.7 uA against 41 uA; 1/5 to 1/12 at the other corners); the settled
* contended node then sits 46 mV below VDD at fs_hot against |Vtp| = 382 mV (40 mismatch
* samples: |Vtp| less the excursion at least 308 mV at fs_hot, 367 mV at sf_cold).
* The pull-down's length is a three-way balance:
*  - recovery: a node struck from 0 to 1 is driven about 1 V above VDD and comes back only
*    through its pull-down, which also loads every node with its gate; the time grows about as
*    the length squared. At 2.5 um the slowest hold recovery is 3.3 ns (ss_cold, 125 C) against
*    the 5 ns row, leaving room for the drawn cell's wiring; 3 um gave 4.1 ns, 4 um 5.9 ns.
*  - double-node recovery: the same slow discharge delays the error that a struck pair passes
*    to a third node, so longer pull-downs recover more of the claimed pairs (4 um: all eight at
*    every corner but fs_hot, -40 C, and past 5 ns on single nodes); at 2.5 um most pairs fail
*    at 100 fC (benches/dnu.sp, benches/qcrit.sp).
*  - read current (below) and hot leakage: these long devices leak more than short ones
*    (reverse short-channel effect; 0.15/2.5 um: 11 nA at ff_hot, 0.15/0.13 um: 2 nA).
* The access devices set the rest:
*  - write: a write pulls the three nodes on the low bitline down through their access devices
*    against the pull-ups, while the access devices on the high bitline lift the three 0 nodes
*    against the weak pull-downs and so weaken the pull-ups they gate. A minimum access device
*    writes with the low bitline still at 301 mV at sf_cold (nominal; write_margin row:
*    >= 200 mV, minimum over 40 samples); widening it buys little (the narrow device carries
*    more current per width), lengthening it loses margin fast (0.15/0.8 um: 243 mV,
*    0.15/1.2 um: 110 mV, nominal at sf_cold, with 0.25 um pull-ups).
*  - read: the access devices on the high bitline lift the 0 nodes (read bump 0.33 V at
*    ss_cold, 0.51 V at fs_hot, 0.71 V at ff_hot); a lifted 0 node turns on an NMOS that loses
*    to its PMOS and weakens a PMOS whose node is also held by its own access device, so a read
*    does not flip the cell (with both bitlines clamped at VDDA for 5 ns at fs_hot, the 1
*    nodes dip to 0.94 VDD nominal and to 0.90 VDD at worst over 40 samples).
*  - read current: the pull-downs, in series with the access devices, set it. Aim: the split
*    row needs 150 mV on up to 65 fF about 1 ns after the word line at ss_cold, 9.8 uA, with
*    >= 4 sigma to spare; aimed at about 1.5x. Got 16.8 uA mean, sigma 0.5 uA over 40 mismatch
*    samples at ss_cold (all three paths, bitlines at VDDA for the first 0.85 ns): 14 sigma
*    above 9.8 uA; the split on 60 fF 1 ns after the word line's 50% was at least 278 mV.
* A strike early in a read (word line high, bitlines floating) is not recovered for the nodes
* on the high bitline: see docs/failures.md and the upset bench.
* The sizing figures above are schematic, from scratch runs of the bench decks (a single cell,
* 40 fixed seeds of the kit's mismatch) made while sizing; the signoff runs of the benches
* give the row figures.
*
* Area estimate (not drawn) under the kit's logic rules: contacted gate pitch 0.51 um (gate
* 0.13 + 2 x 0.11 contact-to-gate + 0.16 contact), poly end caps 0.18 um, contacted active
* 0.30 um wide; device tiles 0.35 um2 (access), 0.43 um2 (pull-up), 1.99 um2 (2.5 um
* pull-down): 16.6 um2 of devices; x 1.6 for the six cross-coupled nets on Metal1/Metal2 and a
* 0.62 um well-boundary strip with shared taps give about 30 um2 (budget 36 um2). The long
* pull-downs are 40% of it.
*
* Junction areas: as, ad, ps, pd are left at 0, so the kit computes each device as an unshared
* single-finger diffusion (AS = AD = W x 0.34 um, PS = PD = 2 (W + 0.34 um)). In the drawn cell
* each storage node shares one diffusion among its PMOS, NMOS and access drains, and the 0.15 um
* devices get 0.30 um wide contact heads; the extracted netlist will replace these values.
.subckt bitcell BL BLN WL VDD VSS
* pull-up: near minimum; 41 uA at fs_hot, 7x a pull-down, so contended nodes stay within 50 mV
* of VDD; a stronger one shortens a struck 1 node's time low, but pull-up width costs write
* margin at sf_cold (0.5 um: 253 mV nominal, against 301 mV here)
.param wpu=0.3u lpu=0.13u
* pull-down: minimum width, 2.5 um long: 1/7 of the pull-up at fs_hot (fight); 5.6 uA a read
* path at ss_cold (3 paths: 16.8 uA); hold recovery 3.3 ns at worst (longer: slower)
.param wpd=0.15u lpd=2.5u
* access: minimum device; write margin 301 mV at sf_cold, read bump held below the level that
* flips the cell at fs_hot; its short length also leaks least at ff_hot (2 nA)
.param wac=0.15u lac=0.13u
XP1  I1 I2  VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN1  I1 I6  VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN7  BL WL  I1  VSS sg13_lv_nmos w={wac} l={lac}
XP2  I2 I3  VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN2  I2 I5  VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN8  BLN WL I2  VSS sg13_lv_nmos w={wac} l={lac}
XP3  I3 I6  VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN3  I3 I4  VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN9  BL WL  I3  VSS sg13_lv_nmos w={wac} l={lac}
XP4  I4 I1  VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN4  I4 I3  VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN10 BLN WL I4  VSS sg13_lv_nmos w={wac} l={lac}
XP5  I5 I4  VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN5  I5 I2  VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN11 BL WL  I5  VSS sg13_lv_nmos w={wac} l={lac}
XP6  I6 I5  VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XN6  I6 I1  VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XN12 BLN WL I6  VSS sg13_lv_nmos w={wac} l={lac}
.ends bitcell
