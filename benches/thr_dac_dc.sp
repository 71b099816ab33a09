threshold dac levels and common mode against the ctle
.param sign=0 magnitude=0

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Iref 0 iref 25u
Rref iref 0 1meg
Cref iref 0 10f
Xbias iref vtt nb_ctle nb_pi nb_c2c nb_dac vdd 0 bias

* CTLE AT REST, NORMAL GAIN
Xterm padp padn vtt 0 rx_term
Vb1 b1 0 0
Vb0 b0 0 0
Vlg lg 0 0
Xctle padp padn outp outn b1 b0 lg nb_ctle vdd 0 ctle

* CODE
Vc6 c6 0 {vdd*sign}
Vc5 c5 0 {vdd*(floor(magnitude/32) - 2*floor(magnitude/64))}
Vc4 c4 0 {vdd*(floor(magnitude/16) - 2*floor(magnitude/32))}
Vc3 c3 0 {vdd*(floor(magnitude/8) - 2*floor(magnitude/16))}
Vc2 c2 0 {vdd*(floor(magnitude/4) - 2*floor(magnitude/8))}
Vc1 c1 0 {vdd*(floor(magnitude/2) - 2*floor(magnitude/4))}
Vc0 c0 0 {vdd*(magnitude - 2*floor(magnitude/2))}

* DAC WITH SLICER REFERENCE LOADS
Vdac vdd_dac 0 {vdd}
Xdac c6 c5 c4 c3 c2 c1 c0 refp refn nb_dac vdd_dac 0 thr_dac
Cwp refp 0 {6f*cfac*wl}
Cwn refn 0 {6f*cfac*wl}
Vin in 0 {vdd-0.175}
Vck ck 0 0
Xs1 in in refp refn ck q1 qb1 vdd 0 slicer
Xs2 in in refp refn ck q2 qb2 vdd 0 slicer
Xs3 in in refp refn ck q3 qb3 vdd 0 slicer
Xs4 in in refp refn ck q4 qb4 vdd 0 slicer

* Every code starts from a fresh operating point (reset), because a chain of op runs seeded from
* the previous solution loses convergence at ff.
.control
foreach s 1 0
  alterparam sign=$s
  foreach m 63 32 31 1 0
    alterparam magnitude=$m
    reset
    op
    let dac_mv = 1000*(v(refp) - v(refn))
    let dac_cm_mv = 500*(v(refp) + v(refn))
    let ctle_cm_mv = 500*(v(outp) + v(outn))
    let power_uw = -1e6*v(vdd_dac)*i(vdac)
    echo sign $s magnitude $m dac_mv $&dac_mv dac_cm_mv $&dac_cm_mv ctle_cm_mv $&ctle_cm_mv power_uw $&power_uw
    echo + major $&v(xdac.major) minor $&v(xdac.minor) steer5 $&v(xdac.steer5) tail5 $&v(xdac.tail5)
  end
end
.endc
.end
