# Voust: 16-word by 16-bit radiation-hardened SRAM macro, IHP SG13G2

Voust is a synchronous single-port SRAM macro of 16 words of 16 bits on IHP SG13G2
(sg13_lv MOS only, 1.08 to 1.32 V, -40 to 125 C), hardened by its cell: the sextuple
cross-coupled SCCS-18T-EV bitcell (A. Yan et al., "Two sextuple cross-coupled SRAM cells with
double-node-upset protection and cost optimization for aerospace applications",
Microelectronics Journal 139, 2023, Section IV). Six storage nodes I1..I6 form one loop; three
NMOS access devices connect the cell to each bitline. The design goal is that no single-node
upset changes a stored word at any corner. Every block is a hand-written SPICE schematic. The
bitcell, the precharge, the write driver and the sense amplifier are drawn in Magic from the
kit's rules (layout/), and every bench simulates their extracted netlists; the row decoder,
the timing block, the sense-enable delay and the input latches are still schematic.

```
 CLK RST_N CE WE A3..A0 D15..D0                        Q15..Q0
    |                                                    ^
 +--v------------------+    +---------------------+     |
 | ctrl: 22 kit        |CEQ | timing: PCH_N, WLEN,|     |
 | latches, open only  |WEQ | WEN, SAE (saedelay  |     |
 | while CLK and PCH_N |--->| inside); word-line  |     |
 | are low; RST_N      |    | replica interlock   |     |
 +--+---------+--------+    +--+----+----+----+---+     |
    | AQ3..0  | DQ15..0        |WLEN|PCH_N|WEN|SAE     |
 +--v------+  |             +--v----v----v----v---------+----+
 | rowdec  |  |             | array 16 x 16 SCCS-18T-EV      |
 | predec. |  |  WL0..WL15  |  row 15 on top, column 15 far  |
 | NAND3 + |----------------> from the decoder (critical cell)|
 | drivers |  |             +--------------------------------+
 +---------+  +------------>| colio x16: precharge to VDDA,  |
                            | NMOS write driver, StrongARM + |
                            | output latch (cleared by RST_N)|--> Q
                            +--------------------------------+
```

Ports: `voust CLK RST_N CE WE A0 A1 A2 A3 D0..D15 Q0..Q15 VDD VDDA VSS`. CLK low: idle,
bitlines precharged, input latches open; CLK high: one access (WE = 1 writes D to word A).
RST_N low: no access, every latch output known, Q = 0; held low at power-up. VDDA feeds the
256 cells and the precharge, VDD the periphery. Q changes only after a read's sense enable.

## Results

Every figure is **schematic** (hand-written SPICE, kit junction areas, estimated wire loads);
nothing is drawn, extracted or modelled yet. Unless a row says otherwise, the figures come from
one run: the CI run of commit 735a5e7 on a clean clone, 2026-12-23 (`.ci/run`: SIGNOFF OPEN, 1882 s). Rows the specification asks on an extracted netlist are judged on the
schematic until the layout exists.

| row (specification) | limit | figure | where | status |
|---|---|---|---|---|
| function_typical: march, critical row and column | 0 bit errors | 0 of 144 bits; Q moves outside reads 0; Q = 0 after each reset | tt | met |
| function: the same march at every corner | 0 bit errors | 0 at all five corners; CLK to Q 1.05 (ff_hot) to 1.75 ns (ss_cold) | all five | met |
| function_distinct_words (own row): 16 different words, bit-index patterns | 0 bit errors | 0 of 156 bits | tt | met |
| function, recorded longer run: the march on all 256 cells (runs/march_full_tt.txt, make march-full) | 0 bit errors | 0 of 624 bits; CLK to Q 1.25 ns | tt | met |
| upset_single_node: 100 fC on every node, recovery | <= 5 ns | hold: 3.31 ns worst (ss_cold, 125 C); read strikes on nodes at 1 flip the cell (6 of 12 cases, all 12 at ff_hot) | all five, -40 and 125 C | **unmet**, pending |
| upset_claimed_pairs (stretch) | 0 failed pairs | 8 of 8 fail; 3 at sf_cold 125 C | all five, -40 and 125 C | unmet (stretch) |
| qcrit_6t (stretch) | reported | 9.0 to 11.0 fC (10.1 fC tt) | all five | reported |
| qcrit_double_node (stretch) | reported | 40.9 to 78.1 fC (58.4 fC tt) | all five | reported |
| read_access: word line 50% to DOUT 50% | <= 5 ns | 1.55 ns worst (0.67 ns best, ff_hot -40 C) | ss_cold, 125 C | met |
| bitline_split, 40 mismatch runs | >= 150 mV | 462 mV minimum | ss_cold | met |
| sa_offset, sigma of 40 runs | <= 15 mV | 11.9 mV worst; 8.6 mV tt, 6.8 mV ss_cold | ff_hot | met |
| write_margin, 40 runs each | >= 200 mV | 255 mV minimum | sf_cold | met |
| hold_leakage | <= 1 uA | 0.318 uA | tt, 27 C, 1.2 V | met |
| hold_leakage_hot (stretch) | <= 20 uA | 18.1 uA | ff_hot | met (stretch) |
| model_access | <= 15 % | the model is not built yet | | pending |
| logic_bench, logic_reset, flow rows | | the RTL, its bench and the flow are not built yet | | pending |

