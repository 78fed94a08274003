# Voust: 16-word by 16-bit radiation-hardened SRAM macro, IHP SG13G2

Voust is a synchronous single-port SRAM macro of 16 words of 16 bits on IHP SG13G2
(sg13_lv MOS only, 1.08 to 1.32 V, -40 to 125 C), hardened by its cell: the sextuple
cross-coupled SCCS-18T-EV bitcell (A. Yan et al., "Two sextuple cross-coupled SRAM cells with
double-node-upset protection and cost optimization for aerospace applications",
Microelectronics Journal 139, 2023, Section IV). Six storage nodes I1..I6 form one loop; three
NMOS access devices connect the cell to each bitline. The design goal is that no single-node
upset changes a stored word at any corner, in hold or during a read. A read therefore raises its
word line only to a clamped level that tracks the access device (0.51 to 0.67 V over the
corners), so that a struck cell's unheld 0 node is lifted by a few uA; a write still drives the
line to VDD. A struck node pulled below ground also drains its floating bitline through its own
access device, so each column has a bitline clamp: two NMOS followers from VDD, armed in a read
cycle, hold its lines near VDD - Vtn, where the other access devices of a struck cell stay off.
Every block is a hand-written SPICE schematic. The bitcell, the precharge, the write driver, the
bitline clamp and the sense amplifier are drawn in Magic Tcl under the kit's logic rules
(layout/), and every bench simulates their extracted netlists; the row decoder with its row
drivers, the read bias, the timing block and its replica column are still schematic. The input
latches are SystemVerilog (rtl/voust_ctrl.sv), routed by the kit's stock OpenROAD flow (flow/), and the
macro benches simulate the routed netlist through the kit cells' SPICE.

```
 CLK RST_N CE WE A3..A0 D15..D0                        Q15..Q0
    |                                                    ^
 +--v------------------+    +---------------------+     |
 | ctrl: RTL, routed   |CEQ | timing: PCH_N, WLEN,|     |
 | (22 latches), open  |WEQ | WEN, SAE from the   |     |
 | only while CLK and  |--->| replica column      |     |
 | PCH_N are low       |    | (saedelay), WL      |     |
 +--+---------+--------+    | replica, read-done  |     |
    |         |     CEQ     +--+----+----+----+---+     |
    |         |   +------+     |WLEN|PCH_N|WEN|SAE     |
    |         |   |wlbias|VBP  |    |    |    |         |
    |         |   +--+---+     |    |    |    |         |
 +--v------+  |      |      +--v----v----v----v---------+----+
 | rowdec  |<-+------+      | array 16 x 16 SCCS-18T-EV      |
 | predec. |  |             |  row 15 on top, column 15 far  |
 | 16 wldrv|----------------> from the decoder (critical cell)|
 | (write: |  | WL0..WL15   +--------------------------------+
 | VDD;    |  +------------>| colio x16: precharge to VDDA,  |
 | read:   |                | NMOS write driver, bitline     |
 | clamp)  |                | clamp (armed while WEQ is low),|
 +---------+                | StrongARM + output latch       |--> Q
                            | (cleared by RST_N)             |
                            +--------------------------------+
```

Ports: `voust CLK RST_N CE WE A0 A1 A2 A3 D0..D15 Q0..Q15 VDD VDDA VSS`. CLK low: idle,
bitlines precharged, input latches open; CLK high: one access (WE = 1 writes D to word A).
RST_N low: no access, every latch output known, Q = 0; held low at power-up. VDDA feeds the
256 cells and the precharge, VDD the periphery. Q changes only after a read's sense enable.

## Results

