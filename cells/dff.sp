.subckt dff d clk q vdd vss
+ dvt_mn_up=0 dvt_mn_upd=0 dvt_mn_ck=0 dvt_mn_ckd=0 dvt_mn_sn=0 dvt_mp_n=0 dvt_mp_p=0
+ dvt_sp_dn=0 dvt_sp_dnu=0 dvt_sp_ck=0 dvt_sp_cku=0 dvt_sp_mp=0 dvt_sn_n=0 dvt_sn_p=0
+ dvt_m_n=0 dvt_m_p=0 dvt_mb_n=0 dvt_mb_p=0 dvt_mk_n=0 dvt_mk_p=0 dvt_s_n=0
+ dvt_s_p=0 dvt_sl_n=0 dvt_sl_p=0 dvt_qb_n=0 dvt_qb_p=0 dvt_k_n=0 dvt_k_p=0
+ dvt_kp_n=0 dvt_kp_p=0

* MASTER PHASE, MN = NOR(CLK, SN) AND MP = NOT MN
* mn and mp open the master only after sn has fallen, that is once the slave has closed, and clk
* pulls mn down directly, so the master shuts first on the rising edge. The pmos stack's middle
* node mnu is driven as an inverter of sn, so it never sits between two off devices (a split
* stack node left ngspice no operating point at -20 C).
Nmn_up mnu sn vdd vdd pmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07 delvtrand={dvt_mn_up}
Nmn_upd mnu sn vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_mn_upd}
Nmn_ck mn clk mnu vdd pmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07 delvtrand={dvt_mn_ck}
Nmn_ckd mn clk vss vss nmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07 delvtrand={dvt_mn_ckd}
Nmn_sn mn sn vss vss nmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07 delvtrand={dvt_mn_sn}
* 8 fins for the master gate, the output keeper and the NAND below, so mp is high before sp moves
Nmp_n mp mn vss vss nmos_slvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_mp_n}
Nmp_p mp mn vdd vdd pmos_slvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_mp_p}

* SLAVE PHASE, SP = NAND(CLK, MP) AND SN = NOT SP
* sp falls only once mp is high, so the slave opens after the master has shut. With 12 fins the
* stack pulled sp through 80 % up to 0.8 ps before mp reached it in the ss lane with wl 2, and 8
* fins leave about 1.5 ps between them. spd is the stack node, driven as an inverter of mp for the
* same reason as mnu.
Nsp_dn spd mp vss vss nmos_slvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_sp_dn}
Nsp_dnu spd mp vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_sp_dnu}
Nsp_ck sp clk spd vss nmos_slvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_sp_ck}
Nsp_cku sp clk vdd vdd pmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07 delvtrand={dvt_sp_cku}
Nsp_mp sp mp vdd vdd pmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07 delvtrand={dvt_sp_mp}
* 4 fins into the 12-fin slave nmos, which only finishes the edge that the slave pmos starts
Nsn_n sn sp vss vss nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07 delvtrand={dvt_sn_n}
Nsn_p sn sp vdd vdd pmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07 delvtrand={dvt_sn_p}

* MASTER, D INTO M WHILE THE MASTER PHASE IS OPEN
Nm_n m mn d vss nmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07 delvtrand={dvt_m_n}
Nm_p m mp d vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07 delvtrand={dvt_m_p}
* mb drives the 24 fins of the slave inverter
Nmb_n mb m vss vss nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07 delvtrand={dvt_mb_n}
Nmb_p mb m vdd vdd pmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07 delvtrand={dvt_mb_p}
* The master keeper takes s, which equals m, and holds m only while the slave is open, so it
* never works against the pass gate.
Nmk_n m sn s vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_mk_n}
Nmk_p m sp s vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_mk_p}

* SLAVE DRIVING Q
* 12 fins for the other slice's select, a retimer flop and 10 um of wire
Ns_n s mb vss vss nmos_slvt l=20n nfin=4 nf=3 adej=7.344e-15 asej=7.344e-15 pdej=5.68e-07 psej=5.68e-07 delvtrand={dvt_s_n}
Ns_p s mb vdd vdd pmos_slvt l=20n nfin=4 nf=3 adej=7.344e-15 asej=7.344e-15 pdej=5.68e-07 psej=5.68e-07 delvtrand={dvt_s_p}
Nsl_n q sn s vss nmos_slvt l=20n nfin=4 nf=3 adej=7.344e-15 asej=7.344e-15 pdej=5.68e-07 psej=5.68e-07 delvtrand={dvt_sl_n}
Nsl_p q sp s vdd pmos_slvt l=20n nfin=4 nf=3 adej=7.344e-15 asej=7.344e-15 pdej=5.68e-07 psej=5.68e-07 delvtrand={dvt_sl_p}

* OUTPUT KEEPER, ON WHILE THE MASTER IS OPEN
* single rvt fins, never on together with the slave
Nqb_n qb q vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_qb_n}
Nqb_p qb q vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_qb_p}
Nk_n k qb vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_k_n}
Nk_p k qb vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_k_p}
Nkp_n q mn k vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_kp_n}
Nkp_p q mp k vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_kp_p}

* WIRE LOAD
Cw_mnu mnu vss {0.15f*cfac*wl}
Cw_mn mn vss {0.15f*cfac*wl}
Cw_mp mp vss {0.15f*cfac*wl}
Cw_spd spd vss {0.15f*cfac*wl}
Cw_sp sp vss {0.15f*cfac*wl}
Cw_sn sn vss {0.15f*cfac*wl}
Cw_m m vss {0.15f*cfac*wl}
Cw_mb mb vss {0.15f*cfac*wl}
Cw_s s vss {0.15f*cfac*wl}
Cw_qb qb vss {0.15f*cfac*wl}
Cw_k k vss {0.15f*cfac*wl}
.ends dff
