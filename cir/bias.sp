* bias_casc: constant-gm current reference with cascoded mirrors, start-up and the
* vocm / vcm_in references (docs/blocks.md "Bias voltages"; D11).
*
* Core (beta multiplier, I_ref = 20 uA at tt):
*   leg A: vdd - MP1 - MPC1 - vcn -[Rn]- na - MNC1 - MN1 - vss        (MN1 diode through Rn)
*   leg B: vdd - MP2 - MPC2 - vpg -[Rp]- vcp - MNC2 - MN2 - ns -[Rs]- vss  (MP2 diode through Rp)
*   MN2 = 4 x MN1 with Rs (rppd) in its source sets gm(MN1) ~ 1/Rs, so I_ref ~ 1/(mu Cox Rs^2).
*   Rn and Rp carry I_ref and set the low-voltage cascode gates vcn, vcp inside the two legs,
*   so the cascodes start with the core (no separate cascode bias that would itself need a
*   start-up). I*R of an rppd resistor in a constant-gm cell scales as 1/(mu*R), as the
*   overdrive does, so the cascode headroom tracks the corners.
* Outputs: each bias port but vbcm is the gate of a reference device of docs/blocks.md, one
*   unit finger (W per finger and L) of the devices it biases, in its own 10 uA branch, so
*   that a kick from the core on one port does not reach the others or the core loop; vbcm
*   comes from a replica of one half of ota_fc (below). Each port has 1 pF cap_cmim to the
*   rail of the devices it drives (1/gm of a 10 uA branch is about 15-20 kohm).
* Start-up: Msu injects into vcn (through Rsu) while sx is low; Msn, a small copy of MP2,
*   pulls sx to vdd once the core runs; Mw (gate at vcm_in) is the weak pull-down of sx and
*   Csx holds sx low through a fast supply ramp.  Once started the injector is off and the
*   start-up draws only I(Mw), a few hundred nA.
*   START-UP LEG CURRENTS, from node pairs (Rsu = Rw = rppd w=0.5u l=39.1u, 20 kohm at tt,
*   +-10% at the resistor corners):
*     injector:        (v(vdd) - v(x.xbias.su_s)) / 20k
*     weak pull-down:   v(x.xbias.sw) / 20k          (v(vss) = 0)
* Bodies: NMOS at vss, PMOS n-wells at vdd (as the core's PMOS cascodes).
*
.subckt bias_casc vdd vss vbtail vbtc vbn vbp vbbn vbbp vbcm vcm_in vocm ibmon

*--- constant-gm core --------------------------------------------------------------------
* MN1 2 uA/um at L = 1.5u: moderate inversion (gm/Id ~ 7.5), where the constant-gm law holds
xmn1  n1a na   vss  vss sg13_hv_nmos w=10u l=1.5u ng=2
xmn2  n2a na   ns   vss sg13_hv_nmos w=40u l=1.5u ng=8
* NMOS cascodes, L = 0.5u at 2 uA/um: V_DS(MN1, MN2) ~ 0.49 V from I*Rn
xmnc1 na   vcn n1a  vss sg13_hv_nmos w=10u l=0.5u ng=2
xmnc2 vcp  vcn n2a  vss sg13_hv_nmos w=10u l=0.5u ng=2
* Rs sets I_ref (tuned for 20 uA at tt); rppd +-10% moves I_ref as 1/R^2
xrs   ns   vss  vss rppd w=1u l=21.3u
* Rn: I_ref*Rn lifts the cascode gate vcn above na (MN1's gate)
xrn   vcn  na   vss rppd w=0.5u l=48u
* PMOS mirror 1.2 uA/um at L = 1.5u and cascodes 3 uA/um at L = 0.5u: the same stack as
* the core's tail (vbtail / vbtc), V_SD(MP) ~ 0.45 V from I_ref*Rp
xmp1  p1a  vpg  vdd  vdd sg13_hv_pmos w=16.8u l=1.5u ng=4
xmp2  p2a  vpg  vdd  vdd sg13_hv_pmos w=16.8u l=1.5u ng=4
xmpc1 vcn  vcp  p1a  vdd sg13_hv_pmos w=6.6u l=0.5u ng=2
xmpc2 vpg  vcp  p2a  vdd sg13_hv_pmos w=6.6u l=0.5u ng=2
xrp   vpg  vcp  vss rppd w=0.5u l=53u

*--- start-up ----------------------------------------------------------------------------
* Rsu limits the injection to tens of uA and senses the injector current (see header)
xrsu  vdd  su_s vss rppd w=0.5u l=39.1u
* injector: on while sx is low (power-up, or core at zero current)
xmsu  vcn  sx   su_s vdd sg13_hv_pmos w=2u l=1u
* sense: copy of MP2 (~2.4 uA when running) pulls sx to vdd and turns the injector off
xmsn  sx   vpg  vdd  vdd sg13_hv_pmos w=2u l=1.5u
* weak pull-down: long NMOS on vcm_in (a gate, no load on the divider), a few hundred nA
xmw   sx   vcm_in sw vss sg13_hv_nmos w=0.5u l=20u
* Rw: sense of the weak pull-down current, v(sw)/Rw (20 kohm at tt); degenerates xmw
xrw   sw   vss  vss rppd w=0.5u l=39.1u
* holds sx low through a fast supply ramp (against the gate coupling of xmsu, xmsn)
xcsx  sx   vss  cap_cmim w=6u l=6u

*--- NMOS feeds from the core (unit copies of MN1's 5u x 1.5u finger, 10 uA each, ---------
* cascoded on vcn by copies of MNC1's 5u x 0.5u finger): the PMOS references and ibmon
xmk1  k1   na   vss  vss sg13_hv_nmos w=5u l=1.5u
xmkc1 vbtail vcn k1  vss sg13_hv_nmos w=5u l=0.5u
xmk2  k2   na   vss  vss sg13_hv_nmos w=5u l=1.5u
xmkc2 vbp  vcn  k2   vss sg13_hv_nmos w=5u l=0.5u
xmk3  k3   na   vss  vss sg13_hv_nmos w=5u l=1.5u
xmkc3 vbbn vcn  k3   vss sg13_hv_nmos w=5u l=0.5u
xmk4  k4   na   vss  vss sg13_hv_nmos w=5u l=1.5u
xmkc4 vbtc vcn  k4   vss sg13_hv_nmos w=5u l=0.5u
xmk5  k5   na   vss  vss sg13_hv_nmos w=10u l=1.5u ng=2
xmkc5 ibmon vcn k5   vss sg13_hv_nmos w=10u l=0.5u ng=2

*--- PMOS feeds from the core (unit copies of MP2's 4.2u x 1.5u finger, 5 uA each, --------
* cascoded on vcp by copies of MPC2's 3.3u x 0.5u finger): the NMOS references, 10 uA each
xmq1  q1   vpg  vdd  vdd sg13_hv_pmos w=8.4u l=1.5u ng=2
xmqc1 vbn  vcp  q1   vdd sg13_hv_pmos w=3.3u l=0.5u
xmq2  q2   vpg  vdd  vdd sg13_hv_pmos w=8.4u l=1.5u ng=2
xmqc2 vbbp vcp  q2   vdd sg13_hv_pmos w=3.3u l=0.5u

*--- PMOS references: each one unit finger of the devices it biases (E1), 10 uA ------------
* vbtc: PC finger (5u x 0.5u) of the tail cascode, its source held at vdd - 0.45 V by Rtc
* (I*R tracks the overdrive, see header); diode, gate = drain = vbtc
xrtc  vdd  tcs  vss rppd w=0.5u l=88u
xmtc  vbtc vbtc tcs  vdd sg13_hv_pmos w=5u l=0.5u
* vbtail: P1 finger (8u x 1.5u) of the tail under a PC finger on vbtc, as in the core (V_SD
* 0.45 V); diode through the cascode
xmrt  rt   vbtail vdd vdd sg13_hv_pmos w=8u l=1.5u
xmrtc vbtail vbtc rt  vdd sg13_hv_pmos w=5u l=0.5u
* vbp: P3 finger (8u x 3u) of the PMOS sources; its cascode on vbtc is wide (low density) so
* that its V_SD is near the core's vdd - fp (about 0.6 V)
xmrp  rp   vbp  vdd  vdd sg13_hv_pmos w=8u l=3u
xmrpc vbp  vbtc rp   vdd sg13_hv_pmos w=10u l=0.5u ng=2
* vbbn: P1s finger (8u x 0.5u) of boost_n's tail and its followers' feeds (V_SD about 0.5 V)
xmrb  rb   vbbn vdd  vdd sg13_hv_pmos w=8u l=0.5u
xmrbc vbbn vbtc rb   vdd sg13_hv_pmos w=7u l=0.5u

*--- NMOS references: each one unit finger of the devices it biases (E1), 10 uA ------------
* vbn: N3 finger (2u x 3u) of the fixed sinks; cascode on vcn sized for V_DS ~0.7 V (fn)
xmrn  rn   vbn  vss  vss sg13_hv_nmos w=2u l=3u
xmrnc vbn  vcn  rn   vss sg13_hv_nmos w=4u l=0.5u
* vbbp: N1 finger (2u x 1.5u) of boost_p's tail and follower sinks (V_DS ~0.5 V)
xmrbp rbp  vbbp vss  vss sg13_hv_nmos w=2u l=1.5u
xmrbpc vbbp vcn rbp  vss sg13_hv_nmos w=8u l=0.5u ng=2

*--- vbcm: replica of one half of ota_fc at 1/5 scale (E1, E2) ------------------------------
* In steady state the SC CMFB holds cmfb - vbcm = out_cm - vocm, so the output CM is off vocm
* by whatever the core's CMFB sinks need on cmfb minus vbcm. vbcm is therefore made by the
* same balance as the core's fold node: unit-finger copies, on the same gate voltages, of
* half the tail (5 of 25 P1 fingers), a source (6 of 30 P3 fingers) through a copy of its
* N cascode path, and the fixed sinks (5 of 25 N3 fingers) take their currents from rf, a
* copy of fn; the rest flows in a diode copy of the CMFB sinks (6 of 30 N1 fingers) whose
* gate is vbcm. A reference or feed that is off (mismatch, corners) moves the core and the replica
* alike, and vbcm follows; what is left is the replica's own mismatch with the core, mostly
* the diode copy's threshold, which goes straight to the output CM. Scale against power
* (docs/notes.md, "Spending the power margin"): 1/5 holds the output CM within 2.86 mV of
* vocm over 5 mismatch samples at the four corners (offset bench, end of the warm-up), 2/5
* within 1.94 mV (tt, slow); 3/5 drew 330 uA in its two feeds. Over the offset bench's 30
* draws at tt (extracted core) the output CM's sigma is 1.81 mV, the replica's share about
* 1.7 mV (design review, H3; docs/notes.md, "The output CM at three sigma": each block's
* share, and the stacked replica tried there). Current: the tail copy 50 uA and the source
* copy 60 uA (110 uA in the two feeds; the diode takes 60 uA), and the vgr copy below 50 uA:
* the replica draws 160 uA in all.
* tail copy (50 uA) with its cascode, into rf
xrt1  rt1  vbtail vdd vdd sg13_hv_pmos w=40u l=1.5u ng=5
xrt2  rf   vbtc   rt1 vdd sg13_hv_pmos w=25u l=0.5u ng=5
* source copy (60 uA); its cascode on vbtc holds V_SD near the core's (as xmrpc does)
xrp1  rp1  vbp    vdd vdd sg13_hv_pmos w=48u l=3u ng=6
xrp2  vbcm vbtc   rp1 vdd sg13_hv_pmos w=60u l=0.5u ng=12
* N cascode copy: 2 fingers of the core's 6u x 0.45u N cascode finger at its density
* (30 uA a finger), gate at vgr (a copy of gcn's CM), so that rf sits at fn
xrnc  vbcm vgr    rf  vss sg13_hv_nmos w=12u l=0.45u ng=2
* fixed sink copy (50 uA, N3) and the CMFB sink copy (60 uA, N1), diode through the cascode
xrfs  rf   vbn    vss vss sg13_hv_nmos w=10u l=3u ng=5
xrc   rf   vbcm   vss vss sg13_hv_nmos w=12u l=1.5u ng=6
* vgr: copy of boost_n's output CM (its half tail, 5 P1s fingers, into one Lu-Wu load whose
* diode and cross devices both see the CM level; boost_n's followers carry none of the
* loads' current). The copy's V_SD is about 1.5 V against the tail's 0.4 to 1.2 V: with the
* short-L finger vgr sits 12 to 18 mV above gcn, rf within 10 mV of fn (boost bench, four
* corners, schematic)
xrg1  vgr  vbbn   vdd vdd sg13_hv_pmos w=40u l=0.5u ng=5
xrg2  vgr  vgr    vss vss sg13_hv_nmos w=3.7u l=6.4u
xrg3  vgr  vgr    vss vss sg13_hv_nmos w=3.42u l=6.4u

*--- decoupling: 1 pF on each bias port, to the rail of the devices it drives -----------
xcd1  vdd  vbtail cap_cmim w=25.8u l=25.8u
xcd2  vdd  vbtc   cap_cmim w=25.8u l=25.8u
xcd3  vdd  vbp    cap_cmim w=25.8u l=25.8u
xcd4  vdd  vbbn   cap_cmim w=25.8u l=25.8u
xcd5  vbn  vss    cap_cmim w=25.8u l=25.8u
xcd6  vbbp vss    cap_cmim w=25.8u l=25.8u
xcd7  vbcm vss    cap_cmim w=25.8u l=25.8u

*--- vocm = vdd/2 and vcm_in = vdd/3: rhigh dividers, decoupled by cap_cmim -----------------
* vocm: 4 units of 25 kohm (33 uA at 3.3 V, 25 kohm Thevenin, tau 0.1 us with 4 pF): the
* CMFB's refresh caps take 2*Cr*(out_cm - vocm) from vocm each period while the output CM
* wakes up, and the output CM then lags vocm's recovery. With 4 x 100 kohm (tau 0.4 us) the
* sh bench still read 12 mV of CM error after 15 periods (docs/notes.md); a one-period
* recovery removes that lag. It costs 25 uA over the plan's 150 uA bias overhead.
xro1  vdd  ro1  vss rhigh w=1u l=18.25u
xro2  ro1  vocm vss rhigh w=1u l=18.25u
xro3  vocm ro3  vss rhigh w=1u l=18.25u
xro4  ro3  vss  vss rhigh w=1u l=18.25u
* vcm_in: 2 units over 1 unit of 137 kohm (8 uA, 91 kohm Thevenin). The top plates return
* to about vcm_in each period, so in steady state it takes little charge; but a charge the
* plates bring once (a first hold from another state, a mismatch-dependent start) decays
* with the divider's time constant: with 550 kohm units (2 uA) vcm_in was still 12 to 14 mV
* above its DC value after 15 periods in one mismatch sample at every corner (the benches'
* warm-up check, 10 mV), 6 mV with these (docs/notes.md)
xri1  vdd  ri1  vss rhigh w=0.5u l=50u
xri2  ri1  vcm_in vss rhigh w=0.5u l=50u
xri3  vcm_in vss vss rhigh w=0.5u l=50u
* vcm_in: 2.2 pF keeps >= 2 pF at the cap corners (-10%).  vocm: 4 pF, since the lag of
* the output CM behind a recovering vocm goes as Q/(R*C^2) (dev check, slow_cold)
xcvo  vocm vss  cap_cmim w=51.6u l=51.6u
xcvi  vcm_in vss cap_cmim w=38.3u l=38.3u
.ends bias_casc
