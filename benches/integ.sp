* integ: int1 and int2 in their networks: gain against 1/(sRC), reset, common mode, power
.include blocks/int1.sp
.include blocks/int2.sp

vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vpd pd 0 0

* reset from logic: high to 200 ns, low, high again at 600 ns
vrst rs0 0 dc 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 600n 0 600.2n {vdd})
rrst rs0 rst 100

* vref/R_ref stand-in: the bias lines and the DAC units scale with the kit's R, as the bias block makes them
vref ref 0 1.0
xrref ref rr 0 sky130_fd_pr__res_high_po_0p69 l=105
vrr rr 0 0
fib1 ib1 0 vrr 1
fib2 ib2 0 vrr 1

* int1: input through 0.5 kohm a side, 0.1 V differential from 250 to 375 ns; int2's outputs on R_g
vsp sp 0 dc 0.35 ac 0.5 pwl(0 0.35 250n 0.35 251n 0.4 375n 0.4 376n 0.35)
vsn sn 0 dc 0.35 ac 0.5 180 pwl(0 0.35 250n 0.35 251n 0.3 375n 0.3 376n 0.35)
rsp sp i1p 500
rsn sn i1n 500
vfb fb 0 0.65
* rc_trim at 16, nominal C1 and C2
vt4 t4 0 {vdd}
vt0 t0 0 0
x1 vdd1 0 pd ib1 rst i1p i1n fb fb g1p g1n o1p o1n t4 t0 t0 t0 t0 int1
fd1p 0 g1p vrr 0.6175
fd1n 0 g1n vrr 0.6175
* int1's loads: int2's R_k (40 kohm) and the summer's x1 pair (33.3 kohm) into nodes held at 0.35 V
vld ld 0 0.35
xl1 o1p ld 0 sky130_fd_pr__res_high_po_0p69 l=83.81
xl2 o1n ld 0 sky130_fd_pr__res_high_po_0p69 l=83.81
xl3 o1p ld 0 sky130_fd_pr__res_high_po_0p69 l=69.59
xl4 o1n ld 0 sky130_fd_pr__res_high_po_0p69 l=69.59

* int2: int1's outputs (0.65 V) drive it, 0.06 V differential from 250 to 375 ns
vip i2p 0 dc 0.65 ac 0.5 pwl(0 0.65 250n 0.65 251n 0.68 375n 0.68 376n 0.65)
vin i2n 0 dc 0.65 ac 0.5 180 pwl(0 0.65 250n 0.65 251n 0.62 375n 0.62 376n 0.65)
* the macro's input on R_in2 at its common mode
vu u 0 0.35
x2 vdd2 0 pd ib2 rst i2p i2n u u g2p g2n o2p o2n t4 t0 t0 t0 t0 int2
fd2p 0 g2p vrr 0.5455
fd2n 0 g2n vrr 0.5455
* int2's loads: int1's R_g (1.947 Mohm) and the summer's two x2 pairs (13.3 kohm each) at 0.35 V
xl5 o2p ld 0 sky130_fd_pr__res_high_po_0p35 l=1956
xl6 o2n ld 0 sky130_fd_pr__res_high_po_0p35 l=1956
xl7 o2p ld 0 sky130_fd_pr__res_high_po_0p69 l=27.12
xl8 o2n ld 0 sky130_fd_pr__res_high_po_0p69 l=27.12
xl9 o2p ld 0 sky130_fd_pr__res_high_po_0p69 l=27.12
xl10 o2n ld 0 sky130_fd_pr__res_high_po_0p69 l=27.12

* replicas of R_in + source, R_k, C1 and C2 at code 16 give the corner's own 1/(sRC); the 0.5 kohm
* source is shared with R_in2 in the macro, which the replica leaves out (0.17% of R_in)
vra ra 0 dc 0 ac 1
rra ra rb 500
xra rb rc 0 sky130_fd_pr__res_high_po_0p69 l=82.62
vrc rc 0 0
xrk ra rd 0 sky130_fd_pr__res_high_po_0p69 l=83.81
vrd rd 0 0
xc1 ra re 0 t4 t0 t0 t0 t0 t0 t4 t4 t4 t4 trimcap fixed=6.795 fixed_l=29.455 unit=1.135 unit_l=5.32 sw=0.3
vre re 0 0
xc2 ra rf 0 t4 t0 t0 t0 t0 t0 t4 t4 t4 t4 trimcap fixed=11.10 unit=1.93 sw=0.1875
vrf rf 0 0

