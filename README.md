# Nerlock

Nerlock is a resonant second-order gm-C section on SKY130: f0 = 10 kHz, Q = 4, 1.62-1.98 V,
0-70 C, under 6 uA, with no large-signal limit cycle. It is the selective stage in front of the
envelope detector of a bearing-vibration channel. Its forward amplifiers A1 and A2 have a
linear range 2.8 times that of the feedback amplifier A3, so the small-signal gm ratio
(alpha = G3/(G1+G2) = 0.86) sets Q while the slew-current ratio a = I3max/(I1max+I2max)
stays at 0.31, far below the 0.809 where the classic section locks into a rail-to-rail cycle.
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

| cell | file | what |
|---|---|---|
| nerlock_ota_fwd | cells/nerlock_ota_fwd.spice | A1, A2: split-tail nfet pair, two antiparallel weak-inversion diffusors between the sources, each gated by its own diode replica (no resistor, no DC drop); pfet mirror load. G 0.54 uS, VL 295 mV, 160 nA peak |
| nerlock_ota_fb | cells/nerlock_ota_fb.spice | A3: the same kind, lighter degeneration. G 0.93 uS, VL 107 mV, 100 nA peak |
| nerlock_bias | cells/nerlock_bias.spice | wide-swing cascode sink bank of 20 nA units from the 100 nA bench current |
| nerlock_buf | cells/nerlock_buf.spice | nfet flipped voltage follower into 2 pF, 1.1 uA |
| nerlock_cpair | cells/nerlock_cpair.spice | C1, C2: 6 + 6 cap_mim_m3_1 units of 25.7 um, 8.0 pF each |
| nerlock | cells/nerlock.spice | the section (ports vin out iref vdd vss) |

Input common mode: **VCM = 1.0 V**. The `ota` bench holds each amplifier's G within 0.1%
(A1/A2) and 0.55% (A3) of its value at 1.0 V over 0.9-1.1 V at slow_cold and at fast_hot, and
the `buf` bench's gain stays above 0.99 over the same range (window where gain >= 0.9:
0.707-1.436 V at slow_cold, 0.629-1.285 V at fast_hot).

## Results

From `signoff run signoff/nerlock.toml` and `make sim` at each corner, 2026-12-24, on the
**schematic** (every cell simulated from its SPICE netlist with junction areas and estimated
wire loads; nothing is drawn or extracted yet). Mismatch rows: 30 fixed-seed samples at tt.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| f0 (ac.f0_khz) | 8-12 kHz | 9.985 | 8.664 | 11.620 |
| q (ac.q) | 2.8-6.5 | 3.943 | 4.338 | 3.534 |
| q_mismatch (ac.q, 30 samples) | 2.8-6.5 | 2.928-4.853 | | |
| ringing (step.ring_mv) | <= 5 mV | 0.034 | 0.189 | 0.004 |
| ringing_mismatch (30 samples) | <= 5 mV | <= 0.191 | | |
| noise (noise.vn_uv) | <= 350 uV | 219.5 | 207.6 | 238.8 |
| thd (thd.thd_db) | <= -40 dB | -43.4 | -42.6 | -44.6 |
| supply_current (supply.idd_ua) | <= 6 uA at tt | 1.77 | (1.60) | (2.03) |
| function_typical (tone.gain_10k) | 2.8-6.5 at tt | 3.48 | | |
| function (tone.sel_db) | >= 40 dB | 50.2 | 49.3 | 45.2 |
| stability_forward (loops.pm_fwd_deg) | >= 60 deg | 89.5 | 89.6 | 89.4 |
| stability_buffer (loops.pm_buf_deg) | >= 60 deg | 71.2 | 71.3 | 71.4 |
| model_q (model.q_err_pct) | <= 15 % | not built (pending) | | |
| thd_stretch (stretch) | <= -50 dB | -43.4 | -42.6 | -44.6 (missed) |
| dynamic_range (stretch, model) | >= 50 dB | not built | | |
| slew_ratio (ota.a, project row) | <= 0.6 | 0.312 | 0.313 | 0.312 |
| buffer_window (buf.gain_min, project row) | >= 0.9 | 0.9955 | 0.9958 | 0.9941 |
| bank_compliance (bias.vmin_t1a_v, project row) | <= 0.3 V | 0.219 | 0.208 | 0.241 |

![AC response at tt](doc/ac_tt.png) ![Full-supply steps at tt](doc/step_tt.png)

(`make plots`, from the ac and step benches at tt, schematic.)

Excess phase of A1/A2 at 10 kHz (loops bench): 0.81 / 0.86 / 0.74 deg. What is not met or not
built is in `signoff/pending` (the model, the faults, the layout, the crossings, the stretch
THD). How each review finding is covered is in the Nerlock design review record, and the
design failures met on the way are in the Nerlock design notes (both in `doc/`).

## Use

Tools the project needs on the machine: ngspice 45, the SKY130 kit under `$PDK_ROOT`, and
**`signoff`**, the sign-off command (`signoff help`). Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

    make sim        # the main job: every bench at tt through `signoff sim`, then the results tables
                    # (make sim CORNER=slow_cold, make corners for the other corners)
    make test       # the tests: pytest, `signoff run` on each configuration in signoff/, the pending list
    make crossings  # outside CI: block benches, ac and step at eight crossings, into build/crossings.md

Python: `python3 -m pip install -r requirements.txt` (numpy, scipy, control, pytest,
matplotlib). `make gmid` writes the gm/ID tables of nfet_01v8 and pfet_01v8 into build/gmid
(`nerlock/gmid.py`, used to size the devices).

## Layout of the repository

`cells/` one subcircuit a file; `benches/` plain ngspice decks (ac, step, noise, thd, supply,
tone, loops, and the block benches ota, bias, buf); `nerlock/` Python (measure.py, the benches'
measurement code; gmid.py; bank.py, which types out the bias bank; crossings.py, which tables
the crossings runs); `signoff/` the configuration, the locked limits' copy and the
pending list; `tests/` pytest with `tests/cases/` (the project's own inputs); `doc/` the
design notes, the design review record and the plots.
