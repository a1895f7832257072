# Spolt: design notes

Each design failure met on the way: what was seen, its cause, and the fix. Newest last.
All runs named here are schematic runs at tt unless a corner is named; "dev deck" means a
development deck outside the product benches.

## Bias start-up deadlock (bias_casc, dev deck)
Seen: the cell sat with the start-up injector on, its leg at 25 uA, the core legs at 63 and
37 uA. Cause: the sense PMOS took its supply through the injector's own sense resistor;
the injection current dropped that node by 0.5 V, so the sense device could never turn the
injector off. Fix: the sense device's source goes to vdd; only the injector runs through
Rsu, and the weak pull-down has its own resistor Rw.

## Forced zero-current start with .ic and uic did not hold (startup bench)
Seen: the "forced" run started at once and measured nothing. Cause: with uic, the OSDI PSP
charges and the cap_cmim internal nodes start from 0 V, so the clamped gate jumped and the
cell started by itself. Fix: .ic without uic.

## .ic without uic fell back to a transient operating point (startup bench)
Seen: the forced start read 0 us. Cause: the operating point with the clamped nodes failed
(gmin and source stepping); ngspice then silently took a transient operating point that
started the cell. Fix: `.options rshunt=1e12`; the operating point then converges with the
cell held off.

## `>` in a control-language `let` is a redirection (startup bench)
Seen: the 2% test silently became a copy, and the forced start read 1e-10 us. Cause: in
ngspice's control language `>` inside `let` redirects output to a file. Fix: `gt`, `lt`,
`ge`.

## vocm too weak for the CMFB's refresh charge (bias_casc, dev deck)
Seen: 4.8 mV of CM error after 15 periods with a slow tail. Cause: while the output CM wakes
up, the refresh caps take 2 Cr (out_cm - vocm) from vocm each period; a 550 kohm, 2.2 pF
divider was dragged up by 43 mV for microseconds. Fix: 4 pF and, after the next two notes'
changes, 4 x 25 kohm rhigh (25 kohm Thevenin, a 0.1 us recovery; 4 x 100 kohm still left
12 mV of CM error after 15 periods in `sh`).

## Reverse CMFB phase assignment was worse (cmfb_sc, dev deck)
Seen: with Cr across the outputs in ph1, 10.5 mV of CM error after 24 periods (0.11 mV as
planned). Cause: the refresh switches' charge injection lands on cmfb at the start of hold.
Fix: kept the planned assignment (refresh in ph1, Cr across the outputs in ph2).

## The whole stage had no first operating point (sh bench)
Seen: "Transient op failed, timestep too small" for the whole stage, while every block
alone converged. Cause: with both phases low at t = 0 the switched-capacitor nodes (top
plates, CMFB node, refresh caps) have no DC path, and the matrix is singular. Fix: the
benches start in ph1 (high from t = 0, as the architecture asks) and set
`.option rshunt=1e12` (1 Tohm from every node: about 10 uV of drift on a 0.2 pF node over a
run).

## The next stage's capture read the wrong instant (sh bench, capture_err_lsb)
Seen: the replica's v(ctop) - v(cbot) read 0.5 ns after ph2's fall was 8 mV off the held
output, in proportion to the signal. Cause: once its bottom-plate switch has opened, the
floating pair is kicked by S5's turn-off; the 2 pF's bottom-plate parasitic (1.5%) turns the
0.5 V kick of cbot into 7 mV of v(ctop) - v(cbot), though the charge on cbot, which is the
sample, did not change. Fix: meas/sh_post.py reads v(ctop) - v(cbot) at the instant the
bottom-plate switch's gate falls below 0.3 V: 0.22 LSB in the dev run of that day; the
landed stage's `sh` at tt read 0.60 LSB (the figure in docs/review.md, R4), with the
next-stage replica and S3 timing then in place.

## CMFB wake-up too slow for 15 warm-up periods (sh bench, D9)
Seen: `cm_err_mv` 27 mV at the first record after 15 periods (error_lsb printed as the
sentinel 99), decaying by only 0.87 a period. Cause: the first operating point leaves the
CMFB node near 0 V, so the outputs start railed (1.5 V of CM error); the refresh fraction
per period is Cr over all the capacitance on the CMFB node, which includes about 0.35 pF
of sink gates as well as Cc: with Cr = 0.1 pF that is only 0.13. Fix: Cr = 0.3 pF a side
(factor 0.45 a period), at the cost of 0.2 pF more hold load on each output.

## A 1 GH / 1 F fixture stalled the booster's kick transient (boost bench)
Seen: the kick-and-release transient made no progress in 2 minutes. Cause: the inductor
fixture on the booster inputs. Fix: 1 Gohm plus 1 uF per booster input in that bench (an
RC of 1000 s), no inductor.

## A 1 Tohm fixture was as weak as gmin (boost bench, slow_cold)
Seen: the P booster dead (0.6 nA) and boost_n's input margin at -117 mV. Cause: the
operating point fell back to gmin stepping, and gmin (1e-12 S) pulled the 1 Tohm-fixed
booster inputs to about 0 V. Fix: 1 Gohm.

## boost_n's input conductance ate its gain (boost bench, slow)
Seen: 29.3 dB differential gain at slow (row budget 30 dB). Cause: at L = 1 um the input
pair's output conductance (3.8 uS) exceeded the Lu-Wu load's gm_d (1 - k). Fix: inputs
40u/1.5u: 31.0 dB nominal, at least 30.6 dB over 10 mismatch samples at slow.

## boost_p's local loop had 64 deg of margin (boost dev deck)
Cause: the level-shift follower pole (10 uA into 74 fF of pair gate) and a 150 um P cascode
gate (0.17 pF) were too slow. Fix: 15 uA followers, a 20u/1u pair and an 80 um cascode:
73 deg.

## `gnd` is a reserved name in the control language (boost bench)
Seen: a measure silently vanished. Cause: `let gnd = ...` fails ("no such vector as 0").
Fix: another name.

## Sampler: boost too low, S1 too weak at slow (sampler dev decks)
Seen: a 0.6 pF boost cap gave only 0.80 vdd of boost; S1 at 24 um was 94 to 102 ohm at slow
(85 C), which is the worst corner for it, not slow_cold. Fix: 0.9 pF boost cap, S1 30 um.

## Sampler delays left their window at slow (sampler dev decks)
Seen: after tuning at tt, S1 opened 1.03 ns and S3 1.04 ns after their edges at slow.
Cause: slow (85 C) is the slowest corner for the drivers. Fix: shorter rppd delay
resistors and a larger driver for S3's NMOS gate (its two gates now within 0.1 ns).

## The replica's S5 opened before its bottom-plate switch (nextstage dev deck)
Seen: the captured sample moved by millivolts. Cause: S5's driver hung on the bottom-plate
switch's gate node. Fix: a separate driver for the bottom-plate switch and an rppd delay
for S5. Half-size dummy switches overcorrected and slowed S5 past S3's opening; slower S5
edges left S5 on when S3 opened; both were dropped.

## Tight tolerances with the 1 GH fixtures stopped the AC benches' transients (gain, loop)
Seen: "timestep too small" at the start of the long hold, at a bias resistor's internal
node. Cause: the 1 GH fixture inductors with reltol 1e-6 (and 1e-5) and gear integration;
the same transient without the inductors, or with reltol 1e-4, runs. Fix: reltol 1e-4 in
gain, loop and noise; the .op then lies 0.29 mV from the transient's end state at the
core's nodes (gain, tt), inside the 10 mV check.

## .noise aborted with "Too many iterations without convergence" (noise bench)
Cause: not convergence: the noise input source (the top-plate fixture) had no AC value,
and a `.save` list also kept the noise vectors out. Fix: the deck gives the fixture an AC
value before `noise` and saves all.

## onoise_total is already an rms voltage (noise bench)
Seen: 11.7 mV of OTA noise. Cause: the deck took the square root of onoise_total, which
ngspice gives in V rms (checked: an RC reads sqrt(kT/C)). Fix: ota_uv = onoise_total * 1e6:
137 uV at tt, 85 C.

## beta from the loop-break voltage run missed the OTA's input (noise bench)
Seen: beta 0.97. Cause: with the voltage injected at the OTA input, the input carries no
signal current, so the plate side sees only Cs and the switch and wire capacitance. Fix:
the OTA input capacitance is read from the current-injection run (0.255 pF) and added:
beta 0.768.

## The gain bench's operating point railed with mismatch (gain, run of 2026-12-25)
Seen: in the first whole `signoff run`, 36 of the 40 mismatch samples printed the sentinel
0: the .op lay 13 to 1300 mV from the transient's end state (0.29 mV at tt without
mismatch). Cause: the bench, not the circuit. The OTA's input and the CMFB node are open at
DC, so the three fixtures fixed xp, xn and cmfb to their transient values, and the outputs
followed them with gains of 1e4 and more: with an offset of millivolts, xp - xn had to be
right within 0.1 uV, finer than the transient resolves it. The worst node after a
differential trim alone was the output CM (5 to 8 mV), from cmfb. Fix: the xn and cmfb
fixtures' sources are trimmed by the bench from the outputs (gain 0.1 V/V) towards the
transient's differential and CM output; every other node of the core is still compared.
tt, 2 samples: op_diff 0.24 and 0.49 mV, dc_gain 90.0 and 94.5 dB.

## Output CM 15 to 60 mV off vocm at the corners and with mismatch (sh, settle, sfdr; same run)
Seen: cm_err_mv 3.6 mV at tt, 15 mV at slow, 26 mV at fast, 29 mV at slow_cold, and 0.5 to
62 mV over the settle bench's mismatch samples, so that `function`, `sfdr` and `settling`
print their sentinels at those corners and samples (the settle steps themselves are within
0.0102% in every sample). Cause: a plain SC CMFB has no gain ahead of its error device:
in steady state v(cmfb) - vbcm = out_cm - vocm, so the output CM is off by exactly the
difference between the cmfb voltage that balances the core's currents and vbcm. vbcm is a
diode at the sinks' density, right only while every mirror ratio is exact; an imbalance
dI of the core's sink, source and tail currents moves it by dI / gm_cmfb, with gm_cmfb about
1.5 mS (30% of the sinks): 1% of the 1 mA balance is 7 mV. At the corners the imbalance is
systematic (drain voltages of the references against the core's), with mismatch it is
mostly the small 10 uA reference devices of vbn, vbp, vbtail and vbcm. Candidates then:
vbcm from a scaled replica of one half of the core (tracks the corners), larger reference
devices, and a larger CMFB share of the sinks.
Correction (design review of the landed stage, E1): the systematic part at the corners is
not the drain voltages (they matched within 40 mV) but the finger widths: the NMOS
references of vbn and vbcm were single 2 um fingers and biased 10 to 11.5 um fingers, the
PMOS references 4.2 um fingers for 12.5 um fingers, and an isolated device at the same
V_GS and V_DS = 0.45 V carried 0.924 (NMOS) and 0.98 (PMOS) of the reference's current per
um at fast and slow_cold. Fixed as the next note says.

## Output CM at the corners and with mismatch: unit fingers and a replica for vbcm
(bias_casc, ota_fc; signoff sim runs of 2026-12-25, schematic)
Fix of the note above (E1, E2). Every reference in bias_casc is now one unit finger (W per
finger and L) of the devices it biases, at the same current a finger, and each current
source in ota_fc and the boosters is a whole number of those fingers (docs/blocks.md). vbcm
no longer comes from a diode at the sinks' density: it is made by a replica of one half of
ota_fc at 2/5 scale, of the same fingers on the same gates (tail, source through a copy of
the N cascode path, fixed sinks), whose left-over current flows in a diode copy of the CMFB
sinks; so whatever the references and their feeds do, vbcm moves with what the core's CMFB
sinks need. The CMFB share went from 30% to 55% of the sinks.
Result: cm_err_mv at tt 0.24 mV (was 3.6), slow_cold 1.2 mV (was 29) in `sh`; a development
bench of the output CM after 15 periods at zero input gave a sigma of 1.5 mV over 6 mismatch
samples at tt and at slow_cold (worst 3.6 mV), the replica's own mismatch (its diode copy
chiefly).

