Nerlock thd: THD at f0 for 100 mVpp at the output, the drive rescaled until it is reached
.include cells/nerlock.spice
.include benches/estimates.sp
* pu = 0 holds the supplies steady for the operating point and AC, and pu = 1 ramps them from 0.
.param vcm=1.0 amp=0.0125 fsig=10k pu=0

* supply and reference
vdd vdd 0 pwl(0 {vdd*(1-pu)} 10u {vdd})
vrs vrs 0 pwl(0 {vdd*(1-pu)} 10u {vdd})
bref vrs iref i=100n*(temper+273.15)/300.15*(pu > 0.5 ? min(time/10u, 1) : 1)

* sine at f0 from 0.2 ms, section and load
vsrc src 0 dc {vcm} ac 1 sin({vcm} {amp} {fsig} 0.2m)
rs src vin 50k
x1 vin out iref vdd 0 nerlock
Cpw out vdd {cpw}  $ buffer's p-well junction, estimate
xcl out 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* f0 and |H(f0)|
op
ac dec 200 1k 100k
let h = v(out)/v(src)
let ph = 180/pi*cph(h)
let mh = mag(h)
meas ac f0 when ph=-90
meas ac hf0 find mh at=f0
let a0 = 0.05/hf0
set fsig = "$&f0"
set hsmall = "$&hf0"
set ain = "$&a0"
let per = 1/f0

* record: 10 periods from 2.2 ms (0.2 ms sine start + 2 ms settling), 256 points a period
let t0 = 2.2m
let tstop = t0 + 10*per
let dt = per/256
set tstop = "$&tstop"
set dt = "$&dt"
alterparam fsig = $fsig
alterparam pu = 1

* rescale the drive until out is 100 mVpp within 0.5 %
repeat 6
  alterparam amp = $ain
  reset
  save v(out)
  tran $dt $tstop 2.2m $dt
  linearize v(out)
  let y = v(out) - mean(v(out))
  let w = 2*pi*$fsig
  let c1 = 2*mean(y*cos(w*time))
  let s1 = 2*mean(y*sin(w*time))
  let vpp = 2*sqrt(c1*c1 + s1*s1)
  let err = abs(vpp/0.1 - 1)
  let gain_pp = vpp/(2*$ain)
  let anew = $ain*0.1/vpp
  echo "thd_iteration: drive $ain V peak gives $&vpp Vpp"
  if err < 0.005
    break
  end
  set ain = "$&anew"
end
let out = v(out)
wrdata thd.txt out
* gain at f0 for this drive over the small-signal gain at f0
let compress_db = db(gain_pp/$hsmall)
echo "compress_db = $&compress_db"
let amp_in_mv = $ain*1000
let f0_khz = $fsig/1000
echo "amp_in_mv = $&amp_in_mv"
echo "f0_thd_khz = $&f0_khz"
.endc
.end
