* Generated from long.rlgc by channel_ladder (make -C channels ladders), do not edit
* Ladder against the exact line, 100 MHz to 16 GHz: worst 0.253113 dB, pulse peak -0.307043 %, peak time 0.263215 ps
* package_tx: 21 sections, 100 % of the delay in the ladder, T line 0 ps
* connector_tx: 15 sections, 100 % of the delay in the ladder, T line 0 ps
* cable: 42 sections, 5 % of the delay in the ladder, T line 1544.46 ps
* connector_rx: 3 sections, 5 % of the delay in the ladder, T line 40.4819 ps
* package_rx: 3 sections, 5 % of the delay in the ladder, T line 47.7303 ps

.subckt channel_long_package_tx vp_in vn_in a1p_in a1n_in a2p_in a2n_in vp_out vn_out a1p_out a1n_out a2p_out a2n_out
* vp
Lvp_0 vp_in vp_1 1.14398e-10
Rvp_dc vp_1 vp_r0 0.00914286
Rvp_s0 vp_r0 vp_r1 0.04703
Lvp_s0 vp_r0 vp_r1 2.49502e-10
Rvp_s1 vp_r1 vp_r2 0.0475697
Lvp_s1 vp_r1 vp_r2 4.59447e-11
Rvp_s2 vp_r2 vp_r3 0.137065
Lvp_s2 vp_r2 vp_r3 2.41012e-11
Rvp_s3 vp_r3 vp_r4 0.302618
Lvp_s3 vp_r3 vp_r4 9.68751e-12
Rvp_s4 vp_r4 vp_r5 0.753453
Lvp_s4 vp_r4 vp_r5 4.39116e-12
Rvp_s5 vp_r5 vp_r6 1.46444
Lvp_s5 vp_r5 vp_r6 1.55382e-12
Lvp_1 vp_r6 vp_2 1.14398e-10
Lvp_2 vp_2 vp_out 1.14398e-10
Cvp_0 vp_in 0 2.05298e-14
Cvp_1 vp_1 0 4.10597e-14
Cvp_2 vp_2 0 4.10597e-14
Cvp_3 vp_out 0 2.05298e-14
Rvp_d0 vp_2 vp_d0 1.04592e+06
Cvp_d0 vp_d0 0 3.04334e-15
Rvp_d1 vp_2 vp_d1 242864
Cvp_d1 vp_d1 0 2.49503e-15
Rvp_d2 vp_2 vp_d2 44318.1
Cvp_d2 vp_d2 0 2.60283e-15
Rvp_d3 vp_2 vp_d3 8618.72
Cvp_d3 vp_d3 0 2.54784e-15
Rvp_d4 vp_2 vp_d4 1565.42
Cvp_d4 vp_d4 0 2.67038e-15
Rvp_d5 vp_2 vp_d5 310.757
Cvp_d5 vp_d5 0 2.56076e-15
* vn
Lvn_0 vn_in vn_1 1.14398e-10
Rvn_dc vn_1 vn_r0 0.00914286
Rvn_s0 vn_r0 vn_r1 0.04703
Lvn_s0 vn_r0 vn_r1 2.49502e-10
Rvn_s1 vn_r1 vn_r2 0.0475697
Lvn_s1 vn_r1 vn_r2 4.59447e-11
Rvn_s2 vn_r2 vn_r3 0.137065
Lvn_s2 vn_r2 vn_r3 2.41012e-11
Rvn_s3 vn_r3 vn_r4 0.302618
Lvn_s3 vn_r3 vn_r4 9.68751e-12
Rvn_s4 vn_r4 vn_r5 0.753453
Lvn_s4 vn_r4 vn_r5 4.39116e-12
Rvn_s5 vn_r5 vn_r6 1.46444
Lvn_s5 vn_r5 vn_r6 1.55382e-12
Lvn_1 vn_r6 vn_2 1.14398e-10
Lvn_2 vn_2 vn_out 1.14398e-10
Cvn_0 vn_in 0 2.05298e-14
Cvn_1 vn_1 0 4.10597e-14
Cvn_2 vn_2 0 4.10597e-14
Cvn_3 vn_out 0 2.05298e-14
Rvn_d0 vn_2 vn_d0 1.04592e+06
Cvn_d0 vn_d0 0 3.04334e-15
Rvn_d1 vn_2 vn_d1 242864
Cvn_d1 vn_d1 0 2.49503e-15
Rvn_d2 vn_2 vn_d2 44318.1
Cvn_d2 vn_d2 0 2.60283e-15
Rvn_d3 vn_2 vn_d3 8618.72
Cvn_d3 vn_d3 0 2.54784e-15
Rvn_d4 vn_2 vn_d4 1565.42
Cvn_d4 vn_d4 0 2.67038e-15
Rvn_d5 vn_2 vn_d5 310.757
Cvn_d5 vn_d5 0 2.56076e-15
* a1p
La1p_0 a1p_in a1p_1 1.14398e-10
Ra1p_dc a1p_1 a1p_r0 0.00914286
Ra1p_s0 a1p_r0 a1p_r1 0.04703
La1p_s0 a1p_r0 a1p_r1 2.49502e-10
Ra1p_s1 a1p_r1 a1p_r2 0.0475697
La1p_s1 a1p_r1 a1p_r2 4.59447e-11
Ra1p_s2 a1p_r2 a1p_r3 0.137065
La1p_s2 a1p_r2 a1p_r3 2.41012e-11
Ra1p_s3 a1p_r3 a1p_r4 0.302618
La1p_s3 a1p_r3 a1p_r4 9.68751e-12
Ra1p_s4 a1p_r4 a1p_r5 0.753453
La1p_s4 a1p_r4 a1p_r5 4.39116e-12
Ra1p_s5 a1p_r5 a1p_r6 1.46444
La1p_s5 a1p_r5 a1p_r6 1.55382e-12
La1p_1 a1p_r6 a1p_2 1.14398e-10
La1p_2 a1p_2 a1p_out 1.14398e-10
Ca1p_0 a1p_in 0 2.29241e-14
Ca1p_1 a1p_1 0 4.58483e-14
Ca1p_2 a1p_2 0 4.58483e-14
Ca1p_3 a1p_out 0 2.29241e-14
Ra1p_d0 a1p_2 a1p_d0 1.04592e+06
Ca1p_d0 a1p_d0 0 3.04334e-15
Ra1p_d1 a1p_2 a1p_d1 242864
Ca1p_d1 a1p_d1 0 2.49503e-15
Ra1p_d2 a1p_2 a1p_d2 44318.1
Ca1p_d2 a1p_d2 0 2.60283e-15
Ra1p_d3 a1p_2 a1p_d3 8618.72
Ca1p_d3 a1p_d3 0 2.54784e-15
Ra1p_d4 a1p_2 a1p_d4 1565.42
Ca1p_d4 a1p_d4 0 2.67038e-15
Ra1p_d5 a1p_2 a1p_d5 310.757
Ca1p_d5 a1p_d5 0 2.56076e-15
* a1n
La1n_0 a1n_in a1n_1 1.14398e-10
Ra1n_dc a1n_1 a1n_r0 0.00914286
Ra1n_s0 a1n_r0 a1n_r1 0.04703
La1n_s0 a1n_r0 a1n_r1 2.49502e-10
Ra1n_s1 a1n_r1 a1n_r2 0.0475697
La1n_s1 a1n_r1 a1n_r2 4.59447e-11
Ra1n_s2 a1n_r2 a1n_r3 0.137065
La1n_s2 a1n_r2 a1n_r3 2.41012e-11
Ra1n_s3 a1n_r3 a1n_r4 0.302618
La1n_s3 a1n_r3 a1n_r4 9.68751e-12
Ra1n_s4 a1n_r4 a1n_r5 0.753453
La1n_s4 a1n_r4 a1n_r5 4.39116e-12
Ra1n_s5 a1n_r5 a1n_r6 1.46444
La1n_s5 a1n_r5 a1n_r6 1.55382e-12
La1n_1 a1n_r6 a1n_2 1.14398e-10
La1n_2 a1n_2 a1n_out 1.14398e-10
Ca1n_0 a1n_in 0 2.29241e-14
Ca1n_1 a1n_1 0 4.58483e-14
Ca1n_2 a1n_2 0 4.58483e-14
Ca1n_3 a1n_out 0 2.29241e-14
Ra1n_d0 a1n_2 a1n_d0 1.04592e+06
Ca1n_d0 a1n_d0 0 3.04334e-15
Ra1n_d1 a1n_2 a1n_d1 242864
Ca1n_d1 a1n_d1 0 2.49503e-15
Ra1n_d2 a1n_2 a1n_d2 44318.1
Ca1n_d2 a1n_d2 0 2.60283e-15
Ra1n_d3 a1n_2 a1n_d3 8618.72
Ca1n_d3 a1n_d3 0 2.54784e-15
Ra1n_d4 a1n_2 a1n_d4 1565.42
Ca1n_d4 a1n_d4 0 2.67038e-15
Ra1n_d5 a1n_2 a1n_d5 310.757
Ca1n_d5 a1n_d5 0 2.56076e-15
* a2p
La2p_0 a2p_in a2p_1 1.14398e-10
Ra2p_dc a2p_1 a2p_r0 0.00914286
Ra2p_s0 a2p_r0 a2p_r1 0.04703
La2p_s0 a2p_r0 a2p_r1 2.49502e-10
Ra2p_s1 a2p_r1 a2p_r2 0.0475697
La2p_s1 a2p_r1 a2p_r2 4.59447e-11
Ra2p_s2 a2p_r2 a2p_r3 0.137065
La2p_s2 a2p_r2 a2p_r3 2.41012e-11
Ra2p_s3 a2p_r3 a2p_r4 0.302618
La2p_s3 a2p_r3 a2p_r4 9.68751e-12
Ra2p_s4 a2p_r4 a2p_r5 0.753453
La2p_s4 a2p_r4 a2p_r5 4.39116e-12
Ra2p_s5 a2p_r5 a2p_r6 1.46444
La2p_s5 a2p_r5 a2p_r6 1.55382e-12
La2p_1 a2p_r6 a2p_2 1.14398e-10
La2p_2 a2p_2 a2p_out 1.14398e-10
Ca2p_0 a2p_in 0 2.29241e-14
Ca2p_1 a2p_1 0 4.58483e-14
Ca2p_2 a2p_2 0 4.58483e-14
Ca2p_3 a2p_out 0 2.29241e-14
Ra2p_d0 a2p_2 a2p_d0 1.04592e+06
Ca2p_d0 a2p_d0 0 3.04334e-15
Ra2p_d1 a2p_2 a2p_d1 242864
Ca2p_d1 a2p_d1 0 2.49503e-15
Ra2p_d2 a2p_2 a2p_d2 44318.1
Ca2p_d2 a2p_d2 0 2.60283e-15
Ra2p_d3 a2p_2 a2p_d3 8618.72
Ca2p_d3 a2p_d3 0 2.54784e-15
Ra2p_d4 a2p_2 a2p_d4 1565.42
Ca2p_d4 a2p_d4 0 2.67038e-15
Ra2p_d5 a2p_2 a2p_d5 310.757
Ca2p_d5 a2p_d5 0 2.56076e-15
* a2n
La2n_0 a2n_in a2n_1 1.14398e-10
Ra2n_dc a2n_1 a2n_r0 0.00914286
Ra2n_s0 a2n_r0 a2n_r1 0.04703
La2n_s0 a2n_r0 a2n_r1 2.49502e-10
Ra2n_s1 a2n_r1 a2n_r2 0.0475697
La2n_s1 a2n_r1 a2n_r2 4.59447e-11
Ra2n_s2 a2n_r2 a2n_r3 0.137065
La2n_s2 a2n_r2 a2n_r3 2.41012e-11
Ra2n_s3 a2n_r3 a2n_r4 0.302618
La2n_s3 a2n_r3 a2n_r4 9.68751e-12
Ra2n_s4 a2n_r4 a2n_r5 0.753453
La2n_s4 a2n_r4 a2n_r5 4.39116e-12
Ra2n_s5 a2n_r5 a2n_r6 1.46444
La2n_s5 a2n_r5 a2n_r6 1.55382e-12
La2n_1 a2n_r6 a2n_2 1.14398e-10
La2n_2 a2n_2 a2n_out 1.14398e-10
Ca2n_0 a2n_in 0 2.29241e-14
Ca2n_1 a2n_1 0 4.58483e-14
Ca2n_2 a2n_2 0 4.58483e-14
Ca2n_3 a2n_out 0 2.29241e-14
Ra2n_d0 a2n_2 a2n_d0 1.04592e+06
Ca2n_d0 a2n_d0 0 3.04334e-15
Ra2n_d1 a2n_2 a2n_d1 242864
Ca2n_d1 a2n_d1 0 2.49503e-15
Ra2n_d2 a2n_2 a2n_d2 44318.1
Ca2n_d2 a2n_d2 0 2.60283e-15
Ra2n_d3 a2n_2 a2n_d3 8618.72
Ca2n_d3 a2n_d3 0 2.54784e-15
Ra2n_d4 a2n_2 a2n_d4 1565.42
Ca2n_d4 a2n_d4 0 2.67038e-15
Ra2n_d5 a2n_2 a2n_d5 310.757
Ca2n_d5 a2n_d5 0 2.56076e-15
* coupling
Ca1p_m0 vp_in a1p_in 2.39429e-15
Ca1p_m1 vp_1 a1p_1 4.78857e-15
Ca1p_m2 vp_2 a1p_2 4.78857e-15
Ca1p_m3 vp_out a1p_out 2.39429e-15
Ka1p_0 Lvp_0 La1p_0 0.017716
Ka1p_1 Lvp_1 La1p_1 0.017716
Ka1p_2 Lvp_2 La1p_2 0.017716
Ca1n_m0 vn_in a1n_in 2.39429e-15
Ca1n_m1 vn_1 a1n_1 4.78857e-15
Ca1n_m2 vn_2 a1n_2 4.78857e-15
Ca1n_m3 vn_out a1n_out 2.39429e-15
Ka1n_0 Lvn_0 La1n_0 0.017716
Ka1n_1 Lvn_1 La1n_1 0.017716
Ka1n_2 Lvn_2 La1n_2 0.017716
Ca2p_m0 vp_in a2p_in 2.39429e-15
Ca2p_m1 vp_1 a2p_1 4.78857e-15
Ca2p_m2 vp_2 a2p_2 4.78857e-15
Ca2p_m3 vp_out a2p_out 2.39429e-15
Ka2p_0 Lvp_0 La2p_0 0.017716
Ka2p_1 Lvp_1 La2p_1 0.017716
Ka2p_2 Lvp_2 La2p_2 0.017716
Ca2n_m0 vn_in a2n_in 2.39429e-15
Ca2n_m1 vn_1 a2n_1 4.78857e-15
Ca2n_m2 vn_2 a2n_2 4.78857e-15
Ca2n_m3 vn_out a2n_out 2.39429e-15
Ka2n_0 Lvn_0 La2n_0 0.017716
Ka2n_1 Lvn_1 La2n_1 0.017716
Ka2n_2 Lvn_2 La2n_2 0.017716
.ends

