* boost_p: P-side differential-only booster (modified Lu-Wu stage, no CM loop of its own).
* Senses fp_p/fp_n (vdd-0.7..vdd-0.3 V) and drives the PMOS cascode gates.
* An NMOS pair on fp directly would sit in triode (V_DS ~ V_GS(in) - |V_GS(P cascode)|),
* so NMOS source followers shift the inputs down first (D1 of the plan's design review).
* Sign: v(out_p)-v(out_n) = +A (v(in_p)-v(in_n)); spolt_core wires out_n to the gate of
* the cascode whose source is in_p (a fall of fp_p pulls gcp_p up: negative feedback).
* Lu-Wu load at each output: diode PMOS and cross PMOS to vdd, k = 4.4/4.75 = 0.926;
* the load's |V_GS| sets gcp, so fp = gcp + |V_GS(P cascode)| with no CM loop.
* Unit finger of the vbbp sinks: N1, sg13_hv_nmos 2u x 1.5u, 10 uA a finger (the vbbp
* reference's finger).
.subckt boost_p vdd vss in_p in_n out_p out_n vbias
* Level shift: NMOS followers (body at vss) on 20 uA sinks (2 N1 fingers); 20 uA puts the
* follower pole into the pair's gates well above the loop's crossover (10 uA left the local
* loop at 64 deg). 12u x 0.5u (3 fingers): a lower V_GS than 4u, so that the pair's tail
* keeps >= 0.1 V out of triode at slow and at sf/fs, 3.0 V, 85 C (4u left it 12 to 33 mV),
* and a faster follower.
xfp  vdd   in_p  lsp vss sg13_hv_nmos w=12u l=0.5u ng=3
xfn  vdd   in_n  lsn vss sg13_hv_nmos w=12u l=0.5u ng=3
xsp  lsp   vbias vss vss sg13_hv_nmos w=4u l=1.5u ng=2
xsn  lsn   vbias vss vss sg13_hv_nmos w=4u l=1.5u ng=2
* Pair tail: 6 N1 fingers, 60 uA (30 uA a side); 100 uA in all.
xmt  tl    vbias vss vss sg13_hv_nmos w=12u l=1.5u ng=6
* Inputs: NMOS pair on the shifted levels, drains at gcp ~vdd - 1.6 V: V_DS - V_DSsat
* >= 0.3 V. 30u x 1u: more gm for the local loop with the drawn wiring on gcp (design
* review F3) and a lower V_GS for the tail; 2 fingers of 15u (ABBA in the layout).
xm1  out_n lsp   tl  vss sg13_hv_nmos w=30u l=1u ng=2
xm2  out_p lsn   tl  vss sg13_hv_nmos w=30u l=1u ng=2
* Loads: PMOS, long L, |V_GS| ~1.75 V at 30 uA a side (tt): fp ~vdd - 0.6 V, which keeps
* the L = 3u PMOS sources (V_DSsat 0.34 V at tt, 0.38 V at fast and 85 C) 0.15 V or more
* out of triode. L = 4.7u (5.4u before, the same W/L): each device just over the 20 um2
* that keeps sigma(dk) <= 1%, and a quarter less gate area on gcp, whose capacitance
* (loads, P cascode gate, wiring) sets the local loop's crossing.
xmdp out_p out_p vdd vdd sg13_hv_pmos w=4.75u l=4.7u ng=1
xmxp out_p out_n vdd vdd sg13_hv_pmos w=4.4u l=4.7u ng=1
xmdn out_n out_n vdd vdd sg13_hv_pmos w=4.75u l=4.7u ng=1
xmxn out_n out_p vdd vdd sg13_hv_pmos w=4.4u l=4.7u ng=1
.ends boost_p