Every figure names its netlist. **Extracted**: the drawn bitcell, precharge, write driver,
bitline clamp and sense amplifier enter every bench as their extracted netlists (capacitance
only; the word line keeps a resistance of 15 ohm a cell from an RC extraction of the cell),
while the row decoder
and row drivers, the read bias, timing and the replica column stay hand-written SPICE and the
input latches are the routed netlist of their RTL in kit cells, so signoff prints such rows as
"met on the schematic". **Schematic**: no drawn cell takes part. **Model**: model/voust_model.py.
Unless a row says otherwise, the figures come from one run: the CI run of commit 1725051 on a
clean clone, 2026-12-25 (`.ci/run`: SIGNOFF OPEN for voust with only the rows of signoff/pending,
SIGNOFF PASS for tile, 2975 s wall and 212 CPU-minutes). The last column gives the figure of the
CI run of c2b6133, before the bitline clamp; its upset bench gave each case 60 fF bitlines in
place of its column's load, so its upset figures are not shown.

| row (specification) | limit | figure | where | netlist | status | c2b6133 |
|---|---|---|---|---|---|---|
| function_typical: march, critical row and column | 0 bit errors | 0 of 136 bits | tt | extracted | met | 0 of 136 |
| function: the same march at every corner | 0 bit errors | 0 at all five corners; CLK to Q 1.82 (ff_hot) to 4.14 ns (ss_cold) on nominal devices; later with mismatch at ss_cold | all five | extracted | met | 0; 1.82 to 4.14 ns |
| function_distinct_words (own row) | 0 bit errors | 0 of 148 bits | tt | extracted | met | 0 of 148 |
| function, recorded longer run: all 256 cells (runs/march_full_tt.txt) | 0 bit errors | 0 of 624 bits, before the read assist; not rerun | tt | extracted | met, not rerun | not rerun |
| upset_single_node: 100 fC on every node, hold and eleven strike times across a read after a write, each case's bitlines loaded as its column loads them (32.2 to 35.1 fF a line from the bench's probe) and held by its bitline clamp | <= 5 ns | 3.75 ns worst, all 144 cases recovered in every run; 3.05 ns at tt | ss_cold, 125 C | extracted | met | - |
| upset_hold (own row): the 12 hold strikes, short bench | <= 5 ns | 3.58 ns worst; 2.84 ns at tt | ss_cold, 125 C | extracted | met | - |
| upset_claimed_pairs (stretch) | 0 failed pairs | 7 to 8 of 8 fail | all five, -40 and 125 C | extracted | unmet (stretch) | 7 to 8 |
| qcrit_6t (stretch) | reported | 7.7 to 9.9 fC (9.2 fC tt) | all five | schematic (the 6T is not drawn) | reported | the same |
| qcrit_double_node (stretch) | reported | 32.7 to 57.3 fC (44.3 fC tt) | all five | extracted | reported | the same |
| read_access: word line 50% (of its own level) to DOUT 50% | <= 5 ns | 3.58 ns worst (1.33 ns best, ff_hot -40 C) | ss_cold, -40 C | extracted | met | 3.58 ns |
| read_split (own row): split at SAE 50% of the nominal read, smaller of a 1 and a 0 | >= 150 mV | 265 mV minimum (sf_cold, 125 C), 321 mV greatest | all five, -40 and 125 C | extracted | met | 277 mV |
| bitline_split, 40 mismatch runs | >= 150 mV | 236 mV minimum | ss_cold | extracted | met | 212 mV |
| sa_offset, sigma of 40 runs | <= 15 mV | 12.2 mV worst; 9.6 mV tt, 7.9 mV ss_cold | ff_hot | extracted | met | 11.7 mV |
| write_margin, 40 runs each | >= 200 mV | 236 mV minimum | sf_cold | extracted | met | 236 mV |
| hold_leakage | <= 1 uA | 0.245 uA | tt, 27 C, 1.2 V | extracted | met | 0.245 uA |
| hold_leakage_hot (stretch) | <= 20 uA | 19.1 uA | ff_hot | extracted | met (stretch) | 19.1 uA |
| model_access: model against the extracted column | <= 15 % | 0.40% worst (ff_hot); model 1.579 to 3.583 ns against the column's 1.575 to 3.584 ns | all five | model | met | 0.39% |
| model_split, model_decision (own rows) | <= 10 % | split 4.8% worst (ff_hot), decision 0.88% worst (ss_cold) | all five | model | met | 4.4%, 1.04% |
| model_split_sees_cbl (own row): the model with C_BL doubled | >= 10 % | 46.9 to 47.2% | all five | model | met | 47.1 to 47.3% |
| model_upset (own row): the model's recovery against the upset bench's cells at 40, 100 and 250 fC, 72 cases | 0 differences | 0 at tt and fs_hot; 1 (sf_cold), 4 (ss_cold), 18 (ff_hot) | all five | model, extracted cell | **unmet**, pending | - |
| wordline_rise, wordline_read_level, wordline_write_level, wordline_standby (own rows) | <= 1 ns, <= 20 mV, >= 95%, <= 2 uA | 0.49 ns; 0.26 mV; 99.995%; 0.16 uA | all five, -40 and 125 C | extracted cell | met | 0.49 ns; 0.29 mV; 99.995%; 0.16 uA |
| static_read (own row): read held open 1 us, 40 samples | 0 flips | 0 of 16 cells in 80 runs | fs_hot, ff_hot | extracted | met | 0 |
| input_hold (own row): inputs moved 0.5 ns after CLK | 0 errors | 0 | ss_cold, ff_hot | extracted | met | 0 |
| logic_bench, logic_reset | 0 | 0 failures in 3435 cycles; 0 unknown outputs | Icarus | RTL | met | the same |
| flow_setup_slack, flow_hold_slack, flow_route | >= 0, >= 0, 0 | 0.389 ns, 0.183 ns, 0 violations (slow and fast corners, 5% derate; 24 cells synthesised, 34 routed) | OpenROAD | routed | met | the same |
| tile_function (tile.toml): write and read of each tile cell, both values | 0 bit errors | 0 of 9 | all five | extracted tile | met | 0 of 9 |

