Nerlock ac: f0 and Q of the section from the source through 50 kOhm, 2 pF load
.include cells/nerlock.spice
.include benches/estimates.sp
.param vcm=1.0
vdd vdd 0 {vdd}

* PTAT bench reference (outside the IP), scaled by irefscale for the record's tolerance runs
.param irefscale=1
vrs vrs 0 {vdd}
bref vrs iref i={100n*irefscale}*(temper+273.15)/300.15

* source and section
vsrc src 0 dc {vcm} ac 1
rs src vin 50k
x1 vin out iref vdd 0 nerlock
Cpw out vdd {cpw}  $ buffer's p-well junction, estimate

* 2 pF sampling load
xcl out 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let v3 = v(x1.v3)
let ov = v(out)
echo "op_v3_v = $&v3"
echo "op_out_v = $&ov"

* No AC data is written unless v3 sits at VCM, so a wrong operating point fails the measurement.
let dv = abs(v3 - 1.0)
if dv < 0.02
  ac dec 100 50 1meg
  let h = v(out)/v(src)
  wrdata ac.txt h
else
  echo "ERROR: operating point: v3 is not at VCM; no AC data written"
end
.endc
.end
