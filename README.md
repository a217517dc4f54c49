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
summer) is drawn, checked in DRC and LVS and simulated extracted. The sndr bench, the sequencer's own bench
and flow, and quantizer dither come next (signoff/pending lists them).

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

From the sign-off run of 2026-12-20 (`signoff run signoff/goava.toml`, the whole run, schematic netlists
with estimated wire loads; its table is build/signoff/goava/spec/table.md). Each figure is the worst over
the corners the row names (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, -40 C, R and C high; ff_hot: ff, 1.98 V,
125 C, R and C low). Unmet rows stand in signoff/pending with their reason.

Made by `python3 doc/results.py` from that run's values.

| row | limit | figure | where | from | status |
|---|---|---|---|---|---|
| dc_mean_typical | at most 1 % FS | 0.3906 % FS | tt | schematic | met |
| dc_mean | at most 1 % FS | 2.734 % FS | ss_cold | schematic | unmet (listed) |
| critical_path_delay | at most 5 ns | 2.008 ns | ss_cold temp=125 | schematic | met; the row asks for the extracted core, which is not drawn yet |
| critical_path_delay_stretch | at most 3.5 ns (stretch) | 2.008 ns | ss_cold temp=125 | schematic | met; the row asks for the extracted core, which is not drawn yet |
| sndr_model | at least 54 dB | none | | | open, not built yet |
| sndr_model_mismatch | at least 54 dB | none | | | open, not built yet |
| sndr_model_stretch | at least 57 dB (stretch) | none | | | open, not built yet |
| psrr_int1 | at least 40 dB | 55.47 dB | ss_cold sample 11 | schematic | met |
| wakeup | at most 2 us | 1.377 us | ss_cold | schematic | met |
| pd_current | at most 5 uA | 3.424 uA | ff_hot | schematic | met |
| active_power | at most 23 mW | 4.978 mW | tt | schematic | met |
| stability_int1_dm | at least 45 deg | 73.76 deg | ff_hot temp=-40 | schematic | met |
| stability_int1_cm | at least 45 deg | 73.24 deg | ss_cold temp=-40 | schematic | met |
| stability_int2_dm | at least 45 deg | 76.2 deg | ff_hot temp=-40 | schematic | met |
| stability_int2_cm | at least 45 deg | 74.23 deg | ss_cold temp=-40 | schematic | met |
| stability_summer | at least 45 deg | 61.45 deg | tt temp=-40 | schematic | met |
| stability_bias | at least 45 deg | 60.02 deg | ff_hot temp=-40 | schematic | met |
| startup_bias | at most 1 us | 0.2183 us | ss_cold ramp_ns=10 | schematic | met |
| seq_bench | at most 0  | none | | | open, not built yet |
| seq_reset | at most 0  | none | | | open, not built yet |
| flow_setup_slow | at least 0 ns | none | | | open, not built yet |
| flow_hold_slow | at least 0 ns | none | | | open, not built yet |
| flow_setup_fast | at least 0 ns | none | | | open, not built yet |
| flow_hold_fast | at least 0 ns | none | | | open, not built yet |
| flow_violations | at most 0  | none | | | open, not built yet |

pd_current leaves out the co-simulated sequencer's own leakage until its routed netlist exists (listed as
sequencer_leakage). The critical-path rows ask for the extracted core; the figure here is the schematic's.

The ideal loop, from `make model` (python3 -m model): SQNR at -3 dBFS, 500 kHz, 2 MHz band, 65,536
samples, is 54.5 dB for the prototype with a plain double zero at DC, 57.5 dB for the prototype with the
zero pair and 57.2 dB for the continuous-time two-channel loop. Earlier discrete-time estimates put the two
prototypes at 53.9 and 57.6 dB; our figures come from a Blackman-Harris window and a coherent tone.

## Tools

The project needs `signoff`, the sign-off command installed on this machine: CI runs it whole on each
configuration in signoff/ (signoff/core.toml for the drawn core, signoff/goava.toml for the whole macro),
and only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the list of open items, signoff/pending. It also needs ngspice 45 with XSPICE and its d_cosim bridge to
Icarus Verilog, Icarus Verilog 13, Yosys with read_slang, Magic, Netgen and KLayout (which signoff runs
for DRC, LVS and extraction), the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy,
matplotlib, pytest and gdstk (requirements.txt; .ci/run installs them into build/venv).

## Commands

The main job, the whole modulator on transistors at typical (the loop bench):

    make loop

The tests of the measurement code:

    make test

`make model` prints the loop's coefficients, components and ideal SQNR; `make tables` regenerates the
gm/ID and delay tables in sizing/; `make layout` writes the core's GDS to build/layout/core.gds; `make
critpath`, `make psrr`, `make stability` and `make startup` run the other benches at typical
(`CORNER=ss_cold` for another corner); `make signoff` runs the whole sign-off of both configurations, as CI
does with `bash .ci/run`. The crossed corners of doc/crossed-corners.md run by hand with `signoff sim
benches/crossed.toml BENCH --corner NAME`.

## CI time

Each bench's run time at each corner in the sign-off run of 2026-12-20 (8 cores, made by
`python3 benches/run_times.py` from its run folders). The whole run took 29 minutes. The loop is
the longest bench and misses the 20 minute target at ss_cold.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| bias_dc | 2 s | 7 s | 2 s |
| clkgen_timing | 3.4 min | 4.1 min | 3.7 min |
| cmp | 2.8 min | 3.0 min | 2.9 min |
| critpath | 18 s (longest of 2) | 18 s (longest of 2) | 18 s (longest of 2) |
| dac | 5 s | 4 s | 5 s |
| dacdec | 17 s | 15 s | 13 s |
| deadband | 1 s | - | - |
| integ | 4 s | 4 s | 4 s |
| loop | 28.8 min | 28.7 min | 25.8 min |
| opamp_ac | 12 s | 17 s | 9 s |
| psrr | 2 s (longest of 31) | 5 s (longest of 31) | 1 s (longest of 31) |
| stability | 5 s (longest of 3) | 6 s (longest of 2) | 4 s (longest of 2) |
| startup | 10 s (longest of 2) | 13 s (longest of 2) | 10 s (longest of 2) |
| summer | 10 s | 9 s | 9 s |
| wake_ramp | 7.8 min | 7.9 min | 7.2 min |

## Layout of the repository

blocks/ holds one subcircuit a file, with blocks/README.md for the ports, levels and coefficients they
share; benches/ the ngspice decks and command benches; sizing/ the gm/ID and delay tables with their
generators; model/ the loop derivation and simulator; goava/ the measurement code; rtl/ the sequencer;
signoff/ the configuration, the locked limits and the open items; tests/ the tests and their cases; doc/
the datasheet, the plots, the design notes and the review table.
