.subckt ctle inp inn outp outn b1 b0 lg nbias vdd vss

* LOADS
* 1 mA a side drops 175 mV, which leaves the slicer pairs their headroom at ss (0.465 V common mode)
Rlp vdd outn {175*rfac}
Rln vdd outp {175*rfac}

* INPUT PAIR
* lvt lifts the source nodes to 0.21 V at ss, so the tails stay out of triode and their output
* resistance no longer shunts the degeneration. 120 fins give about 10 mS at tt.
Ninp outn inp sp vss nmos_lvt l=20n nfin=4 nf=30 adej=5.508e-14 asej=5.875e-14 pdej=4.26e-06 psej=4.544e-06
Ninn outp inn sn vss nmos_lvt l=20n nfin=4 nf=30 adej=5.508e-14 asej=5.875e-14 pdej=4.26e-06 psej=4.544e-06

* TAILS
* rvt like the bias diode, 264 fins for about 1 mA each
Ntp sp nbias vss vss nmos_rvt l=20n nfin=4 nf=66 adej=1.212e-13 asej=1.249e-13 pdej=9.372e-06 psej=9.656e-06
Ntn sn nbias vss vss nmos_rvt l=20n nfin=4 nf=66 adej=1.212e-13 asej=1.249e-13 pdej=9.372e-06 psej=9.656e-06

* DEGENERATION
* The string alone is boost 3. An always-on slvt device carries most of it (420 ohm at tt, 550 at
* ss, 335 at ff), so the degeneration rises where the pair's gm falls and gm times it stays within
* 5.0 to 5.8 over corners and crossings. A resistor alone let gm Rs spread from 3.3 to 7.3 and
* boost 3 from 5.6 to 9.1 dB. Only 110 ohm is resistor, split about the device to keep the string
* symmetric, because a larger device share bends the dc transfer away from a tanh. slvt keeps
* about 0.3 V of overdrive over the source nodes, for the same reason.
Rsp sp dp {55*rfac}
Rsn dn sn {55*rfac}
Nsd dp vdd dn vss nmos_slvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Cs sp sn {170f*cfac}

* BOOST BRANCHES
* Branch a alone gives boost 2, a with b boost 1, and all three boost 0. The switches are lvt
* because the source nodes leave an rvt switch little gate drive at ss. Their on resistance is
* part of each branch (about 260, 130 and 37 ohm at tt, 28 % more at ss), and the resistors were
* tuned with it.
Rap sp ap {220*rfac}
Ran an sn {220*rfac}
Nswa ap ga an vss nmos_lvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06
Rbp sp bp {140*rfac}
Rbn bn sn {140*rfac}
Nswb bp gb bn vss nmos_lvt l=20n nfin=4 nf=16 adej=2.938e-14 asej=3.305e-14 pdej=2.272e-06 psej=2.556e-06
* Branch c sets boost 0. 30 ohm a side leaves enough degeneration behind Cs to offset the output
* pole at 8 GHz, so boost 0 reads 0.0 dB at tt and within 0.15 dB elsewhere, where 12 ohm read
* -0.1 to -0.4 dB.
Rcp sp cp {30*rfac}
Rcn cn sn {30*rfac}
Nswc cp gc cn vss nmos_lvt l=20n nfin=4 nf=56 adej=1.028e-13 asej=1.065e-13 pdej=7.952e-06 psej=8.236e-06

* BOOST DECODE
* minimum gates, since b1 and b0 are static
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

* LOWER GAIN
* lg high puts a differential shunt across the loads: 2 x 60 ohm and a switch of 131 ohm at tt
* (214 at ss, 89 at ff), which takes the gain at 4 GHz to 0.43 of normal at tt, 0.49 at ss and 0.40
* at ff. It carries no common-mode current, so the output common mode does not move. The switch is
* slvt because the outputs sit near 0.5 V, which leaves a pmos little gate drive at ss and an nmos
* less. Its 64 fins hold the off-state load within 0.1 dB of the response to 10 GHz at tt.
Rgp outp gp {60*rfac}
Rgn gn outn {60*rfac}
* The shunt alone raised the output pole and so boost 3 by up to 1 dB (8.7 dB at ff_rc_high).
* 150 fF across each resistor lowers the shunt's impedance toward 8 GHz to take that back, and
* with the switch off it sits inside the shunt, where the normal response does not see it.
Cgp outp gp {150f*cfac}
Cgn gn outn {150f*cfac}
Nswg gp lgb gn vdd pmos_slvt l=20n nfin=4 nf=16 adej=2.938e-14 asej=3.305e-14 pdej=2.272e-06 psej=2.556e-06
* lgb = not(lg)
Nlgb lgb lg vss vss nmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nplgb lgb lg vdd vdd pmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07

* WIRE LOAD
Cw_sp sp vss {0.15f*cfac*wl}
Cw_sn sn vss {0.15f*cfac*wl}
Cw_dp dp vss {0.15f*cfac*wl}
Cw_dn dn vss {0.15f*cfac*wl}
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
Cw_gp gp vss {0.15f*cfac*wl}
Cw_gn gn vss {0.15f*cfac*wl}
Cw_lgb lgb vss {0.15f*cfac*wl}
.ends ctle
