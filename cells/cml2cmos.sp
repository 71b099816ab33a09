.subckt cml2cmos inp inn outp outn vdd vss

* SELF-BIASED INPUT INVERTERS
Ccp inp ap {20f*cfac} $ large against the inverter gate, so little of the PI swing is lost
Ccn inn an {20f*cfac}
Rfp ap bp {40k*rfac} $ holds each input at its own trip point, which sets the duty cycle
Rfn an bn {40k*rfac}
Na1p_n bp ap vss vss nmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07 $ lvt for gain at a 0.35 V trip point
Na1p_p bp ap vdd vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Na1n_n bn an vss vss nmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Na1n_p bn an vdd vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07

* FIRST-STAGE CROSS-COUPLED PAIR
* A common-mode step from the PI passes both coupling caps and decays only with the self-bias,
* over several periods. This pair makes bp and bn switch together, so they follow the differential.
Nyp_n bn bp vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 $ weak against the 2-fin lvt inverters, so the input still overrides it
Nyp_p bn bp vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nyn_n bp bn vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nyn_p bp bn vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07

* SECOND STAGE
Na2p_n cp bp vss vss nmos_lvt l=20n nfin=2 nf=3 adej=3.672e-15 asej=3.672e-15 pdej=3.52e-07 psej=3.52e-07 $ tapered by about 3 toward the driver
Na2p_p cp bp vdd vdd pmos_lvt l=20n nfin=2 nf=3 adej=3.672e-15 asej=3.672e-15 pdej=3.52e-07 psej=3.52e-07
Na2n_n cn bn vss vss nmos_lvt l=20n nfin=2 nf=3 adej=3.672e-15 asej=3.672e-15 pdej=3.52e-07 psej=3.52e-07
Na2n_p cn bn vdd vdd pmos_lvt l=20n nfin=2 nf=3 adej=3.672e-15 asej=3.672e-15 pdej=3.52e-07 psej=3.52e-07

* CROSS-COUPLED PAIR
Nxp_n cn cp vss vss nmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07 $ lvt like the second stage at two thirds of its width, pulls the two paths into antiphase
Nxp_p cn cp vdd vdd pmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Nxn_n cp cn vss vss nmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Nxn_p cp cn vdd vdd pmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07

* OUTPUT DRIVERS
Nop_n outp cn vss vss nmos_lvt l=20n nfin=4 nf=6 adej=1.102e-14 asej=1.469e-14 pdej=8.52e-07 psej=1.136e-06 $ lvt, rvt cannot swing 28 fF rail to rail at 8 GHz
Nop_p outp cn vdd vdd pmos_lvt l=20n nfin=4 nf=6 adej=1.102e-14 asej=1.469e-14 pdej=8.52e-07 psej=1.136e-06
Non_n outn cp vss vss nmos_lvt l=20n nfin=4 nf=6 adej=1.102e-14 asej=1.469e-14 pdej=8.52e-07 psej=1.136e-06
Non_p outn cp vdd vdd pmos_lvt l=20n nfin=4 nf=6 adej=1.102e-14 asej=1.469e-14 pdej=8.52e-07 psej=1.136e-06

* WIRE LOAD
Cw_ap ap vss {0.15f*cfac*wl}
Cw_an an vss {0.15f*cfac*wl}
Cw_bp bp vss {0.15f*cfac*wl}
Cw_bn bn vss {0.15f*cfac*wl}
Cw_cp cp vss {0.15f*cfac*wl}
Cw_cn cn vss {0.15f*cfac*wl}
.ends cml2cmos
