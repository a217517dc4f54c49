# Goava

Goava is a hard macro for a power-management chip: a second-order continuous-time delta-sigma ADC on SKY130
that digitises a multiphase buck's differential error voltage over a 2 MHz band at 80 MS/s. It is
time-interleaved by two with one shared chain of active-RC integrators (the single-path time-interleaved
modulator of "Time-Interleaved Continuous-Time Delta-Sigma Modulators", chapter 3), runs from the
controller's noisy 1.62 to 1.98 V rail from -40 to 125 C, and gives two 3-level codes every 25 ns with a
data clock and a data-valid flag. This is the first transistor-level cut: every block is designed and the
whole modulator converts on transistors at three corners of process, supply and temperature, with fixed-seed
mismatch where matching matters. The integrators carry a 5-bit capacitor trim that a system finds through a
replica R*C read in a test mode, and the core (both quantizers with their hold latches, DAC Z and the
summer) is drawn, checked in DRC and LVS and simulated extracted. A Python model of the loop's errors takes
each corner's block runs (the sndr bench) and gives the SNDR rows, and the wake-up sequencer has its own
self-checking bench, reset test and stock OpenROAD flow. What is not met yet, quantizer dither among it,
stands in signoff/pending.

## Block diagram

```
                      +-------------------------- resonator R_g ---------------------------+
                      v                                                                    |
 inp,inn -+-R_in1-> [ int1 ] --x1--R_k--> [ int2 ] --x2-+------------------------------+---+
          +-R_in2-------------------------> ^            |                              |
                      ^                     |            |                              |
                      | DAC B, DAC T        | DAC B, DAC T                              |
                      | (dac_cell x4)       | (dac_cell x4)          core               |
                      +----------+----------+         +--------------v------------------v-+
                                 |                    | summer: sB = cB x2                |
                          [ dacdec B, T ] <-- codes --|         sT = c1 x1 + c2 x2 - Z B  |
                                 ^                    | quant B (at 0 ns), quant T (6.25) |
                                 | wb, wt             | hold latches, DAC Z (B -> sT)     |
 clk --> [ clkgen: pd gate, Johnson counter, windows, +------------------------------------+
           hold and latch phases, output launch ] --> dout_b[1:0], dout_t[1:0], dclk
 vref --> [ bias: I = vref/R_ref, ready ] --> [ wake_seq (RTL) ] --> int_rst, valid
 pd ----> bias, clkgen's clock gate and header, wake_seq
 rc_trim[4:0] --> int1's and int2's capacitor arrays, and [ rcmon: replica R*C ] --> rcmon (while tm is high)
```

## Results

From the CI run of 2026-12-23 on commit b73616f (`bash .ci/run` in a fresh clone with an empty HOME, 8 cores:
`signoff run signoff/core.toml` ended SIGNOFF PASS, `signoff run signoff/goava.toml` SIGNOFF OPEN with 96 of
126 items passed, every failed item on signoff/pending, and the four planted faults caught). Each figure is
the worst over the corners and temperature ends the row names (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, -40 C,
R and C high; ff_hot: ff, 1.98 V, 125 C, R and C low). "from" names the netlist: extracted (the drawn core,
capacitance extracted), schematic, RTL, routed, or model; the sndr rows are the loop model on that corner's
block runs of the schematic. In goava.toml the critical path's deck holds the extracted core and kit
inverters that have no layout, so signoff names it schematic there; core.toml gives the same path extracted.
The drawn thresholds' bench searches one quantizer's pair a run (quantizer 0 is T, 1 is B).
Made by `python3 doc/results.py "CI run of 2026-12-23 (commit b73616f)" BUILD` from that run's values.

Not measured in that run: the loop bench stopped at its 15-minute time-out, the CI time budget's, at every
corner and in both mismatch samples, so dc_mean_typical, dc_mean, wakeup, pd_current, active_power and the
loop's own rows have no figure. The last CI run in which the loop ended at tt and ff_hot (2026-12-21, commit
5bb7fd6, with a 30-minute time-out, before the later circuit changes) gave a mean code error of 0 % FS at tt,
7.196 mW and 2.783 uA without the sequencer's 0.13 uA (signoff/pending, loop_time; doc/design-notes.md, Loop
bench).

Rows of the specification:

