* quantizer: two comparators at +-LSB/2, thresholds as I*R on matched resistors
.subckt quant vdd vss vddl ib inp inn ck hold q1 q0 q1n q0n

* bias line diode and the nfet line, 20 uA each; L 4, so that the threshold sinks load the
* summer outputs with several Mohm (L 1 gave a 3% gain loss on sB). The nfet line's diode is five
* 8 um fingers; the threshold sinks (two) and the preamplifier tails (ten) use the same finger, so
* that each ratio is a count in the layout too (narrow fingers are weaker per um at L 4)
xd0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xd1 nbc ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xd2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode gate line: 20 uA through 14.7 kohm puts nbc 0.29 V above nb at every corner (I*R)
xr5 nbc nb vss sky130_fd_pr__res_high_po_0p69 l=30.66
* latch tails' line, 20 uA
xd3 nl ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xd4 nl nl vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* thresholds: 2/5 of the line (8 uA) sunk through 9.66 kohm lowers one gate by 75 mV; each input
* pin feeds one sink, so both summer outputs carry the same 8 uA (sinks only: a source from vdd
* would leave saturation when the summer output swings up at ss_cold). 9.66 kohm, not 29 kohm at
* 2.6 uA: with the preamplifier's gate and wiring (about 30 fF) the network's time constant
* added about 1 ns to the critical path at ss_cold. l 19.39 with the 0.53 kohm of the heads.
xi1 si1 nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi4 si4 nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascodes at half the sinks' current density, so the sinks keep about 0.25 V (0.14 V and out
* of saturation at ff_hot with 0.2 V and the same density: L 1 has the higher Vth there).
* Alone, the sinks' 4 Mohm cost sT 0.2% of its weight (0.7195 at ff_hot, row minimum 0.72).
xi1c gp1 nbc si1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi4c gn0 nbc si4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1 inp gp1 vss sky130_fd_pr__res_high_po_0p69 l=19.39
xr2 inn gn1 vss sky130_fd_pr__res_high_po_0p69 l=19.39
xr3 inp gp0 vss sky130_fd_pr__res_high_po_0p69 l=19.39
xr4 inn gn0 vss sky130_fd_pr__res_high_po_0p69 l=19.39

* q1: in > +75 mV, q0: in > -75 mV; q1n, q0n their complements
xc1 vdd vss vddl gp1 gn1 nb nl ck hold q1 q1n cmp
xc0 vdd vss vddl gp0 gn0 nb nl ck hold q0 q0n cmp
.ends quant
