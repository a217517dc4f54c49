* clkgen: gated 160 MHz clock, vddl header, four 6.25 ns phases, window phases, output launch
* A 2-flop Johnson counter on clk gives the phase; every output comes from its own flop on the same
* clk edge, so ckb, hb, ckt, ht and dclk all switch one clk-to-Q after a clk rising edge. The RZ
* windows are cut in dacdec by select flops on ck, one phase after jb and jt.
.subckt clkgen vdd vss pd clk vddl ck rstb ckb hb ckt ht jb jt dclk seqclk qb1 qb0 qt1 qt0 dout_b1
+ dout_b0 dout_t1 dout_t0

* always-on gates on vdd: pd inversion and the clock gate at the pin
xl1 pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_2
xl2 clk pdb vss vss vdd vdd ckn sky130_fd_sc_hd__nand2_1
xl3 pd vss vss vdd vdd pdh sky130_fd_sc_hd__buf_2

* vddl header: 600 um of pfet at L 0.3, 26 mV drop at 2 mA at ss_cold
* L 0.3 keeps its power-down leakage near 5 nA at ff, 125 C; at L 0.15 it would be about 100 uA.
xs1 vddl pdh vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 m=30 ad=5.8 as=5.8 pd=40.58 ps=40.58
* vddl held at vss in power-down: left to float, the header's leakage lifted it to 1.25 V at tt, 125 C,
* and the DAC units' drivers waking from there pulled the gate line vgi down by 0.1 V (design notes).
* L 0.5 for its leakage while awake; it sinks only the header's off current.
xs2 vddl pdh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vddl decoupling: 20 pF of nfet gate capacitance, named as logic like the kit's decap cells
xl4 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 m=48 ad=2.9 as=2.9 pd=20.58 ps=20.58

* clock into the vddl domain
xl5 ckn vss vss vddl vddl ck sky130_fd_sc_hd__clkinv_4

* counter reset: rstb rises at the second ck fall (ckn rise) after pd, so the count starts from 00
* half a period before its first edge. The flops sit on vdd and are clocked from the vdd side, so
* that they are held in reset in power-down without a floating input. At the first fall vddl, rising
* from vss behind the header, was still under 0.6 V at ss, -40 C, and the count came up a phase off.
xl38 ckn vdd pdb vss vss vdd vdd rs1 sky130_fd_sc_hd__dfrtp_1
xl39 ckn rs1 pdb vss vss vdd vdd rstb sky130_fd_sc_hd__dfrtp_1

* Johnson counter: (j0, j1) = 10, 11, 01, 00 in phases 0 to 3
xl6 ck j1n rstb vss vss vddl vddl j0 j0n sky130_fd_sc_hd__dfrbp_1
xl7 ck j0 rstb vss vss vddl vddl j1 j1n sky130_fd_sc_hd__dfrbp_1

* next-phase decode for the hold pulses
xl8 j0 j1 vss vss vddl vddl hbd sky130_fd_sc_hd__nor2_1
xl9 j0n j1 vss vss vddl vddl htd sky130_fd_sc_hd__nor2_1

* one retiming flop per output, D is the output's value in the next phase
xl10 ck j1n vss vss vddl vddl ckbq sky130_fd_sc_hd__dfxtp_1
xl11 ck hbd vss vss vddl vddl hbq sky130_fd_sc_hd__dfxtp_1
xl12 ck j0 vss vss vddl vddl cktq sky130_fd_sc_hd__dfxtp_1
xl13 ck htd vss vss vddl vddl htq sky130_fd_sc_hd__dfxtp_1
xl14 ck j0 vss vss vddl vddl dclkq sky130_fd_sc_hd__dfxtp_1

* window phases into dacdec: high in the phase before each window and its first half
xl15 j0 vss vss vddl vddl jb sky130_fd_sc_hd__buf_2
xl16 j1 vss vss vddl vddl jt sky130_fd_sc_hd__buf_2

* comparator and hold-latch clocks into core
xl17 ckbq vss vss vddl vddl ckb sky130_fd_sc_hd__buf_4
xl18 cktq vss vss vddl vddl ckt sky130_fd_sc_hd__buf_4
xl19 hbq vss vss vddl vddl hb sky130_fd_sc_hd__buf_2
xl20 htq vss vss vddl vddl ht sky130_fd_sc_hd__buf_2

* output launch at dclk's fall (18.75 ns): the held codes are stable from 12.5 ns on
xl21 dclkq vss vss vddl vddl dclki sky130_fd_sc_hd__buf_2
xl22 dclki vss vss vddl vddl lck sky130_fd_sc_hd__inv_2
xl23 lck qb1 vss vss vddl vddl ob1 sky130_fd_sc_hd__dfxtp_1
xl24 lck qb0 vss vss vddl vddl ob0 sky130_fd_sc_hd__dfxtp_1
xl25 lck qt1 vss vss vddl vddl ot1 sky130_fd_sc_hd__dfxtp_1
xl26 lck qt0 vss vss vddl vddl ot0 sky130_fd_sc_hd__dfxtp_1

* isolation on vdd: pins held low in power-down, buf_8 for 1 pF
xl27 ob1 pdb vss vss vdd vdd ib1 sky130_fd_sc_hd__and2_1
xl28 ob0 pdb vss vss vdd vdd ib0 sky130_fd_sc_hd__and2_1
xl29 ot1 pdb vss vss vdd vdd it1 sky130_fd_sc_hd__and2_1
xl30 ot0 pdb vss vss vdd vdd it0 sky130_fd_sc_hd__and2_1
xl31 dclki pdb vss vss vdd vdd idclk sky130_fd_sc_hd__and2_1
xl32 ib1 vss vss vdd vdd dout_b1 sky130_fd_sc_hd__buf_8
xl33 ib0 vss vss vdd vdd dout_b0 sky130_fd_sc_hd__buf_8
xl34 it1 vss vss vdd vdd dout_t1 sky130_fd_sc_hd__buf_8
xl35 it0 vss vss vdd vdd dout_t0 sky130_fd_sc_hd__buf_8
xl36 idclk vss vss vdd vdd dclk sky130_fd_sc_hd__buf_8
xl37 dclki pdb vss vss vdd vdd seqclk sky130_fd_sc_hd__and2_1
.ends clkgen
