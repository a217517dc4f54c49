* summer: resistive V-I into regulated common-gate nodes, folded into load resistors
.subckt summer vdd vss pd ib x1p x1n x2p x2n zp zn sbp sbn stp stn

* Four regulated nodes, each held near 0.35 V by its common-gate nfet and a local amplifier.
* Weights are unit-resistor counts: sT from 3.33 kohm units (R_L 10k, x2 13.3k, x1 33.3k:
* 0.75 and 0.30), sB from the same units (R_L 10k, x2 13.3k: 0.75). Current into zp lowers sT,
* so zp is the node behind stn and the p-side inputs enter zn.

* node zn: x1p and x2p in, stp out (3.33 kohm units, 96 uA sink)
* x1p in: 10 units
xra10 x1p ra1_1 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xra11 ra1_1 ra1_2 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xra12 ra1_2 ra1_3 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xra13 ra1_3 ra1_4 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xra14 ra1_4 ra1_5 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xra15 ra1_5 ra1_6 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xra16 ra1_6 ra1_7 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xra17 ra1_7 ra1_8 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xra18 ra1_8 ra1_9 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xra19 ra1_9 zn vss sky130_fd_pr__res_high_po_0p69 l=5.952
* x2p in: 4 units
xra20 x2p ra2_1 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xra21 ra2_1 ra2_2 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xra22 ra2_2 ra2_3 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xra23 ra2_3 zn vss sky130_fd_pr__res_high_po_0p69 l=5.952
* load: 3 units from vdd, about 0.5 V below it at rest
xrla0 vdd rla_1 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrla1 rla_1 rla_2 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrla2 rla_2 stp vss sky130_fd_pr__res_high_po_0p69 l=5.952
* common gate: gm/ID 17 at 3.3 uA/um (gmid_nfet_tt.csv, L 0.15), 1/gm under 1/10 of the input resistors
xca stp ga zn vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
* node sink: rest current of the load, the inputs at 0.65 V and DAC Z; L 2 for matching, 0.2 V vdsat;
* 24 of the nb line diode's 2 um fingers against its five, so that the drawn ratio is a count
xna zn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=24 mult=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
* level shift up by one pfet Vsg, own n-well: 40 uA at 1 uA/um, 0.98 V at ss_cold (gmid_pfet_ss_cold.csv,
* L 0.15); twice the line's current doubles the follower's gm: with 20 uA the pole at fa, ea and the pair's
* gates (about 180 fF drawn) sat near 175 MHz at ss, 125 C, at the crossover, and the drawn sT settled slowly
xfa vss zn fa fa sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xia fa ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* loop break for the stability bench (0.9 kohm)
xga fa ea vss sky130_fd_pr__res_high_po_0p69 l=1
* amplifier: nfet pair at 30 uA a side, 0.75 uA/um and gm/ID 19 (gmid_nfet_tt.csv, L 0.5), weak inversion
* keeps the tail saturated at ff_hot; pfet mirror load; output g drives the gate
xaa ga ea ta vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xba ha fr ta vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xua ta nt vss vss sky130_fd_pr__nfet_01v8 w=360 l=2 ad=104.4 as=104.4 pd=720.6 ps=720.6
* short mirror at 12 uA (3 uA/um): its pole 0.8 to 1.2 GHz on the schematic, above the 140 to 380 MHz
* crossover; h is drawn in one channel with no spine (20 fF). Its gds (gm/gds 7.3 at L 0.15,
* gmid_pfet_tt.csv) sets the gain, so two l 1 pfets from the ib line bleed 18 of the pair's 30 uA into h and
* g: the gain is gm of the 30 uA pair over gds of a 12 uA mirror (loop gain 13 to 21, 9 to 12 with all of
* the pair's current in the mirror), and h sits 42 mV higher at ss, -40 C, 1.62 V, R low
xpa ha ha vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqa ga ha vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xja ha ib vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xma ga ib vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsa ga pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* compensation at g: 224 fF, sized on the extracted core, where g's wiring adds 80 to 140 fF (the drawn
* mirror and tail nodes carry 20 and 60 fF): with 128 fF the faster loop left the drawn sT 2 % short
* 6 ns after the Z step at ss, -40 C (a slow tail from couplings the schematic lacks)
xka ga vss sky130_fd_pr__cap_mim_m3_1 w=8 l=14

