* boost_n: N-side differential-only booster (modified Lu-Wu stage, no CM loop of its own).
* Senses the fold nodes fn_p/fn_n (0.5..0.85 V over the corners) and drives the NMOS
* cascode gates.
* Sign: v(out_p)-v(out_n) = +A (v(in_p)-v(in_n)); spolt_core wires out_n to the gate of
* the cascode whose source is in_p, so the local loop is negative feedback.
* Lu-Wu load at each output: a diode NMOS and a cross NMOS (gate on the other output) in
* parallel, k = W_cross/W_diode = 3.42/3.7 = 0.924 < 0.93: diff gain gm_in/(gm_d (1-k)),
* output CM set by the load's V_GS alone (no latch while k < 1, also at 3 sigma: each
* load device >= 20 um2).
* Headroom (design review F1, G1): with the PMOS pair's gates on fn, an input's V_SD is
* V_SG(in) - V_GS(N cascode), which reached V_DSsat at sf, 3.0 V, 85 C. PMOS source
* followers lift the pair's gates by their V_SG, so V_SD(in) = V_SG(follower) + V_SG(in) -
* V_GS(N cascode); the pair and the tail then share vdd - gcn, and the tail is drawn from
* a short-L unit finger (low V_DSsat) to keep >= 0.1 V of it out of triode.
* Unit finger of vbbn: P1s, sg13_hv_pmos 8u x 0.5u, 10 uA a finger (the vbbn reference's
* finger in bias_casc). 140 uA in all at tt (tail 100, followers 2 x 20).
.subckt boost_n vdd vss in_p in_n out_p out_n vbias
* Tail: 10 P1s fingers, 100 uA (50 uA a side). L = 0.5u: V_DSsat 0.14 to 0.22 V over the
* corners (0.20 to 0.33 V with the 8u x 1.5u finger), for a tail margin >= 0.34 V.
xmt  tl    vbias vdd vdd sg13_hv_pmos w=80u l=0.5u ng=10
* Level shift: PMOS source followers, each in its own n-well tied to its source (no body
* effect), on two P1s fingers (20 uA): V_SG about 0.6 to 0.8 V, a full shift, which left
* the pair >= 0.26 V of margin at sf, 3.0 V, 85 C and the tail >= 0.34 V at fs, 3.0 V,
* 85 C with one finger (make headroom, not run again with two; with two, the boost bench at
* the four locked corners, 10 samples: pair >= 456 mV, tail >= 271 mV, 325 mV with one).
* 40u x 0.5u (weak inversion): a low V_SG, gm = I/(n U_T). The follower's pole, gm
* over lsp's load, must sit well above the local loop's crossing: lsp carries its wiring
* (22 fF), its well's junction to the substrate (26 fF, the well drawn to the device, added
* by layout/wells.py), the follower's drain junction in that well (11 fF) and the pair's
* gate. With one finger (10 uA) and that load the local loop's PM fell to 60.05 deg
* (slow_cold; 67.2 deg before lsp carried any load); two fingers give 64.9 deg for 20 uA
* more (docs/notes.md, "The follower wells on lsp and lsn").
xsp  lsp   vbias vdd vdd sg13_hv_pmos w=16u l=0.5u ng=2
xsn  lsn   vbias vdd vdd sg13_hv_pmos w=16u l=0.5u ng=2
xfp  vss   in_p  lsp lsp sg13_hv_pmos w=40u l=0.5u ng=4
xfn  vss   in_n  lsn lsn sg13_hv_pmos w=40u l=0.5u ng=4
* Inputs: PMOS pair in an n-well tied to its tail (no body effect), on the shifted levels.
* L = 1u: the pair's gds stays well under the Lu-Wu load's gm_d (1 - k).
xm1  out_n lsp   tl  tl  sg13_hv_pmos w=20u l=1u ng=2
xm2  out_p lsn   tl  tl  sg13_hv_pmos w=20u l=1u ng=2
* Loads: long L, V_GS ~1.5 V at 50 uA a side (tt), so that out = gcn puts fn =
* gcn - V_GS(N cascode) at 0.51 V (slow_cold) to 0.70 V (slow): the L = 3u sinks' V_DSsat
* plus >= 0.15 V at every corner, and the N cascode >= 50 mV out of triode at outn = 1.0 V
* (design review F4). W/L 0.58 (0.47 before: fn about 0.1 V higher); L = 6.4u keeps each
* device over 20 um2.
xmdp out_p out_p vss vss sg13_hv_nmos w=3.7u l=6.4u ng=1
xmxp out_p out_n vss vss sg13_hv_nmos w=3.42u l=6.4u ng=1
xmdn out_n out_n vss vss sg13_hv_nmos w=3.7u l=6.4u ng=1
xmxn out_n out_p vss vss sg13_hv_nmos w=3.42u l=6.4u ng=1
.ends boost_n
