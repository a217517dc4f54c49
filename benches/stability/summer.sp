* stability: summer's regulation loops, in place with both quantizers and DAC Z as loads
.include blocks/quant.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vpd pd 0 0

* vref/R_ref stand-in: the 20 uA lines scale with the kit's R, as the bias block makes them
vref ref 0 1.0
xrref ref rr 0 sky130_fd_pr__res_high_po_0p69 l=105
vrr rr 0 0
fis ib_sum 0 vrr 1
fqb ib_qb 0 vrr 1
fqt ib_qt 0 vrr 1
fdc ib_dac 0 vrr 1

* integrator outputs at 0.65 V through 100 ohm and 0.2 pF
vx xs 0 0.65
rx1p xs x1p 100
rx1n xs x1n 100
rx2p xs x2p 100
rx2n xs x2n 100
cx1p x1p 0 0.2p
cx1n x1n 0 0.2p
cx2p x2p 0 0.2p
cx2n x2n 0 0.2p

x1 vdd 0 pd ib_sum x1p x1n x2p x2n zp zn sbp sbn stp stn summer

* DAC Z at code 0, quantizers tracking
xdb vdd 0 pd ib_dac 0 vgi vgz dok dacbias
cgi vgi vdd 100p
* dacbias at its settled operating point: its flag held by a pull-up on the comparator node, where
* it sits once settled (the DC solution also has a balanced state that no transient reaches)
rhold xdb.s vdd 100k
vsa sa 0 {vdd}
xza vdd 0 vddl vgz sa 0 zp zn dac_cell w=16.2 l=0.5 ft=6 fm=12
xzb vdd 0 vddl vgz 0 sa zp zn dac_cell w=16.2 l=0.5 ft=6 fm=12
xqb vdd 0 vddl ib_qb sbp sbn 0 0 qb1 qb0 qb1n qb0n quant
xqt vdd 0 vddl ib_qt stp stn 0 0 qt1 qt0 qt1n qt0n quant

* Each loop is opened between its source follower and the amplifier's input (the 0.9 kohm series
* resistor altered open): 1 GH keeps the DC path, 1 F injects. Loop a holds zn (sT with DAC Z),
* loop c holds sB's node; the worse one is written for pm_summer. With the resistor open, fa drives
* neither the resistor nor the amplifier's input, so that pole is left out and pm_summer reads high.
la x1.fa x1.ea 1g
ca x1.ea ia 1
via ia 0 dc 0 ac 1
lc x1.fc x1.ec 1g
cc x1.ec ic 1
vic ic 0 dc 0 ac 0

.control
save x1.fa x1.ea x1.fc x1.ec
alter r.x1.xga.x0.rbody resistance=1e15
alter r.x1.xga.x0.rhead resistance=1e15
alter r.x1.xgc.x0.rbody resistance=1e15
alter r.x1.xgc.x0.rhead resistance=1e15
ac dec 40 10k 20g
let lg = -v(x1.fa)/v(x1.ea)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugf_a when lgdb=0
meas ac ph_a find lgph when lgdb=0
alter via acmag = 0
alter vic acmag = 1
ac dec 40 10k 20g
let lg = -v(x1.fc)/v(x1.ec)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugf_c when lgdb=0
meas ac ph_c find lgph when lgdb=0
let pm_a = 180 + ac1.ph_a
let pm_c = 180 + ph_c
echo "pm_summer_a = $&pm_a"
echo "pm_summer_c = $&pm_c"
if pm_a < pm_c
  setplot ac1
end
wrdata loopgain_summer.txt lg
.endc
.end
