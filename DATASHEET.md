# Nerlock: resonant second-order gm-C section, SKY130

Nerlock is a second-order lowpass section with f0 = 10 kHz and Q = 4 for the selective stage
of a bearing-vibration channel, in front of its envelope detector. It runs from 1.62 to
1.98 V and 0 to 70 C on about 1.8 uA, and it has no large-signal limit cycle. Every
transconductance is a weak-inversion gm set by the bench's PTAT reference current, and every
ratio that sets Q is a ratio of like devices, so f0 follows only the MIM capacitors and
kappa, and Q barely moves over the corners.

The classic section locks into a rail-to-rail oscillation once the feedback amplifier's slew
current exceeds 0.809 times the forward amplifiers' (C. Mead, "Analog VLSI and Neural
Systems", chapter "Second-Order Section", "Large-Signal Behavior"). In Nerlock the forward
amplifiers A1 and A2 have 2.3 times the linear range of the feedback amplifier A3. The
small-signal ratio alpha = G3/(G1 + G2) = 0.87 sets Q, while the slew ratio
a = I3max/(I1max + I2max) stays at 0.375.

## Block diagram

```
          50 kOhm      +----+               +----+
 src ---/\/\/--- vin ->|+ A1|--+--- v2 ---->|+ A2|--+--- v3 ---> [FVF] ---> out --|| 2 pF
                   +-->|-   |  |      |  +->|-   |  |      |
                   |   +----+  |      |  |  +----+  |      |
                   +-----------+      |  +----------+      |
                       C1 to vss on v2|   C2 to vss on v3  |
                                      +--<-- A3 (+v2 -v3) -+
 iref (100 nA PTAT) --> [cascode mirror bank] --> tails and replica feeds of A1 A2 A3, FVF bias
```

H(s) = out/vin = A_buf G1 G2 / (s^2 C1 C2 + s (C2 G1 + C1 G2 - C2 G3) + G1 G2), so with
G1 = G2 = G and C1 = C2 = C, f0 = G/(2 pi C) and Q = 1/(2 (1 - alpha)).

## Pins

| pin | direction | type | range | notes |
|---|---|---|---|---|
| vin | input | analog voltage | 1.0 V DC (VCM), full supply as a transient | driven through the 50 kOhm source; common mode 0.9-1.1 V keeps every G within 0.8 % |
| out | output | analog voltage | DC 0.377 V at tt (0.345 slow_cold, 0.414 fast_hot, ac bench operating point), 127-152 mVpp at -40 dB THD | flipped voltage follower one V_GS below v3, gain 0.996, for a 2 pF sampling load |
| iref | input | bias current | 100 nA at 27 C, PTAT | flows into the bank's diode; sets every G, f0 and the supply current |
| vdd | supply | power | 1.62-1.98 V | |
| vss | ground | power | 0 V | also the capacitors' bottom plate |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| reference | 100 nA x (T + 273.15)/300.15 into iref, from its own supply (not counted in the supply current) |
| reference tolerance | +/-5 % of that value. All 300 fixed-seed mismatch samples stay inside f0 8-12 kHz with iref x0.95 at slow_cold and x1.05 at fast_hot, while at x0.94 2 of 300 at slow_cold fall below 8 kHz (Nerlock long record, runs iref5_low, iref5_high, iref6_low and iref6_high, `signoff sim signoff/nerlock.toml ac --corner C --samples 300 --at irefscale=S`, on commit 195ea5e) |
| input common mode | 1.0 V |
| source | 50 kOhm |
| load | 2 pF cap_mim_m3_1 at out |
| corners | tt (tt, 1.8 V, 27 C); slow_cold (ss, 1.62 V, 0 C, MIM and poly high); fast_hot (ff, 1.98 V, 70 C, MIM and poly low) |

## Results

