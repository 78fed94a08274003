# Voust datasheet

16-word by 16-bit synchronous single-port SRAM macro, radiation-hardened by its SCCS-18T-EV
bitcell. IHP SG13G2, sg13_lv MOS only; VDD = VDDA = 1.08 to 1.32 V; -40 to 125 C.

Every figure is marked by what produced it. **Extracted**: benches that simulate the drawn
bitcell, precharge, write driver and sense amplifier as extracted netlists (capacitance only),
with the row decoder, timing block and sense-enable delay as schematics and the input latches as
the routed netlist of their RTL in kit cells. **Schematic**: no drawn cell takes part.
**Model**: model/voust_model.py with its parameters from block simulations at the same corner.
Unless a row names another run, the figures come from the CI run of commit 92ea081 on a clean
clone, 2026-12-24 (`.ci/run`).

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | low: idle, bitlines precharged, input latches open; high: one access |
| RST_N | in | low: no access, CE and WE cleared, Q = 0; hold low at power-up |
| CE | in | access enable |
| WE | in | 1 writes D to word A, 0 reads word A |
| A3..A0 | in | word address |
| D15..D0 | in | write data |
| Q15..Q0 | out | the last word read; changes only after a read's sense enable |
| VDD | supply | periphery and logic |
| VDDA | supply | the 256 bitcells and the bitline precharge (equal to VDD) |
| VSS | ground | |

## Operation

The input latches are open while CLK and PCH_N (internal) are both low, so the inputs may move
from the hold time after CLK rises until the setup time before the next rise. A read: the word
line rises about 0.3 ns after CLK, sense enable about 1 ns after the word line, and Q follows
0.2 to 0.35 ns later; the word line ends about 1 ns after sense enable (read-done latch). A
write: the word line and the write driver stay on until CLK falls. A reset in the middle of an
access ends it at once; the address and data latches clear only once every word line is down.

## Timing

| parameter | min | typ (tt) | max | unit | source |
|---|---|---|---|---|---|
| clock period (as simulated) | | 10 | | ns | benches, 50% duty |
| input setup to CLK rise | 1.0 | | | ns | flow constraint; setup slack 0.389 ns at the worse corner |
| input hold after CLK rise | 0.5 | | | ns | flow constraint; hold slack 0.183 ns; input_hold bench, 0 errors at ss_cold and ff_hot (extracted) |
| CLK rise to Q (march, Q15) | 1.04 | 1.26 | 1.78 | ns | march, five corners (extracted) |
| read access, word line 50% to DOUT 50% | 0.66 | 0.90 / 1.08 | 1.52 | ns | read, five corners, -40 and 125 C (extracted) |

The hold bench (benches/hold_check.sp) moves every input to the next cycle's value exactly 0.5 ns
after CLK rises, through two writes and two reads on the critical column, and checks both reads
and both written words. With the inputs moved 0.05 ns after CLK it finds two errors at ss_cold
(`signoff sim signoff/voust.toml hold_check --corner ss_cold --at thold=0.05n`, routed netlist
with port buffers, before commit 17aa95e), so the bench sees a hold violation.

## Characteristics

| parameter | condition | min | typ (tt) | max | unit | netlist |
|---|---|---|---|---|---|---|
| supply VDD = VDDA | | 1.08 | 1.2 | 1.32 | V | |
| temperature | | -40 | 27 | 125 | C | |
| march bit errors (critical row and column) | five corners | | 0 of 136 | 0 | | extracted |
| march bit errors, all 256 cells (runs/march_full_tt.txt) | tt | | 0 of 624 | 0 | | extracted, earlier ctrl netlists |
| bitline split at sense enable | ss_cold, 40 mismatch runs | 459 | | | mV | extracted |
| sense amplifier offset sigma | 40 runs a corner | 8.4 | 9.7 | 11.7 | mV | extracted |
| write margin (bitline at the flip) | 40 runs a corner | 268 | | | mV | extracted |
| array hold leakage I(VDDA) | tt 27 C / ff_hot 125 C | | 0.317 | 18.1 | uA | extracted |
| single-node upset recovery, hold, 100 fC | five corners, -40 and 125 C | 2.24 | 3.89 (125 C) | 4.88 | ns | extracted |
| 6T critical charge (reference) | five corners | 9.0 | 10.1 | 11.1 | fC | schematic |
| SCCS-18T-EV double-node critical charge | five corners, worst pair | 42.3 | 61.5 | 91.6 | fC | extracted |
| bitcell pitch | drawn, logic rules | | 4.65 x 7.67 = 35.7 | 36 (budget) | um2 | drawn |

