# Spolt: review table

One row for each finding of the plan's design review ("Spolt: design review of the plan",
D1 to D14), of the second review of the plan (cases R1 to R4) and of the review of the landed
stage (E1 to E5), naming the bench, test or recorded run that answers it and its latest
result. Every result names its run and its view. The kinds of run:
- "CI run": `.ci/run` on a clean clone (section "The CI run" below), its `signoff run
  signoff/spolt.toml`. Its view is the extracted core: `spolt_core` is Magic's
  capacitance-only extraction of the drawn core with its fingers joined (`make extract`),
  the other leaves (bias_casc, sampler, cmfb_sc) and the benches' fixtures are schematics;
  signoff's own table says "on the schematic" for such a mix.
- "signoff sim, CORNER": a one-bench run (`signoff sim signoff/spolt.toml BENCH --corner
  CORNER`), with its view named.
- "dev deck": a development deck or copy of a bench outside the product benches, not
  committed.
- "recorded run": a run kept in the section "Recorded runs" below.

| ID | Finding (short) | Answered by | Latest result |
|---|---|---|---|
| D1 | boost_p input pair in triode; booster input V_DS margins | `boost` prints `n_in_margin_mv`, `p_in_margin_mv` (the plan's budget: at least 100 mV); boost_n has PMOS inputs in an n-well at vdd, boost_p NMOS source followers as level shift | CI run (the boosters' schematics, bench copies of the branches they boost): boost_p 555 to 794 mV; **boost_n 67 mV at slow** (250 at tt, 413 at fast, 266 at slow_cold), its diff gain 25.9 dB there (30 dB budget). Cause and three attempts in docs/notes.md ("boost_n's inputs lose their margin"); on `signoff/pending`. The whole amplifier still meets dc_gain at slow with mismatch (D5) |
| D2 | SFDR budget: S1 resistance and its spread | `sfdr` at every corner; S1 is a bootstrapped NMOS (also case R1) | CI run: sfdr_dbc 95.38 dBc (slow) to 106.29 dBc (fast), sndr 92.0 to 102.7 dB. S1 R_on 48.9 to 53.4 ohm at slow_cold (dev deck of the sampler, schematic) |
| D3 | no bench applied a true 2 Vppd step | `settle` drives the next-stage replica to the opposite full scale in each ph1 (benches/gen_stim.py) | CI run: error_pct 0.000015% to 0.009125% over 20 runs (worst slow sample 1); its waveforms read (slow sample 1, slow_cold sample 5, tt sample 4): outputs within 0.85 to 2.43 V after the warm-up, the falling step 185 uV (slow sample 1) from its final value at 40 ns and within 3 uV of it from about 100 ns; an earlier stimulus left both phases low for 50 ns between the steps and railed the outputs (docs/notes.md). The start of ph2 (signoff sim, tt, schematic core) shows the replica's charge sharing pull the output the wrong way first (-0.35 V at 52 ns), then the step to +1 V |
| D4 | booster UGF window against the main second pole | `boost` prints each booster's local-loop UGF and PM (`n_loop_pm_deg`, `p_loop_pm_deg`); `settle` shows the tail | CI run: local-loop UGF 137 to 175 MHz (boost_n) and 91 to 122 MHz (boost_p), PM 74.4 to 77.1 deg; against the main loop's crossing at the same corner (58.9 to 78.0 MHz, `loop`), boost_p is at 1.51 to 1.67 times and boost_n at 2.25 to 2.62 times: inside the plan's 1.5 to 2.5 but for boost_n at slow_cold (2.62). The settle tail (signoff sim of `settle` with its hold lengthened to 1 us, slow_cold, schematic core, before the drawn core): -24 uV at 47 ns and -28 uV at 60 ns from the final value, back within 1 uV only after about 300 ns; error_pct with the 400 ns hold 0.012057% against 0.011966% with 1 us (1.8 uV apart), which is why the bench's holds are 400 ns |
| D5 | DC gain at slow with mismatch | `gain` with 10 samples at every corner; `boost` prints diff gains | CI run: dc_gain 87.61 dB worst (slow sample 4), 87.61 to 116.05 dB, all >= 84; boost diff gains 25.9 to 33.8 dB (boost_n lowest at slow, D1) |
| D6 | a latched booster passes | `settle`: final against the sampled input (1 mV, after the offset common to both signs) and outputs in vdd/2 -+ 0.6 V, else 100; `gain`: .op seeded from the transient, sentinel 0 above 10 mV; `boost`: kick-and-release with a 3 sigma load skew made in the bench | CI run: no settle sentinel in 20 runs; every gain run's .op within 10 mV of the transient; n_kick_ok = p_kick_ok = 1 at all four corners (rows booster_n_latch, booster_p_latch). The planted fault boost_n_loads_swapped (the Lu-Wu loads' widths exchanged, k > 1) fails booster_n_latch (CI run, faults) |
| D7 | booster inputs leave saturation at sf/fs | `make headroom` (benches/extra/headroom.toml) | recorded run, 2026-12-25 (section "Recorded runs"): **boost_n input margin -3.1 mV at sf, 3.0 V, 85 C**, its diff gain 18.2 dB and the whole amplifier's dc_gain **82.99 dB**, under the 84 dB row there; 131 to 484 mV in the other nine cases; boost_p 420 to 934 mV; no latch in any case. On `signoff/pending` (D1) |
| D8 | worst headroom at ss/85 C with resistors bcs | `make headroom` | recorded run, 2026-12-25: at ss, 3.6 V, 85 C, passives bcs, dc_gain 93.7 dB, PM 92.4 / 83.6 deg, booster margins 133 / 614 mV, but **startup_us prints 99**: ibmon 28.4 uA, outside 20 uA +-30% (on `signoff/pending`). The core's own device margins were printed by a dev copy of `gain` on the circuits before the core's resizing (least 160.6 mV over the ten cases, section "Recorded runs"); not re-run on the resized, drawn core |
| D9 | CM error at the first record | `sh`, `settle`, `sfdr` print `cm_err_mv` after 15 warm-up periods; own rows cm_sh, cm_settle (with the settle row's mismatch samples), cm_sfdr, 5 mV each; the figures themselves print what they measure (E1, E2) | CI run: cm_sh 0.033 to 0.191 mV, cm_sfdr 0.008 to 0.470 mV, cm_settle 0.030 to 3.227 mV (worst slow sample 1) |
| D10 | slew too slow for a true 2 Vppd step | `settle` (waveform read) | signoff sim, tt, schematic core (before the drawn core): after the charge-sharing kick the output moves from -0.35 V to +0.89 V differential between 52 and 65 ns; within 0.01% of the final value 32 ns after ph2 rises |
| D11 | start-up figure passes a dead bias | `startup`: 99 unless ibmon is within 30% of 20 uA and the start-up leg is below 1 uA; plus the forced zero-current run (case R3); `make startup-long` | CI run: startup_us 0.213 to 0.825 us (worst slow_cold), ibmon 15.3 to 20.4 uA, leg 0.11 to 0.40 uA. Recorded run (`make startup-long`, 2026-12-25): the 1 ms ramp and dips to 1.0, 0.5 and 0 V start the bias at all four locked corners within 2% before the supply is back at 90% |
| D12 | noise undercounted | `noise` prints ota_uv, ktc_uv with beta and Cs measured in the deck (an estimate) | CI run, 85 C: total 156.4 to 168.6 uV (worst fast: OTA 120.9, kT/C 117.5 uV, beta 0.793, Cs 0.903 pF), against 180 (E3) |
| D13 | model agreement below transient noise | `settle` and the `model` bench's compared steps state reltol 1e-5, vntol 1e-7, maxstep 50 ps; recorded runs 10 times tighter; the `model` bench (row model_agreement) | CI run: settle_agreement_pct 0.000100% (fast) to 0.001514% (slow_cold), 2 to 30.3 uV against the row's 100 uV and the plan's error budget of 30 uV, which slow_cold misses by 0.3 uV (on `signoff/pending`; docs/notes.md, "The characterisation step's size"). Recorded run (section "Recorded runs"), on the drawn core at slow: the model bench's run 2 restarted from the same saved state with reltol 1e-6, vntol 1e-8, abstol 1e-14, maxstep 5 ps moves the two 2 Vppd steps' errors at 40 ns by 0.04 uV and the finals by at most 0.16 uV. Earlier, on the circuits before the core's resizing: `settle` tightened so at tt, 0.02 uV apart |
| D14 | fixtures on floating nodes | `gain`, `loop`, `noise`: one 1 GH fixture on each of xp, xn, cmfb and (`loop`, `noise`) on each S5 gate of the replica; op printed beside the transient's value | CI run: every gain run's op within 10 mV (op_diff_mv); `loop`: cmfb's op equals the transient's end within 10 uV in hold and in sample at every corner (0.939 to 1.041 V); the solver is KLU since the sparse solver failed these transients' first step with the extracted core (docs/notes.md) |
| R1 | plain CMOS S1 cannot reach 70 dBc near Nyquist | S1 is a bootstrapped NMOS; `sfdr` at every corner | CI run: 95.38 dBc worst (slow); see D2 |
| R2 | CM loop never checked in ph1 | `loop` measures the CM loop in the sample configuration too; own row cm_phase_margin_sample | CI run: cm_pm hold 82.89 to 85.68 deg, sample 84.99 to 85.51 deg |
| R3 | start-up tested only with a fast ramp | `startup` adds a run from the forced zero-current state with vdd steady; own row startup_forced | CI run: startup_forced 0.213 to 0.825 us |
| R4 | S3 and the next stage's switch open on the same edge | S3 opens 0.5 to 0.95 ns after ph2 falls (own delay); the replica samples on its bottom plate at ph2's fall; `sh` prints `capture_err_lsb`; own row capture (1 LSB) | CI run: 0.136 to 0.307 LSB (worst fast); see E4 |
| E1 | output CM at the corners: the bias references were not unit copies of the devices they bias (narrow-width effects, 21 to 29 mV of output CM at the cold and fast corners) | every reference in bias_casc is one unit finger (W per finger and L) of the devices it biases, at the same current a finger, and every current source is a whole number of those fingers (docs/blocks.md "Bias voltages"); vbcm made by a 3/5-scale replica of one half of the OTA | CI run: cm_sh 0.033 to 0.191 mV at the four corners (was 15 to 29 mV); function 0.091 to 0.259 LSB (was the sentinel 99 at three corners) |
| E2 | output CM with mismatch (up to 62 mV; sigma about 14 mV by hand) | the replica half for vbcm (its own mismatch is what is left), the CMFB share of the sinks raised from 30% to 55% (N1 fingers, L = 1.5u, for gm and a light gate load), Cr 0.35 pF; CM loop margins and warm-up re-run | CI run: cm_settle 0.030 to 3.227 mV over 20 mismatch samples (was 0.5 to 62 mV); CM loop PM 82.89 deg worst (hold, slow), 84.99 deg (sample); the CMFB wakes up within the 15 warm-up periods (E5: power-up 1.2 us) |
| E3 | noise 183.5 uV at fast, 85 C, against 180 | sinks and sources at L = 3u (gm/Id 3.7), S3 twice as wide, 0.2 pF across the outputs (Cd); a .noise device breakdown in docs/notes.md ("Noise over its row at fast") | CI run, 85 C: 156.4 to 168.6 uV (worst fast), all under 180 |
| E4 | capture 1.28 LSB at slow_cold against 1 | the next-stage replica's S5 is an NMOS with a bootstrapped gate and a charge-compensation device on ctop; `meas/sh_post.py` reads the capture in the charge form that benches/inc/nextstage.sp prescribes | CI run: capture 0.136 to 0.307 LSB (worst fast; 0.170 at slow_cold) |
| E5 | the stage's own power-up unmeasured (bias and CMFB wake-up about 1.7 to 1.9 us by hand at slow_cold) | `powerup`: the whole stage from the all-zero state through a 1 us supply ramp with the clocks running; own row powerup (2 us): from the supply at 90% until a held sample is within 1 LSB of its final value and the output CM within 5 mV | CI run: 0.80 us (fast) to 1.20 us (slow, slow_cold) |
| F1 | boost_n's input margin -3.1 mV at sf, 3.0 V, 85 C, 67 mV at slow (G1: its tail shares the window) | PMOS source followers (own n-wells, one P1s finger each from vbbn) and the pair in an n-well at its tail; the tail and the vbbn reference on a short-L unit finger (P1s, 8u x 0.5u); `boost` prints the pair's, the tail's and the followers' margins at the operating point and at the ends of a +-1 V swing; rows booster_n_input_margin, booster_n_tail_margin, booster_n_diff_gain, booster_p_diff_gain (10 samples, four corners); `make headroom` rows | signoff sim boost, four corners with 10 samples, schematic boosters: input 395 mV worst (slow sample 7), tail 325 mV (slow sample 2), booster gains 31.5 dB (boost_n, fast sample 5) and 33.6 dB (boost_p); `make headroom` cases (schematic core, no mismatch): input >= 263 mV, tail >= 343 mV (docs/notes.md, "boost_n's level shift and its tail") |
| F3 | booster speed judged without wiring: boost_p's local loop 1.29 to 1.43 times the main loop's crossing | the boosters' branch copies (benches/inc/boost_branches.sp) carry the drawn core's extracted wiring on fn, gcn, fp, gcp; `loop` runs them beside the stage and prints each booster's crossing over the main loop's (rows booster_n_speed, booster_p_speed, 1.5) and their margins (booster_n_loop_pm, booster_p_loop_pm, 60 deg); boost_p's loads at L = 4.7u, pair 30u, followers 12u | signoff sim loop, four corners, schematic core: boost_n 1.76 (slow) to 2.00, boost_p 1.83 (slow) to 2.01, PM 67.7 to 74.0 deg; `make headroom` cases 1.66 to 2.13 (docs/notes.md, "boost_p too slow with the drawn wiring") |
| F4 | DC gain 79.6 dB at +-1 V output at slow; the row read at zero output only | fn about 0.1 V lower (boost_n's loads at W/L 0.58) with F1's level shift; the `gain` deck re-solves its seeded .op at -1 and +1 V output (row dc_gain_swing, 10 samples, four corners; `make headroom` row); `make gain-curve` for the curve from -1 to +1 V | signoff sim gain, four corners with 10 samples, schematic core: dc_gain_swing 87.39 dB worst (slow sample 4), dc_gain 91.39 dB worst; `make headroom` cases 86.17 dB worst (sf, 3.0 V, 85 C); the N cascode 21 mV out of triode at outn = 1.0 V there, against the plan's 50 mV (82 mV at slow) (docs/notes.md, "The DC gain over the swing") |

## The CI run
`.ci/run` on a clean clone of commit a907e3a with an empty HOME, 2026-12-25, 16:53:46 to
17:20:53 UTC: 27.1 minutes of wall time on 8 cores, the machine otherwise idle; exit 0
(231 tests passed first).
- `signoff run signoff/core.toml`: SIGNOFF PASS. DRC clean, LVS match, pex (capacitance
  only), core area 23318 um2 (77.6 x 300.6 um); row core_dc_gain (the drawn core alone with
  the bias block, 84 dB) 90.30 dB (slow) to 99.56 dB; both planted faults caught: the
  layout fault cmfb_sink_drain_net (LVS) and the circuit fault boost_n_ref_five_fingers
  (core_dc_gain 71.15 to 80.16 dB).
- `signoff run signoff/spolt.toml`: SIGNOFF PASS; 23 of 23 items of spec pass (every locked
  and project row met; the stretch rows printed); both planted circuit faults caught:
  boost_n_loads_swapped (booster_n_latch) and boost_n_ref_five_fingers (model_gain_error,
  133.0 to 340.6 ppm against 80 at the four corners).
- Summed time of the simulations (from each run folder's first and last file times):
  192.3 run-minutes: settle 59.7 (20 runs), gain 33.9 (41), offset 22.6 (30), model 21.0
  (9), sfdr 18.3 (4), powerup 7.7 (4), sh 6.9 (4), loop 3.6 (4), noise 3.2 (4), boost 0.3
  (4), startup 0.3 (4); the planted faults' runs 14.2 (10: the model bench's four corners
  13.8); signoff/core.toml 0.5. At 2 cores this is about 96 minutes of simulation, inside
  CI's 120-minute limit with little room: the `model` bench's two runs (about 2.3 minutes
  a corner) and its fault are what this run adds to the last one's 159.6 run-minutes.
- The run before it, of commit 9efe20d (16:19:51 to 16:50:25 UTC, 30.6 minutes, with a
  recorded run sharing the machine), gave the same row values; a907e3a only adds the
  model's noise-free record (sfdr_quiet_db, thd_quiet_db).
- Clean-clone runs of the later commits gave the same row values and SIGNOFF PASS for both
  configurations: 3f783bc (docs only after a907e3a; 17:23:58 to 17:51:39 UTC, 27.7 min) and
  8e3c17d (one settling formula, shared model readers, one testbench line reader; 17:56:07
  to 18:23:47 UTC, 27.7 min, 232 tests, about 198 run-minutes).

## The model against the transistors (CI run)
The `model` bench (docs/benches.md) ran at the four corners and, for the SNDR stretch row,
at tt with 5 mismatch samples; the view is the extracted core with the other blocks'
schematics for its transistor runs, and the real-number model (model/spolt.sv, Icarus) with
the parameters fitted in the same run.

| Corner | transistors' settling at 40 ns (worst step) | model's | agreement (row 0.005%) | static gain error (row 80 ppm) | slew, model's slew | TAU1, f_cl | timed by the data | SNDR / SFDR of the model's 1024 points |
|---|---|---|---|---|---|---|---|---|
| tt | 0.000152% | 0.000014% | 0.000138% | 27.5 ppm | 109.2 V/us | 2.76 ns, 57.7 MHz | no | 73.85 / 92.11 dB |
| slow | 0.009088% | 0.008620% | 0.000763% | 48.1 ppm | 108.4 V/us | 3.82 ns, 41.7 MHz | no | 73.48 / 91.76 dB |
| fast | 0.000120% | 0.000191% | 0.000100% | 25.0 ppm | 108.1, 83.7 V/us | 1.97 ns, 81.0 MHz | yes | 74.49 / 92.75 dB |
| slow_cold | 0.008362% | 0.006848% | 0.001514% | 24.7 ppm | 78.8 V/us | 3.21 ns, 49.7 MHz | no | 75.35 / 93.62 dB |

With mismatch at tt (5 samples): SNDR 73.72 to 74.21 dB (row model_sndr_stretch, 72 dB,
met), offsets -3.03 to +4.33 mV, static gain errors 27.6 to 31.8 ppm. The transistors'
steps here are the settle bench's, restarted from a saved state (a check against the
settle deck run whole: 0.01 uV apart, docs/notes.md), and the model's figures come from
fits of other steps (1.8 Vppd), never of the 2 Vppd steps. The model's SNDR is set
by its noise (kT/C of the measured Cs times 1.6, the excess of the noise bench's estimate);
its distortion alone (the same record with the noise off) is compared with the transistors'
1024-point record in "Recorded runs" below.

Waveforms of the model bench read (the clean-clone run of 3f783bc, the same figures; tt, slow,
fast, slow_cold and tt sample 4): run 1's held static levels lie within 0.08 mV of their
inputs (plus the sample's offset, 4.3 mV for sample 4), with the output CM within 0.6 mV
of vocm at every level but slow_cold's first two (1.9 and 1.4 mV: the CM is still settling
after the 12 warm-up periods, inside the 5 mV of D9); the outputs stay within 0.85 to 2.63
V. Run 2 starts from run 1's last point with the same differential output and CM (to the
printed digits), and over its first 2 ns moves by at most 23 uV (slow), which is the hold
still settling at the saved instant, 39 ns into it. In run 2 the output CM dips by 0.27 to
0.32 V about 0.8 ns after ph2 rises (the replica's charge sharing, as in `settle`, D3) and
is within 1.3 mV of vocm at the 40 ns read of every step (worst slow). Cs reads 0.903 (fast), 1.003 (tt) and 1.103 pF (slow,
slow_cold), the cap corners' -10% and +10%.

Planted circuit fault boost_n_ref_five_fingers (tests/faults/): in the CI run it fails
model_gain_error at the four corners (133.0 to 340.6 ppm against 80) and, in the run of
signoff/core.toml, core_dc_gain at the four corners (71.1 to 80.2 dB against 84). Its
choice and the variants tried are in docs/notes.md ("Choosing the circuit fault that moves
the model").

## Operating points and waveforms read (2026-12-25, the landed stage before the corners work, schematic)
- Operating points in hold, every corner without mismatch: a dev copy of `gain` (not
  committed; the product benches cannot name devices once the core is extracted) printed
  PSP's `vsat` (V_DS - V_DSsat) and `ids` of each of the 72 MOS of spolt_core and
  bias_casc after the seeded .op (signoff sim --schematic). Every device is saturated but
  the bias cell's start-up sense PMOS (xmsn, 0.1 to 0.45 uA, in triode by design). Least
  core margin: 196 mV at tt (tail source), 111 mV at slow (boost_p tail), 181 mV at fast
  (tail source), 151 mV at slow_cold (PMOS sources and tail cascode). The boosters are not
  latched: diode and cross loads carry 20.6 / 19.0 uA at tt and 15.6 / 14.4 uA at
  slow_cold (the ratio of k = 0.92). At slow_cold the bias current is 15.2 uA, not 20 uA.
- `settle` waveform, tt (signoff sim, the bench's own tolerances): ph2's start kicks the
  output to -0.35 V differential and the CM 124 mV below vocm (the replica's charge
  sharing); the step is within 22 uV of its final value at 40 ns in both directions. The
  falling step then overshoots to 41 uV at 50 ns and returns over about 300 ns, with the
  output CM 16 mV above vocm at 25 ns decaying on the same scale (before the falling step
  the ph1 CM is 36 mV above vocm, 11 mV before the rising one). The settling row has room
  (500 uV); the slow CM-coupled tail is something the model's doublet term must follow for
  model_agreement (budget 30 uV, D13).
- Warm-up (same run): the output CM error at the end of each hold falls from 1.04 V
  (period 0) by about 0.5 a period to 3.7 mV at period 14, against the 3.1 mV static
  offset of the plain SC CMFB at tt.

## Recorded runs
Recorded make targets outside CI (`make check` does not run them; their configurations are
in `benches/extra/`, not in `signoff/`). Each runs one `signoff sim` a case on 2 cores with
`--samples 0` (no mismatch) and writes a summary: every row's value and signoff's status
for that case, then everything each bench printed. A figure that misses its limit is
recorded there; the target fails only when a run could not be made. The runs below are of
commit 9985cea's circuits and benches with KLU (the circuits of the CI run), 2026-12-25,
but for the last two, which name their own.

### `make headroom` (D7, D8)
`make headroom` ran `signoff sim benches/extra/headroom.toml boost startup gain loop
--corner CASE -j 2 --samples 0 --out build/headroom/CASE` for each of 10 cases and wrote
build/headroom/summary.md; 13:43 to 13:54 UTC, 11.2 min wall, exit 0 (110 row values, 3
missed, no run that could not be made). View: the extracted core (the same `make extract`
netlist as the CI run) with the other leaves' schematics; `boost` uses the boosters'
schematics. The cases are corners of that configuration, not of the locked file: sf and fs
(slow NMOS / fast PMOS and the reverse) at 3.0 and 3.6 V and at -40 and 85 C with the
passives typical; ss at 3.6 V, 85 C with resistors and capacitors bcs; ff at 3.0 V, -40 C
with resistors and capacitors wcs. Its rows take the locked rows' limits (dc_gain 84 dB,
phase margins 55 and 45 deg, start-up 2 us, booster CM gains 0 dB) and the plan's budgets
that `boost` prints (input V_DS - V_DSsat at least 100 mV; kick-and-release returns,
`n/p_kick_ok` = 1), plus the gain bench's own 10 mV operating-point check.

| Case | N / P input margin (mV) | N / P diff gain (dB) | N / P CM gain (dB) | startup_us (ibmon uA) | dc_gain_db (op_diff mV) | pm / cm_pm (deg) |
|---|---|---|---|---|---|---|
| sf 3.0 V -40 C | 203.4 / 775.5 | 33.1 / 33.6 | -20.8 / -28.1 | 0.623 (17.5) | 98.39 (0.011) | 91.7 / 84.5 |
| sf 3.0 V 85 C | **-3.1** / 584.6 | 18.2 / 33.2 | -16.9 / -15.0 | 0.460 (23.5) | **82.99** (0.034) | 92.6 / 82.8 |
| sf 3.6 V -40 C | 350.5 / 934.5 | 34.0 / 33.6 | -21.1 / -32.2 | 0.296 (17.7) | 99.71 (0.014) | 91.3 / 85.2 |
| sf 3.6 V 85 C | 149.8 / 745.1 | 30.5 / 33.6 | -20.3 / -29.5 | 0.273 (23.6) | 95.72 (0.030) | 92.6 / 84.5 |
| fs 3.0 V -40 C | 332.6 / 616.0 | 33.7 / 33.3 | -21.1 / -29.3 | 0.510 (17.0) | 98.80 (0.012) | 91.4 / 84.8 |
| fs 3.0 V 85 C | 131.3 / 420.1 | 29.6 / 32.6 | -20.1 / -21.0 | 0.407 (22.8) | 92.81 (0.015) | 92.6 / 83.2 |
| fs 3.6 V -40 C | 484.3 / 769.2 | 33.8 / 33.5 | -21.4 / -32.2 | 0.277 (17.2) | 99.44 (0.015) | 91.1 / 85.3 |
| fs 3.6 V 85 C | 289.4 / 580.0 | 33.3 / 33.2 | -21.0 / -30.4 | 0.233 (23.0) | 98.25 (0.015) | 92.3 / 84.7 |
| ss 3.6 V 85 C, R C bcs | 133.3 / 613.9 | 28.9 / 33.3 | -19.8 / -25.4 | **99** (28.4) | 93.73 (0.034) | 92.4 / 83.6 |
| ff 3.0 V -40 C, R C wcs | 318.9 / 706.3 | 33.9 / 33.4 | -21.3 / -30.9 | 0.437 (14.5) | 99.17 (0.020) | 91.4 / 85.0 |

n_kick_ok = p_kick_ok = 1 in every case. The start-up leg is 0.12 to 0.40 uA at the end in
every case. Missed (bold), both on `signoff/pending`:
- **sf, 3.0 V, 85 C: boost_n input margin -3.1 mV against 100 mV, and the whole
  amplifier's DC gain 82.99 dB against the 84 dB of the dc_gain row.** The fold node sits
  at 0.850 V (n_fn_v) and the booster's gain falls to 18.2 dB. V_SD of boost_n's PMOS inputs
  is V_SG(input) - V_GS(N cascode), so slow NMOS, fast PMOS, a hot die and the low supply
  (less body effect on the inputs) take it to zero; the same case at 3.6 V keeps 149.8 mV.
  Cause and three attempts: docs/notes.md ("boost_n's inputs lose their margin"). The locked
  slow corner reads 67 mV in the CI run (D1).
- **ss, 3.6 V, 85 C, passives bcs: startup_us is the sentinel 99.** The cell starts (the
  forced zero-current run and the 1 us ramp, leg 0.27 uA), but its final ibmon is 28.4 uA,
  42% over the 20 uA design value, and the bench prints 99 outside 20 uA +-30% (D11). The
  constant-gm reference goes as 1/(mu R^2): rppd at bcs (-10%) alone gives +23%, and the hot
  mobility the rest; the sf and fs cases at 85 C read 22.8 to 23.6 uA, the cold ones 14.5 to
  17.7 uA. The extra current shows in the boosters' supplies: 142 / 143 uA there
  (n_supply_ua, p_supply_ua; 114 to 120 uA in the other 85 C cases) against the plan's at
  most 100 uA each. Not fixed (a resistor-trimmed or PTAT-compensated reference is outside
  this work's circuits); listed.

Fold headroom (D8's budget: fn at least V_DSsat(sink) + 0.15 V, fp at most vdd -
V_DSsat(source) - 0.15 V). The four benches above do not print the core's own device
margins. A dev copy of `gain` (not committed) printed them on the circuits before the core's
resizing (commit 9c3e166), 11:08 to 11:20 UTC in the same 10 cases: least sink margin
192.6 mV and least PMOS source margin 160.6 mV, both at ff 3.0 V -40 C with passives wcs;
every ota_fc device 150 mV or more from V_DSsat at zero output. Not re-run on the resized,
drawn core (the product benches cannot name the devices of an extracted core); the fold
node itself (n_fn_v of `boost`, a branch copy) is at 0.562 to 0.949 V in the ten cases.

Not run at these cases: mismatch samples, and the sh, settle, sfdr, noise, offset and
powerup benches.

### `make sfdr1024`: the transistors' 1024-point spectrum at tt
`make sfdr1024` ran `signoff sim benches/extra/sfdr1024.toml sfdr1024 --corner tt -j 2
--samples 0` once (commit 7a36a52's deck with the circuits of the CI run), 2026-12-25
15:29 to 16:28 UTC, 58.9 min on one core while other runs shared the machine; exit 0, 3 row
values, none missed (build/sfdr1024/summary.md). View: the extracted core with the other
leaves' schematics; no mismatch; the devices are silent in a transient, so this is the
distortion alone. 2 Vppd at 497/1024 fs, 15 warm-up periods, then 1024 held samples:

| Figure | transistors (this run) | model at tt, noise off (CI run, same fitted parameters) | model at tt, noise on (CI run) |
|---|---|---|---|
| SFDR | 108.43 dBc | 125.52 dBc | 92.11 dBc |
| THD (harmonics 2 to 9) | -108.12 dB | -123.96 dB | |
| SNDR | 103.69 dB | | 73.85 dB |
| output CM at the first record | 0.0052 mV | | |

The model's quiet SFDR of 125.5 dBc is its own floor at its 50 ps time step (the same figure
at tt, slow_cold and two mismatch samples; model/README.md); at slow, where its fitted
cubic is larger (H3 23.8 ppm), it reads 102.5 dBc. The model's distortion is its static
cubic, fitted to held DC levels; near Nyquist the
transistors distort about 16 dB more (the sampling network's signal-dependent time
constant and the hold's dynamics, which the model does not carry). Both lie far below the
noise (the model's SNDR with noise is set by kT/C), so the SNDR stretch row does not depend
on it; a user who needs the distortion near Nyquist takes it from this run, not from the
model.

### The model bench's compared steps at 10 times the tolerances (D13)
Run 2 of the `model` bench at slow (a run folder of the bench at commit 9efe20d's circuits,
the extracted core), restarted from the same saved state (state.ic) with reltol 1e-6,
vntol 1e-8, abstol 1e-14 and a 5 ps maximum step in place of 1e-5, 1e-7, 1e-13 and 50 ps:
16:31 to 16:43 UTC, 11.3 min on one core. The two 2 Vppd steps' errors at 40 ns
(-0.007857% / +0.009088%) moved by 0.04 uV, the 1.8 Vppd characterisation steps' by
0.04 uV, and the finals by 0.10 to 0.16 uV: far inside the 30 uV budget.

### `make startup-long` (D11)
`make startup-long` ran `signoff sim benches/extra/startup_long.toml startup_ramp_1ms
startup_dip --corner CASE -j 2 --samples 0 --out build/startup_long/CASE` at tt, slow, fast
and slow_cold (the locked corners: the configuration includes signoff/spolt.toml) and wrote
build/startup_long/summary.md; 13:43 to 13:44 UTC, 1.6 min wall, exit 0 (32 row values, none
missed). View: bias_casc's schematic, one in each deck, with the loads and the start-up leg
sense of benches/startup.sp:
- `startup_ramp_1ms` (benches/extra/startup_ramp_1ms.sp): the supply ramps 0 -> vdd in 1 ms
  from the all-zero state, `tran 20n 1.2m`. startup_ms from the supply at 90% until ibmon
  stays within 2% of its end value; 99 if ibmon still moves in the last 0.1 ms, its end is
  off 20 uA by more than 30%, or the leg carries 1 uA or more at the end.
- `startup_dip` (benches/extra/startup_dip.sp): supply steady, then down to vdip in 1 us,
  10 us there, back in 1 us, `tran 2n 30u`. restart_us from the supply back at 90% until
  ibmon stays within 2% of its end value; 99 as above, and also if ibmon before the dip is
  off 20 uA by more than 30%. Run at vdip = 1.0 V (D11) and, since the cell still carries
  a few uA at 1.0 V, at 0.5 V and 0 V, where it is off.

| Corner | 1 ms ramp: startup_ms, ibmon uA, leg uA, supply where ibmon is within 10% | dip to 1.0 V: restart_us (ibmon at the dip's end) | dip to 0.5 V | dip to 0 V |
|---|---|---|---|---|
| tt | 0, 20.13, 0.250, 1.71 V | 0 (4.6 uA) | 0 (6 nA) | 0 (18 pA) |
| slow | 0, 20.42, 0.157, 1.83 V | 0 (4.1 uA) | 0 (12 nA) | 0 (16 pA) |
| fast | 0, 20.02, 0.396, 1.60 V | 0 (5.3 uA) | 0 (1.9 nA) | 0 (19 pA) |
| slow_cold | 0, 15.29, 0.108, 1.63 V | 0 (2.8 uA) | 0 (0.6 nA) | 0 (11 pA) |

In every run the bias is within 2% of its end value before the supply is back at 90%
(hence 0): after a dip it settles 0.30 to 0.67 us from the start of the supply's 1 us rise
(restart_rise_us), and on the 1 ms ramp it is within 10% of its end value from 1.6 to
1.83 V of supply. End ibmon and leg after each dip equal those of the ramp run within
0.003 uA. At 1.0 V the cell keeps 2.8 to 5.3 uA and the start-up's sx node stays at the
supply (injector off), so the 1.0 V dip of D11 recovers a running cell rather than starting
a dead one; at 0.5 V and 0 V the cell is off (pA to nA) with sx at 0.07 to 0.50 V (armed),
and it starts on the way back. Not run: mismatch, the headroom cases above, slower supply
returns after a dip.