Every row at each corner, from the sign-off run of CI (`.ci/run`, which calls `make test`,
on a clean clone of commit 41adaab, 2026-12-25, SIGNOFF PASS). A1/A2, A3 and the capacitor pair are simulated from their
Magic extractions (capacitance only), and the bias bank, the buffer and the top-level wiring
from their netlists with estimated wire loads. Mismatch rows take 30 fixed-seed samples.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| f0 (kHz) | 8-12 | 9.819 | 8.528 | 11.437 |
| Q | 2.8-6.5 | 3.863 | 4.040 | 3.577 |
| Q, 30 mismatch samples | 2.8-6.5 | 3.291-4.334 | 3.377-4.625 | 3.145-3.950 |
| f0, 30 mismatch samples (kHz) | 8-12 | 9.648-10.075 | 8.366-8.765 | 11.279-11.684 |
| ringing after a full-supply step (mV) | <= 5 | 0.049 | 0.150 | 0.006 |
| ringing, 30 mismatch samples (mV) | <= 5 | <= 0.114 | <= 0.338 | <= 0.016 |
| output noise, 100 Hz-100 kHz (uVrms) | <= 350 | 214.8 | 198.1 | 237.8 |
| THD at f0, 100 mVpp out (dB) | <= -40 | -43.2 | -43.9 | -41.9 |
| supply current (uA) | <= 6 at tt | 1.758 | | |
| gain at 10 kHz over 1 kHz (transient) | 2.8-6.5 at tt | 3.489 | | |
| 10 kHz over 100 kHz (dB, transient) | >= 40 | 49.7 | 47.8 | 45.3 |
| phase margin of A1 and A2 (deg) | >= 60 | 90.1 | 90.2 | 90.0 |
| phase margin of the buffer (deg) | >= 60 | 71.2 | 71.3 | 71.4 |
| model's Q against the section's (%) | <= 15 | 2.24 | 1.65 | 2.55 |
| THD, stretch (dB) | <= -50 | -43.2 (missed) | -43.9 (missed) | -41.9 (missed) |
| dynamic range from the model, stretch (dB) | >= 50 | 46.4 (missed) | 46.2 (missed) | 46.8 (missed) |

Mismatch statistics (30 samples, same run):

| corner | Q mean | sigma(Q) | sigma(1 - alpha) | f0 mean (kHz) | sigma(f0)/f0 |
|---|---|---|---|---|---|
| tt | 3.827 | 0.270 | 0.0092 | 9.853 | 0.92 % |
| slow_cold | 3.996 | 0.321 | 0.0101 | 8.558 | 0.98 % |
| fast_hot | 3.556 | 0.203 | 0.0080 | 11.47 | 0.81 % |

Over 300 fixed-seed samples at each corner (`make record`, 2026-12-25, runs listed in the
Nerlock long record, `doc/record.md`) no sample leaves Q 2.8-6.5 or f0 8-12 kHz:

| corner | Q min-max | Q mean | sigma(Q) | sigma(1 - alpha) | f0 min-max (kHz) | f0 mean (kHz) | sigma(f0)/f0 |
|---|---|---|---|---|---|---|---|
| tt | 3.189-4.587 | 3.812 | 0.271 | 0.0093 | 9.627-10.183 | 9.853 | 0.96 % |
| slow_cold | 3.310-4.916 | 3.991 | 0.321 | 0.0101 | 8.342-8.830 | 8.555 | 1.02 % |
| fast_hot | 3.037-4.158 | 3.538 | 0.210 | 0.0084 | 11.223-11.842 | 11.472 | 0.90 % |

## The model

