# Channels

We model three channels between a transmitter pad and the receiver pad of the lane. Each is a
chain of uniform RLGC segments described once in a text file, and everything else is derived from
that file:

- `rlgc.hpp` and `rlgc.cpp` (namespace `gopar::channel`) solve the exact distributed lines and
  are the reference. The link model takes its pulse responses from them.
- `channel_ladder` writes the SPICE ladder `NAME.sp` that the transistor lane simulates.
- `channel_test` holds the ladder and the library to each other and to the channel targets.

The channels are the project's own models. No compliance with any standard is claimed.

| Channel | Construction | Loss at 8 GHz | FEXT of each aggressor at 8 GHz |
|---------|--------------|---------------|---------------------------------|
| `short` | package, 50 mm board trace, package | 4 dB | −30 dB |
| `long` | package, connector, 0.4 m twinax, connector, package | 15 dB | −30 dB |
| `stretch` | as `long` with a 481 mm cable | 18 dB | −30 dB |

Loss and FEXT are taken between matched 100 Ω ends without pad capacitance, and FEXT is relative
to the aggressor's launch. The targets hold within 0.5 dB. The receiver end of every pair
contains its 100 nF AC coupling capacitors. The 150 fF pads and the on-chip termination are not
part of the channel.

## Descriptions

A description (`short.rlgc`, `long.rlgc`, `stretch.rlgc`) lists its segments from the
transmitter to the receiver. Values are per side of a pair in its odd mode, so a 50 Ω side is a
100 Ω pair. The series impedance is `r_dc + r_skin·(1+j)·√f + jωl`. The dielectric is a wideband
Debye model between 10 MHz and 1 THz, and `c` and `tan_delta` are given at 1 GHz. `c` is the whole
capacitance of a side, including its mutual part. The loader rejects a missing file, a missing or
repeated key, a wrong unit, a value that is not a number, and a coupling above a quarter of the
segment's own `c` or `l`.

| Segment | Length | r_dc (Ω/m) | r_skin (mΩ/m/√Hz) | l (nH/m) | c (pF/m) | tan δ | Z0 (Ω) | Delay (ps) |
|---------|--------|------------|-------------------|----------|----------|-------|--------|------------|
| package | 8 mm | 8 | 5 | 299 | 141.3 | 0.015 | 46.0 | 52.0 |
| board trace | 50 mm | 6 | 4.44 | 307.5 | 123 | 0.018 | 50.0 | 307.5 |
| connector | 8 mm | 1 | 1.2 | 290 | 99.6 | 0.004 | 54.0 | 43.0 |
| cable, long | 400 mm | 0.4 | 4.16 | 204 | 81.7 | 0.002 | 50.0 | 1633 |
| cable, stretch | 481 mm | 0.4 | 4.16 | 204 | 81.7 | 0.002 | 50.0 | 1964 |

Each victim side couples to the same side of both neighbouring pairs, through `c_mutual` and
`l_mutual` per unit length. Coupling sits only in the transmitter's package and, on the cable
channels, in its connector. The crosstalk made there travels the whole victim line, so it loses
the cable's loss before it reaches the receiver, and the coupling must be strong to give −30 dB
relative to the launch.

| Channel | Segment | c_mutual (pF/m) | l_mutual (nH/m) | kc | kl |
|---------|---------|-----------------|-----------------|----|----|
| `short` | package | 6.69 | 2.83 | 0.047 | 0.009 |
| `long` | package | 12.57 | 5.32 | 0.089 | 0.018 |
| `long` | connector | 8.86 | 5.15 | 0.089 | 0.018 |
| `stretch` | package | 17.37 | 7.35 | 0.123 | 0.025 |
| `stretch` | connector | 12.25 | 7.13 | 0.123 | 0.025 |

## Library

The library solves the victim and both aggressors together. One side of each pair is a line, in
the order aggressor 1, victim, aggressor 2, and the per-unit-length impedance and admittance
matrices of every segment are tridiagonal with equal diagonals. The modes (1, √2, 1), (1, 0, −1)
and (1, −√2, 1) therefore decouple every segment, whatever its values, and each mode is a scalar
line with `z ± √2·jω·l_mutual` or `z` and `y ∓ √2·jω·c_mutual` or `y`. The chain matrices of the
coupled segments are multiplied mode by mode and turned back into a 3×3 system with the ends of
every line, which is solved at each frequency. The uncoupled rest of each line is reduced to its
input impedance and voltage gain, computed backwards from its far end in wave form. This stays
bounded far above the band, where the chain matrix of the cable would overflow.

The ends are those of the ladder and its testbench:

- The victim's transmitter and receiver follow `Ends` (50 Ω and 150 fF per side by default).
- Every aggressor has a 50 Ω source at its near end, driven or held at zero.
- Every aggressor ends in the 100 nF coupling capacitor, 50 Ω and 150 fF.

