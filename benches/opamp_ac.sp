* opamp_ac: open-loop gain, bandwidth, swing and power of the op-amp in int1's network
vdd vdd 0 {vdd}
* pd and the bias line's vref step at 1 us in the transient (power-down current)
vpd pd 0 dc 0 pwl(0 0 1u 0 1.001u {vdd})

* bias line: vref/R_ref with a kit R_ref, as the bias block sinks it
vref ref 0 dc 1.0 pwl(0 1.0 1u 1.0 1.001u 0)
xrref ref rr 0 sky130_fd_pr__res_high_po_0p69 l=105
vrr rr 0 0
fib ib 0 vrr 1

* inputs at 0.35 V, differential drive
vcm cm 0 0.35
vid id 0 dc 0 ac 1
eip inp cm id 0 0.5
ein inn cm id 0 -0.5
x1 vdd 0 pd ib inp inn outp outn opamp

* int1's feedback network as a load: C1 into a node carrying R_in and R_g (the DAC units' current and
* the common-mode sinks' cancel, and both are high-impedance)
vsrc src 0 0.35
vfb fb 0 0.65
xc1 outn gp sky130_fd_pr__cap_mim_m3_1 w=17.56 l=17.56
xc2 outp gn sky130_fd_pr__cap_mim_m3_1 w=17.56 l=17.56
xr1 src gp 0 sky130_fd_pr__res_high_po_0p69 l=83.81
xr2 src gn 0 sky130_fd_pr__res_high_po_0p69 l=83.81
xr3 fb gp 0 sky130_fd_pr__res_high_po_0p35 l=1956
xr4 fb gn 0 sky130_fd_pr__res_high_po_0p35 l=1956
* op-amp input capacitance stand-in on the network node, from the opamp's pair (estimate)
cgp gp 0 30f
cgn gn 0 30f

* loads: int2's R_k (40 kohm) and the summer's x1 pair (33.3 kohm) into nodes held at 0.35 V
vld ld 0 0.35
xlk1 outp ld 0 sky130_fd_pr__res_high_po_0p69 l=83.81
xlk2 outn ld 0 sky130_fd_pr__res_high_po_0p69 l=83.81
xls1 outp ld 0 sky130_fd_pr__res_high_po_0p69 l=69.59
xls2 outn ld 0 sky130_fd_pr__res_high_po_0p69 l=69.59

.control
save v(outp) v(outn) v(vdd) i(vdd)
op
let power_mw = -i(vdd)*v(vdd)*1000
let out_cm_v = (v(outp) + v(outn))/2
print power_mw out_cm_v
set width=400
show m : vds vgs vdsat vth id

ac dec 40 1e3 1e10
let a = v(outp) - v(outn)
meas ac a0_db find vdb(a) at=1e3
meas ac gbw_hz when vdb(a)=0
meas ac phase_rad find vp(a) when vdb(a)=0
let gbw_mhz = gbw_hz/1e6
let pm_open_deg = 180 + phase_rad*180/pi
print a0_db gbw_mhz pm_open_deg

* differential output swing: range where the incremental gain stays above half its peak
dc vid -0.02 0.02 0.0001
let vo = v(outp) - v(outn)
let g = deriv(vo)
let half = vecmax(g)/2
meas dc swing_neg find vo when g=$&half rise=1
meas dc swing_pos find vo when g=$&half fall=1
let swing_v = swing_pos
if -swing_neg < swing_pos
  let swing_v = -swing_neg
end
print swing_v

* power-down current, after the state is set
tran 10n 3u
let ivdd = -i(vdd)*1e9
meas tran pd_current_na avg ivdd from=2.5u to=3u
.endc
.end
