# Measurement library

The measurements that the lane bench takes on transistor waveforms, and that the link model shares, live in one static library (`build/lib/libgoparmeas.a`, namespace `gopar::meas`). Two command-line tools are built on it (`build/bin/tx_pwl` and `build/bin/meas_lane`). Everything is C++17 and builds with `make -C meas`. The unit tests run with `make -C meas test`.

A program links the library with `-I meas` and `build/lib/libgoparmeas.a`, then includes the headers by name (`#include "prbs.hpp"`).

## Library

| header | function or class | result |
|---|---|---|
| `prbs.hpp` | `Prbs(order)`, `Prbs(order, seed)`, `next()` | one bit per call |
| `wave.hpp` | `read_wave(path)`, `Wave::column(name)`, `Wave::at(name, t)`, `Wave::rising(name, threshold)`, `Wave::falling(name, threshold)` | columns, interpolated values, crossing times (s) |
| `bits.hpp` | `sample_at_clock(wave, clock, vth, names, delay)` | bit stream, names in order within each clock |
| `bits.hpp` | `align_prbs(stream, order, skip)`, `prbs_phase(order, state)` | rotation, errors, bits compared |
| `eye.hpp` | `inner_eye(y, bit, thr_pos, thr_neg)` | both sub-eyes and the smaller one (mVppd) |
| `eye.hpp` | `align_samples(y, sent, thr)` | lag, errors, bits compared |
| `votes.hpp` | `alexander_votes(data, edge)` | early, late, transitions |
| `energy.hpp` | `supply_energy(wave, current, vdd, t0, t1, bitrate)` | signed mean power (W), energy (pJ/bit) |
| `options.hpp` | `Options(argc, argv, valued, flags)` | `--name value` options, numbers parsed whole |

Every function throws on a missing or garbled input, so a caller that lets the exception reach `main` fails with a non-zero exit.

### PRBS

The generators are Fibonacci LFSRs for PRBS7 (x^7 + x^6 + 1), PRBS15 (x^15 + x^14 + 1) and PRBS31 (x^31 + x^28 + 1). Each call returns the feedback bit and shifts it into bit 0, so every stream obeys s[n] = s[n − order] ⊕ s[n − tap]. The default state is all ones, and a seed must be non-zero and fit in the order. From all ones, PRBS7 begins with six zeros.

`align_prbs` compares the stream after `skip` bits with every rotation of PRBS7 or PRBS15 in true polarity. A rotation r means that `stream[skip + j]` is compared with bit r + j of the sequence started from all ones. Ties go to the lowest rotation. PRBS31 cannot be searched this way and is rejected.

### Waveforms

