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
