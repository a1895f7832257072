* cmfb_sc: switched-capacitor common-mode feedback of the main output (docs/benches.md
* "Budgets", D9; docs/blocks.md "CMFB").  No static current.
*
* Cc (0.2 pF a side) from each output to cmfb sense the output CM; cmfb drives the gates of
* the CMFB part of the core's NMOS sinks (a rise of cmfb pulls both outputs down).
* Cr (0.35 pF a side = 1.75 Cc, >= 0.35 Cc) is charged to (vocm - vbcm) in ph1 and put across
* (outp, cmfb) and (outn, cmfb) in ph2, so that in steady state v(cmfb) - vbcm =
* out_cm - vocm (vbcm is made by a replica of the core's half in bias_casc, so that this
* difference is the replica's mismatch alone). An initial CM error decays each period by
* about (2 Cc + Cg)/(2 Cc + 2 Cr + Cg), with Cg (about 0.6 pF) the gate load of the core's
* CMFB sinks (30 N1 fingers a side) on cmfb: 0.59 a period, so the 1.5 V of a railed start
* (cmfb at 0 V) is below 1 mV after 15 periods. Cost: Cr adds 0.35 pF to each output's hold
* load (Cc + Cr = 0.55 pF to the CM node, an AC ground for the signal); 0.5 pF slowed the
* hold step (docs/notes.md).
* Phases: refresh (Cr charged) in ph1, Cr across the outputs in ph2, as in the plan. The
* reverse (Cr across the outputs in ph1) would take Cr off the hold load, but puts the
* refresh switches' charge injection on cmfb at the start of hold (docs/notes.md, "Reverse
* CMFB phase assignment was worse").
* Switches: CMOS transmission gates of minimum size (R_on a few kohm: R_on*Cr < 2 ns against
* 47 ns phases); the n and p halves cancel most of the charge injection.  ph1 and ph2 are
* buffered by the block's own two-inverter chains (true and complement at vdd levels).
*
.subckt cmfb_sc vdd vss outp outn cmfb vocm vbcm ph1 ph2

*--- phase buffers: ph -> phb (complement) -> phd (true) -------------------------------
xi1n ph1b ph1  vss vss sg13_hv_nmos w=1u l=0.45u
xi1p ph1b ph1  vdd vdd sg13_hv_pmos w=2u l=0.4u
xi2n ph1d ph1b vss vss sg13_hv_nmos w=1u l=0.45u
xi2p ph1d ph1b vdd vdd sg13_hv_pmos w=2u l=0.4u
xi3n ph2b ph2  vss vss sg13_hv_nmos w=1u l=0.45u
xi3p ph2b ph2  vdd vdd sg13_hv_pmos w=2u l=0.4u
xi4n ph2d ph2b vss vss sg13_hv_nmos w=1u l=0.45u
xi4p ph2d ph2b vdd vdd sg13_hv_pmos w=2u l=0.4u

*--- sense capacitors Cc: top plate (PLUS) on cmfb, the high-impedance node ---------------
xccp cmfb outp cap_cmim w=11.55u l=11.55u
xccn cmfb outn cap_cmim w=11.55u l=11.55u

*--- refresh capacitors Cr: top plate on the cmfb / vbcm side (b), bottom on a ------------
* 0.35 pF: 233 um2
xcrp crpb crpa cap_cmim w=15.28u l=15.28u
xcrn crnb crna cap_cmim w=15.28u l=15.28u

*--- ph1: Cr to (vocm, vbcm) ------------------------------------------------------------
xs1n crpa ph1d vocm vss sg13_hv_nmos w=1u l=0.45u
xs1p crpa ph1b vocm vdd sg13_hv_pmos w=1u l=0.4u
xs2n crpb ph1d vbcm vss sg13_hv_nmos w=1u l=0.45u
xs2p crpb ph1b vbcm vdd sg13_hv_pmos w=1u l=0.4u
xs3n crna ph1d vocm vss sg13_hv_nmos w=1u l=0.45u
xs3p crna ph1b vocm vdd sg13_hv_pmos w=1u l=0.4u
xs4n crnb ph1d vbcm vss sg13_hv_nmos w=1u l=0.45u
xs4p crnb ph1b vbcm vdd sg13_hv_pmos w=1u l=0.4u

*--- ph2: Cr across (outp, cmfb) and (outn, cmfb) ---------------------------------------
xs5n crpa ph2d outp vss sg13_hv_nmos w=1u l=0.45u
xs5p crpa ph2b outp vdd sg13_hv_pmos w=1u l=0.4u
xs6n crpb ph2d cmfb vss sg13_hv_nmos w=1u l=0.45u
xs6p crpb ph2b cmfb vdd sg13_hv_pmos w=1u l=0.4u
xs7n crna ph2d outn vss sg13_hv_nmos w=1u l=0.45u
xs7p crna ph2b outn vdd sg13_hv_pmos w=1u l=0.4u
xs8n crnb ph2d cmfb vss sg13_hv_nmos w=1u l=0.45u
xs8p crnb ph2b cmfb vdd sg13_hv_pmos w=1u l=0.4u

*--- estimated wire and plate loads (remove once drawn) ----------------------------------
xw1 cmfb vss cparasitic c=20f
xw2 crpa vss cparasitic c=5f
xw3 crpb vss cparasitic c=5f
xw4 crna vss cparasitic c=5f
xw5 crnb vss cparasitic c=5f
.ends cmfb_sc
