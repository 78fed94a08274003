Voust design review
===================

The plan was read against the specification before design (R1 to R10), read a second time
(S1 to S3), the first transistor-level cut was read with its runs (R11 to R19), and the drawn
core, the model and the logic were read with the plan of the read assist (R20 to R28). Later
findings from building the parts follow (N1 onwards). Severity: high means a stored word or a
read can be wrong or a row cannot be judged; medium means a budget or a row is missed; low
means documents or style. Figures are schematic unless the entry says extracted, and each
names its run. "CI run of X" is ``.ci/run`` on a clean clone of commit X; "signoff sim B C"
is ``signoff sim signoff/voust.toml B --corner C``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - The input latches reopen while a word line is still high: WLEN and the word line fall
       0.3 to 0.6 ns after CLK, so new D, WE or A reach the array during the old access.
     - high
     - The latches open only while CLK and PCH_N are both low; PCH_N falls only once the
       word-line replica is low; WE, A and D clear on RST_N only while PCH_N is low.
     - march changes A, D and WE at CLK fall, every corner: 0 bit errors (CI run of 735a5e7);
       timing_check r1_gap_ns 0.110 ns tt, 0.183 ns ss_cold.
   * - R2
     - Sense enable pulses at the end of a write followed by a read, so Q changes outside a
       read and a write-then-read can pass with no real read.
     - high
     - SAE = WLEN and saedelay(WLEN) and not WEQ.
     - march: write-then-read of word 15 with the other value in Q and
       q_transitions_outside_reads = 0, every corner (CI run of 735a5e7); timing_check
       sae_write_max_mv 0.76 mV tt.
   * - R3
     - The model's access time counts the decoder delay that the measurement excludes
       (20 to 45% error), and its linear split passes the rail.
     - medium
     - t_access = t(WLEN to SAE) - t(WLEN to word line 50%) + t_SA(split) + t_SR; split
       integrated on C_BL and clipped at VDDA.
     - model bench and its pytest: not built yet (signoff/pending: model).
   * - R4
     - The cell's sizing rule was impossible: a contended node cannot sit below Vtn and above
       VDD - abs(Vtp) at once, and NMOS-dominant stages leave a 0-to-1 strike stuck.
     - high
     - Every stage PMOS-dominant: pull-up 0.3/0.13 um, pull-down 0.15/1.8 um (2.5 um before
       R21), access 0.15/0.13 um.
     - fight, extracted cell with 1.8 um pull-downs: worst contended excursion 64.6 / 59.7 mV
       against abs(Vtp) 382 / 440 mV at fs_hot / sf_cold, margins 317 / 380 mV (signoff sim
       fight); at the crossings the margin is at least 197 mV (ff, 125 C with the slow
       resistor and capacitor, runs/crossings.md).
   * - R5
     - The upset bench could pass a cell that never recovered (5 ns window, first crossing,
       no check that the word holds).
     - high
     - 10 ns window, last entry into the 10% band, all six nodes at their rails, figure only
       when every case recovered, failed cases named.
     - tests/test_bench_measures.py (known-answer upset cases); the planted cell fault is
       still to come (signoff/pending: fault-upset).
   * - R6
     - Three claimed pairs cannot recover under 200 ps tails: <I1,I3>, <I1,I5> (stored 1),
       <I2,I4> (stored 0).
     - medium
     - dnu names each failed pair; qcrit reports each pair; the layout spaces the pairs.
     - dnu and qcrit every corner (CI run of 735a5e7): all eight pairs fail at 100 fC, 41 to
       78 fC pair critical charge; stretch row, prints unmet.
   * - R7
     - CI did not close: about 530 core-minutes against 240.
     - medium
     - Per-bench budgets, reduced macros, start values for the operating points.
     - superseded by R11.
   * - R8
     - Precharge and access budgets were set at the wrong corner; the slowest PMOS runs are
       fs_hot and ss at 125 C.
     - medium
     - Budgets at those runs, with 1 ns of slack in the clock-low half.
     - colio_check precharge_restore_ns 0.53 ns fs_hot, 0.59 ns ss 125 C; march at fs_hot 0
       errors (CI run of 735a5e7).
   * - R9
     - Word-line capacitance understated (50 fF against 100 to 130 fF).
     - medium
     - Drivers sized for 110 fF; benches load each word line with its cells.
     - read wlen_to_wl_ns 0.10 ns tt, 0.16 ns ss_cold (CI run of 735a5e7).
   * - R10
     - Q unknown after reset: the output latch was not on RST_N.
     - high
     - RST_N clears the sense amplifier's output latch.
     - march: reset_q_errors = 0 after power-up and after both mid-access resets, every
       corner (CI run of 735a5e7).
   * - S1
     - A strike early in a read: with the word line up and the bitlines floating, a struck
       1 node's neighbour is pulled up through its own access device.
     - high
     - The read assist (R20 to R28): a read's word line is clamped at the access device's own
       Vgs, so the unheld 0 node is lifted by a few uA; three sizing attempts before it are in
       doc/failures.md.
     - upset_single_node met at every corner and both temperatures on the column's own bitline
       load with the bitline clamp (N16): 3.75 ns worst (CI run of 1725051).
   * - S2
     - A reset in the middle of an access clears the address latches while a word line is
       up, so word line 0 opens onto the accessed word's bitlines.
     - high
     - CE clears at once; WE, A and D clear only while PCH_N is low.
     - march: resets in the middle of a read and of a write of word 15 (data the complement
       of word 0), then words 0 and 15 read back, every corner.
   * - S3
     - A checkerboard cannot see aliased addresses or crossed data bits of equal parity.
     - high
     - Sixteen distinct words in columns 12 to 15 and four bit-index patterns in word 15.
     - distinct (row function_distinct_words): 0 of 148 bits wrong at tt (signoff sim
       distinct tt, this issue's split decks).
   * - R11
     - CI cost does not fit its machines: 203 CPU-minutes and 41 min wall, one march run of
       19 to 25 min.
     - medium
     - The march split into a critical-row deck (sixteen columns, eight accesses) and two
       critical-column decks (one column's periphery, the march's two halves), run at once
       by one command bench that sums their figures (benches/run_decks.py); distinct split
       the same way; offset from a 60 mV bracket with two halvings fewer. CPU before and
       after in doc/failures.md.
     - .ci/run prints its CPU and wall time: 133 CPU-minutes and 1589 s wall in the CI
       run of e604ca2, against 203 and 2441 s for the first cut.
   * - R12
     - The hold strikes gate nothing while upset_single_node is open.
     - medium
     - recovery_hold_ns over the twelve hold cases; own row upset_hold (5 ns, every corner,
       -40 and 125 C), now on a short bench of its own (upset_hold) so that its planted fault
       reruns 12 cells, not the 144 of the upset bench.
     - upset_hold met at every corner: 3.58 ns worst (ss_cold, 125 C, CI run of 1725051); the
       planted fault bitcell_node_labels fails it.
   * - R13
     - Sense-amplifier kickback on floating bitlines, which the offset bench (lines held
       through 5 kohm) did not see.
     - medium
     - colio_check prints the split 50 ps after SAE 50% and the read cell's lowest 1 node; the
       offset bench floats its lines from 150 ps before sense enable. No circuit change was
       needed: the split holds and the 1 nodes stay far above VDD - abs(Vtp).
     - colio_check at a 150 mV split, schematic: ss_cold 150.4 mV at SAE, 152.6 / 149.3 mV
       50 ps later, lowest 1 node 1045 mV (VDD 1.08 V); ff_hot 147.2 mV, 197.2 / 197.9 mV,
       1294 mV (VDD 1.32 V). Extracted, ss_cold -40 C: 150.2 mV, 170.4 / 158.6 mV, 1032 mV.
       Decisions correct in every run (signoff sim colio_check ss_cold, ff_hot).
   * - R14
     - Two review documents.
     - low
     - This one table.
     - reading.
   * - R15
     - Comments against the house style: files open with summaries and cost stories.
     - low
     - Cells begin with their subcircuit line, with short reasons beside devices; history in
       doc/failures.md.
     - reading.
   * - R16
     - The read strikes are judged on a typed word line at one strike time.
     - medium
     - The upset bench (benches/gen_upset.py) strikes on rows driven by rowdec's row driver with
       wlbias and timing (SAE, read-done latch and PCH_N as in the macro), in a read of word 15
       that follows a write of word 1 with WE and the address moved at the setup time, at eleven
       strike times 0.5 ns apart from 0.5 ns before CLK rises to 0.5 ns before it falls.
     - upset at every corner, -40 and 125 C: all 144 cases recover, 3.75 ns worst (ss_cold,
       125 C, CI run of 1725051). Planted fault rowdec_read_clamp (the clamp's enable on the
       row's select, a read word line at VDD as in the first cut): see N15.
   * - R17
     - The model's upset table, keyed by node and value from hold strikes, predicts that every
       read strike recovers.
     - medium
     - Table keyed by node, value and phase, bisected on the row's own test from the bench's own
       100 fC run; replaced after R20 by a charge balance.
     - superseded by R20.
   * - R18
     - model_access cannot see a wrong split: t_SA moves as the log of the split.
     - medium
     - Own rows model_split and model_decision (within 10% of the column, split at the last
       point before SAE moves, SAE 50% to Q 50%), each read, every corner.
     - model_split, model_decision; model_split_sees_cbl: the same model with its bitline
       capacitance doubled misses model_split by 48 to 52%, every corner (CI run of 92ea081).
   * - R19
     - The march would run a logic netlist that the flow never times.
     - medium
     - The macro decks simulate the routed netlist (6_final, 34 cells against 24 synthesised,
       through the kit cells' SPICE); a short bench changes inputs at the 0.5 ns hold time.
     - function at every corner on the routed netlist; input_hold at ss_cold and ff_hot; the
       flow bench fails if its netlist differs from the one the benches simulate.
   * - N1
     - A .control block read through .include is parsed differently by ngspice (quotes kept,
       so a shell variable compares false): the known-answer upset test found every case
       unrecovered.
     - medium
     - signoff pastes included files into the deck it runs; the tests paste the measurement
       include the same way, so they test what the bench runs.
     - tests/test_bench_measures.py.
   * - N2
     - The critical-column march deck alone took 10.4 min at tt (12.5 CPU-minutes), near the
       12-minute cap for one run, which the slow corner would pass.
     - medium
     - The column march runs as two halves at once, each from power-up.
     - signoff sim march tt; CI run.
   * - N3
     - Hold recovery slows on the drawn cell: 3.31 ns schematic against 4.88 ns extracted at
       ss_cold, 125 C, 2.4% inside the 5 ns row.
     - medium
     - Pull-downs shortened to 1.8 um and redrawn (R21).
     - upset_hold 3.58 ns, upset 3.75 ns at ss_cold, 125 C (CI run of 1725051).
   * - N4
     - With the cell drawn, a slip in cells/bitcell.spice no longer reaches any simulation:
       every bench simulates the extracted layout, so upset_hold cannot see a PMOS gate on the
       wrong node in the schematic.
     - medium
     - LVS holds the schematic to the drawing (planted fault bitcell_pmos_gate, caught by
       lvs:bitcell in tile.toml); upset_hold is aimed at a slip in the drawn cell, its
       storage-node labels exchanged (bitcell_node_labels), which LVS does not see.
     - signoff run signoff/tile.toml and signoff/voust.toml, faults.
   * - N5
     - Magic merges via cuts 0.22 um apart when it reads GDS, so a DRC-clean layout shorted I5
       to I6 and, in a trial tile, BLN0 to BLN1.
     - high
     - Same-layer vias at least 0.45 um apart; bitlines 0.215 um inside the cell edge.
     - LVS of the bitcell and the tile (tile.toml).
   * - N6
     - The model's split from a DC cell current was 36% below the column's at tt (379 against
       593 mV): the cell's 0 nodes carry 17 fF behind weak pull-downs and rise over about 1 ns.
     - high
     - The cell enters the model with its 0-node voltage as a state: line and node currents
       from DC sweeps with the nodes held, node capacitance from .ac.
     - model_split: 4.2% at tt, 1.3% at ss_cold, 7.4% at worst (fs_hot), CI run of 92ea081.
   * - N7
     - A read with sense enable before any split still reads right on nominal devices, so
       read_access cannot catch it, and a row can only be failed by a figure, not by a bench that
       stops.
     - medium
     - The model's decision follows the latch's log law below its measured splits, and the
       column's edges may come in any order a real read gives; the circuit fault is aimed at the
       model. With the replica column the old slip (saedelay's last stage skipped) raises SAE
       before the word line and the column reads a 0 as a 1, so the fault is now SAE's gate on
       the write replica word line (sae_replica_input), which reads right with a few millivolts.
       The read bench prints the split at SAE 50% of its nominal reads, and the own row
       read_split holds it at 150 mV at every corner and temperature; the fault is aimed there,
       where its rerun costs the read bench's ten short runs rather than the model's five.
     - fault sae_replica_input: read_split misses at every corner and temperature, 5 to 44 mV
       (signoff sim read on a patched copy, and caught so in the CI run of c2b6133); before, aimed
       at model_split, it missed by 24 to 286% (caught in the CI run of 886bbab).
   * - N8
     - RST_N falling 1 ns into a read still lets SAE rise fully (reset_r_sae_max_mv 1216 at tt).
     - low
     - None yet: no row judges it; RST_N clears the output latch, and the logic bench checks
       Q = 0 after a reset in a read on the behavioural macro only.
     - timing_check at tt (design bench, no row).
   * - N9
     - Mismatched cells flip in a DC read at fs_hot (word line held high, both lines at VDDA): in
       the model's first mismatch run the 40 cells averaged 5 uA against 20 uA.
     - low
     - The clamped read word line (R22).
     - own row static_read (R22).
   * - N10
     - The read-done latch could not end a clamped read's word line before CLK fell at ss_cold:
       SAE was WLEN and DLY, so the latch waited for the decision through two slow stages, and
       EN reached WLB through a 2 um PMOS.
     - medium
     - SAE = CLK and CEQ and DLY and not WEQ; RSET is SAE through two small gates; the WLB
       pull-up on EN 6 um.
     - timing_check: the read word line is below 10% 0.92 ns after SAE and 0.23 ns before CLK
       falls at ss_cold; clk_to_wlen 0.299 ns there (budget 0.3).
   * - N11
     - Start values stop a KLU run when a node has no diagonal element (the node between a strike
       source and its ammeter) or no longer exists ("out of memory", the run aborted).
     - medium
     - gen_nodeset --skip leaves out the ammeter nodes; `make nodesets` rewrites every file after
       inner names change.
     - upset with its start values: operating point in 14 iterations against about 190.
   * - N12
     - The upset bench on the real periphery took 5.5 min a run.
     - medium
     - 50 ps step ceiling, start values, relative tolerance 1e-3, the hold cases on their own
       short bench, the final-state check in one expression: about 1.3 min a run.
     - CI time (README).
   * - N13
     - The first wordline bench held a read open with an ideal switch between timing and rowdec.
     - medium
     - A copy of the row driver, selected for the held read, gives the clamp level.
     - wordline: the same clamp level to 0.1 mV at tt.
   * - N14
     - The critical-row march deck stopped on 'timestep too small' in an address latch during a
       read at sf_cold (step ceiling 0.5 ns).
     - high
     - Step ceiling 0.2 ns on the critical-row decks (march and distinct): 0 bit errors at
       sf_cold in a copy of the failed run.
     - function at every corner (CI run of c2b6133; the column decks at 0.2 ns too, after they
       stopped at sf_cold with ctrl's other data latches left out).
   * - N15
     - R16's check that the bench sees a read word line at VDD.
     - medium
     - Planted fault tests/faults/rowdec_read_clamp.patch: the clamp's enable on WN, the select,
       instead of WEQN, so that a selected row reads with its clamp off and its line rises to VDD.
     - upset_single_node fails in every run of the patched copy: 12 (ff_hot) to 28 (ss_cold, 125 C) read strikes
       unrecovered at each corner and temperature, no figure (faults check of the CI run of
       1725051).
   * - N16
     - Read strikes drain a 34 fF column line below ground and flip the cell at 1.08 V, -40 C.
     - high
     - A bitline clamp in each colio, armed in reads.
     - upset met on the column's load (CI run of 1725051).
   * - R20
     - The upset model cannot fail its row: each critical-charge entry starts from the upset
       bench's own 100 fC run.
     - medium
     - The model is the struck node's charge balance with a floating line, from block runs that
       use no strike (DC sweeps with the word line low and at a row driver's clamp level, C(V)
       from .ac), judged against runs of the upset bench's cells and periphery at 40, 100 and
       250 fC (72 cases a corner), on the row's test and on recovery time within 0.2 ns or 10%.
       A planted model slip halves the struck node's capacitance.
     - model_upset: 0 mismatches at ff_hot, 1 to 8 elsewhere (CI run of c2b6133), unmet and on
       signoff/pending with the planted slip, which cannot be shown caught while the row is
       missed; replayed, the slip moves 31 to 72 cases.
   * - R21
     - Hold recovery has 2.4% margin (4.88 ns against 5 at ss_cold, 125 C); a longer read word
       line can pass the row.
     - medium
     - Recovery budget 4 ns; pull-downs 1.8 um (trials on the extracted netlist: 2.0 um 4.16 ns,
       1.7 um 3.61 ns), the cell redrawn at the same pitch.
     - upset 3.75 ns and upset_hold 3.58 ns worst (ss_cold, 125 C, CI run of 1725051). Cost:
       write margin 236 mV, hot leakage 19.1 uA, 7 to 8 of the 8 claimed pairs fail.
   * - R22
     - The cell is not read-stable in DC at fs_hot with the word line at VDD.
     - medium
     - The clamped read word line; own row static_read.
     - static_read: no flip in 1 us of read held open, 16 cells, 40 samples at fs_hot and ff_hot
       (CI run of c2b6133).
   * - R23
     - A word-line driver on a low rail has no drive at slow PMOS.
     - high
     - No low rail: each row's read source is a PMOS copy of wlbias's reference (15/0.13 um) with
       a 12 um select switch, and a clamp of 50 access-device copies (0.15/0.13) enabled by WEQN;
       the write pull-up is a 12 um pair to VDD (cells/wldrv.spice).
     - wordline: WLEN to 90% of the clamp level 0.49 ns worst (ss_cold, -40 C; budget 1 ns; CI run
       of c2b6133).
   * - R24
     - SAE does not follow the clamped read: an inverter chain halves its delay from ss to ff.
     - high
     - A replica column (cells/saedelay.spice): twelve read paths of the cell's access device and
       pull-down on a bitline's load, on a read word line of its own from a copy of the row
       driver; SAE = CLK and CEQ and DLY and not WEQ, so the read-done latch can end the word
       line after SAE while SAE holds the decision.
     - read_split (own row, the read bench's nominal reads): split at SAE 265 to 321 mV at every
       corner and temperature; access 1.33 to 3.58 ns; bitline_split 236 mV minimum over 40
       samples at ss_cold (CI run of 1725051).
   * - R25
     - A shared generator cannot feed back-to-back reads.
     - high
     - Each read's word-line charge comes from VDD through its row's own source; only VBP is
       shared and carries no word-line current.
     - wordline: 20 back-to-back reads, each within 0.6 mV of the clamp level (budget 20 mV).
   * - R26
     - A read right after a write on a switched rail keeps the line near VDD.
     - high
     - No switched rail: write pull-up and read clamp are separate devices of each row, chosen
       by WEQN (latched before WLEN).
     - wordline (a read after a write and a write after a read, WE and the address at the setup
       time: written line 99.9% of VDD at WEN); the upset read follows a write.
   * - R27
     - Mismatch at the window's edges: a weak cell's split and a strong cell's strike edge.
     - medium
     - The clamp is 50 copies of the access device; the level's margins are taken with mismatch.
     - bitline_split (40 samples, ss_cold); design run: the upset bench with 4 mismatch samples at
       ss_cold and fs_hot, -40 C (`signoff sim signoff/voust.toml upset --corner ss_cold,fs_hot
       --at temp=-40 --samples 4`, commit 15bec7a): each fs sample leaves 1 to 3 read strikes on a
       node at 1 unrecovered, one ss_cold sample one; unmet, signoff/pending
       budget-read-strike-mismatch. Design run: the wordline bench with 40 mismatch samples at ss_cold, -40 C
       (`signoff sim signoff/voust.toml wordline --corner ss_cold --samples 40`, commit 886bbab):
       39 ran, one stopped at 133.5 ns on 'timestep too small' in the bench's CEQ buffer; clamp
       level 652 to 676 mV, rise 0.468 to 0.534 ns (budget 1 ns), written line 99.998% of VDD,
       standby 2.0 to 3.1 pA. The read level against the clamp, 0.07 to 19.8 mV, is there the
       difference between two rows' own mismatch (the measured row against its reference copy),
       not a settling error.
   * - R28
     - Cost of the strike-time sweep, and a strike on wlbias's output.
     - medium
     - Strike times 0.5 ns apart (eleven); the hold cases also on a short bench. VBP carries only
       PMOS drains, so a strike raises it and weakens the read sources.
     - design run: 100 fC into VBP 1 ns into each read of the read bench at tt, -40 C: VBP from
       0.548 V to 0.623 V, both reads right, access 2.22 against 2.02 ns; the opposite polarity
       (not collected by the node's junctions) 0.486 V, the word line's peak 678 against 633 mV,
       both reads right (copies of the read deck, commit 886bbab).
