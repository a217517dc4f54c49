* clkgen_timing: phase table, RZ window widths and their supply sensitivity, output launch,
* vddl droop, power, and power-down with the clock running
* Loads: the two dacdec blocks on wb and wt; stand-ins (estimates) of 60 fF per comparator clock,
* 30 fF per hold-latch clock, 1 pF per output pin, 10 fF on seqclk. The rest of the vddl logic
* (comparator latches, hold latches, DAC drivers) is a stand-in current: 0.4 mA plus a 10 mA peak
* at each clk edge, 2 mA on average. The held codes come from kit latches clocked by hb and ht.
vdd vdd 0 {vdd}
vpd pds 0 0
rpd pds pd 1k
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
rclk clks clk 50

x1 vdd 0 pd clk vddl ckb hb ckt ht wb wt dclk seqclk qb1 qb0 qt1 qt0 ob1 ob0 ot1 ot0 clkgen

* next stages
xdb vddl 0 qb1 qb0 wb sab sbb dacdec
xdt vddl 0 qt1 qt0 wt sat sbt dacdec
cwb wb 0 10f
cwt wt 0 10f
csab sab 0 30f
csbb sbb 0 30f
csat sat 0 30f
csbt sbt 0 30f
cckb ckb 0 60f
cckt ckt 0 60f
chb hb 0 30f
cht ht 0 30f
cdclk dclk 0 1p
cob1 ob1 0 1p
cob0 ob0 0 1p
cot1 ot1 0 1p
cot0 ot0 0 1p
cseq seqclk 0 10f
vmload vddl nload 0
iload nload 0 pulse(0.4m 10.4m 1.1n 0.5n 1.5n 1p 6.25n)

* hold-latch stand-ins: b1 and t1 toggle every period, b0 and t0 every other period
vdb1 db1 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
vdb0 db0 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
vdt1 dt1 0 pulse(0 {vdd} 3n 100p 100p 24.9n 50n)
vdt0 dt0 0 pulse(0 {vdd} 3n 100p 100p 49.9n 100n)
xhb1 db1 hb 0 0 vddl vddl qb1 sky130_fd_sc_hd__dlxtp_1
xhb0 db0 hb 0 0 vddl vddl qb0 sky130_fd_sc_hd__dlxtp_1
xht1 dt1 ht 0 0 vddl vddl qt1 sky130_fd_sc_hd__dlxtp_1
xht0 dt0 ht 0 0 vddl vddl qt0 sky130_fd_sc_hd__dlxtp_1

.control
set num_threads=1
save v(vdd) v(vddl) i(vdd) i(vmload) v(clks) i(vclk) ckb hb ckt ht wb wt dclk ob1 seqclk x1.ck sab sbt
tran 2p 290n 0 50p
linearize v(vdd) v(vddl) i(vdd) i(vmload) ckb hb ckt ht wb wt dclk ob1
let supply = v(vdd)[0]
let th = supply / 2
let dt = 2p

* phase at a reference edge, from (ckb, ckt) in the middle of the phase after clk edge 8
* clk edge n crosses 50% at 1.05 ns + 6.25 ns * n
let iref = floor((1.05n + 8.5 * 6.25n) / dt)
let b = v(ckb)[iref] gt th
let c = v(ckt)[iref] gt th
let pref = b * (1 - c) * 0 + b * c * 1 + (1 - b) * c * 2 + (1 - b) * (1 - c) * 3
let n0 = 12 - pref

* phase table, eight periods from the phase-0 edge n0
compose tckb values 1 1 0 0
compose thb values 1 0 0 0
compose tckt values 0 1 1 0
compose tht values 0 1 0 0
compose twb values 0 1 1 0
compose twt values 0 0 1 1
compose tdclk values 0 1 1 0
let errors = 0
let m = 0
dowhile m < 8
  let p = 0
  dowhile p < 4
    let i = floor((1.05n + (n0 + 4 * m + p + 0.5) * 6.25n) / dt)
    let errors = errors + ((v(ckb)[i] gt th) ne tckb[p]) + ((v(hb)[i] gt th) ne thb[p])
    let errors = errors + ((v(ckt)[i] gt th) ne tckt[p]) + ((v(ht)[i] gt th) ne tht[p])
    let errors = errors + ((v(wb)[i] gt th) ne twb[p]) + ((v(wt)[i] gt th) ne twt[p])
    let errors = errors + ((v(dclk)[i] gt th) ne tdclk[p])
    let p = p + 1
  end
  let m = m + 1
end

* clk edge to output edge, 50% to 50%, from the time each output spends past 50% in 2 ns
let span = 1000
let e0 = floor((1.05n + n0 * 6.25n) / dt)
let e1 = e0 + floor(6.25n / dt)
let e2 = e0 + floor(12.5n / dt)
let e3 = e0 + floor(18.75n / dt)
let d_ckb = 2000 - mean(v(ckb)[e0, e0 + span] gt th) * (span + 1) * 2
let d_hb = 2000 - mean(v(hb)[e0, e0 + span] gt th) * (span + 1) * 2
let d_ckt = 2000 - mean(v(ckt)[e1, e1 + span] gt th) * (span + 1) * 2
let d_ht = 2000 - mean(v(ht)[e1, e1 + span] gt th) * (span + 1) * 2
let d_wb = 2000 - mean(v(wb)[e1, e1 + span] gt th) * (span + 1) * 2
let d_wt = 2000 - mean(v(wt)[e2, e2 + span] gt th) * (span + 1) * 2
let d_dclk = 4000 - mean(v(dclk)[e1, e1 + 2 * span] gt th) * (2 * span + 1) * 2
compose dall values $&d_ckb $&d_hb $&d_ckt $&d_ht $&d_wb $&d_wt
let d_max = vecmax(dall)

