* DAC units and gate lines: unit currents, vgi wake-up, supply sensitivity
vdd vdd 0 dc {vdd} sin({vdd} 0.03 1meg 5u)
vddl vddl 0 {vdd}
vpd pds 0 dc 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0)
rpd pds pd 50

* vref/R_ref stand-in for the 20 uA line
vref ref 0 1.0
xrref ref rr 0 sky130_fd_pr__res_high_po_0p69 l=105
vrr rr 0 0
fib ib 0 vrr 1

x1 vdd 0 pd ib vgi vgz dacbias

* every unit of the macro on its line, outputs into virtual grounds at 0.35 V; one unit of each
* kind steered to its own meter
vvg vg 0 0.35
vsel sel 0 {vdd}
vmb1 mb1 0 0.35
vmt1 mt1 0 0.35
vmb2 mb2 0 0.35
vmt2 mt2 0 0.35
vmz mz 0 0.35
xub1a vdd 0 vddl vgi sel mb1 vg dac_cell w=29.58
xub1b vdd 0 vddl vgi sel vg vg dac_cell w=29.58
xut1a vdd 0 vddl vgi sel mt1 vg dac_cell w=29.80
xut1b vdd 0 vddl vgi sel vg vg dac_cell w=29.80
xub2a vdd 0 vddl vgi sel mb2 vg dac_cell w=29.94
xub2b vdd 0 vddl vgi sel vg vg dac_cell w=29.94
xut2a vdd 0 vddl vgi sel mt2 vg dac_cell w=22.47
xut2b vdd 0 vddl vgi sel vg vg dac_cell w=22.47
xza vdd 0 vddl vgz sel mz vg dac_cell w=16.36 l=0.5
xzb vdd 0 vddl vgz sel vg vg dac_cell w=16.36 l=0.5

.options method=gear chgtol=1e-16 abstol=1e-13
.save i(vrr) v(vdd) v(vgi) v(vgz) i(vmb1) i(vmt1) i(vmb2) i(vmt2) i(vmz)
.control
op
set width=400
show m : vds vgs vdsat vth id
tran 2n 7u 0 2n
* unit currents before the ripple starts (5 us)
meas tran ib1 avg i(vmb1) from=4.5u to=5u
meas tran it1 avg i(vmt1) from=4.5u to=5u
meas tran ib2 avg i(vmb2) from=4.5u to=5u
meas tran it2 avg i(vmt2) from=4.5u to=5u
meas tran iz avg i(vmz) from=4.5u to=5u
* targets scale with the line current (vref/R_ref), as the input coefficient does
meas tran iline avg i(vrr) from=4.5u to=5u
let k = iline/20e-6
let e1 = (ib1/(k*6.151e-6) - 1)*100
let e2 = (it1/(k*6.196e-6) - 1)*100
let e3 = (ib2/(k*6.226e-6) - 1)*100
let e4 = (it2/(k*4.681e-6) - 1)*100
let iua = ib1*1e6
let izu = iz*1e6
let ez = (iz/(k*14.94e-6) - 1)*100
echo "unit_int1_b_ua = $&iua"
echo "unit_int1_b_err_pct = $&e1"
echo "unit_int1_t_err_pct = $&e2"
echo "unit_int2_b_err_pct = $&e3"
echo "unit_int2_t_err_pct = $&e4"
let emax = max(max(abs(e1), abs(e2)), max(abs(e3), abs(e4)))
echo "unit_err_max_pct = $&emax"
echo "unit_z_ua = $&izu"
echo "unit_z_err_pct = $&ez"
* lines in power-down
meas tran vgi_pd find v(vgi) at=90n
meas tran vgz_pd find v(vgz) at=90n
* wake: pd falls at 0.1 us; last time int1's B unit is 1% (0.5%) off its final current
let err = abs(i(vmb1)/ib1 - 1)
meas tran tw1 when err=0.01 cross=last from=0.1u to=4.5u
meas tran tw05 when err=0.005 cross=last from=0.1u to=4.5u
let w1 = (tw1 - 0.1e-6)*1e6
let w05 = (tw05 - 0.1e-6)*1e6
echo "wake_1pct_us = $&w1"
echo "wake_05pct_us = $&w05"
* supply sensitivity: 30 mV at 1 MHz on vdd from 5 us, one period after 6 us
meas tran imax max i(vmb1) from=6u to=7u
meas tran imin min i(vmb1) from=6u to=7u
let sens = (imax - imin)/2/ib1/0.03*100
echo "supply_sens_pct_per_v = $&sens"
meas tran zmax max i(vmz) from=6u to=7u
meas tran zmin min i(vmz) from=6u to=7u
let zsens = (zmax - zmin)/2/iz/0.03*100
echo "supply_sens_z_pct_per_v = $&zsens"
let vsg = v(vdd) - v(vgi)
meas tran gmax max vsg from=6u to=7u
meas tran gmin min vsg from=6u to=7u
let vsgr = (gmax - gmin)/2*1e3
echo "vsg_ripple_mv = $&vsgr"
.endc
.end
