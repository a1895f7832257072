spolt loop: differential and common-mode loop gain by double injection (docs/benches.md, "loop", D4, D14)
* One transient: the warm-up (benches/gen_stim.py WARM periods), a hold (ph2), then a sample
* phase (ph1), each HOLD_AC long (benches/inc/holdsample_stim.sp).
* Hold configuration (ph2): the floating nodes (top plates xp, xn; the CMFB node cmfb) get
* one charge fixture each (a bench source through 1 GH) at their transient values; the
* differential loop is broken at the OTA inputs (benches/inc/stage_open.sp), the CM loop at
* the core's cmfb gate. Sample configuration (ph1, S4 closed, S3 and S5 open; second
* review, case 2): the CM loop again, where the output load is over six times lighter; the
* top plates sit on vcm_in through S2 and keep their fixtures at the transient's values.
* meas/loop_post.py combines the runs (Middlebrook) and prints pm_deg (worst crossing) and
* cm_pm_deg (the worse of the two configurations).
.include ../cir/spolt.sp
.include inc/nextstage.sp
* the clock (benches/gen_stim.py): vph1, vph2, and the instants t_hold_end, t_sample_end,
* t_sample_read, t_warm, t_xp_warm, t_cm_warm (.param and control-section vectors)
.include inc/holdsample_stim.sp
.include inc/stage_open.sp

vdd vdd 0 {vdd}
* the bench's next-stage replica and its drivers on a supply of their own: vdd carries
* the stage alone (its current is the power row's)
vddn vddn 0 {vdd}
rph1 ph1s ph1 100
rph2 ph2s ph2 100
vin ic 0 {vdd/2}
rsp ic inp 1k
rsn ic inn 1k
vrst vrst 0 {vdd/2}
xnsp vddn 0 outp ph1 ph2 vrst capp_t capp_b gs5p nextstage
xnsn vddn 0 outn ph1 ph2 vrst capn_t capn_b gs5n nextstage
* charge fixtures (D14)
lfxp xp fxp 1G
vfxp fxp 0 dc {vdd/3}
lfxn xn fxn 1G
vfxn fxn 0 dc {vdd/3}
* the replica's S5 gates (bootstrapped: a floating island at DC) held at their transient
* values, one fixture each (benches/inc/nextstage.sp, port gs5); 0 V at the start: in the
* first ph2 the gate then has no DC path but the fixture (the replica's boost capacitor is
* charged only in ph1), so that the fixture carries no current into the transient
lfgp gs5p fgp 1G
vfgp fgp 0 dc 0
lfgn gs5n fgn 1G
vfgn fgn 0 dc 0
lfcm cmfb fcm 1G
vfcm fcm 0 dc {vdd/3}

* The boosters' local loops (design review F3, D4), beside the stage: each booster (its
* schematic, as in the boost bench) closed at DC around copies of the two branches it
* drives, with the drawn core's wiring on fn, gcn, fp and gcp, and on its own lsp, lsn and tl
* with boost_n's wells' junctions (benches/inc/boost_branches.sp, lsload),
* on the stage's own bias nets; its inputs take the AC drive through 1 uF (1 Gohm from the
* cascode sources: no DC current). The local loop gain is the return at the cascode sources
* over the drive: T = -(v(f_p) - v(f_n)), measured in its own AC run at the hold operating
* point, so that meas/loop_post.py reads each booster's crossing against the main loop's
* crossing of the same run. The copies' cascode drains sit at vdd/2, the output CM, on a
* bench source of their own (they carry 300 uA each).
.include inc/boost_branches.sp
vlvo lvo 0 {vdd/2}
xlnp vdd 0 lfnp lgnp lvo vbtail vbtc vbn vbcm vcm_in nbranch cfn=c_fnp cgc=c_gcnp
xlnn vdd 0 lfnn lgnn lvo vbtail vbtc vbn vbcm vcm_in nbranch cfn=c_fnn cgc=c_gcnn
xlbn vdd 0 linp linn lgnn lgnp vbbn boost_n
xlsn 0 xlbn.lsp xlbn.lsn xlbn.tl lsload clsp=c_bnlsp clsn=c_bnlsn cwell=c_bnwell ctl=c_bntl ctlw=c_bntlw
rlnp lfnp linp 1G
rlnn lfnn linn 1G
clnp linp lsnp 1u
clnn linn lsnn 1u
vlnp lsnp 0 dc 0 ac 0
vlnn lsnn 0 dc 0 ac 0 180
xlpp vdd 0 lfpp lgpp lvo vbp pbranch cfp=c_fpp cgp=c_gcpp
xlpn vdd 0 lfpn lgpn lvo vbp pbranch cfp=c_fpn cgp=c_gcpn
xlbp vdd 0 lipp lipn lgpn lgpp vbbp boost_p
xlsp 0 xlbp.lsp xlbp.lsn xlbp.tl lsload clsp=c_bplsp clsn=c_bplsn ctl=c_bptl
rlpp lfpp lipp 1G
rlpn lfpn lipn 1G
clpp lipp lspp 1u
clpn lipn lspn 1u
vlpp lspp 0 dc 0 ac 0
vlpn lspn 0 dc 0 ac 0 180
.save v(lfnp) v(lfnn) v(lfpp) v(lfpn)

