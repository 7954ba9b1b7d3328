# Nerlock

Nerlock is a resonant second-order gm-C section on SKY130: f0 = 10 kHz, Q = 4, 1.62-1.98 V,
0-70 C, under 6 uA, with no large-signal limit cycle. It is the selective stage in front of the
envelope detector of a bearing-vibration channel. Its forward amplifiers A1 and A2 have a
linear range 2.3 times that of the feedback amplifier A3, so the small-signal gm ratio
(alpha = G3/(G1+G2) = 0.87) sets Q while the slew-current ratio a = I3max/(I1max+I2max)
stays at 0.375, far below the 0.809 where the classic section locks into a rail-to-rail cycle.
Every gm is a weak-inversion gm from the bench's PTAT current, and every ratio is a ratio of
like devices, so f0 moves only with the MIM capacitors and kappa, and Q barely moves.

```
          50 kOhm      +----+               +----+
 src ---/\/\/--- vin ->|+ A1|--+--- v2 ---->|+ A2|--+--- v3 ---> [FVF] ---> out --|| 2 pF
                   +-->|-   |  |      |  +->|-   |  |      |
                   |   +----+  |      |  |  +----+  |      |
                   +-----------+      |  +----------+      |
                       C1 to vss on v2|   C2 to vss on v3  |
                                      +--<-- A3 (+v2 -v3) -+
 iref (100 nA PTAT, bench) --> [cascode mirror bank] --> tails and replica feeds of A1 A2 A3, FVF bias
```

| cell | what | view in sign-off |
|---|---|---|
| nerlock_ota_fwd | A1, A2: split-tail nfet pair, two antiparallel weak-inversion diffusors between the sources, each gated by its own diode replica; pfet mirror load. G 0.542 uS, VL 294 mV, 159 nA peak | drawn, extracted (4289 um2) |
| nerlock_ota_fb | A3: the same circuit, lighter degeneration. G 0.948 uS, VL 126 mV, 120 nA peak | drawn, extracted (4234 um2) |
| nerlock_cpair | C1, C2: 6 + 6 cap_mim_m3_1 units of 25.7 um in common centroid with a dummy ring, 8.09 pF each with wiring | drawn, extracted (23073 um2) |
| nerlock_bias | wide-swing cascode sink bank of 20 nA units from the 100 nA bench current, typed out by nerlock/bank.py | schematic, estimated wire loads |
| nerlock_buf | nfet flipped voltage follower into 2 pF, 1.1 uA | schematic, estimated wire loads |
| nerlock | the section (ports vin out iref vdd vss), cells/nerlock.spice | top level, estimated wire loads |

Input common mode: **VCM = 1.0 V**. Over 0.9-1.1 V the `ota` bench holds A1/A2's G within
0.77 % and A3's within 0.33 % of their values at 1.0 V at every corner, and the `buf` bench's
gain stays above 0.994 (window where gain >= 0.9: 0.707-1.436 V at slow_cold, 0.629-1.285 V at
fast_hot). These figures come from the run named under Results.

![A1/A2](doc/nerlock_ota_fwd.png) ![A3](doc/nerlock_ota_fb.png) ![C1, C2](doc/nerlock_cpair.png)

(`$PYTHON_EXE layout/png.py CELL`, from `make gds`.)

## Results

From CI's `.ci/run` (which calls `make test`) on a clean clone of commit 41adaab, 2026-12-25,
which ended in SIGNOFF PASS for every configuration. Rows other than the model's read as in
the earlier runs at e061800 and aad4e72, to the digits shown. `signoff run
signoff/nerlock.toml` simulates A1/A2, A3 and the capacitor pair from their Magic extractions
(capacitance only), and the bias bank, the buffer and the top level from their netlists with
estimated wire loads. The three
drawn cells each end in SIGNOFF PASS in their own configuration (Magic and KLayout DRC clean,
LVS match, G or C within its band at three corners). Mismatch rows take 30 fixed-seed samples.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| f0 (ac.f0_khz) | 8-12 kHz | 9.819 | 8.528 | 11.437 |
| q (ac.q) | 2.8-6.5 | 3.863 | 4.040 | 3.577 |
| q_mismatch, q_mismatch_corners (30 samples) | 2.8-6.5 | 3.291-4.334 | 3.377-4.625 | 3.145-3.950 |
| f0_mismatch (30 samples, project row) | 8-12 kHz | 9.648-10.075 | 8.366-8.765 | 11.279-11.684 |
| ringing (step.ring_mv) | <= 5 mV | 0.049 | 0.150 | 0.006 |
| ringing_mismatch, ringing_mismatch_corners (30 samples) | <= 5 mV | <= 0.114 | <= 0.338 | <= 0.016 |
| noise (noise.vn_uv) | <= 350 uV | 214.8 | 198.1 | 237.8 |
| thd (thd.thd_db) | <= -40 dB | -43.2 | -43.9 | -41.9 |
| supply_current (supply.idd_ua) | <= 6 uA at tt | 1.758 | | |
| function_typical (tone.gain_10k) | 2.8-6.5 at tt | 3.489 | | |
| function (tone.sel_db) | >= 40 dB | 49.7 | 47.8 | 45.3 |
| stability_forward (loops.pm_fwd_deg) | >= 60 deg | 90.1 | 90.2 | 90.0 |
| stability_buffer (loops.pm_buf_deg) | >= 60 deg | 71.2 | 71.3 | 71.4 |
| model_q (model.q_err_pct) | <= 15 % | 2.24 | 1.65 | 2.55 |
| thd_stretch (stretch) | <= -50 dB | -43.2 | -43.9 | -41.9 (missed) |
| dynamic_range (stretch, model) | >= 50 dB | 46.4 | 46.2 | 46.8 (missed) |
| model_q_range (model.q, project row) | 2.8-6.5 | 3.949 | 4.107 | 3.668 |
| slew_ratio (ota.a, project row) | <= 0.6 | 0.375 | 0.375 | 0.375 |
| vcm_window_fwd, vcm_window_fb (project rows) | <= 2 % | 0.58, 0.08 | 0.77, 0.33 | 0.50, 0.05 |
| buffer_window (buf.gain_min, project row) | >= 0.9 | 0.9955 | 0.9958 | 0.9941 |
| bank_compliance (bias.vmin_t1a_v, project row) | <= 0.3 V | 0.219 | 0.208 | 0.241 |

