spolt boost: the two differential-only boosters with copies of their real loads (D1, D6, D7)
* Each booster is closed at DC around copies of the ota_fc branch it boosts (booster ->
* cascode gate, cascode source -> booster input through 1 Gohm, which carries no DC
* current), so its sense nodes sit at their operating points; in AC (above 1 kHz) and in
* the 3 us transient the booster inputs take only the bench signal through 1 uF (RC 1000 s;
* one fixture per input, no inductor: a 1 GH / 1 F fixture stalled the transient). Copies:
*   A: differential AC drive: n/p_diff_gain_db at 1 kHz, input margins at the operating
*      point, and the local loop gain (return at the cascode source over the injection)
*   B: common-mode AC drive: n/p_cm_gain_db, the largest CM gain over 1 kHz..10 GHz
*   C: a 3 sigma load skew (3% of the cross/diode ratio k, three times the 1% sigma(dk)
*      budget), made by the bench: an extra long, narrow device of the load's type in
*      parallel with the out_p cross device (same gate, drain and source), W/L 3% of the
*      cross device's; then two opposite current kicks at the outputs, released;
*      n/p_kick_ok = 1 if the differential output returns within 10 mV of its value before
*      the kick (no latch)
* Biases from bias_casc. The cascode drains sit at vdd/2, the main output CM.
.include ../cir/core.sp
.include ../cir/bias.sp

vdd vdd 0 {vdd}
xb vdd 0 vbtail vbtc vbn vbp vbbn vbbp vbcm vcm_in vocm vdd bias_casc
vo vo 0 {vdd/2}

* one N fold branch of ota_fc (copy of its devices: keep in step with cir/ota_fc.sp):
* half of the tail stack, one input device at vcm_in, the sinks (vbn, and cmfb at its
* nominal vbcm), the N cascode whose gate the booster drives
.subckt nbranch vdd vss fn gcn vo vbtail vbtc vbn vbcm vcm_in
xmt  ts   vbtail vdd vdd sg13_hv_pmos w=200u l=1.5u ng=25
xmtc tl   vbtc   ts  vdd sg13_hv_pmos w=125u l=0.5u ng=25
xmi  fn   vcm_in tl  tl  sg13_hv_pmos w=180u l=0.4u ng=18
xms  fn   vbn    vss vss sg13_hv_nmos w=50u l=3u ng=25
xmc  fn   vbcm   vss vss sg13_hv_nmos w=60u l=1.5u ng=30
xmnc vo   gcn    fn  vss sg13_hv_nmos w=60u l=0.45u ng=10
xw1  fn vss cparasitic c=10f
.ends nbranch
* one P branch of ota_fc: the PMOS source on vbp and the P cascode
.subckt pbranch vdd vss fp gcp vo vbp
xps  fp   vbp    vdd vdd sg13_hv_pmos w=240u l=3u ng=30
xpc  vo   gcp    fp  vdd sg13_hv_pmos w=80u l=0.5u ng=8
xw1  fp vss cparasitic c=10f
.ends pbranch

