spolt boost: the two differential-only boosters with copies of their real loads (D1, D6, D7, F1, F3)
* Each booster is closed at DC around copies of the ota_fc branch it boosts (booster ->
* cascode gate, cascode source -> booster input through 1 Gohm, which carries no DC
* current), so its sense nodes sit at their operating points; in AC (above 1 kHz) and in
* the 3 us transient the booster inputs take only the bench signal through 1 uF (RC 1000 s;
* one fixture per input, no inductor: a 1 GH / 1 F fixture stalled the transient). The
* branch copies (benches/inc/boost_branches.sp) carry the drawn core's extracted wiring on
* fn, gcn, fp and gcp (design review F3). Copies:
*   A: differential AC drive: n/p_diff_gain_db at 1 kHz, the margins at the operating
*      point, and the local loop gain (return at the cascode source over the injection)
*   B: common-mode AC drive: n/p_cm_gain_db, the largest CM gain over 1 kHz..10 GHz
*   C: a 3 sigma load skew (3% of the cross/diode ratio k, three times the 1% sigma(dk)
*      budget), made by the bench: an extra long, narrow device of the load's type in
*      parallel with the out_p cross device (same gate, drain and source), W/L 3% of the
*      cross device's; then two opposite current kicks at the outputs, released;
*      n/p_kick_ok = 1 if the differential output returns within 10 mV of its value before
*      the kick (no latch)
*   D: the ends of the output swing (design review F4): one branch with its cascode drain
*      at vdd/2 - 0.5 V and the other at vdd/2 + 0.5 V (+-1 V differential output), where a
*      cascode is nearest triode and the booster's outputs are furthest apart
* Margins, V_DS - V_DSsat in mV, the least over copies A and D (D7, F1, F4):
*   n_in_margin_mv    boost_n's input pair           p_in_margin_mv   boost_p's pair and followers
*   n_tail_margin_mv  boost_n's tail                 p_tail_margin_mv boost_p's tail and follower sinks
*   n_fol_margin_mv   boost_n's followers and feeds
*   n_casc_margin_mv  the N cascode at vdd/2 - 0.5 V p_casc_margin_mv the P cascode at vdd/2 + 0.5 V
*   n_sink_margin_mv  fn over the sinks' V_DSsat (both kinds; the plan's 150 mV)
*   p_src_margin_mv   vdd - fp over the sources' V_DSsat (the plan's 150 mV)
* Biases from bias_casc. The cascode drains sit at vdd/2, the main output CM (copies A to C).
.include ../cir/core.sp
.include ../cir/bias.sp

vdd vdd 0 {vdd}
xb vdd 0 vbtail vbtc vbn vbp vbbn vbbp vbcm vcm_in vocm vdd bias_casc
vo vo 0 {vdd/2}

