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
