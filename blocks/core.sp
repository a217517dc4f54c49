* core: summer, quantizers B and T with hold latches, DAC Z
.subckt core vdd vss vddl pd ib_sum ib_qb ib_qt vgz x1p x1n x2p x2n ckb hb ckt ht qb1 qb0 qt1 qt0

xsum vdd vss pd ib_sum x1p x1n x2p x2n zp zn sbp sbn stp stn summer
xqb vdd vss vddl ib_qb sbp sbn ckb hb qb1 qb0 quant
xqt vdd vss vddl ib_qt stp stn ckt ht qt1 qt0 quant

* DAC Z: unit a follows qb0, unit b qb1; code +1 puts both on zp and lowers sT by 0.598 V.
* 15 uA a unit from vgz (the 20 uA line diode scaled, same stack): 2 x 15 uA x 10 kohm = 0.3 V
xza vdd vss vddl vgz qb0 qb0n zp zn dac_cell w=16.36 l=0.5
xzb vdd vss vddl vgz qb1 qb1n zp zn dac_cell w=16.36 l=0.5
* complements for the units' other switch, sized as the cell's drivers
xl1 qb0n qb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl2 qb0n qb0 vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xl3 qb1n qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl4 qb1n qb1 vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends core
