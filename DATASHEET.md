# Nerlock: resonant second-order gm-C section, SKY130

Nerlock is a second-order lowpass section with f0 = 10 kHz and Q = 4 for the selective stage
of a bearing-vibration channel, in front of its envelope detector. It runs from 1.62 to
1.98 V and 0 to 70 C on about 1.8 uA, and it has no large-signal limit cycle. Every
transconductance is set by the bench's PTAT reference current through ratios of like
devices, so f0 follows mainly the MIM capacitors and Q barely moves over the corners. Its
gain at f0 holds within 0.7 dB up to the rated 100 mVpp, and THD at 100 mVpp stays under
-56 dB in each of 30 mismatch samples at fast_hot, so the envelope detector behind it reads
amplitude without a bias from the section.

The classic section locks into a rail-to-rail oscillation once the feedback amplifier's slew
current exceeds 0.809 times the forward amplifiers' (C. Mead, "Analog VLSI and Neural
Systems", chapter "Second-Order Section", "Large-Signal Behavior"). In Nerlock the forward
amplifiers A1 and A2 have 1.8 times the linear range of the feedback amplifier A3. The
small-signal ratio alpha = G3/(G1 + G2) = 0.89 sets Q, while the slew ratio
a = I3max/(I1max + I2max) stays at 0.50. Each amplifier's degeneration is a pair of
diffusors in moderate inversion, whose conductance holds over the signal swing.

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
| out | output | analog voltage | DC 0.377 V at tt (0.344 slow_cold, 0.414 fast_hot, ac bench operating point), 293-377 mVpp at -40 dB THD (long record) | flipped voltage follower one V_GS below v3, gain 0.996, for a 2 pF sampling load |
| iref | input | bias current | 100 nA at 27 C, PTAT | flows into the bank's diode; sets every G, f0 and the supply current |
| vdd | supply | power | 1.62-1.98 V | |
| vss | ground | power | 0 V | also the capacitors' bottom plate |

## The macro

Nerlock is delivered as one hard macro, nerlock, 217.925 x 365.610 um (79676 um2), drawn by
layout/core.py with its LEF abstract (CLASS BLOCK, pins on their metal, li1 and met1-met5
obstructed over the whole outline). The supplies are met5 trunks along the left and right
edges, vdd from y = 0 to 218.9 um and vss from y = 0 to 229.1 um, and nothing inside the macro
uses met5 but the supply straps.

| pin | metal | where (um, from the lower left corner) |
|---|---|---|
| vin | met4 | left edge, y = 187.6 |
| iref | met3 | left edge, y = 57.5 |
| out | met3 | right edge, y = 142.0 |
| vdd | met5 | trunk x = 1.2-3.2, y = 0-218.9 |
| vss | met5 | trunk x = 214.7-216.7, y = 0-229.1 |

![The macro](doc/nerlock.png)

The capacitor pair sits at the top, A1, A3 and A2 in one row under it, the bias bank at the
bottom and the buffer, turned on its side, right of A2. The buffer's follower sits in an
isolated p-well over a deep n-well tied to vdd.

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
on a clean clone of commit c7fb501, 2026-12-25). Every bench simulates the Magic extraction
(capacitance only) of the whole macro, top-level wiring included. Mismatch rows take 30
fixed-seed samples.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| f0 (kHz) | 8-12 | 9.807 | 8.525 | 11.186 |
| Q | 2.8-6.5 | 3.792 | 3.826 | 3.759 |
| Q, 30 mismatch samples | 2.8-6.5 | 3.308-4.241 | 3.290-4.318 | 3.327-4.155 |
| f0, 30 mismatch samples (kHz) | 8-12 | 9.654-9.990 | 8.381-8.697 | 11.027-11.378 |
| ringing after a full-supply step (mV) | <= 5 | 0.108 | 0.317 | 0.033 |
| ringing, 30 mismatch samples (mV) | <= 5 | <= 0.249 | <= 0.755 | <= 0.080 |
| output noise, 100 Hz-100 kHz (uVrms) | <= 350 | 220.4 | 199.2 | 254.1 |
| THD at f0, 100 mVpp out (dB) | <= -40 | -65.5 | -62.3 | -59.5 |
| THD, 30 mismatch samples (dB) | <= -40 | | | -63.4 to -56.2 |
| gain at f0 at 100 mVpp over the small-signal gain (dB) | within 1 | -0.55 | -0.64 | -0.45 |
| the same, 30 mismatch samples (dB) | within 1 | | | -0.49 to -0.35 |
| supply current (uA) | <= 6 at tt | 1.798 | | |
| gain at 10 kHz over 1 kHz (transient) | 2.8-6.5 at tt | 3.612 | | |
| 10 kHz over 100 kHz (dB, transient) | >= 40 | 49.6 | 47.0 | 46.2 |
| phase margin of A1 and A2 (deg) | >= 60 | 90.5 | 90.6 | 90.5 |
| phase margin of the buffer (deg) | >= 60 | 72.4 | 72.4 | 72.6 |
| model's Q against the section's (%) | <= 15 | 2.98 | 3.01 | 2.97 |
| THD, stretch (dB) | <= -50 | -65.5 | -62.3 | -59.5 |
| dynamic range from the model, stretch (dB) | >= 50 | 54.3 | 53.1 | 53.5 |

