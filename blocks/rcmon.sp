* rcmon: rc_trim readout, a replica of the integrators' R*C timed against clk by the system
* While tm is high, rcmon is high for each charge of the replica capacitor from 0 to 0.7 of the
* supply through the replica resistor: 1.204 R*C (ln(1/0.3)), 1.85 us at code 16 (tt, 27 C), 296 clk
* periods, so one count is 0.34% against a 2.2% rc_trim step. Between charges the capacitor
* is discharged for about 70 ns, with rcmon low. With tm low every path from vdd is open.
* R is twelve of int1's input resistor units, C five copies of int1's plates, fixed part and binary
* array, the array switched by nfets on the ground side.
.subckt rcmon vdd vss tm t4 t3 t2 t1 t0 rcmon

xl1 tm vss vss vdd vdd tmb sky130_fd_sc_hd__inv_2

* supply switch, shared by the divider and the charging resistor (its drop cancels in the ratio)
xs1 d tmb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* threshold: 0.7 of d from ten resistor units, 3 above and 7 below
xr1 d v1 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr2 v1 v2 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr3 v2 vth vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr4 vth v4 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr5 v4 v5 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr6 v5 v6 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr7 v6 v7 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr8 v7 v8 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr9 v8 v9 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr10 v9 vss vss sky130_fd_pr__res_high_po_0p69 l=82.62

* replica resistor: twelve units, 474 kohm at nominal
xr11 d r1 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr12 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr13 r2 r3 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr14 r3 r4 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr15 r4 r5 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr16 r5 r6 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr17 r6 r7 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr18 r7 r8 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr19 r8 r9 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr20 r9 r10 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr21 r10 r11 vss sky130_fd_pr__res_high_po_0p69 l=82.62
xr22 r11 vc vss sky130_fd_pr__res_high_po_0p69 l=82.62

* replica capacitor: five copies of int1's plates, 3.18 pF at code 16, so that it follows C1 and C2 at
* every cap corner (the MIM edge moves the small unit plates more than the fixed ones)
xc1 vc vss sky130_fd_pr__cap_mim_m3_1 w=6.795 l=29.455 m=5
xc2 vc c0 sky130_fd_pr__cap_mim_m3_1 w=1.135 l=5.32 m=5
xc3 vc c1 sky130_fd_pr__cap_mim_m3_1 w=1.135 l=5.32 m=10
xc4 vc c2 sky130_fd_pr__cap_mim_m3_1 w=1.135 l=5.32 m=20
xc5 vc c3 sky130_fd_pr__cap_mim_m3_1 w=1.135 l=5.32 m=40
xc6 vc c4 sky130_fd_pr__cap_mim_m3_1 w=1.135 l=5.32 m=80
xs2 c0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 c1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 c2 t2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs5 c3 t3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs6 c4 t4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* discharge
xs7 vc rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator: nfet pair at 1.1 to 1.4 V, 10 uA tail from d through 100 kohm; wide loads, so that
* the pair keeps its drain above its tail at ss_cold (a starved load made it trip 3% early)
xr23 d nb vss sky130_fd_pr__res_high_po_0p69 l=212
xm1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 tl nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 ca vth tl vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 cb vc tl vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 ca ca d vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm6 cb ca d vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cb falls once vc passes vth; up = not cb in test mode, low otherwise (cb is pulled down then, as
* a pull-up would feed d through the load)
xs8 cb tmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 cb tmb vss vss vdd vdd up sky130_fd_sc_hd__nor2_1

* latch: q falls when vc passes vth and rises about 70 ns after the discharge starts, or with tm low.
* The discharge follows qb, so the latch has settled before the comparator lets go (driven from q,
* the discharge ended the comparator's pulse before the latch did, which left it metastable at ff).
xl3 up qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
xl4 ds q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1
xl5 qb tmb vss vss vdd vdd en sky130_fd_sc_hd__or2_1
xl6 en vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
* discharge timer: rst through 100 kohm into 1 pF
xr24 rst rd vss sky130_fd_pr__res_high_po_0p35 l=108
xc7 rd vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xl7 rd vss vss vdd vdd rdb sky130_fd_sc_hd__inv_1
xl8 rdb tm vss vss vdd vdd ds sky130_fd_sc_hd__nand2_1

* output: high only in test mode
xl9 q tm vss vss vdd vdd rq sky130_fd_sc_hd__and2_1
xl10 rq vss vss vdd vdd rcmon sky130_fd_sc_hd__buf_2
.ends rcmon
