* nextstage: the bench's replica of the next stage on one output of Spolt (not a block).
*
* Ports
*   vdd vss  supply
*   out      the stage output it loads
*   ph1 ph2  bench phases at vdd levels (through 100 ohm, 0.2 ns edges)
*   vrst     reset voltage put on ctop in ph1 (vocm for sh and sfdr; the opposite full
*            scale of the coming sample for settle)
*   ctop     the capacitor's plate that joins out through S5 (the MIM's MINUS plate)
*   cbot     the capacitor's sampling plate, held at vss by the bottom-plate switches
*            (the MIM's PLUS plate); both are ports so that benches can read them
*
* Operation
*   ph1: ctop reset to vrst (CMOS switch), cbot at vss (NMOS sb1), S5 open, S5's boost
*        capacitor charged to vdd.
*   ph2: ctop joins out through S5 (bootstrapped NMOS), cbot at vss (NMOS sb2): the output
*        drives 2 pF, starting from vrst.
*   ph2's fall: sb2 opens first (bottom-plate sampling) and fixes the charge on cbot, which
*        is the sample; S5 opens after it (its gate below 0.1 V 1.1 to 2 ns after the edge,
*        fast to slow, dev deck). With sb1, sb2 and the reset switch open, cbot keeps its
*        charge until ph1.
* The two bottom switches in parallel (sb1 on ph1, sb2 on ph2) hold cbot through ph1 and
* ph2 without a logic gate.
*
* Captured sample: the charge on cbot once sb2 is off, as a voltage. With C the 2 pF and
* Cpb cbot's own capacitance to ground (its wire and the two switches' junctions and
* overlaps), the charge on cbot is C (v(cbot) - v(ctop)) + Cpb v(cbot), so the sample is
*     v(ctop) - (1 + k) v(cbot),   k = Cpb / C (0.011 to 0.012 over the four corners, sh),
* the plate difference that the pair would show with cbot back at vss. The plain
* difference v(ctop) - v(cbot) equals it only while v(cbot) is 0, which it is not once sb2
* is off: sb2's own channel charge leaves cbot 40 to 90 mV below vss, and S5's opening then
* kicks the floating pair by tenths of a volt (signal dependent), which moves the plain
* difference by k times that, millivolts. meas/sh_post.py reads the sample in the charge
* form: for each record it fits v(ctop) - v(cbot) = sample + k v(cbot) over the interval
* from sb2's gate being off to just before ph1, with one k a side for all the records; the
* charge must stay constant over the interval (it fails otherwise). Read so, the sample
* does not depend on the instant of the read or on when S5 opens.
*
* S5 (the constant-resistance switch): sb2's channel charge (about 0.1 pC at 3.0 V,
* estimate) leaves partly into cbot; from there it crosses the 2 pF and S5 into the stage
* output, and the share that returns through sb2 before it is off depends on S5's
* resistance. A CMOS S5 (50/140 um) ranged from 40 ohm at 1.0 V to 81 ohm at 1.9 V at
* slow_cold (its PMOS weak at 3.0 V and -40 C): the captured sample carried a -0.06% gain
* error, 1.21 LSB in `sh` at slow_cold in the charge form. S5 is now an NMOS whose gate is
* bootstrapped to out + 0.83..0.88 vdd, as the sampler's S1 (cir/sampler.sp): 30 um gives
* 78 to 88 ohm at slow, 48 to 54 ohm at slow_cold, 56 to 62 ohm at tt, 39 to 42 ohm at fast
* over vdd/2 -+ 0.6 V (dev deck with the measured boost; budget 100 ohm); the rest of its
* spread is the body effect. 45 um (lower resistance) kicked the floating pair further and
* the sample leaked at fast (dev deck).
*
* Charge compensation (xdn): the bootstrapped gate falls by more than 3 V as S5 opens,
* and its channel and overlap charge pulled the floating ctop-cbot pair 0.5 to 0.6 V below
* vss; sb1 and sb2 (gates at 0 V) then conducted from cbot and the sample leaked away
* (1.6 to 3.5 mV in 2 ns at slow, 85 C, dev deck). An NMOS on ctop, source and drain
* tied, gate on S5's off phase, draws its channel from ctop as S5 opens: cbot stays above
* -0.28 V over vdd/2 -+ 0.5 V at every corner and the leak at slow is below 20 uV (dev
* deck).

.subckt nextstage vdd vss out ph1 ph2 vrst ctop cbot

* 2 pF cap_cmim (36.5 um square at 1.5 fF/um2). The MIM's PLUS (top metal, smallest
* parasitic) is on cbot, the node whose switch opens first and whose charge is the sample,
* as a real next stage's virtual-ground plate would be; the MINUS (Metal5) plate, with the
* larger area to substrate, is on ctop, which out drives. A small parasitic on cbot keeps
* k small.
xcl cbot ctop cap_cmim w=36.5u l=36.5u
* plate and wire loads (estimate): Metal5 plate to substrate and the wire to S5 on ctop;
* the wire to the two bottom switches on cbot
xcpt ctop vss cparasitic c=30f
xcpb cbot vss cparasitic c=10f