Excess phase of A1/A2 at f0 (loops bench, same run): 0.71 / 0.74 / 0.63 deg. The mismatch of
G and 1-alpha by device group (`make attribution`) and the 30-sample G spreads of the drawn
amplifiers are in design note D13. At the crossings of the specification's ranges every block
works and every binding and project row is met (Nerlock crossings, `doc/crossings.md`).

Three planted faults, each a patch in `tests/faults/` that signoff applies to a copy, must fail
their rows in the same run: the plain section (A3 with A1's degeneration and a = 0.875) fails
ringing, one bank unit too many under A3's tail moves the model's Q out of model_q_range, and a
capacitor unit moved 0.3 um fails the pair's DRC.

![AC response at tt](doc/ac_tt.png) ![Full-supply steps at tt](doc/step_tt.png)

(`make plots`, from the ac and step benches at tt on the extracted core.)

What is not met or not built is in `signoff/pending`: the two stretch rows and the buffer's
deep n-well. The model (nerlock/model.py, the `model` bench) and its comparison with the
transistor benches are in the Nerlock design notes, section Model, and the datasheet is
`DATASHEET.md`. How each review finding is
covered is in the Nerlock design review record, and the design failures met on the way are in
the Nerlock design notes (both in `doc/`).

## Use

Tools the project needs on the machine: ngspice 45, Magic, netgen and KLayout, the SKY130 kit
under `$PDK_ROOT`, and **`signoff`**, the sign-off command (`signoff help`). Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on
the pending list.

    make sim          # the main job: draws the core, then every bench at tt through `signoff sim`
                      # (make sim CORNER=slow_cold, make corners for the other corners)
    make test         # the tests: pytest, the drawn core, `signoff run` on each configuration
                      # in signoff/, the pending list
    make gds          # layout/core.py draws A1/A2, A3 and the capacitor pair into build/gds
    make crossings    # outside CI: block benches, ac, step and thd at the crossings
    make attribution  # outside CI: mismatch of G and 1-alpha by device group, three corners
    make record       # outside CI: THD against amplitude, 300 mismatch samples, AC at three
                      # corners, into doc/record.md; then make plots for the datasheet curves

Both main commands build their own Python environment in build/venv from `requirements.txt`
(numpy, scipy, control, pytest, matplotlib, gdstk); the benches' post steps and the layout
script use it. `make gmid` writes the gm/ID tables of nfet_01v8 and pfet_01v8 into build/gmid
(`nerlock/gmid.py`, used to size the devices). The layout PNGs need KLayout's Python module
(`$PYTHON_EXE layout/png.py CELL`).

## Layout of the repository

`cells/` one subcircuit a file; `benches/` plain ngspice decks (ac, step, noise, thd, supply,
tone, loops, the block benches ota, bias, buf, and the drawn cells' own benches ota_fwd,
ota_fb, cap); `layout/` the gdstk script of the drawn core and the PNG generator; `nerlock/`
Python (measure.py, the benches' measurement code; model.py, the section's model and the
`model` bench; gmid.py; bank.py, which types out the bias bank; attribute.py, the mismatch
attribution; crossings.py, which tables the crossings runs; record.py, the long records;
plots.py, the datasheet's curves);
`signoff/` the configurations, the locked limits' copy and the pending list; `tests/` pytest
with `tests/cases/` (the project's own inputs) and `tests/faults/` (the planted faults);
`doc/` the design notes, the design review record, the crossings and the plots.
