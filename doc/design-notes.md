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
0.9 target. Fix: M1's body on its source (out): gain 0.996. Its layout puts M1 in an isolated
p-well in a deep n-well (D23).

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
product): A3's diffusor scaled with its current (W 3.29 on a 20 nA feed), meant to give
k3 = k1 and alpha = a = 0.875. The step bench on a patched scratch copy read a sustained cycle
of 760 mV p-p at tt, 825 mV at fast_hot and 5.29 mV at slow_cold, so the ringing row failed.
No ota bench figure of that copy is recorded, so its alpha and a are not known. The patch as
it now stands (D15) gives a = 0.874 and alpha 0.909 to 0.962 on the ota bench.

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
and the fault's build step types the bank out again and draws A3 again. A3 takes A1's
degeneration rule, one diffusor over three replicas a side with its width scaled to 140 nA a
side (W=6.53 against A1's 3.73), but the rule does not give alpha = a (review W5). On the
patched copy the ota bench reads:

| corner | a | alpha | VL of A1/A2 (mV) | VL of A3 (mV) |
|---|---|---|---|---|
| tt | 0.874 | 0.937 | 293.6 | 273.8 |
| slow_cold | 0.874 | 0.962 | 274.6 | 249.7 |
| fast_hot | 0.874 | 0.909 | 325.4 | 312.8 |

These come from `signoff sim signoff/nerlock.toml ota --corner C --samples 0 -j 1 --out
build/signoff/largesig/plain_ota_C` at each corner, 2026-12-25, in a scratch copy of the tree
at b32105a with the patch applied and the fault's build step run. The 6.53 um diffusor falls
in the kit's 5-7 um width bin at L = 8 um, while A1's 3.73 um diffusor and the 4 um replicas
sit in the 3-5 um bin. With the diffusor split into two of 3.265 um (the 3-5 um bin, in a
second scratch copy only), the same bench reads alpha 0.854 and A3's VL 300.5 mV at tt, so
the bin accounts for most of the gap. We keep the patch as it is, since a stays above 0.809
and the ringing row fails at every corner. The step bench on the patched copy (`signoff sim
signoff/nerlock.toml step --corner C --samples 0 -j 1 --out build/signoff/largesig/plain_step_C`)
reads 758 mV at tt and 823 mV at fast_hot, cycles that hold to the record's end. At slow_cold
it reads 9.47 mV. There the cycle dies within about 0.5 ms of the input's return to VCM, and
the section rings down at its small-signal Q (7.73 on the model bench's ac deck in the same
copy). `signoff run signoff/nerlock.toml --only faults -j 2 --out
build/signoff/largesig/faults`, run in a scratch copy of b32105a with this patch and the
model's large-signal hook (2026-12-25), passed both faults. The plain-section fault failed
the ringing row at all three corners (9.47 to 822.74 mV), as the step runs above read.

Commit 195ea5e moved the diffusors and replicas into moderate inversion, and the patch no
longer applies. We rebased it in a scratch copy of 195ea5e by A1's rule: two units a side of
four W=0.65 L=19.71 segments (1.75 times A1's W/L 0.65/69) and eight bank units under each
of A3's tail sides. That A3 is a true classic one. The ota bench on that copy reads alpha
0.871, 0.872 and 0.871 and a 0.874, 0.868 and 0.874 at tt, slow_cold and fast_hot, but the
step bench reads 0.213, 0.122 and 0.150 mV, so the section decays and the ringing row passes
(the same commands as above, in that copy). On these amplifiers the classic section does not
lock, and it can no longer be the ringing row's fault.

The patch now in tests/faults/plain_section.patch is rebased the same way with segments of at
most 18 um (two joined units a side of five W=0.65 L=15.77 segments, 1.75 times A1's W/L, and
eight bank units under each tail side). The ota bench on that copy reads alpha 0.869, 0.869
and 0.870 and a 0.874, 0.868 and 0.874, and the step bench 0.19, 0.11 and 0.13 mV at tt,
slow_cold and fast_hot (`signoff sim signoff/nerlock.toml ota|step --corner C --samples 0 -j 1`
in a scratch copy of 195ea5e with the patch and its build step). We keep it as a listed miss
in signoff/pending rather than swap it for a fault that is caught. The ringing row gets a
fault of its own, tests/faults/a3_tail.patch (seven bank units under each of A3's tail
sides, alpha 1.05, a 0.75 on the ota bench at tt), whose section oscillates at 230-250 mV
after the steps at the three corners.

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

## D21. The distortion budget

`make budget` (nerlock/budget.py, the `budget` bench of signoff/budget/nerlock_budget.toml)
drives A1, A2 and A3 one at a time with the section's own phasors at f0, as the scratch deck
of D16 did. The ac bench's deck gives f0 (out/src at -90 deg), the phasors of vin, v2, v3 and
out there, scaled to 100 mVpp at out, and the transimpedance to out from a current into vin,
v2 or v3 at f0 to 9 f0. Each amplifier runs as its own instance on its own bank and PTAT
reference, with its output held by a voltage source. Its ports sit at the DC levels of a
section made of these copies, so A2 sits at its balance, A3 at A2's input and A1 carries A3's
current. The sines ride on those levels for 4 periods of settling and 6 recorded periods,
since the output current repeats to 4 digits from its second period on. HD2 and HD3 are each
output current's own. A share is that current's harmonic through the transimpedance, in dB of
out's fundamental. The sum adds the three shares with their phases, and with the input pins'
harmonic currents, whose own share is given apart. dG is the change of the describing function
(the fundamental current over the differential input's) against the small-signal current at
the same phasors, from an AC of the same block. VL is imax/G as the ota bench defines it.

| figure (100 mVpp at out) | tt | slow_cold | fast_hot |
|---|---|---|---|
| HD2 of A1, A2, A3's own current (dB) | -40.3, -43.7, -44.6 | -40.5, -53.1, -44.4 | -40.4, -40.1, -44.7 |
| HD3 of A1, A2, A3's own current (dB) | -34.1, -37.2, -44.5 | -32.7, -36.0, -43.1 | -36.1, -39.0, -46.8 |
| share of out's HD2, A1, A2, A3 (dB) | -47.6, -46.3, -49.8 | -47.7, -55.7, -49.5 | -48.0, -42.8, -50.0 |
| share of out's HD3, A1, A2, A3 (dB) | -49.8, -45.1, -58.1 | -48.3, -43.9, -56.6 | -52.0, -46.9, -60.6 |
| share of out's HD2, the input pins (dB) | -68.0 | -66.4 | -68.0 |
| sum: HD2, HD3, THD (dB) | -43.4, -44.8, -41.0 | -47.2, -43.3, -41.8 | -41.2, -46.8, -40.1 |
| thd_sweep at 100 mVpp: HD2, HD3, THD (dB) | -45.7, -46.6, -43.1 | -49.6, -45.3, -43.9 | -43.0, -48.4, -41.9 |
| dG of A1, A2, A3 (%) | +8.17, +5.59, -1.20 | +9.32, +5.83, -1.61 | +6.79, +4.73, -0.84 |
| input amplitude over VL, A1, A2, A3 | 0.21, 0.16, 0.38 | 0.22, 0.17, 0.42 | 0.18, 0.15, 0.34 |
| VL of A1, A2, A3 (mV) | 299, 299, 126 | 279, 279, 117 | 332, 332, 142 |

A2 makes the largest share of out's HD2 at tt and fast_hot, and its own HD2 grows from
-53.1 dB at slow_cold to -40.1 dB at fast_hot, which is the HD2 that grows with temperature in
D16. At slow_cold A1's share leads, with A3's next. A2 also makes the largest share of HD3 at
every corner, ahead of A1. The gain change comes from A1 and A2, which expand by 4.7 to 9.3 %,
while A3 compresses by 0.8 to 1.6 %, so alpha falls by 6.6 to 9.2 % at 100 mVpp. The
describing functions' phases move by under 0.35 deg.

The sum reads 1.8 to 2.4 dB more HD2 than the sweep, so it ranks the makers but does not
predict the section. The drive is the linear section's, while in the section A1 and A2 have
expanded and need less input for the same current. The held outputs leave out each output's
swing against its signal current, the single-ended path of D16. In a scratch copy of the deck
with one bank for the three and each output swinging with its node's phasor (tt, outputs'
currents only), the sum's HD2 fell from -56.1 to -57.5 dB at 25 mVpp and from -43.2 to
-44.4 dB at 100 mVpp, although no amplifier's own HD2 moved by more than 0.8 dB. The swing
turns the 2 f0 currents by 6 to 9 deg, and they partly cancel. One bank instead of three
alone moved A2's 2 f0 current by -1.2 dB and A3's by +0.8 dB and 8 deg (tt, 100 mVpp), so the
amplifiers also meet through the shared bank, which we have not traced further. The model
runs the deck as in the section, with phasors that agree with the G's (section Model).

Five mismatch samples at fast_hot (the nominal column is the fast_hot run above):

| figure | nominal | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| sum: HD2, THD (dB) | -41.2, -40.1 | -38.4, -37.8 | -43.0, -41.4 | -42.2, -40.9 | -41.5, -40.2 | -42.5, -41.1 |
| share of out's HD2, A1, A2, A3 (dB) | -48.0, -42.8, -50.0 | -47.0, -40.1, -49.2 | -47.6, -45.7, -51.0 | -47.5, -45.2, -50.0 | -44.9, -45.3, -49.8 | -47.3, -46.0, -50.6 |
| HD2 of A1, A2's own current (dB) | -40.4, -40.1 | -39.5, -37.4 | -40.0, -42.6 | -40.1, -42.6 | -37.4, -42.9 | -39.8, -43.1 |
| own input offset of A1, A2, A3 (mV) | -2.17, -2.17, -1.53 | 0.74, -4.52, -2.86 | -0.78, -0.52, -1.75 | -1.55, 0.09, -0.06 | -5.98, -3.07, -2.71 | -3.26, -0.50, -0.57 |
| A2's balance, A3's DC input (mV) | -2.13 | -4.49 | -0.47 | 0.12 | -2.97 | -0.45 |
| A3 off its own balance (mV) | -0.60 | -1.64 | 1.28 | 0.18 | -0.26 | 0.12 |
| A1 off its own balance (mV) | 1.08 | 2.78 | -2.08 | -0.26 | 0.61 | -0.11 |

The worst sample (1) reads 2.8 dB more HD2 than nominal, and the rise is A2's own HD2
(-37.4 dB). Its A2 has the largest input offset of the five (-4.5 mV), and its A3 sits
furthest off its own balance (-1.6 mV). Sample 4's A2 has -3.1 mV and reads 2.8 dB less HD2
than the nominal A2 with -2.2 mV, though, and sample 4's A1 has the largest offset (-6.0 mV)
and the largest A1 HD2 while sample 1's A1, with 0.7 mV, reads more than nominal. So five
samples do not tie an amplifier's HD2 to its lumped input offset, and the device that carries
the offset must decide it. The offsets that A3 sees move A3's share by under 1 dB. The block
copies draw their own mismatch, separate instances from the section in the AC deck, so the
samples are five trios of amplifiers and not the thd bench's samples.

These tables come from `make budget` on 2026-12-25 in a copy of commit b32105a with these
files added, the design of the long record as committed there. The target runs `signoff sim
signoff/budget/nerlock_budget.toml budget --corner C --samples 0 -j 1` at tt, slow_cold and
fast_hot, then `--corner fast_hot --samples 5 -j 2`, and tables them with
`python -m nerlock.budget --table` (2 min 35 s in all). The thd_sweep row is that record's
100 mVpp points (Nerlock long record at b32105a).

On the amplifiers of commit 195ea5e (moderate-inversion diffusors), `make budget` on the
working tree that day (3 min 1 s) gives at 100 mVpp:

| figure (100 mVpp at out) | tt | slow_cold | fast_hot |
|---|---|---|---|
| HD2 of A1, A2, A3's own current (dB) | -45.5, -50.6, -49.9 | -45.5, -50.4, -48.1 | -46.1, -50.0, -51.1 |
| share of out's HD2, A1, A2, A3 (dB) | -53.4, -53.7, -54.9 | -53.3, -53.5, -53.1 | -53.9, -53.1, -56.1 |
| share of out's HD3, A1, A2, A3 (dB) | -71.1, -65.6, -64.0 | -70.5, -65.5, -62.9 | -71.7, -66.2, -66.4 |
| sum: HD2, HD3, THD (dB) | -55.8, -72.8, -55.7 | -59.3, -69.8, -58.9 | -54.0, -73.7, -54.0 |
| dG of A1, A2, A3 (%) | +0.72, +0.53, -0.67 | +0.72, +0.47, -0.84 | +0.72, +0.52, -0.47 |
| input amplitude over VL, A1, A2, A3 | 0.21, 0.16, 0.29 | 0.22, 0.17, 0.31 | 0.18, 0.14, 0.26 |

The three shares of HD2 are now within 3 dB of each other, and the gain changes have fallen
tenfold. The fast_hot sweep on these amplifiers (section Model) reads HD2 -60.7 dB, so the
held-output sum is 6.7 dB pessimistic here, where the shares cancel more. In its five fast_hot
samples the sum's HD2 spans -54.5 to -52.8 dB. The two worst A2s (-48.4 and -48.8 dB of their
own HD2) have the two largest A2 offsets (-3.4 and -3.0 mV), and the other three lie within
0.3 dB of nominal's -50.0 dB, so on these amplifiers the samples point at A2's offset.

## D22. The diffusors in moderate inversion: a gain that holds with amplitude, and THD under -55 dB

Seen (review W1, W2): at 100 mVpp out the gain at f0 fell 2.2 dB below the small-signal gain
at fast_hot (thd bench, extracted core at b32105a) and 2.8 dB in the long record, and one of 30
fast_hot samples read THD -39.8 dB. Cause: in weak inversion the antiparallel diffusors conduct
2 I_F sinh(dV/UT), so A1's and A2's G expands with the swing (+8.4 % and +6.0 % over the cycle
at their section swings, 62.5 and 50 mV peak, from a DC sweep of each block with ideal PTAT
sinks at tt), while A3 near its cubic-free point compresses by 1.2 %. alpha falls by about
7 %, and Q multiplies that by seven.

We first worked out whether A3's expansion could match A1's inside the weak-inversion law. A3 sees the same
input as A2 and 0.8 times A1's, so its degeneration would need a larger c than A1's, which
gives it a larger linear range and a above alpha. Even at a = 0.6 the net expansion only
halves (hand analysis with the weak-inversion series kappa v/UT = 2 atanh(x) + asinh(c x),
not simulated).

Fix: the replicas and diffusors move to moderate inversion, where the EKV law's forward and
reverse currents F(v) = ln^2(1 + e^(v/2)) flatten the sinh. With each gate held a replica V_GS
above its own source, the pair conducts Is (F(v_p + dV) - F(v_p - dV)), whose cubic term
F'''/F' falls from 1 in weak inversion to 0.08 at an inversion coefficient near 2 and to zero
near 9. The replicas became W/L 0.42/36 (two L=18 segments) at the same 20 nA, and the
diffusors W/L 0.65/69 in A1/A2 and two units of 0.65/55.6 in A3, all of one width bin and in
segments of 14-18 um. A3's tail went from 4 to 5 bank units (80 nA a side), so its linear range
is 173 mV against A1's 311 mV and a = 0.50, under the 0.6 that the plan holds (the decay law
gives -1.0 a half-cycle).

Two things decided the sizes, both from block sweeps at three corners:
- Short diffusor segments spread G over corners. With W=0.42 and L=11.6 segments, G1 moved by
  11 % from ss to ff, and f0 by 1.40 times from slow_cold to fast_hot on the extracted core; L=18
  segments at W=0.65 moved G1 by 4 %, and the section's f0 spread is now 1.31 times (it was
  1.34 times in weak inversion).
- A1 and A3 must share the inversion level and the width bin. With A3's diffusors at W=0.8
  alpha moved by +1.8/-1.2 % over corners; at A1's 0.65 it moves by 0.1 %.

The expansion is now +0.8 % in A1 and -0.5 % in A3 (the same block sweeps). HD2 fell by
about 18 dB with HD3, so most of D16's even-order term came with the diffusors' sinh law. We
have not separated it further.

The figures below are from the extracted core. The weak-inversion column is CI's run at
41adaab and the thd run of review W1. The moderate-inversion column is from
`signoff sim signoff/nerlock.toml thd --corner C --samples 0` at tt and with `--samples 30` at
fast_hot (commit 195ea5e, 2026-12-25), the long record's gain sweep and 300-sample ac runs
(Nerlock long record), and `make attribution` on the same commit.

| figure | weak inversion | moderate inversion |
|---|---|---|
| THD at 100 mVpp, tt / fast_hot (dB) | -43.2 / -41.9 | -67.1 / -60.5 |
| THD, worst of 30 samples at fast_hot (dB) | -39.8 | -58.3 |
| gain at f0 at 100 mVpp over small-signal, tt / slow_cold / fast_hot (dB) | -2.8 at tt (long record), -2.2 at fast_hot (thd bench) | -0.55 / -0.64 / -0.46 |
| compression, 30 samples at fast_hot (dB) | | -0.52 to -0.33 |
| slew ratio a | 0.375 | 0.500 |
| VL of A1/A2, A3 at tt (mV) | 294, 126 | 302, 169 |
| f0 over 300 samples, slow_cold low / fast_hot high (kHz) | 8.342 / 11.842 | 8.335 / 11.432 |
| sigma(1-alpha), tt / slow_cold / fast_hot (attribution) | 0.0097 / 0.0107 / 0.0085 | 0.0089 / 0.0097 / 0.0081 |
| sigma f0 / f0, tt (attribution) | 0.90 % | 0.69 % |
| noise at fast_hot (uVrms) | 237.8 | 255.8 |
| area of nerlock_ota_fwd, nerlock_ota_fb (um2) | 4289, 4234 | 5209, 6454 |

The replicas have a sixth of their old area, but moderate inversion lowers each device's
current mismatch per mV of threshold, and the attribution puts sigma(1-alpha) lower at every
corner. The largest groups are now the replicas and pfet loads of both amplifiers (about
0.004 each at tt). We centred f0 between slow_cold and fast_hot with A1/A2's segment length
(18 to 17.25 um), and then Q with A3's (13.65 to 13.9 um) so that the 30-sample 1/Q spreads at
slow_cold and fast_hot sit alike inside the row. The noise rose by about 7 %, which we have not
traced.

With a at 0.5 the decay law still gives -1.0 a half-cycle, and the step bench reads under
0.4 mV at every corner. A plain section built on these amplifiers does not lock either (D15),
so on this kit the linear-range ratio buys linearity and headroom for alpha rather than escape
from a limit cycle.

## D23. The buffer in its isolated p-well

layout/buf.py draws nerlock_buf (75.09 x 38.86 um, 2918 um2). M1 (W=4 L=4) sits at the left in
its own p-well: a hole in an nwell ring over a deep n-well, the hole 0.34 um beyond the N
diffusion and 0.13 um beyond the P tap, the deep n-well the hole grown by 1.03 um and the ring
the deep n-well grown by 0.4 um, with an N tap on vdd down its right side. The body tie is the
row's own P tap strip, contacted to the source column (out). M2 sits above M1 on the
substrate with its own vss tap. The pfet mirror is three rows under one nwell, six end dummies
with every terminal on vdd, XMPB on its own diffusion in the middle. The deep n-well stands
4.5 um from the mirror's nwell, Magic's nwell.7. Cc lies along the bottom as four
cap_mim_m3_1 units of 15.65 um on one vss plate, which the kit's model gives as 2.0006 pF at
tt against 2.0180 pF for the old single 31.6 um unit, beyond the PCell's 30 um (scratch
ngspice runs of both units on the tt library).

`signoff run signoff/nerlock_buf.toml` ends in SIGNOFF PASS, with the buffer_window row on the
extraction at three corners.

| figure (buf bench, extracted buffer) | tt | slow_cold | fast_hot |
|---|---|---|---|
| gain_min (row buffer_window, >= 0.9) | 0.9955 | 0.9958 | 0.9941 |
| window where gain >= 0.9 (V) | 0.669-1.368 | 0.707-1.436 | 0.629-1.285 |
| pm_deg | 72.3 | 72.9 | 71.7 |
| idd_ua | 1.099 | 1.097 | 1.101 |

Magic extracts the p-well only as a linear capacitor to vdd, 0.12 fF/um2 of the hole, 3.5 fF
for the drawn 29.3 um2. The kit's pw2dn diode gives 13.2 fF for that hole at the 1.42 V of
reverse bias at tt (vdd 1.8 V, out 0.379 V) and 19.0 fF at 0 V (scratch ngspice run of the
diode model with the tt multipliers). We keep the difference, 9.6 fF from out to vdd, as one
marked estimate in benches/estimates.sp, which every deck with a buffer includes. It is taken at tt
and used at every corner. On the section's 2 pF output it is out of every figure's reach.

We checked the isolation by hand, once, on a scratch copy of the project. With XM1's body on
vss in the schematic, `signoff run signoff/nerlock_buf.toml --only lvs` failed with "in the
layout, port out also has 1 nfet_01v8 body; in the layout, port vss lacks 1 nfet_01v8 body".
With the deep n-well left out of the layout, both DRC decks passed and LVS failed with "the
ports out and vss are shorted (that net is the substrate's)".

## D24. The bank drawn from its table

layout/bias.py draws nerlock_bias (144.28 x 55.66 um, 8031 um2) from the same GROUPS table
that nerlock/bank.py types out, so a count changed in the table changes the netlist and the
drawing together. Each unit string is one diffusion 0.42 um high and 128.7 um long with its
seven L=18 gates in series and no contact on the inner nodes. The strings stack at a 0.70 um
pitch, so seven poly plates cross every string of a half, and they are the iref gates. The
array has two mirrored halves about a middle P tap strip, with a tied-off dummy string at both
ends of each half. Pairs of a port's units take mirrored places, so a port with an even count
has its centroid on the array's centre line. The odd units of the two tail sides of one
amplifier share a rank (centroids +/-0.83 to +/-1.11 um off the line), A1 and A2 interleave,
and the reference's units are innermost. The feeder and the replica strings sit in the array
with the units that they bias. The 44 cascodes stand in one row under a common vc band above
the array, and the pfet diode and mirror (8 and 7 units, interleaved, a dummy at each end) in
their own nwell beside them. LVS drops the 32 dummy devices, and the extraction's 406 devices
match the schematic's 374.

`signoff run signoff/nerlock_bias.toml` ends in SIGNOFF PASS with the bank_compliance row on
the extraction: vmin_t1a_v 0.2187 / 0.2077 / 0.2407 V at tt / slow_cold / fast_hot, as the
schematic with its estimated loads gave. Thirty fixed-seed samples at tt on the extracted bank
(`signoff sim signoff/nerlock_bias.toml bias --corner tt --samples 30 -j 2`) spread its
ratios as follows.

| ratio | mean | sigma |
|---|---|---|
| t1a / t1b | 0.99666 / 0.99666 | 0.00265 / 0.00340 |
| t2a / t2b | 0.99559 / 0.99631 | 0.00241 / 0.00252 |
| t3a / t3b | 0.99569 / 0.99705 | 0.00310 / 0.00243 |
| r1 / r2 / r3 | 0.20024 / 0.20026 / 0.20039 | 0.00103 / 0.00105 / 0.00080 |
| ib | 1.00268 | 0.00289 |

The 100 nA ports spread by 0.24-0.34 % against the 0.55 % that their gate area promised
(section Bias bank), and the one-unit feeds by 0.40-0.52 %.

Layout failures met on the way:

- Licons overlapped where the outer tap strips met the vss bus, and KLayout reported licon.1
  and licon.3 at both corners, since both strips carried contacts over the corner. Fix: the
  horizontal strips stop at the bus.
- via2.1a_b on the iref pad: the pad's centre was off the 5 nm grid, so the snapped via2 came
  out 0.205 um long. Fix: the centre is snapped first.
- Magic reported licon.9 and psdm.5a 156 times in the pfet block, because the band's poly
  contacts were 0.19 um from P diffusion, the nfet value. Fix: 0.235 um, the poly grown to
  match.

## D25. The macro

layout/core.py places and wires the top cell nerlock (217.925 x 365.610 um, 79676 um2) from
the five drawn leaves and writes its LEF abstract into build/lef. A1, A3 and A2 stand in one
row with their tops aligned, so that v2 and v3 meet in one channel under the capacitor pair.
The pair sits above that channel with c1 on its left and c2 on its right, the bank sits under
the row with its ten outputs on its top edge in the order of the amplifiers above them, and
the buffer stands on its side right of A2 with its input facing the channel. The leaves keep
met1-met3 to themselves. The top cell draws the section's nets as met3 tracks in the two
channels and met4 drops over the leaves, lands on an amplifier port at its met3 spine or at a
free place on its met2 track, and takes each last step into a pad on met3. v2 and v3 are the
two tracks of the channel under the pair, 1 um apart, 127 and 111 um long (352 and 250 um of
wire with their drops), and vin enters A1 from the left edge on met4 at A1's own level, so
neither section node runs beside vin or out. The supplies are met5 straps, vdd from a trunk on the left edge and vss from one
on the right, so they never cross. vss reaches the pair's plate, each amplifier's tap ring,
the bank and the buffer. Before it is written, the script checks every pair of its own shapes
of two nets for spacing on every layer.

| pin | metal | edge | what |
|---|---|---|---|
| vin | met4 | left, y = 187.6 um | input, into A1 |
| iref | met3 | left, y = 57.5 um | 100 nA PTAT reference |
| out | met3 | right, y = 142.0 um | buffer output |
| vdd | met5 | left trunk, x = 1.2-3.2 um | supply |
| vss | met5 | right trunk, x = 214.7-216.7 um | ground |

signoff/nerlock_macro.toml runs DRC, LVS against cells/nerlock.spice with its leaves, the LEF
check and the ac bench's Q at three corners on the macro's extraction. signoff/nerlock.toml
lists the macro with its layout beside its leaves, so every section bench simulates the flat
extraction of the whole macro, top-level wiring included, while the model's block decks and the
block benches get each leaf's own extraction. The model takes the top level's own
capacitance on v2 and v3 from the same netlist, as the macro's capacitance on the net less
what the leaves' extractions put on their ports there.

The model's top-level loads read 29.3 fF on v2 and 18.3 fF on v3 at tt, where the section's
netlist used to carry an estimated 20 fF on each. The top level lowers f0 by 0.4 % and Q by
about 1 %, as its extra capacitance on v2 predicts, and moves THD and ringing by under 0.5 dB
and 0.01 mV. The figures with the whole extraction come from CI's sign-off run on commit c7fb501, and
those without the top level's capacitance from `signoff sim signoff/record/nerlock_leaves.toml
BENCH --corner C --samples 0` on the same tree, where the leaves are extracted and the top level
is its schematic.

| figure | tt, whole / without top level | slow_cold | fast_hot |
|---|---|---|---|
| f0 (kHz) | 9.807 / 9.847 | 8.525 / 8.556 | 11.186 / 11.237 |
| Q | 3.792 / 3.829 | 3.826 / 3.859 | 3.759 / 3.800 |
| THD at 100 mVpp (dB) | -65.46 / -65.83 | -62.31 / -61.86 | -59.47 / -59.93 |
| ringing (mV) | 0.108 / 0.116 | 0.317 / 0.312 | 0.033 / 0.036 |

The drawn bank and buffer, without the top level, read THD 1.3 dB higher at tt than the
schematic ones with estimated loads did (-65.83 against -67.1 dB at commit 202d0a4), and the
worst of the 30 THD samples at fast_hot on the whole extraction is -56.2 dB against -58.3 dB
there. We have not traced which part of the two cells adds it. The worst sample keeps 16 dB to
the THD row, and the corners keep 9 dB to the stretch row.

The planted fault macro_open_v2 drops the top cell's wire from A3's output to v2, and the
macro's LVS fails on it.

Layout failures met on the way:

- The first wiring named each amplifier drop after the amplifier's own port (out) instead of
  the section's net, so two nets seemed to share v2's track. The script's own spacing check
  stopped it ("out and v2 too close on met3"). Fix: each drop carries the section's net.
- With the buffer upright, its input pad sat below its ib pad on its left edge, so v3 from
  above and ib from below had to cross on met4. Fix: the last step into each pad runs on met3.
- The first floorplan set the buffer upright right of A2, which made the macro 260 um wide
  and 94855 um2, 54 % of it leaves. Turned on its side, with its inputs facing the channel and
  the trunks 5 um from the leaves, the macro is 79676 um2.
- A configuration that lists nerlock without a layout is refused ("nerlock has no layout"),
  so the comparison without the top level's capacitance (signoff/record/nerlock_leaves.toml)
  leaves nerlock unlisted and each deck's own include of cells/nerlock.spice stands.
- Once the macro was listed, every section bench that named the leaves in its `cell` list was
  refused, since its deck instantiates only nerlock. Fix: those benches name nerlock, the
  loops bench the leaves it instantiates, and the model's command both.

## D26. The flat macro's power-up stalled some transients

With the whole macro extracted, a few of the 30-sample transients took ten times their usual
time: thd fast_hot samples 10 and 15 took 746 and 942 s against about 100 s for the others,
step tt sample 7 took 370 s against about 40 s, and tone at fast_hot 480 s, so signoff's spec
check took 2096 s (first sign-off run on the macro). The time went into the first
microsecond of the supply ramp. On step tt sample 7, 4075 of the 5907 accepted time points
of a 3 ms run lay in the first 5 us, with 21 Newton iterations a point, while vdd was near
0.1 V and every device far below threshold. The stall is chaotic: dropping any small group of
the top cell's capacitors, shortening the run or changing the time step by 0.03 % removes it,
and the integration method (gear) or tighter abstol and vntol did not cure it. Fix: the
models configuration gives ngspice `rshunt=1e13`, 0.1 pS from every node to ground. The
four worst runs then took 32, 71, 66 and 100 s, and their figures moved by at most 0.01 dB
of THD, 0.002 uV of ringing and 0.0003 of tone gain (thd_db -58.340 against -58.346, ring_mv
0.05127 against 0.05127, gain_10k 3.16598 against 3.16570; scratch reruns of the runs' own
decks). On v2 and v3, 0.1 pS is 1.5e-5 of an amplifier's output conductance.

## Model

nerlock/model.py writes the section's node equations with every amplifier as a three-port.
Block simulations at the corner give each amplifier's Y parameters at 10 kHz (G from each
input with its phase, the output admittance g_o + sC_o, the input admittances), its DC curve
over +/-0.8 V, the slope of G with the common mode and its output current noise, and they
give C1 and C2 from the drawn pair and the buffer's gain, input admittance and noise. The top
level's own capacitance on v2 and v3 comes from the macro's extraction in the same netlist, as
the net's capacitance less what the leaves put on their ports there (D25). Each G
enters as G_dc (1 - s tau), which holds its excess phase at f0, and each admittance as g + sC.
The same command then runs the ac bench's deck on the section, compares Q, and drives the
amplifiers and the buffer with the section's phasors at f0 for the distortion and the
compression.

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
| THD at 100 mVpp (dB) | -43.2 | -43.6 | -41.8 | thd: -43.2, -43.9, -41.9 |
| gain at f0 at 100 mVpp over small signal (dB) | -2.95 | -3.39 | -2.31 | thd_sweep: -2.80, -3.25, -2.17 |
| largest output at -40 dB THD (mVpp) | 146 | 143 | 127 | thd_sweep: 144, 152, 127 |
| dynamic range (dB) | 47.6 | 48.2 | 45.5 | stretch row: 50 |

Figures from `signoff sim signoff/nerlock.toml model --corner C --samples 0` at each corner,
2026-12-25, with the amplifiers and the capacitor pair extracted, and the same figures from
CI's run at commit 41adaab. The last four rows come from the model with the driven blocks
(D21) on b32105a, in the runs named below. The model reads Q about
2 % high at every corner. Its Q from the response (as the ac bench measures it) and from its
dominant poles agree within 0.3 %.

The noise comes out within 1 % of the noise bench, since it is the same small-signal
network. For distortion and compression the bench runs two more decks (nerlock/budget.py,
D21). The ac bench's deck gives the transistor section's f0 and its phasors of vin, v2, v3 and
out there. Then A1, A2, A3 and the buffer on one bank, at the section's DC, are driven with
those phasors on every port, the outputs too, at 25, 50, 100, 200, 400 and 600 mVpp out.
Each amplifier's runs give its describing function n, the fundamental output current over the
differential input's against its small-signal G, and the harmonic currents out of its three
pins turned to its own vd, all against the amplitude of vd. At an output amplitude every G in
the node equations is scaled by its n until the phasors give back the same n's. The gain at
f0 over the small-signal gain is the compression (compress_100mvpp_db). The harmonic currents
reach out through the node impedances at h f0, where each G enters at its average over the
cycle, 1 + 2 (n - 1) of itself, and the buffer's own harmonics add at out. The DC curves and
G's common-mode slope no longer enter the distortion, and the slope is printed as
gamma1_per_v to gamma3_per_v.

| corner | figure | 25 mVpp | 50 mVpp | 100 mVpp | 200 mVpp | 300 mVpp | 400 mVpp |
|---|---|---|---|---|---|---|---|
| tt | THD, model (dB) | -56.1 | -49.6 | -43.2 | -37.6 | -35.8 | -33.8 |
| tt | THD, thd_sweep (dB) | -56.2 | -49.6 | -43.1 | -37.1 | -34.6 | -32.8 |
| tt | gain change, model (dB) | -0.47 | -1.19 | -2.95 | -6.03 | -7.96 | -9.30 |
| tt | gain change, thd_sweep (dB) | -0.43 | -1.14 | -2.80 | -5.87 | -7.83 | -9.17 |
| slow_cold | THD, model (dB) | -54.9 | -50.4 | -43.6 | -37.2 | -34.4 | -30.5 |
| slow_cold | THD, thd_sweep (dB) | -55.2 | -50.7 | -43.9 | -37.5 | -34.5 | -28.8 |
| slow_cold | gain change, model (dB) | -0.49 | -1.33 | -3.39 | -6.72 | -8.73 | -10.23 |
| slow_cold | gain change, thd_sweep (dB) | -0.45 | -1.29 | -3.25 | -6.61 | -8.64 | -10.21 |
| fast_hot | THD, model (dB) | -52.2 | -47.2 | -41.8 | -36.9 | -35.5 | -33.8 |
| fast_hot | THD, thd_sweep (dB) | -52.5 | -47.3 | -41.9 | -36.5 | -34.0 | -32.5 |
| fast_hot | gain change, model (dB) | -0.36 | -0.92 | -2.31 | -5.00 | -6.86 | -8.19 |
| fast_hot | gain change, thd_sweep (dB) | -0.33 | -0.87 | -2.17 | -4.73 | -6.67 | -8.01 |
| fast_hot, 195ea5e | THD, model (dB) | -70.5 | -65.5 | -60.0 | -51.9 | -43.2 | -37.6 |
| fast_hot, 195ea5e | THD, thd_sweep (dB) | -71.0 | -65.9 | -60.5 | -52.4 | -44.8 | -38.8 |
| fast_hot, 195ea5e | gain change, model (dB) | -0.06 | -0.15 | -0.49 | -1.61 | -3.20 | -5.06 |
| fast_hot, 195ea5e | gain change, thd_sweep (dB) | -0.05 | -0.14 | -0.46 | -1.51 | -2.98 | -4.70 |

From 50 to 200 mVpp the model's THD is within 0.5 dB of the transistor sweep at every corner,
its HD2 within 1.2 dB and its HD3 within 0.4 dB, and its gain change within 0.3 dB. The
former model, from DC curves and linear phasors, read -43.4, -41.8 and -45.1 dB at 100 mVpp
and missed by up to 7 dB. On the amplifiers of commit 195ea5e, whose THD sits 18 dB lower,
the model stays within 0.5 dB of THD and 0.1 dB of gain change from 25 to 200 mVpp at
fast_hot. There the input pins and the buffer count. Without the buffer's harmonics the model
read 1.2 dB high at 100 mVpp, and without the pins' currents too 2.2 dB, while on b32105a
each moves the THD by under 0.4 dB. Above 200 mVpp the model misses by up to 1.7 dB, low on
b32105a and high on 195ea5e. Two things it leaves out grow
there: the section's DC moves to cancel the amplifiers' rectified currents, which the block
runs' held balance does not follow, and the harmonics mix with the fundamental inside each
amplifier. We have not separated the two.

At fast_hot and 100 mVpp (b32105a) the model puts 0.59 mV of 2 f0 at v2 and 0.36 mV at v3,
where D16's scratch deck read 0.57 and 0.35 mV on the transistors. Its shares at out are A2's
-43.9 dB, A3's -48.1 dB and A1's -49.1 dB, so the HD2 at v3 is not only what A2 passes from
v2, as D16 read it, but mostly A2's own. The largest output at -40 dB THD is 146, 143 and
127 mVpp against the sweep's 144, 152 and 127 mVpp, so the dynamic range it gives is good to
about 0.5 dB.

The b32105a sweep is the long record as committed at b32105a (`make record`, Nerlock long
record). We ran the fast_hot sweep again, `signoff sim signoff/record/nerlock_record.toml
thd_sweep --corner fast_hot --samples 0 -j 1 --out build/signoff/budget/sweep_fh` on the tree
at b32105a (389 s), and it gave the record's THD, HD2, HD3 and drive at every amplitude to the
digits shown. The 195ea5e rows come from the same command with `--out
build/signoff/budget/sweep_fh_195ea5e` on the tree at 195ea5e (379 s), which the long record
remade on 195ea5e matches. The gain change is out's fundamental over the drive, against the
small-signal |H(f0)| of the same corner's ac deck (3.776, 3.942 and 3.497 on b32105a), which
the reruns' own 3.494 and 3.694 match. The model's figures come from `signoff sim
signoff/nerlock.toml model --corner C --samples 0 -j 1 --out build/signoff/budget/model_C` on
2026-12-25, in the copy of b32105a of D21 and, for the 195ea5e rows, on the working tree. The
model's functions on those runs' records give the other amplitudes. The bench took 104, 113
and 137 s at tt, slow_cold and fast_hot on b32105a and 131 to 152 s on 195ea5e (two runs at a
time), against 86, 91 and 130 s in the record. The driven-block deck takes about 30 s of that,
and the section's deck (4 s) replaces the ac deck. On b32105a the stretch row's 50 dB would
need about 1.7 times less noise or a 1.7 times larger output at -40 dB THD at fast_hot, where
the range is smallest. On 195ea5e the model reads 54.4, 53.1 and 53.7 dB.

Large signal, the model applies the decay law 4a^2 - 2a - 1 (C. Mead, "Analog VLSI and
Neural Systems", chapter "Second-Order Section", "Recovery from Large Transients") with the
slew currents from the DC curves, and a general form for unequal currents and capacitors. At
a = 0.375 the amplitude of a slewing cycle falls by more than itself each half-cycle, so a
full-supply step cannot lock. The plain section (alpha = a = 0.875) gives +0.31 and locks.

Beside the law, nerlock/largesignal.py gives a verdict in time. It drives the section's two
node equations with the step bench's source and reads the bench's ringing at out (the
buffer's gain times v3, peak-to-peak over 2-4 ms after each step). Each amplifier enters
with its DC curve, held at its end values beyond the +/-0.8 V sweep (both ends are
saturated), and its output conductance, and each node with its capacitance from the
small-signal network. An output's current falls to zero at the rail it drives by the
weak-inversion drain law 1 - exp(-V_DS/UT). The model bench runs the section as built and a
classic section in which A3 is 1.75 copies of A1 (its DC curve and output conductance), so
alpha = a = 0.875. The section cycles where the ringing exceeds the ringing row's 5 mV, and
the settling time is the time from the input's return to VCM until out stays within 2.5 mV.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| as built, ls_ring_mv (step bench ring_mv) | 0.0157 (0.049) | 0.0895 (0.150) | 0.0020 (0.006) |
| as built, ls_cycle, ls_settle_ms | 0, 0.38 | 0, 0.45 | 0, 0.32 |
| classic, ls_plain_ring_mv | 1219 | 44.0 | 1466 |
| classic, ls_plain_cycle, ls_plain_settle_ms | 1, 2.66 | 1, 1.26 | 1, 2.89 |
| patched copy, ls_ring_mv (step bench ring_mv) | 1312 (758) | 893 (9.47) | 1522 (823) |
| patched copy, ls_cycle, ls_settle_ms | 1, 3.00 | 1, 2.60 | 1, 3.00 |

The model's figures come from `signoff sim signoff/nerlock.toml model --corner C --samples 0
-j 1 --out build/signoff/largesig/model_C` at each corner on the tree at b32105a,
2026-12-25. The patched copy's come from the same command with `--out
build/signoff/largesig/plain_model_C` in the plain-section fault's scratch copy (D15), where
the model simulates the patched A3. The step bench figures of the section as built are CI's
(Nerlock, section Results), and those of the patched copy are the plain_step runs of D15. A
settling time of 3.00 ms is the whole record, so that ring still runs at its end.

At each corner the section as built decays and the classic section fails the ringing row.
The classic section is close to its own boundary, though. Its ring dies 1.3 to 2.9 ms after
the input's return instead of holding, and at slow_cold the window catches only its tail.
With A3's own output conductance in place of 1.75 times A1's, the classic ring holds to the
record's end at all three corners (scratch runs of nerlock/largesignal.py on the blocks of
the same runs). On the patched copy the model and the transistors agree that the ringing row
fails at every corner and that slow_cold is where the cycle dies. At tt and fast_hot the
model's cycle is 1.7 to 1.9 times larger than the transistors', and at slow_cold it lasts
2.6 ms where the transistors' dies within 0.5 ms. The model's nodes swing between the supply
rails, while on the step bench v3 stays between 0.29 and 1.50 V at tt on the patched copy,
inside the amplifiers' input common-mode range, which the DC curves at VCM do not hold. The
model's ringing of the section as built reads 0.3 to 0.6 times the step bench's, and it
holds no excess phase, so its Q in time is that of the DC slopes.

On the tree at 195ea5e, with the diffusors in moderate inversion, the verdict changes for
the classic section. The model's classic section decays at every corner (ls_plain_ring_mv
1.65, 1.09 and 0.42 mV at tt, slow_cold and fast_hot, settling in 0.8 to 0.9 ms), while the
decay law still reads +0.31 for a = 0.875. These come from the model command above with
`--out build/signoff/largesig/model_C_195ea5e`, 2026-12-25. On the rebased plain-section
copy of D15 (alpha 0.871-0.872, a 0.868-0.874) the model reads 1.28, 0.88 and 0.30 mV
(`--out build/signoff/largesig/plain_model_C` in that copy) and the step bench 0.213, 0.122
and 0.150 mV, so the model and the transistors agree that this classic section decays, where
the law says it locks. The section as built at 195ea5e reads 0.086, 0.236 and 0.028 mV in
the model.

The bank-ratio fault (tests/faults/bank_ratio.patch, one unit too many under A3's tail side
a) moved the model's Q from 3.95 to 12.7 at tt on the weak-inversion amplifiers (ac deck 8.63),
and the row model_q_range failed. On the moderate-inversion amplifiers A3's tail is 5 units,
so one more is a smaller step. The model's Q reads 6.20 at tt and 6.28 at slow_cold under the
fault, inside the row (ac Q 5.89 and 5.81), and at fast_hot the unbalanced tail puts v3 27 mV
off VCM, so the model's section deck writes no AC data and the row gets no figure (`signoff
sim signoff/nerlock.toml model --corner C --samples 0 -j 1` in a patched scratch copy of the
tree after 195ea5e). signoff does not count either as a catch, and CI's run at 202d0a4 lists
the fault as a miss (signoff/pending).

## Amplifiers

A1, A2 (nerlock_ota_fwd) and A3 (nerlock_ota_fb) are one circuit with two sizings. Each is a
split-tail nfet pair whose sources ta and tb sit on their own bank sinks. Two antiparallel
diffusors between the sources degenerate the pair. Each diffusor's gate is held by its own
diode replica on one source, fed from a pfet mirror of the bank's ir sink, so the degeneration
costs no DC drop and uses no resistor. Replicas and diffusors run in moderate inversion (D22).
With the replica pinning the diffusor's gate a fixed pinch-off voltage v_p above its own
source, the pair conducts Is (F(v_p + dVs) - F(v_p - dVs)) with F the EKV forward current, which
is 2 I_F sinh(dVs/UT) in weak inversion and linear in dVs in strong inversion. It does not
saturate (D1). The output current I(M1A) - I(M1B) leaves through the pfet mirror.

| | A1, A2 | A3 |
|---|---|---|
| pair side current I0 | 80 nA | 80 nA |
| replica feed I_rep | 20 nA | 20 nA |
| replica, a side | W/L 0.42/36 (two L=18 segments) | the same |
| diffusors, a side | one of W/L 0.65/69 (four L=17.25 segments) | two of W/L 0.65/55.6 (four L=13.9 segments, joined between segments) |
| bank units under each tail side | 5 | 5 |
| G at tt | 0.527 uS | 0.943 uS |
| largest output current | 159 nA | 159 nA |
| linear range VL = imax/G | 302 mV | 169 mV |

Figures from `signoff sim signoff/nerlock.toml ota --corner tt --samples 0` at commit 195ea5e
(drawn cells extracted). They give VL1/VL3 = 1.79, a = 0.500 and alpha = G3/(2 G1) = 0.894
before the excess phase and the output conductances.

Every diffusor and replica is W=0.65 or 0.42 in segments of 13.9-18 um, one width bin for the
diffusors of both amplifiers, so that G3 tracks G1 over process and temperature. Segments stay
at 18 um or under, since the kit's nfet bin at W=0.42 fails its parameter check at slow_cold
from L=18.9. The segment lengths are the trims: a shorter A1/A2 segment raises G1 and f0, a
shorter A3 segment raises G3 and Q. In the layout each segment is one strip, side B's
segment sits beside side A's, and the order swaps row by row.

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
| t3a, t3b | 100 nA each | 5 | tail sides of A3 |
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
unit of D6 is gone. The bank is drawn and extracted (D24), so it carries no estimated wire
loads. Changing the reference count
scales every output by 5 over the new count.
