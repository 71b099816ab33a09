ctle output in transient with eight clocked slicers
.param amp=0.3

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Iref 0 iref 25u
Rref iref 0 1meg
Cref iref 0 10f

* PRBS7 AT 16 GB/S
* Open-circuit levels of +-300 mV per side give +-300 mV differential at the terminated pads. The
* pattern starts from zero so that the coupling caps hold no offset from the operating point.
Vsp srcp 0 pwl(0 0 100p 0 115p {-amp} 575.0p {-amp} 590.0p {amp} 637.5p {amp} 652.5p {-amp} 950.0p {-amp}
+ 965.0p {amp} 1075.0p {amp} 1090.0p {-amp} 1325.0p {-amp} 1340.0p {amp} 1387.5p {amp} 1402.5p
+ {-amp} 1450.0p {-amp} 1465.0p {amp} 1512.5p {amp} 1527.5p {-amp} 1700.0p {-amp} 1715.0p {amp}
+ 1950.0p {amp} 1965.0p {-amp} 2075.0p {-amp} 2090.0p {amp} 2137.5p {amp} 2152.5p {-amp} 2325.0p
+ {-amp} 2340.0p {amp} 2387.5p {amp} 2402.5p {-amp} 2450.0p {-amp} 2465.0p {amp} 2575.0p {amp}
+ 2590.0p {-amp} 2700.0p {-amp} 2715.0p {amp} 2887.5p {amp} 2902.5p {-amp} 2950.0p {-amp}
+ 2965.0p {amp} 3012.5p {amp} 3027.5p {-amp} 3075.0p {-amp} 3090.0p {amp} 3137.5p {amp} 3152.5p
+ {-amp} 3262.5p {-amp} 3277.5p {amp} 3575.0p {amp} 3590.0p {-amp} 3637.5p {-amp} 3652.5p {amp})
Esn srcn 0 srcp 0 -1
Rsp srcp cp {50*rfac}
Rsn srcn cn {50*rfac}
Ccp cp padp 100n
Ccn cn padn 100n

* FRONT END AT BOOST 2, NORMAL GAIN
Xterm padp padn vtt 0 rx_term
Xbias iref vtt nb_ctle nb_pi nb_c2c nb_dac vdd 0 bias
Vb1 b1 0 {vdd}
Vb0 b0 0 0
Vlg lg 0 0
Xctle padp padn outp outn b1 b0 lg nb_ctle vdd 0 ctle
Cwp outp 0 {8f*cfac*wl}
Cwn outn 0 {8f*cfac*wl}

* 8 GHZ CLOCK DRIVERS
Vck cksrc 0 pulse(0 {vdd} 0 25p 25p 37.5p 125p)
Vckb ckbsrc 0 pulse({vdd} 0 0 25p 25p 37.5p 125p)
Rck cksrc cka 50
Rckb ckbsrc ckba 50
Nd1n ckx cka 0 0 nmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nd1p ckx cka vdd vdd pmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nd2n ck ckx 0 0 nmos_rvt l=20n nfin=4 nf=6 adej=1.102e-14 asej=1.469e-14 pdej=8.52e-07 psej=1.136e-06
Nd2p ck ckx vdd vdd pmos_rvt l=20n nfin=4 nf=6 adej=1.102e-14 asej=1.469e-14 pdej=8.52e-07 psej=1.136e-06
Nb1n ckbx ckba 0 0 nmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nb1p ckbx ckba vdd vdd pmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nb2n ckb ckbx 0 0 nmos_rvt l=20n nfin=4 nf=6 adej=1.102e-14 asej=1.469e-14 pdej=8.52e-07 psej=1.136e-06
Nb2p ckb ckbx vdd vdd pmos_rvt l=20n nfin=4 nf=6 adej=1.102e-14 asej=1.469e-14 pdej=8.52e-07 psej=1.136e-06
Cwck ck 0 {4f*cfac*wl}
Cwckb ckb 0 {4f*cfac*wl}

* SLICERS
* Thresholds sit at the output common mode with zero offset, as the edge DAC does at code 0.
Vref ref 0 {vdd-0.175}
Xs1 outp outn ref ref ck q1 qb1 vdd 0 slicer
Xs2 outp outn ref ref ck q2 qb2 vdd 0 slicer
Xs3 outp outn ref ref ck q3 qb3 vdd 0 slicer
Xs4 outp outn ref ref ck q4 qb4 vdd 0 slicer
Xs5 outp outn ref ref ckb q5 qb5 vdd 0 slicer
Xs6 outp outn ref ref ckb q6 qb6 vdd 0 slicer
Xs7 outp outn ref ref ckb q7 qb7 vdd 0 slicer
Xs8 outp outn ref ref ckb q8 qb8 vdd 0 slicer

.control
tran 0.5p 3.7n 0 1p
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
meas tran tend find time at=3.69n
meas tran cm_avg avg cm from=1n to=3.7n
meas tran diff_max max diff from=1n to=3.7n
meas tran diff_min min diff from=1n to=3.7n
meas tran tail_p_min min v(xctle.sp) from=1n to=3.7n
meas tran tail_n_min min v(xctle.sn) from=1n to=3.7n
echo RESULTS data
print cm_avg diff_max diff_min tail_p_min tail_n_min

* QUIET INPUT
* With the pattern off, all movement of outp and outn is slicer kickback.
alterparam amp=0
reset
tran 0.5p 2n 0 1p
let diffq = v(outp) - v(outn)
meas tran tq find time at=1.99n
meas tran outp_pp pp v(outp) from=0.5n to=2n
meas tran outn_pp pp v(outn) from=0.5n to=2n
meas tran diffq_pp pp diffq from=0.5n to=2n
echo RESULTS quiet
print outp_pp outn_pp diffq_pp
rusage time
.endc
.end
