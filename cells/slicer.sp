.subckt slicer inp inn refp refn clk q qb vdd vss
+ dvt_inp=0 dvt_inn=0 dvt_refp=0 dvt_refn=0 dvt_tail=0
+ dvt_regen_s=0 dvt_regen_r=0 dvt_regen_ps=0 dvt_regen_pr=0
+ dvt_precharge_s=0 dvt_precharge_r=0 dvt_precharge_xs=0 dvt_precharge_xr=0 dvt_equal_x=0
+ dvt_set_n=0 dvt_set_p=0 dvt_reset_n=0 dvt_reset_p=0
+ dvt_q_up=0 dvt_q_down=0 dvt_qb_up=0 dvt_qb_down=0
+ dvt_keep_qn=0 dvt_keep_qp=0 dvt_keep_qbn=0 dvt_keep_qbp=0
* Threshold shifts (delvtrand) come in as instance parameters so that a mismatch bench can set
* every device from the instance line. The defaults leave the cell nominal.

* INPUT AND REFERENCE PAIRS
* 48 fins each: the four devices add as 2 x 12 mV/sqrt(48) = 3.5 mV rms at the input, which
* leaves room for the latch within 15 mV at 3 sigma.
Ninp xs inp tail vss nmos_rvt l=20n nfin=4 nf=12 adej=2.203e-14 asej=2.57e-14 pdej=1.704e-06 psej=1.988e-06 delvtrand={dvt_inp}
Nrefn xs refn tail vss nmos_rvt l=20n nfin=4 nf=12 adej=2.203e-14 asej=2.57e-14 pdej=1.704e-06 psej=1.988e-06 delvtrand={dvt_refn}
Ninn xr inn tail vss nmos_rvt l=20n nfin=4 nf=12 adej=2.203e-14 asej=2.57e-14 pdej=1.704e-06 psej=1.988e-06 delvtrand={dvt_inn}
Nrefp xr refp tail vss nmos_rvt l=20n nfin=4 nf=12 adej=2.203e-14 asej=2.57e-14 pdej=1.704e-06 psej=1.988e-06 delvtrand={dvt_refp}
* 32-fin tail: it sets how fast xs and xr fall, so it trades integration gain against resolve
* time, and it is most of the clock load.
Ntail tail clk vss vss nmos_rvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06 delvtrand={dvt_tail}

* REGENERATION
* setb falls when inp - inn wins over refp - refn. The 16-fin NMOS pair sets the regeneration
* time constant with little added load on setb and resetb, and the 8-fin PMOS pair only holds
* the other side at vdd.
Nregen_s setb resetb xs vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07 delvtrand={dvt_regen_s}
Nregen_r resetb setb xr vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07 delvtrand={dvt_regen_r}
Nregen_ps setb resetb vdd vdd pmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_regen_ps}
Nregen_pr resetb setb vdd vdd pmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_regen_pr}

* PRECHARGE
* xs and xr carry both input pairs' drains and must reach vdd within the low phase. With 4 fins
* they stopped about 0.1 V short at ss, with the last decision and the input during precharge
* still on them, and the next decision at ss followed that by more than 10 mV. 8 fins and an
* equalising device clear it, for 12 more fins of clock load.
Nprecharge_s setb clk vdd vdd pmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_precharge_s}
Nprecharge_r resetb clk vdd vdd pmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_precharge_r}
Nprecharge_xs xs clk vdd vdd pmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_precharge_xs}
Nprecharge_xr xr clk vdd vdd pmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_precharge_xr}
Nequal_x xs clk xr vdd pmos_rvt l=20n nfin=4 nf=1 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07 delvtrand={dvt_equal_x}

* OUTPUT LATCH
* Each output is pulled up straight from its own side and pulled down through a small inverter
* from the other side, so q falls one light stage after the decision instead of waiting for qb as
* in a NAND latch. The 3-fin inverters load setb and resetb lightly, the 8-fin drivers carry the
* mux input and 1 fF of wire, and single-fin keepers hold the state through precharge.
Nset_n set setb vss vss nmos_rvt l=20n nfin=3 nf=1 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07 delvtrand={dvt_set_n}
Nset_p set setb vdd vdd pmos_rvt l=20n nfin=3 nf=1 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07 delvtrand={dvt_set_p}
Nreset_n reset resetb vss vss nmos_rvt l=20n nfin=3 nf=1 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07 delvtrand={dvt_reset_n}
Nreset_p reset resetb vdd vdd pmos_rvt l=20n nfin=3 nf=1 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07 delvtrand={dvt_reset_p}
Nq_up q setb vdd vdd pmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_q_up}
Nq_down q reset vss vss nmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_q_down}
Nqb_up qb resetb vdd vdd pmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_qb_up}
Nqb_down qb set vss vss nmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07 delvtrand={dvt_qb_down}
Nkeep_qn q qb vss vss nmos_rvt l=20n nfin=1 nf=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_keep_qn}
Nkeep_qp q qb vdd vdd pmos_rvt l=20n nfin=1 nf=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_keep_qp}
Nkeep_qbn qb q vss vss nmos_rvt l=20n nfin=1 nf=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_keep_qbn}
Nkeep_qbp qb q vdd vdd pmos_rvt l=20n nfin=1 nf=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_keep_qbp}

* LOCAL WIRING
Cw_tail tail vss {0.15f*cfac*wl}
Cw_xs xs vss {0.15f*cfac*wl}
Cw_xr xr vss {0.15f*cfac*wl}
Cw_setb setb vss {0.15f*cfac*wl}
Cw_resetb resetb vss {0.15f*cfac*wl}
Cw_set set vss {0.15f*cfac*wl}
Cw_reset reset vss {0.15f*cfac*wl}
.ends slicer
