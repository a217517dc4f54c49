* bias: vref/R_ref reference, six 20 uA sink lines, one 20 uA sourced line, bias-ready flag
* ready also waits for dok, the DAC gate line's settled flag.
* Every pfet_01v8 that holds a drain voltage in power-down is L >= 0.3: at L 0.15 it leaks about
* 180 nA/um at ff, 125 C, and L 0.3 about 0.01 nA/um. Logic gates are kit cells (hvt pfets).
.subckt bias vdd vss pd vref dok ready ib_op1 ib_op2 ib_sum ib_qb ib_qt ib_dac ip_dac

* pd inverter
xl1 pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1

* beta-multiplier core, 3.5 uA at tt (2.6 ss_cold, 4.8 ff_hot)
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 vp vn ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* R_s sets the core current
xr1 ns vss vss sky130_fd_pr__res_high_po_0p35 l=24
* long pfets: high Vth keeps vp low, the kick pull-up and timer copy it
xm3 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up: st high while vn is low pulls vp down
* weak pull-up, 0.3 to 0.8 uA, off in power-down
xm5 st pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1 st vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 vp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xs3 vp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 vn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5 st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6 vgp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7 vpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs8 vgn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs9 vcn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs10 yr pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs11 kn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pfet cascode gate vpc
* A pass-type stack at 5 uA core current with its cascode gate about 0.12 V below the main gate
* (R_c; at 0.17 V the pass cascode kept 14 mV of margin at ff, 125 C, 1.62 V):
* the pass pfets then keep 0.19 to 0.45 V across them from ss_cold to ff_hot.
xm6 vpc vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr2 vdd sb vss sky130_fd_pr__res_high_po_1p41 l=85.2
xm7 pb gb sb vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm8 gb vpc pb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr3 gb vpc vss sky130_fd_pr__res_high_po_0p35 l=23

* reference OTA, nfet inputs at 1.0 V
* sense resistor: also the loop-break point of the stability bench
xr4 vr fb vss sky130_fd_pr__res_high_po_0p35 l=5
* pair: W/L 1 at 1.5 uA, gm/ID 18 at its ss_cold, 1.62 V operating point: the same 16 um2 as the
* former w 16, L 1 pair, so the same threshold mismatch. Its higher V_GS puts the tail at 0.24 V (was 0.32 V), so xm10
* keeps 0.17 V under vgp (0.42 V at 1.62 V) and a gm/gds of 62 (31 at 0.10 V): vr moved 0.33 mV for
* 40 mV of vdd there, every line 0.72 %/V; now 0.17 mV and 0.32 %/V (DC, ss_cold)
xm9 o1 fb ts vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 vgp vref ts vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11 ts vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load: L 1 for gain, gm/gds 170 (gmid_pfet_ss_cold.csv)
xm12 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm13 vgp o1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dominant pole at vgp, to vdd so the pass gates follow supply ripple: PM 60 deg or more
xc1 vgp vdd sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* start-up kick: pulls vgp down while vr is below an nfet threshold
* The OTA alone would slew vgp at 1 V/us from vdd; the kick sinks about 20 uA until vr passes
* 0.5 to 0.7 V and then lets go, so the loop settles from close by.
xm14 kn vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs12 kn vr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs13 vgp kn kl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs14 kl vn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pass stack into R_ref, I_ref = vref/R_ref = 20 uA
* R_S drops 0.1 V: it lowers the pass stage's gain and the copies match through resistors
xr5 vdd sa vss sky130_fd_pr__res_high_po_1p41 l=20.4
* 0.25 uA/um, gm/ID 20 at L 0.3 (gmid_pfet_ss_cold.csv): V_SG 1.10 V, vgp 0.42 V at ss_cold
xm15 pa vgp sa vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm16 vrx vpc pa vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* R_x 2% above vr for the lower check, R_ref in two parts for the upper check
xr6 vrx vr vss sky130_fd_pr__res_high_po_1p41 l=3.1
xr7 vr vtap vss sky130_fd_pr__res_high_po_1p41 l=3.1
xr8 vtap vss vss sky130_fd_pr__res_high_po_0p69 l=102.9

* copy into the nfet mirror
xr9 vdd sc vss sky130_fd_pr__res_high_po_1p41 l=20.4
xm17 pc vgp sc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm18 q1 vpc pc vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* R_m lifts the copy's drain to about vr (0.35 V at 20 uA) so both cascodes see the same drain
xr10 q1 vgn vss sky130_fd_pr__res_high_po_0p69 l=35.9

* sourced line for the DAC's nfet reference, a third copy of the pass stack; its drain sits near
* 0.9 V in dacbias, close to the other copies' drains
xr16 vdd sd vss sky130_fd_pr__res_high_po_1p41 l=20.4
xm44 pi vgp sd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm45 ip_dac vpc pi vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nfet cascode gate vcn: core current through a cascode-type diode and R_nb
* sinks keep 0.13 to 0.24 V from ss_cold to ff_hot, vdsat 0.07 to 0.12 V
xm19 vcn vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm20 vcn vcn nbc vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=2 ad=0.73 as=0.73 pd=5.58 ps=5.58
xr11 nbc vss vss sky130_fd_pr__res_high_po_0p35 l=30

