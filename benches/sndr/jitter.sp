* sndr jitter: RZ window edge jitter, an estimate from .noise on the clock path's stages
* The path from the clk pin to a unit's steering gate: clkgen's clock gate (nand2_1) and ck driver
* (clkinv_4), a dacdec select flop (dfxtp_1: from CLK to Q four inverting stages, taken here as inv_1),
* and the unit's driver in dac_cell. Each stage is held at its switching point by a DC input (found by a
* sweep), its output noise integrated from 1 MHz up (slower noise moves both edges of a window alike),
* and divided by the slope of its output between 40% and 60% of vdd in a transient, where a like copy
* is driven by an inv_1 from a 100 ps edge. Stage errors add as powers.
vdd vdd 0 {vdd}
vlo lo 0 0

* stages at their switching points
vi1 i1 0 dc 0.9 ac 1
xa1 i1 vdd 0 0 vdd vdd a1 sky130_fd_sc_hd__nand2_1
xa1l a1 0 0 vdd vdd a1l sky130_fd_sc_hd__clkinv_4
vi2 i2 0 dc 0.9 ac 1
xa2 i2 0 0 vdd vdd a2 sky130_fd_sc_hd__clkinv_4
ca2 a2 0 40f
vi3 i3 0 dc 0.9 ac 1
xa3 i3 0 0 vdd vdd a3 sky130_fd_sc_hd__inv_1
xa3l a3 0 0 vdd vdd a3l sky130_fd_sc_hd__inv_1
vi4 i4 0 dc 0.9 ac 1
xa4 vdd 0 vdd vdd i4 lo p4 n4 dac_cell w=29.58
vp4 p4 0 0.35
vn4 n4 0 0.35

* like copies, each driven by an inv_1 from a 100 ps edge
vst st 0 pulse(0 {vdd} 0.2n 100p 100p 1.9n 4n)
xd1 st 0 0 vdd vdd e1 sky130_fd_sc_hd__inv_1
xb1 e1 vdd 0 0 vdd vdd b1 sky130_fd_sc_hd__nand2_1
xb1l b1 0 0 vdd vdd b1l sky130_fd_sc_hd__clkinv_4
xd2 st 0 0 vdd vdd e2 sky130_fd_sc_hd__inv_1
xb2 e2 0 0 vdd vdd b2 sky130_fd_sc_hd__clkinv_4
cb2 b2 0 40f
xd3 st 0 0 vdd vdd e3 sky130_fd_sc_hd__inv_1
xb3 e3 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_1
xb3l b3 0 0 vdd vdd b3l sky130_fd_sc_hd__inv_1
xd4 st 0 0 vdd vdd e4 sky130_fd_sc_hd__inv_1
xb4 vdd 0 vdd vdd e4 lo q4 r4 dac_cell w=29.58
vq4 q4 0 0.35
vr4 r4 0 0.35

.control
set num_threads=1
let half = @vdd[dc] / 2
let top = @vdd[dc]
let trip = vector(4)
let vn = vector(4)
let slope = vector(4)
op
* switching points: a coarse sweep, then a fine one about its crossing
dc vi1 0 $&const.top 5m
meas dc c1 when v(a1)=$&const.half
let lo1 = c1 - 10m
let hi1 = c1 + 10m
dc vi1 $&lo1 $&hi1 0.2m
meas dc t1 when v(a1)=$&const.half
let const.trip[0] = t1
dc vi2 0 $&const.top 5m
meas dc c2 when v(a2)=$&const.half
let lo2 = c2 - 10m
let hi2 = c2 + 10m
dc vi2 $&lo2 $&hi2 0.2m
meas dc t2 when v(a2)=$&const.half
let const.trip[1] = t2
dc vi3 0 $&const.top 5m
meas dc c3 when v(a3)=$&const.half
let lo3 = c3 - 10m
let hi3 = c3 + 10m
dc vi3 $&lo3 $&hi3 0.2m
meas dc t3 when v(a3)=$&const.half
let const.trip[2] = t3
dc vi4 0 $&const.top 5m
meas dc c4 when v(xa4.gp)=$&const.half
let lo4 = c4 - 10m
let hi4 = c4 + 10m
dc vi4 $&lo4 $&hi4 0.2m
meas dc t4 when v(xa4.gp)=$&const.half
let const.trip[3] = t4
* noise at the switching points, 1 MHz to 100 GHz
alter vi1 dc = const.trip[0]
noise v(a1) vi1 dec 10 1e6 1e11
let const.vn[0] = onoise_total
alter vi1 dc = 0
alter vi2 dc = const.trip[1]
noise v(a2) vi2 dec 10 1e6 1e11
let const.vn[1] = onoise_total
alter vi2 dc = 0
alter vi3 dc = const.trip[2]
noise v(a3) vi3 dec 10 1e6 1e11
let const.vn[2] = onoise_total
alter vi3 dc = 0
alter vi4 dc = const.trip[3]
noise v(xa4.gp) vi4 dec 10 1e6 1e11
let const.vn[3] = onoise_total
* output slopes at vdd/2: 40% to 60% of vdd, rising and falling edges averaged
tran 2p 4.2n 0 2p
let l40 = 0.4 * const.top
let l60 = 0.6 * const.top
meas tran ra1 when v(b1)=$&l40 rise=1
meas tran rb1 when v(b1)=$&l60 rise=1
meas tran fa1 when v(b1)=$&l60 fall=1
meas tran fb1 when v(b1)=$&l40 fall=1
let const.slope[0] = 0.2 * const.top * (1 / (rb1 - ra1) + 1 / (fb1 - fa1)) / 2
meas tran ra2 when v(b2)=$&l40 rise=1
meas tran rb2 when v(b2)=$&l60 rise=1
meas tran fa2 when v(b2)=$&l60 fall=1
meas tran fb2 when v(b2)=$&l40 fall=1
let const.slope[1] = 0.2 * const.top * (1 / (rb2 - ra2) + 1 / (fb2 - fa2)) / 2
meas tran ra3 when v(b3)=$&l40 rise=1
meas tran rb3 when v(b3)=$&l60 rise=1
meas tran fa3 when v(b3)=$&l60 fall=1
meas tran fb3 when v(b3)=$&l40 fall=1
let const.slope[2] = 0.2 * const.top * (1 / (rb3 - ra3) + 1 / (fb3 - fa3)) / 2
meas tran ra4 when v(xb4.gp)=$&l40 rise=1
meas tran rb4 when v(xb4.gp)=$&l60 rise=1
meas tran fa4 when v(xb4.gp)=$&l60 fall=1
meas tran fb4 when v(xb4.gp)=$&l40 fall=1
let const.slope[3] = 0.2 * const.top * (1 / (rb4 - ra4) + 1 / (fb4 - fa4)) / 2
setplot const
* one stage each, the flop's four
let sigma = vn / slope / 1p
let total = sqrt(sigma[0]^2 + sigma[1]^2 + 4 * sigma[2]^2 + sigma[3]^2)
let s0 = sigma[0]
let s1 = sigma[1]
let s2 = sigma[2]
let s3 = sigma[3]
echo "jitter_gate_ps = $&s0"
echo "jitter_ck_ps = $&s1"
echo "jitter_flop_stage_ps = $&s2"
echo "jitter_driver_ps = $&s3"
echo "jitter_ps = $&total"
.endc
.end
