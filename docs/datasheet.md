# Spolt: 10 MS/s fully differential sample-and-hold, IHP SG13G2 (datasheet)

Spolt is a fully differential switched-capacitor sample-and-hold for the shared 12-bit
column-group ADC of a CMOS image sensor, in IHP SG13G2 with the 3.3 V `sg13_hv` MOS. It
samples a 2 Vppd input at 10 MS/s onto 1 pF a side and settles to 0.025% of a 2 Vppd step
within 40 ns while it drives a 2 pF next stage a side. It is transistor-level IP: the
circuits are hand-written SPICE in `cir/`, the core amplifier is drawn (`layout/core.py`),
and a real-number SystemVerilog model (`model/spolt.sv`) stands in for it in system
benches.

Every figure below names its run and its view: "extracted core" means the core amplifier
(`spolt_core`: main OTA and both boosters) is Magic's capacitance-only extraction of its
layout with the other blocks (bias, sampling network, CMFB) as schematics; "model" means
the real-number model with the parameters fitted at that corner. The tables and curves come
from `.ci/run` on a clean clone of commit 2873786 (2026-12-26, 07:42:08 to 08:05:53 UTC; its
`signoff run signoff/core.toml` ended SIGNOFF PASS and its `signoff run signoff/spolt.toml`
SIGNOFF OPEN: every locked row met, one project row, the DC gain at +-1 V output, missed in
two of 40 runs and listed in "Not met"), called "the CI run" below; the clean-clone run of
b09d080 (the same code with the gain bench's check for failed analyses, 08:56:37 to
09:19:34 UTC) gave the same table row for row. The `make gain-curve`
curve comes from its own run of the same commit, named on it.

## Features
- Flip-around sampling: one capacitor a side both samples and feeds back, so the hold
  configuration's feedback factor is high (0.79 to 0.83 with the OTA's input capacitance)
  and the closed-loop gain is one by construction.
- Folded-cascode OTA, gain-boosted on both cascodes by differential-only boosters: modified
  Lu-Wu stages with cross-coupled loads, whose common-mode gain is below one with no
  common-mode loop of their own, so that no booster CMFB loads the high-impedance nodes.
