.subckt retimer d_even r_even e_even d_odd r_odd e_odd ckd ckdb cke ckeb
+ rt_d_even rt_r_even rt_e_even rt_d_odd rt_r_odd rt_e_odd ck8 ck8b vdd vss

* CLOCK BUFFERS
* ck8 comes from ckdb and ck8b from ckd through three equal stages, so the pair is as close to
* antiphase as cml2cmos makes it. The 3-fin rvt inputs are the load that the lane's dummies copy
* on cke and ckeb. lvt and a taper of about 3 keep the delay near 40 ps at ss, because ck8 must
* rise before the odd rank-1 flops switch, 0.5 UI after ckd.
* The last stages drive 27 flops (about 11 clock fins each on ck8 and on ck8b), the divider and
* 30 um.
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

* EVEN EDGE, LATCH ON CK8B, THEN CK8
* e_even changes just after ckd, about 20 ps before ck8, and a flop on ck8b would leave a 1 UI
* path to ck8 that misses its setup at ss with doubled wire loads. A latch, open while ck8b is
* low, holds e_even from ck8b rising until ck8 has taken it, and it reopens as ck8 rises, later
* than the flop's hold.
Nle_pd le_p e_even vdd vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nle_p le_b ck8b le_p vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nle_n le_b ck8 le_n vss nmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nle_nd le_n e_even vss vss nmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nle_out_n e_even2 le_b vss vss nmos_lvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nle_out_p e_even2 le_b vdd vdd pmos_lvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Xe_even3 e_even2 ck8 ck8b rt_e_even vdd vss dff_rt

* ODD GROUP, RANK 2 ON CKD
Xd_odd2 d_odd ck8 ck8b rt_d_odd vdd vss dff_rt
Xr_odd2 r_odd ck8 ck8b rt_r_odd vdd vss dff_rt
Xe_odd2 e_odd ck8 ck8b rt_e_odd vdd vss dff_rt

* WIRE LOAD
Cw_bb1 bb1 vss {0.15f*cfac*wl}
Cw_bb2 bb2 vss {0.15f*cfac*wl}
Cw_bd1 bd1 vss {0.15f*cfac*wl}
Cw_bd2 bd2 vss {0.15f*cfac*wl}
Cw_le_p le_p vss {0.15f*cfac*wl}
Cw_le_n le_n vss {0.15f*cfac*wl}
Cw_le_b le_b vss {0.15f*cfac*wl}
Cw_d_even2 d_even2 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_r_even2 r_even2 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_e_even2 e_even2 vss {max(1f, 0.2f*10)*cfac*wl}
.ends retimer
