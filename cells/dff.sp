.subckt dff d clk q vdd vss
+ dvt_ckn_n=0 dvt_ckn_p=0 dvt_ckp_n=0 dvt_ckp_p=0 dvt_mtg_n=0 dvt_mtg_p=0 dvt_mtg_pd=0 dvt_m_n=0
+ dvt_m_p=0 dvt_mfb_n=0 dvt_mfb_nd=0 dvt_mfb_p=0 dvt_mfb_pd=0 dvt_sl_n=0 dvt_sl_nd=0 dvt_sl_p=0
+ dvt_sl_pd=0 dvt_qb_n=0 dvt_qb_p=0 dvt_kp_n=0 dvt_kp_nd=0 dvt_kp_p=0 dvt_kp_pd=0

* LOCAL CLOCK
* slvt in the clock, master and slave: flop, mux select and setup must fit in one UI at ss.
Nckn_n ckn clk vss vss nmos_slvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_ckn_n}
Nckn_p ckn clk vdd vdd pmos_slvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_ckn_p}
* ckp closes the master's second pmos two stages after clk. With clk alone, a slow clock edge
* shut the pmos half early and set the rising setup (13.6 ps against 9.1 falling at ss, wl 2).
Nckp_n ckp ckn vss vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07 delvtrand={dvt_ckp_n}
Nckp_p ckp ckn vdd vdd pmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07 delvtrand={dvt_ckp_p}

* MASTER, TRANSPARENT WHILE CLK IS LOW
* A 2-fin pass gate and the second pmos are all the mux or slicer sees. The 4-fin inverter
* drives the 24 fins of the slave stack, and the 1-fin feedback is weak enough for the gate to
* overwrite.
* Every clocked stack in this cell shares its middle node between its n and p halves, so an
* inverter always drives that node and the clocked pair passes it as a transmission gate. Split
* stack nodes sit between two off devices and only leakage sets them, which leaves ngspice no
* operating point at -20 C.
Nmtg_n m ckn d vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07 delvtrand={dvt_mtg_n}
Nmtg_p m clk d vdd pmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07 delvtrand={dvt_mtg_p}
Nmtg_pd m ckp d vdd pmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07 delvtrand={dvt_mtg_pd}
Nm_n mb m vss vss nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07 delvtrand={dvt_m_n}
Nm_p mb m vdd vdd pmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07 delvtrand={dvt_m_p}
Nmfb_n m clk mf vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_mfb_n}
Nmfb_nd mf mb vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_mfb_nd}
Nmfb_p m ckn mf vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_mfb_p}
Nmfb_pd mf mb vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_mfb_pd}

* CLOCKED SLAVE DRIVING Q
* Three fingers for the mux select and the retimer input that q drives in the slice.
Nsl_n q clk s vss nmos_slvt l=20n nfin=4 nf=3 adej=7.344e-15 asej=7.344e-15 pdej=5.68e-07 psej=5.68e-07 delvtrand={dvt_sl_n}
Nsl_nd s mb vss vss nmos_slvt l=20n nfin=4 nf=3 adej=7.344e-15 asej=7.344e-15 pdej=5.68e-07 psej=5.68e-07 delvtrand={dvt_sl_nd}
Nsl_p q ckn s vdd pmos_slvt l=20n nfin=4 nf=3 adej=7.344e-15 asej=7.344e-15 pdej=5.68e-07 psej=5.68e-07 delvtrand={dvt_sl_p}
Nsl_pd s mb vdd vdd pmos_slvt l=20n nfin=4 nf=3 adej=7.344e-15 asej=7.344e-15 pdej=5.68e-07 psej=5.68e-07 delvtrand={dvt_sl_pd}

* OUTPUT KEEPER, ON WHILE CLK IS LOW
* single fins, so the slave overwrites q without a fight
Nqb_n qb q vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_qb_n}
Nqb_p qb q vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_qb_p}
Nkp_n q ckn k vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_kp_n}
Nkp_nd k qb vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_kp_nd}
Nkp_p q clk k vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_kp_p}
Nkp_pd k qb vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_kp_pd}

* WIRE LOAD
* a shared stack node keeps the wire of the two nodes it replaced
Cw_ckn ckn vss {0.15f*cfac*wl}
Cw_ckp ckp vss {0.15f*cfac*wl}
Cw_m m vss {0.15f*cfac*wl}
Cw_mb mb vss {0.15f*cfac*wl}
Cw_mf mf vss {0.3f*cfac*wl}
Cw_s s vss {0.3f*cfac*wl}
Cw_qb qb vss {0.15f*cfac*wl}
Cw_k k vss {0.3f*cfac*wl}
.ends dff
