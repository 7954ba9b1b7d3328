Nerlock tone: the whole section's function in transient, 10 mVpp at 1, 10 and 100 kHz
.include cells/nerlock.spice
.include benches/estimates.sp
.param vcm=1.0 fsig=1k

* supply and reference ramp in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vrs vrs 0 pwl(0 0 10u {vdd})
bref vrs iref i=100n*(temper+273.15)/300.15*min(time/10u, 1)

* tone from 0.2 ms, section and load
vsrc src 0 dc {vcm} sin({vcm} 5m {fsig} 0.2m)
rs src vin 50k
x1 vin out iref vdd 0 nerlock
Cpw out vdd {cpw}  $ buffer's p-well junction, estimate
xcl out 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

* 1 kHz: 2 periods from 2.2 ms, 256 points a period
alterparam fsig = 1k
reset
tran 3.90625u 4.2m 2.2m 3.90625u
linearize v(out)
let out = v(out)
wrdata tone_1k.txt out

* 10 kHz: 10 periods
alterparam fsig = 10k
reset
tran 0.390625u 3.2m 2.2m 0.390625u
linearize v(out)
let out = v(out)
wrdata tone_10k.txt out

* 100 kHz: 100 periods, 64 points a period
alterparam fsig = 100k
reset
tran 0.15625u 3.2m 2.2m 0.15625u
linearize v(out)
let out = v(out)
wrdata tone_100k.txt out
.endc
.end
