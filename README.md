# Spolt

Spolt is a fully differential switched-capacitor sample-and-hold for the shared 12-bit
column-group ADC of a CMOS image sensor. Its specification: sample a 2 Vppd input at
10 MS/s onto 1 pF a side and settle to 0.025% of a 2 Vppd step within 40 ns while driving
a 2 pF next stage, in IHP SG13G2 with sg13_hv MOS, on a 3.0 to 3.6 V supply, from -40 to
85 C. What the circuit does is in the table of results below.

What sets it apart: the folded-cascode OTA is gain-boosted with differential-only boosters.
Each booster is a modified Lu-Wu stage with cross-coupled loads, so its common-mode gain
stays below one with no common-mode loop of its own, and no booster CMFB loads the
high-impedance nodes or adds its pole-zero doublets.

## Block diagram
```
            ph1, ph2 (from the user's clock: vdd levels)
               |
 inp ──── S1 (bootstrapped NMOS, ph1 delayed) ─┬─ Cs 1 pF ─┬─ xp ─┐         ┌─ outp ── next stage
 inn ──── (same, n side)                       |           |      |         |
                   S3 (CMOS, ph2 delayed) to outp   S2 (NMOS, ph1)  ota_fc  S4 (ph1) outp–outn
                                                   to vcm_in ┌─────┴─────────┴──┐
                                                             │ PMOS pair, fold  │
                                       boost_n ── gcn / fn ──┤ N cascodes       │
                                       boost_p ── gcp / fp ──┤ P cascodes       │
                                       cmfb_sc ── cmfb ──────┤ N sinks (55%)    │
                                       bias_casc ─ vb* ─────▶ all blocks, vcm_in, vocm
```
`spolt_core` = `ota_fc` + `boost_n` + `boost_p`; `spolt` = core + `cmfb_sc` + `bias_casc` +
`sampler`. One block a file in `cir/`; the interfaces between them are in
`docs/blocks.md`. The clock and the two non-overlapping phases come from the user (the
benches).

