# Voust: design failures

Each failure met on the way, with its cause and fix (or why it stays). Figures are schematic
unless a note says otherwise; each note names the run that gave it. Rows still unmet are on
signoff/pending.

## Macro benches: march, distinct, leak, read, split

Figures are schematic. "signoff sim" runs are `signoff sim signoff/voust.toml BENCH --corner tt`;
"timing run" means a copy of that run's deck with a shorter stop time, run by hand to time it
(machine shared with other simulations, load 4 to 7 on 8 cores).

### March far over its 10-minute budget on the whole macro
- Seen: the march on the whole 256-cell macro (about 6 300 devices) had not ended after 20 min at
  tt (signoff sim); the first 80 ns took 574 s with a 20 ps step ceiling and 375 s with 100 ps
  (timing runs), i.e. about an hour for the 740 ns march.
- Cause: every one of the 4 608 bitcell devices is evaluated at every time step, and the march
  needs 71 cycles of 10 ns (checkerboard and inverse to all 16 words and back, resets,
  write-then-read).
- Attempts:
  1. 100 ps step ceiling (the inputs have 100 ps edges; the simulator steps finer where anything
     moves): 1.5 times faster, kept.
  2. The march on cells/critmacro.spice: the specification's function netlist, the critical row
     and critical column as cells and every other cell as its load (access-device gates on the
     word lines, access-device junctions on the bitlines, wire): about 2 000 devices, 113 s for
     the first 80 ns (timing run). Kept; the whole macro runs as the recorded longer run
     (make march-full, benches/march_full.sp).
  3. Relative tolerance 1e-3 in the march deck: 57 s for the first 80 ns, but the whole march
     stopped with "timestep too small" at 662 ns on a node inside ctrl's OR2 (signoff sim). At
     3e-4 the march ended at tt in 15 min with 0 bit errors (timing run); at 1e-4 it had not
     ended after 20 min (signoff sim). Kept 3e-4.
- Not fixed: 15.6 to 19.5 min a run at the five corners in CI (CI run of commit 735a5e7 on a
  clean clone), against the 10-minute budget; the bench's limit in signoff/voust.toml is 30 min.
  The whole CI took 31.4 min against 30 in that run (36.5 to 43.8 min before the start values
  below); distinct, the other long macro bench (14 min), was listed last in signoff/voust.toml
  and started 18 min in, so it now stands second in the list, after march: 1800 s (30.0 min)
  in the CI run of commit 9edfcea, still not under 30 min.

### A read held its word line for the whole CLK-high half
- Seen: in the read waveforms (doc/img/read_tt.png, first version) word line 15 stayed high from
  0.3 ns after CLK rise to CLK fall, 5 ns, long after sense enable at 1.2 ns, and the low bitline
  went on falling to 0.1 V. With the upset bench's read cases made as long (5 ns), the strikes on
  0 nodes recovered only in 4.87 ns (-40 C) and 5.47 ns (125 C) at tt, over the 5 ns row, where
  with a 1 ns word line they had recovered in 3.6 ns (signoff sim upset tt).
- Cause: WLEN = ACC and PCH_N ends only with CLK; nothing ended a read once the sense amplifier
  had decided.
- Fix: a read-done latch in timing, set by SAE delayed by two of saedelay's stages and cleared
  while CLK is low; it ends WLEN (and with it SAE) about 1 ns after sense enable at tt and 1.5 ns
  at ss_cold. A read's word line is now up 1.9 ns at tt and 2.5 ns at ss_cold (timing_check);
  the upset bench's read cases hold it 2.5 ns, and their strikes on 0 nodes recover in 3.43 ns
  (-40 C) and 4.32 ns (125 C) at tt (signoff sim upset tt). Writes keep the word line up until
  CLK falls. March at tt: 0 bit errors with the change (signoff sim march tt).

### Operating point of the critical column failed at ss_cold
- Seen: read at ss_cold, -40 C, and 17 of the 40 split runs at ss_cold stopped with "Transient op
  failed, timestep too small" (signoff run).
- Cause: the loop PCH_N -> ctrl's latch resets -> CEQ -> timing -> PCH_N at -40 C, as in
  timing_check (see the control notes below).
- Fix: a .nodeset of the one consistent reset state in the read, split and leak decks; read at
  ss_cold then ran at both temperatures (signoff sim read ss_cold).

### Cell benches used only the array supply
- Seen: the upset, dnu and qcrit rows were not measured: "the deck never uses {vdd}" (signoff run).
- Cause: the decks drove the word line and PCH_N from VDDA, and held them low through 100 ohm
  to ground; in the macro both come from the periphery on VDD.
- Fix: in the read cases the word line and PCH_N sources sit at VDD; in the hold cases the
  drivers' NMOS (gates at VDD) hold them low.

### Leak and split benches printed nothing
- Seen: "no such vector as v(a)-v(b)" for every cell state check (leak) and for the split (split).
- Cause: ngspice's `meas ... find` takes one vector, not an expression of two.
- Fix: one `find` for each node, and the difference taken with `let`.

### Leak bench over its 1-minute budget
- Seen: 225 s at tt (hand run of the signoff deck with rusage): 214 s of analysis, of which the
  operating point of the whole macro with every cell set by .ic took 205 of 341 iterations.
- Attempt: `uic` (no operating point): 34 s, but the array current had not settled (+1.3 uA at
  2 ns, -78 nA at 12 ns; nA currents on fF of bitline and well take tens of ns), so the figure
  was wrong by far more than itself. Kept the operating point and a 12 ns transient (was 30 ns).
- Attempt 2 (fixed): start values (.nodeset) of every node of the idle macro, written by
  tools/gen_nodeset.py from the operating point of the leak bench at tt (make nodesets,
  benches/voust_nodeset.inc). Newton then starts next to the answer and the operating point no
  longer needs gmin stepping: 26 s at tt and 35 s at ff_hot (signoff sim leak, one run at a time),
  against 350 s before on the same machine; array_ua unchanged (0.31778 uA at tt, 18.061 uA at
  ff_hot). The values only start Newton; the point is solved from the circuit. 24 to 32 s a run
  in the CI run of commit 735a5e7.

### Split bench: 40 mismatch runs of four cycles
- Seen: the split bench shared the read bench's four cycles (write 1, read, write 0, read:
  50 ns), about 100 s a run, against 30 s for each of 40 runs.
- Attempts: (1) the critical cell starts at 1 from .ic and the first write is dropped (three
  cycles, 28 to 30 ns): 50 s a read run at tt (signoff sim). (2) The split bench reads word 15
  once a transient, twice in one run (stored 1, then 0 after alterparam and reset of the .ic),
  5.5 ns each: 87 s a run at ss_cold, no faster: of 42 s for one read, the operating point took
  4 s and the 5.5 ns of activity (clock, word line, sense enable) 38 s, 475 time points, the same
  with a 20 ps or 100 ps step ceiling (hand run with rusage).
- Attempt 3: the operating point from the kit's defaults took about 350 Newton iterations (failed
  direct Newton, then dynamic gmin stepping), half of each read; start values for every node of
  the reset state (make nodesets, benches/critcol_nodeset.inc) bring it to 4. With relative
  tolerance 3e-4 in the deck (split within 0.2 mV): 41 to 56 s of CPU a run at ss_cold against
  91 to 121 s before (hand runs of the signoff deck, sample 1, split 511.07 mV against 511.22 mV);
  stopping the transient at 4.5 ns instead of 5.5 ns saved nothing measurable and was not kept.
  Of what is left, loading the netlist takes about 9 s a read (reset reloads it) and the
  transient 17 to 23 s.
