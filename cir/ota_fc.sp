* ota_fc: folded-cascode main OTA of Spolt (PMOS input pair, NMOS fold, boosted cascodes)
* Sign: v(outp)-v(outn) = +A (v(inp)-v(inn)). The fold node under outp is fn_p, the
* PMOS source node above outp is fp_p; gcn_*/gcp_* are the cascode gates that boost_n
* and boost_p drive (spolt_core wires them).
* Unit fingers (docs/blocks.md "Bias voltages"): every current source here is drawn from
* the same finger (W per finger and L) as the reference in bias_casc that biases it, and
* as the replica half-circuit there that sets vbcm, so that a current ratio is a finger
* count at every corner (narrow-width effects cancel) and the output CM does not move:
*   tail        P1: sg13_hv_pmos 8u x 1.5u, 10 uA a finger (vbtail)   50 fingers, 500 uA
*   tail casc.  PC: sg13_hv_pmos 5u x 0.5u, 10 uA a finger (vbtc)     50 fingers
*   sources     P3: sg13_hv_pmos 8u x 3u,   10 uA a finger (vbp)      30 fingers a side, 300 uA
*   sinks       N3: sg13_hv_nmos 2u x 3u,   10 uA a finger (vbn)      25 fingers a side, 250 uA
*   CMFB sinks  N1: sg13_hv_nmos 2u x 1.5u, on cmfb (about 10 uA a    30 fingers a side, 300 uA
*               finger at balance; the replica's diode in bias_casc)
* Balance a side: tail/2 + source = 250 + 300 = 550 uA = the sinks (25 + 30 fingers).
* Currents at tt: tail 500 uA; each sink side 550 uA (250 on vbn, 300 on cmfb, a 55% CMFB
* share); cascode branch 300 uA a side (0.6 I_tail, so a full-tail slew never starves it).
.subckt ota_fc vdd vss inp inn outp outn cmfb gcn_p gcn_n fn_p fn_n gcp_p gcp_n fp_p fp_n
+ vbtail vbtc vbn vbp

* Tail source: P1 fingers; long L for a high-impedance tail (CM rejection of the pair).
xmt   ts   vbtail vdd  vdd sg13_hv_pmos w=400u l=1.5u ng=50
* Tail cascode: PC fingers; holds ts at V_SD ~0.45 V (the vbtc reference's job).
xmtc  tail vbtc   ts   vdd sg13_hv_pmos w=250u l=0.5u ng=50

* Input pair: L at the 0.4 um minimum, 180 um: gm about 2.4 mS at 250 uA with Cgg 0.19 pF
* (tt), inside the 0.2 pF share of Cp (beta ~0.77). A wider pair buys little gm in weak
* inversion for twice its share of Cp (noise 2kT/(beta Cs), and tau_cl).
* Own n-well tied to the common source (no body effect, no well swing with the input).
* inp drives the branch of fn_n: less current into fn_n pushes outn down (sign above).
xm1   fn_n inp    tail tail sg13_hv_pmos w=180u l=0.4u ng=18
xm2   fn_p inn    tail tail sg13_hv_pmos w=180u l=0.4u ng=18

* NMOS sinks: the fixed part in N3 fingers, L = 3u at 5 uA/um: gm/Id ~3.7 (V_DSsat ~0.42 V
* at tt), for a low noise share (k_n) and a high ro. The CMFB part in N1 fingers, L = 1.5u:
* per uA half the gate area of N3 and 1.4 times its gm, so the CM loop is fast and its gate
* load on cmfb (about 0.3 pF a side) lets the CMFB wake up at ~0.6 a period (cmfb_sc); its
* noise share is the price (docs/notes.md, noise breakdown). The two parts are interdigitated
* in the layout island by island (each row one island of each kind, an L apiece), each in
* a b b a order, balanced p/n over the rows.
xmsp  fn_p vbn    vss  vss sg13_hv_nmos w=50u l=3u ng=25
xmcp  fn_p cmfb   vss  vss sg13_hv_nmos w=60u l=1.5u ng=30
xmsn  fn_n vbn    vss  vss sg13_hv_nmos w=50u l=3u ng=25
xmcn  fn_n cmfb   vss  vss sg13_hv_nmos w=60u l=1.5u ng=30

* NMOS cascodes: short L for a fast fold node; 60 um (10 fingers of 6 um, 30 uA a finger: the
* finger and density of the replica's cascode copy in bias_casc) keeps V_GS low and
* V_DSsat ~0.2 V for the low output swing end.
xmncp outp gcn_p  fn_p vss sg13_hv_nmos w=60u l=0.45u ng=10
xmncn outn gcn_n  fn_n vss sg13_hv_nmos w=60u l=0.45u ng=10

* PMOS sources: P3 fingers, L = 3u at 1.25 uA/um (gm/Id ~3.7, low noise share).
xmpsp fp_p vbp    vdd  vdd sg13_hv_pmos w=240u l=3u ng=30
xmpsn fp_n vbp    vdd  vdd sg13_hv_pmos w=240u l=3u ng=30

* PMOS cascodes: L=0.5u (<= 0.6 um) keeps f_p2 high; 80 um (|V_GS| 1.13 V) keeps the gate
* load on boost_p small (Cgg ~0.12 pF; 150 um was 0.17 pF of its ~0.35 pF output).
xmpcp outp gcp_p  fp_p vdd sg13_hv_pmos w=80u l=0.5u ng=8
xmpcn outn gcp_n  fp_n vdd sg13_hv_pmos w=80u l=0.5u ng=8

.ends ota_fc
