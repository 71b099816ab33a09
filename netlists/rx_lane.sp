.subckt rx_lane padp padn iref ck0 ck90 ck180 ck270 b1 b0 lg
+ h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0
+ ra_6 ra_5 ra_4 ra_3 ra_2 ra_1 ra_0
+ rb_6 rb_5 rb_4 rb_3 rb_2 rb_1 rb_0
+ sd1 sd0 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wd16 wd17 wd18 wd19 wd20 wd21 wd22 wd23 wd24 wd25 wd26 wd27 wd28 wd29 wd30 wd31
+ se1 se0 we0 we1 we2 we3 we4 we5 we6 we7 we8 we9 we10 we11 we12 we13 we14 we15 we16 we17 we18 we19 we20 we21 we22 we23 we24 we25 we26 we27 we28 we29 we30 we31
+ rstb
+ data0 data1 data2 data3 data4 data5 data6 data7 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 err0 err1 err2 err3 err4 err5 err6 err7
+ clk2g vlane vss

* SUPPLY AMMETERS
* Each block group takes the lane supply through a resistor of {ammeter} ohm, whose drop gives
* the group's current for the energy split. These are resistors rather than zero-volt sources,
* because a source's current joins the Newton test and cost the tt lane 6 % more iterations.
Ram_demux vlane vlane_demux {ammeter}
Ram_retimer vlane vlane_retimer {ammeter}
Ram_front vlane vlane_front {ammeter}

* FRONT END, CLOCKS AND SLICES
* The supply node is vlane, because ngspice puts the value of the parameter vdd in place of a
* node named vdd in a subcircuit call as long as this one.
Xfront padp padn iref ck0 ck90 ck180 ck270 b1 b0 lg
+ h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0
+ ra_6 ra_5 ra_4 ra_3 ra_2 ra_1 ra_0
+ rb_6 rb_5 rb_4 rb_3 rb_2 rb_1 rb_0
+ sd1 sd0 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wd16 wd17 wd18 wd19 wd20 wd21 wd22 wd23 wd24 wd25 wd26 wd27 wd28 wd29 wd30 wd31
+ se1 se0 we0 we1 we2 we3 we4 we5 we6 we7 we8 we9 we10 we11 we12 we13 we14 we15 we16 we17 we18 we19 we20 we21 we22 we23 we24 we25 we26 we27 we28 we29 we30 we31
+ d_even r_even e_even d_odd r_odd e_odd ckd ckdb cke ckeb
+ vlane_front vss rx_front

* RETIMER AND DEMUX
Xretimer d_even r_even e_even d_odd r_odd e_odd ckd ckdb cke ckeb
+ rt_d_even rt_r_even rt_e_even rt_d_odd rt_r_odd rt_e_odd ck8 ck8b vlane_retimer vss retimer
Xdemux rt_d_even rt_r_even rt_e_even rt_d_odd rt_r_odd rt_e_odd ck8 ck8b rstb
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ err0 err1 err2 err3 err4 err5 err6 err7
+ clk2g vlane_demux vss demux

* WIRES BETWEEN BLOCKS
* retimer to demux 10 um (1 fF floor), ck8 and ck8b 30 um
Crt_d_even rt_d_even vss {max(1f, 0.2f*10)*cfac*wl}
Crt_r_even rt_r_even vss {max(1f, 0.2f*10)*cfac*wl}
Crt_e_even rt_e_even vss {max(1f, 0.2f*10)*cfac*wl}
Crt_d_odd rt_d_odd vss {max(1f, 0.2f*10)*cfac*wl}
Crt_r_odd rt_r_odd vss {max(1f, 0.2f*10)*cfac*wl}
Crt_e_odd rt_e_odd vss {max(1f, 0.2f*10)*cfac*wl}
Cck8 ck8 vss {max(1f, 0.2f*30)*cfac*wl}
Cck8b ck8b vss {max(1f, 0.2f*30)*cfac*wl}
.ends rx_lane
