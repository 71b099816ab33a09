DFE feedback timing, both slices with their rank-1 flops
* The slice netlist is reached through $ROOT, which the bench script exports, because ngrun
* copies this deck into the run folder.
.include $ROOT/netlists/rx_slice.sp
.param vcm={vdd-0.175*rfac}
.param yhi={vcm+50m} ymid={vcm} ylo={vcm-50m}

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCKS
* ckd rises at 100 ps, then cke, ckdb and ckeb each 0.5 UI later (source crossings).
Vckd ckd_src 0 PULSE(0 {vdd} 90p 20p 20p 42.5p 125p)
Vcke cke_src 0 PULSE(0 {vdd} 121.25p 20p 20p 42.5p 125p)
Vckdb ckdb_src 0 PULSE(0 {vdd} 152.5p 20p 20p 42.5p 125p)
Vckeb ckeb_src 0 PULSE(0 {vdd} 183.75p 20p 20p 42.5p 125p)
Xdrv_ckd ckd_src ckd vdd 0 clock_driver
Xdrv_cke cke_src cke vdd 0 clock_driver
Xdrv_ckdb ckdb_src ckdb vdd 0 clock_driver
Xdrv_ckeb ckeb_src ckeb vdd 0 clock_driver

.subckt clock_driver src out vdd vss
* the last two stages of cml2cmos
Rsrc src in {50*rfac}
Nstage1_n mid in vss vss nmos_lvt l=20n nfin=2 nf=3 adej=3.672e-15 asej=3.672e-15 pdej=3.52e-07 psej=3.52e-07
Nstage1_p mid in vdd vdd pmos_lvt l=20n nfin=2 nf=3 adej=3.672e-15 asej=3.672e-15 pdej=3.52e-07 psej=3.52e-07
* three slicers, a flop and 8 fF of wire on the data clocks
Nstage2_n out mid vss vss nmos_lvt l=20n nfin=4 nf=6 adej=1.102e-14 asej=1.469e-14 pdej=8.52e-07 psej=1.136e-06
Nstage2_p out mid vdd vdd pmos_lvt l=20n nfin=4 nf=6 adej=1.102e-14 asej=1.469e-14 pdej=8.52e-07 psej=1.136e-06
Cw_in in vss {0.15f*cfac*wl}
Cw_mid mid vss {0.15f*cfac*wl}
Cw_out out vss {8f*cfac*wl}
.ends clock_driver

* DATA
* 32 symbols repeating every 2 ns, yp - yn at +100, 0 or -100 mV. Each is centred 27.5 ps after
* its clock's source edge, where the driven clock reaches the slicers. A 0 symbol lies between
* the two h1 thresholds, so a change of select then reaches the flop's master and the loop path
* binds.
Vyp yp_src 0 PWL(
+ 0p {ymid} 88.75p {ymid} 103.75p {ylo} 213.75p {ylo} 228.75p {ymid} 276.25p {ymid}
+ 291.25p {ylo} 401.25p {ylo} 416.25p {yhi} 588.75p {yhi} 603.75p {ymid} 651.25p {ymid}
+ 666.25p {yhi} 776.25p {yhi} 791.25p {ymid} 901.25p {ymid} 916.25p {ylo} 963.75p {ylo}
+ 978.75p {ymid} 1026.25p {ymid} 1041.25p {ylo} 1151.25p {ylo} 1166.25p {ymid} 1276.25p {ymid}
+ 1291.25p {yhi} 1338.75p {yhi} 1353.75p {ylo} 1401.25p {ylo} 1416.25p {ymid} 1463.75p {ymid}
+ 1478.75p {ylo} 1526.25p {ylo} 1541.25p {yhi} 1588.75p {yhi} 1603.75p {ymid} 1651.25p {ymid}
+ 1666.25p {ylo} 1776.25p {ylo} 1791.25p {ymid} 1838.75p {ymid} 1853.75p {yhi} 2026.25p {yhi}
+ 2041.25p {ymid} 2088.75p {ymid}) r=88.75p
Vyn yn_src 0 PWL(
+ 0p {ymid} 88.75p {ymid} 103.75p {yhi} 213.75p {yhi} 228.75p {ymid} 276.25p {ymid}
+ 291.25p {yhi} 401.25p {yhi} 416.25p {ylo} 588.75p {ylo} 603.75p {ymid} 651.25p {ymid}
+ 666.25p {ylo} 776.25p {ylo} 791.25p {ymid} 901.25p {ymid} 916.25p {yhi} 963.75p {yhi}
+ 978.75p {ymid} 1026.25p {ymid} 1041.25p {yhi} 1151.25p {yhi} 1166.25p {ymid} 1276.25p {ymid}
+ 1291.25p {ylo} 1338.75p {ylo} 1353.75p {yhi} 1401.25p {yhi} 1416.25p {ymid} 1463.75p {ymid}
+ 1478.75p {yhi} 1526.25p {yhi} 1541.25p {ylo} 1588.75p {ylo} 1603.75p {ymid} 1651.25p {ymid}
+ 1666.25p {yhi} 1776.25p {yhi} 1791.25p {ymid} 1838.75p {ymid} 1853.75p {ylo} 2026.25p {ylo}
+ 2041.25p {ymid} 2088.75p {ymid}) r=88.75p
Rdp yp_src yp {175*rfac}
Rdn yn_src yn {175*rfac}
Cw_yp yp 0 {8f*cfac*wl}
Cw_yn yn 0 {8f*cfac*wl}

