# Goava blocks

Each file here holds one hand-written subcircuit on the kit's devices. This page fixes what the blocks
agree on: ports, levels, coefficients and budgets. The loop derivation in `model/` gives every coefficient
(`make model` prints them); the values below are the nominal ones from that run.

## Conventions

- Supplies: `vdd` is the analog and always-on supply (1.62 to 1.98 V), `vss` is ground. `vddl` is the
  clocked-logic supply behind clkgen's pd-controlled pfet header: it is near `vdd` while converting and
  collapses in power-down.
- Differential signals are named `...p`/`...n`; a "differential" value is `V(p) - V(n)`.
- Bias lines `ib_*` carry 20 uA each at nominal, sunk by `bias` out of the consumer. The consumer ends the
  line in its own diode-connected pfet (so the line sits about one pfet V_SG below `vdd`) and scales from
  there. Every line carries vref/R_ref times a ratio, so all currents follow the kit's R (this is what keeps
  the DAC coefficients equal to the input coefficient at every corner). With `pd` high the lines carry nothing.
- Levels (headroom at ss, 1.62 V, -40 C): no pair or switch works with its terminals near mid-rail. Nodes sit
  low (<= 0.40 V: pfet input pairs in their own n-well, nfet switches) or high (>= 0.95 V: nfet input pairs,
  pfet switches).
- Junction areas are given on every MOS (ad, as, pd, ps). Matched devices that must mismatch independently
  are separate instances, never `m` copies. Estimated wire loads are small capacitors marked as estimates.
- Instance names stay short (ngspice cuts device names to 21 characters in its tables). MOS instances whose
  names start with `xs` are switches and those starting with `xl` are logic or kit cells: the saturation
  check (`goava/satmargin.py`) skips them; every other MOS must be in saturation.

## Loop coefficients (model, nominal)

Time unit Ts = 12.5 ns (80 MS/s). Full scale is +-0.5 V differential at the pins, code +-1. The states are
scaled to x1 = 0.25 V and x2 = 0.20 V differential per code unit; the summer gives G = 0.15 V differential
per code unit at each quantizer, so the thresholds sit at +-75 mV differential and one LSB is 150 mV.