*--- N side ---------------------------------------------------------------------------
* A: differential drive. Wiring as in spolt_core: out_n -> gate over in_p's branch.
xnap vdd 0 fnap gnap vo vbtail vbtc vbn vbcm vcm_in nbranch
xnan vdd 0 fnan gnan vo vbtail vbtc vbn vbcm vcm_in nbranch
xbna vdd 0 inap inan gnan gnap vbbn boost_n
rnap fnap inap 1G
rnan fnan inan 1G
cnap inap snap 1u
cnan inan snan 1u
vnap snap 0 dc 0 ac 0.5
vnan snan 0 dc 0 ac -0.5
* B: common-mode drive
xnbp vdd 0 fnbp gnbp vo vbtail vbtc vbn vbcm vcm_in nbranch
xnbn vdd 0 fnbn gnbn vo vbtail vbtc vbn vbcm vcm_in nbranch
xbnb vdd 0 inbp inbn gnbn gnbp vbbn boost_n
rnbp fnbp inbp 1G
rnbn fnbn inbn 1G
cnbp inbp snbp 1u
cnbn inbn snbn 1u
vnbp snbp 0 dc 0 ac 1
vnbn snbn 0 dc 0 ac 1
* C: 3-sigma load skew, kicks of 20 uA pulled from out_p (gncn), then from out_n (gncp)
xncp vdd 0 fncp gncp vo vbtail vbtc vbn vbcm vcm_in nbranch
xncn vdd 0 fncn gncn vo vbtail vbtc vbn vbcm vcm_in nbranch
xbnc vdd 0 incp incn gncn gncp vbbn boost_n
* the skew: 3% of the cross device (3.33u/7.6u) in parallel with it at out_p (= gncp);
* W/L = 0.03 * 3.33/7.6 = 0.01314 -> 0.3u / 22.8u
xkn gncp gncn 0 0 sg13_hv_nmos w=0.3u l=22.8u
rncp fncp incp 1G
rncn fncn incn 1G
cncp incp sncc 1u
cncn incn sncc 1u
vncc sncc 0 dc 0
ikn1 gncn 0 pulse(0 20u 50n 1n 1n 100n 10)
ikn2 gncp 0 pulse(0 20u 1550n 1n 1n 100n 10)

*--- P side ---------------------------------------------------------------------------
xpap vdd 0 fpap gpap vo vbp pbranch
xpan vdd 0 fpan gpan vo vbp pbranch
xbpa vdd 0 ipap ipan gpan gpap vbbp boost_p
rpap fpap ipap 1G
rpan fpan ipan 1G
cpap ipap spap 1u
cpan ipan span 1u
vpap spap 0 dc 0 ac 0.5
vpan span 0 dc 0 ac -0.5
xpbp vdd 0 fpbp gpbp vo vbp pbranch
xpbn vdd 0 fpbn gpbn vo vbp pbranch
xbpb vdd 0 ipbp ipbn gpbn gpbp vbbp boost_p
rpbp fpbp ipbp 1G
rpbn fpbn ipbn 1G
cpbp ipbp spbp 1u
cpbn ipbn spbn 1u
vpbp spbp 0 dc 0 ac 1
vpbn spbn 0 dc 0 ac 1
xpcp vdd 0 fpcp gpcp vo vbp pbranch
xpcn vdd 0 fpcn gpcn vo vbp pbranch
xbpc vdd 0 ipcp ipcn gpcn gpcp vbbp boost_p
* the skew: 3% of the cross device (5.05u/5.4u) in parallel with it at out_p (= gpcp);
* W/L = 0.03 * 5.05/5.4 = 0.02806 -> 0.3u / 10.7u
xkp gpcp gpcn vdd vdd sg13_hv_pmos w=0.3u l=10.7u
rpcp fpcp ipcp 1G
rpcn fpcn ipcn 1G
cpcp ipcp spcc 1u
cpcn ipcn spcc 1u
vpcc spcc 0 dc 0
* PMOS loads: kicks push current into an output (pull it up)
ikp1 0 gpcn pulse(0 20u 50n 1n 1n 100n 10)
ikp2 0 gpcp pulse(0 20u 1550n 1n 1n 100n 10)

