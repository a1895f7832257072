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
From `.ci/run` on a clean clone of commit a907e3a (2026-12-25, 16:53:46 to 17:20:53 UTC, an
otherwise idle machine, 8 cores; exit 0), copied from its
`build/signoff/spolt/spec/table.md`. Both configurations signed off: `signoff run
signoff/spolt.toml` and `signoff run signoff/core.toml` each ended SIGNOFF PASS. View: the
core (`spolt_core`) is the drawn one, Magic's capacitance-only extraction with its fingers
joined (`make extract`); the other leaves (bias_casc, sampler, cmfb_sc) are schematics,
which is why signoff writes "on the schematic". The rows whose text begins "Model" and the
SNDR stretch row are figures of the real-number model (`model/spolt.sv`) with the
parameters fitted in the same run; model_agreement compares it with the transistors.
"Where" names the worst corner or mismatch sample. The core's own run: DRC clean, LVS
match, capacitance-only extraction (23318 um2), its DC gain row (90.30 dB worst) and both
planted faults caught. The planted circuit faults of spolt.toml are caught too
(boost_n_loads_swapped by booster_n_latch; boost_n_ref_five_fingers by model_gain_error,
and in core.toml by core_dc_gain). What is not met stands in `signoff/pending` as the
project's own rows: at corners the locked file does not hold (`make headroom`,
docs/review.md "Recorded runs"), the DC gain is 82.99 dB at sf, 3.0 V, 85 C and the bias
current 28.4 uA at ss, 3.6 V, 85 C with passives bcs; boost_n's input margin is 67 mV at
slow against the plan's 100 mV; and the model's agreement at slow_cold, 30.3 uV, is 0.3 uV
over the plan's 30 uV budget (the row's 100 uV is met).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: worst held sample against the input sine (12-bit LSB of 2 Vppd) | at most 2 | 0.1061 | LSB | tt | 0.1061 | 0.1061 | met on the schematic |
| Main function at every corner: worst held sample against the input sine (12-bit LSB of 2 Vppd) | at most 2 | 0.2585 | LSB | slow | 0.0908 | 0.2585 | met on the schematic |
| DC differential gain, hold configuration, every corner with mismatch | at least 84 | 87.613 | dB | slow sample 4 | 87.613 | 116.05 | met on the schematic |
| Hold settling error at 40 ns, share of a 2 Vppd step, every corner with mismatch | at most 0.025 | 0.009125 | % | slow sample 1 | 1.5e-05 | 0.009125 | met on the schematic |
| Closed-loop phase margin of the differential loop in the hold configuration | at least 55 | 90.67 | deg | fast | 90.67 | 93.15 | met on the schematic |
| SFDR at 2 Vppd, coherent input at 31/64 of the sample rate, 64-sample record, transistors | at least 70 | 95.378 | dBc | slow | 95.378 | 106.29 | met on the schematic |
| Total differential output noise at 85 C, rms: estimate from .noise in hold plus sampled kT/C | at most 180 | 168.6 | uV | fast temp=85 | 156.41 | 168.6 | met on the schematic |
| Supply power at typical, averaged over whole clock periods | at most 8 | 6.6441 | mW | tt | 6.6441 | 6.6441 | met on the schematic |
| Model against transistors: difference of hold settling errors at 40 ns, share of the 2 Vppd step | at most 0.005 | 0.001514 | % | slow_cold | 0.0001 | 0.001514 | met on the schematic |
| Bias start-up: from the supply reaching 90% until the bias current is within 2% of its final value | at most 2 | 0.82474 | us | slow_cold | 0.21341 | 0.82474 | met on the schematic |
| Phase margin of the main common-mode loop (switched-capacitor CMFB) in the hold configuration | at least 45 | 82.89 | deg | slow | 82.89 | 85.51 | met on the schematic |
| N-side booster common-mode gain below one, with no common-mode loop | at most 0 | -19.046 | dB | slow | -21.46 | -19.046 | met on the schematic |
| P-side booster common-mode gain below one, with no common-mode loop | at most 0 | -16.544 | dB | slow | -31.976 | -16.544 | met on the schematic |
| Differential output offset from mismatch, untrimmed (correlated double sampling removes it): sigma of 30 samples | no limit | 3.0484 | mV | tt, sigma of 30 samples | 3.0484 | 3.0484 | measured on the schematic (stretch) |
| Stretch: DC differential gain at typical | at least 95 | 98.399 | dB | tt | 98.399 | 98.399 | met on the schematic (stretch) |
| Stretch: SNDR of the model with mismatch, 1024-point record | at least 72 | 73.715 | dB | tt sample 2 | 73.715 | 74.207 | met on the schematic (stretch) |
| D9: output CM against vocm at the first record of the sh bench | at most 5 | 0.1906 | mV | fast | 0.0328 | 0.1906 | met on the schematic |
| D9: output CM against vocm at the first record of the settle bench, every corner with the settling row's mismatch samples | at most 5 | 3.2271 | mV | slow sample 1 | 0.0301 | 3.2271 | met on the schematic |
| D9: output CM against vocm at the first record of the sfdr bench | at most 5 | 0.4695 | mV | slow_cold | 0.0082 | 0.4695 | met on the schematic |
| D6: boost_n returns from a kick with a 3 sigma load skew (1 = no latch) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| D6: boost_p returns from a kick with a 3 sigma load skew (1 = no latch) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Second review, case 2: CM loop phase margin in the sample configuration (S4 closed, S3 and S5 open), where the output load is over six times lighter | at least 45 | 84.99 | deg | slow_cold | 84.99 | 85.51 | met on the schematic |
| Second review, case 3: start-up from the forced zero-current state with the supply steady (a slow supply ramp must not be what starts the bias) | at most 2 | 0.82474 | us | slow_cold | 0.21341 | 0.82474 | met on the schematic |
| Second review, case 4: what the next stage captures at ph2's fall against the held output at the end of hold, worst of 16 records | at most 1 | 0.3074 | LSB | fast | 0.1363 | 0.3074 | met on the schematic |
| Whole-stage power-up: from the supply reaching 90% until a held sample is within 1 LSB of its final value and the output CM within 5 mV of vocm | at most 2 | 1.1979 | us | slow | 0.7979 | 1.1979 | met on the schematic |
| Model: static gain error of the fitted transfer (finite loop gain and other static gain errors), within what 84 dB of DC gain allows at beta 0.79 | at most 80 | 48.06 | ppm | slow | 24.67 | 48.06 | met on the schematic |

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