.subckt channel_long_connector_tx vp_in vn_in a1p_in a1n_in a2p_in a2n_in vp_out vn_out a1p_out a1n_out a2p_out a2n_out
* vp
Lvp_0 vp_in vp_1 1.54832e-10
Rvp_dc vp_1 vp_r0 0.0016
Rvp_s0 vp_r0 vp_r1 0.0158078
Lvp_s0 vp_r0 vp_r1 8.38632e-11
Rvp_s1 vp_r1 vp_r2 0.0159608
Lvp_s1 vp_r1 vp_r2 1.54155e-11
Rvp_s2 vp_r2 vp_r3 0.0460846
Lvp_s2 vp_r2 vp_r3 8.10339e-12
Rvp_s3 vp_r3 vp_r4 0.10163
Lvp_s3 vp_r3 vp_r4 3.25341e-12
Rvp_s4 vp_r4 vp_r5 0.25328
Lvp_s4 vp_r4 vp_r5 1.47613e-12
Rvp_s5 vp_r5 vp_r6 0.491501
Lvp_s5 vp_r5 vp_r6 5.21498e-13
Lvp_1 vp_r6 vp_2 1.54832e-10
Lvp_2 vp_2 vp_out 1.54832e-10
Cvp_0 vp_in 0 2.14147e-14
Cvp_1 vp_1 0 4.28294e-14
Cvp_2 vp_2 0 4.28294e-14
Cvp_3 vp_out 0 2.14147e-14
Rvp_d0 vp_2 vp_d0 3.97453e+06
Cvp_d0 vp_d0 0 8.00874e-16
Rvp_d1 vp_2 vp_d1 922887
Cvp_d1 vp_d1 0 6.56583e-16
Rvp_d2 vp_2 vp_d2 168410
Cvp_d2 vp_d2 0 6.84951e-16
Rvp_d3 vp_2 vp_d3 32751.3
Cvp_d3 vp_d3 0 6.70479e-16
Rvp_d4 vp_2 vp_d4 5948.61
Cvp_d4 vp_d4 0 7.02727e-16
Rvp_d5 vp_2 vp_d5 1180.88
Cvp_d5 vp_d5 0 6.7388e-16
* vn
Lvn_0 vn_in vn_1 1.54832e-10
Rvn_dc vn_1 vn_r0 0.0016
Rvn_s0 vn_r0 vn_r1 0.0158078
Lvn_s0 vn_r0 vn_r1 8.38632e-11
Rvn_s1 vn_r1 vn_r2 0.0159608
Lvn_s1 vn_r1 vn_r2 1.54155e-11
Rvn_s2 vn_r2 vn_r3 0.0460846
Lvn_s2 vn_r2 vn_r3 8.10339e-12
Rvn_s3 vn_r3 vn_r4 0.10163
Lvn_s3 vn_r3 vn_r4 3.25341e-12
Rvn_s4 vn_r4 vn_r5 0.25328
Lvn_s4 vn_r4 vn_r5 1.47613e-12
Rvn_s5 vn_r5 vn_r6 0.491501
Lvn_s5 vn_r5 vn_r6 5.21498e-13
Lvn_1 vn_r6 vn_2 1.54832e-10
Lvn_2 vn_2 vn_out 1.54832e-10
Cvn_0 vn_in 0 2.14147e-14
Cvn_1 vn_1 0 4.28294e-14
Cvn_2 vn_2 0 4.28294e-14
Cvn_3 vn_out 0 2.14147e-14
Rvn_d0 vn_2 vn_d0 3.97453e+06
Cvn_d0 vn_d0 0 8.00874e-16
Rvn_d1 vn_2 vn_d1 922887
Cvn_d1 vn_d1 0 6.56583e-16
Rvn_d2 vn_2 vn_d2 168410
Cvn_d2 vn_d2 0 6.84951e-16
Rvn_d3 vn_2 vn_d3 32751.3
Cvn_d3 vn_d3 0 6.70479e-16
Rvn_d4 vn_2 vn_d4 5948.61
Cvn_d4 vn_d4 0 7.02727e-16
Rvn_d5 vn_2 vn_d5 1180.88
Cvn_d5 vn_d5 0 6.7388e-16
* a1p
La1p_0 a1p_in a1p_1 1.54832e-10
Ra1p_dc a1p_1 a1p_r0 0.0016
Ra1p_s0 a1p_r0 a1p_r1 0.0158078
La1p_s0 a1p_r0 a1p_r1 8.38632e-11
Ra1p_s1 a1p_r1 a1p_r2 0.0159608
La1p_s1 a1p_r1 a1p_r2 1.54155e-11
Ra1p_s2 a1p_r2 a1p_r3 0.0460846
La1p_s2 a1p_r2 a1p_r3 8.10339e-12
Ra1p_s3 a1p_r3 a1p_r4 0.10163
La1p_s3 a1p_r3 a1p_r4 3.25341e-12
Ra1p_s4 a1p_r4 a1p_r5 0.25328
La1p_s4 a1p_r4 a1p_r5 1.47613e-12
Ra1p_s5 a1p_r5 a1p_r6 0.491501
La1p_s5 a1p_r5 a1p_r6 5.21498e-13
La1p_1 a1p_r6 a1p_2 1.54832e-10
La1p_2 a1p_2 a1p_out 1.54832e-10
Ca1p_0 a1p_in 0 2.37774e-14
Ca1p_1 a1p_1 0 4.75547e-14
Ca1p_2 a1p_2 0 4.75547e-14
Ca1p_3 a1p_out 0 2.37774e-14
Ra1p_d0 a1p_2 a1p_d0 3.97453e+06
Ca1p_d0 a1p_d0 0 8.00874e-16
Ra1p_d1 a1p_2 a1p_d1 922887
Ca1p_d1 a1p_d1 0 6.56583e-16
Ra1p_d2 a1p_2 a1p_d2 168410
Ca1p_d2 a1p_d2 0 6.84951e-16
Ra1p_d3 a1p_2 a1p_d3 32751.3
Ca1p_d3 a1p_d3 0 6.70479e-16
Ra1p_d4 a1p_2 a1p_d4 5948.61
Ca1p_d4 a1p_d4 0 7.02727e-16
Ra1p_d5 a1p_2 a1p_d5 1180.88
Ca1p_d5 a1p_d5 0 6.7388e-16
* a1n
La1n_0 a1n_in a1n_1 1.54832e-10
Ra1n_dc a1n_1 a1n_r0 0.0016
Ra1n_s0 a1n_r0 a1n_r1 0.0158078
La1n_s0 a1n_r0 a1n_r1 8.38632e-11
Ra1n_s1 a1n_r1 a1n_r2 0.0159608
La1n_s1 a1n_r1 a1n_r2 1.54155e-11
Ra1n_s2 a1n_r2 a1n_r3 0.0460846
La1n_s2 a1n_r2 a1n_r3 8.10339e-12
Ra1n_s3 a1n_r3 a1n_r4 0.10163
La1n_s3 a1n_r3 a1n_r4 3.25341e-12
Ra1n_s4 a1n_r4 a1n_r5 0.25328
La1n_s4 a1n_r4 a1n_r5 1.47613e-12
Ra1n_s5 a1n_r5 a1n_r6 0.491501
La1n_s5 a1n_r5 a1n_r6 5.21498e-13
La1n_1 a1n_r6 a1n_2 1.54832e-10
La1n_2 a1n_2 a1n_out 1.54832e-10
Ca1n_0 a1n_in 0 2.37774e-14
Ca1n_1 a1n_1 0 4.75547e-14
Ca1n_2 a1n_2 0 4.75547e-14
Ca1n_3 a1n_out 0 2.37774e-14
Ra1n_d0 a1n_2 a1n_d0 3.97453e+06
Ca1n_d0 a1n_d0 0 8.00874e-16
Ra1n_d1 a1n_2 a1n_d1 922887
Ca1n_d1 a1n_d1 0 6.56583e-16
Ra1n_d2 a1n_2 a1n_d2 168410
Ca1n_d2 a1n_d2 0 6.84951e-16
Ra1n_d3 a1n_2 a1n_d3 32751.3
Ca1n_d3 a1n_d3 0 6.70479e-16
Ra1n_d4 a1n_2 a1n_d4 5948.61
Ca1n_d4 a1n_d4 0 7.02727e-16
Ra1n_d5 a1n_2 a1n_d5 1180.88
Ca1n_d5 a1n_d5 0 6.7388e-16
* a2p
La2p_0 a2p_in a2p_1 1.54832e-10
Ra2p_dc a2p_1 a2p_r0 0.0016
Ra2p_s0 a2p_r0 a2p_r1 0.0158078
La2p_s0 a2p_r0 a2p_r1 8.38632e-11
Ra2p_s1 a2p_r1 a2p_r2 0.0159608
La2p_s1 a2p_r1 a2p_r2 1.54155e-11
Ra2p_s2 a2p_r2 a2p_r3 0.0460846
La2p_s2 a2p_r2 a2p_r3 8.10339e-12
Ra2p_s3 a2p_r3 a2p_r4 0.10163
La2p_s3 a2p_r3 a2p_r4 3.25341e-12
Ra2p_s4 a2p_r4 a2p_r5 0.25328
La2p_s4 a2p_r4 a2p_r5 1.47613e-12
Ra2p_s5 a2p_r5 a2p_r6 0.491501
La2p_s5 a2p_r5 a2p_r6 5.21498e-13
La2p_1 a2p_r6 a2p_2 1.54832e-10
La2p_2 a2p_2 a2p_out 1.54832e-10
Ca2p_0 a2p_in 0 2.37774e-14
Ca2p_1 a2p_1 0 4.75547e-14
Ca2p_2 a2p_2 0 4.75547e-14
Ca2p_3 a2p_out 0 2.37774e-14
Ra2p_d0 a2p_2 a2p_d0 3.97453e+06
Ca2p_d0 a2p_d0 0 8.00874e-16
Ra2p_d1 a2p_2 a2p_d1 922887
Ca2p_d1 a2p_d1 0 6.56583e-16
Ra2p_d2 a2p_2 a2p_d2 168410
Ca2p_d2 a2p_d2 0 6.84951e-16
Ra2p_d3 a2p_2 a2p_d3 32751.3
Ca2p_d3 a2p_d3 0 6.70479e-16
Ra2p_d4 a2p_2 a2p_d4 5948.61
Ca2p_d4 a2p_d4 0 7.02727e-16
Ra2p_d5 a2p_2 a2p_d5 1180.88
Ca2p_d5 a2p_d5 0 6.7388e-16
* a2n
La2n_0 a2n_in a2n_1 1.54832e-10
Ra2n_dc a2n_1 a2n_r0 0.0016
Ra2n_s0 a2n_r0 a2n_r1 0.0158078
La2n_s0 a2n_r0 a2n_r1 8.38632e-11
Ra2n_s1 a2n_r1 a2n_r2 0.0159608
La2n_s1 a2n_r1 a2n_r2 1.54155e-11
Ra2n_s2 a2n_r2 a2n_r3 0.0460846
La2n_s2 a2n_r2 a2n_r3 8.10339e-12
Ra2n_s3 a2n_r3 a2n_r4 0.10163
La2n_s3 a2n_r3 a2n_r4 3.25341e-12
Ra2n_s4 a2n_r4 a2n_r5 0.25328
La2n_s4 a2n_r4 a2n_r5 1.47613e-12
Ra2n_s5 a2n_r5 a2n_r6 0.491501
La2n_s5 a2n_r5 a2n_r6 5.21498e-13
La2n_1 a2n_r6 a2n_2 1.54832e-10
La2n_2 a2n_2 a2n_out 1.54832e-10
Ca2n_0 a2n_in 0 2.37774e-14
Ca2n_1 a2n_1 0 4.75547e-14
Ca2n_2 a2n_2 0 4.75547e-14
Ca2n_3 a2n_out 0 2.37774e-14
Ra2n_d0 a2n_2 a2n_d0 3.97453e+06
Ca2n_d0 a2n_d0 0 8.00874e-16
Ra2n_d1 a2n_2 a2n_d1 922887
Ca2n_d1 a2n_d1 0 6.56583e-16
Ra2n_d2 a2n_2 a2n_d2 168410
Ca2n_d2 a2n_d2 0 6.84951e-16
Ra2n_d3 a2n_2 a2n_d3 32751.3
Ca2n_d3 a2n_d3 0 6.70479e-16
Ra2n_d4 a2n_2 a2n_d4 5948.61
Ca2n_d4 a2n_d4 0 7.02727e-16
Ra2n_d5 a2n_2 a2n_d5 1180.88
Ca2n_d5 a2n_d5 0 6.7388e-16
* coupling
Ca1p_m0 vp_in a1p_in 2.36267e-15
Ca1p_m1 vp_1 a1p_1 4.72533e-15
Ca1p_m2 vp_2 a1p_2 4.72533e-15
Ca1p_m3 vp_out a1p_out 2.36267e-15
Ka1p_0 Lvp_0 La1p_0 0.0177396
Ka1p_1 Lvp_1 La1p_1 0.0177396
Ka1p_2 Lvp_2 La1p_2 0.0177396
Ca1n_m0 vn_in a1n_in 2.36267e-15
Ca1n_m1 vn_1 a1n_1 4.72533e-15
Ca1n_m2 vn_2 a1n_2 4.72533e-15
Ca1n_m3 vn_out a1n_out 2.36267e-15
Ka1n_0 Lvn_0 La1n_0 0.0177396
Ka1n_1 Lvn_1 La1n_1 0.0177396
Ka1n_2 Lvn_2 La1n_2 0.0177396
Ca2p_m0 vp_in a2p_in 2.36267e-15
Ca2p_m1 vp_1 a2p_1 4.72533e-15
Ca2p_m2 vp_2 a2p_2 4.72533e-15
Ca2p_m3 vp_out a2p_out 2.36267e-15
Ka2p_0 Lvp_0 La2p_0 0.0177396
Ka2p_1 Lvp_1 La2p_1 0.0177396
Ka2p_2 Lvp_2 La2p_2 0.0177396
Ca2n_m0 vn_in a2n_in 2.36267e-15
Ca2n_m1 vn_1 a2n_1 4.72533e-15
Ca2n_m2 vn_2 a2n_2 4.72533e-15
Ca2n_m3 vn_out a2n_out 2.36267e-15
Ka2n_0 Lvn_0 La2n_0 0.0177396
Ka2n_1 Lvn_1 La2n_1 0.0177396
Ka2n_2 Lvn_2 La2n_2 0.0177396
.ends