.option klu method=gear reltol=1e-4
.control
op
* worst input V_DS - V_DSsat of each booster at its operating point (copy A), in mV
let mn1=abs(@n.xbna.xm1.nsg13_hv_pmos[vds])-abs(@n.xbna.xm1.nsg13_hv_pmos[vdss])
let mn2=abs(@n.xbna.xm2.nsg13_hv_pmos[vds])-abs(@n.xbna.xm2.nsg13_hv_pmos[vdss])
let n_in_margin_mv=1000*min(mn1,mn2)
let mp1=abs(@n.xbpa.xm1.nsg13_hv_nmos[vds])-abs(@n.xbpa.xm1.nsg13_hv_nmos[vdss])
let mp2=abs(@n.xbpa.xm2.nsg13_hv_nmos[vds])-abs(@n.xbpa.xm2.nsg13_hv_nmos[vdss])
let mp3=abs(@n.xbpa.xfp.nsg13_hv_nmos[vds])-abs(@n.xbpa.xfp.nsg13_hv_nmos[vdss])
let mp4=abs(@n.xbpa.xfn.nsg13_hv_nmos[vds])-abs(@n.xbpa.xfn.nsg13_hv_nmos[vdss])
let p_in_margin_mv=1000*min(min(mp1,mp2),min(mp3,mp4))
let n_supply_ua=1e6*abs(@n.xbna.xmt.nsg13_hv_pmos[ids])
let p_supply_ua=1e6*(abs(@n.xbpa.xmt.nsg13_hv_nmos[ids])+abs(@n.xbpa.xsp.nsg13_hv_nmos[ids])+abs(@n.xbpa.xsn.nsg13_hv_nmos[ids]))
let n_fn_v=v(fnap)
let n_gcn_v=v(gnap)
let p_fp_v=v(fpap)
let p_gcp_v=v(gpap)
print n_in_margin_mv p_in_margin_mv n_supply_ua p_supply_ua n_fn_v n_gcn_v p_fp_v p_gcp_v

ac dec 20 1k 10G
* differential gain (out_p - out_n over in_p - in_n = 1)
let gdn=db(v(gnan)-v(gnap))
let gpd=db(v(gpan)-v(gpap))
meas ac n_diff_gain_db find gdn at=1k
meas ac p_diff_gain_db find gpd at=1k
* common-mode gain: output CM over input CM = 1, worst over frequency
let gnc=db((v(gnbp)+v(gnbn))/2)
let gpc=db((v(gpbp)+v(gpbn))/2)
let n_cm_gain_db=vecmax(gnc)
let p_cm_gain_db=vecmax(gpc)
print n_cm_gain_db p_cm_gain_db
* local loop with its cascode copies: T = -(return at the cascode sources)/(injection)
let tn=-(v(fnap)-v(fnan))
let tp=-(v(fpap)-v(fpan))
let tndb=db(tn)
let tpdb=db(tp)
let tnph=180/pi*cph(tn)
let tpph=180/pi*cph(tp)
meas ac n_loop_dc_db find tndb at=1k
meas ac p_loop_dc_db find tpdb at=1k
meas ac fun when tndb=0
meas ac fup when tpdb=0
meas ac phn find tnph when tndb=0
meas ac php find tpph when tpdb=0
let n_loop_ugf_mhz=fun/1e6
let p_loop_ugf_mhz=fup/1e6
let n_loop_pm_deg=180+phn
let p_loop_pm_deg=180+php
print n_loop_ugf_mhz n_loop_pm_deg p_loop_ugf_mhz p_loop_pm_deg

tran 1n 3u 0 1n
let dn=v(gncn)-v(gncp)
let dp=v(gpcn)-v(gpcp)
meas tran dn0 find dn at=45n
meas tran dn1 find dn at=1540n
meas tran dn2 find dn at=3000n
meas tran dnk find dn at=145n
meas tran dp0 find dp at=45n
meas tran dp1 find dp at=1540n
meas tran dp2 find dp at=3000n
meas tran dpk find dp at=145n
let n_kick_res_mv=1000*max(abs(dn1-dn0),abs(dn2-dn0))
let p_kick_res_mv=1000*max(abs(dp1-dp0),abs(dp2-dp0))
let n_kick_mv=1000*abs(dnk-dn0)
let p_kick_mv=1000*abs(dpk-dp0)
let n_kick_ok=(n_kick_res_mv lt 10)*(n_kick_mv gt 200)
let p_kick_ok=(p_kick_res_mv lt 10)*(p_kick_mv gt 200)
print n_kick_mv n_kick_res_mv p_kick_mv p_kick_res_mv n_kick_ok p_kick_ok
.endc
.end