The read word line sits at 506 (fs_hot, 125 C) to 666 mV (ss_cold, -40 C) in a read (wordline
bench), and SAE fires 1.42 to 3.27 ns after it (model periphery runs), when the bitlines have
split by about 280 to 340 mV at every corner. At ss_cold the split's spread is wide (cell
current sigma 16.7%, split sigma 52 mV in a read of a 1), so the model's read-error probability
there is 10^-9.95 per read against 10^-19 at tt: the design budget of 4 sigma to spare is missed
(signoff/pending).

Each column's bitline clamp holds a line that a struck cell drains: at ss_cold, -40 C the
struck lines of the read cases stop at 0.18 to 0.20 V, where without the clamps they fall to
-0.12 to -0.14 V and 42 of the 132 read cases flip (design runs, doc/failures.md). Its followers
are off until a line is 0.38 to 0.57 V below VDD, below a normal read's low line at SAE. The
read strikes were also run as design runs: at strike times 50 ps apart from CLK to 4.5 ns after
it, at ss_cold, sf_cold and fs_hot's process at -40 C, every case recovers (3.08 ns worst); with
4 mismatch samples at -40 C, each fs sample leaves 1 to 3 read strikes on a node at 1
unrecovered and one ss_cold sample of four one, the same fs cases with 3 um followers: the read
level's margin against the cell's pull-ups (signoff/pending budget-read-strike-mismatch).

Planted faults, caught in the CI run: the drawn cell's storage-node labels I2 and I3 exchanged
(upset_hold fails), the read clamp's enable in the row driver on the row's select instead of
WEQN, so that a read word line rises to VDD again (upset_single_node fails at every corner and
both temperatures: 12 (ff_hot) to 28 (ss_cold, 125 C) read strikes unrecovered a run), SAE's
gate on the write replica word line instead of the replica column, so that SAE follows the word
line's rise (read_split fails at every corner and both temperatures, 5 to 41 mV, while the
nominal read still decides right), the
address latch cleared on RST_N alone (logic_bench fails), and in tile.toml a PMOS gate on the wrong
node in the cell's schematic and a missing bitline via (LVS fails). The upset model's struck-node
capacitance halved is planted too, but cannot be shown caught while model_upset is unmet without
it (signoff/pending).

