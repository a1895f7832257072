* boost_p: P-side differential-only booster (modified Lu-Wu stage, no CM loop of its own).
* Senses fp_p/fp_n (vdd-0.7..vdd-0.3 V) and drives the PMOS cascode gates.
* An NMOS pair on fp directly would sit in triode (V_DS ~ V_GS(in) - |V_GS(P cascode)|),
* so NMOS source followers shift the inputs down first (D1 of the plan's design review).
* Sign: v(out_p)-v(out_n) = +A (v(in_p)-v(in_n)); spolt_core wires out_n to the gate of
* the cascode whose source is in_p (a fall of fp_p pulls gcp_p up: negative feedback).
* Lu-Wu load at each output: diode PMOS and cross PMOS to vdd, k = 5.05/5.46 = 0.925;
* the load's |V_GS| sets gcp, so fp = gcp + |V_GS(P cascode)| with no CM loop.
* Unit finger of the vbbp sinks: N1, sg13_hv_nmos 2u x 1.5u, 10 uA a finger (the vbbp
* reference's finger).
.subckt boost_p vdd vss in_p in_n out_p out_n vbias
* Level shift: NMOS followers (body at vss: V_GS ~1.05 V) on 20 uA sinks (2 N1 fingers);
* 20 uA puts the follower pole (~0.7 GHz into the pair's gates) well above the loop's
* crossover (10 uA left the local loop at 64 deg).
xfp  vdd   in_p  lsp vss sg13_hv_nmos w=4u l=0.5u ng=1
xfn  vdd   in_n  lsn vss sg13_hv_nmos w=4u l=0.5u ng=1
xsp  lsp   vbias vss vss sg13_hv_nmos w=4u l=1.5u ng=2
xsn  lsn   vbias vss vss sg13_hv_nmos w=4u l=1.5u ng=2
* Pair tail: 6 N1 fingers, 60 uA (30 uA a side); 100 uA in all.
xmt  tl    vbias vss vss sg13_hv_nmos w=12u l=1.5u ng=6
* Inputs: NMOS pair on the shifted levels (~fp - 1.05 V), drains at gcp ~vdd - 1.6 V:
* V_DS - V_DSsat ~0.7 V.
xm1  out_n lsp   tl  vss sg13_hv_nmos w=20u l=1u ng=2
xm2  out_p lsn   tl  vss sg13_hv_nmos w=20u l=1u ng=2
* Loads: PMOS, long L, |V_GS| ~1.75 V at 30 uA a side (tt): fp ~vdd - 0.6 V, which keeps
* the L = 3u PMOS sources (V_DSsat 0.34 V at tt, 0.38 V at fast and 85 C) 0.15 V or more
* out of triode.
xmdp out_p out_p vdd vdd sg13_hv_pmos w=5.46u l=5.4u ng=1
xmxp out_p out_n vdd vdd sg13_hv_pmos w=5.05u l=5.4u ng=1
xmdn out_n out_n vdd vdd sg13_hv_pmos w=5.46u l=5.4u ng=1
xmxn out_n out_p vdd vdd sg13_hv_pmos w=5.05u l=5.4u ng=1
.ends boost_p
