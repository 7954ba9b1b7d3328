.subckt nerlock_ota_fwd inp inn out ta tb ir vdd vss
* input pair
XM1A da inp ta vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ 80 nA, weak inversion; 64 um2 keeps the offset small beside VL
XM1B out inn tb vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.6 ps=32.6

* mirror load
XM3A da da vdd vdd sky130_fd_pr__pfet_01v8 W=42 L=5.6 ad=12.2 as=12.2 pd=84.6 ps=84.6  $ W/L 7.5 for V_SG ~0.9 V; 235 um2 for G's mismatch, pole sets the excess phase
XM3B out da vdd vdd sky130_fd_pr__pfet_01v8 W=42 L=5.6 ad=12.2 as=12.2 pd=84.6 ps=84.6

* diffusor replicas
XMRA1 ga ga ta vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 3 units, S_r 1.5, 20 nA deep weak inversion
XMRA2 ga ga ta vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRA3 ga ga ta vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB1 gb gb tb vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB2 gb gb tb vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB3 gb gb tb vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* antiparallel diffusors
XMDA ta ga tb vss sky130_fd_pr__nfet_01v8 W=3.73 L=8 ad=1.08 as=1.08 pd=8.04 ps=8.04  $ S_d/S_r 0.31: I_F 6.2 nA, c = I0/(2 I_F) 6.4 for VL 294 mV; W trims G1 and f0; 30 um2 for I_F's mismatch
XMDB tb gb ta vss sky130_fd_pr__nfet_01v8 W=3.73 L=8 ad=1.08 as=1.08 pd=8.04 ps=8.04

* replica feeds, mirror 1:1:1 of ir
XMP0_1 ir ir p0 vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two L=20 segments: W/L 0.1, 160 um2 a device
XMP0_2 p0 ir vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA_1 ga ir pa vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA_2 pa ir vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB_1 gb ir pb vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB_2 pb ir vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends nerlock_ota_fwd
