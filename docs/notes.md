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
divider was dragged up by 43 mV for microseconds. Fix: 4 x 100 kohm rhigh and 4 pF.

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
bottom-plate switch's gate falls below 0.3 V: 0.22 LSB.

## CMFB wake-up too slow for 15 warm-up periods (sh bench, D9)
Seen: `cm_err_mv` 27 mV at the first record after 15 periods (error_lsb printed as the
sentinel 99), decaying by only 0.87 a period. Cause: the first operating point leaves the
CMFB node near 0 V, so the outputs start railed (1.5 V of CM error); the refresh fraction
per period is Cr over all the capacitance on the CMFB node, which includes about 0.35 pF
of sink gates as well as Cc: with Cr = 0.1 pF that is only 0.13. Fix: Cr = 0.3 pF a side
(factor 0.45 a period), at the cost of 0.2 pF more hold load on each output.