- Not fixed: 33 to 44 s a run in the CI run of commit 735a5e7 against 30 s (three attempts);
  bitline_split 462.40 mV there against 462.29 mV in the CI run of commit 5542b8b.

### Read bench over its 1-minute budget
- Seen: 96 to 129 s a run in CI (CI run of commit 5542b8b on a clean clone, machine also loaded
  by design runs), against 1 min.
- Attempts (hand runs of the signoff deck at tt, 125 C, CPU seconds; access_ns in brackets):
  1. start values for every node (the split's attempt 3): 136 s to 77 s for the two tt runs side
     by side (signoff sim read tt), access_ns unchanged;
  2. relative tolerance 3e-4 in the deck: 81 s to 67 s (1.1021 to 1.1029 ns);
  3. a 50 ps step ceiling instead of 20 ps (1 500 of the 2 100 time points came from the ceiling):
     54 s (1.1057 ns); 100 ps saved no more. At ss_cold, 125 C: 44 s, 1.5521 ns against 1.5463 ns
     (signoff sim read ss_cold, against the CI run of commit 5542b8b).
- Fixed: 45 to 54 s a run in the CI run of commit 735a5e7; the figure moves by 0.4% at most
  (read_access 1.5521 ns there, 1.5463 ns in the CI run of commit 5542b8b).

### A checkerboard cannot see aliased addresses or crossed data bits
- Seen (by reading the march): a checkerboard depends only on the parity of the row and the bit,
  so two addresses that select one row, or two crossed data bits of equal parity, pass it.
- Fix: benches/distinct.sp and the row function_distinct_words: 16 different words in four whole
  columns (cells/distmacro.spice), then four bit-index patterns in word 15. 0 bit errors at tt
  (signoff sim).

## The bitcell and its cell benches
All figures are schematic (cells/bitcell.spice, kit junction areas, no wiring). "Sizing run"
means a run of the named bench deck on one cell with the sizes given, made outside signoff
while sizing; "signoff run" means `signoff sim signoff/voust.toml BENCH --corner C`.

### Contended nodes crossed |Vtp| (first-cut sizes)

The first-cut cell (pull-up 0.3/0.13 um, pull-down 0.15/0.3 um, access 0.35/0.13 um) left a
contended node 488 mV below VDD at fs_hot against |Vtp| = 367 mV (sizing run of the fight deck
of the time: 500 ps hold, uic), and 422 mV at tt, so the PMOS it gates turns on and the cell is
not PMOS-dominant. Cause: a
0.15 um NMOS carries much more current per width than a wide one, and 0.3 um of length barely
slows it (0.15/0.3 um: 51 uA against 64 uA for the 0.3 um PMOS at tt). Fix: pull-downs 0.15/2.5
um, 1/7 of the 0.3/0.13 um pull-up at fs_hot; the settled excursion is now 46 mV at fs_hot
against |Vtp| = 382 mV (signoff run of fight at fs_hot).

### Upset bench printed no recovery and zero excursion for nodes at 1

Every strike on a node at 1 printed excursion 0 and failed the "source reaches its node" check,
so recovery_ns was never printed. The polarity was right: the node went to -0.98 V. Cause: the
deck used "minimum below -0.5 V" as its sign that a measure had failed, and zeroed the
excursion. Fix: the excursion is taken from the node's vector after the strike (no sentinel),
and the last-entry measure runs only when the node is known to have left and re-entered its
band, so no measure can fail.

### Write-margin bench failed on a vector it had not saved

`vector hi is not available`: the deck saved only the cell and bitline nodes, then read v(hi).
Fix: the supply is read from v(vdda), which is saved. While fixing it, the end-state checks
`if v(xw1.I{$k})[e] ...` turned out never to run (ngspice does not substitute `{$k}` inside an
`if` condition; it printed a warning and the margin anyway). Fix: each level goes into a vector
by `let` first, then `if` tests that. Checked by a sizing run with 0.15/2.0 um access devices,
which cannot write: the deck now prints "no write found" and no margin.

### Cells jumped at t = 0 under uic

With `tran ... uic` the cells' nodes sat at 0.3 to 0.6 V within 0.1 ps instead of their .ic
levels (fight deck, fs_hot). Cause: with uic the kit's MOS models start from uncharged
capacitances. The fight deck read those disturbed levels, and its |Vtp| reference (a
diode-connected PMOS starting at 0 V) had not settled at 600 ps (369 mV against 386 mV). Fix:
every cell bench uses .ic without uic (the levels are held through an operating point) and
fight takes |Vtp| from an operating point before the transient.

### Contended level not settled after 500 ps

With 2 um pull-downs the fight deck read 123 mV at 600 ps and 69 mV at 1.6 ns for the same
case (sizing run, fs_hot). Cause: the held node's 50 ps edge kicks the contended node through
the long NMOS's gate-drain capacitance, and the node settles through the PMOS slowly. Fix: a
1.5 ns hold, and a case whose contended node still moves more than 2 mV in the last 200 ps is
reported as not settled and voids the figure.

### A strike early in a read is not recovered (fixed by the clamped read word line)

In the read cases of the upset bench (word line high, bitlines floating at 60 fF), a strike on
a node at 1 on the high bitline (stored 1: I1, I3, I5; stored 0: I2, I4, I6) flips the cell at
every corner and both temperatures; all twelve hold cases and the six read strikes on nodes at
0 recover (slowest 3.31 ns, hold, ss_cold at 125 C; 3.64 ns, read; signoff runs of upset at all
five corners). The row prints no recovery_ns.

Cause (by simulation, read from the node waveforms): the struck node (I1) turns off the
pull-down of a 0 node (N6 of I6); with the word line high that node is tied through its access
device to the high bitline and charges up within about 0.4 ns, turning on N1 and weakening P3
while I4, flipped by P4, turns on N3; I3 and I5 fall and the loop flips. With a strong access
device the strike also drains the bitline through N7 and the low bitline then writes the cell.
The charging current is the access device's, the same current that must overpower the pull-up
to write with the bitline at 200 mV, so sizing cannot separate them.

Attempts (sizing runs of the upset read cases at tt 27 C, ff_hot and fs_hot at 125 C, sf_cold
and ss_cold at -40 C, ff_hot at -40 C; write margin at sf_cold, nominal):
1. Access 0.15 and 0.3 um wide, 0.13 um long (pull-up 0.3 um, pull-down 0.15/1.5 um): every
   1-node read strike flips, everywhere; the 0-node read strikes also flip at ff_hot (both
   temperatures) and at tt, 125 C. Margin 293 to 298 mV.
2. Longer access devices, 0.4 to 1.2 um: the 0-node read strikes recover at 0.8 um and longer
   (ff_hot included); the 1-node read strikes still flip everywhere; the margin falls to
   311 mV (0.4 um), 173 mV (0.8 um) and 12 mV (1.2 um).
3. Stronger pull-ups (0.6 and 1.0 um) with 0.5 to 1.2 um access devices: the 1-node read
   strikes recover at most corners only with 1.0 um pull-ups and 1.2 um access devices, where
   the wmargin sweep finds no write at all.
Best figure of these attempts: hold recovery 3.31 ns worst; six read cases unrecovered at every
corner.

Fix (the read assist, design review R20 to R28): a read no longer drives the word line to VDD.
Each row's driver (cells/wldrv.spice) feeds the line a current copied from wlbias and a clamp of
50 access-device copies holds it at the access device's own Vgs at about 4 uA, 0.51 to 0.67 V
over the corners; a write still pulls it to VDD. The unheld 0 node is then lifted by a few uA,
not tens. First trial (a scratch deck of the driver and clamp on rows of extracted cells, the 12
read cases at 9 strike times, typed select): no case flipped at any corner or temperature.

### Claimed node pairs fail at 100 fC (stretch row upset_claimed_pairs unmet)

At 2.5 um pull-downs all eight claimed pairs fail at 100 fC at every corner and temperature,
except sf_cold at 125 C (three fail: <I1,I3>, <I1,I5> stored 1, <I2,I4> stored 0) (signoff runs
of dnu at all five corners). qcrit gives 41 to 78 fC a node for the pairs against 9 to 11 fC
for the 6T cell of the same devices (signoff runs of qcrit at all five corners). Cause: a pair
struck for 0.5 ns or more (200 ps tail) holds both devices of a third node, directly or through
a node that the PMOS-dominant rule flips, and the third node discharges through its pull-down
before the struck nodes return. Longer pull-downs slow that discharge: at 4 um (pull-up 0.3
um) all eight pairs recovered at every corner and temperature (sizing runs of dnu), but the
same slow discharge brings a node struck from 0 to 1 back late: hold recovery 5.94 ns at
ss_cold, 125 C, against the 5 ns row (sizing run of upset). 3 um gave 4.08 ns with pairs
failing at -40 C. Kept 2.5 um (3.31 ns), leaving room for the drawn cell's wiring capacitance,
which slows recovery further.

### Long pull-downs leak more when hot

The 0.15/2.5 um pull-downs leak 11 nA each at ff_hot, against 2 nA for a 0.15/0.13 um device
(reverse short-channel effect: the short device's pocket implants raise its threshold). A
0.4 um access device leaks 17 nA. Fix: access devices kept at 0.13 um; one cell leaks 70 nA
mean at ff_hot over 40 samples (sizing run), about 18 uA for 256 cells against the 20 uA
stretch limit, and 1.2 nA at tt (0.32 uA for the array, limit 1 uA). The leak bench judges it.

## The read assist: clamped read word line, replica sense enable, shorter pull-downs

Figures are extracted for the bitcell, precharge, write driver and sense amplifier, schematic for
the rest. "signoff sim B C" is `signoff sim signoff/voust.toml B --corner C`.

### Replica column too slow in its first cut
- Seen: with six replica read paths on a bitline's load, SAE came 3.0 ns after the word line at
  tt and the split at SAE was 480 to 500 mV (signoff sim read tt).
- Fix: twelve paths: 234 to 311 mV at SAE over all five corners and both temperatures, 1.2 to
  3.4 ns after the word line (signoff sim read, every corner). Over 8 mismatch samples at
  ss_cold the split ran from 236 to 384 mV (signoff sim split ss_cold --samples 8).

### wlbias settled too slowly for the first read after CE
- Seen: the first read after CE rose had its word line rise from 10% to 90% in 0.56 ns against
  0.23 ns in later reads at ss_cold (signoff sim read ss_cold).
- Cause: 18 read sources of 30 x 0.26 um on VBP, about 1.1 pF, pulled down through the 2 kohm
  reference resistor: about 2 ns against the 1.3 ns from CE's setup to WLEN.
- Fix: sources and reference 15 x 0.13 um (the same W/L), a quarter of the gate area: first and
  later reads alike (WLEN to 90% of the level 0.52 ns worst at ss_cold, wordline bench).

### Word line still up when CLK fell at ss_cold
- Seen: at ss_cold the read-done latch set 0.7 ns after SAE, yet the word line fell with CLK,
  0.3 ns later (design run of the read deck with timing's nodes saved).
- Cause: EN reached WLB through a 2 um PMOS; and SAE was WLEN and DLY, so the read-done latch could
  not end the word line before the amplifier had decided (RSET was SAE through two slow stages).
- Fix: the WLB pull-up on EN 6 um; SAE = CLK and CEQ and DLY and not WEQ, so that SAE holds the
  decision while the word line ends, and RSET is SAE through two small gates. The line now falls
  0.92 ns after SAE at ss_cold, 0.23 ns before CLK falls (timing_check).

### Read strikes recovered in 5.16 to 5.25 ns at ss_cold, 125 C
- Seen: with the clamped word line every read strike recovered, but the slowest took 5.25 ns,
  then 5.16 ns once the word line ended sooner (signoff sim upset ss_cold), against the 5 ns row;
  hold 4.88 ns.
- Cause: a 0-to-1 strike recovers through the node's 2.5 um pull-down, and during a read the
  access device's few uA slow that discharge further; the node sits near 100 mV (9% of VDD)
  while the line is up.
- Fix: pull-downs 1.8 um, redrawn in the cell (trial on the extracted netlist with only l
  changed: 2.0 um gave 4.16 ns, 1.7 um 3.61 ns). On the redrawn cell: 3.76 ns worst over all
  strike times, corners and both temperatures, hold 3.58 ns. The cost: write margin 236 mV
  (268 mV) over 40 samples at sf_cold, hot leakage 19.1 uA (18.1) against the 20 uA stretch
  limit, fight margin 317 mV (336) at fs_hot, and 7 to 8 of the 8 claimed pairs failing (1 to
  7), double-node critical charge 44.3 fC at tt (61.5).

### Redrawing the pull-downs
- Seen: KLayout found Gat.a at the row-1 gate tab and Cnt.d at the row-0 and row-1 gate contacts
  once the gates were shortened; the sources of rows 1 and 2 could not follow their gates past the
  row-1 gate vias (0.155 um metal1 gaps against 0.18 um).
- Fix: the tabs drawn out to 0.07 um from the active; rows 1 and 2 share one ground column at
  x = 1.26 um with their source diffusion run on to it; row 0's source at 2.60 um. Drains, labels
  and pitch unchanged, so the tile and the node-pair distances are too (signoff run
  signoff/tile.toml, DRC and LVS clean).

### Upset bench of 144 cells on the real periphery: 5.5 minutes a run
- Seen: eleven strike times of twelve cases each, the hold cases, the write and the read took
  5.5 min a run at tt (signoff sim upset tt).
- Fixes: a 50 ps step ceiling instead of 10 ps, start values for the periphery (the operating
  point took 56 s of dynamic gmin stepping), relative tolerance 1e-3 (recovery times within 1 ps
  of 3e-4 at tt, 125 C, 30% less CPU), and the hold cases on a short bench of their own
  (upset_hold) for the row and the planted fault that reruns it at every corner: about 1.5 min
  a run.
- Not fixed: the measurement loop was put at about 25 s of each run (2 s for each strike time's
  twelve cases); replayed on a saved waveform file it took 8.3 s with the deck's parse (see the
  CI note below).

### The upset bench without each case's precharge hid a read word line at VDD
- Seen: with each case's precharge left out of the upset bench (to cut its cost; the cases' lines
  then started at VDDA and floated), a copy with the read clamp's enable on the row's select,
  which lets a read word line rise to VDD, recovered every strike at tt and ff_hot at both
  temperatures (signoff sim upset on the patched copy).
- Cause: the read follows a write on the same rows; without the precharge between them, the line
  that the cell pulled down in the write was still low in the read, so the access device on the
  struck cell's 0 node had no high line to charge it from. The macro's precharge restores both
  lines before every access.
- Fix: the change was not kept: each case keeps its precharge on PCH_N, as in the macro. On that
  bench the patched copy leaves 12 (ff_hot) to 30 (ss_cold) read strikes unrecovered in every
  run, at every corner and both temperatures; it is the planted fault rowdec_read_clamp.

### Read strikes flipped the cell on the column's own bitline load
- Seen: the upset bench gave each case 60 fF bitlines, the estimate made before the cell was
  drawn, and every read strike recovered. The drawn cell carries about 1.76 fF of bitline, so
  the macro's column, sixteen extracted cells and its colio, holds about 37.7 fF a line, 34 fF
  of it outside the case's own cell and precharge. On that load (the bench's column probe, run
  at each corner before the main run) 100 fC read strikes on nodes at 1 (I1, I3, I5 of a stored
  1, I2, I4, I6 of a stored 0) flip the cell at 1.08 V, -40 C: 42 of the 132 read cases at
  ss_cold, 36 at fs_hot's process at -40 C and 14 at sf_cold, from 0.5 ns after CLK rises to
  its fall. Every case recovers at 125 C and at tt and ff_hot at -40 C (3.75 ns worst, ss_cold,
  125 C), and every hold case recovers (signoff sim upset, every corner at -40 and 125 C, on
  the circuits of 9a2057b with the probe).
