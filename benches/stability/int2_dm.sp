* int2 op-amp, differential loop gain in place
.include blocks/int2.sp

vdd vdd 0 {vdd}
vpd pd 0 0
vrst rst 0 0

* vref/R_ref stand-in: the bias line and the DAC units scale with the kit's R, as the bias block makes them
vref ref 0 1.0
xrref ref rr 0 sky130_fd_pr__res_high_po_0p69 l=105
vrr rr 0 0
fib ib 0 vrr 1
fdp 0 vgp vrr 0.5455
fdn 0 vgn vrr 0.5455

* int1's outputs drive the inputs (its closed-loop output impedance is low)
vin inp 0 0.65
vinn inn 0 0.65
* the macro's input on R_in2 at its common mode; rc_trim at 31, the largest C and feedback factor
vu u 0 0.35
vt vt 0 {vdd}
x1 vdd 0 pd ib rst inp inn u u vgp vgn outp outn vt vt vt vt vt int2

* loads: int1's R_g (1.947 Mohm) and the summer's two x2 pairs (13.3 kohm each) into nodes held at 0.35 V
vld ld 0 0.35
xlg1 outp ld 0 sky130_fd_pr__res_high_po_0p35 l=1956
xlg2 outn ld 0 sky130_fd_pr__res_high_po_0p35 l=1956
xls1 outp ld 0 sky130_fd_pr__res_high_po_0p69 l=27.12
xls2 outn ld 0 sky130_fd_pr__res_high_po_0p69 l=27.12
xls3 outp ld 0 sky130_fd_pr__res_high_po_0p69 l=27.12
xls4 outn ld 0 sky130_fd_pr__res_high_po_0p69 l=27.12

* Loop broken at the outn and outp ends of C2 (Middlebrook double injection). A series source v in
* C2's branch equals a current v*Y_C2 out of one end and into the other: a replica C2 (the same trimcap
* at the same code) gives Y_C2.
vrep rp 0 dc 0 ac 1
xcrep rp rq 0 vt vt vt vt vt 0 0 0 0 0 trimcap fixed=11.10 unit=1.93 sw=0.1875
vrq rq 0 0
f1 outn vgp vrq 0.5
f2 vgn outp vrq 0.5
ij1 0 outn dc 0 ac 0
ij2 outp 0 dc 0 ac 0

.control
save v(outp) v(outn) v(vgp) v(vgn) i(vrq)
* from 1 MHz: through C2 the loop gain rises from zero at DC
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
wrdata loopgain_int2_dm.txt lg
.endc
.end