| row | limit | figure | where | from | run | status |
|---|---|---|---|---|---|---|
| critical_path_delay | at most 5 ns | 4.698 ns | ss_cold temp=125 | extracted | CI run of 2026-12-23 (commit b73616f), core.toml | met |
| critical_path_delay_stretch | at most 3.5 ns (stretch) | 4.698 ns | ss_cold temp=125 | extracted | CI run of 2026-12-23 (commit b73616f), core.toml | stretch, not reached (not binding) |
| dc_mean_typical | at most 1 % FS | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out (loop_time below); 0 % FS in the CI run on 5bb7fd6, where the time-out was 30 minutes and the loop at tt ended in 1,770 s |
| dc_mean | at most 1 % FS | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner (T12, loop_time below) |
| critical_path_delay | at most 5 ns | 4.697 ns | ss_cold temp=125 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| critical_path_delay_stretch | at most 3.5 ns (stretch) | 4.697 ns | ss_cold temp=125 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | stretch, not reached (not binding) |
| sndr_model | at least 54 dB | 53.5 dB | ss_cold temp=125 | model, on block runs of the schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | unmet, listed |
| sndr_model_mismatch | at least 54 dB | 52.91 dB | tt sample 2 | model, on block runs of the schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | unmet, listed |
| sndr_model_stretch | at least 57 dB (stretch) | 53.5 dB | ss_cold temp=125 | model, on block runs of the schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | stretch, not reached (not binding) |
| psrr_int1 | at least 40 dB | 62.34 dB | ss_cold sample 5 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| wakeup | at most 2 us | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner (T12, loop_time below) |
| pd_current | at most 5 uA | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out (loop_time below); 2.783 uA in the CI runs on e6b2e8e and 5bb7fd6, where the time-out was 30 minutes and the loop at ff_hot ended in 1,749 and 1,675 s |
| active_power | at most 23 mW | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out (loop_time below); 7.196 mW in the CI run on 5bb7fd6, where the time-out was 30 minutes and the loop at tt ended in 1,770 s |
| stability_int1_dm | at least 45 deg | 77.05 deg | ff_hot temp=-40 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| stability_int1_cm | at least 45 deg | 65.51 deg | ss_cold temp=-40 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| stability_int2_dm | at least 45 deg | 78.62 deg | ff_hot temp=-40 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| stability_int2_cm | at least 45 deg | 66.13 deg | ss_cold temp=-40 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| stability_summer | at least 45 deg | 72.35 deg | ss_cold temp=125 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met (note below) |
| stability_bias | at least 45 deg | 68.59 deg | ff_hot temp=-40 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| startup_bias | at most 1 us | 0.2352 us | ss_cold ramp_ns=10 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| seq_bench | at most 0 | 0  | tt | RTL | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| seq_reset | at most 0 | 0  | tt | RTL | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| flow_setup_slow | at least 0 ns | 17.38 ns | tt | routed | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| flow_hold_slow | at least 0 ns | 0.5897 ns | tt | routed | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| flow_setup_fast | at least 0 ns | 19.17 ns | tt | routed | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| flow_hold_fast | at least 0 ns | 0.1059 ns | tt | routed | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| flow_violations | at most 0 | 0  | tt | routed | CI run of 2026-12-23 (commit b73616f), goava.toml | met |

Notes on these rows:

- stability_summer: the stability deck (benches/stability/summer.sp) breaks the loop at the 0.9 kohm resistor xga (xgc) and drives the amplifier's gate from an ideal source through 1 F, so the source follower's output drives neither the resistor nor the amplifier's input; that pole is missing from the loop gain, and the figure overstates the summer's phase margin.

The project's own block rows:

