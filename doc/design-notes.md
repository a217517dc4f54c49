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
1/(2 pi GBW R C), so it reads as a slightly larger R*C. In the ideal loop model (12 tones
from 0.25 to 1.9 MHz, each integrator given a gain error and a leak) errors of 3% (int1) and 5% (int2) at
1 MHz, with leaks that give 5% and 12% at 100 kHz, cost about 0.2 dB, and those are the rows' limits.

**Open: int2 leaks 14% at 100 kHz at ff, 125 C.** When the summer's sB side moved to 3.33 kohm units (see
the summer notes), int2's load became 13.3 + 13.3 kohm and its leak at ff, 125 C grew from 10.2% to 14.0%
against the 12% row (int1 3.9%, both 1 MHz rows met). Attempts, each at ff_hot and ss_cold: longer
first-stage loads (L 1) gave 0.5 dB more gain but cut the common-mode margin to 51 deg; a second stage at
L 1 cut the differential margin to 52 deg and left 5.4% at 1 MHz; twice the second-stage current (kept)
gave A0 +2.7 dB, which is the 14.0% figure. In the same model a 20% leak in int2 costs 0.27 dB (0.29 dB with
int1's leak at 8%), inside the 0.5 dB that the budget gives finite op-amp gain and bandwidth (Goava
architecture, Budgets), so the loop keeps its margin; the row stays at 12% and is listed.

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

**The summer's amplifiers at the crossed corners.** At ss, 1.62 V, -40 C with R and C low the reference
side of each regulated-node amplifier (xbb) kept 46.5 mV of saturation margin, its drain one pfet Vsg
below vdd at the mirror diode; at ff, 1.62 V, 125 C the amplifiers' DC gain was 11.4 (the short mirror
pfet's gds, 28.6 uS against the pair's 3.2 uS), so the regulated node moved 1.9% of x2 and weight_st_x2
read 0.7179 (0.72 to 0.76) and Z's step 0.2875 V a code (at least 0.288), which also tripped the extracted
critical path's flag at -40 C (benches/crossed.toml, 2026-12-22). Tried, each by hand on the bench deck:
bleed pfets into the mirror nodes (12 uA of 20: weight 0.7263, margin 114.9 mV, but the Z step at ss,
125 C slowed from 2.025 to 2.13 ns); bleeds with a 60 uA tail (the tails' margin fell to 51.0 mV, Z step
1.935 ns); a wider pair or a longer common gate (the Z step 2.09 to 2.22 ns). The extracted critical path
showed the real speed limit: each 20 uA follower's pole (about 200 uS into 180 fF of extracted fa, ea and
the pair's gates, near 175 MHz, at the crossover), which the stability bench leaves out since it opens
the loop at ea. Kept: the followers at 40 uA (w 40), the pair at 30 uA a side on a 60 uA tail, bleeds of
18 uA into h and g (the mirror carries 12 uA), and the compensation at g from 128 to 224 fF; in the layout
each pair sits by its tail under its own mirror (h 76-91 fF to 19 fF, t 116-148 to 62 fF, core 451 x
424 um from 476 x 422). With 128 fF the extracted sT at ss_cold, -40 C levelled at 0.2852 V a code for 5
to 7 ns after B's edge and crept to 0.2908 V by 10 ns (the schematic settles clean; stripping every
coupling capacitor from the extracted netlist removes the creep, stripping any one group does not; not
traced further): 96 to 256 fF gave 0.2830 to 0.2886 V, and 224 fF is the smallest that keeps
core_z_per_code. After (`signoff sim benches/crossed.toml|signoff/goava.toml summer|critpath`, 2026-12-22):
every summer row met at the three corners and five crossings; saturation 65.5 mV at ss_rc_low; weight
0.7265 and Z step 0.2910 V at ff_hot_lv; HD3 of sT there at -40 C 60.1 dB (53.0); extracted critical path
4.70 ns at ss_cold (4.82 to 4.89), flag clear at ff_hot_lv; pm_summer 72.4 to 76.8 deg; 1.30 mW at tt
(0.98). Open: summer_z_settle at ss, 1.62 V, 125 C with R and C high reads 2.056 ns against 2.0 (2.025
before; 1.817 with 128 fF), the price of the larger plate until the extracted creep is found; and
core_z_per_code at ss_cold, -40 C holds with 0.5 mV to spare (0.28848 V). The rows
summer_weight_st_x2_low_supply, summer_z_per_code_low_supply and critpath_decision_low_supply keep the
ff, 1.62 V case at the fast hot corner.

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
loads, twice the amplifier current and a smaller compensation capacitor give 450 MHz, and the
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

**The replica's sink left saturation at ss_cold.** The replica's sink sat at the gate-line level (0.34 V at
tt, 0.12 V at ss_cold), so the unit currents came out 8.9% low there and followed vdd. A follower from the
replica's drain now holds it near the units' steering node, the sink runs at its true ratio, and a settled
flag (a small copy of the unit stack on vgi against 85% of its share, then a timer) goes into ready.

**The gate line did not ride vdd (D8, T5).** A gain-8 buffer copied a ground-referenced reference onto vgi,
which kept 7 to 8 mV of ripple at 1 MHz: 102 to 147 %/V of unit current. After wake-up a current-driven
loop now holds vgi: a second replica of the unit stack sits on vgi itself, its error current is integrated
on a capacitor with a zero (190 kohm, 6.5 pF), and a pfet-mirror pull-up against a weak-inversion
pull-down sets the line, so vgi rides vdd through the units' gates (about 150 pF to vdd). The first buffer
works only during wake-up and hands over at a signal ow about 0.12 us after the flag. The line now follows
vdd's ripple within 90 to 270 uV.

**Handover transients.** Holding the loop's integrator instead of its capacitor node gave a 1.8 us, 8% tail;
the capacitor node is held now. A precharge diode of a different width sat 48 mV off (an 8x mirror of
unequal widths gave 6.1x); the precharge now comes from ten copies of the output stage's own devices.
Output devices letting go unevenly put a 2 to 7 mV step on vgi; a series output switch opens first and the
buffer and reference stop four gates later.

