# Goava datasheet

Goava digitises a differential error voltage of up to +-0.5 V over a 2 MHz band. Two 3-level quantizers,
B and T, share one chain of two active-RC integrators and sample 6.25 ns apart in every 25 ns period, so
the macro gives 80 million 3-level samples a second as two codes per period of its data clock. The noise
transfer function has a zero pair at 1.15 MHz, which puts the ideal loop's quantization noise at 57.5 dB
below a -3 dBFS, 500 kHz signal in the band.

Figures below are from the CI run of 2026-12-23 on commit b73616f (`bash .ci/run`: the sign-off of
signoff/goava.toml and signoff/core.toml), worst over tt, ss_cold and ff_hot and both temperature ends where
the row asks, unless a row says otherwise. The core (both quantizers, DAC Z and the summer) is drawn; its
figures are from the extracted layout. The SNDR is the loop model on each corner's own block runs of the
schematic (the sndr bench). The whole-loop figures come only from loop runs that end inside the loop's CI
time-out (15 minutes now, 30 before); in this run none did, so the mean code, wake-up, active power and
power-down current below come from the CI run of 2026-12-21 on commit 5bb7fd6, before this cut's changes to
the core's mirrors and int1's capacitors, and are marked so.

![Core layout](core_layout.png)

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, may be shared with logic |
| inp, inn | input | differential input, common mode 0.35 V +-0.05 V; full scale is +-0.5 V differential peak, code +-1. The input feeds int1 through 39.4 kohm and int2 through 315 kohm per side (35.1 kohm per side in parallel), and both channels' gain is 1 with 0.5 kohm of source resistance per side |
| vref | input | 1.0 V reference, drives gates only (0 uA measured) |
| clk | input | 160 MHz clock |
| pd | input | power-down, active high: bias off, clk gated at the first gate, clocked logic behind a header, sequencer in reset |
| rc_trim[4:0] | input | integrator capacitor trim: C = C_16 (0.648 + 0.022 code), 2.2% a step; set it from the rcmon search below |
| tm | input | test mode, active high: rcmon carries the replica R*C's pulse and the codes are not valid; hold low in use (the replica then draws no current) |
| rcmon | output | in test mode, a pulse of 1.204 R*C of a replica of int1's resistor and trimmed capacitor (five copies of its plates); low otherwise |
| dout_b[1:0], dout_t[1:0] | output | thermometer codes of B and T, code = bit1 + bit0 - 1; the stream is B, T, B, T |
| dclk | output | 40 MHz data clock; codes change on its fall and are stable 12.5 ns either side of its rise |
| valid | output | high once the loop has settled after power-down or a supply ramp; codes are defined only while it is high |

