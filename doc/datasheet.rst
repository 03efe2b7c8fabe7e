segtrace datasheet
==================

segtrace samples a 1.2 V core supply once per trigger and moves the sampling instant by a programmable delay from trigger to trigger, so that a slow output traces one period of a repeated fast event. A production trim of gain, offset and delay makes the reconstructed volts and picoseconds traceable. Every figure below is from a schematic simulation, except where a row says extracted layout, and each names the run that produced it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Function
   * - VDDA, VSSA
     - supply
     - 3.0 to 3.6 V
     - isolated analog supply
   * - VDDD, VSSD
     - supply
     - 1.08 to 1.32 V
     - level shifter and counter
   * - VIN
     - input
     - 0.3 to 1.4 V
     - probed node
   * - VREF
     - input
     - 1.2 V
     - replica sampler input and difference network reference
   * - IBIAS
     - input
     - 10 uA into the pin
     - bias reference
   * - TRIG
     - input
     - VDDA logic
     - one sample per rising edge, any high time
   * - VANALOG
     - input
     - 0 to VDDA - 0.9 V
     - fine delay, through the bench DAC's 1 kohm
   * - VPLAGE
     - input
     - 1.2 V (coarse) or 1.6 V (capture)
     - delay range, characterised at these two settings
   * - TRIM[4:0]
     - input
     - VDDA logic
     - offset code, 16 is mid-scale, 1.90 mV a step
   * - RING_EN
     - input
     - VDDA logic
     - ring oscillator on, for the delay table only
   * - VOUT
     - output
     - 0.3 to 1.4 V
     - held sample into 10 pF
   * - RING_CLK
     - output
     - VDDD logic
     - ring oscillator through level_down, to the counter
   * - REFCLK, RST_N, START, PERIODS[2:0]
     - input
     - VDDD logic
     - counter clock (100 MHz), reset, start, log2 of ring periods minus 3
   * - COUNT[15:0], OVERFLOW, DONE
     - output
     - VDDD logic
     - half REFCLK cycles over 2^(PERIODS+3) ring periods, saturated, valid

Operation
---------

A rising TRIG edge sets the trigger latch through a one-shot, so a TRIG pulse of any width gives exactly one sample. The delay cell stretches the latched edge by d(VANALOG, VPLAGE), sample_pulse opens both samplers for about 2 ns (1.66 to 2.26 ns over the corners and range crossings, trigger bench runs of the crossings document), and the falling edge of that pulse is the sampling instant. The latch is cleared by a level from sample_pulse, so a latch that powers up set is cleared without a TRIG edge.

VOUT holds the sample until the next acquisition pulse and is read 1 ns before that pulse opens, which leaves about 47 ns of settling at every delay. A capture uses one discarded lead-in trigger, then 32 samples, then one more trigger to read the last. The acquisition pulse and the sampling instant are steady from the first trigger after an idle spell (first_shift_ps within 0.4 ps at every corner, latency deck). VANALOG must settle before each trigger. At long coarse delays it can only move a few nanoseconds ahead of the trigger, so two triggers are spent on each setting and the second is read. Read this way at the last four entries of the coarse table (VPLAGE 1.2 V), the 100 MHz tone is recovered within 1.40, 2.01 and 3.21% of its pk-pk at tt, ss_cold and ff_hot (coarse bench in CI run ci_3367123, drawn cells extracted, other cells schematic), so ff_hot misses the 3% row, mostly by the offset's drift at 125 C after the 27 C trim.

The delay table is built with TRIG stopped and RING_EN high. The counter samples the ring's gate on both REFCLK edges and counts half REFCLK cycles over 2^(PERIODS+3) ring periods, so the stage delay is COUNT x 5 ns / 2^(PERIODS+3) / 6. PERIODS = 3 gives 13 ps a count and PERIODS = 0 gives 0.10 ns. The two edges halve the counting error of one reading without more ring periods, which the table's simulation cost could not afford. START must stay low for at least three ring periods before it rises again, because the ring domain samples it on ring edges. The table ends at the first VANALOG whose ring-derived delay exceeds the trigger period less 10 ns.

