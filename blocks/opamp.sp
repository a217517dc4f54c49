* opamp: fully differential two-stage Miller, pfet inputs at 0.35 V, outputs at 0.65 V
.subckt opamp vdd vss pd ib inp inn outp outn

* bias line end, 20 uA; pfet mirror units 10/1, 4 uA each (gm/ID 13.5 at L 1, gmid_pfet_tt.csv)
* Unit width is kept everywhere: a 5 um device copies a 25 um one 10% high (narrow-width vth).
* 10 um rather than 5: at ss with low R (18% more line current) the 5 um tail kept 33 mV.
xm0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair in its own n-well, 40 uA a side
* L 0.2: gm/gds 24 where L 0.15 gives 8; gm/ID 16 at ss_cold leaves the tail 0.2 V
xm1 dp inp t t sky130_fd_pr__pfet_01v8 w=32 l=0.2 ad=4.64 as=6.96 pd=34 ps=50
xm2 dn inn t t sky130_fd_pr__pfet_01v8 w=32 l=0.2 ad=4.64 as=6.96 pd=34 ps=50
* tail, 80 uA, vdsat 0.10 V at ss_cold
xm11 t ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=20 mult=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first-stage loads, set by the CMFB (gm/ID 10 at L 0.5, gmid_nfet_tt.csv)
xm3 dp cm vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 m=2 mult=2 ad=0.75 as=0.75 pd=5.8 ps=5.8
xm4 dn cm vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 m=2 mult=2 ad=0.75 as=0.75 pd=5.8 ps=5.8

* start-up aid: 4 uA into each first-stage node keeps the CMFB in control
* with the input pair cut off (virtual grounds pulled high in reset or at power-up)
xm9 dp ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm10 dn ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second stage, 272 uA a side: gm 3 mS for A0 into 15 kohm loads
* (gm/ID 11 and gm/gds 90 at L 0.5, vds 0.65)
xm5 outp dp vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=11.6 as=17.4 pd=44 ps=64
xm6 outn dn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=11.6 as=17.4 pd=44 ps=64
xm7 outp b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.5 m=68 mult=68 ad=0.46 as=0.93 pd=3.8 ps=7
xm8 outn b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.5 m=68 mult=68 ad=0.46 as=0.93 pd=3.8 ps=7

* second-stage gate line: 8 uA into a pfet diode at the loads' density (gm/ID 9)
xm18 bx ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm19 bx bx vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 ad=0.81 as=0.81 pd=6.2 ps=6.2
xm20 b2 bx vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 ad=0.81 as=0.81 pd=6.2 ps=6.2
xm21 b2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.5 ad=0.93 as=0.93 pd=7 ps=7

* Miller compensation, 0.2 pF with a 600 ohm nulling resistor: GBW 380 MHz in int1's network
xrz1 dp zp vss sky130_fd_pr__res_high_po_2p85 l=4
xcc1 zp outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xrz2 dn zn vss sky130_fd_pr__res_high_po_2p85 l=4
xcc2 zn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* CMFB sense: 150 kohm to s, 87.5 kohm to vss, so s = 7/13 of the output common mode
* (0.35 V at 0.65 V); the caps make the divider flat
xrs1 outp s vss sky130_fd_pr__res_high_po_0p35 l=149.8
xrs2 outn s vss sky130_fd_pr__res_high_po_0p35 l=149.8
xcs1 outp s sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2 outn s sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrd s vss vss sky130_fd_pr__res_high_po_0p35 l=86.98
xcd s vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3

* reference 0.35 V as I*R: 16 uA from the bias line into four 87.5 kohm in parallel
xm12 ref ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrr1 ref vss vss sky130_fd_pr__res_high_po_0p35 l=86.98
xrr2 ref vss vss sky130_fd_pr__res_high_po_0p35 l=86.98
xrr3 ref vss vss sky130_fd_pr__res_high_po_0p35 l=86.98
xrr4 ref vss vss sky130_fd_pr__res_high_po_0p35 l=86.98
xcr ref vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* CMFB pair at 0.35 V in its own n-well, 22 uA a side; cm mirrors 1:2 into the loads
xm13 cm s tc tc sky130_fd_pr__pfet_01v8 w=26 l=0.18 ad=3.77 as=5.66 pd=28 ps=42
xm14 cd ref tc tc sky130_fd_pr__pfet_01v8 w=26 l=0.18 ad=3.77 as=5.66 pd=28 ps=42
xm15 tc ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=11 mult=11 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm16 cm cm vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.75 as=0.75 pd=5.8 ps=5.8
xm17 cd cd vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.75 as=0.75 pd=5.8 ps=5.8

* power-down: pfet gates to vdd, nfet gates to vss; L 0.3 where a pfet stands off vdd
xl1 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl2 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1 ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2 b2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs3 bx pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 dp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5 dn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6 cm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
cw1 dp vss 5f
cw2 dn vss 5f
cw3 outp vss 10f
cw4 outn vss 10f
cw5 t vss 5f
.ends opamp
