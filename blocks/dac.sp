* DAC unit: stacked pfet source, steering pair as cascode, one identical driver per switch
* sel and seln come from identical paths and cross once per edge, so the +1 and -1 levels see
* the same switching charge.
* ft and fm: xt1's and xm1's fingers, each w/ft and 8w/(3 fm) wide. DAC Z's units, which are drawn,
* are built from their line diode's own finger, so the ratio is a count of equal fingers: the kit's
* pfet is far stronger per um when narrow (a 2.7 um finger carries 1.46 times its share of a 16.2 um
* device at l 0.5), so unequal widths do not mirror by their ratio.
.subckt dac_cell vdd vss vddl vg sel seln outp outn w=30 l=20 ft=1 fm=1
* unit source, two stacked long pfets (one mismatch draw each): gm/ID 4.8 at tt,
* 2200 um2 at w=30 gives sigma(I)/I 0.072% (150 seeds); xt1 runs in triode by design
xt1 m vg vdd vdd sky130_fd_pr__pfet_01v8 w={w/ft} l={l} m={ft} mult={ft} ad={0.29*w/ft} as={0.29*w/ft} pd={2*w/ft+0.58} ps={2*w/ft+0.58}
* wider drain-side half lifts the output resistance: 0.62 %/V at tt
xm1 c vg m vdd sky130_fd_pr__pfet_01v8 w={8*w/3/fm} l={l} m={fm} mult={fm} ad={0.29*8*w/3/fm} as={0.29*8*w/3/fm} pd={16*w/3/fm+0.58} ps={16*w/3/fm+0.58}

* When vg falls at wake-up the stack's channel draws charge from c and m, which only pfet
* diffusions touch: without a clamp they go several volts below ground. The clamp is the drain
* junction of an off nfet (the kit's pw2nd diode stalls ngspice-45 at 0.1 V forward).
xsd1 c vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsd2 m vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* steering pair, source c about one Vsg above the low gate; at w 12 the +1 and -1 window charges
* differ least (ss_cold: 0.85%, against 1.5% at w 4 and 0.94% at w 30)
xm2 outp gp c vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3 outn gn c vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* drivers: gp = not sel, gn = not seln
xl1 gp sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl2 gp sel vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xl3 gn seln vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl4 gn seln vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends dac_cell