## The first resized core settled five times slower (settle, tt and slow_cold)
Seen: with the tail at 400 uA, the sinks' CMFB part in N3 fingers (L = 3u) and Cr raised to
0.5 pF for the larger gate load on cmfb, `settle` read 0.0064% at tt and 0.072% at slow_cold
(limit 0.025%); the step decayed with a 3.6 ns time constant at tt against 2.9 ns before,
and the output CM was still 6 mV off 40 ns after the step at slow_cold. Cause (development
copies of the settle bench, one change each): Cr's 0.2 pF more on each output and 11% less
tail current; the booster loads' new lengths did not matter. Fix: the tail back up to
500 uA (50 fingers, sources and sinks with it), Cr 0.35 pF, and the CMFB part of the sinks in
N1 fingers (L = 1.5u: half the gate area per uA and 1.4 times the gm), so that Cr can be
small and the CM loop is fast: 0.00045% at tt and 0.0050% at slow_cold before the output
Cd below, CM error at the first record 0.4 and 0.8 mV.

## Noise over its row at fast, 85 C: where it came from (noise, .noise breakdown)
The landed stage read 183.5 uV at fast, 85 C. A development copy of the `noise` deck
(ngspice .noise with points per summary 1, the integrated per-device terms of noise3 summed
in power), tt at 85 C, landed stage, OTA share 137.2 uV:
| group | share of the OTA's output noise power |
|---|---|
| input pair | 20.2% |
| NMOS sinks (vbn part 14.7%, CMFB part 5.7%) | 20.4% |
| PMOS sources | 14.5% |
| N and P cascodes | 6.2% |
| next-stage replica's switches (S5, its bottom-plate switch) | 22.2% |
| sampler S3 | 10.2% |
| boost_n, boost_p | 5.4% |
| CMFB switches, the rest | 1.3% |
So the fold's current sources gave 35% (not the 65% of a hand estimate from gm alone), and
the switches in the hold-phase output path a third: their thermal noise reaches the
output through the closed loop. Changes and what each gave (OTA share at fast, 85 C):
sinks and sources at L = 3u (gm/Id 3.7 for 5.1) with the resized core 130.6 uV; S3 twice as
wide (29 ohm at tt) 124.5 uV; 0.2 pF across the outputs (sampler, Cd) 115.5 uV: total
167.5 uV with kT/C 121.3 uV. The same breakdown of the resized stage at fast, 85 C before
S3 and Cd: pair 23.5%, sinks 17.5%, sources 13.6%, cascodes 6.3%, replica switches 23.1%,
S3 9.6%, boosters 5.0%.

