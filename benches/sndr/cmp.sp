* sndr cmp: both quantizers' thresholds by one bisection, the upper and the lower threshold in one run
* Each quantizer is its own instance with its own input; the bias lines come from the bias block. A
* run holds the upper search's level for two clocks (decisions at 1 and 11 ns, q1 read at 19.5 ns),
* then the lower search's level from 14 ns, once the hold latch has shut, for the decision at 21 ns (q0
* read at 29.5 ns), so each step of the four searches costs one 30 ns run.
.include blocks/quant.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vpd pd 0 0

* bias block, vref through 1 kohm and 10 pF as at the pins; lines not used here into pfet diodes
vvr vr0 0 1.0
rvr vr0 vref 1k
cvr vref 0 10p
xb vdd 0 pd vref vdd ready l1 l2 l3 ibb ibt l6 l7 bias
xd1 l1 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd2 l2 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd3 l3 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd6 l6 l6 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the sourced DAC line into a diode, as dacbias ends it
xd7 l7 l7 0 0 sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6

* differential inputs about the summer's output level (vdd - 0.5 V) through 10 kohm like the summer's
* load resistors: the upper search's level until 14 ns, then the lower one's
vs s 0 pwl(0 0 14n 0 14.1n 1)
vhb hb 0 dc 0.075
vlb lb 0 dc -0.075
vht ht 0 dc 0.075
vlt lt 0 dc -0.075
ebp ibps 0 vol='{vdd} - 0.5 + (v(hb) * (1 - v(s)) + v(lb) * v(s)) / 2'
ebn ibns 0 vol='{vdd} - 0.5 - (v(hb) * (1 - v(s)) + v(lb) * v(s)) / 2'
etp itps 0 vol='{vdd} - 0.5 + (v(ht) * (1 - v(s)) + v(lt) * v(s)) / 2'
etn itns 0 vol='{vdd} - 0.5 - (v(ht) * (1 - v(s)) + v(lt) * v(s)) / 2'
rbp ibps ibp 10k
rbn ibns ibn 10k
rtp itps itp 10k
rtn itns itn 10k

* clocks at 100 MHz through kit cells (ck high 5 ns, hold high 2.5 ns from ck's rise)
vck cks 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
vho hos 0 pulse(0 {vdd} 1n 50p 50p 2.45n 10n)
xk1 cks 0 0 vddl vddl ck1 sky130_fd_sc_hd__inv_2
xk2 ck1 0 0 vddl vddl ck sky130_fd_sc_hd__inv_4
xk3 hos 0 0 vddl vddl ho1 sky130_fd_sc_hd__inv_2
xk4 ho1 0 0 vddl vddl hold sky130_fd_sc_hd__inv_4

xqb vdd 0 vddl ibb ibp ibn ck hold qb1 qb0 qb1n qb0n quant
xqt vdd 0 vddl ibt itp itn ck hold qt1 qt0 qt1n qt0n quant
* launch flop, DAC decoder and wire
cb1 qb1 0 20f
cb0 qb0 0 20f
ct1 qt1 0 20f
ct0 qt0 0 20f

* step guide, bench only: for 0.7 ns from each clock's start two capacitors follow a sine and a cosine at
* 15 GHz, and their truncation error holds every step to about 7 ps while the latches decide, as in the
* loop bench; elsewhere the step is capped at 0.5 ns. The bench reads each run's steps back (steps_N).
vgon gon 0 pulse(0 1 0.95n 10p 10p 0.7n 10n)
bgs gs 0 v = v(gon) * sin(94.248e9 * time)
cgs gs 0 100p
bgc gc 0 v = v(gon) * cos(94.248e9 * time)
cgc gc 0 100p

* chgtol as the metastable decisions near a threshold need it (the cmp bench's options)
.options method=gear chgtol=1e-16 abstol=1e-13
.control
set num_threads=1
save v(qb1) v(qb0) v(qt1) v(qt0) v(ck)
set wr_singlescale
* searches: upper and lower threshold of B and T, 40 mV either side of nominal, nine halvings
* (0.16 mV); the search variables live in the constant plot
let nominal = vector(4)
let nominal[0] = 0.075
let nominal[1] = -0.075
let nominal[2] = 0.075
let nominal[3] = -0.075
let low = nominal - 0.04
let high = nominal + 0.04
let middle = nominal
let held = vector(4)
let step = 0
let half = @vdd[dc] / 2
op
while step < 9
  let const.middle = (const.low + const.high) / 2
  alter vhb dc = const.middle[0]
  alter vlb dc = const.middle[1]
  alter vht dc = const.middle[2]
  alter vlt dc = const.middle[3]
  tran 10p 30n 0 0.5n
  let run = const.step
  wrdata steps_$&run v(ck)
  meas tran d0 find v(qb1) at=19.5n
  meas tran d1 find v(qb0) at=29.5n
  meas tran d2 find v(qt1) at=19.5n
  meas tran d3 find v(qt0) at=29.5n
  let const.held[0] = d0 gt half
  let const.held[1] = d1 gt half
  let const.held[2] = d2 gt half
  let const.held[3] = d3 gt half
  let const.high = const.held * const.middle + (1 - const.held) * const.high
  let const.low = (1 - const.held) * const.middle + const.held * const.low
  let const.step = const.step + 1
end
setplot const
let found = (low + high) / 2
let misses = 4 * mean((low lt nominal - 0.04 + 1e-4) + (high gt nominal + 0.04 - 1e-4))
let bh = found[0] * 1e3
let bl = found[1] * 1e3
let th = found[2] * 1e3
let tl = found[3] * 1e3
echo "threshold_b_high_mv = $&bh"
echo "threshold_b_low_mv = $&bl"
echo "threshold_t_high_mv = $&th"
echo "threshold_t_low_mv = $&tl"
echo "threshold_search_misses = $&misses"
.endc
.end
