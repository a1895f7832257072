spolt gain: DC differential gain in the hold configuration (docs/benches.md, "gain", D6, D14)
* The whole stage runs its warm-up (benches/gen_stim.py WARM periods) and a hold (HOLD_AC)
* with zero input (benches/inc/hold_stim.sp, tstop_held); the transient's
* end state then seeds the operating point: the floating nodes (top plates xp, xn and the
* CMFB node) each get one charge fixture (a bench source through 1 GH) set to their
* transient values, the phases are set to their hold levels, and the .op is compared with
* the transient at the core's internal nodes: more than 10 mV apart anywhere (a latched or
* metastable operating point) and dc_gain_db is printed as the sentinel 0.
* Two fixtures are trimmed by the bench from the outputs, since the OTA's input and the
* CMFB node are open at DC and both reach the outputs with gains of 1e4 and more: a bare
* source would have to hold xp - xn, or cmfb, to the transient's value within a fraction
* of a microvolt, finer than the transient resolves its node values (reltol 1e-4) and
* finer than the slow drift of a 1 us hold. With mismatch the untrimmed .op lay 13 to
* 1300 mV off (docs/notes.md). Trims: v(fxn) = v(fxn0) - 0.1 (v(outp,outn) - v(dref)),
* v(fcm) = v(fcm0) + 0.1 (out_cm - v(cmref)), dref and cmref the transient's differential
* and CM output (benches/inc/gain_fixture.sp). The trims are linear in the AC too, where
* they close loops through the outputs; the AC block therefore solves the gain from three
* drives (benches/inc/gain_ac.sp): one fixture driven at a time, the differential output is
* a linear function of the three held nodes (xp, xn, cmfb), whose coefficients the three
* analyses give, and A = (a1 - a2)/2 is the gain from a purely differential input with the
* CMFB node still, whatever the trims' loops. Until revision 4 the bench read one ratio,
* v(outp,outn)/v(xp,xn), under a differential drive: the xn trim's loop cancelled the drive,
* the top plates carried 0.5 V of common mode and only 1 to 3e-4 V differential, and the
* bench printed A / |1 + A_c/20|, A_c the input-CM-to-output-differential gain that
* mismatch makes (design review, H1; 90.0 to
* 110.4 dB at tt over CI's draws where A was 96.1 to 97.1 dB). tests/test_gain_fixture.py
* runs the same fixture and AC blocks around an ideal amplifier: A = 1e5 with A_c = 20,
* and 1e4 with A_c = -16, read within 0.1 dB (the old scheme read both about 94 dB).
* dc_gain_db is also the sentinel 0 when the stage is not in its normal state at the end of
* the warm-up (benches/inc/warm_check.sp: warm_xp_mv, warm_cm_mv).
* dc_gain_db: |A| at 1 mHz (benches/inc/gain_ac.sp), where the fixtures drive the top
* plates (1 GH is 6 Mohm there, the 1 pF plates 1.6e14 ohm), i.e. the OTA's differential
* gain with its real hold-phase loading at zero differential output.
.include ../cir/spolt.sp
.include inc/nextstage.sp
* the hold configuration's clock (benches/gen_stim.py): vph1, vph2, and the instants
* tstop_held, t_warm, t_xp_warm, t_cm_warm (.param and control-section vectors)
.include inc/hold_stim.sp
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
* charge fixtures (D14): one per floating node of the hold configuration, the xn and CMFB
* ones trimmed from the outputs at DC only (benches/inc/gain_fixture.sp)
.include inc/gain_fixture.sp
* the replica's S5 gates (port gs5, benches/inc/nextstage.sp) carry no fixture here: S5's
* resistance at the .op does not enter a DC gain, and a fixture on them stopped this
* transient at its first step (timestep too small, tt; docs/notes.md)

* the swing levels' list (see the control section): 0 in CI, 1 for the gain-curve runs
.param gain_curve = 0
vgcurve gcurve 0 dc {gain_curve}
.save v(gcurve)

* KLU: with the sparse solver the first step of this transient failed ("timestep too small")
* in most mismatch samples once the core was extracted (docs/notes.md)
.option klu method=gear reltol=1e-4 rshunt=1e12
* start (benches/gen_stim.py, "First period"): the run starts in ph2 with the stage in its
* hold state: the top plates at their hold value (vcm_in plus k_plate times the bottom
* plates' step from the input CM to vocm) and the CMFB node at vbcm (the CMFB's balance:
* cmfb - vbcm = out_cm - vocm) through their charge fixtures, whose sources the control
* section sets to the references' operating values before the transient, and the outputs
* at vocm (st_co, .ic without uic: for the transient's operating point only)
.param st_co=0
.ic v(outp)={st_co} v(outn)={st_co}
* the first operating point and the transient keep only what is read from them (the
* references, the warm-up check, the end state and the core's nodes compared below);
* every analysis after the transient keeps every vector (`save all` there)
.save v(vdd) v(vcm_in) v(vocm) v(vbcm) v(xp) v(xn) v(cmfb) v(outp) v(outn) v(gcurve) v(xcore.fn_p) v(xcore.fn_n) v(xcore.gcn_p) v(xcore.gcn_n) v(xcore.fp_p) v(xcore.fp_n) v(xcore.gcp_p) v(xcore.gcp_n) v(xcore.xota.tail) v(xcore.xota.ts) v(xcore.xbn.tl) v(xcore.xbp.tl) v(xcore.xbp.lsp) v(xcore.xbp.lsn) v(xcore.xbn.lsp) v(xcore.xbn.lsn)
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
tran 0.1n $&tstop_held 0 0.5n
save all
let warm_ci = v(vcm_in)
let warm_x1 = v(xp)
let warm_x2 = v(xn)
let warm_o1 = v(outp)
let warm_o2 = v(outn)
let warm_cmr = v(vocm)
.include inc/warm_check.sp
* the transient's end state
let n_end = length(time) - 1
let e_xp = v(xp)[n_end]
let e_xn = v(xn)[n_end]
let e_cm = v(cmfb)[n_end]
set e_xp = "$&e_xp"
set e_cm = "$&e_cm"
* the core's nodes (outputs, fold and source nodes, cascode gates, tail, booster internals)
let e0 = v(outp)[n_end]
let e1 = v(outn)[n_end]
let e2 = v(xcore.fn_p)[n_end]
let e3 = v(xcore.fn_n)[n_end]
let e4 = v(xcore.gcn_p)[n_end]
let e5 = v(xcore.gcn_n)[n_end]
let e6 = v(xcore.fp_p)[n_end]
let e7 = v(xcore.fp_n)[n_end]
let e8 = v(xcore.gcp_p)[n_end]
let e9 = v(xcore.gcp_n)[n_end]
let e10 = v(xcore.xota.tail)[n_end]
let e11 = v(xcore.xota.ts)[n_end]
let e12 = v(xcore.xbn.tl)[n_end]
let e13 = v(xcore.xbp.tl)[n_end]
let e14 = v(xcore.xbp.lsp)[n_end]
let e15 = v(xcore.xbp.lsn)[n_end]
let e16 = v(xcore.xbn.lsp)[n_end]
let e17 = v(xcore.xbn.lsn)[n_end]
* the operating point in the hold configuration, seeded by the fixtures
let vdd_v = v(vdd)[0]
set vddv = "$&vdd_v"
alter @vph2[dc] = $vddv
alter @vph1[dc] = 0
alter @vfxp[dc] = $&e_xp
alter @vfxn[dc] = $&e_xn
let e_od = e0 - e1
alter @vdref[dc] = $&e_od
let e_oc = 0.5 * (e0 + e1)
alter @vcmref[dc] = $&e_oc
alter @vfcm[dc] = $&e_cm
* the trimmed operating point
.include inc/gain_op.sp
let op_xp = v(xp)
echo "op_xp_v = $&op_xp"
echo "tran_xp_v = $e_xp"
let op_cm = v(cmfb)
echo "op_cmfb_v = $&op_cm"
echo "tran_cmfb_v = $e_cm"
let dmax = 0
let d = abs(v(outp) - tran1.e0)
if d gt dmax
  let dmax = d
end
let d = abs(v(outn) - tran1.e1)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.fn_p) - tran1.e2)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.fn_n) - tran1.e3)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.gcn_p) - tran1.e4)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.gcn_n) - tran1.e5)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.fp_p) - tran1.e6)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.fp_n) - tran1.e7)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.gcp_p) - tran1.e8)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.gcp_n) - tran1.e9)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.xota.tail) - tran1.e10)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.xota.ts) - tran1.e11)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.xbn.tl) - tran1.e12)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.xbp.tl) - tran1.e13)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.xbp.lsp) - tran1.e14)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.xbp.lsn) - tran1.e15)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.xbn.lsp) - tran1.e16)
if d gt dmax
  let dmax = d