- Cause: the struck node is pulled below ground, its access device on the clamped word line
  conducts hard and drains the floating high bitline, to -0.13 V at ss_cold within about
  0.5 ns. The word line stays up until the read-done latch ends it after SAE, and the drained
  line writes I3 and I5 (stored 1) through the other two access devices on that side. With the
  struck lines saved, the six read cases of a node at 1 at CLK + 1.0 ns drained their lines to
  -0.115 to -0.144 V at ss_cold, -40 C (design run below).
- Fix: a bitline clamp in each colio (cells/blclamp.spice, drawn in layout/blclamp.tcl): two
  1 um NMOS followers from VDD hold a floating line near VDD - Vtn and feed the struck access
  device, gated by an inverter of the latched WEQ, so they are off for a whole write cycle and
  switch only while every word line is low. Sizing runs, ideal-gate followers on the upset bench
  at ss_cold, -40 C (the lowest line of five struck cases): 0.15 um held 0.003 to 0.019 V, 0.5 um
  0.09 to 0.10 V and 1 um 0.18 to 0.20 V, all recovered; at 150 fC 0.5 um held 0.007 to 0.019 V
  and 1 um 0.13 to 0.14 V, all recovered. 1 um keeps the follower's leakage at the split to
  0.12 uA at ff_hot (DC run of the kit device). The drawn clamp holds those lines at 0.183 to
  0.200 V, where the same cases without it fall to -0.115 to -0.144 V (design run: the upset deck
  with the lines of strike time 4 saved, with and without the clamps, `signoff sim` at ss_cold,
  -40 C, extracted clamp).
