spolt noise: total differential output noise in hold, an estimate (docs/benches.md, "noise", D12, D14)
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* noise of this clocked stage is an ESTIMATE: .noise of the hold configuration from 1 kHz
* to 10 GHz at the differential output (ota_uv), plus the sampled kT/C of the flip-around
* (ktc_uv = sqrt(2 k T / (beta Cs)), D12), with beta and Cs measured in this deck at the
* run's temperature, at 1 MHz, through the loop-break sources of benches/inc/stage_open.sp:
*  - a unit differential current into the top plates, loop closed: the charge goes onto
*    Cs, so Cs = 1 / (2 pi f |v(outp,outn)|); the current through the break sources into
*    the OTA's inputs gives their capacitance Cg = |i| / (2 pi f |v(cinn,cinp)|);
*  - a voltage injected at the break: the plate side then sees Cs against the rest of the
*    plate's capacitance, beta_a = |v(xp,xn) / v(outp,outn)| (the OTA input carries no
*    signal current in that run);
*  - beta = 1 / (1/beta_a + Cg/Cs), the whole plate capacitance with the OTA's input.
* total_uv = sqrt(ota_uv^2 + ktc_uv^2); ota_uv and total_uv are the sentinel 999 when the
* stage is not in its normal state at the end of the warm-up (benches/inc/warm_check.sp).
* The operating point comes from the transient's end state through one charge fixture per
* floating node (D14), printed beside the transient's value.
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
* the run's temperature in kelvin, read as a node voltage
btk tk 0 v=temper+273.15
rtk tk 0 1meg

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
* the first operating point and the transient keep only what is read from them (the
* references, the warm-up check, the end state); every analysis after the
* transient keeps every vector (`save all` there)
.save v(vdd) v(vcm_in) v(vocm) v(vbcm) v(xp) v(xn) v(cmfb) v(gs5p) v(gs5n) v(outp) v(outn)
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
let n_end = length(time) - 1
let e_xp = v(xp)[n_end]
let e_xn = v(xn)[n_end]
let e_cm = v(cmfb)[n_end]
let e_gp = v(gs5p)[n_end]
let e_gn = v(gs5n)[n_end]
alter @vph1[dc] = 0
let vdd_v = v(vdd)[0]
set vddv = "$&vdd_v"
alter @vph2[dc] = $vddv
alter @vfxp[dc] = $&e_xp
alter @vfxn[dc] = $&e_xn
alter @vfcm[dc] = $&e_cm
alter @vfgp[dc] = $&e_gp
alter @vfgn[dc] = $&e_gn
set tran_cm = "$&e_cm"
op
let op_cm = v(cmfb)
echo "op_cmfb_v = $&op_cm"
echo "tran_cmfb_v = $tran_cm"
let tk = v(tk)
set tk_v = "$&tk"
* beta: loop broken at the OTA inputs (voltage injection)
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
ac lin 1 1meg 1meg
let beta_a = mag(v(xp) - v(xn)) / mag(v(outp) - v(outn))
* kept as a variable: the plots' numbers depend on the analyses run before
set beta_a_v = "$&beta_a"
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
* Cs: unit differential current into the top plates, loop closed
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
ac lin 1 1meg 1meg
let cs = 1 / (2 * pi * 1e6 * mag(v(outp) - v(outn)))
let cg = mag(-i(vinjp) + i(vinjn)) / (2 * pi * 1e6 * mag(v(cinn) - v(cinp)))
set cs_v = "$&cs"
set cg_v = "$&cg"
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
* the noise analysis wants an AC value on its input source (the fixture: open above DC)
alter @vfxp[acmag] = 1
* ngspice runs .noise with the sparse solver only
option sparse
noise v(outp,outn) vfxp dec 20 1k 10G
* the noise command leaves its integrated plot current (onoise_total)
* onoise_total is already the rms voltage over the band (checked: an RC gives sqrt(kT/C))
let ota_uv = onoise_total * 1e6
let beta = 1 / (1 / $beta_a_v + $cg_v / $cs_v)
let ktc_uv = sqrt(2 * 1.380649e-23 * $tk_v / (beta * $cs_v)) * 1e6
let total_uv = sqrt(ota_uv^2 + ktc_uv^2)
let cs_pf = $cs_v * 1e12
let cg_pf = $cg_v * 1e12
let temp_c = $tk_v - 273.15
echo "note: noise figures are an estimate from .noise in hold plus sampled kT/C"
echo "beta = $&beta"
echo "cs_pf = $&cs_pf"
echo "cg_pf = $&cg_pf"
echo "temp_c = $&temp_c"
let wb = $warm_bad_v
if wb gt 0
  echo "note: the stage is not in its normal state at the end of the warm-up: the noise figures are sentinels"
  let ota_uv = 999
  let total_uv = 999
end
echo "ota_uv = $&ota_uv"
echo "ktc_uv = $&ktc_uv"
echo "total_uv = $&total_uv"
.endc
.end
