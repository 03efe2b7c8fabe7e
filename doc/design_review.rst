Design review
=============

The plan was reviewed before design work by readers who had no part in it and who worked concrete cases through it. A second reading of the plan added findings 10 to 17. The table keeps each failing case, its severity, the fix, and the bench or run that covers it. Where the covering bench is not met at every corner yet, the row says so, and the open item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - TRIG high for only 10 ns reset the delay cell on its falling edge, so a 12 ns delay never reached the restoring inverter and every later step read a stale value.
     - serious
     - trigger_buffer latches the rising edge and holds the delay cell input until the acquisition pulse has ended.
     - capture bench with TRIG high 10 ns; trigger bench with TRIG high 10, 25 and 40 ns
   * - 2
     - The difference network's draw starved a follower at one end of the input range at ss_cold, which bent the transfer by 8 to 20 mV.
     - serious
     - Network resistors of 10 kohm or more at their lowest corner, follower bias at least three times the worst draw, VREF current under 100 uA.
     - linearity bench at every corner, which prints the smallest follower current
   * - 3
     - The half-size dummy took back more charge than the switch left, giving +31 to +80 mV of pedestal at ff, beyond the trim range, with 6 mV of drift.
     - serious
     - A replica sampler on VREF with the same phi and phib feeds the replica follower, so pedestal and drift cancel in the difference network.
     - pedestal bench (no row); offset row with 20 mismatch samples at -40, 27 and 125 C
   * - 4
     - The switch sized for ss_cold missed the bandwidth at ss and 125 C with the hold node at cap wcs.
     - serious
     - (50 ohm + switch) x hold-node capacitance budgeted to 64 ps at ss, 3.0 V, 125 C and VIN 1.4 V. The track bench reports the lowest of VIN 0.3, 1.2 and 1.4 V.
     - track bench at every corner and at -40, 27 and 125 C
   * - 5
     - A 5 MHz closed loop left 42% of each step after 27.5 ns, 4.3% rms error on its own.
     - serious
     - Closed-loop bandwidth of 12 MHz or more at every corner.
     - stability bench prints closed_loop_mhz; capture rows
   * - 6
     - At ss_cold the series PMOS reached its threshold and COUNT wrapped to a plausible small value.
     - serious
     - COUNT saturates and raises OVERFLOW. The trim procedure rejects an overflow, a missing DONE and a non-increasing step, and ends the table where the delay leaves the trigger period.
     - pytest cases for overflow, missing DONE, garbled and non-monotonic readings; counter bench; planted counter fault
   * - 7
     - Building the table on the whole macro took about 16 minutes a corner.
     - serious
     - The table comes from a deck of the ring, level_down and the counter alone, and the whole macro runs only the capture with the ring off.
     - capture bench run time, recorded in the README
   * - 8
     - Gates that swing the full supply see 3.6 V, above the process figure of 3.3 V at 27 C.
     - serious as stated, rejected
     - The kit's IO library uses the same devices from 3.0 to 3.6 V. Gates that swing the full supply use the rated lengths where speed allows. The datasheet states the gate stress.
     - datasheet, application notes
   * - 9
     - Reading at the next TRIG edge gave 31 readings from 32 triggers.
     - minor
     - One lead-in, 32 samples and one more trigger to read the last, 34 triggers in all.
     - capture bench
   * - 10
     - A latch set by the TRIG level was set again after its clear, or never cleared, when TRIG stayed high past the shortest delay.
     - serious
     - A one-shot on the rising TRIG edge sets the latch.
     - trigger bench rows trigger_pulses_min and trigger_pulses_max at every corner
   * - 11
     - A latch that powered up set with the delayed edge high could never be cleared.
     - serious
     - sample_pulse clears the latch by a level (D and Dw), without any TRIG edge.
     - startup bench with TRIG low and high through the ramp, row startup_follow
   * - 12
     - Reading VOUT at the next TRIG edge left 5 ns of settling at a 45 ns coarse delay.
     - serious
     - VOUT is read 1 ns before the next acquisition pulse, which leaves about 47 ns at every delay.
     - coarse bench at tt (0.44% of pk-pk in the whole run); slow and fast corners not run yet
   * - 13
     - A clear asserted on D alone glitched high at the start of every pulse.
     - serious
     - The pulse is D and not Dw, the clear is D and Dw.
     - trigger bench prints the pulse width and the time the latch output spends between 20% and 80% of VDDA
   * - 14
     - A slow reset tail of the delay node moved the next edge by 0.4 ns at the last coarse entry at ss_cold.
     - serious
     - The node returns within 1 mV of its rail 2 ns after the clear at ss_cold, and the table ends 10 ns before the trigger period.
     - delay bench repeat_ps at the last point
   * - 15
     - A table end placed from typical ring delays lost a trigger on a slow part.
     - serious
     - The table ends where the ring-derived delay exceeds the trigger period less 10 ns.
     - delay bench at every corner; table end in the trim procedure and its pytest case
   * - 16
     - The first reading of a capture followed the last trim level, and a latch held by a long table delay leaked a stale edge into the capture.
     - minor
     - One discarded lead-in trigger, and TRIG stopped while the ring builds the table.
     - capture bench (34 triggers)
   * - 17
     - The coarse bench read 7 values from 8 triggers, with a settling residual beyond its row.
     - minor
     - A lead-in, two triggers at each of the last four entries with the second read, and one more trigger.
     - coarse bench at tt

