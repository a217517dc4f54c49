* dac_charge: each integrator unit's charge per RZ window through clkgen, dacdec and dac_cell, the
* unit joining and the unit leaving outp, at vdd and at vdd stepped 2.5% toward the middle of the
* specification's range (up from 1.62 V and 1.8 V, down from 1.98 V), so that both runs stay inside it
* Lines from the bias block, vddl from clkgen's header, units into virtual grounds at 0.35 V. Codes come
* from the count, as the comparators' do: kit flops on vddl, clocked by ckb (B) and ckt (T), released a
* little after rstb and armed as the count enters its phase 3, shift a one-hot pulse, and kit latches on
* hb and ht hold them; B and T run the same sequence, one window a period: 0, +1, -1, 0, 0 (the last two
* zeros of opposite swap state). Nothing in the code path is timed by a fixed-time source, so the codes
* follow the count wherever it starts. clkgen leaves power-down at 2.35 ns. The windows are found from
* the selects, not from rstb (the count's first edge after wake-up differs by a clk edge between runs:
* ss_cold, mismatch samples): the first fall of unit a's select after the -1 code leaves its flop opens
* window 2, and each period starts 3.125 ns before its window opens. The +1 window, the swapped zero and
* the count of select edges in the read periods are checked against that grid, and the +1 window against
* rstb; if any is off, the charge figures are not printed. Windows 1 to 4 are read: window 0 holds the
* units' start from the operating point. A window's charge is the unit's outp charge over the period
* around it. The gate line's drift over the read periods is printed (vgi_drift_mv).
vdd vdd 0 {vdd}
vpdl pdls 0 0
rpdl pdls pdl 1k
vpd pds 0 pwl(0 {vdd} 2.3n {vdd} 2.4n 0)
rpd pds pd 1k
* clkgen holds vddl at vss in power-down, so the units' drivers wake from off while the line loop
* (awake here throughout, on pdl) holds vgi (design notes).
vvref vrs 0 1.0
rvref vrs vref 1k
cvref vref 0 10p
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
rclk clks clk 50

xb vdd 0 pdl vref ok ready l1 l2 l3 l4 l5 ib ip bias
xd1 l1 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd2 l2 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd3 l3 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd4 l4 l4 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd5 l5 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
x1 vdd 0 pdl ib ip vgi vgz ok dacbias
* dacbias at its settled operating point: its flag held by a pull-up on the comparator node, where
* it sits once settled (the DC solution also has a balanced state, with the wake-up buffer half on,
* that no transient reaches)
rhold x1.s vdd 100k
xc vdd 0 pd clk vddl ck rstb ckb hb ckt ht jb jt dclk seqclk qb1 qb0 qt1 qt0 o1 o2 o3 o4 clkgen
xdb vddl 0 ck rstb jb qb1 qb0 sab sanb sbb sbnb dacdec
xdt vddl 0 ck rstb jt qt1 qt0 sat sant sbt sbnt dacdec
cck ckb 0 60f
cckt ckt 0 60f

* codes from the count. Every vddl flop can come up in either state while vddl rises (6 ns at ss_cold,
* after rstb at 5.0 ns): ckb's flop, which has no reset, glitched high and low at the first ck edge, and
* jt fell once during one tt run's wake-up, and either edge armed the codes a period early, into window
* 0. So the code flops are held in reset until rstd, rstb taken on two more clk falls by flops on vdd
* (as clkgen's rstb flop), when vddl and the count have settled; arm then rises as jt (the count's j1)
* next falls, as the count enters phase 3. At the next rise of each channel's clock the one-hot pulse
* (arm and not yet s) is taken, so +1 is held in the next window and, shifted one flop on, -1 in the
* one after; the codes are the flops' own outputs, as the comparators' are (q1 = +1, q0 = not -1), and
* switch only a clock-to-Q after ckb or ckt.
xr1 clk vdd rstb 0 0 vdd vdd r1 sky130_fd_sc_hd__dfrtn_1
xr2 clk r1 rstb 0 0 vdd vdd rstd sky130_fd_sc_hd__dfrtn_1
xca jt vddl rstd 0 0 vddl vddl arm sky130_fd_sc_hd__dfrtn_1
xsb ckb arm rstd 0 0 vddl vddl sb sbn sky130_fd_sc_hd__dfrbp_1
xgb arm sbn 0 0 vddl vddl gb sky130_fd_sc_hd__and2_1
xpb ckb gb rstd 0 0 vddl vddl db1 sky130_fd_sc_hd__dfrtp_1
xmb ckb db1 rstd 0 0 vddl vddl mb db0 sky130_fd_sc_hd__dfrbp_1
xst ckt arm rstd 0 0 vddl vddl st stn sky130_fd_sc_hd__dfrbp_1
xgt arm stn 0 0 vddl vddl gt sky130_fd_sc_hd__and2_1
xpt ckt gt rstd 0 0 vddl vddl dt1 sky130_fd_sc_hd__dfrtp_1
xmt ckt dt1 rstd 0 0 vddl vddl mt dt0 sky130_fd_sc_hd__dfrbp_1
xhb1 db1 hb 0 0 vddl vddl qb1 sky130_fd_sc_hd__dlxtp_1
xhb0 db0 hb 0 0 vddl vddl qb0 sky130_fd_sc_hd__dlxtp_1
xht1 dt1 ht 0 0 vddl vddl qt1 sky130_fd_sc_hd__dlxtp_1
xht0 dt0 ht 0 0 vddl vddl qt0 sky130_fd_sc_hd__dlxtp_1

