* startup: bias_casc start-up from an all-zero state (D11; docs/benches.md, "startup")
*
* Two copies of bias_casc, independent, in one transient:
*   xb1: supply ramps 0 -> {vdd} in 1 us from the all-zero state.  startup_ramp_us is the time
*        from the supply reaching 90% (0.9 us) until ibmon stays within 2% of its end value.
*   xb2: supply steady at {vdd}; the cell starts in its zero-current state (.ic below: PMOS
*        gates at vdd, NMOS gates at 0) with the start-up disarmed (sx at vdd, as if the core
*        had just dropped out), released at t = 0.  startup_forced_us the same way from t = 0.
* startup_us = the worse of the two, or 99 if either does not settle before the last 2 us of
* the run, or an end ibmon is off 20 uA by more than 30%, or a start-up leg carries >= 1 uA at
* the end.  leg_ua = injector leg (v(vdd) - v(su_s)) / 20k plus weak pull-down v(sw) / 20k,
* the larger of the two copies
* (both sense resistors are rppd of 20 kohm at tt, +-10% at the resistor corners).
* Load: each bias net carries 3 pF (cparasitic) to the rail of the gates it drives in the core;
* vocm and vcm_in 1 pF each.

vdd1 vdd1 0 pwl(0 0 1u {vdd})
vdd2 vdd2 0 {vdd}
vm1  vdd1 ib1 0
vm2  vdd2 ib2 0

xb1 vdd1 0 t1 tc1 n1 p1 bn1 bp1 cm1 ci1 co1 ib1 bias_casc
xb2 vdd2 0 t2 tc2 n2 p2 bn2 bp2 cm2 ci2 co2 ib2 bias_casc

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
xl2t  vdd2 t2  cparasitic c=3p
xl2tc vdd2 tc2 cparasitic c=3p
xl2p  vdd2 p2  cparasitic c=3p
xl2bn vdd2 bn2 cparasitic c=3p
xl2n  n2  0    cparasitic c=3p
xl2bp bp2 0    cparasitic c=3p
xl2cm cm2 0    cparasitic c=3p
xl2ci ci2 0    cparasitic c=1p
xl2co co2 0    cparasitic c=1p

* zero-current state of xb2: the initial operating point holds the core's gates off (PMOS
* gates at vdd, NMOS gates at 0) and the start-up disarmed (sx at vdd, as if the core had
* just dropped out); the transient releases them at t = 0.  No uic: xb1's operating point has
* its supply at 0 V, which is the all-zero state.  rshunt (1 Tohm a node, pA) lets that
* operating point converge with the cell's nets floating in the off state; without it the
* op fails and ngspice falls back to a transient op that starts the cell (no forced state).
.ic v(xb2.vpg)={vdd} v(xb2.vcp)={vdd} v(xb2.na)=0 v(xb2.vcn)=0 v(xb2.sx)={vdd}

.options klu method=gear reltol=1e-4 rshunt=1e12
.save vdd1 vdd2 vm1#branch vm2#branch xb1.su_s xb2.su_s xb1.sw xb2.sw

.control
tran 2n 12u
let tend = 12u
let iset = 20u
* run 1: ramp
let i1 = vm1#branch
let n1 = length(i1) - 1
let i1fin = i1[n1]
let bad1 = abs(i1 - i1fin) gt 0.02 * abs(i1fin)
let tlast1 = vecmax(time * bad1)
let su1 = tlast1 - 0.9u
if su1 lt 0
  let su1 = 0
end
* run 2: forced zero state, released at 0
let i2 = vm2#branch
let n2 = length(i2) - 1
let i2fin = i2[n2]
let bad2 = abs(i2 - i2fin) gt 0.02 * abs(i2fin)
let tlast2 = vecmax(time * bad2)
let su2 = tlast2
* start-up legs at the end
let leg1 = (v(vdd1)[n1] - v(xb1.su_s)[n1]) / 20k + v(xb1.sw)[n1] / 20k
let leg2 = (v(vdd2)[n2] - v(xb2.su_s)[n2]) / 20k + v(xb2.sw)[n2] / 20k
let legw = leg1
if leg2 gt leg1
  let legw = leg2
end
let startup_ramp_us = su1 * 1e6
let startup_forced_us = su2 * 1e6
let ibmon_ua = i1fin * 1e6
let ibmon_forced_ua = i2fin * 1e6
let leg_ua = legw * 1e6
let startup_us = startup_ramp_us
if startup_forced_us gt startup_ramp_us
  let startup_us = startup_forced_us
end
if tlast1 gt tend - 2u
  let startup_us = 99
end
if tlast2 gt tend - 2u
  let startup_us = 99
end
if abs(i1fin - iset) gt 0.3 * iset
  let startup_us = 99
end
if abs(i2fin - iset) gt 0.3 * iset
  let startup_us = 99
end
if legw ge 1u
  let startup_us = 99
end
print startup_ramp_us startup_forced_us ibmon_ua ibmon_forced_ua leg_ua
print startup_us
.endc
.end