end
let d = abs(v(xcore.xbn.lsn) - tran1.e17)
if d gt dmax
  let dmax = d
end
let op_diff_mv = dmax * 1e3
echo "op_diff_mv = $&op_diff_mv"
set op_diff = "$&op_diff_mv"
* the zero-output operating point's held nodes, for the swing levels below
let z_fnp = v(xcore.fn_p)
let z_fnn = v(xcore.fn_n)
let z_fpp = v(xcore.fp_p)
let z_fpn = v(xcore.fp_n)
let z_ocm = 0.5 * (v(outp) + v(outn))
set z_fnp = "$&z_fnp"
set z_fnn = "$&z_fnn"
set z_fpp = "$&z_fpp"
set z_fpn = "$&z_fpn"
set z_ocm = "$&z_ocm"
* the AC at that point: the gain solved from three drives
.include inc/gain_ac.sp
let g = gain_db
let od = $op_diff
if od gt 10
  echo "note: the operating point is more than 10 mV from the transient's end state: dc_gain_db is the sentinel"
  let g = 0
end
let wb = $warm_bad_v
if wb gt 0
  echo "note: the stage is not in its normal state at the end of the warm-up: dc_gain_db is the sentinel"
  let g = 0
end
let gg = g
echo "dc_gain_db = $&gg"
* ---- DC gain over the swing (F4 of the design review): the xn trim above places the
* differential output at v(dref); dref is moved to each level and the .op re-solved with
* the trims (benches/inc/gain_op.sp), then the same AC. The
* transient is at zero output, so the 10 mV check above is made at the zero-output point
* only. At each other level the deck compares with the zero-output .op
* the nodes that the boosters hold and that no output level should move (the fold nodes
* fn_p, fn_n and source nodes fp_p, fp_n, with the output CM): a booster that latched or
* lost its loop moves them by tens of mV or more; and it checks that the output reached
* its level. swing_op_diff_mv is the largest of those differences over the levels; above
* 10 mV (or with the zero-output point's check or the warm-up check failed),
* dc_gain_swing_db is the sentinel 0.
* dc_gain_swing_db is the worse of +1 V and -1 V. Levels: -1 and +1 V; with the parameter
* gain_curve = 1 (`make gain-curve`: --at gain_curve=1), also -0.75 to +0.75 V in steps of
* 0.25 V for the datasheet's curve of gain against output level (each level adds an .op
* and an AC, about 1.8 s: kept out of the CI runs).
setplot tran1
let gcurve = v(gcurve)[0]
set gcurve = "$&gcurve"
if $gcurve gt 0.5
  set sw_levels = ( -1 -0.75 -0.5 -0.25 0.25 0.5 0.75 1 )
  set sw_names = ( m100 m075 m050 m025 p025 p050 p075 p100 )
  set sw_k = ( 1 2 3 4 5 6 7 8 )
