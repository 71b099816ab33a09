slicer resolve time, clock load and junction check

.param wl=1
* CTLE output: 1 mA through a 175 ohm load per side
.param vcm={vdd-0.175*rfac}
.param vin=20m
.param period=125p
.csparam half={vdd/2}

* SUPPLIES
Vdd vdd 0 {vdd}
Vslicer vslicer 0 {vdd}

* CLOCK DRIVERS
* The flop clock is the opposite edge clock, rising 1.5 UI after the slicer clock as in the lane.
.subckt clock_driver in out vdd
Nn1 mid in 0 0 nmos_rvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Nn2 out mid 0 0 nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Cw_mid mid 0 {0.15f*cfac*wl}
Cw_out out 0 {8f*cfac*wl}
.ends clock_driver
Vck ck_src 0 PWL(0 0 50p 0 65p {vdd} 112.5p {vdd} 127.5p 0 175p 0) r=50p
Vckf ckf_src 0 PWL(0 {vdd} 50p {vdd} 81.25p {vdd} 96.25p 0 143.75p 0 158.75p {vdd} 175p {vdd}) r=50p
Rck ck_src ck_in {50*rfac}
Xck ck_in ck_drv vdd clock_driver
Rck_flop ck_src ck_flop_in {50*rfac}
Xck_flop ck_flop_in clk_flop vdd clock_driver
Rckf ckf_src ckf_in {50*rfac}
Xckf ckf_in ckf vdd clock_driver
* zero-volt probe at the clock pin for its charge per edge
Vck_probe ck_drv clk 0

* DATA: 20 mV alternating every cycle, changing while the slicer precharges
Vdp dp_src 0 PWL(0 {vcm+vin/2} 130p {vcm+vin/2} 145p {vcm-vin/2} 255p {vcm-vin/2} 270p {vcm+vin/2} 380p {vcm+vin/2}) r=130p
Vdn dn_src 0 PWL(0 {vcm-vin/2} 130p {vcm-vin/2} 145p {vcm+vin/2} 255p {vcm+vin/2} 270p {vcm-vin/2} 380p {vcm-vin/2}) r=130p
Rdp dp_src inp {175*rfac}
Rdn dn_src inn {175*rfac}
Cw_inp inp 0 {8f*cfac*wl}
Cw_inn inn 0 {8f*cfac*wl}

* THRESHOLD DAC AT CODE 0
Vref ref_src 0 {vcm}
Rrefp ref_src refp {2.5k*rfac}
Rrefn ref_src refn {2.5k*rfac}
Cdec_refp refp 0 {100f*cfac}
Cdec_refn refn 0 {100f*cfac}
Cw_refp refp 0 {6f*cfac*wl}
Cw_refn refn 0 {6f*cfac*wl}

* SLICERS
* A data slicer drives a dff_mux input, and an error or edge slicer a dff, each over the lane's
* 5 um of wire. One copy of the slicer runs on each load.
Xdut inp inn refp refn clk q qb vslicer 0 slicer
Xdut_flop inp inn refp refn clk_flop q_flop qb_flop vdd 0 slicer

* NEXT STAGES
Rsel vdd sel {1k*rfac}
Rother other 0 {1k*rfac}
Cw_q q 0 {max(1f, 0.2f*5)*cfac*wl}
Cw_qb qb 0 {0.15f*cfac*wl}
Xdata_flop q other sel ckf d vdd 0 dff_mux
Cw_q_flop q_flop 0 {max(1f, 0.2f*5)*cfac*wl}
Cw_qb_flop qb_flop 0 {0.15f*cfac*wl}
Xflop q_flop ckf r vdd 0 dff
Cw_d d 0 {0.15f*cfac*wl}
Cw_r r 0 {0.15f*cfac*wl}

* JUNCTION CHECK
* A one-finger copy of the sample input device without junctions gives the overlap and intrinsic
* part. Its bias is set from the slicer's operating point before the transient.
Vcheck_d check_d 0 0
Vcheck_g check_g 0 0
Vcheck_s check_s 0 0
Ncheck check_d check_g check_s 0 nmos_rvt l=20n nfin=4 nf=1