.subckt channel_long_cable vp_in vn_in vp_out vn_out
* vp
Lvp_0 vp_in vp_1 1.03475e-10
Rvp_dc vp_1 vp_r0 0.0114286
Rvp_s0 vp_r0 vp_r1 0.606415
Lvp_s0 vp_r0 vp_r1 3.21713e-09
Rvp_s1 vp_r1 vp_r2 0.507846
Lvp_s1 vp_r1 vp_r2 4.90497e-10
Rvp_s2 vp_r2 vp_r3 1.55724
Lvp_s2 vp_r2 vp_r3 2.73821e-10
Rvp_s3 vp_r3 vp_r4 3.49046
Lvp_s3 vp_r3 vp_r4 1.11738e-10
Rvp_s4 vp_r4 vp_r5 9.29085
Lvp_s4 vp_r4 vp_r5 5.41475e-11
Rvp_s5 vp_r5 vp_r6 22.5956
Lvp_s5 vp_r5 vp_r6 2.39747e-11
Lvp_1 vp_r6 vp_2 1.03475e-10
Lvp_2 vp_2 vp_out 1.03475e-10
Cvp_0 vp_in 0 2.05486e-14
Cvp_1 vp_1 0 4.10973e-14
Cvp_2 vp_2 0 4.10973e-14
Cvp_3 vp_out 0 2.05486e-14
Rvp_d0 vp_2 vp_d0 7123.14
Cvp_d0 vp_d0 0 4.46868e-13
Rvp_d1 vp_2 vp_d1 4271.47
Cvp_d1 vp_d1 0 1.4186e-13
Rvp_d2 vp_2 vp_d2 1472.4
Cvp_d2 vp_d2 0 7.83431e-14
Rvp_d3 vp_2 vp_d3 688.534
Cvp_d3 vp_d3 0 3.18925e-14
Rvp_d4 vp_2 vp_d4 225.331
Cvp_d4 vp_d4 0 1.85516e-14
Rvp_d5 vp_2 vp_d5 151.621
Cvp_d5 vp_d5 0 5.24843e-15
* vn
Lvn_0 vn_in vn_1 1.03475e-10
Rvn_dc vn_1 vn_r0 0.0114286
Rvn_s0 vn_r0 vn_r1 0.606415
Lvn_s0 vn_r0 vn_r1 3.21713e-09
Rvn_s1 vn_r1 vn_r2 0.507846
Lvn_s1 vn_r1 vn_r2 4.90497e-10
Rvn_s2 vn_r2 vn_r3 1.55724
Lvn_s2 vn_r2 vn_r3 2.73821e-10
Rvn_s3 vn_r3 vn_r4 3.49046
Lvn_s3 vn_r3 vn_r4 1.11738e-10
Rvn_s4 vn_r4 vn_r5 9.29085
Lvn_s4 vn_r4 vn_r5 5.41475e-11
Rvn_s5 vn_r5 vn_r6 22.5956
Lvn_s5 vn_r5 vn_r6 2.39747e-11
Lvn_1 vn_r6 vn_2 1.03475e-10
Lvn_2 vn_2 vn_out 1.03475e-10
Cvn_0 vn_in 0 2.05486e-14
Cvn_1 vn_1 0 4.10973e-14
Cvn_2 vn_2 0 4.10973e-14
Cvn_3 vn_out 0 2.05486e-14
Rvn_d0 vn_2 vn_d0 7123.14
Cvn_d0 vn_d0 0 4.46868e-13
Rvn_d1 vn_2 vn_d1 4271.47
Cvn_d1 vn_d1 0 1.4186e-13
Rvn_d2 vn_2 vn_d2 1472.4
Cvn_d2 vn_d2 0 7.83431e-14
Rvn_d3 vn_2 vn_d3 688.534
Cvn_d3 vn_d3 0 3.18925e-14
Rvn_d4 vn_2 vn_d4 225.331
Cvn_d4 vn_d4 0 1.85516e-14
Rvn_d5 vn_2 vn_d5 151.621
Cvn_d5 vn_d5 0 5.24843e-15
.ends

