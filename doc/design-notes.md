# Design notes

Each failure we met on the way, with its cause and the fix. Open items are marked as such and also stand in
signoff/pending.

## Op-amp and integrators

**Mirror ratios 10% off.** The CMFB reference current came out 12% high, which put the outputs at 0.75 V
instead of 0.65 V. A 7 um pfet copied a 28 um diode, and the narrow device's threshold is lower. Every pfet
mirror now uses one 5/1 unit with `m`, within 1% at all three corners.

**`m` copies share one mismatch draw, and the kit resistor ignores `m`.** With `m=5` the kit scales the
threshold mismatch by 1/sqrt(l w mult) with mult = 1, so a five-unit diode mismatched like one unit. `mult`
is now set equal to `m` on every multiplied MOS. `m=4` on a res_high_po did not divide its resistance, so
the four CMFB reference resistors are separate instances.

**A0 of 47 dB at ff_hot.** The input pair's gm/gds is 8 at L = 0.15 um and 18 to 24 at 0.18 to 0.2 um. L = 0.2
um gave 4 dB more at every corner and still leaves the tail 79 mV of margin at ss_cold.

**No DC loop around an integrator in the psrr bench.** With mismatch the outputs went to the rails, because
C1 leaves the op-amp open at DC. A 1 GH inductor across C1 left the operating point unsolved at ss_cold
with the bias block, so a slow servo in the bench (1 s, 20 uS) now closes the DC loop.

**Slow reset at ss_cold.** The reset switches tie the 0.65 V outputs to the 0.35 V virtual grounds, which
rose to 0.56 V and starved the pfet pair (122 ns to settle). A reset-time sink (an nfet on rst and 15 or 20
kohm) holds the grounds near 0.42 V: 51 ns at ss_cold.

**The loop gain inside int1 can't be cut at a port.** The stability decks inject currents scaled by a
replica branch's admittance (C1 or C2, or the CMFB sense branch) with Middlebrook's double injection. Against
a real series cut of the same network they agree to 0.01 dB. The replicas must follow any change of C1,
C2 or the sense branch.

