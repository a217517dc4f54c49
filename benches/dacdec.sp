* dacdec: code-to-select truth, swap alternation, and sela/selb edge skew
* Sixteen 12.5 ns windows at 40 MHz; the code changes between windows. Window and codes come
* through kit buffers as from clkgen and the hold latches; each select drives two dac_cell inputs
* (10 fF each) and 10 fF of wire, a stand-in for the DAC units.
vddl vddl 0 {vdd}
vwin wsrc 0 pulse(0 {vdd} 10n 100p 100p 12.4n 25n)
xb1 wsrc 0 0 vddl vddl win sky130_fd_sc_hd__buf_2

* codes per window k (q1 q0): 0 +1 0 -1 0 0 +1 -1 0 +1 0 -1 0 0 -1 +1, changed at 25k ns
vq1 q1s 0 pwl(0 0 25n 0 25.1n {vdd} 50n {vdd} 50.1n 0 150n 0 150.1n {vdd} 175n {vdd} 175.1n 0
+ 225n 0 225.1n {vdd} 250n {vdd} 250.1n 0 375n 0 375.1n {vdd})
vq0 q0s 0 pwl(0 {vdd} 75n {vdd} 75.1n 0 100n 0 100.1n {vdd} 175n {vdd} 175.1n 0 200n 0 200.1n {vdd}
+ 275n {vdd} 275.1n 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0 375n 0 375.1n {vdd})
xb2 q1s 0 0 vddl vddl q1 sky130_fd_sc_hd__buf_1
xb3 q0s 0 0 vddl vddl q0 sky130_fd_sc_hd__buf_1

x1 vddl 0 q1 q0 win sela selb dacdec
csela sela 0 30f
cselb selb 0 30f

.control
set num_threads=1
save v(sela) v(selb) v(win) v(vddl) i(vddl)
tran 1p 420n 0 20p
linearize v(sela) v(selb) v(win) v(vddl) i(vddl)
let supply = v(vddl)[0]
let pwr = mean(-i(vddl)) * supply / 1u
let th = supply / 2
* codes as code + 1 (compose reads a minus sign as subtraction)
compose code values 1 2 1 0 1 1 2 0 1 2 1 0 1 1 0 2

* truth and swap alternation, sampled mid-window and before each window
let errors = 0
let lastzero = -1
let k = 0
let nboth = 0
let skew = 0
let sum_wa = 0
let n_wa = 0
let sum_wb = 0
let n_wb = 0
dowhile k < 16
  let c = code[k] - 1
  let imid = 16250 + 25000 * k
  let ipre = 5000 + 25000 * k
  let a = v(sela)[imid] gt th
  let b = v(selb)[imid] gt th
  let apre = v(sela)[ipre] gt th
  let bpre = v(selb)[ipre] gt th
  let errors = errors + (apre ne 1) + (bpre ne 0)
  if c = 1
    let errors = errors + (a ne 1) + (b ne 1)
  end
  if c = -1
    let errors = errors + (a ne 0) + (b ne 0)
  end
  if c = 0
    let errors = errors + (a eq b)
    if lastzero > -1
      let errors = errors + (a eq lastzero)
    end
    let lastzero = a
  end

* edge times on a 1 ps grid: 50% crossings counted from 0.5 ns before each window edge
  let s0 = 9500 + 25000 * k
  let e0 = 22000 + 25000 * k
  let ta0 = mean(v(sela)[s0, s0 + 2500] gt th) * 2501
  let tb0 = mean(v(selb)[s0, s0 + 2500] lt th) * 2501
  let ta1 = mean(v(sela)[e0, e0 + 2500] lt th) * 2501
  let tb1 = mean(v(selb)[e0, e0 + 2500] gt th) * 2501
  if a = 0
    let sum_wa = sum_wa + 12500 + ta1 - ta0
    let n_wa = n_wa + 1
  end
  if b = 1
    let sum_wb = sum_wb + 12500 + tb1 - tb0
    let n_wb = n_wb + 1
  end
  if (a = 0) & (b = 1)
    let nboth = nboth + 1
    let d0 = abs(ta0 - tb0)
    let d1 = abs(ta1 - tb1)
    if d0 > skew
      let skew = d0
    end
    if d1 > skew
      let skew = d1
    end
  end
  let k = k + 1
end
let width_diff = abs(sum_wa / n_wa - sum_wb / n_wb)
let width_a = sum_wa / n_wa / 1000
let width_b = sum_wb / n_wb / 1000
echo "code_errors = $&errors"
echo "both_switch_windows = $&nboth"
echo "sel_skew_ps = $&skew"
echo "pulse_a_ns = $&width_a"
echo "pulse_b_ns = $&width_b"
echo "pulse_diff_ps = $&width_diff"
echo "dacdec_uw = $&pwr"
.endc
.end
