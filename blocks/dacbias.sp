* DAC gate lines: vgz for Z's units, vgi for the integrators' units, both referenced to vdd
* ib is the sunk 20 uA line (Z's diode and the local bias), ip the sourced 20 uA line that sets the
* integrators' units; ok rises once the units' copy on vgi has settled.
* vgi: at wake-up a buffer copies a fast reference (vr) onto the line; from the end of wake-up (ow) a
* current-driven line loop holds it, so that the line rides vdd through the units' gates.
.subckt dacbias vdd vss pd ib ip vgi vgz ok

xl1 pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1

* line diode, built as Z's unit stack from its fingers (2.7 and 3.6 um at l 0.5): eight and sixteen
* against Z's six and twelve, so Z carries 3/4 of the line by count. The ib copies that set a current
* (buffer tail, kick tail, pull-down reference) are made of the same fingers, since a wide device
* mirrors a narrow-finger diode far from its width ratio; the timers are lone pfets.
xt1 m1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=8 mult=8 ad=0.78 as=0.78 pd=5.98 ps=5.98
xm1 ib ib m1 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 m=16 mult=16 ad=1.04 as=1.04 pd=7.78 ps=7.78

* vgz: 50 kohm and 1 pF to vdd keep the unit switching off the bias line
xr1 ib vgz vss sky130_fd_pr__res_high_po_0p35 l=50
xc1 vgz vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* nfet reference: ip into a wide-swing cascoded diode, ten units of the replica's sink
* R_c (12 kohm) puts the cascode gate 0.25 V above the diode gate
xr2 ip nk vss sky130_fd_pr__res_high_po_0p35 l=13
xm3c nk ip nd vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 nd nk vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=4 m=10 mult=10 ad=1.86 as=1.86 pd=13.4 ps=13.4

* wake-up reference vr: a replica of the integrators' unit stack at 2 uA in its own fast loop; the
* buffer below copies it onto vgi until the end of wake-up (ow), then the line loop holds vgi alone
* w 9.5, not 29.58/3.08: the kit's width offset makes a narrow stack 1.3% stronger per um
xt3 mr vr vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=20 ad=2.76 as=2.76 pd=19.6 ps=19.6
xw4 d vr mr vdd sky130_fd_pr__pfet_01v8 w=25.33 l=20 ad=7.35 as=7.35 pd=51.3 ps=51.3
* clamps give the channel charge a path when vr moves: a pfet-only node would be pulled below
* ground (drain junctions of off nfets; the kit's pw2nd diode stalls ngspice-45 at 0.1 V forward)
xsd1 d vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsd2 mr vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* steering switch's stand-in, off in power-down (L 0.3 for its leakage there)
xs19 x wo d vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* sink at the true ratio, one unit of the diode
xw5c x ip n5 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw5 n5 nk vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=4 ad=1.86 as=1.86 pd=13.4 ps=13.4

* reference loop: x integrates the replica's error current, the follower drives the replica gate.
* The follower lifts the replica's drain off the gate line, so the sink keeps 0.5 V or more.
* Compensation: 1.15 pF with a 120 kohm zero resistor at x.
xr5 x xg vss sky130_fd_pr__res_high_po_0p35 l=1
xw7 vdd xg vr vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3 vr rf vss sky130_fd_pr__res_high_po_0p35 l=18
xs13 rf pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr4 x xz vss sky130_fd_pr__res_high_po_0p35 l=130
xc2 xz vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* wake-up buffer: current-mirror OTA, 20 uA tail, gain 8 into the units' 150 pF, off after ow.
* The pull-down is w 320 at L 1, in weak inversion, so it stays saturated with vgi at 0.1 V.
* Devices named xw work only in wake-up and carry no current once the line loop holds vgi.
xt5 m5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=8 mult=8 ad=0.78 as=0.78 pd=5.98 ps=5.98
xw6 ou ib m5 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 m=16 mult=16 ad=1.04 as=1.04 pd=7.78 ps=7.78
xs46 ot owd ou vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw8 od vgi ot ot sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xw9 oe vr ot ot sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xw10 od od vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xw11 oe oe vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xw12 vo oe vss vss sky130_fd_pr__nfet_01v8 w=320 l=1 ad=92.8 as=92.8 pd=640.6 ps=640.6
xw13 op od vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xw14 op op vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xw15 vo op vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 ad=37.1 as=37.1 pd=256.6 ps=256.6
xc3 vgi vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* output switch: at ow the buffer leaves vgi with its 80 uA still flowing between its halves, so vgi
* sees only the switch's own charge
xs48 vgi owb vo vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* line wake-up kick: pulls vgi down hard while it is more than about 10 mV above vr, until ow
* tail: two and four of the diode's fingers, 5 uA
xt4 m4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=2 mult=2 ad=0.78 as=0.78 pd=5.98 ps=5.98
xm16 ct ib m4 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 m=4 mult=4 ad=1.04 as=1.04 pd=7.78 ps=7.78
xl11 kd vgi ct ct sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl12 k vr ct ct sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl13 kd kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl14 k kd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58
xl7 k vss vss vdd vdd kb sky130_fd_sc_hd__inv_1
xl8 kb ow vss vss vdd vdd kg sky130_fd_sc_hd__nor2_1
xs2 vgi kg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* settled flag: a small copy of the units' stack (xt9, xt11) on vgi against 85% of its share (it trips at
* 87 to 92% of the units' final current), then about 0.12 us of timer
xt9 ms vgi vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xt11 cs vgi ms vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsd3 cs vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsd4 ms vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs20 s vss cs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm24 s nk vss vss sky130_fd_pr__nfet_01v8 w=1.98 l=4 ad=0.57 as=0.57 pd=4.54 ps=4.54
xl15 s vss vss vdd vdd sb sky130_fd_sc_hd__inv_1
* timer: a lone pfet on ib, 2.2 uA at tt into 0.31 pF; l 0.5 for the line diode's Vsg, which its fingers
* set 22 mV lower than a wide diode would (a cascoded copy made ngspice's operating point fail at ff,
* 1.98 V, 125 C with R and C high)
xt10 t ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs16 t sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5 t vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xl16 t vss vss vdd vdd tb sky130_fd_sc_hd__inv_1
xl17 tb vss vss vdd vdd ok sky130_fd_sc_hd__inv_1

* end of wake-up (ow): about 0.12 us after ok, once the buffer has vgi on vr
xt38 t2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs38 t2 tb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc6 t2 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xl18 t2 vss vss vdd vdd owb sky130_fd_sc_hd__inv_4
xl19 owb vss vss vdd vdd ow sky130_fd_sc_hd__inv_1
* owb opens the buffer's output switch and C_z's hold first; four gates later (owd) the buffer and
* the reference loop stop (wo = pd or owd), so that nothing moves while the switch still conducts
xl21 ow vss vss vdd vdd o1 sky130_fd_sc_hd__inv_1
xl22 o1 vss vss vdd vdd o2 sky130_fd_sc_hd__inv_1
xl23 o2 vss vss vdd vdd o3 sky130_fd_sc_hd__inv_1
xl24 o3 vss vss vdd vdd owd sky130_fd_sc_hd__inv_1
xl20 pdb o3 vss vss vdd vdd wo sky130_fd_sc_hd__nand2_1

* line loop. A second replica of the unit stack at 2 uA sits on vgi itself; its drain goes through a
* copy of the units' steering pfet at their current density, so it sees their Vsg, Vsd and c. x2
* integrates its error current (R_z, C_z to vss); xm32 sets the pull-up into vgi through a pfet
* mirror from vdd, against a fixed pull-down. vgi is driven by currents only, so at 1 MHz it rides vdd
* through the units' gates (about 150 pF to vdd), and the loop holds the replica's own current.
* UGF 0.44 to 0.98 MHz, phase margin 49 to 57 deg over the corners and temperature ends. Until ow,
* C_z is held at xq, a copy of xm32 at its share, so the loop starts balanced.
xt30 mr2 vgi vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=20 ad=2.76 as=2.76 pd=19.6 ps=19.6
xm30 d2 vgi mr2 vdd sky130_fd_pr__pfet_01v8 w=25.33 l=20 ad=7.35 as=7.35 pd=51.3 ps=51.3
xsd5 d2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsd6 mr2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* steering pfet's copy: w 12 at 6.15 uA in the units, 3.9 at 2 uA; open in power-down
xs31 x2 pd d2 vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.13 as=1.13 pd=8.38 ps=8.38
xm31c x2 ip n31 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm31 n31 nk vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=4 ad=1.86 as=1.86 pd=13.4 ps=13.4
* integrator and zero: 190 kohm, 6.5 pF to vss (zero near 130 kHz); xr32 is the stability bench's
* loop break
xr31 x2 xz2 vss sky130_fd_pr__res_high_po_0p35 l=200
xc31 xz2 vss sky130_fd_pr__cap_mim_m3_1 w=57 l=57
xr32 x2 xg2 vss sky130_fd_pr__res_high_po_0p35 l=1
* transconductor, 2 uA; wide enough that x2 balances near 0.6 to 0.85 V, below the replica's drain,
* and gives the pull-up several times its share when the line must rise
xm32 pg xg2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm33 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up, four copies of xm33 (8 uA)
xm34 vgi pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down, four units of 2.5 uA at 0.16 uA/um: weak inversion, so that it stays saturated with vgi at
* 0.1 V (ss_cold) and its output conductance stays far below the line's 1 uS/pF at 1 MHz
xm35 vgi nw vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=4 mult=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
* its gate: one unit on 2.5 uA, one and two of the ib diode's fingers (an eighth)
xt41 m41 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 ad=0.78 as=0.78 pd=5.98 ps=5.98
xm41c nw ib m41 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 m=2 mult=2 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm41 nw nw vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
* xq: ten copies of the output stage's balance (one pull-down unit through a pfet diode and mirror
* as xm33, xm34), so it sits where x2 balances the line, and charges C_z in about 0.3 us
xm38 pq nw vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=10 mult=10 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm39 pq pq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm40 xq pq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm37 xq xq vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs37 xz2 owb xq vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down: lines and vgi at vdd, the reference replica's gate at vss (its channel stays formed and
* its switch is open, so it restarts from the same side as the units' current), sinks off
xs3 vgz pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 vgi pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs6 vr wo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7 nk pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8 op pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs9 x wo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs10 oe pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs11 ip pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs14 k pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs17 t pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs18 s pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs39 t2 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs40 pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs41 x2 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs42 xq pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs49 nw pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs47 pq pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* buffer off after ow
xs43 op o3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs44 oe owd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dacbias
