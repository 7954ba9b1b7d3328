Nerlock thd_sweep: THD at f0 against output amplitude, 25 to 400 mVpp, the drive rescaled for each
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
set alast = "$&a0"
set tlast = 100
let per = 1/f0

* record: 10 periods from 2.2 ms (0.2 ms sine start + 2 ms settling), 256 points a period
let t0 = 2.2m
let tstop = t0 + 10*per
let dt = per/256
set tstop = "$&tstop"
set dt = "$&dt"
alterparam fsig = $fsig
alterparam pu = 1

* TARGETS
* Each target starts from the last target's drive, scaled. The drive is rescaled until out's
* fundamental is within 0.5 % of the target, in at most 10 runs, and never above 0.5 V peak.
* The last run's record is written either way; reached_N says whether it met the target.
foreach tgt 25 50 100 200 300 400
  let anext = $alast*$tgt/$tlast
  set ain = "$&anext"
  set aprev = 0
  set vprev = 0
  set reached = 0
  repeat 10
    alterparam amp = $ain
    set aused = "$ain"
    reset
    save v(out)
    tran $dt $tstop 2.2m $dt
    linearize v(out)
    let y = v(out) - mean(v(out))
    let w = 2*pi*$fsig
    let c1 = 2*mean(y*cos(w*time))
    let s1 = 2*mean(y*sin(w*time))
    let vpp = 2*sqrt(c1*c1 + s1*s1)
    let target = $tgt/1000
    let err = abs(vpp/target - 1)
    echo "thd_sweep_iteration: $tgt mVpp: drive $ain V peak gives $&vpp Vpp"
    if err < 0.005
      set reached = 1
      break
    end
    let a = $ain
    if a > 0.4999
      if vpp < target
        break
      end
    end
    * next drive: secant once two runs rise, proportional before
    let ap = $aprev
    let vp = $vprev
    let anew = a*target/vpp
    if ap > 0
      if vpp > vp
        let anew = a + (target - vpp)*(a - ap)/(vpp - vp)
      end
    end
    if anew > 3*a
      let anew = 3*a
    end
    if anew < a/3
      let anew = a/3
    end
    if anew > 0.5
      let anew = 0.5
    end
    set aprev = "$ain"
    set vprev = "$&vpp"
    set ain = "$&anew"
  end
  let out = v(out)
  wrdata thd_{$tgt}.txt out
  let drive_mv = $aused*1000
  let out_mvpp = vpp*1000
  echo "drive_mv_$tgt = $&drive_mv"
  echo "out_mvpp_$tgt = $&out_mvpp"
  echo "reached_$tgt = $reached"
  set alast = "$aused"
  set tlast = $tgt
end
let f0_khz = $fsig/1000
echo "f0_thd_khz = $&f0_khz"
.endc
.end
