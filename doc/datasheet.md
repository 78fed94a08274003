# Voust datasheet

16-word by 16-bit synchronous single-port SRAM macro, radiation-hardened by its SCCS-18T-EV
bitcell. IHP SG13G2, sg13_lv MOS only; VDD = VDDA = 1.08 to 1.32 V; -40 to 125 C.

Every figure is marked by what produced it. **Extracted**: benches that simulate the drawn
bitcell, precharge, write driver, bitline clamp and sense amplifier as extracted netlists
(capacitance only), with the row decoder and its row drivers, the read bias, the timing block and
its replica column as schematics and the input latches as the routed netlist of their RTL in kit
cells.
**Schematic**: no drawn cell takes part. **Model**: model/voust_model.py with its parameters
from block simulations at the same corner. Unless a row names another run, the figures come from
the CI run of commit 1725051 on a clean clone, 2026-12-25 (`.ci/run`).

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

The input latches are open while CLK and PCH_N (internal) are both low, so the inputs may move from
the hold time after CLK rises until the setup time before the next rise. A write drives its word
line to VDD until CLK falls. A read raises its word line only to a clamped level, the access
device's own Vgs at about 4 uA (0.51 to 0.67 V over the corners): each row's driver feeds the line
a current copied from the read bias (wlbias, on while CE is latched high) and 50 copies of the
access device hold it there. A replica column on a clamped line of its own times sense enable, 1.4
to 3.3 ns after the word line, when the bitlines have split by 265 to 321 mV on nominal devices
(read bench, every corner and temperature); the read-done latch then ends the word line, 0.4 to 0.9
ns after SAE, and Q follows SAE by 0.17 to 0.35 ns. SAE ends with CLK. In a read cycle (WE
latched low) each column's bitline clamp, two NMOS followers from VDD, holds both lines above
about VDD - Vtn (1 uA a follower at 0.38 to 0.57 V below VDD over the corners, DC runs of the
kit device). A read's falling line stays above that level until SAE, so the clamp acts only
when a struck cell drains its line. It is off for the whole of a write cycle. A reset in the
middle of an access ends it at once; the address and data latches clear only once every word
line is down.

## Timing

