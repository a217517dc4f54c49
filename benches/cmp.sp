* quantizer: thresholds (offsets), decision time at 0.1 LSB overdrive, power
.include blocks/quant.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* vref/R_ref stand-in for the 20 uA line
vref ref 0 1.0
xrref ref rr 0 sky130_fd_pr__res_high_po_0p69 l=105
vrr rr 0 0
fib ib 0 vrr 1

* input about the summer's output level (vdd - 0.5 V), through 10 kohm like the summer's load
* resistors: a slow ramp across -LSB/2 (0.1-1.9 us) and +LSB/2 (2.1-3.9 us), 0.5 mV a clock,
* then -0.2 V (3.95-4.44 us) and +90 mV, 0.1 LSB over +LSB/2, for the decision at 4.451 us
vin ind 0 pwl(0 -0.095 0.1u -0.095 1.9u -0.055 2.0u 0.055 2.1u 0.055 3.9u 0.095 3.95u -0.2 4.44u -0.2 4.441u 0.09 5u 0.09)
einp inps 0 vol='{vdd} - 0.5 + v(ind)/2'
einn inns 0 vol='{vdd} - 0.5 - v(ind)/2'
rinp inps inp 10k
rinn inns inn 10k

* clocks at 100 MHz through kit cells (ck high 5 ns, hold high 2.5 ns from ck's rise)
vck cks 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
vho hos 0 pulse(0 {vdd} 1n 50p 50p 2.45n 10n)
xk1 cks 0 0 vddl vddl ck1 sky130_fd_sc_hd__inv_2
xk2 ck1 0 0 vddl vddl ck sky130_fd_sc_hd__inv_4
xk3 hos 0 0 vddl vddl ho1 sky130_fd_sc_hd__inv_2
xk4 ho1 0 0 vddl vddl hold sky130_fd_sc_hd__inv_4

x1 vdd 0 vddl ib inp inn ck hold q1 q0 quant
* launch flop, DAC decoder and wire
cq1 q1 0 20f
cq0 q0 0 20f

.options method=gear chgtol=1e-16 abstol=1e-13
.save v(ind) v(ck) v(q1) v(q0) i(vdd) i(vddl) v(vdd)
.control
op
set width=400
show m : vds vgs vdsat vth id
tran 10p 5u 0 20p
let half = v(vdd)[0]/2
* thresholds: the input at the first decision of each comparator
meas tran t0 when v(q0)=$&half rise=1
meas tran th0 find v(ind) at=t0
meas tran t1 when v(q1)=$&half rise=1
meas tran th1 find v(ind) at=t1
let off0 = (th0 + 0.075)*1e3
let off1 = (th1 - 0.075)*1e3
echo "offset_q0_mv = $&off0"
echo "offset_q1_mv = $&off1"
let offmax = max(abs(off0), abs(off1))
echo "offset_max_mv = $&offmax"
* decision: clock edge at 4.451 us to q1
meas tran tck when v(ck)=$&half rise=1 from=4.445u
meas tran tq when v(q1)=$&half rise=1 from=4.445u
let td = (tq - tck)*1e12
echo "decision_ps = $&td"
* power of one quantizer, over ten clocks after the decision
meas tran idd avg i(vdd) from=4.6u to=4.7u
meas tran iddl avg i(vddl) from=4.6u to=4.7u
let pw = -(idd + iddl)*v(vdd)[0]*1e3
echo "quant_power_mw = $&pw"
.endc
.end
