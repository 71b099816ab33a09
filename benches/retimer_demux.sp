retimer and demux at 8 GHz with six slice streams

.param ui=62.5p
.param period={2*ui}
.param t0=100p

* BENCH GATES
.subckt bench_inv a y vdd vss nf=1
Nn y a vss vss nmos_rvt l=20n nfin=2 nf={nf} adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Np y a vdd vdd pmos_rvt l=20n nfin=2 nf={nf} adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
.ends bench_inv

* stand-in for a logic flop input at the end of a 50 um output wire
.subckt logic_load a vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Np y a vdd vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Cy y vss {10f*cfac*wl}
.ends logic_load

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* CMOS CLOCKS AS THE CML2CMOS BUFFERS DELIVER THEM
Vckd ckd_src 0 PULSE(0 {vdd} {t0} 15p 15p {ui-15p} {period})
Vcke cke_src 0 PULSE(0 {vdd} {t0+ui/2} 15p 15p {ui-15p} {period})
Vckdb ckdb_src 0 PULSE(0 {vdd} {t0+ui} 15p 15p {ui-15p} {period})
Vckeb ckeb_src 0 PULSE(0 {vdd} {t0+1.5*ui} 15p 15p {ui-15p} {period})
Rckd ckd_src ckd_in {50*rfac}
Rcke cke_src cke_in {50*rfac}
Rckdb ckdb_src ckdb_in {50*rfac}
Rckeb ckeb_src ckeb_in {50*rfac}
Xckd1 ckd_in ckd_mid vdd 0 bench_inv nf=2
Xcke1 cke_in cke_mid vdd 0 bench_inv nf=2
Xckdb1 ckdb_in ckdb_mid vdd 0 bench_inv nf=2
Xckeb1 ckeb_in ckeb_mid vdd 0 bench_inv nf=2
Xckd2 ckd_mid ckd vdd 0 bench_inv nf=8
Xcke2 cke_mid cke vdd 0 bench_inv nf=8
Xckdb2 ckdb_mid ckdb vdd 0 bench_inv nf=8
Xckeb2 ckeb_mid ckeb vdd 0 bench_inv nf=8
Cw_ckd ckd 0 {8f*cfac*wl}
Cw_cke cke 0 {8f*cfac*wl}
Cw_ckdb ckdb 0 {8f*cfac*wl}
Cw_ckeb ckeb 0 {8f*cfac*wl}

* dummy loads on the edge clocks, equal to the retimer's own inverter on ckd and ckdb
Ndum_cke_n dum_cke cke 0 0 nmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Ndum_cke_p dum_cke cke vdd vdd pmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Ndum_ckeb_n dum_ckeb ckeb 0 0 nmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Ndum_ckeb_p dum_ckeb ckeb vdd vdd pmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07