## Read of the critical cell

![read of the critical cell](img/read_column.png)

Read of a 1 in word 15, bit 15 (the cell farthest from the decoder and from the sense
amplifier), tt, 1.2 V, 125 C, extracted: the read bench's own waveforms in the CI run of 92ea081, drawn by
`make plots` (tools/plot_datasheet.py).

## The read model

The model builds the read from block runs at each corner: the timing block and decoder on the
critical row (the WLEN to SAE and WLEN to word line times, the word line at the critical cell
and the SAE edge), the cell's line and 0-node currents against node, word line and bitline
voltage with the nodes' capacitance, the bitline's charge against its voltage, the sense
amplifier's decision time against split with the real SAE edge, the cell's read-current spread
over 40 mismatched cells, the amplifier's offset over 6 mismatch runs of the offset bench, and
its input noise from .noise in the integrating phase. The access time is

    t_access = t(WLEN to SAE) - t(WLEN to word line 50%) + t_decision(split at SAE)

and the split integrates the cell on the line from the word line's rise to the last point
before SAE moves, clipped at VDDA. The read-error probability is that of the split, less offset
and noise, falling below zero; the noise part is an estimate, since ngspice has no periodic
noise. The model bench also reads the extracted critical column itself at the same corner.

Per corner at its own temperature, the worse of reading a 1 and a 0 (model; the column is
extracted). Split sigma is the model's spread of the smaller split from the cell's
read-current sigma over 40 mismatched cells; offset sigma is over the model's 6 runs of the
offset bench, a rough figure beside the 40-run row. With the bitline capacitance doubled
the model's split misses the column's by 48 to 52% at every corner (model_split_sees_cbl).
The error probabilities are far below anything a test can count; they say that the split,
35 to 76 sigma above zero, is not what limits a read.

| corner | access, model / column (ns) | error | split, model / column (mV) | error | decision error | split sigma (mV) | offset sigma (mV) | noise (mV) | log10 P(read error) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.969 / 0.971 | 0.4% | 569 / 594 | 4.2% | 1.1% | 7.9 | 7.7 | 0.99 | -576 |
| ss_cold | 1.320 / 1.323 | 0.3% | 484 / 479 | 1.3% | 2.3% | 11.8 | 7.5 | 0.64 | -262 |
| ff_hot | 0.835 / 0.835 | 0.2% | 642 / 684 | 6.1% | 1.9% | 2.3 | 8.0 | 1.47 | -1242 |
| sf_cold | 1.115 / 1.118 | 0.4% | 489 / 484 | 1.2% | 2.0% | 10.9 | 7.3 | 0.69 | -302 |
| fs_hot | 1.278 / 1.278 | 0.1% | 511 / 551 | 7.4% | 1.3% | 6.0 | 8.6 | 1.15 | -512 |

![model against the column](img/model_corners.png)

![split distribution](img/split_spread.png)

The split of the 40 mismatch runs of the split bench at ss_cold (measured at SAE 50%), with the
model's mean and spread at the same corner (at the last point before SAE moves, earlier in the
split's rise).

## Upset behaviour

A 100 fC strike (I(t) = Ipeak (exp(-t/200 ps) - exp(-t/50 ps))) on any storage node with the
word line low recovers at every corner and temperature: 4.88 ns at worst (ss_cold, 125 C)
against 5 ns. Early in a read (word line high, bitlines floating), a strike on a node at 0
recovers, and a strike on a node at 1 on the high bitline flips the cell at every corner
(stored 1: I1, I3, I5; stored 0: I2, I4, I6). **The specification's row upset_single_node is
therefore unmet** and stands in signoff/pending. The read-done latch limits a read's word line
to about 1.9 ns (tt) to 2.5 ns (ss_cold).

