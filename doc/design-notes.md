# Design notes

Each entry is a design failure met on the way, with its cause and the fix taken. Figures name
the run that showed them and come from the schematic (transistors) unless marked as model.

## Slicer

- **The slicer kept its last decision.** With 48-fin input devices, alternating ±20 mV inputs
  gave the same decision every cycle, first at ss and later at tt (four-slicer resolve bench,
  transistors). The internal nodes were not fully reset: a 2-fin precharge device, or a clock
  edge slowed by a weak driver, leaves charge that favours the previous winner. Two-finger
  precharge devices and a clock driver sized for four slicers and their wire fixed it.
- **A NAND latch after the StrongARM missed the resolve time at ss.** The falling output goes
  through two gates, 55 to 69 ps against 50 ps at ss. A set/clear latch whose pull-up is driven
  directly by the StrongARM output and whose pull-down goes through one inverter, with a weak
  keeper, gave 43.6 ps at ss in the same bench.
- **delvtrand has the opposite sign to the usual reading.** In this build of the kit's models a
  positive `delvtrand` lowers |Vth| of both device types (+30 mV raised the drain current of a
  one-fin device at |Vgs| = 0.35 V from 8.5 to 14.9 µA). The mismatch draw is zero-mean, so the
  offset statistics do not depend on it.
