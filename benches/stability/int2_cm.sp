* int2 op-amp, common-mode (CMFB) loop gain in place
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
x1 vdd 0 pd ib rst inp inn vgp vgn outp outn int2

* loads: int1's R_g (1.947 Mohm) and the summer's two x2 pairs (13.3 and 39.9 kohm) into nodes held at 0.35 V
vld ld 0 0.35
xlg1 outp ld 0 sky130_fd_pr__res_high_po_0p35 l=1956
xlg2 outn ld 0 sky130_fd_pr__res_high_po_0p35 l=1956
xls1 outp ld 0 sky130_fd_pr__res_high_po_0p69 l=27.12
xls2 outn ld 0 sky130_fd_pr__res_high_po_0p69 l=27.12
xls3 outp ld 0 sky130_fd_pr__res_high_po_0p69 l=83.6
xls4 outn ld 0 sky130_fd_pr__res_high_po_0p69 l=83.6

* Loop broken at the outputs' ends of the CMFB sense branches (Middlebrook double injection, common
* mode). A series source v in a branch equals a current v*Y out of one end and into the other: a replica
* branch (150 kohm sense resistor and its 50 fF cap) gives Y.
vrep rp 0 dc 0 ac 1
xrrep rp rq 0 sky130_fd_pr__res_high_po_0p35 l=149.8
xcrep rp rq sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
vrq rq 0 0
f1 outp x1.xa.s vrq 1
f2 outn x1.xa.s vrq 1
ij1 0 outp dc 0 ac 0
ij2 0 outn dc 0 ac 0

.control
save v(outp) v(outn) v(x1.xa.s) i(vrq)
ac dec 40 1e3 1e10
alter @vrep[acmag] = 0
alter @ij1[acmag] = 0.5
alter @ij2[acmag] = 0.5
ac dec 40 1e3 1e10
let va = (ac1.v(outp) + ac1.v(outn))/2
let tv = -va/(va + 1)
let y = ac1.i(vrq)
let ib = y*(v(outp) - v(x1.xa.s)) + y*(v(outn) - v(x1.xa.s))
let ti = (1 - ib)/ib
let lg = (tv*ti - 1)/(tv + ti + 2)
wrdata loopgain_int2_cm.txt lg
.endc
.end
