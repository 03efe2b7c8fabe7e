Range crossings
===============

segtrace is signed off at three locked corners, which pair slow devices with -40 C and the low supply and fast devices with 125 C and the high supply. The specification's ranges (VDDA 3.0 to 3.6 V, -40 to 125 C) and the kit's passive corners, which move independently of the MOS corner, also allow the crossings below. Each block's shortest bench was run once at each of them, outside CI, on the design of this branch. ``make crossings`` repeats the set two runs at a time from benches/crossings.toml, which includes the sign-off configuration and adds these corners. VDDD follows the supply as in the locked corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDDA
     - Temperature
     - res, cap, hbt
     - VDDD
   * - ss_hot_low
     - ss
     - 3.0 V
     - 125 C
     - wcs
     - 1.08 V
   * - ff_hot_low
     - ff
     - 3.0 V
     - 125 C
     - bcs
     - 1.08 V
   * - ff_hot_wcs
     - ff
     - 3.6 V
     - 125 C
     - wcs
     - 1.32 V
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
     - 1.08 V
   * - ff_cold_high
     - ff
     - 3.6 V
     - -40 C
     - bcs
     - 1.32 V

Slow devices at -40 C and 3.0 V with wcs passives are the locked ss_cold corner itself, so the slow devices are crossed with 125 C (ss_hot_low) and with bcs passives (ss_cold_bcs) instead.

The track and stability benches sweep -40, 27 and 125 C, and the noise bench runs at 125 C, whatever the corner's own temperature. For those three a crossing differs from a locked corner only in its supply and passives, so ss_hot_low repeats ss_cold and ff_cold_high repeats ff_hot.

Results
-------

Every figure below is from a simulation with the sampler (S), the follower pair (F) and the delay cell (D) taken from their extracted layout wherever the bench uses them, as the Drawn column lists, and every other cell from its schematic. The run folders are under build/, and scratch runs under build/scratch/. The stability, noise and track benches contain no sample_pulse, so their runs were made before the pulse timer change described below and were not repeated. Each verdict is the sign-off's own, from ``signoff sim``, and the limits are the specification's with the plan's margin in parentheses where a row holds it.

