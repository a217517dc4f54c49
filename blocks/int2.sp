* int2: second active-RC integrator, d(outp - outn)/dt = (inp - inn)/(R_k C2) - (up - un)/(R_in2 C2)
.subckt int2 vdd vss pd ib rst inp inn up un vgp vgn outp outn t4 t3 t2 t1 t0

* op-amp, the same design as int1's
xa vdd vss pd ib vgp vgn outp outn opamp

* coupling resistors from int1, 40.0 kohm
xr1 inp vgp vss sky130_fd_pr__res_high_po_0p69 l=83.81
xr2 inn vgn vss sky130_fd_pr__res_high_po_0p69 l=83.81

* the macro's input, crossed (k_in2 = -0.2502): 315.2 kohm, so that both channels carry the
* signal with a DC gain of 1; narrowest width for area
xr9 up vgn vss sky130_fd_pr__res_high_po_0p35 l=315.86
xr10 un vgp vss sky130_fd_pr__res_high_po_0p35 l=315.86

* C2 = 0.3906 pF nominal (0.648 + 0.022 code): rc_trim's bits inverted here, one array a side
xlv4 t4n t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlw4 t4n t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlv3 t3n t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlw3 t3n t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlv2 t2n t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlw2 t2n t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlv1 t1n t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlw1 t1n t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlv0 t0n t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlw0 t0n t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
* fixed part 11.10 um square; unit 1.93 um square
xcp outn vgp vss t4 t3 t2 t1 t0 t4n t3n t2n t1n t0n trimcap fixed=11.10 unit=1.93 sw=0.1875
xcn outp vgn vss t4 t3 t2 t1 t0 t4n t3n t2n t1n t0n trimcap fixed=11.10 unit=1.93 sw=0.1875

* reset switches: 0.4 V to 5 mV in 53 ns at ss_cold
xs1 outn rst vgp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs2 outp rst vgn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* reset-time sink, 20 kohm: takes the current the reset switches bring from the outputs, so that the
* virtual grounds stay near 0.42 V and the input pair keeps its tail headroom at ss_cold
xr7 vgp kp vss sky130_fd_pr__res_high_po_0p69 l=41.35
xr8 vgn kn vss sky130_fd_pr__res_high_po_0p69 l=41.35
xs3 kp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 kn rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode sinks, 18.41 uA a side: one B and one T unit (6.226 + 4.681 uA) and 7.5 uA from
* int1's 0.65 V outputs through R_k; current sinks as in int1, from the same 12 uA diode
xk0 kd ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=3 mult=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk1 kd kd vss vss sky130_fd_pr__nfet_01v8 w=28.78 l=8 ad=8.35 as=8.35 pd=58.1 ps=58.1
xk2 vgp kd vss vss sky130_fd_pr__nfet_01v8 w=44.15 l=8 ad=12.8 as=12.8 pd=88.9 ps=88.9
xk3 vgn kd vss vss sky130_fd_pr__nfet_01v8 w=44.15 l=8 ad=12.8 as=12.8 pd=88.9 ps=88.9

* wire estimates
cw1 vgp vss 10f
cw2 vgn vss 10f
cw3 outp vss 20f
cw4 outn vss 20f
.ends int2