The delay cell discharges a 16 um square cap_cmim ramp from VDDA through the series PMOS (8 by 0.5 um, gate VANALOG) and the parallel NMOS (16 by 26 um, gate VPLAGE) until a PMOS sense with a long bleed trips, and two inverters restore the edge. The parallel NMOS sets the slope over the capture span, so it is sized for matching, with its source on VSSA. Two series switches steer its current onto the ramp from the firing edge to the trip, and a PMOS holds its drain at VDDA in between, so it stays saturated and its gate charge does not swing with each edge. A dummy of the series PMOS keeps the charge that VANALOG sees the same at both edges. The ring's last stage drives a NAND tap, so RING_CLK idles low. Near the bottom of VANALOG the ramp reaches the trip while the series PMOS still conducts, so the delay rises slowly there. At ff_hot this knee reaches up to about 1.2 V (3.0 ns/V at 0.6 V against 9.3 ns/V at 1.8 V), while at ss_cold the curve is steepest at 0.6 V. A survey at PERIODS = 0 at five points from 0.6 V to VDDA - 0.9 V gives the rough curve. The capture span starts at the first survey point whose next step is at least 0.9 of the steepest, or at the survey's top less the 12 ns span and 1 ns more (the table's 0.5 ns margin and a 0.5 ns guard), whichever is lower. Where the survey from 0.6 V to VDDA - 0.9 V is shorter than the span plus that 1 ns, the procedure stops with an error and builds no table, so no capture can be taken. That is the case with fast devices at 3.0 V and 125 C (ff_hot_low in the range-crossings document), where the top of VANALOG is 2.1 V and the delay over 0.6 to 2.1 V at VPLAGE 1.6 V is too short. Five entries at PERIODS = 3 are then placed at 0, 0.1, 0.4, 0.7 and 1 of the delay from that start to 12.5 ns past it, the second close to the first where the curve still bends. The capture's 32 steps are spread evenly in delay over the first 12 ns of that table, and the 200 MHz capture's over its first 5 ns.

With VPLAGE near 0 V and VANALOG high, the ramp stalls before the trip, no sample is taken, and the trigger latch stays set until VANALOG or VPLAGE moves: with the parallel NMOS off, the series PMOS turns off once the ramp comes within about a threshold of VANALOG, which is above the sense trip, so sample_pulse never fires to clear the latch, and every later TRIG edge is lost. Only VPLAGE 1.2 and 1.6 V are characterised.

Delay
-----

.. image:: delay_curves.png

The delay from the TRIG edge to the fall of the switch gate rises with VANALOG at both VPLAGE settings, slowly near 0 V and faster towards the top. At the capture VPLAGE of 1.6 V it runs from 9.28 ns at 0 V to 27.5 ns at VDDA - 0.9 V, and at the coarse VPLAGE of 1.2 V it passes 40 ns between 1.7 and 1.8 V, where the deck stops (delay bench at tt, one trigger a point, run delay_tt, delay cell and sampler extracted, other cells schematic). A second trigger at the last point repeats the first within 0.7 ps.

level_down brings the ring's tap to VDDD for the counter. Its first inverter runs on VDDD with the VDDA-level tap on its gates, and RING_CLK is pulled down by an NMOS on that inverter's output and up by an NMOS whose gate is the tap itself. While the tap is high the pull-up sits in triode at VDDD and clamps RING_CLK there, where an output inverter of hv devices on VDDD would float over part of its input swing. Driven from the tap at 250 MHz into 10 fF, RING_CLK goes at most 2.4 to 3.2 mV beyond its rails and stays within 50 mV of them from 132 to 190 ps after each crossing, with 0.35 to 0.66 ns of delay (level_down deck, runs ld2_tt, ld2_ss_cold and ld2_ff_hot, schematic). Run once outside CI at skewed and crossed corners (sf and fs processes, VDDA 3.0 or 3.6 V against VDDD 1.08 or 1.32 V, -40 and 125 C), it stays within 5.9 mV of its rails and settles in 318 ps or less (scratch runs lx_*, schematic).

Trim
----

The trim procedure (segtrace.trim) applies VIN = 1.0 V and 1.4 V at code 16 and 27 C, fits VOUT = g (VIN - VREF) + VREF + o, sets the code 16 - round(o / 1.90 mV) and checks the offset once at 1.2 V. The trim holds only for the source impedance of VIN and VREF at which it was made, so both must be driven during the trim as they will be in use. It rejects a garbled counter reading, an OVERFLOW, a missing DONE and a table step that does not increase. Reconstruction (segtrace.reconstruct) places the readings on the table's time axis by a monotone cubic through the entries, removes g and o, and fits the 100 MHz tone.

Offset
------

.. image:: offset.png

The offset at VIN 1.2 V is shown before trim, at code 16, and after the trim at 27 C with the code that the trim chose, read at -40, 27 and 125 C in the same session as the trim (offset bench at tt, 20 mismatch samples at each temperature, CI run ci_3367123, sampler, follower pair and delay cell extracted, other cells schematic). Before trim it is 2.2 to 22.8 mV. After trim the offset is -1.04 to 0.93 mV at 27 C, -3.53 to -1.65 mV at -40 C and 1.50 to 3.74 mV at 125 C, against the 10 mV limit (dashed). ``make curves OFFSET_RUN=folder`` redraws this curve from the values of a signoff run that holds the offset rows.

Error model
-----------

The model (segtrace.model) renders what the probe reads for any repeated input. A sample is the input through the track-mode pole at the sampling instant, pulled by the follower, and passed through VOUT = g (VIN - VREF) + c (VIN - VREF)^2 + VREF + o, with kT/C and post-hold noise added and the output amplifier's settling from the previous reading. The capture command takes every parameter from a block deck at the run's corner and temperature, and none from the capture that it is compared with.

The follower's gate capacitance ties its isolated hold node to its own output, which lags the hold by a pole t. When the switch opens, the hold moves by k of what the follower output still has to move, so the held value is v + k (v - v_f), where v_f is the hold's waveform through the follower's pole. Against frequency this is 1 + k jwt / (1 + jwt), a rise that the DC trim cannot see and that grows up to about 500 MHz.

The sampling instant is the table's delay at each VANALOG plus a path latency measured where the switch really samples. The aperture deck finds the effective instant, at which the input equalled the held value less its DC pedestal, on the capture's own tone crossing 1.2 V rising and falling, after the capture's lead-in. That instant already holds the track lag, the switch's turn-off and the pull's delay at 100 MHz. The model therefore samples at that instant plus the track pole's delay and less the pull's delay at 100 MHz, so that both poles act in full at every frequency without counting the measured delay twice.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - How it is measured
   * - g, o, c
     - transfer
     - the probe path samples and holds 1.1, 1.2 and 1.3 V through sample_pulse with the 27 C trim code, at the run's temperature, and the second sample of each level is read
   * - latency
     - aperture
     - the probe path with the output amplifier, the capture's tone at 1.2 V rising and falling through the first kept sampling instant; gate fall of the first kept trigger less the table's delay there, plus the effective instant less that fall (aperture_ps)
   * - k, t
     - flatness
     - a 100 mV input step 1.2 ns and 0.5 ns before the gate falls; the follower outputs' difference gives t from its tail and the remaining change at the fall, and the held values' difference after release is the pull (pull_k, follower_ps)
   * - first pulse
     - latency
     - trigger_buffer, delay_cell and sample_pulse with both samplers and the follower pair on pbias, eight triggers; the first kept trigger's gate fall against the eighth trigger's (first_shift_ps), printed and not used by the model
   * - track pole
     - track
     - -3 dB frequency at VIN 1.2 V
   * - settling
     - stability
     - closed-loop bandwidth from the main follower output to VOUT
   * - noise
     - noise
     - kT/C of both holds plus the post-hold chain from .noise, an estimate

The transistor capture and the model's render are both reconstructed with the same 27 C trim line, so offset drift and gain error show in both.

Track response
--------------

.. image:: track_response.png

The response from the input's EMF behind 50 ohm to the main hold node, with the switch held on and the follower pair and difference network inputs as loads, is taken at VIN 0.3, 1.2 and 1.4 V (a copy of the track deck that writes the curve, runs track_tt, track_ss_cold and track_ff_hot, sampler and follower pair extracted, bias schematic). At each corner's own temperature the lowest -3 dB point is 3.39 GHz at tt, 3.09 GHz at ss_cold and 3.44 GHz at ff_hot, each at VIN 1.4 V, where the switch has the least overdrive. The bandwidth row is judged at -40, 27 and 125 C at every corner, and its lowest figure, with ss devices at 125 C, is the one in the results.

Aperture
--------

.. image:: aperture.png

The effective sampling instant is the moment at which the input equalled the held value less its DC pedestal, found on the capture's 100 MHz tone crossing each level rising and falling at the first kept trigger (aperture bench of ``make datasheet-runs``, the full deck with three levels and 1 ps steps at 1.2 V, run aperture at tt, sampler, follower pair and delay cell extracted, other cells schematic). It lies 7.5 to 8.6 ps before the gate's fall through half the supply at VIN 0.3 V and 23.9 to 24.3 ps before it at 1.4 V, because the switch turns off earlier as its overdrive falls. The rising and falling crossings agree within 1.2 ps at every level. With time steps of 1 ps the 1.2 V instant against the gate fall changes by 0.1 ps (-18.87 against -18.77 ps), although both move 6.0 ps later against the trigger (step_shift_ps). The main sampler's own pedestal runs from -138 mV at 0.3 V to -67 mV at 1.4 V, and the replica at VREF cancels the part at 1.2 V.

Linearity
---------

The linearity deck steps VIN from 0.3 to 1.4 V in twelve DC levels of four triggers each and fits a line through the last reading of each level. The followers' current sources also feed the difference network, so the replica follower carries least at VIN 0.3 V and the main follower least at 1.4 V. The extracted follower pair's devices are renumbered, so the deck reads each follower's current from a copy of the follower device held at the extracted follower's gate, source and drain voltages. On the schematic that copy agrees with the follower itself within 0.03 uA at every level (run lin2_tt). The table is from the linearity bench with the sampler and follower pair extracted (runs lin3_tt, lin3_ss_cold and lin3_ff_hot), and the smallest current is the replica's at VIN 0.3 V at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Deviation from the line (mV)
     - Smallest follower current (uA)
   * - tt
     - 5.40
     - 182.8
   * - ss_cold
     - 4.66
     - 172.1
   * - ff_hot
     - 2.97
     - 192.7

Equivalent-time response
------------------------

The reconstructed amplitude depends on the input's frequency through the track pole and the follower's pull, and the two act in opposite directions. The flatness deck holds the delay at the capture's first VANALOG and feeds tones of 2.5, 42.5, 202.5 and 502.5 MHz, each of n + 1/8 periods a trigger, so that every tone steps its phase by 45 degrees a trigger and the output's settling loss is the same for all. Each tone gets a lead-in and eight readings, and the amplitude of the first harmonic over the eight is taken against the 2.5 MHz tone's. The same deck first steps the input by 100 mV 1.2 ns and 0.5 ns before the gate falls and prints the follower's pull (pull_k) and its pole (follower_ps). The table below is from the flatness bench, with the sampler, follower pair and delay cell extracted and the other cells schematic (runs flatness_tt, flatness_ss_cold and flatness_ff_hot).

.. list-table::
   :header-rows: 1

   * - Corner
     - 42.5 MHz
     - 202.5 MHz
     - 502.5 MHz
     - pull_k
     - follower_ps
   * - tt
     - 0.984
     - 0.992
     - 1.002
     - 0.120
     - 187
   * - ss_cold
     - 0.985
     - 0.994
     - 1.008
     - 0.122
     - 182
   * - ff_hot
     - 0.985
     - 0.994
     - 1.012
     - 0.126
     - 205

.. image:: equivalent_time_response.png

The lines are the model's ratio from 50 to 500 MHz with each corner's pull_k and follower_ps from the same run and the track pole at VIN 1.2 V from the track bench (runs track_*), sampled like the deck at eight phases 45 degrees apart. The 42.5 MHz tone reads about 1.5% low at every corner, where the model reads within 0.03%. At that frequency the pull and the track pole are both under 0.1%, so the loss comes from the input's coupling into the held node during the 48 ns hold, which differs between tones with the input's phase at the read. The model does not hold that coupling, so it reads 1.1 to 1.4% above the transistors at 202.5 MHz and 1.3 to 2.0% above them at 502.5 MHz.

Transfer error
--------------

.. image:: transfer_error.png

The whole sampling path reads twelve DC levels from 0.3 to 1.4 V, four triggers each at VANALOG 0.5 V with trim code 16, and the last reading of each level is compared with the best-fit line through all twelve (a copy of the linearity deck that writes the readings, runs linearity_tt, linearity_ss_cold and linearity_ff_hot, sampler, follower pair and delay cell extracted, other cells schematic). The largest deviation is 5.44 mV at tt, 4.66 mV at ss_cold and 2.95 mV at ff_hot, each at an end of the range. The fitted gain is 1.025, 1.022 and 1.048, and the trim's gain term g removes it in reconstruction.

Noise
-----

The noise per sample is an estimate, because ngspice has no periodic noise analysis: kT/C of both hold capacitors by formula plus the post-hold chain from .noise in hold, referred to the input through the measured gain. The split below is at 125 C at every corner, with the sampler and follower pair extracted and the other cells schematic (runs noise_tt, noise_ss_cold and noise_ff_hot). A copy of the noise deck runs .noise in hold with a summary point, so that ngspice keeps every device's integrated output noise. The curve generator (segbench.curves) sums those by block in power, checks that they add up to the deck's total within 1%, and refers them to the input through the same gain. The split is drawn outside CI, while the totals are the noise row's own figure.

.. list-table::
   :header-rows: 1

   * - Contributor (uV rms)
     - tt
     - ss_cold
     - ff_hot
   * - difference network
     - 210.4
     - 212.1
     - 209.9
   * - kT/C, both holds
     - 193.7
     - 187.7
     - 200.7
   * - opamp
     - 123.2
     - 123.1
     - 125.0
   * - trim DAC
     - 77.3
     - 79.2
     - 75.6
   * - followers
     - 52.3
     - 51.1
     - 54.2
   * - both samplers in hold
     - 34.1
     - 22.9
     - 38.9
   * - bias
     - 17.0
     - 16.7
     - 17.4
   * - VREF branches
     - 15.4
     - 15.4
     - 15.6
   * - 50 ohm sources
     - 4.7
     - 4.5
     - 5.1
   * - total estimate
     - 327.7
     - 324.5
     - 332.7

.. image:: noise_budget.png

Output amplifier loop
---------------------

.. image:: loop_gain.png

The loop gain of the output amplifier and of the trim DAC's V/R loop is found by voltage and current injection at an input gate, with every load in place, at VIN 0.3 and 1.4 V (a copy of the stability deck that writes the curves, runs loop_tt, loop_ss_cold and loop_ff_hot, follower pair extracted, other cells schematic). At the corners' own temperatures the amplifier has 63.5, 65.5 and 61.8 degrees of phase margin and 21.6, 22.4 and 20.7 dB of gain margin at tt, ss_cold and ff_hot, and the trim loop has 77.7, 79.2 and 76.3 degrees. The closed loop from the main follower output to VOUT is 21.1, 17.0 and 19.3 MHz wide. The stability rows are judged at -40, 27 and 125 C at every corner, so their lowest figures in the results can lie below these.

Long records
------------

Records too long for transistors come from the model: ``make long-record RUN=folder`` takes the parameters that a capture run stored in its capture.json, renders 3000 steps of a supply droop that repeats every trigger (80 mV fall, 6 ns recovery, a 180 MHz ring) over the whole delay table with the run's noise, reconstructs them with the run's trim line and table, and prints the droop depth, the recovered depth and the rms error against the input.

Application notes
-----------------

- The pedestal of each sampler depends on the impedance of its source at the switch's edge rate. VREF must be driven like VIN (the benches use 50 ohm for both). With VREF behind 10 ohm and VIN behind 50 ohm, the untrimmed offset at tt grew from about -4 mV to about -20 mV (offset bench at tt, 27 C, two mismatch samples each).
- Every hv gate that swings the full supply sees up to 3.6 V, above the process specification's 3.3 V maximum at 27 C. The kit's IO library uses the same devices from 3.0 to 3.6 V, and segtrace takes 3.6 V as the top of their operating range. Those gates use the rated lengths (NMOS 0.6 um, PMOS 0.5 um) except in the sampler switch and the pulse drivers, which use 0.45 um for speed.
- The stress bench (``make datasheet-runs``) runs the whole macro at ff_hot (3.6 V, 125 C) over four capture triggers at VANALOG 0.6, 1.2 and 1.8 V with the 100 MHz tone, reads every hv MOS's terminals from ngspice's expanded listing, and takes the largest magnitude of each terminal pair over the run. The table gives the result (run stress_ff, sampler and follower pair extracted, other cells schematic). Rerun after the pulse timer change (run stress_ff2, delay cell extracted as well), it gave 3.81, 3.83 and 3.95 V, where the device of each maximum was not read out. The excursions beyond VDDA come from edge overshoot at the trigger input and in the pulse drivers, and they are not mended yet.
- The drawn sampler couples 2.5 fF from VIN to the hold node through its interleaved source and drain stripes, so about 1% of VIN at 100 MHz reaches the held sample in hold (extracted sampler, scratch .ac at tt).

.. list-table::
   :header-rows: 1

   * - Terminal pair
     - Highest at ff_hot (V)
     - Device
   * - gate-source
     - 3.80
     - trigger_buffer, PMOS xmp10
   * - gate-drain
     - 3.83
     - trigger_buffer, PMOS xmp2
   * - drain-source
     - 3.95
     - sample_pulse, NMOS xmn12

Results
-------

The figures below are from the whole CI run ci_3367123 (``.ci/run`` on a clean clone of commit 3367123, with an empty HOME and nothing else on the machine). The sampler, follower pair and delay cell are simulated from their extracted layout and the other cells from their schematics. Each figure spans tt, ss_cold and ff_hot unless the row names a corner, and the rows that are not met stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - Reconstructed 100 MHz amplitude after trim
     - 0.95 to 1.05
     - 0.982 (ff_hot) to 0.988
   * - RMS error of the 100 MHz capture
     - 3% of pk-pk
     - 0.19 to 0.27%
   * - Delay span of the 32 capture steps
     - 10 ns or more
     - 12.02 to 12.05 ns
   * - Sampling instants against the delay table, after one constant
     - 50 ps
     - 16.4 (ff_hot) to 29.7 ps (ss_cold)
   * - Model against transistors, 100 MHz
     - 4 mV (plan 2 mV)
     - 1.04 to 1.28 mV
   * - Model against transistors, 200 MHz at tt
     - 2 mV
     - 1.39 mV
   * - Path against ring, 10 mismatch samples at tt
     - 40 ps
     - 2.3 to 30.1 ps
   * - Equivalent-time response, 42.5 to 502.5 MHz
     - 0.97 to 1.03
     - 0.984 to 1.018
   * - Track bandwidth, -40 to 125 C
     - 2 GHz (plan 2.5 GHz)
     - 2.383 GHz (ss_cold, 125 C, open against the plan) to 4.02 GHz
   * - Noise per sample at 125 C, estimate
     - 400 uV (plan 340 uV)
     - 324.5 to 332.7 uV
   * - Offset after the 27 C trim, 20 samples a temperature at tt
     - 10 mV
     - -3.53 to 3.74 mV
   * - Offset before trim, same samples
     - reported
     - 2.2 to 22.8 mV
   * - Pedestal match at VIN = VREF = 1.2 V
     - 2 mV
     - -1.05 to 0.44 mV on the first sample after power-up; on later samples it misses 2 mV at tt and with the slow devices and wcs passives of ss_cold (open)
   * - Deviation from the best-fit line, 0.3 to 1.4 V
     - 8 mV (plan 4 mV)
     - 3.94 to 5.04 mV
   * - Monotonic delay span at the coarse VPLAGE
     - 20 ns
     - 25.3 (ss_cold) to 29.4 ns
   * - Coarse readings against the input
     - 3% of pk-pk
     - 1.40 (tt), 2.01 (ss_cold), 3.21% (ff_hot, open)
   * - Acquisition pulses for one TRIG edge
     - exactly 1
     - 1
   * - Switch gate overshoot
     - 50 mV
     - 40.3 to 46.1 mV
   * - Output amplifier phase margin by injection, -40 to 125 C
     - 50 deg (plan 55)
     - 56.2 (ff_hot, -40 C) to 71.0 deg
   * - Closed-loop bandwidth of the output amplifier
     - 12 MHz
     - 13.2 MHz or more
   * - Trim DAC loop phase margin
     - 60 deg
     - 76.3 deg or more
   * - Start-up to settled bias and output
     - 5 us
     - 0.53 to 0.66 us
   * - VOUT follows a 100 mV step after start-up
     - 5 mV
     - 0.04 to 1.28 mV
   * - RING_CLK beyond VDDD and VSSD
     - 50 mV
     - 2.4 to 3.2 mV
   * - RING_CLK settling after each crossing
     - 500 ps
     - 132 to 190 ps
   * - Power capturing at tt, 3.3 V
     - 6 mW (plan 4.5 mW)
     - 5.74 mW
   * - Counter flow, slow and fast corners, 5% derate
     - slack 0 ns
     - setup 1.70 ns, hold 0.08 ns

The curves are drawn by ``make curves``, which runs their benches outside CI, two at a time, into build/signoff/curves and then plots them. The aperture curve takes the run of ``make datasheet-runs``, and the offset curve takes the values of a signoff run that holds the offset rows. Each picture names its runs and its netlist in a line below the plot.

The shortest benches at the crossings of the supply and temperature ranges that those three corners leave out are given in :doc:`crossings`.

Plots
-----

.. image:: capture_tt.png

Reconstructed 100 MHz tone at tt, 27 C, with the model on the same steps (capture bench, single run cd_tt on commit 2dbb30f, sampler, follower pair and delay cell extracted, other cells schematic).

.. image:: table_tt.png

Delay table from the ring and counter at VPLAGE 1.6 V, tt (same run).

.. image:: long_record.png

A 3000-step record of a repeated supply droop rendered by the model with the block parameters of the same run's tt capture (``make long-record``, model): the 56.9 mV droop is recovered as 57.2 mV, with 0.81 mV rms error and 276 uV of noise per sample.

Layout
------

The drawn cells are generated by Magic scripts from the kit's device generators and are shown below from their GDS with the kit's KLayout layer properties (``make curves``). The sampler holds the switch, its half-size dummy and the cap_cmim hold capacitor. The follower pair holds its current sources in two common-centroid rows above three follower wells, with the main follower's halves either side of the replica.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
   * - sampler
     - 44.34
     - 16.30
   * - follower_pair
     - 72.00
     - 30.13
   * - delay_cell
     - 82.16
     - 28.60

.. image:: layout_sampler.png

.. image:: layout_follower_pair.png

.. image:: layout_delay_cell.png
