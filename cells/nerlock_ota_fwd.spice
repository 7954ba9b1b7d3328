.subckt nerlock_ota_fwd inp inn out ta tb ir vdd vss
* input pair
XM1A da inp ta vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 80 nA, weak inversion; 64 um2 keeps the offset small beside VL
XM1B out inn tb vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load
XM3A da da vdd vdd sky130_fd_pr__pfet_01v8 W=42 L=5.6 ad=12.18 as=12.18 pd=84.58 ps=84.58  $ W/L 7.5 for V_SG ~0.9 V; 235 um2 for G's mismatch, pole sets the excess phase
XM3B out da vdd vdd sky130_fd_pr__pfet_01v8 W=42 L=5.6 ad=12.18 as=12.18 pd=84.58 ps=84.58

* diffusor replicas, two segments
XMRA_1 ga ga ya vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ W/L 1/86 at 20 nA: replica and diffusors in moderate inversion, where the sinh law flattens
XMRA_2 ya ga ta vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRB_1 gb gb yb vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRB_2 yb gb tb vss sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* antiparallel diffusors, four segments
XMDA_1 ta ga xa1 vss sky130_fd_pr__nfet_01v8 W=0.65 L=17.25 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ W/L 0.65/69: I_F for c ~7 and VL ~310 mV; L trims G1 and f0; long segments hold G over corners
XMDA_2 xa1 ga xa2 vss sky130_fd_pr__nfet_01v8 W=0.65 L=17.25 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDA_3 xa2 ga xa3 vss sky130_fd_pr__nfet_01v8 W=0.65 L=17.25 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDA_4 xa3 ga tb vss sky130_fd_pr__nfet_01v8 W=0.65 L=17.25 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDB_1 tb gb xb1 vss sky130_fd_pr__nfet_01v8 W=0.65 L=17.25 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDB_2 xb1 gb xb2 vss sky130_fd_pr__nfet_01v8 W=0.65 L=17.25 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDB_3 xb2 gb xb3 vss sky130_fd_pr__nfet_01v8 W=0.65 L=17.25 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDB_4 xb3 gb ta vss sky130_fd_pr__nfet_01v8 W=0.65 L=17.25 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* replica feeds, mirror 1:1:1 of ir
XMP0_1 ir ir p0 vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two L=20 segments: W/L 0.1, 160 um2 a device
XMP0_2 p0 ir vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA_1 ga ir pa vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA_2 pa ir vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB_1 gb ir pb vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB_2 pb ir vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends nerlock_ota_fwd
