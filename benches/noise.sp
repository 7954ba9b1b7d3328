Nerlock noise: output noise from 100 Hz to 100 kHz, integrated, from .noise
.include cells/nerlock.spice
.include benches/estimates.sp
.param vcm=1.0
vdd vdd 0 {vdd}

* PTAT bench reference
vrs vrs 0 {vdd}
bref vrs iref i=100n*(temper+273.15)/300.15

* source, section and load
vsrc src 0 dc {vcm} ac 1
rs src vin 50k
x1 vin out iref vdd 0 nerlock
Cpw out vdd {cpw}  $ buffer's p-well junction, estimate
xcl out 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4

* The deck keeps the default sparse solver, because KLU breaks .noise.
.control
set num_threads=1
set wr_vecnames

* operating point
op
let v3 = v(x1.v3)
echo "op_v3_v = $&v3"

* noise only with v3 at VCM
let dv = abs(v3 - 1.0)
if dv < 0.02
  noise v(out) vsrc dec 50 100 100k
  setplot noise1
  wrdata noise.txt onoise_spectrum
  setplot noise2
  let vn_uv = onoise_total*1e6
  echo "vn_uv = $&vn_uv"
else
  echo "ERROR: operating point: v3 is not at VCM; no noise figure"
end
.endc
.end