A Python model (nerlock/model.py) takes each amplifier's complex G, output and input
admittances, DC curve and noise, C1, C2 and the buffer from block simulations at the corner.
It writes the section's node equations, and applies the slew-limited decay law 4a^2 - 2a - 1
for large signals. It gives Q within 2.6 % of the transistor section and the noise within 1 %
at every corner. At a = 0.375 the decay law reads -1.19, so a full-supply step dies out,
while the plain section (a = alpha = 0.875) reads +0.31 and locks. The model's THD comes from
the amplifiers' DC curves and is within about 3 dB of the thd bench, so its dynamic range is
good to about 3 dB. With the transistor sweep's largest outputs at -40 dB THD and the noise
bench, the dynamic range reads 47.5 dB at tt, 48.7 dB at slow_cold and 45.5 dB at fast_hot,
also short of the stretch row's 50 dB. Scratch runs with two and three copies of the core
cut the noise as expected, but HD2 grew with the copies and fast_hot still missed (Nerlock
design notes, D20).

| model figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Q (transistor section) | 3.949 (3.863) | 4.107 (4.040) | 3.668 (3.577) |
| f0 (kHz) | 9.824 | 8.531 | 11.448 |
| alpha, a | 0.886, 0.375 | 0.894, 0.375 | 0.876, 0.375 |
| noise (uVrms) | 215.2 | 197.2 | 239.2 |
| THD at 100 mVpp (dB) | -43.4 | -41.8 | -45.1 |
| largest output at -40 dB THD (mVpp) | 128 | 114 | 148 |

## Curves

![AC response at three corners](doc/ac_corners.png)

AC response from the 50 kOhm source to out at the three corners (ac bench, `make record`).

![Full-supply steps at tt](doc/step_tt.png)

Two full-supply input steps at tt, each held 0.5 ms at a rail before the input returns to VCM
(step bench). The section recovers without a limit cycle.

![THD and gain against output amplitude](doc/thd_amplitude.png)

THD at f0 (top) and the gain at f0 over the small-signal gain |H(f0)| (bottom) against output
amplitude at three corners, on transistors (thd_sweep bench, solid) and, for THD, from the
model (dashed). They come from `make record` on commit 195ea5e, runs thd_sweep_CORNER
(`signoff sim signoff/record/nerlock_record.toml thd_sweep --corner C --samples 0`) and
model_CORNER of the Nerlock long record. The section stays under -40 dB THD up to 349 mVpp
at tt, 293 mVpp at slow_cold and 377 mVpp at fast_hot (transistors, interpolated). At
100 mVpp out the gain is 0.55 dB under the small-signal gain at tt, 0.64 dB at slow_cold and
0.46 dB at fast_hot, and at 200 mVpp it is 1.87, 2.20 and 1.51 dB under.

![Output noise density at tt](doc/noise_tt.png)

Output noise density at tt (noise bench). The amplifiers' noise currents reach the output
through the resonance, hence the peak at f0.

![A1/A2](doc/nerlock_ota_fwd.png) ![A3](doc/nerlock_ota_fb.png) ![C1, C2](doc/nerlock_cpair.png)

Layout of the drawn cells (layout/core.py, `$PYTHON_EXE layout/png.py CELL`).

The curves come from `make sim`, `make record` and `make plots` on 2026-12-25, with A1/A2, A3
and the capacitor pair extracted.

## Cells

| cell | function | view in sign-off | area |
|---|---|---|---|
| nerlock_ota_fwd | A1, A2: split-tail nfet pair with antiparallel weak-inversion diffusors, pfet mirror load; G 0.54 uS, VL 294 mV | drawn, extracted | 4289 um2 |
| nerlock_ota_fb | A3: the same circuit with lighter degeneration; G 0.95 uS, VL 126 mV | drawn, extracted | 4234 um2 |
| nerlock_cpair | C1, C2: 6 + 6 MIM units of 25.7 um in common centroid with a dummy ring, 8.09 pF each | drawn, extracted | 23073 um2 |
| nerlock_bias | cascode sink bank of 20 nA units | schematic, estimated wire loads | |
| nerlock_buf | nfet flipped voltage follower, 1.1 uA | schematic, estimated wire loads | |

Not built yet: the buffer's follower needs its body on its source, so its layout needs an
isolated p-well in a deep n-well. The stretch rows are missed, as the results show. Open
items are listed in signoff/pending.