| parameter | min | typ (tt) | max | unit | source |
|---|---|---|---|---|---|
| clock period (as simulated) | | 10 | | ns | benches, 50% duty |
| CLK high time | 5 | 5 | | ns | benches run 5 ns; 4.2 ns fails on mismatched devices at ss_cold, where SAE can come after CLK falls |
| input setup to CLK rise | 1.0 | | | ns | flow constraint; setup slack 0.389 ns at the worse corner |
| input hold after CLK rise | 0.5 | | | ns | flow constraint; hold slack 0.183 ns; input_hold bench, 0 errors at ss_cold and ff_hot (extracted) |
| CE setup before the first read after standby | 1.0 | | | ns | wordline bench: the first read's word line reaches its level as later ones do (extracted row) |
| CLK rise to Q (march, Q15) | 1.82 | 2.46 | 4.14 on nominal devices; later with mismatch at ss_cold | ns | march, five corners (extracted) |
| read access, word line 50% of its level to DOUT 50% | 1.33 | 2.02 / 2.27 | 3.58 | ns | read, five corners, -40 and 125 C (extracted) |
| read word line, WLEN 50% to 90% of its level | 0.17 | 0.26 / 0.24 | 0.49 | ns | wordline, five corners, -40 and 125 C (extracted cell) |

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
| march bit errors, all 256 cells (runs/march_full_tt.txt) | tt, before the read assist | | 0 of 624 | 0 | | extracted, earlier ctrl netlists |
| read word-line level | five corners, -40 and 125 C | 506 | 631 / 578 | 666 | mV | wordline, extracted cell |
| bitline split at sense enable | ss_cold, 40 mismatch runs | 236 | | | mV | extracted |
| bitline split at sense enable, nominal read (read_split) | five corners, -40 and 125 C | 265 | 312 / 300 | 321 | mV | extracted |
| sense amplifier offset sigma | 40 runs a corner | 7.9 | 9.6 | 12.2 | mV | extracted |
| write margin (bitline at the flip) | 40 runs a corner | 236 | | | mV | extracted |
| array hold leakage I(VDDA) | tt 27 C / ff_hot 125 C | | 0.245 | 19.1 | uA | extracted |
| read bias current from VDD, CE latched high | five corners, -40 and 125 C | 171 | 258 / 274 | 375 | uA | schematic (wlbias alone, design run) |
| read bias current from VDD, CE low | five corners, -40 and 125 C | | 0.0001 / 0.1 | 0.16 | uA | wordline |
| single-node upset recovery, hold and read, 100 fC | five corners, -40 and 125 C | 1.77 | 3.05 (125 C) | 3.75 | ns | extracted |
| bitline load of a column beside one cell and its precharge (upset bench's probe) | five corners, -40 and 125 C | 32.2 | 34.4 / 32.7 (BL / BLN) | 35.1 | fF | extracted |
| 6T critical charge (reference) | five corners | 7.7 | 9.2 | 9.9 | fC | schematic |
| SCCS-18T-EV double-node critical charge | five corners, worst pair | 32.7 | 44.3 | 57.3 | fC | extracted |
| bitcell pitch | drawn, logic rules | | 4.65 x 7.67 = 35.7 | 36 (budget) | um2 | drawn |

While CE is latched high the read bias draws its reference current in every cycle, reads or
not; with CE low it is off.

## Read of the critical cell

![read of the critical cell](img/read_column.png)

Read of a 1 in word 15, bit 15 (the cell farthest from the decoder and from the sense
amplifier), tt, 1.2 V, 125 C, extracted: the read bench's own waveforms in the CI run of 1725051,
drawn by `make plots` (tools/plot_datasheet.py). The word line stops at its clamp level; after
SAE the amplifier's kickback pulls the high bitline down on its floating line, which the
decision no longer needs.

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
read-current sigma over 40 mismatched cells, read on the periphery run's own clamped word line;
offset sigma is over the model's 6 runs of the offset bench, a rough figure beside the 40-run
row. With the bitline capacitance doubled the model's split misses the column's by 47% at every
corner (model_split_sees_cbl). On the clamped word line the access device runs near threshold,
so the cell current spreads by 6.5 to 16.7% and, at ss_cold, the read of a 1 (337 mV, 52 mV sigma)
sits only 6.5 sigma above zero: a read-error probability of 10^-9.95 per read there (an estimate,
Gaussian tails).

| corner | word line (V) | word line to SAE (ns) | access, model / column (ns) | error | split, model / column (mV) | error | decision error | split sigma (mV) | offset sigma (mV) | noise (mV) | log10 P(read error) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.610 | 1.94 | 2.142 / 2.138 | 0.24% | 310 / 300 | 3.9% | 0.18% | 25.9 | 13.6 | 0.94 | -19.0 |
| ss_cold | 0.666 | 3.27 | 3.583 / 3.584 | 0.14% | 323 / 314 | 3.4% | 0.88% | 39.0 | 10.6 | 0.60 | -10.0 |
| ff_hot | 0.550 | 1.42 | 1.579 / 1.575 | 0.40% | 318 / 311 | 4.8% | 0.36% | 17.4 | 16.2 | 1.42 | -34.2 |
| sf_cold | 0.654 | 2.13 | 2.388 / 2.385 | 0.24% | 284 / 274 | 3.7% | 0.87% | 29.7 | 11.8 | 0.66 | -12.8 |
| fs_hot | 0.506 | 2.44 | 2.708 / 2.704 | 0.21% | 294 / 287 | 4.4% | 0.50% | 21.3 | 14.2 | 1.11 | -23.2 |

![model against the column](img/model_corners.png)

![split distribution](img/split_spread.png)

The split of the 40 mismatch runs of the split bench at ss_cold (measured at SAE 50%), with the
model's mean and spread at the same corner (at the last point before SAE moves, earlier in the
split's rise).

## Upset behaviour

A 100 fC strike (I(t) = Ipeak (exp(-t/200 ps) - exp(-t/50 ps))) on any storage node, either
stored value, recovers at every corner and temperature: in hold, and at eleven strike times 0.5
ns apart across a read of word 15 that follows a write (from 0.5 ns before CLK rises to 0.5 ns
before it falls), on rows driven by the macro's row driver, read bias and timing. Each case's
bitlines carry the rest of its column (fifteen cells, the write driver and the sense amplifier,
32.2 to 35.1 fF a line, measured by the bench's probe at each corner) and its bitline clamp.
Recovery takes 3.75 ns at worst (ss_cold, 125 C) against the 5 ns limit and the 4 ns budget;
hold alone 3.58 ns. A strike on a node at 0 recovers through that node's 1.8 um pull-down, and
during a read the access device's few uA slow it by about 5%. The read during which a storage
node is struck can return the wrong bit; the recovery figures judge the stored word.

A strike on a node at 1 pulls it below ground, and its access device then drains the floating
bitline. The bitline clamp stops the line at 0.18 to 0.20 V at ss_cold, -40 C; without it the
line falls to -0.12 to -0.14 V and writes the cell through the other two access devices on it
(42 of the 132 read cases flip there; design runs of the bench with the struck lines saved).
With the read clamp of the word line disabled (the planted fault rowdec_read_clamp, the word
line then at VDD) 12 (ff_hot) to 28 (ss_cold, 125 C) read strikes flip the cell in every run, at
every corner and both temperatures.

Worst recovery of each case at 100 fC, hold and over the read's eleven strike times, from the
upset bench (extracted cell, CI run of 1725051):

| node | stored | hold, tt 125 C (ns) | read, tt 125 C (ns) | hold, ss_cold 125 C (ns) | read, ss_cold 125 C (ns) |
|---|---|---|---|---|---|
| I1 | 1 | 0.87 | 0.92 | 1.08 | 1.12 |
| I2 | 1 | 2.73 | 2.93 | 3.42 | 3.59 |
| I3 | 1 | 0.88 | 0.94 | 1.10 | 1.15 |
| I4 | 1 | 2.53 | 2.71 | 3.14 | 3.29 |
| I5 | 1 | 0.96 | 1.01 | 1.23 | 1.26 |
| I6 | 1 | 2.58 | 2.77 | 3.21 | 3.36 |
| I1 | 0 | 2.44 | 2.59 | 3.01 | 3.14 |
| I2 | 0 | 0.93 | 0.98 | 1.17 | 1.21 |
| I3 | 0 | 2.60 | 2.79 | 3.24 | 3.40 |
| I4 | 0 | 0.88 | 0.93 | 1.08 | 1.13 |
| I5 | 0 | 2.84 | 3.05 | 3.58 | 3.75 |
| I6 | 0 | 0.91 | 0.97 | 1.13 | 1.18 |

![strikes](img/upset_strikes.png)

Design runs outside CI (`signoff sim`, extracted cells, the circuits of commit 15bec7a): at
strike times 50 ps apart from CLK to 4.5 ns after it, every hold and read case recovers at
ss_cold, sf_cold and fs_hot's process at -40 C (3.08 ns worst), and at the crossings tt and ff at
1.08 V, -40 C every case of the bench recovers (runs/crossings.md). With 4 mismatch samples at
-40 C, each sample at fs_hot's process leaves 1 to 3 read strikes on a node at 1 unrecovered
(mostly I6 of a stored 0) and one sample of four at ss_cold one (I5 of a stored 1); followers of
3 um left the same cases at fs, so the margin that is missing is the read level's against the
cell's pull-ups, not the bitline's (signoff/pending). A 100 fC strike on the read bias's output
during a read slows that read by 10% (2.22 against 2.02 ns at tt, -40 C) and both values read
right (design run, commit 886bbab).

The upset model predicts each case's recovery from the struck node's charge balance. With the
column's load and the clamp the bench recovers every judged case, 250 fC included. The model
agrees within 0.2 ns or 10% at tt and fs_hot; it is 0.27 to 0.34 ns slow on the eighteen read
strikes on nodes at 0 at ff_hot and 0.22 to 1.05 ns fast on read strikes on I5 (stored 1) and I6
(stored 0) at ss_cold and sf_cold (model_upset, unmet).

Double-node strikes on the eight claimed pairs at 100 fC: 7 or 8 pairs fail at every corner and
temperature; the cell's double-node critical charge is 32.7 to 57.3 fC against 7.7 to 9.9 fC
for a plain 6T cell of the same devices.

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

Array hold leakage I(VDDA), every cell set to a checkerboard, CLK low: 0.245 uA at tt, 27 C,
1.2 V (limit 1 uA) and 19.1 uA at ff_hot, 125 C (stretch limit 20 uA), extracted.

## Layout

![tile](img/tile.png)

The tile (`make layout`, drawn by layout/tile.tcl; picture by tools/plot_tile.py): a 2 x 2 array
of bitcells, mirrored so that neighbours share bitline contacts, wells and taps, above column 0's
precharge, write driver, bitline clamp and sense amplifier; column 1's bitlines are pins. DRC
(the kit's KLayout deck) and LVS (Magic and netgen) are clean for the five cells and the tile
(signoff run signoff/tile.toml).

| cell | width x height (um) |
|---|---|
| bitcell | 4.65 x 7.67 |
| precharge | 3.64 x 1.98 |
| wdriver | 3.64 x 5.61 |
| blclamp | 3.64 x 3.04 |
| senseamp | 10.0 x 21.35 |

The bitcell's BL and BLN run on metal2 at its left and right edges, the word line in poly with a
strap on the left edge, VDDA across the middle on metal1, VSS on metal1 near the top and bottom
edges and on a metal4 strap. The six pull-downs are 0.15 x 1.8 um; rows 1 and 2 share one source
column. The node pairs that fail double-node strikes sit 1.54 to 3.10 um apart (nearest drains).
The row decoder and its row drivers, the read bias, the timing block with its replica column and
the control logic are not drawn.
