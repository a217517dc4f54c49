* core_thresholds: the drawn quantizers' thresholds and the summer's output levels, extracted core.
* A threshold is the level of the quantizer's input (sT or sB, read just before the clock edge)
* between the last two decisions of a bisection, eight runs of two clocks at a held input each.
* One run searches one quantizer's pair: quantizer = 0 T's (upper, lower), 1 B's, so that the two
* searches run side by side (signoff/core.toml, at); each run prints its pair's figures.
.param quantizer=0
.include blocks/quant.sp
.include blocks/core.sp

* supplies; vddl from its own source at vdd
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vpd pd 0 0
* the searched quantizer, read back in .control
vquant quant 0 {quantizer}

* bias lines: 20 uA each as vref/R_ref, so that they scale with the kit's R as the bias block's do
vref ref 0 1.0
xrref ref rr 0 sky130_fd_pr__res_high_po_0p69 l=105
vrr rr 0 0
fis ib_sum 0 vrr 1
fqb ib_qb 0 vrr 1
fqt ib_qt 0 vrr 1
fdc ib_dac 0 vrr 1

* DAC Z's gate line vgz as in the critical-path deck: the 20 uA line into dacbias's line diode
* (eight 2.7 um and sixteen 3.6 um fingers), then 50 kohm and 1 pF to vdd
xdt dm ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=8 mult=8 ad=0.78 as=0.78 pd=5.98 ps=5.98
xdm ib_dac ib_dac dm vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 m=16 mult=16 ad=1.04 as=1.04 pd=7.78 ps=7.78
xdr ib_dac vgz 0 sky130_fd_pr__res_high_po_0p35 l=50
xdc vgz vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* integrator states about 0.65 V through 100 ohm and 0.2 pF, standing in for the op-amp outputs;
* the searches alter the DC levels
vx1p x1ps 0 dc 0.65
vx1n x1ns 0 dc 0.65
vx2p x2ps 0 dc 0.65
vx2n x2ns 0 dc 0.65
rx1p x1ps x1p 100
rx1n x1ns x1n 100
rx2p x2ps x2p 100
rx2n x2ns x2n 100
cx1p x1p 0 0.2p
cx1n x1n 0 0.2p
cx2p x2p 0 0.2p
cx2n x2n 0 0.2p

