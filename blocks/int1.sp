* int1: first active-RC integrator, d(outp - outn)/dt = (inp - inn)/(R_in C1)
.subckt int1 vdd vss pd ib rst inp inn fbp fbn vgp vgn outp outn

* op-amp; current into vgp raises outp - outn
xa vdd vss pd ib vgp vgn outp outn opamp

* input resistors, 39.5 kohm (the source's 0.5 kohm makes 40 kohm); same width as the bias R_ref
xr1 inp vgp vss sky130_fd_pr__res_high_po_0p69 l=82.75
xr2 inn vgn vss sky130_fd_pr__res_high_po_0p69 l=82.75

* resonator from int2, 1.947 Mohm; narrowest width for area (73 fF)
xr3 fbp vgp vss sky130_fd_pr__res_high_po_0p35 l=1956
xr4 fbn vgn vss sky130_fd_pr__res_high_po_0p35 l=1956

* integrating capacitors, fixed part 0.6143 pF
xc1 vgp outn sky130_fd_pr__cap_mim_m3_1 w=17.38 l=17.38
xc2 vgn outp sky130_fd_pr__cap_mim_m3_1 w=17.38 l=17.38

* reset switches: 0.45 V to 5 mV in 51 ns at ss_cold
xs1 outn rst vgp vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs2 outp rst vgn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.23 as=0.23 pd=2.18 ps=2.18

* reset-time sink, 15 kohm: takes the current the reset switches bring from the outputs, so that the
* virtual grounds stay near 0.42 V and the input pair keeps its tail headroom at ss_cold
xr7 vgp kp vss sky130_fd_pr__res_high_po_0p69 l=30.73
xr8 vgn kn vss sky130_fd_pr__res_high_po_0p69 l=30.73
xs3 kp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 kn rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode sinks: 12.35 uA of DAC units and 0.15 uA through R_g at 0.35 V, 27.99 kohm
xr5 vgp vss vss sky130_fd_pr__res_high_po_0p69 l=58.31
xr6 vgn vss vss sky130_fd_pr__res_high_po_0p69 l=58.31

* wire estimates
cw1 vgp vss 10f
cw2 vgn vss 10f
cw3 outp vss 20f
cw4 outn vss 20f
.ends int1
