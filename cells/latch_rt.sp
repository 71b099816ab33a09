.subckt latch_rt d ck ckb q vdd vss
+ dvt_input_n=0 dvt_input_p=0 dvt_pass_n=0 dvt_pass_p=0 dvt_out_n=0 dvt_out_p=0
+ dvt_hold_n=0 dvt_hold_p=0 dvt_hold_pass_n=0 dvt_hold_pass_p=0
* Threshold shifts (delvtrand) come in as instance parameters, as in the slicer, so that a
* mismatch bench can set every device from the instance line.

* INPUT INVERTER AND PASS GATE, OPEN WHILE CK IS HIGH
* Each stack shares its middle node between its n and p halves, as in the dff and div2, so that
* every node is driven with the clock stopped either way and ngspice finds an operating point at
* -20 C. The input inverter then holds the new value on dinb before the gate opens. 3 lvt fins
* give d the gate load of a dff_rt master, so the rank-1 flops see the load they had.
Ninput_p dinb d vdd vdd pmos_lvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07 delvtrand={dvt_input_p}
Ninput_n dinb d vss vss nmos_lvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07 delvtrand={dvt_input_n}
Npass_n store ck dinb vss nmos_lvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07 delvtrand={dvt_pass_n}
Npass_p store ckb dinb vdd pmos_lvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07 delvtrand={dvt_pass_p}

* OUTPUT INVERTER
* 6 lvt fins for 10 um of wire and one dff_rt master. With 3 fins (and 2 in the input stage) d to q
* took 51 ps at ss with doubled wire loads, and 36 ps with these sizes, against the 62 ps that the
* latch is open.
Nout_n q store vss vss nmos_lvt l=20n nfin=6 adej=5.508e-15 asej=5.508e-15 pdej=3.92e-07 psej=3.92e-07 delvtrand={dvt_out_n}
Nout_p q store vdd vdd pmos_lvt l=20n nfin=6 adej=5.508e-15 asej=5.508e-15 pdej=3.92e-07 psej=3.92e-07 delvtrand={dvt_out_p}

* KEEPER, ON WHILE CK IS LOW
* Without it store is dynamic for half of each 8 GHz period and is set only by leakage with the
* clock stopped low. Single rvt fins let the pass gate overwrite the keeper when the latch opens,
* also in an overlap of ck and ckb.
Nhold_n keep q vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_hold_n}
Nhold_p keep q vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_hold_p}
Nhold_pass_n store ckb keep vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_hold_pass_n}
Nhold_pass_p store ck keep vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07 delvtrand={dvt_hold_pass_p}

* WIRE LOAD
Cw_dinb dinb vss {0.15f*cfac*wl}
Cw_store store vss {0.15f*cfac*wl}
Cw_keep keep vss {0.15f*cfac*wl}
.ends latch_rt
