spolt powerup: the whole stage from an all-zero state through a 1 us supply ramp (E5)
* The supply ramps 0 -> {vdd} in 1 us. The clock runs from t = 0 (ph1 1-48 ns, ph2 51-98 ns
* of each 100 ns period, as in `sh`), its phases at the supply's own level through 100 ohm
* with 0.2 ns edges, as the user's clock follows the supply it shares. The input is held
* at +0.5 V differential around v(vdd)/2, each side through the column buffer's 1 kohm;
* the buffer follows the same supply, so its output ramps with it and is +-0.25 V a side
* around vdd/2 once the supply is up. The next-stage replica on each output is reset to
* v(vdd)/2. meas/powerup_post.py reads powerup_wave.txt and prints powerup_us: from the
* supply reaching 90% until the held sample (differential output at the end of each hold)
* is within 1 LSB of its final value and the output CM within 5 mV of vocm, for every later
* record; 99 when that never holds with 1 us of records to show it, or when the final held
* value is more than 10 mV off the sampled input.
* Design review of the landed whole stage, E5: `startup` covers the bias cell alone.
* First operating point: every source is 0 V at t = 0 (the ramp, and the phases, input and
* reset that follow it), so the operating point is the all-zero state; no uic and no .ic.
* rshunt (1 Tohm from every node) gives the switched-capacitor nodes a DC path for it, as
* in `sh` and `startup` (docs/notes.md).
.include ../cir/spolt.sp
.include inc/nextstage.sp
.param tramp=1u

vdd vdd 0 pwl(0 0 {tramp} {vdd})
* the bench's next-stage replica and its drivers on a supply of their own, with the same ramp
vddn vddn 0 pwl(0 0 {tramp} {vdd})
* the user's clock: unit-level phase patterns (0 or 1 V) scaled by the supply in the
* bench's behavioural sources, as a clock buffer on the same supply would give them; ph1
* high from t = 0. They drive the stage through 100 ohm, as in every bench
vp1u p1u 0 pulse(1 0 48n 0.2n 0.2n 52.8n 100n)
vp2u p2u 0 pulse(0 1 51n 0.2n 0.2n 46.8n 100n)
bph1 ph1s 0 v = v(vdd) * v(p1u)
bph2 ph2s 0 v = v(vdd) * v(p2u)
rph1 ph1s ph1 100
rph2 ph2s ph2 100
* input (the column buffer, a bench source): +0.25 V and -0.25 V around vdd/2 once the
* supply is up, ramping with it
binp ip 0 v = v(vdd) * (0.5 + 0.25 / {vdd})
binn in 0 v = v(vdd) * (0.5 - 0.25 / {vdd})
rsp ip inp 1k
rsn in inn 1k
x1 vdd 0 inp inn outp outn ph1 ph2 spolt
* next-stage replica on each output, reset to v(vdd)/2 in ph1
brst vrst 0 v = v(vdd) / 2
xnsp vddn 0 outp ph1 ph2 vrst capp_t capp_b gs5p nextstage
xnsn vddn 0 outn ph1 ph2 vrst capn_t capn_b gs5n nextstage

* 45 periods: the ramp (10), then 35 more; maxstep 0.5 ns and reltol 1e-4 keep a run at
* one corner to a few minutes (the held samples are read against a 1 LSB bound, 488 uV)
.option klu method=gear reltol=1e-4 rshunt=1e12
.save v(vdd) v(outp) v(outn) v(x1.vocm) v(x1.vbn)
.control
tran 0.1n 4.5u 0 0.5n
wrdata powerup_wave.txt v(vdd) v(outp) v(outn) v(x1.vocm) v(x1.vbn)
.endc
.end
