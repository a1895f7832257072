spolt core_gain: open-loop DC differential gain of spolt_core alone (the drawn core)
* The core with the project's bias block (cir/bias.sp) for every bias port and for the
* references vcm_in (vdd/3, an rhigh divider), vocm (vdd/2) and vbcm (the nominal cmfb).
* Inputs: both at vcm_in, the input pair's common mode in hold; the AC drive is differential.
* Output CM: cmfb follows the steady state of the switched-capacitor CMFB (docs/blocks.md,
* cmfb contract: cmfb - vbcm = out_cm - vocm), written as one bench source, so the outputs
* sit at vdd/2 without the switches and phases of cmfb_sc. The core is symmetric at DC
* (its extraction adds capacitance only), so the differential output sits at zero with
* no differential feedback; the deck checks both.
* dc_gain_db: |v(outp,outn)| / |v(inp,inn)| at 1 mHz. It is the sentinel 0 if the operating
* point is wrong or latched: the outputs more than 10 mV apart, or their CM more than 100 mV
* off vdd/2 (far beyond the 15 to 29 mV by which the bias references move the CM at the
* corners, docs/notes.md; far below a railed output).
.include ../cir/bias.sp

vdd vdd 0 {vdd}
xbias vdd 0 vbtail vbtc vbn vbp vbbn vbbp vbcm vcm_in vocm vdd bias_casc
xcore vdd 0 inp inn outp outn cmfb vbtail vbtc vbn vbp vbbn vbbp spolt_core
vip inp vcm_in dc 0 ac 0.5
vin inn vcm_in dc 0 ac 0.5 180
bcm cmfb 0 v = v(vbcm) + 0.5 * (v(outp) + v(outn)) - v(vocm)

.option klu method=gear reltol=1e-5
.control
op
let diff_mv = 1e3 * (v(outp) - v(outn))
let cm_mv = 1e3 * (0.5 * (v(outp) + v(outn)) - v(vdd) / 2)
echo "out_diff_mv = $&diff_mv"
echo "out_cm_mv = $&cm_mv"
let bad = 0
if abs(diff_mv) gt 10
  let bad = 1
end
if abs(cm_mv) gt 100
  let bad = 1
end
set badv = "$&bad"
ac lin 1 1m 1m
let g = db(mag(v(outp) - v(outn)) / mag(v(inp) - v(inn)))
let gg = g
let e = $badv
if e gt 0
  echo "note: the outputs are apart or far off vdd/2 at the operating point: dc_gain_db is the sentinel"
  let gg = 0
end
echo "dc_gain_db = $&gg"
.endc
.end
