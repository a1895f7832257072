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
* Captured sample: v(ctop) - v(cbot), read after ph2 falls and before ph1 rises (a 2.8 ns
* window). The bottom-plate switch sb2 opens first at ph2's fall (gate at 0.8 V 0.16 to
* 0.25 ns after it, dev deck, fast to slow) and freezes the charge on cbot; S5 opens after
* it (gate midswings 0.34 to 0.63 ns), and the sampler's S3 later still (0.51 to 0.95 ns).
* The charge is exact; the voltage difference is not quite: S5's channel charge, left on
* the floating ctop-cbot pair as S5 opens, moves cbot by up to a few tenths of a volt
* (signal dependent), and v(ctop) - v(cbot) then moves by k times that, k = Cpb/C, the
* ratio of cbot's parasitic to the 2 pF (about 0.01). Dev deck, ideal amplifier in place of
* the stage, read 1.4 ns after ph2 falls, 2 Vppd at 31/64 fs: the plain difference was
* within 6.8 mV (tt) and 6.0 mV (slow_cold) of the held output, a +0.6% gain error and
* HD3 near -65 dBc; v(ctop) - (1 + k) v(cbot) was within 0.24 mV (tt, k = 0.012) and
* 0.33 mV (slow_cold, k = 0.010). Compare a capture with the held output only through the
* second form, or as a gain-corrected figure.
*
* Operation
*   ph1: ctop reset to vrst (CMOS switch), cbot at vss (NMOS sb1), S5 open.
*   ph2: ctop joins out through S5 (CMOS), cbot at vss (NMOS sb2): the output drives 2 pF,
*        starting from vrst.
*   gaps: cbot floats once both sb1 and sb2 are open; with ctop open too the sample holds.
* The two bottom switches in parallel (sb1 on ph1, sb2 on ph2) hold cbot through ph1 and
* ph2 without a logic gate.

.subckt nextstage vdd vss out ph1 ph2 vrst ctop cbot

* 2 pF cap_cmim (36.5 um square at 1.5 fF/um2). The MIM's PLUS (top metal, smallest
* parasitic) is on cbot, the node whose switch opens first and whose charge is the sample,
* as a real next stage's virtual-ground plate would be; the MINUS (Metal5) plate, with the
* larger area to substrate, is on ctop, which out drives. A small parasitic on cbot keeps
* v(ctop) - v(cbot) a faithful copy of the frozen charge: after sb opens, any move of ctop
* (S5's own charge as it opens, out drifting) shifts the difference only by Cpb/(C + Cpb).
xcl cbot ctop cap_cmim w=36.5u l=36.5u
* plate and wire loads (estimate): Metal5 plate to substrate and the wire to S5 on ctop;
* the wire to the two bottom switches on cbot
xcpt ctop vss cparasitic c=30f
xcpb cbot vss cparasitic c=10f

*---------------------------------------------------------------- S5: out to ctop, ph2
* CMOS over 1.0..2.0 V: 50/140 um gives at most 90.3 ohm at slow (85 C), budget 100
xs5n out s5n ctop vss sg13_hv_nmos w=50u l=0.45u ng=5
xs5p out s5p ctop vdd sg13_hv_pmos w=140u l=0.4u ng=14

*---------------------------------------------------------------- bottom-plate switches
* sb2 (ph2) is in series with S5 in the load the stage drives: 20 um, about 95 ohm at
* slow, so that the 2 pF is not hidden behind a large resistance. sb1 (ph1, reset only)
* is 4 um. Both stay small beyond that, because cbot's parasitic (their junctions and
* overlaps) sets k above.
xsb1 cbot e2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xsb2 cbot c2 vss vss sg13_hv_nmos w=20u l=0.45u ng=2

*---------------------------------------------------------------- reset switch, ph1
* CMOS 10/25 um: a few hundred ohm with 2 pF, settles in a few ns of the 47 ns ph1
xrsn vrst e2 ctop vss sg13_hv_nmos w=10u l=0.45u ng=1
xrsp vrst e1 ctop vdd sg13_hv_pmos w=25u l=0.4u ng=3

*---------------------------------------------------------------- ph2 drivers
* c1 = ph2 bar (small input load on the bench's ph2). c2 = ph2 drives sb2 alone, so that sb2
* opens first and fast at ph2's fall. S5 opens later, from c1 through an rppd delay and
* f1..f3: its gate edges kick ctop by tenths of a volt through the gate capacitance, and
* the kick must come after sb2 is fully off (then it moves ctop and cbot together; when S5
* hung on c2, it began to open before sb2 was off and the capture moved by mV) and
* before the sampler's S3 opens (0.5 ns after ph2 falls at the earliest), after which the
* open-loop output would drive ctop.
xc1n c1 ph2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xc1p c1 ph2 vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1
xc2n c2 c1 vss vss sg13_hv_nmos w=6u l=0.45u ng=1
xc2p c2 c1 vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2
xrf c1 f0 vss rppd w=1u l=8u
xf1n f1 f0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xf1p f1 f0 vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1
* f2: S5 PMOS gate (140 um, about 0.3 pF); f3: S5 NMOS gate (50 um)
xf2n s5p f1 vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xf2p s5p f1 vdd vdd sg13_hv_pmos w=24u l=0.4u ng=4
xf3n s5n s5p vss vss sg13_hv_nmos w=12u l=0.45u ng=2
xf3p s5n s5p vdd vdd sg13_hv_pmos w=30u l=0.4u ng=6

*---------------------------------------------------------------- ph1 drivers
* e1 = ph1 bar (reset PMOS), e2 = ph1 (reset NMOS and sb1)
xe1n e1 ph1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xe1p e1 ph1 vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1
xe2n e2 e1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xe2p e2 e1 vdd vdd sg13_hv_pmos w=10u l=0.4u ng=1

.ends nextstage
