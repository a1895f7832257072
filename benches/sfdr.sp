spolt sfdr: 2 Vppd coherent sine at 31/64 fs, 64 held samples (docs/benches.md, "sfdr")
* 15 warm-up periods, then 64 records at the end of each hold. meas/sfdr_post.py reads
* sfdr_wave.txt and prints sfdr_dbc (FFT of the held differential samples, meas/spectrum.py)
* and cm_err_mv at the first record (D9; sfdr_dbc is the sentinel 0 above 5 mV).
.include ../cir/spolt.sp
.include inc/nextstage.sp
.param fs=10e6 fin={31*fs/64} ain=0.5 tstop={79/fs}

vdd vdd 0 {vdd}
vph1 ph1s 0 pulse({vdd} 0 48n 0.2n 0.2n 52.8n 100n)
vph2 ph2s 0 pulse(0 {vdd} 51n 0.2n 0.2n 46.8n 100n)
rph1 ph1s ph1 100
rph2 ph2s ph2 100
vinp ip 0 sin({vdd/2} {ain} {fin} 0 0 0)
vinn in 0 sin({vdd/2} {-ain} {fin} 0 0 0)
rsp ip inp 1k
rsn in inn 1k
x1 vdd 0 inp inn outp outn ph1 ph2 spolt
vrst vrst 0 {vdd/2}
xnsp vdd 0 outp ph1 ph2 vrst capp_t capp_b gs5p nextstage
xnsn vdd 0 outn ph1 ph2 vrst capn_t capn_b gs5n nextstage

.option klu method=gear reltol=1e-4 rshunt=1e12
.save v(outp) v(outn) v(x1.vocm)
.control
tran 0.05n 7.9u 0 0.2n
wrdata sfdr_wave.txt v(outp) v(outn) v(x1.vocm)
.endc
.end
