* critpath: B's clock edge to sT settled within 0.5 LSB at T's comparator input
.include blocks/quant.sp
.include blocks/core.sp

* supplies; vddl from its own source at vdd
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vpd pd 0 0

* bias lines: 20 uA each as vref/R_ref, so that they scale with the kit's R as the bias block's do;
* DAC Z's gate line from dacbias, which also takes the sourced line of the integrators' units
vref ref 0 1.0
xrref ref rr 0 sky130_fd_pr__res_high_po_0p69 l=105
vrr rr 0 0
fis ib_sum 0 vrr 1
fqb ib_qb 0 vrr 1
fqt ib_qt 0 vrr 1
fdc ib_dac 0 vrr 1
fdp 0 ip_dac vrr 1
xdb vdd 0 pd ib_dac ip_dac vgi vgz dok dacbias
cgi vgi vdd 100p

* integrator states through 100 ohm and 0.2 pF, standing in for the op-amp outputs:
* x1 = 0; x2 = -0.20 V (sB -147 mV, B decides -1) until 14 ns, then +0.1228 V (sB +90 mV at tt)
vx1p x1ps 0 0.65
vx1n x1ns 0 0.65
vx2p x2ps 0 pwl(0 0.55 14n 0.55 14.5n 0.7114)
vx2n x2ns 0 pwl(0 0.75 14n 0.75 14.5n 0.5886)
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

.save v(vdd) v(ckb) v(x1.stp) v(x1.stn) v(x1.sbp) v(x1.sbn) v(qb1) v(qb0) v(qt1) v(qt0)
.control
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
let err = abs(st - st_final)
meas tran tsettle when err=0.075 cross=last from=$&tedge to=$&tfin
let delay = (tsettle - tedge)*1e9
echo "delay_ns = $&delay"
* The delay counts only if B went from -1 to +1 and sT stepped by two codes of Z: the summer
* rows allow 0.288 V a code, so a step under 0.576 V is short (a 0 from B would halve it).
let code_before = (qb1_before gt half) + (qb0_before gt half) - 1
let code_after = (qb1_after gt half) + (qb0_after gt half) - 1
let st_step_v = abs(st_final - st_before)
let critpath_flag = (code_before ne -1) or (code_after ne 1) or (st_step_v lt 0.576)
echo "b_code_after = $&code_after"
echo "st_step_v = $&st_step_v"
echo "critpath_flag = $&critpath_flag"
.endc
.end
