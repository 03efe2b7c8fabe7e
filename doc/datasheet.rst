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
     - 0 to VDDA
     - delay range (1.6 V capture, 1.2 V coarse)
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

A rising TRIG edge sets the trigger latch through a one-shot, so a TRIG pulse of any width gives exactly one sample. The delay cell stretches the latched edge by d(VANALOG, VPLAGE), sample_pulse opens both samplers for about 2.1 ns, and the falling edge of that pulse is the sampling instant. The latch is cleared by a level from sample_pulse, so a latch that powers up set is cleared without a TRIG edge.

VOUT holds the sample until the next acquisition pulse and is read 1 ns before that pulse opens, which leaves about 47 ns of settling at every delay. A capture uses one discarded lead-in trigger, then 32 samples, then one more trigger to read the last. The acquisition pulse and the sampling instant are steady from the first trigger after an idle spell (first_shift_ps within 0.4 ps at every corner, latency deck). VANALOG must settle before each trigger. At long coarse delays it can only move a few nanoseconds ahead of the trigger, so two triggers are spent on each setting and the second is read.

The delay table is built with TRIG stopped and RING_EN high. The counter samples the ring's gate on both REFCLK edges and counts half REFCLK cycles over 2^(PERIODS+3) ring periods, so the stage delay is COUNT x 5 ns / 2^(PERIODS+3) / 6. PERIODS = 3 gives 13 ps a count and PERIODS = 0 gives 0.10 ns. The two edges halve the counting error of one reading without more ring periods, which the table's simulation cost could not afford. START must stay low for at least three ring periods before it rises again, because the ring domain samples it on ring edges. The table ends at the first VANALOG whose ring-derived delay exceeds the trigger period less 10 ns.

The delay cell discharges a 16 um square cap_cmim ramp from VDDA through the series PMOS (8 by 0.5 um, gate VANALOG) and the parallel NMOS (16 by 26 um, gate VPLAGE) until a PMOS sense with a long bleed trips, and two inverters restore the edge. The parallel NMOS sets the slope over the capture span, so it is sized for matching, with its source on VSSA. Two series switches steer its current onto the ramp from the firing edge to the trip, and a PMOS holds its drain at VDDA in between, so it stays saturated and its gate charge does not swing with each edge. A dummy of the series PMOS keeps the charge that VANALOG sees the same at both edges. The ring's last stage drives a NAND tap, so RING_CLK idles low. Near the bottom of VANALOG the ramp reaches the trip while the series PMOS still conducts, so the delay rises slowly there, and a capture table therefore starts at VANALOG 0.6 V. A survey at PERIODS = 0 (0.6 V, VDDA - 0.9 V and midway) gives the rough curve, and four entries at PERIODS = 3 are then placed at 0, 0.1, 0.7 and 1 of the delay from 0.6 V to 12.5 ns past it, the second close to the first where the curve bends. The capture's 32 steps are spread evenly in delay over the first 12 ns of that table.

Trim
----

The trim procedure (segtrace.trim) applies VIN = 1.0 V and 1.4 V at code 16 and 27 C, fits VOUT = g (VIN - VREF) + VREF + o, sets the code 16 - round(o / 1.90 mV) and checks the offset once at 1.2 V. It rejects a garbled counter reading, an OVERFLOW, a missing DONE and a table step that does not increase. Reconstruction (segtrace.reconstruct) places the readings on the table's time axis by a monotone cubic through the entries, removes g and o, and fits the 100 MHz tone.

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

Equivalent-time response
------------------------

The reconstructed amplitude depends on the input's frequency through the track pole and the follower's pull, and the two act in opposite directions. The flatness deck holds the delay at the capture's first VANALOG and feeds tones of 2.5, 42.5, 202.5 and 502.5 MHz, each of n + 1/8 periods a trigger, so that every tone steps its phase by 45 degrees a trigger and the output's settling loss is the same for all. Each tone gets a lead-in and eight readings, and the amplitude of the first harmonic over the eight is taken against the 2.5 MHz tone's. The table below is from the flatness bench, with the sampler and follower pair extracted and the other cells schematic (runs fl_tt2, fl_ss_cold and fl_ff_hot).

