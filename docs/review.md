# Voust: design review table

The findings R1-R10 of the design review, each with the test or run that shows it and its result
now. All figures are schematic (no layout yet). "CI run of 735a5e7" is `.ci/run` on a clean clone of that commit, whose
`signoff run signoff/voust.toml` gave SIGNOFF OPEN in 1882 s (build/signoff/voust/report.json); "signoff sim B C" is
`signoff sim signoff/voust.toml B --corner C`.

| # | finding | fix in the design | shown by | result now |
|---|---|---|---|---|
| R1 | Input latches reopen while the word line is still high | ctrl latches open only while CLK and PCH_N are both low; PCH_N falls only once a replica word line is below the detector's threshold (timing); WE, A and D latches clear on RST_N only while PCH_N is low | march (inputs change at CLK fall); timing_check: r1_gap_ns, the last word line below 10% to PCH_N below 90% | march 0 bit errors at all five corners (CI run of 735a5e7); r1_gap_ns 0.110 ns tt, 0.183 ns ss_cold (signoff sim timing_check), 0.070 ns ff_hot, 0.140 ns fs_hot (timing_check before the read-done latch, which does not touch the falling path of a write) |
| R2 | Sense enable pulses at the end of a write followed by a read | SAE = WLEN and saedelay(WLEN) and not WEQ (timing) | march: write of word 15 then its read with the other value in Q; q_transitions_outside_reads; timing_check: sae_write_max_mv | q_transitions_outside_reads = 0 and the read after the write correct at all five corners (CI run of 735a5e7); sae_write_max_mv 0.76 mV tt, 0.63 mV ss_cold (signoff sim timing_check) |
| R3 | Model access time counts the decoder delay the measurement excludes | t_access = t(WLEN to SAE) - t(WLEN to word line 50% at its driver) + t_SA + t_SR; split clipped at VDDA | model bench and its pytest | not built yet: on signoff/pending (model, voust:spec:model_access) |
| R4 | The cell's sizing rule was impossible | every stage PMOS-dominant: pull-up 0.3/0.13 um against pull-down 0.15/2.5 um (1/7 of its current at fs_hot); access 0.15/0.13 um between write margin and read stability (cells/bitcell.spice) | fight (twelve node-and-value cases); row upset_single_node | worst contended excursion 51.9 / 46.2 / 44.0 mV against |Vtp| 428 / 382 / 440 mV at tt / fs_hot / sf_cold (signoff sim fight); write margin 255 mV minimum over 200 runs (CI run of 735a5e7). Row upset_single_node unmet: read-time strikes on nodes at 1 flip the cell (R5) |
| R5 | The upset bench could pass a cell that never recovered | 10 ns window, last entry into 10% of the rail, all six nodes at their rails at the end, recovery_ns only when every injection recovered, failed cases named; read-time strikes added | upset bench; planted fault (a PMOS gate moved) on a copy | charge_fc 100.04 to 100.07 fC; hold cases recover (3.31 ns worst, ss_cold 125 C); read strikes on nodes at 1 unrecovered and named at every corner, and at ff_hot those on nodes at 0 too (CI run of 735a5e7), so no recovery_ns: row unmet, on signoff/pending. The planted fault is not built yet (fault-upset) |
| R6 | Three claimed pairs are expected not to recover under 200 ps tails | dnu names each failed pair; qcrit reports qdnu per pair; layout spacing later | dnu and qcrit at every corner | all 8 pairs fail at 100 fC at every corner and temperature but sf_cold 125 C, where the 3 expected pairs fail; qcrit 9.0 to 11.0 fC for the 6T cell against 40.9 to 78.1 fC qdnu (CI run of 735a5e7). Stretch row, prints unmet; layout spacing not built (tile) |
| R7 | The CI time did not close | per-bench budgets; reduced macros for march and distinct; split and read from .ic; start values of every node for the operating points of read, split and leak (make nodesets); the long macro benches listed first | .ci/run prints its wall time; each run's start and end in build/signoff/voust/spec | CI 1882 s (31.4 min) against 30 min, with distinct (14 min) listed last and started 18 min in (now listed second, after march; CI run of 9edfcea: 1800 s, 30.0 min, not under 30); march 15.6 to 19.5 min a run against 10, split 33 to 44 s against 30 s; read 45 to 54 s, leak 24 to 32 s, within budget (CI run of 735a5e7): the CI total, march and split over budget, on signoff/pending (budget-bench-time) |
| R8 | Precharge and access budgets were set at the wrong corner | precharge 1 um PMOS a line and a 0.5 um equalizer; budgets at fs_hot and ss 125 C | march at fs_hot; read at ss 125 C; colio_check: precharge_restore_ns, bl_at_clk_rise_mv; timing_check: clkf_to_pch_n_ns | precharge restore 0.53 ns at fs_hot, 0.59 ns at ss 125 C, bitline within 0.07 mV of VDDA 5 ns after PCH_N falls (colio_check, h2 runs); PCH_N falls 0.90 ns after CLK at ss_cold (signoff sim timing_check); march at fs_hot 0 errors; read at ss 125 C 1.55 ns (CI run of 735a5e7) |
| R9 | Word-line capacitance understated | word-line drivers sized for 100-130 fF (rowdec, 4 um NMOS); the macro benches load each word line with its cells | read: wlen_to_wl_ns at column 15 | 0.10 ns tt, 0.16 ns ss_cold (CI run of 735a5e7); timing_check wlen_to_wl15_ns 0.18 ns ss_cold. With 0.15 um access devices the real load is below the 100-130 fF estimate |
| R10 | Q unknown after reset | RST_N clears the sense amplifier's output latch (senseamp: reset device on DOUT) | march: Q = 0 after RST_N, before the first read (reset_q_errors), and after resets in the middle of a read and of a write | reset_q_errors = 0 and Q = 0 after both mid-access resets at all five corners (CI run of 735a5e7) |
