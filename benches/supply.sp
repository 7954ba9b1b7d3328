Nerlock supply: mean supply current at rest after power-up from 0 V
.include cells/nerlock.spice
.include benches/estimates.sp
.param vcm=1.0

* supply and reference ramp in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
* The bench reference draws from its own source vrs, so idd excludes it.
vrs vrs 0 pwl(0 0 10u {vdd})
bref vrs iref i=100n*(temper+273.15)/300.15*min(time/10u, 1)

* source, section and load
vsrc src 0 pwl(0 0 10u {vcm})
rs src vin 50k
x1 vin out iref vdd 0 nerlock
Cpw out vdd {cpw}  $ buffer's p-well junction, estimate
xcl out 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4

.control
set num_threads=1
save i(vdd) v(x1.v3)

* mean over 3-4 ms
tran 5u 4m 0 5u
meas tran iavg avg i(vdd) from=3m to=4m
meas tran v3 avg v(x1.v3) from=3m to=4m
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
echo "v3_v = $&v3"
.endc
.end