* node zp: x1n and x2n in, stn out; as zn
xrb10 x1n rb1_1 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrb11 rb1_1 rb1_2 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrb12 rb1_2 rb1_3 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrb13 rb1_3 rb1_4 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrb14 rb1_4 rb1_5 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrb15 rb1_5 rb1_6 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrb16 rb1_6 rb1_7 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrb17 rb1_7 rb1_8 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrb18 rb1_8 rb1_9 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrb19 rb1_9 zp vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrb20 x2n rb2_1 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrb21 rb2_1 rb2_2 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrb22 rb2_2 rb2_3 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrb23 rb2_3 zp vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrlb0 vdd rlb_1 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrlb1 rlb_1 rlb_2 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrlb2 rlb_2 stn vss sky130_fd_pr__res_high_po_0p69 l=5.952
xcb stn gb zp vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xnb zp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=24 mult=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb vss zp fb fb sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xib fb ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xgb fb eb vss sky130_fd_pr__res_high_po_0p69 l=1
xab gb eb tb vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbb hb fr tb vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xub tb nt vss vss sky130_fd_pr__nfet_01v8 w=360 l=2 ad=104.4 as=104.4 pd=720.6 ps=720.6
xpb hb hb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqb gb hb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjb hb ib vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmb gb ib vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsb gb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkb gb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=14

* node sa: x2p in, sbp out; as zn without the x1 input (3.33 kohm units, 72 uA sink: 18 of the
* diode's fingers). With 10 kohm units the drawn sB settled with a 4 ns time constant and B
* sampled it late.
xrc20 x2p rc2_1 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrc21 rc2_1 rc2_2 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrc22 rc2_2 rc2_3 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrc23 rc2_3 sa vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrlc0 vdd rlc_1 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrlc1 rlc_1 rlc_2 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrlc2 rlc_2 sbp vss sky130_fd_pr__res_high_po_0p69 l=5.952
xcc sbp gc sa vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xnc sa nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=18 mult=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfc vss sa fc fc sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xic fc ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xgc fc ec vss sky130_fd_pr__res_high_po_0p69 l=1
xac gc ec tc vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbc hc fr tc vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xuc tc nt vss vss sky130_fd_pr__nfet_01v8 w=360 l=2 ad=104.4 as=104.4 pd=720.6 ps=720.6
xpc hc hc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqc gc hc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjc hc ib vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmc gc ib vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsc gc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkc gc vss sky130_fd_pr__cap_mim_m3_1 w=8 l=14

* node sb: x2n in, sbn out; as sa
xrd20 x2n rd2_1 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrd21 rd2_1 rd2_2 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrd22 rd2_2 rd2_3 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrd23 rd2_3 sb vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrld0 vdd rld_1 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrld1 rld_1 rld_2 vss sky130_fd_pr__res_high_po_0p69 l=5.952
xrld2 rld_2 sbn vss sky130_fd_pr__res_high_po_0p69 l=5.952
xcd sbn gd sb vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xnd sb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=18 mult=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfd vss sb fd fd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xid fd ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xgd fd ed vss sky130_fd_pr__res_high_po_0p69 l=1
xad gd ed td vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbd hd fr td vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xud td nt vss vss sky130_fd_pr__nfet_01v8 w=360 l=2 ad=104.4 as=104.4 pd=720.6 ps=720.6
xpd hd hd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqd gd hd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjd hd ib vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmd gd ib vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsd gd pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkd gd vss sky130_fd_pr__cap_mim_m3_1 w=8 l=14

* bias: line diode, nfet line (20 uA each), 0.35 V reference as 10 uA into 35 kohm, and its
* follower, shared by the four amplifiers. The nfet line's diode is five 2 um fingers, the node
* sinks' finger (narrow fingers are weaker per um at L 2).
xd0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 vr ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* amplifier tails' line: 20 uA into a wide diode, weak inversion, so that the tails (three times the
* diode, 60 uA) stay saturated with 0.15 V across them at ff, 125 C (w 40 left them 21 mV there, w 80 46 mV)
xd4 nt ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd5 nt nt vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6
xrr0 vr rr_1 vss sky130_fd_pr__res_high_po_0p69 l=9.49
xrr1 rr_1 rr_2 vss sky130_fd_pr__res_high_po_0p69 l=9.49
xrr2 rr_2 rr_3 vss sky130_fd_pr__res_high_po_0p69 l=9.49
xrr3 rr_3 rr_4 vss sky130_fd_pr__res_high_po_0p69 l=9.49
xrr4 rr_4 rr_5 vss sky130_fd_pr__res_high_po_0p69 l=9.49
xrr5 rr_5 rr_6 vss sky130_fd_pr__res_high_po_0p69 l=9.49
xrr6 rr_6 vss vss sky130_fd_pr__res_high_po_0p69 l=9.49
xfr vss vr fr fr sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xir fr ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* power-down
xl1 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* L 0.3: it stands off vdd in power-down
xl2 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs1 ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2 nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3 nt pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends summer
