* startup: bias generator from a supply ramp, then from pd release
* Phase 1: vdd ramps from 0 in ramp_ns with pd low. Phase 2: pd high for 2 us, then released.
* A current is settled once it stays within 5% of its value at the end of its phase. The times come
* from the waveforms rather than from 'meas ... when': a current can leave the band and come back,
* and one that never left has no crossing, which would fail a measure. vref is present from the start.
.param ramp_ns=10
.param t0=20n
.param te={t0 + ramp_ns*1n}
.param tpd={te + 3u}
.param trel={tpd + 2u}
.param tend={trel + 3u}

vdd vdd 0 pwl(0 0 {t0} 0 {te} {vdd})
vpdsrc pds 0 pwl(0 0 {tpd} 0 {tpd + 1n} {vdd} {trel} {vdd} {trel + 1n} 0)
rpd pds pd 1k
vvref vrs 0 1.0
rvref vrs vref 1k
cvref vref 0 10p
x1 vdd 0 pd vref vdd ready l1 l2 l3 l4 l5 l6 l7 bias

* consumer diodes, one per line; vm* read the line currents; dok is held high
vm1 vdd d1 0
vm2 vdd d2 0
vm3 vdd d3 0
vm4 vdd d4 0
vm5 vdd d5 0
vm6 vdd d6 0
xd1 l1 l1 d1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd2 l2 l2 d2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd3 l3 l3 d3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd4 l4 l4 d4 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd5 l5 l5 d5 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd6 l6 l6 d6 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the sourced line into an nfet diode
vm7 l7 d7 0
xd7 d7 d7 0 0 sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6

* phase times as node voltages, read back in the control block
vte nte 0 {te}
vramp nramp 0 {ramp_ns}
vtpd ntpd 0 {tpd}
vtrel ntrel 0 {trel}
vtend ntend 0 {tend}
vsup nsup 0 {vdd}
* Gear integration: trapezoidal ringing at the 1 ns step shows as +-2 uA on the line currents
.options method=gear
.tran 1n {tend} 0 1n

.control
set num_threads=1
save i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) v(ready) nte ntpd ntrel ntend nsup nramp
run
let te = v(nte)[0]
let tpd = v(ntpd)[0]
let trel = v(ntrel)[0]
let tend = v(ntend)[0]
let high = v(nsup)[0] / 2
let ton = v(ready) gt high

* final values: mean over 200 ns near the end of each phase
let w1 = (time gt tpd - 250n) & (time lt tpd - 50n)
let w2 = (time gt tend - 250n) & (time lt tend - 50n)
let f11 = mean(i(vm1) * w1) / mean(w1)
let f12 = mean(i(vm2) * w1) / mean(w1)
let f13 = mean(i(vm3) * w1) / mean(w1)
let f14 = mean(i(vm4) * w1) / mean(w1)
let f15 = mean(i(vm5) * w1) / mean(w1)
let f16 = mean(i(vm6) * w1) / mean(w1)
let f17 = mean(i(vm7) * w1) / mean(w1)
let f21 = mean(i(vm1) * w2) / mean(w2)
let f22 = mean(i(vm2) * w2) / mean(w2)
let f23 = mean(i(vm3) * w2) / mean(w2)
let f24 = mean(i(vm4) * w2) / mean(w2)
let f25 = mean(i(vm5) * w2) / mean(w2)
let f26 = mean(i(vm6) * w2) / mean(w2)
let f27 = mean(i(vm7) * w2) / mean(w2)

* out of band: any line more than 5% from its final value
let out1 = (abs(i(vm1) - f11) gt 0.05 * f11) | (abs(i(vm2) - f12) gt 0.05 * f12) | (abs(i(vm3) - f13) gt 0.05 * f13) | (abs(i(vm4) - f14) gt 0.05 * f14) | (abs(i(vm5) - f15) gt 0.05 * f15) | (abs(i(vm6) - f16) gt 0.05 * f16) | (abs(i(vm7) - f17) gt 0.05 * f17)
let out2 = (abs(i(vm1) - f21) gt 0.05 * f21) | (abs(i(vm2) - f22) gt 0.05 * f22) | (abs(i(vm3) - f23) gt 0.05 * f23) | (abs(i(vm4) - f24) gt 0.05 * f24) | (abs(i(vm5) - f25) gt 0.05 * f25) | (abs(i(vm6) - f26) gt 0.05 * f26) | (abs(i(vm7) - f27) gt 0.05 * f27)

* supply ramp
let p1 = time lt tpd
let last_out = vecmax(out1 * p1 * time)
let last_low = vecmax((1 - ton) * p1 * time)
let bias_us = abs((last_out gt te) * (last_out - te) / 1u)
let ready_us = abs((last_low gt te) * (last_low - te) / 1u)
let ready_early = vecmax(ton * out1 * p1)
let ready_end = ton[length(ton) - 1]

* pd release; the pd phase counts as out of band for ready
let p2 = time gt tpd + 50n
let q2 = time gt trel
let last_out_pd = vecmax(out2 * q2 * time)
let last_low_pd = vecmax((1 - ton) * q2 * time)
let bias_pd_us = abs((last_out_pd gt trel) * (last_out_pd - trel) / 1u)
let ready_pd_us = abs((last_low_pd gt trel) * (last_low_pd - trel) / 1u)
let ready_pd_early = vecmax(ton * (out2 | (1 - q2)) * p2)

echo "bias_us = $&bias_us"
echo "ready_us = $&ready_us"
echo "ready_early = $&ready_early"
echo "bias_pd_us = $&bias_pd_us"
echo "ready_pd_us = $&ready_pd_us"
echo "ready_pd_early = $&ready_pd_early"
echo "ready_final = $&ready_end"
.endc
.end