.control
* JUNCTION CHECK
* The hand value is the junction part at the operating point, CJD*ADEJ/(1+V/PBD)^MJD +
* CJSWD*PDEJ/(1+V/PBSWD)^MJSWD with the BSIM-CMG defaults that the kit keeps (5e-4 F/m2,
* 5e-10 F/m, 1 V, 0.5, 0.33, no gate sidewall part), plus nf times the cdd of the one-finger copy.
op
let drain_v = v(xdut.xs)
let gate_v = v(inp)
let source_v = v(xdut.tail)
let cdd_sample = @n.xdut.ninp[cdd]
let junction = 5e-4*@n.xdut.ninp[adej]/sqrt(1+drain_v) + 5e-10*@n.xdut.ninp[pdej]/(1+drain_v)^0.33
set fingers = $&@n.xdut.ninp[nf]
set cdd_sample = $&cdd_sample
set junction = $&junction
alter vcheck_d dc = drain_v
alter vcheck_g dc = gate_v
alter vcheck_s dc = source_v
op
let cdd_hand = $junction + $fingers*@ncheck[cdd]
set cdd_hand = $&cdd_hand

* RESOLVE TIME
tran 0.25p 900p 0 0.5p
meas tran q_rise TRIG v(clk) VAL=$&half RISE=3 TARG v(q) VAL=$&half TD=300p RISE=1
meas tran q_fall TRIG v(clk) VAL=$&half RISE=4 TARG v(q) VAL=$&half TD=425p FALL=1
meas tran q_rise2 TRIG v(clk) VAL=$&half RISE=5 TARG v(q) VAL=$&half TD=550p RISE=1
meas tran q_fall2 TRIG v(clk) VAL=$&half RISE=6 TARG v(q) VAL=$&half TD=675p FALL=1
meas tran flop_rise TRIG v(clk_flop) VAL=$&half RISE=3 TARG v(q_flop) VAL=$&half TD=300p RISE=1
meas tran flop_fall TRIG v(clk_flop) VAL=$&half RISE=4 TARG v(q_flop) VAL=$&half TD=425p FALL=1
meas tran flop_rise2 TRIG v(clk_flop) VAL=$&half RISE=5 TARG v(q_flop) VAL=$&half TD=550p RISE=1
meas tran flop_fall2 TRIG v(clk_flop) VAL=$&half RISE=6 TARG v(q_flop) VAL=$&half TD=675p FALL=1

* CLOCK PIN AND POWER
* Pin capacitance is the charge between 10 % and 90 % of each edge over 0.8 vdd. A whole-cycle
* integral reads near zero because the falling internal nodes push charge back into the pin.
meas tran clk_10 WHEN v(clk)=$&half*0.2 RISE=4
meas tran clk_90 WHEN v(clk)=$&half*1.8 RISE=4
meas tran clk_90f WHEN v(clk)=$&half*1.8 FALL=4
meas tran clk_10f WHEN v(clk)=$&half*0.2 FALL=4
meas tran charge_rise INTEG i(vck_probe) FROM=$&clk_10 TO=$&clk_90
meas tran charge_fall INTEG i(vck_probe) FROM=$&clk_90f TO=$&clk_10f
meas tran supply_current AVG i(vslicer) FROM=300p TO=800p

let resolve_mux_ps = 1e12*max(max(q_rise, q_fall), max(q_rise2, q_fall2))
let resolve_flop_ps = 1e12*max(max(flop_rise, flop_fall), max(flop_rise2, flop_fall2))
let resolve_ps = max(resolve_mux_ps, resolve_flop_ps)
let resolve_rise_ps = 1e12*max(max(q_rise, q_rise2), max(flop_rise, flop_rise2))
let resolve_fall_ps = 1e12*max(max(q_fall, q_fall2), max(flop_fall, flop_fall2))
let clk_cap_ff = 1e15*(charge_rise - charge_fall)/2/(1.6*$&half)
let clk_edge_ps = 1e12*(clk_90 - clk_10)
let power_uw = -1e6*supply_current*$&half*2
let cdd_sample_ff = 1e15*$cdd_sample
let cdd_hand_ff = 1e15*$cdd_hand
let end_ps = 1e12*time[length(time)-1]
echo "resolve_ps = $&resolve_ps"
echo "resolve_mux_ps = $&resolve_mux_ps"
echo "resolve_flop_ps = $&resolve_flop_ps"
echo "resolve_rise_ps = $&resolve_rise_ps"
echo "resolve_fall_ps = $&resolve_fall_ps"
echo "clk_cap_ff = $&clk_cap_ff"
echo "clk_edge_ps = $&clk_edge_ps"
echo "power_uw = $&power_uw"
echo "cdd_sample_ff = $&cdd_sample_ff"
echo "cdd_hand_ff = $&cdd_hand_ff"
echo "end_ps = $&end_ps"
.endc

.end
