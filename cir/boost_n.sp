* boost_n: N-side differential-only booster (modified Lu-Wu stage, no CM loop of its own).
* Senses the fold nodes fn_p/fn_n (0.3..0.7 V) and drives the NMOS cascode gates.
* Sign: v(out_p)-v(out_n) = +A (v(in_p)-v(in_n)); spolt_core wires out_n to the gate of
* the cascode whose source is in_p, so the local loop is negative feedback.
* Lu-Wu load at each output: a diode NMOS and a cross NMOS (gate on the other output) in
* parallel, k = W_cross/W_diode = 3.33/3.6 = 0.925 < 0.93: diff gain gm_in/(gm_d (1-k)),
* output CM set by the load's V_GS alone (no latch while k < 1, also at 3 sigma: each
* load device >= 20 um2).
.subckt boost_n vdd vss in_p in_n out_p out_n vbias
* Tail: P1 fingers (8u x 1.5u, 10 uA a finger, the vbbn reference's finger): 10 fingers,
* 100 uA (50 uA a side): gm_in ~0.27 mS into ~0.35 pF at each output (loads, N cascode
* gate, input Cgd).
xmt  tl    vbias vdd vdd sg13_hv_pmos w=80u l=1.5u ng=10
* Inputs: PMOS with the n-well at vdd; the body effect lifts the source ~1.45 V above fn,
* so V_SD = v(tl) - v(out) keeps >= 0.1 V over V_DSsat (0.15 V at slow). L=1.5u: the
* input gds was the largest conductance at the output with L=1u (diff gain < 30 dB at slow).
xm1  out_n in_p  tl  vdd sg13_hv_pmos w=40u l=1.5u ng=4
xm2  out_p in_n  tl  vdd sg13_hv_pmos w=40u l=1.5u ng=4
* Loads: long L, V_GS ~1.6 V at 50 uA a side (tt), so that out = gcn puts
* fn = gcn - V_GS(N cascode) near 0.7 V: the L = 3u sinks' V_DSsat (0.42 V at tt, 0.45 V
* at fast and 85 C) plus 0.15 V (loads at a higher density than the cascode).
xmdp out_p out_p vss vss sg13_hv_nmos w=3.6u l=7.6u ng=1
xmxp out_p out_n vss vss sg13_hv_nmos w=3.33u l=7.6u ng=1
xmdn out_n out_n vss vss sg13_hv_nmos w=3.6u l=7.6u ng=1
xmxn out_n out_p vss vss sg13_hv_nmos w=3.33u l=7.6u ng=1
.ends boost_n