* KLU: with the sparse solver the first step of this transient failed ("timestep too small")
* at three of the four corners once the core was extracted (docs/notes.md)
.option klu method=gear reltol=1e-4 rshunt=1e12
* start (benches/gen_stim.py, "First period"): the run starts in ph2 with the stage in its
* hold state: the top plates at their hold value (vcm_in plus k_plate times the bottom
* plates' step from the input CM to vocm) and the CMFB node at vbcm (the CMFB's balance:
* cmfb - vbcm = out_cm - vocm) through their charge fixtures, whose sources the control
* section sets to the references' operating values before the transient, and the outputs
* at vocm (st_co, .ic without uic: for the transient's operating point only)
.param st_co=0
.ic v(outp)={st_co} v(outn)={st_co}
.save v(vdd) v(xp) v(xn) v(cmfb) v(gs5p) v(gs5n) v(outp) v(outn) v(vocm) v(cinn) v(cinp) v(cmfbc) i(vinjp) i(vinjn) i(vinjc) v(vcm_in) v(vbcm)
.control
* the references' operating values for the start (fixtures and .ic above)
op
let st_ci = v(vcm_in)
let st_co = v(vocm)
let st_cm = v(vbcm)
let st_x = st_ci + k_plate * (st_co - v(vdd) / 2)
alterparam st_co = $&st_co
reset
alter @vfxp[dc] = $&st_x
alter @vfxn[dc] = $&st_x
alter @vfcm[dc] = $&st_cm
tran 0.1n $&t_sample_end 0 0.5n
let warm_ci = v(vcm_in)
let warm_x1 = v(xp)
let warm_x2 = v(xn)
let warm_o1 = v(outp)
let warm_o2 = v(outn)
let warm_cmr = v(vocm)
.include inc/warm_check.sp
meas tran h_xp find v(xp) at=$&t_hold_end
meas tran h_xn find v(xn) at=$&t_hold_end
meas tran h_cm find v(cmfb) at=$&t_hold_end
meas tran h_gp find v(gs5p) at=$&t_hold_end
meas tran h_gn find v(gs5n) at=$&t_hold_end
meas tran s_xp find v(xp) at=$&t_sample_read
meas tran s_xn find v(xn) at=$&t_sample_read
meas tran s_cm find v(cmfb) at=$&t_sample_read
meas tran s_gp find v(gs5p) at=$&t_sample_read
meas tran s_gn find v(gs5n) at=$&t_sample_read
* keep the transient's values as variables: later plots cannot see the tran plot's vectors
set h_xp = "$&h_xp"
set h_xn = "$&h_xn"
set h_cm = "$&h_cm"
set h_gp = "$&h_gp"
set h_gn = "$&h_gn"
set s_xp = "$&s_xp"
set s_xn = "$&s_xn"
set s_cm = "$&s_cm"
set s_gp = "$&s_gp"
set s_gn = "$&s_gn"
* ---- hold configuration
alter @vph1[dc] = 0
let vdd_v = v(vdd)[0]
set vddv = "$&vdd_v"
alter @vph2[dc] = $vddv
alter @vfxp[dc] = $h_xp
alter @vfxn[dc] = $h_xn
alter @vfcm[dc] = $h_cm
alter @vfgp[dc] = $h_gp
alter @vfgn[dc] = $h_gn
op
let op_cm = v(cmfb)
echo "hold_op_cmfb_v = $&op_cm"
echo "hold_tran_cmfb_v = $h_cm"
let op_ocm = (v(outp) + v(outn)) / 2
echo "hold_op_outcm_v = $&op_ocm"
* differential, voltage injection
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
ac dec 20 1k 10G
let va = v(xp) - v(xn)
let vb = v(cinn) - v(cinp)
let vo = v(outp) - v(outn)
wrdata loop_dm_v.txt real(va) imag(va) real(vb) imag(vb) real(vo) imag(vo)
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
* differential, current injection
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
ac dec 20 1k 10G
let ib = -i(vinjp) + i(vinjn)
wrdata loop_dm_i.txt real(ib) imag(ib)
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
* common mode, voltage then current injection
alter @vinjc[acmag] = 1
ac dec 20 1k 10G
let va = v(cmfb)
let vb = v(cmfbc)
wrdata loop_cmh_v.txt real(va) imag(va) real(vb) imag(vb)
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 20 1k 10G
let ib = -i(vinjc)
wrdata loop_cmh_i.txt real(ib) imag(ib)
alter @iinjc[acmag] = 0
* the boosters' local loops (1 differential: 0.5 on each input, opposite)
alter @vlnp[acmag] = 0.5
alter @vlnn[acmag] = 0.5
alter @vlpp[acmag] = 0.5
alter @vlpn[acmag] = 0.5
ac dec 20 1k 10G
let tbn = -(v(lfnp) - v(lfnn))
let tbp = -(v(lfpp) - v(lfpn))
wrdata loop_boost.txt real(tbn) imag(tbn) real(tbp) imag(tbp)
alter @vlnp[acmag] = 0
alter @vlnn[acmag] = 0
alter @vlpp[acmag] = 0
alter @vlpn[acmag] = 0
* ---- sample configuration (ph1)
alter @vph1[dc] = $vddv
alter @vph2[dc] = 0
alter @vfxp[dc] = $s_xp
alter @vfxn[dc] = $s_xn
alter @vfcm[dc] = $s_cm
alter @vfgp[dc] = $s_gp
alter @vfgn[dc] = $s_gn
op
let op_cm = v(cmfb)
echo "sample_op_cmfb_v = $&op_cm"
echo "sample_tran_cmfb_v = $s_cm"
alter @vinjc[acmag] = 1
ac dec 20 1k 10G
let va = v(cmfb)
let vb = v(cmfbc)
wrdata loop_cms_v.txt real(va) imag(va) real(vb) imag(vb)
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 20 1k 10G
let ib = -i(vinjc)
wrdata loop_cms_i.txt real(ib) imag(ib)
.endc
.end