Design figures from other runs (schematic): CLK to WLEN 0.27 ns, WLEN to word line 15 at column 15
0.18 ns, word line to SAE 0.99 ns, last word line below 10% to PCH_N 0.18 ns (`signoff sim
signoff/voust.toml timing_check --corner ss_cold`); precharge restore 0.53 ns at fs_hot, write
drive 0.27 ns, sense decision 0.35 ns at ss 125 C against a 0.3 ns budget (colio_check runs while
sizing, `--corner fs_hot`, `--corner ss_cold --at temp=125`). Bitcell area about 30 um2 (estimate
under logic rules; not drawn). What is not met or not built is listed in `signoff/pending`, which
CI prints.

## Commands

- `make test`: the test command. It regenerates the level netlists and decks, draws the
  layout (`make layout`), runs pytest, then the whole sign-off: `signoff run
  signoff/voust.toml` and `signoff run signoff/tile.toml`.
- `make layout`: runs layout/tile.tcl in Magic, which draws the four leaf cells and the tile
  into build/layout (never committed).
- `make march`: the macro's march at typical, one run of its three decks.
- `make sim-BENCH CORNER=fs_hot`: one bench at one corner while designing.
- `make crossings`: each block's shortest bench at the crossings of the ranges that the five
  corners leave out (outside CI; writes runs/crossings.md).
- `make march-full`: the recorded longer run, the march on all 256 cells at typical (about an
  hour; writes runs/march_full_tt.txt).
- `make nodesets`: rewrites the operating-point start values of the read, split and leak decks
  from typical runs, after a change to the circuit. They only start Newton.

CI is `.ci/run`: it installs the Python packages the project uses, checks that ngspice, Magic,
netgen, KLayout, make, python3, signoff and the kit are there, rebuilds the generated netlists
and decks and fails if they differ from the committed ones, runs `make test`, and prints its
wall time and CPU time (user plus sys of everything it started).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
It is not part of this repository and the project does not check what it checks. Its last
line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
that failed stands on `signoff/pending`, with its best figure and reason; CI accepts it, and
nothing is released while a row is open.

- `signoff/voust.toml` (kind models) includes `signoff/voust.limits.toml`, an exact copy of the
  locked specification limits, and adds the cells, their layouts, the benches, the planted
  fault and the project's own rows (function_distinct_words, upset_hold).
- `signoff/tile.toml` (kind analog) holds the DRC and LVS of the four drawn cells and the tile,
  the tile's own row (a write and a read of each of its cells, both values, every corner) and
  two planted faults. The lock has no limits file for it, so its limits are its own.

## Files

- `cells/`: one block a file. Leaf cells: bitcell, bitcell6t (a plain 6T of the same devices,
  critical-charge reference only), precharge, wdriver, senseamp, rowdec, saedelay, timing, ctrl;
  colio and tile are hand-written levels above. Generated by `tools/gen_levels.py`: column,
  array, voust (the macro), critcol (read, split), critrow (the critical row with all sixteen
  colios), marchcol and distcol (columns with their colio, the other columns as loads).
- `layout/`: tile.tcl and one Magic Tcl script a drawn cell.
- `benches/`: plain ngspice decks, one per row plus design benches (fight, timing_check,
  colio_check). `gen_march.py` writes the march, distinct, march_full and leak decks,
  `gen_tile.py` the tile deck; `run_decks.py` runs the decks of the march and of distinct at
  once on the cells that signoff gives and prints their figures together. The measurements of
  upset, dnu, qcrit, wmargin and offset are in `*_measure.inc`, shared with their tests.
- `tools/`: gen_levels.py, gen_nodeset.py (start values), crossings.py, and plot_read.py and
  plot_tile.py for the pictures in doc/img.
- `tests/`: pytest of the generators, the start-value writer and every measurement that has a
  known-answer test (ideal waveforms in ngspice); `tests/faults/` holds the planted faults.
- `doc/`: datasheet.md, design_review.rst (the review table), failures.md (each design failure,
  with cause and fix). `runs/`: recorded longer runs.
