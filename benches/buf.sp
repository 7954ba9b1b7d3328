Nerlock buffer bench: FVF nerlock_buf into a 2 pF MIM load (gain, window, loop margin, HD3, supply)
.include cells/nerlock_buf.spice
.include benches/estimates.sp

* supply and bias, ramped from 0 V in 10 us for the transient
* The ideal 100 nA sink stands in for the bank in this block bench only.
Vdd vdd 0 DC {vdd} PWL(0 0 10u {vdd})
Ib  ib  0 DC 100n  PWL(0 0 10u 100n)

* VCM, swept by the DC run, and the 10 kHz tone of 100 mVpp from 1 ms
Vcm ncm 0 DC 1.0 PWL(0 0 10u 1.0)
Vsig in ncm DC 0 SIN(0 0.05 10k 1m)

Xdut in out ib x g vdd 0 nerlock_buf

Cpw out vdd {cpw}  $ M1's p-well junction beyond its linear extraction, estimate

* 2 pF sampling load (2.003 pF at tt)
XCL out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

* FVF loop opened between x and g, Middlebrook's double injection
* A voltage injection alone reads about 1.5 deg high, printed as pm_vinj_deg for a check.
Vp g x  DC 0 AC 1
Ip 0 x  DC 0 AC 0

.control
set num_threads=1

* operating point at VCM = 1.0 V
op
let op_out = v(out)
let op_x = v(x)
echo "op_out_v = $&op_out"
echo "op_x_v = $&op_x"

* gain and window from a DC sweep
* 0.4 to 1.6 V in 5 mV steps, so index 120 is 1.0 V, 100 is 0.9 V and 140 is 1.1 V.
dc Vcm 0.4 1.6 5m
let gdc = deriv(v(out))
let vsw = v(in)
let gain = gdc[120]
let gain_min = vecmin(gdc[100,140])
echo "gain = $&gain"
echo "gain_min = $&gain_min"
* Window edges are where the gain falls to 0.9, or the sweep's ends if it never does.
let nlast = length(gdc) - 1
let vlo = vsw[0]
let k = 120
while k > 0
  if gdc[k-1] < 0.9
    let vlo = vsw[k-1] + (0.9 - gdc[k-1])*(vsw[k] - vsw[k-1])/(gdc[k] - gdc[k-1])
    break
  end
  let k = k - 1
end
let vhi = vsw[nlast]
let k = 120
while k < nlast
  if gdc[k+1] < 0.9
    let vhi = vsw[k] + (gdc[k] - 0.9)*(vsw[k+1] - vsw[k])/(gdc[k] - gdc[k+1])
    break
  end
  let k = k + 1
end
if gain < 0.9
  let vlo = 1.0
  let vhi = 1.0
end
echo "vin_lo_v = $&vlo"
echo "vin_hi_v = $&vhi"

* loop gain, voltage then current injection
ac dec 40 1 1g
let tv = -v(x)/v(g)
alter @vp[acmag] = 0
alter @ip[acmag] = 1
ac dec 40 1 1g
let ti = -(i(vp) + 1)/i(vp)
let tvv = ac1.tv
let tl = (tvv*ti - 1)/(tvv + ti + 2)
let tmag = abs(tl)
let tph = 180/pi*cph(tl)
let tvmag = abs(tvv)
let tvph = 180/pi*cph(tvv)
meas ac ugf when tmag=1 fall=1
meas ac phu find tph at=ugf
meas ac ugfv when tvmag=1 fall=1
meas ac phv find tvph at=ugfv
let pm_deg = 180 + phu
let pm_vinj = 180 + phv
let ugf_khz = ugf/1000
let loop_dc = db(tmag[0])
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "pm_vinj_deg = $&pm_vinj"
echo "loop_dc_db = $&loop_dc"

* power-up, idle supply current, then the tone
* The step is fixed at 50 ns and linearized on that grid, 2000 points a cycle.
tran 50n 2.5m 0 50n
meas tran iavg avg i(vdd) from=0.5m to=1m
meas tran pu_out find v(out) at=0.9m
let idd_ua = -iavg*1e6
let pu_dout_mv = (pu_out - op1.op_out)*1000
echo "idd_ua = $&idd_ua"
echo "pu_out_v = $&pu_out"
echo "pu_dout_mv = $&pu_dout_mv"

* HD3 over ten whole cycles, 1.5-2.5 ms
linearize v(out)
* Index 30000 is 1.5 ms on the 50 ns grid, and 49999 the last point before 2.5 ms.
let vo = v(out)[30000,49999]
let tw = time[30000,49999]
let w0 = 2*pi*10k
let a1 = 2*mean(vo*cos(w0*tw))
let b1 = 2*mean(vo*sin(w0*tw))
let a2 = 2*mean(vo*cos(2*w0*tw))
let b2 = 2*mean(vo*sin(2*w0*tw))
let a3 = 2*mean(vo*cos(3*w0*tw))
let b3 = 2*mean(vo*sin(3*w0*tw))
let h1 = sqrt(a1^2 + b1^2)
let h1_mv = 1000*h1
let hd2_db = 20*log10(sqrt(a2^2 + b2^2)/h1)
let hd3_db = 20*log10(sqrt(a3^2 + b3^2)/h1)
echo "h1_mv = $&h1_mv"
echo "hd2_db = $&hd2_db"
echo "hd3_db = $&hd3_db"
.endc
.end
