* The whole stage as cir/spolt.sp wires it, with loop-break points for the AC benches
* (gain, loop, noise). Bench copy of the top level: keep it equal to cir/spolt.sp but for
* the probe sources (tests/test_benches.py compares the two).
* Break points (all 0 V / 0 A at DC, AC set by the deck; the n-side sources are at 180 degrees):
*   differential loop: vinjp from top plate xp to the core's inn (node cinn),
*                      vinjn from xn to the core's inp (cinp); iinjp/iinjn into xp/xn
*   common-mode loop:  vinjc from cmfb_sc's output (cmfb) to the core's cmfb gate (cmfbc);
*                      iinjc into cmfb
xbias vdd 0 vbtail vbtc vbn vbp vbbn vbbp vbcm vcm_in vocm 0 bias_casc
xsamp vdd 0 inp inn xp xn outp outn vcm_in ph1 ph2 sampler
vinjp cinn xp dc 0 ac 0
vinjn cinp xn dc 0 ac 0 180
iinjp 0 xp dc 0 ac 0
iinjn 0 xn dc 0 ac 0 180
xcore vdd 0 cinp cinn outp outn cmfbc vbtail vbtc vbn vbp vbbn vbbp spolt_core
xcmfb vdd 0 outp outn cmfb vocm vbcm ph1 ph2 cmfb_sc
vinjc cmfbc cmfb dc 0 ac 0
iinjc 0 cmfb dc 0 ac 0
xwop outp 0 cparasitic c=200f
xwon outn 0 cparasitic c=200f
xwxp xp 0 cparasitic c=20f
xwxn xn 0 cparasitic c=20f
xwcm cmfb 0 cparasitic c=30f
