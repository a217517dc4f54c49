* sndr dac: each integrator DAC's charge per RZ window for +1, -1 and both zeros, through clkgen,
* dacdec and dac_cell from the bias block, at vdd and at vdd stepped 2.5% toward mid-range
* The stimulus is the dac_charge bench's: codes 0, +1, -1, then zeros, one window a period, from kit
* flops on ckb and ckt that follow the count. The windows are found from the selects, not from rstb: the
* first fall of unit a's select after the -1 code leaves its flop opens the -1 window (the counter's phase
* after wake-up differs between mismatch samples by a clk edge). A window's period starts 3.125 ns before it opens. Windows 1 (+1), 2 (-1), 3 and
* 4 (zeros, opposite swap states: the swap flop toggles at every zero) are read; window 0 may hold the
* units' start from the operating point. Each unit's outp and outn go to their own meters at 0.35 V, so
* a window's differential charge is read whole; every unit is its own instance. The stepped run reads
* windows 1 and 2 only. The gate line vgi is printed where the reading starts and ends.

vdd vdd 0 {vdd}
vpdl pdls 0 0
rpdl pdls pdl 1k
vpd pds 0 pwl(0 {vdd} 2.3n {vdd} 2.4n 0)
rpd pds pd 1k
* clkgen holds vddl at vss in power-down, so the units' drivers wake from off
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


* the eight integrator units, outp and outn each to its own meter
vpb1a pb1a 0 0.35
vnb1a nb1a 0 0.35
vpb1b pb1b 0 0.35
vnb1b nb1b 0 0.35
vpt1a pt1a 0 0.35
vnt1a nt1a 0 0.35
vpt1b pt1b 0 0.35
vnt1b nt1b 0 0.35
vpb2a pb2a 0 0.35
vnb2a nb2a 0 0.35
vpb2b pb2b 0 0.35
vnb2b nb2b 0 0.35
vpt2a pt2a 0 0.35
vnt2a nt2a 0 0.35
vpt2b pt2b 0 0.35
vnt2b nt2b 0 0.35
xub1a vdd 0 vddl vgi sab sanb pb1a nb1a dac_cell w=29.58
xub1b vdd 0 vddl vgi sbb sbnb pb1b nb1b dac_cell w=29.58
xut1a vdd 0 vddl vgi sat sant pt1a nt1a dac_cell w=29.8
xut1b vdd 0 vddl vgi sbt sbnt pt1b nt1b dac_cell w=29.8
xub2a vdd 0 vddl vgi sab sanb pb2a nb2a dac_cell w=29.94
xub2b vdd 0 vddl vgi sbb sbnb pb2b nb2b dac_cell w=29.94
xut2a vdd 0 vddl vgi sat sant pt2a nt2a dac_cell w=22.47
xut2b vdd 0 vddl vgi sbt sbnt pt2b nt2b dac_cell w=22.47
* select wire estimates, as in goava
cw1 sab 0 10f
cw2 sanb 0 10f
cw3 sbb 0 10f
cw4 sbnb 0 10f
cw5 sat 0 10f
cw6 sant 0 10f
cw7 sbt 0 10f
cw8 sbnt 0 10f

