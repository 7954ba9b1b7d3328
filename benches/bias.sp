Nerlock bias bench: the cascode mirror bank nerlock_bias (currents, ratios, own supply current, compliance)
.include cells/nerlock_bias.spice

* supply and PTAT bench reference
vdd vdd 0 {vdd}
vref_sup vrs 0 {vdd}
bref vrs iref i=100n*(temper+273.15)/300.15

* ports held where their loads sit, tails at 0.45 V and feeds at 1.0 V
vt1a t1a 0 0.45
vt1b t1b 0 0.45
vt2a t2a 0 0.45
vt2b t2b 0 0.45
vt3a t3a 0 0.45
vt3b t3b 0 0.45
vr1 r1 0 1.0
vr2 r2 0 1.0
vr3 r3 0 1.0
vib ib 0 1.0

xdut iref t1a t1b t2a t2b t3a t3b r1 r2 r3 ib vdd 0 nerlock_bias

.control
set num_threads=1

* operating point
op
let v_iref = v(iref)
let v_vc = v(xdut.vc)
let v_pg = v(xdut.pg)
let v_y = v(xdut.y)
let v_st1a = v(xdut.s_t1a)
echo "v_iref_v = $&v_iref"
echo "v_vc_v = $&v_vc"
echo "v_pg_v = $&v_pg"
echo "v_y_v = $&v_y"
echo "v_st1a_v = $&v_st1a"

* reference and sink currents
let iref_na = -1e9*i(vref_sup)
echo "iref_na = $&iref_na"
let i_t1a_na = -1e9*i(vt1a)
let i_t1b_na = -1e9*i(vt1b)
let i_t2a_na = -1e9*i(vt2a)
let i_t2b_na = -1e9*i(vt2b)
let i_t3a_na = -1e9*i(vt3a)
let i_t3b_na = -1e9*i(vt3b)
let i_r1_na = -1e9*i(vr1)
let i_r2_na = -1e9*i(vr2)
let i_r3_na = -1e9*i(vr3)
let i_ib_na = -1e9*i(vib)
echo "i_t1a_na = $&i_t1a_na"
echo "i_t1b_na = $&i_t1b_na"
echo "i_t2a_na = $&i_t2a_na"
echo "i_t2b_na = $&i_t2b_na"
echo "i_t3a_na = $&i_t3a_na"
echo "i_t3b_na = $&i_t3b_na"
echo "i_r1_na = $&i_r1_na"
echo "i_r2_na = $&i_r2_na"
echo "i_r3_na = $&i_r3_na"
echo "i_ib_na = $&i_ib_na"

* ratios to the reference
let ratio_t1a = i_t1a_na/iref_na
let ratio_t1b = i_t1b_na/iref_na
let ratio_t2a = i_t2a_na/iref_na
let ratio_t2b = i_t2b_na/iref_na
let ratio_t3a = i_t3a_na/iref_na
let ratio_t3b = i_t3b_na/iref_na
let ratio_r1 = i_r1_na/iref_na
let ratio_r2 = i_r2_na/iref_na
let ratio_r3 = i_r3_na/iref_na
let ratio_ib = i_ib_na/iref_na
echo "ratio_t1a = $&ratio_t1a"
echo "ratio_t1b = $&ratio_t1b"
echo "ratio_t2a = $&ratio_t2a"
echo "ratio_t2b = $&ratio_t2b"
echo "ratio_t3a = $&ratio_t3a"
echo "ratio_t3b = $&ratio_t3b"
echo "ratio_r1 = $&ratio_r1"
echo "ratio_r2 = $&ratio_r2"
echo "ratio_r3 = $&ratio_r3"
echo "ratio_ib = $&ratio_ib"

* bank's own supply current, sinks excluded
let idd_bank_na = -1e9*i(vdd)
echo "idd_bank_na = $&idd_bank_na"

* compliance of t1a, the other ports held
dc vt1a 0 0.45 0.001
let it = -i(vt1a)
let i0 = it[length(it)-1]
let err = abs(it/i0 - 1)
* err crosses 1 % for the last time at the compliance edge
meas dc vmin_t1a_v when err=0.01 cross=last
* index 300 is 0.3 V on the 1 mV sweep
let e03 = 100*(it[300]/i0 - 1)
echo "i_t1a_0v3_err_pct = $&e03"
.endc
.end
