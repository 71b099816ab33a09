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
| `votes.hpp` | `alexander_votes(data, edge)`, `vote_imbalance(votes)` | early, late, transitions, \|early − late\| / (early + late) |
| `samples.hpp` | `compare_samples(streams, instants, thresholds, skip)` | lag, disagreements and samples compared for data, edge and error outputs |
| `scurve.hpp` | `sample_slicer(wave, clock, output, vth, from, to, guard)`, `stream_votes(slices, edges, from, count)` | slicer decisions, votes of the DFE stream |
| `scurve.hpp` | `decision_aperture(probes, low, high, step)`, `zero_crossing(points)` | delay that best explains decisions, rising zero of an S-curve |
| `mismatch.hpp` | `delay_contribution`, `flop_contribution`, `combined_sigma`, `pushout_slope` | timing change a sigma of each device, root sum of squares |
| `pushout.hpp` | `clock_to_q_pushout(cases, growth)`, `read_pushout_cases(path)` | settled clock-to-q and the offset of its push-out |
| `energy.hpp` | `supply_energy(wave, current, vdd, t0, t1, bitrate)` | signed mean power (W), energy (pJ/bit) |
| `energy.hpp` | `parse_supply_group(text)`, `split_energy(wave, groups, vdd, t0, t1, bitrate, supply_power)` | energy of each block group (pJ/bit) |
| `clock_delay.hpp` | `clock_delays(wave, data_clock, edge_clock, vth, period, nominal, from, to)`, `clock_offset(pairs, nominal)`, `table_delay_ps(table, code_data, code_edge, column, period)` | delay of each data clock edge to its edge clock edge, the pairs farthest from nominal, the PI table's delay between two codes |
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

On a transition between `data[i]` and `data[i + 1]`, an edge sample equal to `data[i]` counts early (the clock samples before the crossing) and one equal to `data[i + 1]` counts late. The imbalance is |early − late| / (early + late), and a stream with no vote at all is an error.

The energy is the trapezoidal mean of v · i over [t0, t1], with the window ends interpolated, divided by the bit rate. ngspice gives the current of a voltage source feeding the circuit as negative, so the mean power is negative in normal operation. The energy is the magnitude of the mean power, and the signed value is kept in `Energy::mean_power_w` for a caller that wants to check the sign.

The energy split reads the currents of ammeters placed in series with each block's supply, positive into the block. The lane deck's ammeters are 1 mΩ resistors, and ngspice writes each current as the drop across its resistor over its value. A group is written `name=i(a)-i(b)`, so an ammeter that also carries a nested group is taken less that group's own ammeter. `split_energy` fails when a group draws no power, which points at a reversed ammeter, and when the groups miss the supply's own power by more than 0.1 %, which points at a block on no ammeter or on two. `meas_lane --supply-split` takes the groups as a comma-separated list beside `--supply-current` and prints `energy_NAME_pj_bit` for each.

### Samples against the CTLE output

`compare_samples` checks that every slicer output agrees with the CTLE output at its own sampling instant. Output position n holds `data_n`, the edge sample between `data_n` and `data_n+1`, and the error sample at `data_n`'s instant, with even positions in the even slice. The caller gives the data instants in time order with their slice, the CTLE output at each and at the edge instant that follows it, and the time of the clock edge that captured each position.

The lag between positions and instants is found on the data outputs. A lag is tried only if it puts every position on an instant of its own slice, no later than the position's capture and no more than the latency bound before it. Each data output is then compared with the CTLE output against +h1 or −h1, chosen by the previous data output, and the lag with the lowest disagreement fraction is taken. Two lags with equal fractions are an error, because the bound was too loose to tell them apart.

At that lag, each edge output is compared with the CTLE output at its edge instant against zero, and each error output with the CTLE output at its data instant against the threshold of its slice's error slicer. A sample closer to its threshold than the guard band is not compared, since slicer offset and noise decide it. Positions before `skip` are left out.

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
| votes | `--clock NAME --data N0,... --edge E0,... --vth V [--skip N] [--delay-ps D]` | `early`, `late`, `transitions`, `vote_imbalance` |
| energy | `--supply-current NAME[,NAME...] --vdd V --from-ps T0 --to-ps T1 --bitrate R` | `power_w`, `energy_pj_bit` |
| eye | `--y NAME` or `--yp NAME --yn NAME`, `--sent FILE --t-even-ps A --t-odd-ps B --period-ps P --from-ps T [--to-ps T1] --thr-pos-mv P --thr-neg-mv N` | `eye_inner_mv`, `eye_pos_mv`, `eye_neg_mv`, `eye_lag`, `eye_samples`, `eye_align_errors` |
| samples | the votes options, the eye options but `--sent`, and `--err R0,... --t-edge-even-ps C --t-edge-odd-ps D --thr-err-even-mv EA --thr-err-odd-mv EB --guard-mv G --max-latency-ps L` | `sample_disagree`, `sample_checked`, `sample_edge_disagree`, `sample_err_disagree`, `sample_data_disagree`, `sample_data_checked` |

