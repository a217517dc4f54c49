* dacdec: complementary unit selects of one quantizer's two-unit DACs, with zero-code unit swapping
* In the window: +1 gives (sela, selb) = (1, 1), -1 gives (0, 0), 0 gives (1, 0) or (0, 1) by the swap
* flop, which toggles in each window whose code was zero. Outside: (1, 0). selan and selbn are the
* complements.
* Every select is the output of its own flop on ck, loaded one phase ahead from the window phase
* wn, so each window opens and closes on ck edges. At every edge one flop of a pair rises and the
* other falls, so the units switch where the pair crosses, the same for joining and leaving, and
* the width is two ck periods whatever the supply does to rise and fall delays.
.subckt dacdec vddl vss ck rstb wn q1 q0 sela selan selb selbn

* code decode (q1 = 1, q0 = 0 cannot occur from a thermometer pair; it decodes as zero)
xl1 q1 q0 vss vss vddl vddl zero sky130_fd_sc_hd__xor2_1
xl2 q1 q0 vss vss vddl vddl plus sky130_fd_sc_hd__and2_1
xl3 q1 q0 vss vss vddl vddl minus sky130_fd_sc_hd__nor2_1

* unit a leaves outp on -1 and on a swapped zero; unit b joins it on +1 and on a swapped zero
xl4 minus s zero vss vss vddl vddl ua sky130_fd_sc_hd__mux2_1
xl5 plus s zero vss vss vddl vddl ub sky130_fd_sc_hd__mux2_1

* swap flop, toggled as wn falls: the window's selects are loaded by then
xl6 wn vss vss vddl vddl wk sky130_fd_sc_hd__inv_1
xl7 s zero vss vss vddl vddl sn sky130_fd_sc_hd__xor2_1
xl8 wk sn rstb vss vss vddl vddl s sky130_fd_sc_hd__dfrtp_1

* select values for the next ck edge
xl9 wn ua vss vss vddl vddl da sky130_fd_sc_hd__nand2_1
xl10 wn ua vss vss vddl vddl dan sky130_fd_sc_hd__and2_1
xl11 wn ub vss vss vddl vddl db sky130_fd_sc_hd__and2_1
xl12 wn ub vss vss vddl vddl dbn sky130_fd_sc_hd__nand2_1

* select flops, equal loads (two unit drivers each)
xl13 ck da vss vss vddl vddl sela sky130_fd_sc_hd__dfxtp_1
xl14 ck dan vss vss vddl vddl selan sky130_fd_sc_hd__dfxtp_1
xl15 ck db vss vss vddl vddl selb sky130_fd_sc_hd__dfxtp_1
xl16 ck dbn vss vss vddl vddl selbn sky130_fd_sc_hd__dfxtp_1
.ends dacdec