.include inc/boost_branches.sp
* the drawn core's wiring on each net (benches/inc/boost_branches.sp), and on each booster's
* lsp, lsn and tl (with boost_n's wells) by the booster's flattened node names (lsload)
vlo vlo 0 {vdd/2-0.5}
vhi vhi 0 {vdd/2+0.5}

*--- N side ---------------------------------------------------------------------------
* A: differential drive. Wiring as in spolt_core: out_n -> gate over in_p's branch.
xnap vdd 0 fnap gnap vo vbtail vbtc vbn vbcm vcm_in nbranch cfn=c_fnp cgc=c_gcnp
xnan vdd 0 fnan gnan vo vbtail vbtc vbn vbcm vcm_in nbranch cfn=c_fnn cgc=c_gcnn
xbna vdd 0 inap inan gnan gnap vbbn boost_n
xlsna 0 xbna.lsp xbna.lsn xbna.tl lsload clsp=c_bnlsp clsn=c_bnlsn cwell=c_bnwell ctl=c_bntl ctlw=c_bntlw
rnap fnap inap 1G
rnan fnan inan 1G
cnap inap snap 1u
cnan inan snan 1u
vnap snap 0 dc 0 ac 0.5
vnan snan 0 dc 0 ac -0.5
* B: common-mode drive
xnbp vdd 0 fnbp gnbp vo vbtail vbtc vbn vbcm vcm_in nbranch cfn=c_fnp cgc=c_gcnp
xnbn vdd 0 fnbn gnbn vo vbtail vbtc vbn vbcm vcm_in nbranch cfn=c_fnn cgc=c_gcnn
xbnb vdd 0 inbp inbn gnbn gnbp vbbn boost_n
xlsnb 0 xbnb.lsp xbnb.lsn xbnb.tl lsload clsp=c_bnlsp clsn=c_bnlsn cwell=c_bnwell ctl=c_bntl ctlw=c_bntlw
rnbp fnbp inbp 1G
rnbn fnbn inbn 1G
cnbp inbp snbp 1u
cnbn inbn snbn 1u
vnbp snbp 0 dc 0 ac 1
vnbn snbn 0 dc 0 ac 1
* C: 3-sigma load skew, kicks of 20 uA pulled from out_p (gncn), then from out_n (gncp)
xncp vdd 0 fncp gncp vo vbtail vbtc vbn vbcm vcm_in nbranch cfn=c_fnp cgc=c_gcnp
xncn vdd 0 fncn gncn vo vbtail vbtc vbn vbcm vcm_in nbranch cfn=c_fnn cgc=c_gcnn
xbnc vdd 0 incp incn gncn gncp vbbn boost_n
xlsnc 0 xbnc.lsp xbnc.lsn xbnc.tl lsload clsp=c_bnlsp clsn=c_bnlsn cwell=c_bnwell ctl=c_bntl ctlw=c_bntlw
* the skew: 3% of the cross device (3.42u/6.4u) in parallel with it at out_p (= gncp);
* W/L = 0.03 * 3.42/6.4 = 0.01603 -> 0.3u / 18.7u
xkn gncp gncn 0 0 sg13_hv_nmos w=0.3u l=18.7u
rncp fncp incp 1G
rncn fncn incn 1G
cncp incp sncc 1u
cncn incn sncc 1u
vncc sncc 0 dc 0
ikn1 gncn 0 pulse(0 20u 50n 1n 1n 100n 10)
ikn2 gncp 0 pulse(0 20u 1550n 1n 1n 100n 10)
* D: the ends of the swing: in_p's cascode drain low (vdd/2 - 0.5 V), in_n's high
xndp vdd 0 fndp gndp vlo vbtail vbtc vbn vbcm vcm_in nbranch cfn=c_fnp cgc=c_gcnp
xndn vdd 0 fndn gndn vhi vbtail vbtc vbn vbcm vcm_in nbranch cfn=c_fnn cgc=c_gcnn
xbnd vdd 0 indp indn gndn gndp vbbn boost_n
xlsnd 0 xbnd.lsp xbnd.lsn xbnd.tl lsload clsp=c_bnlsp clsn=c_bnlsn cwell=c_bnwell ctl=c_bntl ctlw=c_bntlw
rndp fndp indp 1G
rndn fndn indn 1G
cndp indp sndd 1u
cndn indn sndd 1u
vndd sndd 0 dc 0

*--- P side ---------------------------------------------------------------------------
xpap vdd 0 fpap gpap vo vbp pbranch cfp=c_fpp cgp=c_gcpp
xpan vdd 0 fpan gpan vo vbp pbranch cfp=c_fpn cgp=c_gcpn
xbpa vdd 0 ipap ipan gpan gpap vbbp boost_p
xlspa 0 xbpa.lsp xbpa.lsn xbpa.tl lsload clsp=c_bplsp clsn=c_bplsn ctl=c_bptl
rpap fpap ipap 1G
rpan fpan ipan 1G
cpap ipap spap 1u
cpan ipan span 1u
vpap spap 0 dc 0 ac 0.5
vpan span 0 dc 0 ac -0.5
xpbp vdd 0 fpbp gpbp vo vbp pbranch cfp=c_fpp cgp=c_gcpp
xpbn vdd 0 fpbn gpbn vo vbp pbranch cfp=c_fpn cgp=c_gcpn
xbpb vdd 0 ipbp ipbn gpbn gpbp vbbp boost_p
xlspb 0 xbpb.lsp xbpb.lsn xbpb.tl lsload clsp=c_bplsp clsn=c_bplsn ctl=c_bptl
rpbp fpbp ipbp 1G
rpbn fpbn ipbn 1G
cpbp ipbp spbp 1u
cpbn ipbn spbn 1u
vpbp spbp 0 dc 0 ac 1
vpbn spbn 0 dc 0 ac 1
xpcp vdd 0 fpcp gpcp vo vbp pbranch cfp=c_fpp cgp=c_gcpp
xpcn vdd 0 fpcn gpcn vo vbp pbranch cfp=c_fpn cgp=c_gcpn
xbpc vdd 0 ipcp ipcn gpcn gpcp vbbp boost_p
xlspc 0 xbpc.lsp xbpc.lsn xbpc.tl lsload clsp=c_bplsp clsn=c_bplsn ctl=c_bptl
* the skew: 3% of the cross device (4.4u/4.7u, cir/boost_p.sp) in parallel with it at
* out_p (= gpcp); W/L = 0.03 * 4.4/4.7 = 0.02809 -> 0.3u / 10.7u (0.02804)
xkp gpcp gpcn vdd vdd sg13_hv_pmos w=0.3u l=10.7u
rpcp fpcp ipcp 1G
rpcn fpcn ipcn 1G
cpcp ipcp spcc 1u
cpcn ipcn spcc 1u
vpcc spcc 0 dc 0
* PMOS loads: kicks push current into an output (pull it up)
ikp1 0 gpcn pulse(0 20u 50n 1n 1n 100n 10)
ikp2 0 gpcp pulse(0 20u 1550n 1n 1n 100n 10)
* D: the ends of the swing: in_p's cascode drain high (vdd/2 + 0.5 V), in_n's low
xpdp vdd 0 fpdp gpdp vhi vbp pbranch cfp=c_fpp cgp=c_gcpp
xpdn vdd 0 fpdn gpdn vlo vbp pbranch cfp=c_fpn cgp=c_gcpn
xbpd vdd 0 ipdp ipdn gpdn gpdp vbbp boost_p
xlspd 0 xbpd.lsp xbpd.lsn xbpd.tl lsload clsp=c_bplsp clsn=c_bplsn ctl=c_bptl
rpdp fpdp ipdp 1G
rpdn fpdn ipdn 1G
cpdp ipdp spdd 1u
cpdn ipdn spdd 1u
vpdd spdd 0 dc 0

.option klu method=gear reltol=1e-4
.control
op
* margins: V_DS - V_DSsat in mV, the least over copy A (operating point) and copy D (swing ends)
let n_in_margin_mv=1e9
let mm=abs(@n.xbna.xm1.nsg13_hv_pmos[vds])-abs(@n.xbna.xm1.nsg13_hv_pmos[vdss])
let n_in_margin_mv=min(n_in_margin_mv,1000*mm)
let mm=abs(@n.xbna.xm2.nsg13_hv_pmos[vds])-abs(@n.xbna.xm2.nsg13_hv_pmos[vdss])
let n_in_margin_mv=min(n_in_margin_mv,1000*mm)
let mm=abs(@n.xbnd.xm1.nsg13_hv_pmos[vds])-abs(@n.xbnd.xm1.nsg13_hv_pmos[vdss])
let n_in_margin_mv=min(n_in_margin_mv,1000*mm)
let mm=abs(@n.xbnd.xm2.nsg13_hv_pmos[vds])-abs(@n.xbnd.xm2.nsg13_hv_pmos[vdss])
let n_in_margin_mv=min(n_in_margin_mv,1000*mm)
let n_tail_margin_mv=1e9
let mm=abs(@n.xbna.xmt.nsg13_hv_pmos[vds])-abs(@n.xbna.xmt.nsg13_hv_pmos[vdss])
let n_tail_margin_mv=min(n_tail_margin_mv,1000*mm)
let mm=abs(@n.xbnd.xmt.nsg13_hv_pmos[vds])-abs(@n.xbnd.xmt.nsg13_hv_pmos[vdss])
let n_tail_margin_mv=min(n_tail_margin_mv,1000*mm)
let n_fol_margin_mv=1e9
let mm=abs(@n.xbna.xfp.nsg13_hv_pmos[vds])-abs(@n.xbna.xfp.nsg13_hv_pmos[vdss])
let n_fol_margin_mv=min(n_fol_margin_mv,1000*mm)
let mm=abs(@n.xbna.xfn.nsg13_hv_pmos[vds])-abs(@n.xbna.xfn.nsg13_hv_pmos[vdss])
let n_fol_margin_mv=min(n_fol_margin_mv,1000*mm)
let mm=abs(@n.xbna.xsp.nsg13_hv_pmos[vds])-abs(@n.xbna.xsp.nsg13_hv_pmos[vdss])
let n_fol_margin_mv=min(n_fol_margin_mv,1000*mm)
let mm=abs(@n.xbna.xsn.nsg13_hv_pmos[vds])-abs(@n.xbna.xsn.nsg13_hv_pmos[vdss])
let n_fol_margin_mv=min(n_fol_margin_mv,1000*mm)
let mm=abs(@n.xbnd.xfp.nsg13_hv_pmos[vds])-abs(@n.xbnd.xfp.nsg13_hv_pmos[vdss])
let n_fol_margin_mv=min(n_fol_margin_mv,1000*mm)
let mm=abs(@n.xbnd.xfn.nsg13_hv_pmos[vds])-abs(@n.xbnd.xfn.nsg13_hv_pmos[vdss])
let n_fol_margin_mv=min(n_fol_margin_mv,1000*mm)
let mm=abs(@n.xbnd.xsp.nsg13_hv_pmos[vds])-abs(@n.xbnd.xsp.nsg13_hv_pmos[vdss])
let n_fol_margin_mv=min(n_fol_margin_mv,1000*mm)
let mm=abs(@n.xbnd.xsn.nsg13_hv_pmos[vds])-abs(@n.xbnd.xsn.nsg13_hv_pmos[vdss])
let n_fol_margin_mv=min(n_fol_margin_mv,1000*mm)
let p_in_margin_mv=1e9
let mm=abs(@n.xbpa.xm1.nsg13_hv_nmos[vds])-abs(@n.xbpa.xm1.nsg13_hv_nmos[vdss])
let p_in_margin_mv=min(p_in_margin_mv,1000*mm)
let mm=abs(@n.xbpa.xm2.nsg13_hv_nmos[vds])-abs(@n.xbpa.xm2.nsg13_hv_nmos[vdss])
let p_in_margin_mv=min(p_in_margin_mv,1000*mm)
let mm=abs(@n.xbpa.xfp.nsg13_hv_nmos[vds])-abs(@n.xbpa.xfp.nsg13_hv_nmos[vdss])
let p_in_margin_mv=min(p_in_margin_mv,1000*mm)
let mm=abs(@n.xbpa.xfn.nsg13_hv_nmos[vds])-abs(@n.xbpa.xfn.nsg13_hv_nmos[vdss])
let p_in_margin_mv=min(p_in_margin_mv,1000*mm)
let mm=abs(@n.xbpd.xm1.nsg13_hv_nmos[vds])-abs(@n.xbpd.xm1.nsg13_hv_nmos[vdss])
let p_in_margin_mv=min(p_in_margin_mv,1000*mm)
let mm=abs(@n.xbpd.xm2.nsg13_hv_nmos[vds])-abs(@n.xbpd.xm2.nsg13_hv_nmos[vdss])
let p_in_margin_mv=min(p_in_margin_mv,1000*mm)
let mm=abs(@n.xbpd.xfp.nsg13_hv_nmos[vds])-abs(@n.xbpd.xfp.nsg13_hv_nmos[vdss])
let p_in_margin_mv=min(p_in_margin_mv,1000*mm)
let mm=abs(@n.xbpd.xfn.nsg13_hv_nmos[vds])-abs(@n.xbpd.xfn.nsg13_hv_nmos[vdss])
let p_in_margin_mv=min(p_in_margin_mv,1000*mm)
let p_tail_margin_mv=1e9
let mm=abs(@n.xbpa.xmt.nsg13_hv_nmos[vds])-abs(@n.xbpa.xmt.nsg13_hv_nmos[vdss])
let p_tail_margin_mv=min(p_tail_margin_mv,1000*mm)
let mm=abs(@n.xbpa.xsp.nsg13_hv_nmos[vds])-abs(@n.xbpa.xsp.nsg13_hv_nmos[vdss])
let p_tail_margin_mv=min(p_tail_margin_mv,1000*mm)
let mm=abs(@n.xbpa.xsn.nsg13_hv_nmos[vds])-abs(@n.xbpa.xsn.nsg13_hv_nmos[vdss])
let p_tail_margin_mv=min(p_tail_margin_mv,1000*mm)
let mm=abs(@n.xbpd.xmt.nsg13_hv_nmos[vds])-abs(@n.xbpd.xmt.nsg13_hv_nmos[vdss])
let p_tail_margin_mv=min(p_tail_margin_mv,1000*mm)
let mm=abs(@n.xbpd.xsp.nsg13_hv_nmos[vds])-abs(@n.xbpd.xsp.nsg13_hv_nmos[vdss])
let p_tail_margin_mv=min(p_tail_margin_mv,1000*mm)
let mm=abs(@n.xbpd.xsn.nsg13_hv_nmos[vds])-abs(@n.xbpd.xsn.nsg13_hv_nmos[vdss])
let p_tail_margin_mv=min(p_tail_margin_mv,1000*mm)
* the cascodes at the swing ends (copy D), the plan's 50 mV at the low (N) or high (P) end
let n_casc_margin_mv=1e9
let mm=abs(@n.xndp.xmnc.nsg13_hv_nmos[vds])-abs(@n.xndp.xmnc.nsg13_hv_nmos[vdss])
let n_casc_margin_mv=min(n_casc_margin_mv,1000*mm)
let p_casc_margin_mv=1e9
let mm=abs(@n.xpdp.xpc.nsg13_hv_pmos[vds])-abs(@n.xpdp.xpc.nsg13_hv_pmos[vdss])
let p_casc_margin_mv=min(p_casc_margin_mv,1000*mm)
* the sinks and sources under the fold and source nodes (copy A), the plan's 150 mV
let n_sink_margin_mv=1e9
let mm=abs(@n.xnap.xms.nsg13_hv_nmos[vds])-abs(@n.xnap.xms.nsg13_hv_nmos[vdss])
let n_sink_margin_mv=min(n_sink_margin_mv,1000*mm)
let mm=abs(@n.xnap.xmc.nsg13_hv_nmos[vds])-abs(@n.xnap.xmc.nsg13_hv_nmos[vdss])
let n_sink_margin_mv=min(n_sink_margin_mv,1000*mm)
let mm=abs(@n.xnan.xms.nsg13_hv_nmos[vds])-abs(@n.xnan.xms.nsg13_hv_nmos[vdss])
let n_sink_margin_mv=min(n_sink_margin_mv,1000*mm)
let mm=abs(@n.xnan.xmc.nsg13_hv_nmos[vds])-abs(@n.xnan.xmc.nsg13_hv_nmos[vdss])
let n_sink_margin_mv=min(n_sink_margin_mv,1000*mm)
let p_src_margin_mv=1e9
let mm=abs(@n.xpap.xps.nsg13_hv_pmos[vds])-abs(@n.xpap.xps.nsg13_hv_pmos[vdss])
let p_src_margin_mv=min(p_src_margin_mv,1000*mm)
let mm=abs(@n.xpan.xps.nsg13_hv_pmos[vds])-abs(@n.xpan.xps.nsg13_hv_pmos[vdss])
let p_src_margin_mv=min(p_src_margin_mv,1000*mm)
let n_supply_ua=1e6*(abs(@n.xbna.xmt.nsg13_hv_pmos[ids])+abs(@n.xbna.xsp.nsg13_hv_pmos[ids])+abs(@n.xbna.xsn.nsg13_hv_pmos[ids]))
let p_supply_ua=1e6*(abs(@n.xbpa.xmt.nsg13_hv_nmos[ids])+abs(@n.xbpa.xsp.nsg13_hv_nmos[ids])+abs(@n.xbpa.xsn.nsg13_hv_nmos[ids]))
let n_fn_v=v(fnap)
let n_gcn_v=v(gnap)
let p_fp_v=v(fpap)
let p_gcp_v=v(gpap)
print n_in_margin_mv n_tail_margin_mv n_fol_margin_mv p_in_margin_mv p_tail_margin_mv
print n_casc_margin_mv p_casc_margin_mv n_sink_margin_mv p_src_margin_mv
print n_supply_ua p_supply_ua n_fn_v n_gcn_v p_fp_v p_gcp_v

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
