# Link model

`gopar_model` runs the lane bit by bit around the Verilated `gopar_dig`. The channel and the CTLE
are reduced once per run to pulse responses, and the bit loop is a convolution of the sent bits
with them. The slicers decide on the convolved CTLE output at the instants that the PI codes in
force give, and the logic closes both loops on those decisions, starting cold with no training
pattern.

## Signal path

- The victim pulse is `pulse_response` of the channel's `victim` response times the CTLE table at
  the boost and gain in use (`ctle_bB.txt`, or `ctle_low_b3.txt` while the logic asserts
  `ctle_gain_low`), and each aggressor pulse uses `fext` the same way. The receiver end takes
  r_rx = 50 Ω·rfac and c_rx = 150 fF·cfac, and the transmitter end stays nominal.
- Pulses are sampled at 64 phases per UI and cut to the taps that hold 99.9 % of their energy.
  The loop interpolates linearly between adjacent phases.
- Bit 1 sends +0.8 V and bit 0 sends −0.8 V open-circuit differential, with 15 ps edges centred at
  t0 + n·62.5 ps. Before bit 0 every transmitter idles at logic 0. The victim is PRBS7 from 0x7f
  (PRBS31 from 0x2aaaaaaa with `--pattern prbs31`), and aggressors 1 and 2 are PRBS15 from 0x0001
  and 0x05a5, offset by 0.3 and 0.7 UI.
