# Spolt: benches and the figures they print

What each bench in `benches/` does and how each figure is defined, so that a deck, its post
script and a row of `signoff/spolt.toml` can be read without other documents. The plan these
definitions come from is "Spolt: architecture and budgets", section "Benches and figures";
the findings named D1 to D14 and E1 to E5 are those of the plan's design review and of the
review of the landed stage, each a row of `docs/review.md`.

## Common to the whole-stage benches
- Each deck includes `cir/spolt.sp` (signoff puts the listed leaf cells in its place), drives
  ph1 and ph2 at {vdd} through 100 ohm with 0.2 ns edges (ph1 1 to 48 ns, ph2 51 to 98 ns of a
  100 ns period), feeds each input through 1 kohm (the column buffer) and loads each output
  with the next-stage replica (`benches/inc/nextstage.sp`: 2 pF through a switch closed in
  ph2, sampled on its bottom plate at ph2's fall).
- The next-stage replica and its drivers are fed from a supply of their own (`vddn`): the
  stage's supply `vdd` carries the stage alone, and `power_mw` is the stage's power.
- Transients start in a first ph2 (0 to 20 ns; the first ph1 from 23 to 48 ns, every later
  period the normal one: `benches/gen_stim.py`, "First period") with the supply up and the
  stage in its hold state: the top plates at their hold value, vcm_in plus `k_plate` (0.8,
  the plan's beta) times the bottom plates' step from the input CM (vdd/2) to vocm, the
  outputs at vocm and the CMFB node at vbcm, each from the references' operating values (a
  first `op`, then `.ic` without uic for the transient's operating point, or the charge
  fixtures in the AC benches). In ph2 the sampler's bootstrap capacitors have a DC path, so
  S1 samples in the first ph1; the first ph1 brings the plates back to vcm_in and puts no
  charge on it (started at vcm_in itself they put `k_plate` (vdd/2 - vocm) on it, which
  vcm_in's divider takes about 0.8 us to lose: docs/notes.md, "The warm-up cut from 15
  periods to 6").
- Warm-up: `WARM` periods of the normal clock before any record, one number written once in
  `benches/gen_stim.py` (6). Every generated include (`benches/inc/*_stim.sp`, `make stim`)
  carries the warm-up's instants `t_warm`, `t_xp_warm`, `t_cm_warm` (and `k_plate`) as
  `.param` and as control-section vectors (`.csparam`); each deck writes its `tran` stop and
  its read instants from them (`$&t_warm` and the like), `benches/inc/warm_check.sp` reads
  `$&t_xp_warm` and `$&t_cm_warm`, and `meas/warm.py`, `meas/sh_post.py`,
  `meas/sfdr_post.py`, `benches/settle_run.py` and `model/bench.py` import `WARM`. `sh` and
  `sfdr` shift their sine's phase with the warm-up (`ph_in`), so that the records take the
  input points they took with 15 warm-up periods. The AC benches (`gain`, `loop`, `noise`)
  hold for `HOLD_AC` (150 ns; `loop` then holds the sample phase as long) before the
  operating point that the transient's end state seeds (at tt over CI's draws the gain
  bench's operating point lay 0.08 to 0.16 mV from that state, 0.006 to 0.06 mV after
  400 ns; bound 10 mV). `make sfdr1024` (a recorded run)
  keeps its 15 warm-up periods (`WARM_LONG`).
- Restarts: a bench whose figure needs tighter tolerances than the warm-up's (`settle`,
  `model`) runs the warm-up at the `sh` tolerances, saves every node's voltage and restarts
  from it at its own (`meas/restart.py`), about a period before its first measured window;
  the other whole-stage benches run at one tolerance throughout, so a restart would save
  nothing. Each deck keeps (`.save`) only what its control section and post script read;
  `gain` and `noise` keep every vector again (`save all`) after their transient, for the
  operating point and the AC and noise analyses.
