Design review
=============

The plan was reviewed twice, before the first circuit and during the first transistor cut. Concrete cases
were worked through the plan by reading it against the requirements, and only faults that could be shown
with a failing case were reported. The table keeps each case, its severity, what was done about it and the test or
run that covers it. Where a run is named, the README's results table gives its figure.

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
     - loop (dac_select_errors); critpath includes the hold latch.
   * - D3
     - A source-coupled summer cannot follow the integrators' swing, and DAC Z had no compliance.
     - High
     - Resistive V-I into summing nodes held by regulated common-gate nfets, folded into load resistors.
     - summer bench (HD3 at ss_cold); stability_summer; critpath.
   * - D4
     - Threshold ladders on vref pulled it down through the system's 1 kohm, so full scale moved by 10%.
     - High
     - vref drives gates only; thresholds are I*R from the bias current.
     - loop (vref_ua).
   * - D5
     - Codes were retimed on the clock edge at which the receiver samples them.
     - Medium
     - Codes are launched on dclk's fall and sampled on its rise, 12.5 ns apart.
     - loop (unstable_dclk_edges).
   * - D6
     - Channel DAC mismatch folds the large noise near fs/2 into the band; the 0.25% unit figure came from
       a 16-level design.
     - High
     - int1's units at 0.07% (about 1,500 um2 each), matched windows, unit swapping at zero codes, and a gate
       line brought up fast at wake-up.
     - sndr_model_mismatch (not built yet); dac bench (unit currents, gate-line wake).
   * - D7
     - The trim is set at 27 C, but res_high_po drifts +6.2% by 125 C, and no row judged the hot end.
     - High
     - Trim aimed at 0.984 of nominal; SNDR rows at both temperature ends.
     - sndr_model (not built yet).
   * - D8
     - Supply ripple moves the DAC charge through the unit current and the window width.
     - High
     - Cascoded units with the gate line referenced to vdd; windows from same-polarity edges through
       matched cells; a supply-sensitivity block run feeds the model.
     - dac bench (charge supply sensitivity); clkgen bench (window width per volt).
   * - D9
     - About 1,100 MOSFETs over 6 us make the loop run too long for CI.
     - Medium
     - The sequencer is co-simulated in loop; faults aim at short benches.
     - The README's CI time table.
   * - D10
     - Flip-flop leakage at 125 C pushes the power-down current over 5 uA.
     - Medium
     - Clocked logic, DAC drivers and latches behind a pd-controlled pfet header.
     - loop (pd_ua at ff_hot).
   * - D11
     - Wake-up ran on a fixed timer, so a slow bias passed every row while the first codes after valid were
       wrong.
     - High
     - int_rst waits for a bias-ready flag; pd's release passes a synchroniser.
     - loop (first32_err_pct); startup (ready_us against bias_us).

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
     - A replica RC whose time constant is counted against clk and read at a port in a test mode; every
       trim search uses only that reading. Not built yet: it comes with the trim array.
     - Listed as open (rc_trim_readout).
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
     - wake_ramp bench.
   * - R4
     - The co-simulated sequencer draws no supply current, so the power-down row leaves out its leakage.
     - Medium
     - Not built yet: the routed sequencer's transistor netlist comes with the flow, and its power-down
       current is then added to pd_ua.
     - Listed as open (sequencer_leakage).
