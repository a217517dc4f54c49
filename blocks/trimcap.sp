* trimcap: an integrating capacitor, fixed part and rc_trim array, C = C_nom (0.648 + 0.022 code)
* out is the op-amp output's side, vg the virtual ground's. Each array part hangs from out and is
* switched on the virtual-ground side, where an nfet has gate drive; an unused part is tied to vss,
* not left floating. Parts are binary by m on one unit, so that their perimeters scale too.
* fixed and unit are plate widths; fixed_l and unit_l lengths, 0 for a square plate.
.subckt trimcap out vg vss t4 t3 t2 t1 t0 t4n t3n t2n t1n t0n fixed=14.07 unit=2.474 fixed_l=0 unit_l=0 sw=0.3

xc vg out sky130_fd_pr__cap_mim_m3_1 w={fixed} l={fixed_l > 0 ? fixed_l : fixed}

* array; series switches scale with their part, 0.2 ns or less at ss_cold
xc4 a4 out sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit_l > 0 ? unit_l : unit} m=16
xc3 a3 out sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit_l > 0 ? unit_l : unit} m=8
xc2 a2 out sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit_l > 0 ? unit_l : unit} m=4
xc1 a1 out sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit_l > 0 ? unit_l : unit} m=2
xc0 a0 out sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit_l > 0 ? unit_l : unit}
xs4 a4 t4 vg vss sky130_fd_pr__nfet_01v8 w={max(0.42, 16*sw)} l=0.15 ad={0.29*max(0.42, 16*sw)} as={0.29*max(0.42, 16*sw)} pd={2*max(0.42, 16*sw)+0.58} ps={2*max(0.42, 16*sw)+0.58}
xs3 a3 t3 vg vss sky130_fd_pr__nfet_01v8 w={max(0.42, 8*sw)} l=0.15 ad={0.29*max(0.42, 8*sw)} as={0.29*max(0.42, 8*sw)} pd={2*max(0.42, 8*sw)+0.58} ps={2*max(0.42, 8*sw)+0.58}
xs2 a2 t2 vg vss sky130_fd_pr__nfet_01v8 w={max(0.42, 4*sw)} l=0.15 ad={0.29*max(0.42, 4*sw)} as={0.29*max(0.42, 4*sw)} pd={2*max(0.42, 4*sw)+0.58} ps={2*max(0.42, 4*sw)+0.58}
xs1 a1 t1 vg vss sky130_fd_pr__nfet_01v8 w={max(0.42, 2*sw)} l=0.15 ad={0.29*max(0.42, 2*sw)} as={0.29*max(0.42, 2*sw)} pd={2*max(0.42, 2*sw)+0.58} ps={2*max(0.42, 2*sw)+0.58}
xs0 a0 t0 vg vss sky130_fd_pr__nfet_01v8 w={max(0.42, sw)} l=0.15 ad={0.29*max(0.42, sw)} as={0.29*max(0.42, sw)} pd={2*max(0.42, sw)+0.58} ps={2*max(0.42, sw)+0.58}

* ties of the unused parts
xs9 a4 t4n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs8 a3 t3n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7 a2 t2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6 a1 t1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5 a0 t0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimate
cw1 vg vss 3f
.ends trimcap
