# Nerlock review table

One line for each finding of the design review of the plan (R1-R10) and of the second review
(S1), with the run or test that covers it and its result. Runs are
`signoff sim signoff/nerlock.toml BENCH --corner C` on the schematic (first cut, 2026-12-24)
unless said; "next issue" means the part that would show it is not built yet.

| id | finding | run or test | result |
|---|---|---|---|
| R1 | A1/A2 stack does not fit at 1.62 V | `ota` bench, G of A1/A2 and A3 over VCM 0.9-1.1 V (`gvcm_fwd_dev_pct`, `gvcm_fb_dev_pct`; rows `vcm_window_fwd`, `vcm_window_fb`) at slow_cold and fast_hot | largest deviation 0.094% / 0.50% at slow_cold, 0.009% / 0.55% at fast_hot (limit 2%): VCM = 1.0 V |
| R2 | no buffer input range holds VCM | `buf` bench: `gain_min` over 0.9-1.1 V and the window where gain >= 0.9 (row `buffer_window`) | gain_min 0.9958 at slow_cold (window 0.707-1.436 V), 0.9941 at fast_hot (0.629-1.285 V) |
| R3 | linear-range budgets contradict | `ota` bench: `vl_fwd_mv`, `vl_fb_mv`, `vl_ratio`, `a`, `alpha` | tt: VL1 295 mV, VL3 107 mV, ratio 2.76, a 0.312, alpha 0.862 (without excess phase and g_o) |
| R4 | THD bench under-drives | `thd` bench rescales the drive until out is 100 mVpp +/- 0.5%, prints `amp_in_mv`; `nerlock.measure thd` fails outside +/-2% (test `test_thd_*`) | tt: drive 19.4 mV peak for 99.7 mVpp (the AC gain alone would give 12.5 mV: 73 mVpp, as R4 foresaw) |
| R5 | Q leaves out excess phase | `loops` bench prints `phi_a1_deg`, `phi_a2_deg` at 10 kHz | 0.81 deg tt, 0.86 slow_cold, 0.74 fast_hot: spread 0.12 deg (budget 0.3); the model (next issue) uses complex G |
| R6 | loops bench load made margin meaningless | `benches/loops.sp` netlist: A3 biased, inputs at VCM, output on v2; a second A3's input gate on v2 | pm_fwd_deg 89.5 tt (not the section's 1/(2Q)) |
| R7 | no settled state with the input at 0 V | `step` bench returns the input to VCM 0.5 ms after each rail; prints the drift of v2, v3 in each window | largest drift 0.14 mV (slow_cold), ring_mv 0.19 mV worst of 30 mismatch samples at tt; the planted plain section (fault `plain_section`: A3 with A1's degeneration, a = 0.875) fails ringing by a sustained cycle: 760 mV p-p at tt, 825 at fast_hot, 5.29 mV at slow_cold (scratch copy, step bench) |
| R8 | alpha mismatch leaves out pfet loads | `q_mismatch` row (30 samples, tt) | Q 2.93-4.85 (sigma 0.49): met, little margin at the low end; loads are 120 um2; mismatch closure is next issue |
| R9 | A3 loses gm off balance | `q_mismatch` row; the worst sample's offset print | Q met in all 30; the offset print and the model's worst-sample term: next issue |
| R10 | smaller budget slips | `noise` and `f0` rows at every corner; MIM units 25.7 um a side | noise 208-239 uV; f0 8.66-11.62 kHz (fast_hot 3% inside the limit) |
| S1 | one diffusor with joined replicas saturates at 2*I_F; a = 1.2, limit cycle (second review, case 1) | `ota` bench `imax_fwd_na`, `imax_fb_na`, `a` (row `slew_ratio`, a <= 0.6); `step` rows | held for the plan: fixed by antiparallel diffusors with separate replicas (design note D1): imax 160 / 100 nA, a = 0.312 at tt, 0.313 at slow_cold, 0.312 at fast_hot; no limit cycle |
