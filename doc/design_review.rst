Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults they could show. A second reading of the
plan added six cases. Each row gives the failing case, its severity, the fix taken and the
test or run that covers it. A test marked *not built* is on the pending list
(``signoff/pending``) under the key given.

Faults of the first review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 32 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1. Even mux output captured on ``ckdb`` leaves 60 ps for slicer, mux and setup, 63 to
       74 ps at ss.
     - Blocks ``prbs_errors`` at ss.
     - The DFE feedback flops run on the edge clocks (``ckeb`` for even, ``cke`` for odd), so
       the slicer path has 1.5 UI and the flop-mux-flop loop 1 UI.
     - ``make slack CORNER=ss`` (both slices with their flops, slack of both paths): loop path
       +14.6 ps and slicer path +19.2 ps at ss, +28.4 ps and +39.0 ps at tt (transistors).
   * - 2. The model's code-to-phase map stops at the PI, 30 to 45 ps before the slicer
       samples.
     - Blocks ``prbs_errors``, ``eye_inner_ss``, ``model_agrees``.
     - Per-corner tables from the bench clock to each slicer's sampling instant (clock
       crossing at the slicer pin plus the slicer's aperture found by stepping a data edge),
       separately for ``ckd``, ``ckdb``, ``cke`` and ``ckeb``. The lane runs at the codes of a
       0 ppm model run with the lane bench's own timing.
     - The lane bench prints its own early and late votes at the model's codes, held to an
       imbalance of at most 0.3 at every corner (row ``lane_vote_balance``: 37 / 35, 33 / 39 and
       34 / 38 at tt, ss and ff, transistors). ``make scurve`` puts the transistor and model
       zero crossings within 0.85 codes of each other at tt, ss and ff, after the aperture was measured behind
       cml2cmos with the lane's clock load, one per cml2cmos output.
   * - 3. Swapping the error slicers moves h1 by their offset difference.
     - Blocks ``lock_short``, ``lock_long``.
     - One h1 accumulator per role assignment, the h1 DAC at their mean, blanking while a DAC
       settles, step at most 1/256 LSB.
     - Model case with error-slicer offsets of +15 and −15 mV (``make -C model test``): locks in
       0.35 µs on stand-in tables, with h1 at 2 LSB (model).
   * - 4. The lock detector measures stillness, not lock.
     - Blocks the logic bench's failing-calibration case.
     - Eye estimate floor, balanced votes at normal transition density, unpinned frequency
       word, squelch on the error slicers, back-off retry, fall-back on loss of signal.
     - Logic bench (``benches/logic.sh``, model on its own tt tables): ``closed_eye`` (a 41.9 dB
       channel, FAIL_NOLOCK after 8193 cycles and two back-off retries, never LOCKED),
       ``no_signal`` (``--tx-off``, FAIL_NOSIGNAL after 2049 cycles, back to RESET and
       SIGNAL_DETECT), ``late_transmitter`` (LOCKED 2.4 µs after a start at 5 µs) and
       ``stuck_data`` (LOCKED left 0.71 µs after the data stuck, 3555 checker errors), all
       eleven cases passing in ``signoff sim signoff/gopar.toml logic`` (model). The sequencer
       bench in Icarus (``tests/rtl/sequencer_tb.sv``) holds the same paths.
   * - 5. The PI glitches at quadrant boundaries when 31 weight bits and the quadrant change
       together.
     - Degrades margin.
     - Gray-coded quadrant with the pair being inverted at zero weight, thermometer
       reflected in odd quadrants, controls retimed beside each PI.
     - The PI bench steps both PIs across every boundary and back while running, with the
       change landing where the logic's update lands, and holds the largest edge glitch to
       2 codes with no short half period and no slip (rows ``pi_boundary_glitch``,
       ``pi_boundary_half_period``, ``pi_boundary_slips``: 0.36, 1.72 and 0.37 ps at tt, ss and
       ff, transistors). The static 128-code sweep checks monotonicity.
   * - 6. Edge and data clocks carry unequal loads and the CDR dithers beyond budget.
     - Degrades margin.
     - Every 8 GHz clock carries the same pins (slicer clocks, flop clocks, one retimer
       buffer) with dummies where a clock has fewer. Proportional step 1/8 code, integral
       gain 1/512.
     - The PI bench prints the data-to-edge delay. The model prints both bathtub sides and the
       dither's span, and ``--bathtub`` writes the bathtub and the dither histogram
       (``doc/plots/bathtub_long_tt.png``, model). At ±200 ppm the dither spans 5.6 to 9.5 codes
       p-p, above the 4 of the budget, and ``margin_long`` is pending.
   * - 7. The inner eye ignored the thresholds it is taken against.
     - ``eye_inner_ss`` could pass on less than asked.
     - 2·min(lowest 1 − thr, thr − highest 0) with thr from the DAC table at the applied code,
       at the slicer's sampling instant.
     - Unit test of the eye measure with a known off-centre threshold (``make -C meas
       test``).
   * - 8. Stepping RLGC ladders bit by bit cannot run in CI.
     - CI past its limit.
     - Pulse responses computed once per corner from the RLGC description by ABCD matrices and
       an inverse FFT, then a convolution bit loop.
     - The channel test compares ladder and ABCD (``make -C channels test``). The model prints
       its bits simulated and CPU seconds.
   * - 9. Junction geometry given per finger undercounts the node capacitance.
     - Block benches read fast.
     - Totals per instance, drain ⌈nf/2⌉ and source ⌊nf/2⌋ + 1 diffusions.
     - The slicer bench prints one input device's drain capacitance against the hand value
       (1.265 fF and 1.265 fF at tt, ``benches/slicer.sp``).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 32 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1. Nothing checks that edge and error samples line up with their data bits.
     - Blocks lock on silicon while every row passes.
     - The flop clock of every sample and the order of the 24 outputs are defined in
       ``netlists/retimer.sp`` and ``netlists/demux.sp``, and the model uses the same order.
     - The lane bench compares every edge and error output with the CTLE output at its own
       instant, leaving out samples within 5 mV of their threshold (row ``lane_samples_agree``).
       It finds 6, 7 and 5 disagreements in about 225 samples at tt, ss and ff, most on error
       outputs, so the row is pending.
   * - 2. The demux-to-logic interface has no launch edge or delay, so a hold failure can
       pass.
     - Corrupts words.
     - The demux launches its outputs on ``clk2g`` falling and the logic captures on rising.
     - Flow constraints from simulated demux delays, *not built* (``case.2``).
   * - 3. The PRBS31 checker counts the legal run of 31 ones as an error.
     - False error rate of about 4.7e-10.
     - A run of 32 equal bits is the error.
     - ``tests/rtl/prbs_tb.sv`` feeds PRBS31 through its all-ones state with no error counted,
       and counts a stuck input's runs of 32 as errors (Icarus).
   * - 4. The timing margin leaves out the slicer offset.
     - ``margin_long`` could pass on a part that misses it.
     - The bathtub is taken with each data slicer shifted by ± its 3σ offset from
       ``slicer_mc`` and the worst margin reported.
     - The model's margin is the worse of the bathtubs with both data thresholds moved by
       +15 and −15 mV, the most a part meeting the offset row may have, and its tests pick the
       worse in both orders (``make -C model test``).
   * - 5. A DC-coupled transmitter, not vtt, sets the CTLE's input common mode.
     - Collapses the CTLE tails at ss.
     - The channel ends in 100 nF coupling capacitors per side at the receiver, in the SPICE
       ladder and in the model's ABCD alike, so vtt alone sets the common mode.
     - The lane bench runs through the coupled channel.
   * - 6. The lock rows can pass while the sequencer never reaches LOCKED.
     - A working link is reset repeatedly.
     - Lock is counted from LOCKED, which must hold with no PRBS31 error to the end of the
       run, for at least 5 µs.
     - The model counts ``lock_us`` from the entry into LOCKED that holds, with the checker
       locked and its count still, for 5 µs to the end. In the model bench every long-channel
       run held it at tt, ss and ff, the worst at 2.76 µs, and with the short mode's lower
       CTLE gain every short-channel run held it at tt and ss, the worst at 2.78 µs (model). A
       model test with seven bits flipped late in a run counts exactly seven checker errors and
       scores the run as not held.