**The line's pull-up saturated, then its pull-down tied vgi low, at ss_cold.** After handover the line
crept for microseconds (6 to 9% unit error) until the transconductor became w 4 l 2 with a 4x mirror and an
8 uA pull-down; an L 4 pull-down was nearly in triode at vgi = 0.1 V (22 mV margin) until it became w 16
l 1 units in weak inversion (vdsat 43 mV).

**Open: the unit's own supply sensitivity.** With the line riding vdd, dac_supply_sensitivity still reads
10.4 / 6.1 / 8.3 %/V at tt / ss_cold / ff_hot against 1 %/V. A unit whose gate follows vdd exactly still
moves 9.9 %/V at 1 MHz at tt (4.3 %/V without xm1's drain junction): node c sits a Vsg above a
ground-referenced gate, and its capacitance to the vdd well and the gate overlap carry vdd's ripple into
the output, 80 to 90 deg out of phase with vdd. Attempts: a first current-driven loop, 11.0 %/V at tt; with
a weak-inversion pull-down, 7.8 %/V at tt and 25.7 %/V at ss_cold; the steering pair at 12 um, 6.1 %/V at
ss_cold (7.5 at 4 um). The row cannot pass until c rides vdd or that capacitance shrinks.

**Open: level and swapped-zero errors of the units (T6).** dac_charge reads +1 against -1 at 0.171 / 0.847
/ 0.334% and a swapped zero at 0.337 / 0.415 / 0.314% (tt / ss_cold / ff_hot), against 0.034% and 0.011%
from the budget. They follow where the steering switches' on-threshold sits against the select edges, not
the gate line. Steering widths at ss_cold: 1.3 um 5.55% and 4.9%, 4 um 1.48% and 0.99%, 12 um 0.85% and
0.41% (kept), 30 um 0.94% and 0.82%. The charge per volt, dac_charge_supply, reads 4.07 / 17.7 / 2.91 %/V
against 1 %/V, from the same switching transients (the window widths do not move).

**dac_charge cut its windows from rstb and read window 0 (bench fault, mended).** The deck placed window k
of B on clk edges n0+4k+1 to n0+4k+3 with n0 from rstb's rise, but the count's first edge after wake-up is
not fixed by rstb. At ss_cold the run at 1.62 V counted from one edge later than rstb gave (window 2
opened at 70.44 ns) and the run at 1.66 V did not (64.14 ns), so the charge per volt compared periods cut
6.25 ns apart; in mismatch sample 2 at tt the periods missed the windows altogether (level error 47.7%,
swapped zero 31.6%). Window 0 also held the units' start from the operating point: at tt its swapped zero
carried 154.30 fC against 154.16 fC in window 4's of the same circuit, which hid a -0.11 fC swapped-zero
error behind +0.02 fC. The deck now finds window 2 from unit a's select after the -1 code, checks the +1
window and the swapped zero against that grid and counts the select edges in the read periods
(window_faults; the charge figures are not printed unless it is 0), reads windows 1 to 4 (+1, -1 and two
zeros), prints the gate line's drift over them (vgi_drift_mv) and holds vddl low in power-down with a
bench nfet. `signoff sim` at one corner each, before and after: level error 0.099 and 0.139% (tt), 0.850
and 0.203% (ss_cold), 0.334 and 0.336% (ff_hot); swapped zero 0.035 and 0.154%, 0.420 and 0.046%, 0.314
and 0.298%; charge per volt 6.79 and 4.13, 17.8 and 3.31, 2.92 and 2.84 %/V; window width per volt 102.9
and 102.0, 67.9 and 160.5, 53.7 and 54.3 ps/V; vgi drift 0.003, 0.032 and 0.010 mV. All three DAC rows
still miss; clkgen_window_supply now misses at ss_cold, where window 2's unit-a width moves 6.5 ps with
the 40 mV step against 1.8 ps in windows 1, 3 and 4; with the codes one clk period later it reads 81.7
ps/V (next note). The same windows read at 1.06 us instead of 60 ns give 0.150% and 0.147% at tt (0.168%
and 0.146% without the hold), so a 160 ns read carries up to about 0.03% of settling in the level error.

**dac_charge's figures were its step control and its code edges (bench fault, mended).** The codes were
ideal sources stepping at fixed times, so the count's start moved them against the windows (at ss_cold the
same codes 6.25 ns later read a level error of 0.241% against 0.203%, 4.91 against 3.31 %/V and 81.7
against 160.5 ps/V); launched from kit flops on ckb and ckt they still moved, since the data into those
flops were fixed-time sources. The codes now come from the count alone: rstb taken on two more clk falls
(rstd, two kit flops on vdd) releases the code flops, which arm at the count's next fall of jt and shift
a one-hot pulse on ckb (B) and ckt (T) into the same hold latches; the measures follow unit a's select
after the code flops start, and a window fault is raised if the +1 window opens less than 28 ns after
rstb. Arming on ckb's or jt's first fall failed: at ss_cold rstb rises at 5.0 ns while vddl comes up at 6
to 7 ns, so the vddl flops wake in either state and ckb glitched (the codes landed in window 0), and in
one tt supply run jt fell during wake-up; the grid checks could not see it, since the grid follows the
codes. With the codes locked, the start moved by one and two clk periods still scattered the figures at
tt (level 0.122 / 0.102 / 0.272%, swapped zero 0.242 / 0.349 / 0.183%, a window width 12 ps): the step
control. At tt: reltol 1e-3 and steps up to 200 ps (the deck's old setting) read 0.122% level, 0.242%
swapped zero, 0.79 %/V; reltol 1e-4 alone 0.052%, 0.034%, 0.47 %/V; 20 ps steps alone 0.045%, 0.050%,
2.86 %/V; both 0.0370%, 0.0273%, 0.20 %/V; reltol 1e-5 0.0437%, 0.0269%, 0.12 %/V. The deck now runs
reltol 1e-4 with steps up to 20 ps (6.5 minutes at tt, 7.5 at ss_cold, three times as long), with 0.007%
of level error left between it and reltol 1e-5; with it the start moved by one and two periods changes
nothing at tt beyond 0.0004 %/V, and at ss_cold at most 0.0010% (level), 0.0017% (swapped zero) and 0.010
%/V. Before and after, tt / ss_cold / ff_hot (`signoff sim signoff/goava.toml dac_charge --corner X
--samples 0`, 2026-12-22): level error 0.1305 / 0.2016 / 0.3358% to 0.0370 / 0.0194 / 0.0230% (limit
0.034%); swapped zero 0.1897 / 0.0451 / 0.2983% to 0.0273 / 0.0204 / 0.0070% (0.011%); charge per volt
4.145 / 3.287 / 2.842 to 0.203 / 1.236 / 0.122 %/V (1 %/V); window width per volt 102.0 / 160.5 / 54.3 to
3.11 / 3.21 / 0.81 ps/V (125 ps/V). So the figures of the two notes above, the steering-width sweep among
them, were read with the old step control and are mostly the simulator's scatter. Three mismatch samples
at tt read level errors of 1.53 / 1.03 / 0.78% and swapped zeros of 1.52 / 1.03 / 0.79%, forty times the nominal
figures, from the units' mismatch (not traced further; the rows are judged on nominal devices). The sndr bench's DAC deck now takes the same code source and step
control (`signoff sim signoff/goava.toml sndr --corner tt --samples 5`, 2026-12-22): the model's SNDR at
tt reads 55.55 / 53.75 dB at -40 / 125 C (55.52 / 53.76 with the old deck, same day), and in samples 1 to
5 53.08, 53.30, 54.76, 52.20 and 53.30 dB against 54.1, 52.4, 54.1, 55.8 and 49.6 in the CI run on
a7bb0c2; so the samples' channel-mismatch figures read before, and the note on node c below that rests
on them, came from the old step control. Open: clkgen's rstb rises before vddl is up at ss_cold, so the count's first edge after
wake-up is not a fixed phase of rstb (the count slips one edge there); the sequencer's and dacdec's start
after reset were not looked at again for it.

**The units' charge per volt at ss_cold was the reference OTA's gain.** dac_charge_supply read 1.236 %/V
at ss_cold against 1 %/V. In a DC hand deck at ss, -40 C, R and C high (bias, dacbias and one unit into
0.35 V, vdd stepped 1.62 to 1.6605 V), one unit's current moved 0.72 %/V and bias's sourced line ip 0.75
%/V: the units follow ip through the line loop, and ip followed vr, which rose 0.33 mV (0.9991 to 0.9995
V). The reference OTA's right input, xm10 (w 16, L 1), had its drain on vgp (0.42 V at 1.62 V) and its
source on the tail at 0.32 V, so 0.10 V across it and a gm/gds of 31; vgp must follow vdd, and with that
gain the OTA gave up a third of a millivolt. A pair of the same area with a higher V_GS drops the tail:
w 4, L 4 puts it at 0.24 V, xm10 at 0.17 V and gm/gds 62, and the unit's DC sensitivity falls to 0.32 %/V
(w 8, L 2: 0.40; w 4, L 2: 0.27 %/V at half the area, so a larger offset). Kept w 4, L 4. After, by
`signoff sim signoff/goava.toml BENCH --corner X` (2026-12-22): dac_charge at ss_cold 0.694 %/V (level
error 0.0088%, swapped zero 0.0249%), at tt 0.185 %/V (0.0342%, 0.0312%), at ff_hot 0.138 %/V (0.0183%, 0.0062%);
bias_sat_margin 61.4 mV at ss_cold (58.6 before), the bias loop's phase margin 71.7 and 75.6 deg at
ss_cold's two ends, startup's rows at ss_cold and ff_hot and bias_dc at tt, ff_hot and the six crossed
corners as before (bias_line_current still 24.45 uA at ss_rc_low, the kit's R).

**Open: dac_wake over 1 us; the units out of gate drive at ss, 1.62 V, -40 C with R and C low.** Where the
wake goes (dac bench, `signoff sim signoff/goava.toml|benches/crossed.toml dac`, 2026-12-22): int1's unit
alone, its gate driven by an ideal step to the final vgi, takes 0.66 us to come within 1% at ss_cold,
125 C (0.56 us with 0.2 V more overdrive), which leaves about 0.3 us for dacbias. The reference loop (vr)
crosses over at 0.46 to 0.66 MHz with 1.3 to 2 of gain margin near 3 MHz (the long replica stack's lag),
and its DC gain is 20 at ff, 125 C with R and C high, where the follower lifts x until the replica nears
triode; at the hand-over vr is 20 mV (ss_cold, 125 C) to 40 mV (ff, 125 C, R and C high) off, 10 to 20%
of the units' current, and the line loop's C_z takes the units' lag in with it (3 mV on C_z is 1%),
leaving a tail of 0.5 us or more. Three recorded attempts, none kept: (1) R_z of the reference loop 120 to
60 kohm: tt 0.770/0.958 us (-40/125 C, from 1.015/1.043), ff, 1.98 V, 125 C, R and C high 1.106/1.125
(from 2.656/1.743), but ff_hot 125 C 1.197 (0.941) and ss_cold -40 C 1.022 (0.897), ss_cold 125 C still
1.049; (2) R_z 90 kohm and a kick switch of w 4: ss_cold 125 C 1.084, the ff crossing with R and C high
2.80/1.66; (3) a wider follower, a smaller reference C, a shunt plate at x, vr held at vdd in power-down,
the replica's gate on vgi, the hand-over 0.05 or 0.2 us after ok, C_z doubled: 1.4 to 2.8 us at the worst
end. The figure moves 0.3 to 0.5 us for small changes, since it is set by where the ringing reference and
the units' lag stand at ow, not by one time constant. At ff, 1.98 V, -40 C with R and C high the flag
trips on the ringing reference, vgi is left high, the line loop's 8 to 10 uA pull-down lowers it at 0.067
V/us, the flag falls again (ok_drops 1) and the units are still 10.6% low at 3 us; dac_settled_flag now
runs at both temperature ends. At ss, 1.62 V, -40 C with R and C low the units need 7.56 uA (vref/R, 22%
over nominal) and a unit of w 29.58, l 20 gives 9.37 uA with vgi at 0 V, so vgi sits at 0.050 V and the
line's pull-down xm35 keeps 4.1 mV of margin; vgi of 0.1 V needs w 40 at l 20 or l 15 at w 29.58 (0.103
V; its unit alone would wake in 0.45 us), at 25% less gate area (about 1.15 times the mismatch) or more
capacitance at node c. Not changed: the unit's size is typed in goava.sp and again in seven benches
(dac, dac_charge, dac_match, the sndr bench's dac, integ and jitter decks, the dacbias stability deck), and
its trade against dac_channel_mismatch and the charge per window is open.

**vddl floated up in power-down (mended).** clkgen's header leaked vddl up while pd was high: 0.171 V at
tt, 27 C, 1.253 V at tt, 125 C and 0.071 V at ff_hot with dac_charge's loads (clkgen, two dacdec, the kit
hold latches, eight units). Released alone, with dacbias's line loop running, the units' drivers waking
from 1.25 V pulled vgi from 0.436 V to 0.330 V within 40 ns, and it still swung between 0.311 V (100 ns)
and 0.331 V (159 ns): 11.5 mV of drift over the read periods, a level error of 20.8% and 259 %/V. Neither
dac_wake (clkgen awake throughout) nor the loop bench's wake_us (the sequencer's count) would show it.
clkgen now holds vddl at vss in power-down with an nfet of 1/0.5 um on pdh, which sinks only the header's
off current: clkgen_timing reads vddl 0.05 mV in power-down at tt and ff_hot, 125 C, and 65.66 nA of
power-down current at ff_hot, 125 C (65.62 before), and dac_charge at tt, 125 C, without the bench nfet
that held vddl before, reads a gate-line drift of 0.013 mV over the read periods (hand runs of
2026-12-22, `signoff sim signoff/goava.toml clkgen_timing|dac_charge --corner tt|ff_hot --at temp=125`).
The row clkgen_vddl_power_down (at most 50 mV, both temperature ends) keeps it. With vddl now rising from vss
the CI run on 3a53b38 read 27 phase errors in clkgen_timing at ss_cold, -40 C: rstb rose at the first ck
fall after pd, when vddl was still under 0.6 V behind the header, and the count came up a phase off (a
hand copy of that run without the pull-down read 0). rstb now rises at the second ck fall (two flops on
vdd): phase_errors 0 at tt, ss_cold and ff_hot at both temperature ends (hand runs, `signoff sim
signoff/goava.toml clkgen_timing --corner X`).

**The kit's pw2nd diode stalled the loop.** The whole loop stopped at wake-up with "Timestep too small" on a
DAC stack node (0.49 us at ff_hot, 0.62 us at ss_cold, 0.75 us at tt). The stacks' clamps were
sky130_fd_pr__diode_pw2nd_05v5, and ngspice-45 cannot step that diode through 0.1 V forward (its sidewall
term, php 0.2): a current ramp through one diode stops there at every corner and area, and passes with
perim = 0. Gear or trapezoid, KLU or Sparse, bypass, rshunt and cshunt all still stopped. Each clamp is now
the drain junction of an off nfet (w 0.84, l 1, gate, source and body at vss); the dac bench gives the same
wake-up with either clamp, and hand runs of the loop pass wake-up at every corner.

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

**clkgen's power-down current read 1.4 uA, from the bench.** The ideal stand-in load on vddl drew current in
power-down and pulled vddl to -1.65 V. clkgen itself draws 66 nA at ff_hot (header 5 nA, each pin buffer
8 nA, clock gate 9 to 11 nA); the stand-in now starts at pd release.

**Ready pulsed for 8 ns on a slow ramp at ff, 125 C, 1.62 V (crossed corner).** On the 10 us ramp the
lower and current checks passed near 1.19 V while vr was still inside its upper bound; 60 ns later the
upper check saw vr run high (the OTA without headroom), but by then the timer, whose trip point falls
with vdd (0.6 V at 1.19 V), had put out an 8 ns ready pulse (startup's ready_early = 1 at ff_hot_lv;
benches/crossed.toml, 2026-12-22). On a slower ramp the same race would hold ready high for longer. Ready
now also waits for a supply check (0.69 vdd against vref, 2.8 uA, off in power-down), so it rises near
1.48 to 1.49 V on the ramp (hand runs of the startup deck at tt and ff_hot) and never at a supply where
the checks can race: ready_early 0 at ff_hot_lv and at tt, ss_cold and ff_hot (both ramps). The row
bias_ready_early_ramp_low_supply (ff_hot at 1.62 V, 10 us ramp) keeps the crossed case.

**Bias cascodes at ff, 125 C, 1.62 V (crossed corner).** The pass cascode kept 13.5 mV of margin and the
check mirror's cascode 42 mV. R_c shortened from 32 to 23 um and R_q from 24.6 to 19 um give 52.8 mV there; R_c at 20 um gave
66 mV but let ready rise early on the 10 us ramp at ff_hot.

**Open: dacdec's swap state after reset.** With the same wake edge, window 0 came out swapped in one run
and unswapped in another; dac_charge now reads the swap state from the charges. The swap flop's first
toggle after reset may be marginal; not looked into yet.

## Layout of the core

**Undrawn parts failed LVS.** The comparator's wire-estimate capacitors and core's four select inverters were
in the netlist but not drawn, so LVS failed and the planted layout fault had nothing to flip. The
comparator now gives qn from its hold latch, DAC Z takes its complementary selects from it, and the wire
estimates are gone (extraction gives the wiring).

**qn came late.** With storage pfets of 0.42/0.3 the hold latch's rising node followed the falling one by
2 ns (ss_cold, extracted); Z's second switch lagged by 2.4 ns and the critical path took 5.08 ns. Storage
pfets 1.26/0.15, set pairs w 3, sense pfets 1.68 and buffers 2/4 fixed it.

**Latches at mid-rail in the critical-path bench.** The operating point left the hold latches at mid-rail
with both of Z's switches off; when they resolved, the units' gate charge kicked vgz by 30 mV, and its
50 ns time constant made Z's step 25% too large at ss_cold, 125 C. The latches now start decided.

**Threshold network lag.** 29.4 kohm into about 30 fF of preamplifier gate added 0.7 to 1.1 ns at T's
inputs. The network is 9.8 kohm at 7.7 uA now; the sinks' 4 Mohm then took sT's weight on x2 to 0.7195 at
ff_hot, so the sinks are cascoded, their gate line set 0.29 V above nb by I*R (at 0.2 V the first cascodes
left the sinks at -26 mV of margin at ff_hot and moved a threshold by 7.4 mV).

**sT's wire.** 157 um from the summer's spine to T's inputs gave sT 49 fF behind a 10 kohm load; the summer
now sits over T's inputs (2.4 um). zp and zn grew to 355 um, but they are regulated nodes.

**DAC Z drawn 16 to 18% strong.** The layout script split every MOS into fingers of at most 5 um, so Z's
source and cascode became 4.09 and 4.365 um fingers, while dacbias's line diode, which they mirror, was one
21.5 and one 57.3 um device. The kit's pfet is much stronger per um when narrow (at l 0.5 and tt a 2.7 um
finger carries 1.46 times its share of a 16.2 um device), so the drawn units ran 16 to 18% over their ratio
while LVS matched, since the widths add up. The extracted step was 0.352 V a code at tt, 125 C against 0.288
to 0.31 V (core_z_per_code, `signoff sim signoff/core.toml critpath`); the model's ideal loop with Z 1.177
times, run by hand, gives 52.7 dB over the six tones against 57.9. critpath_flag had not caught it: it
trips only on a short step. Fix: Z's units and the line diode are built from one finger (2.7 and 3.6 um at l
0.5), six and twelve against eight and sixteen, so the ratio is a count; dac_cell takes finger counts (ft,
fm), and the layout draws a device given as m copies as exactly m fingers. Every other copy of the ib line
in dacbias moved to the same fingers: the diode's Vsg fell 22 mV at tt, which cost the two timers' 1 um
pfets 19% of their current (wake 0.863 to 0.897 us at tt). A cascoded pair of the diode's fingers at 2.5 uA
restored the wake, but made ngspice's operating point fail in the summer bench at ff, 1.98 V, 125 C with R and
C high (crossed corner: the weights read 0); lone pfets of l 0.5 at 2.2 uA into 12.5 um plates do both (wake
0.861 us at tt, 0.941 us at ff_hot). The pair's two extra devices had also shifted every later mismatch draw
of the dac_match deck, which then read 0.050 % on the same seeds; with the lone pfets it reads 0.088 % again.
Since then the dac_match deck's draws moved again with devices added ahead of the units in its netlist
(bias's supply check and clkgen's vddl pull-down, then clkgen's second reset flop): 0.0564 % in the CI run
on 3a53b38 and 0.0427 % in the CI run on 4ef7719, both under the 0.07 % of dac_channel_mismatch, which is no longer listed. The
units are still sized for 0.072 % (150 seeds), at the limit, so the margin is these ten draws', not the
design's; larger units would give it, at the cost of the gate line's wake (dac_wake).
The dac_charge bench at tt moved with dacbias's fingered copies: dac_charge_supply 4.0 to 6.8 %/V, level
error 0.167 to 0.099 %, swapped zero 0.333 to 0.035 % (pre-change tree run by hand); not traced yet.
After, each by `signoff sim` at one corner: 0.2985 V a code at tt, 125 C, 0.3025 V at ss_cold, 125 C and
0.2925 to 0.2937 V at ff_hot extracted, 0.2918 V at ff_hot on the schematic summer bench; the critical path
4.75 ns at ss_cold, 125 C.

**The extracted Z step short at -40 C.** With the units mended, core_z_per_code still read 0.2843 V (tt) and
0.2840 V (ss_cold) at -40 C against 0.288 V, and critpath_decision tripped there (sT stepped 0.5687 V for
two codes against 0.576 V). The units were not the cause: in the critical-path deck by hand at tt, -40 C
their gate line, selects and stack nodes were steady from 4 ns after B's edge, and with T's clock held off
the extracted sT went on moving for several ns, to 0.2929 V a code 9 ns after the edge, where the schematic
sat at 0.2924 V from 2.5 ns on. The extracted summer's amplifier nodes carry wiring the schematic lacks (g
80 to 95 fF against a 32 fF compensation plate, the mirror nodes h 77 fF, the tails 97 to 120 fF), so its
regulated nodes rang at about 250 MHz (period near 4 ns) and sT was 2.8 % short when T sampled. Plates of
72, 128, 200 and 288 fF at g, tried on the extracted netlist by hand at six corner and temperature ends:
128 fF gave the narrowest spread of the step (0.2890 to 0.2971 V a code, against 0.2840 to 0.3025 V at 32
fF); less left the -40 C ringing, more left sT under-settled at ss_cold, 125 C. With 128 fF drawn,
`signoff sim signoff/core.toml critpath` at each corner: 0.2893 to 0.2991 V a code, critical path at most
4.82 ns (ss_cold, 125 C); on the schematic summer_z_settle 1.74 ns and summer_z_per_code 0.2915 V at
ss_cold. The margin to the row is thin (0.4 % at tt, -40 C); shorter amplifier nodes in the summer's layout
are the lasting fix.