* SLICER OUTPUTS
* Each stream repeats a pattern of its own odd length and changes 45 ps after its sampling
* clock, so that a bit slip, a swapped stream or a reversed word shows up as errors.
Vs_d_even s_d_even 0 PWL(0 0 10p {vdd} 125p {vdd} 135p {vdd} 250p {vdd} 260p 0 375p 0 385p {vdd} 500p {vdd} 510p 0 625p 0) r=0 td={t0+45p}
Vs_d_odd s_d_odd 0 PWL(0 0 10p {vdd} 125p {vdd} 135p 0 250p 0 260p 0 375p 0 385p {vdd} 500p {vdd} 510p {vdd} 625p {vdd} 635p {vdd} 750p {vdd} 760p 0 875p 0) r=0 td={t0+ui+45p}
Vs_r_even s_r_even 0 PWL(0 0 10p {vdd} 125p {vdd} 135p {vdd} 250p {vdd} 260p 0 375p 0 385p 0 500p 0 510p 0 625p 0 635p {vdd} 750p {vdd} 760p 0 875p 0 885p {vdd} 1000p {vdd} 1010p 0 1125p 0) r=0 td={t0+45p}
Vs_r_odd s_r_odd 0 PWL(0 0 10p {vdd} 125p {vdd} 135p 0 250p 0 260p {vdd} 375p {vdd} 385p {vdd} 500p {vdd} 510p {vdd} 625p {vdd} 635p 0 750p 0 760p 0 875p 0 885p {vdd} 1000p {vdd} 1010p 0 1125p 0 1135p 0 1250p 0 1260p 0 1375p 0) r=0 td={t0+ui+45p}
Vs_e_even s_e_even 0 PWL(0 {vdd} 10p {vdd} 125p {vdd} 135p {vdd} 250p {vdd} 260p 0 375p 0 385p 0 500p 0 510p {vdd} 625p {vdd} 635p 0 750p 0 760p 0 875p 0 885p 0 1000p 0 1010p {vdd} 1125p {vdd} 1135p {vdd} 1250p {vdd} 1260p {vdd} 1375p {vdd} 1385p 0 1500p 0 1510p {vdd} 1625p {vdd}) r=0 td={t0+ui/2+45p}
Vs_e_odd s_e_odd 0 PWL(0 0 10p {vdd} 125p {vdd} 135p 0 250p 0 260p {vdd} 375p {vdd} 385p 0 500p 0 510p 0 625p 0 635p {vdd} 750p {vdd} 760p {vdd} 875p {vdd} 885p 0 1000p 0 1010p {vdd} 1125p {vdd} 1135p {vdd} 1250p {vdd} 1260p {vdd} 1375p {vdd} 1385p {vdd} 1500p {vdd} 1510p 0 1625p 0 1635p 0 1750p 0 1760p 0 1875p 0) r=0 td={t0+1.5*ui+45p}
Xs_d_even s_d_even sl_d_even vdd 0 bench_inv nf=2
Xs_d_odd s_d_odd sl_d_odd vdd 0 bench_inv nf=2
Xs_r_even s_r_even sl_r_even vdd 0 bench_inv nf=2
Xs_r_odd s_r_odd sl_r_odd vdd 0 bench_inv nf=2
Xs_e_even s_e_even sl_e_even vdd 0 bench_inv nf=2
Xs_e_odd s_e_odd sl_e_odd vdd 0 bench_inv nf=2

* RANK-1 FLOPS AS IN THE SLICES
* The bench inverter above inverts each pattern, which the check below does not care about. The
* data flops hold their select high, so each takes its a input.
Xf_d_even sl_d_even 0 vdd ckeb d_even vdd 0 dff_mux
Xf_r_even sl_r_even ckeb r_even vdd 0 dff
Xf_d_odd sl_d_odd 0 vdd cke d_odd vdd 0 dff_mux
Xf_r_odd sl_r_odd cke r_odd vdd 0 dff
Xf_e_even sl_e_even ckd e_even vdd 0 dff
Xf_e_odd sl_e_odd ckdb e_odd vdd 0 dff

* RETIMER AND DEMUX
* Paths are relative to the run folder that scripts/ngrun makes (build/run/NAME-CORNER).
.include ../../../netlists/retimer.sp
.include ../../../netlists/demux.sp
Xret d_even r_even e_even d_odd r_odd e_odd ckd ckdb cke ckeb
+ rt_d_even rt_r_even rt_e_even rt_d_odd rt_r_odd rt_e_odd ck8 ck8b vdut 0 retimer
Xdmx rt_d_even rt_r_even rt_e_even rt_d_odd rt_r_odd rt_e_odd ck8 ck8b rstb
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ err0 err1 err2 err3 err4 err5 err6 err7 clk2g vdut 0 demux