Faults of the corner, logic and flow review
-------------------------------------------

The plan for closing the corners, completing the logic and the model's rows, and running the
logic's flow was read once more by a reader with no part in it, who showed five faults.

.. list-table::
   :header-rows: 1
   :widths: 22 14 32 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10. A run that never locks has no lock time, so taking the worst of 32 runs as their
       maximum hides it behind 31 that lock, while stopping the bench on it turns a planted
       fault into a crash.
     - ``lock_long`` can pass on a lane that fails to lock.
     - A run that never holds LOCKED scores its whole run length, a closed eye scores a margin
       of 0 UI, and the bench exits 0 whenever its simulations ran.
     - ``meas_lock`` tests (``make -C meas test``): one run among 32 that never held LOCKED
       scores its 45.5 µs run length and no margin, unequal lock times and margins are picked
       in both orders, a closed eye and a missing margin score 0 UI, and garbled, missing,
       repeated and failed runs stop the scoring. The model bench fails only on a run that
       could not run.
   * - 11. The lane acquires for 25 µs and takes its codes from the last 2.5 µs, while a
       sequencer that locks at 30 µs still meets ``lock_long``.
     - Every lane row fails on a part that meets the lock row.
     - Acquire for at least 45 µs, take the codes as their mean while LOCKED holds, and fail
       plainly if it never holds; ``make scurve`` and ``make wireload`` do the same.
     - The lane bench acquires for 46 µs, prints ``acquire_state`` and stops when LOCKED never
       held. At tt it printed state 3 (LOCKED from 1.22 µs, model) and ran the lane at the
       LOCKED means 111, 2, 28, 28. ``make scurve`` acquires the same way, and ``make
       wireload`` runs the lane bench itself for each of its halves.
   * - 12. Nine static phases 8 codes apart cannot place the S-curve's zero within a few
       codes, because a noiseless transient gives a staircase near the crossing.
     - The agreement of model and transistors cannot be judged to 2 codes.
     - The nine points serve the plot, and a fine sweep of 2-code steps over ±8 codes around
       the model's crossing, with the model's noise and jitter off, decides the agreement.
     - ``make scurve`` prints both crossings from the fine sweep and their difference
       (tt −0.17 codes, ss +0.17 and ff −0.85 codes on sweeps of ±4 codes).
   * - 13. Nothing makes the 500 MHz core clock, and a divide-by-4 in silicon lags ``clk2g``
       so the word capture races the shift it must miss, which two independent clocks in the
       constraints would hide.
     - Corrupts words on silicon while timing passes.
     - The logic divides ``clk2g`` itself or uses a one-in-four enable, the constraints declare
       the generated clock, and the model and the Icarus benches drive one clock.
     - The flow's hold rows with the generated clock, *not built* (``bench.flow``). The logic
       bench drives ``gopar_dig`` on ``clk2g`` alone in every case, and its register case reads
       and writes through the APB on the divided clock (77 answers as listed).
   * - 14. ``make wireload`` had no timing margin to report, because the margin exists only
       in the model's bathtub and another run's folder may not be read.
     - The wire-load sensitivity of the margin goes unreported.
     - One invocation makes the tables, the acquisition, the lane and the bathtub at
       ``wl`` = 1 and at ``wl`` = 2 and prints both moves.
     - ``make wireload`` prints the eye (schematic) and margin (model) at both loads and their
       moves. At tt the eye moved by −0.5 mV and the margin by −0.007 UI. At ss the wl 2 half
       failed (``bench.wireload``, see the wire-load notes).