Recovery at 100 fC from the upset bench at tt, 125 C (extracted cell), and the model's
critical-charge bracket at tt, 27 C, bisected on the same test (recovery within 5 ns, all six
nodes at their rails) between 12.5 and 800 fC. "flips" means the cell took the other value.

| node | stored | hold, 100 fC | read, 100 fC | hold qcrit (fC) | read qcrit (fC) |
|---|---|---|---|---|---|
| I1 | 1 | 0.90 ns | flips | > 702.5 | 45.9 to 52.2 |
| I2 | 1 | 3.73 ns | 4.88 ns | > 702.5 | > 702.5 |
| I3 | 1 | 0.91 ns | flips | > 702.5 | 45.9 to 52.2 |
| I4 | 1 | 3.47 ns | 4.61 ns | > 702.5 | > 702.5 |
| I5 | 1 | 0.98 ns | flips | > 702.5 | 45.9 to 52.2 |
| I6 | 1 | 3.53 ns | 4.61 ns | > 702.5 | > 702.5 |
| I1 | 0 | 3.35 ns | 4.52 ns | > 702.5 | > 702.5 |
| I2 | 0 | 0.95 ns | flips | > 702.5 | 45.9 to 52.2 |
| I3 | 0 | 3.55 ns | 4.65 ns | > 702.5 | > 702.5 |
| I4 | 0 | 0.91 ns | flips | > 702.5 | 45.9 to 52.2 |
| I5 | 0 | 3.89 ns | 5.02 ns (over 5 ns) | > 702.5 | > 702.5 |
| I6 | 0 | 0.93 ns | flips | > 702.5 | 45.9 to 52.2 |

![strikes](img/upset_strikes.png)

Double-node strikes on the eight claimed pairs at 100 fC: 1 to 7 pairs fail, depending on corner
and temperature (most at -40 C); the cell's double-node critical charge is 42 to 92 fC against
9 to 11 fC for a plain 6T cell of the same devices.

## Control logic

The input latches are rtl/voust_ctrl.sv, routed by the kit's stock OpenROAD flow at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate (flow/run_flow.py): 24 cells
synthesised (22 sg13g2_dllrq_1 with their clear on RESET_B, 2 sg13g2_or2_1), 34 routed (the clock
tree's 5 sg13g2_buf_4 and 3 sg13g2_buf_2, one sg13g2_buf_1 and one hold buffer
sg13g2_dlygate4sd3_1 added), no route violation. Every macro bench simulates that routed netlist
through the kit cells' SPICE. The Icarus testbench around a behavioural macro runs 3435 cycles
with 1818 checked reads, resets in the middle of writes and reads, and inputs moving at CLK fall:
0 failures; the reset test finds no unknown output.

## Leakage

Array hold leakage I(VDDA), every cell set to a checkerboard, CLK low: 0.317 uA at tt, 27 C,
1.2 V (limit 1 uA) and 18.1 uA at ff_hot, 125 C (stretch limit 20 uA), extracted.

## Layout

![tile](img/tile.png)

The tile (`make layout`, drawn by layout/tile.tcl; picture by tools/plot_tile.py): a 2 x 2 array
of bitcells, mirrored so that neighbours share bitline contacts, wells and taps, above column 0's
precharge, write driver and sense amplifier; column 1's bitlines are pins. DRC (the kit's KLayout
deck) and LVS (Magic and netgen) are clean for the four cells and the tile (signoff run
signoff/tile.toml).

| cell | width x height (um) |
|---|---|
| bitcell | 4.65 x 7.67 |
| precharge | 3.64 x 1.98 |
| wdriver | 3.64 x 5.61 |
| senseamp | 10.0 x 21.35 |

The bitcell's BL and BLN run on metal2 at its left and right edges, the word line in poly with a
strap on the left edge, VDDA across the middle on metal1, VSS on metal1 near the top and bottom
edges and on a metal4 strap. The node pairs that fail double-node strikes sit 1.54 to 3.10 um
apart (nearest drains). The row decoder, timing block, sense-enable delay and the control logic
are not drawn.
