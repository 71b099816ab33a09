.subckt dff_rt d ck ckb q vdd vss fins=4

* MASTER, CLOCKED INVERTER OPEN WHILE CK IS LOW
* lvt and 2 fins: the even group crosses from ckdb to ckd in 1 UI, which holds a clock to q and
* this stage's setup at ss. Clock devices sit next to m, so the stack nodes are already charged
* when the clock opens the stage.
Nm_pd mp d vdd vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nm_p m ck mp vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nm_n m ckb mn vss nmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nm_nd mn d vss vss nmos_lvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07

* SLAVE, CLOCKED INVERTER DRIVING Q WHILE CK IS HIGH
* fins sets the drive: 4 for a stage into 10 um of wire and two flops, 6 for an output into
* 50 um. q holds on its own load while ck is low, at most 250 ps in the 2 GHz stage. Clocked
* inverters in both stages keep the flop free of races when ck and ckb overlap.
Ns_pd sp m vdd vdd pmos_lvt l=20n nfin={fins} adej={fins*9.18e-16} asej={fins*9.18e-16} pdej={2*(fins*27n+34n)} psej={2*(fins*27n+34n)}
Ns_p q ckb sp vdd pmos_lvt l=20n nfin={fins} adej={fins*9.18e-16} asej={fins*9.18e-16} pdej={2*(fins*27n+34n)} psej={2*(fins*27n+34n)}
Ns_n q ck sn vss nmos_lvt l=20n nfin={fins} adej={fins*9.18e-16} asej={fins*9.18e-16} pdej={2*(fins*27n+34n)} psej={2*(fins*27n+34n)}
Ns_nd sn m vss vss nmos_lvt l=20n nfin={fins} adej={fins*9.18e-16} asej={fins*9.18e-16} pdej={2*(fins*27n+34n)} psej={2*(fins*27n+34n)}

* WIRE LOAD
Cw_mp mp vss {0.15f*cfac*wl}
Cw_mn mn vss {0.15f*cfac*wl}
Cw_m m vss {0.15f*cfac*wl}
Cw_sp sp vss {0.15f*cfac*wl}
Cw_sn sn vss {0.15f*cfac*wl}
.ends dff_rt