.. list-table::
   :header-rows: 1
   :widths: 10 12 34 16 14 20 6

   * - Bench
     - Corner
     - Figures
     - Limits
     - Verdict
     - Run
     - Drawn
   * - track
     - ss_hot_low
     - bandwidth 2.383 GHz at 125 C
     - 2 GHz (plan 2.5)
     - met, plan margin of 2.5 GHz missed
     - crossings/track-ss_hot_low
     - S F
   * - track
     - ff_hot_low
     - bandwidth 2.942 GHz at 125 C
     - 2 GHz (plan 2.5)
     - met
     - crossings/track-ff_hot_low
     - S F
   * - track
     - ff_hot_wcs
     - bandwidth 3.162 GHz at 125 C
     - 2 GHz (plan 2.5)
     - met
     - crossings/track-ff_hot_wcs
     - S F
   * - track
     - ss_cold_bcs
     - bandwidth 2.614 GHz at 125 C
     - 2 GHz (plan 2.5)
     - met
     - crossings/track-ss_cold_bcs
     - S F
   * - track
     - ff_cold_high
     - bandwidth 3.445 GHz at 125 C
     - 2 GHz (plan 2.5)
     - met
     - crossings/track-ff_cold_high
     - S F
   * - pedestal
     - ss_hot_low
     - match 1.052 mV, first sample after power-up
     - -2 to 2 mV
     - met
     - crossings/pedestal-ss_hot_low
     - S F D
   * - pedestal
     - ff_hot_low
     - match 0.432 mV, first sample after power-up
     - -2 to 2 mV
     - met
     - crossings/pedestal-ff_hot_low
     - S F D
   * - pedestal
     - ff_hot_wcs
     - match 3.024 mV, first sample after power-up
     - -2 to 2 mV
     - pedestal_match missed
     - crossings/pedestal-ff_hot_wcs
     - S F D
   * - pedestal
     - ss_cold_bcs
     - match -2.127 mV, first sample after power-up
     - -2 to 2 mV
     - pedestal_match missed
     - crossings/pedestal-ss_cold_bcs
     - S F D
   * - pedestal
     - ff_cold_high
     - match -8.425 mV, first sample after power-up
     - -2 to 2 mV
     - pedestal_match missed
     - crossings/pedestal-ff_cold_high
     - S F D
   * - trigger
     - ss_hot_low
     - pulses 1 to 1, overshoot 46.81 mV, pulse 2.24 ns
     - 1 pulse, 50 mV, 1.5 to 3 ns (budget)
     - met
     - crossings/trigger-ss_hot_low
     - S D
   * - trigger
     - ff_hot_low
     - pulses 1 to 1, overshoot 41.14 mV, pulse 1.84 ns
     - 1 pulse, 50 mV, 1.5 to 3 ns (budget)
     - met
     - crossings/trigger-ff_hot_low
     - S D
   * - trigger
     - ff_hot_wcs
     - pulses 1 to 1, overshoot 47.84 mV, pulse 2.26 ns
     - 1 pulse, 50 mV, 1.5 to 3 ns (budget)
     - met
     - crossings/trigger-ff_hot_wcs
     - S D
   * - trigger
     - ss_cold_bcs
     - pulses 1 to 1, overshoot 42.54 mV, pulse 1.66 ns
     - 1 pulse, 50 mV, 1.5 to 3 ns (budget)
     - met
     - crossings/trigger-ss_cold_bcs
     - S D
   * - trigger
     - ff_cold_high
     - pulses 1 to 1, overshoot 49.61 mV, pulse 1.71 ns
     - 1 pulse, 50 mV, 1.5 to 3 ns (budget)
     - met
     - crossings/trigger-ff_cold_high
     - S D
   * - stability
     - ss_hot_low
     - margin 65.53 deg at -40 C, closed loop 13.17 MHz at 125 C, trim loop 78.76 deg at 125 C
     - 50 deg (plan 55), 12 MHz, 60 deg
     - met
     - crossings/stability-ss_hot_low
     - F
   * - stability
     - ff_hot_low
     - margin 56.1 deg at -40 C, closed loop 19.28 MHz at 125 C, trim loop 76.43 deg at 125 C
     - 50 deg (plan 55), 12 MHz, 60 deg
     - met
     - crossings/stability-ff_hot_low
     - F
   * - stability
     - ff_hot_wcs
     - margin 65.51 deg at -40 C, closed loop 14.31 MHz at 125 C, trim loop 77.93 deg at 125 C
     - 50 deg (plan 55), 12 MHz, 60 deg
     - met
     - crossings/stability-ff_hot_wcs
     - F
   * - stability
     - ss_cold_bcs
     - margin 56.23 deg at -40 C, closed loop 18.06 MHz at 125 C, trim loop 77.3 deg at 125 C
     - 50 deg (plan 55), 12 MHz, 60 deg
     - met
     - crossings/stability-ss_cold_bcs
     - F
   * - stability
     - ff_cold_high
     - margin 56.18 deg at -40 C, closed loop 19.33 MHz at 125 C, trim loop 76.34 deg at 125 C
     - 50 deg (plan 55), 12 MHz, 60 deg
     - met
     - crossings/stability-ff_cold_high
     - F
   * - noise
     - ss_hot_low
     - noise 324.5 uV at 125 C
     - 400 uV (plan 340)
     - met
     - crossings/noise-ss_hot_low
     - S F
   * - noise
     - ff_hot_low
     - noise 333.4 uV at 125 C
     - 400 uV (plan 340)
     - met
     - crossings/noise-ff_hot_low
     - S F
   * - noise
     - ff_hot_wcs
     - noise 330 uV at 125 C
     - 400 uV (plan 340)
     - met
     - crossings/noise-ff_hot_wcs
     - S F
   * - noise
     - ss_cold_bcs
     - noise 329.1 uV at 125 C
     - 400 uV (plan 340)
     - met
     - crossings/noise-ss_cold_bcs
     - S F
   * - noise
     - ff_cold_high
     - noise 332.7 uV at 125 C
     - 400 uV (plan 340)
     - met
     - crossings/noise-ff_cold_high
     - S F
   * - delay
     - ss_hot_low
     - span 25.62 ns
     - 20 ns
     - met
     - crossings/delay-ss_hot_low
     - S D
   * - delay
     - ff_hot_low
     - span 27.6 ns
     - 20 ns
     - met
     - crossings/delay-ff_hot_low
     - S D
   * - delay
     - ff_hot_wcs
     - span 28.67 ns
     - 20 ns
     - met
     - crossings/delay-ff_hot_wcs
     - S D
   * - delay
     - ss_cold_bcs
     - span 28.42 ns
     - 20 ns
     - met
     - crossings/delay-ss_cold_bcs
     - S D
   * - delay
     - ff_cold_high
     - span 32.07 ns
     - 20 ns
     - met
     - crossings/delay-ff_cold_high
     - S D
   * - linearity
     - ss_hot_low
     - deviation 4.664 mV
     - 8 mV
     - met
     - crossings/linearity-ss_hot_low
     - S F D
   * - linearity
     - ff_hot_low
     - deviation 5.862 mV
     - 8 mV
     - met
     - crossings/linearity-ff_hot_low
     - S F D
   * - linearity
     - ff_hot_wcs
     - deviation 3.676 mV
     - 8 mV
     - met
     - crossings/linearity-ff_hot_wcs
     - S F D
   * - linearity
     - ss_cold_bcs
     - deviation 5.478 mV
     - 8 mV
     - met
     - crossings/linearity-ss_cold_bcs
     - S F D
   * - linearity
     - ff_cold_high
     - deviation 5.13 mV
     - 8 mV
     - met
     - crossings/linearity-ff_cold_high
     - S F D
   * - startup
     - ss_hot_low
     - settling 0.7242 us, follow error 0.698 mV
     - 5 us, 5 mV
     - met
     - crossings/startup-ss_hot_low
     - S F D
   * - startup
     - ff_hot_low
     - settling 0.5787 us, follow error 0.551 mV
     - 5 us, 5 mV
     - met
     - crossings/startup-ff_hot_low
     - S F D
   * - startup
     - ff_hot_wcs
     - settling 0.6213 us, follow error 0.825 mV
     - 5 us, 5 mV
     - met
     - crossings/startup-ff_hot_wcs
     - S F D
   * - startup
     - ss_cold_bcs
     - settling 0.5845 us, follow error 0.436 mV
     - 5 us, 5 mV
     - met
     - crossings/startup-ss_cold_bcs
     - S F D
   * - startup
     - ff_cold_high
     - settling 0.5131 us, follow error 1.086 mV
     - 5 us, 5 mV
     - met
     - crossings/startup-ff_cold_high
     - S F D
   * - flatness
     - ss_hot_low
     - lowest 0.9849, highest 1.006
     - 0.97, 1.03
     - met
     - crossings/flatness-ss_hot_low
     - S F D
   * - flatness
     - ff_hot_low
     - lowest 0.9837, highest 1.016
     - 0.97, 1.03
     - met
     - crossings/flatness-ff_hot_low
     - S F D
   * - flatness
     - ff_hot_wcs
     - lowest 0.9847, highest 1.007
     - 0.97, 1.03
     - met
     - crossings/flatness-ff_hot_wcs
     - S F D
   * - flatness
     - ss_cold_bcs
     - lowest 0.9833, highest 1.009
     - 0.97, 1.03
     - met
     - crossings/flatness-ss_cold_bcs
     - S F D
   * - flatness
     - ff_cold_high
     - lowest 0.9831, highest 1.007
     - 0.97, 1.03
     - met
     - crossings/flatness-ff_cold_high
     - S F D