The data and edge columns are sampled at every rising crossing of the clock through `--vth`, delayed by `--delay-ps` (0 if omitted), and both streams are cut by the same `--skip`. A crossing whose delayed sample falls past the end of the wave is dropped. The edge list must be as long as the data list, with `E0` lying between `N0` and `N1`. `--seed` is the transmitter seed, and `latency` is then the number of stream positions by which the received bits trail the sent ones, modulo the PRBS period. Several supply currents are summed before the magnitude is taken, and a positive sum is reported on stderr.

The eye is sampled at T + m · P + A and T + m · P + B for every whole period up to `--to-ps` or the end of the wave. `A` and `B` must lie in [0, P). The lag is found with `align_samples` at the mean of the two thresholds, and every aligned sample then goes to `inner_eye`.

The samples group takes the same data instants, and the edge instants `C` (after an even bit, on `cke`) and `D` (after an odd bit, on `ckeb`) in the same period. Each edge instant must fall between its data instant and the next one, so swapped edge instants are an error. The capture time of a position is the clock crossing that sampled its word, and `L` bounds the time from an instant to that crossing. A position is compared only if it lies after `--skip` and its instant inside the window from `--from-ps`. `sample_disagree` and `sample_checked` sum the edge and error outputs, and the data outputs, which only set the lag, are reported apart.

## Lane bench figures

`benches/lane.sh` runs `meas_lane` on the transistor lane with every group and prints these figures, besides the codes that the model found.

| figure | meaning |
|---|---|
| `errors`, `bits`, `latency` | errors group, after the preamble (`LANE_SKIP`) |
| `early`, `late`, `vote_imbalance` | votes group over the same bits |
| `energy_pj_bit` | energy group over the measured window |
| `eye_inner_mv`, `eye_pos_mv`, `eye_neg_mv` | eye group at the sampling instants |
| `sample_disagree`, `sample_checked`, `sample_edge_disagree`, `sample_err_disagree` | samples group at the same instants, 5 mV guard band |
| `eye_agree_pct`, `eye_model_mv` | model eye at the lane's codes and pattern against the lane's |
| `bits_sent` | bits of PRBS7 in the transient, preamble included (`LANE_BITS`) |
| `lane_cpu_s_per_bit` | CPU seconds (user and system) of the ngspice run of the lane deck, over `bits_sent` |
| `clock_offset_ps`, `clock_offset_edge_ps`, `clock_delay_*`, `clock_worst_*`, `model_delay_*`, `clock_model_gap_ps` | `meas_clocks` on the lane's slicer clocks, with the model's delays from the block tables of the same run |

The sampling instants are those at which the model samples at the same codes (`instant_ckd_ps` and the three others from `gopar_model --eval`), so the sample check and the eye test the transistors at the model's phases.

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

## meas_scurve

`meas_scurve` reads one static phase of the S-curve bench. Each slicer's decision is its output
`--guard-ps` before its clock's next rising crossing, because the slicer holds through precharge.
Data decisions follow the DFE (the +h1 slicer after a 1), starting from the first sample on which
both slicers of a slice agree after `--settle-ps`. The data and edge samples are merged by time, so
the names of the outputs cannot reorder them, and exactly one edge sample must fall between two data
samples.

| option | meaning |
|---|---|
| `--wave FILE --vth V --tck-ps T --guard-ps G` | waveform, half supply, bench clock's mid crossing, read-out guard |
| `--settle-ps S` | first clock edge read |
| `--from-ps F --samples N` | votes over N data samples from the first at or after F |
| `--signal P,N` | CTLE outputs |
| `--data-clocks A,B --plus A,B --minus A,B` | per slice, its clock and its +h1 and −h1 slicer outputs (votes only) |
| `--clocks A,B --slicers A,B` | clocks and outputs of the slicers against zero (the edge slicers) |
| `--points FILE` | reads `code early late transitions` rows instead and prints `crossing_code` |

Without the data options it measures the apertures alone. It prints `early`, `late`,
`transitions`, each clock's mean rising crossing after tck (`clock_NAME_ps`) and, for each slicer
against zero, the delay after its clock at which the sign of the
CTLE output explains the most decisions (`aperture_NAME_ps`, the middle of the delays that tie,
searched from −20 to 60 ps in 0.25 ps steps), the decisions it leaves unexplained
(`mismatches_NAME`) and the sampling instant they give (`instant_NAME_ps`). The zero crossing is
interpolated where the S-curve value (late − early) / transitions rises through zero, and the median
is taken where it does so more than once.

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

