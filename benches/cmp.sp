* quantizer: thresholds by bisection, decisions against their inputs, decision time, power, headroom
.include blocks/quant.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* vref/R_ref stand-in for the 20 uA line
vref ref 0 1.0
xrref ref rr 0 sky130_fd_pr__res_high_po_0p69 l=105
vrr rr 0 0
fib ib 0 vrr 1

* differential input about the summer's output level (vdd - 0.5 V), through 10 kohm like the summer's
* load resistors: a DC part that the searches alter, and a sequence of levels, one a clock, for the
* decision checks (zero during the searches)
vdc ind 0 dc 0
vseq ins ind pwl(0 0 1 0)
einp inps 0 vol='{vdd} - 0.5 + v(ins)/2'
einn inns 0 vol='{vdd} - 0.5 - v(ins)/2'
rinp inps inp 10k
rinn inns inn 10k

* clocks at 100 MHz through kit cells (ck high 5 ns, hold high 2.5 ns from ck's rise)
vck cks 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
vho hos 0 pulse(0 {vdd} 1n 50p 50p 2.45n 10n)
xk1 cks 0 0 vddl vddl ck1 sky130_fd_sc_hd__inv_2
xk2 ck1 0 0 vddl vddl ck sky130_fd_sc_hd__inv_4
xk3 hos 0 0 vddl vddl ho1 sky130_fd_sc_hd__inv_2
xk4 ho1 0 0 vddl vddl hold sky130_fd_sc_hd__inv_4

x1 vdd 0 vddl ib inp inn ck hold q1 q0 q1n q0n quant
* launch flop, DAC decoder and wire
cq1 q1 0 20f
cq0 q0 0 20f

* Steps of at most 10 ps throughout, so that no step crosses a latch decision. chgtol as the
* metastable decisions near a threshold need it.
.options method=gear chgtol=1e-16 abstol=1e-13
.save v(ins) v(ck) v(q1) v(q0) i(vdd) i(vddl) v(vdd)
.save v(x1.gp1) v(x1.gn1) v(x1.gp0) v(x1.gn0)
.control
* search variables live in the constant plot, which every analysis can read and update
let half = @vdd[dc]/2
let edges = vector(2)
let edges[0] = 0.035
let edges[1] = -0.115
let found = vector(2)
let misses = 0
let side = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let held = 0
let last = 0
op
set width=400
show m : vds vgs vdsat vth id

* thresholds: each comparator's input level between its two decisions, searched 40 mV either side of
* its nominal level to 0.04 mV; the input is held for two clocks and the second decision read. A search
* that ends at an end of its range found no threshold in it (threshold_search_misses).
while side < 2
  let low = edges[side]
  let high = low + 0.08
  let step = 0
  while step < 11
    let middle = (low + high)/2
    alter vdc dc = $&middle
    tran 10p 19n 0 10p
    let last = length(time) - 1
    if side = 0
      let held = v(q1)[last]
    else
      let held = v(q0)[last]
    end
    if held gt half
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let found[side] = (low + high)/2
  let misses = misses + (low lt edges[side] + 1e-4) + (high gt edges[side] + 0.08 - 1e-4)
  let side = side + 1
end
let off1 = (found[0] - 0.075)*1e3
let off0 = (found[1] + 0.075)*1e3
echo "offset_q1_mv = $&off1"
echo "offset_q0_mv = $&off0"
let offmax = max(abs(off1), abs(off0))
echo "offset_max_mv = $&offmax"
* q1's threshold must lie above q0's, or the quantizer gives an illegal code
let misordered = found[0] le found[1]
echo "threshold_order_errors = $&misordered"
echo "threshold_search_misses = $&misses"

* decisions: 25 levels, one a clock, each against its preamplifier input (benches/cmp_decisions.py);
* all lie at least 15 mV from either threshold, and the last, 90 mV after -0.2 V, is 0.1 LSB over +LSB/2
* for the decision time. A level starts 3 ns after the edge before its own, once the hold latch has
* shut: the input node settles with about 0.9 ns through the 10 kohm and the threshold resistors.
alter vdc dc = 0
alter @vseq[pwl] = [ 0 -0.25 4n -0.25 4.1n 0.12 14n 0.12 14.1n -0.05 24n -0.05 24.1n 0.2 34n 0.2 34.1n -0.16 44n -0.16 44.1n 0.03 54n 0.03 54.1n -0.22 64n -0.22 64.1n 0.1 74n 0.1 74.1n -0.1 84n -0.1 84.1n 0.25 94n 0.25 94.1n -0.11 104n -0.11 104.1n -0.01 114n -0.01 114.1n 0.16 124n 0.16 124.1n -0.095 134n -0.095 134.1n 0.055 144n 0.055 144.1n -0.19 154n -0.19 154.1n 0.01 164n 0.01 164.1n -0.055 174n -0.055 174.1n 0.22 184n 0.22 184.1n -0.04 194n -0.04 194.1n 0.095 204n 0.095 204.1n -0.13 214n -0.13 214.1n 0.04 224n 0.04 224.1n -0.2 234n -0.2 234.1n 0.09 250n 0.09 ]
tran 10p 250n 0 10p
set wr_singlescale
let in1 = v(x1.gp1) - v(x1.gn1)
let in0 = v(x1.gp0) - v(x1.gn0)
wrdata decisions.txt v(ck) in1 in0 v(q1) v(q0)
meas tran tck when v(ck)=$&half rise=1 from=240.5n
meas tran tq when v(q1)=$&half rise=1 from=240.5n
let td = (tq - tck)*1e12
echo "decision_ps = $&td"

* power of one quantizer over ten clocks
meas tran idd avg i(vdd) from=130n to=230n
meas tran iddl avg i(vddl) from=130n to=230n
let pw = -(idd + iddl)*@vdd[dc]*1e3
echo "quant_power_mw = $&pw"
.endc
.end