- Not taken, by reasoning, not simulated: more bitline capacitance (every read's split and access
  time fall with it, and SAE at ss_cold already comes 3.27 ns after the word line); a clamp
  released by WEN (it re-arms while a written word line is still falling and lifts the written
  0 nodes through their access devices, the hazard that PCH_N's timing avoids); cross-coupled
  PMOS keepers (an early strike drains the high line before the other line has fallen, and the
  keeper on the other line then pulls the wrong side up).

### A strike-time sweep on an overloaded periphery
- Seen: decks of the upset bench with 23 strike times each (50 ps apart in all, fs_hot's process
  at -40 C, clamp in place) flipped 1 to 6 read cases at CLK + 0.1, 0.15, 0.6, 0.65 and 0.7 ns.
  The same strike times on decks of five groups, and on decks of eleven as the bench has, all
  recovered.
- Cause: each strike time adds a row driver on WLEN and VBP and twelve precharges on the bench's
  PCH_N buffer, so 23 groups load the periphery twice as the bench does and move the word line's
  rise and the lines' release.
- Fix: the fine sweep runs in decks of eleven strike times, the bench's own loading. On those,
  every hold and read case of 91 strike times 50 ps apart, CLK to 4.5 ns after it, recovered
  at 1.08 V, -40 C: 3.08 ns worst at ss_cold, 2.45 ns at sf_cold, 2.78 ns at fs_hot's process
  (design run: nine decks from gen_upset.py with its strike times changed, extracted cell and
  clamp, not kept).

### Start values of an ammeter's node stop a KLU run
- Seen: with the upset bench's start values in place ngspice printed "The needed element doesn't
  exist in the matrix" and "out of memory", and the run stopped.
- Cause: the node between each strike source and its 0 V ammeter is touched only by sources, so
  it has no diagonal element, which KLU cannot add for a .nodeset; stale start values of
  timing's removed inner nodes did the same in the critical column's file.
- Fix: tools/gen_nodeset.py takes --skip (the upset file leaves out q_*), and `make nodesets`
  rewrites every start-value file after the timing block changed.

### A design bench switched WLEN with an ideal switch
- Seen: the first wordline bench held a read open by switching rowdec's WLEN from timing to VDD
  with an ngspice switch, an ideal element between two blocks of the macro.
- Fix: a copy of the row driver on a row's gates is selected from the held read on; its settled
  level is the clamp level (the same 631.1 and 577.8 mV at tt, -40 and 125 C).

### The planted sense-enable fault stopped the model bench
- Seen: saedelay's output inverter on its first stage (the old fault's slip on the replica
  column) raises SAE before the word line; the column then read the 0 as a 1 and the model bench
  stopped with no figure, which the sign-off does not count as caught.
- Tried: ten times the replica paths (m=120 for 12): the read stays right and the model follows it
  (model_split 5.7 to 8.5%, every corner), so nothing is caught.
- Fix: the SAE gate on the write replica word line RWL instead of DLY (tests/faults/
  sae_replica_input.patch): the read still decides right (access 0.39 to 0.43 ns at tt) and
  model_split misses at every corner (24 to 286%; fault trials with signoff sim model on a patched
  copy). The model's read window for the cell spread is at least the word line's first 0.3 ns,
  since at ss_cold a mismatched cell carries next to nothing in 0.1 ns.
- Later: the read bench prints the split at SAE of its nominal reads and the own row read_split
  holds it at 150 mV at every corner and temperature; the fault is aimed there (5 to 44 mV on the
  patched copy, every corner and temperature, reads still right), a rerun of ten read runs of
  about half a minute instead of five model runs of about three minutes.

### The upset model could not fail its row (design review R20)
- Seen: every critical-charge entry started from the upset bench's own 100 fC run, so at 100 fC
  the model repeated the bench.
- Fix: the model is the struck node's charge balance, C(V) dV/dt = I_cell(V, V_line) plus the
  strike, with a floating line, from block runs that use no strike (DC sweeps of node and line
  with the word line low and at a row driver's clamp level, C(V) from .ac); it is judged against
  runs of the upset bench's cells and periphery at 40, 100 and 250 fC, 72 cases a corner, on the
  row's test and on recovery time (0.2 ns or 10%).
- Forms tried (upset_model at all five corners, 2.5 um pull-downs): every other node held
  (1-to-0 cases 4 to 16% fast, 0-to-1 cases 6% slow at tt); every other node free through
  10 Mohm (the DC solution is a written cell when the line is low, and at fs_hot 36 read cases
  failed, the DC read there being unstable); only the two nodes the struck one gates free (kept).
- Not met: the single-node model holds the restoring pull-up's gate and cannot see a cell written
  through a drained line; it misses 250 fC read strikes (signoff/pending).

## Column periphery: precharge, write driver, sense amplifier
Figures are schematic. "offset" runs are `signoff sim signoff/voust.toml offset --corner C --samples 40`;
"colio_check" runs are `signoff sim signoff/voust.toml colio_check --corner C` (ss at 125 C is
`--corner ss_cold --at temp=125`). "Scratch" marks a smaller deck built from the same cells and
bench lines (nominal models, 5 kohm bitline sources), run while sizing and not kept in the project.

### Offset bench printed no figure
- Seen: every tt sample printed "DOUT did not flip between -100 mV and +100 mV" after
  "meas tran vq find v(dout) at=6.2n failed: out of interval".
- Cause: the transient ended at the measure point (6.2 ns), so the measure fell outside it; and the
  search state was kept as `const.x` vectors, which ngspice does not create, so the range check
  read a missing vector.
- Fix: each trial is 3.9 ns with DOUT read at 3.8 ns; the search state lives in shell variables,
  which outlive each transient's plot. 20 ps largest step (same offset within 0.1 mV as 5 ps on three
  tt samples, in half the time): 5 s a run.