.. list-table::
   :header-rows: 1

   * - Corner
     - 42.5 MHz
     - 202.5 MHz
     - 502.5 MHz
     - pull_k
     - follower_ps
   * - tt
     - 0.985
     - 0.994
     - 1.010
     - 0.12
     - 196
   * - ss_cold
     - 0.985
     - 0.995
     - 1.011
     - 0.12
     - 191
   * - ff_hot
     - 0.985
     - 0.996
     - 1.022
     - 0.13
     - 217

The pull_k and follower_ps columns come from the same deck's step runs (run fl0_*, with the deck's tones turned off). The 42.5 MHz tone reads about 1.5% low at every corner. At that frequency the pull and the track pole are both under 0.1%, so the loss comes from the input's coupling into the held node during the 48 ns hold, which differs between tones with the input's phase at the read.

Noise
-----

The noise per sample is an estimate, because ngspice has no periodic noise analysis: kT/C of both hold capacitors by formula plus the post-hold chain from .noise in hold, referred to the input through the measured gain. The split below is at 125 C, with the sampler and follower pair extracted and the other cells schematic (noise bench, runs g_noise_*). The totals are the deck's own figures, while the split by block was summed from the deck's per-device noise by a script that is not part of the project, so it is not checked in CI.

.. list-table::
   :header-rows: 1

   * - Contributor (uV rms)
     - tt
     - ss_cold
     - ff_hot
   * - kT/C, both holds
     - 193.6
     - 187.6
     - 200.6
   * - difference network
     - 221
     - 220
     - 223
   * - opamp
     - 123
     - 121
     - 126
   * - trim DAC
     - 81
     - 82
     - 80
   * - followers
     - 53
     - 51
     - 55
   * - each sampler in hold
     - 24
     - 21
     - 28
   * - bias
     - 15
     - 15
     - 14
   * - total estimate
     - 335.1
     - 329.9
     - 342.5

Long records
------------

Records too long for transistors come from the model: ``make long-record RUN=folder`` takes the parameters that a capture run stored in its capture.json, renders 3000 steps of a supply droop that repeats every trigger (80 mV fall, 6 ns recovery, a 180 MHz ring) over the whole delay table with the run's noise, reconstructs them with the run's trim line and table, and prints the droop depth, the recovered depth and the rms error against the input.

Application notes
-----------------

- The pedestal of each sampler depends on the impedance of its source at the switch's edge rate. VREF must be driven like VIN (the benches use 50 ohm for both). With VREF behind 10 ohm and VIN behind 50 ohm, the untrimmed offset at tt grew from about -4 mV to about -20 mV (offset bench at tt, 27 C, two mismatch samples each).
- Every hv gate that swings the full supply sees up to 3.6 V, above the process specification's 3.3 V maximum at 27 C. The kit's IO library uses the same devices from 3.0 to 3.6 V, and segtrace takes 3.6 V as the top of their operating range. Those gates use the rated lengths (NMOS 0.6 um, PMOS 0.5 um) except in the sampler switch and the pulse drivers, which use 0.45 um for speed.
- The stress bench (``make datasheet-runs``) runs the whole macro at ff_hot (3.6 V, 125 C) over four capture triggers at VANALOG 0.6, 1.2 and 1.8 V with the 100 MHz tone, reads every hv MOS's terminals from ngspice's expanded listing, and takes the largest magnitude of each terminal pair over the run. The table gives the result (run stress_ff, sampler and follower pair extracted, other cells schematic). The excursions beyond VDDA come from edge overshoot at the trigger input and in the pulse drivers, and they are not mended yet.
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

The table of results, with the run that made each figure, is kept in the README, so that it is written once. The figures there hold at tt, ss_cold and ff_hot unless a row says otherwise.

The shortest benches at the crossings of the supply and temperature ranges that those three corners leave out are given in :doc:`crossings`.

Plots
-----

.. image:: capture_tt.png

Reconstructed 100 MHz tone at tt, 27 C, with the model on the same steps (capture bench of CI run "ci_34dc8a3", drawn cells extracted, other cells schematic).

.. image:: table_tt.png

Delay table from the ring and counter at VPLAGE 1.6 V, tt (same run).

.. image:: long_record.png

A 3000-step record of a repeated supply droop rendered by the model with the block parameters of the same run's tt capture (``make long-record``): the 56.9 mV droop is recovered as 57.3 mV, with 0.88 mV rms error and 320 uV of noise per sample.