Mismatch statistics (30 samples, same run):

| corner | Q mean | sigma(Q) | sigma(1 - alpha) | f0 mean (kHz) | sigma(f0)/f0 |
|---|---|---|---|---|---|
| tt | 3.785 | 0.242 | 0.0087 | 9.829 | 0.74 % |
| slow_cold | 3.820 | 0.266 | 0.0094 | 8.544 | 0.80 % |
| fast_hot | 3.750 | 0.216 | 0.0079 | 11.209 | 0.68 % |

Over 300 fixed-seed samples at each corner (`make record` on commit 195ea5e, 2026-12-25,
runs listed in the Nerlock long record, `doc/record.md`, before the bank, the buffer and the
top level were drawn; the top level moves f0 by -0.4 % and Q by about -1 %, design note D25)
no sample leaves Q 2.8-6.5 or f0 8-12 kHz:

| corner | Q min-max | Q mean | sigma(Q) | sigma(1 - alpha) | f0 min-max (kHz) | f0 mean (kHz) | f0 sigma (kHz) |
|---|---|---|---|---|---|---|---|
| tt | 3.167-4.564 | 3.812 | 0.234 | 0.0080 | 9.607-10.040 | 9.826 | 0.069 |
| slow_cold | 3.144-4.724 | 3.846 | 0.259 | 0.0088 | 8.335-8.740 | 8.539 | 0.064 |
| fast_hot | 3.198-4.424 | 3.780 | 0.206 | 0.0072 | 10.986-11.432 | 11.210 | 0.072 |

## The model

A Python model (nerlock/model.py) takes each amplifier's complex G, output and input
admittances, DC curve and noise, C1, C2 and the buffer from block simulations at the corner.
It writes the section's node equations, and its distortion and gain compression come from
the amplifiers, the buffer and the input pins driven with the section's own phasors at f0
(design note D21 and section Model). For large signals it applies the slew-limited decay law
4a^2 - 2a - 1 and also integrates its own node equations over the step bench's stimulus
(nerlock/largesignal.py). It gives Q within 3.1 % of the transistor section and the noise
within 1.1 % at every corner, and its THD is within 0.8 dB of the transistor sweep at 50-200 mVpp
(Nerlock long record). At a = 0.50 the decay law reads -1.0 and the time-domain run decays,
and so does a plain section built inside the model from A1's curve (alpha = a = 0.875),
where the decay law alone would say it locks.

| model figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Q (transistor section) | 3.905 (3.792) | 3.941 (3.826) | 3.870 (3.759) |
| f0 (kHz) | 9.833 | 8.547 | 11.216 |
| alpha, a | 0.895, 0.500 | 0.897, 0.501 | 0.896, 0.500 |
| noise (uVrms) | 221.8 | 199.8 | 256.7 |
| THD at 100 mVpp (dB) | -65.5 | -61.8 | -59.7 |
| gain compression at 100 mVpp (dB) | -0.59 | -0.68 | -0.48 |
| largest output at -40 dB THD (mVpp) | 324 | 255 | 345 |
| dynamic range (dB) | 54.3 | 53.1 | 53.5 |
| step ringing, section as built / plain section (mV) | 0.08 / 1.55 | 0.23 / 1.05 | 0.03 / 0.39 |

The model's figures come from the model bench of the same sign-off run, with the top level's
own capacitance on v2 and v3 read from the macro's extraction.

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
![The bank](doc/nerlock_bias.png) ![The buffer](doc/nerlock_buf.png)

Layout of the drawn leaves (layout/core.py, `$PYTHON_EXE layout/png.py CELL`); the macro is
under The macro above.

The AC, step and noise curves at tt come from `make sim` and `make plots` on the extracted
macro (2026-12-25). The curves at three corners and against amplitude come from `make record`
on commit 195ea5e, with A1/A2, A3 and the capacitor pair extracted and the bank, the buffer and
the top level still netlists.

## Cells

| cell | function | view in sign-off | area |
|---|---|---|---|
| nerlock_ota_fwd | A1, A2: split-tail nfet pair with antiparallel moderate-inversion diffusors, pfet mirror load; G 0.53 uS, VL 302 mV | drawn, extracted | 5209 um2 |
| nerlock_ota_fb | A3: the same circuit with lighter degeneration; G 0.94 uS, VL 169 mV | drawn, extracted | 6454 um2 |
| nerlock_cpair | C1, C2: 6 + 6 MIM units of 25.7 um in common centroid with a dummy ring, 8.09 pF each | drawn, extracted | 23073 um2 |
| nerlock_bias | cascode sink bank of 20 nA units, drawn from the table that types it out | drawn, extracted | 8031 um2 |
| nerlock_buf | nfet flipped voltage follower, 1.1 uA, follower in an isolated p-well | drawn, extracted | 2918 um2 |
| nerlock | the section: the five leaves placed and wired, with its LEF abstract | drawn, extracted | 79676 um2 |

Every cell is drawn and extracted. Open items, the two planted faults that the rows cannot
catch on these amplifiers and the specification's later work (the fourth-order channel), are
listed in signoff/pending.
