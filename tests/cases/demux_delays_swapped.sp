demux delay measurement, one output 15 ps ahead of the fall and one 40 ps after
* clk2g falls at 1.751 ns and every 500 ps after; each output toggles every 500 ps
* at its own delay after a fall (before it where the delay is negative)
Vdd vdd 0 {vdd}
Vclk clk2g 0 PULSE({vdd} 0 1.75n 2p 2p 248p 500p)
Vdata0 data0 0 PULSE(0 {vdd} {1.75n+(40p)} 2p 2p 498p 1n)
Vdata1 data1 0 PULSE(0 {vdd} {1.75n+(-15p)} 2p 2p 498p 1n)
Vdata2 data2 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Vdata3 data3 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Vdata4 data4 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Vdata5 data5 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Vdata6 data6 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Vdata7 data7 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Vedge0 edge0 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Vedge1 edge1 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Vedge2 edge2 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Vedge3 edge3 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Vedge4 edge4 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Vedge5 edge5 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Vedge6 edge6 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Vedge7 edge7 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Verr0 err0 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Verr1 err1 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Verr2 err2 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Verr3 err3 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Verr4 err4 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Verr5 err5 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Verr6 err6 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
Verr7 err7 0 PULSE(0 {vdd} {1.75n+(20p)} 2p 2p 498p 1n)
