.subckt dff d clk q vdd vss

* LOCAL CLOCK
* slvt in the clock, master and slave: flop, mux select and setup must fit in one UI at ss.
Nckn_n ckn clk vss vss nmos_slvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nckn_p ckn clk vdd vdd pmos_slvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
* ckp closes the master's second pmos two stages after clk. With clk alone, a slow clock edge
* shut the pmos half early and set the rising setup (13.6 ps against 9.1 falling at ss, wl 2).
Nckp_n ckp ckn vss vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nckp_p ckp ckn vdd vdd pmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07

* MASTER, TRANSPARENT WHILE CLK IS LOW
* A 2-fin pass gate and the second pmos are all the mux or slicer sees. The 4-fin inverter
* drives the 24 fins of the slave stack, and the 1-fin feedback is weak enough for the gate to
* overwrite.
* Every clocked stack in this cell shares its middle node between its n and p halves, so an
* inverter always drives that node and the clocked pair passes it as a transmission gate. Split
* stack nodes sit between two off devices and only leakage sets them, which leaves ngspice no
* operating point at -20 C.
Nmtg_n m ckn d vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nmtg_p m clk d vdd pmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nmtg_pd m ckp d vdd pmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nm_n mb m vss vss nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nm_p mb m vdd vdd pmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nmfb_n m clk mf vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nmfb_nd mf mb vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nmfb_p m ckn mf vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nmfb_pd mf mb vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07

* CLOCKED SLAVE DRIVING Q
* Three fingers for the mux select and the retimer input that q drives in the slice.
Nsl_n q clk s vss nmos_slvt l=20n nfin=4 nf=3 adej=7.344e-15 asej=7.344e-15 pdej=5.68e-07 psej=5.68e-07
Nsl_nd s mb vss vss nmos_slvt l=20n nfin=4 nf=3 adej=7.344e-15 asej=7.344e-15 pdej=5.68e-07 psej=5.68e-07
Nsl_p q ckn s vdd pmos_slvt l=20n nfin=4 nf=3 adej=7.344e-15 asej=7.344e-15 pdej=5.68e-07 psej=5.68e-07
Nsl_pd s mb vdd vdd pmos_slvt l=20n nfin=4 nf=3 adej=7.344e-15 asej=7.344e-15 pdej=5.68e-07 psej=5.68e-07

* OUTPUT KEEPER, ON WHILE CLK IS LOW
* single fins, so the slave overwrites q without a fight
Nqb_n qb q vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nqb_p qb q vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nkp_n q ckn k vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nkp_nd k qb vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nkp_p q clk k vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nkp_pd k qb vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07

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