*---------------------------------------------------------------- S5: out to ctop, ph2
* bootstrapped NMOS, 30 um (resistance in the header)
xs5 out ga ctop vss sg13_hv_nmos w=30u l=0.45u ng=6
* Boost circuit (as the sampler's S1): cb charged to vdd between bb (to vss) and bt (to
* vdd) while S5 is off; in ph2 bb joins out and bt the gate. 0.9 pF (24.5 um square)
* against about 0.13 pF on ga: a boost of 0.83 vdd (fast) to 0.88 vdd (slow), dev deck.
* MINUS plate on bb (the output side).
xcb bt bb cap_cmim w=24.5u l=24.5u
* charge: bb to vss (phib), bt to vdd (PMOS gated by ga, n-well at bt)
xmc1 bb phib vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmc2 bt ga vdd bt sg13_hv_pmos w=4u l=0.4u ng=1
* on: bb follows out through an NMOS gated by ga (self-timed)
xmo1 bb ga out vss sg13_hv_nmos w=6u l=0.45u ng=1
* on: bt to ga through a PMOS whose gate xx is pulled to bb by phi
xmo2 bt xx ga bt sg13_hv_pmos w=8u l=0.4u ng=2
xmx1 xx phi bb vss sg13_hv_nmos w=3u l=0.45u ng=1
* off: xx back to bt once ga falls; weak so that xmx1 wins at turn-on
xmx3 xx ga bt bt sg13_hv_pmos w=1u l=1u ng=1
* off: ga to vss through two NMOS; xmg1 (gate at vdd) keeps xmg2's drain below vdd
xmg1 ga vdd ng vss sg13_hv_nmos w=10u l=0.45u ng=2
xmg2 ng phib vss vss sg13_hv_nmos w=10u l=0.45u ng=2
* n-well of the PMOS on bt and wires
xcpbt bt vss cparasitic c=15f
xcpga ga vss cparasitic c=10f
xcpbb bb vss cparasitic c=10f

*---------------------------------------------------------------- charge compensation on ctop
* gate on phib (rises as S5 opens; at 0 V in ph2, so no channel forms under it while the
* sample is taken). 40 um: cbot above -0.26 V at slow (header). A PMOS beside it (on in
* ph2, gate rising as S5 opens) also kept cbot near vss, but its channel formed only above
* about 1.3 V at slow_cold and made the captured sample step by 0.33 mV there (sh,
* slow_cold, dev deck): dropped.
xdn ctop phib ctop vss sg13_hv_nmos w=40u l=0.45u ng=4

*---------------------------------------------------------------- bottom-plate switches
* sb2 (ph2) is in series with S5 in the load the stage drives: 20 um, about 95 ohm at
* slow, so that the 2 pF is not hidden behind a large resistance. sb1 (ph1, reset only)
* is 4 um. Both stay small beyond that: their junctions and overlaps set k, and sb2's
* channel charge is what S5's constancy is for.
xsb1 cbot e2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xsb2 cbot c2 vss vss sg13_hv_nmos w=20u l=0.45u ng=2

*---------------------------------------------------------------- reset switch, ph1
* CMOS 10/25 um: a few hundred ohm with 2 pF, settles in a few ns of the 47 ns ph1
xrsn vrst e2 ctop vss sg13_hv_nmos w=10u l=0.45u ng=1
xrsp vrst e1 ctop vdd sg13_hv_pmos w=25u l=0.4u ng=3

*---------------------------------------------------------------- ph2 drivers
* c1 = ph2 bar (small input load on the bench's ph2). c2 = ph2 drives sb2 alone, so that
* sb2 opens first and fast at ph2's fall. S5's phases come later, from c1 through an rppd
* delay and f1: phib (S5 off: boost charge, ga pull-down, compensation gate) and phi
* (S5 on). S5 must not open before sb2 is off, or its kick would reach the sample
* through sb2's channel.
xc1n c1 ph2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xc1p c1 ph2 vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1
xc2n c2 c1 vss vss sg13_hv_nmos w=6u l=0.45u ng=1
xc2p c2 c1 vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2
xrf c1 f0 vss rppd w=1u l=8u
xf1n f1 f0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xf1p f1 f0 vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1
* phib: xmc1, xmg2 and the compensation gate (about 0.12 pF)
xf2n phib f1 vss vss sg13_hv_nmos w=8u l=0.45u ng=2
xf2p phib f1 vdd vdd sg13_hv_pmos w=20u l=0.4u ng=4
* phi: xmx1 only
xf3n phi phib vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xf3p phi phib vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1

*---------------------------------------------------------------- ph1 drivers
* e1 = ph1 bar (reset PMOS), e2 = ph1 (reset NMOS and sb1)
xe1n e1 ph1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xe1p e1 ph1 vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1
xe2n e2 e1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xe2p e2 e1 vdd vdd sg13_hv_pmos w=10u l=0.4u ng=1

.ends nextstage
