# Nerlock design notes

Each design failure met on the way, with its cause and its fix. Figures name the run that
made them (`signoff sim signoff/nerlock.toml BENCH --corner C`, schematic, unless said).

## D1. One diffusor with joined replicas saturates far below the tail current (review S1)

Cause: with the diffusor's gate held one replica V_GS above the lower source (two diode
replicas, gates joined, fed at a fixed current), the diffusor's current saturates at 2*I_F,
where I_F is its forward current at balance. At the planned k ~ 2.75 that is
kappa*I_side/k ~ 0.25*I_side, so A1/A2 would deliver about 41 nA instead of 160 nA while A3
(lightly degenerated) still delivers its full 100 nA: a = 1.2, far above 0.809, the limit cycle.
Fix: two antiparallel diffusors between the sources, each gated from its OWN diode replica on
one source. The diffusor whose gate follows the higher source conducts
I_F*(exp(dV/UT) - 1) in that direction and does not saturate; the pair conducts
2*I_F*sinh(dV/UT). The conductance at balance is 2*I_F/UT, and the output still reaches the
full 2*I_side. A3 uses the same structure with a larger I_F. Shown by the `ota` bench:
imax_fwd_na = 160.0, imax_fb_na = 100.2 (tt, first cut, ideal bias stand-in in a scratch copy),
a = 0.313; and by the `step` bench: no limit cycle after both full-supply steps.

## D2. The OTA's source nodes were not connected to its tail ports

Cause: the first netlist named the pair's sources sa/sb inside the cell while the ports were
ta/tb, so the tail sinks hung on unconnected ports and the operating point put the sources at
1.37 V with the pair off. Seen as i(vo) ~ 1e-13 A in the first DC sweep (scratch run).
Fix: the sources are the ports ta/tb.

## D3. The pfet mirror loads at W/L = 1 sat in moderate inversion

Cause: pfet_01v8 at 80 nA and W/L = 1 (10/10) is near IC ~ 1; its V_SG was 1.02 V at tt,
which at 1.62 V / ss / 0 C leaves the input pair's drain within 0.1 V of its source (review R1).
Fix: W/L = 7.5 (30/4, 120 um2): weak inversion, V_SG 0.91 V at tt (da at 0.89 V).

## D4. MIM capacitor `mult` is ignored by the kit's subcircuit

Cause: `sky130_fd_pr__cap_mim_m3_1 ... mult=7` simulated as one unit (1.265 pF), which put f0
at 51 kHz in the first section AC run (scratch). Fix: units as separate instances (which the
mismatch draw needs anyway).

## D5. The model bins of nfet_01v8 and pfet_01v8 stop at L = 20 um

