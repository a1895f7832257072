spolt sfdr: 2 Vppd coherent sine at 31/64 fs, 64 held samples (docs/benches.md, "sfdr")
* The warm-up (t_warm: benches/gen_stim.py WARM periods), then 64 records at the end of each hold. meas/sfdr_post.py reads
* sfdr_wave.txt and prints sfdr_dbc (FFT of the held differential samples, meas/spectrum.py)
* and cm_err_mv at the first record (D9; sfdr_dbc is the sentinel 0 above 5 mV).
.include ../cir/spolt.sp
.include inc/nextstage.sp
* the normal clock after a first ph2 (benches/gen_stim.py): vph1, vph2, and the warm-up's
* instants t_warm, t_xp_warm, t_cm_warm (.param and control-section vectors)
.include inc/clock_stim.sp
* ph_in: the records start at the input phase 95.625 deg (17/64 of a cycle), where they
* started after the 15 warm-up periods of revision 3, so that they hold the same 64 input
* values in the same order whatever the warm-up's length
.param fs=10e6 fin={31*fs/64} ain=0.5 ph_in={95.625 - 360*fin*t_warm}

vdd vdd 0 {vdd}
* the bench's next-stage replica and its drivers on a supply of their own: vdd carries
* the stage alone (its current is the power row's)
vddn vddn 0 {vdd}
rph1 ph1s ph1 100
rph2 ph2s ph2 100
vinp ip 0 sin({vdd/2} {ain} {fin} 0 0 {ph_in})
vinn in 0 sin({vdd/2} {-ain} {fin} 0 0 {ph_in})
rsp ip inp 1k
rsn in inn 1k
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
* only what the control section and the post script read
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
* the warm-up, then 64 records
let tstop = t_warm + 6.4u
tran 0.05n $&tstop 0 0.2n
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