## Characteristics

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| SNDR | -3 dBFS at 500 kHz, 2 MHz band, 30 mV of 1 MHz ripple on vdd, every corner at -40 and 125 C | 53.50 (not met: 54) | | 56.26 | dB | model on the block runs, ss_cold at 125 C and ff_hot at -40 C |
| SNDR with mismatch | as above, tt, 10 samples | 52.91 (not met: 54) | 54.6 (median) | 55.62 | dB | model on each sample's block runs |
| critical path | B's clock edge to T's preamplifier inputs within 0.5 LSB | | | 4.70 | ns | extracted core, ss_cold, 125 C |
| DAC Z step of sT | per code of B, at T's sampling instant | 0.2885 | | 0.302 | V | extracted core, every corner and temperature end |
| quantizer thresholds | each comparator's flip level against +-75 mV, nominal devices | | | 4.2 | mV | extracted core, ff_hot |
| op-amp differential PSRR at 1 MHz | int1's network, 30 mismatch samples a corner | 62.3 | | | dB | schematic, ss_cold |
| bias start-up | 10 ns supply ramp to every line within 5% | | | 0.24 | us | schematic, ss_cold |
| wake-up, supply ramp's end to valid | pd low | | | 1.26 | us | schematic, sequencer RTL, ss_cold |
| power at typical | int1, int2 | | 2.29 each | | mW | schematic, tt |
| power at typical | summer, one quantizer, bias, clkgen | | 1.30, 0.40, 0.42, 0.44 | | mW | schematic, tt |
| power-down current, blocks | op-amp, bias, clkgen at ff, 125 C | | | 0.007, 0.012, 0.068 | uA | schematic |
| power-down current, sequencer | routed cells, ff, 1.98 V, 125 C, seqclk held low | | 0.13 | | uA | routed netlist on the kit's cell transistors, a hand run of benches/seq_leak.py |
| power-down current, macro | ff, 1.98 V, 125 C, without the sequencer | | | 2.78 | uA | loop bench, CI run of 2026-12-21 (5bb7fd6) |
| active power | tt, whole macro converting | | 7.20 | | mW | loop bench, CI run of 2026-12-21 (5bb7fd6) |
| mean code error | 0.25 FS DC at tt | | 0 | | % FS | loop bench against the ideal loop, CI run of 2026-12-21 (5bb7fd6) |
| comparator offset | sigma, 10 mismatch samples, untrimmed | | 4.8, 6.2 | 7.5 | mV | schematic, tt |
| DAC unit current | against its ratio | | | 0.32 | % | schematic |
| DAC wake-up | pd low to the gate line within 1% | | | 1.22 (not met: 1.0) | us | schematic, ss_cold, 125 C |
| DAC supply sensitivity | unit current per volt at 1 MHz | | 7.5 to 10.3 | | %/V | schematic; the 1 %/V target is not met |
| DAC charge per window | +1 against -1 level; swapped zero; charge per volt of vdd | | 0.009 to 0.034; 0.006 to 0.031; 0.14 to 0.69 | | %; %; %/V | schematic, dac_charge; 1 %/V met; 0.034 % not met at tt, 0.011 % not met at tt and ss_cold |
| integrators' R*C at the searched code | int2's over int1's, fitted in place | 0.993 | | 1.012 | | schematic, sndr bench |
| rc_trim found from rcmon | the kit's R*C with int1's plates at the chosen code, in place, against the aim of 0.984 | | | 0.83 | % | schematic, tt |
| sequencer timing | worst setup and hold slack at 40 MHz, slow and fast Liberty with a 5% derate | 0.106 (hold, fast) | | | ns | routed, stock OpenROAD flow |
| ideal SQNR | -3 dBFS, average of six tones from 0.3 to 1.7 MHz, 2 MHz band | | 57.9 | | dB | model, ideal loop |
| image of a tone at fs/2 - f | 500 kHz tone | | -61.8 | | dBc | model, ideal loop |

## Timing

| time in the 25 ns period | event |
|---|---|
| 0 ns | B latches; its hold latch is open until 6.25 ns, and DAC Z follows B's code at once |
| 6.25 ns | T latches; B's RZ pulse runs until 18.75 ns; dclk rises |
| 12.5 ns | T's RZ pulse runs until 25 ns |
| 18.75 ns | codes launched to the pins; dclk falls |

## Power-down and wake-up

Drive inp and inn from a source of about 0.5 kohm per side at 0.35 V common mode. vref must be 1.0 V; it
sets full scale through the DAC currents (I = vref/R). While pd is high the bias is off, clk is gated at
clkgen's first gate (the data clock and the sequencer's clock stop low), the clocked logic's supply
behind its header is held at vss, and the sequencer holds int_rst high and valid low. After pd falls, bias-ready waits
for the bias lines, for vdd above about 1.48 V (a supply check against vref) and for the DAC gate line's
settled flag; the sequencer passes the release through a two-flop
synchroniser on the 40 MHz channel clock, holds the integrators in reset for 24 more periods and raises valid
16 periods after their release. The same sequence runs after a supply ramp with pd low, since the sequencer
is held in asynchronous reset until bias-ready: valid within 1.26 us of the ramp's end (wake_ramp bench,
ss_cold). Codes are defined only while valid is high.

| step | time |
|---|---|
| pd falls | 0 |
| bias-ready | the bias lines' own flag up to 0.36 us after a 10 ns supply ramp (startup bench, ss_cold), then the DAC gate line's settled flag |
| int_rst falls | bias-ready + 26 periods of 25 ns (synchroniser and reset hold) |
| valid rises | int_rst's fall + 16 periods |

The sequencer's RTL passes its self-checking bench against a reference model (19,679 checks, 0 failures)
and a reset test in Icarus with no unknown output (420 checks); through the stock OpenROAD flow on sky130hd
it routes with no violation, and its worst slack is 17.38 ns setup and 0.59 ns hold with the slow Liberty
and 19.17 and 0.11 ns with the fast one, each with a 5% derate. The time from pd's fall to valid on the
whole macro (the loop bench) has no figure in this run.

## SNDR and its errors

The sndr bench finds rc_trim from rcmon alone at 27 C, then at the corner's temperature measures each
integrator's transfer in place (fitted for R*C, leak and lag), every DAC's charge per window for both
levels and the zero, and its change with vdd, both quantizers' thresholds, op-amp 1's PSRR, and .noise
estimates of the window edges' jitter and the input-referred thermal noise; the loop model takes them all
with 30 mV of 1 MHz ripple on vdd. Noise figures are estimates from .noise: ngspice's devices are silent in
a transient.

