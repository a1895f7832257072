spolt margins: V_DS - V_DSsat of every MOS of spolt_core at its hold operating point
* Recorded run `make margins` (benches/extra/margins.toml; design review of the plan, D8).
* The core with the project's bias block, as in benches/core_gain.sp: every bias port and
* the references vcm_in, vocm and vbcm from bias_casc; cmfb follows the steady state of the
* switched-capacitor CMFB (docs/blocks.md, cmfb contract: cmfb - vbcm = out_cm - vocm), so
* the output CM sits where the CMFB puts it in hold. The inputs' CM is vcm_in (the top
* plates' level in hold); their difference closes a DC loop that puts the differential
* output at v(vod): v(inp) - v(inn) = v(vod) - v(outp, outn), so the output lies
* 1/(1 + A) of v(vod) short of it (about 1e-4 at the core's gain).
* Three operating points: v(outp, outn) = 0, +1 V and -1 V (1.0 to 2.0 V a side at 3.0 V).
* At each, `show` writes vds and vdss of every device to margins_0.txt, margins_p1.txt and
* margins_m1.txt in the run folder; meas/margins_post.py reads them (every MOS under the
* core's instance xc, grouped by block: xota, xbn, xbp) and prints the figures.
* The instance names are short because `show` cuts device names at 21 characters.
.include ../../cir/bias.sp

vdd vdd 0 {vdd}
xbias vdd 0 vbtail vbtc vbn vbp vbbn vbbp vbcm vcm_in vocm vdd bias_casc
xc vdd 0 inp inn outp outn cmfb vbtail vbtc vbn vbp vbbn vbbp spolt_core
vvod vod 0 dc 0
binp inp 0 v = v(vcm_in) + 0.5 * (v(vod) - v(outp) + v(outn))
binn inn 0 v = v(vcm_in) - 0.5 * (v(vod) - v(outp) + v(outn))
bcm cmfb 0 v = v(vbcm) + 0.5 * (v(outp) + v(outn)) - v(vocm)

.option klu method=gear reltol=1e-5
.control
set width=400
op
let od = v(outp) - v(outn)
let oc = 0.5 * (v(outp) + v(outn))
echo "out_diff_0_v = $&od"
echo "out_cm_0_v = $&oc"
show all : vds vdss > margins_0.txt
alter vvod dc = 1
op
let od = v(outp) - v(outn)
echo "out_diff_p1_v = $&od"
show all : vds vdss > margins_p1.txt
alter vvod dc = -1
op
let od = v(outp) - v(outn)
echo "out_diff_m1_v = $&od"
show all : vds vdss > margins_m1.txt
.endc
.end