## The next stage's capture carried a gain error at slow_cold (sh, capture_err_lsb)
Seen: 1.28 LSB at slow_cold against the row's 1 LSB (0.60 at tt), in proportion to the
signal. Cause: not the sampler's S3, which opens after the capture. As the replica's
bottom-plate switch sb2 opens, part of its channel charge crosses the 2 pF and S5 into the
stage output, and the share that returns through sb2 before it is off depends on S5's
resistance; the CMOS S5 went from 40 ohm at 1.0 V to 81 ohm at 1.9 V at slow_cold (its
PMOS weak at 3.0 V, -40 C): a -0.06% gain error of the captured charge. Fix: S5 is an NMOS
with a bootstrapped gate, as the sampler's S1 (48 to 54 ohm at slow_cold, 78 to 88 ohm at
slow), and a compensation device against its opening kick (next note). `signoff sim` of
`sh`, schematic, no mismatch, the capture read in the charge form ("The plain plate
difference was not the captured charge" below): capture_err_lsb 0.44 at tt, 0.14 at slow,
0.56 at fast, 0.25 at slow_cold (the former replica, read the same way: 0.44 at tt, 0.08 at
fast in a dev deck, 1.21 at slow_cold; slow not run). Left open: at tt the error per side
has a knee near 1.3 V of output, and at fast a slope (+0.28 mV per volt a side) whose cause
was not found; 40 um of PMOS junction added on ctop made fast worse (0.60 LSB), and a
45 um S5 leaked (dev decks). Cost, at tt (signoff sim, same day): as S5 closes at the start
of each hold its boost circuit takes charge from the outputs, a common-mode kick: settle's
cm_err_mv went from 3.5 to 4.4 mV (its bound is 5 mV), sh's from 3.6 to 3.9 mV; settle's
error_pct 0.00056% (0.0011% before), sfdr 100.7 dBc (102.4), sh error_lsb 0.141 (0.151),
power_mw 4.762 (4.718: the bench's supply feeds the replica's drivers too).

## The bootstrapped S5 let the captured charge leak (nextstage and sh dev decks, slow, fast)
Seen: after S5 opened, the charge form of the capture drifted by 1.6 to 3.5 mV in 2 ns at
slow (85 C), and `sh` at fast could not fit a constant charge (4.7 mV rms). Cause: S5's
gate falls by more than 3 V; its channel and overlap charge pulled the floating ctop-cbot
pair 0.5 to 0.6 V below vss, where the bottom-plate NMOS switches (gates at 0 V) conduct
from cbot. Fix: a 40 um NMOS on ctop with its gate on S5's off phase gives the charge back:
cbot stays above -0.28 V, leak below 20 uV. A slower gate pull-down instead (2 to 4 um)
left the gate's tail past the capture window; a 45 um S5 kicked harder and leaked at fast.

## A PMOS compensation device made the capture step (sh, dev deck, slow_cold and tt)
Seen: with an NMOS and a PMOS on ctop for the compensation, the capture error per side
stepped by 0.33 mV near 1.3 V (slow_cold), 1.14 LSB at tt. Cause: the PMOS (gate low in
ph2) forms its channel only above |Vtp|, so ctop's capacitance, and with it the share of
sb2's charge that stays on cbot, jumps there. Fix: the NMOS alone, gate at 0 V in ph2.

## The plain plate difference was not the captured charge (meas/sh_post.py)
Seen: the post script read v(ctop) - v(cbot) at the instant sb2's gate fell below 0.3 V,
while the replica's header prescribed the charge form v(ctop) - (1 + k) v(cbot). Cause:
at that instant cbot is already 40 to 90 mV below vss (sb2's own charge) and sb2's gate
is still falling (its overlap moves the charge by up to 0.9 mV until the gate is at 0 V);
the plain difference equals the charge only while v(cbot) is 0. Fix: the post script fits
v(ctop) - v(cbot) = capture + k v(cbot) over the interval from sb2's gate below 0.03 V to
just before ph1 (one k a side, 0.011 to 0.012), which is the charge form with k measured,
and fails if the charge is not constant there. Read so, the former CMOS replica gives 1.21
LSB at slow_cold and 0.44 at tt (0.08 at fast, dev deck).

## Whole-stage power-up reads the sentinel at the corners (powerup bench)
Seen: powerup_us = 99 at slow, fast and slow_cold, 0.90 us at tt (signoff sim, schematic,
no mismatch). At slow_cold the bias (v(vbn) within 2 mV of its end value) is settled
0.10 us after the supply reaches 90%, the held sample 0.20 us after it, and the CMFB has
woken up (CM within 5 mV of its own end value) 1.20 us after it (1.00 us at slow, 0.90 us
at fast); but the CM ends 27.8 mV off vocm (-15.8 mV at slow, 26.0 mV at fast), so the
5 mV bound never holds. Cause: the plain SC CMFB's static offset at the corners ("Output
CM 15 to 60 mV off vocm" above), not the power-up. At tt the CMFB wake-up sets the figure
too (CM 0.90 us, held sample 0.20 us, bias before 90%). Not fixed here: it goes with the CM
offset. A run takes 3.5 to 4.5 minutes at one corner on a shared machine.

## The replica's bootstrapped S5 gate floats at DC (noise, loop, gain benches)
Seen: after the next-stage replica got its bootstrapped S5, the .op of the noise and loop
benches put S5's gate near vdd (152 ohm at tt instead of about 60 in the transient): the
boosted gate and its boost capacitor's top plate are a floating island at DC. Fix: the
gate is a port of `nextstage` (gs5), and the noise and loop benches hold it at its
transient value with one charge fixture each (a 1 GH inductor to a source that is altered
to the transient's value, as for the other floating nodes, D14). The gain bench does not:
with the same fixture its transient stopped at its first step at tt ("timestep too small",
node xbias.rt1, at 31 fs; the same deck without the fixture ran), and S5's resistance does
not enter a DC gain. Runs (`signoff sim ... --corner tt --samples 0`, schematic): noise
164.19 uV at 85 C (160.6 before, with the old S5), loop PM 91.7 deg, CM PM 84.98 (hold) and
85.86 deg (sample), gain 98.40 dB.


## The core's first layout shorted most nets (layout/core.py, `signoff extract`)
Seen: LVS found 33 PMOS in the layout against 15 in the schematic, 18 nets against 27, and
the vbn sinks 11.47 um wide instead of 11.5 um. Cause: each block's tap ring was drawn with
its inner edge where the first row starts instead of a margin below it, so the ring's tap
overlapped the first row of every block: the ptap's pSD cut 0.03 um off the NMOS sinks'
active, and in the PMOS blocks the ntap lay across the source strips. Fix: the ring's inner
edge at the block's base plus the ring width, the rows 1.3 um above it; then the match.

## Off-grid via centres (layout/core.py, DRC M2.c, V1.c1, V2.c1)
Seen: 10 enclosure errors, all at the source/drain tracks of one booster row. Cause: the
tracks sit at W/(k+1) steps inside the narrowest active (3.33 um there), off the 5 nm grid,
so the via, its Metal1 pad and the Metal2 track rounded to different sides. Fix: each track,
bar and row origin is put on the 5 nm grid before its via and metal are drawn.

## Metal1 notches at the tap rings' corners (layout/core.py, DRC M1.b)
Seen: 32 Metal1 space/notch errors at the rings' corners. Cause: the Metal1 drawn over the
whole ring (so that its four tap strips are one wire) was inset 0.18 um on every side,
against the taps' own 0.08 um across and 0.18 um along: 0.1 um notches at each corner.
Fix: the ring's Metal1 uses the taps' own insets.

## core_gain: values lost between the .op and the .ac (ngspice control language)
Seen: "indexing a scalar (g)", then "vector err_mv is not available" after the `ac`.
Cause: a vector of length one is a scalar in ngspice, and the vectors made while the .op
plot was current are not visible once the .ac plot is. Fix: no index on the one-point
result, and the operating-point check carried across as a string variable (`set`).

## core_gain: the first sentinel caught the known corner CM error (core_gain, all corners)
Seen: dc_gain_db printed as the sentinel 0 at fast and slow_cold, with the outputs 25.7 and
27.3 mV above vdd/2. Cause: the bench's first check (each output within 20 mV of vdd/2) was
tighter than the output CM error that the bias references give at the corners ("Output CM
15 to 60 mV off vocm" above), which the bench's steady-state CMFB source reproduces; the
operating point itself was right (outputs 3 uV apart). Fix: the sentinel marks a wrong or
latched operating point only: the outputs more than 10 mV apart, or their CM more than
100 mV off vdd/2. Extracted core: 96.9 dB at tt, 93.7 at slow, 97.8 at fast, 96.8 at
slow_cold (`signoff sim` per corner, no mismatch).

## LVS of the whole run refuses the core's estimated wire loads (signoff run signoff/core.toml)
Seen: `signoff extract` matched the layout, but the lvs check of the whole run failed: "the
schematic holds ideal elements, which can't be drawn: xota/xw1 ..." (the eleven
`cparasitic` wire loads of ota_fc, boost_n and boost_p). Cause: those estimates stay in
cir/ until the drawn core is signed in (tool notes: "A block once drawn loses its estimated
wire loads"). Not fixed here: cir/ changes with the core's sizes. A copy of the project with
those eleven lines removed (and nothing else changed) was run in full (see below).
Run: `signoff run signoff/core.toml -j 2` on that copy (cir/ota_fc.sp, boost_n.sp and
boost_p.sp without their `cparasitic` lines, the layout from `make layout`), 2026-12-25:
SIGNOFF PASS; DRC no violation; LVS 32 devices and 13 ports match; extraction (C only)
812.7 fF of wiring; area 18544 um2; core_dc_gain 93.72 dB at slow (93.72 to 97.80 dB over
the four corners, extracted core, no mismatch); the planted fault cmfb_sink_drain_net
caught by LVS. In the project itself the same run fails only its lvs check, for the reason
above.
On the same copy, with `layout = "build/layout/spolt_core.gds"` added to spolt_core in
signoff/spolt.toml, `signoff sim signoff/spolt.toml BENCH --corner tt --samples 0 -j 2`
(extracted core, the other blocks from their schematics): gain 96.91 dB (schematic
96.91); settle 0.001133% worst step, cm_err 3.36 mV. Only tt was run this way.

## The layout after the core's resizing (L = 3 um sinks and sources, 2 um sink fingers)
The device table follows cir/ as merged from the resized core. One row of the new sinks (50
fingers of L = 3 um) or sources (60 fingers) would be 170 to 200 um wide, so they are drawn
in several rows of a b b a order, each other row with the halves exchanged (`rows_abba`);
the sources in two rings of three rows, so that every P+ active stays within 20 um of a well
tie (LU.a). Same copy without the wire loads, `signoff run signoff/core.toml -j 2`: SIGNOFF
PASS; DRC no violation; LVS 32 devices and 13 ports match; 1322 fF of wiring; area
23318 um2 (77.6 x 300.6 um); core_dc_gain 90.30 dB at slow, 90.30 to 99.56 dB over the
corners (extracted; the schematic gives the same figures at DC); the planted fault caught by
LVS. The project's own run: DRC, extraction and the row pass, lvs fails on the wire loads.
Wiring capacitance per net from that extraction (to all other nets, fF) against the
schematic's estimates: fn_p/fn_n 127/130 (10), fp_p/fp_n 58/59 (10), tail 98 (10),
outp/outn 24/24 (20), gcn_p/gcn_n 45/46 (5), gcp_p/gcp_n 46/43 (5). The fold nodes carry
the tracks of nine sink rows. Whole stage on the same copy with the layout key of
spolt_core in signoff/spolt.toml, `signoff sim ... --corner tt --samples 0 -j 2` (extracted
core, other blocks from their schematics): settle 0.000717% worst step, cm_err 0.34 mV
(the same copy's schematic run, `--schematic`, with its wire loads removed: 0.0011%);
loop pm 91.78 deg, CM pm 84.58 deg. Only tt was run this way.

## The extracted core made every stage bench three times slower (settle, tt)
Seen: with the drawn core put back (Magic's capacitance-only extraction), one `settle` run
took 10.5 minutes alone on the machine (632 s, ngspice's default sparse solver; 557 s with
KLU), against about 3 before: 20 such runs would take the whole CI budget. Cause: Magic lists
every gate finger as a device of its own, 386 PSP instances for the schematic's 32, and each
instance costs the same whatever its width. Fix: `make extract` joins each device's
parallel fingers (same gate, bulk, drain-source pair, L and finger width) into one
multi-finger device with the summed width and diffusion areas (layout/merge_fingers.py), and
spolt.toml names that netlist as the core's extraction; signoff still matches it against
the schematic. The kit's model scales by the width per finger and draws mismatch with the
sigma of the total area, so the circuit is the same: dev copies of the settle deck at tt
without mismatch (same run folder, one netlist each): error_pct 0.000419% (fingers) and
0.000426% (joined), cm_err_mv 0.206 and 0.223 mV, offset 5.7 and 5.6 uV; 513 s against
167 s (both with KLU, side by side).

## The AC benches' first transient step failed with the extracted core (gain, loop, noise)
Seen: in the first whole run on the extracted core, `gain` gave no value in 31 of 40 runs,
`loop` in 3 of 4 and `noise` in 3 of 4: "timestep too small" at the transient's first
step (nodes xbias.n1a, outn) or, once, 48 ns into it (xbias.n2a, slow at 85 C); the
schematic core had run. The same loop deck at tt with the schematic core, with the
replica's S5-gate fixtures removed, or with KLU in place of the sparse solver ran through;
a smaller first step did not help. Cause: the sparse solver's pivoting with the 1 GH
charge fixtures in the matrix (the extracted core's wiring capacitances moved it just
enough). Fix: every bench solves with KLU (`.option klu`; also 12% faster on `settle`);
`noise` goes back to the sparse solver for its .noise analysis, which ngspice runs with no
other. Dev copies of the failed run folders with KLU: gain tt sample 1 95.13 dB, loop tt
PM 92.07 deg and CM PM 84.52 / 85.39 deg, noise slow at 85 C 156.4 uV; a gain run that had
passed (tt sample 7) moved from 100.535 to 100.591 dB.

## boost_n's inputs lose their margin at slow and at sf, 3.0 V, 85 C (boost; make headroom)
Seen: with the drawn core and the resized OTA, boost_n's input V_DS - V_DSsat is 67 mV at
slow (CI run, the plan's budget 100 mV; its differential gain 25.9 dB against 30 dB), and
at sf, 3.0 V, 85 C (`make headroom`) -3 mV, with the booster's gain at 18.2 dB and the
whole amplifier's DC gain at 82.99 dB, under the 84 dB of the dc_gain row at that case.
Cause: with PMOS inputs and NMOS Lu-Wu loads, V_SD of an input = v(tl) - v(gcn) =
(fn + V_SG(input)) - (fn + V_GS(N cascode)) = V_SG(input) - V_GS(N cascode): the load's
V_GS (gcn's level) drops out, and in strong inversion so does the input's W/L (V_SDsat
grows with its V_SG). Slow NMOS, fast PMOS, a hot die and the 3.0 V supply (less body
effect on the inputs, whose n-well is at vdd) take it to zero. Attempts (boost bench,
`signoff sim ... boost`, schematic boosters, dev copies of the netlists, not kept):
1. N cascodes 1.5 times wider (15 fingers, with the bias replica's copy): 93.5 mV at slow
   (67 before), 273 mV at tt.
2. N cascodes twice as wide (20 fingers): 110 mV at slow, but 42 mV at sf, 3.0 V, 85 C
   (booster gain 23.4 dB there).
3. Twice as wide cascodes and boost_n's inputs at a quarter of the W/L (20u x 3u): 177 mV
   at slow and 112 mV at sf, 3.0 V, 85 C, but the booster's gain falls to 26.5 / 23.9 dB
   and its local-loop crossing to 62 / 66 MHz, under the main loop's 68 MHz crossing.
Not fixed: the rows stand on `signoff/pending`. What the analysis points to: a level
shift between fn and the inputs, as boost_p has (PMOS followers with their n-wells at
their sources, so that the pair's common source stays below vdd - V_SDsat(tail) at
3.0 V), which adds a follower pole to the local loop and needs new wells in the layout.

## The settle bench railed the outputs between its two steps (settle, waveform read)
Seen: reading the CI run's settle waveforms (slow sample 1, slow_cold sample 5, tt sample
4): from the end of the first 400 ns hold (ph2 falls at 1951 ns) to the next ph1 (2001 ns)
both phases were low for 50 ns, the loop was open, and the outputs ran to 0.09 V and
3.0 V before the second step's sample phase shorted them again. The printed figures did not
show it: the stage recovered within that ph1 (differential 0.26 mV, CM 6 mV off at its
end). Cause: benches/gen_stim.py started the second window 49 ns after the first hold
ended, so that the input edge fell between the holds; a real clock leaves 3 ns. Fix: the
second window starts so that its ph1 rises 3 ns after the first hold's ph2 falls, and the
input and replica reset move in those 3 ns. `signoff sim signoff/spolt.toml settle -j 8`
(20 runs, extracted core): outputs within 0.87 to 2.25 V after the warm-up (slow sample 1); settling
0.009125% worst (slow sample 1; 0.009728% before), cm_settle unchanged (3.2271 mV).

## The model bench's restart from a saved state (model)
Need: the transistor step that the model is compared with must run at the settle bench's
tolerances, and the stage needs about a microsecond of clocked warm-up before it; at those
tolerances the warm-up alone would cost a minute and a half a run, at every corner and
mismatch sample. ngspice 45 has no command that writes the circuit's state (`wric` is
newer: "no such command available"). Fix (model/bench.py): run 1, at the loose tolerances
of `sh` and `sfdr`, keeps every vector only from its static levels on (`tran` with a start
time) and writes them as a binary raw file; the bench reads the last point and writes one
`.ic` line for every node but the devices' inner ones (name#...); run 2 includes them
without `uic`, so that its operating point holds every node and solves only the inner
nodes, and restarts at the settle tolerances from the same instant (90 ns into a period,
no edge within 2 ns). Check: the settle bench's own deck at tt (no mismatch, extracted
core), cut at 1490 ns and restarted so, against the same deck run whole: the two steps'
errors at 40 ns -1.69 / 3.05 uV both ways, the finals 0.01 uV apart; 47 s + 35 s against
about 2.5 minutes for the whole run (one core each; dev copies in a run folder, not kept).

## The slew rate read in the tail at slow (model: meas/modelfit.py)
Seen: the first model run at slow stopped: "no slewing part: the linear settling starts
397 mV from v_final, before the 70% point". Cause: the fit read the slew rate between 30%
and 70% of the way from the kick to the final value, but at slow the 1.6 Vppd step's slew
ends near 60% of the way (the tail's V_L = SR x TAU1 = 108 mV/ns x 3.8 ns = 0.41 V of a
1.08 V way). Fix: the rate is read between 20% and 50% of the way.

## The model's tail fits at fast and with mismatch (model: meas/modelfit.py, model/bench.py)
Seen: in the first run over every corner and sample (`signoff sim signoff/spolt.toml model
-j 3`, extracted core), fast stopped ("the tail approaches v_final from beyond it"), and so
did tt samples 1 and 2 (a tail "not two decaying exponentials", relative residual 0.62).
Cause: at fast the output passes its final value by 27 mV right after the slew and rings
once (the falling step at tt passes it by 12 mV with some mismatch samples), which the
model's slew-then-exponentials cannot follow piece by piece; and with mismatch the late
tail carries an opposite-signed component of 1 to 2 uV, which the relative weighting (floor
1 uV) made count as much as the early error. Fix: the tail fits weigh errors below 5 uV
(a twentieth of the agreement row) as 5 uV; where a step passes its final value by more
than 0.2% of the step, or the fitted tail cannot meet the slew, the model is timed by the
data (`_ringing_tail`): the tail is fitted from the peak of its last decaying lobe, V_L is
the error there (negative past the final value: the model's slew then overshoots and the
overshoot decays), and the model's SR is the mean rate that brings it there at that time
(the slew's own slope is printed as `sr_v_per_us`); when one direction needs this, both
are fitted so, and the model takes the mean of the two. Offline check on the run folders
of the first runs (the fits and the Python form of the model, meas/modelfit.model_waveform):
agreement 0.000332% (tt), 0.000757% (slow), 0.000067% (fast).

## The small step's bandwidth read the edge (model)
Seen: `f_cl_small_mhz` read 131.6 MHz at tt in one run and 44.0 MHz in another of the same
circuit. Cause: the small step's tail fit started 1 ns after ph2's rise, where the switches'
charge and the small kick add a fast component; the two-exponential fit took it for the
main pole. Fix: the fit starts 5 ns after the rise: 44.0 (tt), 36.8 (slow), 48.8 (fast),
41.5 MHz (slow_cold). The closed-loop time constant of a small step (3.6 ns at tt) is about
1.5 times 1/(2 pi) over the differential loop's crossing (67.8 MHz, `loop`); not explained
here (candidates: the replica's series switch with its 2 pF, the CM loop's coupling). The
model takes its time constant from the large steps, which is what it is compared on.

## Choosing the circuit fault that moves the model (model, faults)
A booster tail far too low was tried in the bias block's references (the drawn core's own
devices are extraction, so a slip there is a bias slip), each a dev copy of the project
with one line changed, at slow (`signoff sim ... model sh`, `signoff sim signoff/core.toml
core_gain`, extracted core):
- vbbp reference (boost_p's tail and followers) 4 times wide: transistor settling 0.0103%
  (0.0091% without it), the model followed it (agreement 0.0008% with the final fits);
  no row missed.
- vbbp reference at the tail's full width (6 times): settling 0.0249%, output CM off by
  95 mV (cm_sh), core_dc_gain 83.75 dB at slow only.
- vbbp reference 10 times wide: output CM off by 147 mV, the core's gain figure 0 dB (its
  CM check); vbbn reference 10 times wide (the tail's own width): the loop rings (65 mV
  overshoot), function 5.0 LSB.
- vbbn reference 5 times wide (the vgr copy's five fingers): the end of slew overshoots by
  9 mV at slow, the 40 ns error stays at 0.0029%, cm_sh 6.8 mV, core_dc_gain 71.1 to 80.2 dB
  at the four corners. Kept as the planted fault `boost_n_ref_five_fingers`
  (tests/faults/). The model's agreement does not catch it reliably: with the first fits
  (1.6 Vppd steps) the model predicted 0.35% at 40 ns at slow, but with the final ones
  (1.8 Vppd, timed by the data where the output overshoots) it follows the slowed stage
  within 0.0006 to 0.0024% at three corners and 0.0054% at slow_cold. What the slip moves
  in the model is its static gain error, fitted to the held levels: 133 to 341 ppm against
  25 to 48 ppm without it (the loop gain falls by 14 dB). The model row model_gain_error
  holds that figure to what the 84 dB DC gain row allows (80 ppm at beta 0.79), and the
  fault is planted against it (signoff/spolt.toml) and against core_dc_gain
  (signoff/core.toml: 0.2 run-minutes for its four runs, where the same check through
  `dc_gain` would take 40 runs).

## The characterisation step's size (model)
Seen: with 1.6 Vppd characterisation steps the agreement was 0.002078% (41.6 uV) at
slow_cold (`signoff sim signoff/spolt.toml model`, the four corners, extracted core),
within the row's 0.005% but over the plan's 30 uV budget (D13): the model extrapolates
its slew from 1.6 to 2 V. With 1.8 Vppd steps (a dev copy of the bench, the four corners):
0.001514% (30.3 uV) at slow_cold, 0.000763% at slow, 0.000138% at tt, 0.000100% at fast.
What is left at slow_cold is mostly the transistors' own asymmetry: their rising and
falling 2 Vppd steps read -0.006896% and +0.008362% at 40 ns, and the model, symmetric,
reads 0.006848% for both; fitting each direction on its own (dev check on the same
waveforms) predicted -0.005248% and +0.008787%, no closer. The bench uses 1.8 Vppd steps,
still not the 2 Vppd steps it is compared on.

## The input pair's dummies loaded fn_n (layout/core.py; design review F2)
Seen: the extraction held two devices `fn_n fn_n fn_n xota_tail` (one with 37.6 um2 of
source junction and 469 um of perimeter): 52 fF of zero-bias junction on fn_n alone, so
fn_n carried 256 fF against fn_p's 197 fF (wiring and junctions, `layout/netcheck.py`), and
every slow and slow_cold settling run showed the falling step worse. LVS passed: it drops a
device whose drain, gate and source are one net. Cause: the pair's row, a b b a from end to
end, began and ended on m1's drain strips, and each end dummy was tied to its outer strip.
Fix: the pair is drawn two fingers at a time around each drain strip (`pair_units`), so the
row ends on tail strips and every drain strip is shared; the end dummies sit on tail, whose
well is tail too, so they load nothing. With nine units a side no one-row order puts both
centroids together (their sums of positions would be half-integers), so a pair of dummies
(on tail, tied to the strip between them; the gate bars are drawn in pieces around them)
takes the row's centre slot: a b b a a b a b b - a b a b a a b a b, both centroids at the
centre. Checked on the extraction: fn_p 209.1 fF, fn_n 206.4 fF; no shorted device on a
signal net; the four tail dummies merge into one all-tail device.
The same check keeps it: the rows `core_pair_cap_match` (the two nets of each pair within
5%) and `core_shorted_devices` (none) in signoff/core.toml, on a command bench that reads
the extracted netlist (0 s of simulation), and the slip planted again as
`tests/faults/pair_dummies_on_fn_n.patch` (27.1% and 2 devices: caught by both rows).
Settling, `signoff sim signoff/spolt.toml settle --corner C --samples 0` on the extracted
core (other leaves schematic), the extraction of commit fe81d16 against this layout's:
slow, rising/falling step 0.007846/0.009083% before, 0.008290/0.008216% after; slow_cold
0.006884/0.008363% before, 0.007299/0.007252% after. The falling step no longer sets the
worst value (0.0008 and 0.0011% less); the rising one lost 0.0004% to the longer fold and
output wiring (fn_p 209 fF against 197).

## The Lu-Wu loads and the two sink kinds, interdigitated (layout/core.py; F2)
The loads of each booster are a cross-quad: the diodes in one row sharing their source
strip, the cross devices in the row above, so that each side's diode and cross device are
diagonal neighbours and both sides share one centre. The vbn (L = 3 um) and cmfb (L =
1.5 um) sinks can't share an active (one L an island): each of ten rows holds one island
of each kind, the kinds' order alternating from row to row, each island a b b a; the upper
five rows are the lower five turned by 180 degrees with p and n exchanged. The centroids
of the p and n halves (from finger positions): vbn sinks 0.04 um apart across the rows and
0.04 row pitches apart, cmfb sinks 0.12 um. The 25 fingers a side of the vbn sinks (odd)
leave that much.

## Each booster beside the cascodes it drives (layout/core.py; design review F3)
Blocks, bottom to top: boost_p (sinks, tail, followers, pair) | boost_p's loads and the P
cascodes | P sources (two rings) | boost_n (tail, pair) | boost_n's loads and the N
cascodes | sinks | input pair | tail cascode | tail. gcp and gcn now span three rows each
instead of the source and sink rows; outp/outn take the long way from the P to the N
cascodes. Capacitance of each net in Magic's extraction (`make extract`,
build/extracted/spolt_core.spice, read by `python3 layout/netcheck.py`): wiring (all
capacitors on the net), zero-bias junctions of the drains and sources on it (kit's typical
coefficients), total, in fF, before (commit fe81d16) and after:

| Net | Wiring before | Wiring after | Junctions before | Junctions after | Total before | Total after |
|---|---|---|---|---|---|---|
| fn_p | 126.9 | 136.3 | 70.3 | 72.9 | 197.2 | 209.1 |
| fn_n | 129.9 | 133.6 | 126.4 | 72.9 | 256.4 | 206.4 |
| fp_p | 58.2 | 58.9 | 71.4 | 71.4 | 129.7 | 130.3 |
| fp_n | 58.9 | 58.6 | 71.4 | 71.4 | 130.3 | 130.0 |
| gcn_p | 45.1 | 38.1 | 13.6 | 10.3 | 58.7 | 48.4 |
| gcn_n | 45.6 | 38.1 | 10.3 | 10.3 | 55.9 | 48.5 |
| gcp_p | 46.3 | 36.8 | 10.7 | 7.6 | 57.0 | 44.4 |
| gcp_n | 43.3 | 36.2 | 7.6 | 7.6 | 50.9 | 43.8 |
| outp | 24.2 | 34.6 | 49.7 | 49.7 | 73.9 | 84.3 |
| outn | 23.8 | 33.5 | 49.7 | 49.7 | 73.5 | 83.2 |

The junctions are those of every device on the net (the boosters' own and the OTA's); a
bench that simulates the devices adds only the wiring. What is left of gcn's and gcp's
wiring is mostly to vss and vdd (24 and 22 fF): the Metal2 tracks that run from each row
to the columns at the block's side. Area 24126 um2 (75.6 x 319.3 um), 3.5% more.

## gcn and gcp unequal by 10 to 14% after the boosters moved (layout/core.py)
Seen: the first placement beside the cascodes gave gcn_p/gcn_n 54.6/47.5 fF and gcp_p/gcp_n
50.4/42.3 fF (wiring and junctions), over the 5% row. Causes: each row put its first gate's
bar on top, so one half's bar faced the next row's cmfb bar (1.6 fF) or the ring (2.4 fF
more to vdd) and the other's did not; and the booster pairs in a b b a order put both end
drain strips, the PCell's wider ones, on one half (3.3 fF of junction). Fix: in a row with
a gate of each half, the p half's bar below and the n half's above, and its source/drain
tracks in the same order (p halves from the bottom, n halves from the top), so that in a
block of such rows each half meets its own neighbours turned over; the boosters' loads and
cascodes in one ring and the sinks in another; boost_n's pair drawn two fingers at a time
(a a b b b b a a: source strips at the ends, two shared drain strips a side) and boost_p's
(two fingers a side) as a a b b, one shared drain strip each, which gives up its common
centroid (one unit a side can't have one). Worst pair then 1.45% (gcp). Tried for boost_p's
pair: a b | b a in two islands (common centroid, every drain an end strip): gcp_p/gcp_n
48.8/47.5 fF, 4 fF more a side in the end strips' junctions; the booster's offset moves
only fp (the P sources' V_DS), its speed is what gcp's load sets, so a a b b stays.

## Tap-ring contacts 0.165 um apart at the corners (DRC Cnt.b)
Seen: 12 Cnt.b errors at the corners of one ring (the N cascodes' block). Cause: the ptap1
PCell spreads its contacts over its length, so for some ring heights the side strip's end
contact comes within 0.165 um of the across strip's row. Fix: `corners_clear` measures both
PCells' contacts and the ring grows in 5 nm steps until 0.18 um is kept (the guard ring of
the pair's well too).

## Device margins of the core (make margins; D8)
A DC fixture (benches/extra/margins.sp: the core's schematic with the bias block, cmfb from
the CMFB's steady state, the differential output closed onto 0 and +-1 V) writes vds and
vdss of every device with `show`; meas/margins_post.py takes V_DS - V_DSsat of every MOS
under the core, grouped by block. Run: `make margins` (2026-12-25, 21 s for 14 cases,
schematic, no mismatch); least margin a block, its device and the differential output where
it is least (both signs give the same figure; the device named is the one of +1 V):

| Corner | OTA (mV) | device | boost_n (mV) | device | boost_p (mV) | device |
|---|---|---|---|---|---|---|
| tt | 190.7 | xmt, 0 V | 235.2 | xm2, +-1 V | 381.2 | xmt, 0 V |
| slow | -16.8 | xmncn, +-1 V | 44.3 | xm2, +-1 V | 31.5 | xmt, 0 V |
| fast | 176.9 | xmt, 0 V | 400.2 | xm2, +-1 V | 765.4 | xmt, 0 V |
| slow_cold | 155.8 | xmpsp, +-1 V | 252.5 | xm2, +-1 V | 237.2 | xmt, 0 V |
| sf_3v0_m40 | 174.3 | xmpsp, +-1 V | 189.3 | xm2, +-1 V | 235.3 | xmt, 0 V |
| sf_3v0_85 | -80.6 | xmncn, +-1 V | -35.0 | xm2, +-1 V | 12.4 | xmt, 0 V |
| sf_3v6_m40 | 179.0 | xmt, 0 V | 337.4 | xm2, +-1 V | 657.8 | xmt, 0 V |
| sf_3v6_85 | 210.4 | xmncn, +-1 V | 134.1 | xm2, +-1 V | 406.8 | xmt, 0 V |
| fs_3v0_m40 | 164.7 | xmt, 0 V | 318.6 | xm2, +-1 V | 341.2 | xmt, 0 V |
| fs_3v0_85 | -57.8 | xmncn, +-1 V | 102.8 | xm2, +-1 V | 110.9 | xmt, 0 V |
| fs_3v6_m40 | 167.4 | xmt, 0 V | 471.3 | xm2, +-1 V | 765.9 | xm1, +-1 V |
| fs_3v6_85 | 212.2 | xmt, 0 V | 274.1 | xm2, +-1 V | 521.2 | xmt, 0 V |
| ss_3v6_85_rc_bcs | 105.4 | xmncn, +-1 V | 115.0 | xm2, +-1 V | 249.2 | xmt, 0 V |
| ff_3v0_m40_rc_wcs | 157.6 | xmt, 0 V | 305.4 | xm2, +-1 V | 445.6 | xmt, 0 V |

Seen: the N cascode (xmncn at outn = 1.0 V) is in triode at slow and at sf and fs, 3.0 V,
85 C (design review F4); boost_n's input below the plan's 0.1 V at slow and sf, 3.0 V,
85 C (F1); and boost_p's tail (xbp.xmt, 6 N1 fingers on vbbp) 31.5 mV at slow and
12.4 mV at sf, 3.0 V, 85 C, which the `boost` bench does not print (it prints the inputs
and followers). Not fixed here: the circuits change with F1 and F4 (boost_n's
followers, the loads); the target prints the new devices with no edit.

## boost_n's level shift and its tail (boost, gain; design review F1, G1)
Seen: boost_n's inputs at -3.1 mV of V_DS - V_DSsat at sf, 3.0 V, 85 C (section "boost_n's
inputs lose their margin" above). Cause: V_SD(in) = V_SG(in) - V_GS(N cascode). Fix, in
steps (dev deck: boost_n variants around copies of its branches with the drawn core's
wiring, the 14 cases of the four corners and `make headroom`, schematic, no mismatch):
1. PMOS source followers 40u x 0.5u in their own n-wells on 20 uA each, the pair 20u x 1u in
   an n-well at its tail, the tail still on 8u x 1.5u fingers: input margin >= 319 mV
   (sf, 3.0 V, 85 C), but the tail only 99 mV out of triode at fs, 3.0 V, 85 C and 120 mV at
   slow. The tail's worst cases are the hot ones at 3.0 V, where fn is highest (0.79 to
   0.85 V), not the cold ones that the review's hand estimate named (G1): the constant-gm
   bias gives boost_n 77 uA at slow_cold against 102 uA at slow, and fn is 0.57 V there, so
   the tail had 340 mV at slow_cold and 337 mV at fs, 3.0 V, -40 C.
2. The tail on a short-L unit finger, P1s = 8u x 0.5u (V_DSsat 0.14 to 0.21 V against 0.20
   to 0.33 V), with the vbbn reference on the same finger: tail >= 199 mV, input >= 322 mV.
3. fn lower for the N cascode at the swing's low end (F4): Lu-Wu loads at W/L 0.617 (3.7u,
   3.42u x 6u): fn 0.1 V lower at every corner, but the sinks' margin at slow_cold 134 mV
   against the plan's 150 mV. The window is narrow: fn rises by 0.19 V from slow_cold to
   slow (load V_GS at a constant-gm current) and by another 0.05 V at sf, 3.0 V, 85 C,
   where the N cascode's V_DSsat is highest. L = 6.4u (W/L 0.58): sinks >= 152 mV at every
   corner and case; the N cascode at outn = vdd/2 - 0.5 V keeps 82 mV at slow but 21 mV at
   sf, 3.0 V, 85 C and 42 mV at fs, 3.0 V, 85 C (the plan's 50 mV missed there; the gain at
   +-1 V is 86.2 and 88.5 dB there). N cascodes 1.5 times wider (15 fingers) widened the
   window by only 11 mV (fn rose 24 to 35 mV, the cascode's V_DSsat fell about as much):
   not kept.
4. Followers on one P1s finger (10 uA) instead of two: boost_n 124 uA at tt instead of 145;
   the local loop's phase margin 68 deg instead of 72, its crossing 6% lower. Kept.
Result (signoff sim boost, the four corners with 10 mismatch samples, and `make headroom`'s
ten cases, schematic boosters): input margin >= 263 mV (sf, 3.0 V, 85 C; 395 mV worst
sample at slow), tail >= 325 mV (slow, worst sample); booster gain 31.5 dB in the worst
sample (fast; 30.75 dB nominal at sf, 3.0 V, 85 C), CM gain <= -23 dB, no latch. The
operating point starts with "singular matrix: check node xbna.tl" (the pair's tail and
n-well are one node, with every device off in the first guess) and solves by gmin stepping.

## The DC gain over the swing (gain; design review F4)
Seen: 79.7 dB at +-1 V differential output at slow against 90.3 dB at zero (signoff sim
gain, slow, schematic core, the drawn design of fe81d16): at outn = 1.0 V the N cascode is
near triode. Fix: boost_n's level shift and lower fn (section above), and boost_p's changes
(section below). signoff sim gain, schematic core: +-1 V gain 90.2 dB at slow, 95.6 dB at
tt nominal; with 10 mismatch samples a corner 87.39 dB worst (slow sample 4; dc_gain 91.39
dB worst, slow sample 7); `make headroom` cases (no mismatch) 86.17 dB worst (sf, 3.0 V,
85 C).
Deck notes: each output level costs an .op and an AC of the whole stage (about 1.8 s, each
solved with dynamic gmin stepping); the eight levels of the datasheet's curve would add
about 11 s to each of the 44 gain runs (8 run-minutes), so CI runs -1 and +1 V only and
`make gain-curve` the rest (parameter gain_curve). Two control-language slips on the way:
the zero-output node values read after the first AC were its small-signal values (read
them in the .op's plot), and `ge` is an operator (>=): `if g lt ge` is a syntax error that
left the worse-of-two figure at its start value.

## boost_p too slow with the drawn wiring (boost, loop; design review F3)
Seen: with the extracted wiring on fn, fp, gcn, gcp (benches/inc/boost_branches.sp) boost_p
crosses at 77 MHz at slow and 92 MHz at tt (boost bench), 1.37 to 1.52 times the main
loop's crossing (loop, schematic core: 55 to 72 MHz), under the plan's 1.5. Cause: gcp
carries the Lu-Wu loads' gates (57 um2), the P cascode's gate and 45 fF of wire. Fix, in
steps (boost bench, the 14 cases): loads at L = 4.7u (same W/L, each device just over
20 um2): +16%; pair 30u x 1u (from 20u): +10%, phase margin 75 to 68 deg; followers 12u x
0.5u (from 4u): +3%, phase margin back to 72 to 74 deg, and the pair's tail, which the new
print p_tail_margin_mv showed at 12 mV (sf, 3.0 V, 85 C) and 33 mV (slow), now >= 113 mV.
Current unchanged (100 uA). Result (signoff sim loop, schematic core, the four corners):
boost_p at 1.83 (slow) to 2.01 times the main loop's crossing, boost_n at 1.76 (slow) to
2.00; booster phase margins 67.7 to 74.0 deg; `make headroom` cases 1.66 to 2.13. Left
open: the P cascode at the swing's high end (outp = vdd/2 + 0.5 V) keeps 85 mV at slow but
34 mV at sf and fs, 3.0 V, 85 C (the plan's 50 mV); fp's window is the N side's
(p_src_margin_mv 156 mV at slow_cold against the plan's 150).

## The model's agreement at slow moved with the boosters (model, schematic core)
Seen: with the new boosters (sections above) `signoff sim signoff/spolt.toml model
--schematic`, four corners: agreement 0.001949% (39.0 uV) at slow, 0.000437% at slow_cold,
0.000139% at tt, 0.000007% at fast (row 0.005%, met); the static gain error 24.5 to 40.8 ppm
(row 80). The same bench on the schematic of commit fe81d16 at slow: 0.001597% (31.9 uV)
and 70.5 ppm. The plan's 30 uV budget (D13, on `signoff/pending`) is missed by more at slow
on the schematic; the extracted core's figure waits for the redrawn core. The planted
fault boost_n_ref_five_fingers (tests/faults/, patch updated to the P1s finger) reads 213.5
to 616.2 ppm there (model_gain_error missed at every corner) and 66.5 to 76.9 dB of
core_dc_gain (signoff/core.toml, schematic); boost_n_loads_swapped fails booster_n_latch at
every corner.

## The power row billed a bench fixture and a monitor with no user (sh, power)
Seen: power_mw 6.644 mW at tt (`signoff sim signoff/spolt.toml sh --corner tt`, extracted
core). Cause: the bench's next-stage replica and its drivers (benches/inc/nextstage.sp)
were fed from the stage's own supply source, and bias_casc's monitor copy of I_ref (ibmon,
20 uA) had its drain on vdd in cir/spolt.sp with nothing reading it. Fix: every bench feeds
the replica from a supply of its own (`vddn`), and the stage ties ibmon to vss, where its
cascoded mirror has no drain-source voltage and carries no current (the `startup` benches
keep their own copy and still read I_ref there). Same run after the change: 6.380 mW
(1.933 mA); error_lsb, cm_err_mv and capture_err_lsb unchanged (0.1053 LSB, 0.097 mV,
0.211 LSB).

## The benches started from a state no stage reaches (every whole-stage bench)
Seen: the benches started in ph1 from an operating point that leaves every floating node
where the solver puts it. Read in a dev copy of `sh` at tt (extracted core, 1.6 us): S1's
gate sat at 3.15 V (its bootstrap capacitor has no DC path in ph1; at slow_cold mismatch
draws were reported with it at 0 V, S1 off for the whole first ph1), the CMFB node at
0.06 V and both outputs at 3.296 V; the first hold lifted the top plates to 2.07..2.34 V,
the output CM was still 45 mV off at 0.5 us, and vcm_in ended the warm-up 6.9 mV under its
operating value. Two starts in ph2 were tried (dev decks, tt): with the floating nodes
left to the operating point, the top plates sat at 0.02 V and the first ph1 pulled vcm_in
to -0.14 V (0.54 V at 1.6 us); with only the top plates put at vcm_in, the outputs were
still railed, and the first ph1 (S2 closing before S1) moved the bottom plates' CM from
3.68 to 1.70 V and pulled vcm_in to 0.36 V (0.77 V at 1.6 us).
Cause: the top plates, the CMFB node and the outputs have no DC level of their own in
either phase (the tool notes: a capacitor with no DC path takes whatever charge the
operating point picks), and an output CM at a rail reaches vcm_in through Cs at the next
sample.
Fix: every whole-stage bench starts in a first ph2 (0 to 20 ns, the first ph1 from 23 ns;
benches/gen_stim.py, "First period"), where the bootstrap capacitors charge, with the
stage in its hold state: top plates at vcm_in, outputs at vocm, the CMFB node at vbcm, at
the references' operating values from a first `op` (`.ic` without uic, or the AC benches'
charge fixtures). Dev decks: the output CM within 0.3 mV of vocm from the first hold on at
tt. And each bench now checks the state its warm-up ends in (meas/warm.py,
benches/inc/warm_check.sp): the top plates within 10 mV of vcm_in's operating value and the
output CM within 5 mV of vocm at the end of the last warm-up hold, or its figures are
sentinels. The top plates are read at the end of the last warm-up sample phase (S2
closed), where they sit 5.3 (slow_cold), 6.4 (tt) and 8.1 mV (fast) above vcm_in's
operating value (dev decks, no mismatch: vcm_in's own level in ph1). Read first at the end
of the hold (1.2 to 2.9 mV there without mismatch), the check turned normal mismatch
samples into sentinels (`offset`, 5 samples at tt, slow and fast: up to 13.1 mV): in hold
the top plates sit at vcm_in plus 0.8 times the bottom plates' CM step from the input's CM
to vocm, and vocm's rhigh divider moved vocm by -2.6 to +16.3 mV over those samples.
Read at the end of the sample phase, the same mismatch samples (`offset`, 1/5 replica, dev
copy with both instants printed) gave 5.17 to 8.90 mV at fast (in hold: 2.49 to 13.12 mV)
and 1.31 to 4.62 mV at slow_cold (in hold: 2.61 to 11.22 mV); the margin to 10 mV is
smallest at fast.

## The settle bench restarted from a saved warm-up (settle)
Need: 20 `settle` runs were about 60 of the CI's 198 run-minutes, most of it the 15 warm-up
periods at the settle tolerances (D13), which only the measured steps need. Fix: `settle`
is a `command` bench (benches/settle_run.py) with the model bench's scheme, the restart
code now shared (meas/restart.py): run 1 runs the warm-up at the tolerances of `sh` and
`sfdr` to 990 ns (90 ns into warm-up period 9, in its hold, no edge within 2 ns) and saves
every node's voltage; run 2 includes them as `.ic` (no uic) and runs the rest at the settle
tolerances from the same instant, with the same sources cut there
(benches/inc/settle_steps_stim.sp, benches/gen_stim.py). benches/settle.sp keeps the same
bench in one run, as the reference. Check at tt (extracted core, no mismatch; the one-run
deck through a dev configuration, the command bench through `signoff sim ... settle`):
the two steps' errors at 40 ns -1.7156 / 3.0554 uV in both, apart by 0.0000 / 0.0001 uV,
their finals by 0.0012 / 0.0015 uV, the output CM at the first record (cm_err_mv 0.1721
mV) by 0.60 uV. Restarted 8 ns before the last warm-up hold's end instead (1490 ns), the
steps agreed as well but cm_err_mv was 16.3 uV off: the CMFB's capacitors carry the loose
warm-up's error in the output CM, which loses about half of it a period; five tight
periods before the first measured ph1 bring it under a microvolt. Time on this machine
(one core a run, other work beside it): 3.6 minutes for the one-run deck, 2.5 for the
restart (0.7 + 1.7); with the restart at 1490 ns, 2.0.
With the 1/5 replica, slow samples 1 and 2 (`signoff sim ... settle --corner tt,slow`
against the one-run deck in a dev configuration, `--corner slow --samples 2`): the steps'
errors at 40 ns -140.8193 / 182.6952 uV (sample 1) apart by 0.0002 uV, finals by 0.0001
uV, cm_err_mv 4.0622 against 4.0620 (0.22 uV); sample 2 0.0001 / 0.0000 uV, cm_err_mv
1.3346 against 1.3344 (0.12 uV); error_pct 0.009135 and 0.008404 in both. 3.2 minutes a
run for the one-run deck, 2.3 for the restart. The one-run deck's first operating point
(ph2, top plates and CMFB node floating, before the hold state is set) did not converge
at the settle tolerances at slow sample 1; it is now solved at the sh tolerances.
CI ledger (the last clean run's 59.7 run-minutes for 20 settle runs, about 3.0 a run):
about 2.1 a run, some 42 run-minutes, 18 saved.

## Spending the power margin (bias_casc; sh, offset, settle, powerup)
Need: "Spolt: architecture and budgets", revision 3, "Power": 5.5 mW at tt, aim 5 mW, every
row met; the OTA (tail 501 uA, sources 608 uA) and the boosters stay as they are. Start:
6.380 mW (1.933 mA) once the bench's replica and ibmon were off the stage's supply (above).
Attempts (`signoff sim signoff/spolt.toml BENCH`, extracted core):
1. The vbcm replica at 1/5 of one OTA half instead of 3/5 (5 tail, 6 source, 2 N cascode,
   5 fixed-sink and 6 CMFB-sink unit fingers; 110 uA instead of 330 uA). The output CM at
   the end of the warm-up (`offset`, warm_cm_mv, 5 mismatch samples at each of the four
   corners, dev copy of the project): 0.32 to 2.86 mV (worst tt sample 1; 2.82 mV at slow
   and slow_cold, 2.81 at fast). At 2/5 scale, tt and slow (10 samples): 0.18 to 1.94 mV,
   the same samples worst, in the ratio 1.47 (sqrt(2) if the replica's own mismatch ruled).
   `sh` at tt: power_mw 5.653 mW (1.713 mA), error_lsb 0.1055, cm_err_mv 0.048,
   capture_err_lsb 0.2107. Kept.
2. vocm's divider at 4 x 100 kohm (rhigh l = 73 um; 8 uA instead of 33 uA). `powerup` at
   the four corners (dev copy of the project with attempt 1): 1.80 us (fast), 2.00 (tt),
   2.20 (slow) and the sentinel 99 at slow_cold (the output CM 2.0 mV off vocm at the end),
   against 0.50 to 1.10 us with 4 x 25 kohm (`signoff sim ... powerup`, attempt 1): while
   the CMFB wakes up from the all-zero state its refresh capacitors draw on vocm, and the
   weaker divider lags (the note "vocm too weak for the CMFB's refresh charge" above).
   Not kept.

## A gain run read its figure off the operating point (gain, slow_cold, another draw)
Seen: `signoff sim signoff/spolt.toml gain --corner slow_cold --seed N -j 2` on the benches
as they started in ph1 (extracted core, 3/5 replica): seeds 1 to 4 (40 samples) ended with
the top plates at 0.971 to 1.011 V; seed 5, sample 50006 ended with them at 1.2001 V
instead of about 0.99 V, and printed dc_gain_db 96.90 read there (op_diff_mv 0.11: the
operating point and the transient agreed, both off). Cause: the start ("The benches
started from a state no stage reaches", above). Fix: the same draws on the new start and
check (dev copy of the project before attempt 1 above): all ten samples in the normal
state, top plates at 0.9917 to 1.0058 V, warm_xp_mv 3.53 to 8.41, warm_cm_mv 0.67 to 2.09;
sample 50006 at 0.9929 V, warm_xp_mv 8.41, warm_cm_mv 1.39, dc_gain_db 96.83.

## Where the power stands (sh, tt)
5.653 mW at tt (1.713 mA; `signoff sim signoff/spolt.toml sh --corner tt`, extracted
core), from 6.644 mW: the bench's replica off the stage's supply (60 uA), ibmon tied off
(20 uA), the vbcm replica at 1/5 (222 uA). Split (uA; the review's split with these
changes, which add up to 1720 against the 1713 measured): OTA tail 501, OTA sources 608,
boost_n 101, boost_p 103, vbcm replica 110, vgr copy 51, constant-gm cell 40, feeds 60,
vocm and vcm_in dividers 32, sampler drivers 112, CMFB 2. Not met: the 5.5 mW budget
(1.667 mA) is 46 uA away. The levers left: vocm's divider can't go weaker while the CMFB
wakes up from it (attempt 2: powerup 99 at slow_cold); the sampler drivers (112 uA,
about 68 uA of it S3 and S4 gate charge) are sized for S3's 0.5 to 1 ns window, and b4
is driven from S3's slowly rising PMOS gate node (its crowbar current, not measured here);
the vgr copy (51 uA, 5 P1 fingers) could be 1 finger with its Lu-Wu load scaled alike.
With two followers in boost_n (about 40 uA) the stage would draw 1.753 mA (5.79 mW).

## The top-plate bound of the warm-up check met the sfdr tone (sfdr, four corners)
Seen: with the top plates held to 10 mV of vcm_in's operating value at the end of the last
warm-up sample phase, `sfdr` (`signoff sim signoff/spolt.toml sh sfdr --corner ...`,
extracted core, 1/5 replica) printed its sentinels at fast, slow and slow_cold: warm_xp_mv
13.04, 18.93 and 13.58 mV with the output CM within 0.06 mV of vocm, a stage in its normal
state (`sh`, a 3/64 fs tone: 5.8 to 8.5 mV). Cause: in the sample phase the top plates
follow the input's current through S2: a 2 Vppd tone at 31/64 fs moves each bottom plate
at up to 15 V/us, 15 uA through 1 pF, and S2's few hundred ohm put the two plates apart
(1.1148 and 1.0985 V at tt, vcm_in's operating value 1.1000 V; rerun with the new bound,
`signoff sim signoff/spolt.toml sfdr --corner tt,slow,fast,slow_cold`); on top of that,
vcm_in's own level in the sample phase sits 5 to 8 mV above its DC level (dev decks,
sh tone). First fix: a bound of 30 mV on the worse plate. That eased the 10 mV that the
check was set to hold, and was replaced: the check reads the plates' common mode,
(v(xp) + v(xn)) / 2, against the 10 mV bound. The input's current through S2 moves the
two plates in opposite directions (the input is differential) and cancels there, while
the start the check guards against moves both with vcm_in. The plates' difference is
printed as warm_xdiff_mv and not bounded. `signoff sim signoff/spolt.toml sh sfdr gain
settle model --corner tt` and `sfdr --corner slow,fast` (no mismatch, the merged design
with boost_n's followers, extracted core): warm_xp_mv 6.64 (sh), 6.65 (sfdr, warm_xdiff_mv
16.3), 6.74 (gain), 6.64 (settle), 7.00 (model) at tt; sfdr 5.24 at slow (warm_xdiff_mv
27.4) and 8.33 at fast. The common mode sits 5 to 8 mV above vcm_in's DC value in the
normal state: the top plates' charge returned to vcm_in each ph1 (within the bound, 1.7 mV
of room at fast).

## The bias current at ss, 3.6 V, 85 C with passives bcs (startup; make headroom)
Seen: `startup` prints the sentinel 99 at ss, 3.6 V, 85 C with resistors and capacitors
bcs (`make headroom`): the cell starts, but its current ends at 28.4 uA, 42% over the
20 uA design value, outside D11's +-30% window (at most 26 uA). Cause: the constant-gm
reference gives I_ref ~ 1/(mu Rs^2); rppd at bcs (-10%) alone gives +23%, the hot die
(lower mobility) about +15%. Attempts, each a dev copy of cir/bias.sp with Rs changed,
`signoff sim signoff/spolt.toml startup --samples 0` at the four corners and `signoff sim
benches/extra/headroom.toml startup --corner ss_3v6_85_rc_bcs`, the circuits of commit
fe81d16 (schematic bias cell), 2026-12-25:
1. Half of Rs in rsil (TC1 +3100 ppm/K against rppd's +170 ppm/K), so that Rs rises with
   the temperature and cancels the mobility: rppd 1u x 10.65u in series with rsil 0.5u x
   203u, I_ref 20.05 uA at tt. The headroom case reads 25.84 uA (startup_us 0.291 us, met),
   but the slow corner (ss, 3.0 V, 85 C, wcs) falls from 20.42 to 17.40 uA, and `settle`
   there (signoff sim, slow, no mismatch, extracted core) reads 0.019715% against
   0.0091% today: the plan's settling budget at slow is 0.0125% with mismatch. Fast reads
   24.16 uA, slow_cold 17.49 uA. Not kept.
2. 30% of Rs in rsil (rppd 1u x 14.9u, rsil 0.5u x 122u; 20.04 uA at tt): the headroom
   case reads 26.74 uA, still 99; slow 18.47 uA. Not kept.
Analysis: at one process and temperature a reference that goes as 1/R^2 spans
(1.1/0.9)^2 = 1.49 between the resistor corners wcs and bcs. The slow corner (ss, 85 C,
wcs) needs its 20 uA to settle in 40 ns (the constant-gm cell keeps the OTA's gm there);
the same process and temperature with bcs then carries about 1.4 times that, over the
window's 26 uA. To bring it under 26 uA, slow must fall to about 17.4 uA, which doubles
its settling error (attempt 1). Out of reach for a constant-gm reference; a reference
that goes as 1/R (a PTAT voltage over a resistor, with the kit's HBTs) would be a new
bias cell, not attempted. The row stays on `signoff/pending` with its figure.

## Two layout builds at once took each other's files (signoff run signoff/core.toml, faults)
Seen: in the clean-clone `.ci/run` of 2324d41 the two planted layout faults
(cmfb_sink_drain_net, pair_dummies_on_fn_n) failed to build: `make layout` stopped in the
kit's PCell library with "No such file or directory: '/tmp/via_stack_code_pre.py'", so
signoff counted no catch and `signoff/core.toml` ended SIGNOFF FAIL. Cause: signoff builds
the faults' copies in parallel, and the kit's PCell library (sg13g2_pycell_lib) writes each
preprocessed module under a fixed name into the temporary folder and removes it after
loading it: two builds at once removed each other's files. It passed before by timing
(one layout fault until the second was planted). Fix: `make layout` gives each build a
temporary folder of its own (TMPDIR); three builds at once then all finished.

## vcm_in still off after the warm-up in one mismatch sample (gain, offset; warm-up check)
Seen: the clean-clone `.ci/run` of 60b8496 ended SIGNOFF FAIL in `signoff/spolt.toml`:
dc_gain and dc_gain_swing printed their sentinel 0 in mismatch sample 10 at all four
corners, and the offset bench 99 in three of its 30 samples at tt (so the stretch row's
sigma read 30.1 mV), because the warm-up check found the top plates' common mode 10.3 to
14.5 mV from vcm_in's DC value (bound 10 mV); every other run read 4 to 9 mV. Cause (dev
copy of that run's gain deck at tt sample 10, vcm_in read at the end of each warm-up ph1):
vcm_in jumped 22 mV above its DC value (1.0947 V) at the first ph1, the charge the top
plates brought from the first hold, and decayed by about 0.9 mV a period: 13.6 mV at the
15th. The divider (3 x 550 kohm, 367 kohm Thevenin, with 2.2 pF and the sampling
capacitors on it in ph1) recovers in about 2.8 us. Fix: vcm_in's divider units at 137 kohm
(8 uA, +6 uA): the same deck reads 6.1 mV at the 15th ph1 and dc_gain_db 99.76 dB (sentinel
before). The start the check guards against (0.67 V) stays far outside the bound.

## lsp and lsn 6% apart, in wells as wide as the core (layout; netcheck)
Seen: in the capacitance-only extraction of the drawn core of cc999de, boost_n's follower
outputs carried 29.1 fF (xbn_lsp) and 30.9 fF (xbn_lsn) of wiring and junctions, 6.0% apart,
and netcheck's pairs did not hold them; each follower's n-well, tied to its source, spanned
the core's width (about 618 um2), and Magic's IHP rules extract no well capacitance at all
(ihp-sg13g2-extract.tech: "TBD: get approx. capacitance values for nwell, pwell, dnwell when
reverse biased"), so neither the benches nor the check saw the wells' junctions. Cause: the
two followers were drawn one above the other, so lsn's column ran one block further than
lsp's; layout/core.py drew every n-well ring to the core's width. Fix: the followers side by
side in wells drawn to their own rings (lsp left, lsn right, mirrored), and every n-well on
a signal net (the followers', boost_n's pair's at its tail, the input pair's at tail) drawn
tight; layout/wells.py adds each such well's junction to the extracted netlist (`make
extract`), and netcheck holds xbn_lsp/xbn_lsn and xbp_lsp/xbp_lsn with the wells' and the
bodies' junctions: 65.39 and 65.43 fF (wiring 22.30/22.33, well 26.04 each) with the
followers' two-finger sources of the next note; the worst pair of the core, with the top
plates' nets inp/inn also held, 1.873% (inp/inn)
(`python3 layout/netcheck.py` on `make extract`'s netlist, and `signoff sim
signoff/core.toml netcheck`). Each follower well is 138.8 um2 and 49.2 um around (was about
618 um2), the input pair's 604.9 um2.

## The follower wells on lsp and lsn (loop, four locked corners)
Seen: with lsp and lsn carrying their wiring and boost_n's follower wells in the booster
benches' copies (26.2 fF a well at 1.25 V), `signoff sim signoff/spolt.toml loop` at tt,
slow, fast and slow_cold (extracted core, other leaves schematic) read booster_n_loop_pm
60.05 deg at slow_cold (60.05 to 60.87) and booster_n_speed 1.587 at slow, against 67.16 to
67.69 deg and 1.708 before lsp carried any load (cc999de, same bench and corners): the rows
held by 0.05 deg. Cause: the follower's pole, gm = I/(n U_T) at 10 uA over lsp's about
60 fF of wiring, well and drain junction plus the pair's gate, came down towards the local
loop's crossing. Attempt 1: each follower source one 12u finger (15 uA): 62.76 deg and
1.684; not kept, since a bias device is a whole number of unit fingers (docs/blocks.md,
"Bias voltages: defined by unit fingers"). Fix: two 8u x 0.5u fingers a follower source
(20 uA; boost_n 145 uA at tt, boost bench): 64.94 deg at slow_cold (64.94 to 65.70),
booster_n_speed 1.743 at slow (1.743 to 1.969); boost_p 69.71 deg and 1.774 (71.40 and
1.788 before lsp carried any load). These last figures are with the wells at the two-finger
design's lowest biases (lsp 1.29 V, 26.0 fF a well; tl 2.31 V) and boost_n's tl loaded.
The boost bench's rows at the four corners (10 samples) all held: boost_n's tail margin
271 mV at worst (325 mV with one finger), its input margin 456 mV, its diff gain 31.54 dB;
with its pair's tail also loaded as drawn (wiring and well), boost_n's CM gain reads
-15.21 dB at slow (-22.3 dB without; limit 0 dB). The whole stage, side by side on one
machine, cc999de against this design (extracted core, no mismatch; the wells then at 1.25
and 2.26 V, 0.2 fF more each than now): power at tt (sh)
5.7559 -> 5.8255 mW; settling error at slow (settle) 0.007984% -> 0.008193%; dc_gain at slow
(gain, that revision's bench) 95.10 -> 95.34 dB. Not run: the other benches and corners,
mismatch draws, make headroom.

## The warm-up cut from 15 periods to 6 (every whole-stage bench; warm-up check)
Need: every whole-stage run paid 15 warm-up periods before its first record (and the AC
benches a 400 ns hold), most of the cost of `gain`, `offset`, `loop` and `noise`.
Seen: the gain deck of 2ca6cd7 with the warm-up check's two figures printed at the end of
every warm-up period (dev deck, CI's draws 1-10 at slow_cold and tt, extracted core): the
output CM was within 0.3 mV of its 15th-period value from the 4th period on in every draw,
but the top plates' common mode, against vcm_in's operating value, started at 18.9 mV
(slow_cold) and 21.7 mV (tt) in draw 10 and fell by about 12% a period, to 11.9 and
11.1 mV after 6 periods and 6.6 and 6.1 mV after 15: a warm-up of 6 would have turned that
draw's figures into sentinels, and even 10 periods would have left it near the 10 mV bound.
Cause: the run started in ph2 with the top plates at vcm_in, but in hold they sit at
vcm_in plus 0.8 times the bottom plates' CM step from the input CM (vdd/2) to the outputs
(vocm). Draw 10's vocm is 28 mV below vdd/2 (its rhigh divider), so the first ph1 brought
the plates 42 mV above vcm_in and put that charge on it (vcm_in 19 mV up after the first
ph1, dev deck of draw 10 at slow_cold), which vcm_in's divider loses with a time constant
of about 0.8 us. The 15 periods were spent losing a charge that the start had put there.
Fix: the transient's operating point holds the top plates at their hold value, vcm_in's
operating value plus k_plate (0.8, the plan's beta) times (vocm - vdd/2) (benches/gen_stim.py
K_PLATE; the decks' .ic, the AC benches' charge fixtures, meas/restart.py START_NET), so
that the first ph1 returns them to vcm_in; then WARM = 6 (benches/gen_stim.py), the one
number every deck, the warm-up check and the post scripts follow. With that start (the same
dev deck, 15 periods): draw 10 at slow_cold reads 8.3 mV after the first period, 6.3 mV
after the 6th and 4.8 mV after the 15th (2ca6cd7's start: 6.6 mV after the 15th); every
CI draw at slow_cold (and the nominal run) lies between 4.5 and 6.3 mV after the 6th period,
the output CM within 0.12 mV of its 15th-period value, and dc_gain_db of the 15-period run
within 0.0003 dB of 2ca6cd7's in every draw. The benches as committed (WARM = 6, gain's hold
150 ns), CI's draws at tt: warm_xp_mv 5.6 to 7.0 mV (4.5 to 6.1 with 2ca6cd7's benches),
warm_cm_mv within 0.09 mV of 2ca6cd7's, dc_gain_db within 0.007 dB and dc_gain_swing_db
within 0.001 dB in every draw; seed 7 at tt and slow_cold: warm_xp_mv 4.5 to 6.5 mV. The
settle bench restarts 1.1 periods before its first step (90 ns into warm-up period 5):
at tt its step errors are unchanged to the printed digit and cm_err_mv reads 0.063 mV
(0.039 mV restarted 5.1 periods before, with 15 warm-up periods); benches/settle.sp, the
same bench in one run at the settle tolerances with WARM = 6 (dev configuration), reads
0.054 mV: 16 uV of the move is the shorter warm-up (the output CM's slow tail, below) and
9 uV the restart's loose-tolerance start. Cost, side by side on this machine (tt, no
mismatch, one core each, old and new started together): settle 0.58, gain 0.50, offset
0.52, loop 0.51, noise 0.45, sh 0.71, sfdr 0.90, model 0.91, powerup 1.03 of 2ca6cd7's
run time; summed over CI's run counts 0.67 (the model's 7 static levels and the
characterisation steps, sfdr's 64 records, powerup's 4.5 us and settle's two 400 ns holds
at the settle tolerances are not warm-up and stay).

## The gain deck's first operating point lost the references (gain, while cutting what it keeps)
Seen: with `.save all` replaced by a control-section `save` list before the transient, the
gain bench stopped at tt with "alterparam st_co=": an empty value. Cause: the deck's one
remaining netlist `.save` (v(gcurve)) then governed the first operating point, which kept
no vocm, vcm_in or vbcm; and ngspice's `reset` clears a control-section `save` list, so a
list written before it would not have reached the transient either (a 3-line dev deck
showed both). Fix: the list is a netlist `.save` line (it holds for the first operating
point and, after `reset`, for the transient), and `save all` right after the transient
gives the operating point, AC and noise analyses every vector as before (gain, noise).

## The settle bench's last warm-up sample had the sign of the first step (settle stimulus)
Seen: with WARM = 6 the generated windows read +1 V in the last warm-up period and +1 V in
the first measured one (benches/inc/settle_stim.sp, before any run). Cause: the warm-up
alternated from -1 V at period 0, so an even WARM ended on +1 V; with 15 it had ended on
-1 V. Fix: the alternation is counted back from the last warm-up period, which is -1 V for
any WARM (a test holds it), so the measured +1 V step still follows a -1 V sample.

## What the 6-period warm-up leaves: the output CM's slow tail (gain, warm-up check)
Seen: after the fast CMFB convergence (a factor of about 0.36 a period), the output CM keeps
a slow tail that follows the top plates' common mode (time constant about 0.8 us): at the
end of the 6th warm-up period it stood up to 0.12 mV (CI's draws, slow_cold) and 0.18 mV
(seed 7, tt) further from vocm than after the 15th. CI's draws all pass with room (worst
warm_cm_mv 4.43 mV at tt draw 7, 4.34 mV with 15 periods), but one draw of seed 7, whose
output CM sits at the check's 5 mV bound (the vbcm replica's mismatch, finding H3), reads
5.056 mV (slow_cold) and 5.127 mV (tt) after 6 periods against 4.967 and 4.952 mV after 15
(dev deck of 2ca6cd7's gain bench with the check printed each period): its dc_gain turns
into the sentinel with the shorter warm-up. Cause: a draw within 0.2 mV of the bound is
decided by how far the tail has decayed; 15 periods had left it 33 to 48 uV inside.
Not fixed here: a warm-up long enough for that draw (12 periods or more) gives back most of
the saving, and the start cannot place the tail (it is the top plates' periodic offset,
about 4 mV, that no operating point knows). The room belongs to the output CM itself
(finding H3: every draw within 3.5 mV).
The same tail shows in the sfdr bench's 64-record spectrum, whose records now start 9
periods earlier: at slow sfdr_dbc read 101.6 dBc and sndr_db 98.9 dB against 104.4 and
103.5 dB with 15 periods (tt: 110.8 and 105.8 against 110.4 and 109.1; no mismatch,
extracted core). Both decks rerun at reltol 1e-5 (dev copies of the runs' decks) gave the
same figures within 0.1 dB, so the change is the stage's state, not the solver: the
residual after the tone grew from 4.6 to 7.8 uV rms, at the third harmonic's bin (6.0 to
8.3 uV) and in the bins next to the tone (0.8 to 4 uV: the held gain moving slowly over
the record). The sfdr row's bound is 70 dBc; the datasheet's sfdr and sndr figures at the
100 dB level carry the warm-up's state, not the circuit's alone.

## The gain bench read the xn trim's loop, not the OTA (gain; design review, H1)
(The fix described here, trims frozen into plain sources, was replaced by the gain solved
from three drives: see "The frozen trims of the gain bench" below; the figures here were
read with the frozen trims.)
Seen: at tt over CI's 8 mismatch draws the bench printed 90.0 to 110.4 dB, while the same
runs split into a differential and a common-mode drive gave 96.1 to 97.1 dB in every draw.
Cause: the output trims of the charge fixtures (v(fxn) = v(fxn0) - 0.1 v(outp, outn), and
the CMFB node's) were B sources, linear in the .ac too: the xn trim closed a loop through
the outputs that cancelled the drive, so the top plates carried 0.5 V of AC common mode and
1 to 3e-4 V differential, and the ratio printed was A / |1 + A_c/20|, A_c the
input-CM-to-output-differential gain that mismatch makes. Fix: the trims act at DC only
(benches/inc/gain_op.sp): the trimmed .op is found, each trimmed node's value is copied at
full precision into its plain DC source (alter with a vector; through $& a value keeps 6
digits), the trims' gain is set to 0 and the .op solved again; that frozen .op is compared
with the transient and linearised by the AC, which drives the plates purely
differentially (benches/inc/gain_ac.sp). The frozen .op moves the outputs by the Newton
solution's own tolerance only (about 1 mV at most on an ideal amplifier with reltol 1e-4,
bound 10 mV). The fixture, .op and AC blocks are include files that the bench and its
known-answer test share (tests/test_gain_fixture.py): an ideal amplifier with A = 1e5 and
A_c = 20 reads 100.0 dB (the old scheme, run in the same test: 93.98 dB), A = 1e4 with
A_c = -16 reads 80.0 dB (old: 93.98 dB). CI's draws re-read with the fixed bench (`signoff
sim signoff/spolt.toml gain`, the four corners with 10 samples each and tt without mismatch,
extracted core, other leaves schematic, 2026-12-26): dc_gain 94.39 dB worst (slow sample 4;
tt 96.11 to 97.14 dB, the review's decomposition), 89.23 dB worst before (89.2 to 119.9); dc_gain_swing
90.09 dB worst (slow sample 4), 86.30 dB before; dc_gain_stretch 96.80 dB, as before (with no
mismatch there is no A_c).

## The output CM at three sigma: each block's share, and a stacked replica not kept (offset; design review, H3)
Seen: the output CM against vocm at the end of the warm-up (the offset bench's
cm_offset_mv, extracted core, tt) has a sigma of 1.81 mV over CI's 30 draws, mean +0.63 mV,
-4.33 to +4.31 mV; a draw of another seed read 5.47 mV at slow_cold (the review's), over the
warm-up check's 5 mV. Without mismatch it reads +0.28 (tt), +0.38 (slow), +0.20 (fast),
+0.25 mV (slow_cold).
Each block's share (a bench copy of the offset deck under /tmp with the kit's mm_ok = 0 on
every MOS and MIM capacitor but one block's; seeds 101 to 106, 101 to 104 for the last two;
tt): the vbcm replica's seven devices (tail, source, N cascode, fixed sink and CMFB sink
copies) 2.34 mV; the core (extracted) 0.59 mV; the CMFB's capacitors and switches 0.07 mV;
the references and the constant-gm cell 0.07 mV; the vgr copy 0.02 mV; the sampler and the
bench's next stage 0.02 mV. The replica leads (about 1.7 mV of the 1.81, by the core's
share); its CMFB sink copy (6 N1 fingers) and fixed sink copy (5 N3 fingers) are the
smallest of its devices.
Attempts, each at the replica's current (no current added):
1. W and L scaled together in one device (N copies 3 times, P copies twice): the nominal
   output CM moved to +33.3 (tt), +43.5 (slow), +19.9 (fast), +17.4 mV (slow_cold), a
   sentinel at every corner. The kit's current at a given gate voltage depends on L at these
   lengths beyond W/L: a P1 device with W and L twice carries 6 to 8% less than the unit
   fingers it copies, an N1 device 3 times 2.5% less at tt and 7.9% at fast (DC comparison
   at the replica's operating point, four corners, dev deck).
2. The same copies as stacks of the core's unit fingers (k fingers in series, k times as
   many strings: W and L k times, every finger the core's): +3.46, +2.91, +5.42, +5.27 mV.
   A stack carries more than its unit fingers (N3 k = 3: +2.2% at slow to +3.8% at fast and
   slow_cold; N1 k = 3: +0.6 to +1.2%; P: +0.6 to +1.0% at every corner), the N stacks most
   at cold;
   with the N3 stack's W cut by 1.8% for tt: +0.24, -0.93, +2.74, +2.74 mV.
3. Stacks only where they track over the corners: the tail copy and the CMFB sink copy,
   4 by 4 (16 times the area), the source and fixed sink copies unit fingers: nominal +0.06,
   -0.15, +0.94, +1.03 mV; CI's 30 draws at tt: sigma 1.26 mV (over the 1.2 mV aim), mean
   +0.26, -1.84 to +2.43 mV. Not kept: the fixed sink copy (5 N3 fingers, which do not stack
   without a corner-dependent offset) is left as the replica's largest term.
Also seen in that run: draw 20 found no operating point (NaN at every node; gmin and
source stepping failed, then the transient's own .op: "timestep too small"), so the run
gave no value. The draw moved because the netlist gained instances (the kit draws in
instance order); the same draw sequence with unit-finger copies and dummy instances in
place of the stacks fails the same way, so it is not the stacks': some mismatch draw of
the stage has no DC solution from ngspice's start. Not yet found.
Not fixed: the replica stays at 1/5 of unit fingers. What is left: the N copies' area at
their density, i.e. current (3/5 drew 330 uA in the feeds), or a replica whose N copies are
the core's own unit fingers in a stack that tracks it over temperature; neither fits the
power now (power-budget-5v5). The stage's power is unchanged: `sh` at tt 5.7559 mW (as
CI's). Other seeds on the replica as it stands (offset bench, `--seed N --samples 10` at
slow_cold and fast, extracted core; the same draws at both corners): seed 11 -3.50 to +3.46
mV; seed 12 -5.70 to +4.61 mV, one draw a sentinel (over 5 mV) at both corners; seed 13
-2.32 to +3.24 mV (slow_cold) and -2.38 to +3.32 mV (fast).

## A mismatch draw whose first operating point did not solve (offset, tt sample 20)
Seen: with the follower wells and two-finger followers merged, the offset bench at tt
(30 samples, `signoff sim signoff/spolt.toml offset --corner tt`) gave no value in sample
20: its first operating point (the one that only reads vcm_in, vocm and vbcm for the
start) failed in gmin stepping, source stepping and the transient start, every node NaN,
"singular matrix: check node x1.xbias.ro3". Its device parameters held no NaN (`show all`,
`showmod all`), a transient from zero (uic) ran, and `.nodeset` of every node of the stage
at sample 19's operating point did not help; setting mm_ok=0 on one resistor of vocm's
divider (xro4), on the sampler, the core or the bias each made it solve, which changes the
draws that follow in the netlist rather than naming a culprit. Cause: an ill-conditioned
operating point: the switched-capacitor nodes (top plates, CMFB node, the replica's plates)
have no DC path but rshunt's 1e12 ohm, next to mS conductances; one draw in 30 lands where
Newton fails. The draws moved because the extracted core's instances changed. Fix: that
first operating point is solved with rshunt 1e10 (`option rshunt=1e10` in the deck's
control section), the transient with 1e12 as before; 1e10 and 1e9 both solve sample 20 (dev
copies of its run.sp). The other whole-stage decks keep 1e12 for their first operating
point: every draw of theirs in CI solved; one that does not gives "not measured", a fail.
Later (the clean-clone CI run of a632006): the same 1e10 ohm put in every whole-stage deck's
first operating point left the gain bench at fast sample 5 with none (the same "singular
matrix: check node xbias.ro3", then every fallback failed), where 1e12 had solved it. So
the shunt only moves Newton's path, and which value a draw needs is luck: the change was
taken back (b09d080), and the offset bench alone keeps 1e10 (which its 30 draws need). Not
fixed at its depth: the first operating point should be tried again with another shunt
when it fails. A failed .op in ngspice still makes a new, empty plot (unlike a failed AC,
which makes none), so the retry must test that a node's vector exists in the new plot, not
only that the plot's name changed; a first cut that tested the name alone missed the
failure in a 3-line test deck and was not committed.

## The frozen trims of the gain bench (gain, slow_cold sample 9; design review, H1)
Seen: in the clean-clone CI run of 8c4bd6c, dc_gain_swing printed the sentinel 0 at
slow_cold sample 9 (the other 39 runs 90 to 96 dB): with the trims frozen into plain DC
sources and the .op solved again (the first fix of H1, above), that .op lay 7.0 mV from the
trimmed one at zero output (dc_gain 85.9 dB there, against about 97 dB in the other
slow_cold draws) and 396 and 411 mV at -1 and +1 V, the output 790 to 810 mV off its level.
Cause: the frozen .op fixes xn open loop, and the output's gain from xn is 1e4 to 1e5: the
.op's own tolerance on xn (reltol 1e-4 of about 1 V) is worth volts at the output, so the
frozen point is ill-conditioned; the tt draws happened to land within microvolts.
Second attempt, not kept: the trims kept in the .op and made DC-only by reading the outputs
through an L-R low-pass (1 GH in series, 1 ohm or 1 kohm to ground; a short at DC, 1.6e-7
at 1 mHz). At slow_cold (signoff sim, 10 samples, and dev copies of the nominal run) the .op
at +1 V or at -1 V then failed to solve in some runs (gmin and source stepping failed, two
of ten samples and the nominal run), and where an .op failed silently the deck read the
previous level's vectors.
Fix: the .op is the trimmed one of revision 3, which solved in every CI draw, and the AC
block solves the gain from three drives instead of reading one ratio
(benches/inc/gain_ac.sp): the fixtures reach the stage only through the three nodes they
hold, so v(outp, outn) = a1 v(xp) + a2 v(xn) + a3 v(cmfb) exactly, whatever the trims'
loops; driving one fixture at a time gives three equations, Cramer's rule a1, a2, a3, and
A = (a1 - a2)/2. The known-answer test runs it (A = 1e5 with A_c = 20, A = 1e4 with A_c =
-16, both orders, within 0.1 dB at 0 and +-1 V; the revision 3 block in the same test still
reads about 94 dB for both).

## The DC gain at the swing's low end at cold (gain, dc_gain_swing; not fixed)
Seen: in the clean-clone CI run of 2873786, with the gain solved from three drives,
dc_gain_swing read 68.50 dB at slow_cold sample 9 and 76.28 dB at slow sample 8, both at
+1 V (row 84 dB); the other 38 runs 89.60 dB or more. Dev copies of slow_cold sample 9's
run at more levels: 95.04 dB at +0.95 V (outn 1.034 V), 68.50 dB at +1.0 V (outn 1.021 V,
the level met within 9.66 mV), the fold and source nodes within 1.3 mV of the zero-output
.op, boost_n's and boost_p's nodes within a few mV: the output conductance rises at the
low output's end, as the N cascode leaving saturation near outn = 1.0 V would make it
(the plan's 50 mV there is the open item cascode-margin-swing-3v0-85; not read device by
device here). The same draw reads 75.50 and 77.32 dB at -0.30 and -0.25 V and 96.00 dB at
-0.20 V, which is not explained (CI reads only 0 and +-1 V). Both draws are new to CI: the
kit draws mismatch in instance order, and the extracted core's instances changed with the
follower wells; the bench before H1 read such points through the trims' loop. Not fixed:
fn's window between the sinks' margin and the N cascode's (docs/notes.md, "boost_n's level
shift and its tail") has no room left; the row stands on `signoff/pending`.

## A failed analysis read the previous level's vectors (gain bench)
Seen: with the trims read through a low-pass (the second attempt above), an .op at +1 V
failed at slow_cold and the deck printed the -1 V level's gain again: after a failed AC
analysis ngspice makes no new plot, and v() reads the vectors of the last one (a failed .op
makes a new, empty plot). Fix: benches/inc/gain_op.sp and gain_ac.sp compare the current
plot's name before and after each analysis (strcmp) and give the sentinel when it did not
change, or when the level is not a number (a failed .op's empty plot makes the AC analyses
after it fail, which the AC block's check catches); tests/test_gain_fixture.py has a level where the ideal amplifier's expression is
not a number and finds the sentinel (the blocks without the check printed 80 dB there).
