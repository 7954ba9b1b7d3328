.subckt nerlock_ota_fb inp inn out ta tb ir vdd vss
* input pair
XM1A da inp ta vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ 60 nA, weak inversion; offset small beside VL3
XM1B out inn tb vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.6 ps=32.6

* mirror load
XM3A da da vdd vdd sky130_fd_pr__pfet_01v8 W=42 L=5.6 ad=12.2 as=12.2 pd=84.6 ps=84.6  $ as in A1/A2; A3's phase moves only f0
XM3B out da vdd vdd sky130_fd_pr__pfet_01v8 W=42 L=5.6 ad=12.2 as=12.2 pd=84.6 ps=84.6

* diffusor replicas
XMRA1 ga ga ta vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 units, 20 nA
XMRA2 ga ga ta vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB1 gb gb tb vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB2 gb gb tb vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* antiparallel diffusors
XMDA1 ta ga tb vss sky130_fd_pr__nfet_01v8 W=4.2 L=8 ad=1.22 as=1.22 pd=8.98 ps=8.98  $ S_d/S_r 1.05: I_F 21 nA, c 1.43, near the pair's cubic-free 1.59; W trims G3 and Q
XMDA2 ta ga tb vss sky130_fd_pr__nfet_01v8 W=4.2 L=8 ad=1.22 as=1.22 pd=8.98 ps=8.98
XMDB1 tb gb ta vss sky130_fd_pr__nfet_01v8 W=4.2 L=8 ad=1.22 as=1.22 pd=8.98 ps=8.98
XMDB2 tb gb ta vss sky130_fd_pr__nfet_01v8 W=4.2 L=8 ad=1.22 as=1.22 pd=8.98 ps=8.98

* replica feeds, mirror 1:1:1 of ir
XMP0_1 ir ir p0 vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two L=20 segments: W/L 0.1, 160 um2 a device
XMP0_2 p0 ir vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA_1 ga ir pa vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA_2 pa ir vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB_1 gb ir pb vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB_2 pb ir vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends nerlock_ota_fb
