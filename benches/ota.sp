Nerlock ota: linear range, saturation current and G of A1/A2 (fwd) and A3 (fb); G against VCM
.include cells/nerlock.spice
vdd vdd 0 {vdd}

* bank, unused outputs held where the section holds them
vrs vrs 0 {vdd}
bref vrs iref i=100n*(temper+273.15)/300.15
vtr rterm 0 1.0
vtt tterm 0 0.45
xb iref t1a t1b tterm tterm t3a t3b r1 rterm r3 rterm vdd 0 nerlock_bias

* differential input about VCM
vcm cm 0 1.0
vid vid 0 0
bp p 0 v=v(cm) + v(vid)/2
bn n 0 v=v(cm) - v(vid)/2

* A1/A2 and A3, outputs held at VCM
xf p n of t1a t1b r1 vdd 0 nerlock_ota_fwd
vof of cm 0
xr p n or t3a t3b r3 vdd 0 nerlock_ota_fb
vor or cm 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output currents over the differential sweep
dc vid -0.8 0.8 0.004
let vid = v(vid)
let iout = i(vof)
wrdata ota_fwd.txt vid iout
let iout = i(vor)
wrdata ota_fb.txt vid iout

* G against VCM, from +/-2 mV; VCM is a source, so no reset reloads the models
setplot const
let gf = vector(5)
let gr = vector(5)
let vc = vector(5)
let k = 0
foreach vv 0.9 0.95 1.0 1.05 1.1
  alter vcm dc = $vv
  dc vid -0.002 0.002 0.004
  let sf = (i(vof)[1] - i(vof)[0])/0.004
  let sr = (i(vor)[1] - i(vor)[0])/0.004
  let const.gf[const.k] = sf
  let const.gr[const.k] = sr
  let const.k = const.k + 1
end

* largest deviation from the value at 1.0 V
setplot const
let df = 100*abs(gf/gf[2] - 1)
let dr = 100*abs(gr/gr[2] - 1)
let gvcm_fwd_dev_pct = vecmax(df)
let gvcm_fb_dev_pct = vecmax(dr)
echo "gvcm_fwd_dev_pct = $&gvcm_fwd_dev_pct"
echo "gvcm_fb_dev_pct = $&gvcm_fb_dev_pct"
.endc
.end
