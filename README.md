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
From `.ci/run` on a clean clone of commit 7d298e2 (2026-12-26, 00:11:31 to 00:44:57 UTC, an
otherwise idle machine, 8 cores; exit 0), copied from its
`build/signoff/spolt/spec/table.md`; a clean-clone run of 3c95172 (01:10:03 to 01:41:31 UTC, exit 0) gave the same table row for row. Both configurations signed off: `signoff run
signoff/spolt.toml` and `signoff run signoff/core.toml` each ended SIGNOFF PASS. View: the
core (`spolt_core`) is the drawn one, Magic's capacitance-only extraction with its fingers
joined (`make extract`); the other leaves (bias_casc, sampler, cmfb_sc) are schematics,
which is why signoff writes "on the schematic". The rows whose text begins "Model" and the
SNDR stretch row are figures of the real-number model (`model/spolt.sv`) with the
parameters fitted in the same run; model_agreement compares it with the transistors. The
booster rows (F1, D5, F3, D4) read the boosters' schematics around bench copies of the
branches they boost, loaded with the drawn core's extracted wiring. "Where" names the worst
corner or mismatch sample. The core's own run: DRC clean, LVS match, capacitance-only
extraction (28909 um2), its DC gain row (95.11 dB worst), its extracted-netlist rows (the
differential pairs' capacitance within 1.884%, no device shorted on a signal net) and its
four planted faults caught. The planted circuit faults of spolt.toml are caught too
(boost_n_loads_swapped by booster_n_latch; boost_n_ref_five_fingers by model_gain_error,
and in core.toml by core_dc_gain). What is not met stands in `signoff/pending` as the
project's own rows, none of them a locked row: the plan's 5.5 mW power budget (5.756 mW);
the plan's 200 run-minutes for CI (218.7 and 232.6 in two runs); the model's agreement at slow, 47 uV against the
plan's 30 uV budget (the row's 100 uV is met); the N cascode's 50 mV out of triode at
+-1 V output at sf and fs, 3.0 V, 85 C (21 and 34 mV; the DC gain holds 84 dB there); and
the bias current at ss, 3.6 V, 85 C with passives bcs (28.4 uA against 20 uA +-30%: two
attempts and an analysis in docs/notes.md).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: worst held sample against the input sine (12-bit LSB of 2 Vppd) | at most 2 | 0.1132 | LSB | tt | 0.1132 | 0.1132 | met on the schematic |
| Main function at every corner: worst held sample against the input sine (12-bit LSB of 2 Vppd) | at most 2 | 0.1649 | LSB | slow | 0.1025 | 0.1649 | met on the schematic |
| DC differential gain, hold configuration, every corner with mismatch | at least 84 | 89.229 | dB | slow sample 2 | 89.229 | 119.91 | met on the schematic |
| Hold settling error at 40 ns, share of a 2 Vppd step, every corner with mismatch | at most 0.025 | 0.008994 | % | slow sample 5 | 0.000103 | 0.008994 | met on the schematic |
| Closed-loop phase margin of the differential loop in the hold configuration | at least 55 | 91.1 | deg | fast | 91.1 | 93.52 | met on the schematic |
| SFDR at 2 Vppd, coherent input at 31/64 of the sample rate, 64-sample record, transistors | at least 70 | 104.41 | dBc | slow | 104.41 | 110.45 | met on the schematic |
| Total differential output noise at 85 C, rms: estimate from .noise in hold plus sampled kT/C | at most 180 | 166.23 | uV | fast temp=85 | 154.4 | 166.23 | met on the schematic |
| Supply power at typical, averaged over whole clock periods | at most 8 | 5.7559 | mW | tt | 5.7559 | 5.7559 | met on the schematic |
| Model against transistors: difference of hold settling errors at 40 ns, share of the 2 Vppd step | at most 0.005 | 0.002353 | % | slow | 7.1e-05 | 0.002353 | met on the schematic |
| Bias start-up: from the supply reaching 90% until the bias current is within 2% of its final value | at most 2 | 0.82428 | us | slow_cold | 0.21331 | 0.82428 | met on the schematic |
| Phase margin of the main common-mode loop (switched-capacitor CMFB) in the hold configuration | at least 45 | 83.05 | deg | slow | 83.05 | 85.92 | met on the schematic |
| N-side booster common-mode gain below one, with no common-mode loop | at most 0 | -23.306 | dB | slow | -25.706 | -23.306 | met on the schematic |
| P-side booster common-mode gain below one, with no common-mode loop | at most 0 | -22.436 | dB | slow | -30.653 | -22.436 | met on the schematic |
| Differential output offset from mismatch, untrimmed (correlated double sampling removes it): sigma of 30 samples | no limit | 2.931 | mV | tt, sigma of 30 samples | 2.931 | 2.931 | measured on the schematic (stretch) |
| Stretch: DC differential gain at typical | at least 95 | 96.799 | dB | tt | 96.799 | 96.799 | met on the schematic (stretch) |
| Stretch: SNDR of the model with mismatch, 1024-point record | at least 72 | 73.716 | dB | tt sample 2 | 73.716 | 74.21 | met on the schematic (stretch) |
| D9: output CM against vocm at the first record of the sh bench | at most 5 | 0.3514 | mV | slow | 0.0665 | 0.3514 | met on the schematic |
| D9: output CM against vocm at the first record of the settle bench, every corner with the settling row's mismatch samples | at most 5 | 3.9811 | mV | slow sample 1 | 0.0981 | 3.9811 | met on the schematic |
| D9: output CM against vocm at the first record of the sfdr bench | at most 5 | 0.3673 | mV | slow | 0.1916 | 0.3673 | met on the schematic |
| D6: boost_n returns from a kick with a 3 sigma load skew (1 = no latch) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| D6: boost_p returns from a kick with a 3 sigma load skew (1 = no latch) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| F1, D7: boost_n's input pair, least V_DS - V_DSsat at the operating point and at the ends of a +-1 V differential swing | at least 100 | 394.56 | mV | slow sample 7 | 394.56 | 667.9 | met on the schematic |
| F1, G1: boost_n's tail, least V_DS - V_DSsat at the operating point and at the ends of a +-1 V differential swing | at least 100 | 324.94 | mV | slow sample 2 | 324.94 | 1228.9 | met on the schematic |
| D5: boost_n's differential gain at 1 kHz with its branch copies, worst of 10 mismatch samples | at least 30 | 31.496 | dB | fast sample 5 | 31.496 | 33.221 | met on the schematic |
| D5: boost_p's differential gain at 1 kHz with its branch copies, worst of 10 mismatch samples | at least 30 | 33.592 | dB | slow sample 4 | 33.592 | 34.198 | met on the schematic |
| F4: DC differential gain at +1 V and -1 V differential output (the worse), hold configuration, every corner with mismatch | at least 84 | 86.296 | dB | slow sample 2 | 86.296 | 106.92 | met on the schematic |
| F3, D4: boost_n's local-loop unity crossing over the main differential loop's, same run | at least 1.5 | 1.708 |  | slow | 1.708 | 1.938 | met on the schematic |
| F3, D4: boost_p's local-loop unity crossing over the main differential loop's, same run | at least 1.5 | 1.788 |  | slow | 1.788 | 1.96 | met on the schematic |
| D4: boost_n's local-loop phase margin with the drawn wiring | at least 60 | 67.16 | deg | fast | 67.16 | 67.69 | met on the schematic |
| D4: boost_p's local-loop phase margin with the drawn wiring | at least 60 | 71.4 | deg | fast | 71.4 | 73.27 | met on the schematic |
| Second review, case 2: CM loop phase margin in the sample configuration (S4 closed, S3 and S5 open), where the output load is over six times lighter | at least 45 | 85.91 | deg | slow_cold | 85.91 | 86.36 | met on the schematic |
| Second review, case 3: start-up from the forced zero-current state with the supply steady (a slow supply ramp must not be what starts the bias) | at most 2 | 0.82428 | us | slow_cold | 0.21331 | 0.82428 | met on the schematic |
| Second review, case 4: what the next stage captures at ph2's fall against the held output at the end of hold, worst of 16 records | at most 1 | 0.3027 | LSB | fast | 0.1295 | 0.3027 | met on the schematic |
| Whole-stage power-up: from the supply reaching 90% until a held sample is within 1 LSB of its final value and the output CM within 5 mV of vocm | at most 2 | 1.0979 | us | slow | 0.4979 | 1.0979 | met on the schematic |
| Model: static gain error of the fitted transfer (finite loop gain and other static gain errors), within what 84 dB of DC gain allows at beta 0.79 | at most 80 | 30.49 | ppm | fast | 28.94 | 30.49 | met on the schematic |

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
  parallel fingers joined (`layout/merge_fingers.py`): the netlist the stage's benches
  simulate. `make sim`, `make bench` and `make check` make it first.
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