## meas_clocks

`meas_clocks` measures the delay from each rising edge of `ckd` to the next rising edge of `cke`,
and from `ckdb` to `ckeb`, at `--vth` for the data clock edges from `--from-ps` to `--to-ps`. The
nominal delay is half of `--ui-ps`. The model's delays are those of the data columns of
`--pi-table` between `--code-data` and `--code-edge`, since the model takes the edge clocks from
the data PI's rows 32 codes on.

| name | meaning |
|---|---|
| `clock_delay_ckd_cke_ps`, `clock_delay_ckdb_ckeb_ps` | mean delay over the window |
| `clock_worst_ckd_cke_ps`, `clock_worst_ckdb_ckeb_ps`, `clock_worst_*_at_ps` | the single delay farthest from nominal, and its data clock edge |
| `clock_edges_ckd_cke`, `clock_edges_ckdb_ckeb` | edge pairs measured |
| `clock_offset_ps` | largest \|mean − nominal\| of the two pairs |
| `clock_offset_edge_ps` | largest \|delay − nominal\| of a single edge |
| `model_delay_ckd_cke_ps`, `model_delay_ckdb_ckeb_ps`, `model_clock_offset_ps` | the same from the PI table, and its largest \|delay − nominal\| |
| `clock_model_gap_ps` | largest \|lane mean − model\| of the two pairs |

A clock whose successive edges lie more than a quarter period off one period apart, an edge clock
that rises again between the edges it pairs or has no edge within a period, fewer than two pairs,
and a code outside the table each fail with a non-zero exit.

## meas_lock

`meas_lock` scores the model bench's acquisition runs. Each line of `--runs FILE` is one run, as
`CHANNEL PPM SEED STATUS LOCK_US LOCKED_HELD RUN_US MARGIN_UI MARGIN_EARLY_UI MARGIN_LATE_UI`, with
`-` in all three margin fields when the run printed none. Lines starting with `#` are skipped.
Every short and long run of seeds 1 to `--seeds` at each offset of `--ppm` (a comma list) must be
there exactly once, with exactly one stretch run.

A run that never held LOCKED scores its whole run length as its lock time, so one failed seed
fails the row. Its margin scores 0 UI, and so does a run with a closed eye or no margin. The lock
figure of a channel is its worst run, and the long channel's margin is its run with the smallest
margin, both sides taken from that run.

| name | meaning |
|---|---|
| `lock_short_us`, `lock_long_us` | worst score over the channel's runs |
| `lock_short_held_runs`, `lock_long_held_runs` | runs that held LOCKED |
| `lock_short_runs`, `lock_long_runs` | runs scored |
| `margin_long_ui`, `margin_long_early_ui`, `margin_long_late_ui` | smallest long-channel margin and its two sides |
| `margin_18db_ui` | the stretch run's margin |

A garbled field, a wrong field count, a missing or repeated run, a status other than 0 or 1 (a
run that could not run), a status that disagrees with LOCKED_HELD and a lock time outside the run
each fail with a non-zero exit.

## meas_pushout

`meas_pushout --points FILE [--growth 0.10]` finds a flop's setup or hold from a sweep of its data
offset. Each line of FILE is one simulated case, `OFFSET_PS CLOCK_TO_Q_PS`, or `OFFSET_PS none` when
the flop did not take the new value, in any order. Lines starting with `#` are skipped. A larger
offset is the safe side: data earlier than the edge for setup, data changing later after the edge
for hold.

The settled clock-to-q is the one at the largest offset. Walking from there towards smaller
offsets, the push-out is the offset where clock-to-q first exceeds (1 + growth) times the settled
value, interpolated linearly between that case and the one before. A missed capture counts as an
infinite clock-to-q, so the push-out then lands on the last case that met the limit.

| name | meaning |
|---|---|
| `settled_ps` | clock-to-q at the safest offset |
| `pushout_ps` | setup or hold by push-out |

Fewer than three cases, a garbled line, an offset given twice, a missed capture at the safest
offset and a sweep that never crosses the limit each fail with a non-zero exit.

## meas_mismatch

`meas_mismatch` turns the device shifts of a mismatch bench into a timing allowance. Every device is
shifted alone through its `delvtrand` in a copy of the path, and each line gives its sigma and the
shift in volts. A line of `--delays FILE` (comma list) is `DEVICE SIGMA SHIFT NOMINAL_PS SHIFTED_PS`
for a delay along the path, which moves by (shifted − nominal) × sigma / shift for one sigma. A
line of `--flop FILE` is `DEVICE SIGMA SHIFT NEAR_NOMINAL NEAR_SHIFTED SAFE_NOMINAL SAFE_SHIFTED`,
the capture flop's clock-to-q at a data offset near its push-out and at a safe one. Its setup or
hold moves by

    (near change − (1 + growth) × safe change) / slope