## Results
From `.ci/run` on a clean clone of commit 2873786 (2026-12-26, 07:42:08 to 08:05:53 UTC,
8 cores, with one single-core development run beside it for part of the time; exit 0),
copied from its `build/signoff/spolt/spec/table.md`; the clean-clone run of b09d080 (the
same code with the gain bench's check for failed analyses; 08:56:37 to 09:19:34 UTC, exit 0)
gave the same table row for row, and later commits change comments and docs only.
`signoff run signoff/core.toml` ended
SIGNOFF PASS; `signoff run signoff/spolt.toml` ended **SIGNOFF OPEN**, not signed off: every
locked row is met, and one project row, dc_gain_swing (F4: the DC gain at +-1 V output),
misses in two of its 40 runs (68.50 dB at slow_cold sample 9 and 76.28 dB at slow sample 8,
both at +1 V, against 84 dB) and stands on `signoff/pending`. Only SIGNOFF PASS is signed
off. The gain rows are now the circuit's: the gain bench solves the gain from three drives
(design review, H1; until this revision it read A / |1 + A_c/20| and printed 89.2 dB
worst at zero output and 86.3 dB at +-1 V). View: the core (`spolt_core`) is the drawn one,
Magic's capacitance-only extraction with its fingers joined and its signal-net n-wells'
junctions added (`make extract`); the other leaves (bias_casc, sampler, cmfb_sc) are
schematics, which is why signoff writes "on the schematic". The rows whose text begins
"Model" and the SNDR stretch row are figures of the real-number model (`model/spolt.sv`)
with the parameters fitted in the same run; model_agreement compares it with the
transistors. The booster rows (F1, D5, F3, D4) read the boosters' schematics around bench
copies of the branches they boost, loaded with the drawn core's extracted wiring on fn, gcn,
fp and gcp and on each booster's own follower outputs (lsp, lsn) and tail, boost_n's with
the junctions of their n-wells (added by `make extract`, since the kit's extraction rules
hold none). "Where" names the worst corner or mismatch sample. The core's own run: DRC
clean, LVS match, capacitance-only extraction (27531 um2), its DC gain row (95.35 dB worst),
its extracted-netlist rows (the differential pairs' capacitance within 1.873%, wells
included, now with both boosters' lsp/lsn and the OTA's inputs among the pairs; no device
shorted on a signal net) and its four planted faults caught. The planted circuit faults of
spolt.toml are caught too (boost_n_loads_swapped by booster_n_latch;
boost_n_ref_five_fingers by model_gain_error, and in core.toml by core_dc_gain). What is
not met stands in `signoff/pending`: dc_gain_swing at the swing's low end (above); the
output CM against vocm at three sigma (H3: sigma 1.963 mV against 1.2 and -4.78 mV against
3.5 in the worst of 30 draws; stretch rows, printed, gating nothing); the plan's 5.5 mW
power budget (5.8255 mW); the plan's 200 run-minutes for CI on a machine half as fast (156.2
here, about 310 there); the model's agreement at slow, 44.8 uV against the plan's 30 uV
budget (the row's 100 uV is met); the N cascode's 50 mV out of triode at +-1 V output at sf
and fs, 3.0 V, 85 C (21 and 34 mV); the bias current at ss, 3.6 V, 85 C with passives bcs
(28.4 uA against 20 uA +-30%: two attempts and an analysis in docs/notes.md); and
`well-junctions`, a `tool:` row: the kit's extraction rules hold no well junctions, which
`layout/wells.py` adds.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: worst held sample against the input sine (12-bit LSB of 2 Vppd) | at most 2 | 0.1132 | LSB | tt | 0.1132 | 0.1132 | met on the schematic |
| Main function at every corner: worst held sample against the input sine (12-bit LSB of 2 Vppd) | at most 2 | 0.1657 | LSB | slow | 0.1031 | 0.1657 | met on the schematic |
| DC differential gain, hold configuration, every corner with mismatch | at least 84 | 94.489 | dB | slow sample 9 | 94.489 | 98.006 | met on the schematic |
| Hold settling error at 40 ns, share of a 2 Vppd step, every corner with mismatch | at most 0.025 | 0.008765 | % | slow sample 5 | 2.2e-05 | 0.008765 | met on the schematic |
| Closed-loop phase margin of the differential loop in the hold configuration | at least 55 | 91.13 | deg | fast | 91.13 | 93.56 | met on the schematic |
| SFDR at 2 Vppd, coherent input at 31/64 of the sample rate, 64-sample record, transistors | at least 70 | 102.09 | dBc | slow | 102.09 | 109.85 | met on the schematic |
| Total differential output noise at 85 C, rms: estimate from .noise in hold plus sampled kT/C | at most 180 | 166.21 | uV | fast temp=85 | 154.37 | 166.21 | met on the schematic |
| Supply power at typical, averaged over whole clock periods | at most 8 | 5.8255 | mW | tt | 5.8255 | 5.8255 | met on the schematic |
| Model against transistors: difference of hold settling errors at 40 ns, share of the 2 Vppd step | at most 0.005 | 0.002242 | % | slow | 7.4e-05 | 0.002242 | met on the schematic |
| Bias start-up: from the supply reaching 90% until the bias current is within 2% of its final value | at most 2 | 0.82428 | us | slow_cold | 0.21331 | 0.82428 | met on the schematic |
| Phase margin of the main common-mode loop (switched-capacitor CMFB) in the hold configuration | at least 45 | 83.11 | deg | slow | 83.11 | 85.98 | met on the schematic |
| N-side booster common-mode gain below one, with no common-mode loop | at most 0 | -15.211 | dB | slow | -16.478 | -15.211 | met on the schematic |
| P-side booster common-mode gain below one, with no common-mode loop | at most 0 | -22.36 | dB | slow | -29.509 | -22.36 | met on the schematic |
| Differential output offset from mismatch, untrimmed (correlated double sampling removes it): sigma of 30 samples | no limit | 3.8344 | mV | tt, sigma of 30 samples | 3.8344 | 3.8344 | measured on the schematic (stretch) |
| Stretch: DC differential gain at typical | at least 95 | 96.905 | dB | tt | 96.905 | 96.905 | met on the schematic (stretch) |
| Stretch: SNDR of the model with mismatch, 1024-point record | at least 72 | 73.715 | dB | tt sample 2 | 73.715 | 74.211 | met on the schematic (stretch) |
| D9: output CM against vocm at the first record of the sh bench | at most 5 | 0.3896 | mV | slow | 0.0238 | 0.3896 | met on the schematic |
| D9: output CM against vocm at the first record of the settle bench, every corner with the settling row's mismatch samples | at most 5 | 4.2193 | mV | slow sample 1 | 0.1997 | 4.2193 | met on the schematic |
| D9: output CM against vocm at the first record of the sfdr bench | at most 5 | 0.4311 | mV | slow | 0.2104 | 0.4311 | met on the schematic |
| H3: output CM against vocm at the end of the warm-up (offset bench), sigma of 30 mismatch samples | at most 1.2 | 1.9633 | mV | tt, sigma of 30 samples | 1.9633 | 1.9633 | missed on the schematic (stretch) |
| H3: output CM against vocm at the end of the warm-up (offset bench), every one of 30 mismatch samples | at least -3.5, at most 3.5 | -4.7805 | mV | tt sample 7 | -4.7805 | 4.217 | missed on the schematic (stretch) |
| D6: boost_n returns from a kick with a 3 sigma load skew (1 = no latch) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| D6: boost_p returns from a kick with a 3 sigma load skew (1 = no latch) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| F1, D7: boost_n's input pair, least V_DS - V_DSsat at the operating point and at the ends of a +-1 V differential swing | at least 100 | 455.63 | mV | slow sample 7 | 455.63 | 709.23 | met on the schematic |
| F1, G1: boost_n's tail, least V_DS - V_DSsat at the operating point and at the ends of a +-1 V differential swing | at least 100 | 271.44 | mV | slow sample 2 | 271.44 | 1188.8 | met on the schematic |
| D5: boost_n's differential gain at 1 kHz with its branch copies, worst of 10 mismatch samples | at least 30 | 31.545 | dB | fast sample 5 | 31.545 | 33.253 | met on the schematic |
| D5: boost_p's differential gain at 1 kHz with its branch copies, worst of 10 mismatch samples | at least 30 | 33.592 | dB | slow sample 4 | 33.592 | 34.198 | met on the schematic |
| F4: DC differential gain at +1 V and -1 V differential output (the worse), hold configuration, every corner with mismatch | at least 84 | 68.504 | dB | slow_cold sample 9 | 68.504 | 96.4 | missed on the schematic |
| F3, D4: boost_n's local-loop unity crossing over the main differential loop's, same run | at least 1.5 | 1.743 |  | slow | 1.743 | 1.969 | met on the schematic |
| F3, D4: boost_p's local-loop unity crossing over the main differential loop's, same run | at least 1.5 | 1.773 |  | slow | 1.773 | 1.945 | met on the schematic |
| D4: boost_n's local-loop phase margin with the drawn wiring | at least 60 | 64.94 | deg | slow_cold | 64.94 | 65.7 | met on the schematic |
| D4: boost_p's local-loop phase margin with the drawn wiring | at least 60 | 69.71 | deg | fast | 69.71 | 71.15 | met on the schematic |
| Second review, case 2: CM loop phase margin in the sample configuration (S4 closed, S3 and S5 open), where the output load is over six times lighter | at least 45 | 85.95 | deg | slow_cold | 85.95 | 86.4 | met on the schematic |
| Second review, case 3: start-up from the forced zero-current state with the supply steady (a slow supply ramp must not be what starts the bias) | at most 2 | 0.82428 | us | slow_cold | 0.21331 | 0.82428 | met on the schematic |
| Second review, case 4: what the next stage captures at ph2's fall against the held output at the end of hold, worst of 16 records | at most 1 | 0.2983 | LSB | fast | 0.1314 | 0.2983 | met on the schematic |
| Whole-stage power-up: from the supply reaching 90% until a held sample is within 1 LSB of its final value and the output CM within 5 mV of vocm | at most 2 | 1.0979 | us | slow | 0.4979 | 1.0979 | met on the schematic |
| Model: static gain error of the fitted transfer (finite loop gain and other static gain errors), within what 84 dB of DC gain allows at beta 0.79 | at most 80 | 29.94 | ppm | slow | 25.6 | 29.94 | met on the schematic |

The datasheet, with its curves and the model's use: `docs/datasheet.md`. The core's layout
(`make layout-png`): `docs/layout_core.png`.

## Use
- `make sim`: the main job, the `sh` bench at the typical corner: the whole stage samples
  and holds a sine through a 1 kohm source, and prints its figures.
- `make check`: the measurement tests (`tests/`), then `signoff run` on each configuration
  in `signoff/` (`core.toml`: DRC, LVS and extraction of the drawn core and its own gain
  row; `spolt.toml`: every row of the specification at every corner with mismatch, on the
  extracted core). `.ci/run` installs what it uses, prints `signoff/pending`, and runs this.
- `make bench B=settle C=slow`: one bench at one corner while designing.
- `make layout`: draws the core, `spolt_core` (`layout/core.py`, the kit's PCells), into
  `build/layout/spolt_core.gds`; `make layout-png` its picture, `docs/layout_core.png`.
- `make extract`: Magic's extraction of the drawn core (`signoff extract`) with each device's
  parallel fingers joined (`layout/merge_fingers.py`) and each signal-net n-well's junction
  to the substrate added from the drawn GDS (`layout/wells.py`, which the kit's extraction
  rules leave out): the netlist the stage's benches simulate. `make sim`, `make bench` and `make check` make it first.
- `make headroom`, `make startup-long`: recorded runs outside CI (sf and fs corners, the
  passives against the transistors; a 1 ms supply ramp and supply dips); their results are
  in `docs/review.md`, "Recorded runs".
- `make sfdr1024`: a recorded run outside CI, the whole stage's spectrum on a 1024-point
  record at 497/1024 of the sample rate at typical (`benches/extra/sfdr1024.toml`, about an
  hour of one core), for the real-number model's 1024-point records to be compared with:
  SFDR, SNDR and THD in `build/sfdr1024/summary.md`, the held samples in the run folder's
  `held_1024.txt`.
- `make margins`: a recorded run outside CI, V_DS - V_DSsat of every MOS of the core at 0
  and +-1 V differential output, at the four corners and the headroom cases (schematic core:
  at DC the capacitance-only extraction has the same operating point),
  `build/margins/devices.md`.
- `make gain-curve`: the gain bench at tt and slow with the output from -1 to +1 V in steps
  of 0.25 V, and the datasheet's curve of gain against output level (`docs/gain_swing.png`).
- `make stim`: regenerates the benches' generated stimulus (`benches/gen_stim.py`).
- `python3 docs/plots.py --spec build/signoff/spolt/spec --run "LABEL" [--rec1024
  build/sfdr1024/tt/spec/sfdr1024/tt/held_1024.txt --rec1024-run "LABEL"] --out docs/`:
  redraws the datasheet's curves from a whole `signoff run` (each curve names the run).

## Tools
- `signoff`, the project's sign-off command (installed on the machine; `signoff help`),
  which the project needs and does not install. It runs the benches at every corner and
  mismatch sample, checks the drawn core (DRC, LVS, extraction) and holds each figure to
  the specification's locked limits (`signoff/spolt.limits.toml`). Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on the pending
  list, `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (sg13_hv MOS, cap_cmim, rppd,
  rhigh), and KLayout's Python module (`$PYTHON_EXE`) or the `klayout` application for the
  layout.
- Icarus Verilog (`iverilog -g2012`, `vvp`): the real-number model `model/spolt.sv`, which
  the `model` bench and `tests/test_model.py` run (`.ci/run` installs it from the
  distribution's packages when it is missing).
- Python 3 with numpy and pytest (the measurements in `meas/`, the model's fits and their
  tests); matplotlib only to redraw the datasheet's curves (`docs/plots.py`).
- GNU make.

There is no digital flow: the stage has no logic of its own (the clock and both phases come
from the user), so there is nothing for the kit's OpenROAD flow to synthesise, place or
route, and no logic bench or logic fault applies.

## Layout of the repository
- `cir/`: the circuits (hand-written SPICE, one block a file).
- `benches/`: the ngspice decks, one a bench; `benches/inc/`: the next-stage replica, the
  loop-break copy of the top level, and the generated stimulus (with its generator).
- `meas/`: the measurements (sine and delay fit, FFT, settling, loop gain) and the benches'
  post scripts; `tests/`: their tests.
- `layout/`: the core's layout script (`core.py`), its picture's script (`png.py`), the
  finger-joining of its extraction (`merge_fingers.py`) and the check of that extraction
  that LVS does not make (`netcheck.py`: the differential pairs' capacitance, shorted
  devices on signal nets).
- `model/`: the real-number SystemVerilog model (`spolt.sv`, its testbench `tb_spolt.sv`,
  `model/README.md`), its Icarus runner, and the `model` bench (`bench.py`: block
  simulations, fits, the model against the transistors); the fits are `meas/modelfit.py`.
- `signoff/`: the sign-off configurations, the locked limits' copy, and the pending list.
- `docs/`: the datasheet (`datasheet.md`) with its curves (PNG, drawn by `plots.py` from a
  named run), block interfaces (`blocks.md`), the benches' definitions (`benches.md`), the
  review table (`review.md`), design notes (`notes.md`).
