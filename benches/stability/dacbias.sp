* stability: dacbias line loop (x2 to the transconductor's gate, the pull-up, vgi and the replica,
* back to x2), the loop that holds vgi after wake-up
* The loop is opened at the transconductor's gate: its series resistor is altered open, a 1 GH
* inductor keeps the DC path and a 1 F capacitor injects the test signal at the gate side. Lines from
* the bias block, the eight integrator units on vgi, their outputs at 0.35 V.
vdd vdd 0 {vdd}
vpd pd 0 0
vvref vrs 0 1.0
rvref vrs vref 1k
cvref vref 0 10p
xb vdd 0 pd vref vdd ready l1 l2 l3 l4 l5 ib ip bias
xd1 l1 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd2 l2 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd3 l3 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd4 l4 l4 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd5 l5 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
x1 vdd 0 pd ib ip vgi vgz ok dacbias

vvg vg 0 0.35
vsel sel 0 {vdd}
xub1a vdd 0 vdd vgi sel 0 vg vg dac_cell w=29.58
xub1b vdd 0 vdd vgi sel 0 vg vg dac_cell w=29.58
xut1a vdd 0 vdd vgi sel 0 vg vg dac_cell w=29.80
xut1b vdd 0 vdd vgi sel 0 vg vg dac_cell w=29.80
xub2a vdd 0 vdd vgi sel 0 vg vg dac_cell w=29.94
xub2b vdd 0 vdd vgi sel 0 vg vg dac_cell w=29.94
xut2a vdd 0 vdd vgi sel 0 vg vg dac_cell w=22.47
xut2b vdd 0 vdd vgi sel 0 vg vg dac_cell w=22.47

* The settled flag held by a pull-up on its comparator node: the operating point also has a balanced
* state, with the wake-up buffer half on, that no transient reaches; s sits near vdd once settled.
rhold x1.s vdd 100k

* loop break
lbreak x1.x2 x1.xg2 1g
cinject x1.xg2 inj 1
vinject inj 0 dc 0 ac 1

.control
set num_threads=1
alter r.x1.xr32.x0.rbody resistance=1e15
alter r.x1.xr32.x0.rhead resistance=1e15
save x1.x2 x1.xg2
ac dec 40 1k 1g
let lg = -v(x1.x2)/v(x1.xg2)
wrdata loopgain_dacbias.txt lg
meas ac lg_dc_db find vdb(x1.x2) at=1k
.endc
.end