* the eight integrator units, each outp to its own meter
vvg vg 0 0.35
vb1a mb1a 0 0.35
vb1b mb1b 0 0.35
vt1a mt1a 0 0.35
vt1b mt1b 0 0.35
vb2a mb2a 0 0.35
vb2b mb2b 0 0.35
vt2a mt2a 0 0.35
vt2b mt2b 0 0.35
xub1a vdd 0 vddl vgi sab sanb mb1a vg dac_cell w=29.58
xub1b vdd 0 vddl vgi sbb sbnb mb1b vg dac_cell w=29.58
xut1a vdd 0 vddl vgi sat sant mt1a vg dac_cell w=29.80
xut1b vdd 0 vddl vgi sbt sbnt mt1b vg dac_cell w=29.80
xub2a vdd 0 vddl vgi sab sanb mb2a vg dac_cell w=29.94
xub2b vdd 0 vddl vgi sbb sbnb mb2b vg dac_cell w=29.94
xut2a vdd 0 vddl vgi sat sant mt2a vg dac_cell w=22.47
xut2b vdd 0 vddl vgi sbt sbnt mt2b vg dac_cell w=22.47
* select wire estimates, as in goava
cw1 sab 0 10f
cw2 sanb 0 10f
cw3 sbb 0 10f
cw4 sbnb 0 10f
cw5 sat 0 10f
cw6 sant 0 10f
cw7 sbt 0 10f
cw8 sbnt 0 10f