* launch: ob1 toggles at every dclk fall; margins to the dclk rises 12.5 ns before and after
let setup = 1000
let hold = 1000
let m = 1
dowhile m < 7
  let e = e3 + m * floor(25n / dt)
  let wasup = v(ob1)[e] gt th
  let high = mean(v(ob1)[e, e + 2 * span] gt th) * (2 * span + 1) * 2
  let t_ob = (1 - wasup) * (4000 - high) + wasup * high
  let s = (12500 + d_dclk - t_ob) / 1000
  let h = (12500 - d_dclk + t_ob) / 1000
  if s < setup
    let setup = s
  end
  if h < hold
    let hold = h
  end
  let m = m + 1
end

* window widths from their duty over eight periods
let w0 = e0 + floor(3n / dt)
let w1 = w0 + floor(200n / dt)
let wbw = mean(v(wb)[w0, w1] gt th) * 25
let wtw = mean(v(wt)[w0, w1] gt th) * 25
let wdiff = abs(wbw - wtw) * 1000

* vddl, and power without the stand-in load
let drop = mean(v(vdd) - v(vddl)) * 1000
let droop = vecmax(v(vdd) - v(vddl)) * 1000
let pall = mean(-i(vdd) * v(vdd))
let pload = mean(i(vmload) * v(vddl))
let plogic = (pall - pload) / 1u

echo "phase_errors = $&errors"
echo "clk_to_out_max_ps = $&d_max"
echo "ckb_delay_ps = $&d_ckb"
echo "ckt_delay_ps = $&d_ckt"
echo "wb_delay_ps = $&d_wb"
echo "wt_delay_ps = $&d_wt"
echo "dclk_delay_ps = $&d_dclk"
echo "dout_setup_ns = $&setup"
echo "dout_hold_ns = $&hold"
echo "wb_width_ns = $&wbw"
echo "wt_width_ns = $&wtw"
echo "win_diff_ps = $&wdiff"
echo "vddl_drop_mv = $&drop"
echo "vddl_droop_mv = $&droop"
echo "logic_uw = $&plogic"

* window and unit pulse widths at vdd -+2.5%, from their duty over three periods
* B's code is held at -1 and T's at +1, so sela of B and selb of T pulse in every window
let vlo = supply * 0.975
let vhi = supply * 1.025
set vsup = "$&supply"
set vlo = "$&vlo"
set vhi = "$&vhi"
alter @vdb1[pulse] = [ 0 0 0 100p 100p 24.9n 50n ]
alter @vdb0[pulse] = [ 0 0 0 100p 100p 49.9n 100n ]
alter @vdt1[pulse] = [ $vsup $vsup 3n 100p 100p 24.9n 50n ]
alter @vdt0[pulse] = [ $vsup $vsup 3n 100p 100p 49.9n 100n ]
alter vdd dc = $vlo
tran 2p 120n 0 50p
linearize wb wt sab sbt
let k0 = floor(40n / 2p)
let k1 = floor(115n / 2p)
let wb_lo = mean(v(wb)[k0, k1] gt $vlo / 2) * 25000
let wt_lo = mean(v(wt)[k0, k1] gt $vlo / 2) * 25000
let sa_lo = mean(v(sab)[k0, k1] lt $vlo / 2) * 25000
let sb_lo = mean(v(sbt)[k0, k1] gt $vlo / 2) * 25000
set wb_lo = "$&wb_lo"
set wt_lo = "$&wt_lo"
set sa_lo = "$&sa_lo"
set sb_lo = "$&sb_lo"
alter vdd dc = $vhi
tran 2p 120n 0 50p
linearize wb wt sab sbt
let k0 = floor(40n / 2p)
let k1 = floor(115n / 2p)
let wb_hi = mean(v(wb)[k0, k1] gt $vhi / 2) * 25000
let wt_hi = mean(v(wt)[k0, k1] gt $vhi / 2) * 25000
let sa_hi = mean(v(sab)[k0, k1] lt $vhi / 2) * 25000
let sb_hi = mean(v(sbt)[k0, k1] gt $vhi / 2) * 25000
let wb_ppv = abs(wb_hi - $wb_lo) / ($vhi - $vlo)
let wt_ppv = abs(wt_hi - $wt_lo) / ($vhi - $vlo)
let sa_ppv = abs(sa_hi - $sa_lo) / ($vhi - $vlo)
let sb_ppv = abs(sb_hi - $sb_lo) / ($vhi - $vlo)
echo "wb_ps_per_v = $&wb_ppv"
echo "wt_ps_per_v = $&wt_ppv"
echo "unit_a_ps_per_v = $&sa_ppv"
echo "unit_b_ps_per_v = $&sb_ppv"

* power-down with the clock running; the stand-in load stops with the logic it stands for
alter vdd dc = $vsup
alter @iload[pulse] = [ 0 0 1.1n 0.5n 1.5n 1p 6.25n ]
alter vpd dc = $vsup
tran 0.1n 150n
let win = time gt 50n
let ipd = mean(-i(vdd) * win) / mean(win) / 1n
let iclk = mean(-i(vclk) * v(clks) * win) / mean(win) / $vsup / 1n
let o1 = vecmax(v(dclk) * win)
let o2 = vecmax(v(ob1) * win)
let o3 = vecmax(v(seqclk) * win)
compose outs values $&o1 $&o2 $&o3
let outmax = vecmax(outs)
let ckmax = vecmax(v(x1.ck) * win)
echo "pd_na = $&ipd"
echo "clk_pin_na = $&iclk"
echo "pd_out_v = $&outmax"
echo "pd_ck_v = $&ckmax"
.endc
.end