| item | value | realised as |
|---|---|---|
| input into int1 | k_in1 = 1.00069 | R_in1 = 39.44 kohm on chip, C1 (40 kohm as the 0.5 kohm source sees it) |
| input into int2 | k_in2 = -0.25021 | R_in2 = 315.2 kohm on chip, crossed, C2 |
| resonator int2 -> int1 | g = 0.008225 (f0 = 1.155 MHz) | R_g = 1.947 Mohm |
| int1 -> int2 | k = 1 | R_k = 40.0 kohm, C2 |
| C1, C2, nominal (code 16) | | 0.6246 pF, 0.3906 pF |
| DAC B -> int1, T -> int1 | 0.98528, 0.99246 | unit currents 6.154 uA, 6.199 uA (ratio 1.00729) |
| DAC B -> int2, T -> int2 | 1.99246, 1.49794 | unit currents 6.226 uA, 4.681 uA |
| summer, bottom (sB) | cB = 1 | sB = 0.750 x2 |
| summer, top (sT) | c1 = 0.49983, c2 = 0.99897 | sT = 0.2999 x1 + 0.7492 x2 |
| DAC Z (B's code into sT, no delay) | Z = 1.99178 | sT steps by -0.2988 V differential per code unit of B |

The input feeds both integrators so that channels B and T carry the signal with the same gain (1 at DC
in each); with the input into int1 alone they would carry 1.25 and 0.75, and a tone at f would have an
image at fs/2 - f.

Each integrating capacitor is a fixed part and a 5-bit array (trimcap), C = C_nom (0.648 + 0.022 code)
with code = rc_trim[4:0], so code 16 is nominal and one step is 2.2%. The array parts are switched on the
virtual-ground side by nfets and tied to vss when unused. The code is chosen once at 27 C so that R*C sits
near 0.984 of nominal; a system finds it through the replica R*C on rcmon, and every trim search in the
benches reads only that pin.

The virtual grounds carry the DAC units' mean current and, in int2, R_k's current from int1's outputs.
Current sinks from the op-amp's bias line take it (12.51 uA a side in int1, 18.41 uA in int2), so that
the virtual ground's conductance stays that of its input resistors.

A DAC is two units. Code +1 steers both units to the unit's `outp`, code 0 one to each side, code -1 both to
`outn`. Outside its RZ window a DAC holds unit a on `outp` and unit b on `outn` (zero, with the common-mode
current unchanged). The integrators' DAC units always deliver one unit current per side on average.

Signs at the top level: code +1 of B or T must lower x1 and x2 (unit `outp` goes to the integrator's `vgn`),
int2's outputs feed int1's resonator inputs crossed (int1 `fbp` = int2 `outn`), and the summer's relations are
as in the table, with x1 = V(int1.outp) - V(int1.outn) and x2 likewise.

## Timing (channel period 25 ns; clk = 160 MHz)

| signal | high | what |
|---|---|---|
| ckb | 0 - 12.5 ns | B's comparator latches while high, tracks while low |
| hb | 0 - 6.25 ns | B's hold latch transparent |
| ckt | 6.25 - 18.75 ns | T's comparator latches while high |
| ht | 6.25 - 12.5 ns | T's hold latch transparent |
| wb | 6.25 - 18.75 ns | B's RZ window (DAC B into int1, int2) |
| wt | 12.5 - 25 ns | T's RZ window |
| dclk | 6.25 - 18.75 ns | output clock; codes are launched at 18.75 ns |

B's decision reaches DAC Z at once (no window). The RZ windows of B and T come from identical cells, with
edges from same-polarity transitions, so that their widths differ by 8 ps at most and move little with vdd.

## Ports

| block | file | ports |
|---|---|---|
| opamp | opamp.sp | `vdd vss pd ib inp inn outp outn` |
| int1 | int1.sp | `vdd vss pd ib rst inp inn fbp fbn vgp vgn outp outn t4 t3 t2 t1 t0` |
| int2 | int2.sp | `vdd vss pd ib rst inp inn up un vgp vgn outp outn t4 t3 t2 t1 t0` (up, un: the macro's input) |
| trimcap | trimcap.sp | `out vg vss t4 t3 t2 t1 t0 t4n t3n t2n t1n t0n`, parameters `fixed`, `unit`, `sw` |
| summer | summer.sp | `vdd vss pd ib x1p x1n x2p x2n zp zn sbp sbn stp stn` |
| cmp | cmp.sp | `vdd vss vddl inp inn nb nl ck hold q` (preamplifier, tipping track-and-latch, hold latch) |
| quant | quant.sp | `vdd vss vddl ib inp inn ck hold q1 q0` (q1 = in > +LSB/2, q0 = in > -LSB/2) |
| dac_cell | dac.sp | `vdd vss vddl vg sel outp outn`, parameters `w`, `l` (sel high steers the unit to `outp`) |
| dacbias | dacbias.sp | `vdd vss pd ib vgi vgz` (gate lines of the integrators' units and of Z's) |
| dacdec | dacdec.sp | `vddl vss q1 q0 win sela selb` |
| core | core.sp | `vdd vss vddl pd ib_sum ib_qb ib_qt vgz x1p x1n x2p x2n ckb hb ckt ht qb1 qb0 qt1 qt0` |
| bias | bias.sp | `vdd vss pd vref ready ib_op1 ib_op2 ib_sum ib_qb ib_qt ib_dac` |
| clkgen | clkgen.sp | `vdd vss pd clk vddl ckb hb ckt ht wb wt dclk seqclk qb1 qb0 qt1 qt0 dout_b1 dout_b0 dout_t1 dout_t0` |
| goava | goava.sp | top, with the ports of the datasheet |
| wake_seq | ../rtl/wake_seq.sv | `clk pd ready int_rst valid` (instantiated in goava with `vdd vss` in front) |

## Power budget at typical (limit 23 mW)

int1 3.5 mW, int2 2.5, summer 4, quantizers 2.5, DACs 0.5, bias 0.5, clkgen and logic 1.5: 15 mW in all.
Power-down at ff, 1.98 V, 125 C (limit 5 uA, clock running): analog leakage 2.5 uA, sequencer and isolation
1.0, header leakage 0.5, clock pin 0.3.