**Mirrors split unlike their references.** As with DAC Z, the layout's fingers differed between a diode
and its copies: the quantizers' threshold sinks (15.39 um at l 4) were drawn as 3.85 um fingers against
their nb diode's 10 um ones, and the summer's node sinks (48.2 and 36.4 um at l 2) as 8.03 and 9.1 um
fingers against one 10 um diode. LVS matched, since the widths add up; at l 4 the narrow nfet fingers are
weaker per um. The bench core_thresholds (signoff/core.toml) bisects each drawn comparator's flip level
on the extracted core. Before: T's thresholds +66.4 and -70.4 mV at tt, +63.0 and -65.3 mV at ss_cold,
+68.3 and -75.7 mV at ff_hot (B's within 0.2 mV), the largest error 8.6, 12.0 and 6.7 mV against
core_threshold_error's 7.5; the thresholds' I*R was 68.3 mV at tt against the schematic's 74.4. Fix: the
nb diode is five 8 um fingers, the threshold sinks two (8 uA, so R is 9.66 kohm, l 19.39) and the
preamplifier tails ten; the summer's diode is five 2 um fingers and its node sinks 24 and 18, at the right
end of its first row, with the 55 um that they took left empty, so that the amplifiers keep their wiring.
After: +72.9 and -77.1 mV at tt, +73.2 and -75.6 mV at ss_cold, +71.4 and -79.0 mV at ff_hot, the largest
error 2.2, 1.8 and 4.1 mV, the span between them 150.0, 148.8 and 150.4 mV (136.7, 128.4 and 144.0
before). What is left is common to all four comparators: the drawn comparator flips at -1 to -4 mV of its
own input (-2 mV at tt, 0 on the schematic); not traced yet. Critical path extracted at most 4.83 ns
(ss_cold, 125 C), core_z_per_code 0.2897 to 0.3015 V. The counted ratios give the schematic's node sinks
1.4 to 2 % less current than the single wide devices did (the drawn ones already ran at that), so the
summer outputs sit 9.5 mV (tt) to 18 mV (ss_cold) higher on the schematic, and summer_hd3_st fell from
60.6 to 53.9 dB at ss_cold, -40 C (row 50 dB); it follows the sink current: the old summer with its zn
and zp sinks 2 % narrower read 55.0 dB there. Counts of 30 and 22 against a six-finger diode (1.67 um
fingers) gave 63.3 dB and an output level of 1.079 V there (row 1.05 V), by hand. The extracted summer
outputs still sit 13 mV (sT) and 9 mV (sB) above the schematic's at tt (30 and 22 mV before); not traced.

The extracted critical path, through these steps at ss_cold, 125 C: 5.08, 4.89, 5.51 (measured at T's
preamplifier inputs from here on, as the architecture defines the path), 5.33, 5.15, 5.12, 5.07, 4.84 and
4.79 ns.

## Loop bench

**The first whole-loop run would have taken two hours per corner.** XSPICE lowers trtol to 1 unless told
otherwise, and a chgtol of 1e-16 taken over from a block bench tripled the time points. With xtrtol = 7,
the default chgtol and device bypass, the loop deck cut to 0.15 us at tt (run by hand) took 2,400 time
points instead of about 7,300, and the whole loop now runs in 26 to 29 minutes a corner.

**Breakpoints made the step guide expensive.** The first guide put an XSPICE breakpoint every 5 ps through
0.35 ns after each comparator clock edge, and ngspice restarts from a tenth of the last step after each
breakpoint: 108 steps per window, 428 per block. Now two bench-only capacitors follow a gated 12 GHz sine
and cosine while the window is open, and the truncation-error control holds the step near 8 ps: 46 steps
per 0.3 ns in a standalone run (the guide_misses row checks it in the loop). The power-down read is two
clock periods under a 6 GHz pair: pd_ua 2.7807 uA at ff_hot against 2.7785 uA with 10 ps steps (+0.08%).

**Open: the loop takes close to half an hour a corner.** Each accepted time point costs 60 to 88 ms on a
loaded machine (about six Newton iterations on about 1,500 devices) and about 21 ms on an unloaded one; a
whole run is about 80,000 points, so a corner took about an hour under load and 28 to 30 minutes unloaded
(the CI runs of 2026-12-21 on e6b2e8e and 5bb7fd6: tt 1,770 s, ff_hot 1,675 s, ss_cold stopped at the
30-minute time-out), against the 15 minutes of the CI budget. Hand runs to 1.0 us (ss_cold) and 0.75 us
(ff_hot) took 770 s and 390 s.

**CI ran past its 120 minutes.** The CI run of 2026-12-22 on 4ef7719 took 136 minutes on 8 cores, so a
landing's CI stopped before its verdict. Three causes, read from its run folders: the drawn thresholds' bench
searched all four thresholds in one run, 21 to 23 minutes a corner, while core.toml's other runs took 2; the
planted trim fault ran the whole sndr bench (trim search, integrators, the 10-minute DAC deck, comparators,
jitter, model) at six corner and temperature ends, on the two cores that signoff gives each of three faults,
in three rounds (38 minutes); and the loop ran five 30-minute time-outs beside the other benches. Fixes: the
thresholds' bench searches one quantizer's pair a run (`at = {quantizer = [0, 1]}`; B's pair at tt read the
same 72.779 / -77.172 mV alone as in the four-threshold run); the R*C tracking row and its fault read a new
bench, rc_fit, which is the sndr bench's trim search and integrators' deck alone (`benches/sndr.py
--integrators`: 0.99738 / 1.0059 at tt, -40 / 125 C, as in the whole bench, and 1.250 with the fault at ss_cold,
-40 C; hand runs of 2026-12-23); the loop stops at its 15-minute budget, which it misses (loop_time). The CI
run of 2026-12-23 on b73616f took 76 minutes: core.toml 14, goava.toml's spec check 56 and its faults 2.6,
with every figure as in the run before. Tried and not kept: the sndr bench's DAC deck with steps up to 50 and
100 ps instead of 20 (hand runs at tt, -40 C) took 8.6 and 7.8 minutes against 10.3 and moved units' charges
by up to 0.02 fC; the deck's cost is its 1,323 logic transistors (clkgen, both dacdec, the code flops) at 34 ms
a time point, not its step limit.

**Open: the replay residual is the DACs, not the replay.** In a whole run at tt (before the clamp change,
first step guide) the replay's residual was 0.8 to 1 LSB RMS. Fitting each block's share shows the
integrators' DAC charge at 76 to 80% of the model's at the release, 93% (int1) and 87% (int2) over the first
64 samples after valid and 99.4% and 92.7% over the last 128, while int1's path into int2 stays at 95 to
97%: the DAC units are still waking when valid rises (D11, T15), and int2's stay about 7% low.

**First whole run on the present design (tt, by hand).** `signoff sim signoff/goava.toml loop --corner tt`
with the bench's time-out raised to 150 minutes, on the tree of the CI run of 2026-12-21 (extracted core,
nfet clamps), alongside that CI run: 6,567 s wall, 83,339 time points at 78.7 ms each (13,570 in wake-up,
380 a block while converting, 57.8 per guide window). It printed wake_us 1.964 (the 2 us row), pd_ua
0.0008 at tt, power_mw 7.22, mean_err_pct 0.000 (mean code 0.25000 against the model's 0.25000), no
illegal or unstable code, no DAC select error in 480 windows, vref_ua 0.0001, rc_trim code 15 from the
rcmon search; and, against the rows, decision_errors 1 of 678, guide_misses 354 (longest step 83.6 ps after
a comparator edge: the sine guide does not hold the step in the whole loop as it did alone), replay_rms_lsb
0.49 and replay_max_lsb 1.26 (0.1 and 0.25 rows). The one-block fits put int2's DAC weights 10 to 11% low
(int1's 1.4 to 2.2%), with int2's DAC share at 93% just after valid and 96% at the end: int2's DAC path,
not the replay, is what the residual shows. These figures are from a hand run, not from CI.


## The loop's errors in the model

**Open: the model on the block runs misses 54 dB at the hot end and in a mismatch sample.** The sndr
bench's first runs by hand (2026-12-22, `signoff sim signoff/goava.toml sndr`) gave 55.30 dB at tt, 27 C,
56.26 and 52.99 dB at tt, -40 and 125 C, 53.89 and 52.46 dB at ss_cold's two ends, 56.06 and 54.08 dB at
ff_hot's, and 54.09 and 52.55 dB in the first two mismatch samples at tt. Three terms take it there. The
integrators' R*C at the code that rcmon's search picks sits above the aim of 0.984: at 27 C int1 reads
0.998 and int2 1.016 at tt, and int2 reaches 1.124 at ss_cold, 125 C, where with its 1.1 ns of lag the
integrator term is -55.9 dBFS against the quantization noise's -60.4. The .noise estimate of the input
noise is 132 to 195 nV/rtHz (-62 to -65.5 dBFS) against the 89 that the plan's -69 dBFS implies; at 1 MHz
int1's common-mode sinks come first, then the DAC units, then R_in and the op-amp. In sample 2 int1's B
and T DACs differ by 0.6%, which folds the noise near fs/2 to -60 dBFS. No design attempt has been made
on these yet.

**The plan's channel-mismatch figure is 3.8 dB pessimistic.** The plan took the loop's noise near fs/2 as
white; the model's own output holds 3.2 dB less there, so a 0.175% difference between int1's B and T DACs
folds to -73.8 dBFS in the model, not -70 (tests/test_errors.py keeps the plan's figure as an expected
failure). Likewise the op-amps' lag costs 1.1 dB with A0 at 50 dB, against the plan's 0.5: the loop's
coefficients do not compensate the op-amps' delay.

**The integrators' R*C sat above the trim's aim, int2 furthest.** At 27 C and the code that rcmon's search
picks, int1 read 1.4% over the aim of 0.984 at tt and int2 3.2%; at ss_cold 3.6% and 6.5%, and int2 sat up
to 2.8% above int1. The sndr bench's integ fits, set against each plate's own R*C from the kit's MIM law
(C = 2 fF/um2 (w + dw)(l + dw), dw 0.15 um moving 0.095 um at the cap corners), give two causes. First, in
place the op-amp's finite bandwidth adds 1/(2 pi GBW R C): 1.6 to 2.4% to int1's R*C and 3.0 to 4.4% to
int2's over the five process and R/C corners (2.0% and 3.6% at tt), which a replica without an op-amp cannot
see. Second, the MIM edge moves small plates more than large ones: the replica's 31.64 um plate and binary
squares (5.71 to 23.28 um) against int1's 14.07 and 2.474 um plates put int1's C at the chosen code 1.5 to
3.5% above the replica's with C high and 1.6 to 3.4% below with C low, and int2's 11.10 and 1.93 um squares
moved another +0.6 to +1.2% and -0.7 to -1.1% against int1. The resistor units (rcmon's are int1's; int2's
83.81 um unit differs in end resistance by under 0.02%), the trim switches and the source's 0.5 kohm (0.2%
at the R corners) are not it.

Fix: int1's plates are rectangles with the edge-to-area ratio of int2's squares (fixed part 6.795 x 29.455
um against 11.10 um, unit 1.135 x 5.32 um against 1.93 um), so C1/C2 holds within 0.04% at every cap corner
and code; C1 is built 1.6% above the loop's C1/C2, so that the two op-amps' excess leaves one R*C at one
code (both fits read 1.038 at code 16, tt, 27 C); rcmon's capacitor is five copies of int1's plates; and
goava/trim.py's nominal count is the count at which the integrators' R*C in place is nominal: 295.52 at
code 16 (tt, 27 C) over IN_PLACE = 1.038, 284.7. The aim stays 0.984. In the model (errors.sndr_db on each
run's measured parameters, both R*C scaled from 0.97 to 1.03) the integrator term stays within -59.7 to
-61.6 dBFS at the cold ends and falls from -59.0 to -56.6 dBFS at tt, 125 C (-59.1 to -57.5 at ss_cold,
125 C); that leans toward a lower aim, but SNDR itself moves by up to 1 dB for a 1e-4 change of both R*C
(54.29 to 53.29 dB at tt, 125 C), so the model does not resolve a better aim than 0.984.

At 27 C (`signoff sim ... sndr --samples 0 --at temp=27`, crossed corners from benches/crossed.toml), code,
int1 and int2 from the aim, and int2/int1, before and after:

| corner | before | after |
|---|---|---|
| tt | 15: +1.39%, +3.24%, 1.0182 | 14: +0.91%, +0.98%, 1.0007 |
| ss_cold (R, C high) | 6: +3.62%, +6.53%, 1.0282 | 4: -0.23%, +0.37%, 1.0061 |
| ff_hot (R, C low) | 29: -1.59%, -1.28%, 1.0032 | 30: +0.69%, +0.31%, 0.9963 |
| ss_rc_low | 31: -1.51%, -1.28%, 1.0024 | 31: -0.87%, -1.28%, 0.9959 |
| ff_rc_high | 5: +3.81%, +6.73%, 1.0281 | 3: -0.28%, +0.37%, 1.0065 |

The sndr bench at the rows' ends, sndr_db before and after (int1, int2 R*C after): tt 56.26 and 55.59 dB at
-40 C (0.962, 0.959), 52.99 and 53.33 at 125 C (1.058, 1.064); ss_cold 53.89 and 53.47 at -40 C (0.950,
0.953), 52.46 and 53.12 at 125 C (1.047, 1.059); ff_hot 56.06 and 56.16 at -40 C (0.960, 0.954), 54.08 and
54.49 at 125 C (1.055, 1.056). rc_int2_over_int1 spans 0.993 to 1.012 over these six (1.000 to 1.034
before). At ss_cold, 125 C the integrator term went from -55.9 to -59.2 dBFS; elsewhere the SNDR moved
within the model's scatter, and tt, 125 C and both ss_cold ends still miss 54 dB on the other terms
(channel mismatch -62.0 dBFS at ss_cold, -40 C; thermal -62.2 dBFS; thresholds and quantization -60.4
dBFS). The rcmon rows hold (pulse_rc_err_27_pct at most 0.34%, trim_err_pct at most 0.83%).

**Open: ss with R and C low is past the array's end.** There the integrators need C at 1.35 of nominal and
the array ends at 1.33 (code 31): int2 sits 1.28% under the aim, int1 0.87%. Reaching it takes a wider law
(a smaller fixed part or a sixth bit), which is the datasheet's and the model's trim law. tt's +0.9% is half
of the 2.2% step.

**Open: channel mismatch in the samples.** (Every figure in this note was read with the DAC decks' old step control, reltol 1e-3 and steps up to 200 ps, which the dac_charge note above shows to scatter by several tenths of a percent; the mechanism's check with 100 fF added at c stands, its sizes are to be read again.) The sndr bench (CI run of 2026-12-22) read int1's B and T DACs 1.4%
apart in mismatch sample 5 at tt (dac_b1_plus 1.019, dac_t1_plus 1.005; 49.55 dB, channel term -55.6 dBFS) and
0.7% in sample 2. The cause is each unit's node c, not the static currents, the select windows or the bench. c
sits one Vsg of the on steering device above its grounded gate, so the pair's Vsg mismatch steps c by dVc when
the unit switches; c's capacitance then takes C dVc from the joining output as the window opens and gives it
to the other as it closes, a window error of C dVc / I per unit. A copy of the dac deck with extra measures
(build/chan: samples 2 and 5, signoff's .spiceinit, charges equal to the CI logs) reads in sample 5, units
b1a, b1b, t1a, t1b: static currents 6195, 6187, 6234, 6244 nA (T over B 1.00777 against the sizes' 1.00729,
+0.05%); select-pair windows 12511, 12506, 12494, 12501 ps, gp/gn crossings within 6 ps of them; windows
between the output currents' crossings 12494, 12496, 12490, 12533 ps; windows by charge 12626, 12678, 12457,
12510 ps; dVc -7.2, -10.6, +3.3, -1.0 mV. B's windows by charge are 169 ps (1.35%) longer than T's: the
current crossings give -17 ps (the selects +11 ps) and c +186 ps. In sample 2 B's are 109 ps shorter: -9 ps
from the crossings (selects +7 ps), -100 ps from c. Over both samples' 16 units the charge window less the
current-crossing window follows -dVc / I with 74 fF (r 0.955); 100 fF added at every c (same draws) moved each
unit's window by 100 fF dVc / I within 2.5 ps (b1b +171 ps); c is 97 fF at 1 GHz in a tt .ac, 59 fF of it
xm1's drain junction. In the ten CI samples a unit's charge window spreads 67 ps (0.54%) and B less T 77 ps
(0.62%), eight times D6's 0.07% and 8 ps; dVc spreads 5.9 mV (the 12 x 0.15 um pair). The bench is right:
dac_levels gives the printed levels from the charges, sums units a and b of one DAC, takes windows by their
selects, and scales all four DACs by the same r_ratio; the deck's units are goava's sizes and separate
instances with their own draws. dac_match holds the selects static and cannot see the term, so D6's resolution
as written does not hold for dac_cell. Fix not made: with xm1's drain junction removed from c (a cascode
between xm1 and the pair would do it) sample 5's gap falls to 80 ps (0.65%), so that alone is not enough; c's
capacitance and the pair's Vsg mismatch must together come down about eightfold (more pair area adds gate
capacitance at c), or each channel's int1 DAC level be trimmed.