| row | limit | figure | where | from | run | status |
|---|---|---|---|---|---|---|
| core_z_per_code | at least 0.288 V and at most 0.31 V | 0.2885 V | ss_cold temp=-40 | extracted | CI run of 2026-12-23 (commit b73616f), core.toml | met |
| core_threshold_error | at most 7.5 mV | 4.156 mV | ff_hot quantizer=1 | extracted | CI run of 2026-12-23 (commit b73616f), core.toml | met |
| core_threshold_checks | at most 0 | 0  | tt quantizer=0 | extracted | CI run of 2026-12-23 (commit b73616f), core.toml | met |
| loop_dac_selects | at most 0 | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| loop_vref_load | at most 5 uA | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| loop_code_stability | at most 0 | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| loop_thermometer | at most 0 | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| loop_held_thermometer | at most 0 | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| loop_decisions | at most 0 | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| loop_step_guide | at most 0 | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| loop_pd_steps | at most 20 ps | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| loop_pin_codes | at most 0 | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| loop_code_inputs | at most 0 | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| loop_replay_rms | at most 0.1 LSB | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| loop_replay_max | at most 0.25 LSB | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| loop_replay_first | at most 0.25 LSB | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| loop_mean_mismatch | at most 1 % FS | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| loop_decisions_mismatch | at most 0 | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| loop_replay_mismatch | at most 0.25 LSB | none | | schematic, with the extracted core (no figure) | CI run of 2026-12-23 (commit b73616f), goava.toml | open: not measured: the loop bench stops at its 15-minute time-out at every corner and mismatch sample; the replay rows are expected to miss as well, since the integrators' DAC charge is 93% (int1) and 87% (int2) of the model's over the first 64 samples after valid (tt, first step guide, before the clamp change) |
| wake_ramp_order | at most 0 | 0  | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| wake_ramp_time | at most 2 us | 1.257 us | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| small_dc_model | at most 0.05 % FS | 0.2 % FS | tt | model | CI run of 2026-12-23 (commit b73616f), goava.toml | unmet, listed |
| opamp_a0 | at least 50 dB | 53.6 dB | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| opamp_gbw | at least 200 MHz | 361.5 MHz | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| opamp_swing | at least 0.59 V | 0.8156 V | ss_cold temp=125 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| opamp_sat_margin | at least 50 mV | 104.2 mV | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| opamp_pd_current | at most 250 nA | 6.748 nA | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| int1_power | at most 3.5 mW | 2.294 mW | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| int2_power | at most 2.5 mW | 2.295 mW | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| integ_sat_margin | at least 50 mV | 97.7 mV | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| int1_vg_cm | at least 0.3 V and at most 0.4 V | 0.3618 V | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| int2_vg_cm | at least 0.3 V and at most 0.4 V | 0.3641 V | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| int1_out_cm | at least 0.6 V and at most 0.7 V | 0.6727 V | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| int2_out_cm | at least 0.6 V and at most 0.7 V | 0.6724 V | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| int1_gain_error_100khz | at most 5 % | 3.978 % | ff_hot temp=125 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| int1_gain_error_1mhz | at most 3 % | 2.587 % | ff_hot temp=125 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| int2_gain_error_100khz | at most 12 % | 14 % | ff_hot temp=125 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | unmet, listed |
| int2_gain_error_1mhz | at most 5 % | 4.808 % | ff_hot temp=125 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| int1_reset | at most 100 ns | 51.46 ns | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| int2_reset | at most 100 ns | 53.76 ns | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| psrr_opamp_sat_margin | at least 50 mV | 98.8 mV | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| stability_int1_dm_typical | at least 60 deg | 79.39 deg | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| stability_int1_cm_typical | at least 60 deg | 69.56 deg | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| stability_int2_dm_typical | at least 60 deg | 80.67 deg | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| stability_int2_cm_typical | at least 60 deg | 70.46 deg | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| critpath_decision | at most 0 | 0  | tt temp=-40 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| cmp_decision | at most 1000 ps | 223.9 ps | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| cmp_threshold_error | at most 7.5 mV | 0.6445 mV | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| quant_power | at most 1.25 mW | 0.399 mW | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| cmp_saturation | at least 50 mV | 95 mV | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| cmp_decisions | at most 0 | 0  | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| cmp_offset_sigma_q1 | at most 7.5 mV | 4.771 mV | tt, sigma of 10 samples | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| cmp_offset_sigma_q0 | at most 7.5 mV | 6.204 mV | tt, sigma of 10 samples | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| cmp_threshold_search | at most 0 | 0  | tt sample 1 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| cmp_threshold_order | at most 0 | 0  | tt sample 1 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| summer_z_settle | at most 2 ns | 2.056 ns | ss_cold temp=125 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | unmet, listed |
| summer_hd3_st | at least 50 dB | 62 dB | ss_cold temp=125 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| summer_hd3_sb | at least 50 dB | 65.99 dB | ss_cold temp=-40 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| summer_weight_st_x2 | at least 0.72 and at most 0.76 | 0.7289  | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| summer_weight_st_x1 | at least 0.288 and at most 0.306 | 0.2954  | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| summer_weight_sb_x2 | at least 0.72 and at most 0.76 | 0.7317  | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| summer_z_per_code | at least 0.288 V and at most 0.31 V | 0.293 V | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| summer_output_level | at least 1.05 V | 1.096 V | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| summer_power | at most 4 mW | 1.299 mW | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| summer_weight_st_x2_low_supply | at least 0.72 and at most 0.76 | 0.7265  | ff_hot vdd=1.62 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| summer_z_per_code_low_supply | at least 0.288 V and at most 0.31 V | 0.291 V | ff_hot vdd=1.62 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| critpath_decision_low_supply | at most 0 | 0  | ff_hot temp=-40 vdd=1.62 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| summer_saturation | at least 50 mV | 83.7 mV | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| dac_unit_current | at most 1 % | 0.3152 % | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| dac_supply_sensitivity | at most 1 %/V | 10.34 %/V | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | unmet, listed |
| dac_wake | at most 1 us | 1.218 us | ss_cold temp=125 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | unmet, listed |
| dac_saturation | at least 50 mV | 61.4 mV | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| dac_settled_flag | at most 0 | 0  | tt temp=-40 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| dacbias_loop_pm | at least 45 deg | 49.66 deg | ff_hot temp=-40 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| dac_charge_supply | at most 1 %/V | 0.694 %/V | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| dac_level_error | at most 0.034 % | 0.03419 % | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | unmet, listed |
| dac_swap_zero_error | at most 0.011 % | 0.03124 % | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | unmet, listed |
| dac_channel_mismatch | at most 0.07 % | 0.04267 % | tt, sigma of 10 samples | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| rcmon_rc_error | at most 0.5 % | 0.34 % | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| rcmon_trim | at most 1.5 % | 0.8291 % | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met (note below) |
| rcmon_off_current | at most 10 nA | 7.167 nA | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| bias_line_current | at least 16 uA and at most 24 uA | 21.84 uA | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| bias_line_spread | at most 1 % | 0.6459 % | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| bias_compliance | at most 1 % | 0.5581 % | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| bias_vref_load | at most 5000 nA | 0 nA | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| bias_power | at most 500 uW | 419.8 uW | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| bias_pd_current | at most 250 nA | 12.13 nA | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| bias_sat_margin | at least 50 mV | 61.4 mV | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| bias_ready_ramp | at most 0.6 us | 0.3596 us | ss_cold ramp_ns=10 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| bias_ready_early_ramp | at most 0 | 0  | tt ramp_ns=10 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| bias_ready_early_ramp_low_supply | at most 0 | 0  | ff_hot ramp_ns=10000 vdd=1.62 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| bias_settle_pd | at most 1 us | 0.2202 us | ss_cold ramp_ns=10 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| bias_ready_pd | at most 0.6 us | 0.3462 us | ss_cold ramp_ns=10 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| bias_ready_early_pd | at most 0 | 0  | tt ramp_ns=10 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| dacdec_truth | at most 0 | 0  | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| dacdec_pulse_match | at most 40 ps | 0.006067 ps | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| clkgen_phases | at most 0 | 0  | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| clkgen_window_match | at most 8 ps | 0.2 ps | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| clkgen_launch_setup | at least 10 ns | 12.75 ns | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| clkgen_launch_hold | at least 10 ns | 11.87 ns | ss_cold | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| clkgen_power | at most 1500 uW | 442.1 uW | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| clkgen_pd_current | at most 800 nA | 68.2 nA | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| clkgen_clock_pin | at most 300 nA | 38.41 nA | ff_hot | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| clkgen_vddl_power_down | at most 50 mV | 0.05704 mV | ss_cold temp=125 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| clkgen_window_supply | at most 125 ps/V | 6.667 ps/V | tt | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |
| sndr_rc_tracking | at least 0.95 and at most 1.05 | 1.012  | ss_cold temp=125 | schematic | CI run of 2026-12-23 (commit b73616f), goava.toml | met |

