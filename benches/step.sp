Nerlock step: two full-supply input steps; ringing from 2 ms after each, and v2/v3 drift
.include cells/nerlock.spice
.include benches/estimates.sp
.param vcm=1.0

* supply and reference ramp in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vrs vrs 0 pwl(0 0 10u {vdd})
bref vrs iref i=100n*(temper+273.15)/300.15*min(time/10u, 1)

* input steps
* The input returns to VCM 0.5 ms after each rail, before the windows at 3-5 ms and 8-10 ms.
vsrc src 0 pwl(0 0 10u {vcm} 1m {vcm} 1.001m 0 1.5m 0 1.501m {vdd} 2m {vdd} 2.001m {vcm}
+ 6m {vcm} 6.001m {vdd} 6.5m {vdd} 6.501m 0 7m 0 7.001m {vcm} 10m {vcm})
rs src vin 50k

* section and load
x1 vin out iref vdd 0 nerlock
Cpw out vdd {cpw}  $ buffer's p-well junction, estimate
xcl out 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(x1.v2) v(x1.v3)
tran 2u 10m 0 2u
let out = v(out)
let v2 = v(x1.v2)
let v3 = v(x1.v3)
wrdata step.txt out v2 v3
.endc
.end