- The CTLE's input pair compresses the pad swing after long runs, so the victim is compressed
  before the CTLE. Its pad waveform x becomes L·tanh(x/L), with L fitted at each boost to the
  CTLE's dc transfer in `ctle_dc_bB.txt` or `ctle_dc_low_b3.txt` (pad against output differential
  over ±0.4 V). The lower gain is tabulated at boost 3 alone, and a run in which the logic selects
  it at another boost stops. The
  compressed waveform is convolved with the CTLE's response on the phase grid over the start and
  one PRBS7 period, and every later instant reads that table. PRBS31 does not repeat within a
  run, so each instant read is convolved from a moving window of compressed pad samples; a test
  holds the two ways equal on PRBS7. Each sample is the pad value at the middle of its phase
  step, which lies exactly halfway between two table phases. A pad pulse of at most 12 taps (the
  short channel's has 4) keeps the samples of each bit pattern once worked out, which gives the
  same values. Crosstalk at the pads is a few millivolts, so the aggressors stay linear.
- The CTLE table is interpolated in dB over log frequency and in unwrapped phase over linear
  frequency. Beyond the last row the gain keeps the last slope, held flat if that slope rises.

## Sampling and logic

Bench clock edge m rises at tck + m·125 ps·(1 + ppm·10⁻⁶). Each slicer clock samples its own
aperture after its PI table entry: `aperture_ckd_ps` from `slicers.txt` after `t_ckd` and `t_cke`
(the true output of cml2cmos) and `aperture_ckdb_ps` after `t_ckdb` and `t_ckeb` (its complement).
The even data instant is the first bench edge plus that sum for the data code that lies more than
half a period after the previous one. The odd data and both edge instants keep their offsets from
it. A table row pairs the data PI at its code with the edge PI 32 codes later, as the lane runs
them, so the edge instants are read from the row of `code_edge` − 32. A code that wraps from 127 to
0 therefore moves the instant by one code and never drops or repeats a sample.

Both ±h1 slicers decide, and the previous decision picks the +h1 slicer when it is 1. Error slicer
A (even bits) and B (odd bits) compare against their DAC codes plus any `--err-offsets`, and the
edge slicers compare against 0. The slicer offset from `slicers.txt` applies to every slicer.

Eight data, edge and error decisions make one 2 GHz cycle, with bit 0 the earliest. `clk2g` ticks
every 8 bits and `clk_core` every 32, rising with `clk2g`. Codes read at a core edge take effect
two core edges later, which stands for the retiming register beside each PI.

## Noise and jitter

Every figure from the model assumes the following.

| item | value |
|---|---|
| noise at the CTLE output | `noise_mv_rms` from `noise.txt`, else 1.0 mV rms, Gaussian, one draw per sampling instant |
| random jitter | 0.01 UI rms, Gaussian, one draw per sampling instant |
| deterministic jitter | the channel, the aggressors and the PI table only |

The noise draw is shared by the three slicers that sample at one data instant. The generators are
seeded from `--seed`, so a run repeats exactly.

## Running

```
gopar_model [acquire] --channel FILE --blocks DIR --rfac R --cfac C --ppm P --seed S --bits N
            --t0-ps T0 --tck-ps TC [--boost B] [--mode short|long] [--pattern prbs7|prbs31]
            [--err-offsets A,B] [--trace FILE] [--states FILE] [--apb FILE] [--bathtub FILE | --no-margin]
            [--tx-off | --tx-start-us T] [--stuck-us T] [--flip-bits N --flip-from-us T]
gopar_model eval --codes DATA,H1,ERR_A,ERR_B (same channel, block and timing options)
gopar_model scurve --codes DATA,H1,ERR_A,ERR_B --sweep FIRST,LAST,STEP --from-ps F --samples N (same options)
```

`--eval` works in place of the leading word. The mode defaults to long when the channel loses more
than 10 dB at 8 GHz. Acquisition writes the mode (`CTRL`), the PRBS checker's pattern
(`PRBS_CTRL`, PRBS31 for `--pattern prbs31`) and any `--boost` (both boost fields of `BOOST`,
with the gains as at reset) through the APB after reset release, and a refused write stops the
run. `eval` and `scurve` run with no logic, noise or jitter, take the edge code as DATA + 32 and
use the boost and gain that those writes leave in the logic. Any missing or garbled table or
option stops the run with a message and a non-zero exit.

Acquisition prints these figures as `name = value`.

| name | meaning |
|---|---|
| `lock_us` | time after reset release at which the sequencer entered LOCKED and from which it stayed there, with the PRBS checker locked and its error count still, to the end of the run, or the run length when that is not held |
| `locked_held` | 1 when that stretch lasts at least 5 µs, else 0 |
| `run_us` | run length after reset release (the last core edge) |
| `state`, `locked`, `prbs_locked`, `prbs_errors` | the logic's outputs at the end of the run |
| `code_data`, `code_edge` | circular mean over the last stretch in which the sequencer was LOCKED, rounded |
| `code_h1`, `code_err_a`, `code_err_b` | mean over the same stretch, rounded, signed |
| `boost`, `gain_low`, `mode_long`, `code_start` | CTLE boost and lower gain at the end, logic mode and the seeded start code |
| `freq_ppm` | receiver clock offset taken up by the frequency word over the same stretch |
| `bits_simulated`, `cpu_s` | bits run and CPU seconds, setup included |
| `noise_mv_rms`, `rj_ui_rms` | noise and jitter assumed |
| `eye_inner_mv` | inner eye over the last 20 %, noise-free at the codes in force, thresholds ±DAC(code_h1) |
| `bit_errors`, `bits_checked`, `bit_slips` | decisions against the sent bits over the last 20 % |

A run whose sequencer was never LOCKED takes its codes from the last 10 % of the run instead and
says so on stderr. At a frequency offset the data code keeps turning, so its mean only means
something at 0 ppm, which is how the lane bench runs.

The exit status tells a run that ran from one that could not.

| status | meaning |
|---|---|
| 0 | the run held LOCKED as above |
| 1 | the run ran to its end without holding LOCKED, and printed every figure |
| 2 | the run could not run (a garbled option, table or APB file, a refused write), and printed nothing to rely on |

`--trace FILE` writes one line per core cycle after reset release with the columns `time_us
code_data code_h1 freq_word state locked prbs_locked prbs_errors`. `--states FILE` writes
`time_us state` for the state after reset release and for each change. States use the logic's
encoding (0 RESET, 1 SIGNAL_DETECT, 2 ACQUIRE, 3 LOCKED, 4 FAIL_NOSIGNAL, 5 FAIL_NOLOCK).

`--apb FILE` takes lines `TIME_US write ADDR DATA` and `TIME_US read ADDR`, with ADDR and DATA in
hexadecimal and times that do not go back (`#` starts a comment). Each access starts at the first
core edge at or after its time, and accesses that fall together follow one another. A read prints
`apb_read TIME_US ADDR DATA PSLVERR` and a write `apb_write TIME_US ADDR DATA PSLVERR`, with TIME_US
as written in the file. No access starts before 0.02 µs, because the logic's core domain leaves
reset two core edges after its `clk2g` domain and a write before that is lost. The model reads
back each of its own writes, and a value that did not land stops the run. A run that ends with
an access not yet done fails.

Verilator starts every flop at 0 and would see no edge on a reset that starts low, so the model
runs `clk2g` for four cycles with reset released and then asserts it, before the run proper.

`eval` prints `eye_inner_mv`, `eye_pos_mv` and `eye_neg_mv` over the bits after a preamble of 127,
from the noise-free CTLE output at the fixed codes. Its stderr gives the main, pre and h1 cursors
at the even instant. It also prints `instant_ckd_ps`, `instant_ckdb_ps`, `instant_cke_ps` and
`instant_ckeb_ps`, the instants at which the model samples on each slicer clock at those codes, in
ps after a rising mid crossing of the bench clock ck0 and reduced to 0 to 125 ps. A bench that
measures the transistor lane at the model's phases should take its instants from these lines.

`scurve` gives the bang-bang detector's open-loop S-curve at static phases, with no logic, noise
or jitter and at 0 ppm. For each data code DATA + FIRST, DATA + FIRST + STEP, ... up to DATA + LAST
(edge code 32 later) it prints a line `scurve CODE EARLY LATE TRANSITIONS START_PS`, with the
Alexander votes over N data decisions from the first even instant at or after F. START_PS is that
instant, so a transistor bench can count the same bits.

## Training trace plot

`doc/plots/training_long_tt_200ppm.png` shows the data PI code, the h1 code and the sequencer
state over the first 4 µs of a blind acquisition on the long channel at tt, seed 1, +200 ppm,
PRBS31 (model). It was drawn from the tt block tables of a lane bench run. After `make build` and
`make plot-deps`, with `DIR` a folder of tt block tables (`bash benches/blocks.sh DIR` makes one),
these commands draw it again.

```
build/bin/gopar_model --channel channels/long.rlgc --blocks DIR --rfac 1 --cfac 1 --t0-ps 100 \
  --tck-ps 50 --ppm 200 --seed 1 --bits 736000 --pattern prbs31 --no-margin --trace build/training.txt
python3 model/trace_plot.py build/training.txt doc/plots/training_long_tt_200ppm.png --until-us 4 \
  --title "Blind acquisition, long channel, tt, seed 1, +200 ppm (model)"
```

## Stimuli

Acquisition can disturb the victim's transmitter to exercise the logic. Times are in µs after
reset release (the same origin as `lock_us` and the trace), and a transmitter event starts at the
first victim bit sent at or after its time. The aggressors always run. Each option is refused with
a message when its value is garbled, lies outside the run or clashes with another.

| option | victim |
|---|---|
| `--tx-off` | sends nothing for the whole run (0 V differential) |
| `--tx-start-us T` | silent (0 V) until T, then its pattern as it would have run from the start |
| `--stuck-us T` | a constant 1 from T |
| `--flip-bits N --flip-from-us T` | N sent bits inverted at the transmitter, 1000 bits apart, from T, and prints `bits_flipped = N` |

A victim that is disturbed is convolved at each instant read, whatever its pattern. Bits that do
not carry the pattern (silent or stuck) are left out of `bit_errors` and the eye, and a window
without both sub-eyes prints no `eye_inner_mv`.

When the logic changes `ctle_boost` or `ctle_gain_low` while running (after a write to `CTRL`,
`BOOST` or `OVR_BOOST`), the link is rebuilt at the new setting around the same sent bits and
takes effect from the next instant sampled. The setting before the model's own writes have
landed is not followed.
## Timing margin

Acquisition ends with a statistical bathtub at the codes and phases that the run itself reached.
It is built in `margin.cpp` as follows.

- The dither histogram holds every even and odd data instant of the last 20 % of core cycles,
  against the sent bit grid in PI codes. The odd instant is the even one plus the PI table's
  ckdb gap at the code in force. Its circular mean is the mean recovered phase, and the histogram
  is binned at 1/8 code around it. The instants come from the PI table, so its steps and its
  nonlinearity are in the histogram.
- The victim is the noise-free compressed CTLE output over one PRBS7 period of the eye window,
  sampled at the mean phase plus an offset, on a grid of 1/512 UI. A victim that does not repeat
  (PRBS31, or one with a stimulus) gives 2047 to 2110 bits of the eye window instead, ended where
  the last bit equals the bit before the first, because the first bit's threshold is chosen by the
  last one. That window is tabulated once on the phase grid, which reads the same as the stream.
- Each aggressor adds its FEXT cursors at that offset as independent ±0.8 V terms of equal
  probability. The aggressors are linear, so the crosstalk is an exact distribution.
- Bit k is decided against +DAC(`code_h1`) after a 1 and −DAC(`code_h1`) after a 0, plus the
  slicer offset, with Gaussian noise of `noise_mv_rms`. The previous decision is taken as right,
  so DFE error propagation is left out.
- The rate at each offset is the mean over the pattern. It is then averaged over the dither
  histogram and over Gaussian random jitter of 0.01 UI rms, cut at 9 sigma.
- Each side is the distance from the mean phase to the first crossing of 1e-12, interpolated in
  log rate. The margin is twice the smaller side. A rate of 1e-12 or more at the mean phase
  scores a margin and both sides of 0, and a side that never crosses within 0.5 UI is 0.5 UI.

The printed margin is the worse of two bathtubs in which both data thresholds move by +15 mV and
by −15 mV, the largest offset that a slicer meeting the specification's offset row may have.

| name | meaning |
|---|---|
| `margin_ui`, `margin_early_ui`, `margin_late_ui` | margin and both sides at the worse threshold shift |
| `margin_shift_mv` | that shift (+15 or −15) |
| `margin_nominal_ui` | margin at the nominal thresholds |
| `ber_estimate` | estimated error rate at the mean phase with the nominal thresholds, 1e-300 at the least |
| `margin_bits` | bits in the window (127 for PRBS7) |
| `dither_codes_pp` | span of the dither histogram, even and odd instants together |

The rate is an estimate that holds only for the noise and jitter in the table under Noise and
jitter, with the crosstalk of two random aggressors. The bit loop checks the last 20 % of the run
(80,000 bits in a run of 400,000), so it can show no rate below about one in that count. Nothing
below what was simulated is proven. At 25 mV of noise, where the loop counts about 500 errors,
the estimate was within 1 % of the count in the model test below, whose count alone has a
spread of about 5 %.

A window that holds bits where the victim sends no pattern (silent or stuck) gives no margin
lines, and `--bathtub` then fails. `--no-margin` leaves the margin out, which saves about 30 CPU s
on a PRBS31 run of the short channel.

`--bathtub FILE` writes the bathtub and the histogram, one row each.

| row | columns |
|---|---|
| `bathtub` | offset from the mean phase (UI), log10 rate at nominal, +15 mV and −15 mV thresholds |
| `dither` | data instant from the mean phase (codes), fraction of the instants |

The plot in `doc/plots/bathtub_long_tt.png` comes from `model/bathtub_plot.py`. After
`make plot-deps` and `make build`, `make -C model bathtub-plot BLOCKS=DIR` makes it again from a
folder of tt block tables (such as the lane bench's own at tt). It is one PRBS31 acquisition on the
long channel at +200 ppm, seed 1, as the model bench runs them, and the committed plot was drawn
on the lane bench's tt tables of a run of `.ci/run` (margin 0.118 UI at +15 mV, 0.316 UI at the
nominal thresholds, model).

The margin tests check the noise-only rate of ±0.2 V levels against its closed form with and
without a threshold shift, crosstalk of ±30 mV, both sides of an ideal eye under a two-point
dither and random jitter, and ramps whose crossings move with a +15 and −15 mV shift (the worse
picked in both orders). A closed eye scores 0, and an empty, non-numeric or unnormalised
histogram, a bad pattern bit, zero noise and a bathtub with a non-numeric rate, out-of-order
offsets or no mean phase each fail. The estimate on the long channel at 25 mV of noise is held
within 20 % of the errors counted, the bathtub file is read back, and an unwritable file or
`--bathtub` under `eval` fails.

## Tests

`make -C model test` runs the checks below on the cases in `tests/cases/model_*`.

- A channel that is a pure delay with a flat CTLE returns every sent bit at the right cursor, and
  transitions cross zero at the bit boundary.
- PI wraps, odd and edge offsets, CTLE boost and roll-off read back from the tables. The four
  clock instants at codes 10 and 24 (one wrapping past the period) are checked against the table,
  and `eval` prints them.
- `eval` over a lossless 100 Ω pair with a flat CTLE of 0.5 gives the known ±200 mV levels, so
  320 mV at h1 code 10 and 400 mV at code 0, and a closed eye half a UI away.
- The same `eval` in short mode takes the lower gain of 0.25 and gives half that eye. On the short
  channel acquisition ends at the lower gain, and an override to boost 2 at the normal gain at 1 µs
  rebuilds the link and ends there. An override to boost 2 at the lower gain stops the run.
- Acquisition on the long channel at 0 ppm from seeds 1 and 2 reaches the same phase within ±4
  codes with an open eye. Codes 64 apart count as the same phase, since they swap the even and odd
  slices.
- Error-slicer offsets of +15 and −15 mV still hold LOCKED from within 40 µs.
- `scurve` over the lossless pair votes only early 4 and 8 codes before code 24, where the edge
  instants sit on the crossings, and only late 4 and 8 codes after it. It refuses a frequency offset
  and a backward sweep.
- A tanh of 0.5 V returns 0.2685 V at 0.3 V. The dc fit finds levels of 0.45 V and 0.9 V with
  an offset, the compressed path at a level of 1 kV matches the linear victim pulse within
  0.5 mV, and `eval` with a level of 0.4 V gives 0.4·tanh(p/0.4) of the pad level p.
- Each stimulus option is refused when garbled, out of the run or in conflict, with exit status 2.
- On the short channel at +200 ppm, seven bits flipped from 5 µs after the PRBS7 count was cleared
  through `PRBS_CTRL` at 4 µs count exactly seven checker errors, with the sequencer LOCKED. The
  last error falls 4.6 µs before the end, so the run exits 1 with `locked_held = 0`. The APB
  accesses of that run answer in order, with `pslverr` on a write to `STATUS`.
- A silent victim (`--tx-off`) visits only RESET, SIGNAL_DETECT and FAIL_NOSIGNAL and scores its
  run length.
- An APB line without data, with an address that is not hexadecimal, past the run, out of time
  order or with an unknown access is refused.
- A garbled DAC line, a PI table short of a row, a slicer table without its offset or with a single
  aperture, a noise value with a unit, a short CTLE row, a dc transfer that folds back, carries a
  unit or spans less than ±0.3 V, a missing lower-gain table and an unknown option each fail.

The stand-in tables in `tests/cases/model_blocks` come from `model/standin_blocks.py`: a CTLE with
poles at 12 and 25 GHz and a zero placed for the boost at 8 GHz, a linear 4 mV DAC, a linear PI
with 35 ps of delay and 1 ps of duty error, a linear CTLE dc transfer, and apertures of 6.0 ps
(ckd) and 7.5 ps (ckdb). The lower-gain tables are boost 3 at half the gain.
`tests/cases/model_blocks_flat` has a flat CTLE of 0.5, and 0.25 at the lower gain.
