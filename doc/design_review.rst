Voust design review
===================

The plan was read against the specification before design (R1 to R10), read a second time
(S1 to S3), and the first transistor-level cut was read with its runs (R11 to R19). Later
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
     - Every stage PMOS-dominant: pull-up 0.3/0.13 um, pull-down 0.15/2.5 um, access
       0.15/0.13 um.
     - fight: worst contended excursion 51.9 / 46.2 / 44.0 mV against abs(Vtp) 428 / 382 /
       440 mV at tt / fs_hot / sf_cold; at the crossings the margin is at least 218 mV
       (runs/crossings.md).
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
     - The upset bench repeats all twelve strikes early in a read; a read-done latch ends a
       read's word line after sense enable. Still open: strikes on 1 nodes flip the cell at
       every corner (three sizing attempts in doc/failures.md).
     - upset (row upset_single_node, on signoff/pending); the hold set gates as upset_hold.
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
       -40 and 125 C).
     - upset_hold met at every corner on the extracted cell: 4.88 ns worst (ss_cold, 125 C, CI
       run of e604ca2); the planted fault bitcell_node_labels fails it.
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
     - With the read-strike fix: word line, PCH_N and SAE from the real periphery, strike time
       swept 0.1 ns apart.
     - later work (signoff/pending: upset_single_node).
   * - R17
     - The model's upset table, keyed by node and value from hold strikes, predicts that every
       read strike recovers.
     - medium
     - Table keyed by node, value and phase (hold, and read at the upset bench's strike time,
       its only one until R16's sweep), each entry bisected in log steps between 12.5 and
       800 fC on the row's own test (the upset bench's measurement, recovery within 5 ns and
       all six nodes at their rails), starting from the bench's own run at 100 fC.
     - own row model_upset: the model and the upset bench name the same failed cases at 100 fC,
       every corner (0 mismatches; 6 to 12 cases fail, CI run of 92ea081).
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
     - None now: the row is met at every corner; a faster recovery needs shorter pull-downs,
       which the PMOS-dominant rule and the claimed pairs pay for.
     - upset_hold, every corner, both temperatures (CI run of e604ca2).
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
     - A read with sense enable before any split still reads right on nominal devices (the
       saedelay fault read at 0.28 ns), so read_access cannot catch it, and a row can only be
       failed by a figure, not by a bench that stops.
     - medium
     - The model's decision follows the latch's log law below its measured splits, and the
       column's edges may come in any order a real read gives; the circuit fault is aimed at
       model_access.
     - fault saedelay_stage: model_access 36% at tt (a 0.7 mV split), caught in the CI run.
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
     - None: in a read the lines float and the word line lasts at most 2.5 ns. The model's
       mismatch deck with its word line kept up for 2.5 ns at fs_hot, seeds 1 to 3 (240 cells,
       both values), flipped none; the model now reads each cell for 0.8 ns (2.1% sigma).
     - that run once outside CI (the deck variant is not kept); no row judges it.
