* int1: first active-RC integrator, d(outp - outn)/dt = (inp - inn)/(R_in C1)
.subckt int1 vdd vss pd ib rst inp inn fbp fbn vgp vgn outp outn t4 t3 t2 t1 t0

* op-amp; current into vgp raises outp - outn
xa vdd vss pd ib vgp vgn outp outn opamp

* input resistors, 39.44 kohm: with the 0.5 kohm source shared with int2's input path the source
* sees 40 kohm; same width as the bias R_ref
xr1 inp vgp vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr2 inn vgn vss sky130_fd_pr__res_high_po_0p69 l=82.62

* resonator from int2, 1.947 Mohm; narrowest width for area (73 fF)
xr3 fbp vgp vss sky130_fd_pr__res_high_po_0p35 l=1955.6
xr4 fbn vgn vss sky130_fd_pr__res_high_po_0p35 l=1955.6

* C1 = 0.6362 pF at code 16 (0.648 + 0.022 code): rc_trim's bits inverted here, one array a side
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
* C1/C2 1.6% above the loop's: in place the op-amp's finite bandwidth adds about 2.0% to int1's R*C
* and 3.6% to int2's (tt, 27 C), so one code gives both one R*C. Plates of int2's edge-to-area ratio, so
* that C1/C2 holds at the cap corners: fixed part 6.795 x 29.455 um (int2 11.10 um square), unit
* 1.135 x 5.32 um (int2 1.93 um square); rcmon holds five copies
xcp outn vgp vss t4 t3 t2 t1 t0 t4n t3n t2n t1n t0n trimcap fixed=6.795 fixed_l=29.455 unit=1.135 unit_l=5.32 sw=0.3
xcn outp vgn vss t4 t3 t2 t1 t0 t4n t3n t2n t1n t0n trimcap fixed=6.795 fixed_l=29.455 unit=1.135 unit_l=5.32 sw=0.3

* reset switches: 0.45 V to 5 mV in 51 ns at ss_cold
xs1 outn rst vgp vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs2 outp rst vgn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.23 as=0.23 pd=2.18 ps=2.18

* reset-time sink, 15 kohm: takes the current the reset switches bring from the outputs, so that the
* virtual grounds stay near 0.42 V and the input pair keeps its tail headroom at ss_cold
xr7 vgp kp vss sky130_fd_pr__res_high_po_0p69 l=30.73
xr8 vgn kn vss sky130_fd_pr__res_high_po_0p69 l=30.73
xs3 kp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 kn rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode sinks, 12.51 uA a side: one B and one T unit (6.154 + 6.199 uA) and R_g's 0.15 uA.
* Current sinks, not resistors, keep the virtual ground's conductance at that of R_in and R_g, so
* that the op-amp's gain is not divided down. 12 uA from the line (three 4 uA units of the op-amp's
* mirror) into a diode; L 8 and 240 um2 a sink for output resistance and matching, gm/ID about 11.
xk0 kd ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=3 mult=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk1 kd kd vss vss sky130_fd_pr__nfet_01v8 w=28.78 l=8 ad=8.35 as=8.35 pd=58.1 ps=58.1
xk2 vgp kd vss vss sky130_fd_pr__nfet_01v8 w=30 l=8 ad=8.7 as=8.7 pd=60.6 ps=60.6
xk3 vgn kd vss vss sky130_fd_pr__nfet_01v8 w=30 l=8 ad=8.7 as=8.7 pd=60.6 ps=60.6

* wire estimates
cw1 vgp vss 10f
cw2 vgn vss 10f
cw3 outp vss 20f
cw4 outn vss 20f
.ends int1