* KLU: the same charges within 1e-5 of sparse, a third faster. Step control as in the dac_charge bench,
* whose figures at reltol 1e-3 and steps up to 200 ps were the simulator's scatter (design notes)
.options method=gear klu reltol=1e-4
.control
set num_threads=1
save v(vdd) v(vgi) rstd db0 dt0 sab sat
save i(vpb1a) i(vnb1a) i(vpb1b) i(vnb1b) i(vpt1a) i(vnt1a) i(vpt1b) i(vnt1b)
save i(vpb2a) i(vnb2a) i(vpb2b) i(vnb2b) i(vpt2a) i(vnt2a) i(vpt2b) i(vnt2b)
op
let supply = v(vdd)
set vnom = "$&supply"
setplot const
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
  if $run = 0
    tran 20p 160n 0 20p
  else
    tran 20p 110n 0 20p
  end
  echo "vdd_$run = $vrun"
  let th = $vrun / 2
  * the -1 window of B and of T from unit a's select after the -1 code leaves its flop (q0 falls)
  meas tran t_rd when v(rstd)=$&th rise=1
  meas tran c_b when v(db0)=$&th fall=1 from=$&t_rd
  meas tran c_t when v(dt0)=$&th fall=1 from=$&t_rd
  meas tran t_b when v(sab)=$&th fall=1 from=$&c_b
  meas tran t_t when v(sat)=$&th fall=1 from=$&c_t
  let tb = t_b - 53.125n
  let tt = t_t - 53.125n
  let kmax = 5 - 2 * $run
  let first = tb + 25n
  let last = tt + kmax * 25n
  meas tran vg0 find v(vgi) at=$&first
  meas tran vg1 find v(vgi) at=$&last
  let vgs = vg0 / 1m
  let vge = vg1 / 1m
  echo "vgi_start_mv_$run = $&vgs"
  echo "vgi_end_mv_$run = $&vge"
  * each unit's outp and outn charge over the period around windows 1 to 4, in fC
  let k = 1
  dowhile k < kmax
    let b0 = tb + k * 25n
    let b1 = b0 + 25n
    let c0 = tt + k * 25n
    let c1 = c0 + 25n
    let idx = 4 * $run + k
    meas tran qpb1a integ i(vpb1a) from=$&b0 to=$&b1
    meas tran qnb1a integ i(vnb1a) from=$&b0 to=$&b1
    meas tran qpb1b integ i(vpb1b) from=$&b0 to=$&b1
    meas tran qnb1b integ i(vnb1b) from=$&b0 to=$&b1
    meas tran qpt1a integ i(vpt1a) from=$&c0 to=$&c1
    meas tran qnt1a integ i(vnt1a) from=$&c0 to=$&c1
    meas tran qpt1b integ i(vpt1b) from=$&c0 to=$&c1
    meas tran qnt1b integ i(vnt1b) from=$&c0 to=$&c1
    meas tran qpb2a integ i(vpb2a) from=$&b0 to=$&b1
    meas tran qnb2a integ i(vnb2a) from=$&b0 to=$&b1
    meas tran qpb2b integ i(vpb2b) from=$&b0 to=$&b1
    meas tran qnb2b integ i(vnb2b) from=$&b0 to=$&b1
    meas tran qpt2a integ i(vpt2a) from=$&c0 to=$&c1
    meas tran qnt2a integ i(vnt2a) from=$&c0 to=$&c1
    meas tran qpt2b integ i(vpt2b) from=$&c0 to=$&c1
    meas tran qnt2b integ i(vnt2b) from=$&c0 to=$&c1
    let fc = qpb1a / 1f
    echo "qp_b1a_$&idx = $&fc"
    let fc = qnb1a / 1f
    echo "qn_b1a_$&idx = $&fc"
    let fc = qpb1b / 1f
    echo "qp_b1b_$&idx = $&fc"
    let fc = qnb1b / 1f
    echo "qn_b1b_$&idx = $&fc"
    let fc = qpt1a / 1f
    echo "qp_t1a_$&idx = $&fc"
    let fc = qnt1a / 1f
    echo "qn_t1a_$&idx = $&fc"
    let fc = qpt1b / 1f
    echo "qp_t1b_$&idx = $&fc"
    let fc = qnt1b / 1f
    echo "qn_t1b_$&idx = $&fc"
    let fc = qpb2a / 1f
    echo "qp_b2a_$&idx = $&fc"
    let fc = qnb2a / 1f
    echo "qn_b2a_$&idx = $&fc"
    let fc = qpb2b / 1f
    echo "qp_b2b_$&idx = $&fc"
    let fc = qnb2b / 1f
    echo "qn_b2b_$&idx = $&fc"
    let fc = qpt2a / 1f
    echo "qp_t2a_$&idx = $&fc"
    let fc = qnt2a / 1f
    echo "qn_t2a_$&idx = $&fc"
    let fc = qpt2b / 1f
    echo "qp_t2b_$&idx = $&fc"
    let fc = qnt2b / 1f
    echo "qn_t2b_$&idx = $&fc"
    let k = k + 1
  end
  let next = $run + 1
  set run = "$&next"
end
.endc
.end
