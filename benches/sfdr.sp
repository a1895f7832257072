spolt sfdr: 2 Vppd coherent sine at 31/64 fs, 64 held samples (docs/benches.md, "sfdr")
* 15 warm-up periods, then 64 records at the end of each hold. meas/sfdr_post.py reads
* sfdr_wave.txt and prints sfdr_dbc (FFT of the held differential samples, meas/spectrum.py)
* and cm_err_mv at the first record (D9; sfdr_dbc is the sentinel 0 above 5 mV).
.include ../cir/spolt.sp
.include inc/nextstage.sp
* the normal clock after a first ph2 (benches/gen_stim.py): vph1, vph2
.include inc/clock_stim.sp
.param fs=10e6 fin={31*fs/64} ain=0.5 tstop={79/fs}

vdd vdd 0 {vdd}
* the bench's next-stage replica and its drivers on a supply of their own: vdd carries
* the stage alone (its current is the power row's)
vddn vddn 0 {vdd}
rph1 ph1s ph1 100
rph2 ph2s ph2 100
vinp ip 0 sin({vdd/2} {ain} {fin} 0 0 0)
vinn in 0 sin({vdd/2} {-ain} {fin} 0 0 0)
rsp ip inp 1k
rsn in inn 1k
x1 vdd 0 inp inn outp outn ph1 ph2 spolt
vrst vrst 0 {vdd/2}
xnsp vddn 0 outp ph1 ph2 vrst capp_t capp_b gs5p nextstage
xnsn vddn 0 outn ph1 ph2 vrst capn_t capn_b gs5n nextstage

.option klu method=gear reltol=1e-4 rshunt=1e12
* start (benches/gen_stim.py, "First period"): the run starts in ph2 with the stage in its
* hold state: top plates at vcm_in, outputs at vocm, the CMFB node at vbcm (the CMFB's
* balance: cmfb - vbcm = out_cm - vocm), each at the references' operating values (st_*,
* set by the control section from a first operating point), held by .ic (no uic) for the
* transient's operating point only; these nodes float in ph2 and would otherwise start
* wherever the operating point leaves them (the CMFB node near 0 V, the outputs railed)
.param st_ci=0 st_co=0 st_cm=0
.ic v(x1.xp)={st_ci} v(x1.xn)={st_ci} v(outp)={st_co} v(outn)={st_co} v(x1.cmfb)={st_cm}
.save v(outp) v(outn) v(x1.vocm) v(x1.xp) v(x1.xn) v(x1.vcm_in) v(x1.vbcm)
.control
* the references' operating values for the start (.ic above), then the circuit re-read
op
let st_ci = v(x1.vcm_in)
let st_co = v(x1.vocm)
let st_cm = v(x1.vbcm)
alterparam st_ci = $&st_ci
alterparam st_co = $&st_co
alterparam st_cm = $&st_cm
reset
tran 0.05n 7.9u 0 0.2n
let warm_ci = v(x1.vcm_in)
let warm_x1 = v(x1.xp)
let warm_x2 = v(x1.xn)
let warm_o1 = v(outp)
let warm_o2 = v(outn)
let warm_cmr = v(x1.vocm)
.include inc/warm_check.sp
wrdata sfdr_wave.txt v(outp) v(outn) v(x1.vocm)
.endc
.end
