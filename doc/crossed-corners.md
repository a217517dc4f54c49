# Crossed corners

The sign-off runs three locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, R and C high) and
ff_hot (ff, 1.98 V, 125 C, R and C low). The specification's ranges also allow the crossings below, where
process, supply, temperature and the passives do not move together. Each block's shortest bench was run
once at each of them, outside CI, with `signoff sim benches/crossed.toml BENCH --corner NAME` (the corners
are defined in benches/crossed.toml; it includes signoff/goava.toml, so every row is judged with its own
limit). Rows marked typical (a 60 deg phase margin, the op-amp's power) apply at tt only and are not
counted as misses here.

| corner | process | vdd | temp | R and C |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ff_hot_lv | ff | 1.62 V | 125 C | low |
| ss_hot | ss | 1.62 V | 125 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ss_rc_low | ss | 1.62 V | -40 C | low |
| ff_rc_high | ff | 1.98 V | 125 C | high |

## Op-amp and integrators (opamp_ac, integ, psrr, stability)

Run on the tree with the op-amp's 10/1 mirror units and the summer's 3.33 kohm sB units (int2's load).
Met everywhere after one repair, except as listed:

- psrr_opamp_sat_margin read 34 mV at ss_rc_low on the first pass: the op-amp's tail mirror, 5/1 units,
  left the input pair's tail out of saturation with low R. The mirror units are now 10/1: 70.5 mV (mended,
  the row runs at every corner).
- int2_gain_error_100khz reads 14.5% at ff_hot_lv and 14.0% at ff_cold, both at 125 C, against its 12%
  row: the same miss as at ff_hot (14.0%), listed with its attempts in doc/design-notes.md. At 1 MHz int2
  reads at most 4.9% (5% row), int1 at most 4.1% and 2.6% (5% and 3% rows).
- psrr_int1 is at least 62.3 dB (ss_rc_low, 30 mismatch samples) against 40 dB.
- int2_power reads 3.03 mW at ff_cold against the 2.5 mW row, which holds at tt only (the budget's typical
  figure); listed here, not a miss of a row.
- The smallest phase margins (45 deg rows) all fall at ss_rc_low, -40 C: int1 common mode 53.8 deg, int2
  common mode 55.5 deg, summer 55.8 deg, bias 59.2 deg, int1 differential 74.9 deg. The summer's figure
  overstates its margin: the stability deck's loop break leaves the 0.9 kohm resistor and the amplifier's
  input out of the loop (README, notes on the results table).

## Summer (summer bench)

Run on the tree with the summer's 3.33 kohm sB units. Every row met at every crossing except two, which stand listed:

- summer_saturation 46.5 mV at ss_rc_low (at least 50): the reference-side pair device of an amplifier
  (xbb) has its drain at the pfet mirror's diode, one Vsg below 1.62 V at -40 C. Mirror pfets of twice the
  width gave 98.4 mV there, but took weight_st_x2 at ff_hot_lv from 0.7177 to 0.7133 and HD3 at ff_hot_lv,
  -40 C from 53.2 to 51.0 dB, so the change was not kept.
- summer_weight_st_x2 0.7177 at ff_hot_lv (0.72 to 0.76): the amplifiers' loop gain is lowest at ff,
  125 C, 1.62 V, and the weight sits 4.3% under the resistor ratio of 0.75 (3.1% at tt).

Both are in signoff/pending under the project's own key crossed_summer.

## DAC, dacbias, bias, rcmon, dacdec (dac, dac_match, dacbias_loop, bias_dc, rcmon, dacdec benches)

Run with the gate line's current-driven loop (before the stacks' clamps became nfet junctions). Figures
per crossing: bias line current and saturation margin; the rcmon search's trim error; the dac bench's unit
current error, supply sensitivity, wake-up and saturation margin; dacbias's loop margin at -40 and 125 C;
the sigma of int1's T DAC against its B DAC over 10 mismatch samples. dacdec decoded every code right at
every crossing. The rcmon trim column is the replica's R*C at the chosen code (one resistor unit, one
31.6 um plate and the array's nominal law), not the integrators' own R*C (at ff, 1.98 V with R and C low,
int1's was 3.37 % from the aim: datasheet, Trim).

| corner | bias (uA / mV) | rcmon trim | dac (unit / %/V / wake / sat) | dacbias loop | dac_match sigma |
|---|---|---|---|---|---|
| ss_cold_hv | 18.36 / 75.3 | 0.37% | 0.387% / 11.8 / 1.248 us / 76.3 mV | 51.5, 56.4 deg | 0.0731% |
| ff_hot_lv | 21.84 / 52.8 | 1.88% | 0.080% / 8.25 / 0.915 us / 52.6 mV | 53.7, 52.6 deg | 0.0523% |
| ss_hot | 16.86 / 111.2 | 0.37% | 0.358% / 13.6 / 1.236 us / 69.7 mV | 53.9, 57.0 deg | 0.0586% |
| ff_cold | 23.76 / 66.6 | 0.17% | 0.416% / 7.58 / 0.677 us / 67.4 mV | 49.2, 52.2 deg | 0.0649% |
| ss_rc_low | 24.45 / 54.6 | 0.35% | 0.245% / 74.1 / 1.125 us / 4.3 mV | 63.4, 52.2 deg | 7.04% |
| ff_rc_high | 16.37 / 94.1 | 0.05% | 1.267% / 12.6 / 1.751 us / 85.4 mV | 49.0, 55.8 deg | 0.0598% |

What failed there, besides the supply sensitivity that misses at every corner (listed as
dac_supply_sensitivity):

- bias_sat_margin read 13.5 mV at ff_hot_lv on the first pass: the pass cascode. Mended (R_c and R_q
  shorter, design notes): 52.8 mV, and the row now runs at every corner.
- bias_line_current reads 24.45 uA at ss_rc_low against the row's 24 uA. This is the kit's resistor: the
  low-R corner (x0.85) and the resistor's temperature coefficient (x0.966 at -40 C) give vref/R = 24.4 uA,
  so the circuit does what it should and the row's bound does not allow for that crossing.
- At ss_rc_low the DAC units, 22% above nominal current at 1.62 V and -40 C, run out of gate drive: 4.3 mV
  of saturation margin, 74 %/V, and one mismatch sample of dac_match 22% off (sigma 7.04%).
- dac_wake is over its 1 us bound at ss_cold_hv, ss_hot, ss_rc_low and ff_rc_high (at most 1.751 us).
- dac_unit_current is 1.267% at ff_rc_high against 1%.
- dac_match sigma is 0.0731% at ss_cold_hv against 0.07%.
- rcmon's search lands the replica's R*C 1.88% off its aim at ff_hot_lv against 1.5%: at 1.62 V the count
  at code 29 falls from 284 to 282 and the search picks code 30; the readout drifts about 2 %/V with the supply.

These stand in signoff/pending under the project's own key crossed_dac.

## Quantizers and clock generator (cmp, clkgen_timing benches, nominal)

Run on the tree with the quantizers' complementary outputs and the 9.8 kohm cascoded threshold network,
without mismatch samples (the offset rows take their samples at the locked corners). Every row met at every
crossing:

| corner | cmp decision | threshold error | cmp saturation | decision errors | window match | clkgen pd current |
|---|---|---|---|---|---|---|
| ss_cold_hv | 140.2 ps | 1.62 mV | 154.0 mV | 0 | 0.16 ps | 8.9 nA |
| ff_hot_lv | 163.8 ps | 0.57 mV | 92.9 mV | 0 | 0.27 ps | 45.8 nA |
| ss_hot | 225.7 ps | 1.23 mV | 103.4 mV | 0 | 1.46 ps | 10.3 nA |
| ff_cold | 102.6 ps | 0.64 mV | 147.6 mV | 0 | 6.62 ps | 10.1 nA |
| ss_rc_low | 222.6 ps | 1.70 mV | 84.0 mV | 0 | 3.18 ps | 4.3 nA |
| ff_rc_high | 123.1 ps | 0.25 mV | 109.3 mV | 0 | 0.05 ps | 65.6 nA |

clkgen's launch setup and hold stay between 11.8 and 13.2 ns of the 12.5 ns half period at every crossing.

## Critical path (critpath bench, extracted core)

The core's layout extracted (capacitance only), the rest of the deck from kit cells; worst of -40 and
125 C at each crossing, against 5 ns. B decided from -1 to +1 and sT stepped two codes of Z everywhere
(critpath_decision 0).

| corner | ss_cold_hv | ff_hot_lv | ss_hot | ff_cold | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| delay | 4.49 ns | 3.67 ns | 4.89 ns | 3.27 ns | 3.92 ns | 4.23 ns |

All six runs are at 125 C; ss_hot equals the locked ss_cold corner's 4.89 ns, since both are slow, 1.62 V,
125 C with R and C high.

## Rerun with DAC Z from equal fingers and the summer's 128 fF compensation

After DAC Z's units and dacbias's line diode were rebuilt from one finger and the summer's compensation at
g grew to 128 fF, the critpath, summer and dac benches ran once more at each crossing (2026-12-21, `signoff
sim benches/crossed.toml BENCH --corner NAME`, on the tree of commit dfca79d). Critical path, extracted core,
worst of -40 and 125 C, and DAC Z's step per code of B at T's sampling instant (-40 C, 125 C):

| corner | ss_cold_hv | ff_hot_lv | ss_hot | ff_cold | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| delay | 4.58 ns | 3.90 ns | 4.82 ns | 3.51 ns | 4.16 ns | 4.34 ns |
| Z step, V a code | 0.2915, 0.2990 | 0.2878, 0.2950 | 0.2895, 0.2905 | 0.2920, 0.2970 | 0.2886, 0.3025 | 0.2894, 0.2922 |

- critpath_decision trips at ff_hot_lv, -40 C: B decides right, but sT steps 0.5757 V for two codes against
  the flag's 0.576 V (0.2878 V a code against the summer rows' 0.288 V). Everywhere else it holds, with
  0.1 to 0.5 % to spare at -40 C.
