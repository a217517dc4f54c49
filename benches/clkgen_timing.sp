* clkgen_timing: phase table after a pd release, RZ windows, output launch, vddl droop, power, and
* power-down with the clock running (the windows' supply sensitivity is in the dac_charge bench)
* Loads: the two dacdec blocks; 20 fF per select (two unit drivers and wire, estimates), 60 fF per
* comparator clock, 30 fF per hold-latch clock, 1 pF per output pin, 10 fF on seqclk. The rest of
* the vddl logic (comparator latches, hold latches) is a stand-in current: 0.4 mA plus a 10 mA peak
* at each clk edge, 2 mA on average. The held codes come from kit latches clocked by hb and ht.
* Edge times are interpolated crossings, so the steps can stay near 20 ps.
vdd vdd 0 {vdd}
vpd pds 0 pwl(0 {vdd} 20.3n {vdd} 20.4n 0)
rpd pds pd 1k
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
rclk clks clk 50

x1 vdd 0 pd clk vddl ck rstb ckb hb ckt ht jb jt dclk seqclk qb1 qb0 qt1 qt0 ob1 ob0 ot1 ot0 clkgen

* next stages
xdb vddl 0 ck rstb jb qb1 qb0 sab sanb sbb sbnb dacdec
xdt vddl 0 ck rstb jt qt1 qt0 sat sant sbt sbnt dacdec
csab sab 0 20f
csanb sanb 0 20f
csbb sbb 0 20f
csbnb sbnb 0 20f
csat sat 0 20f
csant sant 0 20f
csbt sbt 0 20f
csbnt sbnt 0 20f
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
* The stand-in starts with the logic it stands for, after pd falls: an ideal current source on a
* vddl whose header is off would pull vddl below ground and draw its 0.4 mA through the header's
* off channel and the junctions, which no real latch does in power-down.
iload0 nload 0 pwl(0 0 20.4n 0 20.5n 0.4m)
iload nload 0 pulse(0 10m 26.1n 0.5n 1.5n 1p 6.25n)

* hold-latch stand-ins: B holds -1; T starts at +1 and toggles to -1 and back every other period
* from 53 ns, for the launch check (a window only shows with a code of +1 or -1)
vdb1 db1 0 0
vdb0 db0 0 0
vdt1 dt1 0 pulse({vdd} 0 53n 100p 100p 49.9n 100n)
vdt0 dt0 0 pulse({vdd} 0 53n 100p 100p 49.9n 100n)
xhb1 db1 hb 0 0 vddl vddl qb1 sky130_fd_sc_hd__dlxtp_1
xhb0 db0 hb 0 0 vddl vddl qb0 sky130_fd_sc_hd__dlxtp_1
xht1 dt1 ht 0 0 vddl vddl qt1 sky130_fd_sc_hd__dlxtp_1
xht0 dt0 ht 0 0 vddl vddl qt0 sky130_fd_sc_hd__dlxtp_1

.control
set num_threads=1
save v(vdd) v(vddl) i(vdd) i(vmload) v(clks) i(vclk) ckb hb ckt ht dclk ot0 seqclk rstb sab sanb sbb sbnb sat sant sbt sbnt
tran 20p 95n 0 100p
linearize rstb ckb hb ckt ht dclk seqclk sab sanb sbb sbnt sat sant sbt ot0 v(clks) i(vclk) v(vdd) v(vddl) i(vdd) i(vmload)
let supply = v(vdd)[0]
let th = supply / 2

* clk edge n crosses 50% at 1.05 ns + 6.25 ns * n; pd falls at 20.35 ns, between edges 3 and 4.
* rstb rises at a ck fall once vddl is up, and the count leaves 00 at the next clk edge n0 (phase 0)
meas tran t_rst when v(rstb)=$&th rise=1
let n0 = floor((t_rst - 1.05n) / 6.25n) + 1
let wake_edges = n0
let reset_errors = (n0 lt 4) | (n0 gt 6)

* phase table from edge n0 on, two periods; the window of B is sela low or selb high, T's alike
let dt = 20p
compose tckb values 1 1 0 0
compose thb values 1 0 0 0
compose tckt values 0 1 1 0
compose tht values 0 1 0 0
compose twb values 0 1 1 0
compose twt values 0 0 1 1
compose tdclk values 0 1 1 0
let errors = reset_errors
let m = 0
dowhile m < 2
  let p = 0
  dowhile p < 4
    let i = floor((1.05n + (n0 + 4 * m + p + 0.5) * 6.25n) / dt)
    let wbv = (v(sab)[i] lt th) | (v(sbb)[i] gt th)
    let wtv = (v(sat)[i] lt th) | (v(sbt)[i] gt th)
    let errors = errors + ((v(ckb)[i] gt th) ne tckb[p]) + ((v(hb)[i] gt th) ne thb[p])
    let errors = errors + ((v(ckt)[i] gt th) ne tckt[p]) + ((v(ht)[i] gt th) ne tht[p])
    let errors = errors + (wbv ne twb[p]) + (wtv ne twt[p])
    let errors = errors + ((v(dclk)[i] gt th) ne tdclk[p])
    let p = p + 1
  end
  let m = m + 1
end

* launch: T's code changes at 53 ns and reaches ot0 at a dclk fall; margins to the dclk rises after
* it and 25 ns before that
meas tran o1 when v(ot0)=$&th cross=1 from=60n
meas tran d3 when v(dclk)=$&th rise=1 from=$&o1
let setup = d3 - o1
let hold = o1 - d3 + 25n
let s1 = setup / 1n
let h1 = hold / 1n

* window widths at the pair crossings: B's unit a (code -1 windows), T's unit b (every window)
meas tran a0 when v(sab)=v(sanb) fall=1 from=30n
meas tran a1 when v(sab)=v(sanb) rise=1 from=$&a0
meas tran b0 when v(sbt)=v(sbnt) rise=1 from=30n
meas tran b1 when v(sbt)=v(sbnt) fall=1 from=$&b0
let wa = (a1 - a0) / 1n
let wb = (b1 - b0) / 1n
let wdiff = abs(a1 - a0 - b1 + b0) / 1p

* vddl, and power without the stand-in load, after the wake
let win = time gt 40n
let drop = mean((v(vdd) - v(vddl)) * win) / mean(win) * 1000
let droop = vecmax((v(vdd) - v(vddl)) * win) * 1000
let pall = mean(-i(vdd) * v(vdd) * win) / mean(win)
let pload = mean(i(vmload) * v(vddl) * win) / mean(win)
let plogic = (pall - pload) / 1u

echo "phase_errors = $&errors"
echo "wake_edges = $&wake_edges"
echo "dout_setup_ns = $&s1"
echo "dout_hold_ns = $&h1"
echo "unit_a_width_ns = $&wa"
echo "unit_b_width_ns = $&wb"
echo "win_diff_ps = $&wdiff"
echo "vddl_drop_mv = $&drop"
echo "vddl_droop_mv = $&droop"
echo "logic_uw = $&plogic"

* power-down with the clock running: the first 20 ns of the run, from the operating point with pd high
let win = (time gt 4.1n) & (time lt 16.6n)
let ipd = mean(-i(vdd) * win) / mean(win) / 1n
let iclk = mean(-i(vclk) * v(clks) * win) / mean(win) / supply / 1n
let o1 = vecmax(v(dclk) * win)
let o2 = vecmax(v(ot0) * win)
let o3 = vecmax(v(seqclk) * win)
compose outs values $&o1 $&o2 $&o3
let outmax = vecmax(outs)
echo "pd_na = $&ipd"
echo "clk_pin_na = $&iclk"
echo "pd_out_v = $&outmax"
let vlpd = vecmax(v(vddl) * win) * 1000
echo "vddl_pd_mv = $&vlpd"
.endc
.end
