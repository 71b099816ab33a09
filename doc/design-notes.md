# Design notes

Each entry is a design failure met on the way, with its cause and the fix taken. Figures name
the run that showed them and come from the schematic (transistors) unless marked as model.

## Slicer

- **The slicer kept its last decision.** The first cut had 2-fin precharge devices beside
  48-fin input devices. At 8 GHz they raised the latch nodes only to about 0.58 V within the
  precharge phase, so the slicer decided q = 1 on every cycle of an alternating ±20 mV input
  (`benches/slicer.sp` at tt, transistors). The latch-node precharge devices were widened to
  8 fins and the internal-node ones to 4 fins, at the cost of about 1 fF of clock load.
- **A NAND SR latch missed the resolve time.** q fell one gate after qb rose, 52 ps at tt
  against 33 ps for q rising (same bench). Each output is now pulled up directly by its own
  side of the StrongARM and pulled down through a small inverter driven by the other side, with
  1-fin keepers holding the state through precharge. The worst case fell to 31.4 ps at tt and
  43.4 ps at ss.
- **delvtrand has the opposite sign to the usual reading.** In this build of the kit's models a
  positive `delvtrand` lowers |Vth| of both device types (+30 mV raised the drain current of a
  one-fin device by 38 %). The mismatch draw is zero-mean, so the offset statistics do not
  depend on it, and `benches/slicer_mc.sh` states the sign it uses.

## Loop logic and model

- **A DAC code toggled between two values and starved the h1 loop.** A level sitting between two
  codes made the error DAC code change every few cycles, and the blanking after each change
  halved the number of role swaps in the same window (Icarus testbench `tests/rtl`, behavioural
  link). A code now moves only when its accumulator is more than 0.75 LSB away from it.
- **The short channel saturates the error DAC, so h1 is not trained.** With the tt CTLE table the
  short mode (boost 1) has a DC gain of 0.89, and the short channel's main cursor at the CTLE
  output is 312 mV, above the DAC's full scale of about 252 mV (model, `gopar_model` on the short
  channel at 0 ppm with the tt front-end tables and a stand-in PI table). dLev pins at 63, both
  error slicers read above on every sample, and h1 drifts between 0 and 2 LSB. The true h1 there
  is only 4.4 mV, so the model's eye stays at 555 mV. This is open: the short mode needs its data
  level below about 232 mV, through a lower CTLE gain at boosts 0 and 1 or a larger DAC step, and
  the sequencer should treat a pinned error code as a failure.

## Front end

- **The CTLE tails sat in triode at ss.** With vtt at 0.83·vdd the tail Vds was 0.100 V against a
  vdssat of 0.138 V at ss, so the tails' low output resistance shunted the degeneration and boost
  3 fell to 4.4 dB (`benches/ctle_ac.sp` at ss). vtt was raised to 0.93·vdd, which lifts the source
  nodes to 0.146 V at ss, and the degeneration was retuned at tt. Boost 3 now gives 5.9 dB at ss
  and 7.0 dB at tt.
- **Mirrored currents differ from the reference by channel-length modulation.** The CTLE tails
  (Vds 0.2 V) and the reference diode (Vds equal to Vgs) differ by about 12 %, so the tails and
  the DAC's fixed sources were sized in simulation rather than by ratio. The DAC common mode then
  stays within 6 mV of the CTLE's at every corner (operating point, transistors).

## Channels