* nfet mirror input, wide-swing cascode
xm21 nd vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm22 vgn vcn nd vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=6 ad=0.73 as=0.73 pd=5.58 ps=5.58

* output lines, six units each
* sink 0.83 uA/um, gm/ID 18.7 at L 1; cascode 1.33 uA/um, gm/ID 20 at L 0.5 (gmid_nfet_ss_cold.csv)
xm23 n1 vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm24 ib_op1 vcn n1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=6 ad=0.73 as=0.73 pd=5.58 ps=5.58
xm25 n2 vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm26 ib_op2 vcn n2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=6 ad=0.73 as=0.73 pd=5.58 ps=5.58
xm27 n3 vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm28 ib_sum vcn n3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=6 ad=0.73 as=0.73 pd=5.58 ps=5.58
xm29 n4 vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm30 ib_qb vcn n4 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=6 ad=0.73 as=0.73 pd=5.58 ps=5.58
xm31 n5 vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm32 ib_qt vcn n5 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=6 ad=0.73 as=0.73 pd=5.58 ps=5.58
xm33 n6 vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm34 ib_dac vcn n6 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=6 ad=0.73 as=0.73 pd=5.58 ps=5.58

* replica line, two units, through a pfet mirror into R_chk
xm35 n7 vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm36 vpr vcn n7 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=2 ad=0.73 as=0.73 pd=5.58 ps=5.58
* wide-swing pfet diode: R_q puts the cascode gate about 0.13 V below the main gate, so that both
* halves of the check mirror keep 50 mV of margin at ff, 125 C, 1.62 V
* Its drop from vdd (about 1.3 V at ss_cold) is larger than a consumer's, so the replica
* starves first on a slow supply ramp.
xr12 vdd sr vss sky130_fd_pr__res_high_po_1p41 l=31.2
xm37 pr yr sr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm38 yr vpr pr vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr13 yr vpr vss sky130_fd_pr__res_high_po_0p35 l=19
xr14 vdd sk vss sky130_fd_pr__res_high_po_1p41 l=31.2
xm39 pk yr sk vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm40 vchk vpr pk vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vchk/vref at final: 1.07 ss_cold to 1.18 ff_hot, so the check trips at 0.85 to 0.93 of final
xr15 vchk vss vss sky130_fd_pr__res_high_po_0p69 l=350

* current check: vchk above vref; comparator devices swing rail to rail
xl2 c1 vchk cs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 c2 vref cs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm41 cs vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 c1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs15 c2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl6 c2 vss vss vdd vdd okb sky130_fd_sc_hd__inv_1

* lower check: vr above 0.98 vref
xl7 e1 vrx ce vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl8 e2 vref ce vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm42 ce vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl9 e1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl10 e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs16 e2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl11 e2 vss vss vdd vdd lob sky130_fd_sc_hd__inv_1

* upper check: vr below 1.02 vref
* Below about 1.4 V on a slow ramp the OTA has no headroom and vr runs up to 10% high.
xl12 d2 vtap cu vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl13 d1 vref cu vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm43 cu vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl14 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl15 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs17 d2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl16 d2 vss vss vdd vdd hib sky130_fd_sc_hd__inv_1

* supply check: vs = 0.69 vdd above vref, so ready waits for vdd above about 1.45 V. On a slow ramp at
* ff, 125 C the three checks all held for 60 ns near 1.19 V before the upper one saw vr run high, and
* the timer, whose trip point falls with vdd, put out an 8 ns ready pulse. 2.8 uA at 1.8 V, off in
* power-down; the divider's two arms are of one width, so their ends cancel in the ratio.
xs22 vst pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr18 vst vs vss sky130_fd_pr__res_high_po_0p35 l=200
xr19 vs vss vss sky130_fd_pr__res_high_po_0p35 l=445
xl22 f1 vs cf vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl23 f2 vref cf vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm46 cf vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl24 f1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl25 f2 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs23 f2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl26 f2 vss vss vdd vdd lvb sky130_fd_sc_hd__inv_1

* settle timer: t charges only while all four checks hold, about 90 ns at tt
xl17 t vp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs18 t okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs19 t lob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs20 t hib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs21 t pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs24 t lvb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2 t vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ready output, held low until the DAC line has settled (dok)
xl18 t vss vss vdd vdd tb sky130_fd_sc_hd__inv_1
xl19 tb vss vss vdd vdd td sky130_fd_sc_hd__inv_1
xl20 td pdb dok vss vss vdd vdd rb sky130_fd_sc_hd__nand3_1
xl21 rb vss vss vdd vdd ready sky130_fd_sc_hd__inv_2
* holds rb with vdd during a fast supply ramp
xc3 rb vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends bias
