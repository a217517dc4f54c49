Design review
=============

The plan was reviewed twice (the first and second rounds below), and the first transistor cut once at its
landing (the third round); cases found later by the project's own runs follow at the end. Concrete cases were
worked through by reading the plan, the netlists and the benches against the requirements, and in the third
round partly by simulation; only faults that could be shown with a failing case were reported. The tables keep
each case, its severity, what was done about it and the test or run that covers it. Where a run is named, the
README's results table gives its figure, and where a case is not handled yet its row in signoff/pending says
so.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - At ss, 1.62 V, -40 C an nfet needs about 0.70 V and a pfet about 0.94 V of gate drive, so a pair or
       switch with its terminals near mid-rail stops working.
     - High
     - Every node sits low (at most 0.40 V, pfet pairs and nfet switches) or high (at least 0.95 V, nfet
       pairs and pfet switches).
     - Each block bench's saturation margins at ss_cold; stability, psrr and loop at ss_cold.
   * - D2
     - A comparator's outputs sit near mid-rail while it tracks, and an unclocked latch passed them to the
       RZ DACs.
     - High
     - A clocked hold latch after each comparator, open only while its comparator latches.
     - loop (dac_select_errors); critpath includes the hold latch; the loop's rows are not measured in the CI run of 2026-12-21 (time-out).
   * - D3
     - A source-coupled summer cannot follow the integrators' swing, and DAC Z had no compliance.
     - High
     - Resistive V-I into summing nodes held by regulated common-gate nfets, folded into load resistors.
     - summer bench (HD3 at ss_cold); stability_summer; critpath.
   * - D4
     - Threshold ladders on vref pulled it down through the system's 1 kohm, so full scale moved by 10%.
     - High
     - vref drives gates only; thresholds are I*R from the bias current.
     - loop (vref_ua); the loop's rows are not measured in the CI run of 2026-12-21 (time-out).
   * - D5
     - Codes were retimed on the clock edge at which the receiver samples them.
     - Medium
     - Codes are launched on dclk's fall and sampled on its rise, 12.5 ns apart.
     - loop (unstable_dclk_edges); the loop's rows are not measured in the CI run of 2026-12-21 (time-out).
   * - D6
     - Channel DAC mismatch folds the large noise near fs/2 into the band; the 0.25% unit figure came from
       a 16-level design.
     - High
     - int1's units at 0.07% (about 1,500 um2 each), matched windows, unit swapping at zero codes, and a gate
       line brought up fast at wake-up.
     - dac_match (dac_channel_mismatch: sigma 0.0427% over 10 samples against 0.07%, met in the CI run on 4ef7719; the units are sized for 0.072%, so the margin is the draws'); dac (unit
       currents met; the gate line's wake, dac_wake, unmet and listed); sndr_model_mismatch, the model on each sample's own DAC charges,
       thresholds and PSRR from the sndr bench's block runs (unmet, listed: in the samples each unit's
       node c, stepped by the steering pair's Vsg mismatch, moves its charge per window by 0.54% rms, which
       dac_match's static currents cannot show, so this fix does not hold for dac_cell as drawn);
       tests/test_errors.py (a 0.175% channel difference alone, against the plan's -70 dBFS).
   * - D7
     - The trim is set at 27 C, but res_high_po drifts +6.2% by 125 C, and no row judged the hot end.
     - High
     - Trim aimed at 0.984 of nominal, through 5-bit capacitor arrays with nfet switches in int1 and int2
       (block trimcap) found by the rcmon search; SNDR rows at both temperature ends.
     - rcmon bench (rcmon_trim); integ at both temperature ends; sndr_model at both temperature ends of
       every corner, the integrators' R*C fitted in place at the searched code (unmet, listed);
       sndr_rc_tracking (int2's R*C over int1's, from the rc_fit bench: the sndr bench's trim search and
       integrators' deck alone).
   * - D8
     - Supply ripple moves the DAC charge through the unit current and the window width.
     - High
     - Cascoded units with the gate line referenced to vdd; windows from same-polarity edges through
       matched cells; a supply-sensitivity block run feeds the model.
     - clkgen_window_supply (met); dac_charge_supply (met at every corner since the reference OTA's pair
       keeps its gain at 1.62 V; it read 1.236 %/V at ss_cold before); dac_supply_sensitivity
       (unmet, listed with its attempts); the gate line now rides vdd, the units themselves carry the rest. The sndr bench
       measures every DAC's charge per volt at the corner and the model takes it with 30 mV of 1 MHz
       ripple (term_ripple_dac_dbfs).
   * - D9
     - About 1,100 MOSFETs over 6 us make the loop run too long for CI.
     - Medium
     - The sequencer is co-simulated in loop; faults aim at short benches.
     - The README's CI time table: the CI run of 2026-12-23 on b73616f took 76 minutes on 8 cores, with the
       planted trim fault on the rc_fit bench (2.6 minutes for all faults) and the loop stopped at its
       15-minute budget (unmet, listed: loop_time, ci_time).
   * - D10
     - Flip-flop leakage at 125 C pushes the power-down current over 5 uA.
     - Medium
     - Clocked logic, DAC drivers and latches behind a pd-controlled pfet header.
     - loop (pd_ua at ff_hot): not measured in CI (loop time-out); a hand run to 0.75 us read 2.78 uA.
       Block rows opamp_pd_current, bias_pd_current, clkgen_pd_current met.
   * - D11
     - Wake-up ran on a fixed timer, so a slow bias passed every row while the first codes after valid were
       wrong.
     - High
     - int_rst waits for a bias-ready flag; pd's release passes a synchroniser.
     - loop (replay over the first 64 samples after valid, row loop_replay_first; dac_wake before valid);
       startup (ready_us against bias_us).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Nothing in the macro can find rc_trim: a slow part with R*C at 1.27 of nominal left at a default code
       loses 2 to 4 dB, and only the benches, which read the kit's R and C, choose the right code.
     - High
     - A replica RC whose time constant is counted against clk and read at a port in a test mode (pins tm
       and rcmon, block rcmon); every trim search, the loop bench's too, uses only that reading
       (goava/trim.py).
     - rcmon bench (rcmon_rc_error, rcmon_trim, rcmon_off_current); tests/test_trim.py; loop
       (rc_trim_searched).
   * - R2
     - The loop filter's DC gain is finite (121.6), so with every code at 0 the quantizer input rings
       between 0 and twice u/NTF(1). Below about 0.0041 FS it never reaches the threshold: the model gives
       a mean of 0 for a 0.002 FS input.
     - High
     - Still open. Quantizer dither that acts while recent codes are small is the candidate fix; it must
       keep the SNDR at -3 dBFS.
     - deadband (model); listed as open.
   * - R3
     - A supply ramp with pd already low leaves the sequencer's flops in an arbitrary state, so valid can
       rise before the bias is ready.
     - High
     - The sequencer is held in asynchronous reset while pd is high or bias-ready is low, and counts 24
       periods of reset hold after that.
     - wake_ramp bench; seq bench (seq_bench, seq_reset: the RTL against a reference model, starts as
       from a supply ramp, and no unknown output from time zero in Icarus).
   * - R4
     - The co-simulated sequencer draws no supply current, so the power-down row leaves out its leakage.
     - Medium
     - The routed sequencer (rtl/wake_seq_routed.v, which `make flow` rebuilds and sign-off compares) is
       simulated on the kit's cell transistors in power-down, with seqclk held low as clkgen holds it,
       and its supply current is added to pd_ua (benches/seq_leak.py; 0.13 uA at ff, 1.98 V, 125 C).
     - loop (pd_ua, pd_sequencer_ua at ff_hot).

Third round: the first transistor cut
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - At ss_cold one comparator decision in ten was decided by a 60 ps implicit step across a latch that
       regenerates in 10 to 15 ps.
     - High
     - A bench-only step guide: 10 ps breakpoints for 0.35 ns after each comparator clock rise, a 1 ns cap
       elsewhere; every decision is judged against the sign of its own preamplifier input.
     - cmp (cmp_decisions, 0 of 50 at every corner); loop (loop_decisions, loop_step_guide,
       loop_thermometer), not shown yet: the loop bench stops at its CI time-out (listed, loop_time).
   * - T2
     - The loop's DC rows could not tell a wrong loop: B and T swapped, Z = 0, int2's weights swapped and
       halved thresholds all passed the 1% row in the model.
     - High
     - Replay: the model's loop filter, driven by the run's own codes and input from the release, against
       sB and sT at every decision; codes against their own sampled input.
     - tests/test_replay.py: the four wrong loops fail the replay; the loop's replay rows are not shown yet
       (time-out). A whole run at tt before the stack clamps read 0.8 LSB RMS, traced to the integrators'
       DAC charge (design notes), so the rows are expected to miss.
   * - T3
     - The model's sample 0 sat 2 to 4 samples late, started from zero with R*C fixed at 0.984, and the
       clkgen counter had no reset, so no two runs compared sample by sample.
     - High
     - The Johnson counter is reset from pd; samples are mapped by saved clock edges; the replay starts at
       the release phase with the integrators running and the corner's R*C read from replicas.
     - clkgen_timing (the counter's phase after pd); loop_pin_codes and loop_replay_first not shown yet
       (time-out); the repeat at tt with other step options not run yet.
   * - T4
     - With the input into int1 alone the channels' gains differed, and a tone had an image at fs/2 - f at
       -22 dBc.
     - High
     - The input also feeds int2 (k_in2 = -0.2502), rederived so that both channels have a DC gain of 1.
     - make model: both channels' gains, the image at -61.8 dBc, SQNR over six tones 57.91 dB;
       tests/test_model.py.
   * - T5
     - dacbias at ss_cold: the replica sink out of saturation, the unit 2.6% below its ratio, a slow
       replica gate.
     - High
     - A follower from the replica's drain, the sink at its true ratio, the loop compensated, a settled
       flag into ready.
     - dac: dac_unit_current, dac_wake, dac_saturation, dac_settled_flag met at every corner;
       dac_supply_sensitivity still misses (listed with its attempts); dacbias_loop met.
   * - T6
     - dac_cell's selects reached gp and gn through different paths, so the +1 and -1 levels differed by
       0.34%.
     - High
     - Complementary selects from dacdec through identical drivers.
     - dac_charge: with converged step control dac_level_error misses at tt only (0.037 %) and
       dac_swap_zero_error at tt and ss_cold (listed); the sndr bench gives the model each DAC's +1, -1
       and zero charges (term_dac_levels_dbfs), from the same code source and step control.
   * - T7
     - The dac bench took ideal currents and its own vddl.
     - Medium
     - Every DAC bench is fed from the bias block, vddl from the header.
     - dac, dac_charge, dac_match decks take their lines from the bias block.
   * - T8
     - Six L = 0.15 pfets stood off vdd in power-down.
     - Medium
     - L = 0.3 pfets where a device stands off vdd (op-amp, summer, dacbias).
     - opamp_pd_current, summer, dacbias at L 0.3; pd_current not shown in CI (loop time-out); a hand run
       to 0.75 us read 2.78 uA at ff_hot.
   * - T9
     - Four deliberate bugs in goava/codes.py passed every test; critpath never gated B's decision.
     - Medium
     - Non-periodic known sequences and a synthetic record through the bench's own mapping; critpath prints
       a flag.
     - tests/test_codes.py and tests/test_loop_bench.py (non-periodic sequences, a synthetic record through
       the bench's mapping); critpath_decision met.
   * - T10
     - The saturation rows ran at ss_cold only.
     - Medium
     - Every corner.
     - cmp_saturation, summer_saturation, dac_saturation, bias_sat_margin met at every corner.
   * - T11
     - The integrators read -4.2% and -8.3% against their own R*C at 1 MHz and int2 leaked 24% at 100 kHz,
       from resistor sinks at the virtual grounds.
     - High
     - Current sinks at the virtual grounds, the op-amp's second stage doubled.
     - integ: both integrators' rows at every corner and both temperature ends; int2_gain_error_100khz
       misses at ff_hot, 125 C (14.0% against 12%; listed with its attempts). The sndr bench fits each
       integrator's leak and lag in place and the model takes them (term_integrators_dbfs).
   * - T12
     - The loop ran with 0.1 ns steps and 0.8 us of headroom.
     - Medium
     - A 1 ns cap outside the guide's windows; the run stops a fixed time after valid; pd_ua against a
       fine-step run.
     - Not met: the loop takes 28 to 30 minutes a corner unloaded against 15 minutes (listed, loop_time); pd_ua with
       the short power-down read agrees with a 10 ps run within 0.1% at ff_hot (hand run).
   * - T13
     - Swing and HD3 rows did not reach the temperature ends.
     - Medium
     - Both temperature ends.
     - opamp_swing, summer_hd3_st, summer_hd3_sb with at = {temp = [-40, 125]}, met.
   * - T14
     - match(k, theta) ignored theta.
     - Low
     - theta passed through.
     - tests/test_model.py (a match at another theta).
   * - T15
     - D11 was shown by a 32-sample check within 4.125% FS.
     - High
     - The replay over the first 64 samples after valid replaces it.
     - loop_replay_first, not shown yet (time-out); the DAC charge is short over the first 64 samples after
       valid (design notes), so D11 stands as not shown.

Found in later runs
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - Documents overstated: stability_summer's loop break omits the 0.9 kohm resistor; rcmon_trim is the
       replica's R*C, not the integrators'.
     - Low
     - Documents say so; no circuit change.
     - README results notes; datasheet, Trim.
   * - L2
     - DAC Z's drawn 4 um fingers mirrored dacbias's wide diode 16 to 18% strong: 0.35 V a code extracted.
     - High
     - Units and diode from equal fingers, ratio by count.
     - core_z_per_code (critpath, extracted, every corner); summer's compensation sized on extraction.
   * - L3
     - The quantizers' threshold sinks, drawn as 3.85 um fingers against a 10 um diode, set T's drawn
       thresholds 8.6 mV (tt) and 12.0 mV (ss_cold) inside +-75 mV.
     - High
     - Threshold and summer sinks as counts of their diodes' fingers.
     - core_threshold_error, core_threshold_checks (core.toml, extracted).
   * - L4
     - rcmon's replica missed the op-amps' in-place excess and the MIM edge of smaller plates: int2's R*C
       up to 6.5% over the aim at the searched code.
     - High
     - int1's plates at int2's edge-to-area ratio, C1 carrying the excess, the replica from int1's plates.
     - sndr (int1_rc_scale, int2_rc_scale); rc_fit (sndr_rc_tracking); rcmon_trim.
   * - L5
     - dac_charge placed its windows from rstb, which slipped by a clk edge in a mismatch sample and at
       ss_cold's 1.62 V step, and read window 0.
     - Medium
     - Windows found from the unit selects, checked by count; window 0 not read; the codes from kit flops
       on the count, not fixed-time sources, and steps of 20 ps at reltol 1e-4, so that moving the count's
       start by one or two clk periods moves no figure by more than 0.002 %.
     - dac_charge (window_faults, which also flags codes armed before the count ran); the DAC rows
       that still miss stay listed.
