.subckt demux rt_d_even rt_r_even rt_e_even rt_d_odd rt_r_odd rt_e_odd ck8 rstb
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ err0 err1 err2 err3 err4 err5 err6 err7 clk2g vdd vss

* DIVIDER CHAIN
* The dividers start on the first ck8 edge after rstb rises, so the release fixes the word boundary.
Xdiv4 ck8 rstb q4 q4b vdd vss div2
Xdiv2 q4 rstb q2 q2b vdd vss div2

* OUTPUT CAPTURE CLOCK
* ck2 rises two divider delays and a buffer after ck8, while the shift stages change one flop
* delay after ck8, so the capture sits inside the 2 UI window of every stage.
Nbc1_n bc1 q2 vss vss nmos_rvt l=20n nfin=3 nf=2 adej=2.754e-15 asej=5.508e-15 pdej=2.3e-07 psej=4.6e-07
Nbc1_p bc1 q2 vdd vdd pmos_rvt l=20n nfin=3 nf=2 adej=2.754e-15 asej=5.508e-15 pdej=2.3e-07 psej=4.6e-07
Nbc2_n ck2 bc1 vss vss nmos_rvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06
Nbc2_p ck2 bc1 vdd vdd pmos_rvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06

* CLK2G DRIVER
Nbg1_n bg1 q2b vss vss nmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nbg1_p bg1 q2b vdd vdd pmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nbg2_n clk2g bg1 vss vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Nbg2_p clk2g bg1 vdd vdd pmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07

* SHIFT REGISTERS ON CK8
Xd_even_1 rt_d_even ck8 d_even_1 vdd vss dff
Xd_even_2 d_even_1 ck8 d_even_2 vdd vss dff
Xd_even_3 d_even_2 ck8 d_even_3 vdd vss dff
Xd_odd_1 rt_d_odd ck8 d_odd_1 vdd vss dff
Xd_odd_2 d_odd_1 ck8 d_odd_2 vdd vss dff
Xd_odd_3 d_odd_2 ck8 d_odd_3 vdd vss dff
Xr_even_1 rt_r_even ck8 r_even_1 vdd vss dff
Xr_even_2 r_even_1 ck8 r_even_2 vdd vss dff
Xr_even_3 r_even_2 ck8 r_even_3 vdd vss dff
Xr_odd_1 rt_r_odd ck8 r_odd_1 vdd vss dff
Xr_odd_2 r_odd_1 ck8 r_odd_2 vdd vss dff
Xr_odd_3 r_odd_2 ck8 r_odd_3 vdd vss dff
Xe_even_1 rt_e_even ck8 e_even_1 vdd vss dff
Xe_even_2 e_even_1 ck8 e_even_2 vdd vss dff
Xe_even_3 e_even_2 ck8 e_even_3 vdd vss dff
Xe_odd_1 rt_e_odd ck8 e_odd_1 vdd vss dff
Xe_odd_2 e_odd_1 ck8 e_odd_2 vdd vss dff
Xe_odd_3 e_odd_2 ck8 e_odd_3 vdd vss dff

* OUTPUT FLOPS ON CK2
Xdata0 d_even_3 ck2 data0 vdd vss dff
Xdata1 d_odd_3 ck2 data1 vdd vss dff
Xdata2 d_even_2 ck2 data2 vdd vss dff
Xdata3 d_odd_2 ck2 data3 vdd vss dff
Xdata4 d_even_1 ck2 data4 vdd vss dff
Xdata5 d_odd_1 ck2 data5 vdd vss dff
Xdata6 rt_d_even ck2 data6 vdd vss dff
Xdata7 rt_d_odd ck2 data7 vdd vss dff
Xedge0 e_even_3 ck2 edge0 vdd vss dff
Xedge1 e_odd_3 ck2 edge1 vdd vss dff
Xedge2 e_even_2 ck2 edge2 vdd vss dff
Xedge3 e_odd_2 ck2 edge3 vdd vss dff
Xedge4 e_even_1 ck2 edge4 vdd vss dff
Xedge5 e_odd_1 ck2 edge5 vdd vss dff
Xedge6 rt_e_even ck2 edge6 vdd vss dff
Xedge7 rt_e_odd ck2 edge7 vdd vss dff
Xerr0 r_even_3 ck2 err0 vdd vss dff
Xerr1 r_odd_3 ck2 err1 vdd vss dff
Xerr2 r_even_2 ck2 err2 vdd vss dff
Xerr3 r_odd_2 ck2 err3 vdd vss dff
Xerr4 r_even_1 ck2 err4 vdd vss dff
Xerr5 r_odd_1 ck2 err5 vdd vss dff
Xerr6 rt_r_even ck2 err6 vdd vss dff
Xerr7 rt_r_odd ck2 err7 vdd vss dff

* WIRE LOAD
Cw_q4 q4 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_q4b q4b vss {max(1f, 0.2f*10)*cfac*wl}
Cw_q2 q2 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_q2b q2b vss {max(1f, 0.2f*10)*cfac*wl}
Cw_bc1 bc1 vss {0.15f*cfac*wl}
Cw_bg1 bg1 vss {0.15f*cfac*wl}
Cw_ck2 ck2 vss {max(1f, 0.2f*20)*cfac*wl}
Cw_d_even_1 d_even_1 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_d_even_2 d_even_2 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_d_even_3 d_even_3 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_d_odd_1 d_odd_1 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_d_odd_2 d_odd_2 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_d_odd_3 d_odd_3 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_r_even_1 r_even_1 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_r_even_2 r_even_2 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_r_even_3 r_even_3 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_r_odd_1 r_odd_1 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_r_odd_2 r_odd_2 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_r_odd_3 r_odd_3 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_e_even_1 e_even_1 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_e_even_2 e_even_2 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_e_even_3 e_even_3 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_e_odd_1 e_odd_1 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_e_odd_2 e_odd_2 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_e_odd_3 e_odd_3 vss {max(1f, 0.2f*10)*cfac*wl}
.ends demux
