* psrr: int1's op-amp in its network, differential output per volt of input over per volt of vdd, 1 MHz
.include blocks/int1.sp

vdd vdd 0 dc {vdd} ac 0
vpd pd 0 0
vrst rst 0 0

* bias block, vref through 1 kohm and 10 pF as at the pins; lines not used here end at vdd
vvr vr0 0 1.0
rvr vr0 vref 1k
cvr vref 0 10p
xb vdd 0 pd vref vdd ready ib ib2 ib3 ib4 ib5 ib6 ip bias
* the sourced DAC line into a diode, as dacbias ends it
xdip ip ip 0 0 sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6
vl2 ib2 vdd 0
vl3 ib3 vdd 0
vl4 ib4 vdd 0
vl5 ib5 vdd 0
vl6 ib6 vdd 0

* DAC units: one unit current a side (6.151 + 6.196 uA), vref/R_ref with a kit R_ref as the bias block makes it
xrref vr0 rr 0 sky130_fd_pr__res_high_po_0p69 l=105
vrr rr 0 0
fdp 0 vgp vrr 0.6175
fdn 0 vgn vrr 0.6175

* input through 0.5 kohm a side; int2's outputs (0.65 V) on the resonator inputs
vsp sp 0 dc 0.35 ac 0.5
vsn sn 0 dc 0.35 ac 0.5 180
rsp sp inp 500
rsn sn inn 500
vfb fb 0 0.65
* rc_trim at 16, nominal C1
vt4 t4 0 {vdd}
vt0 t0 0 0
x1 vdd 0 pd ib rst inp inn fb fb vgp vgn outp outn t4 t0 t0 t0 t0 int1

* slow DC servo in place of the modulator's loop: holds the differential output near zero against the
* op-amp's offset (1 s time constant, nothing at 1 MHz)
edm dm 0 outp outn 1
rsv dm sv 1meg
csv sv 0 1u
gsp vgp 0 sv 0 20u
gsn 0 vgn sv 0 20u

* loads: int2's R_k (40 kohm) and the summer's x1 pair (33.3 kohm) into nodes held at 0.35 V
vld ld 0 0.35
xlk1 outp ld 0 sky130_fd_pr__res_high_po_0p69 l=83.81
xlk2 outn ld 0 sky130_fd_pr__res_high_po_0p69 l=83.81
xls1 outp ld 0 sky130_fd_pr__res_high_po_0p69 l=69.59
xls2 outn ld 0 sky130_fd_pr__res_high_po_0p69 l=69.59

.control
save v(outp) v(outn) v(vgp) v(vgn) v(ib)
op
print v(outp) v(outn) v(vgp) v(vgn) v(ib)
set width=400
show m : vds vgs vdsat vth id
* 10 kHz to 100 MHz for the datasheet's curve (psrr.txt); the rows read 1 MHz
ac dec 10 1e4 1e8
let gin = mag(v(outp) - v(outn))
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 1e4 1e8
let gvdd = mag(v(outp) - v(outn))
let sweep_db = db(ac1.gin) - db(gvdd)
let gain_in = db(ac1.gin)
let gain_vdd = db(gvdd)
meas ac gain_in_db find gain_in at=1e6
meas ac gain_vdd_db find gain_vdd at=1e6
let psrr_db = gain_in_db - gain_vdd_db
print psrr_db
set wr_singlescale
wrdata psrr.txt sweep_db
.endc
.end
