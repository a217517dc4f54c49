* int1 op-amp, differential loop gain in place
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

* Loop broken at the outn and outp ends of C1 (Middlebrook double injection). A series source v in
* C1's branch equals a current v*Y_C1 out of one end and into the other: a replica C1 (the same trimcap
* at the same code) gives Y_C1.
vrep rp 0 dc 0 ac 1
xcrep rp rq 0 vt vt vt vt vt 0 0 0 0 0 trimcap fixed=6.795 fixed_l=29.455 unit=1.135 unit_l=5.32 sw=0.3
vrq rq 0 0
f1 outn vgp vrq 0.5
f2 vgn outp vrq 0.5
ij1 0 outn dc 0 ac 0
ij2 outp 0 dc 0 ac 0

.control
save v(outp) v(outn) v(vgp) v(vgn) i(vrq)
* from 1 MHz: through C1 the loop gain rises from zero at DC
ac dec 40 1e6 1e10
alter @vrep[acmag] = 0
alter @ij1[acmag] = 0.5
alter @ij2[acmag] = 0.5
ac dec 40 1e6 1e10
let va = ac1.v(outn) - ac1.v(outp)
let tv = -va/(va + 1)
let y = ac1.i(vrq)
let ib = y*(v(outn) - v(vgp)) - y*(v(outp) - v(vgn))
let ti = (1 - ib)/ib
let lg = (tv*ti - 1)/(tv + ti + 2)
wrdata loopgain_int1_dm.txt lg
.endc
.end
