* int2: second active-RC integrator, d(outp - outn)/dt = (inp - inn)/(R_k C2)
.subckt int2 vdd vss pd ib rst inp inn vgp vgn outp outn

* op-amp, the same design as int1's
xa vdd vss pd ib vgp vgn outp outn opamp

* coupling resistors from int1, 40.0 kohm
xr1 inp vgp vss sky130_fd_pr__res_high_po_0p69 l=83.81
xr2 inn vgn vss sky130_fd_pr__res_high_po_0p69 l=83.81

* integrating capacitors, fixed part 0.3844 pF
xc1 vgp outn sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xc2 vgn outp sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71

* reset switches: 0.4 V to 5 mV in 53 ns at ss_cold
xs1 outn rst vgp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs2 outp rst vgn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* reset-time sink, 20 kohm: takes the current the reset switches bring from the outputs, so that the
* virtual grounds stay near 0.42 V and the input pair keeps its tail headroom at ss_cold
xr7 vgp kp vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr8 vgn kn vss sky130_fd_pr__res_high_po_0p69 l=41.35
xs3 kp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 kn rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode sinks: 10.91 uA of DAC units and 7.5 uA from int1 through R_k at 0.35 V, 19.01 kohm
xr5 vgp vss vss sky130_fd_pr__res_high_po_0p69 l=39.25
xr6 vgn vss vss sky130_fd_pr__res_high_po_0p69 l=39.25

* wire estimates
cw1 vgp vss 10f
cw2 vgn vss 10f
cw3 outp vss 20f
cw4 outn vss 20f
.ends int2
