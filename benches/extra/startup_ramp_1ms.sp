* startup_ramp_1ms: bias_casc start-up with a 1 ms supply ramp from the all-zero state (D11)
*
* The structure of benches/startup.sp (its first copy, xb1), with the ramp 1000 times
* slower: the supply ramps 0 -> {vdd} in 1 ms and stays there to 1.2 ms. A slow ramp lets
* every node follow the supply, so the start-up cannot rely on the gate coupling of a fast
* edge (Csx holding sx low): the weak pull-down and the sense device must arm and disarm it.
*   startup_ms  from the supply reaching 90% (0.9 ms) until ibmon stays within 2% of its
*               end value (0 if it was there before); 99 if ibmon is still moving in the
*               last 0.1 ms of the run, or its end value is off 20 uA by more than 30%, or the
*               start-up leg carries >= 1 uA at the end
*   ibmon_ua    the monitor current at the end (20 uA at tt)
*   leg_ua      start-up leg at the end: injector (v(vdd) - v(su_s)) / 20k plus weak
*               pull-down v(sw) / 20k (both rppd of 20 kohm at tt, +-10% at the resistor
*               corners), as in benches/startup.sp
*   vdd_on_v    the lowest supply at which ibmon is within 10% of its end value (where the
*               bias has started on the way up)
* Run: tran 20n 1.2m (20 ns steps at most: coarse for the ramp, enough for a start-up that
* takes tenths of a microsecond). Load: 3 pF on each bias net to the rail of the gates it
* drives in the core, 1 pF on vocm and vcm_in, as in benches/startup.sp.

vdd1 vdd1 0 pwl(0 0 1m {vdd})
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

* the operating point at t = 0 has the supply at 0 V: the all-zero state (no uic; rshunt
* lets it converge with the cell's nets floating, as in benches/startup.sp)
.options klu method=gear reltol=1e-4 rshunt=1e12
.save vdd1 vm1#branch xb1.su_s xb1.sw xb1.sx

.control
tran 20n 1.2m
let tend = 1.2m
let iset = 20u
let i1 = vm1#branch
let n1 = length(i1) - 1
let i1fin = i1[n1]
let bad1 = abs(i1 - i1fin) gt 0.02 * abs(i1fin)
let tlast1 = vecmax(time * bad1)
let su1 = tlast1 - 0.9m
if su1 lt 0
  let su1 = 0
end
let on1 = abs(i1 - i1fin) le 0.1 * abs(i1fin)
let von = vecmin(v(vdd1) * on1 + 100 * (1 - on1))
let leg1 = (v(vdd1)[n1] - v(xb1.su_s)[n1]) / 20k + v(xb1.sw)[n1] / 20k
let startup_ms = su1 * 1e3
let ibmon_ua = i1fin * 1e6
let leg_ua = leg1 * 1e6
let vdd_on_v = von
let vdd_end_v = v(vdd1)[n1]
if tlast1 gt tend - 0.1m
  let startup_ms = 99
end
if abs(i1fin - iset) gt 0.3 * iset
  let startup_ms = 99
end
if leg1 ge 1u
  let startup_ms = 99
end
print ibmon_ua leg_ua vdd_on_v vdd_end_v
print startup_ms
.endc
.end
