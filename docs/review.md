# Spolt: review table

One row for each finding of the plan's design review ("Spolt: design review of the plan",
D1 to D14), of the second review of the plan (cases R1 to R4), of the review of the landed
stage (E1 to E5), of the review of the signed-off stage (F1 to F5) and of the review of the
plan's revision 3 where this work answers it (G1, G4, G5; G2 and G3 concern the modes,
not built yet), of the review of the swing and headroom revision (H1 to H5) and of a review
of the documents (I1), naming the bench, test or recorded run that answers it and its latest result. Every result names its run and its view. The kinds of run:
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
| D1 | boost_p input pair in triode; booster input V_DS margins | `boost` prints `n_in_margin_mv`, `p_in_margin_mv` (the plan's budget: at least 100 mV); boost_n has PMOS inputs in an n-well at vdd, boost_p NMOS source followers as level shift | CI run (the boosters' schematics, bench copies of the branches they boost, with the drawn core's wiring): boost_p 454 to 727 mV (inputs and followers); boost_n, now with PMOS level-shift followers (F1), 394.6 mV worst (slow sample 7; row booster_n_input_margin, 10 samples a corner), read at the operating point and at the ends of a +-1 V swing; the boost_n figure of the previous CI run was 67 mV at slow |
| D2 | SFDR budget: S1 resistance and its spread | `sfdr` at every corner; S1 is a bootstrapped NMOS (also case R1) | CI run: sfdr_dbc 95.38 dBc (slow) to 106.29 dBc (fast), sndr 92.0 to 102.7 dB. S1 R_on 48.9 to 53.4 ohm at slow_cold (dev deck of the sampler, schematic) |
| D3 | no bench applied a true 2 Vppd step | `settle` drives the next-stage replica to the opposite full scale in each ph1 (benches/gen_stim.py) | CI run: error_pct 0.000103% to 0.008994% over 20 runs (worst slow sample 5; 0.009125% at slow sample 1 in the previous CI run, with the input pair's dummies on fn_n, F2); the earlier CI run's waveforms read: its waveforms read (slow sample 1, slow_cold sample 5, tt sample 4): outputs within 0.85 to 2.43 V after the warm-up, the falling step 185 uV (slow sample 1) from its final value at 40 ns and within 3 uV of it from about 100 ns; an earlier stimulus left both phases low for 50 ns between the steps and railed the outputs (docs/notes.md). The start of ph2 (signoff sim, tt, schematic core) shows the replica's charge sharing pull the output the wrong way first (-0.35 V at 52 ns), then the step to +1 V |
| D4 | booster UGF window against the main second pole | `boost` prints each booster's local-loop UGF and PM (`n_loop_pm_deg`, `p_loop_pm_deg`); `settle` shows the tail | CI run, each booster's local loop with the drawn core's extracted wiring on fn, gcn, fp, gcp (benches/inc/boost_branches.sp, the extraction of 8acd527) run in `loop` beside the stage: boost_n crosses at 102 to 138 MHz and boost_p at 107 to 147 MHz against the main loop's 58.4 to 77.2 MHz: 1.708 to 1.938 times (boost_n) and 1.788 to 1.960 times (boost_p), rows booster_n_speed, booster_p_speed (1.5); PM 67.16 to 67.69 and 71.40 to 73.27 deg (rows booster_n_loop_pm, booster_p_loop_pm, 60). **Correction**: the earlier claim here, 1.51 to 1.67 times for boost_p, came from the `boost` bench with 10 fF on fn and fp and none on gcn and gcp; with the extracted wiring the design of that run crossed at 1.29 to 1.43 times (design review F3; 1.37 to 1.52 in a dev copy of `boost` with the extraction of fe81d16, docs/notes.md "boost_p too slow with the drawn wiring"). The settle tail (signoff sim of `settle` with its hold lengthened to 1 us, slow_cold, schematic core, before the drawn core): -24 uV at 47 ns and -28 uV at 60 ns from the final value, back within 1 uV only after about 300 ns; error_pct with the 400 ns hold 0.012057% against 0.011966% with 1 us (1.8 uV apart), which is why the bench's holds are 400 ns |
| D5 | DC gain at slow with mismatch | `gain` with 10 samples at every corner; `boost` prints diff gains | CI run of 2873786 (the gain solved from three drives, H1): dc_gain 94.49 dB worst (slow sample 9), 94.49 to 98.01 dB; at +-1 V output (F4) 68.50 dB worst (slow_cold sample 9) and 76.28 dB (slow sample 8), missed and on `signoff/pending`; booster diff gains 31.55 dB (boost_n, fast sample 5) and 33.59 dB (boost_p, slow sample 4) worst of 10 samples at every corner (rows booster_n_diff_gain, booster_p_diff_gain, 30 dB). **Correction**: the earlier figures here (dc_gain 89.23 dB worst, 89.23 to 119.91 dB; 86.30 dB at +-1 V) were the bench's, which read A / |1 + A_c/20| (H1), not the circuit's |
| D6 | a latched booster passes | `settle`: final against the sampled input (1 mV, after the offset common to both signs) and outputs in vdd/2 -+ 0.6 V, else 100; `gain`: .op seeded from the transient, sentinel 0 above 10 mV; `boost`: kick-and-release with a 3 sigma load skew made in the bench | CI run: no settle sentinel in 20 runs; every gain run's .op within 10 mV of the transient; n_kick_ok = p_kick_ok = 1 at all four corners (rows booster_n_latch, booster_p_latch). The planted fault boost_n_loads_swapped (the Lu-Wu loads' widths exchanged, k > 1) fails booster_n_latch (CI run, faults) |
| D7 | booster inputs leave saturation at sf/fs | `make headroom` (benches/extra/headroom.toml) | recorded run `make headroom` on the design of the CI run (section "Recorded runs"): boost_n input margin 263.4 mV worst (sf, 3.0 V, 85 C) and tail 343.2 mV worst (fs, 3.0 V, 85 C) in the ten cases; DC gain 93.83 dB and at +-1 V 86.17 dB worst (sf, 3.0 V, 85 C, 82.99 dB at zero output before); booster speed ratios 1.577 to 2.037; no latch; the one miss is ss, 3.6 V, 85 C, bcs startup_us 99 (D8, on `signoff/pending`) |
| D8 | worst headroom at ss/85 C with resistors bcs | `make headroom` | recorded runs (section "Recorded runs"): `make headroom` (ss, 3.6 V, 85 C, passives bcs: DC gain 95.58 dB, 93.40 dB at +-1 V, booster margins 415 / 507 mV; its startup_us is still 99, on `signoff/pending` with two attempts) and `make margins` (the core's device margins on the design of the CI run, 2026-12-26): least OTA margin 151.7 (slow_cold) to 190.7 mV (tt) at tt, fast and slow_cold over 0 and +-1 V output; at +-1 V output the N cascode keeps 82.0 mV at slow but 21.0 mV at sf, 3.0 V, 85 C and the P cascode 33.6 mV at fs, 3.0 V, 85 C, under the plan's 50 mV (on `signoff/pending`); boosters 112.5 mV or more everywhere (boost_p's tail at sf, 3.0 V, 85 C) |
| D9 | CM error at the first record | `sh`, `settle`, `sfdr` print `cm_err_mv` after 15 warm-up periods; own rows cm_sh, cm_settle (with the settle row's mismatch samples), cm_sfdr, 5 mV each; the figures themselves print what they measure (E1, E2) | CI run: cm_sh 0.067 to 0.351 mV, cm_sfdr 0.192 to 0.367 mV, cm_settle 0.098 to 3.981 mV (worst slow sample 1; 3.227 mV in the previous CI run, with the vbcm replica at 3/5 scale, F5). Each whole-stage bench now also reads its figures only in the stage's normal state after the warm-up (F4): the top plates' common mode 4.0 to 7.0 mV from vcm_in's DC value over the CI run's gain runs (bound 10 mV), the output CM within 5 mV |
| D10 | slew too slow for a true 2 Vppd step | `settle` (waveform read) | signoff sim, tt, schematic core (before the drawn core): after the charge-sharing kick the output moves from -0.35 V to +0.89 V differential between 52 and 65 ns; within 0.01% of the final value 32 ns after ph2 rises |
| D11 | start-up figure passes a dead bias | `startup`: 99 unless ibmon is within 30% of 20 uA and the start-up leg is below 1 uA; plus the forced zero-current run (case R3); `make startup-long` | CI run: startup_us 0.213 to 0.825 us (worst slow_cold), ibmon 15.3 to 20.4 uA, leg 0.11 to 0.40 uA. Recorded run (`make startup-long`, 2026-12-25): the 1 ms ramp and dips to 1.0, 0.5 and 0 V start the bias at all four locked corners within 2% before the supply is back at 90% |
| D12 | noise undercounted | `noise` prints ota_uv, ktc_uv with beta and Cs measured in the deck (an estimate) | CI run, 85 C: total 154.4 to 166.2 uV (worst fast: OTA 117.6, kT/C 117.4 uV, beta 0.794), against 180 (E3) |
| D13 | model agreement below transient noise | `settle` and the `model` bench's compared steps state reltol 1e-5, vntol 1e-7, maxstep 50 ps; recorded runs 10 times tighter; the `model` bench (row model_agreement) | CI run: settle_agreement_pct 0.000071% (tt) to 0.002353% (slow), 47 uV against the row's 100 uV and the plan's error budget of 30 uV, which slow misses (on `signoff/pending`; 0.001514% at slow_cold in the previous CI run). Recorded run (section "Recorded runs"), on the drawn core at slow: the model bench's run 2 restarted from the same saved state with reltol 1e-6, vntol 1e-8, abstol 1e-14, maxstep 5 ps moves the two 2 Vppd steps' errors at 40 ns by 0.04 uV and the finals by at most 0.16 uV. `settle` is now restarted from a loose warm-up (G5): against the same deck in one run, the step errors and finals within 0.0015 uV and cm_err_mv within 0.6 uV at tt and slow samples 1 and 2 (docs/notes.md, "The settle bench restarted from a saved warm-up") |
| D14 | fixtures on floating nodes | `gain`, `loop`, `noise`: one 1 GH fixture on each of xp, xn, cmfb and (`loop`, `noise`) on each S5 gate of the replica; op printed beside the transient's value | CI run: every gain run's op within 10 mV (op_diff_mv); `loop`: cmfb's op equals the transient's end within 10 uV in hold and in sample at every corner (0.939 to 1.041 V); the solver is KLU since the sparse solver failed these transients' first step with the extracted core (docs/notes.md) |
| R1 | plain CMOS S1 cannot reach 70 dBc near Nyquist | S1 is a bootstrapped NMOS; `sfdr` at every corner | CI run: 95.38 dBc worst (slow); see D2 |
| R2 | CM loop never checked in ph1 | `loop` measures the CM loop in the sample configuration too; own row cm_phase_margin_sample | CI run: cm_pm hold 82.89 to 85.68 deg, sample 84.99 to 85.51 deg |
| R3 | start-up tested only with a fast ramp | `startup` adds a run from the forced zero-current state with vdd steady; own row startup_forced | CI run: startup_forced 0.213 to 0.825 us |
| R4 | S3 and the next stage's switch open on the same edge | S3 opens 0.5 to 0.95 ns after ph2 falls (own delay); the replica samples on its bottom plate at ph2's fall; `sh` prints `capture_err_lsb`; own row capture (1 LSB) | CI run: 0.136 to 0.307 LSB (worst fast); see E4 |
| E1 | output CM at the corners: the bias references were not unit copies of the devices they bias (narrow-width effects, 21 to 29 mV of output CM at the cold and fast corners) | every reference in bias_casc is one unit finger (W per finger and L) of the devices it biases, at the same current a finger, and every current source is a whole number of those fingers (docs/blocks.md "Bias voltages"); vbcm made by a 3/5-scale replica of one half of the OTA | CI run: cm_sh 0.033 to 0.191 mV at the four corners (was 15 to 29 mV); function 0.091 to 0.259 LSB (was the sentinel 99 at three corners) |
| E2 | output CM with mismatch (up to 62 mV; sigma about 14 mV by hand) | the replica half for vbcm (its own mismatch is what is left), the CMFB share of the sinks raised from 30% to 55% (N1 fingers, L = 1.5u, for gm and a light gate load), Cr 0.35 pF; CM loop margins and warm-up re-run | CI run: cm_settle 0.098 to 3.981 mV over 20 mismatch samples (was 0.5 to 62 mV; 3.227 mV with the replica at 3/5 scale, which F5 took to 1/5); CM loop PM 83.05 deg worst (hold, slow), 85.91 deg (sample); the CMFB wakes up within the 15 warm-up periods (E5: power-up 1.10 us) |
| E3 | noise 183.5 uV at fast, 85 C, against 180 | sinks and sources at L = 3u (gm/Id 3.7), S3 twice as wide, 0.2 pF across the outputs (Cd); a .noise device breakdown in docs/notes.md ("Noise over its row at fast") | CI run, 85 C: 156.4 to 168.6 uV (worst fast), all under 180 |
| E4 | capture 1.28 LSB at slow_cold against 1 | the next-stage replica's S5 is an NMOS with a bootstrapped gate and a charge-compensation device on ctop; `meas/sh_post.py` reads the capture in the charge form that benches/inc/nextstage.sp prescribes | CI run: capture 0.136 to 0.307 LSB (worst fast; 0.170 at slow_cold) |
| E5 | the stage's own power-up unmeasured (bias and CMFB wake-up about 1.7 to 1.9 us by hand at slow_cold) | `powerup`: the whole stage from the all-zero state through a 1 us supply ramp with the clocks running; own row powerup (2 us): from the supply at 90% until a held sample is within 1 LSB of its final value and the output CM within 5 mV | CI run: 0.50 us (fast) to 1.10 us (slow) |
| F1 | boost_n's input margin -3.1 mV at sf, 3.0 V, 85 C (DC gain 82.99 dB there), 67 mV at slow | PMOS source followers (40u x 0.5u, own n-wells at their sources, one P1s finger of 10 uA each from vbbn) and the pair (20u x 1u) in an n-well at its tail; the tail and the vbbn reference on a short-L unit finger (P1s, 8u x 0.5u; G1); `boost` prints the pair's, the tail's and the followers' margins at the operating point and at the ends of a +-1 V swing; rows booster_n_input_margin, booster_n_tail_margin (100 mV), booster_n_diff_gain, booster_p_diff_gain (30 dB), 10 samples at the four corners; `make headroom` rows | CI run: input 394.6 mV worst (slow sample 7), tail 324.9 mV worst (slow sample 2), booster gains 31.50 / 33.59 dB worst; boost_n draws 124 uA at tt. Recorded `make headroom`: input 263.4 mV worst (sf, 3.0 V, 85 C, -3.1 mV before), tail 343.2 mV worst (fs, 3.0 V, 85 C), DC gain 93.83 dB there (82.99 before) (docs/notes.md, "boost_n's level shift and its tail") |
| F2 | both input-pair dummies tied to fn_n (55 fF on one fold node); the Lu-Wu loads and the two sink kinds not interdigitated although the netlist said so | layout/core.py: the pair's row ends on its common source (tail), dummies on tail and a dummy pair at the centre (common centroid kept); Lu-Wu loads in cross-quads; vbn and cmfb sinks interdigitated island by island; `netcheck` (layout/netcheck.py), a command bench of signoff/core.toml on the extracted netlist: rows core_pair_cap_match (5%) and core_shorted_devices (0); the slip re-created as the planted fault pair_dummies_on_fn_n (two entries, one a row) | CI run, signoff/core.toml: worst pair difference 1.884% (gcp), no shorted device on a signal net (30.0% on the drawn core of fe81d16); the planted slip reads 28.1% and 2 devices and fails both rows. Settling of the falling step at slow: the two steps now within 0.00008% of each other (slow, nominal: -0.007991% / +0.007908% in the model bench's transistor steps, CI run; 0.0012% apart before) |
| F3 | booster speed judged without wiring: boost_p's local loop 1.29 to 1.43 times the main loop's crossing | the boosters' branch copies (benches/inc/boost_branches.sp) carry the drawn core's extracted wiring (fn, gcn, fp, gcp; the extraction of 8acd527); `loop` runs them beside the stage and prints each booster's crossing over the main loop's; rows booster_n_speed, booster_p_speed (1.5), booster_n_loop_pm, booster_p_loop_pm (60 deg); boost_p's loads at L = 4.7u, its pair 30u, its followers 12u; each booster drawn beside the cascodes it drives (gcn and gcp wiring 45 to 46 fF down to 35 to 37 fF) | CI run: boost_n 1.708 (slow) to 1.938, boost_p 1.788 (slow) to 1.960; PM 67.16 to 73.27 deg; D4's earlier claim corrected (row D4) |
| F4 | DC gain 79.6 dB at +-1 V output at slow; the row read at zero output only; the gain bench read its figure wherever its transient ended (a bootstrap left uncharged by the first operating point) | fn about 0.1 V lower (boost_n's loads at W/L 0.58) with F1's level shift; the `gain` deck re-solves its seeded .op at -1 and +1 V output (row dc_gain_swing, 10 samples, four corners; `make headroom` row); every whole-stage bench starts in a first ph2 from the stage's hold state and reads its figures only when, after the warm-up, the top plates' common mode is within 10 mV of vcm_in's DC value and the output CM within 5 mV of vocm (meas/warm.py, benches/inc/warm_check.sp); vcm_in's divider four times stiffer; `make gain-curve` and docs/gain_swing.png | CI run of 2873786: dc_gain_swing 68.50 dB (slow_cold sample 9, +1 V) and 76.28 dB (slow sample 8, +1 V), the other 38 runs 89.60 to 96.40 dB: missed, on `signoff/pending`. Read with the bench of H1 (the gain solved from three drives); dev copies of slow_cold sample 9's run: 95.04 dB at +0.95 V (outn 1.034 V) and 68.50 dB at +1.0 V (outn 1.021 V), the fold and source nodes within 1.3 mV of the zero-output .op, so the gain falls off the swing's low end at cold in that draw, where the plan's 50 mV for the N cascode at outn = 1.0 V is the open item (`make margins`; 21 and 34 mV at sf and fs, 3.0 V, 85 C, on `signoff/pending`); the same draw reads 75.50 and 77.32 dB at -0.30 and -0.25 V, not understood. Both draws are new to CI (the extracted core's instances changed with the wells, H2). `make gain-curve` at 2873786 (extracted core, no mismatch): 96.9 / 95.8 dB at 0 / +-1 V at tt, 95.3 / 91.6 dB at slow. Warm-up check: no sentinel in any run. **Correction**: the earlier figures (86.30 dB worst in the CI run of 7d298e2; `make headroom` 86.17 dB at sf, 3.0 V, 85 C, re-read with H1's first bench as 88.42 dB) were read by the bench of H1; `make headroom` was not run again with the final bench |
| F5 | power 6.64 mW at tt; the row billed the bench's next-stage replica; the ibmon monitor drew 20 uA with no user | the replica on a supply of its own in every bench; ibmon tied to vss in the stage (the startup benches keep their copy); the vbcm replica at 1/5 scale (110 uA, from 330); vocm's divider at 4 x 100 kohm tried and not kept (powerup 99 at slow_cold) | CI run: 5.756 mW at tt (with boost_n's followers and vcm_in's stiffer divider, +30 uA); cm_settle 3.981 mV of its 5 mV. The plan's 5.5 mW budget is not met: on `signoff/pending` with three attempts (docs/notes.md, "Spending the power margin", "Where the power stands"); no [[goal]] until it is |
| G1 | boost_n's level shift could leave its tail at 0 +- 0.1 V at slow_cold and fs, 3.0 V, -40 C (hand estimate) | shift only what sf, 85 C needs; a short-L tail finger (P1s) with vbbn on the same finger; both margins printed and held by rows | CI run: tail 324.9 mV worst (slow sample 2); the tail's worst cases are the hot ones at 3.0 V, not the cold ones (450 mV at slow_cold, docs/notes.md); `make headroom`: tail 343.2 mV worst (fs, 3.0 V, 85 C), 491.7 mV at fs, 3.0 V, -40 C |
| G4 | 5 mW cannot close with the named levers | budget 5.5 mW, aim 5; levers: the replica's scale, the dividers, the drivers | CI run: 5.756 mW at tt; the replica at 1/5 taken; the dividers and drivers not changed (vocm's weaker divider failed powerup; vcm_in's had to become stiffer, F4); on `signoff/pending` |
| G5 | CI would exceed its time | the settle bench restarted from a loose warm-up (a command bench, benches/settle_run.py, sharing meas/restart.py with the model bench); the +-1 V gain as more operating points in the gain deck; a run-minute ledger | CI run of 2873786: 156.2 run-minutes summed (section "The CI run"), against 218.7 for 3c95172 (an earlier session's run); within the plan's 200 here, not on a machine half as fast (about 310); H4's side-by-side ledger gives the ratio per bench. On `signoff/pending` |
| H1 | the gain bench read A / \|1 + A_c/20\| (the xn trim's loop in the AC), so dc_gain and dc_gain_swing were bench figures | the trimmed .op kept and the gain solved from three AC drives, one fixture each: v(outp, outn) = a1 v(xp) + a2 v(xn) + a3 v(cmfb) exactly whatever the trims' loops, A = (a1 - a2)/2 (benches/inc/gain_fixture.sp, gain_op.sp, gain_ac.sp, shared with tests/test_gain_fixture.py: an ideal amplifier with A = 1e5 and A_c = 20, and A = 1e4 with A_c = -16, both orders, read within 0.1 dB at 0 and +-1 V, where the revision 3 block reads 93.98 dB for both; a broken fixture prints only the sentinel); two attempts not kept: the trims frozen into plain sources (the .op up to 400 mV off at slow_cold) and trims through a DC-only low-pass (.op at +-1 V unsolved) (docs/notes.md, "The gain bench read the xn trim's loop", "The frozen trims of the gain bench") | CI run of 2873786: dc_gain 94.49 dB worst (slow sample 9), 94.49 to 98.01 dB (was 89.23 to 119.91 with the old bench); dc_gain_stretch 96.91 dB (tt, no mismatch, as before: no A_c without mismatch); dc_gain_swing 68.50 dB (slow_cold sample 9) and 76.28 dB (slow sample 8): missed, on `signoff/pending` (F4); `make gain-curve` redrawn (docs/gain_swing.png) |
| H2 | boost_n's local loop with lsp/lsn's wiring and follower wells: PM 56.6 deg and crossing 1.500 at slow (dev copy of `loop`, +87 fF); the kit's extraction holds no well junction | `signoff/pending` row `well-junctions` (`tool:`: the kit's Magic rules say "TBD" for nwell, pwell, dnwell); signal-net n-wells drawn tight to their devices (layout/core.py; the followers side by side, 139 um2 each, from about 618); `make extract` adds each such well's junction from the drawn GDS (layout/wells.py, the kit's ddnwpsub coefficients from diodes.lib, the nearest n-well-to-substrate junction the kit models, at the node's lowest bias; tests/test_wells.py): 26.0 fF on xbn_lsp and xbn_lsn, 25.7 fF on xbn_tl, 58.6 fF on xota_tail; lsp, lsn and tl with their wiring and wells in the boosters' branch copies (benches/inc/boost_branches.sp, `lsload`, names checked by tests/test_lsload.py); xbn_lsp/lsn, xbp_lsp/lsn and inp/inn in netcheck's pairs; boost_n's followers on two unit fingers (20 uA each, from 10: with the wells at 10 uA the PM row held by 0.05 deg, docs/notes.md) | CI run of 2873786: booster_n_loop_pm 64.94 deg worst (60), booster_n_speed 1.743 worst (slow; 1.5), booster_p 69.71 deg and 1.773; core.toml: netcheck 1.873% worst (inp/inn; 5%), xbn_lsp/lsn 65.39/65.43 fF and xbp_lsp/lsn 22.89/22.84 fF (its netcheck run), core area 27531 um2 (was 28909); the followers' 20 uA cost 0.070 mW (power row 5.8255 mW, was 5.7559) |
| H3 | the output CM 5.47 mV from vocm in a draw of another seed: about 1% of draws over the warm-up check's 5 mV | each block's share first (bench copies with the kit's mm_ok = 0 outside one block, tt): the vbcm replica 2.34 mV, the core 0.59, the CMFB's capacitors and switches 0.07, the references 0.07 mV; three attempts on the replica at its current, none kept (W and L scaled in one device; stacks of the core's unit fingers; stacks of the tail and CMFB-sink copies only: sigma 1.26 mV) (docs/notes.md, "The output CM at three sigma"); `offset` prints the signed output CM at the end of the warm-up (cm_offset_mv); rows cm_offset_sigma (sigma of 30, 1.2 mV) and cm_offset (every draw within 3.5 mV) as stretch rows, printed and gating nothing until the replica meets them; the replica billed at 160 uA (cir/bias.sp) | CI run of 2873786: cm_offset_sigma 1.963 mV, cm_offset -4.78 mV worst (tt sample 7), 5 of 30 outside 3.5 mV: missed, on `signoff/pending` (cm-offset-sigma, cm-offset-draws); every warm-up check passed (the gain runs' output CM 4.95 mV at worst, slow sample 7); other seeds (offset, 10 draws at slow_cold and fast, before the wells' merge): seed 11 -3.50 to +3.46 mV, seed 12 -5.70 to +4.61 mV, seed 13 -2.38 to +3.32 mV. No current added (power unchanged by it); the remaining lever, current in the replica's N copies, is recorded against power-budget-5v5 |
| H4 | each whole-stage run paid 15 warm-up periods and a 400 ns AC hold: 430 run-minutes on a loaded machine, 3 to 3.5 h at 2 cores | the warm-up written once (benches/gen_stim.py `WARM` = 6, with the top plates started at their hold value so that the first ph1 puts no charge on vcm_in), followed by every deck, check and post script; the AC benches' hold 150 ns; `settle` restarted 1.1 periods before its first step; decks save what they read (docs/notes.md, "The warm-up cut from 15 periods to 6", "What the 6-period warm-up leaves"); side by side, old (2ca6cd7) and new, one core each, started together (section "The CI run") | Side by side at tt (old 2ca6cd7, new 2873786, one core each, after the CI run): 143.6 against 210.9 run-minutes over CI's run counts, a ratio of 0.681 against the target of 0.5: not met (settle 0.59, gain 0.60, offset 0.53, loop 0.56, noise 0.49, sh 0.75, model 0.83, sfdr 0.89, powerup 0.98); on `signoff/pending` (ci-run-minutes). CI run of 2873786: 156.2 run-minutes against 218.7 (3c95172, an earlier session's run), 23.8 min on 8 cores. Figures moved by the shorter warm-up: sfdr_dbc 102.09 dBc worst (slow; was 104.41: the output CM's slow tail still decaying in the records, docs/notes.md), the settle and sh CM rows by tenths of a mV; the others within their draws' change (H2) |
| H5 | claims the files did not keep | docs/blocks.md: Cr 0.35 pF a side as built; cir/bias.sp and docs/blocks.md: the replica 160 uA (110 uA in its feeds, 50 uA in the vgr copy); the datasheet names netcheck's pairs (lsp/lsn and the core's share of the top plates, inp/inn, now in them; the sampler's share, not drawn, not checked); README: the booster rows' wiring now includes lsp, lsn and tl with boost_n's wells; benches/boost.sp: the skew from boost_p's cross device as drawn (4.4u/4.7u) | read in the files at 2873786 |
| I1 | documents left out the next stage's capture deadline and the input bootstrap's device voltages, and called the replica's S5 a CMOS switch | docs/datasheet.md: Features, Pins, Load; docs/blocks.md, "Next stage (bench replica)" | documents only, no run |

## The CI run
`.ci/run` on a clean clone of commit 2873786 (in a folder beside ../shared, so that signoff
compared the locked limits) with an empty HOME, 2026-12-26, 07:42:08 to 08:05:53 UTC: 23.8
minutes of wall time on 8 cores, with one single-core development run of the gain bench
beside it for part of the time; exit 0 (323 tests passed first).
- `signoff run signoff/core.toml`: SIGNOFF PASS (lock, pex, lvs, spec, drc, faults). DRC
  clean, LVS match, pex (capacitance only, the signal-net wells' junctions added by
  layout/wells.py: 26.04 fF on xbn_lsp and xbn_lsn, 25.66 fF on xbn_tl, 58.58 fF on
  xota_tail), core area 27531 um2 (77.2 x 356.8 um); rows core_dc_gain 95.35 dB (slow) to
  97.85 dB, core_pair_cap_match 1.873% (inp/inn), core_shorted_devices 0; the four planted
  faults caught.
- `signoff run signoff/spolt.toml`: SIGNOFF OPEN, not signed off: lock passed (2 of 2);
  spec 31 of 32 items pass, every locked row met; dc_gain_swing (F4) missed at slow_cold
  sample 9 (68.50 dB) and slow sample 8 (76.28 dB), on `signoff/pending`; the stretch rows
  cm_offset_sigma (1.963 mV against 1.2) and cm_offset (-4.78 mV against 3.5) missed, printed
  and gating nothing (H3); both planted circuit faults caught (boost_n_loads_swapped by
  booster_n_latch, boost_n_ref_five_fingers by model_gain_error).
- The last clean-clone run, of b09d080 (the code of 2873786 with the gain bench's check
  for failed analyses; the final commit changes comments, notes and docs only), in a folder
  beside ../shared with an empty HOME, 08:56:37 to 09:19:34 UTC (23.0 min, 8 cores, exit 0, 324 tests): core.toml SIGNOFF PASS, spolt.toml SIGNOFF OPEN with the same table as 2873786, row for row (dc_gain_swing listed, the H3 stretch rows missed). Its ledger: settle 27.7, gain 24.7, model 22.8, sfdr 19.9, offset 14.2, powerup 11.6, sh 6.3, boost 5.9, loop 2.9, noise 2.0, startup 0.4, faults 10.9 run-minutes, core.toml 0.5: 149.8 in all (156.2 for 2873786 below; the two differ by the machine's load, not the code).
- The run between them, of a632006 (08:29:46 to 08:53:01 UTC), ended SIGNOFF FAIL: with
  the offset bench's 1e10 ohm shunt put in every deck's first operating point, gain at fast
  sample 5 found none (docs/notes.md, "A mismatch draw whose first operating point did not
  solve"); b09d080 takes that back.
- Waveforms read in the run of 2873786: `settle` at slow sample 5 (the settling row's
  worst): outputs within 0.85 to 2.22 V; the rising 2 Vppd step at +0.5179, +0.9755,
  +0.9988 and +1.000652 V at 10, 20, 30 and 40 ns into its hold against a final +1.000830 V
  (178 uV, 0.0089% of the step, from one side, at its final value within 1 uV from 60 ns on), the output CM
  1.404 V 5 ns into the hold (the replica's charge sharing, D3) and within 1.4 mV of vocm
  (1.4978 V) at 40 ns; the gain bench's operating points at +-1 V and at eight levels
  between for slow_cold sample 9 (dev copies of its run: F4's row above).
- The run before it, of 8c4bd6c (07:04:51 to 07:28:14 UTC, in /tmp, so that lock was
  N/A), ended SIGNOFF FAIL: dc_gain_swing printed its sentinel at slow_cold sample 9 with
  the gain bench's trims frozen (docs/notes.md, "The frozen trims of the gain bench"), and
  the H3 rows, then gating rows, missed. Its other figures were those of 2873786's table.

Run-minute ledger of the run of 2873786 (each run folder's first to last file time,
summed), against the run of 3c95172 (the design before this revision, an earlier session's
run; machines differ, so the side-by-side table below is the comparison):

| Bench | runs | run-minutes | per run | 3c95172 (per run) |
|---|---|---|---|---|
| settle | 20 | 30.5 | 1.52 | 49.3 (2.47) |
| gain | 41 | 30.8 | 0.75 | 43.7 (1.07) |
| offset | 30 | 14.5 | 0.48 | 29.9 (1.00) |
| model | 9 | 22.5 | 2.50 | 26.9 (2.99) |
| sfdr | 4 | 19.6 | 4.91 | 21.9 (5.48) |
| powerup | 4 | 9.7 | 2.41 | 9.8 (2.45) |
| sh | 4 | 6.6 | 1.65 | 8.6 (2.15) |
| boost | 44 | 5.9 | 0.13 | 6.1 (0.14) |
| loop | 4 | 3.1 | 0.76 | 5.5 (1.38) |
| noise | 4 | 1.8 | 0.44 | 3.9 (0.98) |
| startup | 4 | 0.4 | 0.11 | 0.4 |
| faults (spolt.toml) | 8 | 10.4 | | 12.4 |
| signoff/core.toml | 8 | 0.5 | | 0.2 |
| total | | 156.2 | | 218.7 |

At 2 cores this is about 78 minutes of simulation here; on a machine half as fast, about
310 run-minutes and 155 minutes at 2 cores, over CI's 120 (on `signoff/pending`). The gain
bench's three AC drives a level add little to its runs (0.75 min against 0.57 in the
side-by-side runs of the warm-up work, which had one drive).

Side by side (design review, H4): each whole-stage bench at tt with no mismatch, old
(2ca6cd7, a checkout beside this one) and new (2873786), one core each, the old and new of
a bench started together, four pairs at a time on 8 cores after the CI run
(`signoff sim ... --samples 0 -j 1`, wall time of each command), summed over CI's run
counts:

| Bench | CI runs | old min/run | new min/run | new/old | old runs x min | new runs x min |
|---|---|---|---|---|---|---|
| settle | 20 | 2.59 | 1.53 | 0.59 | 51.8 | 30.7 |
| gain | 41 | 1.07 | 0.64 | 0.60 | 43.8 | 26.4 |
| offset | 30 | 1.00 | 0.54 | 0.53 | 30.1 | 16.1 |
| model | 9 | 3.80 | 3.17 | 0.83 | 34.2 | 28.5 |
| sfdr | 4 | 5.68 | 5.07 | 0.89 | 22.7 | 20.3 |
| powerup | 4 | 2.66 | 2.62 | 0.98 | 10.6 | 10.5 |
| sh | 4 | 2.09 | 1.56 | 0.75 | 8.4 | 6.2 |
| loop | 4 | 1.35 | 0.76 | 0.56 | 5.4 | 3.0 |
| noise | 4 | 1.00 | 0.49 | 0.49 | 4.0 | 2.0 |
| sum | | | | 0.681 | 210.9 | 143.6 |

The target of H4, a ratio of at most 0.5, is not met: 0.681 (0.665 in the same comparison
made during the work on the warm-up alone, before the wells and the gain bench's three
drives). What remains is not warm-up: the model's 7 static levels and characterisation
steps, sfdr's 64 records, powerup's 4.5 us from the all-zero state (no warm-up to cut), and
settle's two 400 ns holds at the settle tolerances. The same runs' printed figures, old
against new (tt, no mismatch): error_lsb 0.1132 and 0.1132 LSB, capture 0.2062 and 0.2025
LSB, sfdr_dbc 110.45 and 109.85 dBc, noise 159.46 and 159.43 uV, phase margin 92.41 and
92.44 deg, CM phase margin 84.73 and 84.80 deg, powerup 0.7979 and 0.7979 us, the model's
static gain error 29.58 and 29.59 ppm; moved by this revision's design: power 5.7559 and
5.8255 mW and boost_n's local-loop PM 67.37 and 65.57 deg (H2's followers and wells),
dc_gain_stretch 96.80 and 96.91 dB (H1's bench and H2's wells). Not compared side by side:
the figures with mismatch (the CI run's table holds them; its draws moved with the
extracted core's instances).

The CI run before this revision:
`.ci/run` on a clean clone of commit 3c95172 with an empty HOME, 2026-12-26, 01:10:03 to
01:41:31 UTC: 31.5 minutes of wall time on 8 cores, the machine otherwise idle; exit 0
(286 tests passed first). Its table is the same, row for row, as that of the clean-clone
run of 7d298e2 (00:11:31 to 00:44:57 UTC, 33.4 min, exit 0), whose figures README, the
datasheet and this table quote: 3c95172 only writes the bench around the stage once for the
settle and model command benches (the decks the same but a comment and the order of lines).
- `signoff run signoff/core.toml`: SIGNOFF PASS. DRC clean, LVS match, pex (capacitance
  only), core area 28909 um2 (77.2 x 374.7 um); rows core_dc_gain 95.11 dB (slow) to 97.81
  dB, core_pair_cap_match 1.884% (gcp), core_shorted_devices 0; four planted faults caught:
  cmfb_sink_drain_net (LVS), boost_n_ref_five_fingers (core_dc_gain 66.5 to 76.9 dB),
  pair_dummies_on_fn_n and pair_dummies_on_fn_n_shorted (28.1%, 2 devices).
- `signoff run signoff/spolt.toml`: SIGNOFF PASS; 32 of 32 items of spec pass (every locked
  and project row met; the stretch rows printed); both planted circuit faults caught:
  boost_n_loads_swapped (booster_n_latch: n_kick_ok 0 at the four corners) and
  boost_n_ref_five_fingers (model_gain_error, section below).
- The run before it, of 60b8496 (23:34 UTC), ended SIGNOFF FAIL: dc_gain and dc_gain_swing
  printed their sentinel in mismatch sample 10 at every corner, the warm-up check having
  found vcm_in still 12 to 14.5 mV off (docs/notes.md, "vcm_in still off after the warm-up
  in one mismatch sample"); 7d298e2 makes vcm_in's divider stiffer. The one before that, of
  2324d41, failed the planted layout faults' builds (docs/notes.md, "Two layout builds at
  once took each other's files").

Waveforms read in the run of 3c95172: `settle` at slow sample 5 (the settling row's worst):
outputs within 0.85 to 2.22 V after the warm-up; each 2 Vppd step approaches its final value
from one side (-23.8 mV at 20 ns, -1.9 mV at 30 ns, within 1.4 uV from 60 ns on, the falling
step the mirror of it), the output CM dipping by 0.28 V 1 ns into each hold (the replica's
charge sharing, D3) and within 0.8 mV of vocm at 40 ns. The gain runs' warm-up checks (top
plates' CM 4.0 to 7.0 mV, output CM within 2.8 mV) were read in the run of 7d298e2, and
vcm_in's decay over the warm-up in a dev copy of its failing deck (docs/notes.md).

Run-minute ledger of the run of 3c95172 (each run folder's first to last file time,
summed; wall time above), against the run of 7d298e2 and the CI run of the previous
revision:

| Bench | runs | run-minutes | per run | 7d298e2 | the a907e3a run (per run) |
|---|---|---|---|---|---|
| settle | 20 | 49.3 | 2.47 | 53.2 | 59.7 (2.99) |
| gain | 41 | 43.7 | 1.07 | 47.8 | 33.9 (0.83) |
| offset | 30 | 29.9 | 1.00 | 30.8 | 22.6 (0.75) |
| model | 9 | 26.9 | 2.99 | 28.0 | 21.0 (2.33) |
| sfdr | 4 | 21.9 | 5.48 | 23.1 | 18.3 (4.58) |
| powerup | 4 | 9.8 | 2.45 | 10.5 | 7.7 (1.93) |
| sh | 4 | 8.6 | 2.15 | 9.2 | 6.9 (1.73) |
| boost | 44 | 6.1 | 0.14 | 6.3 | 0.3 (4 runs) |
| loop | 4 | 5.5 | 1.38 | 5.8 | 3.6 (0.90) |
| noise | 4 | 3.9 | 0.98 | 4.1 | 3.2 (0.80) |
| startup | 4 | 0.4 | 0.10 | 0.4 | 0.3 |
| faults (spolt.toml) | 8 | 12.4 | | 13.1 | 14.2 |
| signoff/core.toml | 8 | 0.2 | | 0.2 | 0.5 |
| total | | 218.7 | | 232.6 | 192.3 |

Over the plan's 200 run-minutes (on `signoff/pending`): at 2 cores this is about 109 to 116
minutes of simulation against CI's 120 (the two runs of the same design differ by 6%). How much is the design and how much the machine:
the same benches of fe81d16 (the design before this revision) and of 7d298e2 run side by
side on this machine after the CI run, nominal tt, one core each: sh 125 s against 130 s,
gain 58 s against 65 s (the +-1 V operating points), model 201 s against 207 s. The old
design's runs took 16 to 44% longer here than in the a907e3a ledger (sh 2.08 against 1.73, gain 0.96 against 0.83
minutes, model 3.35 against 2.33), so most of the growth is the machine; what this
revision adds is about 4 to 12% a whole-stage run, the 40 extra boost runs (6 run-minutes)
and the booster copies in `loop` (about 2), and what it saves is 30% of each settle run.

The CI run of the previous revision:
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
The `model` bench in the CI run of this revision (7d298e2), nominal at the four corners;
extracted core with the other blocks' schematics for the transistor runs, the real-number
model with the parameters fitted in the same run:

| Corner | transistors' settling at 40 ns (worst step) | model's | agreement (row 0.005%) | static gain error (row 80 ppm) | TAU1 | SNDR of the model's 1024 points |
|---|---|---|---|---|---|---|
| tt | 0.000063% | 0.000121% | 0.000071% | 29.58 ppm | 2.70 ns | 73.85 dB |
| slow | 0.007993% | 0.010267% | 0.002353% (47 uV) | 29.65 ppm | 3.94 ns | 73.49 dB |
| fast | 0.000109% | 0.000014% | 0.000123% | 30.49 ppm | 2.08 ns | 74.49 dB |
| slow_cold | 0.007196% | 0.006756% | 0.000440% | 28.94 ppm | 3.21 ns | 75.35 dB |

With the input pair's dummies off fn_n (F2) the transistors' two steps at slow are within
0.00008% of each other; the model now overestimates slow's error (47 uV against the plan's
30 uV budget, on `signoff/pending`), and agrees at slow_cold within 9 uV (30.3 uV before).
Planted fault boost_n_ref_five_fingers in this run: model_gain_error 191.6 (fast), 579.1
(slow) and 336.4 ppm (slow_cold), and the sentinel 1e6 at tt, where the slowed stage's
output CM was 5.43 mV from vocm at the end of the warm-up (the warm-up check, F4); in
signoff/core.toml core_dc_gain 66.5 to 76.9 dB.

What follows is the same section for the CI run of a907e3a, the design before this
revision, kept for the comparison.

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
--corner CASE -j 2 --samples 0 --out build/headroom/CASE` for each of 10 cases on commit
7d298e2 (the design of the CI run) and wrote build/headroom/summary.md; 2026-12-26, 00:51 to
01:06 UTC, 14.6 min wall, exit 0 (150 row values, 1 missed, no run that could not be made).
View: the extracted core (`make extract`) with the other leaves' schematics; `boost` and
the booster copies of `loop` use the boosters' schematics with the extracted wiring. The
cases are corners of that configuration, not of the locked file: sf and fs (slow NMOS /
fast PMOS and the reverse) at 3.0 and 3.6 V and at -40 and 85 C with the passives typical;
ss at 3.6 V, 85 C with resistors and capacitors bcs; ff at 3.0 V, -40 C with resistors and
capacitors wcs. Its rows take the locked rows' limits (dc_gain 84 dB, phase margins 55 and
45 deg, start-up 2 us, booster CM gains 0 dB), the project's rows (dc_gain_swing 84 dB,
booster speed 1.5) and the plan's budgets that `boost` prints (booster input and tail
V_DS - V_DSsat at least 100 mV; no latch), plus the gain bench's own 10 mV operating-point
check.

| Case | boost_n input / tail margin (mV) | boost_p input margin (mV) | startup_us | dc_gain_db / at +-1 V | booster speed n / p | pm / cm_pm (deg) |
|---|---|---|---|---|---|---|
| sf 3.0 V -40 C | 519.2 / 603.0 | 710.6 | 0.624 | 97.34 / 96.33 | 1.856 / 1.839 | 92.0 / 84.7 |
| sf 3.0 V 85 C | 263.4 / 437.7 | 475.3 | 0.462 | 93.83 / 86.17 | 1.628 / 1.677 | 93.2 / 83.1 |
| sf 3.6 V -40 C | 528.1 / 1179.7 | 869.3 | 0.296 | 97.91 / 94.61 | 1.910 / 1.923 | 91.7 / 85.9 |
| sf 3.6 V 85 C | 278.9 / 1008.8 | 648.3 | 0.273 | 95.18 / 93.76 | 1.683 / 1.789 | 93.0 / 84.7 |
| fs 3.0 V -40 C | 712.4 / 491.7 | 552.3 | 0.511 | 97.04 / 96.07 | 1.825 / 1.951 | 91.7 / 85.0 |
| fs 3.0 V 85 C | 459.8 / 343.2 | 315.9 | 0.407 | 95.02 / 88.54 | 1.612 / 1.785 | 93.0 / 83.4 |
| fs 3.6 V -40 C | 721.5 / 1068.3 | 705.1 | 0.277 | 97.58 / 94.22 | 1.878 / 2.037 | 91.4 / 86.0 |
| fs 3.6 V 85 C | 474.0 / 913.3 | 485.0 | 0.233 | 96.25 / 94.86 | 1.668 / 1.896 | 92.7 / 84.8 |
| ss 3.6 V 85 C, R C bcs | 415.4 / 679.8 | 506.9 | **99** | 95.58 / 93.40 | 1.577 / 1.734 | 92.9 / 83.8 |
| ff 3.0 V -40 C, R C wcs | 570.6 / 744.3 | 646.7 | 0.437 | 97.42 / 96.51 | 1.943 / 2.002 | 91.7 / 85.7 |

Every gain run's operating point is within 0.048 mV of its transient; no latch in any
case. The one miss (bold), on `signoff/pending`: **ss, 3.6 V, 85 C, passives bcs:
startup_us is the sentinel 99**: the cell starts, but its current ends 42% over the 20 uA
design value, outside D11's +-30% (28.4 uA in the previous run of this target; the
constant-gm reference's 1/(mu R^2) with rppd at -10% and a hot die). Two attempts and the
analysis that puts it out of reach of a constant-gm reference: docs/notes.md, "The bias
current at ss, 3.6 V, 85 C with passives bcs". The previous run of this target (commit
9985cea's circuits, 2026-12-25) had boost_n's input margin at -3.1 mV and the DC gain at
82.99 dB at sf, 3.0 V, 85 C (design review F1), both met now.

The core's own device margins (`make margins`, D8): V_DS - V_DSsat of every MOS of
spolt_core at 0 and +-1 V differential output, at the four corners and these ten cases, on
7d298e2 (the schematic core, whose DC operating point the capacitance-only extraction
shares), 2026-12-26, 20 s (build/margins/devices.md). Least OTA margin over 0 and +-1 V
output: 151.7 (slow_cold) to 190.7 mV (tt) at tt, fast and slow_cold; at +-1 V output the N cascode (xmncn) 82.0 mV at slow and
21.0 mV at sf, 3.0 V, 85 C, the P cascode (xmpcp) 33.6 mV at fs, 3.0 V, 85 C, against the
plan's 50 mV (on `signoff/pending`); every other case 157.6 mV or more. Boosters: 112.5 mV
or more in every case (boost_p's tail at sf, 3.0 V, 85 C; 12.4 mV there before its followers
were widened, docs/notes.md).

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
