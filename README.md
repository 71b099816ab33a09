# GOPAR

GOPAR is a 16 Gb/s NRZ receiver slice for chip-to-chip links over board traces or short twinax,
designed on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and −20 to 110 °C. It takes the
differential signal at the pads and delivers 32-bit words at 500 MHz. The data path is half rate:
a 100 Ω termination, a source-degenerated CML CTLE with four boost settings, and for each
half-rate phase a loop-unrolled one-tap DFE (two StrongARM slicers at ±h1 and a mux), an edge
slicer and an error slicer. Two current-mode phase interpolators (data and edge, 32 codes apart)
and CML-to-CMOS buffers clock the slicers, and a transistor retimer and 1:4 demultiplexer hand
8 data, 8 edge and 8 error samples at 2 GHz to the logic.

The lane trains itself blind. A bang-bang (Alexander) CDR and a sign-sign LMS loop of the first
DFE tap start together from cold on live data, with no training pattern. The codes that the
transistor lane runs at are the ones these loops find in the C++ link model around the Verilated
logic.

```
 TX (bench) -- channel -- padp/padn
                            |
                        [rx_term]  50 ohm to vtt per side, 150 fF per pad
                            |
                         [ctle]    2 mA, boost b1 b0 --> yp/yn to the slicers
                            |
     even, sampled on ckd rising             odd, sampled on ckdb rising
     slicer +h1 \                            slicer +h1 \
     slicer -h1 -- dff_mux <- d_odd          slicer -h1 -- dff_mux <- d_even
     slicer err  (thr_dac err_a)             slicer err  (thr_dac err_b)
     slicer edge (on cke rising)             slicer edge (on ckeb rising)
            |                                        |
     d_even = dff_mux on ckeb                d_odd = dff_mux on cke
            \______ [retimer] -- [demux 1:4, div2 x2] ______/
                                      |  24 samples + clk2g at 2 GHz
                              rtl/gopar_dig: deser, bbpd, cdr_filter, h1_loop
 ck0 ck90 ck180 ck270 (bench, 8 GHz) --[pi data]--[cml2cmos]-- ckd ckdb
                                     --[pi edge, code + 32]--[cml2cmos]-- cke ckeb
 iref (bench, 25 uA) --[bias]-- nb_*, vtt          [thr_dac] x4: h1, err_a, err_b, edge
```

## Results

Every figure below is from the schematic (transistors, with junction geometry and wire loads, no
layout) unless marked as the model. The lane figures come from the lane bench in one run of
`.ci/run` on a fresh clone of this tree, at tt, ss and ff, in which the model first found the
codes blind from cold at 0 ppm and the transistor lane then ran at them. A lane run carries
200 bits of PRBS7 and compares 136 to 144 after the preamble, so it proves no low error rate.

<!-- make datasheet writes the table below from doc/results.csv (scripts/datasheet.py); do not edit it by hand -->
The figures below come from one run, `signoff run in .ci/run on a fresh clone of 129b7bf, pinned to 2 cores, 2026-12-23`. The bench column names the bench of that run that printed each figure.

