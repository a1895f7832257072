# Spolt: review table

One row for each finding of the plan's design review ("Spolt: design review of the plan",
D1 to D14), of the second review of the plan (cases R1 to R4) and of the review of the landed
stage (E1 to E5), naming the bench, test or recorded run that answers it and its latest
result. "Not run yet" rows say why. Every result names its run and its view (schematic or
extracted core). The kinds of run: "CI run" is `.ci/run` on a clean clone (its `signoff run`);
"signoff sim, CORNER" a one-bench run (`signoff sim signoff/spolt.toml BENCH --corner CORNER
--samples 0`, or with the samples named) during the corners-and-mismatch work of
2026-12-25; "dev deck" a development deck or copy of a bench outside the product benches,
not committed; "recorded run" a run kept in the section "Recorded runs" below.

| ID | Finding (short) | Answered by | Latest result |
|---|---|---|---|
| D1 | boost_p input pair in triode; booster input V_DS margins | `boost` prints `n_in_margin_mv`, `p_in_margin_mv`; boost_n has PMOS inputs in an n-well at vdd, boost_p NMOS source followers as level shift | signoff sim, tt: 315 mV and 744 mV; CI run, four corners: N 149 to 467 mV (worst at slow), P 619 to 852 mV: all >= 100 mV (no mismatch on this bench) |
| D2 | SFDR budget: S1 resistance and its spread | `sfdr` at every corner; S1 is a bootstrapped NMOS (also case R1) | signoff sim, tt: sfdr_dbc 102.4 dBc. S1 R_on 48.9 to 53.4 ohm (spread 4.45 ohm) at slow_cold, sampler-only SFDR 102.6 dBc at slow_cold (dev deck with an ideal amplifier). The recorded switch-resistance sweep at slow_cold is not a make target yet (pending `make-headroom` row covers the recorded sweeps) |
| D3 | no bench applied a true 2 Vppd step | `settle` drives the next-stage replica to the opposite full scale in each ph1 (benches/gen_stim.py) | signoff sim, tt: error_pct 0.0011% (both signs); the waveform shows the replica's charge sharing pull the output the wrong way first (-0.35 V at 52 ns), then the step to +1 V |
| D4 | booster UGF window against the main second pole | `boost` prints each booster's local-loop UGF and PM (`n_loop_pm_deg`, `p_loop_pm_deg`); `settle` shows the tail | signoff sim, tt: local-loop PM 73.4 / 72.8 deg, UGF 153 / 118 MHz: below the plan's 200 to 330 MHz window (1.4 to 1.9 times beta f_u, not 1.5 to 2.5); the settle tail stays within 1 uV from 40 to 400 ns (helper's dev deck) and settle reads 0.0011% at tt. The loop bench does not print the booster margins: the booster loops are inside spolt_core, so `boost` measures them with copies of the cascode, sink and input devices |
| D5 | DC gain at slow with mismatch | `gain` with 10 samples at every corner; `boost` prints diff gains | signoff sim, tt: 96.9 dB; boost diff gains 33.3 / 33.1 dB at tt; boost_n 30.6 to 31.5 dB over 10 samples at slow (helper's signoff sim). CI run, 10 samples at each corner: dc_gain 88.5 dB worst (slow, sample 2), 88.5 to 107.1 dB, all >= 84 |
| D6 | a latched booster passes | `settle`: final against the sampled input (1 mV, after the offset common to both signs) and outputs in vdd/2 -+ 0.6 V, else 100; `gain`: .op seeded from the transient, sentinel 0 above 10 mV; `boost`: kick-and-release with a 3 sigma load skew | signoff sim, tt: settle checks pass; gain op_diff_mv 0.29 mV; n_kick_ok = p_kick_ok = 1 at all four corners (CI run). With mismatch the gain bench's .op first lay 13 to 1300 mV off: a bench fault, fixed by trimming the xn and cmfb fixtures from the outputs (docs/notes.md); CI run: every sample within 10 mV |
| D7 | booster inputs leave saturation at sf/fs | `make headroom` | not run yet: the make target is not built (pending `make-headroom`); the locked corners' margins are in D1 |
| D8 | worst headroom at ss/85 C with resistors bcs | `make headroom` | not run yet: the make target is not built (pending `make-headroom`) |
| D9 | CM error at the first record | `sh`, `settle`, `sfdr` print `cm_err_mv` after 15 warm-up periods and print their figure as a sentinel above 5 mV | signoff sim, tt: 3.6 mV (sh), 3.5 mV (settle), 3.7 mV (sfdr). First cut read 27 mV; Cr raised to 0.3 pF and vocm's divider to 25 kohm (docs/notes.md). The remaining 3 mV is the core's cmfb offset from vbcm. CI run: 15, 26, 29 mV at slow, fast, slow_cold and 0.5 to 62 mV over the settle samples: a static offset of the plain SC CMFB (docs/notes.md); the rows it sentinels are on `signoff/pending` |
| D10 | slew too slow for a true 2 Vppd step | `settle` (waveform read) | signoff sim, tt: after the charge-sharing kick the output moves from -0.35 V to +0.89 V differential between 52 and 65 ns; within 0.01% of the final value 32 ns after ph2 rises |
| D11 | start-up figure passes a dead bias | `startup`: 99 unless ibmon is within 30% of 20 uA and the start-up leg is below 1 uA; plus the forced zero-current run (case R3) | signoff sim, tt: 0.358 us, ibmon 20.1 uA, leg 0.25 uA. 1 ms ramp and a dip to 1.0 V: dev-deck runs start (tt, slow_cold); `make startup-long` not built (pending). CI run: startup_us 0.22 to 0.84 us (worst slow_cold), the worse of the ramp and forced runs |
| D12 | noise undercounted | `noise` prints ota_uv, ktc_uv with beta and Cs measured in the deck (an estimate) | signoff sim, tt at 85 C: beta 0.768, Cs 1.003 pF, OTA input 0.255 pF; ota 137.2 uV, kT/C 113.3 uV, total 177.9 uV against 180: over the plan's 95 uV OTA budget; rppd checked to make noise in .noise (an RC gives sqrt(kT/C)). CI run: 175.05 to 183.54 uV, over 180 at fast (kT/C 121.2 uV with bcs capacitors): on `signoff/pending` |
| D13 | model agreement below transient noise | `settle` states reltol 1e-5, vntol 1e-7, maxstep 50 ps; a recorded run 10 times tighter | recorded run, 2026-12-25, tt (signoff sim of a copy of `settle` with reltol 1e-6, vntol 1e-8, abstol 1e-14, maxstep 5 ps; 32 min on one thread): step errors 0.001088% / 0.001115% against 0.001088% / 0.001116% with the bench's own tolerances (signoff sim, same day): the figure moves by at most 0.000001% of the 2 V step (0.02 uV, the printed resolution), far inside 10 uV. Recorded here, not a make target |
| D14 | fixtures on floating nodes | `gain`, `loop`, `noise`: one 1 GH fixture on each of xp, xn, cmfb; op printed beside the transient's value | signoff sim, tt: cmfb 0.998324 V in both (gain), 0.99832 / 0.99831 V hold / sample (loop) |
| R1 | plain CMOS S1 cannot reach 70 dBc near Nyquist | S1 is a bootstrapped NMOS; `sfdr` at every corner | built; see D2. CI run: 102.4 dBc at tt; at slow, fast and slow_cold `sfdr` prints its CM sentinel 0 (output CM 15 to 29 mV off vocm, D9), so the whole-stage figure at slow_cold is not measured yet (sndr 94.9 dB there); on `signoff/pending` |
| R2 | CM loop never checked in ph1 | `loop` measures the CM loop in the sample configuration too; `cm_pm_deg` is the worse; own row `cm_phase_margin_sample` | signoff sim, tt: hold 88.0 deg at 23 MHz, sample 86.0 deg at 81 MHz: the crossing moves 3.5 times up, the margin holds. CI run: cm_pm_deg 85.7 to 86.2 deg over the four corners (the sample configuration is the worse at each) |
| R3 | start-up tested only with a fast ramp | `startup` adds a run from the forced zero-current state with vdd steady; own row `startup_forced` | signoff sim, tt: ramp run 0 us (within 2% before the supply reaches 90%), forced run 0.358 us; a dev run with the injector removed prints 99. CI run: startup_forced 0.22 to 0.84 us |
| R4 | S3 and the next stage's switch open on the same edge | S3 opens 0.66 to 0.72 ns after ph2 falls (own delay); the replica samples on its bottom plate at ph2's fall; `sh` prints `capture_err_lsb`; own row `capture` (at most 1 LSB) | signoff sim, tt: 0.60 LSB. S3 delay window 0.51 to 0.95 ns over the four corners (sampler dev decks). CI run: 0.21 to 1.28 LSB, over 1 LSB at slow_cold: on `signoff/pending` |


## Operating points and waveforms read (2026-12-25, schematic)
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