The noise figure misses only the stretch row of 300 uV at every corner, as it does at the locked corners. The track bandwidth at ss_hot_low is the same run as the locked ss_cold corner at 125 C, and it misses the plan's 2.5 GHz there as well.

Failures
--------

Pedestal match
~~~~~~~~~~~~~~

On the first sample after power-up, which is what the pedestal bench judges, the main-to-replica pedestal match misses 2 mV at three crossings: -8.43 mV at ff_cold_high, +3.02 mV at ff_hot_wcs and -2.13 mV at ss_cold_bcs. It is not mended. The replica takes VREF through 4.7 ohm of rsil, and the network and trim loop take it through 400 ohm of rsil, so the replica's source at the switch edge is 4.7 ohm plus 50 ohm in parallel with 400 ohm, while the main switch sees the 50 ohm source alone. Both rsil resistors follow their corner and their 3100 ppm/K coefficient, which moves the replica's source from 45.6 ohm (bcs, -40 C) to 52.6 ohm (wcs, 125 C), and the match moves by 0.5 to 2 mV an ohm, most with ff devices at -40 C. With the two resistors made ideal at their nominal values the match at ff_cold_high was -1.5 mV (scratch deck). Before the pulse timer change ss_cold_bcs gave -0.36 mV, when the dummy drive led the switch edge by 35 ps, which probably hid part of the drift.