Cause: the kit's BSIM bins end at lmax = 20.2 um; a longer device finds no model. The bank's
strong-inversion unit at 20 nA needs L ~ 126 um at minimum width. Fix: series stacks of
separate instances (the bank's unit string is 7 segments of W=0.42 L=18).

## D6. The bank's gate area is twice the plan's 130 um2 per tail side

Cause: gm/ID <= 8 (sinks in strong inversion, for noise) at 20 nA and minimum width needs
L ~ 126 um, 53 um2 a unit; a 100 nA side is 5 units, 265 um2. A 10 nA common unit would
cost about 1060 um2 a side. Fix (kept): 20 nA unit, with a half unit (two strings in series
under a W=2 L=8 cascode of the same current density) for r3's 30 nA.
A first half unit under a full-width W=2 L=4 cascode gave 0.557 of a unit (r3 31.2 nA, +3.9%):
the half-density cascode's lower V_GS raised its string's drain voltage. The same-density
cascode gives 30.20 nA (+0.7%) at all three corners (bias bench). The half unit went with
the first cut: A3's replica feed is now 20 nA, one unit (D16).

## D7. A1/A2's sinh degeneration expands G with amplitude, so Q falls with amplitude

Seen: at tt the tone bench's transient gain at 10 kHz (10 mVpp in) is 3.48, the AC |H(10k)|
/|H(1k)| is 3.90; the thd bench needs 19.4 mV peak of drive for 100 mVpp out where the AC
gain alone would ask 12.5 mV. THD at 100 mVpp is -43.4 dB at tt, -42.6 dB at slow_cold
(row met, stretch -50 dB missed). Cause: the antiparallel diffusors conduct
2*I_F*sinh(dV/UT); at 17 mV at A1's input the source difference is ~0.5 UT and the
degeneration's conductance is up ~12% at the peaks, so G1, G2 rise, alpha falls and Q (7x
alpha's error) falls. Q falling with amplitude keeps the large-signal section damped, so it
is kept for the slew-ratio argument; HD3 and the stretch row need the sinh expansion balanced
against the pair's tanh compression (k and the replica ratio), which is not done yet.

## D8. The buffer's follower lost 20% of its gain to body effect

Cause: with M1's body on vss the FVF's gain is gm1/(gm1 + gmb1) ~ 0.8 (eta ~ 0.2), below the
0.9 target. Fix: M1's body on its source (out): gain 0.996. Its layout needs an isolated
p-well in a deep n-well (pending row buffer_deep_nwell).

## D9. The buffer's window sat high and its margin was short

Cause: M2 at W/L 0.5/15 (Vov ~0.6 V) put x at 1.17 V at ss; the window's lower edge rose to
0.84 V at ss/0 C/1.62 V. Fix: W/L 1/10 (Vov ~0.31 V): window 0.707-1.436 V at slow_cold,
0.629-1.285 V at fast_hot (buf bench). With Cx = 1 pF the loop had ~59 deg (two-injection
probe) while a voltage injection alone read ~61 deg, enough to hide the miss; Cx = 2 pF MIM
gives 70.5-71.7 deg, and tracks the MIM load over the cap corner.

## D10. Measurement code: failures met while writing it

- Fitting a record's period count by the largest sine amplitude read 10.010 periods on an
  exact 10-period tone and rejected good records; the fit now minimises the residual with
  harmonics 1-9 in it (10.0000 with -15 dB HD3).
- A recalled form of Tian's loop-gain formula matched no clean definition; T was derived
  from the two-port (docstring of nerlock.measure.tian_loop_gain) and tested against an exact
  synthetic loop with either probe orientation.
- gm/ID lookups interpolated linearly on a 0.1 V grid read 9.23 where 10 was asked; currents,
  conductances, cgg and ft are now interpolated in log.
- pfet_01v8 gm/ID is not monotonic at L >= 2 um (17.2 to 17.6 /V over V_SG 0.91-0.96 V at tt):
  lookup takes the first crossing.
- ngspice exits 0 after "no such device" and writes empty columns for unknown parameters:
  gmid.py scans the log for errors and checks every column and row count.

## D11. Two signoff sim runs of one bench cannot share a folder

Running one bench at two corners at once fails ("another run is using
build/signoff/nerlock.sim.BENCH"); run corners one after another (make sim does, per corner).
A helper subcircuit defined inside a listed cell file was kept twice in the deck (ngspice
"redefinition ... ignored"): cell files hold their one subcircuit, flat.

## D12. The first plain-section fault was not the plain section

Cause: giving A3 A1's cell sizes and a 160 nA tail while its replica feed stayed at 30 nA made
k3 larger than k1, so alpha fell to ~0.56 (Q ~1.1): the section rang rail to rail for
0.3 ms and settled, and ringing passed (ring_mv < 1e-6 mV). Fix (in the patch, not the
product): A3's diffusor scaled with its current (W 3.29 on a 20 nA feed) so k3 = k1 and
alpha = a = 0.875: a sustained cycle of 760 mV p-p at tt, 825 mV at fast_hot, 5.29 mV at
slow_cold (step bench on a patched scratch copy), so the ringing row fails.

## D13. The first cut had no mismatch margin at the extreme corners (review T1, V1-V3)

Seen: 30 samples of the ac bench gave sigma(1-alpha) 0.0157 at tt, 0.0177 at slow_cold and
0.0138 at fast_hot, and one fast_hot sample read Q 2.785. Cause, from the attribution below:
A1/A2's G carried 2.5-2.7 % of sigma, about two thirds of it from the diffusors, their
replicas and the replica-feed pfets (7.5, 8 and 40 um2 devices in weak inversion), and the
rest from the 120 um2 pfet loads. Current alone buys nothing (V3), and area on the diffusor
group alone stops near 0.7 times (V2).

Fix: area on every group that the attribution names, with the currents and so the supply,
the capacitors and the bank unchanged. Diffusors and replicas went from L=4 to L=8 at twice
the width (4 times the area), each replica-feed pfet became two W=4 L=20 segments in series
(4 times the area at the same W/L), and the pfet loads went from 30/4 to 42/5.6 (twice the
area at the same W/L). A3 got the same loads, diffusors and feeds. After the cut we centred
Q and f0 together on the extracted core (D14).

The attribution (`make attribution`, nerlock/attribute.py) moves each device's threshold by
+/-1 mV with ngspice's alter on delvto, reads the change of A1/A2's and A3's G, and weights
it by the kit's Pelgrom sigma of that device (3.356 mV um for nfet_01v8 with the kit's
geometry factor, 5.856 mV um for pfet_01v8). A1 and A2 count as independent copies, and the
bank's reference and cascode bias are shared by all three. It runs on the schematic so the
device names survive. On the first cut it read sigma(1-alpha) 0.0174 / 0.0192 / 0.0150
(tt / slow_cold / fast_hot), about 10 % above the 30-sample figures.

| group | first cut, sigma G (%) | final, sigma G (%) | first cut, sigma(1-alpha) | final, sigma(1-alpha) |
|---|---|---|---|---|
| A1/A2 diffusors | 1.78 | 0.84 | 0.0111 | 0.0053 |
| A1/A2 replica feeds | 1.16 | 0.56 | 0.0072 | 0.0035 |
| A1/A2 replicas | 0.98 | 0.46 | 0.0061 | 0.0029 |
| A1/A2 pfet loads | 0.65 | 0.46 | 0.0041 | 0.0029 |
| A3 pfet loads | 0.65 | 0.46 | 0.0057 | 0.0041 |
| A3 replicas | 0.43 | 0.29 | 0.0038 | 0.0026 |
| A3 diffusors | 0.43 | 0.28 | 0.0038 | 0.0025 |
| A3 replica feeds | 0.26 | 0.15 | 0.0023 | 0.0013 |
| bank, A1/A2 feed sink | 0.31 | 0.31 | 0.0019 | 0.0019 |
| bank, A3 tails | 0.19 | 0.13 | 0.0016 | 0.0012 |
| total, G of A1/A2 | 2.46 | 1.26 | | |
| total, G of A3 | 0.97 | 0.68 | | |
| total, 1-alpha | | | 0.0174 | 0.0097 |

All at tt. The input pairs, the bank's reference, its cascode bias and A1/A2's tail units
each add less than 0.001. At the other corners the final design reads sigma(1-alpha) 0.0107
at slow_cold and 0.0085 at fast_hot, and sigma_f0/f0 0.99 % and 0.80 % (0.90 % at tt). The
first cut read 0.0192 and 0.0150, and 1.91 % and 1.53 %. First cut:
`signoff sim signoff/nerlock.toml mismatch --corner C` at commit 1e4c19e with the attribution
bench added. Final: `make attribution` at commit 0999b4d.

The 30-sample runs on the extracted core agree. The per-cell G benches
(`signoff sim signoff/nerlock_ota_fwd.toml ota_fwd --corner C --samples 30`, and ota_fb) give
sigma G 1.27 / 1.39 / 1.12 % for A1/A2 and 0.67 / 0.72 / 0.61 % for A3 (tt / slow_cold /
fast_hot). The section's ac bench with 30 samples gives the results in the README.

## D14. A wider A1/A2 diffusor raises G1, not Q

After the cut, Q at tt was 3.30 on the schematic: alpha fell from 0.862 to 0.849 (the new
diffusor and replica lengths) and the larger loads moved the excess phase. The first trim
widened A1/A2's diffusor to lower G1, and Q fell to 3.20 while f0 rose 1.8 %. A wider
diffusor carries more I_F, which lowers the degeneration and raises G1. Fix: A1/A2's
diffusor narrower (3.73 um) and A3's diffusors wider (4.2 um). Q is 3.86 and f0 9.82 kHz at
tt on the extracted core (ac bench at commit 0999b4d). The 30-sample spread of 1/Q then
leaves 0.053 to the row's upper Q end at slow_cold and 0.037 to its lower end at fast_hot.

## D15. The plain-section fault stopped applying once A3 was drawn

Cause: the patch edited A3's netlist, but with A3 drawn every bench simulates its extracted
layout, and the patch no longer matched the restyled cell. Fix (in the patch): A3's size
table in layout/core.py, its netlist and the bank generator's A3 tail count change together,
and the fault's build step types the bank out again and draws A3 again. With A3 at A1's
degeneration (k3 = k1, one diffusor W=6.53 over three replicas) and 140 nA a side, alpha = a
= 0.875, and the ringing row fails at every corner (823 mV at fast_hot, from
`signoff run signoff/nerlock.toml --only faults`).

## D16. A3 at the cubic-free degeneration cut HD3 but left HD2

The first cut's A3 (c = 0.83, I_F 30 nA) compressed while A1/A2 expanded (D7), and both
moved alpha the same way with amplitude. We lowered A3's replica feed to 20 nA (one bank
unit, the half unit gone) and set c near 1.5, where the pair's cubic term cancels. HD3 at tt
went from -45.7 to -46.6 dB, but HD2 rose to -45.8 dB, and it grows with temperature. THD on
the extracted core is -43.2 dB at tt, -43.9 dB at slow_cold and -41.9 dB at fast_hot (HD2
-43.0 dB). HD2 needs an even-order source in A1/A2 (single-ended mirror output, the pairs'
body effect with the swinging common mode). Tying the pairs' bulks to their sources in a
scratch copy lowered HD2 by about 4 dB, but it also moved Q, so it does not isolate the
cause. A scratch thd bench that also recorded v2, v3 and vin at fast_hot found HD2 made at
v2: -41.6 dB of v2's 68 mV (0.57 mV), against 0.35 mV at v3, which is about what A2 passes
from v2 at 2 f0. The buffer adds nothing (buf bench, HD2 -80 dB at 100 mVpp, fast_hot), so
A1 or A3, both of which drive v2, make it. A scratch block deck drove A1 and A3 with the
section's waveforms at f0 (v3 at 0 deg, v2 = v3 (1 + j), vin = 0.25 j v3, 50 mV of v3) and
held each output at v2. At fast_hot A1 put 0.38 nA at 2 f0 into v2 and A3 0.23 nA; at
slow_cold 0.53 and 0.41 nA, although the section's HD2 is 6.6 dB lower there, so the phases
of the amplifiers' 2 f0 currents decide how they add. A1's HD2 did not change with its output
held at 1.0 V, and fell to 0.16 nA when the same differential drive came with no common
mode. About half of it is the pair's body effect under the swinging common mode, and the
rest the single-ended output path. The next step is each pair's bulk on its own source
(an isolated p-well per side in a deep n-well, as the buffer's follower needs), which moves
kappa and so every G, and asks for new sizes and a new layout. The thd row holds at every corner. The stretch row and the -46 dB aim stay open
(signoff/pending).

## D17. signoff's ngspice init makes fine DC sweeps slow

The ota bench took 2.5 minutes a corner. signoff's .spiceinit sets ngbehavior=hsa, under
which every point of the bench's 2 mV differential sweep fell back to gmin stepping. The
same deck ran in 5 s without that line and in 73 s with it, and raising itl1 and itl2 removed
the gmin stepping without saving time. Fix: the sweep runs at 4 mV steps (G, imax and a
agree with the 2 mV sweep within 0.02 %), and VCM is a source, so the VCM loop needs no
reset. The bench takes about 1.5 minutes a corner.

## D18. Magic counts met4 over a MIM's capm as met4 over the met3 plate

The capacitor pair's first layout covered each unit with a full met4 plate. Magic's
extraction gave about 407 fF from each top plate to the vss plate, and C1 at slow_cold read
9.44 pF. Fix: each unit's met4 covers only a small contact of via3 at its wired side. The
wiring is now 56.5 fF a top plate to vss plus 12 fF to the substrate, and C1 = C2 on the
extracted array (signoff/nerlock_cpair.toml, cap bench).

## D19. The model: failures met while writing it

- The block deck's first DC sweep of the three amplifiers used 2 mV steps and took 3.5
  minutes under signoff's ngbehavior=hsa (D17), against 3 s without it. Fix: 5 mV steps.
  The spline through the curve still resolves A3's 126 mV linear range.
- The output port's admittance was first read with the sign of the output current, so A1's
  g_o printed as -7.35 nS at tt. Fix: the Amplifier record holds y[(o, o)] as the output
  current per volt at the output, and yo is its negative.
- The THD search returned the logarithm of the amplitude it found, so the dynamic range
  failed on a negative amplitude. Fix: the search's result is exponentiated.
- Under the bank-ratio fault the model's Q reached 12.7 and A1's input swing at 1.2 Vpp out
  left its DC sweep. Fix: the search for the largest output stops where any amplifier's
  input would leave its sweep, and says so (swing_limited).

## D20. N copies of the core cut the noise but not enough of the dynamic range

The dynamic range misses the stretch row's 50 dB by 3.2 to 3.8 dB (model) at every corner.
Its noise lever is N copies of every amplifier, bank tail unit and capacitor, which keeps
every G/C, k, pole and headroom and divides the noise power by N. We tried N = 2 and N = 3 in
scratch copies of the project (parallel instances of A1, A2, A3 and the pair in the section,
the bank's tail and replica-feed units times N, the buffer unchanged), on the ac, noise, thd
and supply benches at the three corners. The largest output at -40 dB THD is taken from the
thd bench's figure at 100 mVpp with the slope of the long record's sweep (6.0, 6.4 and
5.4 dB an octave at tt, slow_cold and fast_hot), which gives back the record's own figures
for N = 1.

| N | noise (uVrms) tt / slow_cold / fast_hot | THD at 100 mVpp (dB) | dynamic range (dB, estimated) | supply (uA) |
|---|---|---|---|---|
| 1 (as built) | 214.8 / 198.1 / 237.8 | -43.2 / -43.9 / -41.9 | 47.5 / 48.7 / 45.5 | 1.76 |
| 2 (scratch) | 154.8 / 143.2 / 171.0 | -42.0 / -42.8 / -41.0 | 49.2 / 50.5 / 47.4 | 2.38 |
| 3 (scratch) | 128.3 / 118.8 / 141.5 | -41.5 / -42.4 / -40.6 | 50.3 / 51.7 / 48.6 | 2.99 |

The noise falls as 1/sqrt(N), and Q and f0 stay within 0.4 %, but HD2 grows with N (at
fast_hot from -43.0 to -41.9 and -41.4 dB), so the largest output shrinks and fast_hot still
misses at N = 3, with three times the core's area. We have not traced the HD2 growth. The
buffer, the source and the load are the parts that do not scale with N. We keep N = 1. The
row stays open with the THD lever (D16) as the next step, since HD2 limits both.

## Model

nerlock/model.py writes the section's node equations with every amplifier as a three-port.
Block simulations at the corner give each amplifier's Y parameters at 10 kHz (G from each
input with its phase, the output admittance g_o + sC_o, the input admittances), its DC curve
over +/-0.8 V, the slope of G with the common mode and its output current noise, and they
give C1 and C2 from the drawn pair and the buffer's gain, input admittance and noise. Each G
enters as G_dc (1 - s tau), which holds its excess phase at f0, and each admittance as g + sC.
The same command then runs the ac bench's deck on the section and compares Q.

| figure | tt | slow_cold | fast_hot | transistor bench |
|---|---|---|---|---|
| model Q | 3.949 | 4.107 | 3.668 | ac: 3.863, 4.040, 3.577 |
| q_err_pct | 2.24 | 1.65 | 2.55 | |
| model f0 (kHz) | 9.824 | 8.531 | 11.448 | ac: 9.819, 8.528, 11.437 |
| alpha = \|G3\|/(\|G1\| + \|G2\|) | 0.886 | 0.894 | 0.876 | |
| a = I3max/(I1max + I2max) | 0.375 | 0.375 | 0.375 | ota: 0.375 |
| 4a^2 - 2a - 1 | -1.19 | -1.19 | -1.19 | decays |
| excess phase of A1/A2 (deg) | 0.68 | 0.71 | 0.61 | loops: 0.71, 0.74, 0.63 |
| noise, 100 Hz-100 kHz (uV) | 215.2 | 197.2 | 239.2 | noise: 214.8, 198.1, 237.8 |
| THD at 100 mVpp (dB) | -43.4 | -41.8 | -45.1 | thd: -43.2, -43.9, -41.9 |
| largest output at -40 dB THD (mVpp) | 128 | 114 | 148 | |
| dynamic range (dB) | 46.4 | 46.2 | 46.8 | stretch row: 50 |

Figures from `signoff sim signoff/nerlock.toml model --corner C --samples 0` at each corner,
2026-12-25, with the amplifiers and the capacitor pair extracted, and the same figures from
CI's run at commit 41adaab. The model reads Q about
2 % high at every corner. Its Q from the response (as the ac bench measures it) and from its
dominant poles agree within 0.3 %.

The noise comes out within 1 % of the noise bench, since it is the same small-signal
network. The THD does not. The model takes its distortion from each amplifier's DC curve at
a fixed common mode, plus G's common-mode slope, and finds A2's share largest (A2 alone gives -44.4 dB at tt, A1 -49.6, A3 -59.1, scratch runs of the model). It
reads 2.1 dB worse than the thd bench at slow_cold and 3.2 dB better at fast_hot, where the
transistor section's HD2 comes from the pairs' body effect and the single-ended output path
(D16), which a DC curve does not hold. The long record (`make record`, Nerlock long record) sets the model's
THD beside a transistor sweep from 25 to 400 mVpp. Below 100 mVpp the model reads up to
7 dB low (fast_hot, 25 mVpp), and from 200 mVpp up it reads up to 5 dB high (slow_cold). We have
not traced the large-amplitude difference. Near
the -40 dB point the two agree within 38 mVpp (128 against 144 mVpp at tt, 114 against 152 at
slow_cold, 148 against 127 at fast_hot), so the dynamic range it gives is good to about 3 dB. The stretch row's 50 dB would need about 1.5 times less noise or a 1.5 times larger
output at -40 dB THD.

Large signal, the model applies the decay law 4a^2 - 2a - 1 (C. Mead, "Analog VLSI and
Neural Systems", chapter "Second-Order Section", "Recovery from Large Transients") with the
slew currents from the DC curves, and a general form for unequal currents and capacitors. At
a = 0.375 the amplitude of a slewing cycle falls by more than itself each half-cycle, so a
full-supply step cannot lock. The plain section (alpha = a = 0.875) gives +0.31 and locks.

The bank-ratio fault (tests/faults/bank_ratio.patch, one unit too many under A3's tail side
a) moves the model's Q from 3.95 to 12.7 at tt, and the row model_q_range fails. The ac deck
on the same faulted section reads Q 8.63, so the model's error under that fault is 47 %. The
model holds every amplifier at balance, while the faulted A3 carries a 20 nA offset current
in the section. We have not analysed that case further.

## Amplifiers

A1, A2 (nerlock_ota_fwd) and A3 (nerlock_ota_fb) are one circuit with two sizings. Each is a
split-tail nfet pair whose sources ta and tb sit on their own bank sinks. Two antiparallel
weak-inversion diffusors between the sources degenerate the pair. Each diffusor's gate is
held by its own diode replica on one source, fed from a pfet mirror of the bank's ir sink, so
the degeneration costs no DC drop and uses no resistor. The pair MDA, MDB conducts
2 I_F sinh(dVs/UT), with I_F = (S_d/S_r) I_rep, so its conductance at balance is 2 I_F/UT and
it does not saturate (D1). The output current I(M1A) - I(M1B) leaves through the pfet mirror.

| | A1, A2 | A3 |
|---|---|---|
| pair side current I0 | 80 nA | 60 nA |
| replica feed I_rep | 20 nA | 20 nA |
| S_d/S_r | 3.73/12 = 0.31 (one diffusor, three replicas a side) | 8.4/8 = 1.05 (two and two) |
| I_F | 6.2 nA | 21 nA |
| c = I0/(2 I_F) | 6.4 | 1.43 |
| G at tt | 0.5425 uS | 0.948 uS |
| largest output current | 159 nA | 120 nA |
| linear range VL = imax/G | 294 mV | 126 mV |

Figures from `signoff sim signoff/nerlock.toml ota --corner tt` at commit 0999b4d (drawn cells
extracted). They give VL1/VL3 = 2.33, a = 0.375 and alpha = G3/(2 G1) = 0.874 before the
excess phase and the output conductances.

In weak inversion the pair and the diffusors give kappa v/UT = 2 atanh(x) + asinh(c x), with
x the output current over 2 I0. The cubic term of that series is 2/3 - c^3/6, so a pair
degenerated at c = 1.59 has no third-order term. A3 sits near it (c = 1.43), while A1 and A2
must keep c large for the linear-range ratio that holds a below 0.6. The diffusor widths are
the trims: a wider A1/A2 diffusor raises I_F, lowers the degeneration and raises G1 and f0;
a wider A3 diffusor raises G3 and Q.

## Benches

The decks carry only labels, so we keep here what a reader needs to follow them. Each
section bench feeds the section from a PTAT bench reference of 100 nA at 27 C, on its own
supply source, through the 50 kOhm source into the 2 pF MIM load.

| bench | stimulus and record | figures |
|---|---|---|
| ac | operating point, then AC from 50 Hz to 1 MHz; no data unless v3 sits at VCM | f0 where the phase of out/src crosses -90 deg, Q as \|H(f0)\|/\|H(100 Hz)\| |
| step | power-up in 10 us, input VCM to 0 V at 1 ms, to VDD at 1.5 ms, back to VCM at 2 ms, then VCM to VDD at 6 ms, to 0 V at 6.5 ms, back at 7 ms (1 us edges) | ring_mv, the larger peak-to-peak of out over [3, 5] ms and [8, 10] ms, and the drift of v2, v3 in each window |
| noise | .noise from 100 Hz to 100 kHz with the default solver (KLU breaks .noise) | vn_uv |
| thd | AC finds f0 and \|H(f0)\|, then a sine at f0 from power-up, 2 ms of settling and 10 recorded cycles; the drive is rescaled up to six times until out is 100 mVpp within 0.5 % | thd_db, amp_in_mv |
| supply | power-up, mean of I(vdd) over 3-4 ms | idd_ua |
| tone | one run a tone from power-up, sine from 0.2 ms, whole periods after 2 ms (2 at 1 kHz, 10 at 10 kHz, 100 at 100 kHz) | gain_10k = A(10k)/A(1k), sel_db = 20 log10(A(10k)/A(100k)) |
| loops | Tian probes in every loop (series voltage in run 1, shunt current in run 2), each loop on its own copy of bank and reference | pm_fwd_deg, pm_buf_deg, phi_a1_deg, phi_a2_deg |
| ota | DC sweep of the differential input about VCM with both outputs held at VCM, then G at VCM 0.9-1.1 V from a 4 mV step | G, imax and VL = imax/G of each amplifier, VL1/VL3, a, alpha, the G deviations over VCM |
| bias | tails held at 0.45 V and feeds at 1.0 V, then a DC sweep of t1a from 0 to 0.45 V | sink currents and ratios, idd_bank_na, vmin_t1a_v |
| buf | DC sweep of VCM, the FVF loop by double injection, power-up and a 10 kHz tone of 100 mVpp | gain, gain_min, the window where gain >= 0.9, pm_deg, hd3_db, idd_ua |

In the loops bench, A1's loop carries C1, a live A2 on C2 with the buffer and its load, A3
biased with both inputs at VCM, and a second A3 whose input gate sits on v2. A live A3 would
put the section's own damping into the loop and read about 14 deg (review R6). A2's loop
carries C2, the buffer and an A3 input gate. Two more copies give the buffer's loop and the
phase of A1's and A2's G at f0 (review R5).

In the buffer bench an ideal 100 nA sink stands in for the bank, in this block bench only.
The FVF loop is opened between x and g. A voltage injection alone reads T + Zx/Zg, and g is a
gate of about 0.1 pF against Cx = 2 pF, so it reads only about 1.5 deg high. The bench prints
it as pm_vinj_deg for a check. The only bilateral path is M2's Cgd to out, a low-impedance
node, so the unilateral double-injection formula holds.

## Bias bank

The bank (nerlock_bias) is a wide-swing cascode mirror of 20 nA units. nerlock/bank.py types
it out from a table of unit counts (`make bank`), and a pytest test holds the committed cell
equal to that output. The bench's PTAT reference of 100 nA at 27 C flows into a
diode-connected reference of five units, and every other port is a sink that copies the
reference unit for unit, so each current ratio is a count of units.

| port | current at tt | units | feeds |
|---|---|---|---|
| t1a, t1b | 100 nA each | 5 | tail sides of A1 |
| t2a, t2b | 100 nA each | 5 | tail sides of A2 |
| t3a, t3b | 80 nA each | 4 | tail sides of A3 |
| r1, r2, r3 | 20 nA each | 1 | diffusor-replica feeds of A1, A2, A3 |
| ib | 100 nA | 5 | buffer bias |

A unit is a cascode nfet (W=2 L=4) over a string of seven nfet segments (W=0.42 L=18) in
series, each device its own instance. The string is 126 um long because the tail sinks' noise
asks for gm/ID of 8 or less at 20 nA, and the model bins stop at L = 20 um (D5). It reads
7.6 /V saturated at tt and about 5.9 /V at the bank's V_DS. Its 53 um2 of gate give 265 um2
per 100 nA side, about 0.55 % ratio sigma. The cascode runs at W/L 0.5 in weak inversion, so
its V_DSsat is about 4 UT. L=4 keeps a sink at 0.45 V within 0.4 % of the reference, whose
drain sits near 0.8 V (ratio_t1a 0.9962 at tt, bias bench).

The cascode gate vc is made inside the bank. A feeder string with no cascode sits saturated
on a pfet diode and carries a unit's saturated current Isat, about 1.14 times 20 nA at tt.
An 8-unit pfet diode and a 7-unit mirror (W=1 L=10, about 2.9 nA a unit, long for the
ratio's matching) put 7/8 of Isat into a diode-connected cascode replica over one more unit
string. That string settles at the V_DS where a unit carries 7/8 of its saturated current,
0.165 V at tt (bias bench, v_y_v). Every cascode runs at the same current density, so every
bottom string sits at that V_DS, and the ratios hold their unit counts although the strings
are just below saturation. A port needs that V_DS plus the cascode's 4 UT, and t1a holds its
current within 1 % down to 0.219 V at tt (bias bench, vmin_t1a_v).

The bank is not self-biased. With vc low the reference cascode is off, iref rises and the
feeder lifts vc, so there is no zero-current state. The bank draws Isat + 7/8 Isat from vdd,
42.7 nA at tt (bias bench, idd_bank_na). The iref node carries the gates of every string. On
the first cut, with r3's half unit still in (about 14 pF on iref), t1a reached 99 % of its
current 0.11 ms after a 10 us supply ramp at tt and 0.13 ms at ss, 0 C, 1.62 V (scratch
transient). Since A3's replica feed was lowered to 20 nA, r3 is a single unit and the half
unit of D6 is gone. The wire loads Cw_* are estimates, removed when the bank is drawn, and
the strings' inner diffusions are abutted, so they get none. Changing the reference count
scales every output by 5 over the new count.
