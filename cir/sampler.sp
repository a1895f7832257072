* sampler: flip-around sampling network of Spolt, one differential pair of sides.
*
* Ports
*   vdd vss   supply
*   inp inn   input, from the bench's source resistance (1 kohm a side)
*   xp xn     top plates of Cs (the OTA inputs: xp drives the core's inn, xn its inp)
*   outp outn OTA outputs (Cs p side flips onto outp in ph2)
*   vcm_in    top-plate reference in ph1 (about vdd/3, from bias_casc)
*   ph1 ph2   bench phases at vdd levels (through 100 ohm, 0.2 ns edges)
*
* Switches (p side; the n side mirrors it)
*   S2  xp   - vcm_in  NMOS, ph1 buffered (g2): opens first, sets the charge on Cs
*   S1  inp  - bp      bootstrapped NMOS, ph1 delayed (ph1d): opens 0.5..1 ns after S2
*   S3  bp   - outp    CMOS, ph2 delayed (ph2d): opens 0.5..1 ns after ph2 falls, after
*                      the next stage has captured at ph2's fall
*   S4  outp - outn    CMOS, ph1 buffered
* Cs: cap_cmim, PLUS (top metal, smallest plate parasitic) on the top plate xp, because
* parasitics on xp count against beta and noise; the MINUS plate (Metal5, larger area to
* substrate) sits on bp, which the source or the OTA output drives.
* Wire and plate loads are cparasitic estimates: remove them once the block is drawn.
* Timing as measured in the dev decks: a switch counts as open when its NMOS gate-source
* voltage falls through 0.8 V (S1, S2), or when both its gates pass midswing (S3).
* DC: with both phases low (the first ns of a bench) xp, xn and bpp, bpn have no DC path;
* the dev decks' operating point needed .option rshunt=1e12 and 1 Gohm from xp, xn to vcm_in.

.subckt sampler vdd vss inp inn xp xn outp outn vcm_in ph1 ph2

*---------------------------------------------------------------- sampling capacitors
* 1 pF: 25.8 um square at 1.5 fF/um2
xcsp xp bpp cap_cmim w=25.8u l=25.8u
xcsn xn bpn cap_cmim w=25.8u l=25.8u
* top plate: plate edge + wire to S2 and to the OTA input, 25 fF (S2 junction comes from
* the model); with the OTA pair's 0.2 pF this keeps Cp near 0.25 pF (budget 0.35 pF)
xcpxp xp vss cparasitic c=25f
xcpxn xn vss cparasitic c=25f
* bottom plate: Metal5 plate to substrate (about 10 fF) + wires to S1 and S3
xcpbp bpp vss cparasitic c=30f
xcpbn bpn vss cparasitic c=30f

*---------------------------------------------------------------- S2: top plate to vcm_in
* NMOS, Vgs = vdd - vcm_in (about 2 V): 4 um keeps its junction and channel charge small
* on xp (R_on a few hundred ohm, constant: the top plate sits at vcm_in, so it adds only
* a fixed delay). Off, it adds 2.5 fF to xp (tt, dev deck): with the 25 fF wire estimate
* the sampler's share of Cp is about 28 fF (budget 0.1 pF).
xs2p xp g2 vcm_in vss sg13_hv_nmos w=4u l=0.45u ng=1
xs2n xn g2 vcm_in vss sg13_hv_nmos w=4u l=0.45u ng=1

*---------------------------------------------------------------- S4: outp to outn, ph1
* CMOS, both ends at vocm: 50/130 um gives 88.3 ohm at 1.5 V at slow (85 C), budget 100
xs4n outp s4n outn vss sg13_hv_nmos w=50u l=0.45u ng=5
xs4p outp s4p outn vdd sg13_hv_pmos w=130u l=0.4u ng=13

*---------------------------------------------------------------- Cd: outp to outn
* 0.2 pF across the outputs: 0.4 pF more on each side for the differential signal and none
* for the CM loop. It sets the hold-phase noise bandwidth: the OTA's share of the output
* noise goes as 1/C_Leff, and at fast, 85 C the estimate stood at 173.9 uV against 180
* without it (docs/notes.md, noise breakdown); the hold step then settles about 12% slower,
* from a margin of five at slow_cold. Two 0.1 pF MIMs in anti-parallel, so that each output
* carries one PLUS and one MINUS plate (the same parasitic on both sides).
xcdo1 outp outn cap_cmim w=8.16u l=8.16u
xcdo2 outn outp cap_cmim w=8.16u l=8.16u

*---------------------------------------------------------------- S3: bp to out, ph2d
* CMOS over 1.0..2.0 V: 100/280 um, about 45 ohm at slow (85 C) and 29 ohm at tt (budget
* 100 ohm); the PMOS carries the top of the range at vdd 3.0. S3 is in the hold-phase
* feedback path, and its thermal noise reaches the output: at 50/140 um it gave 10% of the
* hold-phase output noise power at fast, 85 C (docs/notes.md, noise breakdown); doubling it
* took the OTA's share from 130.6 to 118.1 uV (dev deck).
xs3pn bpp s3n outp vss sg13_hv_nmos w=100u l=0.45u ng=10
xs3pp bpp s3p outp vdd sg13_hv_pmos w=280u l=0.4u ng=28
xs3nn bpn s3n outn vss sg13_hv_nmos w=100u l=0.45u ng=10
xs3np bpn s3p outn vdd sg13_hv_pmos w=280u l=0.4u ng=28
* wires from the switches to the outputs (the far ends of Cs)
xcpop outp vss cparasitic c=20f
xcpon outn vss cparasitic c=20f

*---------------------------------------------------------------- S1: bootstrapped input
* Main device: gate ga follows the input + about 0.87 vdd (boost 2.61 V at vdd 3.0, 2.82 V
* at tt, within 10 mV over the signal range), so R_on stays near constant. 30 um / 0.45 um
* at that boost, over 1.0..2.0 V: 48.9..53.4 ohm at slow_cold, 79.3..86.9 ohm at slow
* (85 C); 56.6..60.7 ohm at tt over 1.15..2.15 V (budget 100 ohm, spread 10 ohm). The
* spread is the body effect (bulk at vss), almost linear in the signal, so it cancels
* differentially.
xs1p inp gap bpp vss sg13_hv_nmos w=30u l=0.45u ng=6
xs1n inn gan bpn vss sg13_hv_nmos w=30u l=0.45u ng=6

* Boost circuit, p side (n side identical, node names end in n).
* cb*: boost cap, charged to vdd between bottom bb* (to vss) and top bt* (to vdd) while
* S1 is off; in ph1d bb* joins the input and bt* the gate.
* 0.9 pF (24.5 um square) against about 0.13 pF on the gate node (S1's gate, the PMOS
* n-well, wires): Vgs near 0.87 vdd. MINUS plate on bb*
* (the input side), so its substrate parasitic loads the 1 kohm source a little but does
* not divide the boost.
xcbp btp bbp cap_cmim w=24.5u l=24.5u
* charge: bb to vss (phib), bt to vdd (PMOS gated by the switch gate, n-well at bt)
xmc1p bbp phib vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmc2p btp gap vdd btp sg13_hv_pmos w=4u l=0.4u ng=1
* on: bb follows the input through an NMOS gated by ga (Vgs = boost, self-timed)
xmo1p bbp gap inp vss sg13_hv_nmos w=6u l=0.45u ng=1
* on: bt to ga through a PMOS whose gate xx is pulled to bb in ph1d
xmo2p btp xxp gap btp sg13_hv_pmos w=8u l=0.4u ng=2
xmx1p xxp phi bbp vss sg13_hv_nmos w=3u l=0.45u ng=1
* off: xx back to bt once ga falls; weak (1 um, 1 um long) so that xmx1 wins at turn-on
xmx3p xxp gap btp btp sg13_hv_pmos w=1u l=1u ng=1
* off: ga to vss through two NMOS; xmg1 (gate at vdd) keeps the drain of xmg2 below vdd
* when ga sits at vin + vdd. 10 um each: ga falls in well under 0.2 ns.
xmg1p gap vdd ngp vss sg13_hv_nmos w=10u l=0.45u ng=2
xmg2p ngp phib vss vss sg13_hv_nmos w=10u l=0.45u ng=2
* n-well of the PMOS on bt (to substrate) and wires
xcpbtp btp vss cparasitic c=15f
xcpgap gap vss cparasitic c=10f
xcpbbp bbp vss cparasitic c=10f

xcbn btn bbn cap_cmim w=24.5u l=24.5u
xmc1n bbn phib vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmc2n btn gan vdd btn sg13_hv_pmos w=4u l=0.4u ng=1
xmo1n bbn gan inn vss sg13_hv_nmos w=6u l=0.45u ng=1
xmo2n btn xxn gan btn sg13_hv_pmos w=8u l=0.4u ng=2
xmx1n xxn phi bbn vss sg13_hv_nmos w=3u l=0.45u ng=1
xmx3n xxn gan btn btn sg13_hv_pmos w=1u l=1u ng=1
xmg1n gan vdd ngn vss sg13_hv_nmos w=10u l=0.45u ng=2
xmg2n ngn phib vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xcpbtn btn vss cparasitic c=15f
xcpgan gan vss cparasitic c=10f
xcpbbn bbn vss cparasitic c=10f

*---------------------------------------------------------------- ph1 drivers
* a1: input stage, small (the bench drives ph1 through 100 ohm)
xa1n n1 ph1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xa1p n1 ph1 vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1
* a2: g2 = ph1 for the S2 gates (2 x 4 um)
xa2n g2 n1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xa2p g2 n1 vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1
* a3, a4: S4 gates (NMOS 50 um, PMOS 130 um: about 0.1 and 0.3 pF); S4 timing is loose
* (it opens at ph1's fall and closes 3 ns after ph2's fall, after S3 has opened)
xa3n s4n n1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xa3p s4n n1 vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
xa4n s4p s4n vss vss sg13_hv_nmos w=6u l=0.45u ng=1
xa4p s4p s4n vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2
* ph1d: n1 through an rppd-cmim RC (5.5 kohm, 74 fF: passive parts, +-10% each over
* corners, set most of the delay) and two inverters; phib (d2) drives the boost turn-off,
* phi (d3) its turn-on. S1 opens (ga - inp down to 0.8 V) 0.57 ns (fast) to 0.96 ns
* (slow) after S2 (g2 - vcm_in down to 0.8 V): dev deck, four corners.
xrd1 n1 d0 vss rppd w=1u l=21u
xcd1 d0 vss cap_cmim w=7u l=7u
xd1n d1 d0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xd1p d1 d0 vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1
xd2n phib d1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xd2p phib d1 vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
xd3n phi phib vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xd3p phi phib vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1

*---------------------------------------------------------------- ph2 drivers (S3)
* ph2d: ph2 bar through an rppd-cmim RC (2.9 kohm, 74 fF) and b2..b4. S3's PMOS gate (s3p)
* and NMOS gate (s3n) pass midswing 0.51 to 0.95 ns after ph2 falls (dev deck, fast and
* slow), after the next stage's bottom-plate switch (0.13 to 0.22 ns). b4 is large so
* that s3n trails s3p by under 0.1 ns and both edges fit the 0.5 to 1 ns window.
xb1n m1 ph2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xb1p m1 ph2 vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1
xrd2 m1 m0 vss rppd w=1u l=11u
xcd2 m0 vss cap_cmim w=7u l=7u
xb2n q m0 vss vss sg13_hv_nmos w=8u l=0.45u ng=2
xb2p q m0 vdd vdd sg13_hv_pmos w=20u l=0.4u ng=2
* b3: S3 PMOS gates (2 x 280 um, about 1.2 pF); b4: S3 NMOS gates (2 x 100 um)
xb3n s3p q vss vss sg13_hv_nmos w=28u l=0.45u ng=4
xb3p s3p q vdd vdd sg13_hv_pmos w=68u l=0.4u ng=8
xb4n s3n s3p vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xb4p s3n s3p vdd vdd sg13_hv_pmos w=100u l=0.4u ng=20

.ends sampler