A 4 kohm rppd branch with the replica on the pin, and the same rppd at the end of each network arm, held the match within -1.79 to -0.27 mV at all eight corners. It was withdrawn, because the network's vref node, which is also the trim DAC's reference, then sat 60 to 80 mV above the pin by an amount that follows the held level, and the start-up bench no longer settled at the locked corners. The runs are named in Design failures, section "VREF branch in rppd, withdrawn".

Acquisition pulse at 3.0 V and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the change the acquisition pulse was 0.91 ns at ff_hot_low and 1.22 ns at ss_hot_low against its 1.5 to 3 ns budget, the dummy drive led the switch edge by 142 and 125 ps and fell only to 1.19 and 0.54 V, the held VIN of 0.3 V went below ground at both, so the pedestal bench printed no figure, and the switch gate overshoot was 54.8 mV at ss_hot_low and 50.17 mV at ff_cold_high (runs scratch/crossings_baseline/trigger-* and pedestal-*). The width timer started at in_a, and the slow leading edge of the driver chain used up 2.5 ns of its 2.6 ns at 3.0 V and 125 C. The timer now starts once the driver has turned the switch on, with a smaller timing capacitor. The pulse is 1.66 to 2.26 ns at the five crossings and 1.90 to 1.97 ns at the locked corners, and the dummy lead is at most 24 ps (trigger and pedestal benches above). The sampling instant, which is the pulse's falling edge, moves by -0.21 to +0.39 ns at a given corner (scratch decks of the trigger path). That is one constant for each corner, which the delay table's constant takes out, but the capture, aperture and ring_match benches have not been run with the new timer.

The start-up bench's follow error at tt is 0.044 mV after the change, which the sign-off reads as a figure printed without its unit's prefix, so the row shows as not measured there. The figure is right: VOUT moves by 100.00 mV for the 100 mV step.

Locked corners after the change
-------------------------------

The benches that contain sample_pulse were run again at the three locked corners.

