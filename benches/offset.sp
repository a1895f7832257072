spolt offset: zero input held; differential output offset (docs/benches.md, "offset")
* Both inputs at vdd/2 through 1 kohm; the warm-up (t_warm: benches/gen_stim.py WARM
* periods), then the held differential
* output at the end of the next 2 holds, averaged. offset_mv is reported (30 mismatch
* samples, sigma; untrimmed: the sensor's correlated double sampling removes it); the
* sentinel 99 when the stage is not in its normal state at the end of the warm-up
* (warm_xp_mv, warm_cm_mv: meas/warm.py). cm_offset_mv: the signed output CM against vocm
* at the end of the warm-up (the warm-up check's own figure, with its sign), printed in
* every state: its rows (cm_offset_sigma, cm_offset) bound it in every draw.
.include ../cir/spolt.sp
.include inc/nextstage.sp
* the normal clock after a first ph2 (benches/gen_stim.py): vph1, vph2, and the warm-up's
* instants t_warm, t_xp_warm, t_cm_warm (.param and control-section vectors)
.include inc/clock_stim.sp
vdd vdd 0 {vdd}
* the bench's next-stage replica and its drivers on a supply of their own: vdd carries
* the stage alone (its current is the power row's)
vddn vddn 0 {vdd}
rph1 ph1s ph1 100
rph2 ph2s ph2 100
vin ic 0 {vdd/2}
rsp ic inp 1k
rsn ic inn 1k
x1 vdd 0 inp inn outp outn ph1 ph2 spolt
vrst vrst 0 {vdd/2}
xnsp vddn 0 outp ph1 ph2 vrst capp_t capp_b gs5p nextstage
xnsn vddn 0 outn ph1 ph2 vrst capn_t capn_b gs5n nextstage
.option klu method=gear reltol=1e-4 rshunt=1e12
* start (benches/gen_stim.py, "First period"): the run starts in ph2 with the stage in its
* hold state: top plates at their hold value (vcm_in plus k_plate times the bottom plates'
* step from the input CM to vocm), outputs at vocm, the CMFB node at vbcm (the CMFB's
* balance: cmfb - vbcm = out_cm - vocm), each at the references' operating values (st_*,
* set by the control section from a first operating point), held by .ic (no uic) for the
* transient's operating point only; these nodes float in ph2 and would otherwise start
* wherever the operating point leaves them (the CMFB node near 0 V, the outputs railed)
.param st_ci=0 st_co=0 st_cm=0
.ic v(x1.xp)={st_ci+k_plate*(st_co-vdd/2)} v(x1.xn)={st_ci+k_plate*(st_co-vdd/2)} v(outp)={st_co} v(outn)={st_co} v(x1.cmfb)={st_cm}
.save v(outp) v(outn) v(x1.xp) v(x1.xn) v(x1.vcm_in) v(x1.vocm) v(x1.vbcm)
.control
* the references' operating values for the start (.ic above), then the circuit re-read.
* This first operating point only reads vcm_in, vocm and vbcm for the start; it is solved
* with 1e10 ohm from every node (rshunt), the transient below with 1e12 as before: with the
* switched-capacitor nodes held by 1e12 ohm alone, one of the 30 mismatch draws (tt sample
* 20 of the extracted core with two-finger followers) found no operating point at all
* (gmin, source stepping and the transient start failed, node values NaN); 1e10 solves it
* (docs/notes.md, "A mismatch draw whose first operating point did not solve")
option rshunt=1e10
op
let st_ci = v(x1.vcm_in)
let st_co = v(x1.vocm)
let st_cm = v(x1.vbcm)
alterparam st_ci = $&st_ci
alterparam st_co = $&st_co
alterparam st_cm = $&st_cm
option rshunt=1e12
reset
* the warm-up, then two periods
let tstop = t_warm + 0.2u
tran 0.1n $&tstop 0 0.5n
let warm_ci = v(x1.vcm_in)
let warm_x1 = v(x1.xp)
let warm_x2 = v(x1.xn)
let warm_o1 = v(outp)
let warm_o2 = v(outn)
let warm_cmr = v(x1.vocm)
.include inc/warm_check.sp
let vd = v(outp) - v(outn)
* the end of the first two holds after the warm-up
let t_r1 = t_warm + 97.9n
let t_r2 = t_warm + 197.9n
meas tran vo_r1 find vd at=$&t_r1
meas tran vo_r2 find vd at=$&t_r2
let offset_mv = (vo_r1 + vo_r2) / 2 * 1e3
if warm_bad gt 0
  let offset_mv = 99
end
echo "offset_mv = $&offset_mv"
* the signed output CM against vocm at the end of the last warm-up hold (warm_check.sp's
* warm_o1e, warm_o2e, warm_cmre; warm_cm_mv is its magnitude): cm_offset_sigma, cm_offset
let cm_offset_mv = 1e3 * ((warm_o1e + warm_o2e) / 2 - warm_cmre)
echo "cm_offset_mv = $&cm_offset_mv"
.endc
.end
