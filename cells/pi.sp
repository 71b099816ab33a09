* One weight cell. units > 1 stands for that many identical cells side by side at the same nodes
* (pi_held in benches/stimulus.sh); every device and wire carries the multiplier.
.subckt pi_unit w si sq nbias vdd vss units=1
Nsrc tail nbias vss vss nmos_rvt l=20n nfin=7 adej=6.426e-15 asej=6.426e-15 pdej=4.46e-07 psej=4.46e-07 m={units} $ 7 fins give 25 uA at tt, one more than the 6-fin reference because the tail sits below its diode voltage
Nsq sq w tail vss nmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07 m={units} $ lvt and 4 fins keep the switch drop near 40 mV
Nsi si wb tail vss nmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07 m={units} $ matches Nsq
Nwb_n wb w vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 m={units} $ one switch gate to drive, and the code is static
Nwb_p wb w vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 m={units}
Cw_tail tail vss {units*0.15f*cfac*wl}
Cw_wb wb vss {units*0.15f*cfac*wl}
.ends pi_unit

* Everything of the interpolator but its weight cells: quadrant switches, pairs and loads.
.subckt pi_core ck0 ck90 ck180 ck270 s1 s0 si sq outp outn vdd vss

* QUADRANT POLARITY
Ninv_s0n s0b s0 vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 $ minimum, it drives four gates of a static control
Ninv_s0p s0b s0 vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Ninv_s1n s1b s1 vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Ninv_s1p s1b s1 vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Ntg0_n ip s0b ck0 vss nmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07 $ lvt so the 0.3 to 0.7 V clock passes with an even on-resistance
Ntg0_p ip s0 ck0 vdd pmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Ntg1_n ip s0 ck180 vss nmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Ntg1_p ip s0b ck180 vdd pmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Ntg2_n in s0b ck180 vss nmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Ntg2_p in s0 ck180 vdd pmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Ntg3_n in s0 ck0 vss nmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Ntg3_p in s0b ck0 vdd pmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Ntg4_n qp s1b ck90 vss nmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Ntg4_p qp s1 ck90 vdd pmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Ntg5_n qp s1 ck270 vss nmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Ntg5_p qp s1b ck270 vdd pmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Ntg6_n qn s1b ck270 vss nmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Ntg6_p qn s1 ck270 vdd pmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Ntg7_n qn s1 ck90 vss nmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Ntg7_p qn s1b ck90 vdd pmos_lvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07

* I AND Q PAIRS
Nip outn ip si vss nmos_slvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06 $ slvt lifts the tails to about 0.24 V at a 0.5 V input common mode, which the unit sources and switches need
Nin outp in si vss nmos_slvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06
Nqp outn qp sq vss nmos_slvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06
Nqn outp qn sq vss nmos_slvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06

* LOADS
Rp vdd outp {420*rfac} $ 0.8 mA of all 32 units gives about 0.34 V of swing
Rn vdd outn {420*rfac}
Cp outp vss {40f*cfac} $ sets the output time constant that smooths the I and Q sum
Cn outn vss {40f*cfac}

* WIRE LOAD
Cw_s0b s0b vss {0.15f*cfac*wl}
Cw_s1b s1b vss {0.15f*cfac*wl}
Cw_ip ip vss {0.15f*cfac*wl}
Cw_in in vss {0.15f*cfac*wl}
Cw_qp qp vss {0.15f*cfac*wl}
Cw_qn qn vss {0.15f*cfac*wl}
Cw_si si vss {0.15f*cfac*wl}
Cw_sq sq vss {0.15f*cfac*wl}
.ends pi_core

* The interpolator with its 32 thermometer cells, w0 to w31.
.subckt pi ck0 ck90 ck180 ck270 s1 s0 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 outp outn nbias vdd vss
Xcore ck0 ck90 ck180 ck270 s1 s0 si sq outp outn vdd vss pi_core

* UNIT CELLS
Xu0 w0 si sq nbias vdd vss pi_unit
Xu1 w1 si sq nbias vdd vss pi_unit
Xu2 w2 si sq nbias vdd vss pi_unit
Xu3 w3 si sq nbias vdd vss pi_unit
Xu4 w4 si sq nbias vdd vss pi_unit
Xu5 w5 si sq nbias vdd vss pi_unit
Xu6 w6 si sq nbias vdd vss pi_unit
Xu7 w7 si sq nbias vdd vss pi_unit
Xu8 w8 si sq nbias vdd vss pi_unit
Xu9 w9 si sq nbias vdd vss pi_unit
Xu10 w10 si sq nbias vdd vss pi_unit
Xu11 w11 si sq nbias vdd vss pi_unit
Xu12 w12 si sq nbias vdd vss pi_unit
Xu13 w13 si sq nbias vdd vss pi_unit
Xu14 w14 si sq nbias vdd vss pi_unit
Xu15 w15 si sq nbias vdd vss pi_unit
Xu16 w16 si sq nbias vdd vss pi_unit
Xu17 w17 si sq nbias vdd vss pi_unit
Xu18 w18 si sq nbias vdd vss pi_unit
Xu19 w19 si sq nbias vdd vss pi_unit
Xu20 w20 si sq nbias vdd vss pi_unit
Xu21 w21 si sq nbias vdd vss pi_unit
Xu22 w22 si sq nbias vdd vss pi_unit
Xu23 w23 si sq nbias vdd vss pi_unit
Xu24 w24 si sq nbias vdd vss pi_unit
Xu25 w25 si sq nbias vdd vss pi_unit
Xu26 w26 si sq nbias vdd vss pi_unit
Xu27 w27 si sq nbias vdd vss pi_unit
Xu28 w28 si sq nbias vdd vss pi_unit
Xu29 w29 si sq nbias vdd vss pi_unit
Xu30 w30 si sq nbias vdd vss pi_unit
Xu31 w31 si sq nbias vdd vss pi_unit

.ends pi