* numerics: the figures are differences of about 0.03 fC in 77 fC and of a fraction of a ps. At the
* defaults (reltol 1e-3, steps up to 200 ps) they moved with any change of the time steps: at tt the
* same windows read 0.10 to 0.27% level error and 0.18 to 0.35% swapped zero as the count's start moved,
* and a window width moved 12 ps. At reltol 1e-4 and steps up to 20 ps, moving the count's start by one
* and two clk periods moves no figure by more than 0.001% (level), 0.002% (swapped zero), 0.01 %/V and
* 0.01 ps/V (tt, ss_cold); at tt, reltol 1e-5 with 200 ps steps agrees within 0.007% (level), 0.001%
* (swapped zero), 0.08 %/V and 1.1 ps/V (hand runs of 2026-12-22).
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(vgi) rstb rstd db0 dt0 sab sanb sbb sat sbt sbnt
save i(vb1a) i(vb1b) i(vt1a) i(vt1b) i(vb2a) i(vb2b) i(vt2a) i(vt2b)
op
let supply = v(vdd)
set vnom = "$&supply"
setplot const
let join = vector(8)
let leave = vector(8)
let swap = vector(8)
let wid = vector(4)
let edges = vector(2)
let slip = vector(2)
let drift = vector(2)
let faults = 0
let sgn = 1 - 2 * ($vnom gt 1.85)
compose scale values 1 1
let scale[1] = 1 + 0.025 * sgn
setplot op1
set run = 0
dowhile $run < 2
  let vrun = $vnom * const.scale[$run]
  set vrun = "$&vrun"
  alterparam vdd = $vrun
  reset
  tran 20p 160n 0 20p
  let th = $vrun / 2
  * window 2 (-1) of B and of T from unit a's select after the -1 code leaves its flop (q0 falls);
  * period k of B starts at tb + 25 ns k
  meas tran t_rst when v(rstb)=$&th rise=1
  meas tran t_rd when v(rstd)=$&th rise=1
  meas tran c_b when v(db0)=$&th fall=1 from=$&t_rd
  meas tran c_t when v(dt0)=$&th fall=1 from=$&t_rd
  meas tran t_b when v(sab)=$&th fall=1 from=$&c_b
  meas tran t_t when v(sat)=$&th fall=1 from=$&c_t
  let tb = t_b - 53.125n
  let tt = t_t - 53.125n
  * clk edges before the count starts, from the selects and as rstb would place them
  let n0 = floor((t_b - 1.05n) / 6.25n) - 9
  let const.edges[$run] = n0
  let const.slip[$run] = n0 - (floor((t_rst - 1.05n) / 6.25n) + 1)
  * select edges in periods 1 to 4: two falls of unit a's select (-1 and the swapped zero) and two
  * rises of unit b's (+1 and the swapped zero), for B and for T
  let n = length(time)
  let m = n - 2
  let t1 = time[1,n-1]
  let inb = (t1 gt (tb + 25n)) & (t1 lt (tb + 125n))
  let int = (t1 gt (tt + 25n)) & (t1 lt (tt + 125n))
  let x = v(sab) gt th
  let c = floor(mean(((x[0,m] - x[1,n-1]) gt 0.5) * inb) * (n - 1) + 0.5)
  let const.faults = const.faults + abs(c - 2)
  let x = v(sbb) gt th
  let c = floor(mean(((x[1,n-1] - x[0,m]) gt 0.5) * inb) * (n - 1) + 0.5)
  let const.faults = const.faults + abs(c - 2)
  let x = v(sat) gt th
  let c = floor(mean(((x[0,m] - x[1,n-1]) gt 0.5) * int) * (n - 1) + 0.5)
  let const.faults = const.faults + abs(c - 2)
  let x = v(sbt) gt th
  let c = floor(mean(((x[1,n-1] - x[0,m]) gt 0.5) * int) * (n - 1) + 0.5)
  let const.faults = const.faults + abs(c - 2)
  * the +1 window one period before the -1 window, and the swapped zero one or two periods after
  let f = tb + 25n
  meas tran p_b when v(sbb)=$&th rise=1 from=$&f
  let f = tt + 25n
  meas tran p_t when v(sbt)=$&th rise=1 from=$&f
  let f = t_b + 3.125n
  meas tran s_b when v(sab)=$&th fall=1 from=$&f
  let f = t_t + 3.125n
  meas tran s_t when v(sat)=$&th fall=1 from=$&f
  let off = abs(p_b - t_b + 25n) gt 1n
  * window 1 opens 34.4 ns after rstb or later (the count's first edge is 3.1 ns after rstb at the
  * earliest); before 28 ns the codes were armed before the count ran
  let off = off + ((p_b - t_rst) lt 28n)
  let off = off + (abs(p_t - t_t + 25n) gt 1n)
  let off = off + (abs(s_b - t_b - 25n) gt 1n) * (abs(s_b - t_b - 50n) gt 1n)
  let off = off + (abs(s_t - t_t - 25n) gt 1n) * (abs(s_t - t_t - 50n) gt 1n)
  let const.faults = const.faults + off
  * gate line over the read periods
  let f = tb + 25n
  let e = tt + 125n
  meas tran vg0 find v(vgi) at=$&f
  meas tran vg1 find v(vgi) at=$&e
  let const.drift[$run] = (vg1 - vg0) / 1m
  * outp charge of each unit over the periods around windows 1 (+1) to 4 (zeros)
  let k = 1
  dowhile k < 5
    let b0 = tb + k * 25n
    let b1 = b0 + 25n
    let c0 = tt + k * 25n
    let c1 = c0 + 25n
    meas tran qb1a integ i(vb1a) from=$&b0 to=$&b1
    meas tran qb1b integ i(vb1b) from=$&b0 to=$&b1
    meas tran qb2a integ i(vb2a) from=$&b0 to=$&b1
    meas tran qb2b integ i(vb2b) from=$&b0 to=$&b1
    meas tran qt1a integ i(vt1a) from=$&c0 to=$&c1
    meas tran qt1b integ i(vt1b) from=$&c0 to=$&c1
    meas tran qt2a integ i(vt2a) from=$&c0 to=$&c1
    meas tran qt2b integ i(vt2b) from=$&c0 to=$&c1
    let q = vector(8)
    let q[0] = qb1a
    let q[1] = qb1b
    let q[2] = qb2a
    let q[3] = qb2b
    let q[4] = qt1a
    let q[5] = qt1b
    let q[6] = qt2a
    let q[7] = qt2b
    if k = 1
      let qp = q
    end
    if k = 2
      let qm = q
    end
    if k = 3
      let qz = q
    end
    if k = 4
      let qs = q
    end
    let k = k + 1
  end
  * per DAC (int1 B, int2 B, int1 T, int2 T): unit b joins on +1, unit a leaves on -1, both swap.
  * Windows 3 and 4 are zeros of opposite swap state; which one is unswapped depends on how many zero
  * windows the swap flop saw after reset, so it is read from the charges: unswapped, unit a holds
  * outp through the window.
  let d = 0
  dowhile d < 4
    let a = 2 * d
    let b = a + 1
    let idx = 4 * $run + d
    let z = qz
    let w = qs
    if qz[$&a] - qz[$&b] < qs[$&a] - qs[$&b]
      let z = qs
      let w = qz
    end
    let const.join[$&idx] = (qp[$&b] - z[$&b]) / 1f
    let const.leave[$&idx] = (z[$&a] - qm[$&a]) / 1f
    let const.swap[$&idx] = ((w[$&a] + w[$&b]) - (z[$&a] + z[$&b])) / 1f
    let d = d + 1
  end
  * unit pulse widths at the select pairs: B's unit a in window 2 (-1), T's unit b in window 1 (+1)
  let w2 = tb + 50n
  let w1 = tt + 25n
  meas tran a0 when v(sab)=v(sanb) fall=1 from=$&w2
  meas tran a1 when v(sab)=v(sanb) rise=1 from=$&a0
  meas tran e0 when v(sbt)=v(sbnt) rise=1 from=$&w1
  meas tran e1 when v(sbt)=v(sbnt) fall=1 from=$&e0
  let ia = 2 * $run
  let ib = ia + 1
  let const.wid[$&ia] = (a1 - a0) / 1p
  let const.wid[$&ib] = (e1 - e0) / 1p
  let next = $run + 1
  set run = "$&next"