| row | what is measured | tt | ss | ff | limit | from | bench | status |
|---|---|---|---|---|---|---|---|---|
| `prbs_tt_errors` | the transistor lane, PRBS7, long channel, both aggressors | 0 |  |  | ≤ 0 errors | schematic | lane | met |
| `prbs_tt_bits` | bits compared in the same run | 144 |  |  | ≥ 127 bits | schematic | lane | met |
| `prbs_errors` | the transistor lane at every corner, with the codes the logic found on the model | 0 | 0 | 0 | ≤ 0 errors | schematic | lane | met |
| `prbs_bits` | bits compared in the same run | 144 | 136 | 144 | ≥ 127 bits | schematic | lane | met |
| `eye_inner_ss` | CTLE output at the recovered phase, sub-eyes about the +h1 and -h1 thresholds |  | 118.9 |  | ≥ 50 mVppd | schematic | lane | met |
| `energy_tt` | supply energy of every lane block, clock buffers included, over the compared bits | 0.3174 |  |  | ≤ 0.6 pJ/bit | schematic | lane | met |
| `model_agrees` | inner eye height at the same codes, pattern and corner | 9.95 | 13.01 | 14.37 | ≤ 20 % | model against schematic | lane | met |
| `slicer_resolve_ss` | 20 mV input, clock 50 % to output at half supply, loaded by its next stage |  | 47.66 |  | ≤ 50 ps | schematic | slicer | met |
| `slicer_offset` | untrimmed input-referred offset, \|mean\| + 3 sigma over fixed seeds, delvtrand sigma 12 mV on a one-fin device | 13.07 | 12.32 | 13.63 | ≤ 15 mV | schematic | slicer_mc | met |
| `pi_monotonic` | code steps over all 128 codes whose output edge does not move later | 0 | 0 | 0 | ≤ 0 steps | schematic | pi | met |
| `pi_step_ss` | largest step of the output edge between adjacent codes, wrap included |  | 2.045 |  | ≤ 3 ps | schematic | pi | met |
| `lock_short` | blind joint lock of CDR and h1 from cold, short channel, +200 and -200 ppm, worst of the seeds | 2.782 | 2.782 | 2.782 | ≤ 40 us | model | model | met |
| `lock_long` | blind joint lock of CDR and h1 from cold, long channel with aggressors, +200 and -200 ppm, worst of the seeds | 2.758 | 2.758 | 2.758 | ≤ 40 us | model | model | met |
| `margin_long` | timing margin at an estimated BER of 1e-12, long channel with aggressors, RJ 0.01 UI rms assumed | 0.093 (missed) | 0.282 | 0 (missed) | ≥ 0.2 UI | model | model | pending |
| `margin_18db` | timing margin at an estimated BER of 1e-12 over an 18 dB cable, RJ 0.01 UI rms assumed | 0 (missed) | 0 (missed) | 0 (missed) | ≥ 0.1 UI | model | model | stretch, not met |
| `logic_failures` | RTL in Verilator, loops closed around the model, a case where calibration cannot succeed included | 0 |  |  | ≤ 0 cases | RTL | logic | met |
| `logic_cases` | cases run by the self-checking bench | 11 |  |  | ≥ 6 cases | RTL | logic | met |
| `reset_unknowns` | outputs unknown after reset | 0 |  |  | ≤ 0 outputs | RTL | reset | met |
| `flow_setup_slow` | routed logic, slow Liberty corner, 5 % derate | 0.0504 |  |  | ≥ 0 ns | routed logic | flow | met |
| `flow_hold_slow` | routed logic, slow Liberty corner, 5 % derate | 0.053 |  |  | ≥ 0 ns | routed logic | flow | met |
| `flow_setup_fast` | routed logic, fast Liberty corner, 5 % derate | 0.1855 |  |  | ≥ 0 ns | routed logic | flow | met |
| `flow_hold_fast` | routed logic, fast Liberty corner, 5 % derate | 0.0134 |  |  | ≥ 0 ns | routed logic | flow | met |
| `flow_violations` | the router's violations after detailed routing | 0 |  |  | ≤ 0 violations | routed logic | flow | met |
| `flow_derate` | the early and late derate applied in its timing | 5 |  |  | ≥ 5 % | routed logic | flow | met |
| `flow_core_period` | the period timed for the 500 MHz core clock | 2 |  |  | ≤ 2 ns | routed logic | flow | met |
| `flow_input_period` | the period timed for the 2 GHz input clock | 0.5 |  |  | ≤ 0.5 ns | routed logic | flow | met |
| `lane_vote_balance` | \|early - late\| / (early + late) of the lane's own edge samples at the model's codes, over the compared bits | 0 | 0.194 | 0.25 | ≤ 0.3 ratio | schematic | lane | met |
| `lane_samples_agree` | edge and error outputs that disagree with the CTLE output at their own instants (the model's), samples within 5 mV of their threshold left out | 0 | 2 (missed) | 0 | ≤ 0 samples | schematic | lane | pending |
| `lane_clock_offset` | largest \|mean delay - 31.25 ps\| from ckd to cke and from ckdb to ckeb rising, at half supply at the lane's slicer clock pins, at the model's codes, over the compared window | 0.026 | 0.012 | 0.05 | ≤ 0.98 ps | schematic | lane | met |
| `pi_boundary_glitch` | largest movement of a clock edge beyond the steady edges of the two codes, or shortening of a half period beyond the code step, at a quadrant boundary (2 codes) | 0.361 | 1.817 | 0.377 | ≤ 1.95 ps | schematic | pi | met |
| `pi_boundary_half_period` | half periods shorter than the divider needs (50 ps) across the quadrant-boundary steps | 0 | 0 | 0 | ≤ 0 half periods | schematic | pi | met |
| `pi_boundary_slips` | clock edges missed or added across the quadrant-boundary steps | 0 | 0 | 0 | ≤ 0 edges | schematic | pi | met |
| `dfe_slicer_path_slack` | worst slicer-to-flop setup slack of both slices at ss with wl 2, against the rank-1 flop's push-out setup, less 3 sigma of the path under mismatch |  | 25.87 |  | ≥ 0 ps | schematic | dfe_timing | met |
| `dfe_loop_slack` | worst flop-to-mux-to-flop setup slack of both slices at ss with wl 2, against the rank-1 flop's push-out setup, less 3 sigma of the path under mismatch |  | 8.36 |  | ≥ 0 ps | schematic | dfe_timing | met |
| `rank1_hold_slack` | worst hold slack of the six rank-1 captures of both slices at ff with wl 1, against the rank-1 flop's push-out hold, less 3 sigma of each capture's path under mismatch |  |  | 39.63 | ≥ 0 ps | schematic | dfe_timing | met |
<!-- end of the table that make datasheet writes -->

The other figures come from the same run of `.ci/run` or from the benches and targets named in
the run column.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| model eye at the same codes and pattern (model) | 105.4 mVppd | 134.4 mVppd | 74.0 mVppd | | lane bench |
| receiver energy by block group: front end, PIs, cml2cmos, retimer, demux | 0.176, 0.075, 0.031, 0.018, 0.017 pJ/bit | 0.155, 0.061, 0.026, 0.016, 0.017 pJ/bit | 0.203, 0.080, 0.038, 0.022, 0.019 pJ/bit | | lane bench |
| data-to-edge clock delay at the slicer clock pins, ckd → cke and ckdb → ckeb (in brackets the model's PI table at the same codes) | 31.23, 31.23 ps (30.09, 32.37) | 31.26, 31.27 ps (30.25, 31.30) | 31.20, 31.21 ps (30.79, 31.76) | 31.25 ± 0.98 ps, `lane_clock_offset` | `signoff sim signoff/gopar.toml lane` at c26241a |
| codes found blind (data PI, h1, error A, error B; model) | 110, 2, 28, 28 | 89, 2, 25, 25 | 2, 2, 28, 28 | | lane bench |
| CPU of the lane transient per bit sent | 2.27 s (1.81 s in an earlier, lighter lane) | 2.09 s (1.72 s) | 2.69 s (1.94 s) | 2 at tt, not gated | lane bench, on two cores at a load average of about 2 |
| detector S-curve zero crossing, transistors against model (fine sweep) | 110.55 against 110.94 | 93.57 against 94.38 | 1.22 against 2.07 | within 2 codes | `make scurve` (ss, ff: ±4 codes) |
| h1 loop's pull on the lock point (model) | 0.00 codes | 0.00 codes | 0.00 codes | | `make scurve` |
| DFE loop slack, rank-1 flop to the other's select, less 3 sigma of mismatch | | +8.91 ps (wl 2) | | ≥ 0 | `signoff sim signoff/gopar.toml dfe_timing` at 4fcbf16 |
| DFE slicer-path slack, slicer to the rank-1 flop's a input, less 3 sigma of mismatch | | +24.10 ps (wl 2) | | ≥ 0 | `signoff sim signoff/gopar.toml dfe_timing` at 4fcbf16 |
| rank-1 hold slack, worst capture, less 3 sigma of mismatch | | | +39.81 ps | ≥ 0 | `signoff sim signoff/gopar.toml dfe_timing` at 2431d58 |
| rank-1 dff_mux setup by push-out, rising and falling data, a input; select | | 6.24, 10.95; 11.52, 16.74 ps (wl 2) | | | `signoff sim signoff/gopar.toml dfe_timing` at 4fcbf16 |
| retimer and demux power | 693 µW | 625 µW | 790 µW | | `benches/retimer_demux.sh` at b7c7352 |
| retimer and demux worst setup and hold slack against each cell's push-out setup and hold | +9.5, +17.2 ps | +10.9, +23.0 ps | not measured | ≥ 0 | `benches/retimer_demux.sh` at b7c7352 |
| the same with doubled wire loads | +11.3, +22.9 ps | +10.9, +28.7 ps | not measured | ≥ 0 | `WL=2 benches/retimer_demux.sh` at b7c7352 |
| CTLE peaking at 8 GHz, boost 0 to 3, normal gain | 0.0, 2.3, 4.8, 8.0 dB | 0.2, 2.6, 5.0, 7.7 dB | −0.1, 1.7, 4.1, 7.2 dB | boost 0 within 0 ± 0.5, boost 3 within 7 to 8.5 | CTLE part of `make crossed` at 020e671 |
| CTLE peaking at 8 GHz, boost 0 to 3, lower gain | −0.1, 2.4, 4.9, 8.1 dB | 0.0, 2.7, 5.1, 7.9 dB | −0.1, 1.8, 4.3, 7.4 dB | | CTLE part of `make crossed` at 020e671 |
| CTLE DC gain at boost 3, normal and lower gain | −6.2, −13.6 dB | −6.9, −13.3 dB | −5.7, −13.8 dB | | CTLE part of `make crossed` at 020e671 |
| CTLE current, tail and input-pair Vds over vdssat | 2.06 mA, 153 mV, 112 mV | 1.99 mA, 74 mV, 80 mV | 2.11 mA, 222 mV, 140 mV | above 0 | CTLE part of `make crossed` at 020e671 |
| threshold DAC step and range | 4.01 mV, ±252 mV | 4.62 mV, ±291 mV | | | `benches/frontend_table.sh` |

The model bench rows come from `signoff sim signoff/gopar.toml model` at each corner on block
tables simulated in the same run. Each corner runs 33 acquisitions of 736,000 PRBS31 bits
(46 µs) from cold: seeds 1 to 8 at +200 and −200 ppm on the short and long channels and one
stretch run (seed 1, +200 ppm), 24.3 million bits in all. Lock counts from reset release to the
entry into LOCKED that then holds, with the PRBS31 checker locked and its count still, for at
least 5 µs to the end of the run, and a run that never holds it scores its run length. The short
mode runs the CTLE at its lower gain, which keeps the short channel's data level inside the error
DAC's range, so every short-channel run holds it. The
margins are estimates that assume the front end's noise from the corner's tables (0.488, 0.556
and 0.427 mV rms at tt, ss and ff) and 0.01 UI rms of random jitter, with the run's own dither
and the aggressors' crosstalk, and each run checks its decisions over 147,200 bits only.

A flop's setup and hold are the data offsets before and after its clock edge at which its
clock-to-q grows 10 % over its settled value, from sweeps of many copies in one deck
(`benches/flop_timing.sh`, `meas_pushout`). The DFE slack takes the rank-1 flop's setup and
hold found this way, less 3 sigma of each path's timing under mismatch, and `make slack` prints
every flop's figures at tt, ss and ff with wl 1 and 2 (`doc/design-notes.md`, Setup and hold by
push-out). With the DFE mux in the rank-1 flop's master, the slicer path ends at the setup of
dff_mux's a input and the loop at the setup of its select. The DFE slack figures above come from
`signoff sim signoff/gopar.toml dfe_timing --corner ss` and `--corner ff` at 4fcbf16 and 2431d58
(schematic). On the old dff and its separate mux the same rows read −15.55 and −10.11 ps
(`make slack` at 9a6a018). `make slack` was not rerun on the new cells. All three rows are met. The retimer and demux figures come from `benches/retimer_demux.sh c` (schematic), with
0 order errors in 192 bits at each corner with wl 1 and 2. Each slack is the worst capture in the
retimer and demux against dff_rt's and latch_rt's push-out setup and hold from
`benches/flop_timing.sh` at the same corner and wire load (the demux outputs on ck2 for setup).
The latches' hold is not swept, and at ff the flop timing bench finds no operating point, so the
ff slack is not measured. The slicer
resolve time comes from the slicer bench at ss alone, in the same run of `.ci/run`. The S-curve figures come from `make scurve` runs outside CI, which
`doc/design-notes.md` names.

The offset bench shifts each slicer device alone by ±3σ, fits the offset as linear in the
device shifts and takes the fit's sigma exactly. Seeds 1 to 40, with every device drawn at once,
check the fit (it misses them by 0.10 to 0.14 mV rms) and add their residual, and the inputs sit
at the CTLE's output common mode solved in the same run. Plain statistics over the same 40 seeds
give 11.7 to 12.5 mV, low by 1 to 1.3 mV against the fit.

Most of the CTLE's degeneration is an always-on slvt device, whose resistance follows the input
pair's gm over process, supply and temperature, so gm times the degeneration stays within 4.96
to 5.75 where a resistor alone let it spread from 3.3 to 7.3. The CTLE's part of `make crossed`
(`CROSSED_BENCHES=ctle bash scripts/crossed.sh`, `benches/ctle_ac.sp` at tt, ss, ff and the four
crossings, 020e671, schematic) holds boost 3 at 7.24 to 8.06 dB and boost 0 at −0.13 to +0.15 dB
at the normal gain, and boost 3 at 7.45 to 8.13 dB at the lower gain. The crossings read 8.06,
7.51, 7.64 and 7.74 dB for boost 3 at ss_cold, ff_hot_low, ss_rc_low and ff_rc_high. The fix adds
no current, so the CTLE still draws 1.44 mW at tt and its margins are those of the cell before
it, smallest at ss (tail 74 mV over vdssat). On this CTLE the lane bench (`signoff sim
signoff/gopar.toml lane --corner c`, schematic) read inner eyes of 117.0, 118.8 and 86.9 mVppd at
tt, ss and ff with 0 errors, and 0.307 pJ/bit at tt, against the 107.4, 112.0 and 89.8 mVppd of
the wire-load runs above. `doc/design-notes.md` (Front end) has the three attempts and the runs.

The channels are the project's own RLGC models (`channels/README.md`), with 4.0, 15.0 and
18.0 dB of loss at 8 GHz and −30 dB of FEXT from each aggressor. No compliance with a standard
is claimed. The rows still open are listed with their reasons in `signoff/pending`. The plots in
`doc/plots/` (channel loss of the ladders in ngspice, the CTLE output eye of a tt lane run, and
the model's acquisition in that run) are drawn by `doc/plots/plots.py` from a tt lane run
folder. The eye and the acquisition come from the run recorded in `doc/results.csv` (`signoff
sim signoff/gopar.toml lane --corner tt`, codes 110, 2, 28, 28, 0 errors in 144 bits), which
drew the channel loss again unchanged. The S-curves in
`doc/plots/scurve_tt.png`, `scurve_ss.png` and `scurve_ff.png` are drawn by `benches/scurve_plot.py` in
`make scurve`. `doc/plots/training_long_tt_200ppm.png` shows the codes, h1 and the sequencer
state of one acquisition on the long channel at tt, seed 1, +200 ppm (model), drawn by
`model/trace_plot.py` with the command in `model/README.md`. `doc/plots/bathtub_long_tt.png` is
the bathtub of one PRBS31 acquisition on the long channel at tt and +200 ppm, at the nominal and
±15 mV thresholds, with its dither histogram (model, drawn by `model/bathtub_plot.py`).

![lane eye](doc/plots/lane_eye_tt.png) ![training](doc/plots/training_long.png)
![training with the sequencer](doc/plots/training_long_tt_200ppm.png)
![bathtub](doc/plots/bathtub_long_tt.png)

### Wire loads

ASAP7 draws no analog block, so doubled wire loads stand in for the layout. `make wireload
CORNER=c` runs the lane bench twice at once, in `build/wireload/c/wl1` and `wl2`, with every wire
capacitor at its estimate (`wl` = 1) and with all of them doubled, local and between blocks alike
(`wl` = 2). Each half makes its own block tables, finds its own codes blind on the model, runs
the transistor lane at them and takes the timing margin from its own acquisition. The command
prints the figures of both halves and their moves as `name = value` lines, and fails when either
half fails.

| corner | inner eye at the CTLE output, wl 1 → wl 2 | timing margin at 1e-12, worse of ±15 mV (model) | lane errors, wl 1 and wl 2 | codes found (data PI, h1, error A, error B; model) | energy |
|---|---|---|---|---|---|
| tt | 117.0 → 116.7 mVppd (−0.3 mV, −0.26 %) | 0.378 → 0.370 UI (−0.008 UI) | 0 in 144 bits, 0 in 144 bits | 110, 2, 28, 28 and 104, 2, 28, 27 | 0.317 → 0.341 pJ/bit |
| ss | 118.9 → 127.3 mVppd (+8.4 mV, +7.06 %) | 0.484 → 0.451 UI (−0.033 UI) | 0 in 136 bits, 0 in 136 bits | 89, 2, 25, 25 and 79, 3, 24, 24 | 0.276 → 0.303 pJ/bit |
| ff | 86.4 → 95.3 mVppd (+8.9 mV, +10.28 %) | 0.258 → 0.316 UI (+0.058 UI) | 0 in 144 bits, 0 in 144 bits | 2, 2, 28, 28 and 123, 3, 28, 28 | 0.361 → 0.388 pJ/bit |

Each row comes from one `make wireload CORNER=c BLOCK_JOBS=1 MODEL_JOBS=1` at commit 2208cb2, with
the three corners side by side on six cores, on the rank-1 flops with the DFE mux in their master,
the odd retimer latches and the CTLE whose degeneration follows gm (the circuits of this tree). The
eye, errors and energy are the transistor lane's (schematic), and the margin and codes the model's
own acquisition of 736,000 bits in each half. The margin is a single 0 ppm acquisition, at the worse
of the ±15 mV threshold shifts, unlike `margin_long`, which is the worst of 16 runs at
±200 ppm. It is an estimate that assumes 0.01 UI rms of random jitter and each half's own
front-end noise (0.485 and 0.471 mV rms at tt, 0.553 and 0.533 at ss, 0.425 and 0.415 at ff).
Each lane compares 136 to 144 bits, so it proves no low error rate. Before the ckp fix the ss
lane at wl 2 read 4 of 136 bits wrong, all at the rank-1 DFE loop, and `doc/design-notes.md` (Wire
loads) has the cause and the runs.

The setup slack of every capture at ss with wl 2 below comes from `WL=2 benches/dfe_slack.sh ss
--lane build/wireload/ss/wl2` on the earlier tree with 36-fin cml2cmos drivers and the old dff and
mux, and it was not rerun on the present tree. It reruns the ss wl 2 half's lane deck with every
capture net saved and measures each capture's window on the lane's own clocks (`meas_capture`,
transistors). The slack takes the setup times that the same bench searches at ss with wl 2 on its
own clocks, 11.89 ps for the rank-1 dff then and 34.37 ps for dff_rt, which also stands for the
retimer's even edge latch. Before and after are the smallest times from the data's last crossing to
a capture edge and from the edge to its next crossing, and each row gives its worst capture. On the
present tree the slack bench's own slices at ss with wl 2 give +26.01 ps on the slicer path and
+10.62 ps on the loop before mismatch, against the push-out setups of dff_mux's a input and select
(`WL=2 SLACK_SWEEPS=setup benches/dfe_slack.sh ss` at 4fcbf16, transistors). The `--lane` capture
list now follows the new nets (the slicer outputs and the select for the data capture, latch_rt's
setup for the three retimer latches), and it was not run. The setups in this table are
the older latest-data-captured ones, and the table was not rerun against the push-out setups. The retimer rows predate the latch that now holds the odd
data and error streams ahead of their ck8 flops, and `benches/retimer_demux.sh` gives the present
retimer's captures (the retimer figures above).

| captures | before the edge | after the edge | setup slack | worst |
|---|---|---|---|---|
| slice rank 1, data (mux output) on ckeb and cke | 11.6 ps | 95.3 ps | −0.3 ps | even_data |
| slice rank 1, error slicers on ckeb and cke | 28.4 ps | 75.5 ps | +16.5 ps | odd_err |
| slice rank 1, edge slicers on ckd and ckdb | 25.1 ps | 71.5 ps | +13.2 ps | even_edge |
| retimer, even data and error on ck8 | 49.2 ps | 63.9 ps | +14.8 ps | retimer_d_even2 |
| retimer, even edge latch closing on ck8b | 85.7 ps | 32.4 ps | +51.3 ps | retimer_e_even_latch |
| retimer, even second rank on ck8 | 71.1 ps | 18.6 ps | +36.7 ps | retimer_e_even3 |
| retimer, odd group on ck8 | 86.3 ps | 1.5 ps | +51.9 ps | retimer_e_odd |
| demux shift stages on ck8 (18) | 98.0 ps | 18.6 ps | +63.6 ps | demux_r_even_3 |
| demux outputs on ck2 (24) | 82.2 ps | 32.9 ps | +47.9 ps | demux_err2 |

## Lane outputs

The demultiplexer hands the logic 24 samples per 2 GHz cycle. They change on the falling edge of
`clk2g` and are captured on its rising edge. Each rank-1 flop captures its slicer 1.5 UI after
the sample, and the retimer brings the six streams into the domain of `ck8`, which is buffered from `ckdb`.

| output | meaning |
|---|---|
| `data0` … `data7` | eight consecutive bits, `data0` the earliest, even bits at even indices |
| `edge0` … `edge7` | `edge_i` lies between `data_i` and `data_i+1`, `edge7` before the next `data0` |
| `err0` … `err7` | error sample at `data_i`'s instant, from error slicer A at even i and B at odd i |

| flop | clock | captures |
|---|---|---|
| rank 1, even data and error | `ckeb` | slicers on `ckd`, 1.5 UI earlier (also the odd DFE mux select) |
| rank 1, odd data and error | `cke` | slicers on `ckdb` (also the even DFE mux select) |
| rank 1, even edge | `ckd` | edge slicer on `cke` |
| rank 1, odd edge | `ckdb` | edge slicer on `ckeb` |
| rank 2 (retimer), even data and error | `ck8`, buffered from `ckdb` | the even rank-1 outputs, near the middle of their period |
| latch (retimer, `latch_rt`), even edge, odd data and odd error | open while `ck8` is high and `ck8b` (buffered from `ckd`) low | the three rank-1 outputs that change near the `ck8` rise, held from the `ck8` fall across the next `ck8` rise |
| rank 3 (retimer) of the even group, rank 2 of the odd group | `ck8` | all six streams into the `ck8` domain, the odd edge straight from its rank-1 flop |

With C the `ckd` edge that starts a word, `data0` is the even bit sampled at C − 10 UI and
`data7` the odd bit sampled at C − 3 UI. The word changes about 2.2 UI after C at tt and holds
for one 2 GHz period.

## Logic

`rtl/gopar_dig` takes the 24 samples and `clk2g` and divides `clk2g` by four to make its 500 MHz
core clock, which it also drives out as `clk_core` for the APB. Reset is asserted asynchronously
and released on `clk2g`. The deserialiser loads each word on the 2 GHz edge at which `clk_core`
falls, so the core domain takes it into a register rank of its own two 2 GHz cycles after it
changes and two before it changes again. The CDR, the h1 loop, the PRBS checker and the
sequencer run on `clk_core` and read the words from that rank.

| port | direction | width | meaning |
|---|---|---|---|
| `clk2g` | in | 1 | 2 GHz clock from the demultiplexer |
| `rst_n` | in | 1 | reset, active low |
| `data_in`, `edge_in`, `err_in` | in | 8 each | samples, bit 0 the earliest |
| `code_start` | in | 7 | data PI code at which the CDR starts |
| `clk_core` | out | 1 | 500 MHz core clock, `clk2g` divided by four |
| `psel`, `penable`, `pwrite`, `paddr`, `pwdata` | in | 1, 1, 1, 8, 32 | APB requester side |
| `prdata`, `pready`, `pslverr` | out | 32, 1, 1 | APB completer side, no wait states |
| `data_word` | out | 32 | received word, or the PRBS generator's word while it is enabled |
| `code_data`, `code_edge` | out | 7 each | PI codes, `code_edge` = `code_data` + 32 |
| `code_h1`, `code_err_a`, `code_err_b` | out | 7 each | threshold DAC codes, sign and magnitude |
| `ctle_boost` | out | 2 | CTLE boost of the mode in force |
| `ctle_gain_low` | out | 1 | CTLE's lower gain of the mode in force, asserted in short mode out of reset |
| `freq_word` | out | 16 | CDR frequency word, 2^-13 code per core cycle |
| `state`, `locked` | out | 3, 1 | sequencer state and LOCKED |
| `prbs_locked`, `prbs_errors` | out | 1, 32 | PRBS checker lock and error count |

`code_data` drives `sd1`, `sd0`, `wd0` … `wd31` of `rx_lane` and `code_edge` drives `se1`, `se0`,
`we0` … `we31`, both through the decode below (`s` and `w` stand for `sd` and `wd`, or `se` and
`we`), which the integrator supplies: neither the netlists nor the logic contain it. The lane and
PI benches apply it (`benches/lane_levels.sh`, `benches/pi.sh`).

| code bits | drives |
|---|---|
| `code[6:5]` = 0, 1, 2, 3 | (`s1`, `s0`) = (0, 0), (0, 1), (1, 1), (1, 0) |
| `code[4:0]` = k | cells `w0` to `w(n−1)` at vdd and the rest at 0, with n = k in quadrants 0 and 2 and n = 32 − k in quadrants 1 and 3 |

### Registers

Registers are 32 bits wide at word addresses. Every access completes in one access cycle. An
unmapped or unaligned address and a write to a read-only register answer with `pslverr`. Fields
marked W1 act when written with 1 and read as 0.

| address | name | access | field | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | RW | [0] mode_long | 1 | 1 long channel, 0 short channel |
| | | W1 | [1] restart | 0 | restart bring-up from RESET (a change of mode_long also does) |
| 0x04 | BOOST | RW | [1:0] boost_short | 3 | CTLE boost in short mode |
| | | RW | [2] gain_low_short | 1 | CTLE's lower gain in short mode |
| | | RW | [9:8] boost_long | 3 | CTLE boost in long mode |
| | | RW | [10] gain_low_long | 0 | CTLE's lower gain in long mode |
| 0x08 | LEVEL | RW | [5:0] level_short | 40 | dLev start in short mode, DAC LSB |
| | | RW | [13:8] level_long | 30 | dLev start in long mode, DAC LSB |
| | | RW | [21:16] squelch | 8 | error slicer level for signal detect, DAC LSB |
| 0x0C | GAINS | RW | [3:0] cdr_proportional | 10 | phase step 2^n × 2^-13 code per vote (1/8 code) |
| | | RW | [11:8] cdr_integral | 4 | frequency step 2^n × 2^-13 code per vote (1/512 code) |
| | | RW | [17:16] h1_gain | 0 | h1 and dLev step 2^n / 256 LSB per reading |
| 0x10 | SD_TIMEOUT | RW | [15:0] | 2048 | core cycles in SIGNAL_DETECT before FAIL_NOSIGNAL |
| 0x14 | ACQ_TIMEOUT | RW | [15:0] | 8192 | core cycles in ACQUIRE before FAIL_NOLOCK |
| 0x18 | BACKOFF | RW | [15:0] | 512 | core cycles in a fail state before RESET |
| 0x1C | LOCK | RW | [5:0] eye_floor | 8 | dLev − \|h1\| must exceed this, DAC LSB |
| | | RW | [15:8] vote_balance | 64 | largest \|up − down\| votes in a 256-cycle window |
| 0x20 | OVR_DATA | RW | [6:0] code, [31] enable | 0 | data PI code override (edge follows at +32) |
| 0x24 | OVR_H1 | RW | [6:0] code, [31] enable | 0 | h1 DAC code override |
| 0x28 | OVR_ERR_A | RW | [6:0] code, [31] enable | 0 | error DAC A code override |
| 0x2C | OVR_ERR_B | RW | [6:0] code, [31] enable | 0 | error DAC B code override |
| 0x30 | OVR_BOOST | RW | [1:0] boost, [2] gain_low, [31] enable | 0 | CTLE boost and gain override |
| 0x34 | PRBS_CTRL | RW | [0] pattern | 0 | 0 PRBS7 (x^7 + x^6 + 1), 1 PRBS31 (x^31 + x^28 + 1) |
| | | RW | [1] generate | 0 | `data_word` carries the generator |
| | | RW | [2] loopback | 0 | the checker reads the generator |
| | | W1 | [3] clear | 0 | clear the error count |
| 0x40 | STATUS | RO | [2:0] state, [3] locked, [4] prbs_locked | | |
| 0x44 | CODES_PI | RO | [6:0] code_data, [14:8] code_edge, [17:16] ctle_boost, [18] ctle_gain_low | | codes at the outputs |
| 0x48 | CODES_DAC | RO | [6:0] code_h1, [14:8] code_err_a, [22:16] code_err_b, [29:24] dLev | | |
| 0x4C | FREQ | RO | [15:0] freq_word | | |
| 0x50 | PRBS_ERRORS | RO | [31:0] | | saturating error count |

The reset values select long mode and bring the lane up on the long channel without any register
access. On the short channel, `CTRL.mode_long` must first be written to 0, because at the long
mode's gain the short channel's level overruns the error DAC. Both modes reset to boost 3, and
short mode also resets to the CTLE's lower gain. On this CTLE the boost is set by source
degeneration, so a higher boost means a lower DC gain, but it leaves the gain above the zero
alone. The lower gain switches a differential shunt across the CTLE outputs, which brings the
short channel's levels inside the error DAC's range (see the front end notes in
`doc/design-notes.md`). The model has tables of the lower gain at boost 3 only.

### Sequencer

| state | code | loops | error DACs | leaves for |
|---|---|---|---|---|
| RESET | 0 | held cold | loop start codes | SIGNAL_DETECT after 16 cycles |
| SIGNAL_DETECT | 1 | held cold | A at +squelch, B at −squelch | ACQUIRE when a 64-cycle window holds at least 64 samples above +squelch on A and 64 below −squelch on B, FAIL_NOSIGNAL after SD_TIMEOUT |
| ACQUIRE | 2 | CDR and h1 loop run from cold | loop | LOCKED after two good 256-cycle windows in a row, FAIL_NOLOCK after ACQ_TIMEOUT |
| LOCKED | 3 | run | loop | SIGNAL_DETECT when a 256-cycle window loses the signal, FAIL_NOLOCK when an error code or the frequency word reaches full scale in a window |
| FAIL_NOSIGNAL | 4 | held cold | loop start codes | RESET after BACKOFF |
| FAIL_NOLOCK | 5 | held cold | loop start codes | RESET after BACKOFF |

A window is good when, on every cycle, dLev − |h1| exceeds eye_floor, neither error code sits at
full scale (63) and the frequency word is not at its clamp, and over the window the up and down
votes differ by at most vote_balance and the data transitions make up between 1/8 and 3/4 of the
bits. In LOCKED the signal is lost when the h1 loop's readings (data 1 after the bit its slicer
is read on) fall below two a word, or fewer than 1/16 of them land above their threshold. A
restart or a change of mode sends every state to RESET. The first eight cycles of each state
are left out of its windows while the DACs settle.

### Logic bench

The logic bench (`benches/logic.sh`, bench `logic`) closes the Verilated `gopar_dig` around the
link model, driven on `clk2g` alone, in one `gopar_model` run per case. It makes its own block
tables at tt first, because no analog corner bears on the logic, and runs two cases at once. Each
case sends PRBS31 from seed 1 with both aggressors and is judged from the model's printed figures,
its APB answers, its state history and its trace (one row per core cycle). The bench prints one
line per case with its verdict and figures, then `cases` and `failed_cases`. It exits 0 when every
case ran and non-zero when the model refused a run or a run could not be read.

The limits come from the registers and the specification:

- Every run reads SD_TIMEOUT, ACQ_TIMEOUT, BACKOFF and PRBS_CTRL back at its start. A stay that
  ends on a time-out must last between the register value and two cycles more, since the state
  holds for the value plus one cycle.
- Lock is the last entry into LOCKED, which must hold to the end of the run for at least 5 µs with
  the PRBS31 checker locked and no error counted, within the specification's 40 µs of reset
  release or of the event that restarts acquisition.
- A mode change must reach RESET within eight core cycles of its write.

Before its runs the bench checks its judge on the known histories in `tests/cases/logic_judge*`,
with the time-outs scaled down. A stay in SIGNAL_DETECT of 5 cycles against a time-out of 8, a
lock at 40.5 µs, an error after lock, a garbled trace and a history that disagrees with its
trace must each be caught.

| case | stimulus | passes when |
|---|---|---|
| `lock_short_plus200`, `lock_short_minus200`, `lock_long_plus200`, `lock_long_minus200` | short and long channel at +200 and −200 ppm, 46 µs | lock as above |
| `no_signal` | `--tx-off`, short channel, 12 µs | every SIGNAL_DETECT stay ends in FAIL_NOSIGNAL on its time-out, every FAIL_NOSIGNAL returns to RESET after BACKOFF and SIGNAL_DETECT follows again, no ACQUIRE and no LOCKED |
| `closed_eye` | `tests/cases/logic_closed_eye.rlgc`, the long channel with a 1.2 m cable (41.9 dB at 8 GHz), 46 µs | every ACQUIRE stay ends in FAIL_NOLOCK on its time-out, at least two FAIL_NOLOCK stays return to RESET after BACKOFF, no LOCKED |
| `late_transmitter` | long channel, −200 ppm, victim silent until 5 µs, 51 µs | FAIL_NOSIGNAL and no LOCKED before the start, then lock within 40 µs of the start |
| `stuck_data` | short channel, −200 ppm, a constant 1 from 41 µs, 48 µs | LOCKED when the data sticks, checker errors after it and not LOCKED at the end |
| `mode_change` | long channel in short mode at boost 2 (long mode at boost 3), CTRL set to long at 41 µs, 87 µs | boost 2 read before, RESET after the write, lock within 40 µs of it, then mode_long and boost 3 read back |
| `registers` | `tests/cases/logic_registers.txt`, short channel, 10 µs | every APB answer as listed in the file (reset values, field masks, self-clearing bits, STATUS against the trace, `pslverr` on status writes and unmapped or unaligned addresses) |
| `flipped_bits` | short channel, count cleared at 41 µs, 50 bits flipped 1000 apart from 42 µs, 48 µs | LOCKED throughout, no error before the flips, then exactly 50 counted, printed and read from PRBS_ERRORS |

The last run was the logic bench in one run of `.ci/run` on a fresh clone of this tree, with the
model on the bench's own tt tables. Every one of the 11 cases passed. The bench cost 354 CPU s,
of which the eleven model runs took 81 s and the tt block tables the rest.

| case | verdict | figures (model) |
|---|---|---|
| `lock_short_plus200` | pass | LOCKED from 2.782 µs, held 43.21 µs, no checker error after lock |
| `lock_short_minus200` | pass | LOCKED from 2.269 µs, held 43.73 µs, no checker error after lock |
| `lock_long_plus200` | pass | LOCKED from 2.246 µs, held 43.75 µs, no checker error after lock |
| `lock_long_minus200` | pass | LOCKED from 2.757 µs, held 43.24 µs, no checker error after lock |
| `no_signal` | pass | SIGNAL_DETECT 2049 cycles (SD_TIMEOUT 2048), FAIL_NOSIGNAL 513 cycles (BACKOFF 512), two retries, never ACQUIRE or LOCKED |
| `closed_eye` | pass | two FAIL_NOLOCK retries, ACQUIRE 8193 cycles (ACQ_TIMEOUT 8192), FAIL_NOLOCK 513 cycles, never LOCKED |
| `late_transmitter` | pass | one FAIL_NOSIGNAL before the start, LOCKED 2.402 µs after it, held 43.59 µs |
| `stuck_data` | pass | LOCKED when the data stuck, 3555 checker errors after it, LOCKED left 0.709 µs later |
| `mode_change` | pass | LOCKED and boost 2 before the write, RESET 7.6 ns after it, LOCKED 2.762 µs after it at boost 3 with mode_long 1 |
| `registers` | pass | 77 accesses as listed, 13 answered with `pslverr`, 3 STATUS reads matching the trace |
| `flipped_bits` | pass | 50 flipped bits, 50 counted, printed and read from PRBS_ERRORS, no cycle out of LOCKED |

The short-channel cases and `flipped_bits` missed in the first run of the bench, because an error
code pinned at 63 on the short channel before the short mode had its lower CTLE gain, and
`stuck_data` missed because LOCKED then ended only on a loss of signal. The sequencer now also
leaves LOCKED on a window with too few transitions (see `doc/design-notes.md`).

### Flow

The logic goes through the stock OpenROAD flow on asap7 by one script, `flow/run.sh` (bench
`flow`, or `make flow`), which keeps its work under `build/flow`. Synthesis maps at the slow
corner, and placement, the clock trees and every repair see both the slow and the fast Liberty
corners. The core clock is declared as generated from `clk2g` on the kit buffer behind its own
flop. The demux inputs are launched on the fall of `clk2g`, with the delays of the transistor
demux at ss and ff (`make flow-delays` writes `flow/input_delays.sdc`). The word registers'
crossing into the core domain and the reset release are multicycle paths. The script times the
routed block at each corner in a session of its own and prints the figures below. `make
flow-plot` draws `doc/plots/flow_layout.png` from the routed GDS.

| figure | value | limit |
|---|---|---|
| setup slack, slow corner | 0.050 ns | ≥ 0 |
| hold slack, slow corner | 0.053 ns | ≥ 0 |
| setup slack, fast corner | 0.186 ns | ≥ 0 |
| hold slack, fast corner | 0.013 ns | ≥ 0 |
| violations after detailed routing | 0 | 0 |
| derate, early and late | 5 % | ≥ 5 % |
| core clock period | 2.0 ns | ≤ 2.0 ns |
| input clock period | 0.5 ns | ≤ 0.5 ns |

These come from the run of `.ci/run` at 45c0716 pinned to two cores (routed layout, slack on
the flow's extracted parasitics), on two threads, and match an earlier run on one thread to the
last figure. Dropping the reset from registers that are written before they are read and padding
every cell by a site a side brought the flow from 76 to 46.8 CPU minutes on one thread, 36 of them
in detailed routing.

![routed logic](doc/plots/flow_layout.png)

## Planted faults

The sign-off plants each patch of `tests/faults/` in a copy of the project, and the fault is
caught when a row that passes on this tree fails in the copy (`[[fault]]` in
`signoff/gopar.toml`). The planted figures come from `signoff sim` in planted copies, and
`doc/design-notes.md` gives the runs.

| fault | slip | caught by | planted figure |
|---|---|---|---|
| `thr_dac_half_step` | threshold DAC loads at 2.9 kΩ instead of 5.8 kΩ, which halves the step | `lock_short` | 46.0 µs, 0 of 16 short runs held LOCKED (model, model bench at tt) |
| `slicer_tail_fingers` | slicer tail with 4 fingers instead of 8 | `slicer_resolve_ss` | 58.5 ps, 47.4 ps on this tree (slicer bench at ss, schematic) |
| `lock_exit_without_stall` | LOCKED left on a loss of signal alone | `logic_failures` | 1 of 11 cases, `stuck_data` held LOCKED with 3555 checker errors (model, logic bench) |
| `eye_floor_dropped` | eye test without `eye_floor` | not caught, listed in `signoff/pending` | 0 of 11 cases (model, logic bench) |
| `flow_late_derate_only` | the early 5 % derate left out of `flow/constraint.sdc` | `flow_derate` | 0.00 %, the clean routed block timed again under the planted constraints (`flow/run.sh --retime`, routed layout) |

No option of `signoff run` plants one fault alone. To try a fault while working, apply its patch
with `patch -p1` to a copy of the tree, run its `build` there, then run its bench with
`signoff sim signoff/gopar.toml BENCH --corner C`. As the faults check is written, `--only faults`
reruns the whole clean spec check for every fault, and `--only spec,faults` runs it once, which
costs nearly a whole run.

## Getting started

The project needs the tools of this machine's image: ngspice 45, Verilator, Icarus Verilog,
Yosys, OpenROAD with its flow scripts, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command that judges every figure against the specification. Two commands do all the
set-up on a fresh machine (Debian packages included) and run the work:

| command | what it does |
|---|---|
| `make lane CORNER=tt` | builds the logic, model and tools, simulates the blocks, runs blind acquisition on the model, then carries PRBS7 through the long channel and both aggressors into the transistor lane and prints errors, bits, eye, energy, votes and codes |
| `make test` | builds everything from source, runs the unit tests, prints the pending list and runs `signoff run signoff/gopar.toml` whole (this is what CI runs) |

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list (`signoff/pending`), which holds every
row, bench, cell and fault of the specification that is not met or not built yet, with its
reason.

A whole `.ci/run` on a fresh clone of 129b7bf, with an empty HOME and `CI=true`, pinned to two
cores (`taskset -c 0,1`) with nothing else running on the machine (load average 1 to 3, from the
run itself), took 61.1 minutes and 118.3 CPU minutes (6,960 s user and 136 s system,
`/usr/bin/time`). It exited 0 with SIGNOFF OPEN, 32 of the 34 specification items met
(`margin_long` and `lane_samples_agree` are pending) in 51.7 minutes, and 4 of the 5 planted
faults caught in 7.9 minutes. The run at 33559fe took 56.0 and 107.6 minutes. The bench times in
the table below come from the run at 2e07190.

A whole `.ci/run` on a fresh clone of 2e07190, with an empty HOME and `CI=true`, pinned to two
cores (`taskset -c 0,1`) with little else running on the machine, took 99.5 minutes and 183.4
CPU minutes (10,692 s user and 310 s system, `/usr/bin/time`). It exited 0 with SIGNOFF OPEN,
29 of the 30 specification items met (`margin_long` is pending) and 4 of the 5 planted faults
caught (`eye_floor_dropped` is the listed miss). The specification check took 81.6 minutes and
the faults check 13.9 minutes. So CI lands inside its 120 minutes on two cores, just inside the
aim of 100, while the aim of 150 CPU minutes is missed by about 33. The run before it, at
45c0716, took 99.8 and 185.5 minutes, so the model and aperture cuts in between are within the
machine's noise.

`signoff run` starts the benches in the order of the rows, so on two cores the flow starts last
and runs alone at the end, which is why it has two threads. Every other bench ran on one core of
its own, and its wall time in that run is close to its CPU time.

| bench | tt | ss | ff |
|---|---|---|---|
| `lane` | 16.2 min | 15.7 min | 15.6 min |
| `pi` | 7.3 min | 7.4 min | 7.9 min |
| `model` | 3.5 min | 4.3 min | 5.0 min |
| `slicer_mc` | 2.9 min | 2.6 min | 2.6 min |
| `logic` (no corner) | 2.9 min | | |
| `flow` (no corner, two threads) | 34.3 min | | |

The `dfe_timing` bench came after that run. Alone it takes 3.2 CPU minutes at ss and 3.0 at ff
and does no simulation at tt (`signoff sim`, `doc/design-notes.md`, DFE timing in CI), so on two
cores it should add about 3 minutes to that run, which was not measured.

The faults check reran the model bench at three corners for the DAC fault, the logic bench twice
and the slicer bench at three corners, and retimed the kept routed block. The largest shares
left are the three lanes (47.5 minutes, whose transient read 4.14, 3.96 and 3.91 CPU s a bit at
tt, ss and ff), the flow's detailed routing and the block tables, which the lane, model and logic
benches each make for themselves. `doc/design-notes.md` (CI cost) records each cut with its
figures before and after, and the cuts measured but not yet in this tree.

Other targets: `make slack` (setup and hold of every flop kind by push-out, and the DFE slack as
the `dfe_timing` bench gates it), `make model
CHANNEL=long PPM=0 SEED=1` (the block tables at a corner, then blind acquisition on the model,
printing lock time, final codes, the timing margin and an estimated error rate with the noise
and jitter it assumes), `make wireload CORNER=tt` (the lane bench with every wire load at its
estimate and doubled, described under Results) and `make scurve
CORNER=tt` (the bang-bang detector's open-loop S-curve from the transistor front end and from the
model at the lock code's phases, with the zero crossings of both, the h1 loop's pull on the lock
point and a plot in `doc/plots/scurve_CORNER.png`, about 45 CPU minutes at tt; `SCURVE_SPAN` and
`SCURVE_COARSE=0` give a shorter sweep), and `make crossed` (each block's shortest bench at the
crossed corners, with one table, then the rank-1 hold slack by push-out at ff_rc_high). `make results RUN=build/signoff/gopar` copies the row values
and bench figures of one sign-off run into `doc/results.csv` with a line naming the run, and
`make datasheet` writes `doc/datasheet.md` and the README's table of specification rows from
it, failing on a row without a figure that is not pending. An unknown corner or channel
stops with the list of valid ones, and `make model` also stops, before it builds or simulates
anything, on a PPM that is not a decimal number from −1000 to 1000 or a SEED that is not a
positive integer.

The block tables run as four parts side by side (slicer aperture, PI table, front end and slicer
offset), with at most `BLOCK_JOBS` ngspice runs at once, the core count by default. `make test`
sets it to 1 for `signoff run`, which already starts one bench a core. `make build` and `make
unit` run their parts side by side, `UNIT_JOBS` at once (the core count by default). `make
model` builds the model while its tables run. The aperture's three dependent transients set the
floor of about 85 s. `make model CORNER=tt CHANNEL=short PPM=200 SEED=3` took 5 min 45 s on a
fresh clone with the tables on one core, and now takes 1 min 46 s on a fresh clone with
`BLOCK_JOBS=4`, build included, on this machine while other simulations shared it.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE subcircuits |
| `netlists/` | the levels above the leaf cells (`rx_slice`, `rx_front`, `retimer`, `demux`, `rx_lane`) |
| `benches/` | ngspice decks and the bench scripts that `signoff` runs |
| `channels/` | channel descriptions, the ladder generator, generated ladders, ABCD library |
| `rtl/` | SystemVerilog loop logic |
| `flow/` | the logic's OpenROAD flow: design configuration, constraints, the demux delay generator, the run and plot scripts |
| `model/` | the C++ link model around the Verilated logic |
| `meas/` | C++ measurements with unit tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/faults/` | planted faults, patches that the sign-off applies to a copy of the project |
| `doc/` | design review table and design notes |
