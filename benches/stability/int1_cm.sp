* int1 op-amp, common-mode (CMFB) loop gain in place
.include blocks/int1.sp

vdd vdd 0 {vdd}
vpd pd 0 0
vrst rst 0 0

* vref/R_ref stand-in: the bias line and the DAC units scale with the kit's R, as the bias block makes them
vref ref 0 1.0
xrref ref rr 0 sky130_fd_pr__res_high_po_0p69 l=105
vrr rr 0 0
fib ib 0 vrr 1
fdp 0 vgp vrr 0.6175
fdn 0 vgn vrr 0.6175

* input source, 0.5 kohm a side; int2's outputs on the resonator inputs
vin cmi 0 0.35
rsp cmi inp 500
rsn cmi inn 500
vfb fb 0 0.65
* rc_trim at 31: the largest C gives the largest feedback factor, the worst case for the margin
vt vt 0 {vdd}
x1 vdd 0 pd ib rst inp inn fb fb vgp vgn outp outn vt vt vt vt vt int1

* loads: int2's R_k (40 kohm) and the summer's x1 pair (33.3 kohm) into nodes held at 0.35 V
vld ld 0 0.35
xlk1 outp ld 0 sky130_fd_pr__res_high_po_0p69 l=83.81
xlk2 outn ld 0 sky130_fd_pr__res_high_po_0p69 l=83.81
xls1 outp ld 0 sky130_fd_pr__res_high_po_0p69 l=69.59
xls2 outn ld 0 sky130_fd_pr__res_high_po_0p69 l=69.59

* Common mode, loop broken at the outputs' ends of every feedback branch: the CMFB sense branches and
* the integrating capacitors, which also carry the output common mode back to the input pair (with
* current sinks at the virtual grounds that path alone has gain; a cut at the sense branches only
* leaves it closed and gives a return ratio with right-half-plane poles). Middlebrook double
* injection; a series source v in a branch equals a current v*Y out of one end and into the other,
* with Y from a replica branch: the 150 kohm sense resistor with its 50 fF cap, and the trimcap at the
* same code.
vrep rp 0 dc 0 ac 1
xrrep rp rq 0 sky130_fd_pr__res_high_po_0p35 l=149.8
xcrep rp rq sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
vrq rq 0 0
f1 outp x1.xa.s vrq 1
f2 outn x1.xa.s vrq 1
vrep2 rp2 0 dc 0 ac 1
xcrep2 rp2 rq2 0 vt vt vt vt vt 0 0 0 0 0 trimcap fixed=6.795 fixed_l=29.455 unit=1.135 unit_l=5.32 sw=0.3
vrq2 rq2 0 0
f3 outn vgp vrq2 1
f4 outp vgn vrq2 1
ij1 0 outp dc 0 ac 0
ij2 0 outn dc 0 ac 0

.control
save v(outp) v(outn) v(x1.xa.s) v(vgp) v(vgn) i(vrq) i(vrq2)
ac dec 40 1e3 1e10
alter @vrep[acmag] = 0
alter @vrep2[acmag] = 0
alter @ij1[acmag] = 0.5
alter @ij2[acmag] = 0.5
ac dec 40 1e3 1e10
let va = (ac1.v(outp) + ac1.v(outn))/2
let tv = -va/(va + 1)
let y = ac1.i(vrq)
let y2 = ac1.i(vrq2)
let ib = y*(v(outp) - v(x1.xa.s)) + y*(v(outn) - v(x1.xa.s)) + y2*(v(outn) - v(vgp)) + y2*(v(outp) - v(vgn))
let ti = (1 - ib)/ib
let lg = (tv*ti - 1)/(tv + ti + 2)
wrdata loopgain_int1_cm.txt lg
.endc
.end