- Switched-capacitor CMFB of the main output with its reference from a replica of one half
  of the OTA (the output CM is off vocm only by the replica's mismatch).
- Bootstrapped input switches (constant on-resistance over the signal range). S1's
  bootstrap puts more than vdd across the gate oxide, and from drain to source, of some of
  its devices, and at each ph1 start it drives internal nodes (the boost capacitor's bottom
  plate, and the gate of the PMOS that joins its top plate to S1's gate) below vss, which
  forward-biases their n+ junctions to the substrate; in the first periods after the supply
  comes up, S1 and S3 see more than vdd too. No requirement sets a rating, and the stage's
  device voltages are not checked against one.
- Cascode bias from a constant-gm cell with start-up; every bias reference is one unit
  finger of the devices it biases.
- No logic: the user's clock supplies both phases. There is therefore no digital flow: the
  kit's OpenROAD flow has nothing to synthesise, place or route, and no logic bench or
  logic fault applies.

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
`spolt` (cir/spolt.sp) = `spolt_core` (drawn: `ota_fc` + `boost_n` + `boost_p`) + `cmfb_sc` +
`bias_casc` + `sampler`. The interfaces between the blocks are in docs/blocks.md.

## Pins
The subcircuit `spolt vdd vss inp inn outp outn ph1 ph2`.

| Pin | Direction | Level | Connects to |
|---|---|---|---|
| `vdd` | supply | 3.0 to 3.6 V | the analog supply; the stage draws about 1.74 mA at tt (power below) |
| `vss` | supply | 0 V | analog ground and substrate |
| `inp`, `inn` | analog input | vdd/2 -+ 0.5 V a side (2 Vppd differential), common mode vdd/2 | the column buffer's outputs, 1 kohm a side (the source impedance of the specification and of every bench; others are not characterised); sampled on Cs in ph1 through the bootstrapped S1; at each ph1 start the pin takes a charge kick as S1's boost capacitor joins it (the benches' figures include it, through 1 kohm) |
| `outp`, `outn` | analog output | vdd/2 -+ 0.5 V a side in hold, common mode vocm = vdd/2 (made inside); shorted to each other in ph1 | the next stage's sampling capacitor, 2 pF a side through its own switch; the held value is within 0.025% of a 2 Vppd step 40 ns after ph2 rises, and the next stage must capture it at ph2's fall, before S3 opens (Load, under "Operating conditions") |
| `ph1` | digital input | 0 / vdd | sample phase: high 47 ns of the 100 ns period |
| `ph2` | digital input | 0 / vdd | hold phase: high 47 ns, not overlapping ph1, 3 ns gaps |

The bias, vocm (vdd/2) and the top-plate reference vcm_in (vdd/3) are made inside; there
is no bias or reference pin.

## Operating conditions
| Condition | Range | Notes |
|---|---|---|
| Supply vdd | 3.0 to 3.6 V | corners at 3.0 V (slow, slow_cold) and 3.6 V (fast) |
| Temperature | -40 to 85 C | |
| Process | tt, ss, ff with resistors, capacitors and HBTs at their typical, wcs and bcs corners | the locked corners: tt (3.3 V, 27 C), slow (ss, 3.0 V, 85 C, wcs), fast (ff, 3.6 V, -40 C, bcs), slow_cold (ss, 3.0 V, -40 C, wcs) |
| Sample rate | 10 MS/s | 100 ns period |
| Phases | ph1 1 to 48 ns, ph2 51 to 98 ns of each period; 3 ns non-overlap; 0.2 ns edges through 100 ohm (as the benches drive them) | ph1 must not overlap ph2; the benches start with the supply up in a first ph2 (the stage in its hold state, its bootstrap capacitors charged), and read their figures only when, after 6 warm-up periods (`WARM`, benches/gen_stim.py), the top plates' common mode is within 10 mV of vcm_in's DC value and the output CM within 5 mV of vocm (docs/benches.md, "Warm-up check") |
| Source impedance | 1 kohm a side | the sampling time constant is about 1 ns against 47 ns of ph1 |
| Load | 2 pF a side, sampled on its bottom plate at ph2's fall (the benches' replica, benches/inc/nextstage.sp: the bottom plate's NMOS switch to vss opens at the fall, and S5, the bootstrapped NMOS from the output to the capacitor, after it) | reset to any level in ph1; a load reset to the opposite full scale is the worst 2 Vppd step. The output holds the sample only until S3 opens, 0.5 ns after ph2's fall at the earliest (S3's gates pass midswing 0.51 to 0.95 ns after the fall at fast and slow; the replica's bottom-plate switch opens 0.13 to 0.22 ns after it: the sampler's dev deck with the replica, schematic, figures kept in cir/sampler.sp). The next stage's bottom-plate switch must be off before S3 opens, which leaves its own clock buffers and skew about 0.3 ns beyond the replica's timing; a switch that opens after S3 takes the output as it leaves the hold, not the held sample |

## Figures
Every row of the specification and of the project, copied from the CI run's
`build/signoff/spolt/spec/table.md`, with the view each figure comes from. signoff writes
"on the schematic" for every row because the bias, sampling and CMFB blocks are schematics
beside the extracted core. "Where" is the worst corner or mismatch sample; the corners are
those of "Operating conditions".

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| Main function at typical: worst held sample against the input sine (12-bit LSB of 2 Vppd) | at most 2 | 0.1132 | LSB | tt | 0.1132 | 0.1132 | met on the schematic | extracted core, other blocks schematic |
| Main function at every corner: worst held sample against the input sine (12-bit LSB of 2 Vppd) | at most 2 | 0.1657 | LSB | slow | 0.1031 | 0.1657 | met on the schematic | extracted core, other blocks schematic |
| DC differential gain, hold configuration, every corner with mismatch | at least 84 | 94.489 | dB | slow sample 9 | 94.489 | 98.006 | met on the schematic | extracted core, other blocks schematic |
| Hold settling error at 40 ns, share of a 2 Vppd step, every corner with mismatch | at most 0.025 | 0.008765 | % | slow sample 5 | 2.2e-05 | 0.008765 | met on the schematic | extracted core, other blocks schematic |
| Closed-loop phase margin of the differential loop in the hold configuration | at least 55 | 91.13 | deg | fast | 91.13 | 93.56 | met on the schematic | extracted core, other blocks schematic |
| SFDR at 2 Vppd, coherent input at 31/64 of the sample rate, 64-sample record, transistors | at least 70 | 102.09 | dBc | slow | 102.09 | 109.85 | met on the schematic | extracted core, other blocks schematic |
| Total differential output noise at 85 C, rms: estimate from .noise in hold plus sampled kT/C | at most 180 | 166.21 | uV | fast temp=85 | 154.37 | 166.21 | met on the schematic | extracted core, other blocks schematic |
| Supply power at typical, averaged over whole clock periods | at most 8 | 5.8255 | mW | tt | 5.8255 | 5.8255 | met on the schematic | extracted core, other blocks schematic |
| Model against transistors: difference of hold settling errors at 40 ns, share of the 2 Vppd step | at most 0.005 | 0.002242 | % | slow | 7.4e-05 | 0.002242 | met on the schematic | model against the extracted core |
| Bias start-up: from the supply reaching 90% until the bias current is within 2% of its final value | at most 2 | 0.82428 | us | slow_cold | 0.21331 | 0.82428 | met on the schematic | bias block schematic |
| Phase margin of the main common-mode loop (switched-capacitor CMFB) in the hold configuration | at least 45 | 83.11 | deg | slow | 83.11 | 85.98 | met on the schematic | extracted core, other blocks schematic |
| N-side booster common-mode gain below one, with no common-mode loop | at most 0 | -15.211 | dB | slow | -16.478 | -15.211 | met on the schematic | boosters' schematics with bench copies of their branches and the extracted wiring |
| P-side booster common-mode gain below one, with no common-mode loop | at most 0 | -22.36 | dB | slow | -29.509 | -22.36 | met on the schematic | boosters' schematics with bench copies of their branches and the extracted wiring |
| Differential output offset from mismatch, untrimmed (correlated double sampling removes it): sigma of 30 samples | no limit | 3.8344 | mV | tt, sigma of 30 samples | 3.8344 | 3.8344 | measured on the schematic (stretch) | extracted core, other blocks schematic |
| Stretch: DC differential gain at typical | at least 95 | 96.905 | dB | tt | 96.905 | 96.905 | met on the schematic (stretch) | extracted core, other blocks schematic |
| Stretch: SNDR of the model with mismatch, 1024-point record | at least 72 | 73.715 | dB | tt sample 2 | 73.715 | 74.211 | met on the schematic (stretch) | model |
| D9: output CM against vocm at the first record of the sh bench | at most 5 | 0.3896 | mV | slow | 0.0238 | 0.3896 | met on the schematic | extracted core, other blocks schematic |
| D9: output CM against vocm at the first record of the settle bench, every corner with the settling row's mismatch samples | at most 5 | 4.2193 | mV | slow sample 1 | 0.1997 | 4.2193 | met on the schematic | extracted core, other blocks schematic |
| D9: output CM against vocm at the first record of the sfdr bench | at most 5 | 0.4311 | mV | slow | 0.2104 | 0.4311 | met on the schematic | extracted core, other blocks schematic |
| H3: output CM against vocm at the end of the warm-up (offset bench), sigma of 30 mismatch samples | at most 1.2 | 1.9633 | mV | tt, sigma of 30 samples | 1.9633 | 1.9633 | missed on the schematic (stretch) | extracted core, other blocks schematic |
| H3: output CM against vocm at the end of the warm-up (offset bench), every one of 30 mismatch samples | at least -3.5, at most 3.5 | -4.7805 | mV | tt sample 7 | -4.7805 | 4.217 | missed on the schematic (stretch) | extracted core, other blocks schematic |
| D6: boost_n returns from a kick with a 3 sigma load skew (1 = no latch) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | boosters' schematics with bench copies of their branches and the extracted wiring |
| D6: boost_p returns from a kick with a 3 sigma load skew (1 = no latch) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | boosters' schematics with bench copies of their branches and the extracted wiring |
| F1, D7: boost_n's input pair, least V_DS - V_DSsat at the operating point and at the ends of a +-1 V differential swing | at least 100 | 455.63 | mV | slow sample 7 | 455.63 | 709.23 | met on the schematic | boosters' schematics with bench copies of their branches and the extracted wiring |
| F1, G1: boost_n's tail, least V_DS - V_DSsat at the operating point and at the ends of a +-1 V differential swing | at least 100 | 271.44 | mV | slow sample 2 | 271.44 | 1188.8 | met on the schematic | boosters' schematics with bench copies of their branches and the extracted wiring |
| D5: boost_n's differential gain at 1 kHz with its branch copies, worst of 10 mismatch samples | at least 30 | 31.545 | dB | fast sample 5 | 31.545 | 33.253 | met on the schematic | boosters' schematics with bench copies of their branches and the extracted wiring |
| D5: boost_p's differential gain at 1 kHz with its branch copies, worst of 10 mismatch samples | at least 30 | 33.592 | dB | slow sample 4 | 33.592 | 34.198 | met on the schematic | boosters' schematics with bench copies of their branches and the extracted wiring |
| F4: DC differential gain at +1 V and -1 V differential output (the worse), hold configuration, every corner with mismatch | at least 84 | 68.504 | dB | slow_cold sample 9 | 68.504 | 96.4 | missed on the schematic | extracted core, other blocks schematic |
| F3, D4: boost_n's local-loop unity crossing over the main differential loop's, same run | at least 1.5 | 1.743 |  | slow | 1.743 | 1.969 | met on the schematic | boosters' schematics with bench copies of their branches and the extracted wiring |
| F3, D4: boost_p's local-loop unity crossing over the main differential loop's, same run | at least 1.5 | 1.773 |  | slow | 1.773 | 1.945 | met on the schematic | boosters' schematics with bench copies of their branches and the extracted wiring |
| D4: boost_n's local-loop phase margin with the drawn wiring | at least 60 | 64.94 | deg | slow_cold | 64.94 | 65.7 | met on the schematic | boosters' schematics with bench copies of their branches and the extracted wiring |
| D4: boost_p's local-loop phase margin with the drawn wiring | at least 60 | 69.71 | deg | fast | 69.71 | 71.15 | met on the schematic | boosters' schematics with bench copies of their branches and the extracted wiring |
| Second review, case 2: CM loop phase margin in the sample configuration (S4 closed, S3 and S5 open), where the output load is over six times lighter | at least 45 | 85.95 | deg | slow_cold | 85.95 | 86.4 | met on the schematic | extracted core, other blocks schematic |
| Second review, case 3: start-up from the forced zero-current state with the supply steady (a slow supply ramp must not be what starts the bias) | at most 2 | 0.82428 | us | slow_cold | 0.21331 | 0.82428 | met on the schematic | bias block schematic |
| Second review, case 4: what the next stage captures at ph2's fall against the held output at the end of hold, worst of 16 records | at most 1 | 0.2983 | LSB | fast | 0.1314 | 0.2983 | met on the schematic | extracted core, other blocks schematic |
| Whole-stage power-up: from the supply reaching 90% until a held sample is within 1 LSB of its final value and the output CM within 5 mV of vocm | at most 2 | 1.0979 | us | slow | 0.4979 | 1.0979 | met on the schematic | extracted core, other blocks schematic |
| Model: static gain error of the fitted transfer (finite loop gain and other static gain errors), within what 84 dB of DC gain allows at beta 0.79 | at most 80 | 29.94 | ppm | slow | 25.6 | 29.94 | met on the schematic | model |

The drawn core alone (signoff/core.toml, the CI run): DRC clean, LVS match, 77.2 x 356.8 um
(27531 um2), capacitance-only extraction with the signal-net n-wells' junctions added
(`make extract`, layout/wells.py); open-loop DC gain with the bias block 95.35 dB (slow) to
97.85 dB against 84 dB; the two nets of each differential pair within 1.873% of each
other's capacitance (wiring, junctions and wells), no device shorted on a signal net.

Main figures at a glance (CI run): hold settling error at 40 ns 0.008765% of a 2 Vppd step
at worst (slow, mismatch sample 5) against 0.025%; DC gain 94.49 dB at worst at zero output
(slow sample 9, with mismatch) and, at +-1 V differential output, 89.60 dB or more in 38 of
40 runs but 76.28 dB (slow sample 8) and 68.50 dB (slow_cold sample 9), both at +1 V,
against 84 dB (see "Not met"); SFDR 102.1 dBc at worst (slow, 64 points at 31/64 fs); output
noise 166.2 uV rms at worst (fast corner at 85 C, an estimate, below); supply power 5.83 mW
at tt (1.77 mA from 3.3 V); power-up 1.10 us at worst; untrimmed output offset sigma 3.83 mV
(30 mismatch samples at tt); output CM against vocm at the end of the warm-up, sigma 1.96 mV
and -4.78 to +4.22 mV over the same 30 samples.

## Curves
Drawn by `docs/plots.py` from the folders of the CI run (the `make sfdr1024` curve from its
own run, named on it); each names its run, corners and view.

Hold settling of the two 2 Vppd steps at the corner where the transistors' error at 40 ns
is worst (slow), transistors (extracted core) and model, against the 0.025% band:

![Settling of the 2 Vppd steps](settle_steps.png)

Spectra of held samples: the transistors' 64-point record of the `sfdr` bench at the
corner with the lowest SFDR (slow), and the model's 1024-point record at tt with its noise.
The transistors' own 1024-point record (`make sfdr1024`, the design before this revision:
SFDR 108.4 dBc, THD -108.1 dB at tt) is in docs/review.md, "Recorded runs"; it was not
recorded again:

![Spectra](spectrum.png)

DC gain against the differential output level in the hold configuration at tt and slow
(`make gain-curve`: the gain bench's operating point moved from -1 V to +1 V by its
fixture's trim and the gain solved from three drives, commit 2873786, extracted core, no
mismatch): 96.9 dB at zero output and 95.8 dB at +-1 V at tt, 95.3 and 91.6 dB at slow; with
mismatch the CI run's worst at +-1 V is 68.50 dB (slow_cold sample 9, +1 V), against the 84
dB of the project's row dc_gain_swing (see "Not met"):

![DC gain against output level](gain_swing.png)

Loop gains of the differential loop and of the CMFB loop (hold and sample configurations)
at the four corners, from the `loop` bench (Middlebrook's double injection):

![Loop gains](loops.png)

Whole-stage power-up (bias start-up and CMFB wake-up together) through a 1 us supply ramp
with the clocks running, at the four corners (`powerup` bench):

![Power-up](powerup.png)

The noise figure in the table is an estimate: ngspice has no periodic noise analysis and
its devices are silent in a transient, so the `noise` bench adds the hold phase's .noise
(integrated to 10 GHz, at 85 C) to the sampled kT/C of Cs with the feedback factor and Cs
measured in its deck.

## The real-number model
`model/spolt.sv` (module `spolt_model`, Icarus `iverilog -g2012`) behaves as the stage does
at one corner and mismatch sample, with the parameters that the `model` bench fits there
(each run folder's `model_params.txt`): sampling through the source and switch resistance
onto Cs with seeded kT/C noise (times a fixed excess of 1.6 for the hold-phase noise), the
static transfer as a cubic (offset, gain error, even and odd order), the hold step as a
kick from the load's charge, a slew, then the dominant closed-loop pole and the booster
doublet. Its equations and parameters are in model/README.md; the bench that fits it is
model/bench.py (docs/benches.md, `model`). What it leaves out: the output common mode, the
supply, and any ringing at the end of the slew (where the transistors ring, as at the fast
corner, the model is timed by the data and skips the ring).

## Layout
The core amplifier (`spolt_core`: main OTA and both boosters) is drawn by one KLayout
script from the kit's PCells (`make layout`). The main input pair is common-centroid and
interdigitated, its row ending on its common source with dummies on that net (and a dummy
pair at the centre); the vbn and cmfb sinks are interdigitated island by island and
balanced about one centre; the P sources and both cascode pairs are interdigitated; each
booster's Lu-Wu loads are a cross-quad (each side's diode and cross device diagonal
neighbours, both sides about one centre); each booster's input pair (two fingers a side)
is drawn a a b b, one drain strip each, for equal junctions on its two outputs rather than
a common centroid (its offset only moves the fold or source node that the main loop
corrects). boost_n's level-shift
followers (two unit fingers of 10 uA each) sit side by side in n-wells of their own at
their sources, each drawn tight to its devices (139 um2), its pair in an n-well at its
tail; the input pair's n-well sits at its tail. Magic's extraction rules for the kit hold no
well-to-substrate capacitance, so `make extract` adds each such well's junction to the
extracted netlist from the drawn GDS (`layout/wells.py`: area and perimeter at the kit's
n-well-to-substrate coefficients, at the node's lowest bias over the corners; 26.0 fF on
each of boost_n's follower outputs lsp and lsn, 25.7 fF on its tail, 58.6 fF on the input
pair's tail). Each booster sits beside the cascodes it drives. Guard rings around every
block. The extracted netlist is checked for what LVS does not see (`layout/netcheck.py`:
the two nets of each differential pair of the drawn core within 5% of each other's
capacitance, well junctions included: the fold and source nodes, the cascode gates, both
boosters' follower outputs lsp/lsn, the outputs, and the OTA's inputs inp/inn, which are
the top plates' share inside the core; the top plates' share in the sampler, not drawn, is
not checked; and no device shorted on a signal net). The other blocks are schematics (their
wiring is estimated in cir/spolt.sp).

![Layout of spolt_core](layout_core.png)

## Not met
What stands in `signoff/pending` (none of it is a row of the locked specification: every
locked row is met in the CI run):
- The DC gain at +-1 V differential output (the project's row dc_gain_swing, 84 dB): 68.50 dB
  at slow_cold (ss, 3.0 V, -40 C) mismatch sample 9 and 76.28 dB at slow (ss, 3.0 V, 85 C)
  sample 8, both at +1 V, where the low output side is near 1.02 V; the other 38 runs 89.60 dB
  or more. Dev copies of the first draw read 95.04 dB at +0.95 V: the gain falls off the
  swing's low end at cold in that draw. No attempt at the circuit yet.
- The output CM against vocm at three sigma (design review, H3; stretch rows cm_offset_sigma
  and cm_offset): sigma 1.96 mV against 1.2 mV, and -4.78 mV in the worst of 30 draws against
  3.5 mV; the vbcm replica's mismatch leads; three attempts at its current in docs/notes.md.
- Power: 5.83 mW at tt against the plan's budget of 5.5 mW (aim 5 mW); attempts in
  docs/notes.md.
- CI time: 156.2 run-minutes summed in the clean-clone run here against the plan's 200 on a
  machine half as fast, where it would be about 310 (docs/review.md, "The CI run").
- The model's agreement with the transistors at slow is 44.8 uV (0.002242% of the step),
  within the row's 100 uV but over the plan's 30 uV error budget.
- At +-1 V differential output at sf and fs, 3.0 V, 85 C (corners outside the locked ones)
  the N and P cascodes are 21 and 34 mV out of triode against the plan's 50 mV (`make
  margins`); `make headroom`'s gain there was last read with the bench before the gain was
  solved from three drives.
- At ss, 3.6 V, 85 C with resistors and capacitors at bcs (outside the locked corners), the
  bias current ends at 28.4 uA, outside 20 uA +-30%, so the start-up figure reads its
  sentinel (`make headroom`); two attempts and an analysis in docs/notes.md.
- Well junctions: the kit's extraction rules hold no well-to-substrate capacitance
  (`tool:` row); `make extract` adds the signal-net wells' junctions itself.

Known limits of the model (model/README.md): no output common mode, no supply; its
distortion is the static cubic of held DC levels, while near Nyquist the transistors
distort more (1024 points at 497/1024 fs at tt: THD -108.1 dB for the transistors against
-124.0 dB for the model with its noise off; both far below the noise, docs/review.md
"Recorded runs"); at the fast corner, where the transistors' slew ends in a ring, the
model is timed by the data and skips the ring.
