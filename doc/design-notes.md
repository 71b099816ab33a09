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
- **The offset bench read decisions before they had resolved.** Its clock fell 62.5 ps after
  rising, and it read each decision 58 ps after the clock crossed half supply at ss, so a sample
  within about a millivolt of its flip point was caught by the next precharge half set. A rerun
  on 80 seeds outside its own set at tt and ss showed it, and 9 of its own 40 offsets at ss were
  off by more than 1 mV. The clock now rises once and stays high, and a decision counts only when
  it is full swing at 170 ps and unchanged at 200 ps. At ss the latch gains a decade every 13 ps
  near its flip point (scratch deck with inputs of 10 mV down to 1 µV, transistors), so a sample
  still undecided at 170 ps lies within about 1 µV of its flip point and its bracket closes there.
- **The offset bench set the input common mode by hand.** vdd − 0.175·rfac gives 0.464 V at ss,
  where the CTLE gives 0.478 V. The bench now solves the bias cell, termination, CTLE and
  threshold DAC at the corner first, and takes the inputs from the CTLE output and the
  references from the DAC at code 0.
- **Forty seeds drew low.** The standard error of a sigma from 40 samples is about 11 %, or
  1.4 mV on the 3σ figure. A linear fit of offset on the device shifts, applied to 2000 draws of
  the bench's generator, gave 13.0 mV at tt against 12.1 mV from seeds 1 to 40. The bench now
  fits each device's slope from its own runs and takes the spread of the fit exactly. A first
  fit with ±1σ runs and a quadratic term missed the held-out seeds by 2.3 mV rms at ss
  (`benches/slicer_mc.sh` at ss), because the 0.25 mV search step entered every curvature, and
  the nominal run's share of it added up over 25 devices. The fit is now linear with ±3σ runs,
  and its mean comes from the nominal run and the mean residual on the held-out seeds. It misses
  seeds 1 to 40 by 0.10 to 0.14 mV rms and gives 13.3 mV at tt, 12.5 mV at ss and 13.9 mV at ff,
  where the 40 seeds alone give 12.4, 11.7 and 12.5 mV (`signoff sim … slicer_mc`, 91 samples and
  5 to 7 CPU minutes a corner, transistors).
- **The resolve bench loaded the slicer with a stand-in inverter.** It now drives a dfe_mux input
  and, in a second copy, a rank-1 flop on the opposite edge clock, each over the lane's 5 µm of
  wire. The resolve time at ss moved from 43.4 to 43.5 ps (`signoff sim … slicer --corner ss`).

- **The model sampled 3.3 ps later than the slicers.** The block table took one aperture from a
  50 mV step into a slicer clocked by a bench inverter, 11.45 ps at tt and 17.90 ps at ss. In one
  static phase of the S-curve bench at the tt lock code of that table (108, 11 ns, 128 data
  samples, transistors) the edge slicers' decisions are explained by the CTLE output 8.1 ps (cke)
  and 7.75 ps (ckeb) after their clocks cross half supply, and the phase voted 51 early and 13 late
  where the model gave 31 and 33. The clocks themselves crossed within 0.7 ps of the PI table.
  Inputs of ±175 mV or 65 ps ramps moved the old bench's result only between 11.0 and 12.5 ps, so
  the cause is the clock edge: cml2cmos drives the lane's clock load with a 20 to 80 % rise of
  13.7 ps, and the slicer's tail conducts earlier on a slow edge. `benches/slicer_aperture.sh` now
  clocks the slicers through the data PI and cml2cmos with the lane's clock load on ckd and ckdb,
  sweeps a ±150 mV ramp's zero crossing past each clock in trial periods, and gives one aperture
  per cml2cmos output (cke and ckeb ride on the same outputs of the edge path). At tt it gives
  8.13 ps (ckd) and 7.88 ps (ckdb), within 0.13 ps of the lane's, and `benches/blocks.sh` takes
  213 s of CPU in all.
- **The aperture fit stopped at ss on one trial.** The first ss run of the new bench found 8.38 ps
  (ckd) and 7.63 ps (ckdb), each with one fine trial that a single aperture left unexplained, and
  stopped (`make scurve CORNER=ss`). The rising and falling crossings of one clock flip within one
  0.5 ps trial step of each other. The bench now accepts one unexplained trial per direction and
  prints the count beside the apertures.
- **The aperture bench finds no operating point at ff.** It contains the PI, and like the PI table
  it fails gmin and source stepping with trouble at `nb_pi` (`benches/blocks.sh` at ff, 25 s of
  CPU), so `make scurve CORNER=ff` stops at the block tables until the PI's ff operating point is
  fixed. Like the PI bench, it now solves its operating point without the clock loads (their
  flops have none that ngspice finds at −20 °C) and starts the transient from it, with the loads
  settling from zero in the four settling periods. KLU then refused initial conditions on nodes
  that only voltage sources drive ("the needed element doesn't exist in the matrix"), so those
  nodes are left out of the initial conditions. The apertures at tt came out unchanged (8.125 and
  7.875 ps), and at ff they are 5.875 and 5.625 ps (`benches/slicer_aperture.sh`, transistors).
- **The aperture bench started its trials before the clocks had settled.** From rest the clocks'
  phase settles with the AC coupling of cml2cmos, with a time constant of about 1.5 periods. At ss
  ckd stood 0.6 ps short of its final phase after the four settling periods and within 0.02 ps
  after eight (the bench's fine deck at ss rerun with its waveform kept, transistors), so the first
  trials saw another clock than the last. The bench now settles for eight periods.
- **At ss the aperture fit stopped on undecided trials.** With eight settling periods the ss run
  still stopped: its coarse trials put both apertures near 5.8 ps, and the fine trials, 2.5 ps
  either side of that, found the best fit on the edge of the search range. Read against the
  input, the slicer on ckd decides every trial that crosses up to 7.2 ps after its clock as the
  input says, while the five trials from 7.7 to 9.5 ps read 0, 1, 0, 1, 0 for rising inputs and
  1, 0, 1, 0, 1 for falling ones. Those trials stand within about 8 mV of zero at the aperture on
  the bench's 6 mV/ps ramps, and at ss the slicer has not decided them when it precharges 62 ps
  after its clock (45 ps after it, none of them had reached the output), so the output settles
  either way. The coarse trial
  at 7.8 ps fell in that band and pulled the coarse result a whole step early. The fine trials
  now span 4 ps either side of the coarse result, and `meas_scurve` prints, beside the count of
  trials that the best aperture leaves unexplained, how far the worst of them stood from zero at
  the fitted instant (`unexplained_max_mv_*`). The bench fails when that exceeds 8 mV, in place of
  its earlier limit of one unexplained trial per direction, which the undecided band breaks by
  chance wherever the trials fall. At ss the fine run then gives 8.25 ps (ckd) and 8.63 ps (ckdb)
  with 4 and 3 unexplained trials, the worst 5.4 and 6.3 mV from zero (`meas_scurve` on the fine
  deck of `benches/slicer_aperture.sh` at ss). The undecided band is the slicer's own: cml2cmos
  drives its clock with the same 20.4 ps rise and 15.3 ps fall under either bench clock (clocks
  deck at ss, transistors).
- **The slicer remembered its last decision and the input during precharge.** The band above was
  not undecided. We held the input of the aperture bench's circuit at fixed levels (scratch deck,
  ss, wl 1 and 2, transistors): a previous level of ±60 mV at one ckd instant, ±60 mV at the ckdb
  instant after it, then a test level from −12 to +12 mV in 2 mV steps, each level still from
  26 ps before its instant. When the ckdb level matched the previous one, the ckd slicer's
  threshold stayed within ±1.4 mV of zero. When it was opposite, every test level was decided
  the way of the ckdb level, a shift of more than 10.8 mV at both loads. The internal nodes show
  why. The 4-fin precharge devices brought xs and xr only to 0.50 to 0.60 V (vdd 0.665 V) by the
  clock edge, and they stood 56 mV apart there, set by the slicer's last decision and by the input
  during precharge, which the input pairs pass on through the floating tail. The precharge of xs
  and xr is now 8 fins, and a 4-fin PMOS joins them while the clock is low. In the same deck every
  threshold then lies within ±1.4 mV, at both loads, while the equalising device alone left 3.2 to
  5.1 mV.

  | slicer figure | before | after | run |
  |---|---|---|---|
  | resolve time, 20 mV, at ss | 43.5 ps | 47.4 ps | `signoff sim … slicer --corner ss` |
  | clock load at ss | 2.16 fF | 2.70 fF | same |
  | power at ss | 56.4 µW | 61.1 µW | same |
  | offset, \|mean\| + 3σ, at ss | 12.5 mV | 12.3 mV | `signoff sim … slicer_mc --corner ss`, 93 samples |
  | aperture ckd, ckdb at tt, wl 1 | 8.13, 7.88 ps | 9.375, 9.375 ps | `benches/slicer_aperture.sh` |
  | aperture ckd, ckdb at ss, wl 1 | 8.5, 8.625 ps | 13.625, 13.875 ps | same |
  | aperture ckd, ckdb at ss, wl 2 | 9.5, 10.0 ps | 15.625, 15.625 ps | same |
  | aperture ckd, ckdb at ff, wl 1 | 5.875, 5.625 ps | 6.625, 6.5 ps | same |
  | worst unexplained fine trial at ss, wl 1 and 2 | 6.4, 8.65 mV | none | same |

  The apertures moved later, most at ss, because the slicer no longer answers in part to the
  input before its clock edge. Every aperture run now leaves no fine trial unexplained except one
  at ff, 0.63 mV from zero.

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
  is only 4.4 mV, so the model's eye stays at 555 mV. The short mode now resets to boost 3 and the
  sequencer treats a pinned error code as a failure, but the range is still short (below).
- **The model's eye was a quarter larger than the transistors' after the CTLE gained its lvt
  pair.** At the same codes the model gave 131.7 mV against 104.2 mV at tt (26.4 %) and
  153.4 mV against 119.4 mV at ss (28.5 %) (`benches/lane.sh` at tt and ss on the present design,
  320 bits sent and 264 checked in the lane, 193 compared in `gopar_model eval`). Sample by sample
  at the model's instants, the lane's level was 0.875 of the model's at tt and 0.890 at ss, and
  less at the outer levels (0.83 at −147 mV at tt) than at the inner ones. The eye was set by a
  few samples, the worst being the zero after the run of seven ones, which the lane put at
  −40.0 mV against the model's −53.8 mV at tt. A static tanh on the CTLE output could shrink the
  outer levels but barely moved that sample (an offline fit on an earlier tt lane moved the eye
  from 115.3 mV to 114.5 mV against the lane's 96.6 mV), since it sits near zero. The cause is the
  input pair. After a long run the pads swing by about ±0.3 V, where the pair compresses, so the
  step out of the run is smaller than a linear CTLE makes it, and its boosted edge lands short.
  Compressing the pad waveform ahead of the CTLE table, L·tanh(x/L), reproduced that sample
  (−31.9 mV against −32.2 mV with L = 0.4 V, offline on the earlier tt lane).
  `benches/frontend_table.sh` now also writes the CTLE's dc transfer at each boost (pads at
  ±0.4 V, one dc sweep of four boosts, under 4 CPU s a corner), and the model fits L to it
  (529.8 mV at tt and 643.5 mV at ss at boost 3) and convolves the compressed victim with the
  CTLE's response. At the same lanes and codes the model's eye is now 113.8 mV at tt (9.2 %) and
  140.6 mV at ss (17.8 %), the worst zero −44.9 mV at tt, and the sample ratio 0.913 at tt and
  0.920 at ss (model, `gopar_model
  eval` on the lanes' block tables with the dc transfers added from `benches/frontend_table.sh`
  at each corner). Acquisition on the ss tables costs 0.88 CPU s for 400,000 bits against 0.84 s
  before.
- **What is left of the gap is slicer kickback and a little gain.** Over the whole waveform the
  lane's level is 0.978 of the model's at tt and 0.954 at ss, but within 5 ps of each data
  instant it falls to about 0.91 at both corners, with a smaller dip at the edge instants (same
  runs). The data slicers pull the CTLE output towards zero while they decide, and the model has
  no kickback. The dc fit also gives a higher L than the earlier tt lane implies (0.53 V against
  about 0.4 V), so the ss agreement of 17.8 % has little margin. Both are open.
- **The long channel meets the margin row at every corner, and the stretch channel does not.**
  The statistical bathtub (model, `gopar_model` on the long channel with both aggressors and the
  lane bench's block tables at tt, ss and ff, seed 1, 400,000 bits each with 80,000 checked, noise
  of 0.488, 0.556 and 0.427 mV rms from the corners' tables and 0.01 UI rms of random jitter
  assumed) gives these margins at the worse of the ±15 mV threshold shifts.

  | corner | ppm | margin (UI) | early, late (UI) | shift | nominal (UI) | dither (codes p-p) |
  |---|---|---|---|---|---|---|
  | tt | 0 | 0.385 | 0.193, 0.263 | −15 mV | 0.516 | 3.25 |
  | tt | +200 | 0.358 | 0.179, 0.240 | −15 mV | 0.488 | 6.5 |
  | tt | −200 | 0.403 | 0.202, 0.233 | −15 mV | 0.505 | 6.125 |
  | ss | 0 | 0.439 | 0.247, 0.219 | +15 mV | 0.523 | 3.25 |
  | ss | +200 | 0.420 | 0.215, 0.210 | +15 mV | 0.504 | 6.5 |
  | ss | −200 | 0.433 | 0.216, 0.243 | −15 mV | 0.523 | 5.625 |
  | ff | 0 | 0.359 | 0.180, 0.253 | −15 mV | 0.510 | 2.375 |
  | ff | +200 | 0.272 | 0.136, 0.203 | −15 mV | 0.422 | 9.5 |
  | ff | −200 | 0.270 | 0.135, 0.209 | −15 mV | 0.419 | 9.25 |

  Every run estimates a rate at the mean phase below 1e-300, so `ber_estimate` prints its floor,
  and none of the 80,000 bits checked failed. The stretch channel at tt (0 ppm, same settings)
  gives 0.058 UI (early 0.029 UI, late 0.133 UI at −15 mV) against the stretch row's 0.1 UI, with
  0.311 UI at the nominal thresholds and an estimated rate of 1.4e-188. Its inner eye is 50.4 mV,
  so a 15 mV shift leaves the threshold near one corner of the eye, where the early side is
  short. The vertical opening limits this row, and it stays unmet.
- **At ±200 ppm the PI's nonlinearity widens the dither past its budget.** A frequency offset
  turns the codes through the whole PI table, so the data instant against the bit grid follows
  the table's nonlinearity as far as the CDR does not correct it. Every ±200 ppm run above spans
  5.6 to 9.5 codes p-p against 4 in the budget. The ff table departs 5.8 codes peak to peak from a
  straight line (3.99 at tt and 3.05 at ss, from the same tables), and there the dither reached
  9.5 codes p-p at +200 ppm and 9.25 at −200 ppm (model, same runs). These ff
  runs also print `lock_us = -1`, because the instant leaves the ±4 codes of the lock check, and
  runs of 720,000 bits gave 9.4 and 9.25 codes and the same result. The margin still holds
  0.27 UI. The fix belongs to the PI (a more linear table at ff) or to the lock check, and it is
  open.
- **Verilator never reset the registers.** The first model run on the one-clock logic read
  `BOOST` as 0 and `SD_TIMEOUT` as 0, and the sequencer fell from SIGNAL_DETECT to FAIL_NOSIGNAL
  one core cycle after entering it, every 38 ns for the whole run (model, long channel at tt,
  +200 ppm). Verilator starts every flop at 0, so a reset that is low from time zero has no
  falling edge, and the asynchronous reset branches never ran while the core clock stood still
  in reset. The model now runs `clk2g` for four cycles with reset released and then asserts it.
  The registers then read their reset values (`BOOST` 0x303, `SD_TIMEOUT` 0x800).
- **Lock is now counted from LOCKED, and the short channel never holds it.** The model bench
  runs seeds 1 to 8 at +200 and −200 ppm on both channels with PRBS31 for 46 µs each. On the long
  channel every one of the 16 runs held LOCKED, with the checker locked and its count still, for at
  least 5 µs to the end, and the worst lock was 2.76 µs at tt, ss and ff (model, `signoff sim …
  model`, 24.3 million bits a corner, noise of 0.488, 0.556 and 0.427 mV rms and 0.01 UI rms of
  random jitter assumed). Most runs lock at 1.22, 1.73, 2.24 or 2.75 µs, the ends of the
  sequencer's 256-cycle windows. On the short channel no run held it, so each scored its 46.0 µs
  and the row fails. The first bench runs, on the logic before it refused a pinned error code,
  had every short run held within 2.76 µs, with the code of the higher level sitting at 63 (see
  the boost entry below). The ff runs at ±200 ppm that the earlier check on the data instant
  refused (above) now hold LOCKED like the rest.
- **PRBS31 misses the margin row that PRBS7 met.** The same bench takes the margin of each long
  run over 2047 bits of its own PRBS31 instead of one PRBS7 period. The worst of the 16 long runs
  gives 0.113 UI at tt (early 0.057, late 0.183 UI), 0.167 UI at ss (0.083, 0.185 UI) and 0 at ff,
  each at the +15 mV threshold shift, where the PRBS7 runs above gave 0.358, 0.420 and 0.270 UI.
  At nominal thresholds a PRBS31 run keeps 0.31 to 0.34 UI at tt and about 0.25 UI at ff (model,
  seed 1). The long runs of PRBS31 compress the pads harder and add ISI that PRBS7 never sends,
  so the inner eye falls from 96 to 72 mV at tt and to 54 mV at ff, and a 15 mV shift then cuts
  the early side. At ff, with 8.75 to 9.5 codes p-p of dither, no long run keeps more than
  0.015 UI and five of the −200 ppm runs score 0. The stretch run scores 0 at every corner
  (inner eye 1.7 mV at tt and 14 mV at ss), and at ff its checker still counts errors, so it
  never holds LOCKED. With the short mode's lower gain (below) the short channel holds LOCKED in
  all 16 runs at tt, with the worst lock at 2.78 µs, and the long channel's margin is 0.108 UI
  (early 0.054, late 0.183 UI; model bench at tt on its own tables, `signoff sim … model`).
