* warm_check: the stage's normal state at the end of the warm-up (control-language block,
* included in a deck's .control after its transient; meas/warm.py is the same check for the
* benches that run from Python, docs/benches.md "Warm-up check").
* The deck first sets, in the transient's plot:
*   warm_ci  v(vcm_in)   warm_x1 v(xp)    warm_x2 v(xn)
*   warm_o1  v(outp)     warm_o2 v(outn)  warm_cmr v(vocm)
*   warm_xp_mv = the top plates' common mode, (v(xp) + v(xn)) / 2, against vcm_in's
*                operating value (vcm_in at t = 0, where nothing loads it) at the end of the
*                last warm-up sample phase (t_xp_warm, 0.1 ns before ph1 falls, S2 closed),
*                at most 10 mV (their difference there is the input's current through S2,
*                which a fast full-scale tone makes up to 30 mV in the normal state:
*                printed as warm_xdiff_mv, not bounded);
*   warm_cm_mv = |output CM - vocm| at the end of the last warm-up hold (t_cm_warm, 0.1 ns
*                before ph2 falls), at most 5 mV.
* t_xp_warm and t_cm_warm are the vectors that the deck's generated stimulus include makes
* (.csparam, benches/gen_stim.py: WARM, T_XP, T_CM), so that every deck reads the warm-up
* it runs.
* warm_bad = 1 when either is over its bound (or not a number): the deck then prints its
* figures as sentinels. Both figures are printed, and written to warm_check.txt for a post
* script (meas/warm.py read_check).
let warm_ci0 = warm_ci[0]
meas tran warm_x1e find warm_x1 at=$&t_xp_warm
meas tran warm_x2e find warm_x2 at=$&t_xp_warm
meas tran warm_o1e find warm_o1 at=$&t_cm_warm
meas tran warm_o2e find warm_o2 at=$&t_cm_warm
meas tran warm_cmre find warm_cmr at=$&t_cm_warm
let warm_xp_mv = 1e3 * abs((warm_x1e + warm_x2e) / 2 - warm_ci0)
let warm_xdiff_mv = 1e3 * abs(warm_x1e - warm_x2e)
echo "warm_xdiff_mv = $&warm_xdiff_mv"
let warm_cm_mv = 1e3 * abs((warm_o1e + warm_o2e) / 2 - warm_cmre)
echo "warm_xp_mv = $&warm_xp_mv"
echo "warm_cm_mv = $&warm_cm_mv"
echo "warm_xp_mv = $&warm_xp_mv" > warm_check.txt
echo "warm_cm_mv = $&warm_cm_mv" >> warm_check.txt
echo "warm_xdiff_mv = $&warm_xdiff_mv" >> warm_check.txt
let warm_bad = 1
if warm_xp_mv le 10
  if warm_cm_mv le 5
    let warm_bad = 0
  end
end
* as a string variable, which later plots (op, ac, noise) can read
set warm_bad_v = "$&warm_bad"
