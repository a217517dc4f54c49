* quantizer: two comparators at +-LSB/2, thresholds as I*R on matched resistors
.subckt quant vdd vss vddl ib inp inn ck hold q1 q0

* bias line diode and the nfet line, 20 uA each; L 4, so that the threshold sinks load the
* summer outputs with several Mohm (L 1 gave a 3% gain loss on sB)
xd0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xd1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xd2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
* latch tails' line, 20 uA
xd3 nl ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xd4 nl nl vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* thresholds: 2.5 uA sunk through 30 kohm lowers one gate by 75 mV; each input pin feeds one
* sink, so both summer outputs carry the same 2.5 uA (sinks only: a source from vdd would
* leave saturation when the summer output swings up at ss_cold)
xi1 gp1 nb vss vss sky130_fd_pr__nfet_01v8 w=5.13 l=4 ad=1.49 as=1.49 pd=10.8 ps=10.8
xi4 gn0 nb vss vss sky130_fd_pr__nfet_01v8 w=5.13 l=4 ad=1.49 as=1.49 pd=10.8 ps=10.8
xr1 inp gp1 vss sky130_fd_pr__res_high_po_0p69 l=62.49
xr2 inn gn1 vss sky130_fd_pr__res_high_po_0p69 l=62.49
xr3 inp gp0 vss sky130_fd_pr__res_high_po_0p69 l=62.49
xr4 inn gn0 vss sky130_fd_pr__res_high_po_0p69 l=62.49

* q1: in > +75 mV, q0: in > -75 mV
xc1 vdd vss vddl gp1 gn1 nb nl ck hold q1 cmp
xc0 vdd vss vddl gp0 gn0 nb nl ck hold q0 cmp
.ends quant
