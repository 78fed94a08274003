# Voust datasheet

16-word by 16-bit synchronous single-port SRAM macro, radiation-hardened by its SCCS-18T-EV
bitcell. IHP SG13G2, sg13_lv MOS only; VDD = VDDA = 1.08 to 1.32 V; -40 to 125 C.
Figures marked **extracted** come from benches that simulate the drawn bitcell, precharge, write
driver and sense amplifier as extracted netlists (capacitance only) with the row decoder, timing
block and input latches as schematics; **schematic** figures have no drawn cell in them. No
figure comes from a model yet. Each names its run.

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | low: idle, bitlines precharged, input latches open; high: one access |
| RST_N | in | low: no access, CE and WE cleared, Q = 0; hold low at power-up |
| CE | in | access enable, set up before CLK rises |
| WE | in | 1 writes D to word A, 0 reads word A |
| A3..A0 | in | word address |
| D15..D0 | in | write data |
| Q15..Q0 | out | the last word read; changes only after a read's sense enable |
| VDD | supply | periphery and logic |
| VDDA | supply | the 256 bitcells and the bitline precharge (equal to VDD) |
| VSS | ground | |

Inputs are latched while CLK and PCH_N (internal) are both low, so they may change at CLK fall.
A read: the word line rises about 0.3 ns after CLK, sense enable about 1 ns after the word line,
Q follows 0.2 to 0.35 ns later; the word line ends about 1 ns after sense enable (read-done latch).
A write: the word line and the write driver stay on until CLK falls. A reset in the middle of an
access ends it at once; the address and data latches clear only once every word line is down.

## Characteristics

From the CI run of commit e604ca2 on a clean clone, 2026-12-23, except where a row names
another run.

| parameter | condition | min | typ (tt) | max | unit | netlist |
|---|---|---|---|---|---|---|
| supply VDD = VDDA | | 1.08 | 1.2 | 1.32 | V | |
| temperature | | -40 | 27 | 125 | C | |
| clock period (bench) | 50% duty | | 10 | | ns | |
| CLK rise to Q (march, Q15) | five corners | 1.04 | 1.25 | 1.75 | ns | extracted |
| read access, word line 50% to DOUT 50% | five corners, -40 and 125 C | 0.67 | 0.91 / 1.10 | 1.55 | ns | extracted |
| bitline split at sense enable | ss_cold, 40 mismatch runs | 467 | | | mV | extracted |
| sense amplifier offset sigma | 40 runs a corner | 8.3 | 9.6 | 11.7 | mV | extracted |
| write margin (bitline at the flip) | 40 runs a corner | 268 | 459 (minimum at tt) | | mV | extracted |
| array hold leakage I(VDDA) | tt 27 C / ff_hot 125 C | | 0.317 | 18.1 | uA | extracted |
| single-node upset recovery, hold, 100 fC | five corners, -40 and 125 C | 2.24 | 3.89 (125 C) | 4.88 | ns | extracted |
| 6T critical charge (reference) | five corners | 9.0 | 10.1 | 11.1 | fC | schematic |
| SCCS-18T-EV double-node critical charge | five corners, worst pair | 42.3 | 61.5 | 91.6 | fC | extracted |
| bitcell pitch | drawn, logic rules | | 4.65 x 7.67 = 35.7 | 36 (budget) | um2 | drawn |

## Read of the critical cell

![read waveforms](img/read_tt.png)

Read of word 15, bit 15 (the cell farthest from the decoder and from the sense amplifier), tt,
1.2 V, 125 C, schematic: `signoff sim signoff/voust.toml read --corner tt` with the read deck of
commit 735a5e7, drawn by `tools/plot_read.py`. Word line at column 15, the critical column's
bitlines, SAE and Q.

## Upset behaviour

- Word line low (hold): a 100 fC strike on any of the six storage nodes, either stored value,
  recovers at every corner and temperature; slowest 4.88 ns (ss_cold, 125 C), against 5 ns.
- Early in a read (word line high, bitlines floating): a strike on a node at 0 recovers; a strike
  on a node at 1 on the high bitline (stored 1: I1, I3, I5; stored 0: I2, I4, I6) flips the cell
  at every corner. The row upset_single_node is unmet (signoff/pending). The read-done latch
  limits a read's word line to about 1.9 ns (tt) to 2.5 ns (ss_cold), against the 5 ns CLK-high
  half.
- Double-node strikes on the eight claimed pairs at 100 fC: 1 to 7 pairs fail depending on corner
  and temperature (most at -40 C); the cell's double-node critical charge is 42 to 92 fC against
  9 to 11 fC single-node for a plain 6T of the same devices.

## Layout

![tile](img/tile.png)

The tile (`make layout`, drawn by layout/tile.tcl; picture by tools/plot_tile.py): a 2 x 2 array
of bitcells, mirrored so that neighbours share bitline contacts, wells and taps, above column 0's
precharge, write driver and sense amplifier; column 1's bitlines are pins. DRC (the kit's KLayout
deck) and LVS (Magic and netgen) are clean for the four cells and the tile (signoff run
signoff/tile.toml, CI run of e604ca2).

| cell | width x height (um) |
|---|---|
| bitcell | 4.65 x 7.67 |
| precharge | 3.64 x 1.98 |
| wdriver | 3.64 x 5.61 |
| senseamp | 10.0 x 21.35 |

The bitcell's BL and BLN run on metal2 at its left and right edges, the word line in poly with a
strap on the left edge, VDDA across the middle on metal1, VSS on metal1 near the top and bottom
edges and on a metal4 strap. The node pairs that fail double-node strikes sit 1.54 to 3.10 um
apart (nearest drains).

## Not yet characterised

The read-timing model and its read-error probability, the control logic as RTL with its flow,
and the layout of the row decoder, timing and control: see signoff/pending.
