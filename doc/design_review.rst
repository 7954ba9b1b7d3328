Nerlock design review record
============================

We keep one row for each fault found in the review of the plan (R1-R10, S1)
in the review of the first cut (T1-T6, V1-V3), in the review of the drawn
core, the model and the datasheet (W1-W5) and in the review of the plan for
the macro (X5 and its minor notes; X1-X4 concern the fourth-order channel,
which is not built yet). A finding is high when a
binding row would fail or the section would lock into the limit cycle, medium
when it costs margin or makes a bench read wrong, and low when it concerns
only the record or the style. Runs are
``signoff sim signoff/nerlock.toml BENCH --corner C`` on the schematic unless
a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - **R1** At slow_cold the stacked A1/A2 (pfet load, input pair,
       degeneration diode, cascode sink) needs 1.62-1.69 V on a 1.62 V
       supply, so the input window shrinks to 0-60 mV and Q passes 6.5.
     - high
     - Degeneration moved between the split-tail sources as weak-inversion
       diffusors with no DC drop. Low-voltage cascode sinks need 0.3 V at
       most. VCM = 1.0 V was chosen from a DC sweep.
     - ota bench, rows vcm_window_fwd and vcm_window_fb at every corner.
       bias bench, row bank_compliance.
   * - **R2** No follower holds VCM at every corner. A pfet FVF tops out
       near 0.66 V, and a weak-inversion nfet FVF leaves M1 in triode at
       fast_hot with a gain near 0.2.
     - high
     - nfet FVF with its shunt device in strong inversion and M1's body on
       its source. Both window edges are checked.
     - buf bench, row buffer_window (lowest gain over 0.9-1.1 V) at every
       corner.
   * - **R3** The linear-range budgets contradict each other. Holding
       a = 0.30-0.36 with one diode in A1 forces a plain A3, which gives
       -40 to -42 dB THD at slow_cold.
     - medium
     - A1/A2 at 3.5-4 times a plain pair's range, A3 at 1.3-1.5 times, both
       of the same kind.
     - ota bench prints vl_fwd_mv, vl_fb_mv, vl_ratio and a. Row
       slew_ratio.
   * - **R4** The THD bench under-drives. A3 compresses at 100 mVpp, so a
       drive sized from the AC gain reaches only 73-84 mVpp and THD reads
       4-5 dB too good.
     - high
     - The thd bench rescales its drive until the output is 100 mVpp within
       0.5 % and prints the drive. The measurement fails outside 2 %.
     - thd bench (amp_in_mv). pytest test_thd_known_tone,
       test_thd_80mvpp_fails and test_thd_amplitude_window.
   * - **R5** Q leaves out the forward amplifiers' excess phase. Each
       degree moves Q by about 16 %, and a large pfet mirror's 1.6-3.8 deg
       gives Q 5-8.5.
     - high
     - The excess phase is designed into alpha with a spread under 0.3 deg
       over the corners. The model is to use complex G.
     - loops bench prints phi_a1_deg and phi_a2_deg at every corner. Row
       model_q at every corner: the model (nerlock/model.py) takes each
       amplifier's complex G, g_o and input admittances at 10 kHz from
       block simulations and reads Q within 2.6 % of the section's.
   * - **R6** With A3 live, A1's opened loop holds the section's own
       damping and reads about 14 deg, so stability_forward fails at every
       corner.
     - medium
     - In the loops bench A3 is biased with its inputs AC-grounded at VCM
       and stays as part of the load.
     - loops bench netlist. Row stability_forward at every corner.
   * - **R7** With the input held at 0 V the section never settles. v2 and
       v3 creep, and ring_mv reads 40-60 mV with no ringing.
     - medium
     - Each full-supply step is followed 0.5 ms later by the input's return
       to VCM. The drift of v2 and v3 is printed.
     - step bench drift prints. Row ringing. Fault plain_section fails the
       ringing row by a sustained cycle.
   * - **R8** The alpha mismatch budget left out the pfet mirror loads.
       With 30 um2 loads sigma(alpha) is about 4 %, and 30 samples pass
       with about 0.5 % odds.
     - high
     - Load area is budgeted against the excess phase. Bank units are large
       and every matched unit is its own instance.
     - Row q_mismatch (30 samples). ota bench with 30 samples (see V2).
   * - **R9** A3 loses gm off balance, one-sided. With 16 um2 loads the
       3-sigma loss is 4.4 % of alpha, and about 18 % of 30-sample runs
       hold a sample under Q = 2.8.
     - high
     - Worst-sample term in the alpha budget, pfet loads of 100 um2 or more,
       and VL3 at 1.3-1.5 times a plain pair.
     - Row q_mismatch. The ac bench's worst-sample offset print is not built
       yet.
   * - **R10** Smaller budget slips. The noise sum left out A2's node
       weight, split tails make sink noise differential, and 5 um MIM units
       move f0 by +16.6 % at fast_hot.
     - medium
     - Weight added, sinks in strong inversion (gm/ID of 8 or less), MIM
       units 25.7 um a side.
     - Rows noise and f0 at every corner.
   * - **S1** One diffusor with joined replicas saturates at 2*I_F, so
       a = 1.2 and the section locks into the limit cycle.
     - high
     - Two antiparallel diffusors, each gated by its own replica, reach the
       full tail current.
     - ota bench imax_fwd_na, imax_fb_na and a. Row slew_ratio.
   * - **T1** Q and f0 have no mismatch margin at the extreme corners. At
       fast_hot one of 30 samples reads Q 2.785 and f0 reaches 12.24 kHz.
     - high
     - Mismatch attributed by device group (design note D13), then area
       added to the diffusors, replicas, replica feeds and pfet loads of all
       three amplifiers at the same currents. sigma(1 - alpha) is 0.0097,
       0.0107 and 0.0085 (tt, slow_cold, fast_hot) against 0.0105, 0.0115
       and 0.009, and sigma(f0)/f0 at most 0.99 %.
     - Project rows q_mismatch_corners, f0_mismatch and
       ringing_mismatch_corners (30 samples at the extreme corners, f0 at
       all three) on the extracted core. ``make attribution``.
   * - **T2** ``make sim`` fails on a fresh machine. With an empty HOME and
       a python3 without scipy the first post step stops.
     - medium
     - ``make sim`` and ``make test`` build their own Python environment
       from requirements.txt, and the post steps use it.
     - ``make sim`` on a fresh clone with an empty HOME.
   * - **T3** The review record was not where the specification puts it and
       had no severity.
     - low
     - This record, with its four columns, in doc/.
     - This record.
   * - **T4** Cell files opened with long derivations, port lists and
       how-to notes.
     - low
     - Benches keep their title line and labels, and the amplifier cells and
       the bias bank open with ``.subckt``. The bank is typed out by
       nerlock/bank.py, its derivation moved to the design notes. The
       section, buffer and capacitor cells open with ``.subckt`` too, and
       the amplifiers' derivation is in the design notes.
     - pytest test_bank (committed bank equals the generator's output).
       Bench figures at tt unchanged by the restyle.
   * - **T5** THD has 2.6 dB of margin before layout (-42.6 dB at
       slow_cold), and the -50 dB stretch is missed by 5-7 dB at every
       corner.
     - medium
     - A3 set near the pair's cubic-free degeneration with a at 0.375
       (design note D16). HD3 fell by about 1 dB, but HD2 now limits:
       -43.2, -43.9 and -41.9 dB on the extracted core (tt, slow_cold,
       fast_hot). The -46 dB aim and the stretch row stay open.
     - Row thd at every corner. ``make crossings`` runs the thd bench at
       six crossings.
   * - **T6** The crossings were never run. Scratch runs of the ac bench
       alone gave f0 11.56 kHz at ff, 1.62 V, 70 C with cap low.
     - medium
     - ``make crossings`` runs the block benches and the section's ac and
       step benches at eight crossings, outside CI, and the thd bench at
       six of them. Rerun on the extracted core after the mismatch cut.
     - The results table in Nerlock crossings.
   * - **V1** Re-centring Q upward before the mismatch is cut breaks the
       high end. Q 4.31 at tt puts a slow_cold sample at Q 6.67.
     - high
     - Sigma cut first (T1), then Q and f0 trimmed together on the
       extracted core with A1/A2's and A3's diffusor widths: Q 3.86 and
       f0 9.82 kHz at tt, the 30-sample 1/Q spreads 0.053 inside the row's
       upper end at slow_cold and 0.037 inside its lower end at fast_hot.
     - Rows q, f0 and ringing with 30 samples at slow_cold and fast_hot.
   * - **V2** Diffusor and replica area alone leaves a floor. Four times
       the area cuts sigma of A1/A2's G only from 2.91 % to 1.96 %, the
       rest coming from the pfet loads and the replica-feed pfets.
     - high
     - Replica-feed pfets as two series W=4 L=20 segments (4 times the
       area), pfet loads at twice their area, diffusors and replicas at 4
       times, then alpha retrimmed. sigma of A1/A2's G 1.27, 1.39 and
       1.12 % from 30 samples (tt, slow_cold, fast_hot); the excess phase
       is 0.71 deg at tt.
     - Per-cell G benches with 30 samples at three corners on the
       extracted cells (design note D13). Mismatch attribution table in
       the design notes. loops bench phi at every corner.
   * - **V3** More current at the same device sizes buys no matching, and
       it costs the pfet loads about 25 mV of V_SG a doubling while M1A has
       only 0.226 V of V_DS at slow_cold.
     - medium
     - Area added only where V2 and the attribution say, with every current
       kept, so headroom is unchanged.
     - Per-cell G benches with 30 samples at three corners. ota bench rows
       vcm_window_fwd and vcm_window_fb at slow_cold.
   * - **W1** THD fails on some dies. 30 samples of the thd bench at
       fast_hot on the extracted core read -43.4 to -39.8 dB, HD2 up to
       -40.4 dB, and one kit draw at ff, 1.98 V, 0 C read -38.96 dB.
     - high
     - Replicas and diffusors moved into moderate inversion (design note
       D22), which removed most of A1's sinh expansion and, with it, the
       HD2 of D16. 30 samples at fast_hot now read -66.8 to -58.3 dB.
     - Project row thd_mismatch_fast_hot (30 samples) in CI. ``make
       crossings`` runs the thd bench with 30 samples at ff, 1.98 V, 0 C
       (row thd_mismatch_crossing, Nerlock crossings).
   * - **W2** The gain at f0 compresses at the rated amplitude: 2.8 dB at
       100 mVpp and 5.9 dB at 200 mVpp at tt, because A1/A2 expand while
       A3 stays flat and Q multiplies alpha's change by seven.
     - high
     - The same change (D22). A1 now expands by 0.8 % and A3 compresses by
       0.5 % over the cycle, and a = 0.50. The compression is -0.46 to
       -0.64 dB at 100 mVpp at the three corners.
     - Project rows compression (every corner) and
       compression_mismatch_fast_hot (30 samples). The long record's gain
       against amplitude and its datasheet curve.
   * - **W3** f0 kept 1.3 % of margin at fast_hot for an error of the
       reference, and the datasheet gave no iref tolerance.
     - medium
     - f0 centred between the corners on the extracted core (D22). The
       300-sample extremes are 8.335 and 11.432 kHz, and with the reference
       at -5 % at slow_cold and +5 % at fast_hot every sample stays inside
       8-12 kHz. The datasheet states iref within +/-5 %.
     - ``make record``: 300-sample ac runs at both extreme corners with the
       bench reference scaled to the stated ends (Nerlock long record).
   * - **W4** The model's THD missed the transistors' HD2 by 3.2 dB at
       fast_hot, and it held no mismatch.
     - medium
     - The model takes each amplifier's distortion and gain change from
       block runs at the section's own phasors (design notes, section Model
       and D21).
     - The model bench's thd_100mvpp_db and compress_100mvpp_db beside the
       thd bench at every corner. The long record sets the model beside
       the thd_sweep at 25-400 mVpp.
   * - **W5** The plain-section fault's comment was false on these models
       (alpha 0.938, not 0.875), and the decay law alone is no verdict on
       these transistors.
     - low
     - The patch states what the ota bench gives on its copy. The model
       integrates its own node equations over the step bench's stimulus and
       prints that verdict beside the decay law. On the moderate-inversion
       amplifiers a true plain section (alpha 0.87, a 0.87) settles, so the
       ringing row cannot catch it. It stays as a listed miss, and the
       ringing row got a fault of its own (A3's tails at seven units,
       D15).
     - Faults plain_section (listed in signoff/pending) and a3_tail. The
       model bench's ls_ring_mv, ls_cycle and ls_plain_* figures.
   * - **X5** Once the top level is drawn, its estimated wire loads leave
       the section's netlist, so every locked row would run with no
       top-level capacitance while only the macro's own Q saw the whole
       extraction.
     - medium
     - The models configuration lists the macro with its layout beside its
       leaves, so every section bench simulates the flat extraction of the
       whole macro, top-level wiring included, and the model takes the top
       level's capacitance on v2 and v3 from the same netlist (D25). The
       top level lowers f0 by 0.4 % and Q by about 1 %.
     - Every locked row in CI's ``signoff run signoff/nerlock.toml``. The
       table of f0, Q, THD and ringing with and without the top level's
       capacitance in D25 (``signoff/record/nerlock_leaves.toml``).
   * - **X minor** Minor notes of the same review: the slew ratio as built
       (0.375 then) lay outside the plan's old budget, the buffer's 2 pF Cc
       as one 31.6 um unit was beyond the kit PCell's 30 um, and two notes
       on the fourth-order channel (section 1 runs at about a third of the
       output amplitude, the trim DAC draws about 0.3 uA).
     - low
     - Cc is four 15.65 um units, 2.0006 pF at tt (D23). The slew ratio
       is 0.50 since the moderate-inversion redesign (D22), above the
       budget's 0.30-0.40 and inside the project row's 0.6: the decay law
       reads -1.0 a half-cycle and the ringing row holds in every sample.
       The channel's two notes belong to its own work, which is not built
       yet.
     - buf bench and ``signoff/nerlock_buf.toml`` (buffer_window at three
       corners); ota bench, row slew_ratio; step bench, the ringing rows.
       The channel: not built (later work).
