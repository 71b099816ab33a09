.subckt rx_term padp padn vtt vss

* TERMINATION
* 50 ohm a side matches the 100 ohm differential channel
Rp padp vtt {50*rfac}
Rn padn vtt {50*rfac}

* PAD AND ESD
* the specification's pad and ESD capacitance at each channel end
Cpadp padp vss {150f*cfac}
Cpadn padn vss {150f*cfac}

* VTT DECOUPLING
* 10 pF carries the common-mode current of both terminations, since the bias divider behind
* vtt is about 6.5 kohm
Cvtt vtt vss {10p*cfac}
.ends rx_term