* THRESHOLDS
* h1 at +-20 mV, error and edge slicers at 0, each through the DAC's output resistance
Vh1p h1p_src 0 {vcm+10m}
Vh1n h1n_src 0 {vcm-10m}
Vref ref_src 0 {vcm}
Rh1p h1p_src h1p {2.5k*rfac}
Rh1n h1n_src h1n {2.5k*rfac}
Rrp ref_src rp {2.5k*rfac}
Rrn ref_src rn {2.5k*rfac}
Rep ref_src ep {2.5k*rfac}
Ren ref_src en {2.5k*rfac}
Cdec_h1p h1p 0 {100f*cfac}
Cdec_h1n h1n 0 {100f*cfac}
Cdec_rp rp 0 {100f*cfac}
Cdec_rn rn 0 {100f*cfac}
Cdec_ep ep 0 {100f*cfac}
Cdec_en en 0 {100f*cfac}
Cw_h1p h1p 0 {6f*cfac*wl}
Cw_h1n h1n 0 {6f*cfac*wl}
Cw_rp rp 0 {6f*cfac*wl}
Cw_rn rn 0 {6f*cfac*wl}
Cw_ep ep 0 {6f*cfac*wl}
Cw_en en 0 {6f*cfac*wl}

* SLICES
Xeven yp yn h1p h1n rp rn ep en ckd cke ckeb d_odd d_even r_even e_even vdd 0 rx_slice
Xodd yp yn h1p h1n rp rn ep en ckdb ckeb cke d_even d_odd r_odd e_odd vdd 0 rx_slice

* RETIMER INPUTS
* A retimer flop with ck low and ckb high leaves its master open, which presents its data pin.
Cw_d_even d_even 0 {2f*cfac*wl}
Cw_d_odd d_odd 0 {2f*cfac*wl}
Cw_r_even r_even 0 {2f*cfac*wl}
Cw_r_odd r_odd 0 {2f*cfac*wl}
Cw_e_even e_even 0 {2f*cfac*wl}
Cw_e_odd e_odd 0 {2f*cfac*wl}
Xret_d_even d_even 0 vdd ret_d_even vdd 0 dff_rt
Xret_d_odd d_odd 0 vdd ret_d_odd vdd 0 dff_rt
Xret_r_even r_even 0 vdd ret_r_even vdd 0 dff_rt
Xret_r_odd r_odd 0 vdd ret_r_odd vdd 0 dff_rt
Xret_e_even e_even 0 vdd ret_e_even vdd 0 dff_rt
Xret_e_odd e_odd 0 vdd ret_e_odd vdd 0 dff_rt
Cw_ret_d_even ret_d_even 0 {0.15f*cfac*wl}
Cw_ret_d_odd ret_d_odd 0 {0.15f*cfac*wl}
Cw_ret_r_even ret_r_even 0 {0.15f*cfac*wl}
Cw_ret_r_odd ret_r_odd 0 {0.15f*cfac*wl}
Cw_ret_e_even ret_e_even 0 {0.15f*cfac*wl}
Cw_ret_e_odd ret_e_odd 0 {0.15f*cfac*wl}

.control
tran 0.5p 3100p 0 0.5p
let plus_even = v(xeven.q_plus)
let minus_even = v(xeven.q_minus)
let plus_odd = v(xodd.q_plus)
let minus_odd = v(xodd.q_minus)
let clock_d = v(ckd)
let clock_e = v(cke)
let clock_db = v(ckdb)
let clock_eb = v(ckeb)
let data_even = v(d_even)
let data_odd = v(d_odd)
let err_even = v(xeven.q_err)
let err_odd = v(xodd.q_err)
let edge_even = v(xeven.q_edge)
let edge_odd = v(xodd.q_edge)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata dfe_slack.txt clock_d clock_e clock_db clock_eb plus_even minus_even plus_odd minus_odd data_even data_odd err_even err_odd edge_even edge_odd
let end_ps = 1e12*time[length(time)-1]
echo "end_ps = $&end_ps"
.endc

.end
