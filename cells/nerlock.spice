.subckt nerlock vin out iref vdd vss
* forward integrators and feedback
xa1 vin v2 v2 t1a t1b r1 vdd vss nerlock_ota_fwd
xa2 v2 v3 v3 t2a t2b r2 vdd vss nerlock_ota_fwd
xa3 v2 v3 v2 t3a t3b r3 vdd vss nerlock_ota_fb
xc v2 v3 vss nerlock_cpair

* bias bank and output buffer
xbias iref t1a t1b t2a t2b t3a t3b r1 r2 r3 ib vdd vss nerlock_bias
xbuf v3 out ib bx bx vdd vss nerlock_buf  $ x joined to g here, so the loops bench can open the FVF loop

.ends nerlock
