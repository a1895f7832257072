spolt offset: zero input held; differential output offset (docs/benches.md, "offset")
* Both inputs at vdd/2 through 1 kohm; 15 warm-up periods, then the held differential
* output at the end of the next 2 holds, averaged. offset_mv is reported (30 mismatch
* samples, sigma; untrimmed: the sensor's correlated double sampling removes it).
.include ../cir/spolt.sp
.include inc/nextstage.sp
vdd vdd 0 {vdd}
vph1 ph1s 0 pulse({vdd} 0 48n 0.2n 0.2n 52.8n 100n)
vph2 ph2s 0 pulse(0 {vdd} 51n 0.2n 0.2n 46.8n 100n)
rph1 ph1s ph1 100
rph2 ph2s ph2 100
vin ic 0 {vdd/2}
rsp ic inp 1k
rsn ic inn 1k
x1 vdd 0 inp inn outp outn ph1 ph2 spolt
vrst vrst 0 {vdd/2}
xnsp vdd 0 outp ph1 ph2 vrst capp_t capp_b gs5p nextstage
xnsn vdd 0 outn ph1 ph2 vrst capn_t capn_b gs5n nextstage
.option klu method=gear reltol=1e-4 rshunt=1e12
.save v(outp) v(outn)
.control
tran 0.1n 1.7u 0 0.5n
let vd = v(outp) - v(outn)
meas tran vo15 find vd at=1.5979u
meas tran vo16 find vd at=1.6979u
let offset_mv = (vo15 + vo16) / 2 * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
