* gain_ac: the gain bench's AC analysis at the trimmed operating point (control-language
* block, after benches/inc/gain_op.sp; docs/benches.md, "gain").
* The fixtures reach the stage only through the three nodes they hold (the top plates xp,
* xn and the CMFB node cmfb; the trims only sense the outputs), so at 1 mHz the differential
* output is exactly a linear function of those three node voltages:
*   v(outp, outn) = a1 v(xp) + a2 v(xn) + a3 v(cmfb),
* whatever the trims' loops do to the drives. Three AC analyses, each driving one fixture
* (1 V on vfxp, on vfxn, on vfcm), give three such equations in the node voltages that each
* analysis solved; Cramer's rule gives a1, a2, a3, and the differential gain is
* A = (a1 - a2) / 2, the output for xp = +v/2, xn = -v/2 with no common mode and the CMFB node
* still. gain_db (a vector in the last AC plot): |A| in dB, the OTA's differential gain with
* its real hold-phase loading; the sentinel 0 when the output is more than 10 mV off its
* level (gain_level_mv: benches/inc/gain_op.sp) or the three drives are not independent
* (|det| against the product of the drives' largest node voltages under 1e-12), or an
* .op or AC analysis failed (no new plot: v() would read the previous analysis' vectors).
set gac_p0 = "$curplot"
alter @vfxp[acmag] = 1
ac lin 1 1m 1m
let gac_x = v(xp)
let gac_n = v(xn)
let gac_c = v(cmfb)
let gac_o = v(outp) - v(outn)
set gac_p1 = $curplot
alter @vfxp[acmag] = 0
alter @vfxn[acmag] = 1
ac lin 1 1m 1m
let gac_x = v(xp)
let gac_n = v(xn)
let gac_c = v(cmfb)
let gac_o = v(outp) - v(outn)
set gac_p2 = $curplot
alter @vfxn[acmag] = 0
alter @vfcm[acmag] = 1
ac lin 1 1m 1m
alter @vfcm[acmag] = 0
set gac_p3 = "$curplot"
strcmp gac_s1 $gac_p0 $gac_p1
strcmp gac_s2 $gac_p1 $gac_p2
strcmp gac_s3 $gac_p2 $gac_p3
let x1 = {$gac_p1}.gac_x
let n1 = {$gac_p1}.gac_n
let c1 = {$gac_p1}.gac_c
let o1 = {$gac_p1}.gac_o
let x2 = {$gac_p2}.gac_x
let n2 = {$gac_p2}.gac_n
let c2 = {$gac_p2}.gac_c
let o2 = {$gac_p2}.gac_o
let x3 = v(xp)
let n3 = v(xn)
let c3 = v(cmfb)
let o3 = v(outp) - v(outn)
let gac_det = x1 * (n2 * c3 - n3 * c2) - n1 * (x2 * c3 - x3 * c2) + c1 * (x2 * n3 - x3 * n2)
let gac_a1 = o1 * (n2 * c3 - n3 * c2) - n1 * (o2 * c3 - o3 * c2) + c1 * (o2 * n3 - o3 * n2)
let gac_a2 = x1 * (o2 * c3 - o3 * c2) - o1 * (x2 * c3 - x3 * c2) + c1 * (x2 * o3 - x3 * o2)
let gac_scale = (mag(x1) + mag(n1) + mag(c1)) * (mag(x2) + mag(n2) + mag(c2)) * (mag(x3) + mag(n3) + mag(c3))
let gain_db = 0
if mag(gac_det) gt 1e-12 * gac_scale
  let gain_db = db(mag((gac_a1 - gac_a2) / (2 * gac_det)))
else
  echo "note: the three drives are not independent: the gain is the sentinel"
end
if $gac_s1 = 0
  echo "note: an AC analysis was not solved: the gain is the sentinel"
  let gain_db = 0
end
if $gac_s2 = 0
  echo "note: an AC analysis was not solved: the gain is the sentinel"
  let gain_db = 0
end
if $gac_s3 = 0
  echo "note: an AC analysis was not solved: the gain is the sentinel"
  let gain_db = 0
end
if $gain_level_mv gt 10
  echo "note: the output is more than 10 mV from the level asked (v(dref)): the gain is the sentinel"
  let gain_db = 0
end
