.subckt nerlock_cpair c1 c2 vss
* C1, rows 1-3 of the ABBA / BAAB / ABBA array
xa1 c1 vss sky130_fd_pr__cap_mim_m3_1 W=25.7 L=25.7  $ 1.337 pF unit; >= 20 um a side keeps the edge term's spread small
xa2 c1 vss sky130_fd_pr__cap_mim_m3_1 W=25.7 L=25.7
xa3 c1 vss sky130_fd_pr__cap_mim_m3_1 W=25.7 L=25.7
xa4 c1 vss sky130_fd_pr__cap_mim_m3_1 W=25.7 L=25.7
xa5 c1 vss sky130_fd_pr__cap_mim_m3_1 W=25.7 L=25.7
xa6 c1 vss sky130_fd_pr__cap_mim_m3_1 W=25.7 L=25.7  $ 6 units, 8.02 pF: f0 10 kHz with G1 0.54 uS

* C2, the B units of the same array
xb1 c2 vss sky130_fd_pr__cap_mim_m3_1 W=25.7 L=25.7
xb2 c2 vss sky130_fd_pr__cap_mim_m3_1 W=25.7 L=25.7
xb3 c2 vss sky130_fd_pr__cap_mim_m3_1 W=25.7 L=25.7
xb4 c2 vss sky130_fd_pr__cap_mim_m3_1 W=25.7 L=25.7
xb5 c2 vss sky130_fd_pr__cap_mim_m3_1 W=25.7 L=25.7
xb6 c2 vss sky130_fd_pr__cap_mim_m3_1 W=25.7 L=25.7
.ends nerlock_cpair