`read_wave` reads an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`. The first line names the columns as ngspice prints them (`time`, `v(outp)`, `i(vdd)`), and the first column is time. A short row, a token that is not a number, a repeated or decreasing time and a missing header line are all errors.

Note that ngspice prints eight significant digits by default, and two close time points then print as the same time, which the reader rejects. Benches should set `option numdgt=12` before `wrdata`.

Crossings are interpolated linearly between samples. A rising crossing is counted where a sample below the threshold is followed by one at or above it, and a falling crossing the other way round.

### Inner eye

For sample k, the sub-eye is chosen by the previous sent bit. The opening of each sub-eye is

    opening = 2 · min(lowest y of a 1 − thr, thr − highest y of a 0)

with `thr_pos` used after a 1 and `thr_neg` after a 0, so an off-centre threshold reduces the opening. The inner eye is the smaller of the two. A closed sub-eye gives a negative opening. Sample 0 has no previous bit and is not used. A sub-eye that has no 1 or no 0 is an error.

`align_samples` returns the lag for which `y[k]` belongs to `sent[k − lag]`. Only lags that overlap at least half of the shorter sequence are tried. The lag with the lowest error fraction wins, and on a tie the one with the larger overlap. For a periodic PRBS the remaining ambiguity is a whole period, which labels every sample the same way.

### Votes and energy

On a transition between `data[i]` and `data[i + 1]`, an edge sample equal to `data[i]` counts early (the clock samples before the crossing) and one equal to `data[i + 1]` counts late.

The energy is the trapezoidal mean of v · i over [t0, t1], with the window ends interpolated, divided by the bit rate. ngspice gives the current of a voltage source feeding the circuit as negative, so the mean power is negative in normal operation. The energy is the magnitude of the mean power, and the signed value is kept in `Energy::mean_power_w` for a caller that wants to check the sign.

## tx_pwl

`tx_pwl` writes the points of a PWL waveform for a bench transmitter. Bit n holds from T0 + n · UI, and each change of level is a linear 0–100 % ramp of one edge time centred on T0 + n · UI. Before the first bit the line rests at the logic-0 level, so a first bit of 1 also makes a ramp at T0.

| option | meaning |
|---|---|
| `--prbs 7\|15\|31` | sequence |
| `--seed HEX` | non-zero start state, all ones if omitted |
| `--bits N` | bits to send |
| `--ui-ps UI`, `--edge-ps E`, `--t0-ps T0` | bit time, edge time (E < UI), first bit (T0 ≥ E/2) |
| `--high V`, `--low V` | levels of a 1 and a 0 |
| `--invert` | swap the levels, for the negative leg |
| `--out FILE` | points, one `time value` line each (s, V) |
| `--bits-out FILE` | bits sent, one per line, before any inversion |

It prints `bits`, `points` and `end_ps` (T0 + N · UI). The points file suits an XSPICE `filesource`. Note that `filesource` drops to 0 V after its last point, so a transient must end before `end_ps`.

## meas_lane

`meas_lane --wave FILE` reads one lane waveform and runs every group whose options are given. A group with a missing option, an option that belongs to no running group, and a run with no group at all are errors. Nothing is printed on stdout unless every group succeeds.

| group | options | prints |
|---|---|---|
| errors | `--clock NAME --data N0,N1,... --vth V --prbs 7\|15 [--seed HEX] [--skip N] [--delay-ps D]` | `errors`, `bits`, `latency` |
| votes | `--clock NAME --data N0,... --edge E0,... --vth V [--skip N] [--delay-ps D]` | `early`, `late`, `transitions` |
| energy | `--supply-current NAME[,NAME...] --vdd V --from-ps T0 --to-ps T1 --bitrate R` | `power_w`, `energy_pj_bit` |
| eye | `--y NAME` or `--yp NAME --yn NAME`, `--sent FILE --t-even-ps A --t-odd-ps B --period-ps P --from-ps T [--to-ps T1] --thr-pos-mv P --thr-neg-mv N` | `eye_inner_mv`, `eye_pos_mv`, `eye_neg_mv`, `eye_lag`, `eye_samples`, `eye_align_errors` |

The data and edge columns are sampled at every rising crossing of the clock through `--vth`, delayed by `--delay-ps` (0 if omitted), and both streams are cut by the same `--skip`. A crossing whose delayed sample falls past the end of the wave is dropped. The edge list must be as long as the data list, with `E0` lying between `N0` and `N1`. `--seed` is the transmitter seed, and `latency` is then the number of stream positions by which the received bits trail the sent ones, modulo the PRBS period. Several supply currents are summed before the magnitude is taken, and a positive sum is reported on stderr.

The eye is sampled at T + m · P + A and T + m · P + B for every whole period up to `--to-ps` or the end of the wave. `A` and `B` must lie in [0, P). The lag is found with `align_samples` at the mean of the two thresholds, and every aligned sample then goes to `inner_eye`.

## meas_pi

`meas_pi` reads the PI code sweep of `benches/pi.sh`, in which the code steps once every
`--hold-periods` periods in one transient, and takes every edge in the last period of its hold.

| option | meaning |
|---|---|
| `--wave FILE`, `--reference NAME --reference-vth V` | sweep waveform and the bench clock it is timed against |
| `--outputs ckd,ckdb[,cke,ckeb] --vth V` | clock outputs and their threshold |
| `--period-ps P --start-ps T --hold-periods H --codes N --code-step S` | sweep timing and the codes measured |
| `--edge-code-offset K` | with two outputs, the edge columns are the rows at code + K |
| `--table-out FILE` | writes `code t_ckd_ps t_ckdb_ps t_cke_ps t_ckeb_ps`, interpolated around the period when S > 1 |
| `--table FILE` | reads a table instead and prints its steps |

It prints `nonmonotonic_steps`, `max_step_ps`, `min_step_ps` (the 127 to 0 wrap included, with
their codes), `data_edge_delay_ps` and the duty figures.

With `--changes FILE --divider-half-ps D` it reads instead the boundary run of the same bench, in
which the codes change while the clocks run, one change time (ps) a line in the file. For each
output and change, the steady edges are the last rising edge before the change (old code) and the
rising edge 2.5 to 3.5 periods after that one (new code), and exactly two rising edges must lie in
between. A glitch is the movement of those edges beyond the span of the two steady edges, or the
amount by which a high or low time between the steady edges falls short of the shorter steady one
by more than the step between the two codes.
It prints `max_glitch_ps` with its change index and output position, `min_half_period_ps`,
`half_period_below_divider` (1 when that half period is under D), `edge_slips` (pairs without
exactly two edges in between) and `code_changes`.

## meas_slack

`meas_slack` reads the DFE slack bench. For every capture edge of a flop it finds the last crossing
of the flop's input before the edge, credits it to the mux input or select that moved last, and
reports edge − crossing − setup, with the setup of the data direction. A path's slack is the
worst over all edges, and a path that is never exercised is an error.

| option | meaning |
|---|---|
| `--wave FILE --vth V --from-ps T` | waveform, threshold, first edge considered |
| `--setup-rise-ps R --setup-fall-ps F` | flop setup for rising and falling data |
| `--capture`, `--data`, `--a`, `--b`, `--input-launch`, `--select`, `--select-launch` | per slice, comma lists: flop clock, flop input, mux inputs and their launching clocks, mux select and its launching clock |

## Tests

`make -C meas test` builds the library, the tools and the test program, then runs the program. It prints one line for each check and ends with `N passed, M failed`, and it exits non-zero on any failure. The tools are tested through their command lines on a synthetic lane waveform written at run time into `build/test/meas`. Hand-written waveforms, good and garbled, are in `tests/cases/meas_*`.

Each function is tested against a known answer that a factor of 2, a swapped edge or a swapped sign would miss:

- PRBS7 and PRBS15 periods, the PRBS7 runs (one of 7 ones and one of 6 zeros per period), the recurrence of each polynomial and the seeded phase.
- Crossing times and interpolation on a hand-written file, plus rejection of a missing file, a short row, a non-numeric value, a repeated time and a file without its header.
- A PRBS7 stream at a known rotation with planted errors after and inside the skip, an inverted stream, and a tie.
- Sub-eyes of 60 and 140 mV with off-centre thresholds, in both orders, a closed sub-eye, and alignment at positive and negative lags.
- Votes of 3 early and 2 late, and the reverse.
- Energies from a known current, inside a window, with a voltage column and with the opposite sign.
- PI glitches of 3 and 1.5 ps planted after two changes, in both orders, a high time cut to 40 ps, a
  missing edge, and change files that are garbled, out of order or absent.
- `tx_pwl` levels and edge positions, inverted and seeded, and `meas_lane` errors, latency, votes, energy and eye on the synthetic lane, with each garbled input failing.
