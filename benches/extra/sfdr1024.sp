spolt sfdr1024: 2 Vppd coherent sine at 497/1024 fs, 1024 held samples (make sfdr1024)
* The circuit, phases, sources, next-stage replicas, options and max step of benches/sfdr.sp,
* with fin = 497/1024 fs (497 and 1024 coprime; next to sfdr's 31/64): 15 warm-up periods,
* then 1024 records at the end of each hold. tstop = (15 + 1024)/fs, as sfdr.sp's
* (15 + 64)/fs: the last read, 97.9 ns into period 1038, is 2.1 ns before it.
* meas/sfdr1024_post.py --n 1024 --k 497 reads sfdr1024_held.txt and prints sfdr_dbc,
* sndr_db, thd_db (meas/spectrum.py) and cm_err_mv at the first record (D9).
*
* What is written: outp, outn and vocm at the read instants only, 97.9 ns into each of the
* 1039 periods (warm-up included), 1039 rows. The post reads nothing but the held value
* at these instants and the CM at the first record; the run's whole waveform is about 1.2M
* time points (sfdr.sp's 7.9 us has 88811), some 130 MB as text, and even a 0.5 ns grid
* would be 208k rows. The values come from ngspice's `interpolate` with polydegree 1: the
* same linear interpolation between the two neighbouring time points that meas/wave.py's
* sample_at does on sfdr.sp's full waveform. Checked on a copy of this deck that differs
* only in fin (31/64 fs), tstop and the tran's stop (7.9 us) and the count of read instants
* (79), and that also wrote its full waveform (signoff sim at tt, extracted core): at every
* read instant the written outp, outn and vocm are within 0.1 nV, and the held
* differential value within 0.13 nV, of the full waveform's linear interpolation (the
* limit is 1 uV); meas/sfdr_post.py on the full waveform and meas/sfdr1024_post.py --n 64
* --k 31 on the written file printed the same figures (sfdr_dbc 101.537, sndr_db 96.750,
* cm_err_mv 0.0082).
.include ../../cir/spolt.sp
.include ../inc/nextstage.sp
* the normal clock after a first ph2 (benches/gen_stim.py): vph1, vph2
.include ../inc/clock_long_stim.sp
.param fs=10e6 fin={497*fs/1024} ain=0.5 tstop={1039/fs} ph_in=0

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
tran 0.05n 103.9u 0 0.2n
let warm_ci = v(x1.vcm_in)
let warm_x1 = v(x1.xp)
let warm_x2 = v(x1.xn)
let warm_o1 = v(outp)
let warm_o2 = v(outn)
let warm_cmr = v(x1.vocm)
.include ../inc/warm_check.sp
* copies on the transient's plot under plain names, so that the new plot can name them
let op = v(outp)
let on = v(outn)
let vocm = v(x1.vocm)
* the transient's plot by its name ({$tplot} below), whatever number ngspice gave it
set tplot = $curplot
* a plot whose scale is the read instants: 97.9 ns into each of the 1039 periods
set curplot = new
let tread = 97.9e-9 + 100e-9 * vector(1039)
setscale tread
set polydegree = 1
let hop = interpolate({$tplot}.op)
let hon = interpolate({$tplot}.on)
let hvocm = interpolate({$tplot}.vocm)
wrdata sfdr1024_held.txt hop hon hvocm
.endc
.end