Faults of the margin review
---------------------------

The landed lane, logic and model were read against an independent computation of the
long-channel eye from the same channel, CTLE table, noise, jitter and dither, which showed
faults 15 to 17. The plans for the rest of the specification and for the margin were then read
once by a reader with no part in them, who showed faults 18 to 22. The fixes of faults 18, 19
and 20 are built with the work that lands with this table. The others are *not built* yet and
wait for the long channel's margin work, under ``gopar:spec:margin_long`` in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 22 14 32 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15. The model's PRBS31 bathtub loses its early side. At tt, +200 ppm, seed 1 and
       +15 mV thresholds it spans −0.059 to +0.176 UI about the lock phase, where a linear eye
       from the same data spans −0.148 to +0.165 UI, and with the CTLE's compression replaced by
       a linear table the run keeps 0.343 UI with equal sides.
     - Degrades ``margin_long`` (0.108 UI at tt, 0 at ff, model).
     - Not built. A transistor bench of the front end on PRBS31 runs, read at the model's
       instants, must decide whether the transistors or only the model's tanh stand-in
       compress. The model is then corrected where it differs, and the CTLE made linear where
       the transistors compress.
     - *Not built*: the front-end bench's worst level and crossing differences after runs of
       4 or more bits, and a unit test of the margin code against a closed-form linear eye of a
       long-tail pulse.
   * - 16. The pulse is cut at 99.9 % of its energy, about 19 taps at the pads, which drops
       about 9 % of its settled level (10 to 22 mV of tail ISI after PRBS31's long runs).
     - The model reads long-run levels low and its margin high.
     - Not built. The pulse is to be cut where the dropped tail moves no level by more than
       0.5 mV, or the dropped level added back.
     - *Not built*: a unit test on a long-tail pulse.
   * - 17. h1 trains to code 2 (8.0 mV) in 13 of 16 long runs at tt, where the first
       post-cursor at the lock phase is 11.9 mV (3.0 LSB), and the runs at code 3 keep about
       0.055 UI more margin. Without the compression stand-in h1 trains to code 3.
     - Degrades ``margin_long``.
     - Not built. The bias of the sign-sign loop (its readings, its dead band or the DAC
       table) is to be found and removed at its cause, after fault 15 is decided.
     - *Not built*: the model bench printing the trained h1 against the first post-cursor at
       the lock phase for every long run.
   * - 18. The bang-bang detector, the h1 loop, the sequencer and the PRBS checker count
       32-bit words through chains of 32 additions straight from the deserialiser. The
       checker's path missed its 1 ns window by 1.3 ns, and even behind a register the count
       and its 33-bit sum take over 2 ns against 1.9 ns (2 ns less the 5 % derate).
     - Blocks the flow's setup rows at 500 MHz.
     - Built with this work. One ``clk_core`` register rank on the three words ahead of every
       block that reads them, adder trees for the counts, a multicycle pair from the word
       registers to ``clk_core`` (the words load on one ``clk2g`` edge in four), and the extra
       core cycle counted in the CDR's latency on the model.
     - The flow's setup and hold rows at the slow and fast corners (``flow_setup_slow``,
       ``flow_hold_slow``, ``flow_setup_fast``, ``flow_hold_fast``), the logic bench and the
       Icarus tests (``make -C rtl test``).
   * - 19. The circuit fault that must move the model took the multiplier off a CTLE
       capacitor, which changes nothing at tt and 10 % at ss and ff, while ``lock_long`` stands
       at 2.76 µs against 40 µs and ``model_agrees`` compares the lane with a model of the same
       faulted cell.
     - The fault catches nothing, so the model's rows go unguarded.
     - Built with this work. The fault halves the threshold DAC's step, which puts the short
       channel's level past the DAC's full scale, so the sequencer never holds LOCKED.
     - The circuit fault listed in ``signoff/gopar.toml``, caught by ``lock_short`` on the
       model bench.
   * - 20. A CPU total alone does not keep a 2-core CI inside 120 minutes. About 130 CPU
       minutes today and the faults' reruns give about 180, CPU seconds moved by 40 % with load
       between two runs, and builds do not keep two cores busy.
     - CI past its limit on a small machine.
     - Built with this work. A whole ``.ci/run`` pinned to two cores must take under
       100 minutes, and the total is kept near 150 CPU minutes. A layout fault restarts the
       flow after synthesis, and circuit faults stay off the lane and the PI sweep.
     - The README records the run pinned to two cores, with its minutes and CPU minutes.
   * - 21. A fully linear CTLE does not fit in 0.665 V. At ss and boost 3 (RL 201 Ω,
       Rs 581 Ω, gain 0.487) the pads' ±0.30 to ±0.35 V after a long run move each source by
       0.105 to 0.123 V and each output by 73 to 85 mV, and the off-side tail falls to about
       0.1 V against its 0.138 V vdsat. A linear stage needs 0.67 to 0.77 V.
     - A CTLE made linear for fault 15 would cost ``eye_inner_ss`` (112 toward 56 mVppd at half
       the load drop) and move the 0.465 V common mode that slicers and DACs are set to.
     - Not built. The stack goes into the margin budget first, a CTLE change is taken only
       with its cost in ``eye_inner_ss`` and ``model_agrees`` stated, and the model carries the
       compression that the transistors show.
     - *Not built*: the margin budget table.
   * - 22. The dither at ±200 ppm follows the PI's nonlinearity. At 0 ppm it is 3.25, 3.25
       and 2.4 codes p-p at tt, ss and ff, at ±200 ppm 5.6 to 6.5 at tt and ss and 9.25 to 9.5
       at ff, as the PI tables depart from a line by 3.99, 3.05 and 5.8 codes. At 200 ppm the
       code sweeps the table every 312 core cycles.
     - Degrades ``margin_long``, most at ff.
     - Not built. The PI bench is to get a linearity figure at every corner with a limit from
       the margin budget, and the PI's table straightened at ff. The loop step stays, because
       the CDR already steps 1/8 code and a smaller step only follows more slowly.
     - *Not built*: the PI bench's linearity row and the model's dither at ±200 ppm.