.control
save v(vdd1) v(vdd2) v(o1p) v(o1n) v(g1p) v(g1n) v(o2p) v(o2n) v(g2p) v(g2n) v(rst) i(vdd1) i(vdd2) i(vrc) i(vrd) i(vre) i(vrf)
op
let int1_vg_cm_v = (v(g1p) + v(g1n))/2
let int1_out_cm_v = (v(o1p) + v(o1n))/2
let int2_vg_cm_v = (v(g2p) + v(g2n))/2
let int2_out_cm_v = (v(o2p) + v(o2n))/2
print int1_vg_cm_v int1_out_cm_v int2_vg_cm_v int2_out_cm_v
set width=400
show m : vds vgs vdsat vth id

* gain against the corner's own R*C
ac dec 10 1e5 1e7
let h1 = (v(o1p) - v(o1n))/(i(vrc)/i(vre))
let h2 = (v(o2p) - v(o2n))/(i(vrd)/i(vrf))
let e1 = 100*(mag(h1) - 1)
let p1 = 180*ph(h1)/pi
let e2 = 100*(mag(h2) - 1)
let p2 = 180*ph(h2)/pi
let g1 = db(v(o1p) - v(o1n))
let g2 = db(v(o2p) - v(o2n))
meas ac int1_gain_1mhz_db find g1 at=1e6
meas ac int1_err_100khz_pct find e1 at=1e5
meas ac int1_err_1mhz_pct find e1 at=1e6
meas ac int1_err_10mhz_pct find e1 at=1e7
meas ac int1_phase_err_1mhz_deg find p1 at=1e6
meas ac int2_gain_1mhz_db find g2 at=1e6
meas ac int2_err_100khz_pct find e2 at=1e5
meas ac int2_err_1mhz_pct find e2 at=1e6
meas ac int2_err_10mhz_pct find e2 at=1e7
meas ac int2_phase_err_1mhz_deg find p2 at=1e6
let int1_gain_err_100khz_pct = abs(int1_err_100khz_pct)
let int1_gain_err_1mhz_pct = abs(int1_err_1mhz_pct)
let int2_gain_err_100khz_pct = abs(int2_err_100khz_pct)
let int2_gain_err_1mhz_pct = abs(int2_err_1mhz_pct)
print int1_gain_err_100khz_pct int1_gain_err_1mhz_pct int2_gain_err_100khz_pct int2_gain_err_1mhz_pct

* reset: state built to about 0.45 V, reset at 600 ns; reset time to 5 mV
tran 0.1n 800n
let x1 = v(o1p) - v(o1n)
let x2 = v(o2p) - v(o2n)
let c1 = (v(g1p) + v(g1n))/2
let c2 = (v(g2p) + v(g2n))/2
meas tran int1_vg_cm_reset_v find c1 at=150n
meas tran int2_vg_cm_reset_v find c2 at=150n
meas tran int1_x_released_v find x1 at=245n
meas tran int2_x_released_v find x2 at=245n
meas tran int1_x_held_v find x1 at=590n
meas tran int2_x_held_v find x2 at=590n
meas tran int1_reset_time trig v(rst) val=0.9 rise=1 td=500n targ x1 val=0.005 fall=1 td=600n
meas tran int2_reset_time trig v(rst) val=0.9 rise=1 td=500n targ x2 val=0.005 fall=1 td=600n
let w1 = -i(vdd1)*v(vdd1)*1000
let w2 = -i(vdd2)*v(vdd2)*1000
meas tran int1_power_mw avg w1 from=500n to=590n
meas tran int2_power_mw avg w2 from=500n to=590n
let int1_reset_ns = int1_reset_time*1e9
let int2_reset_ns = int2_reset_time*1e9
print int1_reset_ns int2_reset_ns
.endc
.end
