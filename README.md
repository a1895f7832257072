# Spolt

Spolt is a fully differential switched-capacitor sample-and-hold for the shared 12-bit
column-group ADC of a CMOS image sensor. Its specification: sample a 2 Vppd input at
10 MS/s onto 1 pF a side and settle to 0.025% of a 2 Vppd step within 40 ns while driving
a 2 pF next stage, in IHP SG13G2 with sg13_hv MOS, on a 3.0 to 3.6 V supply, from -40 to
85 C. What the circuit does so far is in the table of results below.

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
From `.ci/run` on a clean clone of commit c52573c (2026-12-25, 06:54 to 07:26 UTC, its
`signoff run signoff/spolt.toml`, verdict SIGNOFF OPEN), copied from its
`build/signoff/spolt/spec/table.md`; `.ci/run` on a clean clone of 62a2d0c (07:53 to 08:18
UTC) gave the same table and the same values.csv. Every figure is from the schematic (nothing is drawn
or extracted yet); "Where" names the worst corner or mismatch sample. The missed rows are on
`signoff/pending` with their reasons. 99 LSB, 100 % and 0 dBc are sentinels, not
measurements: those benches print them when the output CM is more than 5 mV off vocm at
the first record (D9), which it is at the corners (15 to 29 mV) and in most mismatch
samples (docs/notes.md); at those points the settle steps themselves are within 0.0102%.
The model rows wait for the real-number model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: worst held sample against the input sine (12-bit LSB of 2 Vppd) | at most 2 | 0.1507 | LSB | tt | 0.1507 | 0.1507 | met on the schematic |
| Main function at every corner: worst held sample against the input sine (12-bit LSB of 2 Vppd) | at most 2 | 99 | LSB | slow | 0.1507 | 99 | missed on the schematic |
| DC differential gain, hold configuration, every corner with mismatch | at least 84 | 88.498 | dB | slow sample 2 | 88.498 | 107.1 | met on the schematic |
| Hold settling error at 40 ns, share of a 2 Vppd step, every corner with mismatch | at most 0.025 | 100 | % | tt sample 1 | 0.001047 | 100 | missed on the schematic |
| Closed-loop phase margin of the differential loop in the hold configuration | at least 55 | 89.75 | deg | fast | 89.75 | 93.34 | met on the schematic |
| SFDR at 2 Vppd, coherent input at 31/64 of the sample rate, 64-sample record, transistors | at least 70 | 0 | dBc | slow | 0 | 102.4 | missed on the schematic |
| Total differential output noise at 85 C, rms: estimate from .noise in hold plus sampled kT/C | at most 180 | 183.54 | uV | fast temp=85 | 175.05 | 183.54 | missed on the schematic |
| Supply power at typical, averaged over whole clock periods | at most 8 | 4.7181 | mW | tt | 4.7181 | 4.7181 | met on the schematic |
| Model against transistors: difference of hold settling errors at 40 ns, share of the 2 Vppd step | at most 0.005 |  | % |  |  |  | not measured |
| Bias start-up: from the supply reaching 90% until the bias current is within 2% of its final value | at most 2 | 0.84015 | us | slow_cold | 0.22146 | 0.84015 | met on the schematic |
| Phase margin of the main common-mode loop (switched-capacitor CMFB) in the hold configuration | at least 45 | 85.68 | deg | slow_cold | 85.68 | 86.15 | met on the schematic |
| N-side booster common-mode gain below one, with no common-mode loop | at most 0 | -20.374 | dB | slow | -21.639 | -20.374 | met on the schematic |
| P-side booster common-mode gain below one, with no common-mode loop | at most 0 | -23.35 | dB | slow | -33.482 | -23.35 | met on the schematic |
| Differential output offset from mismatch, untrimmed (correlated double sampling removes it): sigma of 30 samples | no limit | 4.0634 | mV | tt, sigma of 30 samples | 4.0634 | 4.0634 | measured on the schematic (stretch) |
| Stretch: DC differential gain at typical | at least 95 | 96.913 | dB | tt | 96.913 | 96.913 | met on the schematic (stretch) |
| Stretch: SNDR of the model with mismatch, 1024-point record | at least 72 |  | dB |  |  |  | not measured (stretch) |
| Second review, case 2: CM loop phase margin in the sample configuration (S4 closed, S3 and S5 open), where the output load is over six times lighter | at least 45 | 85.68 | deg | slow_cold | 85.68 | 86.15 | met on the schematic |
| Second review, case 3: start-up from the forced zero-current state with the supply steady (a slow supply ramp must not be what starts the bias) | at most 2 | 0.84015 | us | slow_cold | 0.22146 | 0.84015 | met on the schematic |
| Second review, case 4: what the next stage captures at ph2's fall against the held output at the end of hold, worst of 16 records | at most 1 | 1.2802 | LSB | slow_cold | 0.2108 | 1.2802 | missed on the schematic |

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
- `make stim`: regenerates the benches' generated stimulus (`benches/gen_stim.py`).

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
- Python 3 with numpy and pytest (the measurements in `meas/` and their tests).
- GNU make.

## Layout of the repository
- `cir/`: the circuits (hand-written SPICE, one block a file).
- `benches/`: the ngspice decks, one a bench; `benches/inc/`: the next-stage replica, the
  loop-break copy of the top level, and the generated stimulus (with its generator).
- `meas/`: the measurements (sine and delay fit, FFT, settling, loop gain) and the benches'
  post scripts; `tests/`: their tests.
- `layout/`: the core's layout script (`core.py`), its picture's script (`png.py`) and the
  finger-joining of its extraction (`merge_fingers.py`).
- `signoff/`: the sign-off configurations, the locked limits' copy, and the pending list.
- `docs/`: block interfaces (`blocks.md`), the review table (`review.md`), design notes
  (`notes.md`).