Layout (`make layout`, DRC and LVS clean in signoff/tile.toml): bitcell pitch 4.65 x 7.67 um =
35.7 um2 against the 30 um2 estimate and the 36 um2 budget (signoff's bitcell.area_um2 is 43.4
um2, the bounding box with the shapes shared with neighbours), its pull-downs 1.8 um long;
precharge 3.64 x 1.98 um, write driver 3.64 x 5.61 um, bitline clamp 3.64 x 3.04 um, sense
amplifier 10.0 x 21.35 um, tile 515 um2. The sense amplifier's input pair, cross-coupled pairs
and capacitors are mirrored about its centre line with dummies. The bitcell keeps the node pairs
that fail apart by 1.54 to 3.10 um (nearest drains; the script prints them), limited by its
shared pull-up band.

![tile](doc/img/tile.png)

CI time: the CI run of 1725051 on a clean clone took 2975 s wall and 212 CPU-minutes (SIGNOFF
OPEN for voust, faults 4 of 5 caught, tile PASS): over both budgets, 30 minutes on 8 cores and 150
CPU-minutes (signoff/pending budget-ci). The spec phase took 1393 s and the faults phase 1445 s,
most of it the planted read-clamp fault's ten upset runs, two at a time. The march, the upset
bench and its fault, the split's 40 runs, the model and the offset's 200 runs are the largest
parts. Each upset run now solves a probe run before its main run and carries a bitline clamp in
each of its 144 cases: 138 s of CPU at ss_cold, -40 C against 91 s before (doc/failures.md).

The crossings of the ranges (ss 1.32 V -40 C, ff 1.08 V 125 C, sf 1.08 V 125 C, fs, tt and ff
at 1.08 V -40 C, and the read bias's resistor and the replica's capacitor fast at ss, -40 C and
slow at ff, 125 C) are recorded in runs/crossings.md (`make crossings` on the circuits of commit
15bec7a). Every block's shortest bench and the upset bench met their limits and budgets there
(every hold and read strike recovered, 2.47 ns worst at tt and 2.10 ns at ff, 1.08 V, -40 C),
but the sense decision at ss, -40 C with fast passives (0.330 ns against its 0.3 ns budget, the
same miss as at ss_cold, signoff/pending). What is not met or not built is listed in
`signoff/pending`, which CI prints.

## Commands

- `make test`: the test command. It regenerates the level netlists and decks, draws the
  layout (`make layout`), runs pytest, then the whole sign-off: `signoff run
  signoff/voust.toml` and `signoff run signoff/tile.toml`.
- `make layout`: runs layout/tile.tcl in Magic, which draws the five leaf cells and the tile
  into build/layout (never committed).
- `make march`: the macro's march at typical, one run of its three decks.
- `make sim-BENCH CORNER=fs_hot`: one bench at one corner while designing.
- `make crossings`: each block's shortest bench and the upset bench at the crossings of the
  ranges that the five corners leave out (outside CI; writes runs/crossings.md).
- `make march-full`: the recorded longer run, the march on all 256 cells at typical (about an
  hour; writes runs/march_full_tt.txt).
- `make nodesets`: rewrites the operating-point start values of the read, split, leak and upset
  decks from typical runs, after a change to the circuit. They only start Newton, but a start value
  of a node that no longer exists stops ngspice, so they must be rewritten when inner node
  names change.
- `make flow`: the control logic through the stock OpenROAD flow (flow/run_flow.py, output in
  build/flow), then tools/gen_ctrl.py writes the routed netlist as cells/ctrl.spice for the
  benches. CI runs it before it compares the generated files with the committed ones, so the
  committed netlist is the one just routed.
- `make plots`: draws the datasheet's curves (doc/img) from the run folders of the last
  `signoff run signoff/voust.toml` (tools/plot_datasheet.py).

