# Goava datasheet (transistor cut with the core drawn)

Goava digitises a differential error voltage of up to +-0.5 V over a 2 MHz band. Two 3-level quantizers,
B and T, share one chain of two active-RC integrators and sample 6.25 ns apart in every 25 ns period, so
the macro gives 80 million 3-level samples a second as two codes per period of its data clock. The noise
transfer function has a zero pair at 1.15 MHz, which puts the ideal loop's quantization noise at 57.5 dB
below a -3 dBFS, 500 kHz signal in the band.

Figures below are from the CI run of 2026-12-21 on commit 5bb7fd6 (`bash .ci/run`: the sign-off of
signoff/goava.toml and signoff/core.toml), worst over tt, ss_cold and ff_hot and both temperature ends where
the row asks, unless a row says otherwise. The core (both quantizers, DAC Z and the summer) is drawn; its
figures are from the extracted layout. The whole-loop figures come only from loop runs that end inside CI's 30-minute
time-out: in this run tt and ff_hot did (1,770 and 1,675 s), ss_cold did not, so the mean code and wake-up
have no figure at every corner yet.

![Core layout](core_layout.png)

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, may be shared with logic |
| inp, inn | input | differential input, common mode 0.35 V +-0.05 V; full scale is +-0.5 V differential peak, code +-1. The input feeds int1 through 39.4 kohm and int2 through 315 kohm per side (35.1 kohm per side in parallel), and both channels' gain is 1 with 0.5 kohm of source resistance per side |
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
| critical path | B's clock edge to T's preamplifier inputs within 0.5 LSB | | | 4.82 | ns | extracted core, ss_cold, 125 C |
| DAC Z step of sT | per code of B, at T's sampling instant | 0.289 | | 0.299 | V | extracted core, every corner and temperature end |
| op-amp differential PSRR at 1 MHz | int1's network, 30 mismatch samples a corner | 64.5 | | | dB | schematic |
| bias start-up | 10 ns supply ramp to every line within 5% | | | 0.22 | us | schematic |
| wake-up, supply ramp's end to valid | pd low | | | 1.23 | us | schematic, sequencer RTL |
| power at typical | int1, int2 | | 2.29 each | | mW | schematic, tt |
| power at typical | summer, one quantizer, bias, clkgen | | 0.99, 0.40, 0.41, 0.40 | | mW | schematic, tt |
| power-down current, blocks | op-amp, bias, clkgen at ff, 125 C | | | 0.007, 0.012, 0.066 | uA | schematic |
| power-down current, macro | ff, 1.98 V, 125 C, without the sequencer's logic | | | 2.78 | uA | loop bench |
| active power | tt, whole macro converting | | 7.20 | | mW | loop bench |
| mean code error | 0.25 FS DC at tt | | 0 | | % FS | loop bench, against the ideal loop |
| comparator offset | sigma, 10 mismatch samples, untrimmed | | 4.8, 6.2 | 7.5 | mV | schematic, tt |
| DAC unit current | against its ratio | | | 0.32 | % | schematic |
| DAC wake-up | pd low to the gate line within 1% | | | 0.94 | us | schematic |
| DAC supply sensitivity | unit current per volt at 1 MHz | | 6 to 10 | | %/V | schematic; the 1 %/V target is not met |
| rc_trim found from rcmon | the replica's R*C (one resistor unit, one 31.6 um plate and the array's nominal law) at the chosen code against the aim of 0.984; not the integrators' own R*C (see Trim) | | | 0.61 | % | schematic |
| ideal SQNR | -3 dBFS, average of six tones from 0.3 to 1.7 MHz, 2 MHz band | | 57.9 | | dB | model, ideal loop |
| image of a tone at fs/2 - f | 500 kHz tone | | -61.8 | | dBc | model, ideal loop |

The SNDR with the circuit's errors is not given yet: the model does not take the block parameters yet.

## Timing

| time in the 25 ns period | event |
|---|---|
| 0 ns | B latches; its hold latch is open until 6.25 ns, and DAC Z follows B's code at once |
| 6.25 ns | T latches; B's RZ pulse runs until 18.75 ns; dclk rises |
| 12.5 ns | T's RZ pulse runs until 25 ns |
| 18.75 ns | codes launched to the pins; dclk falls |

## Use

Drive inp and inn from a source of about 0.5 kohm per side at 0.35 V common mode. vref must be 1.0 V; it
sets full scale through the DAC currents (I = vref/R). After pd falls, bias-ready waits for the bias lines
and for the DAC gate line's settled flag, the integrators are held in reset for 24 more dclk periods, and
valid rises 16 periods after their release. The same sequence runs after a supply ramp with pd low: valid
within 1.23 us of the ramp's end (wake_ramp bench). The time from pd's fall is not measured in this cut
(the loop bench).

## Trim

The integrators' R*C spreads with the kit's resistor and capacitor. Find the code once at test, at 27 C: hold
pd low, raise tm, set rc_trim to 16 and count clk periods (6.25 ns) during one high pulse of rcmon; a count
of 290 is nominal R*C. Estimate the code whose R*C is 0.984 of nominal, then step the code until two
neighbouring codes bracket that aim and keep the nearer. goava/trim.py is this search; it reads rcmon only.
The aim of 0.984 centres the loop's coefficients over -40 to 125 C, since the resistor drifts up when hot.

The search reads a replica: one resistor unit and one 31.6 um plate with the array's nominal law. The
integrators' capacitors are their own plates (int1 a 14.07 um fixed plate and 2.474 um unit plates, int2
11.10 and 1.93 um), not a scaled copy of it, so their R*C at the chosen code is not the replica's. In a run
by hand outside CI (2026-12-21) int1's own R*C at the chosen code was 0.75 % from the aim at tt and 1.05 %
at ss_cold, but 3.37 % at ff, 1.98 V with R and C low (code 29), which misses the 1.5 % of the
rcmon_trim row; int2's is further off. No row of the specification limits the trim.

## Known limits of this cut

These stand in signoff/pending with their figures. The whole loop takes close to CI's 30-minute time-out
a corner on an unloaded machine and ends inside it only at some corners (not at ss_cold in this run). The DAC units' current moves 6 to 10 %/V with the supply at 1 MHz and their
charge per window up to 18 %/V at ss_cold, against 1 %/V; their +1 and -1 levels differ by up to 0.85%.
int2 leaks 14% at 100 kHz at ff, 125 C. The ideal loop reads 0 for inputs below about 0.0041 FS (2 mV):
quantizer dither is needed. At the crossed corner ss, 1.62 V, -40 C with R and C low the DAC units run
out of gate drive (doc/crossed-corners.md). At ff with R and C low, the integrators' own R*C at the code
that rcmon's search picks is more than 1.5 % from the aim (Trim).

![Ideal loop output spectrum](spectrum.png)

The spectrum is the model's ideal loop at 0.984 of nominal R*C (made by doc/plots.py).
