* Bench copies of the ota_fc branches that the boosters drive (benches boost and loop; not
* a block). Each copy holds the devices of one branch of cir/ota_fc.sp (keep in step with
* it: tests/test_benches.py compares them) and the drawn core's wiring on the two nets
* the booster closes its loop through, so that the booster's local loop is judged with
* the layout's capacitance (design review F3).
*
* Wiring capacitance: the total of every capacitor on the net (to ground and to other nets)
* in the capacitance-only extraction of the drawn core of commit 8acd527
* (build/extracted/spolt_core.spice of `make extract`, read by layout/netcheck.py), per net:
*   fn_p 128.9 fF, fn_n 127.2 fF, gcn_p 37.1 fF, gcn_n 37.3 fF,
*   fp_p  60.2 fF, fp_n  60.0 fF, gcp_p 35.8 fF, gcp_n 35.0 fF.
* (The drawn core of fe81d16, before the boosters were placed beside their cascodes, had
* 126.9, 130.0, 45.1, 45.6, 58.2, 58.9, 46.3 and 43.3 fF.) The devices' own junctions and
* gates are in the copies' devices. The copies take the figures as parameters (cfn, cgc;
* cfp, cgp), set from these by the decks that place them; read them again from the
* extraction when the core is redrawn.
.param c_fnp=128.9f c_fnn=127.2f c_gcnp=37.1f c_gcnn=37.3f
.param c_fpp=60.2f c_fpn=60.0f c_gcpp=35.8f c_gcpn=35.0f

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
