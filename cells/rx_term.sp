.subckt rx_term padp padn vtt vss

* TERMINATION
Rp padp vtt {50*rfac}
Rn padn vtt {50*rfac}

* PAD AND ESD
Cpadp padp vss {150f*cfac}
Cpadn padn vss {150f*cfac}

* VTT DECOUPLING
Cvtt vtt vss {10p*cfac}
.ends rx_term
