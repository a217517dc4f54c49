* bias_dc: bias generator at its operating point, line compliance and power-down current
vdd vdd 0 {vdd}
vpd pdi 0 0
rpd pdi pd 1k
vvref vrs 0 1.0
rvref vrs vref 1k
cvref vref 0 10p
x1 vdd 0 pd vref vdd ready l1 l2 l3 l4 l5 l6 l7 bias

* five lines end in consumer-like diodes; ib_dac is held by a source for the compliance sweep; dok is
* held high
vm1 vdd d1 0
vm2 vdd d2 0
vm3 vdd d3 0
vm4 vdd d4 0
vm5 vdd d5 0
xd1 l1 l1 d1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd2 l2 l2 d2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd3 l3 l3 d3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd4 l4 l4 d4 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd5 l5 l5 d5 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vl6 l6 0 0.6
* the sourced line into an nfet diode, as in dacbias
vm7 l7 d7 0
xd7 d7 d7 0 0 sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6

.control
set num_threads=1
op
let vsup = v(vdd)
set supply = $&vsup
let i1 = i(vm1) / 1u
let i2 = i(vm2) / 1u
let i3 = i(vm3) / 1u
let i4 = i(vm4) / 1u
let i5 = i(vm5) / 1u
let i6 = -i(vl6) / 1u
let i7 = i(vm7) / 1u
compose iall values $&i1 $&i2 $&i3 $&i4 $&i5 $&i6 $&i7
let imin = vecmin(iall)
let imax = vecmax(iall)
let spread = (imax - imin) / imin * 100
let vr_err = abs(v(x1.vr) - v(vref)) * 1000
let vref_na = abs(i(vvref)) / 1n
let power = (-i(vdd) - i(vl6)) * vsup / 1u
let ready_v = v(ready)
compose lall values $&v(l1) $&v(l2) $&v(l3) $&v(l4) $&v(l5)
let line_v = vecmin(lall)
echo "ib_op1_ua = $&i1"
echo "ib_op2_ua = $&i2"
echo "ib_sum_ua = $&i3"
echo "ib_qb_ua = $&i4"
echo "ib_qt_ua = $&i5"
echo "ib_dac_ua = $&i6"
echo "ip_dac_ua = $&i7"
echo "ib_spread_pct = $&spread"
echo "vr_err_mv = $&vr_err"
echo "vref_na = $&vref_na"
echo "bias_uw = $&power"
echo "line_v = $&line_v"
echo "ready_v = $&ready_v"
* compliance of ib_dac against its value at 0.6 V
dc vl6 0.3 1.1 0.1
let iport = -i(vl6)
let i06 = iport[3]
let comp_lo = abs(iport[0] - i06) / i06 * 100
let comp_hi = abs(iport[8] - i06) / i06 * 100
echo "comp_03_pct = $&comp_lo"
echo "comp_11_pct = $&comp_hi"

* power-down: supply current once the clamps have settled
alter vpd dc = $supply
tran 10n 2u
let win = time gt 1u
let ipd = mean(-i(vdd) * win) / mean(win) / 1n
let rpd = vecmax(v(ready))
echo "pd_na = $&ipd"
echo "ready_pd_v = $&rpd"

* operating point again for the saturation table, last so that no later message splits it
alter vpd dc = 0
op
set width=400
show m : vds vgs vdsat vth id
echo ""
.endc
.end
