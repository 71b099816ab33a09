.subckt retimer d_even r_even e_even d_odd r_odd e_odd ckd ckdb cke ckeb
+ rt_d_even rt_r_even rt_e_even rt_d_odd rt_r_odd rt_e_odd ck8 ck8b vdd vss

* CLOCK BUFFERS
* ck8 comes from ckdb and ck8b from ckd through three equal stages, so the pair is as close to
* antiphase as cml2cmos makes it. The 3-fin rvt inputs are the load that the lane's dummies copy
* on cke and ckeb. lvt and a taper of about 3 keep the delay near 40 ps at ss, so that ck8 meets
* the even rank-1 outputs near the middle of their 2 UI window.
* The last stages drive 27 flops (about 11 clock fins each on ck8 and on ck8b), three latches
* (4 fins each), the divider and 30 um.
Nbb1_n bb1 ckdb vss vss nmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nbb1_p bb1 ckdb vdd vdd pmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nbb2_n bb2 bb1 vss vss nmos_lvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Nbb2_p bb2 bb1 vdd vdd pmos_lvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Nbb3_n ck8 bb2 vss vss nmos_lvt l=20n nfin=4 nf=12 adej=2.203e-14 asej=2.57e-14 pdej=1.704e-06 psej=1.988e-06
Nbb3_p ck8 bb2 vdd vdd pmos_lvt l=20n nfin=4 nf=12 adej=2.203e-14 asej=2.57e-14 pdej=1.704e-06 psej=1.988e-06
Nbd1_n bd1 ckd vss vss nmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nbd1_p bd1 ckd vdd vdd pmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nbd2_n bd2 bd1 vss vss nmos_lvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Nbd2_p bd2 bd1 vdd vdd pmos_lvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Nbd3_n ck8b bd2 vss vss nmos_lvt l=20n nfin=4 nf=12 adej=2.203e-14 asej=2.57e-14 pdej=1.704e-06 psej=1.988e-06
Nbd3_p ck8b bd2 vdd vdd pmos_lvt l=20n nfin=4 nf=12 adej=2.203e-14 asej=2.57e-14 pdej=1.704e-06 psej=1.988e-06

* EVEN DATA AND ERROR, TWO RANKS ON CK8
* Their rank-1 flops switch 1.5 UI after ckd, so ck8 meets d_even and r_even near the middle of
* their 2 UI window. The second rank holds each bit one more period, so it leaves with the odd bit
* sampled after it. A first rank on ck8b had a 1 UI path to ck8 that missed its setup at ss with
* doubled wire loads.
Xd_even2 d_even ck8 ck8b d_even2 vdd vss dff_rt
Xr_even2 r_even ck8 ck8b r_even2 vdd vss dff_rt
Xd_even3 d_even2 ck8 ck8b rt_d_even vdd vss dff_rt
Xr_even3 r_even2 ck8 ck8b rt_r_even vdd vss dff_rt

* EVEN EDGE, LATCH OPEN WHILE CK8 IS HIGH, THEN CK8
* e_even changes just after ckd, about 20 ps before ck8, and a flop on ck8b would leave a 1 UI
* path to ck8 that misses its setup at ss with doubled wire loads. The latch holds e_even from
* ck8 falling until ck8 has taken it, and it reopens as ck8 rises, later than the flop's hold.
Xe_even_latch e_even ck8 ck8b e_even2 vdd vss latch_rt
Xe_even3 e_even2 ck8 ck8b rt_e_even vdd vss dff_rt

* ODD DATA AND ERROR, LATCH OPEN WHILE CK8 IS HIGH, THEN CK8
* The odd rank-1 flops switch on cke, 0.5 UI after ckd, and ck8 rises about as late, so a flop on
* ck8 alone would rest on its hold. Each latch closes as ck8 falls, near the middle of the odd
* bit's window, and holds that bit until ck8 rises, so the flop takes the same bit as before and its
* data moves no earlier than the latch's d to q after the edge.
Xd_odd_latch d_odd ck8 ck8b d_odd_held vdd vss latch_rt
Xr_odd_latch r_odd ck8 ck8b r_odd_held vdd vss latch_rt
Xd_odd2 d_odd_held ck8 ck8b rt_d_odd vdd vss dff_rt
Xr_odd2 r_odd_held ck8 ck8b rt_r_odd vdd vss dff_rt

* ODD EDGE ON CK8
* Its rank-1 flop runs on ckdb, so e_odd changes about 1.5 UI before ck8 and 0.5 UI after it. A
* latch closing as ck8 falls would meet it only about 30 ps after it moves at ss with doubled wire
* loads, and lost bits there.
Xe_odd2 e_odd ck8 ck8b rt_e_odd vdd vss dff_rt

* WIRE LOAD
Cw_bb1 bb1 vss {0.15f*cfac*wl}
Cw_bb2 bb2 vss {0.15f*cfac*wl}
Cw_bd1 bd1 vss {0.15f*cfac*wl}
Cw_bd2 bd2 vss {0.15f*cfac*wl}
Cw_d_even2 d_even2 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_r_even2 r_even2 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_e_even2 e_even2 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_d_odd_held d_odd_held vss {max(1f, 0.2f*10)*cfac*wl}
Cw_r_odd_held r_odd_held vss {max(1f, 0.2f*10)*cfac*wl}
.ends retimer
