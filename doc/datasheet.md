# Voust datasheet (first transistor-level cut)

16-word by 16-bit synchronous single-port SRAM macro, radiation-hardened by its SCCS-18T-EV
bitcell. IHP SG13G2, sg13_lv MOS only; VDD = VDDA = 1.08 to 1.32 V; -40 to 125 C.
Every figure here is **schematic** (hand-written SPICE, kit junction areas, estimated wire
loads); nothing is drawn or extracted yet, and no figure comes from a model. Each names its run.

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

All from the CI run of commit 735a5e7 on a clean clone, 2026-12-23 (`.ci/run`: SIGNOFF OPEN, 1882 s), schematic, except where a row names another run.

| parameter | condition | min | typ (tt) | max | unit |
|---|---|---|---|---|---|
| supply VDD = VDDA | | 1.08 | 1.2 | 1.32 | V |
| temperature | | -40 | 27 | 125 | C |
| clock period (bench) | 50% duty | | 10 | | ns |
| CLK rise to Q (march, Q15) | five corners | 1.05 | 1.25 | 1.75 | ns |
| read access, word line 50% to DOUT 50% | five corners, -40 and 125 C | 0.67 | 0.91 / 1.11 | 1.55 | ns |
| bitline split at sense enable | ss_cold, 40 mismatch runs | 462 | | | mV |
| sense amplifier offset sigma | 40 runs a corner | 6.8 | 8.6 | 11.9 | mV |
| write margin (bitline at the flip) | 40 runs a corner | 255 | 445 (minimum at tt) | | mV |
| array hold leakage I(VDDA) | tt 27 C / ff_hot 125 C | | 0.318 | 18.1 | uA |
| single-node upset recovery, hold, 100 fC | five corners, -40 and 125 C | | 2.77 (125 C) | 3.31 | ns |
| 6T critical charge (reference) | five corners | 9.0 | 10.1 | 11.0 | fC |
| SCCS-18T-EV double-node critical charge | five corners, worst pair | 40.9 | 58.4 | 78.1 | fC |
| bitcell area | estimate, logic rules, not drawn | | 30 | 36 (budget) | um2 |

## Read of the critical cell

![read waveforms](img/read_tt.png)

Read of word 15, bit 15 (the cell farthest from the decoder and from the sense amplifier), tt,
1.2 V, 125 C, schematic: `signoff sim signoff/voust.toml read --corner tt` with the read deck of
commit 735a5e7, drawn by
`tools/plot_read.py`. Word line at column 15, the critical column's bitlines, SAE and Q.

## Upset behaviour

- Word line low (hold): a 100 fC strike on any of the six storage nodes, either stored value,
  recovers; slowest 3.31 ns (ss_cold, 125 C).
- Early in a read (word line high, bitlines floating): a strike on a node at 0 recovers; a strike
  on a node at 1 on the high bitline flips the cell at every corner. The row upset_single_node
  is unmet (signoff/pending). The read-done latch limits a read's word line to about 1.9 ns
  (tt) to 2.5 ns (ss_cold), against the 5 ns CLK-high half.
- Double-node strikes on the eight claimed pairs: all fail at 100 fC; the cell's double-node
  critical charge is 41 to 78 fC against 9 to 11 fC single-node for a plain 6T of the same devices.

## Not yet characterised

Drawn layout and extracted figures, the read-timing model and its read-error probability,
the control logic as RTL with its flow, and the crossings of the ranges outside the five
corners: see signoff/pending.
