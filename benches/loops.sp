Nerlock loops: phase margins of A1, A2 (follower-integrators) and of the FVF loop; A1/A2 phase at f0
.include cells/nerlock.spice
.include benches/estimates.sp
.param vcm=1.0 run1=1 run2=0
vdd vdd 0 {vdd}
vcm cm 0 {vcm}

* unused bank outputs, tails and feeds
vtt tterm 0 0.45
vtr rterm 0 1.0

* L1, A1's loop opened between v2 and A1's inn
vrs1 vrs1 0 {vdd}
bref1 vrs1 iref1 i=100n*(temper+273.15)/300.15
xb1 iref1 l1t1a l1t1b l1t2a l1t2b l1t3a l1t3b l1r1 l1r2 l1r3 l1ib vdd 0 nerlock_bias
vsrc1 src1 0 {vcm}
rs1 src1 l1in 50k
xl1a1 l1in l1y l1v2 l1t1a l1t1b l1r1 vdd 0 nerlock_ota_fwd
Vlp1 l1y l1v2 dc 0 ac {run1}
Ilp1 0 l1v2 dc 0 ac {run2}
xl1c l1v2 l1v3 0 nerlock_cpair
xl1a2 l1v2 l1v3 l1v3 l1t2a l1t2b l1r2 vdd 0 nerlock_ota_fwd
* A3 biased with its inputs at VCM, so the section's own damping stays out of this loop
xl1a3 cm cm l1v2 l1t3a l1t3b l1r3 vdd 0 nerlock_ota_fb
xl1buf l1v3 l1out l1ib l1bx l1bx vdd 0 nerlock_buf
Cpwl1 l1out vdd {cpw}  $ p-well junction, estimate
xl1cl l1out 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4
* second A3, its input gate on v2
vrs1d vrs1d 0 {vdd}
bref1d vrs1d iref1d i=100n*(temper+273.15)/300.15
xb1d iref1d tterm tterm tterm tterm l1dta l1dtb rterm rterm l1dr3 rterm vdd 0 nerlock_bias
vl1do l1do 0 {vcm}
xl1a3d l1v2 cm l1do l1dta l1dtb l1dr3 vdd 0 nerlock_ota_fb

* L2, A2's loop opened between v3 and A2's inn
vrs2 vrs2 0 {vdd}
bref2 vrs2 iref2 i=100n*(temper+273.15)/300.15
xb2 iref2 tterm tterm l2t2a l2t2b l2t3a l2t3b rterm l2r2 l2r3 l2ib vdd 0 nerlock_bias
xl2a2 cm l2y l2v3 l2t2a l2t2b l2r2 vdd 0 nerlock_ota_fwd
Vlp2 l2y l2v3 dc 0 ac {run1}
Ilp2 0 l2v3 dc 0 ac {run2}
xl2c l2c1 l2v3 0 nerlock_cpair
vl2c1 l2c1 0 {vcm}
xl2buf l2v3 l2out l2ib l2bx l2bx vdd 0 nerlock_buf
Cpwl2 l2out vdd {cpw}  $ p-well junction, estimate
xl2cl l2out 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4
vl2do l2do 0 {vcm}
xl2a3d cm l2v3 l2do l2t3a l2t3b l2r3 vdd 0 nerlock_ota_fb

* LB, the buffer's loop opened between x and g
vrsb vrsb 0 {vdd}
brefb vrsb irefb i=100n*(temper+273.15)/300.15
xbb irefb tterm tterm tterm tterm tterm tterm rterm rterm rterm lbib vdd 0 nerlock_bias
xlbbuf cm lbout lbib lbx lbg vdd 0 nerlock_buf
Cpwlb lbout vdd {cpw}  $ p-well junction, estimate
VlpB lbg lbx dc 0 ac {run1}
IlpB 0 lbx dc 0 ac {run2}
xlbcl lbout 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4

* G1, G2: A1 and A2 transconductance, outputs held at VCM
vrsg vrsg 0 {vdd}
brefg vrsg irefg i=100n*(temper+273.15)/300.15
xbg irefg g1ta g1tb g2ta g2tb tterm tterm g1r g2r rterm rterm vdd 0 nerlock_bias
vgin gin 0 dc {vcm} ac 1
xg1 gin cm g1o g1ta g1tb g1r vdd 0 nerlock_ota_fwd
vg1o g1o 0 {vcm}
xg2 gin cm g2o g2ta g2tb g2r vdd 0 nerlock_ota_fwd
vg2o g2o 0 {vcm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let v2 = v(l1v2)
let v3 = v(l2v3)
echo "op_l1_v2_v = $&v2"
echo "op_l2_v3_v = $&v3"

* run 1, voltage injection
ac dec 50 10 10meg
let a1v = v(l1v2)
let a1i = i(vlp1)
let a2v = v(l2v3)
let a2i = i(vlp2)
let bv = v(lbx)
let bi = i(vlpb)
let g = i(vg1o)
wrdata gm_a1.txt g
let g = i(vg2o)
wrdata gm_a2.txt g
set plot1 = $curplot

* run 2, current injection
alterparam run1 = 0
alterparam run2 = 1
reset
ac dec 50 10 10meg
let v1 = {$plot1}.a1v
let i1 = {$plot1}.a1i
let v2 = v(l1v2)
let i2 = i(vlp1)
wrdata loop_a1.txt v1 i1 v2 i2
let v1 = {$plot1}.a2v
let i1 = {$plot1}.a2i
let v2 = v(l2v3)
let i2 = i(vlp2)
wrdata loop_a2.txt v1 i1 v2 i2
let v1 = {$plot1}.bv
let i1 = {$plot1}.bi
let v2 = v(lbx)
let i2 = i(vlpb)
wrdata loop_buf.txt v1 i1 v2 i2
.endc
.end
