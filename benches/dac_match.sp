* dac_match: int1's channel DAC difference under mismatch, at the operating point
* The dac bench's circuit: lines from the bias block, vddl from clkgen's header (clock held low).
vdd vdd 0 {vdd}
vpdl pdls 0 0
rpdl pdls pdl 1k
vpd pds 0 0
rpd pds pd 50
vvref vrs 0 1.0
rvref vrs vref 1k
cvref vref 0 10p
vclk clk 0 0

xb vdd 0 pdl vref ok ready l1 l2 l3 l4 l5 ib ipb bias
xd1 l1 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd2 l2 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd3 l3 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd4 l4 l4 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd5 l5 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmip ipb ip 0
xc vdd 0 pdl clk vddl ck rstb ckb hb ckt ht jb jt dclk seqclk 0 0 0 0 o1 o2 o3 o4 clkgen

x1 vdd 0 pd ib ip vgi vgz ok dacbias
* dacbias at its settled operating point: its flag held by a pull-up on the comparator node, where
* it sits once settled (the DC solution also has a balanced state, with the wake-up buffer half on,
* that no transient reaches)
rhold x1.s vdd 100k

* every unit of the macro on its line, outputs into virtual grounds at 0.35 V; int1's four units
* and one of each other kind to their own meters
vvg vg 0 0.35
vmb1a mb1a 0 0.35
vmb1b mb1b 0 0.35
vmt1a mt1a 0 0.35
vmt1b mt1b 0 0.35
vmb2 mb2 0 0.35
vmt2 mt2 0 0.35
vmz mz 0 0.35
xub1a vdd 0 vddl vgi vddl 0 mb1a vg dac_cell w=29.58
xub1b vdd 0 vddl vgi vddl 0 mb1b vg dac_cell w=29.58
xut1a vdd 0 vddl vgi vddl 0 mt1a vg dac_cell w=29.80
xut1b vdd 0 vddl vgi vddl 0 mt1b vg dac_cell w=29.80
xub2a vdd 0 vddl vgi vddl 0 mb2 vg dac_cell w=29.94
xub2b vdd 0 vddl vgi vddl 0 vg vg dac_cell w=29.94
xut2a vdd 0 vddl vgi vddl 0 mt2 vg dac_cell w=22.47
xut2b vdd 0 vddl vgi vddl 0 vg vg dac_cell w=22.47
xza vdd 0 vddl vgz vddl 0 mz vg dac_cell w=16.2 l=0.5 ft=6 fm=12
xzb vdd 0 vddl vgz vddl 0 vg vg dac_cell w=16.2 l=0.5 ft=6 fm=12

.control
set num_threads=1
op
* T's two units against B's two, less the design ratio 1.00729 (29.80 against 29.58 um); signed,
* so that its spread over mismatch samples is its sigma
let bt = ((i(vmt1a) + i(vmt1b))/(i(vmb1a) + i(vmb1b))/1.00729 - 1)*100
let ab = (i(vmb1b)/i(vmb1a) - 1)*100
echo "int1_bt_diff_pct = $&bt"
echo "int1_b_units_diff_pct = $&ab"
.endc
.end
