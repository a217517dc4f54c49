* comparator: nfet preamplifier, tipping track-and-latch, clocked hold latch
.subckt cmp vdd vss vddl inp inn nb nl ck hold q qn

* preamplifier from vdd, 2 x 20 uA: gm/ID 14 at 3.3 uA/um (gmid_nfet_tt.csv, L 0.3),
* 1.8 um2 a side for 2.5 mV sigma; gain about 5 into 20 kohm
xm1 da inp pt vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 db inn pt vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* tail in weak inversion: about 0.2 V across it at ss_cold; ten of the nb line diode's 8 um
* fingers (quant), twice its five
xm3 pt nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1 vdd da vss sky130_fd_pr__res_high_po_0p69 l=41.29
xr2 vdd db vss sky130_fd_pr__res_high_po_0p69 l=41.29

* track-and-latch from vddl; while ck is low xs2, xs3 hold both nodes near the top,
* tipped by the input pair; in > 0 pulls lb down
xm4 a4 da lt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 a5 db lt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* isolation while latched: otherwise the node that falls below lt pulls the other one
* down through both input devices
xs4 la ck a4 vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5 lb ck a5 vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch tail on its own line nl: it enters triode while latched, and its gate charge would
* otherwise pull the threshold sinks' line down every period
xm6 lt nl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xl15 la lb ln vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl16 lb la ln vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 ln ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl17 la lb vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl18 lb la vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 la ck vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 lb ck vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decision sensing: a node that falls is a decision, the track level reads as none;
* pfets at 1.68 drive the set pair's gate (w 3) in 0.2 ns at ss_cold
xl1 sa la vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl2 sa la vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xl3 sb lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl4 sb lb vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* hold latch: set or reset only while hold is high and a decision has been made.
* Set pairs at w 3: two in series still sink about three times what a storage pfet sources.
xl5 hb hold hn1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl6 hn1 sb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl7 hq hold hn2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl8 hn2 sa vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* storage pair; its pfets alone lift the node that was not pulled down, which drives qn or q.
* At 0.42/0.3 that node rose 2 ns after the other fell (ss_cold, extracted), at 0.84/0.15 0.5 ns.
xl9 hq hb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl10 hq hb vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xl11 hb hq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl12 hb hq vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* output buffers, one on each latch node so that both nodes carry the same load:
* q = in > 0 and its complement qn, each into about 60 fF of wire and DAC driver
xl13 q hb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl14 q hb vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl19 qn hq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl20 qn hq vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cmp
