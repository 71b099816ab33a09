.subckt retimer d_even r_even e_even d_odd r_odd e_odd ckd ckdb cke ckeb
+ rt_d_even rt_r_even rt_e_even rt_d_odd rt_r_odd rt_e_odd ck8 vdd vss

* CKD BUFFER, FOUR STAGES FOR 24 FLOPS AND A DIVIDER
* ckd and ckdb each carry one 3-fin inverter input here, and the lane gives cke and ckeb the same
* dummy.
Nbd1_n bd1 ckd vss vss nmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nbd1_p bd1 ckd vdd vdd pmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nbd2_n bd2 bd1 vss vss nmos_rvt l=20n nfin=3 nf=3 adej=5.508e-15 asej=5.508e-15 pdej=4.6e-07 psej=4.6e-07
Nbd2_p bd2 bd1 vdd vdd pmos_rvt l=20n nfin=3 nf=3 adej=5.508e-15 asej=5.508e-15 pdej=4.6e-07 psej=4.6e-07
Nbd3_n bd3 bd2 vss vss nmos_rvt l=20n nfin=4 nf=7 adej=1.469e-14 asej=1.469e-14 pdej=1.136e-06 psej=1.136e-06
Nbd3_p bd3 bd2 vdd vdd pmos_rvt l=20n nfin=4 nf=7 adej=1.469e-14 asej=1.469e-14 pdej=1.136e-06 psej=1.136e-06
Nbd4_n ck8 bd3 vss vss nmos_rvt l=20n nfin=4 nf=22 adej=4.039e-14 asej=4.406e-14 pdej=3.124e-06 psej=3.408e-06
Nbd4_p ck8 bd3 vdd vdd pmos_rvt l=20n nfin=4 nf=22 adej=4.039e-14 asej=4.406e-14 pdej=3.124e-06 psej=3.408e-06

* CKDB BUFFER
Nbb1_n bb1 ckdb vss vss nmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nbb1_p bb1 ckdb vdd vdd pmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nbb2_n ckdb8 bb1 vss vss nmos_rvt l=20n nfin=3 nf=3 adej=5.508e-15 asej=5.508e-15 pdej=4.6e-07 psej=4.6e-07
Nbb2_p ckdb8 bb1 vdd vdd pmos_rvt l=20n nfin=3 nf=3 adej=5.508e-15 asej=5.508e-15 pdej=4.6e-07 psej=4.6e-07

* EVEN GROUP, RANK 2 ON CKDB
Xd_even2 d_even ckdb8 d_even2 vdd vss dff
Xr_even2 r_even ckdb8 r_even2 vdd vss dff
Xe_even2 e_even ckdb8 e_even2 vdd vss dff

* EVEN GROUP, RANK 3 ON CKD
Xd_even3 d_even2 ck8 rt_d_even vdd vss dff
Xr_even3 r_even2 ck8 rt_r_even vdd vss dff
Xe_even3 e_even2 ck8 rt_e_even vdd vss dff

* ODD GROUP, RANK 2 ON CKD
Xd_odd2 d_odd ck8 rt_d_odd vdd vss dff
Xr_odd2 r_odd ck8 rt_r_odd vdd vss dff
Xe_odd2 e_odd ck8 rt_e_odd vdd vss dff

* WIRE LOAD
Cw_bd1 bd1 vss {0.15f*cfac*wl}
Cw_bd2 bd2 vss {0.15f*cfac*wl}
Cw_bd3 bd3 vss {0.15f*cfac*wl}
Cw_bb1 bb1 vss {0.15f*cfac*wl}
Cw_ckdb8 ckdb8 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_d_even2 d_even2 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_r_even2 r_even2 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_e_even2 e_even2 vss {max(1f, 0.2f*10)*cfac*wl}
.ends retimer