.subckt channel_long_connector_rx vp_in vn_in vp_out vn_out
* vp
Lvp_0 vp_in vp_1 3.98586e-11
Rvp_dc vp_1 vp_r0 0.008
Rvp_s0 vp_r0 vp_r1 0.0400775
Lvp_s0 vp_r0 vp_r1 2.12618e-10
Rvp_s1 vp_r1 vp_r2 0.0483738
Lvp_s1 vp_r1 vp_r2 4.67213e-11
Rvp_s2 vp_r2 vp_r3 0.14783
Lvp_s2 vp_r2 vp_r3 2.59941e-11
Rvp_s3 vp_r3 vp_r4 0.422542
Lvp_s3 vp_r3 vp_r4 1.35266e-11
Rvp_s4 vp_r4 vp_r5 1.46858
Lvp_s4 vp_r4 vp_r5 8.55892e-12
Rvp_s5 vp_r5 vp_r6 6.68611
Lvp_s5 vp_r5 vp_r6 7.09418e-12
Lvp_1 vp_r6 vp_2 3.98586e-11
Lvp_2 vp_2 vp_out 3.98586e-11
Cvp_0 vp_in 0 6.73067e-15
Cvp_1 vp_1 0 1.34613e-14
Cvp_2 vp_2 0 1.34613e-14
Cvp_3 vp_out 0 6.73067e-15
Rvp_d0 vp_2 vp_d0 57551.1
Cvp_d0 vp_d0 0 5.5309e-14
Rvp_d1 vp_2 vp_d1 62512.3
Cvp_d1 vp_d1 0 9.69333e-15
Rvp_d2 vp_2 vp_d2 15289.5
Cvp_d2 vp_d2 0 7.54454e-15
Rvp_d3 vp_2 vp_d3 6109.13
Cvp_d3 vp_d3 0 3.59447e-15
Rvp_d4 vp_2 vp_d4 1361.32
Cvp_d4 vp_d4 0 3.07074e-15
Rvp_d5 vp_2 vp_d5 427.457
Cvp_d5 vp_d5 0 1.86165e-15
* vn
Lvn_0 vn_in vn_1 3.98586e-11
Rvn_dc vn_1 vn_r0 0.008
Rvn_s0 vn_r0 vn_r1 0.0400775
Lvn_s0 vn_r0 vn_r1 2.12618e-10
Rvn_s1 vn_r1 vn_r2 0.0483738
Lvn_s1 vn_r1 vn_r2 4.67213e-11
Rvn_s2 vn_r2 vn_r3 0.14783
Lvn_s2 vn_r2 vn_r3 2.59941e-11
Rvn_s3 vn_r3 vn_r4 0.422542
Lvn_s3 vn_r3 vn_r4 1.35266e-11
Rvn_s4 vn_r4 vn_r5 1.46858
Lvn_s4 vn_r4 vn_r5 8.55892e-12
Rvn_s5 vn_r5 vn_r6 6.68611
Lvn_s5 vn_r5 vn_r6 7.09418e-12
Lvn_1 vn_r6 vn_2 3.98586e-11
Lvn_2 vn_2 vn_out 3.98586e-11
Cvn_0 vn_in 0 6.73067e-15
Cvn_1 vn_1 0 1.34613e-14
Cvn_2 vn_2 0 1.34613e-14
Cvn_3 vn_out 0 6.73067e-15
Rvn_d0 vn_2 vn_d0 57551.1
Cvn_d0 vn_d0 0 5.5309e-14
Rvn_d1 vn_2 vn_d1 62512.3
Cvn_d1 vn_d1 0 9.69333e-15
Rvn_d2 vn_2 vn_d2 15289.5
Cvn_d2 vn_d2 0 7.54454e-15
Rvn_d3 vn_2 vn_d3 6109.13
Cvn_d3 vn_d3 0 3.59447e-15
Rvn_d4 vn_2 vn_d4 1361.32
Cvn_d4 vn_d4 0 3.07074e-15
Rvn_d5 vn_2 vn_d5 427.457
Cvn_d5 vn_d5 0 1.86165e-15
.ends

