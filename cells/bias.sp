.subckt bias iref vtt nb_ctle nb_pi nb_c2c nb_dac vdd vss

* REFERENCE DIODE
* 6 fins carry the 25 uA reference, so a mirror gets 25 uA for every 6 fins
Nref iref iref vss vss nmos_rvt l=20n nfin=3 nf=2 adej=2.754e-15 asej=5.508e-15 pdej=2.3e-07 psej=4.6e-07
Cref iref vss {1p*cfac}

* GATE FILTERS
Rctle iref nb_ctle {20k*rfac} $ 20 kohm and 1 pF corner at 8 MHz, far below the clock and data
Cctle nb_ctle vss {1p*cfac}
Rpi iref nb_pi {20k*rfac}
Cpi nb_pi vss {1p*cfac}
Rc2c iref nb_c2c {20k*rfac}
Cc2c nb_c2c vss {1p*cfac}

* DAC REFERENCE
* 64 fins at 25 uA put the DAC unit devices deep in weak inversion at 0.39 uA per fin
Nmir pg iref vss vss nmos_rvt l=20n nfin=3 nf=2 adej=2.754e-15 asej=5.508e-15 pdej=2.3e-07 psej=4.6e-07 $ same 6 fins as the diode, so 25 uA
Npdio pg pg vdd vdd pmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07 $ 16 fins keep its Vsg small, which leaves headroom for the nb_dac diode
Npmir nb_dac pg vdd vdd pmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07 $ 1:1 with the diode
Ndac nb_dac nb_dac vss vss nmos_rvt l=20n nfin=4 nf=16 adej=2.938e-14 asej=3.305e-14 pdej=2.272e-06 psej=2.556e-06
Cdac nb_dac vss {1p*cfac}

* TERMINATION COMMON MODE
Rtop vdd vtt {7k*rfac} $ vtt at 0.93 vdd keeps the CTLE tails in saturation at ss
Rbot vtt vss {93k*rfac}
Cvtt vtt vss {4p*cfac} $ decouples vtt, which feeds both 50 ohm terminations

* WIRE LOAD
Cw_pg pg vss {0.15f*cfac*wl}
.ends bias
