* core: summer, quantizers B and T with hold latches, DAC Z
.subckt core vdd vss vddl pd ib_sum ib_qb ib_qt vgz x1p x1n x2p x2n ckb hb ckt ht qb1 qb0 qt1 qt0

xsum vdd vss pd ib_sum x1p x1n x2p x2n zp zn sbp sbn stp stn summer
xqb vdd vss vddl ib_qb sbp sbn ckb hb qb1 qb0 qb1n qb0n quant
* T's complements drive nothing; its buffers keep the two quantizers alike
xqt vdd vss vddl ib_qt stp stn ckt ht qt1 qt0 qt1n qt0n quant

* DAC Z: unit a follows qb0, unit b qb1; code +1 puts both on zp and lowers sT by 0.598 V.
* 15 uA a unit from vgz: six 2.7 um and twelve 3.6 um fingers against the 20 uA line diode's eight
* and sixteen in dacbias, so 3/4 of the line by count; 2 x 15 uA x 10 kohm = 0.3 V.
* The complementary selects come from B's hold latches, so sel and seln cross together.
xza vdd vss vddl vgz qb0 qb0n zp zn dac_cell w=16.2 l=0.5 ft=6 fm=12
xzb vdd vss vddl vgz qb1 qb1n zp zn dac_cell w=16.2 l=0.5 ft=6 fm=12
.ends core
