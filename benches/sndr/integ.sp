* sndr integ: int1 and int2 in place at the trim code: transfer, op-amp 1's PSRR, input noise
* Bias lines from the bias block, DAC units from dacbias at the zero code (one unit of each DAC a
* side), int1 and int2 in their networks as the integ bench builds them. The rc_trim sources (nodes
* t4 to t0) stand before this body.
.include blocks/int1.sp
.include blocks/int2.sp

vdd vdd 0 dc {vdd} ac 0
vpd pd 0 0
vrst rst 0 0

* bias block, vref through 1 kohm and 10 pF as at the pins
vvr vr0 0 1.0
rvr vr0 vref 1k
cvr vref 0 10p
xb vdd 0 pd vref ok ready ib1 ib2 l3 l4 l5 ibd ipd bias
xd3 l3 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd4 l4 l4 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd5 l5 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdb vdd 0 pd ibd ipd vgi vgz ok dacbias
* dacbias settled: its flag held by a pull-up on the comparator node, where it sits once settled
rhold xdb.s vdd 100k

* DAC units at the zero code: unit a on outp, unit b on outn; outp into vgn, as in goava
vsh sh 0 {vdd}
vsl sl 0 0
xub1a vdd 0 vdd vgi sh sl g1n g1p dac_cell w=29.58
xub1b vdd 0 vdd vgi sl sh g1n g1p dac_cell w=29.58
xut1a vdd 0 vdd vgi sh sl g1n g1p dac_cell w=29.80
xut1b vdd 0 vdd vgi sl sh g1n g1p dac_cell w=29.80
xub2a vdd 0 vdd vgi sh sl g2n g2p dac_cell w=29.94
xub2b vdd 0 vdd vgi sl sh g2n g2p dac_cell w=29.94
xut2a vdd 0 vdd vgi sh sl g2n g2p dac_cell w=22.47
xut2b vdd 0 vdd vgi sl sh g2n g2p dac_cell w=22.47
cwo1 g1p 0 20f
cwo2 g1n 0 20f
cwo3 g2p 0 20f
cwo4 g2n 0 20f

* int1: input through 0.5 kohm a side (noiseless: the source is not the macro's); int2's outputs on
* the resonator inputs
vsp sp 0 dc 0.35 ac 0.5
vsn sn 0 dc 0.35 ac 0.5 180
rsp sp i1p 500 noisy=0
rsn sn i1n 500 noisy=0
vfb fb 0 0.65
x1 vdd 0 pd ib1 rst i1p i1n fb fb g1p g1n o1p o1n t4 t3 t2 t1 t0 int1
* int1's loads: int2's R_k (40 kohm) and the summer's x1 pair (33.3 kohm) into nodes held at 0.35 V
vld ld 0 0.35
xl1 o1p ld 0 sky130_fd_pr__res_high_po_0p69 l=83.81
xl2 o1n ld 0 sky130_fd_pr__res_high_po_0p69 l=83.81
xl3 o1p ld 0 sky130_fd_pr__res_high_po_0p69 l=69.59
xl4 o1n ld 0 sky130_fd_pr__res_high_po_0p69 l=69.59

* int2: int1's outputs (0.65 V) drive it; the macro's input on R_in2 at its common mode
vip i2p 0 dc 0.65 ac 0.5
vin i2n 0 dc 0.65 ac 0.5 180
vu u 0 0.35
x2 vdd 0 pd ib2 rst i2p i2n u u g2p g2n o2p o2n t4 t3 t2 t1 t0 int2
* int2's loads: int1's R_g (1.947 Mohm) and the summer's two x2 pairs (13.3 kohm each) at 0.35 V
xl5 o2p ld 0 sky130_fd_pr__res_high_po_0p35 l=1956
xl6 o2n ld 0 sky130_fd_pr__res_high_po_0p35 l=1956
xl7 o2p ld 0 sky130_fd_pr__res_high_po_0p69 l=27.12
xl8 o2n ld 0 sky130_fd_pr__res_high_po_0p69 l=27.12
xl9 o2p ld 0 sky130_fd_pr__res_high_po_0p69 l=27.12
xl10 o2n ld 0 sky130_fd_pr__res_high_po_0p69 l=27.12

* slow DC servos in place of the modulator's loop, as in the psrr bench: they hold each
* differential output near zero against offsets (1 s time constant, nothing above 1 Hz)
ed1 d1 0 o1p o1n 1
rs1 d1 s1 1meg noisy=0
cs1 s1 0 1u
gs1p g1p 0 s1 0 20u
gs1n 0 g1n s1 0 20u
ed2 d2 0 o2p o2n 1
rs2 d2 s2 1meg noisy=0
cs2 s2 0 1u
gs2p g2p 0 s2 0 20u
gs2n 0 g2n s2 0 20u

* one input-resistor unit alone, for the kit's R at this corner and temperature
vru ru 0 1
xru ru 0 0 sky130_fd_pr__res_high_po_0p69 l=82.62

.control
set num_threads=1
* results carried between analyses live in the constant plot
let gin = 0
let gain = vector(10)
op
let runit = 1 / abs(i(vru))
let out1 = (v(o1p) + v(o1n)) / 2
let out2 = (v(o2p) + v(o2n)) / 2
echo "r_unit_ohm = $&runit"
echo "int1_out_cm_v = $&out1"
echo "int2_out_cm_v = $&out2"

* transfers, differential output per volt of differential input, 100 kHz to 10 MHz
ac dec 4 1e5 1e7
let h1 = v(o1p) - v(o1n)
let h2 = v(o2p) - v(o2n)
let k = 0
dowhile k < length(h1)
  let f = real(frequency[k])
  let r1 = real(h1[k])
  let i1 = imag(h1[k])
  let r2 = real(h2[k])
  let i2 = imag(h2[k])
  echo "f_$&k = $&f"
  echo "int1_re_$&k = $&r1"
  echo "int1_im_$&k = $&i1"
  echo "int2_re_$&k = $&r2"
  echo "int2_im_$&k = $&i2"
  let k = k + 1
end

* op-amp 1's differential PSRR at 1 MHz: input to output over vdd to output
ac lin 1 1e6 1e6
let const.gin = mag(v(o1p) - v(o1n))
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1e6 1e6
let gvdd = mag(v(o1p) - v(o1n))
* nominal devices leave no differential path from vdd: 200 dB stands for none
let psrr = min(db(const.gin) - db(gvdd), 200)
echo "psrr1_db = $&psrr"
alter @vdd[acmag] = 0
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5

* input-referred noise, an estimate from .noise: int1's differential output noise over its gain from
* the differential input, mean power over 0.2 to 2 MHz; every source in int1's network counts (input
* and resonator resistors, DAC units, common-mode sinks, the op-amp with its flicker noise)
ac lin 10 2e5 2e6
let const.gain = mag(v(o1p) - v(o1n))
noise v(o1p, o1n) vsp lin 10 2e5 2e6
* the spectra: the plot before the integrated one
setplot previous
let density = onoise_spectrum / const.gain
let nv = sqrt(mean(density * density)) / 1n
echo "noise_nv_rthz = $&nv"
.endc
.end
