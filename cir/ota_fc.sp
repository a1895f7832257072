* ota_fc: folded-cascode main OTA of Spolt (PMOS input pair, NMOS fold, boosted cascodes)
* Sign: v(outp)-v(outn) = +A (v(inp)-v(inn)). The fold node under outp is fn_p, the
* PMOS source node above outp is fp_p; gcn_*/gcp_* are the cascode gates that boost_n
* and boost_p drive (spolt_core wires them). Bias densities follow docs/blocks.md.
* Currents at tt: tail 450 uA; sink 495 uA a side (345 on vbn, 150 on cmfb);
* cascode branch 270 uA a side (0.6 I_tail, so a full-tail slew never starves it).
.subckt ota_fc vdd vss inp inn outp outn cmfb gcn_p gcn_n fn_p fn_n gcp_p gcp_n fp_p fp_n
+ vbtail vbtc vbn vbp

* Tail source: vbtail reference L=1.5u at 1.2 uA/um -> 375 um for 450 uA; long L for a
* high-impedance tail (CM rejection of the pair).
xmt   ts   vbtail vdd  vdd sg13_hv_pmos w=375u l=1.5u ng=30
* Tail cascode: vbtc reference L=0.5u at 3 uA/um -> 150 um; holds ts at V_SD ~0.45 V.
xmtc  tail vbtc   ts   vdd sg13_hv_pmos w=150u l=0.5u ng=12

* Input pair: L at the 0.4 um minimum, 180 um: gm 2.2 mS at 225 uA with Cgg 0.19 pF (tt),
* inside the 0.2 pF share of Cp (beta ~0.76). 400 um would give 2.9 mS for 0.40 pF: tau_cl
* 1.43 ns instead of ~1.56 ns (dev sweep), small gain for twice the pair's Cp; the hold
* step still settles to 5e-5 % at 40 ns (slew-limited, dev deck), so 2.2 mS suffices.
* Own n-well tied to the common source (no body effect, no well swing with the input).
* inp drives the branch of fn_n: less current into fn_n pushes outn down (sign above).
xm1   fn_n inp    tail tail sg13_hv_pmos w=180u l=0.4u ng=18
xm2   fn_p inn    tail tail sg13_hv_pmos w=180u l=0.4u ng=18

* NMOS sinks: L=1.5u at the 5 uA/um reference density (gm/Id ~5, low noise k_n, high ro).
* 69 um on vbn (345 uA) and 30 um on cmfb (150 uA, ~30% for the CM loop) a side.
xmsp  fn_p vbn    vss  vss sg13_hv_nmos w=69u l=1.5u ng=6
xmcp  fn_p cmfb   vss  vss sg13_hv_nmos w=30u l=1.5u ng=3
xmsn  fn_n vbn    vss  vss sg13_hv_nmos w=69u l=1.5u ng=6
xmcn  fn_n cmfb   vss  vss sg13_hv_nmos w=30u l=1.5u ng=3

* NMOS cascodes: short L for a fast fold node; 60 um keeps V_GS low (0.90 V with body
* effect; fn = V_GS(boost_n load) - V_GS(cascode) ~0.57 V) and V_DSsat ~0.19 V for the
* low output swing end.
xmncp outp gcn_p  fn_p vss sg13_hv_nmos w=60u l=0.45u ng=6
xmncn outn gcn_n  fn_n vss sg13_hv_nmos w=60u l=0.45u ng=6

* PMOS sources: vbp reference L=1.5u at 1.2 uA/um -> 225 um for 270 uA (low gm/Id).
xmpsp fp_p vbp    vdd  vdd sg13_hv_pmos w=225u l=1.5u ng=18
xmpsn fp_n vbp    vdd  vdd sg13_hv_pmos w=225u l=1.5u ng=18

* PMOS cascodes: L=0.5u (<= 0.6 um) keeps f_p2 high; 80 um (|V_GS| 1.13 V) keeps the gate
* load on boost_p small (Cgg ~0.12 pF; 150 um was 0.17 pF of its ~0.35 pF output).
xmpcp outp gcp_p  fp_p vdd sg13_hv_pmos w=80u l=0.5u ng=8
xmpcn outn gcp_n  fp_n vdd sg13_hv_pmos w=80u l=0.5u ng=8

* Estimated wire loads (schematic only; removed once the core is drawn).
xw1 outp vss cparasitic c=20f
xw2 outn vss cparasitic c=20f
xw3 fn_p vss cparasitic c=10f
xw4 fn_n vss cparasitic c=10f
xw5 fp_p vss cparasitic c=10f
xw6 fp_n vss cparasitic c=10f
xw7 tail vss cparasitic c=10f
.ends ota_fc
