Nerlock ota_fb: G of A3 at VCM 1.0 V, tail sinks and replica feed from the bias bank
.include cells/nerlock_bias.spice
.param vcm=1.0
* supply and bank, unused ports parked
vdd vdd 0 {vdd}
vrs vrs 0 {vdd}
bref vrs iref i=100n*(temper+273.15)/300.15
vtr rterm 0 1.0
vtt tterm 0 0.45
xb iref tterm tterm tterm tterm t3a t3b rterm rterm r3 rterm vdd 0 nerlock_bias
* amplifier, output held at VCM
vid vid 0 0
bp p 0 v={vcm} + v(vid)/2
bn n 0 v={vcm} - v(vid)/2
xdut p n out t3a t3b r3 vdd 0 nerlock_ota_fb
vout out 0 {vcm}
.control
set num_threads=1
* G from a +/-2 mV differential step
dc vid -0.002 0.002 0.004
let g_us = 1e6*(i(vout)[1] - i(vout)[0])/0.004
echo "g_us = $&g_us"
.endc
.end
