* summer: weights, Z step, HD3 at full integrator swing, output common mode, power
.include blocks/quant.sp

* supplies: the summer alone on vdds, so that its power reads apart
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vddl vddl 0 {vdd}
vpd pd 0 0

* vref/R_ref stand-in: every 20 uA line scales with the kit's R, as the bias block makes them
vref ref 0 1.0
xrref ref rr 0 sky130_fd_pr__res_high_po_0p69 l=105
vrr rr 0 0
fis ib_sum 0 vrr 1
fqb ib_qb 0 vrr 1
fqt ib_qt 0 vrr 1
fdc ib_dac 0 vrr 1

* integrator states, differential x1d and x2d about 0.65 V (sines for HD3 only), through 100 ohm and 0.2 pF (op-amp outputs)
vx1d x1d 0 dc 0 sin(0 0 1meg)
vx2d x2d 0 dc 0 sin(0 0 1meg)
ex1p x1ps 0 vol='0.65 + v(x1d)/2'
ex1n x1ns 0 vol='0.65 - v(x1d)/2'
ex2p x2ps 0 vol='0.65 + v(x2d)/2'
ex2n x2ns 0 vol='0.65 - v(x2d)/2'
rx1p x1ps x1p 100
rx1n x1ns x1n 100
rx2p x2ps x2p 100
rx2n x2ns x2n 100
cx1p x1p 0 0.2p
cx1n x1n 0 0.2p
cx2p x2p 0 0.2p
cx2n x2n 0 0.2p

x1 vdds 0 pd ib_sum x1p x1n x2p x2n zp zn sbp sbn stp stn summer

* DAC Z as in core, code set by sel through a kit inverter pair (code -1 until 10 ns, then +1)
xdb vdd 0 pd ib_dac 0 vgi vgz dok dacbias
cgi vgi vdd 100p
* dacbias at its settled operating point, as in the stability deck: its flag held by a pull-up on the
* comparator node, so that no operating point lands in the balanced state that no transient reaches
rhold xdb.s vdd 100k
vsel sels 0 dc 0 pulse(0 {vdd} 10n 50p 50p 1 2)
xk1 sels 0 0 vddl vddl sel1 sky130_fd_sc_hd__inv_2
xk2 sel1 0 0 vddl vddl sel sky130_fd_sc_hd__inv_2
xk3 sel 0 0 vddl vddl seln sky130_fd_sc_hd__inv_2
xza vdd 0 vddl vgz sel seln zp zn dac_cell w=16.2 l=0.5 ft=6 fm=12
xzb vdd 0 vddl vgz sel seln zp zn dac_cell w=16.2 l=0.5 ft=6 fm=12

* loads: both quantizers, tracking (clocks low)
xqb vdd 0 vddl ib_qb sbp sbn 0 0 qb1 qb0 qb1n qb0n quant
xqt vdd 0 vddl ib_qt stp stn 0 0 qt1 qt0 qt1n qt0n quant

.control
save all
op
set width=400
show m : vds vgs vdsat vth id
let cm_st = (v(stp) + v(stn))/2
let cm_sb = (v(sbp) + v(sbn))/2
let node_zp = v(zp)
echo "out_cm_v = $&cm_st"
echo "out_cm_sb_v = $&cm_sb"
echo "node_v = $&node_zp"

* weights from DC sweeps (+-0.1 V differential)
dc vx1d -0.1 0.1 0.2
let c1 = (v(stp)[1] - v(stn)[1] - v(stp)[0] + v(stn)[0])/0.2
let b1 = (v(sbp)[1] - v(sbn)[1] - v(sbp)[0] + v(sbn)[0])/0.2
echo "weight_st_x1 = $&c1"
echo "weight_sb_x1 = $&b1"
dc vx2d -0.1 0.1 0.2
let c2 = (v(stp)[1] - v(stn)[1] - v(stp)[0] + v(stn)[0])/0.2
let cb = (v(sbp)[1] - v(sbn)[1] - v(sbp)[0] + v(sbn)[0])/0.2
echo "weight_st_x2 = $&c2"
echo "weight_sb_x2 = $&cb"

* Z step, code -1 to +1, and power (summer supply only) at rest
tran 2p 16n 0 10p
let st = v(stp) - v(stn)
let half = v(vdd)[0]/2
meas tran tsel when v(sel)=$&half rise=1
meas tran st_m1 find st at=9n
meas tran st_p1 find st at=16n
let zcode = (st_m1 - st_p1)/2
echo "z_per_code_v = $&zcode"
let err = abs(st - st_p1)
meas tran tz when err=0.075 cross=last from=10n to=16n
let zsettle = (tz - tsel)*1e9
echo "z_settle_ns = $&zsettle"
meas tran isum avg i(vdds) from=5n to=9n
let pw = -isum*v(vdd)[0]*1e3
echo "power_mw = $&pw"

* HD3 (dB below the fundamental) at full integrator swing: x1 0.53 V and x2 0.59 V peak differential in phase, 1 MHz,
* one period after 0.5 us, Fourier terms taken on a uniform grid
alter @vx1d[sin] = [ 0 0.53 1meg ]
alter @vx2d[sin] = [ 0 0.59 1meg ]
tran 1n 1.5u 0.5u 1n
linearize v(stp) v(stn) v(sbp) v(sbn)
let w = 2*pi*1e6
let st = v(stp) - v(stn)
let sb = v(sbp) - v(sbn)
let n = length(st) - 1
let st1 = st[0,n-1]
let sb1 = sb[0,n-1]
let tt = time[0,n-1]
let a1 = 2*mean(st1*sin(w*tt))
let b1 = 2*mean(st1*cos(w*tt))
let a3 = 2*mean(st1*sin(3*w*tt))
let b3 = 2*mean(st1*cos(3*w*tt))
let hd3st = -10*log10((a3^2 + b3^2)/(a1^2 + b1^2))
let a1 = 2*mean(sb1*sin(w*tt))
let b1 = 2*mean(sb1*cos(w*tt))
let a3 = 2*mean(sb1*sin(3*w*tt))
let b3 = 2*mean(sb1*cos(3*w*tt))
let hd3sb = -10*log10((a3^2 + b3^2)/(a1^2 + b1^2))
let amp = sqrt(a1^2 + b1^2)
echo "hd3_st_below_db = $&hd3st"
echo "hd3_sb_below_db = $&hd3sb"
echo "sb_amplitude_v = $&amp"
.endc
.end