`victim()` and `fext()` come from this one solve with the source on the victim or on one
aggressor. `insertion_loss_db()` and `fext_db()` use it with `Ends{50, 0, 50, 0}`. The two
neighbours load the victim, so the coupled loss at 8 GHz is 0.29 dB above the uncoupled line on
`long` (1.07 dB at 16 GHz) and 0.56 dB above it on `stretch` (2.17 dB at 16 GHz). The
descriptions are tuned to the coupled figures.

`pulse_response()` multiplies a response by the spectrum of a trapezoidal pulse and takes an
inverse FFT over a window of at least 64 ns. Its DC bin takes the magnitude of the first bin,
because the 100 nF capacitors would otherwise spread their long tail over the window as an
offset.

## Ladder

`make -C channels ladders` regenerates the three ladders from their descriptions. The generated
file states its source, its error against the library and its section counts in its first lines.
Its subcircuit is `channel_NAME inp inn outp outn ag1p ag1n ag2p ag2n`, where `outp outn` follow
the victim's coupling capacitors.

- Every section has series L and shunt C. The skin effect is fitted by six parallel R-L branches
  (100 MHz to 40 GHz) and the dielectric by six series R-C branches, placed once in every three
  sections.
- Coupled segments are written for six sides, with mutual capacitors between the victim and each
  aggressor and K elements on the main inductors. They keep their whole delay in the ladder,
  because compressing them would raise their backward coupling by the same factor.
- An uncoupled segment keeps 5 % of its delay in the ladder and a lossless `T` line (`rel=10`)
  carries the rest. The ladder is fitted to the exact line with that delay taken out, so the loss
  and dispersion stay those of the whole segment.
- The aggressors stop after their coupled segments. A matched resistive T pad with the 8 GHz loss
  of the rest of the line stands in for it, ahead of the aggressor's receiver. Its reflections
  reach the victim only through the coupling a second time, which is why the library can keep the
  whole line there.
- The generator picks the longest sections that keep the ladder within 0.3 dB of the library
  from 100 MHz to 16 GHz and its pulse within 1 % and 1 ps. It checks the ladder by the same
  modal solve, cell by cell, with the pad in place.

| Channel | Sections per segment, transmitter to receiver | Aggressor pad |
|---------|----------------------------------------------|---------------|
| `short` | 21, 9, 3 | 3.46 dB |
| `long` | 21, 15, 42, 3, 3 | 14.08 dB |
| `stretch` | 21, 15, 57, 3, 3 | 16.79 dB |

A 25 ns transient of the `long` ladder with three driven pairs at a 1 ps maximum step takes
53.1 s of analysis in ngspice with one thread.

## Test

`make -C channels test` builds the library, the generator and the test, and runs ngspice on the
committed ladders. It prints one line per check and ends with `N passed, M failed`, and it exits
non-zero on any failure. The checks are:

- Unit tests of the library. A lossless matched line gives 0 dB, a pure delay and the exact
  trapezoid. A capacitive and an inductive coupling give ω·td·k/2 with opposite signs at 1 GHz.
  A missing file, a garbled number, a wrong unit and a missing key fail to load, and the
  generator exits non-zero on a garbled description.
- For each channel, the library's loss and FEXT at 8 GHz against the targets.
- For each channel, ngspice AC on the ladder, for the loss and both FEXT figures at 8 GHz, and for
  the victim's response against the library from 100 MHz to 16 GHz (worst difference at most
  0.5 dB).
- For each channel, a 62.5 ps pulse with 15 ps edges from 50 Ω sources with 150 fF pads at both
  ends, through the ladder in transient and through `pulse_response()`. The peaks must agree
  within 3 % and 2 ps.
- The size of the `long` ladder, at most 1,000 elements. It sits inside every transistor lane
  run, and its 664 elements cost about 53 s of analysis for a 25 ns transient with three driven
  pairs.

The figures below come from `make -C channels test` (the ladders simulated in ngspice against the
library's exact model). The whole test takes about 1.2 CPU minutes.

| Channel | Loss, library / ladder (dB) | FEXT, library / ladder (dB) | Ladder against library, worst (dB) | Pulse peak, ladder / library |
|---------|-----------------------------|-----------------------------|------------------------------------|------------------------------|
| `short` | 4.00 / 4.09 | −29.99 / −29.97 | 0.148 | 0.3935 V at 465.92 ps / 0.3964 V at 466.79 ps |
| `long` | 15.01 / 15.10 | −30.00 / −30.06 | 0.253 | 0.1736 V at 1901.21 ps / 0.1741 V at 1900.95 ps |
| `stretch` | 18.00 / 18.08 | −30.00 / −30.05 | 0.215 | 0.1408 V at 2238.06 ps / 0.1409 V at 2237.86 ps |
