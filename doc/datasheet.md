# Goava datasheet (first transistor cut)

Goava digitises a differential error voltage of up to +-0.5 V over a 2 MHz band. Two 3-level quantizers,
B and T, share one chain of two active-RC integrators and sample 6.25 ns apart in every 25 ns period, so
the macro gives 80 million 3-level samples a second as two codes per period of its data clock. The noise
transfer function has a zero pair at 1.15 MHz, which puts the ideal loop's quantization noise at 57.2 dB
below a -3 dBFS signal in the band.

Figures below are from the sign-off run of 2026-12-20 on schematic netlists with estimated wire loads,
unless a row says otherwise. The layout is not drawn yet.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, may be shared with logic |
| inp, inn | input | differential input, common mode 0.35 V +-0.05 V; full scale is +-0.5 V differential peak, code +-1. The input resistance is 39.5 kohm per side, and the gain is 1 with 0.5 kohm of source resistance per side (40 kohm in all) |
| vref | input | 1.0 V reference, drives gates only (0 uA measured) |
| clk | input | 160 MHz clock |
| pd | input | power-down, active high: bias off, clk gated at the first gate, clocked logic behind a header, sequencer in reset |
| rc_trim[4:0] | input | integrator capacitor trim: C = C_nom (0.648 + 0.022 code), code 16 nominal, 2.2% a step; set it from the rcmon search below |
| tm | input | test mode, active high: rcmon carries the replica R*C's pulse and the codes are not valid; hold low in use (the replica then draws no current) |
| rcmon | output | in test mode, a pulse of 1.204 R*C of a replica of the integrators' resistor and trimmed capacitor; low otherwise |
| dout_b[1:0], dout_t[1:0] | output | thermometer codes of B and T, code = bit1 + bit0 - 1; the stream is B, T, B, T |
| dclk | output | 40 MHz data clock; codes change on its fall and are stable 12.5 ns either side of its rise |
| valid | output | high once the loop has settled after power-down or a supply ramp; codes are defined only while it is high |

## Characteristics

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| mean code error against the model | 0.25 FS DC, 256 samples after 64 | | 0.39 | | % FS | schematic, tt |
| wake-up, pd low to valid | | | 1.26 | 1.38 | us | schematic with the sequencer's RTL |
| wake-up, supply ramp (1 us) to valid | pd low | | | 1.24 | us | schematic with the sequencer's RTL |
| active power | converting | | 4.98 | | mW | schematic, tt |
| power-down current | clk running, ff, 1.98 V, 125 C | | | 3.42 | uA | schematic; the sequencer's own leakage is not included yet |
| op-amp differential PSRR at 1 MHz | int1's network, 30 mismatch samples | 55.5 | | | dB | schematic |
| critical path | B's clock edge to sT within 0.5 LSB | | | 2.01 | ns | schematic (the row asks for the extracted core) |
| ideal SQNR | -3 dBFS, 500 kHz, 2 MHz band | | 57.2 | | dB | model, ideal loop |

The SNDR with the circuit's errors is not given yet: the model does not take the block parameters yet.
The integrator bench shows that the integrators' finite loop gain costs 4% (int1) and 8% (int2) of
integrator gain in the band at tt, which the model must take.

## Timing

| time in the 25 ns period | event |
|---|---|
| 0 ns | B latches; its hold latch is open until 6.25 ns, and DAC Z follows B's code at once |
| 6.25 ns | T latches; B's RZ pulse runs until 18.75 ns; dclk rises |
| 12.5 ns | T's RZ pulse runs until 25 ns |
| 18.75 ns | codes launched to the pins; dclk falls |

## Use

Drive inp and inn from a source of about 0.5 kohm per side at 0.35 V common mode. vref must be 1.0 V; it
sets full scale through the DAC currents (I = vref/R). After pd falls, bias-ready comes within 0.34 us at
ss_cold, the integrators are held in reset for 24 more dclk periods, and valid rises 16 periods after
their release: 1.2 to 1.4 us in all. The same sequence runs after a supply ramp with pd low.

## Trim

The integrators' R*C spreads with the kit's resistor and capacitor. Find the code once at test, at 27 C: hold
pd low, raise tm, set rc_trim to 16 and count clk periods (6.25 ns) during one high pulse of rcmon; a count
of 290 is nominal R*C. Estimate the code whose R*C is 0.984 of nominal, then step the code until two
neighbouring codes bracket that aim and keep the nearer. goava/trim.py is this search; it reads rcmon only.
The aim of 0.984 centres the loop's coefficients over -40 to 125 C, since the resistor drifts up when hot.

## Known limits of this cut

These stand in signoff/pending with their figures. At ss_cold the integrators' DAC units run 8.9% low,
so the mean code there is 2.7% FS off the model, and five samples in 320 read an illegal thermometer code.
The DAC charge moves 5 to 25 %/V with the supply against a 1 %/V budget. The ideal loop reads 0 for inputs
below about 0.0041 FS (2 mV): quantizer dither is needed. There is no way yet to find rc_trim inside the
macro; a replica RC read in a test mode is planned with the trim array.

![Ideal loop output spectrum](spectrum.png)

The spectrum is the model's ideal loop at 0.984 of nominal R*C (made by doc/plots.py).