.subckt channel_long_package_rx vp_in vn_in vp_out vn_out
* vp
Lvp_0 vp_in vp_1 4.47756e-11
Rvp_dc vp_1 vp_r0 0.064
Rvp_s0 vp_r0 vp_r1 0.179295
Lvp_s0 vp_r0 vp_r1 9.51189e-10
Rvp_s1 vp_r1 vp_r2 0.201182
Lvp_s1 vp_r1 vp_r2 1.9431e-10
Rvp_s2 vp_r2 vp_r3 0.618115
Lvp_s2 vp_r2 vp_r3 1.08688e-10
Rvp_s3 vp_r3 vp_r4 1.72834
Lvp_s3 vp_r3 vp_r4 5.53281e-11
Rvp_s4 vp_r4 vp_r5 5.94111
Lvp_s4 vp_r4 vp_r5 3.4625e-11
Rvp_s5 vp_r5 vp_r6 27.0322
Lvp_s5 vp_r5 vp_r6 2.86821e-11
Lvp_1 vp_r6 vp_2 4.47756e-11
Lvp_2 vp_2 vp_out 4.47756e-11
Cvp_0 vp_in 0 9.90871e-15
Cvp_1 vp_1 0 1.98174e-14
Cvp_2 vp_2 0 1.98174e-14
Cvp_3 vp_out 0 9.90871e-15
Rvp_d0 vp_2 vp_d0 13325.5
Cvp_d0 vp_d0 0 2.38873e-13
Rvp_d1 vp_2 vp_d1 9770.06
Cvp_d1 vp_d1 0 6.20213e-14
Rvp_d2 vp_2 vp_d2 2881.33
Cvp_d2 vp_d2 0 4.00344e-14
Rvp_d3 vp_2 vp_d3 1074.41
Cvp_d3 vp_d3 0 2.04383e-14
Rvp_d4 vp_2 vp_d4 257.795
Cvp_d4 vp_d4 0 1.62154e-14
Rvp_d5 vp_2 vp_d5 77.692
Cvp_d5 vp_d5 0 1.02427e-14
* vn
Lvn_0 vn_in vn_1 4.47756e-11
Rvn_dc vn_1 vn_r0 0.064
Rvn_s0 vn_r0 vn_r1 0.179295
Lvn_s0 vn_r0 vn_r1 9.51189e-10
Rvn_s1 vn_r1 vn_r2 0.201182
Lvn_s1 vn_r1 vn_r2 1.9431e-10
Rvn_s2 vn_r2 vn_r3 0.618115
Lvn_s2 vn_r2 vn_r3 1.08688e-10
Rvn_s3 vn_r3 vn_r4 1.72834
Lvn_s3 vn_r3 vn_r4 5.53281e-11
Rvn_s4 vn_r4 vn_r5 5.94111
Lvn_s4 vn_r4 vn_r5 3.4625e-11
Rvn_s5 vn_r5 vn_r6 27.0322
Lvn_s5 vn_r5 vn_r6 2.86821e-11
Lvn_1 vn_r6 vn_2 4.47756e-11
Lvn_2 vn_2 vn_out 4.47756e-11
Cvn_0 vn_in 0 9.90871e-15
Cvn_1 vn_1 0 1.98174e-14
Cvn_2 vn_2 0 1.98174e-14
Cvn_3 vn_out 0 9.90871e-15
Rvn_d0 vn_2 vn_d0 13325.5
Cvn_d0 vn_d0 0 2.38873e-13
Rvn_d1 vn_2 vn_d1 9770.06
Cvn_d1 vn_d1 0 6.20213e-14
Rvn_d2 vn_2 vn_d2 2881.33
Cvn_d2 vn_d2 0 4.00344e-14
Rvn_d3 vn_2 vn_d3 1074.41
Cvn_d3 vn_d3 0 2.04383e-14
Rvn_d4 vn_2 vn_d4 257.795
Cvn_d4 vn_d4 0 1.62154e-14
Rvn_d5 vn_2 vn_d5 77.692
Cvn_d5 vn_d5 0 1.02427e-14
.ends