Notes on these rows:

- rcmon_trim: the figure is the kit's R*C with int1's own plates (its fixed plate and unit plates, of which rcmon's replica holds five copies) at the chosen code, times the design's in-place factor (goava.trim.IN_PLACE, 1.038: the op-amps' finite bandwidth adds about 2% to int1's R*C and 3.6% to int2's at tt), against the aim. The sndr bench fits each integrator's own R*C in place: at 27 C, hand runs of 2026-12-22 put both within 1% of the aim at tt, ss_cold, ff_hot and ff with R and C high, and 0.9 to 1.3% low at ss with R and C low, where the array ends (code 31).

The ideal loop, from `make model` (python3 -m model): SQNR at -3 dBFS, 500 kHz, 2 MHz band, 65,536
samples, is 54.5 dB for the prototype with a plain double zero at DC and 57.5 dB for the prototype with the
zero pair; the continuous-time two-channel loop with the input into both integrators gives 57.5 dB, and
57.91 dB averaged over six tones from 0.3 to 1.7 MHz (57.26 dB with the input into int1 alone). A tone's
image at fs/2 - f is -61.8 dBc (-12.1 dBc with the input into int1 alone).

Crossed corners, run by hand outside CI, are in doc/crossed-corners.md.

## Tools

The project needs `signoff`, the sign-off command installed on this machine: CI runs it whole on each
configuration in signoff/ (signoff/core.toml for the drawn core, signoff/goava.toml for the whole macro),
and only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the list of open items, signoff/pending. It also needs ngspice 45 with XSPICE and its d_cosim bridge to
Icarus Verilog, Icarus Verilog 13, Yosys with read_slang, Magic, Netgen and KLayout (which signoff runs
for DRC, LVS and extraction), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the sequencer's stock
flow on sky130hd), the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy, matplotlib, pytest and
gdstk (requirements.txt; .ci/run installs them into build/venv).

## Commands

The main job, the whole modulator on transistors at typical (the loop bench):

    make loop

The tests of the measurement code:

    make test

`make model` prints the loop's coefficients, components and ideal SQNR; `make tables` regenerates the
gm/ID and delay tables in sizing/; `make layout` writes the core's GDS to build/layout/core.gds; `make
flow` takes the sequencer through the stock flow into build/flow (its routed netlist must equal
rtl/wake_seq_routed.v, which sign-off checks); `make critpath`, `make psrr`, `make stability` and `make
startup` run the other benches at typical (`CORNER=ss_cold` for another corner); `signoff sim
signoff/goava.toml sndr --corner tt` runs the block runs and the model's SNDR; `make signoff` runs the
whole sign-off of both configurations, as CI does with `bash .ci/run`. The crossed corners of
doc/crossed-corners.md run by hand with `signoff sim benches/crossed.toml BENCH --corner NAME` (the drawn
core's benches with `benches/crossed_core.toml`; both take the corners from benches/crossed_corners.toml). `make
record` runs the loop on a -3 dBFS tone for 2,048 samples, hours at one thread, outside CI
(doc/long-record.md). `python3 doc/plots.py BUILD/signoff/goava/spec LABEL` remakes the datasheet's plots
from a sign-off run, and `python3 doc/error_budget.py` the error-budget table.

## Listed misses in the tests

`make test` keeps two test cases that fail as expected failures, each with its reason, rather than drop
them: in tests/test_errors.py, the plan's channel-mismatch figure (a 0.175% difference between int1's B
and T DACs gives -73.3 to -73.8 dBFS in the model, against the plan's -70) and the plan's cost of the
op-amps' gain and bandwidth (1.1 dB in the model, against about 0.5). Both are the plan's estimates that
the model does not bear out; neither fails CI.

## CI time

Each bench's run time at each corner in the CI run of 2026-12-23 on commit b73616f (8 cores, made by `python3
benches/run_times.py BUILD/signoff/goava/spec BUILD/signoff/core/spec` from its run folders). The whole CI run
took 76 minutes: make all (with the sequencer's flow) and the tests 3.7, the sign-off of core.toml 14.0 (its
spec check 13.8, the drawn thresholds' bench now two runs a corner side by side, one quantizer's pair each, 11
to 12 minutes a run), and goava.toml 58.3 (its spec check 55.7, the loop's 15-minute time-outs running beside
the other benches, then the planted faults 2.6). The run before (2026-12-22, commit 4ef7719) took 136 minutes,
over CI's 120: its drawn thresholds' bench searched all four thresholds in one run (21 to 23 minutes a corner),
the loop ran to a 30-minute time-out, and the planted trim fault ran the whole sndr bench at six corner and
temperature ends on the two cores that signoff gives each of three faults (38 minutes); that fault's row now
reads the rc_fit bench, the sndr bench's trim search and integrators' deck alone (1 to 2 minutes a run).

| bench | tt | ss_cold | ff_hot | all runs |
|---|---|---|---|---|
| bias_dc | 3 s | 6 s | 3 s | 11 s |
| clkgen_timing | 1.2 min (longest of 3) | 1.2 min (longest of 3) | 1.9 min (longest of 3) | 10.4 min |
| cmp | 1.2 min (longest of 11) | 1.1 min | 1.1 min | 14.1 min |
| critpath | 1.6 min (longest of 2) | 1.7 min (longest of 2) | 1.5 min (longest of 4) | 11.8 min |
| dac | 26 s (longest of 3) | 25 s (longest of 3) | 25 s (longest of 3) | 3.4 min |
| dac_charge | 13.7 min | 14.2 min | 13.2 min | 41.1 min |
| dac_match | 8 s (longest of 10) | - | - | 1.1 min |
| dacbias_loop | 2 s (longest of 2) | 3 s (longest of 2) | 3 s (longest of 2) | 13 s |
| dacdec | 31 s | 32 s | 29 s | 1.5 min |
| deadband | 1 s | - | - | 1 s |
| flow | 2.2 min | - | - | 2.2 min |
| integ | 14 s (longest of 3) | 14 s (longest of 3) | 14 s (longest of 3) | 1.8 min |
| loop | stopped (3 of 3) | stopped (1 of 1) | stopped (1 of 1) | 0 s |
| opamp_ac | 20 s (longest of 3) | 24 s (longest of 3) | 14 s (longest of 3) | 2.4 min |
| psrr | 2 s (longest of 31) | 8 s (longest of 31) | 2 s (longest of 31) | 5.1 min |
| rc_fit | 1.6 min (longest of 2) | 1.3 min (longest of 2) | 46 s (longest of 2) | 5.2 min |
| rcmon | 8 s | 6 s | 6 s | 20 s |
| seq | 0 s | - | - | 0 s |
| sndr | 13.3 min (longest of 12) | 13.5 min (longest of 2) | 13.9 min (longest of 2) | 193.9 min |
| stability | 8 s (longest of 3) | 9 s (longest of 2) | 8 s (longest of 2) | 54 s |
| startup | 16 s (longest of 2) | 17 s (longest of 2) | 18 s (longest of 3) | 1.6 min |
| summer | 36 s (longest of 3) | 33 s (longest of 3) | 32 s (longest of 4) | 4.9 min |
| wake_ramp | 6.8 min | 7.4 min | 6.2 min | 20.4 min |
| core_thresholds | 11.7 min (longest of 2) | 11.8 min (longest of 2) | 10.8 min (longest of 2) | 67.5 min |
| critpath (core) | 1.9 min (longest of 2) | 1.9 min (longest of 2) | 2.0 min (longest of 2) | 11.3 min |

Sum of all bench run times: 401.4 min, leaving out 5 stopped runs.
Whole run, first start to last end: 69.7 min.

All five of the loop's runs were stopped at their 15-minute time-out and printed nothing, so the table shows
them as stopped. With them the sum of all bench run times is about 476 minutes, against the 150 that a
two-core machine needs to end inside CI's 120 minutes: the loop misses its 15 minutes a corner
(signoff/pending, loop_time), and the whole run misses the 30 minutes that CI aims at (ci_time). After the
loop come sndr (194 minutes over its 16 runs, its DAC deck 76 to 86% of each), core_thresholds (68) and
dac_charge (41).

## Layout of the repository

blocks/ holds one subcircuit a file, with blocks/README.md for the ports, levels and coefficients they
share; benches/ the ngspice decks and command benches; sizing/ the gm/ID and delay tables with their
generators; model/ the loop derivation, the simulator and the model of the loop's errors; goava/ the
measurement code; rtl/ the sequencer and its routed netlist; tb/ the sequencer's bench and reset test; flow/
its stock OpenROAD flow; signoff/ the configurations, the locked limits and the open items; tests/ the
tests, their cases and the planted faults; doc/ the datasheet, the plots, the design notes and the review
table.
