* goava: the macro's top level
.subckt goava vdd vss inp inn vref clk pd rc_trim4 rc_trim3 rc_trim2 rc_trim1 rc_trim0
+ dout_b1 dout_b0 dout_t1 dout_t0 dclk valid tm rcmon

* bias, clocks, header
xbias vdd vss pd vref dok ready ib_op1 ib_op2 ib_sum ib_qb ib_qt ib_dac ip_dac bias
xclk vdd vss pd clk vddl ck rstb ckb hb ckt ht jb jt dclk seqclk qb1 qb0 qt1 qt0
+ dout_b1 dout_b0 dout_t1 dout_t0 clkgen
xseq vdd vss seqclk pd ready int_rst valid wake_seq

* integrators; int2 feeds int1's resonator inputs crossed, and the input also feeds int2
xint1 vdd vss pd ib_op1 int_rst inp inn x2n x2p vg1p vg1n x1p x1n rc_trim4 rc_trim3 rc_trim2 rc_trim1
+ rc_trim0 int1
xint2 vdd vss pd ib_op2 int_rst x1p x1n inp inn vg2p vg2n x2p x2n rc_trim4 rc_trim3 rc_trim2 rc_trim1
+ rc_trim0 int2

* summer, quantizers, DAC Z
xcore vdd vss vddl pd ib_sum ib_qb ib_qt vgz x1p x1n x2p x2n ckb hb ckt ht qb1 qb0 qt1 qt0 core

* integrator DACs: code +1 steers both units into vgn, which lowers the state
xdacb vdd vss pd ib_dac ip_dac vgi vgz dok dacbias
xdecb vddl vss ck rstb jb qb1 qb0 selab selanb selbb selbnb dacdec
xdect vddl vss ck rstb jt qt1 qt0 selat selant selbt selbnt dacdec
xub1a vdd vss vddl vgi selab selanb vg1n vg1p dac_cell w=29.58
xub1b vdd vss vddl vgi selbb selbnb vg1n vg1p dac_cell w=29.58
xut1a vdd vss vddl vgi selat selant vg1n vg1p dac_cell w=29.80
xut1b vdd vss vddl vgi selbt selbnt vg1n vg1p dac_cell w=29.80
xub2a vdd vss vddl vgi selab selanb vg2n vg2p dac_cell w=29.94
xub2b vdd vss vddl vgi selbb selbnb vg2n vg2p dac_cell w=29.94
xut2a vdd vss vddl vgi selat selant vg2n vg2p dac_cell w=22.47
xut2b vdd vss vddl vgi selbt selbnt vg2n vg2p dac_cell w=22.47
* wire estimates on the units' port nets: each select runs to two units, each output to four
cws1 selab vss 10f
cws2 selanb vss 10f
cws3 selbb vss 10f
cws4 selbnb vss 10f
cws5 selat vss 10f
cws6 selant vss 10f
cws7 selbt vss 10f
cws8 selbnt vss 10f
cwo1 vg1p vss 20f
cwo2 vg1n vss 20f
cwo3 vg2p vss 20f
cwo4 vg2n vss 20f

* rc_trim readout in test mode
xrc vdd vss tm rc_trim4 rc_trim3 rc_trim2 rc_trim1 rc_trim0 rcmon rcmon
.ends goava
