* stability: bias generator's reference loop
* The loop is opened at the OTA's sense input: the series sense resistor is altered open, a 1 GH
* inductor keeps the DC path and a 1 F capacitor injects the test signal at the gate side.
vdd vdd 0 {vdd}
vpd pd 0 0
vvref vrs 0 1.0
rvref vrs vref 1k
cvref vref 0 10p
x1 vdd 0 pd vref vdd ready l1 l2 l3 l4 l5 l6 l7 bias

* consumer diodes
xd1 l1 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd2 l2 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd3 l3 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd4 l4 l4 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd5 l5 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd6 l6 l6 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd7 l7 l7 0 0 sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6

* loop break
lbreak x1.vr x1.fb 1g
cinject x1.fb inj 1
vinject inj 0 dc 0 ac 1

.control
set num_threads=1
alter r.x1.xr4.x0.rbody resistance=1e15
alter r.x1.xr4.x0.rhead resistance=1e15
save x1.vr x1.fb
ac dec 40 100 10g
let lg = -v(x1.vr)/v(x1.fb)
wrdata loopgain_bias.txt lg
meas ac lg_dc_db find vdb(x1.vr) at=100
.endc
.end
