* wake_ramp: supply ramp with pd already low; bias, clkgen and the sequencer's RTL (co-simulated)
* valid must stay low until bias-ready has held through the sequencer's hold and settling count.
* The DAC line's settled flag (dok) is held high here; its timing is the dac bench's ok_us.
.param ramp_ns=1000
.param t0=20n
.param te={t0 + ramp_ns*1n}
.param tend={te + 2.2u}

vdd vdd 0 pwl(0 0 {t0} 0 {te} {vdd})
vpd pd 0 0
vclks clks 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
rclk clks clk 50
vvref vrs 0 1.0
rvref vrs vref 1k
cvref vref 0 10p
vq qz 0 0

xb vdd 0 pd vref vdd ready l1 l2 l3 l4 l5 ib ip bias
xc vdd 0 pd clk vddl ck rstb ckb hb ckt ht jb jt dclk seqclk qz qz qz qz ob1 ob0 ot1 ot0 clkgen
xd6 ip ip 0 0 sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6
xd7 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs vdd 0 seqclk pd ready int_rst valid wake_seq

* loads: the consumers' diodes on the bias lines, the pins' 1 pF
xd1 l1 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd2 l2 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd3 l3 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd4 l4 l4 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd5 l5 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
cl1 dclk 0 1p
cl2 valid 0 1p
cl3 ckb 0 60f
cl4 ckt 0 60f
cl5 hb 0 30f
cl6 ht 0 30f
cl7 jb 0 30f
cl8 jt 0 30f

* the sequencer's RTL; its transistors come with the flow
.subckt wake_seq vdd vss clk pd ready int_rst valid
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"] delay=100p
ain [clk pd ready] [dclk dpd dready] seq_in
artl [dclk dpd dready] [drst dvalid] seq_rtl
aout [drst dvalid] [int_rst valid] seq_out
.ends

vte nte 0 {te}
vsup nsup 0 {vdd}
.options method=gear xtrtol=7
.tran 0.1n {tend} 0 0.5n

.control
set num_threads=1
save v(ready) v(valid) v(int_rst) v(seqclk) nte nsup
* The run ends 0.2 us (8 periods) after valid passes 1.0 V (above half of any corner's supply), or at
* te + 2.2 us if valid never rises; a late fall of ready would still show in those 8 periods.
stop when v(valid) > 1.0
run
let tvalid = time[length(time) - 1] + 0.2u
set tstop = "$&tvalid"
stop when time > $tstop
resume
let te = v(nte)[0]
let half = v(nsup)[0] / 2
* last rise of ready, the fall of int_rst and the rise of valid
meas tran ready_at when v(ready)=$&half cross=last
meas tran release_at when v(int_rst)=$&half fall=last
meas tran valid_at when v(valid)=$&half rise=1
let period = 25n
let early = (valid_at lt ready_at + 40 * period) | (release_at lt ready_at + 24 * period)
let ramp_wake = (valid_at - te) * 1e6
print ramp_wake
print early
.endc
.end