- Warm-up check (`meas/warm.py`, `benches/inc/warm_check.sp`), in every whole-stage bench
  but `powerup` (whose figure is the wake-up itself): `warm_xp_mv` = the top plates' common
  mode against vcm_in's operating value at the end of the last warm-up sample phase
  (`t_xp_warm` = WARM x 100 ns - 52.1 ns, S2 closed; their difference, the input's current
  through S2, is printed as `warm_xdiff_mv`) and `warm_cm_mv` = |out_cm - vocm| at the end
  of the last warm-up hold (`t_cm_warm` = WARM x 100 ns - 2.1 ns); unless they are within 10 mV and 5 mV, the bench's figures
  are sentinels (error and CM figures 99 or 100, margins and gains 0, noise 999,
  `static_gain_err_ppm` 1e6), so that no figure is read away from the stage's normal state.
- Each prints `cm_err_mv` = |out_cm - vocm| at its first record (D9), held to 5 mV by a row of
  its own (`cm_sh`, `cm_settle`, `cm_sfdr`); the other figures are measured whatever the CM
  does. A figure is a sentinel only where its record can't be read or the warm-up check fails.
- Currents are taken from a transient (an operating point can hide a latch).
- In `signoff run` and `signoff sim` the core (`spolt_core`) is the drawn one: Magic's
  capacitance-only extraction of build/layout/spolt_core.gds with each device's parallel
  fingers joined and each signal-net n-well's junction to the substrate added, which
  Magic's IHP rules do not extract (`make extract`, layout/wells.py: xbn_lsp and xbn_lsn
  26.0 fF each, xbn_tl 25.7 fF, xota_tail 58.6 fF, from the kit's ddnwpsub coefficients at
  each net's lowest bias over the locked corners); the other leaves are their schematics.
