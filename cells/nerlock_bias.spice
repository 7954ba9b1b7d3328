* nerlock_bias: the Nerlock cascode mirror bank (SKY130 nfet_01v8 / pfet_01v8).
*
* The bench's PTAT reference (100 nA at 27 C, flowing INTO iref from its own supply) enters
* a diode-connected nfet reference: 5 unit sinks whose gates are the iref node, each under a
* cascode unit, so the reference is a diode through its cascode. Every other port is an nfet
* SINK (current flows from the port into the bank, to vss): a low-voltage (wide-swing)
* cascode copy of the reference, unit for unit.
*
*   port          current at tt 27 C   units (20 nA each)   what it feeds
*   t1a t1b       100 nA each           5                    tail sides of A1
*   t2a t2b       100 nA each           5                    tail sides of A2
*   t3a t3b        80 nA each           4                    tail sides of A3
*   r1 r2          20 nA each           1                    diffusor-replica feed of A1, A2
*   r3             30 nA                1 + 1 half unit      diffusor-replica feed of A3
*   ib            100 nA                5                    buffer bias
*
* Unit: one 20 nA sink = a cascode unit (line xc_<tag>: nfet W=2 L=4, gate vc) over one
* unit string (lines xs_<tag>_1..7: 7 nfet segments W=0.42 L=18 in series, gate iref).
* Every sink and the reference use the very same unit, so a current ratio is a count of
* units. Each device is its own instance (its own mismatch draw; no m).
* HOW TO CHANGE A RATIO: in that port's group, add or delete one unit block of 8 lines
* (xc_<port>N and xs_<port>N_1..7, with its inner nodes n_<port>N_1..6 renamed to the new N);
* each block is 20 nA at tt (iref/5). For a 10 nA step use a half unit like r3's: two unit
* strings in series (14 segments: double length, half the current at the same gate and
* drain voltage) under a cascode of the same width and double length (W=2 L=8: the same
* current density, so the same V_GS). Changing the reference count (5 blocks) scales every
* output by 5/(new count).
*
* Cascode bias (inside the bank, from the reference; no ideal source):
*   xs_fd_*: one unit string, no cascode, drain on the pfet diode pg (~0.7-1.2 V): it runs
*          saturated and carries a unit's SATURATED current Isat at the reference's gate
*          voltage (about 1.14 x 20 nA at tt, since the bank's units sit just below
*          saturation, see below).
*   xp_d0..7 (pfet diode, 8 units) and xp_o0..6 (7 units): 7/8 Isat into vc.
*   xc_vb (cascode replica, diode at vc) over xs_vb_* (one unit string, gate iref): it carries
*          7/8 of its saturated current, so it settles at the drain voltage where a unit
*          carries 7/8 Isat: ~0.165 V at tt (0.156 at slow_cold, 0.185 at fast_hot; it
*          follows the overdrive). vc = V_GS(cascode) + that voltage, and every bottom
*          string of the bank (reference included) sits at the same V_DS, because all
*          cascode units run at the same current density. Equal V_DS keeps each ratio
*          at its unit count (within 0.4%, the cascodes' drain-voltage shift) although the
*          strings sit below saturation, and the port needs
*          only that V_DS plus the weak-inversion cascode's ~4 UT: each t* sink stays within
*          1% down to ~0.21-0.24 V (bias bench, vmin_t1a_v).
*   Start-up: the bank is not self-biased (the bench current drives it). With vc low the
*   reference cascode is off, iref rises, the feeder unit (no cascode) turns on and lifts
*   vc: there is no zero-current state. Supply current from vdd: Isat + 7/8 Isat ~ 43 nA.
*   The iref node carries the gates of all 45 strings (~14 pF): at power-up the reference
*   current charges it, and t1a reaches 99% of its final current 0.11 ms after a 10 us ramp
*   at tt (0.13 ms at ss, 0 C, 1.62 V; scratch transient).
*
* Sizes: unit string W=0.42 L=7x18 (126 um): gm/ID 7.6 /V saturated at 20 nA (tt), ~5.9 /V
* at the bank's V_DS (strong inversion for the tail sinks' noise; <= 6.0 /V at every corner).
* Gate area 53 um2 per unit, 265 um2 per 100 nA side: ratio sigma ~0.09/sqrt(265) = 0.55%
* per tail side. W is the minimum; a shorter string would raise gm/ID above 8. Long L is a
* series stack of 18 um segments (model bins stop at L = 20 um); their shared diffusions are
* abutted in layout, so the string's inner nodes get no wire load.
* No resistor is used. Wire loads: "Cw_*" are marked ideal estimates, removed when drawn.