CI is `.ci/run`: it installs the Python packages the project uses, checks that ngspice, Magic,
netgen, KLayout, Icarus (iverilog, vvp), Yosys, OpenROAD, make, python3, signoff and the kit are
there, rebuilds the generated netlists
and decks and fails if they differ from the committed ones, runs `make test`, and prints its
wall time and CPU time (user plus sys of everything it started).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
It is not part of this repository and the project does not check what it checks. Its last
line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
that failed stands on `signoff/pending`, with its best figure and reason; CI accepts it, and
nothing is released while a row is open.

- `signoff/voust.toml` (kind models) includes `signoff/voust.limits.toml`, an exact copy of the
  locked specification limits, and adds the cells, their layouts, the routed control logic,
  the benches, the planted faults (the drawn cell's node labels, the read clamp's enable on the
  row's select, SAE's gate on the wrong replica, the address latch's reset, the upset model's
  node capacitance halved) and the project's own rows (read_split, function_distinct_words,
  upset_hold, model_split, model_decision, model_split_sees_cbl, model_upset, input_hold,
  wordline_rise, wordline_read_level, wordline_write_level, wordline_standby, static_read).
- `signoff/tile.toml` (kind analog) holds the DRC and LVS of the five drawn cells and the tile,
  the tile's own row (a write and a read of each of its cells, both values, every corner) and
  two planted faults. The lock has no limits file for it, so its limits are its own.

## Files

- `cells/`: one block a file. Leaf cells: bitcell, bitcell6t (a plain 6T of the same devices,
  critical-charge reference only), precharge, wdriver, blclamp (the bitline clamp), senseamp,
  wldrv (a row's word-line
  driver: write pull-up, read source and clamp), rowdec, wlbias (the read sources' bias),
  saedelay (the replica column that times SAE), timing;
  colio and tile are hand-written levels above. Generated by `tools/gen_levels.py`: column,
  array, voust (the macro), critcol (read, split, the model's column), critper (the model's
  periphery block), critrow (the critical row with all sixteen colios), marchcol and distcol
  (columns with their colio, the other columns as loads); critcol and marchcol carry a copy of
  ctrl with only column 15's data latch, the other fifteen as their clock and clear gates.
  Generated by `tools/gen_ctrl.py` from the flow's routed netlist: ctrl.
- `layout/`: tile.tcl and one Magic Tcl script a drawn cell.
- `benches/`: plain ngspice decks, one per row plus design benches (fight, timing_check,
  colio_check). `gen_march.py` writes the march, distinct, march_full and leak decks,
  `gen_tile.py` the tile deck, `gen_upset.py` the upset and upset_hold decks, `gen_wordline.py`
  the wordline and static_read decks; `run_decks.py` runs the decks of the march and of distinct at
  once on the cells that signoff gives and prints their figures together. hold_check moves the
  inputs at the hold time. The measurements of upset, dnu, qcrit, wmargin, offset, read, split,
  fight, timing_check, colio_check, wordline and static_read are in `*_measure.inc`, shared with
  their tests.
- `model/`: voust_model.py (the model's equations), run_model.py (the command benches model and
  upset_model: the block runs, the model, the critical column's own read and the upset bench's
  judged runs) and decks/ (the block decks).
- `rtl/`: voust_ctrl.sv, the input latches and their reset. `tb/`: the Icarus testbench around a
  behavioural macro (voust_macro.sv, voust_tb.sv), the reset test (reset_tb.sv) and
  run_logic.py, the command bench logic.
- `flow/`: the stock flow's configuration, constraints and run_flow.py, the command bench
  flow.
- `tools/`: gen_levels.py, gen_nodeset.py (start values), gen_ctrl.py (the routed netlist as
  SPICE), crossings.py, and plot_datasheet.py and plot_tile.py for the pictures in doc/img.
- `tests/`: pytest of the generators, the start-value writer and every measurement that has a
  known-answer test (ideal waveforms in ngspice); `tests/faults/` holds the planted faults.
- `doc/`: datasheet.md, design_review.rst (the review table), failures.md (each design failure,
  with cause and fix). `runs/`: recorded longer runs.