Cases of the second review
--------------------------

Three cases from a later reading of the plan match findings 10, 11 and 12 above. A TRIG pulse longer than the delay setting the latch again is finding 10. A latch powering up set with no reset is finding 11. Long coarse delays leaving VOUT no time to settle is finding 12.

Review of the landed design
---------------------------

The landed design was read as netlists, benches and code, and run at every corner. Findings 34 and 35 come from a reading of the plan as changed for the others. The rows below cover the figures that could not fail and the model's parameters. Findings 25 to 27, 29, 30, 32 and 33 concern the margins at every corner and are not closed yet, and findings 31 and 36 to 39 are open in part (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The startup deck searched for the last excursion only before 1980 ns against bands read from its own run, so settle_us could never exceed 1.98 us and a bias that never settled passed.
     - serious
     - The settled bias comes from an operating point of the powered design at full supply, VOUT is judged against VREF plus the difference of the two holds, and the run lasts 6 us with TRIG stopped in its tail, so a node still outside its band reports the run's end.
     - startup bench at every corner (0.52 to 0.67 us in CI run ci_34dc8a3, drawn cells extracted); a copy patched with tests/cases/startup/bias_never_starts.patch (trim DAC loop amplifier inputs swapped) gave 6.29 us at tt, run once outside CI with the drawn cells extracted
   * - 19
     - span_ns was read from the table, 12.000 ns for any table.
     - serious
     - span_ns is the last kept sampling instant minus the first, each measured as the switch gate's fall less the start of its TRIG edge. The table's span is printed beside it as table_span_ns.
     - capture bench (11.86 to 11.93 ns in CI run ci_34dc8a3, drawn cells extracted)
   * - 20
     - The sampling instants left their table times by up to 86 ps at tt and 220 ps at ff_hot after one constant, because the first pulses after an idle spell came late and the five-entry table missed the bend of the delay curve.
     - serious
     - The pbias diode runs at eight times the reference current, so the follower pair's kick on pbias no longer slows the pulse timer over the first triggers. A survey at PERIODS 0 at five points finds the knee of the delay curve, and the capture span starts above it (VANALOG 0.6 V at ss_cold, 0.92 V at tt and 1.2 V at ff_hot), with five table entries at 0, 0.1, 0.4, 0.7 and 1 of the span. The ring stages carry the path's estimated wire loads. The capture prints timing_error_ps, a project row of 50 ps at every corner.
     - capture bench timing_error_ps (26.6, 26.9 and 18.9 ps at tt, ss_cold and ff_hot, and 12.1, 17.2 and 10.3 ps on the 200 MHz capture, single capture runs c5_*, drawn cells extracted); latency deck first_shift_ps (0.16 to 0.52 ps in the same runs)
   * - 21
     - The stability deck broke the loop at the opamp gate, which dropped the input pair's load and read 5 to 6 degrees high.
     - serious
     - Both loops are opened at an input transistor's gate by Tian's injection with every load in place, and the deck prints phase and gain margins for each loop and the closed-loop bandwidth.
     - stability bench at every corner and at -40, 27 and 125 C; the opamp's mirror load is 28 by 1 um, with the old W/L and a quarter of its gate area, and its nulling rsil 110 um, which gives 56.2 to 69.7 degrees with the slowest closed loop at 12.7 MHz (runs loop_v3, schematic with extracted followers), held by the project rows loop_margin (55 degrees) and closed_loop (12 MHz)
   * - 22
     - The model was rendered and reconstructed with the same trim line, so its gain and offset cancelled, and its latency came from the capture under judgement.
     - serious
     - Gain, offset and bend come from the transfer deck (three DC levels sampled and held with the 27 C code at the run's temperature), latency from the latency deck after the capture's lead-in, bandwidth from the track deck, settling from the stability deck and noise from the noise deck, all at the run's corner. Both reconstructions use the same 27 C line.
     - capture bench model_agreement at every corner (1.20, 0.88 and 2.66 mV in CI run ci_34dc8a3, model against transistors with drawn cells extracted); pytest cases in which a gain of 0.9 and an offset of +20 mV move the model's reconstruction by exactly that
   * - 23
     - The trigger deck drove VIN, VREF, VANALOG and VPLAGE from ideal sources, which hid the kick on the controls.
     - minor
     - Every source feeds the deck through its real impedance, with the on-chip filters on VANALOG and VPLAGE, and the deck prints the kick on both.
     - trigger bench at every corner (VANALOG kick 8.7 to 15.3 mV pk-pk, VPLAGE 21 to 37 mV pk-pk, single bench runs at each corner before CI, drawn delay cell extracted)
   * - 24
     - The hold wires from the drawn samplers to the drawn follower pair had neither extraction nor an estimated load.
     - minor
     - An estimated 5 fF (about 40 um of metal3) on hold_main and hold_ref in the top level and in the track deck.
     - track bench; capture bench
   * - 28, 34
     - CI took 3555 to 3815 s on 8 cores and about 240 CPU-minutes, so a 2-core machine could not finish within CI's 120 minutes.
     - serious
     - Benches that build no table simulate the probe without the ring, trim levels use only the triggers their reading needs, the start-up tail runs with TRIG stopped, and the model's decks run beside the capture transient.
     - .ci/run prints its wall and CPU time (997 s and 118.5 CPU-minutes on commit eb854bf), recorded with the ledger in the README
   * - 29
     - level_down drove RING_CLK about 0.16 to 0.18 V beyond VDDD and VSSD into 10 fF at 250 MHz at every corner, and no bench held its output.
     - minor
     - The output pulls up through an NMOS gated by the VDDA-level input, which clamps it to VDDD, and down through an NMOS on the first inverter's output, so it no longer floats while hv thresholds leave both devices of an inverter on VDDD off.
     - level_down bench, project rows level_overshoot (50 mV) and level_settle (500 ps) at every corner (2.4 to 3.2 mV and 132 to 190 ps, runs ld2_*, schematic); the ring decks of the coarse table count the ring through it
   * - 30
     - The coarse row ran at tt only, with a pending reason of twenty CPU-minutes a corner, while the whole coarse run took 6 minutes of wall time at tt.
     - minor
     - The coarse row runs at every corner. Its seven ring decks at PERIODS 0 and the ten-trigger transient took 6.6, 7.9 and 5.8 CPU-minutes at tt, ss_cold and ff_hot, within the plan's 10.
     - coarse bench, project row coarse_error (1.40, 2.36 and 2.77% at tt, ss_cold and ff_hot, runs co2_tt, co2_ss_cold and co3_ff_hot, sampler, follower pair and delay cell extracted)
   * - 35
     - A model gain from a DC deck with the switches held on misses the pedestal's slope, and a latency deck fired once from idle sees the first, late pulse.
     - serious
     - The transfer deck samples and holds its DC levels through sample_pulse, and the latency deck measures the first kept trigger after the capture's lead-in.
     - capture bench model_agreement
   * - 31
     - The table's budget allowed a slope 2% off the path, and a count at PERIODS 3 is 26 ps of stage delay.
     - serious
     - The first kept instant is steady (finding 20), interpolation stays within about 18 ps over the span above the knee (offline check of five entries against path sweeps in 50 mV steps at each corner, runs ps_*), and the timing row holds the whole. A table at PERIODS 4 would cost about 15 CPU-minutes more a corner than CI can afford, so the counter samples its gate on both REFCLK edges and counts half cycles, which gives 13 ps a count at PERIODS 3 over the same ring periods.
     - capture bench timing_error_ps; counter bench cases with odd counts of half cycles, which a counter of whole cycles cannot give
   * - 25, 33
     - The main and replica pedestals differed by 9.8 mV at tt with the top-level loads, because VREF also feeds the network and the trim loop, while the match was to be judged at 0.3 and 1.4 V, where the main pedestal follows the switch overdrive.
     - serious
     - The replica sampler takes VREF through its own rsil from the pin, and the pedestal deck judges the match at VIN = VREF = 1.2 V with every top-level load (project row pedestal_match, 2 mV), reporting the main pedestal's change at 0.3 and 1.4 V as a pedestal gain.
     - pedestal bench (-4.1, -6.0 and +2.0 mV at tt, ss_cold and ff_hot with an 18 ohm branch, runs p5_ped_*, sampler and follower pair extracted); open in signoff/pending
   * - 26
     - phi rose 160 mV over VDDA at every pulse.
     - serious
     - The phi pmos has its own gate drive that rises after the nmos gate, and the phi nmos is cascoded by a device whose gate is on VDDA (project row gate_overshoot, 50 mV).
     - trigger bench gate_overshoot_mv (38 to 43 mV at the three corners, runs g_trig_*)
   * - 27, 32, 46
     - The noise estimate had 2% margin and the bandwidth 4%, and the budgets that were to restore the margin summed above it and left the follower's gate out of the hold node.
     - serious
     - The hold capacitor is 13.2 um square (237 fF at cap bcs), so kT/C of both holds is 188 to 201 uV at 125 C, the switch is 90 um with a 45 um dummy, and the followers are halved to 40 um. Project rows noise_margin (340 uV) and bandwidth_margin (2.5 GHz) hold the margins.
     - noise bench (330 to 343 uV, runs g_noise_*) and track bench (2.385 GHz at ss_cold and 125 C, run g_track_ss_cold), sampler and follower pair extracted; both margins are open in signoff/pending, bandwidth after three recorded switch sizings
   * - 40, 43, 47
     - The model sampled 40 ps before phi's fall while the switch's effective instant fell 11 to 38 ps after it, so its 100 MHz fit lagged the transistors' by 65 to 91 ps. A model with both the measured instant and a pull term would count the pull's delay twice.
     - serious
     - The aperture deck measures the effective instant on the capture's own tone, rising and falling through 1.2 V after the lead-in, with the output amplifier loading the followers. The model samples there, plus the track pole's delay and less the pull's delay at 100 MHz, so both poles act in full at every frequency. A run with 1 ps steps over the kept trigger prints the 100 ps step's shift once. A project row model_margin holds the model to 2 mV.
     - capture bench model_diff_mv (1.17 mV at tt and 1.34 mV at ff_hot with the landed probe head, runs cap_tt2 and cap_ff; 1.37 mV at tt with the resized one, run cap_tt3); aperture deck at tt (19.6 ps after the fall with 100 ps steps and 20.2 ps with 1 ps steps, the 100 ps steps' effective instant 18.3 ps early, run ap_tt, landed probe head); pytest cases for the pull's response and the kept instant
   * - 41, 44, 45, 48
     - The follower pulled its hold node by 0.32 of its late change, so a 240 MHz tone read 2.6% high and the model did not follow, and a flatness figure taken against DC or fitted from amplitudes could not see or separate the pull.
     - serious
     - The followers are halved to 40 um, so k falls to about 0.12 with the follower's pole near 200 ps. The flatness deck compares tones of n + 1/8 periods a trigger, each after a lead-in, against a 2.5 MHz tone (project rows amplitude_flatness, 0.97 to 1.03), and takes k and the pole from two input steps before the gate falls. The model carries held = v + k (v - v_f), and a 200 MHz capture at tt is held to 2 mV (project row model_margin_200).
     - flatness bench (0.985 to 1.022 at every corner, runs fl_*, sampler and follower pair extracted); the capture's second, 200 MHz capture over the first 5 ns of its table (1.30 mV at tt, 1.05 and 1.18 mV at ss_cold and ff_hot, runs c5_*); pytest cases for k and its doubling
   * - 42
     - CI was timed with two other simulations running, which added about half to its CPU time, and was held to 150 CPU-minutes while the plan's ledger is 180.
     - moderate
     - CI is timed with nothing else running, against 180 CPU-minutes.
     - .ci/run time in the README
   * - 36, 37
     - The ring averages six cells and cannot see the path cell's own mismatch, and the parallel NMOS that sets the slope was 1 by 4 um.
     - serious
     - The parallel NMOS is 16 by 26 um with its source on VSSA, steered onto the ramp from firing to trip and held saturated in between, the series PMOS is 8 by 0.5 um with a dummy, and the ramp capacitor is 16 um square, in the path cell and the ring cells alike. The ring_match deck holds the path's delay against the ring period over six at the capture's first, middle and last VANALOG, with the 1 kohm sources and the on-chip filters, in 10 fixed-seed samples (project row ring_path_error_ps, 40 ps).
     - ring_match bench (3.3 to 17.3 ps in 10 samples at tt, run rm_x4, delay cell extracted)
   * - 38
     - Larger devices drag more channel charge through VANALOG and VPLAGE, and the ring's resets land together while the path fires alone.
     - serious
     - The parallel NMOS's gate charge no longer swings with each edge, and the series PMOS's dummy returns the charge that VANALOG gives at the other edge. The ring_match deck prints the largest difference of VANALOG and VPLAGE between the ring's slow edges and the path's.
     - ring_match bench at the capture's span at tt, VANALOG 0.93 to 2.27 V (VANALOG 0.70 to 0.79 mV and VPLAGE 0.51 to 0.52 mV apart over 10 samples, run rm_new, delay cell and sampler extracted, against the 1 mV budget; at the earlier span from 0.6 V, VANALOG was 1.01 to 1.16 mV apart, run rm_x4)
   * - 39
     - The table terms were said to add to the 50 ps row, which they already exceeded.
     - moderate
     - The timing row judges the sum directly at every corner, and the mismatch term is judged by its own row.
     - capture bench timing_error_ps; ring_match bench