- summer: summer_z_settle reads 2.02 ns at ss_hot against 2 ns on the schematic (the larger compensation;
  the extracted critical path there is 4.82 ns against 5 ns); summer_weight_st_x2 0.7179 at ff_hot_lv and
  summer_saturation 46.4 mV at ss_rc_low, as before. Every other summer row met at every crossing.
- dac: as before, dac_wake over 1 us at ss_cold_hv (1.22 us), ss_hot (1.22), ss_rc_low (1.12) and
  ff_rc_high (1.74); dac_unit_current 1.14 % at ff_rc_high; the units out of gate drive at ss_rc_low (4.1 mV
  of saturation margin); dac_supply_sensitivity 7.7 to 76 %/V. DAC Z's unit current (against 14.94 uA
  scaled by the sourced line) is -0.9 to +1.3 % off, and -1.8 % at ss_rc_low.


## The trim at the crossed R and C corners

With the replica built from int1's plates and C1 carrying the op-amps' in-place excess, the sndr bench ran
at 27 C at the two crossings where R and C go against the process (2026-12-22, `signoff sim
benches/crossed.toml sndr --corner NAME --samples 0 --at temp=27`, on the files of commit a7bb0c2). Code, and int1's and int2's R*C in place against the aim:

| corner | before | after |
|---|---|---|
| ss_rc_low | 31: -1.51%, -1.28% | 31: -0.87%, -1.28% |
| ff_rc_high | 5: +3.81%, +6.73% | 3: -0.28%, +0.37% |