- **Two attempts to move the lock point later did not bring `margin_long` to 0.2 UI.** The
  bathtub's early side is the short one at every corner, so the sample sits early in the eye that
  the ±15 mV shift leaves. Both attempts kept the data and edge codes 32 apart and were run on
  the tables of the short-mode runs (long channel, seed 1, PRBS31, 736,000 bits, model).
  - A late bias in the CDR filter: both paths took a steady push of 4/16 of a vote a cycle, so
    that the loop settles where late votes outnumber early ones. The majority vote over 32 bits
    is steep enough that the code did not move at 0 ppm (112 as before), and at +200 ppm the
    loop never held LOCKED at tt or ff. Taken back.
  - A pattern-filtered detector: `bbpd` counts only transitions that end a run of at least two
    equal bits, which cross later than isolated ones. The margin rose from 0.121 to 0.144 and
    0.154 UI at tt (+200 and −200 ppm), to 0.206 and 0.213 UI at ss and to 0.050 and 0.062 UI
    at ff. With runs of at least three, tt gave 0.178 and 0.190 UI, ss 0.235 UI and ff 0.019
    and 0.033 UI, because the dither grows as the detector sees fewer transitions (the
    transition count for the sequencer's density test then had to come from every transition).
    Neither meets the row at ff, where the PRBS31 inner eye of 57 mV leaves about 13 mV a side
    under a 15 mV shift, and both move the transistor lane's lock point away from where its own
    votes balance, which the `lane_vote_balance` row holds. It is not adopted. `margin_long`
    stays pending at its best figure, 0.108 UI at tt, 0.167 UI at ss and 0 at ff as built, and
    the eye at ff is what limits it.
- **The short channel's margin cost five times its bit loop.** Its 2047-bit bathtub took about 25
  of the 31 CPU s of a short run at tt, against about 2 s on the long channel. No row reads it, so
  the bench passes `--no-margin` for the short runs, and a corner's 33 runs now cost 230 to 260
  CPU s after the block tables.

- **The core domain came out of reset unreset in Verilator.** The first build with one clock
  in held the divider and every core flop in one reset synchronised on `clk2g`. Verilator starts
  every flop at zero, so the asynchronous reset never saw an edge, and with the divided clock
  stopped in reset the core flops never saw a clock edge either. The registers came up at zero
  (boost 0, error codes 0) and the sequencer never left RESET (model, long channel at tt, seed 1,
  400,000 bits: 11,910 errors in 80,000 bits checked). The core domain now releases its own reset
  on the second edge of the running core clock, so its flops are reset by clock edges in any
  simulator, and the release is timed on `clk_core`.
- **One clock in.** We divide `clk2g` by four in the logic rather than run everything on `clk2g`
  with a one-in-four enable, because the loops (32-bit popcounts, 20-bit accumulators) then
  get a 2 ns period without multicycle exceptions, and the APB needs a clock of its own. The
  word registers load on the `clk2g` edge at which `clk_core` falls, so the core logic samples
  each word two `clk2g` cycles after it changes and two before the next change, whatever the
  divider's clock-to-output delay. The Icarus bench and a Verilated harness (`tests/rtl`) both
  check that every word holds four consecutive bytes and follows the last with none lost.
- **The PRBS31 checker must pass the legal run of 31 ones.** The checker counts each whole 32
  bits of a run of equal bits as one error, locked or not, so a stuck input counts without ever
  locking the checker. The Icarus bench feeds PRBS31 through its all-ones state and counts no
  error, and counts exactly one for a run of 32 across two words.
- **Boost 3 does not bring the short channel inside the error DAC.** On this CTLE the boost is
  set by source degeneration, so boost 3 has the lowest DC gain, and we made it the short mode's
  reset. The mean error codes of an acquisition looked safe (model, short channel, seed 1, 0 ppm,
  400,000 bits, block tables of the last CI run, means over the last 10 % of the run):

  | boost | tt | ss | ff |
  |---|---|---|---|
  | 0 | 60, 59 (469 mV) | 59, 58 (445 mV) | 62, 62 (438 mV) |
  | 1 | 60, 60 (413 mV) | 54, 54 (424 mV) | 63, 62 (417 mV) |
  | 2 | 54, 53 (368 mV) | 53, 54 (430 mV) | 57, 56 (372 mV) |
  | 3 | 47, 50 (325 mV) | 49, 51 (288 mV) | 51, 50 (327 mV) |

  Those are means over the role swaps of the two error slicers, which hide that one of them sits
  at 63 half the time. A trace of the tt run at boost 3 with the new logic shows one error code at
  63 and the other at 35 from 3 µs on, and h1 running to −28 LSB. The model's cursors at the lock
  phase are 273 mV (main) and −72 mV (h1) at tt, 242 and −52 mV at ss, 242 and −57 mV at ff
  (`gopar_model eval` at data code 110, h1 code 0, boost 3), so dLev is about 68 LSB and the
  level after a transition about 86 LSB, against a full scale of 63 LSB (252 mV). Once the code
  of the higher level pins, its slicer reads above on every sample and the LMS drives h1 away.
  The sequencer now leaves LOCKED for FAIL_NOLOCK when an error code reaches full scale in a
  window, as it refuses LOCKED in ACQUIRE, so the short channel retries and never holds LOCKED
  (model, seed 1, 400,000 bits, tt, ss and ff at 0 and ±200 ppm). The short mode needs a larger
  DAC step or a lower CTLE gain, which is analog work, and the row stays pending.
- **Acquisition with the sequencer (model).** Seed 1, 400,000 bits, block tables of the last CI
  run, `--t0-ps 100 --tck-ps 50`. Codes are the data PI, h1 and the two error codes, and LOCKED
  is the time from reset release to the last entry into LOCKED.

  | channel | corner | codes at 0 ppm | eye at 0 ppm | LOCKED at 0, +200, −200 ppm |
  |---|---|---|---|---|
  | long | tt | 111, 2, 28, 28 | 99.9 mV | 1.22, 2.25, 2.76 µs |
  | long | ss | 95, 3, 25, 25 | 111.9 mV | 1.22, 2.25, 2.25 µs |
  | long | ff | 2, 3, 28, 29 | 79.5 mV | 1.22, 2.25, 1.73 µs |
  | short | tt | 109, −5, 50, 50 | 302.4 mV | FAIL_NOLOCK (pinned error code) |
  | short | ss | 92, −5, 48, 50 | 332.9 mV | FAIL_NOLOCK (pinned error code) |
  | short | ff | 127, −5, 50, 51 | 251.3 mV | FAIL_NOLOCK (pinned error code) |

  The long channel made no bit errors in the 80,000 bits checked at any of these points. Its
  own lock judge (data instant within ±4 codes, h1 within ±2 LSB) gives −1 at ff at ±200 ppm
  although the sequencer holds LOCKED from 2.25 and 1.73 µs, and the logic before this change
  gives −1 there too (same runs on the previous commit's model).
- **The short channel fails three cases of the logic bench.** Lock at +200 and −200 ppm and the
  flipped-bit case all run on the short channel, where an error code pins at 63 and the
  sequencer leaves LOCKED for FAIL_NOLOCK within a window (logic bench, `signoff sim` at tt on
  commit 7dc9438, model on the bench's own tt tables). The +200 ppm run changes state 55 times in
  46 µs and ends in a LOCKED stretch of 0.67 µs, and the flipped-bit run counts 560 errors for 50
  flipped bits because the count runs on through each new acquisition. Before the sequencer
  ended LOCKED on a pinned code, the same cases passed (LOCKED from 2.25 µs, 50 of 50 flips
  counted, logic of commit 0de7484). They stay in as misses until the short mode's range is
  mended.
- **Stuck data does not end LOCKED.** A constant 1 from 41 µs kept the sequencer LOCKED for the
  last 7 µs of the run, with the PRBS checker unlocked and 3555 errors counted (logic bench on
  the short channel at −200 ppm with the logic of commit 0de7484, and 3556 errors on the long
  channel with the present logic, model). A constant input gives the h1 loop's error slicer a
  reading on every bit, and dLev follows the held level, so about half of them land above the
  threshold and the loss-of-signal test never fires. The model also holds a stuck level for
  ever, because its pulse response drops the droop of the coupling capacitors. LOCKED now also
  falls back to SIGNAL_DETECT at the end of a 256-cycle window with fewer transitions than one
  in eight bits (the floor that acquisition already used). With a constant 1 from 20 µs on the
  long channel at −200 ppm the sequencer left LOCKED at 20.69 µs and then cycled through
  SIGNAL_DETECT and FAIL_NOSIGNAL (model, tt tables of the last CI run, seed 1, PRBS31,
  720,000 bits), and `tests/rtl/sequencer_tb.sv` holds the exit.
- **The model's closing bathtub made the logic bench cost 12 CPU minutes.** A first run of the
  eleven cases, all on PRBS31 and run outside signoff on the bench's own tt tables, took 533 CPU s
  in the model and 184 s in the block tables. The closed eye took 192 s and the five cases on the
  short channel that never settle 53 to 67 s each, against 5 to 8 s for a run that locks. The
  bathtub's dither histogram spans the whole PI table when the CDR never settles, and the
  PRBS31 window holds 2047 bits. The bench now passes `--no-margin`, since it judges no margin,
  and the eleven runs take 57 CPU s.

- **The counts over a word could not close the core period.** The bang-bang detector, the h1
  loop, the sequencer and the PRBS checker each counted a 32-bit word straight from the
  deserialiser's `clk2g` word registers, with a chain of 32 additions. An earlier flow run missed
  setup by about 1.3 ns on the checker's error count (2.49 ns of count and sum against the 1 ns
  that the crossing had without a multicycle path). The three words now pass one `clk_core`
  register rank ahead of every block that reads them, and `popcount` is a tree of five levels.
  With that, the synthesised netlist (Yosys through the stock flow, slow Liberty corner, ideal
  clocks, before placement) keeps 360 ps on its worst core path, the CDR filter's phase
  accumulator, and 364 ps on the checker's count. The extra core cycle lies inside the Verilated
  logic, so the model's own retiming latency (`core_latency`, the PI side) is unchanged. After it
  the Icarus tests and the reset test pass, the logic bench passes all 11 cases, and `make model
  CORNER=tt CHANNEL=long PPM=200 SEED=1` locks at 2.246 µs with a margin of 0.353 UI and 6.875
  codes p-p of dither (model, PRBS7, 720,000 bits, 144,000 checked with none wrong, noise of
  0.484 mV rms and 0.01 UI rms of random jitter assumed).

## S-curve

`make scurve CORNER=c` (`benches/scurve.sh`) makes the blocks' tables and runs blind acquisition at
0 ppm as the lane bench does, then takes the bang-bang detector's open-loop S-curve from the model
and from the transistor front end (`netlists/rx_front.sp` with the retimer as the clocks' load, the
long channel with both aggressors, one ngspice run per static phase, 96 data samples from
2.55 ns). Both count the votes of the same bits. The agreement is judged on the zero crossings of
the fine sweeps, 2 codes apart around the model's crossing. `benches/scurve_plot.py` draws
`doc/plots/scurve_CORNER.png` from the run.

| figure | tt | ss | ff |
|---|---|---|---|
| lock code from acquisition (model) | 111 | 95 | 2 |
| S-curve zero crossing, model | 110.94 | 94.38 | 2.07 |
| S-curve zero crossing, transistors | 110.55 | 93.57 | 1.22 |
| difference | −0.39 codes | −0.80 codes | −0.85 codes |
| crossing with h1 at 0 against h1 trained, on one sweep (model) | 0.00 codes | 0.00 codes | 0.00 codes |
| edge apertures at the crossing, cke / ckeb (transistors) | 8.25 / 8.00 ps | 10.00 / 8.75 ps | 5.63 / 5.38 ps |
| apertures in the table, ckd / ckdb | 8.00 / 8.00 ps | 8.50 / 8.63 ps | 5.88 / 5.63 ps |
| widest model eye against the lock code (model) | +6 codes, 112.0 mVppd (100.4 at the lock code) | +4 codes, 116.1 mVppd (114.4) | +4 codes, 95.0 mVppd (83.1) |
| phases run, CPU per phase | 15, at most 286 s | 5, 203 to 301 s | 5, 227 to 391 s |

The tt figures come from `make scurve CORNER=tt`, and the ss and ff figures from
`SCURVE_COARSE=0 SCURVE_SPAN=4 make scurve CORNER=ss` and `CORNER=ff`, all from the schematic at
the tree of the `.ci/run` above, with the trapezoid bench clocks, the PIs held at their codes and
the aperture bench's eight settling periods; the three ran side by side on 8 cores, so their CPU
per phase is high. With the clipped-sine clocks since taken back, the crossings had been 110.69
against 110.15 at tt, 93.38 against 92.62 at ss and 1.54 against 1.08 at ff. The ss edge
aperture of cke at the crossing (10.00 ps, 1.25 ps from ckeb's) comes from the 51 transitions of
one phase; its cause was not looked into. Each phase
carries 96 data samples (51 transitions), so the S-curves prove nothing about rare events.

- **The first tt sweep was cut short.** The first tt run lost its measures to a tool folder that
  was not exported to the parallel phases, and with the machine loaded each phase took about
  17 minutes. The phases that ran were measured afterwards with the same `meas_scurve` command.
  The tt run above is whole, with every coarse and fine phase.
- **The ss and ff sweeps are the short ones.** They run fine phases over ±4 codes only
  (`SCURVE_SPAN=4`, no coarse phases) to fit the machine's time.
- **A rerun counted the phases of the run before.** `make scurve` summed the CPU of every phase
  folder in its run folder, including those that an earlier run with another lock code had left
  there (the ff rerun printed 10 runs for its 5). The crossings were not affected, since they are
  read from this run's phases by name. The script now clears old phases and eyes first.
- **The h1 loop does not move the lock point.** The edge slicers compare against zero, and with h1
  at 0 the data decisions next to the crossings stay right on the long channel, so the model's
  S-curve crosses at the same code with h1 at 0 and at its trained value, at tt, ss and ff. The
  model's inner eye is widest 6 codes after the lock code at tt and 4 codes after it at ss and ff,
  where it is 12 mV wider than at the lock code at tt and ff (model, runs above): the bang-bang
  detector locks on the raw crossings, before the best of the eye. This is open.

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
- **The top boost missed 7 dB at ss and ff.** Boost 3 gave 7.00 dB at tt, 5.85 dB at ss and
  6.58 dB at ff (`scripts/ngrun CORNER benches/ctle_ac.sp`, transistors). At ss the tails sat at
  0.153 V against a vdssat of 0.138 V, and their 1.56 mS from each source node shunted the 285 Ω
  of Rs/2, while the pair's gm was lowest (7.5 mS against 10.1 mS at tt). At ff the zero moves up
  with rfac·cfac, so 8 GHz lay well below the peak near 14 GHz. We tried, with the same bench at
  tt, ss and ff (boost 3 first, then the DC gain at boost 0):
  - an lvt input pair, which lifts the source nodes to 0.21 V at ss and halves the tails'
    conductance: 7.20, 6.71 and 6.63 dB, but the DC gain at boost 0 fell by 0.5 to 0.8 dB to
    1.41, 0.00 and 2.09 dB, because the raised source nodes leave the rvt switches less gate
    drive;
  - Cs from 150 to 190 fF as well: 7.86, 7.15 and 7.51 dB;
  - lvt switches as well: the DC gain at boost 0 came back to 1.77, 0.29 and 2.52 dB, against
    2.02, 0.82 and 2.64 dB at the start;
  - Rs 505 Ω with Cs 170 fF, branch a at 220 Ω with twice the switch, branch b at 140 Ω, and
    branch c at 12 Ω with a 56-finger switch to restore the DC gain at boost 0. This is kept.

  | figure | tt before | tt after | ss before | ss after | ff before | ff after |
  |---|---|---|---|---|---|---|
  | peaking at 8 GHz, boost 0 to 3 (dB) | 0.01, 2.29, 4.69, 7.00 | −0.16, 2.32, 4.73, 7.70 | 0.13, 2.34, 4.26, 5.85 | −0.07, 2.50, 4.63, 7.06 | −0.13, 1.73, 4.06, 6.58 | −0.23, 1.77, 4.13, 7.26 |
  | DC gain at boost 0 (dB) | 2.02 | 2.38 | 0.82 | 0.83 | 2.64 | 3.18 |
  | −3 dB bandwidth at boost 0 (GHz) | 40.3 | 36.4 | 39.2 | 37.2 | 38.7 | 34.4 |
  | gain at 8 GHz, boost 3 (dB) | 1.64 | 1.76 | 1.02 | 0.81 | 1.18 | 1.55 |
  | output common mode (V) | 0.526 | 0.520 | 0.478 | 0.465 | 0.583 | 0.578 |
  | CTLE power (mW) | 1.39 | 1.44 | 1.24 | 1.32 | 1.50 | 1.55 |

  tt and ff now land 0.6 and 0.2 dB above ss, because gm falls at the hot corner and the
  degeneration does not follow it. The gain at 8 GHz on boost 3 at ss fell by 0.21 dB, from the
  lvt pair's higher output conductance. The slicer resolve bench already sets its inputs at
  0.464 V at ss, so the lower common mode keeps its 43.5 ps.
- **The model's eye moved away from the transistors' with the new CTLE.** In the tt lane run on the
  new CTLE (`signoff sim … lane --corner tt`, 178 bits compared) the lane still made no error and
  its inner eye at the CTLE output grew from 97.3 to 105.0 mVppd, but the model's eye at the same
  codes grew from 115.6 to 132.1 mVppd, so the two now differ by 25.8 % against 18.9 % before
  (limit 20 %). At ss the inner eye grew from 99.9 to 118.5 mVppd and the model's from 124.8 to
  151.1 mVppd, 27.5 % apart against 24.9 %, and the lane still made 10 errors in 178 bits (the
  same bench at ss). The model takes the CTLE from its small-signal AC response, and the larger boost
  widens its eye more than the transistors'. This is open. Part of it is compression in the lvt
  pair, whose drain-source voltage is about 70 mV lower than the rvt pair's. A 300 mV step at the
  pads (boost 3 at tt, scratch step deck with 30 fF loads, transistors) peaks 10.1 % below its
  small-signal gain on the new CTLE and 6.9 % below on the old one, while a 10 mV step peaks at
  1.10 on both. A large-signal check of the CTLE against its table in the model is the next step.
- **The threshold DAC's common mode moved off the CTLE's.** With the lvt pair the CTLE output
  fell by 6 mV at tt and the DAC sat 12 mV above it (`benches/thr_dac_dc.sp`). Its common-mode
  sources went from 15 to 18 fins, and the DAC now sits +4.2 to +4.6 mV from the CTLE over codes
  at tt, −0.8 to +0.2 mV at ss and −0.4 to −0.1 mV at ff. The DAC step and range hardly move
  (4.01 mV and ±252 mV at tt, 4.62 mV and ±291 mV at ss, `benches/frontend_table.sh`).
- **The short channel's level overran the error DAC at every boost.** The boost only lowers the
  DC gain of this CTLE, while the short channel's main cursor is set by the gain above the zero,
  which all four boosts share. At the short channel's lock phase the main cursor and h1 were
  275.9 and −73.0 mV at tt, 276.6 and −57.9 mV at ss, and 245.8 and −64.8 mV at ff (model,
  `gopar_model eval --mode short --boost 3` at the lock codes of the runs below). With DAC steps
  of 4.01, 4.62 and 3.53 mV that puts dLev + |h1| at 87, 72 and 88 codes against a full scale of
  63. In every acquisition on the short channel an error code reached 63 and LOCKED was never held
  (model, seed 1, 720,000 bits of PRBS7, tt, ss and ff at 0, +200 and −200 ppm, block tables of
  the cell before this change).
- **A lower CTLE gain for short mode.** We put a switched differential shunt across the CTLE
  outputs, a 60 Ω resistor from each output to a pmos switch, driven by a new pin `lg`. It
  carries no common-mode current, so the output common mode and the slicers' headroom stay as
  they were. An nmos switch would see only 0.18 V of gate drive at the 0.52 V output common mode,
  so a pmos takes its place. Lowering the tail current instead would have moved the output common
  mode away from the threshold DAC's. We sized the shunt on a scratch AC deck built like
  `benches/ctle_ac.sp` (transistors, tt, boost 3), reading the gain at 8 GHz against the normal
  gain and the largest change of the normal response to 10 GHz with the switch off:

  | switch | resistors | gain at 8 GHz | change with the switch off |
  |---|---|---|---|
  | pmos_lvt, 40 fins | 2 × 100 Ω | 0.60 | 0.041 dB |
  | pmos_slvt, 40 fins | 2 × 100 Ω | 0.57 | 0.041 dB |
  | pmos_lvt, 80 fins | 2 × 60 Ω | 0.44 | 0.076 dB |
  | pmos_slvt, 64 fins | 2 × 60 Ω | 0.45 | 0.062 dB |

  The last is kept. Its switch measures 131 Ω at tt, 214 Ω at ss and 89 Ω at ff (scratch
  operating point at each corner's output common mode, transistors), so the ratio of the gains
  follows the corner. `benches/ctle_ac.sp` gives the following (transistors).

  | figure | tt | ss | ff |
  |---|---|---|---|
  | peaking at 8 GHz, boost 0 to 3, normal gain (dB) | −0.20, 2.28, 4.69, 7.66 | −0.12, 2.45, 4.58, 7.02 | −0.27, 1.73, 4.09, 7.23 |
  | the same before the shunt (dB) | −0.16, 2.32, 4.73, 7.70 | −0.07, 2.50, 4.63, 7.06 | −0.23, 1.77, 4.13, 7.26 |
  | peaking at 8 GHz, boost 0 to 3, lower gain (dB) | 0.12, 2.71, 5.19, 8.23 | 0.19, 2.91, 5.12, 7.64 | 0.05, 2.13, 4.55, 7.73 |
  | DC gain at boost 3, normal and lower gain (dB) | −5.94, −13.37 | −6.25, −12.66 | −5.71, −13.76 |
  | −3 dB bandwidth at boost 0, normal gain, before and after (GHz) | 36.4, 34.1 | 37.2, 34.6 | 34.4, 32.4 |
  | output common mode at both gains (V) | 0.520 | 0.465 | 0.578 |

  The normal-gain tables of `benches/frontend_table.sh` moved by at most 0.062 dB and 1.0° to
  10 GHz at tt at every boost (0.067 dB at ss, 0.055 dB at ff), from the switch's off-state
  capacitance. The lower gain is 0.435, 0.494 and 0.403 of the normal at 4 GHz on boost 3 at tt,
  ss and ff (the same tables). The peaking at the lower gain is 0.5 to 0.6 dB higher, because the
  shunt also moves the output pole up.
- **The lower gain's dc transfer at boost 0 is no tanh at ff.** At boost 0 the lightly
  degenerated pair steers fully and the shunted load clips hard, so the tanh fit left 3.7 mV rms
  (3.0 % of the peak) against the model's 2 %, and the model refused the block folder at ff. The
  other lower-gain transfers fit within 1.3 % (a scratch refit of the same tables). Short mode uses boost 3, so the lower gain is now
  tabulated and loaded at boost 3 alone (`ctle_low_b3.txt`, `ctle_dc_low_b3.txt`), and a run in
  which the logic selects it at another boost stops.
- **The short channel holds LOCKED at the lower gain (model).** The same cursors at the lower gain
  are 119.3 and −34.2 mV at tt, 136.2 and −32.7 mV at ss, and 97.7 and −26.8 mV at ff, so
  dLev + |h1| sits at 38, 37 and 35 codes. Acquisition runs, seed 1, 720,000 bits of PRBS7 with
  0.01 UI rms of random jitter and the front end's noise at boost 2 and normal gain (which the
  lower gain only reduces), block tables of this cell at each corner. The largest error code is
  read through `CODES_DAC` every 0.25 µs from 5 µs on. The margin is the model's bathtub at an
  estimated 1e-12.

  | channel | corner | ppm | largest error code | final codes (data, h1, A, B) | inner eye | end state, LOCKED held | lock | margin |
  |---|---|---|---|---|---|---|---|---|
  | short, before | tt | 0, +200, −200 | 63, 63, 63 | 0 ppm: 110, −3, 48, 48 | 286.9 mV at 0 ppm, closed at ±200 ppm | never held | none | 0.56 UI at 0 ppm, 0 at ±200 ppm |
  | short, before | ss | 0, +200, −200 | 63, 63, 63 | 0 ppm: 91, −4, 47, 48 | 324.9 mV at 0 ppm, closed at ±200 ppm | never held | none | 0.41 UI at 0 ppm, 0 at ±200 ppm |
  | short, before | ff | 0, +200, −200 | 63, 63, 63 | 0 ppm: 1, −3, 49, 50 | 264.6 mV at 0 ppm, closed at ±200 ppm | never held | none | 0.07 UI at 0 ppm, 0 at ±200 ppm |
  | short, after | tt | 0, +200, −200 | 37, 37, 37 | 0 ppm: 107, −9, 28, 28 | 181.4, 185.0, 184.5 mV | LOCKED, held | 1.23, 2.25, 2.76 µs | 0.64, 0.64, 0.64 UI |
  | short, after | ss | 0, +200, −200 | 36, 36, 36 | 0 ppm: 88, −7, 28, 28 | 210.9, 211.2, 211.3 mV | LOCKED, held | 1.23, 1.74, 2.25 µs | 0.64, 0.61, 0.60 UI |
  | short, after | ff | 0, +200, −200 | 35, 35, 35 | 0 ppm: 124, −8, 26, 27 | 159.4, 150.5, 150.2 mV | LOCKED, held | 1.23, 2.76, 1.74 µs | 0.70, 0.60, 0.61 UI |

  The error codes at the end are means over the role swaps. The runs after the change made no bit
  error in the 144,000 bits checked each. Seeds 2 to 8 were not run.
- **The long channel barely moves.** Long channel, seed 1, 0 ppm, the same runs.

  | corner | codes before (data, h1, A, B) | codes after | inner eye before, after | margin before, after |
  |---|---|---|---|---|
  | tt | 111, 2, 28, 28 | 112, 2, 28, 28 | 95.9, 98.4 mV | 0.386, 0.387 UI |
  | ss | 95, 3, 25, 25 | 95, 3, 25, 25 | 111.9, 110.5 mV | 0.442, 0.440 UI |
  | ff | 2, 3, 28, 28 | 2, 3, 28, 28 | 79.5, 78.4 mV | 0.360, 0.354 UI |

  The data code at tt is a circular mean over the LOCKED stretch, which moved from 111.29 to
  111.57 codes with the 1° of added phase and now rounds the other way. The model of this change
  on the old block tables gives the old tt figures exactly, so the model itself does not move
  the long channel.
- **Boost 3 followed the corner, because gm did and the degeneration did not.** With the tail
  mirrored from the bench's fixed 25 µA and Rs a resistor, gm·Rs of the input pair ran from 3.3
  (ss_rc_low) to 7.3 (ff_rc_high), and boost 3 from 5.6 to 9.1 dB over the corners and crossings
  (third crossed run). Boost 0 read −0.1 to −0.4 dB from the output pole. The window we hold the
  CTLE to is boost 3 within 7 to 8.5 dB and boost 0 within 0 ± 0.5 dB at tt, ss, ff and the four
  crossings. We tried three ways, each on a scratch AC deck built like `benches/ctle_ac.sp`
  (transistors, the cells of 8568176 plus the change named, seven corners):
  1. *A constant-gm tail.* A beta multiplier (lvt pair of 3 and 6 or 12 fins at the input pair's
     current density, its resistor carrying rfac like Rs, a 1:1 lvt pmos mirror, a resistor and
     two-device start-up) fed an rvt diode that the tails mirror. Boost 3 read 5.1 to 9.1 dB
     (K = 2, 2 kΩ, CTLE current 1.4 to 2.8 mA) and 5.2 to 8.9 dB (K = 4, 4 kΩ). The reference
     does not hold its own gm·R: 0.36 to 0.66 for K = 2, between the velocity-saturated 0.5 and
     the weak-inversion ln 2, and moved by DIBL as its second device's Vds follows the supply. The
     deeper cause is the pair. At 8.7 µA a fin its gm goes as about I^0.33 (1.25 to 2.09 mA gave
     gm·Rs 4.3 to 5.1 at tt), so current buys little gm. With the tail forced by an ideal current
     in the scratch deck, boost 3 at ss_rc_low peaks at 5.74 dB at 1.66 mA and falls above it as
     the tail leaves saturation (45 mV of margin at 2.36 mA), while ff_rc_high gives 8.96 dB
     already at 1.31 mA. No tail current puts both in the window.
  2. *A sparser pair.* 240 fins with Rs 350 Ω and Cs 170 or 340 fF, and 480 fins with Rs 250 Ω
     and Cs 480 fF, so that gm follows current better (about I^0.45 and I^0.6). With an ideal tail
     current, ss_rc_low still peaks at 6.80 dB (240 fins, 340 fF) and 6.73 dB (480 fins), and
     ff_hot_low at 6.87 dB, where the pair's Vds margin falls to 10 to 30 mV as the current rises,
     while ff_rc_high passes 8.5 dB at about 1 mA. The beta multiplier on the 240-fin pair gave 4.9 to
     7.8 dB. The current that the hot corners need costs the headroom that they lack.
  3. *A degeneration that follows gm (kept).* Most of the string is now an always-on slvt device
     (gate at vdd, 16 fins, 420 Ω at tt, 550 Ω at ss and 335 Ω at ff), whose resistance rises where
     mobility and overdrive fall, as the pair's gm does, and does not carry rfac. The tail, its
     bias and the current stay as they were. The share was set on the same scratch deck at the
     bench's 25 µA, with the dc transfer of each boost fitted by the model's tanh (the model
     refuses a departure over 2 % of the peak; the middle rows were fitted at tt, ss, ff,
     ss_rc_low and ff_rc_high, the others at all seven):

     | degeneration string | boost 3 over 7 corners (dB) | worst tanh departure, boost 3 |
     |---|---|---|
     | 505 Ω resistor (before) | 5.60 to 9.12 | 0.63 % (ff_rc_high) |
     | 255 Ω with an lvt device of 32 fins | 6.81 to 8.20 | 2.94 % (ff) |
     | 100 Ω with an lvt device of 20 fins | 7.05 to 7.78 | 1.95 % (ff) |
     | an rvt device of 24 fins alone | 7.07 to 7.69 | 12.1 % (ff) |
     | 100 Ω with an slvt device of 16 fins | 7.11 to 7.90 | 1.55 % (ff_rc_high) |
     | 55 Ω, an slvt device of 16 fins, 55 Ω (kept) | 7.24 to 8.06 | 1.12 % (ff_rc_high) |

     A device between the two source nodes sees the signal across it and bends the transfer. The
     slvt device keeps about 0.3 V of overdrive, and the resistor split about it keeps the string
     symmetric, which cut the worst departure from 1.55 to 1.12 % at the same boost. gm times the
     string now stays within 4.96 to 5.75 over the seven corners.
- **Boost 0 is lifted to 0 dB.** Branch c went from 12 to 30 Ω a side, which leaves enough
  degeneration behind Cs at boost 0 to offset the output pole at 8 GHz. Boost 0 reads −0.13 to
  +0.15 dB, and its DC gain at tt fell from 2.39 to 1.83 dB (scratch deck, tt).
- **The lower gain added up to 1 dB of boost 3.** The shunt also raises the output pole, so boost
  3 at the lower gain read 7.75 to 8.71 dB with the new string, above 8.5 dB at tt, ss_cold and
  ff_rc_high. 150 fF across each 60 Ω shunt resistor lowers the shunt's impedance toward 8 GHz
  and takes the excess back (7.45 to 8.13 dB). With the switch off the capacitors sit inside the
  shunt, and the normal response moves by under 0.01 dB at tt. The lower gain at 4 GHz on boost 3
  is now 0.43, 0.49 and 0.40 of the normal at tt, ss and ff (0.44, 0.50 and 0.41 before).
- **The CTLE now holds its windows at every corner and crossing.** `CROSSED_JOBS=1
  CROSSED_BENCHES=ctle bash scripts/crossed.sh` at 020e671 (the CTLE's part of `make crossed`,
  which now runs `benches/ctle_ac.sp` at tt, ss and ff as well as the crossings; transistors):

  | figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
  |---|---|---|---|---|---|---|---|
  | boost 0 to 3, normal gain (dB) | 0.01, 2.34, 4.84, 7.95 | 0.15, 2.63, 4.96, 7.74 | −0.13, 1.74, 4.10, 7.24 | 0.12, 2.73, 5.17, 8.06 | −0.05, 1.89, 4.31, 7.51 | 0.08, 2.07, 4.49, 7.64 | −0.13, 2.45, 4.89, 7.74 |
  | boost 0 to 3, lower gain (dB) | −0.05, 2.38, 4.95, 8.12 | 0.04, 2.65, 5.07, 7.93 | −0.09, 1.84, 4.26, 7.45 | −0.04, 2.67, 5.19, 8.13 | −0.02, 2.00, 4.50, 7.77 | 0.08, 2.14, 4.60, 7.80 | −0.27, 2.47, 5.01, 7.96 |
  | −3 dB bandwidth, boost 0 (GHz) | 38.8 | 38.6 | 37.3 | 37.8 | 41.1 | 49.0 | 30.7 |
  | CTLE current (mA) | 2.06 | 1.99 | 2.11 | 1.98 | 2.09 | 1.99 | 2.11 |
  | bias cell current (µA) | 56.5 | 55.0 | 59.4 | 52.3 | 59.6 | 57.0 | 57.2 |
  | tail Vds over vdssat (mV) | 153 | 74 | 222 | 93 | 148 | 77 | 220 |
  | input pair Vds over vdssat (mV) | 112 | 80 | 140 | 117 | 93 | 130 | 86 |

  The fix costs no energy and no headroom, because no branch was added and the tail current and
  the operating point are those of the cell before it (the CTLE draws 1.44 mW at tt either way,
  and the margins above are those of the old cell). The tightest margins stay the tail's at ss
  and ss_rc_low, 74 and 77 mV. The bias cell's current includes the vtt divider and the DAC
  reference. The swing at ff still follows the load resistors, since the tail current does not
  carry 1/rfac.
- **Short mode still keeps its level inside the error DAC.** `make model CHANNEL=short PPM=200
  SEED=3 CORNER=c BLOCK_JOBS=1` at 020e671 (model, block tables simulated from the cells in the
  same run, 720,000 bits of PRBS7, 144,000 checked, 0.01 UI rms RJ assumed):

  | corner | final codes (data, h1, error A, error B) | lock | states | bit errors | inner eye | margin |
  |---|---|---|---|---|---|---|
  | tt | 76, −8, 26, 26 | 2.78 µs, held | no FAIL state | 0 | 168.8 mV | 0.60 UI |
  | ss | 97, −7, 27, 27 | 1.76 µs, held | no FAIL state | 0 | 192.3 mV | 0.56 UI |
  | ff | 80, −7, 25, 25 | 2.27 µs, held | no FAIL state | 0 | 143.3 mV | 0.59 UI |

  The error codes sit near 26 against the full scale of 63, as in the seed-1 runs above (28 at tt).
- **The lane's eye grew at tt and ss, and its energy did not move.** `BLOCK_JOBS=1 MODEL_JOBS=1
  signoff sim signoff/gopar.toml lane --corner c` (schematic lane, the codes found blind on the
  model at 0 ppm, 200 bits of PRBS7 sent), at 020e671 for tt, bf9ee1d for ss and 43837d2 for ff,
  which hold the same circuit:

  | figure | tt before | tt after | ss before | ss after | ff before | ff after |
  |---|---|---|---|---|---|---|
  | errors, bits compared | 0, 144 | 0, 144 | 0, 136 | 0, 136 | 0, 144 | 0, 144 |
  | inner eye at the CTLE output | 107.4 mVppd | 117.0 mVppd | 112.0 mVppd | 118.8 mVppd | 89.8 mVppd | 86.9 mVppd |
  | model eye, agreement | 108.4 mVppd, 0.81 % | 105.7 mVppd, 9.66 % | 130.6 mVppd, 16.64 % | 133.1 mVppd, 11.99 % | 85.0 mVppd, 5.43 % | 74.3 mVppd, 14.55 % |
  | energy | 0.307 pJ/bit | 0.307 pJ/bit | 0.268 pJ/bit | 0.269 pJ/bit | 0.347 pJ/bit | 0.348 pJ/bit |
  | codes found (data, h1, error A, error B) | 110, 2, 28, 28 | 109, 2, 28, 28 | 88, 3, 25, 25 | 87, 2, 25, 25 | 1, 3, 28, 28 | 1, 2, 28, 28 |
  | error and edge samples that disagree | 0 | 0 of 216 | 0 of 213 | 2 of 221 | 0 | 0 of 223 |

  The figures before come from the README: the inner eyes from the wire-load runs at wl 1, the
  model eyes, agreements and tt energy from the run of `.ci/run` at 45c0716, and the ff energy
  from the wire-load run. The ss figures before come from the same command on a copy of 8568176
  made here (its model eye 130.64 mVppd). The ff eye stays where the load resistors put it,
  because this change leaves the tail current fixed. The model's ff eye fell by 10.7 mV, more
  than the lane's 2.9 mV, because the tanh level of the boost 3 transfer at ff fell from 0.53 to
  0.43 V with the device in the degeneration (scratch dc fit above), so the model compresses the
  long channel's larger levels more. The agreement at ff stays inside 20 %.
- **The model bench still locks everywhere, and its margin moves with the corners' eyes.**
  `BLOCK_JOBS=2 MODEL_JOBS=2 signoff sim signoff/gopar.toml model --corner c` at 1f5075c (model,
  block tables from the cells in the same run, 16 runs a channel at ±200 ppm, PRBS31, 0.01 UI rms
  RJ assumed, margin at the worse of ±15 mV):

  | figure | tt | ss | ff |
  |---|---|---|---|
  | lock_short, worst of 16 (all held) | 2.78 µs | 2.78 µs | 2.78 µs |
  | lock_long, worst of 16 (all held) | 2.76 µs | 2.76 µs | 2.76 µs |
  | margin_long, before (run of `.ci/run` at 45c0716) | 0.107 UI | 0.161 UI | 0 |
  | margin_long, after | 0.095 UI | 0.284 UI | 0 |

  margin_long now meets 0.2 UI at ss, while tt loses 0.012 UI and ff stays at 0, where the eye
  still limits it. The row stays on `signoff/pending` for tt and ff.
- **Two error samples at ss now disagree with the model's threshold.** The lane at ss decides 1 on
  two even error samples whose CTLE level lies 5.82 and 6.00 mV under the threshold of error DAC
  code 25 (115.78 mV), just outside the 5 mV that `lane_samples_agree` leaves out, so the row
  reads 2 against 0. A scratch build of `meas_lane` that prints every error sample shows the
  pattern. Samples 5.6 to 6.6 mV under the threshold on a rising edge decide 0, and the two on a
  falling edge (−0.58 and −0.22 mV/ps) decide 1, so the error slicer acts as if it sampled earlier
  than the model's data instant or about 6 mV lower. On the copy of 8568176 the nearest even error
  sample lay 5.37 mV under the threshold and the row read 0. The CTLE's sharper response at ss
  (boost 3 7.74 against 7.0 dB) puts samples into that band. The model's error-slicer instant and
  threshold belong to the slices, which this change leaves alone, so the row goes on
  `signoff/pending` with these figures. tt reads 0 of 216.
- **The error-slicer disagreement is not the CTLE alone, nor the instant.** On the merged tree
  (rank-1 flops with the mux in the master, the odd retimer latches and the CTLE above), `make
  wireload` read 2 of 215 at ss with wl 1, 0 of 213 at ss with wl 2, 1 of 221 at tt with wl 2 and
  0 elsewhere (schematic). The rank-1 change on its own already read 1 of 215 at ss with wl 1.
  Printing every error sample of the ss run with a scratch build of `meas_lane` and reading the
  CTLE output at the model's instant moved by −3 to +3 ps, the even sample that disagrees
  (6.61 mV under the threshold, read as 1) keeps within 0.7 mV of that level over the whole span,
  so no error in the sampling instant explains it, while an even sample 6.67 mV under read 0. The
  one that read 1 followed an error decision of 1, the other a 0, which points at a memory in the
  threshold, for example the slicers' kickback on the 1 pF error DAC outputs, which the model
  does not carry. A lane at ss with the PI table taken after an 8-period hold in place of 2 (which
  removes the 1 ps error of the model's data-to-edge delay) still read 1 of 217. The cause is not
  found, so `lane_samples_agree` is on `signoff/pending` with these figures.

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
- **The PI bench found no operating point at ff.** Gmin stepping, source stepping and the
  transient operating point all failed at −20 °C, and ngspice named `iref`, which only carried the
  NaN that spread from elsewhere. The bias cell, both PIs and cml2cmos solve alone at ff (iref at
  0.383 V). The clock loads do not. Two slvt flops on one clock held at 0 V fail on their own,
  while one solves, and a single flop fails at 4 of 14 clock levels from 0 to 0.7 V at −20 °C,
  at 1 of 14 at −16 °C and at none from −15 °C up (scratch operating-point decks, ff models).
  Holding the loads' clocks at a rail with sources, or every flop latch node, slicer output and
  cml2cmos latch node with `.ic`, did not help. The bench now solves the operating point without
  the clock loads and starts the transient from it with `uic`, as the lane does. The loads come up
  from zero within the six settling periods. The sweep then has no backward step at any corner,
  with a largest step of 1.44 ps at tt, 2.01 ps at ss and 1.57 ps at ff and the duty within 48.3
  to 50.9 % (`benches/pi.sh` at each corner, transistors). The ss figure is the one recorded
  before. At tt the earlier bench, which still solves its operating point there, gives 1.50 ps on
  the same cells, and every step but one agrees within 0.01 ps. The one that moves is the wrap
  from 127 to 0, because code 0 is the first window and still carries about 0.05 ps of the loads'
  start. More settling periods would remove it and have not been run.
- **Clipped-sine bench clocks were tried and taken back.** To rid the lane of the clocks'
  breakpoints (see the lane bench), every bench that drives ck0 to ck270 took an 8 GHz sine
  clipped by tanh with the trapezoid's swing and mid-level slope, first in one behavioural source
  per phase, then as its first three odd harmonics in three sine sources in series (within
  0.8 mV), with the PI bench's source resistors at 50 Ω as in the lane. cml2cmos drove its clocks
  with the same 20.4 ps rise and 15.3 ps fall under both shapes (clocks deck of the aperture bench
  at ss), and the PI sweep kept no backward step, with a largest step of 1.28 ps at tt, 1.95 ps
  at ss and 1.53 ps at ff and a largest glitch of 0.49 ps at tt (`benches/pi.sh`, behavioural
  clocks, transistors). The PI bench's boundary run at ss, which steps both PIs across every
  quadrant boundary, did not survive them. It stopped on a time step too small at the start of a
  code change: at 8.63 ns with the trapezoidal rule or with Gear and KLU, and at 11.66 ns with
  Gear, with `itl4` at 50, with the clock loads' slicer inputs behind 175 Ω and 2.5 kΩ, and with
  the harmonic sources from their own operating point (in `.ci/run`). With 1 GΩ from every node
  to ground it ran to its end, but ngspice crept past the code change at 10.47 ns in steps near
  1e-21 s, which left rows of equal time that `meas_pi` refuses. With the code lines in
  behavioural sources as well, so that no source set a breakpoint, it ran to its end, but both
  clocks then stopped for about 600 ps after the change at 8.63 ns, which no other form of the
  deck shows. The same deck with the trapezoid clocks ran to its end (boundary deck at ss,
  rerun by hand, transistors). Without a cause found for either, the bench clocks are the
  trapezoids again, in every bench.
- **A held PI was missing from the lane in `signoff`.** `signoff` builds each cell's netlist from
  what that cell reaches, so `pi_held`, which `pi` does not reach, was left out and the lane
  stopped at "unknown subckt" at every corner in `.ci/run`; as a cell file of its own it needed its
  own copy of the PI's core and cells. `held_front` now writes `pi_held`, four lines over the
  core and cells of `cells/pi.sp`, into the front end that it makes for each deck.
- **cml2cmos is too weak for its clock loads with doubled wire loads at ss, and a stronger one was
  taken back.** Each output carries three slicer clocks, two flops, a 3-fin inverter and 40 µm of
  wire. In the ss lane at wl 2 the clocks swing only from 0.02 to 0.61 V, with 25.4 ps from 20 to
  80 %, and the rank-1 mux outputs settle only 10.1 ps (even, on ckeb) and 10.6 ps (odd, on cke)
  before their capture edges, so rank-1 flops are left creeping between the rails. Drivers of 36
  fins (24 now) behind a 9-fin second stage (6) and a 6-fin cross-coupled pair (4) gave clocks of
  0.007 to 0.651 V with 20.2 ps on the same deck, windows of 11.5 and 11.8 ps, and 0 errors from
  `make wireload` at tt, ss and ff at both loads (Wire loads). The PI bench at ss then found a
  backward step of 0.079 ps at code 32, after a step of 2.305 ps at code 31 (sweep of
  `signoff sim signoff/gopar.toml pi --corner ss`, transistors, duty 47.9 to 50.7 %), against 0
  backward steps with the 24-fin drivers, which breaks the met row pi_monotonic. Its boundary run
  did not finish within the bench's 60 minutes on a loaded machine. The larger second stage loads
  the self-biased input stage more, which is the likely cause and was not checked. The drivers
  are back at 24 fins. The rank-1 loop was then given its setup in the dff and the mux instead
  (Wire loads), so cml2cmos keeps its 24-fin drivers and the backward step's cause stays open.

- **The sweep's steps are not static steps.** After a code change the clock edge needs about
  eight periods to come within 0.01 ps of its final place, while the sweep holds each code two
  periods and takes the edge in the second. We held codes 28 to 33 for 40 periods each at ss
  (scratch copy of the sweep deck, transistors). The edge in the first period after a change stood
  −0.02 to +0.49 ps off its final place, in the second −0.17 to −0.34 ps, after four periods −0.04
  to −0.13 ps. The static steps from code 28 to 33 were 0.751, 0.643, 0.487, 1.522 and 0.865 ps,
  where the sweep gives 0.709, 0.585, 0.399, 2.045 and 0.412 ps. At this quadrant boundary the
  sweep therefore overstates the largest step by 0.52 ps and understates the smallest by 0.09 ps,
  both to the safe side of pi_step_ss and pi_monotonic. With a step of four codes, as in the block
  tables, the edges in the second period stood up to 1.2 ps off those of the fifth. The slow part of
  the settling has not been traced to a node.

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
- **The odd retimer flops sampled d_odd while it changed, so odd 1s were read as 0 at ss.** The
  slicers, muxes and rank-1 flops decided correctly. We took the deck that
  `SIGNOFF_CORNER=ss LANE_BITS=260 bash benches/lane.sh` writes (codes 84, 116, 5, 28, 26, boost 3)
  and ran it with the clocks and the slice and retimer nodes saved, 260 bits sent and 150 skipped.
  It made 6 errors in 114 bits, all on odd bits. Every odd mux output settled 23.0 ps or more
  before `cke`, and `d_odd` read 20 ps before each `ck8` edge matched the sent odd bits in all 57
  words, but `rt_d_odd` was wrong at 5 of them, each a 1 read as 0.

  `ck8` is `ckd` through four inverters, 50.6 to 50.9 ps at ss, so it rose 19.2 to 19.7 ps after
  `cke`. The rank-1 flop moved `d_odd` 9.7 to 13.6 ps (falling) and 14.7 to 18.5 ps (rising) after
  `cke`. The retimer flop is meant to keep the previous bit there. It did so for every rise (1.1 to
  4.7 ps before `ck8`) and for falls up to 7.0 ps before it, but it took the five falls that came
  9.0 to 9.9 ps before `ck8`, which replaced a 1 by the 0 that followed it. At tt the same kind of
  run (codes 108, 12, 4, 29, 29) made no error in 114 bits, with `ck8` 5.8 ps after `cke` and
  `d_odd` changing 0.9 to 6.6 ps after `ck8`. From tt to ss `ck8` moves 13.7 ps later against `cke`
  and `d_odd` only 3 to 6 ps, which carries the sampling edge onto the transitions. The even group
  is sampled on `ckdb8` (`ckdb` plus 35 ps at ss), and `d_even` changed 5.2 to 13.5 ps after it
  with the previous bit kept each time, which is the same kind of window.

  The fix belongs in the retimer, which was reworked with its own flop at the same time (next
  entry). Two retimers were first tried in copies of the lane deck with the same codes, 320 bits
  sent and 178 compared:

  | retimer | ss | tt |
  |---|---|---|
  | odd group on `ckdb8`, then `ck8` | 0 errors in 178 bits | not run |
  | even group on `ck8` twice, odd group on `ckdb8`, then `ck8` | 0 errors in 178 bits | 0 errors in 178 bits |

  The first one cleared the odd window but put three more flops on `ckdb8`, which then rose
  42.5 ps after `ckdb` at ss, and `d_even` changed from 2.5 ps before it to 6.9 ps after it. The
  second one keeps three flops on each clock and samples both rank-1 outputs near the middle of
  their 2 UI windows. At ss `d_even` stays 65.3 ps clear before `ck8` and 53.3 ps after it, and
  `d_odd` 47.4 ps before `ckdb8` and 70.7 ps after it (tt 56.2, 63.7, 43.0 and 77.1 ps). The
  latency and the word order are unchanged (latency 44 at both corners, as before). `make slack`
  does not check the retimer's windows yet.
- **The retimer and demux now have a light flop of their own.** With the slices' flop they drew
  1101 µW at tt and held 1088 of the lane's 2102 devices. `dff_rt` is a clocked-inverter
  master and slave (8 devices, lvt), clocked by ck8 and ck8b, which the retimer buffers from ckdb
  and ckd through equal three-stage chains. The demux keeps its shift registers, its output order
  and its timing against `clk2g`. Retimer and demux now hold 480 of 1442 devices and draw 503 µW
  at tt, 453 µW at ss and 562 µW at ff, with 0 order errors in 192 bits at each corner
  (`scripts/ngrun tt benches/retimer_demux.sp` and the same at ss and ff, transistors).
- **A light rvt flop lost bits.** The first `dff_rt` was rvt with a 1-fin master and a 2-fin
  slave. Its slave took 60 ps to lift q into 3 fF, so q stopped short of the rail when the clock
  closed it, and the bench counted 61 order errors in 192 bits at tt. A 4-fin slave still gave 63,
  because the 1-fin master could not turn its node over within the 1 UI between the ckdb and ckd
  ranks of the even group. lvt with a 2-fin master and a 4-fin slave (6 at the outputs) gave 0
  errors at 445 µW. A sweep of the data edge against ck8 (scratch deck, transistors) puts the
  setup at 26 ps at tt and 37 ps at ss, taken where clock to q is 10 % slow, and the flop keeps
  its old value for any data edge later than 18 ps before the clock at tt.
- **Two-stage ck8 buffers were too slow at ss.** With 3 and 12 fins driving 27 flops, ck8b rose
  at ss as the even rank-1 flops switched, 0.5 UI after ckdb (0.3 ps apart in the bench), and the
  bench counted 3 order errors in 192 bits at ss. Three stages, lvt after the 3-fin rvt input, take
  39 ps from ckdb to ck8 at ss (29 ps at tt, in the sweep deck) and cleared them. The 1 UI path
  from the even rank 2 to rank 3 then had 37 ps from data to clock at ss, no more than the setup.
  6-fin slaves at rank 2 and 3-fin slaves at rank 3 raised it to 43 ps, 6 ps above the setup at
  ss.
- **The even rank 3 missed its setup at ss with doubled wire loads.** We reran the lane deck of
  the ss wl 2 diagnostic in Wire loads (codes 84, 116, 3, 25, 24, boost 3, 12.8 ns, the slicer
  before its precharge fix) with the four slicer clocks, the slices' slicer, mux and rank-1
  outputs, ck8, ck8b, the retimer's even nodes and the divider outputs saved (transistors). The
  slices and every even rank-2 capture on ck8b were right, but rank 3 took `d_even2` wrongly at
  21 of 70 ck8 edges, the 21 errors of that run. `d_even2` rose 32 to 35 ps and fell 18.5 to
  26.6 ps after ck8b, so it settled as little as 27.5 ps before ck8, against the flop's 37 ps
  setup at ss.

  The even data and error streams now pass two flops on ck8. `d_even` changes 18 to 26 ps after
  ckeb, and ck8 meets it 48 to 56 ps later in the same deck, while the path from rank 2 to rank 3
  is a whole period. The second rank keeps the word order and the latency. With that retimer the
  deck's rank 3 agreed with `d_even2` at all 70 edges. The even edge stream cannot follow,
  because its rank-1 flop runs on ckd, so `e_even` changes about 20 ps before ck8. A latch open
  while ck8b is low now holds it for ck8, in place of the ck8b flop. In the retimer and demux bench
  (a scratch copy that prints each capture pin's window, transistors) `e_even2` is still from
  67.2 ps before ck8 at ss with wl 2, 89.4 ps at ss and 100.9 ps at tt, and the bench counts 0
  order errors in 192 bits at tt and ss, as before. At wl 2 that bench counted 95 order errors
  with the old retimer and 114 with the new one. We put that down to outputs still between the
  rails 4 UI after q2 rose, which was wrong. The bench had lost its word alignment (see the entry
  on the bench's word alignment below).
- **dff_rt could not finish an edge within one ck8 high phase at ss with doubled wire loads.** Its
  slave drives q only while ck is high. With 4 fins, a shift stage output rose only to 0.38 V in
  the 55 ps that ck8 was high and floated there until the next high phase, and the next stages and
  output flops took such levels. 92 of the 432 output reads at `clk2g` lay between 10 and 90 % of
  vdd in that lane (wl 2 deck at ss, every capture net saved, transistors). Every dff_rt now has an
  8-fin slave and a 3-fin master, which turns the slave's larger gates in the half period it is
  open. The ck8 and ck8b buffers grew from 12 and 32 fins to 16 and 48 in their last two stages,
  so that ck8 still rises about 42 ps after ckd at ss, ahead of d_odd. Retimer and demux now draw
  633 µW at tt, 571 µW at ss and 723 µW at ff (503, 453 and 562 µW before), with 0 order errors
  in 192 bits at each corner (`scripts/ngrun c benches/retimer_demux.sp`, transistors).
- **ck2b lagged ck2 by 61 ps.** ck2b came from q2b, which the divider makes from q2 through a small
  inverter, so q2b changed 52 to 55 ps after q2 at ss with wl 2. ck2 rose 122 to 124 ps after ck8,
  just before the next ck8 edge, and the shift stages changed about 30 ps after it while the
  output masters were still open through their nmos. ck2b is now bc1 through a stage of its own,
  and with lvt buffers of 24 fins it falls 14.6 to 16.1 ps after ck2 rises, both with about 20 ps
  from 20 to 80 % (ck2 took 31.9 ps before).

- **The dff had no operating point at −20 °C.** Its master keeper, slave and output keeper were
  clocked inverters. With the clock stopped, the middle node of each stack (`mfn`, `mfp`, `sn`,
  `sp`, `kn`, `kp`) sat between two off devices, and only their leakage set it (see Crossed
  corners). Each stack now has one middle node shared by its n and p halves, so the data pair is
  an inverter that always drives it and the clocked pair is a transmission gate. Devices, sizes and
  gate loads are unchanged. At ss the d pin takes 1.24 fF with the master open and 0.22 fF with it
  closed, as before, and clock to q into 2 fF and a dff_rt input is 6.1 ps rising and 5.2 ps
  falling, against 11.4 and 6.4 ps before (scratch deck with a two-inverter rvt clock, from clk to
  q at half supply, transistors). The slave is faster because its middle node already holds the
  new value when the clock opens the gate. `make slack CORNER=ss` at 3c20a8f reads a setup of
  10.65 ps, +18.28 ps loop slack and +13.18 ps slicer-path slack, against 9.71, +17.71 and
  +13.63 ps at 78f3c0f with the old cell, and the slicer bench at ss (`signoff sim`) resolves in
  47.49 ps against 47.40 ps. The 0.9 ps of setup is most likely the keeper's, whose transmission
  gate holds `m` harder than the stack did, but we did not separate it.

- **dff_rt had no operating point at −20 °C with its clock stopped low.** With ck low the slave is
  closed, and q and the slave's stack nodes `sp` and `sn` were set only by leakage. The DFE slack
  bench parks six dff_rt flops this way, and its op failed at ss_cold, ff_rc_high and ff. The
  slave now has a keeper on q (an rvt inverter and a clocked inverter of single fins, on while ck is
  low), so the flop is static through a stop with ck low. The keeper is clocked like the slave and
  takes q as its input, so in either overlap of ck and ckb it can only hold q, and the forward
  stacks stay split as before. The d pin is the same two master gates, and ck and ckb each carry
  one more fin (12 against 11).

  A scratch op deck of three dff_rt in a chain at ss_cold solves in 10 CPU s with ck stopped low,
  but not with ck stopped high, where the master is closed and `m` is dynamic. A master keeper of
  the same kind (its middle node shared, since a keeper only reinforces its own node) solved both
  stops, but it raised the setup at ss from 22.84 and 27.58 ps to 29.01 and 37.04 ps (rising and
  falling data), so it was left out. No bench parks the retimer's clock high. The slack bench
  parks it low, and the lane and the retimer bench start from initial conditions.

  A scratch copy of the slack bench's dff_rt setup search at ss (one flop behind a dfe_mux, clock
  from the last two stages of cml2cmos, a dff as its load) gives these figures, from the schematic:

  | figure at ss | before | with the keeper |
  |---|---|---|
  | setup, rising and falling data | 22.84, 27.58 ps | 23.30, 27.62 ps |
  | clock to q, rising and falling, into 2 fF and a dff | 18.75, 16.39 ps | 19.37, 15.78 ps |

  We also ran a three-flop shift register on complementary 8 GHz clocks with ckb moved from 40 ps
  early to 40 ps late against ck in 5 ps steps (scratch deck, 18 bits read at each step,
  schematic). Before and after the change it shifts without error from 35 ps early to 40 ps late
  at ss and from 30 ps early to 40 ps late at ff. It fails at 40 ps early at ss and from 35 ps
  early at ff, where the slave's open phase (ck high and ckb low) is too short to finish an edge.
  The cell thus tolerates the same overlap of ck and ckb as before.

  In the retimer and demux bench (scratch copy that writes ck8 and ck8b, 2.5 ns, schematic) ck8b
  crosses half supply 0.40 to 1.93 ps before ck8 rises and 0.21 to 1.20 ps after it falls at ss,
  and 0.33 to 1.41 ps before and −0.05 to 0.87 ps after at ff. Both clocks are thus low for at
  most about 2 ps and high together for at most 0.05 ps, far inside what the flop tolerates.
  The lane's own ck8 and ck8b were not measured. The slack bench's `--lane` rerun of the lane
  deck at ss, which saves them, was stopped unfinished for lack of time.

  The lane bench at ss with both changes (`signoff sim signoff/gopar.toml lane --corner ss` at
  commit 7096feb, transistors, 200 bits of PRBS7 sent, 948 CPU s on a core shared with other
  benches) reads 0 errors in 136 bits, with the same codes (88, 120, 3, 25, 25, boost 3), latency
  42 and inner eye 112 mVppd as the run of `.ci/run` at a70d524. The lane draws 0.2667 pJ/bit
  against 0.2647. The retimer takes 0.01574 pJ/bit (252 µW at 16 Gb/s) against 0.01510 (242 µW),
  and the demux 0.01694 pJ/bit (271 µW) against 0.01567 (251 µW). We did not split that rise
  between the keepers and the divider's shared nodes. The front end, PIs and cml2cmos read the
  same to four figures. The lane transient took 3.728 CPU s a bit against 3.717.
  The retimer and demux bench at ss (`scripts/ngrun ss benches/retimer_demux.sp`, transistors)
  counts 0 order errors in 192 bits before and after, and draws 609.9 µW against 570.9 µW. Its
  retimer setup slack reads −25.98 ps against −25.99 ps, so the keeper does not move it. The
  bench takes the flop's setup as the 26 ps found at tt, and this figure is negative at ss with
  either cell.
  At tt and ff the same bench, with both changes, counts 0 order errors and draws 675.8 and
  770.6 µW (633 and 723 µW in the README before, from an earlier tree).
- **The retimer bench timed the even data against the wrong clock.** Its slack loop still took
  d_even and r_even to ck8b, as before their first rank moved to ck8, and the even edge stream to
  ck8b as a flop. The −26 ps above was d_even changing 0.01 ps before a ck8b edge that does not
  clock it. The loop now times every capture against ck8, except e_even, which the latch holds
  from ck8b rising. With that fix (`scripts/ngrun c benches/retimer_demux.sp`, transistors,
  0 order errors in 192 bits at each corner) the setup slack is 26.2, 33.7 and 21.4 ps at tt, ss
  and ff and the hold slack 26.5, 18.0 and 24.6 ps, against the flop's tt setup of 26 ps and hold
  of −18 ps. The tightest captures are d_even and r_even for setup (52.2, 59.7 and 47.4 ps before
  ck8) and, at ss, d_odd and r_odd for hold, which change 0.03 to 0.09 ps after ck8 rises. The
  crossed-corner table's retimer figures come from its own earlier runs and were not made again.
- **div2 had no operating point at −20 °C either.** Its master keeper, slave and output keeper
  were clocked inverters with split middle nodes, as in the old dff. A scratch op deck of two
  dividers failed at ss_cold with clk stopped low and with it stopped high. Each stack now shares
  its middle node, as in the dff, and the same deck solves both stops in under a second at ss_cold,
  ff_rc_high, ff and tt. The divider makes its ckn locally, so its transmission gates see one
  inverter delay of overlap as before. Devices and sizes are unchanged.

- **The rank-1 loop ran out of setup at ss with doubled wire loads.** The ss lane at wl 2 read 4
  of 136 bits wrong at the rank-1 loop, with the mux outputs settled only 10.0 to 10.5 ps before
  ckeb or cke (Wire loads). `WL=2 benches/dfe_slack.sh ss` showed the same shortfall on its own
  clocks, −0.24 ps on the slicer path and −0.71 ps on the loop, against a dff setup of 13.60 ps
  for rising data and 9.09 ps for falling data. In its waveforms a falling select that makes the
  mux output rise took 28.7 ps from the select to the output, through the select inverter, an
  nmos stack and the output pmos.

  The rising setup was the larger one because the master's pmos took its gate from clk. A slow
  clock edge shuts that pmos well before clk crosses half supply, while the nmos half waits for
  ckn, so rising data had to be there earlier than falling data. A second 2-fin pmos in the
  master now takes its gate from ckp, a 2-fin inverter on ckn, and passes rising data until two
  stages after clk, as the nmos does for falling data. The clock pin keeps the same devices. It
  draws 1.099 fC on a rising edge and 1.144 fC on a falling one at ss with wl 2 in both cells
  (scratch deck with a source clock, transistors). The master now closes a few ps after the slave
  opens for rising data, which is safe because no rank-1 input moves within 60 ps of its edge. In
  the mux the select devices of the legs grew from 6 to 9 fins and the output driver from 9 to
  15 fins a side. The data devices keep 6 fins, so the slicers see the same gate.

  | `benches/dfe_slack.sh ss` | slicer path, wl 2 | loop, wl 2 | dff setup rising, falling, wl 2 | slicer path, loop and setup, wl 1 |
  |---|---|---|---|---|
  | before | −0.24 ps | −0.71 ps | 13.60, 9.09 ps | +15.43, +19.70, 10.23 ps |
  | dff with the ckp pmos | +0.66 ps | +5.08 ps | 4.46, 7.63 ps | not run |
  | and the wider mux | +1.85 ps | +6.80 ps | 3.26, 6.56 ps | +15.47, +25.50, 5.01 ps |

  At tt with wl 1 `make slack` now gives +37.83 ps on the slicer path and +31.77 ps on the loop
  against a setup of 3.88 ps (+38.4, +29.7 and 7.40 ps in the README before).

  The second pmos adds its diffusion at d, so the flop-loaded slicer of the slicer bench at ss
  resolves in 47.93 ps against 47.48 ps before, and the mux-loaded one in 47.38 ps as before
  (`signoff sim signoff/gopar.toml slicer --corner ss`, transistors, limit 50 ps). Three flops
  held at 14 clock levels from 0 to 0.7 V find their operating point at all 14 at ff and
  ff_rc_high. At ss_cold they find it at 13, and both the old and the new cell miss it at 0.38 V
  (scratch deck, transistors).

- **The retimer bench lost its word alignment with doubled wire loads.** It took the ckd edge
  that launches each word as the last edge of the ckd source before the q2 rise that loads it,
  which holds only while that delay stays under 2 UI. At ss with wl 2 it is 128.0 ps (36.4 ps
  through the bench's clock drivers to the ckd pin, 43.9 ps on to ck8 and 47.8 ps through the
  dividers), so every word was compared with the samples of the next one, and the bench read 116
  order errors in 192 bits (`WL=2 scripts/ngrun ss benches/retimer_demux.sp` at 8568176,
  transistors). The outputs were settled. The bench now takes the ck8 edge that loads q2 (the
  last ck8 rise before it) and the last ckd edge before that one, and reads the outputs at the
  next rise of clk2g, where the logic takes them. On the same netlist of 8568176 it reads 0 order errors in 192 bits at ss with wl 2, and a
  latency of 13.94 UI against the 11.94 UI of the slipped alignment (the deck of b7c7352 without
  its capture waves, transistors). Nothing else in that run moved (833.96 µW, as before).
- **The odd data and error streams were captured on their own edge.** The odd rank-1 flops
  switch on cke, 0.5 UI after ckd, and ck8 rises about as late. In the retimer bench at ss,
  `d_odd` and `r_odd` cross half supply within 0.4 ps of the ck8 rise at wl 1 and within 0.6 ps
  at wl 2, while at tt they move 7.9 ps after it (the latch inputs in the runs of the table below).
  Their ck8 flops thus rested on dff_rt's hold, which had been measured at tt alone (−18 ps), and
  the README's +18.0 ps hold slack at ss was taken against that tt figure. At wl 2 ck8b also falls
  4.1 to 4.9 ps after ck8 rises at ss, and rises 5.2 to 5.5 ps before ck8 falls.

  Both streams now pass a latch open while ck8 is high (`latch_rt`) ahead of their ck8 flops, and
  the even edge's inline latch became the same cell. The latch closes as ck8 falls, 50 to
  60 ps after the odd bit moves, and holds it until ck8 rises, so the flop takes the same bit as
  before and its data moves only after the edge. The latency and the word order are unchanged:
  0 order errors in 192 bits at tt, ss and ff with wl 1 and 2, and a latency of 12.02, 12.85 and
  11.48 UI at wl 1 against 12.01, 12.85 and 11.48 UI before. The odd edge keeps its flop alone.
  Its rank-1 flop runs on ckdb, so `e_odd` moves about 30 ps after ck8 rises and 34 ps before
  ck8 falls at ss with wl 2. A first cut that latched it too read 11 order errors in 192 bits
  there (working copy of the bench, transistors), with that latch's output wrong at 10 ck8 falls
  and every other stage right.

  That first cut had the inline latch's sizes (2-fin input stage, 3-fin output) and took 51 ps
  from d to q at ss with wl 2, where ck8 is high for about 62 ps (scratch deck of one latch into
  10 µm and a dff_rt, driven by pulse sources, transistors). The cell now has a 3-fin input
  stage and pass gate, which gives d the gate load of the dff_rt master it stands in front of, and
  a 6-fin output, and takes 36 ps. Its stacks share their middle nodes and a clocked keeper holds
  the storage node while ck is low. In a scratch op deck of two latches, a latch on swapped clocks
  and a dff_rt in a chain, every latch solves with ck stopped low and high at ss_cold, ff,
  ff_rc_high and tt. Only the dff_rt fails at ss_cold with ck stopped high, as before, and the
  chain without it solves there with d high and low.

  The retimer bench (`benches/retimer_demux.sh`) now writes the clock and data of every capture
  in the retimer and demux and takes each window with `meas_capture`. A flop's setup and hold
  slack and a latch's setup slack are taken against that cell's push-out setup and hold at the
  same corner and wire load from `benches/flop_timing.sh`, the larger of rising and falling data.
  A latch captures on the ck8 fall. The flop timing bench sweeps no latch hold, so the latches
  print their time after the closing edge instead (at least 25.1 ps). The latch's setup comes
  from complementary clocks, while in the retimer ck8b rises 5.2 to 5.5 ps before ck8 falls at ss
  with wl 2 and closes the latch's pmos half that much earlier, which the odd latches' setup slack
  of +29.2 ps there covers. The figures below come from `benches/retimer_demux.sh` at b7c7352
  (transistors), the worst capture of each group, setup slack then hold slack in ps.

  | captures | tt, wl 1 | tt, wl 2 | ss, wl 1 | ss, wl 2 |
  |---|---|---|---|---|
  | retimer, even data and error on ck8 | +27.1, +78.4 | +23.6, +77.8 | +23.1, +71.9 | +14.4, +73.7 |
  | retimer, even second rank on ck8 | +83.5, +17.2 | +72.0, +22.9 | +65.0, +23.0 | +45.8, +28.9 |
  | retimer, odd data and error flops on ck8 | +68.6, +37.8 | +58.3, +44.2 | +56.1, +40.6 | +36.4, +53.4 |
  | retimer, odd edge flop on ck8 | +59.7, +46.6 | +56.1, +46.0 | +56.2, +39.8 | +47.6, +41.5 |
  | demux shift stages on ck8 (18) | +88.4, +17.8 | +76.2, +23.3 | +71.4, +23.5 | +48.5, +28.7 |
  | demux outputs on ck2 (24) | +9.5, +95.2 | +11.3, +87.0 | +10.9, +82.5 | +10.9, +66.3 |
  | retimer, even edge latch on the ck8 fall | +65.3, (38.7 after) | +63.7, (35.6 after) | +63.5, (29.9 after) | +62.1, (25.1 after) |
  | retimer, odd data and error latches on the ck8 fall | +32.8, (71.0 after) | +31.3, (67.9 after) | +30.6, (62.7 after) | +29.2, (57.2 after) |
  | dff_rt setup, hold; latch_rt setup | 25.1, −8.1; 18.8 | 30.5, −9.3; 23.4 | 36.6, −10.0; 28.2 | 44.1, −11.1; 34.2 |

  At ff the flop timing bench stops, because its dff_rt setup deck finds no operating point at
  −20 °C (`flop_timing/retimer-setup-coarse.log` in the run folder), so the bench prints the ff
  order errors and power and fails with no slack. A scratch copy of that bench that starts its
  transients from initial conditions ran, but counted the start-up ramp of the data nets as the
  data edge, so it gave no figure either. Read on the ff waves of the same runs (a scratch script,
  wl 1 and 2), `d_odd` moves 11.7 ps after ck8 rises and the odd latches close at least 47.0 ps
  after it, the odd flops' data settles at least 91.5 ps before ck8 and moves at least 29.1 ps
  after it, and the tightest window after a ck8 edge is 6.3 ps, at the even third rank (9.1 and
  12.9 ps at tt and ss). The tightest setup is at the demux outputs on ck2, whose inputs settle
  47.5 ps before ck2 at ss with wl 1 against a dff_rt setup of 36.6 ps.

  | retimer and demux power | tt | ss | ff |
  |---|---|---|---|
  | wl 1, before and after | 675.8, 692.6 µW | 609.9, 625.0 µW | 770.6, 790.0 µW |
  | wl 2, before and after | 916.8, 939.1 µW | 834.0, 854.5 µW | 1013.3, 1038.2 µW |

  Before is the bench of 8568176 on its own tree, after the bench of b7c7352. The lane at tt
  (`signoff sim signoff/gopar.toml lane --corner tt` at 7b57080, transistors) reads 0 errors in
  144 bits with every lane row met, latency 44 and the same codes (110, 2, 28, 28, boost 3). It
  draws 0.3081 pJ/bit against 0.3073 in the run of `.ci/run` at 2e07190, the retimer
  0.01830 pJ/bit against 0.01756 and the demux 0.01701 as before. The lane transient took
  40637 Newton iterations against 40618 and 2.05 CPU s a bit at a load average of about 5.

### Setup and hold by push-out

- **The slack bench took the rank-1 setup as the latest data still captured.** Its bisection read
  3.26 ps for rising and 6.56 ps for falling data at ss with wl 2, which gave the slicer path
  +1.85 ps. Near that point the dff's clock-to-q had doubled (35 ps at 3.8 ps of setup against
  15.2 ps settled), because its master and slave are both open for about two inverter delays and
  the data flows through. The setup now counts where clock-to-q grows 10 % over its settled value
  (`meas_pushout`), and the bench also finds the hold the same way. On the old dff behind the
  separate dfe_mux the slicer path at ss with wl 2 read −13.70 ps and the loop −8.76 ps against a
  push-out setup of 16.74 ps rising and 22.11 ps falling (at 9a6a018), and both rows stayed
  pending until the rank-1 flop was replaced.
- **The benches on the rank-1 flop with the mux in its master.** With the mux folded into
  dff_mux there is no mux output net, so the slicer path is the slicer's clock to q plus the
  push-out setup of the a input, and the loop is the other dff_mux's clock to q plus the push-out
  setup of the select. The flop timing bench sweeps both inputs as two kinds: `rank1` drives a
  from a slicer-like 8-fin output stage over 5 µm, with b holding the old value and the select
  high from another dff_mux, and `select` drives the select from a 12-fin rank-1 output stage
  over 10 µm with a high and b low, so q follows it. A third kind, `capture`, sweeps the dff of
  the error and edge captures behind the same slicer stage. Each rank-1 q carries the other
  slice's select and a dff_rt. `meas_slack` takes the data the master sees from the crossings of
  a, b and the select (`--select-setup-rise-ps` and `--select-setup-fall-ps` turn this on) and
  charges each change to the slicer path or the loop with that input's own setup. At ss with wl 2
  (`signoff sim signoff/gopar.toml dfe_timing --corner ss` at 4fcbf16, schematic) the a input
  sets up in 6.24 ps for rising and 10.95 ps for falling data (settled clock to q 35.18 and
  32.75 ps), and the select in 11.52 and 16.74 ps. The slicer path then has +26.01 ps and the
  loop +10.62 ps before mismatch, close to the +28.26 and +11.00 ps that the scratch decks below
  gave on the designer's clocks. The falling a input has a cliff: its last captured case sits on
  the push-out and 2 ps less is not captured.
- **The slack deck's data flop does not move while its clock is low.** A first reading of the
  ss, wl 2 slack wave put a rise of d_even at 1320 ps, with ckeb low, 16 ps after minus_even.
  Read by its column names, the same file (`build/slack/ss-wl2/dfe_slack.txt` of the run at
  4fcbf16) holds d_even at −0.01 to 0.01 V from 1300 to 1350 ps, and a rerun of that deck to
  1400 ps with the flop's phases saved shows the slave shut (sp high, sn low) the whole time ckeb
  is low, and the master opening only after sn has fallen (schematic). The reading had taken the
  column beside d_even, so the slicer-path and loop rows stand as printed.
- **The flop timing bench.** `benches/flop_timing.sh` puts one deck of many copies in place of one
  deck per bisection step. Each pair of copies shares a clock driver (the slack bench's two
  cml2cmos stages with an edge slicer on the rank-1 clock, or a ck8 buffer pair for the retimer
  cells) and takes rising data in one copy and falling data in the other. The data comes from a
  50 Ω source through an inverter and a dfe_mux (rank 1) or a 12-fin output stage (retimer), and
  each q carries its next stage: a dfe_mux select and a dff_rt for rank 1, a dff_rt for the
  retimer cells. A coarse deck on 8 ps source steps finds each push-out, and a fine deck on 2 ps
  steps inside the bracket finishes it, 13 to 19 pairs a sweep. The offset is measured at the
  pins, since the data reaches its pin 10 to 35 ps later than its source against the clock. The
  rank-1 setup sweep at ss takes 35 CPU s, against about 6 minutes for 51 pairs at a 0.25 ps
  step in the first try.
- **A deck of many copies had no operating point at ff.** Plain Newton, gmin stepping and source
  stepping all failed at −20 °C, first on the edge slicers whose four inputs sat on one net
  (exactly balanced), then, with those slicers given 50 mV, on the dfe_mux loads, whose held
  inputs leave stack nodes between two off devices. `.options noopiter` and `rshunt=1e12` did not
  help. The decks now start from rest with the supply ramped over 5 ps (`uic`), and every measure
  starts after 20 ps. The rank-1 figures at ss did not move (16.75 and 22.12 ps before, 16.74
  and 22.11 ps after).
- **The retimer's even edge latch is slow.** With data inside its open phase it takes 54 ps from
  d to q at ss with wl 2 (37 ps with wl 1), because its 2-fin clocked stage turns its output
  inverter slowly and the 3-fin inverter drives 4.4 fF and a dff_rt. Its setup about the closing
  edge is the offset where d to q grows 10 %, since a latch has no clock-to-q there. Its hold
  about the closing edge has no clock-to-q to push out and is not swept.

`make slack` (`benches/slack_table.sh`, schematic, at 9a6a018) gave the table below on the old dff
and its separate dfe_mux, before the rank-1 flop was replaced. It was not rerun on the new cells. Settled is the clock-to-q at the safest offset, and a hold is the
offset after the edge at which the data may change.

| flop | corner | wl | settled clock-to-q, rise, fall (ps) | setup, rise, fall (ps) | hold, rise, fall (ps) |
|---|---|---|---|---|---|
| dff (rank 1) | tt | 1 | 7.9, 6.7 | 10.8, 14.1 | −2.5, −0.5 |
| dff (rank 1) | tt | 2 | 10.7, 9.2 | 11.9, 15.3 | −2.2, −0.4 |
| dff (rank 1) | ss | 1 | 11.1, 9.1 | 14.6, 19.7 | −2.2, −1.0 |
| dff (rank 1) | ss | 2 | 15.4, 12.8 | 16.7, 22.1 | −2.5, −0.3 |
| dff (rank 1) | ff | 1 | 5.9, 5.0 | 8.6, 11.2 | −0.8, −1.0 |
| dff (rank 1) | ff | 2 | 7.7, 6.7 | 9.3, 11.9 | −1.2, −1.3 |
| dff_rt | tt | 1 | 11.1, 8.2 | 19.8, 24.5 | −9.7, −8.1 |
| dff_rt | tt | 2 | 16.5, 12.1 | 23.7, 29.3 | −11.5, −9.3 |
| dff_rt | ss | 1 | 16.9, 11.6 | 27.1, 35.7 | −12.8, −10.0 |
| dff_rt | ss | 2 | 25.7, 16.5 | 32.4, 42.8 | −14.8, −11.1 |
| dff_rt | ff | 1 | 7.7, 6.0 | 15.1, 18.0 | −7.7, −6.8 |
| dff_rt | ff | 2 | 11.1, 8.6 | 17.7, 21.1 | −8.8, −7.6 |
| retimer latch, d to q | tt | 1 | 26.8, 28.9 | 16.1, 21.7 | not swept |
| retimer latch, d to q | tt | 2 | 37.2, 39.9 | 22.2, 29.0 | not swept |
| retimer latch, d to q | ss | 1 | 36.8, 41.4 | 23.7, 32.5 | not swept |
| retimer latch, d to q | ss | 2 | 54.2, 59.7 | 32.4, 43.6 | not swept |
| retimer latch, d to q | ff | 1 | 21.4, 22.7 | 12.0, 14.8 | not swept |
| retimer latch, d to q | ff | 2 | 27.5, 29.0 | 15.5, 19.2 | not swept |

At ff the rank-1 hold ends where the capture fails, not where clock-to-q grows: the last captured
case (−1.0 ps falling) is within 0.1 ps of its settled clock-to-q, and the next one 2 ps earlier
misses.

### Mismatch allowance

The DFE rows take 3 sigma of each path's timing under mismatch off its slack. Every device of the
slicer, dff_mux and dff carries a `dvt_` instance parameter, and `benches/dfe_mismatch.sh` shifts
one device a copy by 3 sigma (12 mV/√(nfin·nf)), all copies of a kind in one deck:

- the slicer path, three copies to a clock driver as in a slice: a slicer into the a input of a
  dff_mux with its master open, with the arrival at the slicer output;
- the loop, two copies to a clock driver: a dff_mux with a dff_rt and the select of another
  dff_mux on its q, with its clock-to-q; for the hold also every dff device, whose copies give
  the dff's safe clock-to-q;
- each capture, every device shifted alone at the source offset just on the safe side of its
  push-out (the flop timing bench's pairs), and the nominal flop one fine step past it: the
  dff_mux's a input for the slicer path, its select for the loop, and for the hold the dff for
  the error and edge captures.

A capture flop device moves the push-out by (near change − 1.1 × safe change) / slope, where the
safe change is that flop's clock-to-q in the loop deck and the slope comes from the two nominal
cases (`meas_mismatch`). Where the nominal sweep misses its capture one step past the push-out
(the hold at ff), there is no slope, and the flop's devices count by their clock-to-q change at
the last offset that still captures. Such a capture's devices run one sweep point further out than
its last captured case, because at a cliff that case sits on the push-out and a shifted device
can miss it (the falling a input at ss with wl 2 does). Every contribution adds in quadrature, and
each path takes the larger of its two data directions. Only differences within a deck are used,
so these decks run at a 1 ps step.

On the new cells `signoff sim signoff/gopar.toml dfe_timing --corner ss` at 4fcbf16 (schematic)
gives, at ss with wl 2:

| at ss, wl 2 | slicer path | loop |
|---|---|---|
| slack against the push-out setup | +26.01 ps | +10.62 ps |
| 3 sigma allowance, rising and falling data | 1.62, 1.91 ps | 1.53, 1.71 ps |
| slack less the allowance | +24.10 ps | +8.91 ps |

The same allowances came from `WL=2 benches/dfe_mismatch.sh ss setup build/slack/ss-wl2/flop` at
4fcbf16. The seed check below was not rerun on the new slicer path.

On the old dff and dfe_mux, `make slack` at 9a6a018 ran `WL=2 SLACK_SWEEPS=setup SLACK_MISMATCH=1 benches/dfe_slack.sh ss`
and the same at ff with wl 1 for the hold (schematic):

| at ss, wl 2 | slicer path | loop |
|---|---|---|
| slack against the push-out setup | −13.70 ps | −8.76 ps |
| 3 sigma allowance | 1.85 ps | 1.35 ps |
| slack less the allowance | −15.55 ps | −10.11 ps |

The largest contributions there were the slicer's `reset_p` and `q_up`, the dfe_mux data nmos
(`a_n`) and the dff's slave nmos (`sl_n`). At ff with wl 1 the hold allowance was 0.61 ps
for the data captures and 0.54 ps for the error and edge captures, and the worst hold slack less
its allowance was +47.06 ps (the even edge capture, 47.60 ps before the allowance, against a
push-out hold of −0.82 ps). The edge and error captures take the data slicer's sensitivities
with h1 as its threshold.

On the old flop we checked the slicer path's allowance once against fixed seeds, with every
slicer, dfe_mux and capture flop device drawn at once (`WL=2 MISMATCH_SEEDS="1 2 3 4 5 6 7 8"
benches/dfe_mismatch.sh ss setup build/slack/dfe-ss-wl2/flop` at 9694dbd, schematic, outside
CI). Each seed's slack change is its arrival change at the flop plus its own push-out setup
change, from a sweep of the drawn flop about the nominal push-out. The sigma that the single
shifts predict and the seeds' rms change agree within the scatter that 8 seeds allow:

| slicer path at ss, wl 2 | rising data | falling data |
|---|---|---|
| sigma from single shifts (allowance / 3) | 0.50 ps | 0.62 ps |
| rms slack change over seeds 1 to 8 | 0.46 ps | 0.63 ps |
| largest loss over the seeds | 0.86 ps (seed 4) | 0.83 ps (seed 7) |
| setup allowance taken (3 sigma) | 1.49 ps | 1.85 ps |

The loop and the hold allowances were not checked against seeds.

### DFE timing in CI

The `dfe_timing` bench runs only what its rows gate: the setup sweeps of the rank-1 flop's a
input and select, both slices and the setup allowance at ss with wl 2, and the hold sweeps of
those two inputs and of the dff, both slices and the hold allowance at ff with wl 1. At tt it
only counts the cells' devices in the netlist that signoff gives (26 for the slicer, 36 for
dff_mux, 30 for dff and 14 for dff_rt at 2431d58).

On the new cells `signoff sim signoff/gopar.toml dfe_timing --corner ss` at 4fcbf16 took
404.4 CPU s (6.7 minutes) and 4.0 minutes of wall time at a load average of 2.4 to 2.8
(`/usr/bin/time`), twice the old bench, because every capture's device shifts now run in two
pair decks (a input and select) of 38 pairs each instead of one. It printed +24.10 ps and
+8.91 ps. At ff, `--corner ff` at 2431d58 took 446.5 CPU s and 4.4 minutes of wall time at a load average
below 2, and printed +39.81 ps for the hold: the edge captures are the worst (40.47 ps before a
0.66 ps allowance), against push-out holds of −1.78 and +1.76 ps on the a input, −4.47 and −0.98 ps
on the select and +2.48 and +5.79 ps on the dff (rising and falling data). The hold allowances are
0.68 ps (slicer path), 0.56 ps (loop) and 0.66 ps (error and edge). On two cores the bench now
adds about 5 minutes to a run of `.ci/run`, which was not run. Cutting it back to 3 CPU minutes a
corner would take fewer pair copies (a shared nominal, or only the devices that matter), which
we did not do.

On the old flop, `signoff sim signoff/gopar.toml dfe_timing --corner ss` (and `--corner ff`) at 9694dbd with
`BLOCK_JOBS=1` took 194.8 CPU s at ss and 179.7 CPU s at ff, 2.7 and 2.4 minutes of wall time,
at a machine load average of 3 to 4 (`/usr/bin/time`). It printed −15.55 ps and −10.11 ps at ss
and +47.06 ps at ff, as `make slack` did. The bench was not in the last run of `.ci/run`, so on
two cores it then added about 3 minutes to the 99.5 minutes of that run.

- **The rank-1 flop met its setup by flowing through.** The dff's second master pmos took its
  gate from ckp, two inverters after clk, while the slave opened on clk itself, so master and
  slave were both transparent for about two inverter delays and the master's keeper switched on
  against the open pmos. Data that came late still reached q, so d to q stayed at 32 to 39 ps
  from 12.7 down to 3.8 ps of setup at ss with wl 2 and the slack bench, which took the setup as
  the latest data still captured, read 3.26 and 6.56 ps. By 10 % clock-to-q push-out the setup was
  about 17.5 ps rising and 21.8 ps falling, and the slicer path about 12 ps short. Two things set
  that setup: the master's 4-fin inverter turned the 24 fins of the slave late, and the separate
  mux put a select inverter, a stack and an output stage in front of the master.

  Both rank-1 cells now take their master and slave phases from a NOR and a NAND in a loop.
  `mn = NOR(clk, sn)` and `mp = NOT mn` drive the master's pass gate, and `sp = NAND(clk, mp)`
  and `sn = NOT sp` drive the slave's. On a rising clk mn falls first, mp then, and only a high
  mp lets sp fall, so the slave opens after the master has shut. On a falling clk sp rises first,
  sn then, and only a low sn lets mn rise. Each keeper is on only while the other latch is open,
  so no keeper ever works against a pass gate. The middle node of each gate's series pair is
  driven as an inverter of the gate's slower input, so no node sits between two off devices. The
  DFE mux moved into the master of a new cell, `dff_mux` (q takes a when sel is high): two 3-fin
  pass gates on the slicer outputs, with sel on their gates and a local selb, feed the master's
  pass gate. The separate `dfe_mux` and the mux-to-flop wire are gone, and `dff` keeps the same
  phases and slave for the error and edge captures. Every device carries a `dvt_<device>`
  instance parameter for a mismatch bench.

  The phases cost clock to q. The slave opens three gates after clk, so clock to q is 35 to 38 ps
  at ss with wl 2 against 15.2 ps before, and the master shuts two gates after clk, which gives
  the same time back on the setup side. A path from one rank-1 flop to the next keeps the sum,
  and the slicer path gains it. We read the phases at the 20 and 80 % points of each gate, about
  one slvt threshold from its rail. We reran the lane deck of the `make wireload CORNER=ss` half
  with wl 2 on 73b4c90 with the phases saved. On every rising clock of all six rank-1 flops (70 or
  71 edges each) sp passes 80 % 1.36 to 2.04 ps after mp has passed 80 % and mn 20 %, and on every
  falling clock mn passes 20 % 6.4 to 9.6 ps after sp has passed 80 %.

  The figures below come from scratch decks in `build/r1` (schematic). Each capture clock comes from the last two stages of cml2cmos through 8 fF·wl of
  wire and carries the lane's load (a slicer, two dummy slicers, a dff and the flop under test).
  The loop path is launched by a dff_mux on a second such clock into the select of the flop under
  test, with a dff_rt and 10 µm of wire on each q. The slicer path is launched by a slicer
  deciding ±20 mV (the resolve row's input) into the a input over 5 µm. Each path is the time
  from the launching clock to the capture clock at which the capture's clock to q grows 10 % over
  its settled value, bisected to 0.25 ps for rising and falling q, and the worse of the two is
  given. The slack is 1 UI (loop) or 1.5 UI (slicer path) less the path, before any mismatch
  allowance. Hold is the data change after the capture clock at which clock to q grows 10 %. The
  first table is the present cells (commit 73b4c90), the second the first sizing with a 12-fin
  slave NAND and a 6-fin mp inverter (dbaf8a2, below). tt and ff with wl 2 were run on the first
  sizing only.

  | corner, wire load | loop path (slack) | slicer path into dff_mux (slack) | slicer path into dff | clock to q, rising and falling q |
  |---|---|---|---|---|
  | tt, wl 1 | 32.26 ps (+30.24) | 36.29 ps (+57.46) | not run | 23.62, 24.01 ps |
  | ss, wl 1 | 42.74 ps (+19.76) | 53.04 ps (+40.71) | not run | 31.59, 30.93 ps |
  | ss, wl 2 | 52.25 ps (+10.25) | 63.76 ps (+29.99) | 55.50 ps | 37.73, 35.22 ps |
  | ff, wl 1 | 25.25 ps (+37.25) | 26.45 ps (+67.30) | not run | 18.31, 18.88 ps |

  | first sizing, corner and wire load | loop path (slack) | slicer path into dff_mux (slack) | slicer path into dff | clock to q, rising and falling q |
  |---|---|---|---|---|
  | tt, wl 1 | 31.76 ps (+30.74) | 36.80 ps (+56.95) | not run | 22.45, 22.81 ps |
  | tt, wl 2 | 37.75 ps (+24.75) | 42.30 ps (+51.45) | not run | 27.14, 26.89 ps |
  | ss, wl 1 | 41.74 ps (+20.76) | 53.82 ps (+39.93) | 46.57 ps | 29.94, 29.22 ps |
  | ss, wl 2 | 51.50 ps (+11.00) | 65.49 ps (+28.26) | 56.76 ps | 35.61, 32.98 ps |
  | ff, wl 1 | 24.75 ps (+37.75) | 26.98 ps (+66.77) | not run | 17.32, 17.85 ps |
  | ff, wl 2 | 28.75 ps (+33.75) | 30.23 ps (+63.52) | not run | 20.46, 20.60 ps |

  At ss with wl 2 the select must settle 16.93 ps before the clock (falling q) and the slicer's q
  12.41 ps before it (rising q), and the launching flop's clock to q is 35.3 ps. At ff with wl 1 the hold on the slicer path into
  dff_mux is 4.06 ps. In the
  first sizing the hold at ff was 3.57 ps with wl 1 and 4.34 ps with wl 2 on the slicer path into
  dff_mux, 7.19 ps into dff (wl 1), and −1.84 and −2.84 ps on the select, while a slicer output moves 0.5 UI and a slicer
  delay after the capture clock and a select 1 UI and a flop delay after it.

  The rank-1 outputs now move about 17 ps later after their clock at ss. The retimer and demux
  bench (`scripts/ngrun c benches/retimer_demux.sp` on dbaf8a2, schematic) reads 0 order errors
  in 192 bits at ss and ff, a setup slack of 16.26 and 10.03 ps (33.7 and 21.4 before) and a
  hold slack of 31.17 and 24.50 ps (18.0 and 24.6), both against dff_rt's tt setup and hold. On 73b4c90 the same
  bench at ff reads 0 order errors, 8.96 ps of setup slack and 24.53 ps of hold slack, and the
  slicer bench at ss resolves in 47.66 ps (`signoff sim`).

  We tried two other phase generators first. Pass gates from a local ckn, steered by the other
  phase, gave 38 to 44 ps clock to q at ss with wl 2, and a pass gate conducts when either of its
  gates lets it, so it ordered the phases only as fast as an inverter. A master inverter of 8 fins
  against 4 moved the loop path at ss with wl 2 from 51.5 to 52.5 ps, so it stayed at 4.

  The first sizing had a 12-fin slave NAND and a 6-fin mp inverter (dbaf8a2). We reran the lane
  deck of its `make wireload CORNER=ss` half with wl 2 with the phases saved, and on each of the
  70 rising clocks of either data flop sp passed 80 % 0.05 to 0.79 ps before mp did, so the
  slave's pmos began to turn on while the master's was still at its threshold. An 8-fin NAND is
  slower than mp's rise, and an 8-fin mp inverter carries less of the NAND's gate, which moved
  the gap to +1.3 to +2.0 ps in the scratch deck at ss with wl 2 for 2 ps more clock to q.

  Four flops in a chain (two dff_mux and two dff), held at 15 clock levels from 0 to 0.7 V, find their operating
  point at 14 at ss_cold and ff_rc_high and miss it at 0.25 V, where the NOR and NAND loop holds
  either state (scratch deck, schematic). Every bench starts its clocks at a rail. At the
  crossed corners the slicer bench, which holds a dff_mux and a dff, resolves in 45.06 ps at
  ss_cold and 24.53 ps at ff_rc_high (`scripts/ngrun c benches/slicer.sp`), and the offset bench
  reads 14.67 and 12.65 mV (`SIGNOFF_CORNER=c bash benches/slicer_mc.sh`, as `scripts/crossed.sh`
  runs it), both on dbaf8a2 (schematic).

  The lane at tt (`signoff sim signoff/gopar.toml lane --corner tt` on 73b4c90, 200 bits sent,
  load average near 4) reads 0 errors in 144 bits at codes 111, 15, 2, 28, 28, inner eye
  107.4 mVppd (model 108.0, 0.59 %), early and late votes 27 and 45 (0.25), and 0.3167 pJ/bit
  against 0.3073. The front end's share rose from 0.165 to 0.175 pJ/bit, about 170 µW for the
  eight rank-1 and dummy flops, whose four phase gates switch at 8 GHz. The transient took 42,596
  Newton iterations on 12,830 time points against 40,618, 1.75 CPU s a bit. `make wireload
  CORNER=ss BLOCK_JOBS=1 MODEL_JOBS=1` on 73b4c90 reads 0 errors in 136 bits at wl 1 and at wl 2,
  inner eye 111.8 and 110.0 mVppd, 0.274 and 0.301 pJ/bit (0.266 and 0.290 before), votes 37/30 and
  42/26, 39,263 and 38,564 iterations, and a margin of 0.439 and 0.428 UI (model). The first
  sizing gave the same errors, votes and codes in both runs, within 0.1 mV, 0.001 pJ/bit and 0.3 %
  of the iterations. The retimer, slicer, PI and offset runs in this entry are on dbaf8a2. The slicer bench
  at ss resolves in 47.60 ps (47.93 before), and the PI bench at tt keeps the data-to-edge offset at
  31.25 ps with every row met. The offset bench at tt, whose slicers now load a dff_mux, reads
  13.07 mV. Each of these three is one `signoff sim signoff/gopar.toml BENCH --corner c` on
  dbaf8a2 (schematic).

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
- **The lane cost 6.7 CPU s a bit, nearly half of it in the retimer and demux.** We cut
  the lane deck of `benches/lane_deck.sh` to 48 bits (3.3 ns at tt, long channel, codes 108, 12,
  4, 29 and 29 and boost 3 as the model found them) and ran it with blocks replaced by
  capacitors. Figures are ngspice's user CPU time on a machine shared with other runs.

  | deck, 48 bits at tt | CPU |
  |---|---|
  | whole lane with the slices' flop in retimer and demux | 319.7 s |
  | demux replaced by capacitors | 190.4 s |
  | retimer and demux replaced by capacitors | 168.5 s |
  | channel and transmitters alone | 4.2 s |
  | whole lane with `dff_rt` in retimer and demux | 196.4 s |
  | the same with `slicer_load` as the dummy slicers | 178.5 s |
  | `dff_rt`, first ck8 buffers, clock-balance dummies replaced by capacitors | 160.9 s |

  Device evaluation takes 90 % of the analysis time (`rusage` of a 16-bit run of the same deck).
  The time step sits at the 1 ps maximum on 63 % of the points, and the channel alone takes as
  many points as the lane (4279 against 4273), so the sources' breakpoints and the maximum step
  set the step, not the circuit. The four dummy slicers and two dummy flops hold 9 % of the
  devices and cost 18 % of the time. The dummy slicers see equal inputs, so their halves move
  together, and `slicer_load` (one half at double width) moved the clock edges by at most
  0.009 ps, the CTLE output by at most 0.03 mV, and no lane output (same deck).
- **A 2 ps maximum step changes the answer.** It cut the 48-bit deck from 193.1 s to 147.4 s, but
  the CTLE output moved by up to 3.1 mV at UI-spaced instants and all eight edge outputs flipped
  at some instant, so the lane keeps 1 ps.
- **The lane now costs 3.7 CPU s a bit at tt, against 2 planned.** `bash benches/lane.sh` at tt
  (320 bits sent, 150 skipped) spent 1196 s in the lane transient and made 0 errors in 178 bits,
  with an eye of 97.27 mV, 69 early and 16 late votes and 0.287 pJ/bit (transistors). The run
  before `slicer_load` spent 1262 s and gave the same outputs, with the CTLE output within
  0.01 mV. The lane had cost about 40 CPU minutes for 320 bits with the slices' flop. By the
  48-bit breakdown the front end without its dummies takes about two thirds of the time, near
  2.5 s a bit, so the last step to 2 s a bit lies outside the retimer and demux. The data
  outputs matched the sent bits from the first word that carries them (2.7 ns), and the CTLE
  common mode and the lane's supply current settled within 2 ns, so the 150-bit preamble has
  room to shrink.
- **The preamble was longer than the settling needs.** The bench skipped 150 of 320 output
  positions with no recorded reason. We ran the lane at tt with the pads, the four slicer clocks,
  the bias lines and the DAC outputs saved as well (lane bench at tt, transistors, codes 108, 4,
  29, 29). The clocks hold their phase within 0.5 ps from 0.8 ns on, and vtt and the bias lines
  stay within 1 mV of their initial conditions. The victim's first bit reaches the pads at 1.83 ns.
  Against the same pattern 127 UI later, the CTLE output at the data instants is then 30 mV low
  at 2.0 to 2.25 ns and 13 mV low at 2.5 to 3.0 ns, because the line starts from rest, and after
  3.0 ns the offset stays within the ±4 mV that the aggressors leave. The PRBS errors stop at
  position 48, which is sampled at 2.24 ns. The bench now skips 64 positions, so the first
  compared bit is sampled at 3.24 ns and 264 of the same 320 bits are compared.
- **The h1 DAC starts high.** In the same run the h1 DAC's differential output averages 22.8 mV
  over the first 2 ns against 16.1 mV in its table, and relaxes with a time constant of about
  6 ns (17.96 mV at 8 to 10 ns, 16.61 mV at 18 to 20 ns). The error DACs move by 1.4 mV over the
  run. The data slicers' thresholds are thus up to 4 mV high in the first compared bits, which
  the edge and error comparisons do not depend on. The cause is not confirmed. The likely one is
  the start of every slicer from rest, since the data and edge slicers and the four clock-balance
  slicers all have inputs on h1p. This is open.
- **The edge and error outputs disagree with the CTLE output at the model's instants.** The sample
  check of the lane bench at tt, with the aperture measured behind a bench clock driver (11.45 ps,
  codes 108, 4, 29, 29), finds 41 disagreements in 448 samples (29 edge, 12 error, 64 positions
  skipped). Every edge disagreement is early, and the count falls to 0 when the edge instants move
  4 ps earlier (meas_lane rerun on the same waveform with the instants moved), as the votes say
  (104 early, 27 late). With each clock's aperture measured behind cml2cmos (8.1 ps on ckd and
  7.9 ps on ckdb), the model picks code 111 and the same bench finds 0 edge and 12 error
  disagreements in 449 samples, with votes of 66 early and 65 late (`signoff sim
  signoff/gopar.toml lane --corner tt`).
  The 12 error disagreements remain in both runs. In each the CTLE output lies 6 to 16 mV above
  the error threshold (116.6 mV) while the slicer reads below, and the count falls to 0 with the
  threshold anywhere from 126 to 132 mV. Both error DACs hold 116.6 ± 0.2 mV at the instants, so
  the error slicers act about 12 mV above their DAC. The likely cause is the slicer's sampling
  window, which the model reduces to one instant, since averaging over a window lowers a peaked
  level. This is open, in the model.

- **The lane bench asked the model for fewer bits than it takes.** With 200 bits sent (to keep
  the lane within CI time) the bench ran `gopar_model --eval` with `--bits 200`, below the
  model's 256, so the model refused and every lane row failed after the transient had run
  (`signoff run signoff/gopar.toml`, all three corners). The eval now takes at least 256 bits,
  which hold every PRBS7 pattern after the model's own preamble. The figures of that run were
  taken again on its saved waveforms with the eval fixed, and a run of `.ci/run` on a fresh clone then gave the
  same figures.
- **The lane at every corner.** With the per-clock apertures, the retimer's own flop, the CTLE's
  top boost at 7 dB at every corner and the CTLE's input compression in the model, the lane
  carried PRBS7 through the long channel with both aggressors with no error in 144 bits at tt,
  ss and ff (lane bench in `.ci/run` on a fresh clone, transistors). The votes at the
  model's codes were 37 / 35, 33 / 39 and 34 / 38, and the model's eye agreed with the
  transistors' within 3.1, 11.7 and 7.9 %. The sample check still finds 6, 7 and 5
  disagreements in about 225 samples, most of them on error outputs near their threshold, which
  stays open. The lane transient cost 3.5, 3.2 and 3.9 CPU s a bit in the same run (4.3, 3.9
  and 4.4 in an earlier run on a machine with about ten simulations at once), against the 2
  planned.
- **The lane spent a third of its time steps on the sources' corners and a quarter of its devices
  on PI cells that never switch.** With 1 ps as the largest step the tt lane took 1.31 time points
  a ps (16770 in 12.8 ns): the four trapezoid bench clocks set four breakpoints a period each and
  the transmitters two a transition, and ngspice follows every breakpoint with a few short steps.
  The lane holds both PI codes still, so each PI's 32 weight cells fall into two groups of equal
  cells at equal nodes. Four changes were tried, each checked against the deck before it, and
  three kept:

  | change | what it does | first 2 ns of the tt lane |
  |---|---|---|
  | bench clocks, taken back | each phase an 8 GHz sine clipped by tanh, with the 25 ps trapezoid's slope at mid level (16.7 V/ns) and no breakpoints; the PI bench's boundary run at ss did not survive it (see the PI notes) | time points 3237 → 2784 in 2.5 ns, CTLE output within 1.1 mV |
  | `pi_held` | each PI as its core with one on cell and one off cell, each with a multiplier (`units`), built by `held_front` for decks whose codes stay put | 1442 → 1142 devices, the same 5074 iterations in 1.5 ns and outputs within 3 µV; `tests/pi_held.sh` holds it to `pi` at a code of every quadrant |
  | transmitters | each PWL file in a behavioural source's `pwl()` | time points 2208 → 2030, iterations 7219 → 6751 |
  | solver tolerances | `vntol` 10 µV, `abstol` 100 pA | iterations 6751 → 6381, CTLE output within 0.08 mV |

  (Lane deck of `benches/lane_deck.sh` at tt cut to 1.5 to 2.5 ns, codes 111, 15, 2, 28, 28,
  boost 3, transistors; time points and iterations from ngspice's `rusage`, which do not depend
  on the machine's load.) With all four the whole lane at tt took one time point a ps, every step
  at the 1 ps maximum, and the lane bench gave 3.70, 2.47, 2.16 and 1.95 CPU s a bit after none,
  the clocks and `pi_held`, the transmitters, and the tolerances (`bash benches/lane.sh` at tt,
  each with two to five other simulations on the machine), with 0 errors in 144 bits and an eye
  of 108.8 mV in each of the last three; ss and ff gave 1.96 and 2.07 with all four, with no
  error. CPU seconds on this machine vary by up to 40 % with its load: the same 2 ns deck took
  51 s with one other simulation running and 60 to 70 s with four. Without the clipped-sine
  clocks the lane keeps the trapezoids' breakpoints (1.19 time points a ps in the first 3 ns at
  tt), and in a run of `.ci/run` on a fresh clone, which took 25 minutes on 8 cores, the lane
  transient cost 1.81, 1.72 and 1.94 CPU s a bit at tt, ss and ff, with no error in 144 bits at
  each (transistors). The figure is not gated, since CPU seconds follow the machine's load.
- **A maximum step of 1.25 ps would save another 12 %.** Against the same 2 ns deck at a 0.5 ps
  maximum, the CTLE output differs by 1.21 mV at most (0.18 mV rms) at 1 ps, 1.31 mV (0.28 mV rms)
  at 1.25 ps and 2.18 mV (0.34 mV rms) at 1.5 ps, and `clk2g`'s edges by 0.2 to 0.3, 0.3 to 0.4
  and 0.4 to 0.6 ps. The kit's models are known to need 1 ps or less on this machine, so the
  lane keeps 1 ps.
- **The lane's CPU stays pending at 1.81 s a bit.** Three recorded attempts brought the tt lane
  from 6.7 to 1.81 CPU s a bit: the retimer's own flop with lighter dummies (3.7), then held PIs,
  breakpoint-free transmitters and Newton tolerances (1.81 in one run of `.ci/run`, 2.88 in the
  next), with a 1.25 ps maximum step studied and refused above. Neither the pulsed-latch demux
  (about 8 % of the devices) nor the dummies (1.5 %) would keep the figure under 2 s in a run as
  loaded as the second, and the machine has no instruction counter (`perf stat` reports
  instructions as not supported), so no load-free count stands in. The whole of `.ci/run` takes
  25 to 30 minutes on 8 cores, inside its aim. `lane.cpu` stays in `signoff/pending` with its
  best figure.
- **The block tables ran on one core, one part after another.** `make model CORNER=tt
  CHANNEL=short PPM=200 SEED=3` took 5 min 45 s on a fresh clone, of which the model took 1.6 s.
  On an idle machine the front end took 10 s, the slicer offset 5 s, the aperture 85 s in three
  dependent transients (10, 27 and 47 s) and the PI table 89 s (`benches/blocks.sh` at tt).
  `benches/blocks.sh` now runs the four parts side by side, longest first, with at most
  `BLOCK_JOBS` ngspice runs at once, and gives each part a folder of its own. A shared folder is
  not safe, because every bench script rewrites its folder's `.spiceinit` and an ngspice run
  starting in that moment may read it empty. `make model` builds the model while the tables run,
  since they need only the measurement tools. Every table file came out byte for byte equal to
  the one-core run, at tt and at ss (`cmp` of the twelve tables from `benches/blocks.sh` before and
  after), so no tolerance is needed. The PI table is not split into chunks of codes, because its
  one run is no longer than the aperture's chain, which cannot be split without moving its trials
  and sets the floor. This machine was shared with other simulations, and these runs used at
  most four cores. On a fresh clone with `BLOCK_JOBS=4`, build included, `make model` took
  1 min 46 s at a load average of about 5 from other work, 92 s of it in the tables. With
  `BLOCK_JOBS=3` it took 2 min 5 s (the offset still inside the aperture part) and 2 min 24 s on
  fresh clones at load averages of about 2 and 6, where the aperture's chain alone took 116 and
  123 s, so the figure follows the machine's load. Under `signoff`, `signoff sim
  signoff/gopar.toml lane --corner tt` with `BLOCK_JOBS=4` gave the lane figures of the results
  table again (0 errors in 144 bits, 108.8 mVppd, codes 111, 2, 28, 28, transistors).
- **The energy is split by block group.** Each group takes the lane supply through its own
  zero-volt source: front end, retimer and demux in `netlists/rx_lane.sp`, and the two PIs and the
  two cml2cmos buffers inside the front in the deck (`benches/lane_deck.sh`), so the front's group
  is its ammeter less those two. `meas_lane --supply-split` integrates each over the total's
  window and stops when the groups miss `i(vlane)` by more than 0.1 %. In `signoff sim
  signoff/gopar.toml lane --corner tt` (15.8 CPU minutes on one shared core, 3.30 CPU s a bit in
  the transient) the total stayed 0.296 pJ/bit, with the front end at 0.163, the PIs at 0.075,
  the cml2cmos buffers at 0.032, the retimer at 0.012 and the demux at 0.013 pJ/bit
  (schematic, 144 bits compared, 0 errors). The bench clocks' drive of the PI inputs and the
  25 µA reference come from bench sources and are in no group.
- **The first ammeters stopped the tt lane at 469 ps.** With the front's ammeter placed first,
  the transient stopped on a time step too small at `rstb` (the demux reset), while the same deck
  without ammeters ran past 1 ns, and the waveforms up to the stop agreed with it to 0.5 µA of supply
  current. Other placements stopped at the initial time point (the three ammeters of
  `rx_lane` without the two in the front, every group but the demux, or the ammeters after the
  blocks) or at 383 ps (retimer and demux on one ammeter). With the ammeters in
  the order demux, retimer, front the whole run completed. The cause is not found: the lane's
  start from initial conditions converges on the matrix's order, which any change to the lane
  netlist can move, so a lane that stops this way should be checked against the same deck with
  its ammeters removed.


- **The lane's samples agree at every corner on the merged tree.** The lane bench at 9c2ca7b,
  with the dff's ckp pmos, the wider dfe_mux, dff_rt's keeper and the sense-resistor deck, found
  the edge and error outputs in agreement with the CTLE output at the model's instants in 221 of
  221 samples at tt, 213 of 213 at ss and 225 of 225 at ff (`signoff sim … lane`, one core a
  corner, transistors), against 1 of 222 wrong at tt before. We did not trace which change moved
  the tt sample, so `lane_samples_agree` left the pending list on these runs alone.
- **The data and edge clocks sit 0.5 UI apart in the lane.** The model places `cke` and `ckeb`
  at the data PI's table 32 codes on, which the PI bench measures with its own clock loads, so a
  load that the lane carries and that bench does not could move the edge samples unseen. The lane
  bench now saves the four slicer clocks (`xlane.ckd`, `xlane.ckdb`, `xlane.cke`, `xlane.ckeb`)
  and `meas_clocks` takes the delay from each rising `ckd` to the next rising `cke`, and from
  `ckdb` to `ckeb`, at half supply over the compared window (from the first ck0 edge after the
  preamble to the end, 68 or 69 edges). Row `lane_clock_offset` holds the larger of the two mean
  delays within one code (0.98 ps) of 31.25 ps. The bench also prints what the model assumes, the
  data columns of the run's own PI table between the data and edge codes.

  | corner | codes (data, edge) | ckd → cke | ckdb → ckeb | farthest single edge from 31.25 ps | model's table, ckd → cke and ckdb → ckeb | lane against model |
  |---|---|---|---|---|---|---|
  | tt | 110, 14 | 31.226 ps | 31.232 ps | 0.049 ps | 30.089, 32.365 ps | 1.137 ps |
  | ss | 88, 120 | 31.261 ps | 31.268 ps | 0.337 ps | 30.246, 31.297 ps | 1.015 ps |
  | ff | 1, 33 | 31.199 ps | 31.207 ps | 0.070 ps | 30.794, 31.761 ps | 0.554 ps |

  (`signoff sim signoff/gopar.toml lane --corner c` at c26241a, one core a corner, transistors.)
  `lane_clock_offset` reads 0.024, 0.018 and 0.051 ps, so the clock-balance dummies leave the
  lane's edge clocks within 0.06 ps of 0.5 UI at every corner. The clocks swing rail to rail with
  14.8 ps from 20 to 80 % at tt, and `ckd` to `ckdb` is 62.495 ps and `cke` to `ckeb` 62.500 ps.
  The other lane figures of these runs equal those of the results table (0 errors in 144, 136 and
  144 bits). The lane transient took 40618, 38655 and 45790 iterations on 12830, 12829 and 12831
  time points, the same 40618 at tt as before the four saved clocks, and read 2.07, 1.92 and
  2.02 CPU s a bit at a load average of 5 to 7.
- **The model's PI table puts the edge clocks up to 1.1 ps off the lane's.** In the same runs the
  table's delays miss the lane's by 1.137 ps at tt, 1.015 ps at ss and 0.554 ps at ff, with
  opposite signs on the two pairs, so the table's `ckd` and `ckdb` are not 62.5 ps apart. At tt
  the table gives 61.47 ps from `ckd` to `ckdb` at code 110 and 63.75 ps at code 14, and across
  the table it runs from 61.25 ps in codes 72 to 120 to 63.75 ps in codes 8 to 64, where the lane
  reads 62.50 ps. The table's sweep holds each code for two periods and takes its edges in the
  second, before the clocks have settled. We ran the same sweep at tt with each code held for eight
  periods (a scratch copy of `benches/pi.sh` with `hold_periods` at 8, `PI_CODE_STEP=4`,
  transistors): `ckd` to `ckdb` then stays within 62.46 to 62.55 ps at every measured code, the
  delays 32 codes on within 31.14 to 31.31 ps, and at codes 110 and 14 the table gives 31.149
  and 31.222 ps against the lane's 31.226 and 31.232 ps. The sweep took 100 CPU s against
  31 s with two periods. The table's mean data-to-edge delay, which the PI bench prints, reads
  31.250 ps either way, because the error changes sign across the code range. The likely cause is
  the self-bias of cml2cmos's AC-coupled inputs (20 fF and 40 kΩ, 0.8 ns or 6.4 periods at tt),
  which was not traced to a node. This is open. The model's odd and edge instants carry the
  error, while `lane_clock_offset` judges the lane alone and is met. A longer hold in the block
  tables would move the model's codes and every model row, and would lengthen the PI part of
  every block table run, so it was not made here.
- **The first clock delay run found no slicer clocks.** The deck saved `xlane.xfront.ckd` and
  ngspice stopped at `wrdata` with "no such vector", after the whole tt transient. The slicer
  clocks are ports of `rx_front`, so their nets belong to `rx_lane` and are named `xlane.ckd` to
  `xlane.ckeb`. A 30 ps copy of the deck confirmed the names before the corners were run again.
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
  transistor slicers sample earlier than the model's table says. This is open. The likely causes
  are the aperture, which is measured behind a bench clock driver rather than cml2cmos, and the
  one-path PI table, whose odd edge depends on the duty of cml2cmos at the corner. The odd-bit
  errors at ss came from the retimer (above).
  transistor slicers sample earlier than the model's table says. At ss the odd slice made 10
  errors in 178 bits while the CTLE eye at the table's instants was 99.9 mV wide open, all on odd
  bits. The aperture was the cause of the imbalance (see Slicer). With the new table the model's
  lock code moved from 108 to 111 at tt and from 84 to 96 at ss, where the transistors' S-curve
  crosses within 0.2 codes of the model's (see S-curve). The lane bench has not been rerun at the
  new codes, and the odd-bit errors at ss are not explained by this.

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
retimer bench holds its slack against the setup and hold that it states for its flop (13 and
−4 ps in the first run, 26 and −18 ps for the reworked retimer's flop in the second).

After its table `make crossed` also runs the DFE slack bench's hold case at ff_rc_high (wl 1,
the rank-1 hold by push-out and its mismatch allowance, as the `dfe_timing` bench does at ff).
Run alone at 84068cd (`WL=1 SLACK_SWEEPS=hold SLACK_MISMATCH=1 benches/dfe_slack.sh ff_rc_high`,
schematic, 161 CPU s) it gives a push-out hold of −0.18 ps, allowances of 0.63 ps for the data
captures and 0.56 ps for the error and edge captures, and a worst hold slack less its allowance
of +47.00 ps at the even edge capture (47.56 ps before it). No whole run of `make crossed` was
made with it.

The first run was `make crossed` at commit c63e34e, with every figure from the schematic. It took
3087 CPU seconds, most of it in the PI sweeps at the hot corners (520 s each) and the retimer
bench (300 s each). The cold PI and slack benches stop within 20 s.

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

We ran it again after the retimer, demux, CTLE, DAC and slicer benches changed, at commit
0733882 (the retimer and the first three offset runs at ac74469, which differs from it only in
the slack bench and the S-curve files). To fit the time it ran in parts into `build/crossed2`,
with `CROSSED_BENCHES`, `CROSSED_CORNERS` and `CROSSED_JOBS`, and the table was then printed with
`scripts/crossed.sh --table build/crossed2`. The PI was not rerun, because its deck and every
cell in it changed only in comments since the first run, so the PI rows of the first run stand.
The second run took 2764 CPU seconds, 1716 of them in the new offset bench. With the PI sweeps
and with the cold benches running to their end, a whole run would take about 5000 CPU seconds,
or about 45 minutes on two cores.

| block | figure | limit | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | result |
|---|---|---|---|---|---|---|---|
| slicer | resolve time, 20 mV (ps) | <= 50 | bench failed | 30.17 | 41.56 | bench failed | fail |
| slicer | offset, \|mean\| + 3 sigma (mV) | <= 15 | 14.66 | 13.63 | 14.17 | 12.73 | pass |
| PI and cml2cmos | backward steps over 128 codes | <= 0 | not run | not run | not run | not run | fail |
| PI and cml2cmos | largest step (ps) | <= 3 | not run | not run | not run | not run | fail |
| CTLE | peaking at 8 GHz, boost 0 (dB) | 0 to 7 | -0.1155 fail | -0.158 fail | -0.04994 fail | -0.3468 fail | fail |
| CTLE | peaking at 8 GHz, boost 1 (dB) | 0 to 7 | 2.78 | 1.715 | 1.681 | 2.842 | pass |
| CTLE | peaking at 8 GHz, boost 2 (dB) | 0 to 7 | 5.225 | 3.833 | 3.498 | 5.674 | pass |
| CTLE | peaking at 8 GHz, boost 3 (dB) | 0 to 7 | 8.111 fail | 6.51 | 5.645 | 9.192 fail | fail |
| CTLE | -3 dB bandwidth, boost 0 (GHz) | >= 10 | 35.73 | 38.89 | 47.83 | 27.68 | pass |
| threshold DAC | backward steps over 127 codes | <= 0 | 0 | 0 | 0 | 0 | pass |
| threshold DAC | full scale, smaller of codes +63 and -63 (mV) | none | 246.4 | 241.5 | 216.8 | 298.4 | reported |
| DFE | loop slack, flop to mux to flop (ps) | >= 0 | bench failed | 31.57 | 18.81 | bench failed | fail |
| DFE | slicer-path slack (ps) | >= 0 | bench failed | 41.2 | 22.69 | bench failed | fail |
| retimer and demux | bits compared | >= 192 | 192 | 192 | 192 | 192 | pass |
| retimer and demux | order errors | <= 0 | 0 | 0 | 0 | 0 | pass |
| retimer and demux | retimer setup slack (ps) | >= 0 | 19.19 | 25.65 | 19.99 | 26.46 | pass |
| retimer and demux | retimer hold slack (ps) | >= 0 | 25.81 | 29.61 | 22.53 | 33.99 | pass |

- **The reworked retimer passes at every crossing.** 0 order errors in 192 bits, with at least
  19.2 ps of setup and 22.5 ps of hold slack against the new flop's 26 ps setup and −18 ps hold.
  The odd capture race of the first run is gone.
- **The reworked DAC solves every code at ss_cold**, and stays monotonic at every crossing.
- **The resolve bench now fails at both cold crossings.** It loads the slicer with a dfe_mux and a
  rank-1 dff, so it meets the flop's cold operating point above (the log shows
  `xdata_flop.mfn` at NaN and names node `ck_in`). The first run's bench, without the flop, gave
  42.2 ps at ss_cold and 23.4 ps at ff_rc_high, so the slicer itself resolves in time there.
- **The offset is largest at ss_cold**, 14.66 mV with the fitted method, against 13.3, 12.5 and
  13.9 mV at tt, ss and ff, which leaves 0.34 mV to the limit.
- **The new CTLE's top boost spreads from 5.6 to 9.2 dB.** Boost 3 is set for 7.0 dB at ss, and the
  crossings give 8.1 dB at ss_cold, 9.2 dB at ff_rc_high, 6.5 dB at ff_hot_low and 5.6 dB at
  ss_rc_low, where the low resistors cut gm·Rs. Boost 0 reads −0.05 to −0.35 dB. The locked tt
  corner already gives 7.7 and −0.2 dB, so the 0 to 7 dB reading fails there too. This is open
  for the CTLE.
- **The DFE slack is unchanged.** It stops at both cold crossings for the flop's operating point,
  and the loop slack is 31.6 ps at ff_hot_low and 18.8 ps at ss_rc_low.

The slicer aperture bench, the CTLE transient, the lane and the model were not run at the crossed
corners.

A third run followed the dff fix (its stack nodes shared, see Flip-flops), at commit 3c20a8f, in
parts into `build/crossed3` with `CROSSED_JOBS=1` on one core that another job also used, and
the table was printed with `scripts/crossed.sh --table build/crossed3`. It covers the benches
that hold the dff (slicer, DFE slack, and the PI at the cold crossings), the CTLE, the DAC and
the retimer. The offset bench and the PI at the hot crossings were not rerun, so their figures
stand from the runs above, and the offset rows are left out of the table below. The PI rows read
fail only for their cells that were not run. These parts took 2559 CPU seconds, 1114 of them in
the two PI sweeps and 772 in the retimer. Every figure is from the schematic.

| block | figure | limit | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | result |
|---|---|---|---|---|---|---|---|
| slicer | resolve time, 20 mV (ps) | <= 50 | 44.7 | 31.08 | 45.22 | 24.24 | pass |
| PI and cml2cmos | backward steps over 128 codes | <= 0 | 0 | not run | not run | 0 | fail |
| PI and cml2cmos | largest step (ps) | <= 3 | 1.579 | not run | not run | 1.588 | fail |
| CTLE | peaking at 8 GHz, boost 0 (dB) | 0 to 7 | -0.1614 fail | -0.1889 fail | -0.07576 fail | -0.4019 fail | fail |
| CTLE | peaking at 8 GHz, boost 1 (dB) | 0 to 7 | 2.731 | 1.682 | 1.653 | 2.782 | pass |
| CTLE | peaking at 8 GHz, boost 2 (dB) | 0 to 7 | 5.176 | 3.799 | 3.471 | 5.613 | pass |
| CTLE | peaking at 8 GHz, boost 3 (dB) | 0 to 7 | 8.062 fail | 6.475 | 5.617 | 9.131 fail | fail |
| CTLE | -3 dB bandwidth, boost 0 (GHz) | >= 10 | 33.28 | 36.49 | 44.51 | 26.02 | pass |
| threshold DAC | backward steps over 127 codes | <= 0 | 0 | 0 | 0 | 0 | pass |
| threshold DAC | full scale, smaller of codes +63 and -63 (mV) | none | 246.4 | 241.5 | 216.8 | 298.4 | reported |
| DFE | loop slack, flop to mux to flop (ps) | >= 0 | bench failed | 33.82 | 21.14 | bench failed | fail |
| DFE | slicer-path slack (ps) | >= 0 | bench failed | 38.96 | 16.87 | bench failed | fail |
| retimer and demux | bits compared | >= 192 | 192 | 192 | 192 | 192 | pass |
| retimer and demux | order errors | <= 0 | 0 | 0 | 0 | 0 | pass |
| retimer and demux | retimer setup slack (ps) | >= 0 | 61.34 | 56.45 | 63.64 | 52.48 | pass |
| retimer and demux | retimer hold slack (ps) | >= 0 | 24.29 | 28.9 | 21.39 | 28.83 | pass |

- **The dff now finds its operating point at −20 °C.** The slicer bench, which loads the slicer
  with a mux and a rank-1 flop, resolves in 44.7 ps at ss_cold and 24.2 ps at ff_rc_high. The PI
  sweep runs at both cold crossings and is monotonic, with its largest step 1.58 and 1.59 ps
  (520 and 594 CPU seconds). The PI bench still starts from an operating point without its clock
  loads. A scratch copy of the sweep deck of each cold run, with its loads in place and `op` in
  place of the transient, solved in 1.7 CPU s at ss_cold and 0.9 s at ff_rc_high, while the same
  deck with the old dff fails at ss_cold after 131 s (node `iref`). The same deck at ff, and the
  aperture bench's netlist with its clock loads at ss_cold, ff_rc_high and ff, also solved without
  a gmin or source stepping failure, so neither bench needs its start without the loads at these
  corners any more. The slack bench's setup search,
  two dffs behind muxes, now runs to its end at ss_cold, ff_rc_high and ff.
- **The slack bench still stops at −20 °C, now on dff_rt.** Its deck of both slices presents the
  retimer's input with six dff_rt flops, parked with ck low and ckb high. Their slaves are clocked
  inverters, and with both clocked devices off the stack nodes `sp` and `sn` are set only by
  leakage, the fault that the dff had. The op fails at ss_cold, ff_rc_high and ff (node
  `xdrv_ckd.in`). A scratch op of the ss_cold deck with 1 GΩ from `sp` and `sn` of each dff_rt to
  ground converged in 5 CPU s, while 1 GΩ on q alone did not. A scratch copy of the tree with
  dff_rt's stack nodes shared in both stages, which leaves its d pin the same two gates, ran the
  whole bench:

  | corner | loop slack | slicer-path slack | dff setup |
  |---|---|---|---|
  | ss_cold | +22.18 ps | +20.85 ps | 10.65 ps |
  | ff_rc_high | +37.24 ps | +49.73 ps | 6.60 ps |
  | ff | +38.39 ps | +50.97 ps | 6.46 ps |

  These figures come from that scratch copy, not from the project's cells. The fix belongs in
  dff_rt, which must also keep its own timing in the retimer, so it is open for dff_rt. The divider
  (`div2`) holds the same clocked stacks as the old dff.
- **The CTLE's top boost still spreads from 5.6 to 9.1 dB**, 8.1 dB at ss_cold and 6.5 dB at
  ff_hot_low, and boost 0 reads −0.08 to −0.40 dB, within 0.1 dB of the second run.
- **The DAC figures repeat those of the second run**, monotonic at every crossing.
- **The retimer and demux pass at every crossing**, with 0 order errors in 192 bits and at least
  52.5 ps of setup and 21.4 ps of hold slack.

A fourth run followed dff_rt's output keeper and div2's shared stack nodes (see Flip-flops), at
commit 7096feb. Only the two benches that hold those cells ran, the slack bench and the retimer,
with `CROSSED_BENCHES="slack retimer" CROSSED_JOBS=1` into `build/crossed4` on one core that the
lane run at ss shared. They took 1644 CPU seconds, 602 in the slack bench and 1042 in the
retimer. The slicer, PI, CTLE and DAC hold neither cell, so the table repeats their rows from the
third run. The PI's hot cells read
fail only because they were not run there (the first run gave 0 backward steps and largest steps
of 1.353 and 1.609 ps). Every figure is from the schematic.

| block | figure | limit | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | result |
|---|---|---|---|---|---|---|---|
| slicer | resolve time, 20 mV (ps) | <= 50 | 44.7 | 31.08 | 45.22 | 24.24 | pass |
| PI and cml2cmos | backward steps over 128 codes | <= 0 | 0 | not run | not run | 0 | fail |
| PI and cml2cmos | largest step (ps) | <= 3 | 1.579 | not run | not run | 1.588 | fail |
| CTLE | peaking at 8 GHz, boost 0 (dB) | 0 to 7 | -0.1614 fail | -0.1889 fail | -0.07576 fail | -0.4019 fail | fail |
| CTLE | peaking at 8 GHz, boost 1 (dB) | 0 to 7 | 2.731 | 1.682 | 1.653 | 2.782 | pass |
| CTLE | peaking at 8 GHz, boost 2 (dB) | 0 to 7 | 5.176 | 3.799 | 3.471 | 5.613 | pass |
| CTLE | peaking at 8 GHz, boost 3 (dB) | 0 to 7 | 8.062 fail | 6.475 | 5.617 | 9.131 fail | fail |
| CTLE | -3 dB bandwidth, boost 0 (GHz) | >= 10 | 33.28 | 36.49 | 44.51 | 26.02 | pass |
| threshold DAC | backward steps over 127 codes | <= 0 | 0 | 0 | 0 | 0 | pass |
| threshold DAC | full scale, smaller of codes +63 and -63 (mV) | none | 246.4 | 241.5 | 216.8 | 298.4 | reported |
| DFE | loop slack, flop to mux to flop (ps) | >= 0 | 23.46 | 34.09 | 22.69 | 37.72 | pass |
| DFE | slicer-path slack (ps) | >= 0 | 22.52 | 40.3 | 18.38 | 50.91 | pass |
| retimer and demux | bits compared | >= 192 | 192 | 192 | 192 | 192 | pass |
| retimer and demux | order errors | <= 0 | 0 | 0 | 0 | 0 | pass |
| retimer and demux | retimer setup slack (ps) | >= 0 | 63.92 | 59.03 | 66.86 | 54.4 | pass |
| retimer and demux | retimer hold slack (ps) | >= 0 | 21.6 | 25.9 | 18.18 | 25.26 | pass |

- **The slack bench now runs at both cold crossings.** Its operating point solves with the six
  parked dff_rt flops, and both slacks are positive at every crossing, smallest at ss_rc_low
  (+18.38 ps on the slicer path). At ss_cold it reads +23.46 ps loop and +22.52 ps slicer-path
  slack with a dff setup of 10.31 ps, close to the scratch copy with shared dff_rt nodes above
  (+22.18 and +20.85 ps). `make slack` at ff reads +38.72 and +52.11 ps.
- **The retimer and demux still pass at every crossing**, with 0 order errors in 192 bits and at
  least 54.4 ps of setup and 18.2 ps of hold slack (21.4 ps in the third run, at ss_rc_low both
  times). The bench's power is 585, 645, 567 and 825 µW at ss_cold, ff_hot_low, ss_rc_low and
  ff_rc_high, which no limit gates.
- **With the slack bench, the PI sweep and the slicer bench all running at the cold crossings**,
  no bench of the table stops at −20 °C for a flop's operating point any more. The CTLE's boost
  spread stays open.

The CTLE's rows then moved to a table of their own, which `scripts/crossed.sh` prints after the
crossings' table. The CTLE bench runs at tt, ss and ff as well as at the crossings, every boost
is printed at both gains, boost 0 is held to 0 ± 0.5 dB and boost 3 to 7 to 8.5 dB at the normal
gain, and the tail's and input pair's Vds margins must stay positive. The degeneration that
follows gm closed that table at 020e671, in `CROSSED_JOBS=1 CROSSED_BENCHES=ctle bash
scripts/crossed.sh` (17 CPU seconds, schematic). The other benches were not run again for it, so
their rows stand from the fourth run above. Front end has the attempts behind it.

| block | figure | limit | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | result |
|---|---|---|---|---|---|---|---|---|---|---|
| CTLE | peaking at 8 GHz, boost 0 (dB) | -0.5 to 0.5 | 0.01135 | 0.1516 | -0.1291 | 0.1234 | -0.04893 | 0.0752 | -0.1262 | pass |
| CTLE | peaking at 8 GHz, boost 1 (dB) | 0 to 7 | 2.342 | 2.632 | 1.738 | 2.732 | 1.886 | 2.074 | 2.452 | pass |
| CTLE | peaking at 8 GHz, boost 2 (dB) | 0 to 7 | 4.842 | 4.961 | 4.102 | 5.174 | 4.311 | 4.493 | 4.887 | pass |
| CTLE | peaking at 8 GHz, boost 3 (dB) | 7 to 8.5 | 7.951 | 7.738 | 7.243 | 8.055 | 7.514 | 7.644 | 7.738 | pass |
| CTLE, lower gain | peaking at 8 GHz, boost 0 (dB) | none | -0.04962 | 0.04292 | -0.08983 | -0.03975 | -0.01899 | 0.08389 | -0.2747 | reported |
| CTLE, lower gain | peaking at 8 GHz, boost 1 (dB) | none | 2.376 | 2.654 | 1.842 | 2.673 | 2.001 | 2.135 | 2.471 | reported |
| CTLE, lower gain | peaking at 8 GHz, boost 2 (dB) | none | 4.947 | 5.074 | 4.257 | 5.185 | 4.497 | 4.599 | 5.013 | reported |
| CTLE, lower gain | peaking at 8 GHz, boost 3 (dB) | none | 8.122 | 7.933 | 7.449 | 8.129 | 7.77 | 7.795 | 7.959 | reported |
| CTLE | -3 dB bandwidth, boost 0 (GHz) | >= 10 | 38.79 | 38.59 | 37.33 | 37.82 | 41.09 | 49.01 | 30.74 | pass |
| CTLE | supply current (mA) | none | 2.057 | 1.989 | 2.107 | 1.976 | 2.088 | 1.994 | 2.105 | reported |
| bias | supply current (uA) | none | 56.46 | 54.95 | 59.41 | 52.28 | 59.63 | 56.99 | 57.16 | reported |
| CTLE | tail Vds over vdssat (mV) | >= 0 | 153.3 | 74.11 | 222.3 | 92.51 | 147.9 | 77.42 | 219.7 | pass |
| CTLE | input pair Vds over vdssat (mV) | >= 0 | 112 | 79.78 | 139.6 | 117.4 | 92.69 | 130 | 85.72 | pass |

## Wire loads

ASAP7 draws no analog block, so `make wireload CORNER=c` stands in for the layout. It runs
`benches/lane.sh` twice at once, in `build/wireload/c/wl1` and `build/wireload/c/wl2`, with `WL`
at 1 and 2. Every wire capacitor in the cells, the netlists and the bench decks carries the factor
`wl`, so local and between-block loads double together. Each half makes its own block tables,
finds its own codes blind on the model at 0 ppm, runs the transistor lane at them and takes the
timing margin from its own acquisition. Each half gets half of `BLOCK_JOBS` for its tables. The
script fails when either half fails, and `benches/wireload.sh --report FOLDER` prints the figures
of a finished invocation again.

| figure | tt, wl 1 | tt, wl 2 | ss, wl 1 | ss, wl 2 | ff, wl 1 | ff, wl 2 |
|---|---|---|---|---|---|---|
| lane errors (schematic) | 0 in 144 bits | 0 in 144 bits | 0 in 136 bits | 0 in 136 bits | 0 in 144 bits | 0 in 144 bits |
| inner eye at the CTLE output (schematic) | 107.4 mVppd | 106.2 mVppd | 112.0 mVppd | 108.5 mVppd | 89.8 mVppd | 90.5 mVppd |
| eye at the same codes (model) | 108.4 mVppd | 104.8 mVppd | 130.6 mVppd | 123.7 mVppd | 85.0 mVppd | 83.4 mVppd |
| timing margin at the worse of ±15 mV (model) | 0.380 UI | 0.365 UI | 0.442 UI | 0.368 UI | 0.358 UI | 0.354 UI |
| early and late sides (model) | 0.190, 0.257 UI | 0.182, 0.251 UI | 0.228, 0.221 UI | 0.184, 0.245 UI | 0.179, 0.250 UI | 0.177, 0.251 UI |
| margin at the nominal thresholds (model) | 0.514 UI | 0.510 UI | 0.526 UI | 0.493 UI | 0.512 UI | 0.521 UI |
| dither (model) | 4.375 codes p-p | 3.75 codes p-p | 4.375 codes p-p | 6.375 codes p-p | 3 codes p-p | 2 codes p-p |
| front-end noise from the tables (schematic) | 0.484 mV rms | 0.470 mV rms | 0.552 mV rms | 0.532 mV rms | 0.424 mV rms | 0.414 mV rms |
| codes found: data, edge, h1, error A, error B, boost (model) | 110, 14, 2, 28, 28, 3 | 103, 7, 2, 28, 28, 3 | 88, 120, 3, 25, 25, 3 | 77, 109, 3, 25, 25, 3 | 1, 33, 3, 28, 28, 3 | 121, 25, 3, 28, 28, 3 |
| lane's own early / late votes (schematic) | 28 / 44 | 38 / 34 | 39 / 28 | 45 / 23 | 28 / 44 | 34 / 38 |
| latency of the best alignment (schematic) | 44 UI | 44 UI | 42 UI | 38 UI | 44 UI | 44 UI |
| energy (schematic) | 0.305 pJ/bit | 0.327 pJ/bit | 0.266 pJ/bit | 0.290 pJ/bit | 0.347 pJ/bit | 0.373 pJ/bit |
| lane CPU a bit (schematic) | 3.24 s | 2.93 s | 2.99 s | 2.87 s | 4.17 s | 3.80 s |

Each corner comes from one `make wireload CORNER=c BLOCK_JOBS=1 MODEL_JOBS=1` on one core, on the
tree with the dff's second master pmos and the wider dfe_mux (end of this section) and the 24-fin
cml2cmos. ss and tt ran side by side on that core, and ff alone after them. Both halves together
took 26.4 CPU minutes at ss, 28.2 at tt and 35.5 at ff. The margin is the model's estimate at
1e-12 with 0.01 UI rms of random jitter and each half's own front-end noise, from 736,000 bits of
acquisition, and the estimated error rate at the mean phase is below the printed floor of 1e-300
in every half. Each lane compares 136 or 144 bits, so it proves no low error rate. The lane's edge
and error samples agreed with the CTLE output at the model's instants in every half but tt at
wl 2, where one error sample of 224 disagreed (`gopar:spec:lane_samples_agree` is pending for
such samples at tt). The ss half at wl 2 found the codes of the failing deck below except h1
(77, 109, 3, 25, 25, boost 3). Its own early and late votes split 45 to 23, an imbalance of 0.32
against the 0.3 that the lane bench's row allows at wl 1, where this run gives 0.16. The earlier
runs with the 36-fin cml2cmos also read 0 errors at both loads, with the margin at ss falling
from 0.439 to 0.401 UI against 0.442 to 0.368 UI here. The slower clocks of the 24-fin driver are
the likely cause of the larger fall, which was not checked.

- **At ss the wl 2 half first stopped in its block tables.** The slicer aperture bench found
  9.5 ps (ckd) and 10.0 ps (ckdb), and the worst fine trial that one aperture left unexplained
  stood 8.65 mV from zero, past the bench's limit of 8 mV (6.4 mV at wl 1). Those trials were
  full-swing decisions against the slicer's previous one. The cause was the slicer's incomplete
  precharge of xs and xr, which carried its last decision and the input during precharge into the
  next one (Slicer). With the precharge fixed the bench leaves no fine trial unexplained at ss at
  either load, and the limit was not raised.
- **With that limit raised, the ss lane at wl 2 made 21 errors in 136 bits, all on even outputs.**
  That diagnostic ran the wl 2 half at ss from a scratch copy whose aperture bench allowed 10 mV
  (codes 84, 116, 3, 25, 24, margin 0.417 UI from the model). The odd outputs matched at a latency
  of 38 and the even ones at none. The cause was the retimer's even rank 3, whose 1 UI setup from
  ck8b to ck8 closed with the doubled loads, and it was fixed in the retimer (Flip-flops, mux,
  divider, retimer and demux).
- **After both fixes the ss lane at wl 2 makes 9 errors in 136 bits, all 1s read as 0s.** They
  fall on both parities at the best latency of 38. We reran that half's lane deck with the slices,
  the retimer and the divider outputs saved (scratch copy, transistors). Every slicer decision
  agreed with the CTLE output at its clock plus the 15.6 ps aperture, so the errors arise after the
  slicers, in two places.
  - Three rank-1 captures left their flop's output creeping between the rails (one `d_even` reached
    0.34 V 57 ps after `ckeb`). In each the select and the data of the mux changed together, and
    the mux output settled only 10.1 to 10.6 ps before the capture edge. The clocks from
    cml2cmos swing only from 0.02 to 0.61 V there, with 30.4 ps from 20 to 80 % (28.7 ps and
    0.62 V before the slicer's precharge grew). The DFE slack bench, which has clocks of its own,
    still gives 11.4 ps on the slicer path and 15.0 ps on the loop at ss with wl 2
    (`WL=2 benches/dfe_slack.sh ss`), so it does not see this.
  - The demux outputs read at the rising edge of `clk2g` stood between 0.1 and 0.55 V 24 times in
    176 reads. A rising output climbs to about 0.52 V while ck2 is high and then floats, since the
    6-fin slave of the output flop drives 50 µm of doubled wire and the logic load at ss. Four
    outputs stayed at 0.11 to 0.19 V and were read as 0. Why those four started late was not
    found. ck2 rises 0 to 4 ps before ck8 in this run, near the ck8 edges on which the shift
    stages change.

  In the same deck a dfe_mux with a 12-fin select inverter and a 12-fin output driver (8 and 9 fins
  now) moved the mux outputs 0.8 ps earlier and left 2 errors, both at the demux outputs, and a
  3-fin master gate in the dff as well left 2. Neither change was taken, since neither clears the
  half. The fixes open are stronger demux output flops or a ck2 placed away from the ck8 edges,
  and more drive from cml2cmos or a faster rank-1 loop at ss with doubled loads.
- **The 9 errors at ss with wl 2 came from drive too weak for the doubled loads, in three places.**
  We reran that half's lane deck (codes 77, 109, 4, 25, 25, boost 3) with the four slice clocks,
  every slicer, mux and rank-1 output, ck8, ck8b, ck2, ck2b, the divider outputs, every retimer
  and demux stage and each output flop's master node saved (transistors). It made the same 9
  errors in 136 bits. For every flop we compared the data just before each capture edge with q
  after it and measured the data's window on both sides of the edge.
  - The slicers were not at fault. The error and edge captures matched at every edge, with at
    least 24.1 ps from their last data crossing to the edge.
  - The rank-1 data captures had at worst 10.1 ps (even, on ckeb) and 10.6 ps (odd, on cke), and
    three of them (5.13, 8.26 and 8.94 ns) left q creeping, as found before. In the one at
    8.94 ns the select fell 27 ps before the mux output rose. The clocks' 0.02 to 0.61 V swing and 25.4 ps from 20
    to 80 % lengthen both the flop's clock to q and its setup (Phase interpolator and clock
    buffers).
  - The retimer and demux stages left q between the rails (Flip-flops, mux, divider, retimer and
    demux), and 39 stage-to-stage captures in the shift registers disagreed with their data.
  - ck2b fell 61 ps after ck2, so the output flops took part of the bit that followed.

  Two fixes were then run on copies of the same deck with the same codes.

  | change | errors in 136 bits | rank-1 windows, even and odd | output reads between 10 and 90 % |
  |---|---|---|---|
  | none | 9 | 10.1, 10.6 ps | 92 of 432 |
  | dff_rt, ck8 and ck2 buffers, ck2b from bc1 | 4 | 10.0, 10.5 ps | 0 of 432 |
  | the same and cml2cmos with 36-fin drivers | 0 | 11.5, 11.8 ps | 0 of 408 |

  The second row leaves the rank-1 loop as it was, and its 4 errors are that loop's. The third made
  the full runs above. Its edge and error samples disagreed with the CTLE output 17 times, because the
  faster clocks moved the sampling instants away from the tables of the old cml2cmos that chose
  the codes. The full runs above made their own tables and showed no such disagreement.
- **The DFE slack bench did not run its slices at wl 2.** Its deck set `wl` to 1 itself, so
  `WL=2 benches/dfe_slack.sh ss` doubled only the setup search's loads, and its rvt clock driver
  gave 0.03 to 0.60 V and 28.5 ps from 20 to 80 % at ss with wl 2. The deck now takes `wl` from the
  bench, and its clock driver is the last two stages of cml2cmos (6 and 24 lvt fins). With both,
  `WL=2 benches/dfe_slack.sh ss` gives +0.07 ps on the slicer path and −43.64 ps on the loop
  against a dff setup of 12.21 ps, a loop capture that takes the wrong value as in the lane, and
  `make slack` gives +14.92 and +18.50 ps at ss and +38.42 and +29.65 ps at tt.
  With the 36-fin stages of the attempt above it gave +1.76 ps on the slicer path and +1.58 ps on
  the loop at ss with wl 2 against a dff setup of 11.89 ps, and +18.41 and +16.10 ps at wl 1
  against 9.35 ps (transistors).
- **The last 4 errors at ss with wl 2 were the rank-1 loop's setup, and the fix went into the dff
  and the mux rather than cml2cmos.** The 36-fin cml2cmos had cleared them but broke pi_monotonic
  at ss (Phase interpolator and clock buffers). `WL=2 benches/dfe_slack.sh ss`, whose clock driver
  is the last two stages of the 24-fin cml2cmos, reproduced the shortfall on its own slices with
  −0.24 ps on the slicer path and −0.71 ps on the loop. In its saved waveforms the dff's rising
  setup was 13.60 ps against 9.09 ps falling, since the master's pmos took its gate straight from
  the slow clock, and a falling select took 28.7 ps to a rising mux output through the select
  inverter, an nmos stack and the output pmos. A second master pmos on a local ckp and wider mux
  select legs and output driver gave +1.85 and +6.80 ps (Flip-flops, mux, divider, retimer and
  demux). The dff's clock pin keeps its devices and its charge per edge, and the PI and cml2cmos
  are unchanged, so the PI bench was not rerun. With that fix `make wireload` reads 0 errors at
  tt, ss and ff at both loads (table above), and `bench.wireload` is off `signoff/pending`.

## Planted faults

Each fault is a patch in `tests/faults/` that the sign-off's faults check applies to a copy of the
project. It counts only when a row that passes on the clean tree fails in the copy, and the check
reruns that row at every corner, so we aimed each fault at a short bench and at a row met with
little to spare. No fault changes the product itself.

| fault | patch | slip | row | clean tree | planted copy |
|---|---|---|---|---|---|
| circuit, through the model | `thr_dac_half_step` | threshold DAC loads written at 2.9 kΩ instead of 5.8 kΩ | `lock_short` | 2.78 µs, 16 of 16 short runs held LOCKED (model) | 46.0 µs, 0 of 16 held (model) |
| circuit | `slicer_tail_fingers` | slicer tail written with 4 fingers instead of 8 | `slicer_resolve_ss` | 47.4 ps | 58.5 ps |
| logic | `eye_floor_dropped` | eye test written without `eye_floor` | `logic_failures` | 0 of 11 cases | 0 of 11, not caught |
| logic | `lock_exit_without_stall` | LOCKED left on a loss of signal alone, without the stall test | `logic_failures` | 0 of 11 cases | 1 of 11 (`stuck_data`) |

The clean `lock_short` and `logic_failures` figures are those of the last recorded run of
`.ci/run`, and the clean slicer figure is from the slicer bench at ss on this tree. Every planted
figure comes from `signoff sim` in a copy with the patch applied (schematic for the slicer, model
for the rest).

- **Halving the DAC step moves the model.** In the planted copy the step at tt is 2.03 mV and the
  full scale ±127.6 mV, against 4.01 mV and ±252 mV (model bench at tt, `signoff sim
  signoff/gopar.toml model --corner tt`, 24.3 million bits with 0.484 mV rms of noise and
  0.01 UI rms of random jitter assumed). None of the 16 short-channel runs held LOCKED, so each
  scored its 46.0 µs. In the seed-1 run at +200 ppm the sequencer entered LOCKED ten times and
  left nine of those stays for FAIL_NOLOCK after 1.0 to 2.1 µs, the last being cut by the end of
  the run. The frequency word reached at most 5264 against its clamp of 10240, so the pin came
  from an error code. The long channel still held LOCKED in 16 of 16 runs within 2.76 µs.
- **The DAC fault reaches ss and ff through the same tables.** The model bench was run at tt
  alone. `benches/frontend_table.sh` on its own gives a step of 2.34 mV (±147.4 mV) at ss and
  1.79 mV (±112.5 mV) at ff in the planted copy, against 4.62 and 3.53 mV on the clean tree.
  The short channel's level after a transition at the lower gain (main cursor plus |h1|, 153.5,
  168.9 and 124.5 mV at tt, ss and ff, see Front end) then lies 26, 22 and 12 mV past full scale,
  so an error code pins at every corner. The common mode at code 0 rises from 0.464 to 0.563 V
  at ss, which the model does not read.
- **The slicer tail was first tried one fin short.** A tail of 3 fins a finger (24 fins) gave
  51.3 ps, only 1.3 ps past the limit while the slicer bench's flop load may still change, so
  the fault halves the fingers instead. Three other slips on the same bench left the row met:
  the regeneration NMOS pair at 3 fins a finger (48.0 ps), one of that pair at 2 fingers
  (49.8 ps) and the q pull-down at 1 finger (49.5 ps). Each run is `signoff sim
  signoff/gopar.toml slicer --corner ss`, about 7 CPU s.
- **The logic bench does not catch a lost eye floor.** With `eye_floor` left out of the eye test
  every one of the 11 cases passed (logic bench in the planted copy, 480 CPU s). `closed_eye`
  stays out of LOCKED on other conditions. Its frequency word reaches the clamp (610.3 ppm) about
  1.9 µs into each ACQUIRE stay and sits there in 14,588 of the 21,704 trace rows in ACQUIRE, and
  no window counts while it is pinned (the same case rerun by hand with the clean logic on the
  bench's tt tables). In the first two stays the word leaves the clamp 3.4 and 3.8 µs before the
  time-out, and those windows still fail, on a condition that was not found. Since no case failed
  without the floor, none relies on it alone to keep LOCKED away. The fault stays in as a listed
  miss, and a case with dLev − |h1| settled between 0 and the floor of 8 codes would catch it.
- **The logic bench catches a LOCKED exit without the stall test.** With LOCKED left on a loss of
  signal alone, `stuck_data` missed: the sequencer entered LOCKED at 2.27 µs and stayed there to
  the end of the run, with 3555 checker errors counted after the data stuck at 41 µs. The other
  10 cases passed (logic bench in the planted copy, 467 CPU s). This is the slip that the bench
  caught before the stall exit was added (Loop logic and model), and it is the logic fault that
  counts. The eye-floor fault above stays listed beside it.
- **The faults add about 45 CPU minutes to a whole run.** The DAC fault reruns the model bench at
  tt, ss and ff, and the tt run above took 577 CPU s (318 s of them in the 33 model runs, the rest
  in the block tables). Each logic fault rebuilds the model (about 21 CPU s) and reruns the logic
  bench once (467 and 480 CPU s above), and the slicer fault reruns the slicer bench at ss alone,
  where its row is set. The total assumes that ss and ff cost what tt did, since they were not
  run, and the figures are single-core runs on a shared machine. In a whole run the check compares with the
  clean results of the same run, so it adds no clean rerun.
- **The faults check itself was run on three of the faults.** In copies of the tree with scratch
  configurations that held only the slicer row or only the logic rows, `signoff run … --only
  spec,faults` reported `slicer_tail_fingers` caught at 58.5 ps and `lock_exit_without_stall`
  caught at 1 failed case, and `eye_floor_dropped` as not caught. The logic run, its clean bench
  and both logic faults on one core, took 1240 CPU s. `thr_dac_half_step` was checked by hand
  only, at tt.

## CI cost

CI must land on a machine that may have only two cores, within 120 minutes. The last whole
`.ci/run` on a fresh clone before the changes below took 47 minutes on 8 cores and 205 CPU
minutes, and the flow and the faults still add to it. We timed each bench at one corner with
`/usr/bin/time -v taskset -c 0 signoff sim signoff/gopar.toml BENCH --corner c` (or `-c 1`), one
bench a core, while other simulations shared the machine at a load average of 8 to 12 on 8 cores.
CPU seconds follow that load by up to 40 % (see the lane bench). Three forms of one 2 ns PI deck
with the same time points and iterations took 20.4 to 26.5 CPU s one after another, so the ratio
of two figures below is only good to about a quarter. The PI at tt before the cuts ran at a load average near 12, which
explains part of its larger saving there.

| run | CPU before | CPU after |
|---|---|---|
| `pi` at ss: sweep, boundary steps | 1418 s: 951, 466 | 902 s: 650, 251 |
| `pi` at tt: sweep, boundary steps | 1766 s: 1297, 468 | 768 s: 474, 294 |
| `pi` at ff: sweep, boundary steps | | 1072 s: 699, 372 |
| block tables at tt, `BLOCK_JOBS=1 bash benches/blocks.sh` | 331 s | 265 s |
| `slicer_mc` at tt | 400 s | 161 s |
| `slicer_mc` at ss | 370 s | 223 s |
| `slicer_mc` at ff | | 223 s |
| `lane` at tt, block tables and lane transient included | | 857 s (tables 195 s, transient 3.30 s a bit) |
| `model` at tt, block tables included | | 558 s (33 acquisitions 309 s) |
| `logic` | | 320 s (eleven cases 99 s) |
| `make -j2 build` on a built tree | 85 s | |
| `make unit` | 365 s: model 190, rtl 89, channels 50, `pi_held` 34 | 392 s |
| `slicer` at ss, `reset` | | 9 s, 3 s |

The block tables run in every `lane` and `model` bench and in the `logic` bench, seven times in
all. Their aperture part is a chain of three transients (about 85 s on an idle machine) and their
PI part one transient of the data path at every fourth code.

- **The PI bench swept both paths.** The edge PI carries the same loads as the data PI, so its edge
  at code c is the data PI's at code c + 32, and the bench's rows read the ckd column alone. The
  sweep now runs the data path and takes the edge columns from it, as the block tables already did.
  The boundary steps still run both paths, since the edge PI's code changes land at other phases
  of its own clock. At ss the sweep took 650 CPU s against 951. Its figures moved by the step
  control's noise, since the time points no longer follow a second path: the largest step
  2.045 ps against 2.034, the smallest 0.399 ps against 0.403, no backward step either way. At tt
  the largest step was 1.460 ps against 1.447 and the glitch 0.353 ps against 0.352.
- **Weight cells that share a control line were simulated one by one.** Cells whose bits change at
  the same times sit at the same nodes, so `scripts/pi_cells.sh` merges them into one cell with a
  multiplier (`units`, as in `pi_held`), built from the netlist's own `pi`. In the boundary run each
  PI keeps three cells (w0, w1 to w30, w31), the block tables' PI part eight cells of four units,
  and the aperture's PI at code 0 one cell of 32 units. At ss the boundary run took 251 CPU s against 466, with the
  glitch at 1.669 ps against 1.637, the shortest half period at 59.17 ps against 59.20 and no slip.
  The block tables at tt came out byte for byte equal to those before (`cmp` of all fourteen
  tables), so the model's outputs cannot move. `tests/pi_cells.sh` checks the groups and the
  refusals.
- **One deck of all 93 offset samples cost more than twice as much a sample as small ones.** The
  first search step of the offset bench at tt took 48.7 CPU s for 93 samples in one deck (0.52 s a
  sample, most of it in loading the matrix), 8.4 s for 30, 2.2 s for 10 and 0.21 s for one, with
  about the same 540 to 570 transient iterations in each. The samples meet only at ideal sources and
  the muxes' select line, so each step now runs them in decks of eight. The bench at tt took 161 CPU
  s against 400 (2 min 46 s against 6 min 44 s). The fit's sigma stayed at 4.339 mV and the offset
  went from 13.139 to 13.137 mV. Six of the 40 held-out seeds moved by one search step (0.25 mV),
  all in the last step, which shows the search's numerical resolution, and the fit's residual went
  from 0.136 to 0.117 mV rms. At ss the bench took 223 CPU s against 370 and printed every figure
  unchanged (12.305 mV).
- **The benches' own parallel parts oversubscribed CI.** `signoff run` gives every command bench one
  core and starts as many as there are cores, while `blocks.sh`, `model.sh` and `logic.sh` each ran
  the core count of their own. `make test` now sets `BLOCK_JOBS`, `MODEL_JOBS` and `LOGIC_JOBS` to 1
  for `signoff run`, so a two-core machine runs two simulations at a time.
- **A hold of one period per code was studied and not taken.** In the tt block tables' PI part
  (hold of two periods, every fourth code), the edges in the first period after a change stood up
  to 0.22 ps off those of the second when they came 80 to 120 ps after it, so one period does not
  settle a step.
- **Looser Newton tolerances and Gear gave the PI deck nothing.** On the first 2 ns of the ss sweep,
  `vntol` 10 µV with `abstol` 100 pA took 7169 transient iterations and `method=gear` 7182,
  against 7186, all on 2390 time points, so neither was taken. A maximum step above 1 ps was not
  tried again (see the lane bench).
- **The PI bench's clock loads simulated five cells where two do the work.** Each load holds three
  slicers and two flops. The flops and two of the slicers share every port. The third slicer takes
  its inputs the other way round, and since the slicer cell is symmetric device for device, it is
  the mirror image of the other two and draws the same clock current. The bench now writes each load
  as one slicer cell of three units and one flop cell of two (`copies_subckt` in
  `scripts/pi_cells.sh`), 48 devices in place of 120. `tests/pi_cells.sh` checks the copies and the
  slicer's symmetry. On a 7 ns sweep deck at ss the clock edges moved by at most 2e-7 ps on the
  same 8325 time points, and the deck took 37.0 CPU s against 54.4 (42.0 with only the pairs
  merged). The bench at ss (`signoff sim signoff/gopar.toml pi --corner ss` on one core, at a
  load average near 7) took 385.5 CPU s against 644.9, of which the sweep took 264.5 against
  395.3 s and the boundary steps 119.4 against 247.8 s. Every figure it printed stayed the same
  (largest step 2.045 ps at code 31, smallest 0.399 ps, no backward step, duty 47.605 to
  49.999 %, glitch 1.669 ps, shortest half period 59.17 ps, no slip), and so did its table, byte
  for byte. Only the PI supply power moved, from 484.20 to 484.06 µW, since it is a plain mean
  over the time points. At tt, at a load average of 11 to 14, the bench took 408.0 CPU s against
  746.3 (sweep 295.0 against 489.9 s, boundary steps 111.5 against 254.0 s) with the same figures
  and table, the PI supply power again aside (578.90 against 579.09 µW). The block tables at tt (`benches/model_run.sh tt long 200 1`, the run
  behind `make model CORNER=tt CHANNEL=long PPM=200 SEED=1`) came out byte for byte equal, with the
  PI part's transient at 38.1 CPU s against 87.7, and the model printed the same margin
  (0.353 UI), lock time (2.246 µs) and every other figure. The PI part's largest step moved from
  code 68 to 69 and its smallest from 120 to 121 at the same values (1.319 and 0.686 ps), because
  the interpolated codes between two measured ones have equal steps and the last bit decides.
- **KLU gave the PI deck nothing.** The same 7 ns deck with `.options klu` took 53.9 CPU s against
  42.0 with the default Sparse 1.3. KLU refuses `.ic` on nodes that only sources drive, so that run
  carried 1 TΩ from each such node to ground.
- **A hold of less than two periods per code was studied and not taken.** A code change reaches the
  clock edges about 90 ps later at ss, through cml2cmos and the loads, and the edges then need
  about eight periods to come within 0.01 ps of their final place (see Phase interpolator). The
  table needs the rising edges of ckd and ckdb, which lie half a period apart, so a hold of one
  period would measure one of them within about 35 ps of the change reaching the clocks, where the
  first edge after a change at ss stood up to 0.49 ps off its final place. Placing the changes by
  each code's phase would need that phase before the sweep and would still measure in the first
  period. The hold stays at two periods, so the sweep's cost is now set by its 262 periods.

Summed over the whole run, with the lane and model benches at ss and ff taken as at tt, these runs
give about 140 CPU minutes after the cuts: PI 46, lane 43, model 28, `slicer_mc` 10, build and unit
tests 8, logic 5. The same sum before them is about 192, with the PI and `slicer_mc` at ff scaled
from ss, and the lane, model and logic benches taken as after plus the block tables' 1.1 minutes,
so it is an estimate. Both sums are at this machine's load, at
which the lane transient ran at 3.3 CPU s a bit against 1.8 in a quieter run. No whole run on two
cores was made, so the aim of 100 CPU minutes for today's benches is not shown to be met. The
largest shares left are the PI bench's two transients (about 46 minutes), the three lane
transients (about 33), the seven block tables (about 28), whose aperture chain is their floor, and
the model's 33 acquisitions a corner (about 5 minutes each).

### Whole run on two cores

The run of `.ci/run` at 45c0716 on a fresh clone, pinned to two cores with the machine otherwise
idle, took 99.8 minutes and 185.5 CPU minutes, with the specification check at 80.7 minutes and
the faults at 16.0. Against the estimates above it lost most on the lanes: their transients took
the same Newton iterations as the one-core runs (40,618 at tt) but 4.19 CPU s a bit at tt against
2.56 to 2.79, 3.97 at ss and 5.16 at ff. The dff's ckp pmos and dff_rt's keeper add devices to
every flop of the lane, but we did not measure how much of the rise is theirs and how much is the
two pinned cores. The next cuts should go at the lane transient, the block tables that the lane
and model benches make at every corner and the logic bench at tt, and the flow's detailed routing
(29.1 minutes of wall time on two threads).

### Block tables and offset bench

We timed each part of the block tables at tt on its own, pinned to one core with
`BLOCK_JOBS=1 taskset -c 6` under `/usr/bin/time -v` (user plus system seconds), and compared
every table before and after each change. Before the changes below, at a load average of about 3
on 8 cores, the aperture took 122.9 CPU s, the front end 18.3 s and the offset 5.5 s. The same run
took from 50 to 77 CPU s at load averages of 7 to 10 on other occasions, so the table gives runs
made back to back, old and new in turn.

| run at tt, back to back | CPU before | CPU after | load average |
|---|---|---|---|
| aperture (`slicer_aperture.sh … aperture`), two pairs | 126.2 s, 102.4 s | 76.2 s, 73.0 s | 7.5 to 8.6 |
| front end (`frontend_table.sh`) | 19.0 s | 12.9 s | 7.9 |
| `slicer_mc` (`benches/slicer_mc.sh`) | 175.2 s | 136.7 s | 10 to 12 |

- **The aperture deck simulated identical clock loads one by one.** In each lane clock load, two of
  the three slicers read the same input, clock and reference with the same output loads, and so
  do the two flops. Each pair is now one cell with every device at `m=2` and every capacitor
  doubled (`multiplied_subckt`, a copy of the netlist's own cell, since ngspice ignores `m` on a
  subcircuit call). The deck then evaluates four slicers and two flops where it had six and four.
  The clock crossings, both coarse and fine results and `slicers.txt` came out the same to the
  last printed digit at tt and at ff (apertures 9.375 and 9.375 ps at tt, 6.625 and 6.500 ps at
  ff, schematic).
- **Going on from the end of the clocks run was tried and not taken.** The coarse and fine runs
  each settle the clocks from rest for eight periods, as the clocks run did before them. We let
  them go on from the last time point of the clocks run instead, its node voltages written out by
  `wrdata` as `.ic` lines and every bench clock's delay moved back by those 1300 ps so that its
  pulses continue in phase (ngspice runs a pulse with a negative delay as already under way). The
  devices' internal nodes still start from zero, which stretched the first ckd period by 0.3 ps at
  tt, and from the third period on the edges stood within 0.03 ps of a run without a restart, so
  the trials started after three periods. The three runs then simulate 8550 ps against 9900, and
  the aperture took 47.4 CPU s against 64.1 at tt and 46.0 against 48.9 at ss, back to back at a
  load average near 13. Both apertures stayed the same at tt and ss (9.375 and 9.375 ps, 13.625
  and 13.875 ps, schematic), but at ff they moved from 6.625 and 6.500 ps to 6.125 and 6.375 ps,
  also with eight periods after the restart. The aperture at ff already depends on its trials by
  that much, since the coarse run alone gives 5.375 and 5.125 ps. In the model at ff (long
  channel, 200 ppm, seed 1) the new apertures moved the data and edge codes by one (87 and 119
  against 86 and 118) and the margin from 0.259 to 0.264 UI, and lock and errors stayed the same.
  The change is out, so that the tables stay as they were at every corner.
- **The front end's eight slicer loads were eight cells.** They sit at the same nodes, so the CTLE
  and noise decks now carry one slicer of eight (`slicer_eight`), and the DAC check with slicer
  loads one of four. `tests/cell_copies.sh` checks that a cell of four draws the supply current of
  four slicers and that a cell with any element but devices and capacitors is refused.
  The AC tables, the low-tail tables and the DAC table moved by at most one unit of their last printed
  digit (1e-8, 1e-9 and 1 µV), and the noise figures not at all. The dc tables moved by at most
  46 µV at tt, at five of the 161 points at boost 0 and by 1 nV elsewhere, and by at most 68 µV at
  ff, which is within the dc sweep's own tolerance (reltol 1e-3 of a 0.15 to 0.3 V output).
- **Starting every DAC code in gmin stepping was tried and not taken.** Plain Newton from the
  fresh start failed at all 127 codes at tt before gmin stepping found the point, and with
  `noopiter` the DAC deck took 4.1 CPU s against 7.7 with the same levels. At ff, though, gmin and
  source stepping alone failed some codes that plain Newton solves, so the deck keeps both.
- With all the block table changes in, `make model CORNER=tt CHANNEL=long PPM=200 SEED=1` printed
  every figure as on the tables from before them but its own CPU time (model, 720000 bits): codes
  data 11, edge 43 and h1 2, lock after 2.246 µs, no bit error in 144000 checked bits and a margin
  of 0.353 UI. The DAC, noise, PI and slicer tables were byte for byte the same. The whole make
  took 146.8 CPU s at a load average near 6.
- **Each offset search deck's operating point fell back to gmin stepping.** Plain Newton failed on
  the operating point of every one of the 89 decks at tt before gmin stepping found it, so the
  decks start in gmin stepping (`noopiter`), which found the same points (the initial outputs of
  one deck agreed within 4 nV) in 199 iterations against 393. A deck that gmin stepping alone
  cannot solve is run again with plain Newton first, since the DAC deck at ff showed that case.
  Narrower start ranges were tried with it, ±16 mV for a seed and ±8 mV for a device on the same
  0.25 mV grid, and taken out again: at ss_cold the refp and refn devices alone reach 7.9 mV, and
  two of them ended on the edge of ±8 mV. With both, the bench at tt took 150.7 CPU s against
  175.2, at a load average near 10, with `offset_3sigma_mv` at 13.144 against 13.137 mV because
  seed 22 moved by one search step. Its decks hold other samples than before, which share their
  time steps, and that alone has moved a seed by a step before (see above).
- **Every seed was searched blind, although the device runs predict it.** The nominal and
  device-alone samples are now searched first, and `meas_offset --predict` gives each seed's offset
  from their linear fit. Each seed then starts from eight grid cells (2 mV) around that prediction
  and needs 3 steps instead of 8. A seed whose search ends in an outer cell of its bracket is
  searched again over ±32 mV (`seeds_searched_again`). With decisions that do not depend on the
  deck, every seed then ends in the grid cell that a search over its whole range finds.
  `search_steps` now counts the steps of all three searches (10 at tt). The bench at tt took
  136.7 CPU s against 175.2 before the changes, at a load average near 11, and searched no seed
  again. Seeds 18, 22, 36 and 38 ended one step (0.25 mV) higher than before the changes, again
  because their decks hold other samples, and `offset_3sigma_mv` came out at 13.162 against
  13.137 mV, with the fit's sigma at 4.339 mV, the residual sigma at 0.119 against 0.117 mV and
  the mean at 0.142 against 0.117 mV. With the narrower ranges, `signoff sim signoff/gopar.toml
  slicer_mc` took 100.0 CPU s at ss and 104.8 s at ff, pinned to one core at a load average near
  13, and searched no seed again. At ss it printed every figure but `search_steps` as in the run of
  `.ci/run` at a70d524 (`offset_3sigma_mv` 12.305 mV), and at ff all but that and the direct sigma, 4.050 against
  4.041 mV (`offset_3sigma_mv` 13.592 mV both). No device offset lay outside ±8 mV at either, so
  the wider device range ends in the same cells there. At ss_cold (a corner of
  `scripts/crossed.sh`, run here alone) the final bench took 124.5 CPU s and gave
  `offset_3sigma_mv` = 14.547 mV, with one undecided sample and no seed searched again.

Taken together, and with every run counted as at tt, these changes save about 45 CPU s in each of
the ten block table runs of a CI run and about 40 s in each of the three `slicer_mc` runs, about
9 CPU minutes in all. The figures come from a machine loaded to a load average of 7 to 15 on 8
cores, so each is good to about a quarter. The offset part of the block tables (5.5 CPU s) and the
slicer deck were not changed.

A set of block tables still cost 115 to 160 CPU s, made twelve times in a CI run. We cut it again,
timing each part at one corner pinned to one core (`BLOCK_JOBS=1 /usr/bin/time -v taskset -c 4`,
user plus system seconds), old and new back to back at a load average of 3 to 6 on 8 cores, and
comparing every table and printed figure.

| part, corner | CPU before | CPU after |
|---|---|---|
| aperture, merged slicers, tt | 62.8 s | 49.0 s |
| aperture, merged slicers, ff | 82.8 s | 58.9 s |

- **The aperture deck still simulated two slicer cells a clock load.** The measured slicer and the
  other two read the same input, reference and clock, and differ only in their output wire
  (1 fF against 0.15 fF on q). The three are now one cell of three (`slicer_three`), and each
  output carries the measured slicer's wire, so the deck evaluates 156 devices where it had 208.
  The clock crossings, the lag and every line of `coarse.meas` and `fine.meas` came out the same
  to the last printed digit at tt and at ff (apertures 9.375 and 9.375 ps at tt, 6.625 and
  6.500 ps at ff, schematic), so `slicers.txt` is unchanged.

### Flow

The flow cost 76 CPU minutes in its first routed run, and the step logs of the CI run at
a70d524 sum to 85, 62 of them in detailed routing. Registers without reset, one site of padding
a cell and one thread brought it to 46.8 CPU minutes in one run pinned to one core (see the
logic flow), still above the 25 minutes that CI can give it. Every flow row stayed
met, with setup slack at 0.050 ns against 0.067 at the slow corner and 0.186 against 0.183 at
the fast one, and hold slack at 0.053 against 0.059 and 0.013 against 0.018 ns. The logic bench
after the register change ran its 11 cases with none failed (338.5 CPU s, sharing its core
with a flow run). The model bench at tt, which links the Verilated logic, gave lock times of
2.7816 and 2.7576 us on the short and long channels and a long-channel margin of 0.1021 UI, as
in the CI run at a70d524 (model, 33 runs, 2.43e7 bits).

- Detailed routing's cost follows the violations that its first pass leaves. Of three settings
  tried on the flow (see the logic flow), only M2 at 0.8 of its capacity taken away in global
  routing helped, from 46.8 to 37.2 CPU minutes on one thread with every flow row met. It is
  not yet in the flow's configuration.

### Link model, logic bench and unit tests

A `perf` profile of `gopar_model` (the model bench's long-channel run at tt: PRBS31, +200 ppm,
seed 1, 736,000 bits, on a `-O2 -g` build) put about half of its time in the CTLE input (the pad
pulse at every phase step and its tanh compression), 21 % in the 1024-tap CTLE convolution at each
read, about 15 % in the bathtub and under 1 % in the Verilated logic. None of the changes below
reorders a floating-point sum, and the noise and jitter are drawn in the same order, so every
printed figure, trace, state history and bathtub file came out byte for byte as before (`diff` and
`cmp`, `cpu_s` left out). We compared a short run (−200 ppm, seed 3, no margin), the long run
above and the stretch run (+200 ppm, seed 1), a 20,000-bit short run with its bathtub file, all 33
runs of the model bench and all 11 cases of the logic bench at tt.

- **Every phase step interpolated the pad pulse between two rows.** A step is 125/128 ps, so its
  middle lies exactly halfway, and the pulse table now holds those middle rows. An even phase and
  the next share their taps and are summed side by side in one SSE2 vector (GCC's vector
  extension, no `-march` flag), each lane in the scalar order.
- **The short channel's pad pulse has four taps.** A step's compressed value depends only on its
  phase and the four bits on those taps, so the model keeps the values of each bit pattern and
  works each out once (pads of up to 12 taps, 2 MB). The long and stretch pads have 19 and 25
  taps and still work out every step, and the tanh took 17 % of the long run in the last profile.
  A cheaper tanh would move the last bits of the CTLE output, so it was not taken.
- **Each read convolved twice and alone.** A read interpolates between two grid steps, and the
  data and edge reads of a half cycle ran one after the other. Both reads and both steps of each
  now go through one loop, in four vector accumulators a read, which keeps the order of the four
  partial sums in every lane.
- **The bathtub repeated its work for each of its three threshold shifts.** The crosstalk
  distribution and the victim at an offset are now worked out once for all three, the two sorted
  halves of each cursor's split are merged instead of sorted, and, with the values ascending, the
  terms that z < 40 admits form one run at an end, found by bisection. Rounding keeps z monotonic,
  so the run holds exactly the terms that a full pass adds.
- The logic is Verilated with `-O3 --x-assign fast --x-initial fast`. Every flop still starts at 0,
  as the model's reset sequence needs (the traces are unchanged), and the library is rebuilt when
  the model's Makefile changes.
- **Two model tests paid for a bathtub that they never read.** The flipped-bits run and the
  noise-table runs check the checker's count, the registers and the noise figure, not a margin,
  and on the short channel's crosstalk (two aggressors of 14 taps) the bathtub's error functions
  took most of the flipped-bits run's 91 CPU s. Both now pass `--no-margin`,
  as the logic bench does. The margin keeps its own tests.
- `make build` and `make unit` run their parts with one job a core (`UNIT_JOBS`, `nproc` by
  default) and `--output-sync`, since the parts share no files. This saves wall time on two cores,
  not CPU.

The logic cases keep their lengths, which their verdicts set: the lock cases need the 40 µs limit
and the 5 µs hold, and `closed_eye` ends its second failed acquisition at 35.2 µs. The logic's
Icarus testbenches, the channel test and `pi_held`, which run Icarus and ngspice, were not
changed.

The figures below are user plus system seconds from `/usr/bin/time -v`, each run pinned to one
core (`taskset -c 5`, with `BLOCK_JOBS`, `MODEL_JOBS` and `LOGIC_JOBS` at 1) while other
simulations loaded the rest of the machine, and the runs before the changes shared their core
with short profiling runs at times. The block tables, which these changes leave alone, took 174 to
229 CPU s in these runs, which shows the spread from the load.

| run | CPU before | CPU after |
|---|---|---|
| `model` at tt, block tables included | 489 s (33 acquisitions 273 s) | 323 to 407 s (146 to 178 s), three runs |
| `logic`, block tables included | 275 s (eleven cases 87 s) | 264 and 294 s (43 and 55 s), two runs |
| `make unit` on a fresh tree, build included | 484 s | 279 s |
| short, long and stretch runs above, one after the other | 6.9, 12.0, 16.7 s | 2.7, 8.8, 10.4 s |
| short run at +200 ppm, seed 1, bathtub included | 67.7 s | 31.1 s |

The load average was 9 to 14 during these runs, and the three model benches after the changes
show how far one figure moves with it. The logic bench ran once before the last two changes,
which touch only reads far apart and the window fill of pads with many taps, and once after them.

In `make unit` after the changes the build took about 69 s, the logic's Icarus testbenches 77 s,
the channel test 49 s, the model tests 30 s and `pi_held` 20 s (wall time on the one core). The
Icarus testbenches are now the largest part and were left alone.


- A second pass on the model's cost per bit made three changes, none of which reorders a sum. The
  pad stream is summed a UI at a time, tap by tap over all 64 phases, so the CTLE input fill is no
  longer bound by one accumulator per step. The CTLE input window is kept newest step first, and
  the convolution takes four lanes at a time where the processor has AVX (chosen at run time, with
  the two-lane path elsewhere). The bathtub's victim table convolves each grid step once
  (`CompressedStream::at_each`). Callgrind on a 96,000-bit long-channel run at tt (PRBS31,
  +200 ppm, seed 1, `-O2 -g` build) counted 11.42 G instructions before and 9.85 G after the first
  two changes. The short, long and stretch runs at tt and the long run at ss (736,000 bits, +200
  ppm, seed 1) gave the same figures, trace, states and bathtub byte for byte (`cpu_s` left out).
  The model and logic benches were timed before these changes only (model at tt 382.6 CPU s with
  167.3 CPU s of model runs, logic 259.9 CPU s with 57.4 CPU s of model runs, pinned to one core
  of a loaded machine). They were not rerun after them, nor was `make unit`.

### Lane transient

The lane transient at tt went from 1.81 CPU s a bit in one run of `.ci/run` to 3.76 in the run
after the retimer's drive fixes and the supply ammeters. We split that rise on the first 3 ns of
the tt lane deck saved from `signoff sim signoff/gopar.toml lane --corner tt` (codes 110, 14, 2,
28, 28, boost 3, transistors), each form rerun with `/usr/bin/time -v taskset -c 3 ngspice -b`
one after another, with ngspice's `rusage all` for the solver's counts. Loading the devices took
109 of the 126 CPU s, so the cost follows the Newton iterations, and the step sat at its 1 ps
maximum except after the bench clocks' breakpoints.

| deck, first 3 ns at tt | time points | rejected | iterations | CPU s |
|---|---|---|---|---|
| as the bench wrote it | 3581 | 8 | 11574 | 126.3 |
| no ammeters | 3575 | 6 | 10882 | 111.5 |
| retimer, demux and `dff_rt` from before the drive fixes | 3581 | 8 | 11371 | 132.4 |
| the same and `dff` from before its shared stacks | 3578 | 7 | 11316 | 135.5 |
| the old circuits and no ammeters | 3575 | 6 | 10843 | 131.1 |
| ammeters as 1 mΩ resistors | 3575 | 6 | 10880 | 108.2 |
| bench clocks in `pwl()` | 3036 | 7 | 10000 | 105.0 |
| resistors and clocks in `pwl()`, as the bench now writes it | 3030 | 5 | 9429 | 127.9 |
| `abstol` 1 nA | 3578 | 7 | 11287 | 139.9 |

The ammeters added 6 % to the iterations and the circuit changes 2 %, and neither moved the time
points. One iteration took 9.9 to 13.6 ms across these runs, in no order of the forms, on a machine
at a load average of 7 to 14. The whole tt lane of the bench itself gave 2.91 CPU s a bit on one
core here, against 3.76 in `.ci/run`, so most of the rise from 1.81 is the load.

- **Zero-volt ammeters joined the Newton test.** Each source's current is an unknown that must
  converge to 0.1 % plus `abstol`. The five ammeters are now 1 mΩ resistors
  (`netlists/rx_lane.sp` and the front in `benches/lane_deck.sh`), and the deck writes each
  group's current as its resistor's drop over 1 mΩ. At tt the largest drop, the front's, is 6 µV
  on average and 7 µV at most after the start. On the 3 ns deck the resistors took as many
  iterations as no ammeters, and against the zero-volt sources the CTLE output moved by 0.07 mV at
  most and `clk2g`'s edges by 0.005 ps. `meas_lane` still stops when the groups miss `i(vlane)` by
  more than 0.1 %, which also catches a wrong resistor value.
- **The bench clocks' breakpoints set 15 % of the time points.** The four PULSE sources put 16
  breakpoints in every 125 ps, each followed by a few short steps. The lane deck now writes the
  same trapezoids as behavioural sources in `pwl()`, as it already did for the transmitters, so
  only the 1 ps maximum sets the step (98.5 % of the steps at 1 ps). Other decks that call
  `bench_clocks` keep its PULSE sources. On the 3 ns deck the CTLE output moved by 0.23 mV at most
  (0.05 mV rms) and `clk2g`'s edges by 0.04 ps. The clock nodes differ by 3.4 mV at most, at the
  trapezoids' lower corners, where the step no longer lands on the corner.
- **The first behavioural clocks swung from 0.3 to −0.1 V.** A B source drops the braces of
  `{vdd-0.4}` without bracketing what they held, so `({vdd} - {vdd-0.4})` came out as −0.4 V and
  the tt lane read 8 bits with one error. `lane_deck.sh` now turns the braces into parentheses.
- **A looser `abstol` saves little.** `abstol` 1 nA against 100 pA saved 2.5 % of the iterations,
  and it loosens every device's current test, so it was not taken.
- **The acquisition costs nothing worth cutting.** Its 736,000 bits took 1.4 CPU s
  (`gopar_model` alone, pinned), so a shorter acquisition would save nothing. The rest of the 190
  to 230 CPU s before the transient is the block tables and the model's eye at the codes.

The lane bench at tt before and after both changes (`BLOCK_JOBS=1 /usr/bin/time -v taskset -c 3
signoff sim signoff/gopar.toml lane --corner tt`, one core at a machine load average of 7 to 14,
transistors, 144 bits compared):

| figure | before | after |
|---|---|---|
| whole bench, CPU s | 818.7 | 706.0 |
| transient, CPU s a bit sent | 2.912 | 2.557 |
| time points written | 15215 | 12824 |
| errors | 0 | 0 |
| eye_inner_mv | 107.4 | 107.5 |
| eye_agree_pct | 0.92 | 0.83 |
| energy_pj_bit | 0.30351 | 0.30352 |
| front, PI, cml2cmos, retimer, demux, pJ/bit | 0.16337, 0.07525, 0.03227, 0.01685, 0.01578 | 0.16336, 0.07524, 0.03229, 0.01685, 0.01577 |
| vote_imbalance | 0.2222 | 0.2222 |
| sample_disagree | 1 of 222 | 1 of 222 |

The bench now also prints the transient's iterations and time points, which do not depend on the
load. A second run at tt after both changes printed the same lane figures, 40611 iterations on
12830 time points and 2.79 CPU s a bit (760 CPU s for the whole bench), at a load average of 4 to
8, so CPU seconds a bit follow more than the load average. At ss and ff after both changes the transient cost 2.34 and 3.12 CPU s a bit (38660 and
45625 iterations on 12829 and 12831 time points, whole bench 719 and 808 CPU s), against 3.72 and
3.81 in `.ci/run` before them. Every lane row was met at both: 0 errors in 136 and 144 bits, eyes
of 112.0 and 89.91 mVppd (112 and 89.83 in `.ci/run`), 0.26473 and 0.34429 pJ/bit (0.26475 and
0.34430), model agreement 16.68 and 5.45 % (16.68 and 5.37), vote imbalance 0.1642 and 0.2222,
and no sample disagreement.

The two changes cut the transient's iterations by 18.5 % on the 3 ns deck, and its CPU seconds
by 12 % at tt in the bench, whose second run met a load average of 12 to 14 against 7 to 10. The
transient still needs 2.56 to 2.79 CPU s a bit at tt against the 2 that `lane.cpu` asks, so it
stays pending. Neither change touches a circuit. What is left is device evaluation at one time point a
ps, with 3.0 to 3.6 iterations a point.

## Logic flow

`flow/run.sh` takes `gopar_dig` through the stock OpenROAD flow on asap7 (`make flow`), with
its work, logs, objects and results under `build/flow`. Synthesis maps at the slow corner, and
placement, the clock trees and every repair see the slow and the fast Liberty corners
(`CORNERS = slow fast`). The constraints (`flow/constraint.sdc`, in ps) declare `clk2g` at
500 ps and the core clock as generated from it, divided by four, with a 5 % derate early and
late. The demux inputs are launched on the fall of `clk2g`, with the delays that
`flow/demux_delays.sh` takes from the retimer and demux bench at ss and ff (6.7 to 61.1 ps at ss
and 2.4 to 26.9 ps at ff, schematic, at the logic's pins) and writes to `flow/input_delays.sdc`.
The register bus, `code_start` and the outputs have a fifth of the core period outside. The
routed block is timed again at each corner in an openroad session of its own, on the flow's
extracted parasitics.

- **The generated core clock needs a cell of its own.** A generated clock on the divider's own
  output stops the clock tree builder, so the core clock now comes from a `clk2g` flop kept
  apart from the counter, behind `core_clock_buffer`. The flow replaces that module's
  pass-through with a kit buffer (`flow/core_clock_buffer.v`, kept from resizing), and the
  generated clock sits on its output. Both trees then build (172 and 669 sinks).
- **The kit's full-adder chains were too slow for the core period.** With the flow's adder map
  the synthesised netlist missed setup by 915 ps at the slow corner on the CDR filter's phase
  accumulator and by 890 ps on the checker's count (ideal clocks, before placement), all of it
  in ripple chains of full adders. Without the map, Yosys and ABC build the adders with carry
  lookahead and the same paths keep 360 and 364 ps.
- **Hold repair stalled on the word crossing.** With the crossing's hold checked against the
  load edge, the core rank missed hold by up to 407 ps after the clock trees, since the core
  clock arrives that much later than `clk2g` through its divider and its larger tree. Repair
  inserted buffers for 460 iterations and stopped at −373 ps. The words change again only two
  `clk2g` cycles after the core edge that takes them, so hold is now checked against that next
  load (`set_multicycle_path -hold -start 3`), with setup from the load edge (`-setup -start 2`).
- **The reset release into the core domain missed removal by 267 ps.** `rst_2g_n` is released
  while the divider holds the core clock low, two `clk2g` cycles ahead of its first rising edge,
  so its path into the core domain now has two cycles for recovery and no removal check. After
  that, hold repair after the clock trees met every check within its 10 ps margin, with 231
  buffers on paths that end at outputs (`pslverr`, `prdata`, `code_data` among them).
- **The routed block meets every flow row, but detailed routing is expensive.** One run of
  `flow/run.sh` pinned to two cores, on this machine while other simulations loaded it, gave
  setup slack of 0.067 ns at the slow corner and 0.183 ns at the fast one, hold slack of 0.059
  and 0.018 ns, no violation after detailed routing, a 5 % derate and periods of 2.0 and 0.5 ns
  (routed layout, the flow's extracted parasitics). It took 49 minutes and 76 CPU minutes, of
  which detailed routing took 57 (2015 violations after its first pass, none after the sixth)
  and global routing 6.5. That is about five times the 15 CPU minutes that a two-core CI can
  give the flow. No attempt to cut it has been made yet. Lower utilisation and placement
  density (45 % and 0.60 now) should shorten the router's first passes, and must be checked
  against the slack it then keeps.
- **Lower utilisation did not shorten detailed routing.** Two copies of the first routed run
  were placed and routed again from its synthesised netlist, pinned to two cores each, with
  `CORE_UTILIZATION` 30 and `PLACE_DENSITY` 0.45, and with 35 and 0.50. The router's first pass
  took 19.2 and 19.4 CPU minutes and left 2056 and 2142 violations, against 16.8 CPU minutes and
  2015 violations at 45 and 0.60, and global routing took 7.9 and 8.5 CPU minutes against 6.5.
  Both runs were stopped after that pass, and the flow keeps 45 and 0.60. The router's cost is
  not congestion, and it stays the largest share of the flow's 76 CPU minutes.
- **The layout fault leaves out the early derate.** `tests/faults/flow_late_derate_only.patch`
  drops the `-early` derate from `flow/constraint.sdc`, a slip that leaves the late side as it was
  while hold and the early clock paths lose their 5 %. Its first build reused the clean run's
  synthesised netlist and routed the copy again from the step that reads the constraints. That
  printed `derate_pct = 0.00`, so `flow_derate` failed as the entry expects, but the copy cost
  90 CPU minutes on the loaded machine, which CI cannot afford beside the clean flow.
- **The layout fault now times the kept layout.** The patch changes the constraints alone, so
  the fault's build (`flow/run.sh --retime`) keeps the clean run's routed block and gives every
  result of the flow one time stamp, and the stock flow's make then redoes only its GDS merge.
  The bench's timing reads the planted `flow/constraint.sdc` as it always does. On a copy of the
  first routed run this printed `derate_pct = 0.00` in 35 s. The planted copy is not placed or
  repaired under its own constraints, so this fault shows what sign-off timing reads, not how the
  flow would have repaired the block with the slip in place.

We then cut the flow's cost at its causes. The block's global routes used under a third of M2
and M3 and hardly any layer above, and most of the first pass's 2015 violations were
end-of-line keep-outs and rechecks on M2 next to cell pins, so the router's time went into pin
access and its first two passes. Runs A to D are whole flows, each pinned to one core of this
machine with `NUM_CORES=1` while other simulations loaded it (load average 13 to 14 on 8
cores, and for part of the time two of our own runs shared a core). CPU figures are user and
system time.

| run | change | pin access, global and detailed routing | first pass | flow |
|---|---|---|---|---|
| CI run at a70d524, two threads | | 6.7 and 6.5 CPU min | 21.5 CPU min, 2015 violations | 85 CPU min, the sum of its step logs |
| A | registers without reset, shared counts | 4.0, detailed routing's log not kept | 12.3, 1772 violations | stopped after the first pass |
| B | A and one site of padding a side | 0.4 and 0.5 | 13.1, 1754 violations | 46.8 CPU min, all rows met |
| C | B, routing up to M5, M2 and M3 at half capacity in global routing | 0.4 and 0.5 | 13.8, 1547 violations | stopped in the second pass |
| D | B, routing up to M5, 55 % utilisation, density 0.70 | | | global routing failed on congestion |
| B on two threads | B with `NUM_CORES=2`, pinned to two cores | 0.5 and 0.5 | 15.4, 1754 violations | stopped after the first pass |

- **Registers that are written before they are read lost their reset.** The kit's only flop
  with an asynchronous reset has five pins and needs a tie cell for its set pin, and synthesis
  had placed 844 tie cells. The deserialiser's shift registers and its edge and error words,
  the core rank, the h1 loop's last data bit and the checker's received bits and reference now
  have no reset (295 flops). The core rank is written on the core domain's first edge and
  again on its second, which releases the core reset, so every block reads a loaded word. The
  data word keeps its reset, since it drives `data_word` straight and the reset test reads it
  from the first edge after release. The h1 loop now counts its plus and minus readings and
  their hits (four counts of a word, six before), and takes its nets as twice the hits less the
  readings. Synthesis gave 8,219 cells against 8,943, with 547 reset flops and 295 plain ones
  (`DFFHQx4`, which the mapper chose over `DFFHQNx1`). `make -C rtl lint test` printed the same
  loop figures as before, and the reset test 0 unknown outputs of 17. Pin access and the first
  pass became cheaper (run A), but the router still spent most of its time on M2 next to pins.
- **Padding kept the pin access of neighbouring cells apart.** With one free site on each side
  of every cell (run B), pin access took half a minute in each routing step instead of 4 CPU
  minutes in global routing. The first pass cost about the same, and the second 15.3 CPU
  minutes (172 violations left), the third 6.8 (53) and the fourth 1.1 (none). Detailed routing took 36.3 CPU minutes
  and the whole flow 46.8 (2808 s: 2723 user, 85 system) in 59.5 minutes.
- **A lower top layer and a smaller die did not help.** Routing up to M5 with M2 and M3 at half
  their capacity in global routing (run C) left fewer violations after the first pass but took
  as long, and was stopped in the second. At 55 % utilisation and a density of 0.70 (run D),
  global routing failed on congestion. The flow keeps M7, 45 % and 0.60.
- **Threads of the flow.** Run B's configuration run again with two threads, pinned to two
  cores of the same loaded machine, took 502 CPU s from synthesis to the clock trees against
  287 s on one thread, 233 s in global routing against 140 s, and 15.4 CPU minutes in the
  router's first pass against 13.1, with the same 1754 violations after it. It was stopped
  after that pass. `NUM_CORES` is now 1, since CI runs the benches side by side on two cores
  and a second thread only adds CPU time.
  That was set back to 2 after the merge: `signoff run` starts the benches in the order of the
  rows, the flow's rows come last, so on two cores the flow starts after every other bench and
  runs alone at the end, where a second thread shortens detailed routing for the extra CPU that
  the runs above show. Those two-thread runs shared their cores with other flows, so their extra
  CPU is an upper bound. The whole run of `.ci/run` pinned to two cores (README) gives the
  figures with two threads.
- **The routed block of run B meets every flow row.** Setup slack was 0.050 ns at the slow
  corner and 0.186 ns at the fast one, hold slack 0.053 and 0.013 ns, with no violation after
  detailed routing, a 5 % derate and periods of 2.0 and 0.5 ns (routed layout, the flow's
  extracted parasitics). The layout fault on a copy of this block (`flow/run.sh --retime` and
  the bench) printed `derate_pct = 0.00` in 31 CPU s. The flow's 46.8 CPU minutes are still
  above the 25 that CI's budget gives it, and detailed routing's first two passes (28 CPU
  minutes) are the largest share left.

We then looked at where detailed routing spends its time, on the global-routed block of the
CI run at 45c0716 (29.1 minutes, about 50 CPU minutes, 37.5 of them in detailed routing).

- **The router's time is maze search in every pass that rips up all nets.** A `perf` sample
  of the router's first pass on that block (one thread, pinned to one core) put about 30 % of
  the time in the maze search, 10 % in building each worker's grid and 9 % in memory
  allocation, and under 2 % in design rule checks. The router's first three passes rip up
  every net of a worker that holds a violation, and routing ends only after a pass that
  leaves none, so the cost follows the violations the first pass leaves (1754 there, 633 of
  them end-of-line keep-outs on M2).
- **ABC's area script was slower and missed setup.** With `ABC_AREA = 1` (pinned to two
  cores, two threads) synthesis gave 8,261 cells and 1042.5 um2 against 8,219 and 1084.0 um2.
  Repair after global routing ended at -40.3 ps with 146 buffers and took 1534 CPU s, and
  the router's first pass took 16.7 CPU minutes and left 1387 violations. The run was stopped
  in the second pass.
- **Routing from M3 up failed.** With `MIN_ROUTING_LAYER = M3` global routing put the
  horizontal wires on M4 (34 % used, no overflow), but detailed routing stopped with
  DRT-0255 (no path to cell pins on M1) after 850 CPU s of the flow.
- **M2 at a fifth of its capacity in global routing cut the flow by a fifth.** With the kit's
  global routing script copied into the flow and M2's adjustment raised from 0.25 to 0.8,
  global routing used 63 % of the M2 left to it and moved the rest to M4 (22 %). The router's
  passes took 9.8, 12.2 and 3.4 CPU minutes and left 1413, 72 and 42 violations, and the fourth
  left none (26.0 CPU minutes against 36.3 in run B). The whole flow took 37.2 CPU minutes
  (2154 user and 77 system seconds) in 37.4 minutes, on one thread pinned to one core, against
  46.8 in run B. It printed setup slack of 0.0671 and 0.1853 ns at the slow and fast corners,
  hold slack of 0.0532 and 0.0153 ns, no violation, a 5.00 % derate and periods of 2.0 and
  0.5 ns (routed layout, the flow's extracted parasitics). This falls short of halving the
  flow, and the setting is not in `flow/config.mk`, since neither the clean run in the project
  tree nor the layout fault has been run with it.