because the push-out limit follows the safe clock-to-q. The slope is the clock-to-q gained per
picosecond of offset lost, from the two nominal cases in `--slope-points FILE` (two lines
`OFFSET_PS CLOCK_TO_Q_PS`). The contributions add in quadrature.

| name | meaning |
|---|---|
| `sigma_ps` | one sigma of the path's timing |
| `allowance_ps` | `--sigmas` (default 3) times that |
| `devices`, `largest_ps` | devices combined and the largest single contribution |
| `slope` | the push-out slope, with `--flop` |

A garbled or short line, an empty or absent file, a zero sigma or shift, a slope that does not
rise towards the smaller offset and a `--flop` without its slope each fail.

## Tests

`make -C meas test` builds the library, the tools and the test program, then runs the program. It prints one line for each check and ends with `N passed, M failed`, and it exits non-zero on any failure. The tools are tested through their command lines on a synthetic lane waveform written at run time into `build/test/meas`. Hand-written waveforms, good and garbled, are in `tests/cases/meas_*`.

Each function is tested against a known answer that a factor of 2, a swapped edge or a swapped sign would miss:

- PRBS7 and PRBS15 periods, the PRBS7 runs (one of 7 ones and one of 6 zeros per period), the recurrence of each polynomial and the seeded phase.
- Crossing times and interpolation on a hand-written file, plus rejection of a missing file, a short row, a non-numeric value, a repeated time and a file without its header.
- A PRBS7 stream at a known rotation with planted errors after and inside the skip, an inverted stream, and a tie.
- Sub-eyes of 60 and 140 mV with off-centre thresholds, in both orders, a closed sub-eye, and alignment at positive and negative lags.
- Votes of 3 early and 2 late, and the reverse, with an imbalance of 0.2 both ways, 1 when one-sided, and no votes rejected.
- Sample checks at lags 6 and 8 with one data, two edge and one error disagreement planted and one edge sample inside the guard band, a skip that leaves out the early planted edge, swapped error thresholds, swapped edge outputs and instants of the wrong slice all caught, and two equal lags, a latency bound that fits no lag and garbled streams rejected.
- A half-rate slicer stream with a 0.12 V post-cursor, in which rising transitions cross after the
  edge instant and falling ones before it: the votes equal the counts of each, in either order of
  the slicers, and change when the +h1 and −h1 slicers are swapped. Edge apertures of 8 and 14 ps
  are found, and a missing edge slicer, a doubled one and a window past the wave fail.
- An S-curve crossing at code 1.0 from sorted and unsorted points, the median of three crossings,
  and failures without a rising crossing, with votes that do not add up and with a code given twice.
- Energies from a known current, inside a window, with a voltage column and with the opposite sign.
- PI glitches of 3 and 1.5 ps planted after two changes, in both orders, a high time cut to 40 ps, a
  missing edge, and change files that are garbled, out of order or absent.
- `tx_pwl` levels and edge positions, inverted and seeded, and `meas_lane` errors, latency, votes, energy, eye and sample checks on synthetic lanes, with each garbled input failing.
- Clock delays of 31 and 32 ps against 31.25 ps, with one edge 0.5 ps early and one 0.9 ps late
  in both orders (the early one is the worst), the pair off on average and the pair with the
  farthest edge told apart in both orders, and the PI table's delay across the wrap and from the
  later code. Missing or extra clock edges, an unknown column, an empty window and a code outside
  the table fail, and so does `meas_clocks` on a missing or garbled wave or table.
- Lock scores over 32 runs with one that never held LOCKED (it scores its run length and no
  margin), unequal lock times and margins with the worst first and last, a closed eye and a missing
  margin scoring 0 UI, and garbled, missing, repeated and failed runs rejected, on
  `tests/cases/lock_runs*.txt` through `meas_lock` as well.
- Push-out of a setup sweep at 13.33 ps (10 %) and 9.29 ps (20 %) in sorted, reversed and
  shuffled order, a hold sweep through zero on unequal steps in both orders, a missed capture
  inside the sweep, and garbled, short, flat, repeated and absent sweeps rejected, through
  `meas_pushout` on `tests/cases/pushout_*.txt` as well.
- Mismatch contributions of 1 and −0.4 ps a sigma in both orders (1.077 ps combined), a flop shift
  that moves its safe clock-to-q as much as its push-out (no change) and one that moves the
  push-out by 1 ps on a slope of 0.5, and garbled, short, empty and absent tables, a falling slope
  and a flop without its slope rejected, through `meas_mismatch` on `tests/cases/mismatch_*.txt`.
- `meas_capture` hold slacks of 5, 3 and 2 ps against holds of 10, 2 and 3 ps, and −5 ps last with
  the holds reversed, and a short or garbled hold list rejected.