At ss_rc_low the integrators need C at 1.35 of nominal and the array ends at 1.33 (code 31), so the search
stops at the array's end; a wider trim law (a smaller fixed part or a sixth bit) would reach it. The other
benches were not run again at the crossings after this step's changes (the drawn mirrors of commit 77625d4
and int1's plates).

## Every block bench again (2026-12-22), and what was mended

Each block bench ran once more at each crossing on the files of commit 6dc4abb, nominal devices, and
dac_match with its ten samples (`signoff sim benches/crossed.toml BENCH --corner NAME --samples 0`, and
`signoff sim benches/crossed_core.toml core_thresholds --corner NAME` for the drawn thresholds; the six
crossings are in benches/crossed_corners.toml, which both files include). The benches: opamp_ac, integ,
psrr, stability, cmp, clkgen_timing, dacdec, dac_charge, dac_match, bias_dc, rcmon, startup and wake_ramp;
the summer, critpath, dac and dacbias_loop benches ran in the repairs below. Worst of the two
temperature ends where a row runs at both:

| row | ss_cold_hv | ff_hot_lv | ss_hot | ff_cold | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| opamp_a0 (dB) | 62.55 | 53.26 | 56.81 | 58.47 | 61.38 | 54.66 |
| opamp_gbw (MHz) | 398.4 | 355 | 231.9 | 610.6 | 593.9 | 228.3 |
| int1_gain_error_1mhz (%) | 2.19 | 2.63 | 2.22 | 2.59 | 2.56 | 2.25 |
| int2_gain_error_100khz (%) | 5.54 | 14.54 | 5.70 | 14.00 | 11.21 | 6.53 |
| stability_int1_cm (deg) | 71.6 | 63.8 | 65.5 | 67.7 | 53.8 | 73.8 |
| stability_bias (deg) | 65.5 | 61.0 | 65.8 | 60.8 | 59.2 | 66.7 |
| cmp_decision (ps) | 140.4 | 164.1 | 226.6 | 102.7 | 223.1 | 123.3 |
| cmp_saturation (mV) | 154.2 | 92.9 | 103.6 | 147.6 | 79.9 | 109.4 |
| core_threshold_error (mV, extracted) | 1.85 | 2.99 | 3.73 | 1.92 | 1.71 | 4.71 |
| bias_sat_margin (mV) | 75.3 | 52.8 | 111.2 | 66.6 | 54.6 | 94.1 |
| rcmon_trim (%) | 0.64 | 0.76 | 0.64 | 0.76 | 0.81 | 0.70 |
| wake_ramp_time (us) | 1.100 | 0.988 | 1.107 | 0.975 | 1.107 | 0.988 |