**In-band integrator gain error.** The common-mode sink resistors brought the virtual-ground resistance
down to 16 and 13 kohm, so the feedback factor at 1 MHz was only 0.06 and 0.03. Against their own R*C the
integrators read -4.2% (int1) and -8.3% (int2) at 1 MHz at tt, and int2 leaked (-24% at 100 kHz). The
resistors are now current sinks (long nfets mirrored from the op-amp's line), and the op-amp's second stage
carries twice the current (A0 +2.7 dB). The integ bench then reads -1.9% and -3.3% at 1 MHz at tt and at
most -2.6% and -4.6% at ff, 125 C; int2 leaks -10.2% at 100 kHz there. What is left above 1 MHz is flat,
1/(2 pi GBW R C), so it reads as a slightly larger R*C. In the ideal loop model errors of 3% (int1) and 5%
(int2) with leaks that give 5% and 12% at 100 kHz cost about 0.2 dB averaged over six tones, and those are
the rows' limits.

**Common-mode loop with current sinks looked unstable.** With the sinks in place, the CMFB loop cut at
its sense branches gave a return ratio whose phase rose while its gain fell (a "margin" of 415 deg at
ss_cold, -40 C). C1 carries the output common mode back to the input pair, whose tail has little output
resistance at ss_cold, and with the CMFB cut that path alone has gain: two poles move into the right half
plane. A CM current step into the virtual grounds settles without peaking, so the closed loop is fine. The
CM deck now cuts every feedback branch at the outputs (sense branches and both trimcaps): 69 to 76 deg.
goava/phase.py now refuses a return ratio that leads at its crossing. Longer first-stage loads (for 0.5 dB
of gain) dropped that margin to 51 deg and were taken out again.

**Summer tails in triode at ff, 125 C.** The amplifier tails had 21 mV of margin there (vds 0.146 V,
vdsat 0.125 V). Three times the tail width at the same current and 25% wider pairs give 68 mV at ff_hot
and leave the pairs 76 mV at ss_cold.

## Summer, quantizers and DAC

**Latch shorted through its input pair.** While latched, the falling node went below the pair's common
source, both input devices conducted and pulled the high node to about 1 V, so the hold latch glitched.
pfet isolation switches now open the pair from the latch while ck is high.

**Threshold sources out of saturation.** pfet threshold sources dropped out when sT swung up at ss_cold,
giving HD3 of -42 dBc. The thresholds now use sinks only (2.5 uA through 30 kohm): 58 dB below at ss_cold.

**Quantizer loaded the summer.** L = 1 um threshold sinks had about 1 Mohm of output resistance and took 3%
off sB's gain. They are L = 4 um now.

**Threshold line kicked by the latch tail.** The latch tail shared the threshold sinks' line, and its gate
charge pulled the line down 28 mV every period, so the thresholds sat at +-82 mV. The latch tails have
their own line now, and the thresholds sit at +-75.0 mV at tt.

**Slow Z step.** With 15 kohm loads and a 180 MHz regulation loop, sT settled with a 1 ns tail. 10 kohm
loads, twice the amplifier current and a smaller compensation capacitor give 450 MHz at 61 deg, and the
critical path is 1.3 to 2.0 ns at every corner.

**Amplifier tails in triode at ff_hot.** The level shift's V_SG falls when hot. The tails now have their
own weak-inversion bias line.

**Ideal bias sinks in benches.** Ideal 20 uA sinks don't follow the kit's R, so at ss, 125 C the I*R
thresholds grew 20% and B decided wrongly in critpath. Every block bench now takes its lines from a
vref/R_ref stand-in on a kit resistor.

**A loop around the long DAC unit oscillated.** A follower loop around the unit's replica had 25 deg of
margin, because the 40 um long stacked unit has its own pole at 1 to 3 MHz. The replica is now a plain
diode, buffered into vgi by a current-mirror OTA with wake-up pull-downs.

**Start-up deadlock in dacbias.** A cascode gated by the replica node held everything off at wake, since vr
sits at vdd in power-down. The sense node is now reset low in power-down.

**Comparator bench: timestep too small at ss_cold** near a metastable decision. Gear integration with
chgtol 1e-16 in that bench fixed it.

**Open: DAC charge supply sensitivity and the ss_cold gate line.** The replica's sink sits at the gate-line
level (0.34 V at tt, 0.12 V at ss_cold), so its current follows vdd: 6.2 %/V at tt and 24.6 %/V at ss_cold
against 1 %/V, and at ss_cold the unit currents come out 8.9% low. The replica's drain needs a follower
that moves its sink up to about 0.9 V.

## Bias, clocks and sequencer

**Bias lines overshot 2.3x at start-up.** The cascode gate was biased from a copy of the mirror it
cascodes, so it came up last. It now comes from a stack on the core current, ready before the loop starts.

**The reference OTA slewed too slowly.** The compensation that gives 60 deg let the OTA slew the pass gate
at about 1 V/us, so ready would have come after 1 us. A 20 uA kick now pulls the pass gate down until vr
passes an nfet threshold: ready at 0.23 us at tt and 0.34 us at ss_cold.

**Power-down current of 1.15 uA in bias at ff_hot.** pfet_01v8 at L = 0.15 um leaks about 180 nA/um at ff,
125 C (0.01 nA/um at L = 0.3 um). Every pfet that holds a drain voltage in power-down is now L = 0.3 um or
longer: 11 nA. The header on vddl is L = 0.3 um for the same reason.

**Ready rose while the currents were 30% high on a slow ramp.** Below about 1.4 V the OTA's pair has no
headroom and vr runs high. Ready now also needs vr within 0.98 to 1.02 of vref.

**Unit b's pulse was 185 ps shorter than unit a's.** selb rose through the kit NOR2's stacked pfets. Both
selects now start from one NAND on win, selb through a balanced inverter: 1 ps at tt, 32 ps at ss_cold.

**Window width moved 400 ps/V at ss_cold.** The kit buffer after each window flop turned supply changes into
a rise and fall delay difference. The windows now come straight from dfxtp_4 flops. Open: the unit
pulses still move up to 346 ps/V at ss_cold, against the 125 ps/V that 1 %/V of DAC charge allows.

**Trapezoidal ringing read as a start-up fault.** At ff, -40 C the line currents alternated by +-2 uA at each
1 ns step and tripped the 5% band. The start-up deck integrates with Gear.

**Co-simulated sequencer counted clock edges twice.** With the adc_bridge's thresholds at 30% and 70% of
vdd, each clock edge passed through the unknown state and Icarus took 0->X and X->1 as two rising edges,
so int_rst fell after 17 periods instead of 26. Both thresholds now sit at vdd/2.

## Loop bench

**The first whole-loop run would have taken two hours per corner.** XSPICE lowers trtol to 1 unless told
otherwise, and a chgtol of 1e-16 taken over from a block bench tripled the time points. With xtrtol = 7,
the default chgtol and device bypass, the loop deck cut to 0.15 us at tt (run by hand) took 2,400 time
points instead of about 7,300, and the whole loop now runs in 26 to 29 minutes a corner.
