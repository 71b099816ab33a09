.subckt slicer_load in clk q vdd vss

* A dummy slicer's four inputs sit on one node, so its two halves move together. This is one half
* with every width and wire doubled except the shared tail, the same clock load with half the
* devices. Its sizes copy cells/slicer.sp and must change with it. The equalising device is
* shared like the tail, so it keeps its width and has both ends on x.

* INPUT PAIRS AND TAIL
Nin x in tail vss nmos_rvt l=20n nfin=4 nf=48 adej=8.812e-14 asej=1.028e-13 pdej=6.816e-06 psej=7.952e-06
Ntail tail clk vss vss nmos_rvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06

* REGENERATION
Nregen_n latch latch x vss nmos_rvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=2.204e-14 pdej=1.136e-06 psej=1.704e-06
Nregen_p latch latch vdd vdd pmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.469e-14 pdej=5.68e-07 psej=1.136e-06

* PRECHARGE
Nprecharge latch clk vdd vdd pmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.469e-14 pdej=5.68e-07 psej=1.136e-06
Nprecharge_x x clk vdd vdd pmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.469e-14 pdej=5.68e-07 psej=1.136e-06
Nequal_x x clk x vdd pmos_rvt l=20n nfin=4 nf=1 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07

* OUTPUT LATCH
Nset_n set latch vss vss nmos_rvt l=20n nfin=3 nf=2 adej=5.508e-15 asej=5.508e-15 pdej=4.6e-07 psej=4.6e-07
Nset_p set latch vdd vdd pmos_rvt l=20n nfin=3 nf=2 adej=5.508e-15 asej=5.508e-15 pdej=4.6e-07 psej=4.6e-07
Nq_up q latch vdd vdd pmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.469e-14 pdej=5.68e-07 psej=1.136e-06
Nq_down q set vss vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.469e-14 pdej=5.68e-07 psej=1.136e-06
Nkeep_n q q vss vss nmos_rvt l=20n nfin=1 nf=2 adej=1.836e-15 asej=1.836e-15 pdej=2.44e-07 psej=2.44e-07
Nkeep_p q q vdd vdd pmos_rvt l=20n nfin=1 nf=2 adej=1.836e-15 asej=1.836e-15 pdej=2.44e-07 psej=2.44e-07

* LOCAL WIRING
Cw_tail tail vss {0.15f*cfac*wl}
Cw_x x vss {0.3f*cfac*wl}
Cw_latch latch vss {0.3f*cfac*wl}
Cw_set set vss {0.3f*cfac*wl}
.ends slicer_load
