ctle ac response and power at four boost settings and both gains
.param sel1=0 sel0=0 sellg=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vctle vdd_ctle 0 {vdd}
Vbias vdd_bias 0 {vdd}

* REFERENCE CURRENT
Iref 0 iref 25u
Rref iref 0 1meg
Cref iref 0 10f

* DIFFERENTIAL SOURCE AND COUPLING
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
Rsp srcp cp {50*rfac}
Rsn srcn cn {50*rfac}
Ccp cp padp 100n
Ccn cn padn 100n

* FRONT END
Xterm padp padn vtt 0 rx_term
Xbias iref vtt nb_ctle nb_pi nb_c2c nb_dac vdd_bias 0 bias
Vb1 b1 0 {vdd*sel1}
Vb0 b0 0 {vdd*sel0}
Vlg lg 0 {vdd*sellg}
Xctle padp padn outp outn b1 b0 lg nb_ctle vdd_ctle 0 ctle

* SLICER LOADS
* The slicers sit at clk high with equal inputs, where the input pair is in saturation and its gate capacitance is largest (22 fF for eight).
Cwp outp 0 {8f*cfac*wl}
Cwn outn 0 {8f*cfac*wl}
Vck ck 0 {vdd}
Vref ref 0 {vdd-0.175}
Xs1 outp outn ref ref ck q1 qb1 vdd 0 slicer
Xs2 outp outn ref ref ck q2 qb2 vdd 0 slicer
Xs3 outp outn ref ref ck q3 qb3 vdd 0 slicer
Xs4 outp outn ref ref ck q4 qb4 vdd 0 slicer
Xs5 outp outn ref ref ck q5 qb5 vdd 0 slicer
Xs6 outp outn ref ref ck q6 qb6 vdd 0 slicer
Xs7 outp outn ref ref ck q7 qb7 vdd 0 slicer
Xs8 outp outn ref ref ck q8 qb8 vdd 0 slicer

.control
op
let ctle_mw = -1e3 * i(vctle) * v(vdd)
let bias_mw = -1e3 * i(vbias) * v(vdd)
let power_mw = ctle_mw + bias_mw
let outcm_v = (v(outp) + v(outn)) / 2
let vtt_v = v(vtt)
echo RESULTS
print power_mw ctle_mw bias_mw outcm_v vtt_v

* HEADROOM
* Vds over vdssat of one tail and one input device at balance, and the supply currents
let ctle_ma = -1e3 * i(vctle)
let bias_ua = -1e6 * i(vbias)
let tail_vds_margin_mv = 1e3 * (v(xctle.sp) - @n.xctle.ntp[vdssat])
let pair_vds_margin_mv = 1e3 * (v(outn) - v(xctle.sp) - @n.xctle.ninp[vdssat])
print ctle_ma bias_ua tail_vds_margin_mv pair_vds_margin_mv

* BOOST 0
ac dec 40 10meg 100g
let hdb = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
meas ac gain_dc_db_b0 find hdb at=10meg
meas ac gain_8g_db_b0 find hdb at=8g
meas ac f3db_b0 when hdb=gain_dc_db_b0-3 fall=last
let peaking_8g_db_b0 = gain_8g_db_b0 - gain_dc_db_b0
let f3db_ghz_b0 = f3db_b0 / 1e9
print gain_dc_db_b0 peaking_8g_db_b0 f3db_ghz_b0

* BOOST 1
alterparam sel0=1
reset
ac dec 40 10meg 100g
let hdb = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
meas ac gain_dc_db_b1 find hdb at=10meg
meas ac gain_8g_db_b1 find hdb at=8g
let peaking_8g_db_b1 = gain_8g_db_b1 - gain_dc_db_b1
print gain_dc_db_b1 peaking_8g_db_b1

* BOOST 2
alterparam sel1=1
alterparam sel0=0
reset
ac dec 40 10meg 100g
let hdb = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
meas ac gain_dc_db_b2 find hdb at=10meg
meas ac gain_8g_db_b2 find hdb at=8g
let peaking_8g_db_b2 = gain_8g_db_b2 - gain_dc_db_b2
print gain_dc_db_b2 peaking_8g_db_b2

* BOOST 3
alterparam sel0=1
reset
ac dec 40 10meg 100g
let hdb = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
meas ac gain_dc_db_b3 find hdb at=10meg
meas ac gain_8g_db_b3 find hdb at=8g
let peaking_8g_db_b3 = gain_8g_db_b3 - gain_dc_db_b3
print gain_dc_db_b3 peaking_8g_db_b3

* LOWER GAIN AT BOOST 0
* The shunt carries no common-mode current, so the operating point must stay put.
alterparam sellg=1
alterparam sel1=0
alterparam sel0=0
reset
op
let ctle_mw_low = -1e3 * i(vctle) * v(vdd)
let outcm_v_low = (v(outp) + v(outn)) / 2
print ctle_mw_low outcm_v_low
ac dec 40 10meg 100g
let hdb = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
meas ac gain_dc_db_low_b0 find hdb at=10meg
meas ac gain_8g_db_low_b0 find hdb at=8g
let peaking_8g_db_low_b0 = gain_8g_db_low_b0 - gain_dc_db_low_b0
print gain_dc_db_low_b0 peaking_8g_db_low_b0

* LOWER GAIN AT BOOST 1
alterparam sel1=0
alterparam sel0=1
reset
ac dec 40 10meg 100g
let hdb = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
meas ac gain_dc_db_low_b1 find hdb at=10meg
meas ac gain_8g_db_low_b1 find hdb at=8g
let peaking_8g_db_low_b1 = gain_8g_db_low_b1 - gain_dc_db_low_b1
print gain_dc_db_low_b1 peaking_8g_db_low_b1

* LOWER GAIN AT BOOST 2
alterparam sel1=1
alterparam sel0=0
reset
ac dec 40 10meg 100g
let hdb = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
meas ac gain_dc_db_low_b2 find hdb at=10meg
meas ac gain_8g_db_low_b2 find hdb at=8g
let peaking_8g_db_low_b2 = gain_8g_db_low_b2 - gain_dc_db_low_b2
print gain_dc_db_low_b2 peaking_8g_db_low_b2

* LOWER GAIN AT BOOST 3
alterparam sel1=1
alterparam sel0=1
reset
ac dec 40 10meg 100g
let hdb = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
meas ac gain_dc_db_low_b3 find hdb at=10meg
meas ac gain_8g_db_low_b3 find hdb at=8g
let peaking_8g_db_low_b3 = gain_8g_db_low_b3 - gain_dc_db_low_b3
print gain_dc_db_low_b3 peaking_8g_db_low_b3

.endc
.end
