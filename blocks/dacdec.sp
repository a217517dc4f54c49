* dacdec: unit selects of one quantizer's two-unit DACs, with zero-code unit swapping
* In the window: +1 gives (sela, selb) = (1, 1), -1 gives (0, 0), 0 gives (1, 0) or (0, 1) by the swap
* flop, which toggles at the end of each window whose code was zero. Outside: (1, 0).
.subckt dacdec vddl vss q1 q0 win sela selb

* code decode (q1 = 1, q0 = 0 cannot occur from a thermometer pair; it decodes as zero)
xl1 q1 q0 vss vss vddl vddl zero sky130_fd_sc_hd__xor2_1
xl2 q1 q0 vss vss vddl vddl plus sky130_fd_sc_hd__and2_1
xl3 q1 q0 vss vss vddl vddl minus sky130_fd_sc_hd__nor2_1

* unit a leaves outp on -1 and on a swapped zero; unit b joins it on +1 and on a swapped zero
xl4 minus s zero vss vss vddl vddl ua sky130_fd_sc_hd__mux2_1
xl5 plus s zero vss vss vddl vddl ub sky130_fd_sc_hd__mux2_1

* swap flop, clocked as the window closes
xl6 win vss vss vddl vddl wk sky130_fd_sc_hd__inv_1
xl7 s zero vss vss vddl vddl sn sky130_fd_sc_hd__xor2_1
xl8 wk sn vss vss vddl vddl s sky130_fd_sc_hd__dfxtp_1

* output gates, own devices (standard-Vt pfets: the kit cells' hvt pfets make the pulse width move
* several times more with vdd at ss_cold), load 30 fF: two unit inputs and wire
* Both paths start with the same NAND on win; selb adds an inverter whose rise and fall delays are
* equal, so the two units' pulses are equally wide (1 ps at tt) though selb lags by 40 ps.
* sela = NAND(win, ua)
xl9 sela win na vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl10 na ua vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl11 sela win vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl12 sela ua vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* selb = INV(NAND(win, ub))
xl13 xb win nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl14 nb ub vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl15 xb win vddl vddl sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xl16 xb ub vddl vddl sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xl17 selb xb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xl18 selb xb vddl vddl sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
.ends dacdec
