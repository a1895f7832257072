spolt sh: the whole stage samples and holds a sine (docs/benches.md, "sh")
* 16 samples of a coherent 2 Vppd sine at 3/64 fs (fs = 10 MHz), after 15 warm-up periods.
* The post script meas/sh_post.py reads sh_wave.txt and prints error_lsb (worst held sample
* against the input after one fitted delay and the offset), cm_err_mv (D9) and
* capture_err_lsb (what the next stage captures at ph2's fall against the held output).
.include ../cir/spolt.sp
.include inc/nextstage.sp
.param fs=10e6 fin={3*fs/64} ain=0.5 tstop={31/fs}

vdd vdd 0 {vdd}
* phases at vdd levels, 0.2 ns edges, through 100 ohm: ph1 1-48 ns (high from t = 0:
* the run starts in ph1 with the supply up), ph2 51-98 ns. rshunt (1e12 ohm from every
* node) gives the switched-capacitor nodes a DC path for the first operating point; it
* moves a 0.2 pF node by about 10 uV over the run.
vph1 ph1s 0 pulse({vdd} 0 48n 0.2n 0.2n 52.8n 100n)
vph2 ph2s 0 pulse(0 {vdd} 51n 0.2n 0.2n 46.8n 100n)
rph1 ph1s ph1 100
rph2 ph2s ph2 100
* input: +-0.5 V a side around vdd/2, each side through the column buffer's 1 kohm
vinp ip 0 sin({vdd/2} {ain} {fin} 0 0 0)
vinn in 0 sin({vdd/2} {-ain} {fin} 0 0 0)
rsp ip inp 1k
rsn in inn 1k
x1 vdd 0 inp inn outp outn ph1 ph2 spolt
* next-stage replica on each output, reset to vdd/2 in ph1
vrst vrst 0 {vdd/2}
xnsp vdd 0 outp ph1 ph2 vrst capp_t capp_b gs5p nextstage
xnsn vdd 0 outn ph1 ph2 vrst capn_t capn_b gs5n nextstage

.option klu method=gear reltol=1e-4 rshunt=1e12
.save v(vdd) v(outp) v(outn) v(x1.vocm) v(capp_t) v(capp_b) v(capn_t) v(capn_b) v(xnsp.c2) v(xnsn.c2) i(vdd)
.control
tran 0.05n 3.11u 0 0.2n
* power: vdd times the mean supply current over the last 4 whole periods
let vdd_v = v(vdd)[0]
meas tran isup avg i(vdd) from=2.7u to=3.1u
let power_mw = -isup*vdd_v*1e3
echo "power_mw = $&power_mw"
wrdata sh_wave.txt v(outp) v(outn) v(x1.vocm) v(capp_t) v(capp_b) v(capn_t) v(capn_b) v(xnsp.c2) v(xnsn.c2)
.endc
.end