Every row of those benches met at every crossing except: int2_gain_error_100khz at ff, 125 C (ff_hot_lv
and ff_cold at 125 C; the ff_hot miss, listed); the DAC charge rows of dac_charge (dac_charge_supply 3.1
to 7.6 %/V, dac_level_error 0.077 to 0.43 %, dac_swap_zero_error 0.044 to 0.42 %, clkgen_window_supply up
to 287 ps/V; listed, and the bench's figures are in question, below); dac_match's sigma 0.074 to 0.104 %
(13.2 % at ss_rc_low, below); bias_line_current 24.45 uA at ss_rc_low (the kit's R, as before); and the
startup bench's bias_ready_early_ramp at ff_hot_lv, mended below. The rows that hold at typical only
(the typical phase margins, the block powers) are not counted. rcmon's search now lands within 0.81 % at
every crossing (1.88 % at ff_hot_lv before the replica was built from int1's plates).

Mended, each kept as a row where the crossing is the locked fast hot corner at 1.62 V:

- bias: on the 10 us ramp at ff_hot_lv ready pulsed high for 8 ns near 1.19 V, before the upper check saw
  vr run high. Ready now also waits for a supply check and rises near 1.48 V; ready_early 0 at ff_hot_lv
  and at the three corners (row bias_ready_early_ramp_low_supply).
- clkgen: vddl no longer floats in power-down (0.05 mV; row clkgen_vddl_power_down at both temperature
  ends).
- summer: the amplifiers rebuilt (design notes): summer_saturation 65.5 mV at ss_rc_low (46.5), weight_st_x2
  0.7265 (0.7179) and z_per_code 0.2910 V (0.2875) at ff_hot_lv, and the extracted critical path's flag
  clear there at -40 C (critpath 3.71 ns); every summer row met at five crossings and the three corners
  (rows summer_weight_st_x2_low_supply, summer_z_per_code_low_supply, critpath_decision_low_supply).

Still unmet, listed in signoff/pending:

- summer_z_settle 2.056 ns at ss_hot against 2.0 (2.025 before): the row now runs at both temperature ends,
  so ss_cold at 125 C, which is ss_hot, holds it as an open row.
- DAC (dac bench): dac_wake at ss_cold_hv 1.499 / 1.825 us, ss_hot 1.218, ss_rc_low 1.122 / 1.189,
  ff_rc_high 2.656 / 1.743 (-40 / 125 C); at ff_rc_high, -40 C the settled flag falls again after it rose
  and the units are 10.6 % low at 3 us, and at 125 C the unit error is 1.139 %; at ss_rc_low the units run
  out of gate drive (vgi 0.050 V, dac_saturation 4.1 mV, dac_match sigma 13.2 %). Three recorded attempts
  on dacbias did not hold at the locked corners; the unit's own size is the next step (design notes).
- dac_charge: the bench's codes now come from the count and its step control has converged (design
  notes); its figures at the crossings before that were the simulator's scatter. Run again after the bias
  block's reference OTA took a pair that keeps its gain at 1.62 V (design notes, the units' charge per volt
  at ss_cold), with clkgen's rstb on the second ck fall (`signoff sim benches/crossed.toml dac_charge
  --corner NAME --samples 0`, 2026-12-22, one at a time beside a CI run):

  | row | ss_cold_hv | ff_hot_lv | ss_hot | ff_cold | ss_rc_low | ff_rc_high |
  |---|---|---|---|---|---|---|
  | dac_charge_supply (%/V, at most 1) | 0.501 | 0.595 | 0.274 | 0.207 | 0.799 | 0.132 |
  | dac_level_error (%, at most 0.034) | 0.0474 | 0.0268 | 0.0433 | 0.0103 | 0.0048 | 0.0271 |
  | dac_swap_zero_error (%, at most 0.011) | 0.0362 | 0.0255 | 0.0262 | 0.0147 | 0.0212 | 0.0065 |
  | clkgen_window_supply (ps/V, at most 125) | 8.28 | 4.94 | 0.99 | 5.66 | 0.74 | 2.63 |

  The window width and the charge per volt now hold at every crossing (the charge per volt read 1.481 %/V at
  ss_rc_low before the pair changed); the level error misses at ss_cold_hv and ss_hot, and the swapped zero
  at five crossings, as at the locked corners, where both stay listed.
