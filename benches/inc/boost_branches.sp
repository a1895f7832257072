* Bench copies of the ota_fc branches that the boosters drive (benches boost and loop; not
* a block). Each copy holds the devices of one branch of cir/ota_fc.sp (keep in step with
* it: tests/test_benches.py compares them) and the drawn core's wiring on the two nets
* the booster closes its loop through, so that the booster's local loop is judged with
* the layout's capacitance (design review F3).
*
* Wiring capacitance: the total of every capacitor on the net (to ground and to other nets)
* in the capacitance-only extraction of the drawn core with boost_n's two-finger follower sources
* (build/extracted/spolt_core.spice of `make extract`, read by layout/netcheck.py), per net:
*   fn_p 126.1 fF, fn_n 126.8 fF, gcn_p 35.8 fF, gcn_n 36.3 fF,
*   fp_p  60.2 fF, fp_n  60.0 fF, gcp_p 35.8 fF, gcp_n 35.0 fF,
*   boost_n's lsp 22.3 fF, lsn 22.3 fF, tl 29.4 fF; boost_p's lsp 18.6 fF, lsn 19.2 fF,
*   tl 21.4 fF.
* (The drawn core of 8acd527 had 128.9, 127.2, 37.1, 37.3, 60.2, 60.0, 35.8, 35.0 fF and,
* with boost_n's followers one above the other in wells as wide as the core, 26.2 and
* 28.0 fF on boost_n's lsp and lsn.) The devices' own junctions and gates are in the copies'
* devices. boost_n's followers each sit in an n-well tied to lsp or lsn, and its pair in one
* tied to tl, whose junctions to the substrate Magic does not extract: 138.8 um2 and
* 49.2 um each, 26.0 fF at 1.29 V reverse, and 178.6 um2 and 54.7 um, 25.7 fF at 2.31 V
* (layout/wells.py: the kit's ddnwpsub coefficients at each net's lowest bias over the four
* corners; the same capacitors as the benches' extracted netlist holds). The copies take
* the figures as parameters (cfn, cgc; cfp, cgp; clsp, clsn, cwell, ctl, ctlw), set from these by
* the decks that place them; read them again from the extraction when the core is redrawn.
.param c_fnp=126.1f c_fnn=126.8f c_gcnp=35.8f c_gcnn=36.3f
.param c_fpp=60.2f c_fpn=60.0f c_gcpp=35.8f c_gcpn=35.0f
.param c_bnlsp=22.3f c_bnlsn=22.3f c_bnwell=26.0f c_bntl=29.4f c_bntlw=25.7f
.param c_bplsp=18.6f c_bplsn=19.2f c_bptl=21.4f

* One N fold branch: half of the tail stack, one input device at vcm_in, the sinks (vbn,
* and cmfb at its nominal vbcm), the N cascode whose gate the booster drives, its drain at vo.
.subckt nbranch vdd vss fn gcn vo vbtail vbtc vbn vbcm vcm_in cfn=130f cgc=45f
xmt  ts   vbtail vdd vdd sg13_hv_pmos w=200u l=1.5u ng=25
xmtc tl   vbtc   ts  vdd sg13_hv_pmos w=125u l=0.5u ng=25
xmi  fn   vcm_in tl  tl  sg13_hv_pmos w=180u l=0.4u ng=18
xms  fn   vbn    vss vss sg13_hv_nmos w=50u l=3u ng=25
xmc  fn   vbcm   vss vss sg13_hv_nmos w=60u l=1.5u ng=30
xmnc vo   gcn    fn  vss sg13_hv_nmos w=60u l=0.45u ng=10
xw1  fn  vss cparasitic c={cfn}
xw2  gcn vss cparasitic c={cgc}
.ends nbranch

* One P branch: the PMOS source on vbp and the P cascode, its drain at vo.
.subckt pbranch vdd vss fp gcp vo vbp cfp=58f cgp=45f
xps  fp   vbp    vdd vdd sg13_hv_pmos w=240u l=3u ng=30
xpc  vo   gcp    fp  vdd sg13_hv_pmos w=80u l=0.5u ng=8
xw1  fp  vss cparasitic c={cfp}
xw2  gcp vss cparasitic c={cgp}
.ends pbranch

* A booster's inner nodes (its followers' sources lsp and lsn, its pair's tail tl), inside
* the booster's own instance: a deck connects this to them by their flattened names (XB.lsp
* XB.lsn XB.tl for a booster instance XB), so that the booster sees the drawn wiring
* (cparasitic, which follows the capacitors' corner) and, on boost_n, its wells' junctions
* (cwell, ctlw: junctions, not wires, so fixed capacitors at their bias, as in the extracted
* netlist).
.subckt lsload vss lsp lsn tl clsp=20f clsn=20f cwell=0 ctl=20f ctlw=0
xw1 lsp vss cparasitic c={clsp}
xw2 lsn vss cparasitic c={clsn}
xw3 tl  vss cparasitic c={ctl}
cj1 lsp vss {cwell}
cj2 lsn vss {cwell}
cj3 tl  vss {ctlw}
.ends lsload
