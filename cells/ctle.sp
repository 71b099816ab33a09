.subckt ctle inp inn outp outn b1 b0 nbias vdd vss

* LOADS
Rlp vdd outn {175*rfac}
Rln vdd outp {175*rfac}

* INPUT PAIR
Ninp outn inp sp vss nmos_rvt l=20n nfin=4 nf=30 adej=5.508e-14 asej=5.875e-14 pdej=4.26e-06 psej=4.544e-06
Ninn outp inn sn vss nmos_rvt l=20n nfin=4 nf=30 adej=5.508e-14 asej=5.875e-14 pdej=4.26e-06 psej=4.544e-06

* TAILS
Ntp sp nbias vss vss nmos_rvt l=20n nfin=4 nf=66 adej=1.212e-13 asej=1.249e-13 pdej=9.372e-06 psej=9.656e-06
Ntn sn nbias vss vss nmos_rvt l=20n nfin=4 nf=66 adej=1.212e-13 asej=1.249e-13 pdej=9.372e-06 psej=9.656e-06

* DEGENERATION
Rs sp sn {495*rfac}
Cs sp sn {150f*cfac}
Rap sp ap {174*rfac}
Ran an sn {174*rfac}
Nswa ap ga an vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Rbp sp bp {155*rfac}
Rbn bn sn {155*rfac}
Nswb bp gb bn vss nmos_rvt l=20n nfin=4 nf=16 adej=2.938e-14 asej=3.305e-14 pdej=2.272e-06 psej=2.556e-06
Rcp sp cp {23*rfac}
Rcn cn sn {23*rfac}
Nswc cp gc cn vss nmos_rvt l=20n nfin=4 nf=40 adej=7.344e-14 asej=7.711e-14 pdej=5.68e-06 psej=5.964e-06

* BOOST DECODE
* ga = nand(b1, b0)
Nga1 ga b1 gax vss nmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nga0 gax b0 vss vss nmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npga1 ga b1 vdd vdd pmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npga0 ga b0 vdd vdd pmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
* gb = not(b1)
Ngb gb b1 vss vss nmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npgb gb b1 vdd vdd pmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
* gc = nor(b1, b0)
Ngc1 gc b1 vss vss nmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Ngc0 gc b0 vss vss nmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npgc1 gcx b1 vdd vdd pmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npgc0 gc b0 gcx vdd pmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07

* WIRE LOAD
Cw_sp sp vss {0.15f*cfac*wl}
Cw_sn sn vss {0.15f*cfac*wl}
Cw_ap ap vss {0.15f*cfac*wl}
Cw_an an vss {0.15f*cfac*wl}
Cw_bp bp vss {0.15f*cfac*wl}
Cw_bn bn vss {0.15f*cfac*wl}
Cw_cp cp vss {0.15f*cfac*wl}
Cw_cn cn vss {0.15f*cfac*wl}
Cw_ga ga vss {0.15f*cfac*wl}
Cw_gax gax vss {0.15f*cfac*wl}
Cw_gb gb vss {0.15f*cfac*wl}
Cw_gc gc vss {0.15f*cfac*wl}
Cw_gcx gcx vss {0.15f*cfac*wl}
.ends ctle
