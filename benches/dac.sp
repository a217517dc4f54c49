* DAC units and gate lines: unit currents, vgi wake-up and settled flag, supply sensitivity
* Lines from the bias block, which runs from the start (line current present); dacbias leaves
* power-down at 0.1 us. vddl comes from clkgen's header with the clock held low.
vdd vdd 0 dc {vdd} sin({vdd} 0.03 1meg 3u)
vpdl pdls 0 0
rpdl pdls pdl 1k
vpd pds 0 dc 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0)
rpd pds pd 50
vvref vrs 0 1.0
rvref vrs vref 1k
cvref vref 0 10p
vclk clk 0 0

xb vdd 0 pdl vref ok ready l1 l2 l3 l4 l5 ib ipb bias
xd1 l1 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd2 l2 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd3 l3 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd4 l4 l4 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd5 l5 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmip ipb ip 0
xc vdd 0 pdl clk vddl ck rstb ckb hb ckt ht jb jt dclk seqclk 0 0 0 0 o1 o2 o3 o4 clkgen

x1 vdd 0 pd ib ip vgi vgz ok dacbias

* every unit of the macro on its line, outputs into virtual grounds at 0.35 V; int1's four units
* and one of each other kind to their own meters
vvg vg 0 0.35
vmb1a mb1a 0 0.35
vmb1b mb1b 0 0.35
vmt1a mt1a 0 0.35
vmt1b mt1b 0 0.35
vmb2 mb2 0 0.35
vmt2 mt2 0 0.35
vmz mz 0 0.35
xub1a vdd 0 vddl vgi vddl 0 mb1a vg dac_cell w=29.58
xub1b vdd 0 vddl vgi vddl 0 mb1b vg dac_cell w=29.58
xut1a vdd 0 vddl vgi vddl 0 mt1a vg dac_cell w=29.80
xut1b vdd 0 vddl vgi vddl 0 mt1b vg dac_cell w=29.80
xub2a vdd 0 vddl vgi vddl 0 mb2 vg dac_cell w=29.94
xub2b vdd 0 vddl vgi vddl 0 vg vg dac_cell w=29.94
xut2a vdd 0 vddl vgi vddl 0 mt2 vg dac_cell w=22.47
xut2b vdd 0 vddl vgi vddl 0 vg vg dac_cell w=22.47
xza vdd 0 vddl vgz vddl 0 mz vg dac_cell w=16.2 l=0.5 ft=6 fm=12
xzb vdd 0 vddl vgz vddl 0 vg vg dac_cell w=16.2 l=0.5 ft=6 fm=12

.options method=gear
.save i(vmip) v(vdd) v(vgi) v(vgz) v(ok) i(vmb1a) i(vmb1b) i(vmt1a) i(vmt1b) i(vmb2) i(vmt2) i(vmz)
.control
set num_threads=1
tran 2n 5u 0 10n
* saturation margins at the end of the run (5 us, vdd back at its mean), settled after wake-up: an
* operating point with pd low can land in a balanced state of the flag and timers, with the wake-up
* buffer half on, that no transient reaches
set width=400
show m : vds vgs vdsat vth id

* unit currents before the ripple starts (3 us)
meas tran ib1 avg i(vmb1a) from=2.5u to=3u
meas tran ib1b avg i(vmb1b) from=2.5u to=3u
meas tran it1 avg i(vmt1a) from=2.5u to=3u
meas tran it1b avg i(vmt1b) from=2.5u to=3u
meas tran ib2 avg i(vmb2) from=2.5u to=3u
meas tran it2 avg i(vmt2) from=2.5u to=3u
meas tran iz avg i(vmz) from=2.5u to=3u

* targets scale with the sourced line (vref/R_ref), as the input coefficient does; Z's with ib
meas tran iline avg i(vmip) from=2.5u to=3u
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

* wake: pd falls at 0.1 us; last time int1's B unit is 1% (0.5%) off its final current, and the
* settled flag against it
let err = abs(i(vmb1a)/ib1 - 1)
meas tran tw1 when err=0.01 cross=last from=0.1u to=2.9u
meas tran tw05 when err=0.005 cross=last from=0.1u to=2.9u
let w1 = (tw1 - 0.1e-6)*1e6
let w05 = (tw05 - 0.1e-6)*1e6
echo "wake_1pct_us = $&w1"
echo "wake_05pct_us = $&w05"
let half = v(vdd)[0]/2
meas tran tok when v(ok)=$&half rise=1 from=0.1u
meas tran iok find i(vmb1a) at=$&tok
let okus = (tok - 0.1e-6)*1e6
let okerr = abs(iok/ib1 - 1)*100
echo "ok_us = $&okus"
echo "ok_err_pct = $&okerr"
meas tran okmin min v(ok) from=$&tok to=3u
let ok_drop = okmin lt half
echo "ok_drops = $&ok_drop"

* supply sensitivity: 30 mV at 1 MHz on vdd from 3 us, one period after 4 us
meas tran imax max i(vmb1a) from=4u to=5u
meas tran imin min i(vmb1a) from=4u to=5u
let sens = (imax - imin)/2/ib1/0.03*100
echo "supply_sens_pct_per_v = $&sens"
meas tran zmax max i(vmz) from=4u to=5u
meas tran zmin min i(vmz) from=4u to=5u
let zsens = (zmax - zmin)/2/iz/0.03*100
echo "supply_sens_z_pct_per_v = $&zsens"
let vsg = v(vdd) - v(vgi)
meas tran gmax max vsg from=4u to=5u
meas tran gmin min vsg from=4u to=5u
let vsgr = (gmax - gmin)/2*1e3
echo "vsg_ripple_mv = $&vsgr"
.endc
.end
