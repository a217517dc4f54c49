* DAC unit: stacked pfet source, steering pair as cascode, skewed gate driver
.subckt dac_cell vdd vss vddl vg sel outp outn w=30 l=20
* unit source, two stacked long pfets (one mismatch draw each): gm/ID 4.8 at tt,
* 2200 um2 at w=30 gives sigma(I)/I 0.072% (150 seeds); xt1 runs in triode by design
xt1 m vg vdd vdd sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
* wider drain-side half lifts the output resistance: 0.62 %/V at tt
xm1 c vg m vdd sky130_fd_pr__pfet_01v8 w={8*w/3} l={l} ad={0.29*8*w/3} as={0.29*8*w/3} pd={16*w/3+0.58} ps={16*w/3+0.58}

* steering pair, source c about one Vsg (0.9-1.05 V) above the low gate
xm2 outp gp c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 outn gn c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* driver: both gates fall fast and rise slowly, so the pair never turns off together
xl1 a sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl2 a sel vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* gp = not sel
xl3 gp sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl4 gp sel vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gn = sel
xl5 gn a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl6 gn a vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
cw1 c vss 5f
cw2 gp vss 2f
cw3 gn vss 2f
.ends dac_cell
