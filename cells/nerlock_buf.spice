.subckt nerlock_buf in out ib x g vdd vss
* bias mirror, 1:10 into x
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode at 100 nA; L=10 for output resistance at x
XMP1  x ib vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ V_SDsat ~0.1 V, x reaches vdd - 0.15 V
XMP2  x ib vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3  x ib vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4  x ib vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5  x ib vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6  x ib vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7  x ib vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP8  x ib vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP9  x ib vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP10 x ib vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower, body on its source
XM1 x in out out sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA moderate inversion, gm1 ~17 uS puts the second pole at ~1.3 MHz; isolated p-well, body effect would cap gain at ~0.8

* shunt device
XM2 out g vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong inversion (Vov ~0.31 V) lifts the window's upper edge; low gm2 keeps the loop slow

* loop compensation, four units on one vss plate
XCC1 x vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1  $ 2.00 pF in all at tt: UGF ~0.45 MHz, a third of gm1/CL; tracks the MIM load
XCC2 x vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1  $ units inside the kit's 30 um PCell range
XCC3 x vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
XCC4 x vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
.ends nerlock_buf