end

setplot const
* level error: +1 against -1, the joining against the leaving charge at vdd. Swapped zero: the zero
* window's charge with the units swapped against unswapped. Limits from the budget (Goava
* architecture, Budgets): design review T6 puts 0.34% of +1 against -1 at about -50 dBFS (20 dB above
* D6's -70 dBFS), and the tone scales with the error, so -70 dBFS (DAC mismatch between channels)
* allows 0.034% and -80 dBFS (middle-level error after unit swapping) allows 0.011%.
* Charge per volt: the stepped run against the run at vdd, per volt of the step.
let j = join
let l = leave
let level = 0
let swz = 0
let ppv = 0
let dv = 0.025 * $vnom
let d = 0
dowhile d < 4
  let h = 4 + d
  let lv = abs(j[$&d] - l[$&d]) / ((j[$&d] + l[$&d]) / 2) * 100
  let sw = abs(swap[$&d]) / j[$&d] * 100
  let pj = abs(j[$&h] - j[$&d]) / j[$&d] / dv * 100
  let pl = abs(l[$&h] - l[$&d]) / l[$&d] / dv * 100
  let level = max(level, lv)
  let swz = max(swz, sw)
  let ppv = max(ppv, max(pj, pl))
  let d = d + 1
end
let n0 = edges[0]
let sl = max(abs(slip[0]), abs(slip[1]))
let dr = max(abs(drift[0]), abs(drift[1]))
let jn = j[0]
let ln = l[0]
let wa = wid[0]
let wb = wid[1]
let wdiff = abs(wa - wb)
let sa = abs(wid[2] - wid[0]) / dv
let sb = abs(wid[3] - wid[1]) / dv
let vstep = $vnom * scale[1]
echo "vdd_step_v = $&vstep"
echo "wake_edges = $&n0"
echo "rstb_slip_edges = $&sl"
echo "window_faults = $&faults"
echo "vgi_drift_mv = $&dr"
if faults = 0
  echo "int1_b_join_fc = $&jn"
  echo "int1_b_leave_fc = $&ln"
  echo "level_err_pct = $&level"
  echo "swap_zero_err_pct = $&swz"
  echo "charge_pct_per_v = $&ppv"
  echo "unit_a_width_ps = $&wa"
  echo "unit_b_width_ps = $&wb"
  echo "win_diff_ps = $&wdiff"
  echo "unit_a_ps_per_v = $&sa"
  echo "unit_b_ps_per_v = $&sb"
  let sab = max(sa, sb)
  echo "unit_ps_per_v = $&sab"
end
.endc
.end
