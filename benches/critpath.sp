* critpath: B's clock edge to sT settled within 0.5 LSB at T's comparator input
.include blocks/quant.sp
.include blocks/core.sp

* supplies; vddl from its own source at vdd
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vpd pd 0 0

* bias lines: 20 uA each as vref/R_ref, so that they scale with the kit's R as the bias block's do
vref ref 0 1.0
xrref ref rr 0 sky130_fd_pr__res_high_po_0p69 l=105
vrr rr 0 0
fis ib_sum 0 vrr 1
fqb ib_qb 0 vrr 1
fqt ib_qt 0 vrr 1
fdc ib_dac 0 vrr 1

* DAC Z's gate line vgz, standing in for the bias block's dacbias output: the 20 uA line into
* dacbias's line diode (eight 2.7 um and sixteen 3.6 um fingers of Z's stack), then 50 kohm and
* 1 pF to vdd, the same parts as dacbias, so that vgz sits where dacbias puts it at each corner
xdt dm ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=8 mult=8 ad=0.78 as=0.78 pd=5.98 ps=5.98
xdm ib_dac ib_dac dm vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 m=16 mult=16 ad=1.04 as=1.04 pd=7.78 ps=7.78
xdr ib_dac vgz 0 sky130_fd_pr__res_high_po_0p35 l=50
xdc vgz vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* integrator states through 100 ohm and 0.2 pF, standing in for the op-amp outputs:
* x1 = 0; x2 = -0.20 V (B decides -1) until 14 ns, then +2 hx. hx is set from the operating point
* so that sB sits at +90 mV (0.1 LSB over B's upper threshold) at every corner.
.param hx=0.0614
vx1p x1ps 0 0.65
vx1n x1ns 0 0.65
vx2p x2ps 0 pwl(0 0.55 14n 0.55 14.5n {0.65+hx})
vx2n x2ns 0 pwl(0 0.75 14n 0.75 14.5n {0.65-hx})
rx1p x1ps x1p 100
rx1n x1ns x1n 100
rx2p x2ps x2p 100
rx2n x2ns x2n 100
cx1p x1p 0 0.2p
cx1n x1n 0 0.2p
cx2p x2p 0 0.2p
cx2n x2n 0 0.2p

* clocks: ideal 160 MHz phases through two kit inverters each; ckb rises at 2 ns and 27 ns
vckb ckbs 0 pulse(0 {vdd} 2n 50p 50p 12.45n 25n)
vhb hbs 0 pulse(0 {vdd} 2n 50p 50p 6.2n 25n)
vckt ckts 0 pulse(0 {vdd} 8.25n 50p 50p 12.45n 25n)
vht hts 0 pulse(0 {vdd} 8.25n 50p 50p 6.2n 25n)
xc1 ckbs 0 0 vddl vddl ckb1 sky130_fd_sc_hd__inv_2
xc2 ckb1 0 0 vddl vddl ckb sky130_fd_sc_hd__inv_4
xc3 hbs 0 0 vddl vddl hb1 sky130_fd_sc_hd__inv_2
xc4 hb1 0 0 vddl vddl hb sky130_fd_sc_hd__inv_4
xc5 ckts 0 0 vddl vddl ckt1 sky130_fd_sc_hd__inv_2
xc6 ckt1 0 0 vddl vddl ckt sky130_fd_sc_hd__inv_4
xc7 hts 0 0 vddl vddl ht1 sky130_fd_sc_hd__inv_2
xc8 ht1 0 0 vddl vddl ht sky130_fd_sc_hd__inv_4

x1 vdd 0 vddl pd ib_sum ib_qb ib_qt vgz x1p x1n x2p x2n ckb hb ckt ht qb1 qb0 qt1 qt0 core

* held codes into the launch flops and DAC decoders: 10 fF and wire each
cq1 qb1 0 15f
cq2 qb0 0 15f
cq3 qt1 0 15f
cq4 qt0 0 15f

* Hold latches start decided at code -1 (sT and sB are -0.15 V), each held at its low node
* while the transient's operating point is found. Without this they sit at mid-rail with both
* of Z's switches off, and the units' gate charge kicks vgz by 30 mV when they resolve, which
* its 50 ns time constant carries into the measured edge.
.ic v(x1.xqb.xc1.hq)=0 v(x1.xqb.xc0.hq)=0 v(x1.xqt.xc1.hq)=0 v(x1.xqt.xc0.hq)=0

.save v(vdd) v(ckb) v(x1.stp) v(x1.stn) v(x1.sbp) v(x1.sbn) v(qb1) v(qb0) v(qt1) v(qt0)
.save v(x1.xqt.gp1) v(x1.xqt.gn1) v(x1.xqt.gp0) v(x1.xqt.gn0)
.options method=gear
.control
set num_threads=1
* sB's gain from x2 at this corner (x2 = -0.2 V at the operating point), then the step to +90 mV
op
let g_sb = (v(x1.sbp) - v(x1.sbn))/(-0.2)
let hx_set = 0.090/g_sb/2
echo "sb_gain = $&g_sb"
alterparam hx = $&hx_set
reset
* steps of at most 5 ps throughout, so that no step crosses a latch decision
tran 5p 36n
let st = v(x1.stp) - v(x1.stn)
let sb = v(x1.sbp) - v(x1.sbn)
let half = v(vdd)[0]/2
meas tran tedge when v(ckb)=$&half rise=2
let tfin = tedge + 6.2e-9
meas tran st_final find st at=$&tfin
meas tran st_before find st at=$&tedge
meas tran sb_at_edge find sb at=$&tedge
meas tran qb1_before find v(qb1) at=$&tedge
meas tran qb0_before find v(qb0) at=$&tedge
meas tran qb1_after find v(qb1) at=$&tfin
meas tran qb0_after find v(qb0) at=$&tfin
* settled at T's two preamplifier inputs, behind the threshold networks: the later one counts
let g1 = v(x1.xqt.gp1) - v(x1.xqt.gn1)
let g0 = v(x1.xqt.gp0) - v(x1.xqt.gn0)
meas tran g1_final find g1 at=$&tfin
meas tran g0_final find g0 at=$&tfin
let err1 = abs(g1 - g1_final)
let err0 = abs(g0 - g0_final)
meas tran tset1 when err1=0.075 cross=last from=$&tedge to=$&tfin
meas tran tset0 when err0=0.075 cross=last from=$&tedge to=$&tfin
let tset = (tset1 gt tset0)*tset1 + (tset1 le tset0)*tset0
let delay = (tset - tedge)*1e9
echo "delay_ns = $&delay"
* the summer's output alone, for the budget
let err = abs(st - st_final)
meas tran tsettle when err=0.075 cross=last from=$&tedge to=$&tfin
let st_delay = (tsettle - tedge)*1e9
echo "st_settle_ns = $&st_delay"
* The delay counts only if B went from -1 to +1 and sT stepped by two codes of Z: the summer
* rows allow 0.288 V a code, so a step under 0.576 V is short (a 0 from B would halve it).
let code_before = (qb1_before gt half) + (qb0_before gt half) - 1
let code_after = (qb1_after gt half) + (qb0_after gt half) - 1
let st_step_v = abs(st_final - st_before)
* B's decision is also judged against its own input: sB must lie beyond the upper threshold.
let critpath_flag = (code_before ne -1) or (code_after ne 1) or (st_step_v lt 0.576) or (sb_at_edge lt 0.075)
echo "b_code_after = $&code_after"
echo "st_step_v = $&st_step_v"
* DAC Z's step per code of B (two codes: -1 to +1), held to the summer's Z row in core.toml
let z_per_code = st_step_v/2
echo "z_per_code_v = $&z_per_code"
echo "sb_at_edge_v = $&sb_at_edge"
echo "critpath_flag = $&critpath_flag"
.endc
.end
