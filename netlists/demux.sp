.subckt demux rt_d_even rt_r_even rt_e_even rt_d_odd rt_r_odd rt_e_odd ck8 ck8b rstb
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ err0 err1 err2 err3 err4 err5 err6 err7 clk2g vdd vss

* DIVIDER CHAIN
* The dividers start on the first ck8 edge after rstb rises, so the release fixes the word boundary.
Xdiv4 ck8 rstb q4 q4b vdd vss div2
Xdiv2 q4 rstb q2 q2b vdd vss div2

* OUTPUT CAPTURE CLOCKS
* ck2 rises two divider delays and a buffer after ck8, while the shift stages change one flop
* delay after ck8, so the capture sits inside the 2 UI window of every stage. ck2b is bc1 through
* a stage of its own, about 15 ps behind ck2 at ss with doubled wire loads. Taken from q2b, behind
* the divider's small qb inverter, it fell 61 ps after ck2 rose there, and the output masters,
* still open through their nmos, took part of the next bit. Each second stage drives 24 output
* flops (11 clock fins each).
Nbc1_n bc1 q2 vss vss nmos_lvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nbc1_p bc1 q2 vdd vdd pmos_lvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nbc2_n ck2 bc1 vss vss nmos_lvt l=20n nfin=4 nf=6 adej=1.102e-14 asej=1.469e-14 pdej=8.52e-07 psej=1.136e-06
Nbc2_p ck2 bc1 vdd vdd pmos_lvt l=20n nfin=4 nf=6 adej=1.102e-14 asej=1.469e-14 pdej=8.52e-07 psej=1.136e-06
Nbcb1_n bcb1 bc1 vss vss nmos_lvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nbcb1_p bcb1 bc1 vdd vdd pmos_lvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nbcb2_n ck2b bcb1 vss vss nmos_lvt l=20n nfin=4 nf=6 adej=1.102e-14 asej=1.469e-14 pdej=8.52e-07 psej=1.136e-06
Nbcb2_p ck2b bcb1 vdd vdd pmos_lvt l=20n nfin=4 nf=6 adej=1.102e-14 asej=1.469e-14 pdej=8.52e-07 psej=1.136e-06

* CLK2G DRIVER
Nbg1_n bg1 q2b vss vss nmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nbg1_p bg1 q2b vdd vdd pmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nbg2_n clk2g bg1 vss vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Nbg2_p clk2g bg1 vdd vdd pmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07

* SHIFT REGISTERS ON CK8
* Each stage drives 10 um, the next stage and one output flop.
Xd_even_1 rt_d_even ck8 ck8b d_even_1 vdd vss dff_rt
Xd_even_2 d_even_1 ck8 ck8b d_even_2 vdd vss dff_rt
Xd_even_3 d_even_2 ck8 ck8b d_even_3 vdd vss dff_rt
Xd_odd_1 rt_d_odd ck8 ck8b d_odd_1 vdd vss dff_rt
Xd_odd_2 d_odd_1 ck8 ck8b d_odd_2 vdd vss dff_rt
Xd_odd_3 d_odd_2 ck8 ck8b d_odd_3 vdd vss dff_rt
Xr_even_1 rt_r_even ck8 ck8b r_even_1 vdd vss dff_rt
Xr_even_2 r_even_1 ck8 ck8b r_even_2 vdd vss dff_rt
Xr_even_3 r_even_2 ck8 ck8b r_even_3 vdd vss dff_rt
Xr_odd_1 rt_r_odd ck8 ck8b r_odd_1 vdd vss dff_rt
Xr_odd_2 r_odd_1 ck8 ck8b r_odd_2 vdd vss dff_rt
Xr_odd_3 r_odd_2 ck8 ck8b r_odd_3 vdd vss dff_rt
Xe_even_1 rt_e_even ck8 ck8b e_even_1 vdd vss dff_rt
Xe_even_2 e_even_1 ck8 ck8b e_even_2 vdd vss dff_rt
Xe_even_3 e_even_2 ck8 ck8b e_even_3 vdd vss dff_rt
Xe_odd_1 rt_e_odd ck8 ck8b e_odd_1 vdd vss dff_rt
Xe_odd_2 e_odd_1 ck8 ck8b e_odd_2 vdd vss dff_rt
Xe_odd_3 e_odd_2 ck8 ck8b e_odd_3 vdd vss dff_rt

* OUTPUT FLOPS ON CK2
* The same flop drives 50 um of output wire to the logic while ck2 is high.
Xdata0 d_even_3 ck2 ck2b data0 vdd vss dff_rt
Xdata1 d_odd_3 ck2 ck2b data1 vdd vss dff_rt
Xdata2 d_even_2 ck2 ck2b data2 vdd vss dff_rt
Xdata3 d_odd_2 ck2 ck2b data3 vdd vss dff_rt
Xdata4 d_even_1 ck2 ck2b data4 vdd vss dff_rt
Xdata5 d_odd_1 ck2 ck2b data5 vdd vss dff_rt
Xdata6 rt_d_even ck2 ck2b data6 vdd vss dff_rt
Xdata7 rt_d_odd ck2 ck2b data7 vdd vss dff_rt
Xedge0 e_even_3 ck2 ck2b edge0 vdd vss dff_rt
Xedge1 e_odd_3 ck2 ck2b edge1 vdd vss dff_rt
Xedge2 e_even_2 ck2 ck2b edge2 vdd vss dff_rt
Xedge3 e_odd_2 ck2 ck2b edge3 vdd vss dff_rt
Xedge4 e_even_1 ck2 ck2b edge4 vdd vss dff_rt
Xedge5 e_odd_1 ck2 ck2b edge5 vdd vss dff_rt
Xedge6 rt_e_even ck2 ck2b edge6 vdd vss dff_rt
Xedge7 rt_e_odd ck2 ck2b edge7 vdd vss dff_rt
Xerr0 r_even_3 ck2 ck2b err0 vdd vss dff_rt
Xerr1 r_odd_3 ck2 ck2b err1 vdd vss dff_rt
Xerr2 r_even_2 ck2 ck2b err2 vdd vss dff_rt
Xerr3 r_odd_2 ck2 ck2b err3 vdd vss dff_rt
Xerr4 r_even_1 ck2 ck2b err4 vdd vss dff_rt
Xerr5 r_odd_1 ck2 ck2b err5 vdd vss dff_rt
Xerr6 rt_r_even ck2 ck2b err6 vdd vss dff_rt
Xerr7 rt_r_odd ck2 ck2b err7 vdd vss dff_rt

* WIRE LOAD
Cw_q4 q4 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_q4b q4b vss {max(1f, 0.2f*10)*cfac*wl}
Cw_q2 q2 vss {max(1f, 0.2f*10)*cfac*wl}
Cw_q2b q2b vss {max(1f, 0.2f*10)*cfac*wl}
Cw_bc1 bc1 vss {0.15f*cfac*wl}
Cw_bg1 bg1 vss {0.15f*cfac*wl}
Cw_bcb1 bcb1 vss {0.15f*cfac*wl}
Cw_ck2b ck2b vss {max(1f, 0.2f*20)*cfac*wl}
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
