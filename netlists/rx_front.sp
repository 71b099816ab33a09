.subckt rx_front padp padn iref ck0 ck90 ck180 ck270 b1 b0 lg
+ h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0
+ ra_6 ra_5 ra_4 ra_3 ra_2 ra_1 ra_0
+ rb_6 rb_5 rb_4 rb_3 rb_2 rb_1 rb_0
+ sd1 sd0 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wd16 wd17 wd18 wd19 wd20 wd21 wd22 wd23 wd24 wd25 wd26 wd27 wd28 wd29 wd30 wd31
+ se1 se0 we0 we1 we2 we3 we4 we5 we6 we7 we8 we9 we10 we11 we12 we13 we14 we15 we16 we17 we18 we19 we20 we21 we22 we23 we24 we25 we26 we27 we28 we29 we30 we31
+ d_even r_even e_even d_odd r_odd e_odd ckd ckdb cke ckeb
+ vdd vss

* FRONT END
Xterm padp padn vtt vss rx_term
Xbias iref vtt nb_ctle nb_pi nb_c2c nb_dac vdd vss bias
Xctle padp padn yp yn b1 b0 lg nb_ctle vdd vss ctle

* THRESHOLDS
Xdac_h1 h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 h1p h1n nb_dac vdd vss thr_dac
Xdac_a ra_6 ra_5 ra_4 ra_3 ra_2 ra_1 ra_0 rap ran nb_dac vdd vss thr_dac
Xdac_b rb_6 rb_5 rb_4 rb_3 rb_2 rb_1 rb_0 rbp rbn nb_dac vdd vss thr_dac

* CLOCKS
Xpi_data ck0 ck90 ck180 ck270 sd1 sd0 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wd16 wd17 wd18 wd19 wd20 wd21 wd22 wd23 wd24 wd25 wd26 wd27 wd28 wd29 wd30 wd31 pdp pdn nb_pi vdd vss pi
Xpi_edge ck0 ck90 ck180 ck270 se1 se0 we0 we1 we2 we3 we4 we5 we6 we7 we8 we9 we10 we11 we12 we13 we14 we15 we16 we17 we18 we19 we20 we21 we22 we23 we24 we25 we26 we27 we28 we29 we30 we31 pep pen nb_pi vdd vss pi
Xc2c_data pdp pdn ckd ckdb vdd vss cml2cmos
Xc2c_edge pep pen cke ckeb vdd vss cml2cmos

* SLICES
* The edge slicers compare against zero, so both their references sit on one DAC output.
Xeven yp yn h1p h1n rap ran h1p h1p ckd cke ckeb d_odd d_even r_even e_even vdd vss rx_slice
Xodd yp yn h1p h1n rbp rbn h1p h1p ckdb ckeb cke d_even d_odd r_odd e_odd vdd vss rx_slice

* CLOCK BALANCE
* Every 8 GHz clock carries three slicer clocks, a dff, a dff_mux and one 3-fin inverter, so the
* data and edge paths see equal loads and the 32-code offset stays 0.5 UI. The dummy slicers are
* half slicers of double width, which load the clock the same at half the simulation cost.
Xdum_ff_ckd vss vss vss ckd dum_q_ckd vdd vss dff_mux
Xdum_ff_ckdb vss vss vss ckdb dum_q_ckdb vdd vss dff_mux
Xdum_s1_cke h1p cke dum_q1_cke vdd vss slicer_load
Xdum_s2_cke h1p cke dum_q2_cke vdd vss slicer_load
Xdum_s1_ckeb h1p ckeb dum_q1_ckeb vdd vss slicer_load
Xdum_s2_ckeb h1p ckeb dum_q2_ckeb vdd vss slicer_load
Ndum_inv_cke_n dum_y_cke cke vss vss nmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Ndum_inv_cke_p dum_y_cke cke vdd vdd pmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Cdum_inv_cke dum_y_cke vss {0.15f*cfac*wl}
Ndum_inv_ckeb_n dum_y_ckeb ckeb vss vss nmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Ndum_inv_ckeb_p dum_y_ckeb ckeb vdd vdd pmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Cdum_inv_ckeb dum_y_ckeb vss {0.15f*cfac*wl}
Cdum_q_ckd dum_q_ckd vss {0.15f*cfac*wl}
Cdum_q_ckdb dum_q_ckdb vss {0.15f*cfac*wl}
Cdum_q1_cke dum_q1_cke vss {0.3f*cfac*wl}
Cdum_q2_cke dum_q2_cke vss {0.3f*cfac*wl}
Cdum_q1_ckeb dum_q1_ckeb vss {0.3f*cfac*wl}
Cdum_q2_ckeb dum_q2_ckeb vss {0.3f*cfac*wl}

* WIRES BETWEEN BLOCKS
* PI to cml2cmos 10 um, cml2cmos to clock loads 40 um, CTLE to slicers 40 um, DACs to slicers 30 um
Cpdp pdp vss {max(1f, 0.2f*10)*cfac*wl}
Cpdn pdn vss {max(1f, 0.2f*10)*cfac*wl}
Cpep pep vss {max(1f, 0.2f*10)*cfac*wl}
Cpen pen vss {max(1f, 0.2f*10)*cfac*wl}
Cckd ckd vss {max(1f, 0.2f*40)*cfac*wl}
Cckdb ckdb vss {max(1f, 0.2f*40)*cfac*wl}
Ccke cke vss {max(1f, 0.2f*40)*cfac*wl}
Cckeb ckeb vss {max(1f, 0.2f*40)*cfac*wl}
Cyp yp vss {max(1f, 0.2f*40)*cfac*wl}
Cyn yn vss {max(1f, 0.2f*40)*cfac*wl}
Ch1p h1p vss {max(1f, 0.2f*30)*cfac*wl}
Ch1n h1n vss {max(1f, 0.2f*30)*cfac*wl}
Crap rap vss {max(1f, 0.2f*30)*cfac*wl}
Cran ran vss {max(1f, 0.2f*30)*cfac*wl}
Crbp rbp vss {max(1f, 0.2f*30)*cfac*wl}
Crbn rbn vss {max(1f, 0.2f*30)*cfac*wl}
* bias lines 5 um, rank-1 flops to retimer 10 um (1 fF floor)
Cvtt vtt vss {max(1f, 0.2f*5)*cfac*wl}
Cnb_ctle nb_ctle vss {max(1f, 0.2f*5)*cfac*wl}
Cnb_pi nb_pi vss {max(1f, 0.2f*5)*cfac*wl}
Cnb_c2c nb_c2c vss {max(1f, 0.2f*5)*cfac*wl}
Cnb_dac nb_dac vss {max(1f, 0.2f*5)*cfac*wl}
Cd_even d_even vss {max(1f, 0.2f*10)*cfac*wl}
Cd_odd d_odd vss {max(1f, 0.2f*10)*cfac*wl}
Cr_even r_even vss {max(1f, 0.2f*10)*cfac*wl}
Cr_odd r_odd vss {max(1f, 0.2f*10)*cfac*wl}
Ce_even e_even vss {max(1f, 0.2f*10)*cfac*wl}
Ce_odd e_odd vss {max(1f, 0.2f*10)*cfac*wl}
.ends rx_front