- Switched-capacitor nodes in .op, .ac and .noise get one charge fixture each (a bench source
  through 1 GH, set from the transient's end state), never two on one node (D14).

## The benches
| bench | what it does | figures (rows) |
|---|---|---|
| `sh` | 16 held samples of a 2 Vppd coherent sine at 3/64 fs | `error_lsb`: worst \|held - input\| at the end of hold after one fitted delay (0 to 5 ns) and the offset, amplitude not fitted, LSB = 2 V/4096 (function, function_tt); `power_mw`: vdd times the mean supply current over the last 4 whole periods (power); `capture_err_lsb`: what the next stage captures against the held output (capture); `cm_err_mv` (cm_sh) |
| `settle` | true 2 Vppd steps, -1 V to +1 V and back, the replica driven in ph1 to the opposite full scale (D3); holds of 400 ns | `error_pct`: worst over both signs of \|v(40 ns) - v(final)\| / 2 V * 100, v(final) at the end of the hold; 100 when a final is more than 1 mV from the sampled input (after the offset common to both signs) or an output leaves vdd/2 -+ 0.6 V (D6) (settling); `cm_err_mv` (cm_settle). Tolerances reltol 1e-5, vntol 1e-7, maxstep 50 ps (D13) for the measured steps: a `command` bench (`benches/settle_run.py`) runs the warm-up at the `sh` tolerances to 90 ns into its last-but-one period (`T_SAVE` of `benches/gen_stim.py`), saves every node's voltage (`meas/restart.py`) and restarts from it at these tolerances, 1.1 periods before the first measured ph1 (the warm-up check is read in the restarted run); `benches/settle.sp` is the same bench in one run, the reference of that restart |
| `gain` | hold configuration at zero input; .op seeded from the transient's end state through one charge fixture per floating node (top plates, CMFB node), the xn and CMFB fixtures trimmed from the outputs (benches/inc/gain_fixture.sp, benches/inc/gain_op.sp: the output more than 10 mV off its level, sentinel 0), and that .op compared with the transient at every core node (more than 10 mV apart: sentinel 0, D6); the trims are linear in the AC too, so the AC solves the gain from three drives (benches/inc/gain_ac.sp): one fixture driven at a time, v(outp, outn) = a1 v(xp) + a2 v(xn) + a3 v(cmfb) exactly whatever the trims' loops, Cramer's rule gives a1, a2, a3 and A = (a1 - a2)/2. Until revision 4 the bench read one ratio under a differential drive, which the xn trim's loop cancelled: it printed A / \|1 + A_c/20\| (A_c the input-CM-to-output-differential gain that mismatch makes: 90.0 to 110.4 dB at tt where A was 96.1 to 97.1 dB; design review, H1); tests/test_gain_fixture.py runs the same three include files around an ideal amplifier (A = 1e5 with A_c = 20, A = 1e4 with A_c = -16, both orders: read within 0.1 dB at 0 and +-1 V, where the revision 3 block reads both about 94 dB; a level it cannot reach and a broken fixture: sentinel). Then the differential output is moved to -1 V and +1 V by the xn fixture's trim (dref), the .op re-solved and the AC repeated at each, the fold and source nodes and the output CM compared with the zero-output .op (F4); with the parameter gain_curve = 1 (`make gain-curve`) also -0.75 to +0.75 V in steps of 0.25 V | `dc_gain_db` (dc_gain, dc_gain_stretch); `dc_gain_swing_db`: the worse of the gains at +-1 V, 0 when a level's nodes moved more than 10 mV (`swing_op_diff_mv`) or the zero-output check failed (dc_gain_swing); `dc_gain_at_m100_db`, `dc_gain_at_p100_db` and the other levels; printed: `level_diff_mv` at each point |
| `loop` | double injection (Middlebrook) in hold, and the CM loop in the sample configuration too; beside the stage, each booster closed around copies of its two branches with the drawn core's extracted wiring on fn, gcn, fp, gcp (benches/inc/boost_branches.sp, F3) and on its own lsp, lsn and tl, where boost_n's also carry its n-wells' junctions (lsload, H2), its local loop in its own AC run at the hold operating point | `pm_deg` (phase_margin), `cm_pm_deg` (cm_phase_margin), `cm_pm_sample_deg` (cm_phase_margin_sample); `boost_n_ugf_ratio`, `boost_p_ugf_ratio`: each booster's local-loop crossing over the differential loop's crossing (`dm_crossing_mhz`) of the same run (booster_n_speed, booster_p_speed); `boost_n_pm_deg`, `boost_p_pm_deg` (booster_n_loop_pm, booster_p_loop_pm) |
| `noise` | .noise in hold from 1 kHz to 10 GHz at 85 C, plus the sampled kT/C 2kT/(beta Cs) with beta and Cs measured in the deck: an estimate | `ota_uv`, `ktc_uv`, `total_uv` (noise) |
| `sfdr` | 64 held samples of a 2 Vppd coherent sine at 31/64 fs; FFT | `sfdr_dbc` (sfdr), `sndr_db`, `cm_err_mv` (cm_sfdr) |
| `startup` | bias_casc from the all-zero state with a 1 us supply ramp, and from its forced zero-current state with the supply steady (D11) | `startup_us` (startup), `startup_forced_us` (startup_forced); 99 unless the bias current ends within 30% of 20 uA and the start-up leg below 1 uA |
| `powerup` | the whole stage from the all-zero state with a 1 us supply ramp and the clocks running (E5) | `powerup_us` (powerup) |
| `boost` | each booster (its schematic, `cir/boost_n.sp` and `cir/boost_p.sp`: the drawn core's extraction holds the boosters wired into the OTA, so this bench cannot take them from it) around copies of the branch it boosts (with the drawn core's extracted wiring on fn, gcn, fp, gcp: F3; and on its lsp, lsn and tl, with boost_n's n-wells' junctions: H2): diff and CM gain, V_DS - V_DSsat margins at the operating point and with the cascode drains at the ends of a +-1 V differential swing (D1, D7, F1, F4), the local loop, and a kick-and-release test with a 3 sigma load skew made in the bench (D6) | `n_cm_gain_db`, `p_cm_gain_db` (booster CM gains), `n_kick_ok`, `p_kick_ok` (booster latch rows), `n_diff_gain_db`, `p_diff_gain_db` (booster_n_diff_gain, booster_p_diff_gain, 10 samples), `n_in_margin_mv`, `n_tail_margin_mv` (booster_n_input_margin, booster_n_tail_margin, 10 samples); printed: `n_fol_margin_mv`, `p_in_margin_mv`, `p_tail_margin_mv`, the cascodes at the swing ends `n_casc_margin_mv`, `p_casc_margin_mv` (the plan's 50 mV), `n_sink_margin_mv`, `p_src_margin_mv` (the plan's 150 mV), currents and levels |
| `offset` | zero input held; 30 mismatch samples | `offset_mv` (output_offset, reported); `cm_offset_mv`: the signed output CM against vocm at the end of the warm-up, the warm-up check's own figure with its sign (cm_offset_sigma: sigma of the 30 samples; cm_offset: every sample within 3.5 mV; design review, H3) |
| `model` | a `command` bench (`model/bench.py`) over the four leaves: run 1 (the sh/sfdr tolerances) warms the stage up for WARM periods (`benches/gen_stim.py`), holds 7 static levels (-1 to +1 V, 100 ns holds) and a copy of Cs under a ramp, and saves every node's voltage 90 ns into its last period; run 2 (the settle tolerances) restarts from that state with `.ic` and applies two 1.8 Vppd characterisation steps (rising and falling), a 50 mV step, and, at nominal runs only, the settle bench's two 2 Vppd steps (400 ns holds). The fits (`meas/modelfit.py`) give the static cubic (offset, gain error, H2, H3) from the levels and the kick, slew, dominant pole and doublet from the 1.8 Vppd steps (never from the 2 Vppd steps they are compared with); the model (`model/spolt.sv`, Icarus) then runs the same period list and a 1024-point record at 497/1024 fs (2 Vppd, kT/C noise seeded from the run's sample) | `settle_agreement_pct`: worst over the two 2 Vppd steps of \|e_model - e_transistors\|, each e the signed settle error at 40 ns, share of 2 V (model_agreement; nominal runs); `tr_settle_pct`, `model_settle_pct`; `sndr_db`, `sfdr_db` of the model's record (model_sndr_stretch, with its 5 mismatch samples at tt), `sfdr_quiet_db`, `thd_quiet_db` of the same record with the noise off; `static_gain_err_ppm`, the fitted static gain error (model_gain_error); the fitted parameters in readable units |

## Budgets the benches are read against
From "Spolt: architecture and budgets", section "Budgets", with this design's values
(docs/blocks.md has the currents); what each bench gives, and which budget is missed, is in
docs/review.md:
- load: Cs = 1 pF a side, next stage 2 pF, CMFB caps (Cc 0.2 pF, Cr 0.35 pF a side), Cd 0.2 pF
  across the outputs; beta 0.79 to 0.83 with the OTA's input capacitance (`noise`, CI run of
  docs/review.md);
- settling at 40 ns well inside 0.025% at every corner with mismatch; phase margin at least 55
  deg; CM loop phase margin at least 45 deg;
- booster input margins at least 100 mV, boost_n's tail at least 100 mV out of triode (F1,
  G1), booster CM gain below 0 dB, no latch with a 3 sigma load skew, booster differential
  gain at least 30 dB in every mismatch sample (D5), each booster's local loop at least 1.5
  times the differential loop's crossing with 60 deg of margin (D4, F3);
- DC gain at least 84 dB at zero output and at +-1 V differential output (F4);
- output swing 1.0 to 2.0 V a side at vdd 3.0 V; noise at most 180 uV at 85 C (an estimate).