Faults of the timing and front-end review
-----------------------------------------

The landed slice, retimer, demux and CTLE were read against their waveforms at ss with wl 1 and
2, with copies of the flop setup deck and the CTLE's AC bench at every corner and crossing. The
four faults below are built with the work that lands with them. Faults 26 to 31 (flow, faults
and documents) and 32 and 34 are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 22 14 32 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23. The rank-1 dff's second master pmos stays open on a delayed clock while the slave
       opens, so master and slave are both transparent. At ss with wl 2 clock-to-q is 35.0 ps
       at 3.8 ps of setup against 15.2 ps settled, and by 10 % push-out the setup is about 17.5
       and 21.8 ps, which leaves the slicer path about 12 ps short. Hold was never measured.
     - Blocks ``prbs_errors`` at ss under mismatch and doubled wire loads.
     - The DFE mux is folded into the rank-1 master (``dff_mux``), and both rank-1 cells take
       non-overlapping master and slave phases from a NOR and a NAND in a loop. Setup and hold
       are the offsets at which clock-to-q grows 10 % (``meas_pushout``), less 3 sigma of the
       path's timing under mismatch from single-device shifts (``meas_mismatch``).
     - ``dfe_timing`` bench: rows ``dfe_slicer_path_slack`` and ``dfe_loop_slack`` at ss with
       wl 2 and ``rank1_hold_slack`` at ff with wl 1, each at least 0 ps. ``make slack`` prints
       every flop's setup and hold at tt, ss and ff with wl 1 and 2, and ``make crossed`` the
       rank-1 hold at ff_rc_high.
   * - 24. The odd retimer group is taken on ``ck8`` at the instant its data moves (0.0 ps at
       ss with wl 1), resting on dff_rt's hold measured at tt only.
     - Blocks ``prbs_errors`` at ss and ff.
     - The odd data and error streams pass a ``latch_rt`` open while ``ck8`` is high ahead of
       their ``ck8`` flops, the even edge latch became the same cell, and latency and word
       order are unchanged.
     - ``benches/retimer_demux.sh`` prints every retimer and demux capture's setup and hold
       slack against that cell's push-out figures at the same corner and wire load.
   * - 25. At ss with wl 2 the delay from ``ckd`` to ``q2`` passes 2 UI, the retimer bench's
       word alignment slips, and it reads 116 order errors in 192 bits on settled outputs.
     - The bench could not judge doubled wire loads.
     - Words are aligned on the ``ck8`` edge that loads ``q2`` and read at the ``clk2g`` rise.
     - ``benches/retimer_demux.sh`` reads 0 order errors in 192 bits at tt, ss and ff with wl 1
       and 2.
   * - 33. The CTLE's tail mirrors a fixed current while its degeneration is a resistor, so
       gm·Rs follows the corner: boost 3 spans 5.6 to 9.1 dB and boost 0 reads −0.1 to −0.3 dB.
     - ``crossed.ctle_boost`` had no exit, and an adaptive boost would choose among moving
       settings.
     - Most of the degeneration is an always-on slvt device, whose resistance rises where the
       pair's gm falls, so gm times it stays within 4.96 to 5.75. A constant-gm tail was tried
       and could not hold it, because the pair's gm follows its current only weakly. Branch c
       sets boost 0 at 0 dB. No current was added.
     - The CTLE part of ``make crossed`` prints every boost at both gains at tt, ss, ff and the
       four crossings: boost 3 within 7.24 to 8.06 dB and boost 0 within −0.13 to +0.15 dB.