### Systematic offset of ~55 mV (first cut)
- Seen: offset_mv 55 and 59 mV on the first two tt samples; at nominal models DOUT read 0 up to
  +10 mV of split (scratch).
- Cause: SA and SB drove the SR latch's NAND gates directly. With DOUT = 0 held, the gate on SA had
  both NMOS on (a channel at 0 V under SA's device), the gate on SB an off stack, so SA carried more
  capacitance than SB and always lost the race near zero split.
- Fix: SA and SB each drive one identical inverter; the next stage and dummies give both inverters
  the same load in the same state whatever DOUT holds. -0.17 mV at tt with DOUT held at 0 and
  -0.22 mV with DOUT held at 1 (scratch).

### Offset sigma 17.3 mV at tt (limit 15)
- Seen: 17.3 mV over 40 samples at tt (offset run) after the latch fix, against an estimate of
  ~6.5 mV from the input pair alone.
- Cause: the cross-coupled NMOS (3 um x 0.15 um, 5.8 mV each) weighed 2.0 in the offset (a 10 mV
  gate step moved the offset by 20 mV; scratch): the tail discharges XA and XB in ~10 ps, the input
  pair falls into triode and the latch NMOS set the discharge currents of SA and SB. A wider input
  pair, a smaller tail or a longer latch NMOS did not lower that weight (1.65 to 2.3, scratch).
- Fix: 2 um x 1 um MOS capacitors on XA and XB (weight 1.0), latch NMOS 3 um x 0.3 um, input pair
  4 um x 0.3 um. Offset runs, 40 samples: tt 8.6 mV, ss_cold 6.8, sf_cold 7.1, fs_hot 9.3,
  ff_hot 11.9 mV. The 15 mV limit holds at all five corners; the 8 mV design target is missed at
  tt, fs_hot and ff_hot and stays missed (see the next note: more area or capacitance costs decision
  time that is already over budget at ss).

### Sense decision over 0.3 ns at ss (1.08 V), both temperatures
- Seen (colio_check, 150 mV split from a real cell, worse of DOUT rising and falling): ss at 125 C
  0.352 ns, ss_cold 0.328 ns; met at tt 0.216, sf_cold 0.266, fs_hot 0.286, ff_hot 0.174 ns.
- Cause: at ss and 1.08 V, Vtn + |Vtp| is ~1.02 V, so both cross-coupled pairs regenerate near
  threshold (SA and SB hang at 0.55 to 0.7 V for ~100 ps at ss_cold, scratch); then two gates (a 0)
  or three (a 1) reach DOUT, at 45 to 80 ps each there. The XA/XB capacitors add 36 ps.
- Attempts, all colio_check at ss, 125 C (run before the bench's word-line load took the cell's
  0.15 um access width; the kept design reads 0.352 ns with either load):
  1. the design as kept (tail 6 um, XA/XB capacitors 2 um x 1 um): 0.352 ns;
  2. tail 10 um (the other 15 columns' SAE load scaled with it): 0.338 ns, SAE edge 146 -> 206 ps;
  3. XA/XB capacitors 1.2 um x 1 um: 0.332 ns;
  4. no XA/XB capacitors: 0.316 ns, with the latch NMOS weighing 2.0 again (offset sigma ~13 mV
     at tt, estimated from the weights).
  Before these, the output path behind the inverters was reworked in scratch runs at ss_cold: an
  AOI/NOR latch with a NOR output, 0.58 ns with small gates and 0.39 ns resized; then the set/reset
  latch with keeper kept now, 0.32 ns.
- Not fixed: no sizing tried reaches 0.3 ns at ss even without the offset capacitors. The design
  keeps the offset row's margin; the 50 ps over budget comes out of the read access budget
  (1.5 ns, limit 5 ns).
### The bitline clamp broke two decks
- Seen: with the clamps in the colios, the model bench stopped on "cbl: the one line did not
  fall 0.94 V" at every corner, and the distinct-words column deck stopped on 'timestep too
  small' at 241.6 ns in an address latch at tt (signoff run of the working tree with the
  clamp's schematic).
- Cause: the model's bitline-charge deck sinks 20 uA from a floating line, which the armed
  clamp holds near VDD - Vtn; the column deck ran at a 0.5 ns step ceiling, where the other
  column decks had already stopped the same way.
- Fix: the charge deck holds the clamp off (WEQ high), so the sink sees the line's capacitance,
  the clamp's junctions included; the distinct column deck runs at a 0.2 ns ceiling, as the
  other column decks do. Both then ran at tt (model rows met, 0 bit errors).

## Control: row decoder, sense-enable delay, timing, input latches
Figures are schematic, from `signoff sim signoff/voust.toml timing_check --corner C` unless a note
says "design run" (a smaller deck of timing and rowdec alone, not kept).

### CLK rise to WLEN over budget at the slow runs
- Seen: the first-cut timing gave 0.29 ns at tt and 0.41 ns at fs_hot in a design run; the budget is
  0.3 ns at the slowest runs (ss_cold, fs_hot).
- Cause: six stages from CLK to WLEN (NAND2, NAND2, two inverters to PCH_N, NAND2, inverter), with
  PCH_N's ~200 fF in the middle of the path: the word lines wait for the real PCH_N edge.
- Fix: PCH_N = not (ACC_N and DET) drives PCH_N directly (40 um PMOS), and WLEN's NAND takes PCH_N,
  CLK and CEQ; every gate skewed toward its critical edge. Four stages: 0.27 ns at ss_cold, 0.22 ns
  at fs_hot, PCH_N still 0.06 to 0.12 ns ahead of WLEN at every corner.

### CLK fall to PCH_N fall too long for the precharge
- Seen: 1.4 ns at tt with the first cut (PCH_N 50% at 11.45 ns after CLK's fall at ~10.05 ns), 1.3
  to 2.5 ns at ss_cold in design runs of early resizings. The clock-low half is 5 ns, of which 3 ns
  are the precharge and 1 ns is slack, so the precharge must start within 1 ns of CLK fall.
- Cause: the replica detector (0.15/1 um PMOS and two minimum inverters, for margin) made an R1 gap
  of 0.73 ns at tt and 1.05 ns at fs_hot (design run); WLEN's fall went through ACC_N and an
  inverter; the word-line driver NMOS was 2 um.
- Fix: one detector inverter (2 um NMOS, 1 um PMOS) with a heavier replica line (176 gates) for the
  margin instead; CLK and CEQ in the WLEN gate (two stages from CLK fall to WLEN fall); driver NMOS
  4 um in rowdec and in the replica. Now 0.89 ns at ss_cold, 0.76 ns at fs_hot; R1 gap 70 ps at
  ff_hot (smallest), 180 ps at ss_cold.

### DET pulled 0.4 V above VDD
- Seen: the detector output DET reached 1.72 V at ff_hot (VDD 1.32 V) as an access started.
- Cause: DET was at the top of PCH_N's NMOS stack; that NMOS is on with its channel tied to PCH_N
  when PCH_N rises, and DET is held only by the detector's 1 um PMOS.
- Fix: DET at the bottom of the stack, ACC_N at the top. DET now peaks 27 mV above VDD.

### Operating point failed at ss_cold
- Seen: timing_check at ss_cold stopped at t = 0 (gmin and source stepping failed, node voltages
  NaN). Timing and rowdec alone, and ctrl alone, converged.
- Cause: the loop PCH_N -> ctrl's latch resets -> CEQ -> timing -> PCH_N at -40 C.
- Fix: .nodeset of the one consistent reset state (PCH_N, CEQ, WLEN and the replica low, DET high) in
  the bench; the circuit is unchanged.

### First-cut bench read wrong vectors
- Seen: the first-cut timing_check logged "k.c15: no such variable" and reset_other_wl_max_mv =
  1200 mV.
- Cause: ngspice did not expand `v(xl$k.c15)` (it reads the dot as part of the variable name), so the
  word-line maximum and the far-end decode check did not run; and the reset window (56 to 76 ns) took
  in the next cycle's CLK rise, a legitimate access of word 7.
- Fix: each word-line load has a port FAR (nodes WF0..WF15); windows end before the next CLK rise;
  every figure is preset, checked and printed only when its events were found.

### Bench over its 1 minute budget
- Seen: 1 min 54 s at tt.
- Cause: a 10 ps step ceiling from `.tran 10p`, 256 word-line load devices, buffers on every input.
- Fix: word-line loads in two sections (32 devices), inputs other than CLK through 1 kohm, step
  ceiling 250 ps (figures unchanged to 0.5 ps at ss_cold). Now 39 to 54 s a corner.

### Design benches with loads of earlier cell sizes
- Seen: timing_check loaded its word lines with 0.35 um gates, not the cell's 0.15 um access
  device, and its column loads came from earlier periphery sizes.
- Fix: the loads follow the cells as they are now (access gates 0.15 um; PCH_N 1 and 0.5 um, WEN
  2 um, SAE tail 6 um, DQ 3.5 um).

### Read word line at 50% 0.308 ns after WLEN at ss_cold, -40 C
- Seen: the 0.3 ns budget of WLEN to the word line's 50% at column 15 is missed by a read line
  (signoff sim read ss_cold); a write line takes 0.279 ns (timing_check ss_cold).
- Cause: a read line is charged by its row's read source, not switched to VDD.
- Not changed: the read line's own budget, WLEN to 90% of its level within 1 ns, holds with
  0.42 ns at worst, and the read's time is counted from the line's 50% on.

## CI cost and the measurement tests

### CI over its budget: 203 CPU-minutes, one march run of 19 to 25 min
- Seen: the clean-clone CI of 1fec58d took 2441 s and 203 CPU-minutes; march five runs of 19 to
  25 min, split 40 runs of about 50 s, offset 200 runs of about 6 s, distinct one run of 17.5 min.
- Cause: the march ran all 71 cycles on the 2 000-device reduced macro, and an access costs about
  21 s there whatever the clock or the step ceiling; distinct likewise on four whole columns.
- Fix: the march is now three decks run at once by one command bench (benches/run_decks.py) on the
  cells that signoff gives: the critical row (cells/critrow.spice, all sixteen colios, eight
  accesses of word 15) and the critical column in two halves (cells/marchcol.spice, one colio,
  the other columns as their gate loads). Distinct: four bit-index patterns on the critical row,
  the sixteen distinct words on columns 12 to 15 (cells/distcol.spice). Offset: a 60 mV bracket
  and 10 halvings (12 transients a sample, 14 before).
- CPU at tt, schematic (signoff sim march tt, distinct tt, before the column was split in two):
  march 12.5 CPU-minutes (row deck about 2 min, column deck 10.4 min) against 15.6 to 19.5 min
  a run before; distinct 11.2 CPU-minutes against 17.5.
- Then, with the drawn cells extracted (each figure from a clean-clone `.ci/run`):
  1. the split decks above: 165 CPU-minutes, 1783 s wall (CI run of dd92486);
  2. KLU in the macro, read and split decks (13% less CPU on split), a 0.5 ns step ceiling in the
     march decks (15% less on the critical-row deck at tt, CLK to Q within 1 ps), 50 ps in split
     (17% less, split 3.6 mV higher at 505 mV), 8 halvings in offset (0.47 mV bracket):
     154 CPU-minutes, 1625 s wall (CI run of 619ff8f);
  3. the split benches' decks one after the other on the core that signoff gives them (three
     decks at once had put 15 ngspice runs on 8 cores), a 9-point charge scan in qcrit (2.4%
     bracket), a 50 ps step ceiling in offset (7% less, offsets within 0.02 mV): 133
     CPU-minutes, 1589 s wall (CI run of e604ca2).
- Not fixed: the CI does not reach its 100 CPU-minute aim. In the CI run of e604ca2 (run times of
  its one-core runs) the march took 53 CPU-minutes (10.5 a corner, 11.2 at most), split 31 (40
  runs of two reads on the critical column with all sixteen colios), offset 15, distinct 10.5,
  read 10.

### CI over its budget again with the model, the logic and the routed netlist
- Seen: the clean-clone CI of commit 17aa95e took 171 CPU-minutes and 2098 s wall (SIGNOFF OPEN
  with only listed rows, every fault caught). By the run folders' times: march 44 minutes, split
  34, model 17 and its planted fault another 15 (a model run at each corner, two at a time, so
  9.4 min of wall), offset 15, read 12.5, distinct 7.5 (its row is the last that signoff starts,
  at 15 min, so it ended the spec phase at 22.5 min).
- Fixes (measured on single runs before the next CI):
  - the reduced march and distinct decks at a relative tolerance of 1e-3 (was 3e-4): the
    column march at tt 214 s against 360 s, every bit right at all five corners, CLK to Q moved
    by 30 ps at most (ss_cold); the whole macro keeps 3e-4, where 1e-3 stopped on 'timestep too
    small';
  - the critical column's other fifteen columns keep their cell and precharge, and their write
    drivers and sense amplifiers become the gate loads on the controls and DQ that the column
    march already uses: 1488 devices against 2383, the read bench at tt 47 s a run against 75 s,
    access 1.083 against 1.102 ns at 125 C and 0.895 against 0.914 ns at -40 C;
  - the offset search bisects from 0 mV and tries an end of its range only if it never moved it,
    and halves 6 times (1.9 mV bracket, which adds 0.5 mV in quadrature to a 10 mV sigma): 6
    transients a sample against 8 (10 before 17aa95e);
  - distinct runs its two decks at once. Running the tile's sign-off beside the macro's was tried
    and dropped: in the CI run of commit 92ea081 it slowed the macro's first runs (the march by
    15%).
- Result: the CI run of e792068 took 29 min 10 s and 144 CPU-minutes (model_decision then
  missed, fixed in 92ea081); 92ea081 took 1786 s and 153 CPU-minutes with the tile beside;
  e30b15b, the tile after the macro again, 1834 s (30.6 min) and 149 CPU-minutes. The budget of
  30 min wall and 150 CPU-minutes was missed by 34 s in that run. What
  is left to cut: distinct, whose row signoff starts last (at about 14 min), is the end of the
  spec phase, and the planted model fault reruns the model at five corners, two at a time (about
  7 min of wall). The flow also ran twice in each of these runs, for the check of the generated
  files and again for the sign-off (about 1 min of wall); `make flow` now keeps a stamp so that
  both share one run: the CI run of 1fcf2eb took 1531 s and 131 CPU-minutes, within the budget.

### CI over its budget with the read assist
- Seen: the CI run of 886bbab on a clean clone took 163 CPU-minutes and 1739 s wall (SIGNOFF OPEN
  for voust, tile PASS), against 131 and 1531 s before the read assist. By the run folders'
  times: march 45 min, split 21, model 13 and its planted fault 13, upset 13, offset 10, wordline
  8, distinct 7.5 (two decks at once), read 7.
- Cause: the new benches and rows (upset on the real periphery at eleven strike times, wordline at
  every corner and both temperatures, static_read, the upset model's judged runs and its planted
  slip), and reads that last up to 3.3 ns from the word line to SAE instead of about 1 ns.
- Cuts made: the upset bench's cost (note above), the wordline bench's other columns as their
  gate loads (108 against 191 s of CPU at ss_cold for its two runs), the split's transient stopped
  at sense enable.
- Then the planted read-clamp fault, which reruns the upset bench at five corners and two
  temperatures, added 21.6 CPU-minutes (its faulted runs take 2 to 2.5 min, against about 1.4
  for the bench's own). Further cuts, each measured on single runs before the next CI:
  - the critical column's levels (critcol for read, split, hold_check and the model's column;
    marchcol for the column march) keep only column 15's data latch in ctrl, the fifteen others
    as their gates on the clock and clear nets (tools/gen_levels.py): a column march deck at tt
    153 against 251 s, read 30 to 35% less, read access within 0.4 ps. At a 0.5 ns step ceiling
    the column deck then stopped on 'timestep too small' in an address latch at sf_cold (and
    distcol at tt), so the column decks take the 0.2 ns ceiling of the row decks (every corner
    right, CLK to Q within 36 ps of before) and distcol keeps the whole ctrl;
  - the planted SAE fault aimed at the own row read_split on the read bench (ten runs of about
    half a minute) instead of model_split (five model runs of about 3 minutes);
  - the split deck at reltol 1e-3: 18% less CPU, the split within 0.24 mV.
  - Tried and dropped: a 0.1 ns step ceiling in the upset bench (73 against 76 s, no gain); the
    upset measurement loop, which took 8.3 s of CPU replayed on a saved waveform file (the
    deck's parse included), not the 25 s noted above.
- Result: the CI run of c2b6133 took 155 CPU-minutes and 1968 s wall. Not fixed (signoff/pending
  budget-ci): the faults phase runs each fault's reruns two at a time, so the read-clamp fault's
  ten upset runs take 682 s of wall after the spec phase's 1157 s.

### CI further over its budget with the column probe and the bitline clamps
- Seen: the CI run of 85a12b3 on a clean clone took 3354 s wall and 209 CPU-minutes, the CI run
  of 1725051 (start values rewritten) 2975 s and 212, against 1968 s and 155 for c2b6133 on an
  earlier machine. One run at a time on this machine: upset at ss_cold, -40 C took 138 s of CPU
  against 91 s for 9a2057b, the march at tt 535 against 517 s.
- Cause: each upset run now solves a probe run before its main run, and each of its 144 cases
  carries a clamp (576 devices); the planted read-clamp fault reruns that bench ten times. In
  85a12b3 both operating points of an upset run also fell back on dynamic gmin stepping at tt,
  -40 C and ss_cold, 125 C (125 to 153 s each), for want of start values of the new nodes.
- Fixes: start values rewritten (make nodesets): no gmin stepping at any corner, the probe run
  17 to 24 s; the probe run's steps at 100 ps on its straight ramps: 7.5 to 8.7 s, the loads
  within 0.05% (design runs at ss_cold and ff_hot, -40 C).
- Not fixed (signoff/pending budget-ci): the read-clamp fault on a short row of its own, which
  the design review plans (R31, R40), would save most of its ten upset runs.

### The known-answer test of the upset measurement found every case unrecovered
- Seen: the measurement lines of benches/upset.sp, moved to benches/upset_measure.inc and read
  by the test deck through .include, judged all 24 ideal cases unrecovered; the real bench,
  through signoff, recovered them.
- Cause: ngspice reads a .control block inside an included file differently (the echo kept its
  quotes, and `if $odd[$k] = $s` was false with both sides 1). signoff pastes included files
  into the deck that it runs, so the bench was not affected.
- Fix: the tests paste the include into their decks as signoff does.

### Column march deck near the 12-minute cap for one run
- Seen: the critical-column deck took 10.4 min at tt (signoff sim march tt); the slow corner
  takes longer.
- Fix: its two halves (checkerboard with the resets, inverse with the write-then-read) run as
  two decks at once, each from power-up.

## Layout: the leaf cells and the tile

Checked with `signoff run signoff/tile.toml --only drc,lvs` (the kit's KLayout deck, Magic and
netgen) while drawing; the figures are extracted (capacitance only).

### Pull-ups extracted as bipolar devices
- Seen: LVS of the first bitcell found pnpMPA devices where the pull-ups are.
- Cause: Magic's ntap type emits nBuLay over the whole n-well.
- Fix: the taps are drawn as nsd/nsc in the n-well and psd/psc in the substrate.

### Small implant areas and holes
- Seen: pSD.k on the bitcell's substrate tap (under 0.25 um2) and pSD.l in the sense amplifier
  (a 0.19 um2 hole enclosed by pSD between the output, latch and reset PMOS).
- Fix: a 0.7 x 0.3 um tap; the output columns moved 0.16 um outward (the cell is 10.0 um wide,
  not 9.8).

### A pull-down tied to ground only through the substrate
- Seen: LVS refused a bitcell pull-down whose source reached VSS only through the substrate tap.
- Fix: a metal4 strap joins the cell's two ground rails through the taps.

### Via cuts merged when Magic reads GDS
- Seen: with same-layer vias at minimum spacing, I5 and I6 shorted in the bitcell, and BLN0 and
  BLN1 in a trial tile, with DRC clean.
- Cause: Magic's GDS reader merges via cuts 0.22 um apart into one contact.
- Fix: same-layer vias at least 0.45 um apart, bitlines 0.215 um in from the cell edge.

### Stacked periphery cells and the tile's jogs
- Seen: precharge on the write driver put PCH_N 0.15 um from the driver's VSS rail (M1.b,
  M1.e); the tile's first bitline jogs failed the via2 end-cap rules (M3.c1, V2.c1); and the
  tile's LVS split BL0 and BLN0, because nothing joined the sense amplifier's bitlines to the
  write driver's across the 1 um gap.
- Fix: precharge's PCH_N line and what lies above it moved up 0.06 um; metal2 and metal3 run
  0.15 um past every jog via; metal2 across the gap.

### Hold recovery slower on the drawn cell
- Seen: the slowest hold recovery rose from 3.31 ns (schematic, ss_cold, 125 C) to 4.88 ns on
  the extracted cell (signoff sim upset ss_cold), against the 5 ns of upset_hold; at tt, 125 C
  from 2.77 to 3.89 ns.
- Cause: the drawn nodes carry their wiring and shared-diffusion capacitance, and recovery from
  a 0-to-1 strike goes through the long pull-downs.
- First kept: the row was met at every corner with 2.4% to spare. The clamped read then took the
  read strikes past 5 ns (next note), and the pull-downs were shortened to 1.8 um.

## The model

### Model split 36% below the column's (DC cell current)
- Seen: with the cell's read current taken from DC sweeps of I(V_WL, V_BL), the model's split at
  sense enable was 379 mV against the extracted column's 593 mV at tt (`signoff sim
  signoff/voust.toml model --corner tt`), and a single cell on 37 fF in a transient gave 580 mV.
- Cause: the three 0 nodes carry 17 fF (gate and diffusion of the devices they drive) behind
  weak pull-downs, so they take about 1 ns to rise to their read level of 0.49 V; until then the
  access devices see a lower source and conduct up to 25% more than in DC.
- Fix: the model holds the 0 nodes at swept levels in the DC runs, takes the line's current and
  the nodes' net charging current against node, word line and bitline voltage, and integrates
  the node with its capacitance from an .ac run. The split then agrees within 5.6% at tt and
  0.3% at ss_cold.

### Model on the clamped read word line
- Seen: the model took the word line's 50% at VDD/2, near the top of a 0.61 V line, and its cell
  spread came from reads at VDD (2%).
- Fix: 50% of the line's own level (its highest point from CLK rise to SAE), cell tables at 26
  word-line levels (25 mV apart from 0.35 to 0.8 V), and the 40 cells read on the periphery run's
  own word line from its 50% to SAE: 6.6 to 13.5% spread (signoff sim model, every corner).

### Cell current sigma of 118% at fs_hot
- Seen: the model's read-error probability at fs_hot was 10^-1.07 against 10^-347 at ss_cold:
  40 mismatched cells read in DC (word line held high, both lines at VDDA) gave a mean of 5 uA
  and a sigma of 118% (CI trial run before commit 17aa95e).
- Cause: held in a read for good, mismatched cells flip at fs_hot, so the DC current of a
  flipped cell entered the spread.
- Fix: each of the 40 cells reads onto its own 40 fF line for 0.8 ns, about a word line's time
  before SAE, and the spread of the charge drawn is the current's: 2.1% at fs_hot. With the word
  line kept up for 2.5 ns, the longest a read holds it, none of 240 mismatched cells flipped at
  fs_hot (design review N9).

### Model decision 12.7% off once the column's other columns became loads
- Seen: in the CI run of commit e792068, model_decision missed at ss_cold (12.65%) and sf_cold
  (10.4%): the critical column now hung the other columns' amplifiers on SAE as gate loads,
  while the model's periphery block still drove sixteen whole amplifiers, so the two SAE edges
  differed.
- Fix: the periphery block runs on cells/critper.spice, which gen_levels writes from the same
  row and load lines as the critical column (without ctrl and column 15's other cells): 2.3% at
  ss_cold and 2.0% at sf_cold (signoff sim model).

### Noise estimate of 35 mV at the latch's balance point
- Seen: .noise with SAE high and equal inputs gave an input-referred 35 mV over the decision
  window, more than four times the offset sigma.
- Cause: at the DC balance point the regenerating pair's loop gain is above one, so the small
  DC gain from the inputs divides the latch's own noise into a large input figure that says
  nothing about a decision.
- Fix: .noise in the integrating phase, with SA and SB held at VDD, where the input pair
  discharges XA and XB into a stable load: 0.95 mV at tt. It stays an estimate, since ngspice
  has no periodic noise.

### A nominal read cannot see sense enable before the split (before the read assist)
- Seen: with saedelay one stage short (inverting, the planted fault saedelay_stage) SAE rises
  with the word line, and the read bench still reads both values right at tt, access 0.28 ns:
  without mismatch the amplifier has no offset, so a split of a few millivolts decides right.
- First attempt: the model refused a split outside its decision table, so the model bench
  stopped; the sign-off counts a fault as caught only when its row goes from met to missed, and
  a bench that stops gives no figure (CI trial before commit 17aa95e).
- Fix: below its measured splits the decision follows the latch's log law with the slope of the
  two lowest points, and the column deck accepts SAE before the word line's 50%. With the fault
  the model gives 0.36 ns against the column's 0.28 ns at tt (model_access 36%).

## The control logic and its flow

### Synthesis folded the latch clear into D
- Seen: through the slang frontend, synthesis gave 22 sg13g2_dlhq_1 with the clear as an AND on D
  and the enable, a race that the hand netlist did not have.
- Fix: the default frontend and a latch map of our own (flow/cells_latch.v) keep the clear as
  RESET_B of sg13g2_dllrq_1; flow/run_flow.py fails if a latch of the synthesised or routed
  netlist has no driven RESET_B.

### Power grid and core origin errors in the stock flow
- Seen: PDN-0185 at 30% utilisation (the core too narrow for the platform's TopMetal straps) and
  IFP-0028 (the core's lower edge off the row grid).
- Fix: explicit die and core areas of about 80 um on the site and row grid, lower core edge at
  y = 18.90 um.

### The detailed router's report is empty when it is clean
- Seen: 5_route_drc.rpt is empty after a clean route, so a rule that an empty report fails
  would fail every clean route.
- Fix: run_flow.py counts the report's violations and requires the count to equal the router's
  last logged count; a missing report or count fails.

### OpenSTA gives every borrowing latch zero setup slack
- Fix: for a latch that borrows, the setup figure is its remaining borrow (the margin to its
  closing edge), and the path it passes on is checked at the output; the figure is checked
  against OpenSTA's own worst setup and hold.

### The routed netlist had no kit cells in the benches
- Seen: `unknown subckt ... sg13g2_dllrq_1` in every macro deck once ctrl came from a netlist
  given to the sign-off by `netlist =`, which it includes as it is, without the kit cells it
  adds to schematics; and the full run still asked for ctrl's schematic in cells/ for the read
  row.
- Fix: tools/gen_ctrl.py writes the routed netlist as cells/ctrl.spice, ctrl's schematic, which
  is committed with its generator; CI runs the flow and the generator before it compares the
  generated files with the committed ones.

### Start values of nodes that no longer exist stop ngspice
- Seen: `.nodeset syntax error` on the old ctrl's inner nodes after the routed netlist came in.
- Fix: the start-value files were emptied and rewritten by `make nodesets` from the routed
  netlist's runs; they must be rewritten after any change to the names of inner nodes.

### A testbench that never reaches $finish
- Seen: with $finish removed, vvp ran on, since the clock never stops.
- Fix: each Icarus bench ends itself after a fixed simulated time (100 us and 10 us) without
  printing its figure, so tb/run_logic.py fails it. A zero-delay loop would still hang, since
  no wall-clock limit is set.

## Measurements found wrong by their known-answer tests
- fight: a contended node at or above VDDA was counted as no contended node, and the worst
  started at 0, so an all-negative worst printed 0. Fixed by counting nodes and cases apart.
- read: only the gap between edges was checked, so a read 5.5 ns late still printed access_ns.
  Each event must now lie within 5 ns of its CLK rise.
- timing_check: a selected word line that reached 90% only at its driver passed decode_errors.
  It must now reach 90% at both ends.
- colio_check: the DOUT crossing count came out as 2 - 2.2e-16, so a right sequence counted as an
  error (now rounded); edge figures were printed with their edge missing; a line that restored
  and then sagged kept its restore time; a driven line already low before WEN was not refused.
All are fixed in the measurement includes; the figures at tt did not change.

### Port buffers made the routed logic half as large again
- Seen: the first route had 79 cells against 24 synthesised: 45 port buffers, the clock tree
  and a hold buffer, 676 transistors against the hand netlist's 460, about 20% more devices in
  the column march decks, whose CPU time grows with them.
- Fix: DONT_BUFFER_PORTS, since the inputs come from the macro's pins and the outputs drive the
  timing block and decoder close by: 34 cells, setup slack 0.389 ns and hold slack 0.183 ns at
  the worse corner.
