.subckt div2 clk rstb q qb vdd vss

* LOCAL CLOCK
* Low-threshold devices everywhere except the keepers, to toggle at 10 GHz at ss.
Nckn_n ckn clk vss vss nmos_lvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nckn_p ckn clk vdd vdd pmos_lvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07

* MASTER, TRANSPARENT WHILE CLK IS LOW, FED BY QB
* Each clocked stack shares its middle node between its n and p halves, as in the dff, because
* split nodes between two off devices left ngspice no operating point at -20 C with the clock
* stopped. The local ckn makes the overlap of clk and ckn one inverter delay, as in a
* transmission-gate flop.
Nmtg_n m ckn qb vss nmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nmtg_p m clk qb vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nmb_na mb m mr vss nmos_lvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nmb_nr mr rstb vss vss nmos_lvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nmb_pa mb m vdd vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nmb_pr mb rstb vdd vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nmfb_n m clk mf vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nmfb_nd mf mb vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nmfb_p m ckn mf vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nmfb_pd mf mb vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07

* CLOCKED SLAVE DRIVING Q
Nsl_n q clk s vss nmos_lvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nsl_nd s mb vss vss nmos_lvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nsl_p q ckn s vdd pmos_lvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nsl_pd s mb vdd vdd pmos_lvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07

* QB AND OUTPUT KEEPER
* Reset forces qb high, so the keeper holds q low while the clock is stopped low.
Nqb_na qb q qr vss nmos_lvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nqb_nr qr rstb vss vss nmos_lvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nqb_pa qb q vdd vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nqb_pr qb rstb vdd vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nkp_n q ckn k vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nkp_nd k qb vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nkp_p q clk k vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nkp_pd k qb vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07

* WIRE LOAD
* a shared stack node keeps the wire of the two nodes it replaced
Cw_ckn ckn vss {0.15f*cfac*wl}
Cw_m m vss {0.15f*cfac*wl}
Cw_mb mb vss {0.15f*cfac*wl}
Cw_mr mr vss {0.15f*cfac*wl}
Cw_mf mf vss {0.3f*cfac*wl}
Cw_s s vss {0.3f*cfac*wl}
Cw_qr qr vss {0.15f*cfac*wl}
Cw_k k vss {0.3f*cfac*wl}
.ends div2