else
  set sw_levels = ( -1 1 )
  set sw_names = ( m100 p100 )
  set sw_k = ( 1 2 )
end
set sw_dmax = 0
set sw_gend = 1000
foreach k $sw_k
  alter @vdref[dc] = $sw_levels[$k]
.include inc/gain_op.sp
  let dd = abs(v(outp) - v(outn) - $sw_levels[$k])
  let d = abs(v(xcore.fn_p) - $z_fnp)
  if d gt dd
    let dd = d
  end
  let d = abs(v(xcore.fn_n) - $z_fnn)
  if d gt dd
    let dd = d
  end
  let d = abs(v(xcore.fp_p) - $z_fpp)
  if d gt dd
    let dd = d
  end
  let d = abs(v(xcore.fp_n) - $z_fpn)
  if d gt dd
    let dd = d
  end
  let d = abs(0.5 * (v(outp) + v(outn)) - $z_ocm)
  if d gt dd
    let dd = d
  end
  let ddm = dd * 1e3
  let sdm = $sw_dmax
  if ddm gt sdm
    set sw_dmax = "$&ddm"
  end
.include inc/gain_ac.sp
  let g = gain_db
  echo "dc_gain_at_$sw_names[$k]_db = $&g"
  if abs($sw_levels[$k]) gt 0.99
    let gworst = $sw_gend
    if g lt gworst
      set sw_gend = "$&g"
    end
  end
end
let swd = $sw_dmax
echo "swing_op_diff_mv = $&swd"
let gs = $sw_gend
if swd gt 10
  echo "note: at an output level the held nodes moved more than 10 mV from the zero-output operating point: dc_gain_swing_db is the sentinel"
  let gs = 0
end
let od = $op_diff
if od gt 10
  let gs = 0
end
let wb = $warm_bad_v
if wb gt 0
  echo "note: the stage is not in its normal state at the end of the warm-up: dc_gain_swing_db is the sentinel"
  let gs = 0
end
echo "dc_gain_swing_db = $&gs"
.endc
.end