* WIRE BETWEEN BLOCKS
* Slices to retimer and retimer to demux are taken as 10 um, ck8 and ck8b as 30 um, outputs as
* 50 um.
Cw_d_even d_even 0 {max(1f, 0.2f*10)*cfac*wl}
Cw_r_even r_even 0 {max(1f, 0.2f*10)*cfac*wl}
Cw_e_even e_even 0 {max(1f, 0.2f*10)*cfac*wl}
Cw_d_odd d_odd 0 {max(1f, 0.2f*10)*cfac*wl}
Cw_r_odd r_odd 0 {max(1f, 0.2f*10)*cfac*wl}
Cw_e_odd e_odd 0 {max(1f, 0.2f*10)*cfac*wl}
Cw_rt_d_even rt_d_even 0 {max(1f, 0.2f*10)*cfac*wl}
Cw_rt_r_even rt_r_even 0 {max(1f, 0.2f*10)*cfac*wl}
Cw_rt_e_even rt_e_even 0 {max(1f, 0.2f*10)*cfac*wl}
Cw_rt_d_odd rt_d_odd 0 {max(1f, 0.2f*10)*cfac*wl}
Cw_rt_r_odd rt_r_odd 0 {max(1f, 0.2f*10)*cfac*wl}
Cw_rt_e_odd rt_e_odd 0 {max(1f, 0.2f*10)*cfac*wl}
Cw_ck8 ck8 0 {max(1f, 0.2f*30)*cfac*wl}
Cw_ck8b ck8b 0 {max(1f, 0.2f*30)*cfac*wl}
Cw_clk2g clk2g 0 {max(1f, 0.2f*50)*cfac*wl}
Xl_clk2g clk2g vdd 0 logic_load
Cw_data0 data0 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_data1 data1 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_data2 data2 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_data3 data3 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_data4 data4 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_data5 data5 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_data6 data6 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_data7 data7 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_edge0 edge0 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_edge1 edge1 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_edge2 edge2 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_edge3 edge3 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_edge4 edge4 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_edge5 edge5 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_edge6 edge6 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_edge7 edge7 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_err0 err0 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_err1 err1 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_err2 err2 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_err3 err3 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_err4 err4 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_err5 err5 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_err6 err6 0 {max(1f, 0.2f*50)*cfac*wl}
Cw_err7 err7 0 {max(1f, 0.2f*50)*cfac*wl}
Xl_data0 data0 vdd 0 logic_load
Xl_data1 data1 vdd 0 logic_load
Xl_data2 data2 vdd 0 logic_load
Xl_data3 data3 vdd 0 logic_load
Xl_data4 data4 vdd 0 logic_load
Xl_data5 data5 vdd 0 logic_load
Xl_data6 data6 vdd 0 logic_load
Xl_data7 data7 vdd 0 logic_load
Xl_edge0 edge0 vdd 0 logic_load
Xl_edge1 edge1 vdd 0 logic_load
Xl_edge2 edge2 vdd 0 logic_load
Xl_edge3 edge3 vdd 0 logic_load
Xl_edge4 edge4 vdd 0 logic_load
Xl_edge5 edge5 vdd 0 logic_load
Xl_edge6 edge6 vdd 0 logic_load
Xl_edge7 edge7 vdd 0 logic_load
Xl_err0 err0 vdd 0 logic_load
Xl_err1 err1 vdd 0 logic_load
Xl_err2 err2 vdd 0 logic_load
Xl_err3 err3 vdd 0 logic_load
Xl_err4 err4 vdd 0 logic_load
Xl_err5 err5 vdd 0 logic_load
Xl_err6 err6 vdd 0 logic_load
Xl_err7 err7 vdd 0 logic_load

* RESET
Vrst rst_src 0 PWL(0 0 1030p 0 1045p {vdd})
Xrst1 rst_src rst_mid vdd 0 bench_inv
Xrst2 rst_mid rstb vdd 0 bench_inv

.control
let tstop = 5.6e-9
tran 0.5p 5.6n 0 1p uic
let tlast = time[length(time)-1]
if tlast < tstop*0.999
  echo error: transient stopped at $&tlast
  quit
end

let half = v(vdd)[0]/2
let ui = 62.5e-12
let t0 = 107.5e-12
let missing = 0

