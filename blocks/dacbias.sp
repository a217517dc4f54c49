* DAC gate lines: vgz for Z's units, vgi for the integrators' units, both referenced to vdd
.subckt dacbias vdd vss pd ib vgi vgz

* pd inverter
xl1 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl2 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* line diode, built as Z's unit stack (l 0.5) so that Z mirrors it directly: 20 uA
xt1 m1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=21.5 l=0.5 ad=6.24 as=6.24 pd=43.6 ps=43.6
xm1 ib ib m1 vdd sky130_fd_pr__pfet_01v8 w=57.3 l=0.5 ad=16.6 as=16.6 pd=115.2 ps=115.2

* vgz: 50 kohm and 1 pF to vdd keep the unit switching off the bias line
xr1 ib vgz vss sky130_fd_pr__res_high_po_0p35 l=50
xc1 vgz vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* nfet line: a copy of the line into a long diode in weak inversion (20 uA), so that its
* sinks stay saturated with 0.1 V across them
xt2 m2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=21.5 l=0.5 ad=6.24 as=6.24 pd=43.6 ps=43.6
xm2 nc ib m2 vdd sky130_fd_pr__pfet_01v8 w=57.3 l=0.5 ad=16.6 as=16.6 pd=115.2 ps=115.2
* cascode on vr, which rides on vdd: the copy's Vsd stays put under supply ripple
xm23 nb vr nc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6

* replica of the integrators' unit at 2 uA (w 9.5 of the unit stack), diode-connected;
* vr sits about 0.13 V above vss at ss_cold
xt3 mr vr vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=20 ad=2.76 as=2.76 pd=19.6 ps=19.6
xm4 vr vr mr vdd sky130_fd_pr__pfet_01v8 w=25.33 l=20 ad=7.35 as=7.35 pd=51.3 ps=51.3
xm5 vr nb vss vss sky130_fd_pr__nfet_01v8 w=6.9 l=4 ad=2 as=2 pd=14.4 ps=14.4

* replica wake-up: 2 uA would take microseconds to bring its 5 pF gate down, so xs1 pulls vr
* down until a single-device sense copy (fast, unlike the stack) carries 1.4 uA, about 100 mV
* above the final level; the replica settles the rest itself
xl20 sc vr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6
* cascode: the sense's large gate charge would otherwise drag vs down as vr falls
xl22 vs vss sc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl21 vs nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
* kr = not (vs or pd)
xl3 kr vs kn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4 kn pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5 kr vs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl6 kr pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1 vr kr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vgi buffer: current-mirror OTA, 20 uA tail, gain 4 into the line (0.8 mS, 0.17 us on the
* units' 135 pF), vgi its only slow node; long mirrors keep its offset near 1 mV
xt5 m5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=21.5 l=0.5 ad=6.24 as=6.24 pd=43.6 ps=43.6
xm6 ot ib m5 vdd sky130_fd_pr__pfet_01v8 w=57.3 l=0.5 ad=16.6 as=16.6 pd=115.2 ps=115.2
xm7 od vgi ot ot sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm8 oe vr ot ot sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm9 od od vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm15 oe oe vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm16 vgi oe vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=128.6 ps=128.6
xm17 op od vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm18 op op vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm19 vgi op vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=128.6 ps=128.6

* line wake-up: pulls vgi down hard while it is more than about 25 mV above vr (mirror
* ratio 2.5), through two inverters so that the pull-down is fully on or off
xt4 m4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.5 ad=1.57 as=1.57 pd=11.4 ps=11.4
xm10 ct ib m4 vdd sky130_fd_pr__pfet_01v8 w=14.3 l=0.5 ad=4.15 as=4.15 pd=29.2 ps=29.2
xl11 kd vgi ct ct sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl12 k vr ct ct sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl13 kd kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl14 k kd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xl7 kb k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl8 kb k vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl9 kg kb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl10 kg kb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2 vgi kg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vgi decoupling to vdd (the eight integrator units' own gates add about 130 pF)
xc3 vgi vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* power-down: both lines and the replica gate at vdd, units off
xs3 vgz pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 vgi pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs6 vr pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7 nb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8 op pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs9 k pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs11 kg pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vs starts low, so the replica wake-up runs first and opens the cascode xm23 on vr
xs12 vs pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs10 oe pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dacbias