.. list-table::
   :header-rows: 1
   :widths: 10 12 34 16 14 20 6

   * - Bench
     - Corner
     - Figures
     - Limits
     - Verdict
     - Run
     - Drawn
   * - pedestal
     - tt
     - match -1.051 mV, first sample after power-up
     - -2 to 2 mV
     - met
     - locked/pedestal-tt
     - S F D
   * - pedestal
     - ss_cold
     - match -0.932 mV, first sample after power-up
     - -2 to 2 mV
     - met
     - locked/pedestal-ss_cold
     - S F D
   * - pedestal
     - ff_hot
     - match 0.438 mV, first sample after power-up
     - -2 to 2 mV
     - met
     - locked/pedestal-ff_hot
     - S F D
   * - trigger
     - tt
     - pulses 1 to 1, overshoot 46.12 mV, pulse 1.92 ns
     - 1 pulse, 50 mV, 1.5 to 3 ns (budget)
     - met
     - locked/trigger-tt
     - S D
   * - trigger
     - ss_cold
     - pulses 1 to 1, overshoot 40.31 mV, pulse 1.90 ns
     - 1 pulse, 50 mV, 1.5 to 3 ns (budget)
     - met
     - locked/trigger-ss_cold
     - S D
   * - trigger
     - ff_hot
     - pulses 1 to 1, overshoot 44.62 mV, pulse 1.97 ns
     - 1 pulse, 50 mV, 1.5 to 3 ns (budget)
     - met
     - locked/trigger-ff_hot
     - S D
   * - delay
     - tt
     - span 27.77 ns
     - 20 ns
     - met
     - locked/delay-tt
     - S D
   * - delay
     - ss_cold
     - span 25.29 ns
     - 20 ns
     - met
     - locked/delay-ss_cold
     - S D
   * - delay
     - ff_hot
     - span 29.36 ns
     - 20 ns
     - met
     - locked/delay-ff_hot
     - S D
   * - linearity
     - tt
     - deviation 5.033 mV
     - 8 mV
     - met
     - locked/linearity-tt
     - S F D
   * - linearity
     - ss_cold
     - deviation 3.859 mV
     - 8 mV
     - met
     - locked/linearity-ss_cold
     - S F D
   * - linearity
     - ff_hot
     - deviation 4.107 mV
     - 8 mV
     - met
     - locked/linearity-ff_hot
     - S F D
   * - startup
     - tt
     - settling 0.6001 us, follow error 0.044 mV
     - 5 us, 5 mV
     - settling met, follow error read as unitless by the sign-off
     - locked/startup-tt
     - S F D
   * - startup
     - ss_cold
     - settling 0.6616 us, follow error 1.281 mV
     - 5 us, 5 mV
     - met
     - locked/startup-ss_cold
     - S F D
   * - startup
     - ff_hot
     - settling 0.5275 us, follow error 0.31 mV
     - 5 us, 5 mV
     - met
     - locked/startup-ff_hot
     - S F D
   * - flatness
     - tt
     - lowest 0.9842, highest 1.007
     - 0.97, 1.03
     - met
     - locked/flatness-tt
     - S F D
   * - flatness
     - ss_cold
     - lowest 0.9852, highest 1.006
     - 0.97, 1.03
     - met
     - locked/flatness-ss_cold
     - S F D
   * - flatness
     - ff_hot
     - lowest 0.9835, highest 1.018
     - 0.97, 1.03
     - met
     - locked/flatness-ff_hot
     - S F D

The pedestal bench takes one trigger from power-up, so its rows in both tables give the first sample. On every later sample, as in a capture after its lead-in, the match misses 2 mV at tt and with the slow devices and wcs passives of ss_cold, which stands in signoff/pending under pedestal_match.

Not run
-------

The capture fails at ff_hot_low. There the top of VANALOG is VDDA - 0.9 V = 2.1 V, and with fast devices at 125 C the delay from 0.6 to 2.1 V at VPLAGE 1.6 V is shorter than the 12 ns capture span plus its 1 ns of table margin and guard, so the table procedure stops with an error after the survey and builds no table, and no capture can be taken. It is unmet and stands in signoff/pending under corner_crossings.

The command benches (capture, with its 200 MHz capture, coarse and offset) take 30 to 60 minutes a corner and were not run at the other crossings, nor was ring_match, whose ten mismatch samples are judged at tt only. The amp and power benches hold no row at these corners, and the logic and flow benches take no analog corner.
