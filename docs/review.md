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
| D7 | booster inputs leave saturation at sf/fs | `make headroom` (benches/extra/headroom.toml) | recorded run, 2026-12-25 (section "Recorded runs: headroom and long start-up"): boost_n input margin 80.2 mV at sf, 3.0 V, 85 C, under 100 mV (its diff gain 27.2 dB; whole OTA 90.5 dB); 211 to 537 mV in the other nine cases; boost_p 489 to 990 mV; no latch in any case. The locked corners' margins are in D1 |
| D8 | worst headroom at ss/85 C with resistors bcs | `make headroom` (benches/extra/headroom.toml); core device margins from a dev copy of `gain` | recorded run, 2026-12-25 (section "Recorded runs: headroom and long start-up"): at ss, 3.6 V, 85 C, passives bcs, gain 95.5 dB, PM 91.9 / 86.4 deg, booster margins 227 / 693 mV, but startup_us prints 99: ibmon 28.4 uA, outside 20 uA +-30%. Core sink and source margins at zero output (dev copy): 331 / 299 mV there; least 192.6 / 160.6 mV at ff, 3.0 V, -40 C, passives wcs: every ota_fc device 150 mV or more from V_DSsat at zero output in the ten cases |
| D9 | CM error at the first record | `sh`, `settle`, `sfdr` print `cm_err_mv` after 15 warm-up periods and print their figure as a sentinel above 5 mV | signoff sim, tt: 3.6 mV (sh), 3.5 mV (settle), 3.7 mV (sfdr). First cut read 27 mV; Cr raised to 0.3 pF and vocm's divider to 25 kohm (docs/notes.md). The remaining 3 mV is the core's cmfb offset from vbcm. CI run: 15, 26, 29 mV at slow, fast, slow_cold and 0.5 to 62 mV over the settle samples: a static offset of the plain SC CMFB (docs/notes.md); the rows it sentinels are on `signoff/pending` |
| D10 | slew too slow for a true 2 Vppd step | `settle` (waveform read) | signoff sim, tt: after the charge-sharing kick the output moves from -0.35 V to +0.89 V differential between 52 and 65 ns; within 0.01% of the final value 32 ns after ph2 rises |
| D11 | start-up figure passes a dead bias | `startup`: 99 unless ibmon is within 30% of 20 uA and the start-up leg is below 1 uA; plus the forced zero-current run (case R3) | signoff sim, tt: 0.358 us, ibmon 20.1 uA, leg 0.25 uA. `make startup-long`, recorded run 2026-12-25 (section "Recorded runs: headroom and long start-up"): the 1 ms ramp and dips to 1.0, 0.5 and 0 V start the bias at all four locked corners, within 2% before the supply is back at 90%, leg 0.11 to 0.40 uA; at 1.0 V the cell keeps 2.8 to 5.3 uA, so only the deeper dips restart it from off. CI run: startup_us 0.22 to 0.84 us (worst slow_cold), the worse of the ramp and forced runs |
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

## Recorded runs: headroom and long start-up
Recorded make targets outside CI (`make check` does not run them; their configurations are
in `benches/extra/`, not in `signoff/`). Each runs one `signoff sim` a case on 2 cores with
`--samples 0` (no mismatch) and writes a summary: every row's value and signoff's status
for that case, then everything each bench printed. A figure that misses its limit is
recorded there; the target fails only when a run could not be made. All figures below are
from the schematic (nothing is drawn yet), on the circuits of commit 9c3e166.

### `make headroom` (D7, D8), 2026-12-25
`make headroom` ran `signoff sim benches/extra/headroom.toml boost startup gain loop
--corner CASE -j 2 --samples 0 --out build/headroom/CASE` for each of 10 cases, and wrote
build/headroom/summary.md; 10:41 to 11:05 UTC, 24.0 min wall, exit 0 (110 row values, 2
missed, no run that could not be made). An earlier run of the same target on the same
circuits (10:11 to 10:34 UTC, 23.0 min) gave the same 110 values. The cases are corners of
that configuration, not of the locked file: sf and fs (slow NMOS / fast PMOS and the
reverse) at 3.0 and 3.6 V and at -40 and 85 C with the passives typical; ss at 3.6 V, 85 C
with resistors and capacitors bcs; ff at 3.0 V, -40 C with resistors and capacitors wcs.
Its rows take the locked rows' limits (dc_gain 84 dB, phase margins 55 and 45 deg, start-up
2 us, booster CM gains 0 dB) and the plan's budgets that `boost` prints (input
V_DS - V_DSsat at least 100 mV; kick-and-release returns, `n/p_kick_ok` = 1), plus the gain
bench's own 10 mV operating-point check.

