# Spolt

Spolt is a fully differential switched-capacitor sample-and-hold for the shared 12-bit
column-group ADC of a CMOS image sensor. It samples a 2 Vppd input at 10 MS/s onto 1 pF a
side and settles to 0.025% of a 2 Vppd step within 40 ns while driving a 2 pF next stage.
It is built in IHP SG13G2 with sg13_hv MOS, on a 3.0 to 3.6 V supply, from -40 to 85 C.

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
                                       cmfb_sc ── cmfb ──────┤ N sinks (30%)    │
                                       bias_casc ─ vb* ─────▶ all blocks, vcm_in, vocm
```
`spolt_core` = `ota_fc` + `boost_n` + `boost_p`; `spolt` = core + `cmfb_sc` + `bias_casc` +
`sampler`. One block a file in `cir/`; the interfaces between them are in
`docs/blocks.md`. The clock and the two non-overlapping phases come from the user (the
benches).

## Results
RESULTS_TABLE

## Use
- `make sim`: the main job, the `sh` bench at the typical corner: the whole stage samples
  and holds a sine through a 1 kohm source, and prints its figures.
- `make check`: the measurement tests (`tests/`), then `signoff run` on each configuration
  in `signoff/`. `.ci/run` installs what it uses, prints `signoff/pending`, and runs this.
- `make bench B=settle C=slow`: one bench at one corner while designing.
- `make stim`: regenerates the benches' generated stimulus (`benches/gen_stim.py`).

## Tools
- `signoff`, the project's sign-off command (installed on the machine; `signoff help`). It
  runs the benches at every corner and mismatch sample and holds each figure to the
  specification's locked limits (`signoff/spolt.limits.toml`). Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on the pending
  list, `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (sg13_hv MOS, cap_cmim, rppd,
  rhigh).
- Python 3 with numpy and pytest (the measurements in `meas/` and their tests).
- GNU make.

## Layout of the repository
- `cir/`: the circuits (hand-written SPICE, one block a file).
- `benches/`: the ngspice decks, one a bench; `benches/inc/`: the next-stage replica, the
  loop-break copy of the top level, and the generated stimulus (with its generator).
- `meas/`: the measurements (sine and delay fit, FFT, settling, loop gain) and the benches'
  post scripts; `tests/`: their tests.
- `signoff/`: the sign-off configuration, the locked limits' copy, and the pending list.
- `docs/`: block interfaces (`blocks.md`), the review table (`review.md`), design notes
  (`notes.md`).