* clocks at 100 MHz through two kit inverters each, as in the comparator bench (ck high 5 ns, hold
* high 2.5 ns from ck's rise); B's edges at 1 and 11 ns, T's at 6 and 16 ns
vckb ckbs 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
vhb hbs 0 pulse(0 {vdd} 1n 50p 50p 2.45n 10n)
vckt ckts 0 pulse(0 {vdd} 6n 50p 50p 4.95n 10n)
vht hts 0 pulse(0 {vdd} 6n 50p 50p 2.45n 10n)
xc1 ckbs 0 0 vddl vddl ckb1 sky130_fd_sc_hd__inv_2
xc2 ckb1 0 0 vddl vddl ckb sky130_fd_sc_hd__inv_4
xc3 hbs 0 0 vddl vddl hb1 sky130_fd_sc_hd__inv_2
xc4 hb1 0 0 vddl vddl hb sky130_fd_sc_hd__inv_4
xc5 ckts 0 0 vddl vddl ckt1 sky130_fd_sc_hd__inv_2
xc6 ckt1 0 0 vddl vddl ckt sky130_fd_sc_hd__inv_4
xc7 hts 0 0 vddl vddl ht1 sky130_fd_sc_hd__inv_2
xc8 ht1 0 0 vddl vddl ht sky130_fd_sc_hd__inv_4

x1 vdd 0 vddl pd ib_sum ib_qb ib_qt vgz x1p x1n x2p x2n ckb hb ckt ht qb1 qb0 qt1 qt0 core

* held codes into the launch flops and DAC decoders: 10 fF and wire each
cq1 qb1 0 15f
cq2 qb0 0 15f
cq3 qt1 0 15f
cq4 qt0 0 15f

* B's hold latches start at code 0, where x2 = 0 holds B in T's searches, so that Z's units do not
* kick vgz when they resolve
.ic v(x1.xqb.xc1.hq)=0 v(x1.xqb.xc0.hq)={vdd}

.save v(ckb) v(ckt) v(qb1) v(qb0) v(qt1) v(qt0) v(x1.stp) v(x1.stn) v(x1.sbp) v(x1.sbn)
.save v(x1.xqt.gp1) v(x1.xqt.gn1) v(x1.xqt.gp0) v(x1.xqt.gn0)
.save v(x1.xqb.gp1) v(x1.xqb.gn1) v(x1.xqb.gp0) v(x1.xqb.gn0)
.options method=gear
.control
set num_threads=1
* search variables live in the constant plot, which every analysis can read and update
let half = @vdd[dc]/2
* searches: T's upper and lower threshold (x1 moves sT alone, x2 = 0 keeps B at code 0), or
* B's (x2 moves sB); each over 32 mV of the quantizer's input about its nominal level
let pair = @vquant[dc]
let nominal = vector(4)
let nominal[0] = 0.075
let nominal[1] = -0.075
let nominal[2] = 0.075
let nominal[3] = -0.075
let found = vector(4)
let misses = 0
let wrong = 0
let judged = 0
let st_cm = 0
let sb_cm = 0
let side = 2 * pair
let first = side
let low = 0
let high = 0
let middle = 0
let step = 0
let xd = 0
let xp = 0
let xn = 0
let held = 0
let level = 0
let level_hi = 0
let level_lo = 0
let t_b = 0
let t_t = 0
let g = 0
let q = 0
let last = 0
while side < first + 2
  let low = nominal[side] - 0.016
  let high = nominal[side] + 0.016
  let level_hi = high
  let level_lo = low
  let step = 0
  while step < 8
    let middle = (low + high)/2
    if side < 2
      let xd = middle/0.3
      let xp = 0.65 + xd/2
      let xn = 0.65 - xd/2
      alter vx1p dc = $&xp
      alter vx1n dc = $&xn
      alter vx2p dc = 0.65
      alter vx2n dc = 0.65
    else
      let xd = middle/0.75
      let xp = 0.65 + xd/2
      let xn = 0.65 - xd/2
      alter vx1p dc = 0.65
      alter vx1n dc = 0.65
      alter vx2p dc = $&xp
      alter vx2n dc = $&xn
    end
    * two clocks of each quantizer at a held input; the second decisions count. Steps of at most
    * 10 ps throughout, so that no step crosses a latch decision.
    tran 10p 19.5n 0 10p
    let last = length(time) - 1
    meas tran tb_edge when v(ckb)=$&half rise=2
    meas tran tt_edge when v(ckt)=$&half rise=2
    let t_b = tb_edge - 20e-12
    let t_t = tt_edge - 20e-12
    * the quantizers' inputs and every comparator's own preamplifier input just before its edge
    let st = v(x1.stp) - v(x1.stn)
    let sb = v(x1.sbp) - v(x1.sbn)
    let gt1 = v(x1.xqt.gp1) - v(x1.xqt.gn1)
    let gt0 = v(x1.xqt.gp0) - v(x1.xqt.gn0)
    let gb1 = v(x1.xqb.gp1) - v(x1.xqb.gn1)
    let gb0 = v(x1.xqb.gp0) - v(x1.xqb.gn0)
    meas tran st_at find st at=$&t_t
    meas tran sb_at find sb at=$&t_b
    meas tran stp_at find v(x1.stp) at=$&t_t
    meas tran stn_at find v(x1.stn) at=$&t_t
    meas tran sbp_at find v(x1.sbp) at=$&t_b
    meas tran sbn_at find v(x1.sbn) at=$&t_b
    meas tran gt1_at find gt1 at=$&t_t
    meas tran gt0_at find gt0 at=$&t_t
    meas tran gb1_at find gb1 at=$&t_b
    meas tran gb0_at find gb0 at=$&t_b
    * the summer's output levels at rest, from the first run (x1 or x2 off zero alone moves no level)
    if side = first
      if step = 0
        let st_cm = (stp_at + stn_at)/2
        let sb_cm = (sbp_at + sbn_at)/2
      end
    end
    * every decision at a held input against the sign of its own input, beyond the comparator
    * bench's 5 mV. T's input is held only in its own searches: in B's, a first decision of B
    * that differs from the second steps Z, and sT is still moving when T samples it.
    if side < 2
      let g = gt1_at
      let q = v(qt1)[last] gt half
      let judged = judged + (abs(g) gt 0.005)
      let wrong = wrong + ((abs(g) gt 0.005) and (q ne (g gt 0)))
      let g = gt0_at
      let q = v(qt0)[last] gt half
      let judged = judged + (abs(g) gt 0.005)
      let wrong = wrong + ((abs(g) gt 0.005) and (q ne (g gt 0)))
    end
    let g = gb1_at
    let q = v(qb1)[last] gt half
    let judged = judged + (abs(g) gt 0.005)
    let wrong = wrong + ((abs(g) gt 0.005) and (q ne (g gt 0)))
    let g = gb0_at
    let q = v(qb0)[last] gt half
    let judged = judged + (abs(g) gt 0.005)
    let wrong = wrong + ((abs(g) gt 0.005) and (q ne (g gt 0)))
    * the searched comparator and its input level
    if side = 0
      let held = v(qt1)[last]
      let level = st_at
    end
    if side = 1
      let held = v(qt0)[last]
      let level = st_at
    end
    if side = 2
      let held = v(qb1)[last]
      let level = sb_at
    end
    if side = 3
      let held = v(qb0)[last]
      let level = sb_at
    end
    if held gt half
      let high = middle
      let level_hi = level
    else
      let low = middle
      let level_lo = level
    end
    let step = step + 1
  end
  * the threshold: between the input levels of the last decisions either side of it
  let found[side] = (level_lo + level_hi)/2
  let misses = misses + (low lt nominal[side] - 0.016 + 1e-4) + (high gt nominal[side] + 0.016 - 1e-4)
  let side = side + 1
end
* the searched pair's thresholds, their errors against +-75 mV and their span (150 mV nominal)
let thr_1 = found[first]*1e3
let thr_0 = found[first + 1]*1e3
let off_1 = thr_1 - 75
let off_0 = thr_0 + 75
let span = thr_1 - thr_0
if pair = 0
  echo "threshold_t1_mv = $&thr_1"
  echo "threshold_t0_mv = $&thr_0"
  echo "offset_t1_mv = $&off_1"
  echo "offset_t0_mv = $&off_0"
  echo "span_t_mv = $&span"
else
  echo "threshold_b1_mv = $&thr_1"
  echo "threshold_b0_mv = $&thr_0"
  echo "offset_b1_mv = $&off_1"
  echo "offset_b0_mv = $&off_0"
  echo "span_b_mv = $&span"
end
let offmax = max(abs(off_1), abs(off_0))
echo "offset_max_mv = $&offmax"
echo "st_cm_v = $&st_cm"
echo "sb_cm_v = $&sb_cm"
echo "search_misses = $&misses"
echo "decision_errors = $&wrong"
echo "decisions_judged = $&judged"
* 1 if a search ended at an end of its range, the pair is out of order, or a decision went against
* its own input: the thresholds then do not count
let misordered = found[first] le found[first + 1]
let threshold_flag = (misses + misordered + wrong) gt 0
echo "threshold_flag = $&threshold_flag"
.endc
.end
