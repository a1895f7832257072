* startup_dip: bias_casc restarts after a supply dip to vdip (1.0 V: D11)
*
* The structure of benches/startup.sp, with the supply steady at {vdd} from t = 0 (the
* operating point is the running cell; the start-up starts it if not), then a dip: down to
* vdip in 1 us (5 to 6 us), 10 us at vdip, back to {vdd} in 1 us (16 to 17 us), steady to
* 30 us. The cell must start again on the way back. At 1.0 V the cell still carries a few
* uA (ibmon_dip_ua), so benches/extra/startup_long.toml also runs vdip = 0.5 V and 0 V,
* where it is off (nA) and the start-up's sx node has followed the supply down.
*   restart_us    from the supply back at 90% of {vdd} until ibmon stays within 2% of its
*                 end value (0 if it was there before); 99 if ibmon is still moving in the
*                 last 2 us, or its end value or its value before the dip is off 20 uA by
*                 more than 30%, or the start-up leg carries >= 1 uA at the end
*   ibmon_pre_ua  ibmon at 5 us, before the dip;  ibmon_dip_ua  at 16 us, end of the dip
*   ibmon_ua      ibmon at the end (20 uA at tt)
*   leg_ua        start-up leg at the end: injector (v(vdd) - v(su_s)) / 20k plus weak
*                 pull-down v(sw) / 20k (rppd, 20 kohm at tt, +-10% at the resistor corners)
*   sx_dip_v      the start-up's sx node at the end of the dip (low: the injector is armed)
*   restart_rise_us  the same end point as restart_us, from the start of the rise (16 us)
* Load: 3 pF on each bias net to the rail of the gates it drives in the core, 1 pF on vocm
* and vcm_in, as in benches/startup.sp.

* vdip: the supply at the bottom of the dip (1.0 V, D11); `--at vdip=...` moves it
.param vdip = 1.0
vdd1 vdd1 0 pwl(0 {vdd} 5u {vdd} 6u {vdip} 16u {vdip} 17u {vdd})
vm1  vdd1 ib1 0

xb1 vdd1 0 t1 tc1 n1 p1 bn1 bp1 cm1 ci1 co1 ib1 bias_casc

* gate loads of the core: PMOS gates to vdd, NMOS gates to vss
xl1t  vdd1 t1  cparasitic c=3p
xl1tc vdd1 tc1 cparasitic c=3p
xl1p  vdd1 p1  cparasitic c=3p
xl1bn vdd1 bn1 cparasitic c=3p
xl1n  n1  0    cparasitic c=3p
xl1bp bp1 0    cparasitic c=3p
xl1cm cm1 0    cparasitic c=3p
xl1ci ci1 0    cparasitic c=1p
xl1co co1 0    cparasitic c=1p

.options klu method=gear reltol=1e-4 rshunt=1e12
.save vdd1 vm1#branch xb1.su_s xb1.sw xb1.sx

.control
tran 2n 30u
let tend = 30u
let iset = 20u
let i1 = vm1#branch
let n1 = length(i1) - 1
let i1fin = i1[n1]
let vfin = v(vdd1)[n1]
* the supply is back at 90% at t90 (linear rise from the dip at 16 us to vfin at 17 us)
meas tran vlow find v(vdd1) at=16u
let t90 = 16u + 1u * (0.9 * vfin - vlow) / (vfin - vlow)
let bad1 = abs(i1 - i1fin) gt 0.02 * abs(i1fin)
let tlast1 = vecmax(time * bad1)
let rs = tlast1 - t90
if rs lt 0
  let rs = 0
end
let rr = tlast1 - 16u
if rr lt 0
  let rr = 0
end
meas tran ipre find vm1#branch at=5u
meas tran idip find vm1#branch at=16u
meas tran sxdip find v(xb1.sx) at=16u
let leg1 = (v(vdd1)[n1] - v(xb1.su_s)[n1]) / 20k + v(xb1.sw)[n1] / 20k
let restart_us = rs * 1e6
let restart_rise_us = rr * 1e6
let ibmon_pre_ua = ipre * 1e6
let ibmon_dip_ua = idip * 1e6
let ibmon_ua = i1fin * 1e6
let leg_ua = leg1 * 1e6
let sx_dip_v = sxdip
if tlast1 gt tend - 2u
  let restart_us = 99
end
if abs(i1fin - iset) gt 0.3 * iset
  let restart_us = 99
end
if abs(ipre - iset) gt 0.3 * iset
  let restart_us = 99
end
if leg1 ge 1u
  let restart_us = 99
end
print ibmon_pre_ua ibmon_dip_ua ibmon_ua leg_ua sx_dip_v restart_rise_us
print restart_us
.endc
.end
