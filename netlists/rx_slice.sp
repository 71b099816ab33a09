.subckt rx_slice yp yn h1p h1n rp rn ep en ck_s ck_e ck_f fb_in d r e vdd vss

* DFE SLICERS AND MUX FLOP
* The mux sits in the master of the rank-1 flop, selected by the other slice's decision.
Xplus yp yn h1p h1n ck_s q_plus qb_plus vdd vss slicer
Xminus yp yn h1n h1p ck_s q_minus qb_minus vdd vss slicer
Xdata q_plus q_minus fb_in ck_f d vdd vss dff_mux

* ERROR AND EDGE SAMPLES
Xerr yp yn rp rn ck_s q_err qb_err vdd vss slicer
Xerr_ff q_err ck_f r vdd vss dff
Xedge yp yn ep en ck_e q_edge qb_edge vdd vss slicer
Xedge_ff q_edge ck_s e vdd vss dff

* WIRE LOADS
* every slicer to its flop 5 um (1 fF floor)
Cq_plus q_plus vss {max(1f, 0.2f*5)*cfac*wl}
Cq_minus q_minus vss {max(1f, 0.2f*5)*cfac*wl}
Cq_err q_err vss {max(1f, 0.2f*5)*cfac*wl}
Cq_edge q_edge vss {max(1f, 0.2f*5)*cfac*wl}
Cqb_plus qb_plus vss {0.15f*cfac*wl}
Cqb_minus qb_minus vss {0.15f*cfac*wl}
Cqb_err qb_err vss {0.15f*cfac*wl}
Cqb_edge qb_edge vss {0.15f*cfac*wl}
.ends rx_slice
