Nerlock cap: C1 and C2 of the capacitor pair from the AC current into each top plate
* one copy drives c1 with c2 held, the other drives c2 with c1 held
x1 d1 h1 0 nerlock_cpair
vd1 d1 0 dc 0 ac 1
vh1 h1 0 dc 0
x2 h2 d2 0 nerlock_cpair
vd2 d2 0 dc 0 ac 1
vh2 h2 0 dc 0
.control
set num_threads=1
ac lin 1 100k 100k
let w = 2*pi*real(frequency)
let c1_pf = 1e12*imag(-i(vd1))/w
let c2_pf = 1e12*imag(-i(vd2))/w
let match_pct = 100*abs(c2_pf/c1_pf - 1)
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "match_pct = $&match_pct"
.endc
.end
