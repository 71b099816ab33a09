.subckt thr_dac c6 c5 c4 c3 c2 c1 c0 refp refn nbias vdd vss

* LOADS
* 5.8 kohm gives 4.0 mV for one unit fin moved across at tt, and the 81 fins a side then drop
* the outputs to the CTLE output common mode.
Rp vdd refp {5.8k*rfac}
Rn vdd refn {5.8k*rfac}
* 1 pF takes up the slicers' kickback, with a 5.8 ns time constant for a code step
Cdp refp vss {1p*cfac}
Cdn refn vss {1p*cfac}

* CASCODE BIAS
* A unit source in weak inversion gains about 0.5 % of its current per 10 mV of drain voltage.
* The cascodes hold every source at about 0.14 V, so the common mode and the zero code stay
* put whichever way the sign and magnitude switches send the current. The divider sets the
* cascode gates at 0.62 vdd.
Rcascode_top vdd vcascode {114k*rfac}
Rcascode_bottom vcascode vss {186k*rfac}

* COMMON MODE
* 18 fins a side set the level. They are left uncascoded because their current then follows
* the corners more like the CTLE's, which keeps the DAC within 5 mV of its output common mode.
Ncommon_p refp nbias vss vss nmos_rvt l=20n nfin=3 nf=6 adej=8.262e-15 asej=1.102e-14 pdej=6.9e-07 psej=9.2e-07
Ncommon_n refn nbias vss vss nmos_rvt l=20n nfin=3 nf=6 adej=8.262e-15 asej=1.102e-14 pdej=6.9e-07 psej=9.2e-07

* OFFSET
* 63 fins always on the major side, so major minus minor is twice the magnitude
Noffset offset nbias vss vss nmos_rvt l=20n nfin=3 nf=21 adej=3.029e-14 asej=3.029e-14 pdej=2.53e-06 psej=2.53e-06
Noffset_cascode major vcascode offset vss nmos_rvt l=20n nfin=3 nf=21 adej=3.029e-14 asej=3.029e-14 pdej=2.53e-06 psej=2.53e-06

* MAGNITUDE
* Bit k has 2^k unit fins and a cascode of the same size. A set bit goes to the major side
* through an NMOS, a cleared bit to the minor side through a PMOS, so c0 to c5 need no inverter.
* Switches pass about 1.5 uA a fin.
Nsource0 tail0 nbias vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Ncascode0 steer0 vcascode tail0 vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nset0 major c0 steer0 vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nclear0 minor c0 steer0 vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nsource1 tail1 nbias vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Ncascode1 steer1 vcascode tail1 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nset1 major c1 steer1 vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nclear1 minor c1 steer1 vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nsource2 tail2 nbias vss vss nmos_rvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Ncascode2 steer2 vcascode tail2 vss nmos_rvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nset2 major c2 steer2 vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nclear2 minor c2 steer2 vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nsource3 tail3 nbias vss vss nmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Ncascode3 steer3 vcascode tail3 vss nmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nset3 major c3 steer3 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nclear3 minor c3 steer3 vdd pmos_rvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nsource4 tail4 nbias vss vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Ncascode4 steer4 vcascode tail4 vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Nset4 major c4 steer4 vss nmos_rvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nclear4 minor c4 steer4 vdd pmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nsource5 tail5 nbias vss vss nmos_rvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06
Ncascode5 steer5 vcascode tail5 vss nmos_rvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06
Nset5 major c5 steer5 vss nmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nclear5 minor c5 steer5 vdd pmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07

* SIGN
* c6 low sends major to refn and minor to refp through PMOS, c6 high the other way round
* through NMOS. Major carries up to 126 fins. Its PMOS needs 64 fins to drop under 45 mV from
* the low output of a full-scale code at ss, and its NMOS 32 fins to hold major at 0.29 V there,
* above the 0.26 V the cascodes need. Minor carries at most 63 fins and gets half of each.
Nmajor_n major c6 refn vdd pmos_rvt l=20n nfin=4 nf=16 adej=2.938e-14 asej=3.305e-14 pdej=2.272e-06 psej=2.556e-06
Nmajor_p refp c6 major vss nmos_rvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06
Nminor_p minor c6 refp vdd pmos_rvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06
Nminor_n refn c6 minor vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07

* WIRE LOAD
Cw_vcascode vcascode vss {0.15f*cfac*wl}
Cw_offset offset vss {0.15f*cfac*wl}
Cw_major major vss {0.15f*cfac*wl}
Cw_minor minor vss {0.15f*cfac*wl}
Cw_steer0 steer0 vss {0.15f*cfac*wl}
Cw_steer1 steer1 vss {0.15f*cfac*wl}
Cw_steer2 steer2 vss {0.15f*cfac*wl}
Cw_steer3 steer3 vss {0.15f*cfac*wl}
Cw_steer4 steer4 vss {0.15f*cfac*wl}
Cw_steer5 steer5 vss {0.15f*cfac*wl}
Cw_tail0 tail0 vss {0.15f*cfac*wl}
Cw_tail1 tail1 vss {0.15f*cfac*wl}
Cw_tail2 tail2 vss {0.15f*cfac*wl}
Cw_tail3 tail3 vss {0.15f*cfac*wl}
Cw_tail4 tail4 vss {0.15f*cfac*wl}
Cw_tail5 tail5 vss {0.15f*cfac*wl}
.ends thr_dac