| Case | N / P input margin (mV) | N / P diff gain (dB) | N / P CM gain (dB) | startup_us (ibmon uA) | dc_gain_db (op_diff mV) | pm / cm_pm (deg) |
|---|---|---|---|---|---|---|
| sf 3.0 V -40 C | 259.5 / 831.7 | 33.3 / 33.1 | -21.1 / -31.6 | 0.637 (17.5) | 97.07 (0.015) | 91.2 / 85.8 |
| sf 3.0 V 85 C | **80.2** / 648.6 | 27.2 / 32.9 | -19.6 / -22.1 | 0.474 (23.5) | 90.50 (0.006) | 92.5 / 86.2 |
| sf 3.6 V -40 C | 405.0 / 990.4 | 33.6 / 33.1 | -21.4 / -33.9 | 0.309 (17.7) | 97.68 (0.027) | 90.5 / 85.7 |
| sf 3.6 V 85 C | 230.7 / 814.0 | 32.6 / 33.2 | -20.9 / -32.3 | 0 (23.6) | 96.24 (0.031) | 91.8 / 86.2 |
| fs 3.0 V -40 C | 386.4 / 673.4 | 33.3 / 32.9 | -21.4 / -32.3 | 0.522 (17.0) | 97.09 (0.007) | 91.0 / 85.7 |
| fs 3.0 V 85 C | 211.4 / 489.3 | 32.0 / 32.5 | -20.9 / -26.6 | 0.420 (22.8) | 94.87 (0.0003) | 92.3 / 86.2 |
| fs 3.6 V -40 C | 536.5 / 826.2 | 33.4 / 33.0 | -21.6 / -33.4 | 0.310 (17.2) | 97.42 (0.005) | 90.3 / 85.7 |
| fs 3.6 V 85 C | 366.6 / 650.4 | 33.3 / 32.9 | -21.3 / -32.7 | 0.245 (23.0) | 96.84 (0.007) | 91.6 / 86.2 |
| ss 3.6 V 85 C, R C bcs | 227.2 / 693.2 | 32.1 / 33.0 | -20.7 / -29.5 | **99** (28.4) | 95.52 (0.015) | 91.9 / 86.4 |
| ff 3.0 V -40 C, R C wcs | 366.7 / 756.2 | 33.5 / 32.9 | -21.6 / -33.5 | 0.451 (14.5) | 97.45 (0.004) | 90.8 / 85.6 |

n_kick_ok = p_kick_ok = 1 in every case. The start-up leg is 0.12 to 0.40 uA at the end in
every case. Missed (bold; the 27.2 dB booster gain is a budget of the plan, not a row here):
- **sf, 3.0 V, 85 C: boost_n input margin 80.2 mV against 100 mV (D7 holds there).** The
  fold node of the booster's branch copy sits at 0.655 V (0.48 V at -40 C), and the
  booster's differential gain falls to 27.2 dB, under the plan's 30 dB budget (which is set
  for the worst of 10 mismatch samples; this is the nominal device). The whole amplifier
  still reads 90.5 dB (row 84 dB), the lowest of the ten cases. At 3.6 V the same process
  and temperature leave 230.7 mV, so it is the low supply with slow NMOS and fast PMOS,
  hot, that takes the PMOS inputs of boost_n (in an n-well at vdd) out of their margin.
  Not fixed (the circuits are outside this work); a candidate is a lower fn at 85 C or a
  lower input V_GS.
- **ss, 3.6 V, 85 C, passives bcs: startup_us is the sentinel 99.** The cell starts (the
  forced zero-current run in 0.303 us, the 1 us ramp within 2% before the supply reaches
  90%, leg 0.27 uA), but its final ibmon is 28.4 uA, 42% over the 20 uA design value, and
  the bench prints 99 outside 20 uA +-30% (D11). The constant-gm reference goes as
  1/(mu R^2): rppd at bcs (-10%) alone gives +23%, and the hot mobility the rest; the sf and
  fs cases at 85 C read 22.8 to 23.6 uA, the cold ones 14.5 to 17.7 uA. The +-30% window of
  D11 is not met at this corner. The extra current shows in the boosters' supplies: 112 /
  129 uA there (n_supply_ua, p_supply_ua; 90 to 108 uA in the other 85 C cases) against
  the plan's at most 100 uA each.

Fold headroom (D8's budget: fn at least V_DSsat(sink) + 0.15 V, fp at most vdd -
V_DSsat(source) - 0.15 V). The four benches above do not print the core's own device
margins, so a dev copy of `gain` (not committed: it names the devices inside cir/ota_fc.sp)
printed V_DS - V_DSsat of the core's devices at the seeded hold operating point (zero
differential output) in the same 10 cases, 11:08 to 11:20 UTC (`signoff sim` of a copy of
headroom.toml, -j 2, no mismatch): least sink margin 192.6 mV and least PMOS source margin
160.6 mV, both at ff 3.0 V -40 C with passives wcs; at ss 3.6 V 85 C bcs 331.0 and 298.9 mV
(the roomiest case, not the tightest: the references track the higher current). Tail
source 160.9 to 248.0 mV, tail cascode 481 to 1041 mV, N and P cascodes at least 598 mV,
input pair at least 803 mV. fn 0.449 to 0.733 V, vdd - fp 0.350 to 0.624 V. Every
device of ota_fc is 150 mV or more from V_DSsat at zero output (the boosters' own devices
other than their inputs were not printed); the output swing (+-0.5 V a side) was not run
at these cases.

Not run at these cases: mismatch samples, and the sh, settle, sfdr, noise and offset
benches.

### `make startup-long` (D11), 2026-12-25
`make startup-long` ran `signoff sim benches/extra/startup_long.toml startup_ramp_1ms
startup_dip --corner CASE -j 2 --samples 0 --out build/startup_long/CASE` at tt, slow, fast
and slow_cold (the locked corners: the configuration includes signoff/spolt.toml) and wrote
build/startup_long/summary.md; 10:39 to 10:41 UTC, 135 s wall, exit 0 (32 row values, none
missed). One bias_casc in each deck, with the loads and the start-up leg sense of
benches/startup.sp:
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