.subckt channel_long inp inn outp outn ag1p ag1n ag2p ag2n
Xpackage_tx_0 inp inn ag1p ag1n ag2p ag2n vp_package_tx_1 vn_package_tx_1 a1p_package_tx_1 a1n_package_tx_1 a2p_package_tx_1 a2n_package_tx_1 channel_long_package_tx
Xpackage_tx_1 vp_package_tx_1 vn_package_tx_1 a1p_package_tx_1 a1n_package_tx_1 a2p_package_tx_1 a2n_package_tx_1 vp_package_tx_2 vn_package_tx_2 a1p_package_tx_2 a1n_package_tx_2 a2p_package_tx_2 a2n_package_tx_2 channel_long_package_tx
Xpackage_tx_2 vp_package_tx_2 vn_package_tx_2 a1p_package_tx_2 a1n_package_tx_2 a2p_package_tx_2 a2n_package_tx_2 vp_package_tx_3 vn_package_tx_3 a1p_package_tx_3 a1n_package_tx_3 a2p_package_tx_3 a2n_package_tx_3 channel_long_package_tx
Xpackage_tx_3 vp_package_tx_3 vn_package_tx_3 a1p_package_tx_3 a1n_package_tx_3 a2p_package_tx_3 a2n_package_tx_3 vp_package_tx_4 vn_package_tx_4 a1p_package_tx_4 a1n_package_tx_4 a2p_package_tx_4 a2n_package_tx_4 channel_long_package_tx
Xpackage_tx_4 vp_package_tx_4 vn_package_tx_4 a1p_package_tx_4 a1n_package_tx_4 a2p_package_tx_4 a2n_package_tx_4 vp_package_tx_5 vn_package_tx_5 a1p_package_tx_5 a1n_package_tx_5 a2p_package_tx_5 a2n_package_tx_5 channel_long_package_tx
Xpackage_tx_5 vp_package_tx_5 vn_package_tx_5 a1p_package_tx_5 a1n_package_tx_5 a2p_package_tx_5 a2n_package_tx_5 vp_package_tx_6 vn_package_tx_6 a1p_package_tx_6 a1n_package_tx_6 a2p_package_tx_6 a2n_package_tx_6 channel_long_package_tx
Xpackage_tx_6 vp_package_tx_6 vn_package_tx_6 a1p_package_tx_6 a1n_package_tx_6 a2p_package_tx_6 a2n_package_tx_6 vp_package_tx_7 vn_package_tx_7 a1p_package_tx_7 a1n_package_tx_7 a2p_package_tx_7 a2n_package_tx_7 channel_long_package_tx
Xconnector_tx_0 vp_package_tx_7 vn_package_tx_7 a1p_package_tx_7 a1n_package_tx_7 a2p_package_tx_7 a2n_package_tx_7 vp_connector_tx_1 vn_connector_tx_1 a1p_connector_tx_1 a1n_connector_tx_1 a2p_connector_tx_1 a2n_connector_tx_1 channel_long_connector_tx
Xconnector_tx_1 vp_connector_tx_1 vn_connector_tx_1 a1p_connector_tx_1 a1n_connector_tx_1 a2p_connector_tx_1 a2n_connector_tx_1 vp_connector_tx_2 vn_connector_tx_2 a1p_connector_tx_2 a1n_connector_tx_2 a2p_connector_tx_2 a2n_connector_tx_2 channel_long_connector_tx
Xconnector_tx_2 vp_connector_tx_2 vn_connector_tx_2 a1p_connector_tx_2 a1n_connector_tx_2 a2p_connector_tx_2 a2n_connector_tx_2 vp_connector_tx_3 vn_connector_tx_3 a1p_connector_tx_3 a1n_connector_tx_3 a2p_connector_tx_3 a2n_connector_tx_3 channel_long_connector_tx
Xconnector_tx_3 vp_connector_tx_3 vn_connector_tx_3 a1p_connector_tx_3 a1n_connector_tx_3 a2p_connector_tx_3 a2n_connector_tx_3 vp_connector_tx_4 vn_connector_tx_4 a1p_connector_tx_4 a1n_connector_tx_4 a2p_connector_tx_4 a2n_connector_tx_4 channel_long_connector_tx
Xconnector_tx_4 vp_connector_tx_4 vn_connector_tx_4 a1p_connector_tx_4 a1n_connector_tx_4 a2p_connector_tx_4 a2n_connector_tx_4 vp_connector_tx_5 vn_connector_tx_5 a1p_connector_tx_5 a1n_connector_tx_5 a2p_connector_tx_5 a2n_connector_tx_5 channel_long_connector_tx
* aggressor ends, 14.075 dB pad and receiver
Ra1p_pad1 a1p_connector_tx_5 a1p_mid 33.4857
Ra1p_pad2 a1p_mid 0 20.5865
Ra1p_pad3 a1p_mid a1p_far 33.4857
Ca1p_ac a1p_far a1p_pad 1e-07
Ra1p_rx a1p_pad 0 50
Ca1p_pad a1p_pad 0 1.5e-13
Ra1n_pad1 a1n_connector_tx_5 a1n_mid 33.4857
Ra1n_pad2 a1n_mid 0 20.5865
Ra1n_pad3 a1n_mid a1n_far 33.4857
Ca1n_ac a1n_far a1n_pad 1e-07
Ra1n_rx a1n_pad 0 50
Ca1n_pad a1n_pad 0 1.5e-13
Ra2p_pad1 a2p_connector_tx_5 a2p_mid 33.4857
Ra2p_pad2 a2p_mid 0 20.5865
Ra2p_pad3 a2p_mid a2p_far 33.4857
Ca2p_ac a2p_far a2p_pad 1e-07
Ra2p_rx a2p_pad 0 50
Ca2p_pad a2p_pad 0 1.5e-13
Ra2n_pad1 a2n_connector_tx_5 a2n_mid 33.4857
Ra2n_pad2 a2n_mid 0 20.5865
Ra2n_pad3 a2n_mid a2n_far 33.4857
Ca2n_ac a2n_far a2n_pad 1e-07
Ra2n_rx a2n_pad 0 50
Ca2n_pad a2n_pad 0 1.5e-13
Xcable_0 vp_connector_tx_5 vn_connector_tx_5 vp_cable_1 vn_cable_1 channel_long_cable
Xcable_1 vp_cable_1 vn_cable_1 vp_cable_2 vn_cable_2 channel_long_cable
Xcable_2 vp_cable_2 vn_cable_2 vp_cable_3 vn_cable_3 channel_long_cable
Xcable_3 vp_cable_3 vn_cable_3 vp_cable_4 vn_cable_4 channel_long_cable
Xcable_4 vp_cable_4 vn_cable_4 vp_cable_5 vn_cable_5 channel_long_cable
Xcable_5 vp_cable_5 vn_cable_5 vp_cable_6 vn_cable_6 channel_long_cable
Xcable_6 vp_cable_6 vn_cable_6 vp_cable_7 vn_cable_7 channel_long_cable
Xcable_7 vp_cable_7 vn_cable_7 vp_cable_8 vn_cable_8 channel_long_cable
Xcable_8 vp_cable_8 vn_cable_8 vp_cable_9 vn_cable_9 channel_long_cable
Xcable_9 vp_cable_9 vn_cable_9 vp_cable_10 vn_cable_10 channel_long_cable
Xcable_10 vp_cable_10 vn_cable_10 vp_cable_11 vn_cable_11 channel_long_cable
Xcable_11 vp_cable_11 vn_cable_11 vp_cable_12 vn_cable_12 channel_long_cable
Xcable_12 vp_cable_12 vn_cable_12 vp_cable_13 vn_cable_13 channel_long_cable
Xcable_13 vp_cable_13 vn_cable_13 vp_cable_14 vn_cable_14 channel_long_cable
Tvp_cable vp_cable_14 0 vp_cable_t 0 z0=50.1922 td=1.54446e-09 rel=10
Tvn_cable vn_cable_14 0 vn_cable_t 0 z0=50.1922 td=1.54446e-09 rel=10
Xconnector_rx_0 vp_cable_t vn_cable_t vp_connector_rx_1 vn_connector_rx_1 channel_long_connector_rx
Tvp_connector_rx vp_connector_rx_1 0 vp_connector_rx_t 0 z0=54.4441 td=4.04819e-11 rel=10
Tvn_connector_rx vn_connector_rx_1 0 vn_connector_rx_t 0 z0=54.4441 td=4.04819e-11 rel=10
Xpackage_rx_0 vp_connector_rx_t vn_connector_rx_t vp_package_rx_1 vn_package_rx_1 channel_long_package_rx
Tvp_package_rx vp_package_rx_1 0 vp_package_rx_t 0 z0=47.6092 td=4.77303e-11 rel=10
Tvn_package_rx vn_package_rx_1 0 vn_package_rx_t 0 z0=47.6092 td=4.77303e-11 rel=10
* coupling capacitors
Cvp_ac vp_package_rx_t outp 1e-07
Cvn_ac vn_package_rx_t outn 1e-07
.ends channel_long
