.subckt nerlock vin out iref vdd vss
* forward integrators and feedback
xa1 vin v2 v2 t1a t1b r1 vdd vss nerlock_ota_fwd
xa2 v2 v3 v3 t2a t2b r2 vdd vss nerlock_ota_fwd
xa3 v2 v3 v2 t3a t3b r3 vdd vss nerlock_ota_fb
xc v2 v3 vss nerlock_cpair

* bias bank and output buffer
xbias iref t1a t1b t2a t2b t3a t3b r1 r2 r3 ib vdd vss nerlock_bias
xbuf v3 out ib bx bx vdd vss nerlock_buf  $ x joined to g here, so the loops bench can open the FVF loop

* estimated wire loads between the blocks
Cw_v2 v2 vss 20f
Cw_v3 v3 vss 20f
Cw_t1a t1a vss 10f
Cw_t1b t1b vss 10f
Cw_t2a t2a vss 10f
Cw_t2b t2b vss 10f
Cw_t3a t3a vss 10f
Cw_t3b t3b vss 10f
Cw_r1 r1 vss 10f
Cw_r2 r2 vss 10f
Cw_r3 r3 vss 10f
Cw_ib ib vss 10f
Cw_bx bx vss 5f
.ends nerlock
