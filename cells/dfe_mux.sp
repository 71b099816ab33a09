.subckt dfe_mux a b sel y vdd vss
+ dvt_selb_n=0 dvt_selb_p=0 dvt_a_n=0 dvt_a_nd=0 dvt_a_p=0 dvt_a_pd=0 dvt_b_n=0 dvt_b_nd=0 dvt_b_p=0
+ dvt_b_pd=0 dvt_y_n=0 dvt_y_p=0

* SELECT INVERTER
* slvt throughout, since sel closes the DFE loop. The inverter is doubled because half the
* select edges reach y through selb.
Nselb_n selb sel vss vss nmos_slvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_selb_n}
Nselb_p selb sel vdd vdd pmos_slvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_selb_p}

* TRISTATE LEGS INTO YB
* Select devices sit next to yb so that the stack node is already charged when sel switches.
* Each stack drives yb and the 30 fins of the output driver on its own. The select devices take
* 9 fins against 6 for the data ones, since the select arrives last in the loop.
Na_n yb sel an vss nmos_slvt l=20n nfin=3 nf=3 adej=5.508e-15 asej=5.508e-15 pdej=4.6e-07 psej=4.6e-07 delvtrand={dvt_a_n}
Na_nd an a vss vss nmos_slvt l=20n nfin=3 nf=2 adej=2.754e-15 asej=5.508e-15 pdej=2.3e-07 psej=4.6e-07 delvtrand={dvt_a_nd}
Na_p yb selb ap vdd pmos_slvt l=20n nfin=3 nf=3 adej=5.508e-15 asej=5.508e-15 pdej=4.6e-07 psej=4.6e-07 delvtrand={dvt_a_p}
Na_pd ap a vdd vdd pmos_slvt l=20n nfin=3 nf=2 adej=2.754e-15 asej=5.508e-15 pdej=2.3e-07 psej=4.6e-07 delvtrand={dvt_a_pd}
Nb_n yb selb bn vss nmos_slvt l=20n nfin=3 nf=3 adej=5.508e-15 asej=5.508e-15 pdej=4.6e-07 psej=4.6e-07 delvtrand={dvt_b_n}
Nb_nd bn b vss vss nmos_slvt l=20n nfin=3 nf=2 adej=2.754e-15 asej=5.508e-15 pdej=2.3e-07 psej=4.6e-07 delvtrand={dvt_b_nd}
Nb_p yb sel bp vdd pmos_slvt l=20n nfin=3 nf=3 adej=5.508e-15 asej=5.508e-15 pdej=4.6e-07 psej=4.6e-07 delvtrand={dvt_b_p}
Nb_pd bp b vdd vdd pmos_slvt l=20n nfin=3 nf=2 adej=2.754e-15 asej=5.508e-15 pdej=2.3e-07 psej=4.6e-07 delvtrand={dvt_b_pd}

* OUTPUT DRIVER
* 15 fins a side for the flop's master gate and 2 fF of wire to it, doubled in the wire-load runs
Ny_n y yb vss vss nmos_slvt l=20n nfin=3 nf=5 adej=8.262e-15 asej=8.262e-15 pdej=6.9e-07 psej=6.9e-07 delvtrand={dvt_y_n}
Ny_p y yb vdd vdd pmos_slvt l=20n nfin=3 nf=5 adej=8.262e-15 asej=8.262e-15 pdej=6.9e-07 psej=6.9e-07 delvtrand={dvt_y_p}

* WIRE LOAD
Cw_selb selb vss {0.15f*cfac*wl}
Cw_yb yb vss {0.15f*cfac*wl}
Cw_an an vss {0.15f*cfac*wl}
Cw_ap ap vss {0.15f*cfac*wl}
Cw_bn bn vss {0.15f*cfac*wl}
Cw_bp bp vss {0.15f*cfac*wl}
.ends dfe_mux