* OUTPUT ORDER
* Word n is loaded on the n-th rise of q2 after reset, and the ck8 edge that loads it is the last
* one before that rise. The word's launching ckd edge is the last ckd edge before that ck8 edge,
* and the logic reads the word at the next rise of clk2g. ckd to q2 exceeds 2 UI at ss with
* doubled wire loads, so the launch cannot be taken from q2 itself.
let order_errors = 0
let compared = 0
let latency_ui = -1
let ckd_to_q2_ps = -1
let word = 1
while word le 8
  let tq = -1
  let tk = -1
  let tc = -1
  let tread = -1
  meas tran tq when v(xdmx.q2)=$&half rise=$&word
  let tfrom = tq - 2*ui
  meas tran tk when v(ck8)=$&half rise=1 td=$&tfrom
  let tfrom = tk - 2*ui
  meas tran tc when v(ckd)=$&half rise=1 td=$&tfrom
  meas tran tread when v(clk2g)=$&half rise=1 td=$&tq
  if tq lt 0 or tk lt 0 or tc lt 0 or tread lt 0 or tk gt tq or tc gt tk
    let missing = missing + 1
  else
    let launch = t0 + 2*ui*floor((tc - t0)/(2*ui) + 0.5)
    let first = launch - 10*ui
    let i = 0
    while i lt 8
      let odd = i - 2*floor(i/2)
      let tdata = first + (i + 2.5)*ui
      let tedge = first + (i + 3)*ui
      if odd gt 0.5
        set side = odd
      else
        set side = even
      end
      let xd = -1
      let xe = -1
      let xr = -1
      let outd = -1
      let oute = -1
      let outr = -1
      meas tran xd find v(d_$side) at=$&tdata
      meas tran xe find v(e_$side) at=$&tedge
      meas tran xr find v(r_$side) at=$&tdata
      meas tran outd find v(data$&i) at=$&tread
      meas tran oute find v(edge$&i) at=$&tread
      meas tran outr find v(err$&i) at=$&tread
      if xd lt -0.5 or xe lt -0.5 or xr lt -0.5 or outd lt -0.5 or oute lt -0.5 or outr lt -0.5
        let missing = missing + 1
      end
      let order_errors = order_errors + abs((xd gt half) - (outd gt half)) + abs((xe gt half) - (oute gt half)) + abs((xr gt half) - (outr gt half))
      let compared = compared + 3
      let i = i + 1
    end
    * latency from the sampling instant of data0 to the clk2g fall that presents word 4, and the
    * delay from the ckd edge that launches it to q2
    if word eq 4
      let tg = -1
      meas tran tg when v(clk2g)=$&half fall=1 td=$&tk
      if tg lt 0
        let missing = missing + 1
      end
      let latency_ui = (tg - first)/ui
      let ckd_to_q2_ps = (tq - tc)*1e12
    end
  end
  let word = word + 1
end

* CAPTURE WAVES
* Clock and data of every capture in the retimer and demux, for the windows that
* benches/retimer_demux.sh takes from them. The latches close as ck8 falls, which ck8_closing
* turns into a rising crossing at the same instant.
let ck8_closing = v(vdd) - v(ck8)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata captures.txt v(ck8) ck8_closing v(ck8b) v(xdmx.ck2) v(d_even) v(r_even) v(e_even) v(d_odd) v(r_odd) v(e_odd) v(xret.d_even2) v(xret.r_even2) v(xret.e_even2) v(xret.d_odd_held) v(xret.r_odd_held) v(rt_d_even) v(rt_r_even) v(rt_e_even) v(rt_d_odd) v(rt_r_odd) v(rt_e_odd) v(xdmx.d_even_1) v(xdmx.d_even_2) v(xdmx.d_even_3) v(xdmx.d_odd_1) v(xdmx.d_odd_2) v(xdmx.d_odd_3) v(xdmx.r_even_1) v(xdmx.r_even_2) v(xdmx.r_even_3) v(xdmx.r_odd_1) v(xdmx.r_odd_2) v(xdmx.r_odd_3) v(xdmx.e_even_1) v(xdmx.e_even_2) v(xdmx.e_even_3) v(xdmx.e_odd_1) v(xdmx.e_odd_2) v(xdmx.e_odd_3)

* POWER OF RETIMER AND DEMUX
let idut = 1
meas tran idut avg i(vdut) from=1.5n to=5.5n
if idut gt 0.5
  let missing = missing + 1
end
let power_uw = -idut*v(vdd)[0]*1e6

* RESULTS
if missing gt 0
  echo error: $&missing measurements missing
else
  echo order_errors = $&order_errors
  echo bits_compared = $&compared
  echo latency_ui = $&latency_ui
  echo ckd_to_q2_ps = $&ckd_to_q2_ps
  echo power_uw = $&power_uw
  let vdd_v = v(vdd)[0]
  echo vdd_v = $&vdd_v
end
.endc
.end
