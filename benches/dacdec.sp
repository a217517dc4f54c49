* dacdec: code-to-select truth, swap alternation, and the widths of unit a's and unit b's pulses
* Sixteen windows at 40 MHz; the code changes in the phase after each window. ck, the window phase
* and the codes come through kit buffers as from clkgen and the hold latches; each select drives two
* unit drivers and wire, 20 fF (estimate).
vddl vddl 0 {vdd}
vck cks 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
xb0 cks 0 0 vddl vddl ck sky130_fd_sc_hd__clkbuf_4
vrst rsts 0 pwl(0 0 0.5n 0 0.6n {vdd})
xb4 rsts 0 0 vddl vddl rstb sky130_fd_sc_hd__buf_1
* wn high in phases 0 and 1 (edges 4m and 4m+1), as clkgen's jb
vwn wns 0 pulse(0 {vdd} 1.35n 100p 100p 12.4n 25n)
xb1 wns 0 0 vddl vddl wn sky130_fd_sc_hd__buf_2

* codes per window m (q1 q0): 0 +1 0 -1 0 0 +1 -1 0 +1 0 -1 0 0 -1 +1, changed 0.8 ns after edge 4m-1
vq1 q1s 0 pwl(0 0 20.8n 0 20.9n {vdd} 45.8n {vdd} 45.9n 0 145.8n 0 145.9n {vdd} 170.8n {vdd} 170.9n 0
+ 220.8n 0 220.9n {vdd} 245.8n {vdd} 245.9n 0 370.8n 0 370.9n {vdd})
vq0 q0s 0 pwl(0 {vdd} 70.8n {vdd} 70.9n 0 95.8n 0 95.9n {vdd} 170.8n {vdd} 170.9n 0 195.8n 0 195.9n
+ {vdd} 270.8n {vdd} 270.9n 0 295.8n 0 295.9n {vdd} 345.8n {vdd} 345.9n 0 370.8n 0 370.9n {vdd})
xb2 q1s 0 0 vddl vddl q1 sky130_fd_sc_hd__buf_1
xb3 q0s 0 0 vddl vddl q0 sky130_fd_sc_hd__buf_1

x1 vddl 0 ck rstb wn q1 q0 sela selan selb selbn dacdec
csela sela 0 20f
cselan selan 0 20f
cselb selb 0 20f
cselbn selbn 0 20f

.control
set num_threads=1
save v(sela) v(selan) v(selb) v(selbn) v(vddl) i(vddl)
tran 10p 420n 0 50p
linearize v(sela) v(selan) v(selb) v(selbn) v(vddl) i(vddl)
let supply = v(vddl)[0]
let pwr = mean(-i(vddl)) * supply / 1u
let th = supply / 2
* codes as code + 1 (compose reads a minus sign as subtraction)
compose code values 1 2 1 0 1 1 2 0 1 2 1 0 1 1 0 2

* window m runs from edge 4m+1 to 4m+3 (edge k near 1.3 ns + 6.25 ns k): sampled in its middle and
* in the phase before it; edge times from the pair crossings on the 10 ps grid, interpolated
let errors = 0
let lastzero = -1
let k = 0
let sum_wa = 0
let n_wa = 0
let sum_wb = 0
let n_wb = 0
let da = v(sela) - v(selan)
let db = v(selb) - v(selbn)
dowhile k < 16
  let c = code[k] - 1
  let imid = floor((1.3n + (16 * k + 10) * 6.25n / 4) / 10p)
  let ipre = floor((1.3n + (16 * k + 2) * 6.25n / 4) / 10p)
  let a = v(sela)[imid] gt th
  let b = v(selb)[imid] gt th
  let errors = errors + ((v(sela)[ipre] gt th) ne 1) + ((v(selb)[ipre] gt th) ne 0)
  let errors = errors + ((v(selan)[imid] gt th) eq a) + ((v(selbn)[imid] gt th) eq b)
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
  let s0 = floor((1.3n + (4 * k + 1) * 6.25n - 1n) / 10p)
  let s1 = floor((1.3n + (4 * k + 3) * 6.25n - 1n) / 10p)
  if a = 0
    let j = s0
    dowhile da[j + 1] gt 0
      let j = j + 1
    end
    let t0 = j + da[j] / (da[j] - da[j + 1])
    let j = s1
    dowhile da[j + 1] lt 0
      let j = j + 1
    end
    let t1 = j + da[j] / (da[j] - da[j + 1])
    let sum_wa = sum_wa + (t1 - t0) * 10
    let n_wa = n_wa + 1
  end
  if b = 1
    let j = s0
    dowhile db[j + 1] lt 0
      let j = j + 1
    end
    let t0 = j + db[j] / (db[j] - db[j + 1])
    let j = s1
    dowhile db[j + 1] gt 0
      let j = j + 1
    end
    let t1 = j + db[j] / (db[j] - db[j + 1])
    let sum_wb = sum_wb + (t1 - t0) * 10
    let n_wb = n_wb + 1
  end
  let k = k + 1
end
let width_a = sum_wa / n_wa / 1000
let width_b = sum_wb / n_wb / 1000
let width_diff = abs(sum_wa / n_wa - sum_wb / n_wb)
echo "code_errors = $&errors"
echo "pulse_a_ns = $&width_a"
echo "pulse_b_ns = $&width_b"
echo "pulse_diff_ps = $&width_diff"
echo "dacdec_uw = $&pwr"
.endc
.end