- **Full RLGC ladders were too slow for the lane.** The first ladders (seven skin and seven
  dielectric branches, about 230 sections on the long channel) cost about 800 s for a 25 ns
  transient with three driven pairs. Each uncoupled segment now keeps 5 % of its delay in the
  ladder and a lossless T line carries the rest, with the ladder fitted to the exact line with
  that delay removed (scaling L and C alone gave the loss wrong by 0.5 to 1 dB, because the skin
  effect's internal inductance does not scale). The crosstalk sits in the transmitter's package
  and connector, which keep their full delay. The long ladder has 664 elements and costs about
  53 s.
- **The library's victim ignored its neighbours.** Crosstalk made in the transmitter's package
  needs strong coupling (kc about 0.09 on the long channel) to reach −30 dB at the receiver. The
  ladder's victim was loaded by both neighbours, but the library solved it as a lone line, so the
  ladder lost up to 1.40 dB (long) and 2.73 dB (stretch) more than the library below 16 GHz
  (`make -C channels test`, model). The library now solves the three lines together by modal
  decomposition (the segment matrices are tridiagonal with equal diagonals, so the modes are
  exact), and the descriptions were retuned. Ladder and library now agree within 0.26 dB over
  100 MHz to 16 GHz on every channel.

## Phase interpolator and clock buffers

- **The PI was sized for a bias that the bias cell cannot give.** The first cut mirrored a 1-fin
  diode at 25 µA, which needs about 0.6 V of Vgs at tt and more than vdd at ss. The bias cell
  gives 25 µA per 6 fins of mirror, so the first PI would have run at a sixth of its current in
  the lane. Each unit is now a 7-fin source steered by two lvt switches, fed from the real bias
  cell in `benches/pi.sh`.
- **The I and Q tails were crushed.** With lvt pairs the tail nodes sat at 0.15 V, which pushed
  the unit sources out of saturation. slvt pairs (the reason is beside the devices) lift them to
  0.21 V at tt and 0.17 V at ss.
- **The PI stepped backwards at quadrant boundaries at ss, and cml2cmos duty drifted to 47.5 %.**
  The sweep showed 3 backward steps (down to −0.25 ps) at codes 32, 64 and 96, while static runs
  put the same codes 1.06 ps apart (`benches/pi.sh` at ss). The cause and fix are below.

## Flip-flops, mux, divider, retimer and demux

- **The first flip-flop was too slow.** An rvt transmission-gate flop with two local clock
  inverters gave 40 ps clock to q at tt into 2 fF (scratch characterisation decks, transistors).
  One local inverter, a clocked slave that drives q directly and lvt in the clock-to-q path give
  23.2 ps at ss.
- **The first divider failed at 10 GHz at ss.** Its q rose too slowly. lvt devices (except the
  keepers) and a wider slave fixed it.
- **The demux is over its power share.** Retimer and demux draw 807 µW at tt
  (`benches/retimer_demux.sp`), above the 0.6 mW planned for every flop and divider, because 24
  flops and a four-stage buffer run at 8 GHz. A tree demux is the fix.

## Lane bench

- **The lane ran unpowered.** ngspice replaced the node `vdd` by the value of the parameter `vdd`
  in the lane's subcircuit call, which has 126 nodes, and made a new floating node of it. The same
  call with 96 nodes or fewer is not affected. Every current read zero and every node sat near
  0 V. The lane's supply node is now `vdd_lane`.
- **The whole lane finds no operating point.** Gmin stepping, source stepping and the transient
  operating point all fail on the full lane (with and without KLU and `rshunt`), although the front
  end alone converges. The lane now starts from initial conditions: the slow analog nodes (bias
  filters, vtt, pads and DAC outputs) take their values from an operating point of the front end
  at the same codes, and the latches and clocks settle within the preamble.

## Threshold DAC

- **The DAC's decode gates cost devices and convergence.** The first cut decoded sign and
  magnitude with NAND gates per bit (112 devices). Its 127-code table did not complete at ff,
  because operating points solved one after another in one ngspice run failed from about code −45
  on (`benches/frontend_table.sh` at ff). The DAC now steers each bit with one NMOS or PMOS switch
  gated by its own code bit and applies the sign with four devices gated by c6 (32 devices), and
  the table solves every code from a fresh operating point at `reltol` 1e-5. The script takes 12 to
  15 s of CPU at every corner.
- **The gate-free DAC's common mode moved with sign and code.** Uncascoded unit sources in weak
  inversion saw their drains at 0.38 V or 0.52 V depending on the sign switch, which moved the
  common mode by 13 mV over codes at tt and read +2.3 mV at code 0 (`benches/thr_dac_dc.sp`).
  Every bit source now has a cascode with its gate at 0.62·vdd, and the common mode varies by less
  than 1 mV over codes and stays within 6 mV of the CTLE's at tt, ss and ff.
- **The PI code steps drifted in cml2cmos, not in the PI tails.** Logged on their own at ss, the
  PI's differential crossing settles within one period after a code change and the I tail moves
  by 40 mV or less. The PI output's common mode steps by about 3.5 mV per code near each boundary,
  because the pair carrying most units leaves its tail near 0.13 V and its unit sources in
  triode. cml2cmos AC-couples each side on its own, so the common-mode step passed both coupling
  caps and decayed only through the self-bias over about four periods, moving the clock edge by up
  to 0.7 ps. A weak cross-coupled pair on the first-stage outputs (so they switch on the
  differential) and a stronger lvt pair in the second stage fixed it: the sweep has no backward
  step at tt or ss, the largest step is 2.0 ps at ss and the duty stays within 48.5 to 50.9 %
  (`benches/pi.sh`, transistors). The cost is about 12 ps more delay in cml2cmos. An always-on
  tail current changed nothing at the clocks and doubled the boundary step, so it is not used.
- **The DFE loop missed setup at ss, and is now closed.** Half of the select edges reached the mux
  output through its select inverter, and a rising q waited for the flop's local clock inverter.
  The flop's clock inverter was doubled and its slave widened to three fingers, the mux's select
  inverter was doubled, and the flop's clock, master and slave devices and the whole mux moved to
  slvt (reasons beside the devices). The loop slack went from −5.0 to +14.6 ps at ss and from
  +14.4 to +28.4 ps at tt (`make slack`, transistors). A pass-gate mux was tried and gave no gain.
- **The retimer and demux draw more with the faster flop.** They use the same flop as the slices,
  so their power at tt rose from 807 to 1101 µW (`benches/retimer_demux.sp`). A demux tried with
  2 GHz phases taken straight from the divider chain gave 118 order errors in 192 bits at tt,
  because the divider and buffer delay put the sampling edges on the data transitions. A slower
  flop for these blocks, or a demux whose phases are retimed to ck8, is the open fix.
- **The model and the PI bench read the table's edge columns differently.** The PI bench writes each
  row as the lane runs the two interpolators, the data PI at the row's code and the edge PI 32
  codes later, while the model looked the edge instants up in the row of the edge code. Its edge
  samples then fell on the next data bit, the Alexander detector voted at random and the frequency
  word ran to its clamp (model, long channel at tt with the bench's table: no lock, +610 ppm). The
  model now reads the edge instants from the row of the edge code − 32, and its stand-in tables
  follow the same rule.
- **The lane's votes do not balance at the model's codes.** In the tt lane run the edge samples
  voted 69 early and 16 late, and at ss 76 early and 7 late (lane bench, transistors), so the
  transistor slicers sample earlier than the model's table says. At ss the odd slice made 10
  errors in 178 bits while the CTLE eye at the table's instants was 99.9 mV wide open, all on odd
  bits. This is open. The likely causes are the aperture, which is measured behind a bench clock
  driver rather than cml2cmos, and the one-path PI table, whose odd edge depends on the duty of
  cml2cmos at the corner.

## Crossed corners

The locked corners move process, supply and temperature together. Before the corners count as
closed, the shortest bench of each block also runs once at four crossings that the
specification's ranges allow:

| corner | process | supply | temperature | rfac | cfac | crossing |
|---|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | −20 °C | 1.15 | 1.10 | slow process at the cold end |
| ff_hot_low | ff | 0.665 V | 110 °C | 0.85 | 0.90 | fast process, hot, at low supply |
| ss_rc_low | ss | 0.665 V | 110 °C | 0.85 | 0.90 | slow transistors with low passives |
| ff_rc_high | ff | 0.735 V | −20 °C | 1.15 | 1.10 | fast transistors with high passives |

`make crossed` runs them outside CI. Each bench runs once per corner, two at a time, in its own
folder `build/crossed/BENCH-CORNER`, and the script prints one table. A bench that stops or
prints no figure fails its rows. The PI bench runs one path at every code (`PI_TABLE_ONLY=1`),
which covers the data PI and its cml2cmos over all 128 codes, since the edge PI is the same cell
32 codes on. The DAC rows come from the 127-code table of `benches/frontend_table.sh`. The
retimer bench holds its slack against the flop's tt setup and hold (13 and −4 ps).

The first run was `make crossed` at commit c63e34e, with every figure from the schematic. It took
3087 CPU seconds, most of it in the PI sweeps at the hot corners (520 s each) and the retimer
bench (300 s each). The cold PI and slack benches stop within 20 s, so a run in which they pass
will take about 4300 s.

| block | figure | limit | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | result |
|---|---|---|---|---|---|---|---|
| slicer | resolve time, 20 mV (ps) | <= 50 | 42.2 | 29.84 | 41.4 | 23.35 | pass |
| slicer | offset, \|mean\| + 3 sigma over 40 seeds (mV) | <= 15 | 12.53 | 13.47 | 12.75 | 12.16 | pass |
| PI and cml2cmos | backward steps over 128 codes | <= 0 | bench failed | 0 | 0 | bench failed | fail |
| PI and cml2cmos | largest step (ps) | <= 3 | bench failed | 1.353 | 1.609 | bench failed | fail |
| CTLE | peaking at 8 GHz, boost 0 (dB) | 0 to 7 | 0.09918 | -0.04933 fail | 0.06517 | -0.1442 fail | fail |
| CTLE | peaking at 8 GHz, boost 1 (dB) | 0 to 7 | 2.597 | 1.694 | 1.541 | 2.84 | pass |
| CTLE | peaking at 8 GHz, boost 2 (dB) | 0 to 7 | 4.821 | 3.799 | 3.182 | 5.651 | pass |
| CTLE | peaking at 8 GHz, boost 3 (dB) | 0 to 7 | 6.861 | 5.788 | 4.497 | 8.724 fail | fail |
| CTLE | -3 dB bandwidth, boost 0 (GHz) | >= 10 | 39.05 | 42.28 | 51.26 | 31.08 | pass |
| threshold DAC | backward steps over 127 codes | <= 0 | bench failed | 0 | 0 | 0 | fail |
| threshold DAC | full scale, smaller of codes +63 and -63 (mV) | none | bench failed | 242.3 | 217.3 | 299.9 | fail |
| DFE | loop slack, flop to mux to flop (ps) | >= 0 | bench failed | 30.39 | 17.26 | bench failed | fail |
| DFE | slicer-path slack (ps) | >= 0 | bench failed | 41.2 | 22.68 | bench failed | fail |
| retimer and demux | bits compared | >= 192 | 192 | 192 | 192 | 192 | pass |
| retimer and demux | order errors | <= 0 | 8 fail | 0 | 12 fail | 0 | fail |
| retimer and demux | retimer setup slack (ps) | >= 0 | -12.26 fail | 53.4 | -9.885 fail | 51.58 | fail |
| retimer and demux | retimer hold slack (ps) | >= 0 | 12.58 | 4.518 | 9.844 | 11.85 | pass |

The slicer passes everywhere, and the PI, DAC and DFE pass at both hot crossings. The failures
and their causes follow. The scratch decks behind them were run by hand from the run folders and
are not part of the project.

- **No operating point at −20 °C in a deck with flops.** The PI sweep and the DFE slack bench stop
  at both cold crossings before the transient starts (gmin and source stepping fail, and the log
  names node `iref` or `xdrv.in`). The cause is in the dff. With the clock low or at mid-rail,
  the internal nodes of its clocked stacks (`mfn`, `mfp` of the master keeper, and `sn`, `sp`,
  `kn`, `kp` when the clock sits between the rails) lie between two devices that are off, and only
  their leakage sets the node. At ss and 0.665 V a one-fin rvt PMOS leaks 12.5 pA at 25 °C and
  0.59 pA at −20 °C (op of a single device), which is on the order of ngspice's gmin. One flop
  converges alone, while the slack bench's setup deck with its two rank-1 flops fails at 0 and
  −20 °C with ss models and at −20 °C with tt models, and passes at 25 °C. A 1 GΩ resistor from
  `mfn` and `mfp` of each flop to ground lets that deck converge at −20 °C. In the PI deck the
  clocks of the load flops sit at 0.40 V at the operating point, and only resistors on all six
  stack nodes of every load flop let it converge. The operating point of the same PI deck also
  fails at the locked ff corner, and converges there with the load flops removed or with the six
  resistors per flop, so the failure listed for ff is the cold end and not the fast process. The
  slack bench's setup deck fails at ff as well and converges there with the resistors on `mfn`
  and `mfp`.
  Neither the bias cell nor the PI is at fault. With the six resistors per load flop, the whole
  sweep runs at both cold crossings and the PI is monotonic, with its largest step 1.57 ps at
  ss_cold and 1.63 ps at ff_rc_high (scratch copy of the run folder's deck, measured by
  `meas_pi` as `benches/pi.sh` does). This is open for the dff and the benches that hold flops. A fix must give those nodes a defined DC state, or start the flops from initial conditions
  as the retimer bench and the lane already do.
- **The DAC table at ss_cold misses one code.** The operating point at code −3 fails (node
  `iref`), and every other code solves. The same code solves at the default `reltol`, or at
  `reltol` 1e-5 with 1 GΩ resistors on any one group of internal nodes (the major and minor
  nodes, the steering nodes, the tails, or the bias cell's `pg`). It is a marginal Newton start at
  the cold end rather than a fault of the DAC. This is open for the table script.
- **The CTLE boost spreads past 0 to 7 dB.** Boost 3 reaches 8.7 dB at ff_rc_high and falls to
  4.5 dB at ss_rc_low. The high-frequency gain follows gm times the load while the DC gain is set
  by the degeneration, so the peaking grows with gm·Rs and is largest with fast cold devices and
  high resistors. Boost 0 reads −0.05 and −0.14 dB at the two ff crossings, which is flat within
  0.15 dB but below the 0 dB end of the range. This is open for the CTLE.
- **The retimer misorders odd bits at slow process.** ss_cold gives 8 order errors and ss_rc_low
  12 in 192 bits, with the retimer setup slack at −12.3 and −9.9 ps. The locked ss corner fails the
  same way (99 errors in 192 bits, setup slack −9.3 ps, scratch run of the same bench with the
  slack printed for each net). The failing path is the odd group's capture on ck8: `d_odd` and
  `r_odd` change 3.1 to 3.7 ps before the ck8 edge at ss and ss_rc_low, and 0.5 ps after it at tt.
  The capture edge therefore sits on the odd data transition at every corner. It passes at tt and
  at the ff crossings only through the flop's −4 ps hold. The four-stage buffer from ckd to ck8
  takes 37 ps at tt and 52 ps at ss, a larger growth than that of the cke flop's clock to q, so at
  slow process the edge moves past the transition. The demux's own captures on its 2 GHz clock keep at
  least 77 ps of setup and 32 ps of hold at ss. This is open for the retimer.

The slicer aperture bench, the CTLE transient, the lane and the model were not run at the crossed
corners.