.subckt nerlock_bias iref t1a t1b t2a t2b t3a t3b r1 r2 r3 ib vdd vss
* Cascode unit (each xc_* line): nfet W=2 L=4, 20 nA at W/L 0.5 = weak inversion, so its
* V_DSsat is ~4 UT (~0.1 V) and the port's compliance is set by the strings' V_DS; L=4
* for a low drain-induced shift (t* within 0.4% of the reference at 0.45 V vs ~0.8 V).
* -- reference: iref 100 nA = 5 units
xc_ref0 iref vc s_ref vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode unit: weak inversion, V_DSsat ~4 UT
xs_ref0_1 s_ref iref n_ref0_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit string: 7 segments W=0.42 L=18 in series (W min, L=126 for gm/ID <= 8 at 20 nA)
xs_ref0_2 n_ref0_1 iref n_ref0_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref0_3 n_ref0_2 iref n_ref0_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref0_4 n_ref0_3 iref n_ref0_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref0_5 n_ref0_4 iref n_ref0_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref0_6 n_ref0_5 iref n_ref0_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref0_7 n_ref0_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_ref1 iref vc s_ref vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_ref1_1 s_ref iref n_ref1_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref1_2 n_ref1_1 iref n_ref1_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref1_3 n_ref1_2 iref n_ref1_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref1_4 n_ref1_3 iref n_ref1_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref1_5 n_ref1_4 iref n_ref1_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref1_6 n_ref1_5 iref n_ref1_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref1_7 n_ref1_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_ref2 iref vc s_ref vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_ref2_1 s_ref iref n_ref2_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref2_2 n_ref2_1 iref n_ref2_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref2_3 n_ref2_2 iref n_ref2_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref2_4 n_ref2_3 iref n_ref2_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref2_5 n_ref2_4 iref n_ref2_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref2_6 n_ref2_5 iref n_ref2_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref2_7 n_ref2_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_ref3 iref vc s_ref vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_ref3_1 s_ref iref n_ref3_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref3_2 n_ref3_1 iref n_ref3_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref3_3 n_ref3_2 iref n_ref3_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref3_4 n_ref3_3 iref n_ref3_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref3_5 n_ref3_4 iref n_ref3_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref3_6 n_ref3_5 iref n_ref3_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref3_7 n_ref3_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_ref4 iref vc s_ref vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_ref4_1 s_ref iref n_ref4_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref4_2 n_ref4_1 iref n_ref4_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref4_3 n_ref4_2 iref n_ref4_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref4_4 n_ref4_3 iref n_ref4_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref4_5 n_ref4_4 iref n_ref4_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref4_6 n_ref4_5 iref n_ref4_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ref4_7 n_ref4_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- A1 tail side a: 100 nA = 5 units
xc_t1a0 t1a vc s_t1a vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode unit: weak inversion, V_DSsat ~4 UT
xs_t1a0_1 s_t1a iref n_t1a0_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a0_2 n_t1a0_1 iref n_t1a0_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a0_3 n_t1a0_2 iref n_t1a0_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a0_4 n_t1a0_3 iref n_t1a0_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a0_5 n_t1a0_4 iref n_t1a0_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a0_6 n_t1a0_5 iref n_t1a0_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a0_7 n_t1a0_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t1a1 t1a vc s_t1a vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t1a1_1 s_t1a iref n_t1a1_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a1_2 n_t1a1_1 iref n_t1a1_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a1_3 n_t1a1_2 iref n_t1a1_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a1_4 n_t1a1_3 iref n_t1a1_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a1_5 n_t1a1_4 iref n_t1a1_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a1_6 n_t1a1_5 iref n_t1a1_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a1_7 n_t1a1_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t1a2 t1a vc s_t1a vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t1a2_1 s_t1a iref n_t1a2_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a2_2 n_t1a2_1 iref n_t1a2_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a2_3 n_t1a2_2 iref n_t1a2_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a2_4 n_t1a2_3 iref n_t1a2_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a2_5 n_t1a2_4 iref n_t1a2_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a2_6 n_t1a2_5 iref n_t1a2_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a2_7 n_t1a2_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t1a3 t1a vc s_t1a vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t1a3_1 s_t1a iref n_t1a3_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a3_2 n_t1a3_1 iref n_t1a3_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a3_3 n_t1a3_2 iref n_t1a3_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a3_4 n_t1a3_3 iref n_t1a3_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a3_5 n_t1a3_4 iref n_t1a3_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a3_6 n_t1a3_5 iref n_t1a3_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a3_7 n_t1a3_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t1a4 t1a vc s_t1a vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t1a4_1 s_t1a iref n_t1a4_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a4_2 n_t1a4_1 iref n_t1a4_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a4_3 n_t1a4_2 iref n_t1a4_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a4_4 n_t1a4_3 iref n_t1a4_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a4_5 n_t1a4_4 iref n_t1a4_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a4_6 n_t1a4_5 iref n_t1a4_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1a4_7 n_t1a4_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- A1 tail side b: 100 nA = 5 units
xc_t1b0 t1b vc s_t1b vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode unit: weak inversion, V_DSsat ~4 UT
xs_t1b0_1 s_t1b iref n_t1b0_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b0_2 n_t1b0_1 iref n_t1b0_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b0_3 n_t1b0_2 iref n_t1b0_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b0_4 n_t1b0_3 iref n_t1b0_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b0_5 n_t1b0_4 iref n_t1b0_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b0_6 n_t1b0_5 iref n_t1b0_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b0_7 n_t1b0_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t1b1 t1b vc s_t1b vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t1b1_1 s_t1b iref n_t1b1_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b1_2 n_t1b1_1 iref n_t1b1_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b1_3 n_t1b1_2 iref n_t1b1_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b1_4 n_t1b1_3 iref n_t1b1_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b1_5 n_t1b1_4 iref n_t1b1_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b1_6 n_t1b1_5 iref n_t1b1_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b1_7 n_t1b1_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t1b2 t1b vc s_t1b vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t1b2_1 s_t1b iref n_t1b2_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b2_2 n_t1b2_1 iref n_t1b2_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b2_3 n_t1b2_2 iref n_t1b2_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b2_4 n_t1b2_3 iref n_t1b2_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b2_5 n_t1b2_4 iref n_t1b2_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b2_6 n_t1b2_5 iref n_t1b2_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b2_7 n_t1b2_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t1b3 t1b vc s_t1b vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t1b3_1 s_t1b iref n_t1b3_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b3_2 n_t1b3_1 iref n_t1b3_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b3_3 n_t1b3_2 iref n_t1b3_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b3_4 n_t1b3_3 iref n_t1b3_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b3_5 n_t1b3_4 iref n_t1b3_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b3_6 n_t1b3_5 iref n_t1b3_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b3_7 n_t1b3_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t1b4 t1b vc s_t1b vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t1b4_1 s_t1b iref n_t1b4_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b4_2 n_t1b4_1 iref n_t1b4_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b4_3 n_t1b4_2 iref n_t1b4_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b4_4 n_t1b4_3 iref n_t1b4_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b4_5 n_t1b4_4 iref n_t1b4_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b4_6 n_t1b4_5 iref n_t1b4_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t1b4_7 n_t1b4_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- A2 tail side a: 100 nA = 5 units
xc_t2a0 t2a vc s_t2a vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode unit: weak inversion, V_DSsat ~4 UT
xs_t2a0_1 s_t2a iref n_t2a0_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a0_2 n_t2a0_1 iref n_t2a0_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a0_3 n_t2a0_2 iref n_t2a0_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a0_4 n_t2a0_3 iref n_t2a0_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a0_5 n_t2a0_4 iref n_t2a0_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a0_6 n_t2a0_5 iref n_t2a0_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a0_7 n_t2a0_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t2a1 t2a vc s_t2a vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t2a1_1 s_t2a iref n_t2a1_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a1_2 n_t2a1_1 iref n_t2a1_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a1_3 n_t2a1_2 iref n_t2a1_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a1_4 n_t2a1_3 iref n_t2a1_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a1_5 n_t2a1_4 iref n_t2a1_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a1_6 n_t2a1_5 iref n_t2a1_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a1_7 n_t2a1_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t2a2 t2a vc s_t2a vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t2a2_1 s_t2a iref n_t2a2_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a2_2 n_t2a2_1 iref n_t2a2_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a2_3 n_t2a2_2 iref n_t2a2_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a2_4 n_t2a2_3 iref n_t2a2_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a2_5 n_t2a2_4 iref n_t2a2_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a2_6 n_t2a2_5 iref n_t2a2_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a2_7 n_t2a2_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t2a3 t2a vc s_t2a vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t2a3_1 s_t2a iref n_t2a3_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a3_2 n_t2a3_1 iref n_t2a3_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a3_3 n_t2a3_2 iref n_t2a3_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a3_4 n_t2a3_3 iref n_t2a3_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a3_5 n_t2a3_4 iref n_t2a3_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a3_6 n_t2a3_5 iref n_t2a3_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a3_7 n_t2a3_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t2a4 t2a vc s_t2a vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t2a4_1 s_t2a iref n_t2a4_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a4_2 n_t2a4_1 iref n_t2a4_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a4_3 n_t2a4_2 iref n_t2a4_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a4_4 n_t2a4_3 iref n_t2a4_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a4_5 n_t2a4_4 iref n_t2a4_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a4_6 n_t2a4_5 iref n_t2a4_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2a4_7 n_t2a4_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- A2 tail side b: 100 nA = 5 units
xc_t2b0 t2b vc s_t2b vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode unit: weak inversion, V_DSsat ~4 UT
xs_t2b0_1 s_t2b iref n_t2b0_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b0_2 n_t2b0_1 iref n_t2b0_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b0_3 n_t2b0_2 iref n_t2b0_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b0_4 n_t2b0_3 iref n_t2b0_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b0_5 n_t2b0_4 iref n_t2b0_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b0_6 n_t2b0_5 iref n_t2b0_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b0_7 n_t2b0_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t2b1 t2b vc s_t2b vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t2b1_1 s_t2b iref n_t2b1_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b1_2 n_t2b1_1 iref n_t2b1_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b1_3 n_t2b1_2 iref n_t2b1_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b1_4 n_t2b1_3 iref n_t2b1_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b1_5 n_t2b1_4 iref n_t2b1_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b1_6 n_t2b1_5 iref n_t2b1_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b1_7 n_t2b1_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t2b2 t2b vc s_t2b vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t2b2_1 s_t2b iref n_t2b2_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b2_2 n_t2b2_1 iref n_t2b2_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b2_3 n_t2b2_2 iref n_t2b2_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b2_4 n_t2b2_3 iref n_t2b2_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b2_5 n_t2b2_4 iref n_t2b2_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b2_6 n_t2b2_5 iref n_t2b2_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b2_7 n_t2b2_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t2b3 t2b vc s_t2b vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t2b3_1 s_t2b iref n_t2b3_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b3_2 n_t2b3_1 iref n_t2b3_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b3_3 n_t2b3_2 iref n_t2b3_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b3_4 n_t2b3_3 iref n_t2b3_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b3_5 n_t2b3_4 iref n_t2b3_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b3_6 n_t2b3_5 iref n_t2b3_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b3_7 n_t2b3_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t2b4 t2b vc s_t2b vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t2b4_1 s_t2b iref n_t2b4_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b4_2 n_t2b4_1 iref n_t2b4_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b4_3 n_t2b4_2 iref n_t2b4_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b4_4 n_t2b4_3 iref n_t2b4_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b4_5 n_t2b4_4 iref n_t2b4_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b4_6 n_t2b4_5 iref n_t2b4_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t2b4_7 n_t2b4_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- A3 tail side a: 80 nA = 4 units
xc_t3a0 t3a vc s_t3a vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode unit: weak inversion, V_DSsat ~4 UT
xs_t3a0_1 s_t3a iref n_t3a0_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a0_2 n_t3a0_1 iref n_t3a0_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a0_3 n_t3a0_2 iref n_t3a0_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a0_4 n_t3a0_3 iref n_t3a0_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a0_5 n_t3a0_4 iref n_t3a0_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a0_6 n_t3a0_5 iref n_t3a0_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a0_7 n_t3a0_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t3a1 t3a vc s_t3a vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t3a1_1 s_t3a iref n_t3a1_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a1_2 n_t3a1_1 iref n_t3a1_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a1_3 n_t3a1_2 iref n_t3a1_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a1_4 n_t3a1_3 iref n_t3a1_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a1_5 n_t3a1_4 iref n_t3a1_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a1_6 n_t3a1_5 iref n_t3a1_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a1_7 n_t3a1_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t3a2 t3a vc s_t3a vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t3a2_1 s_t3a iref n_t3a2_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a2_2 n_t3a2_1 iref n_t3a2_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a2_3 n_t3a2_2 iref n_t3a2_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a2_4 n_t3a2_3 iref n_t3a2_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a2_5 n_t3a2_4 iref n_t3a2_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a2_6 n_t3a2_5 iref n_t3a2_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a2_7 n_t3a2_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t3a3 t3a vc s_t3a vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t3a3_1 s_t3a iref n_t3a3_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a3_2 n_t3a3_1 iref n_t3a3_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a3_3 n_t3a3_2 iref n_t3a3_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a3_4 n_t3a3_3 iref n_t3a3_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a3_5 n_t3a3_4 iref n_t3a3_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a3_6 n_t3a3_5 iref n_t3a3_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3a3_7 n_t3a3_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- A3 tail side b: 80 nA = 4 units
xc_t3b0 t3b vc s_t3b vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode unit: weak inversion, V_DSsat ~4 UT
xs_t3b0_1 s_t3b iref n_t3b0_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b0_2 n_t3b0_1 iref n_t3b0_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b0_3 n_t3b0_2 iref n_t3b0_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b0_4 n_t3b0_3 iref n_t3b0_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b0_5 n_t3b0_4 iref n_t3b0_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b0_6 n_t3b0_5 iref n_t3b0_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b0_7 n_t3b0_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t3b1 t3b vc s_t3b vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t3b1_1 s_t3b iref n_t3b1_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b1_2 n_t3b1_1 iref n_t3b1_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b1_3 n_t3b1_2 iref n_t3b1_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b1_4 n_t3b1_3 iref n_t3b1_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b1_5 n_t3b1_4 iref n_t3b1_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b1_6 n_t3b1_5 iref n_t3b1_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b1_7 n_t3b1_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t3b2 t3b vc s_t3b vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t3b2_1 s_t3b iref n_t3b2_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b2_2 n_t3b2_1 iref n_t3b2_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b2_3 n_t3b2_2 iref n_t3b2_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b2_4 n_t3b2_3 iref n_t3b2_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b2_5 n_t3b2_4 iref n_t3b2_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b2_6 n_t3b2_5 iref n_t3b2_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b2_7 n_t3b2_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_t3b3 t3b vc s_t3b vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t3b3_1 s_t3b iref n_t3b3_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b3_2 n_t3b3_1 iref n_t3b3_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b3_3 n_t3b3_2 iref n_t3b3_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b3_4 n_t3b3_3 iref n_t3b3_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b3_5 n_t3b3_4 iref n_t3b3_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b3_6 n_t3b3_5 iref n_t3b3_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_t3b3_7 n_t3b3_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- A1 diffusor-replica feed: 20 nA = 1 unit
xc_r10 r1 vc s_r1 vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode unit: weak inversion, V_DSsat ~4 UT
xs_r10_1 s_r1 iref n_r10_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r10_2 n_r10_1 iref n_r10_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r10_3 n_r10_2 iref n_r10_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r10_4 n_r10_3 iref n_r10_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r10_5 n_r10_4 iref n_r10_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r10_6 n_r10_5 iref n_r10_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r10_7 n_r10_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- A2 diffusor-replica feed: 20 nA = 1 unit
xc_r20 r2 vc s_r2 vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode unit: weak inversion, V_DSsat ~4 UT
xs_r20_1 s_r2 iref n_r20_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r20_2 n_r20_1 iref n_r20_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r20_3 n_r20_2 iref n_r20_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r20_4 n_r20_3 iref n_r20_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r20_5 n_r20_4 iref n_r20_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r20_6 n_r20_5 iref n_r20_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r20_7 n_r20_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- A3 diffusor-replica feed: 30 nA = 1 unit + the half unit below
xc_r30 r3 vc s_r3 vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode unit: weak inversion, V_DSsat ~4 UT
xs_r30_1 s_r3 iref n_r30_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r30_2 n_r30_1 iref n_r30_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r30_3 n_r30_2 iref n_r30_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r30_4 n_r30_3 iref n_r30_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r30_5 n_r30_4 iref n_r30_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r30_6 n_r30_5 iref n_r30_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_r30_7 n_r30_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- buffer bias: 100 nA = 5 units
xc_ib0 ib vc s_ib vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode unit: weak inversion, V_DSsat ~4 UT
xs_ib0_1 s_ib iref n_ib0_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib0_2 n_ib0_1 iref n_ib0_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib0_3 n_ib0_2 iref n_ib0_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib0_4 n_ib0_3 iref n_ib0_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib0_5 n_ib0_4 iref n_ib0_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib0_6 n_ib0_5 iref n_ib0_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib0_7 n_ib0_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_ib1 ib vc s_ib vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_ib1_1 s_ib iref n_ib1_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib1_2 n_ib1_1 iref n_ib1_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib1_3 n_ib1_2 iref n_ib1_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib1_4 n_ib1_3 iref n_ib1_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib1_5 n_ib1_4 iref n_ib1_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib1_6 n_ib1_5 iref n_ib1_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib1_7 n_ib1_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_ib2 ib vc s_ib vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_ib2_1 s_ib iref n_ib2_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib2_2 n_ib2_1 iref n_ib2_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib2_3 n_ib2_2 iref n_ib2_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib2_4 n_ib2_3 iref n_ib2_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib2_5 n_ib2_4 iref n_ib2_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib2_6 n_ib2_5 iref n_ib2_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib2_7 n_ib2_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_ib3 ib vc s_ib vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_ib3_1 s_ib iref n_ib3_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib3_2 n_ib3_1 iref n_ib3_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib3_3 n_ib3_2 iref n_ib3_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib3_4 n_ib3_3 iref n_ib3_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib3_5 n_ib3_4 iref n_ib3_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib3_6 n_ib3_5 iref n_ib3_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib3_7 n_ib3_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_ib4 ib vc s_ib vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_ib4_1 s_ib iref n_ib4_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib4_2 n_ib4_1 iref n_ib4_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib4_3 n_ib4_2 iref n_ib4_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib4_4 n_ib4_3 iref n_ib4_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib4_5 n_ib4_4 iref n_ib4_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib4_6 n_ib4_5 iref n_ib4_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_ib4_7 n_ib4_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- cascode bias vc (see header); supply current ~43 nA at tt
* feeder unit, no cascode: saturated on the pfet diode, carries Isat
xs_fd_1 pg iref n_fd_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_fd_2 n_fd_1 iref n_fd_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_fd_3 n_fd_2 iref n_fd_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_fd_4 n_fd_3 iref n_fd_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_fd_5 n_fd_4 iref n_fd_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_fd_6 n_fd_5 iref n_fd_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_fd_7 n_fd_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet units W=1 L=10: ~2.9 nA each (weak inversion); L=10 for the 7/8 ratio's matching (~2%)
xp_d0 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet diode unit 1 of 8
xp_d1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet diode unit 2 of 8
xp_d2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet diode unit 3 of 8
xp_d3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet diode unit 4 of 8
xp_d4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet diode unit 5 of 8
xp_d5 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet diode unit 6 of 8
xp_d6 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet diode unit 7 of 8
xp_d7 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet diode unit 8 of 8
xp_o0 vc pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet output unit 1 of 7: 7/8 Isat into vc
xp_o1 vc pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet output unit 2 of 7
xp_o2 vc pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet output unit 3 of 7
xp_o3 vc pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet output unit 4 of 7
xp_o4 vc pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet output unit 5 of 7
xp_o5 vc pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet output unit 6 of 7
xp_o6 vc pg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet output unit 7 of 7
xc_vb vc vc y vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode replica, diode: vc = V_GS(cascode) + v(y)
* V_DS replica: carries 7/8 Isat, so v(y) = the V_DS where a unit is at 7/8 of saturation
xs_vb_1 y iref n_vb_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_vb_2 n_vb_1 iref n_vb_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_vb_3 n_vb_2 iref n_vb_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_vb_4 n_vb_3 iref n_vb_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_vb_5 n_vb_4 iref n_vb_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_vb_6 n_vb_5 iref n_vb_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_vb_7 n_vb_6 iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- estimated wire loads (removed when drawn)
Cw_vc vc vss 10f  $ wire load estimate (removed when drawn)
Cw_pg pg vss 5f  $ wire load estimate (removed when drawn)
Cw_y y vss 5f  $ wire load estimate (removed when drawn)
Cw_s_ref s_ref vss 10f  $ wire load estimate (removed when drawn)
Cw_s_t1a s_t1a vss 10f  $ wire load estimate (removed when drawn)
Cw_s_t1b s_t1b vss 10f  $ wire load estimate (removed when drawn)
Cw_s_t2a s_t2a vss 10f  $ wire load estimate (removed when drawn)
Cw_s_t2b s_t2b vss 10f  $ wire load estimate (removed when drawn)
Cw_s_t3a s_t3a vss 10f  $ wire load estimate (removed when drawn)
Cw_s_t3b s_t3b vss 10f  $ wire load estimate (removed when drawn)
Cw_s_r1 s_r1 vss 5f  $ wire load estimate (removed when drawn)
Cw_s_r2 s_r2 vss 5f  $ wire load estimate (removed when drawn)
Cw_s_r3 s_r3 vss 5f  $ wire load estimate (removed when drawn)
Cw_s_ib s_ib vss 10f  $ wire load estimate (removed when drawn)
.ends nerlock_bias
