.subckt dff_rt d ck ckb q vdd vss fins=8 master=3

* MASTER, CLOCKED INVERTER OPEN WHILE CK IS LOW
* lvt and 3 fins (master): m must turn the 16 gate fins of the slave within the half period that
* the stage is open. Clock devices sit next to m, so the stack nodes are already charged when the
* clock opens the stage.
Nm_pd mp d vdd vdd pmos_lvt l=20n nfin={master} adej={master*9.18e-16} asej={master*9.18e-16} pdej={2*(master*27n+34n)} psej={2*(master*27n+34n)}
Nm_p m ck mp vdd pmos_lvt l=20n nfin={master} adej={master*9.18e-16} asej={master*9.18e-16} pdej={2*(master*27n+34n)} psej={2*(master*27n+34n)}
Nm_n m ckb mn vss nmos_lvt l=20n nfin={master} adej={master*9.18e-16} asej={master*9.18e-16} pdej={2*(master*27n+34n)} psej={2*(master*27n+34n)}
Nm_nd mn d vss vss nmos_lvt l=20n nfin={master} adej={master*9.18e-16} asej={master*9.18e-16} pdej={2*(master*27n+34n)} psej={2*(master*27n+34n)}

* SLAVE, CLOCKED INVERTER DRIVING Q WHILE CK IS HIGH
* 8 fins for a stage into 10 um of wire and two flops and for an output into 50 um. Only a weak
* keeper holds q while ck is low, at most 250 ps in the 2 GHz stage, so a slave that cannot finish
* its edge while ck is high leaves q to the keeper between the rails. 4 fins did that at ss
* with doubled wire loads (about 0.38 V at the end of a ck8 high phase). Clocked inverters in both
* stages keep the flop free of races when ck and ckb overlap.
Ns_pd sp m vdd vdd pmos_lvt l=20n nfin={fins} adej={fins*9.18e-16} asej={fins*9.18e-16} pdej={2*(fins*27n+34n)} psej={2*(fins*27n+34n)}
Ns_p q ckb sp vdd pmos_lvt l=20n nfin={fins} adej={fins*9.18e-16} asej={fins*9.18e-16} pdej={2*(fins*27n+34n)} psej={2*(fins*27n+34n)}
Ns_n q ck sn vss nmos_lvt l=20n nfin={fins} adej={fins*9.18e-16} asej={fins*9.18e-16} pdej={2*(fins*27n+34n)} psej={2*(fins*27n+34n)}
Ns_nd sn m vss vss nmos_lvt l=20n nfin={fins} adej={fins*9.18e-16} asej={fins*9.18e-16} pdej={2*(fins*27n+34n)} psej={2*(fins*27n+34n)}

* OUTPUT KEEPER, ON WHILE CK IS LOW
* A dynamic q with its stack nodes set only by leakage left ngspice no operating point at -20 C
* with the clock stopped low. The keeper is clocked like the slave, so in either overlap of ck and
* ckb it can only hold q, and single rvt fins let the slave overwrite it.
Nqb_n qb q vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nqb_p qb q vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nk_pd kp qb vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nk_p q ck kp vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nk_n q ckb kn vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nk_nd kn qb vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07

* WIRE LOAD
Cw_mp mp vss {0.15f*cfac*wl}
Cw_mn mn vss {0.15f*cfac*wl}
Cw_m m vss {0.15f*cfac*wl}
Cw_sp sp vss {0.15f*cfac*wl}
Cw_sn sn vss {0.15f*cfac*wl}
Cw_qb qb vss {0.15f*cfac*wl}
Cw_kp kp vss {0.15f*cfac*wl}
Cw_kn kn vss {0.15f*cfac*wl}
.ends dff_rt