| corner | -40 C | 125 C |
|---|---|---|
| tt | 55.49 | 53.97 |
| ss_cold | 55.58 | 53.50 |
| ff_hot | 56.26 | 54.88 |

SNDR in dB at -3 dBFS, 500 kHz, 2 MHz band (CI run of 2026-12-23, commit b73616f). The row's 54 dB is
missed at tt, 125 C and at ss_cold, 125 C, and in three of ten mismatch samples at tt (52.91 dB at worst).
doc/error-budget.md (made by doc/error_budget.py from the same run) sets each error term against the
plan's budget. Thermal noise, estimated at 132 to 195 nV/rtHz referred to the input (-62 to -65.5 dBFS)
against the plan's -69 dBFS, and the integrators' lag are the terms at the corners. In the mismatch samples
the sndr bench reads int1's B and T DACs further apart in charge per window than their static currents
(dac_match, sigma 0.043%) give; each unit's node c, stepped by its steering pair's Vsg mismatch when it
switches, is the suspected cause, and its size has not been read again on the bench's converged step
control (design notes). The model's SNDR moves by a few tenths of a dB with the tone and the record, so
differences under about 0.5 dB between runs are not significant.

![Output spectrum, model on the block runs at the worst corner](spectrum.png)

![SNDR against input level](sndr_amplitude.png)

Both plots are the loop model on the block parameters that the sndr bench printed at ss_cold, 125 C (made
by doc/plots.py from that run); the spectrum re-runs the model from the printed parameters and reads 53.3
dB. Below about -48 dBFS the tone lies inside the loop's dead band near zero (Known limits).

![Op-amp 1 PSRR](psrr.png)

PSRR of op-amp 1 in int1's network, every mismatch sample at tt, ss_cold and ff_hot (psrr bench, same run).

## Trim

The integrators' R*C spreads with the kit's resistor and capacitor. Find the code once at test, at 27 C: hold
pd low, raise tm, set rc_trim to 16 and count clk periods (6.25 ns) during one high pulse of rcmon; a count
of 285 is nominal R*C of the integrators in place. Estimate the code whose R*C is 0.984 of nominal, then step
the code until two neighbouring codes bracket that aim and keep the nearer. goava/trim.py is this search; it
reads rcmon only. The aim of 0.984 centres the loop's coefficients over -40 to 125 C, since the resistor
drifts up when hot.

The replica is int1's resistor unit with five copies of int1's capacitor plates, and int1's plates have the
edge-to-area ratio of int2's, so all three follow the kit's capacitor corners together. In place each
op-amp's finite bandwidth adds about 2% (int1) and 3.6% (int2) to its integrator's R*C at tt; C1 is built
1.6% large, so that one code gives both integrators one R*C, and the count for nominal R*C carries that
excess (1.038). At the searched code both integrators' R*C in place sits within 1% of the aim at 27 C at tt,
ss_cold, ff_hot and ff with R and C high, and 0.9 to 1.3% low at ss with R and C low, where the array ends
at code 31 (sndr bench, hand runs of 2026-12-22).

## Known limits of this cut

These stand in signoff/pending with their figures. The SNDR from the model misses 54 dB at tt, 125 C, at
ss_cold, 125 C and in some mismatch samples (above). The whole loop takes 28 to 30 minutes a corner on an
unloaded machine, twice its 15-minute CI time-out, so CI gives it no figure; the loop figures here are from an
earlier run with a 30-minute time-out. The DAC units' current
moves 7.5 to 10.3 %/V with the supply at 1 MHz against 1 %/V, though their charge per window moves at most
0.69 %/V between supplies; their +1 and -1 levels differ by up to 0.034% at tt and a swapped zero by up to
0.031%, and their gate line takes up to 1.22 us to settle after pd falls at ss_cold, 125 C. int2 leaks 14%
at 100 kHz at ff, 125 C. The ideal loop reads 0 for inputs below about 0.0041 FS (2 mV), and with the block
runs' offsets and leak the band reaches 0.21 to 0.34 % FS in the model: quantizer dither is needed. At the
crossed corner ss, 1.62 V, -40 C with R and C low the DAC units run out of gate drive, and at ff, 1.98 V,
-40 C with R and C high the DAC gate line's settled flag falls again after it rose and the units are 10.6%
low 3 us after pd falls; the summer's Z step settles in 2.056 ns at ss, 1.62 V, 125 C against 2 ns
(doc/crossed-corners.md).
