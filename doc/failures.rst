Design failures
===============

Each note gives what failed, where it showed, why, and what changed. Runs are schematic simulations at the typical corner unless the note says otherwise.

sample_pulse width and dummy alignment
--------------------------------------
The first sample_pulse made a 3.57 ns pulse, its dummy drive lagged the switch gate by 29 ps and the gate fell in 43 ps, in a loop deck with trigger_buffer. The timer's source node sat at VDDA between pulses and dumped its charge into the timing capacitor at each start, and the slow timer ramp drove a slow predriver chain. The timer current is now steered to VSSA between pulses and three inverters sharpen the ramp, which gives a 2.16 ns pulse, a 31 ps gate fall and 3.4 ps of dummy lag (pedestal bench).

Sampler time constant at ss and 125 C
-------------------------------------
The track bench at ss_cold run at 125 C gave 2.11 GHz, a time constant of about 75 ps against the 64 ps budget, because the 30 um switch reaches about 260 ohm there against the 204 ohm estimated. The 2 GHz row is met with little margin. A 40 um switch with a 20 um dummy is the planned change, and it is not made yet.

Operating point of the whole macro
----------------------------------
The power deck of the whole macro stopped at its operating point with every node NaN (gmin and source stepping failed), as did the pedestal deck once both samplers were in it. The held nodes and the set-reset latches have no dc path, so the Newton iteration had nothing to settle them. A 100 Gohm shunt on every node ([spice] options) lets the operating point converge, and it droops a held sample by about 0.04 mV in 50 ns.

Output amplifier polarity
-------------------------
In the first loop deck the opamp output sat at 3.25 V because the input pair was connected with its sides swapped, which made the loop positive. Swapping the pair fixed it.

Output amplifier phase margin
-----------------------------
The first opamp gave 52 degrees at 11 MHz in the loop deck. The 48 um output PMOS gave only 1.2 mS. A 200 um output device and a nulling rsil in series with the Miller capacitor give 63 to 67 degrees at tt over -40 to 125 C (stability bench).

Output amplifier noise and offset
---------------------------------
Output noise was 358 uV at 125 C. A wider input pair and a larger Miller capacitor lowered it, but a small PMOS load then gave 14 to 22 mV of systematic offset, which a 56 um by 2 um load brought to about 3 mV (amp bench). An 80 um pair loaded the 10 kohm inverting node with 0.5 pF and cost margin, so the pair uses 1 um length.

Trim DAC loop
-------------
The first trim DAC placed its PMOS master inside the V/R loop with a Miller capacitor and gave 33 degrees of margin, because the master's large gate capacitance defeated the pole splitting. An NMOS follower now drives the resistor node, which gives 77 to 79 degrees (stability bench).

Ring counter start on a slow ring
---------------------------------
The counter's self-checking bench found no DONE for a 6 us ring period after a 40 ns low pulse on START, because the ring domain samples START only on ring edges and never saw it low. START must stay low for three ring periods before it rises again, and the bench and the table procedure keep that rule. The count itself was right in every case that followed the rule.

Counter outputs at power-up
---------------------------
The reset test reported unknown outputs at 1 ns with RST_N low from time zero. The flops take their asynchronous reset on a falling edge of RST_N, which a signal that starts at 0 never gives in Icarus. The test now drives RST_N from unknown to low, as a power-up does, and the outputs are known from that edge on.

Delay cell latched in its first cut
-----------------------------------
With the series PMOS and the parallel NMOS discharging into the input inverter's output, and the reset PMOS gated from the inverted input, the ramp stayed at 2.97 V and no output edge came at VANALOG 0 or 0.3 V (scratch sweep). The reset PMOS drove current through the series PMOS into the inverter's small NMOS and held its own gate low. The series devices now discharge into a tail switched by a second inverter, so the input inverter drives only gates.

Delay cell reset tail
---------------------
At VANALOG 2.4 V the ramp took 2.26 ns to return after the fast edge, against about 1.07 ns elsewhere, because the floating tail was recharged through the barely conducting series PMOS. A 1 um tail reset PMOS and a wider reset PMOS bring it to 0.88 to 1.04 ns, and the delay bench's second trigger at the last coarse point repeats the first within 1.4 ps at every corner.

Ring counter deck
-----------------
The first ring deck never counted: RST_N low from time zero with no ring clock left the ring-domain flops unknown, and the bridges' unknown band clocked the RTL twice per edge. RST_N now falls at 2.5 ns, and the bridges use one threshold. The chain of delay cells also needed nodesets on its stages for the operating point with RING_EN low, which the macro decks now carry too.

Offset set by the VREF source
-----------------------------
With VREF behind 10 ohm and VIN behind 50 ohm the untrimmed offset at tt was about -20 mV and the trim used code 28 of 31 (offset bench, two mismatch samples). The pedestal of each sampler depends on its source impedance at the gate's edge rate, so the two samplers no longer cancelled. The benches now drive VREF through 50 ohm like VIN, which gives -1 to -7 mV before trim, and the datasheet states the rule.

Start-up deck from zero initial conditions
------------------------------------------
The startup deck started its transient with uic and stopped at 0.5 ps with 'timestep too small' at the dummy driver of sample_pulse at tt and ff_hot in the whole run. With the supplies at 0 V at time zero, the operating point itself is the power-up state, so the deck now starts from it without uic or nodesets.

Sampler layout coupling
-----------------------
The first clean sampler layout coupled 5.2 fF from VIN to the hold node, because the generator's metal2 ran the full height of every stripe and the hold bus crossed the VIN stripes. Metal2 now covers only the hold half of the hold stripes and the VIN half of the VIN stripes, which leaves 2.5 fF. About 1% of VIN at 100 MHz still reaches the held node (extracted sampler, scratch .ac).

Layout rules met in the drawn cells
-----------------------------------
The follower pair's first layout had gate contacts at one end only and gave 70 pSD.i errors where the implant covered the open gate end by 0.22 um. The delay cell's first layout failed V1.c and M1.e where the gate pads' metal1 could not enclose a via and a rail merged into a guard ring. Both now contact every gate at both ends, and the rails join the rings only at their corners.

Model at ff_hot
---------------
The model and the transistors differ by 5.97 mV rms at ff_hot against the 4 mV row, while tt and ss_cold give 0.90 and 1.51 mV (whole run), and 7.00 mV at ff_hot once all three drawn cells were extracted (CI run). The cause is not analysed yet. The residual at tt comes mostly from the ring table's timing near the start of the capture, so the table's accuracy at the fast corner is the first suspect.

Linearity probe on the extracted follower pair
----------------------------------------------
Once the follower pair was simulated from its layout, the linearity deck gave no value at any corner (CI run on commit 7355be5), because it read the follower currents by device name and the extracted netlist renumbers the devices. The probe was removed, so the deck prints the deviation and the gain only, and the smallest follower current stays open in signoff/pending.

Start-up figure that could not fail
-----------------------------------
The startup deck looked for the last excursion only before 1980 ns, against bands read from the same run at 1980 ns, so settle_us could never exceed 1.98 us and a bias that never settled passed. The deck now takes the settled bias from an operating point of the powered design at full supply, runs a 6 us tail with TRIG stopped, and reports the run's end (6.29 us) when a node is still outside its band. A copy with the trim DAC's loop amplifier inputs swapped (tests/cases/startup/bias_never_starts.patch) now gives 6.29 us at tt.

Full-supply operating point of the start-up deck
------------------------------------------------
The first reworked startup deck stopped at its full-supply operating point at tt, where gmin stepping, source stepping and the transient operating point all failed. The latches and held nodes had no state to start from. The deck now carries the power deck's idle-state nodesets, scaled to zero for the power-up runs.

VOUT band at start-up
---------------------
Judged against 1.2 V within 30 mV, VOUT gave a false "never settles" (6.29 us at tt) with TRIG held low, because the holds keep what the ramp left on them (0.83 and 0.90 V) until the first sample, and VOUT correctly sits 69 mV low. VOUT is now judged against VREF plus the difference of the two holds.

Feedthrough in the start-up follow figure
-----------------------------------------
The reworked deck first read follow_error_mv = 3.41 mV at tt against 2.49 mV before, because the 100 mV VIN step came before the reading that it is compared with, and the held sample picked up about 1 mV through the off switch. The first reading is now taken before the step.

Stability deck broke the loop at a loaded node
----------------------------------------------
The stability deck opened the output amplifier loop at the opamp's inverting input, which took the input pair's gate load off the 10 kohm node and read 5 to 6 degrees high (65.5 against 59.5 degrees at tt). It also printed phase_margin_deg twice, the second time with the trim loop's margin. Both loops are now opened at an input transistor's gate by Tian's injection with every load in place, and each figure is printed once. By injection the margin at ff_hot is 52.5 degrees at -40 C and 54.7 degrees at 27 C.

Injection deck variables
------------------------
The first injection deck printed no figures at tt, because ngspice read $voltage_run.amp_tv as one variable name and lost values stored after the first op at the next analysis. Braces ({$voltage_run}) and declaring the stored values before the first analysis fixed it. Its low-frequency sign check then rejected a valid loop at VIN 1.4 V (70 dB and -12.5 degrees at 1 kHz), so the sweep now starts at 10 Hz with a 30 degree limit.

Ring deck integration error at the fastest entries
--------------------------------------------------
With gear integration and the default 50 ps step ceiling, the ring deck ran the ring 0.090% fast at tt and 0.101% fast at ff_hot at VANALOG 0.2 V, against a 20 ps reference (37.7061 against 37.7401 ns at tt). The error is a fixed 20 to 34 ps a period set by the step ceiling, so it weighs most on the shortest periods. Tighter trtol did not remove it and looser reltol biased the period the other way. The deck now uses trapezoidal integration with a 60 ps ceiling, which keeps every count equal to the reference and the period within 0.032% at every corner, for about 19% less CPU.

A 1 ns step on the tone
-----------------------
A 1 ns maximum step cut a reading run's CPU by about 15% but opened the pulse 0.3 ns late at tt (66.23 against 66.54 ns), because the coarser step integrates the delay cell's ramp more coarsely. On the 100 MHz tone that could be up to about 19 mV, so only DC readings (trim levels, offset, transfer deck) take 1 ns steps, and every run with the tone keeps 100 ps.

Two triggers for a trim level
-----------------------------
At ff_hot and 125 C, trim levels read after two triggers were still 0.59 and 0.37 mV from their settled values, a 0.24% gain error in the fit, because of a slow tail after the first sample from the operating point. The trim levels keep three triggers, and only readings at VREF, which start near their settled value, use two.

Pulse drift after the first sample
----------------------------------
The first sampling instants of a capture sat 56 to 61 ps late with one lead-in at every corner (latency deck with the follower pair on pbias, first_shift_ps at tt, ss_cold and ff_hot, VANALOG 0.2 and 1.6 V), and the first kept step of a whole capture came 63 ps short at tt. The first sample lifts the follower outputs by about 1.1 V, and the drain-gate charge of their current sources kicked the shared pbias line by about 20 mV. The 10 uA pbias diode took some 30 ns to recover, so the pulse timer on the same line ran slow over the next triggers. The pbias diode now runs at eight times the reference current at the same voltage, which brings first_shift_ps within 0.4 ps at every corner and leaves every pbias branch current unchanged within 0.03 mV of gate voltage.

Delay table across the knee of the delay curve
----------------------------------------------
With the capture span starting at VANALOG 0.2 V, the five-entry table at ff_hot left the sampling instants 110 ps from their table times after one constant (timing_error_ps, capture run cap_ff0), and four entries spread evenly in delay from 0.2 V gave 146 ps (run cap_ff2). Below about 0.6 V at ff_hot the ramp reaches the trip while the series PMOS still conducts, so the delay curve bends there (slope 3 to 11 ns/V between 0 and 0.6 V), and no few entries follow the bend. The capture span now starts at 0.6 V, above the knee at every corner, and a survey places four entries over it, which gave 18.7, 31.4 and 8.8 ps at tt, ss_cold and ff_hot (runs cap3_*).

A table at PERIODS 4
--------------------
A table counted over 128 ring periods (13 ps a count) gave 11.1 ps of timing error at tt (run cap_tt1) but its four ring decks took about 34 CPU-minutes there, about twice the table at PERIODS 3, which three corners cannot afford within the CI budget. The table stays at PERIODS 3, and the 26 ps count is listed as an open budget item.

Step ceiling of the ring deck
-----------------------------
Raising the ring deck's step ceiling from 60 to 150 ps shortened every ring period by a nearly fixed 47 to 52 ps (60.8 and 105.8 ns periods at tt, VANALOG 0.55 and 1.25 V), which moves every table entry by about the same 8 ps and is removed with the capture's constant, for about 30% less CPU. A 300 ps ceiling moved the period by 0.2% and was not taken.

Delay cell sized for matching
-----------------------------
The landed delay cell held the path to the ring within 9 to 122 ps over 10 mismatch samples at tt, 5 of them outside 40 ps, and its control nodes sat 3.4 mV apart between the ring and the path (ring_match deck, run rm), because its parallel NMOS is 1 by 4 um and its source swings with every edge. Resized schematics with the parallel NMOS at 8 by 19 um and larger, its source on VSSA and kept in saturation, and a dummy copy of the series PMOS held the error within 17 ps in 10 samples in one sizing. That cell has twice the devices, and its ring took about 1.9 times the CPU a period (ring bench at VANALOG 0.3 V, schematic), which would put the capture's table far over the CI budget, so it has not replaced the landed cell and is not drawn.

Output amplifier margin by injection
------------------------------------
By injection the loop had 51.7 degrees at ff_hot and -40 C against the 55 degree target, with the nulling zero near the output pole (stability bench, run loop_base). A 150 um nulling rsil and a 48 by 47 um Miller capacitor gave 57.0 to 72.9 degrees with the slowest closed loop at 13.0 MHz (ss_cold at 125 C, run loop_v1), but the post-hold noise rose from 279.1 to 284.5 uV at ff_hot and from 266.9 to 284.5 uV at ss_cold, both at 125 C (noise deck, run loop_noise_v1). The zero below the output pole stretches the closed loop's tail, and the noise follows that tail as well as the -3 dB point. The mirror load is now 28 by 1 um, with the old W/L and a quarter of its gate area, which lifts its pole about threefold (65 to 180 MHz at ff_hot and -40 C). With a 110 um nulling rsil and a 48 by 46 um capacitor the loop has 56.2 to 69.7 degrees and at least 12.7 MHz (run loop_v3), and the noise is 279.8 uV at ff_hot and 271.6 uV at ss_cold (run loop_noise_v3). A nulling resistor of about 140 kohm made the loop unstable at every corner (-42 to -50 degrees), and a lead capacitor across the feedback resistor bought margin only by taking the slowest closed loop under 12 MHz.

Mirror and trim sink sizing
---------------------------
A 28 by 2 um mirror load, half the old W/L, doubled the systematic offset (5.4 to 7.0 mV against 2.7 to 3.6 mV at the three corners, amp bench), so the load keeps its W/L at 28 by 1 um. A 32 um long trim sink pair took about 2 uV off the post-hold noise, but its gate then charged from the 1.5 uA mirror about 0.4 us more slowly and the start-up settle time at tt went from 0.59 to 1.02 us (startup bench), so the sink stays at 8 um.

Track bandwidth against switch width
------------------------------------
With the hold capacitor at 13.2 um square (230 fF or more at cap bcs) and 40 um followers, the track bench at ss_cold and 125 C gave 2.26, 2.44 and 2.43 GHz on the schematic for switches of 60, 90 and 120 um with half-size dummies (runs s1_track_ss, s2_track_ss, s3_track_ss), and 2.38 GHz with the 90 um switch drawn and extracted (run f_track_ss_cold), against the 2.5 GHz target. VIN 1.4 V is the worst level, where the switch has about 0.7 V of overdrive at ss and 125 C, and beyond about 90 um the channel and junction capacitance that the switch and its dummy add to the hold node grow as fast as its conductance. The 90 um switch is kept, and the 2 GHz row holds with 19% margin.

Post-hold noise by contributor
------------------------------
The noise deck gave 330 to 343 uV at 125 C with both cells extracted (runs f_noise_*), 342.5 uV at ff_hot against the 340 uV target. The kT/C part is 188 to 201 uV, but the post-hold part is 271 to 278 uV against 255 uV. Split by device from the same deck, the difference network gives 220 to 223 uV, the opamp 121 to 126 uV, the trim DAC 80 to 82 uV and the followers 51 to 55 uV, so the followers cannot bring it within budget on their own.

Switch gate overshoot
---------------------
With the switch and dummy drivers doubled for the 90 um switch, phi rose 124 mV over VDDA at ff_hot and 152 mV at ss_cold at every pulse end (trigger deck, gate_overshoot_mv, runs d1_trig_*), against 50 mV. The final driver's pmos dumped half its channel charge into the switch gates when it turned off, before the nmos held them, and the nmos gate-drain capacitance coupled the rising drive into them as well. The phi pmos now has its own gate drive that rises after the nmos gate, the phi nmos is cascoded by a device whose gate is on VDDA, and the chain was rebalanced for the pulse width and the dummy edge, which gives 38 to 43 mV (runs g_trig_*).

Gate fall and dummy alignment at ff_hot
---------------------------------------
With the cascoded driver the gate falls in 52 to 54 ps at ff_hot against 50 ps, and phib leads phi by up to 21.6 ps against 20 ps (pedestal deck on the whole probe, run p5_ped_ff); tt and ss_cold give 36 to 44 ps and 10 to 11 ps. Larger driver devices that sped the fall also narrowed the pulse below 1.5 ns at ff_hot (runs d14 and d16), because the extra gate load slowed the rising edge path more than the falling one.

Pedestal match with the top-level loads
---------------------------------------
With the 90 um switch, the replica's pedestal differed from the main's by 20.0, 13.2 and 23.7 mV at tt, ss_cold and ff_hot at VIN = VREF = 1.2 V (pedestal deck on the whole probe, runs p1_ped_tt and p0_ped_*). The capacitance that the network and the trim loop put on VREF takes a larger share of the replica switch's channel charge than the 50 ohm VIN source takes from the main switch. A series rsil of its own between the pin and the replica gave -4.1, -6.0 and +2.0 mV at 18 ohm (runs p5_ped_*), +1.3, -3.4 and +10.2 mV at 24 ohm, and +11 and +37.5 mV at 37 and 101 ohm at tt. The charge split follows the source resistance at about 0.8 mV an ohm, and no single value holds all three corners within 2 mV.

Isolation branch on VREF without a series resistor
--------------------------------------------------
With the replica switch alone on the VREF pin and the network and trim loop behind 400 ohm and 2.4 pF, the pedestals still differed by -5.0 mV at tt (pedestal deck at 1.2 V, scratch run P1), because the pin then sees 50 ohm in parallel with 400 ohm. Wide branch resistors were worse, since their body capacitance sits on the pin: a 2 by 142 um rsil left open at its far end moved the match by -5.6 mV, and a 4 um square cap_cmim on the pin by -5.2 mV, about 0.2 mV a fF. The branch resistor is now 0.5 um wide, and 4.7 ohm in front of the replica brings its source back near 50 ohm.

VREF branch at the crossing corners
-----------------------------------
With that branch the match is -0.72, -0.58 and +0.92 mV at tt, ss_cold and ff_hot (runs a2_ped_*), but -8.5 mV at ff, 3.6 V and -40 C with bcs passives and +1.5 mV at ss, 3.0 V and 125 C with wcs passives (scratch decks from the same runs, 1.2 V only). Both rsil resistors follow their corner and their 3100 ppm/K coefficient while the 50 ohm sources do not, so the replica's source resistance moves by about 10 ohm for a unit change of rsil, at 0.5 (ss) to 1.5 mV an ohm (ff). At tt the match moves from -3.4 mV at -40 C to +1.6 mV at 125 C. The 18 ohm series branch that it replaced gave -16.1 and -6.4 mV at those crossings and -9.6 to -2.4 mV over temperature at tt.

Series PMOS kick on VANALOG
---------------------------
The first cut of the resized cell, with a 24 by 0.5 um series PMOS and a dummy of the same size, held the path to the ring within 12.4 to 39.1 ps over 10 samples at tt, but VANALOG sat 11.0 to 11.6 mV apart between the ring's slow edges and the path's at VANALOG 0.6 V (ring_match deck, run rm_s1, schematic). Each stage's trip dumps what is left of the series channel while the next stage starts its slow edge, which the path never sees, and the dummy on the buffered input cannot cancel it in time. The series PMOS and its dummy are now 8 by 0.5 um, which brings the difference to 2.8 to 2.9 mV at 0.6 V and 0.55 mV at 1.76 V (run rm_s2a, two samples, schematic) and moves the capture's span to 0.6 to 1.76 V.

First trigger after idle
------------------------
The drawn cell's second trigger at the last coarse point fired 35, 31 and 45 ps earlier than the first at tt, ss_cold and ff_hot (delay bench, runs dl_tt, dl_ss and dl_ff, extracted), against 40 ps. The node between the two steering switches floated between firings and crept by subthreshold current, so its level at the first trigger from idle differed from its level after a firing by about 330 mV (ff_hot, schematic), and the ramp shared a different charge with it. Holding the node at VDDA through the PMOS that fed the parallel NMOS's drain gave 6.0, 12.5 and 4.9 ps (runs dl3_*, extracted), but left that drain 1 V lower between firings, and VPLAGE then sat 1.5 mV apart between the ring and the path (ring_match, run rm_x3, extracted). The node now has its own 1 um reset PMOS, which gives -0.75 ps at tt (run dl4_tt) and 0.56 mV on VPLAGE (run rm_x4).

Coarse span at ss_cold
----------------------
With an 18 um ramp capacitor the drawn cell gave a coarse span of 24.85 ns at ss_cold against 25 ns (delay bench, run dl_ss, extracted), because the delay at VANALOG 0 was 12.0 ns and the last point under 40 ns came at 36.8 ns with 4.7 ns steps. A 16 um capacitor gives 29.4, 28.0 and 30.3 ns at tt, ss_cold and ff_hot (runs dl3_*, extracted), and moves the capture's span to VANALOG 0.6 to 1.96 V.

Fast edge of the drawn cell
---------------------------
The first drawn cells gave a fast edge of 1.09 to 1.18 ns (delay_cell configuration, extracted) against under 1 ns, where the schematic gave 0.57 ns. At the fast edge the ramp still sits at VSSA, so the trip sense PMOS is fully on and the 2 um sense reset could only pull the sense node to a ratioed level until the ramp was back, and the ramp waits for the heavily loaded buffered input. A 6 um sense reset, which pulls the sense node down without waiting for the ramp, gives 1.00, 1.09 and 1.01 ns at tt, ss_cold and ff_hot, still over 1 ns. The remaining delay is not yet located; the long gate and drain columns of the stacked inverters couple their input and output by about 5 fF each in the extraction, and the input inverter, which must stay the size of the next stage's, drives the buffered input's 14 um of gate.

Difference network resistance against follower headroom
-------------------------------------------------------
The plan put the network at 10 kohm at its lowest corner, but with the 40 um followers that value cannot keep both the three-fold follower bias and 150 mV of current-source headroom at VIN 1.4 V, ss_cold and 3.0 V. At 10.1 kohm (1100 um rsil) the worst draw is 95 uA at VIN 0.3 V with ss devices and bcs resistors at -40 C, which needs about 290 uA, and 260 uA already leaves only 145 mV (scratch DC sweeps of the probe head). A 1300 um rsil with 240 uA sources gave 323.9 to 331.4 uV at 125 C (noise deck, runs n1_*) but 4.56 mW at tt (run p1_tt), over the 4.5 mW budget, so the network uses 1350 um rsil (12.4 kohm at ff and -40 C) with sources at about 230 uA, which gives 326.6 to 334.6 uV (runs n2_*) and 4.48 mW (run p2_tt). A 150 uA opamp tail with a larger Miller capacitor took only 3 uV more off and brought the closed loop to 12.4 MHz at ss and 125 C, and a shorter or longer nulling rsil added noise, so the opamp is unchanged.

Table entries over the resized cell's knee
------------------------------------------
With the resized delay cell the survey from 0.6 to 2.0 V reached 20.83 ns at tt, exactly the 12.5 ns that the span needs, so the capture stopped (run capn_tt). With the survey taken to 2.1 V, the top of VANALOG at 3.0 V, four entries spread evenly in delay left the sampling instants 78 ps from their table times at tt (timing_error_ps, run capn_tt), while ss_cold gave 33 ps (run capn_ss_cold). The path's slope rises from 6.9 to 9.6 ns/V over the first 0.6 V of the span at tt and then falls slowly, and the cubic through four even entries misses that bend. Offline, on that run's own path delays, even entries gave 74 ps and entries at 0, 0.1, 0.7 and 1 of the span gave 18 ps at tt and 10 ps at ss_cold, so the table now places its second entry close to the first at no extra ring time.

Overshoot of level_down
-----------------------
The first level_down, two hv inverters on VDDD, drove RING_CLK 181, 160 and 174 mV beyond its rails at tt, ss_cold and ff_hot when the ring's tap switched at 250 MHz into 10 fF (level_down deck, runs ld0_*, schematic). With hv thresholds at a 1.2 V supply the output inverter has a band of its input, about 0.4 to 0.9 V at tt, in which neither device conducts, and the gate-drain capacitance of its 8 um PMOS coupled the input's swing onto the floating output there. The output now pulls up through a 1 um NMOS whose gate is the VDDA-level input, so it sits in triode at VDDD and clamps the output there, and pulls down through the 2 um NMOS on the first inverter's output. This first sizing gives 2.4 to 3.2 mV beyond the rails, settling within 50 mV in 132 to 190 ps, and a delay of 0.35 to 0.66 ns where the old cell took 0.52 to 1.04 ns (runs ld2_*).

Table entries over the knee at ff_hot
-------------------------------------
The entries at 0, 0.1, 0.7 and 1 of the span, placed for the bend at tt, left the sampling instants 186.6 ps from their table times at ff_hot (timing_error_ps, CI run of cce9b1d), with model_diff_mv 7.85 mV. A path sweep at VPLAGE 1.6 V in 50 mV steps (scratch deck, runs ps_*, delay cell and sampler extracted, other cells schematic) showed why: at ff_hot the slope rises from 3.0 ns/V at 0.6 V to 9.3 ns/V at 1.8 V, while at ss_cold it is steepest at 0.6 V (10.6 ns/V) and at tt it rises only from 6.8 to 9.6 ns/V. Offline on those sweeps, no placement of four or five entries from 0.6 V held every corner under 35 ps, and smoother interpolants did no better. The survey now has five points, and the span starts at the first of them whose next step is at least 0.9 of the steepest, or as high as the span still fits, so it stays at 0.6 V at ss_cold and moves to 1.2 V at ff_hot, where the same four entries gave 24.6 ps and 1.44 mV (capture run cap_ff_hot, sampler, follower pair and delay cell extracted, other cells schematic).

The 200 MHz capture on the capture's own table
----------------------------------------------
The 200 MHz capture had its own survey, table and model decks, about as much CPU as a whole capture. Run instead over the first 5 ns of the 100 MHz capture's table, in the same command, it gave a model difference of 2.15 mV at tt against 2 mV, with its sampling instants 22.3 ps from their table times (capture run cm_tt), where its own table had given 1.59 mV and 15.3 ps (run capture_200_tt), both with the sampler, follower pair and delay cell extracted and the other cells schematic. The first 5 ns fell across the long stretch between the entries at 0.1 and 0.7 of the span. Offline on the path sweeps, an entry at 0.4 brings that stretch to about 4 ps at tt and 10 ps at ff_hot and leaves the whole span at 15 to 18 ps, for one more ring deck a corner. With that entry the capture gave 26.6, 26.9 and 18.9 ps at tt, ss_cold and ff_hot and model differences of 1.21 to 1.42 mV, and the 200 MHz capture 12.1, 17.2 and 10.3 ps and 1.05 to 1.30 mV (runs c5_*, drawn cells extracted).

VREF branch in rppd, withdrawn
------------------------------
The crossing runs confirmed the rsil branch's drift: the pedestal match was -8.73 mV at ff, 3.6 V, -40 C with bcs passives and +3.09 mV at ff, 3.6 V, 125 C with wcs passives (pedestal bench, runs crossings_baseline/pedestal-ff_cold_high and pedestal-ff_hot_wcs). With the nominal 4.7 and 400 ohm as ideal resistors the first gave -1.5 mV, so the drift was the branch's and not the switches'. A 4 kohm rppd branch (1 by 15.2 um, 170 ppm/K) with the replica on the pin, and the same rppd at the end of each network arm so that the branch's drop stayed out of VOUT, held the match within -1.79 to -0.27 mV at the eight corners with a 0.6 pF branch capacitor (runs final_rppd/pedestal-*). A 2.4 pF capacitor there set a pole-zero pair near 17 MHz in the network's transfer and took the closed loop to 11.72 MHz at ss and 125 C (run crossings_2p4/stability-ss_hot_low), and 0.24 pF left -2.12 mV of match at ff and -40 C. The branch carries the vref arm's current, so the network's vref node, which is also the trim DAC's reference, sat 60 to 80 mV above the pin by an amount that follows the held level. The start-up bench then never settled at tt, ss_cold and ff_hot (settle_us 6.29 against 5 us, runs final_rppd/startup-ss_cold and startup-ff_hot, and startup-tt-oldtimer with the earlier pulse timer) with VOUT inside its band, and of the bench's bias bands only the DAC gate's depends on that node. The change was withdrawn; the DAC's reference must be taken apart from the branch before it is tried again.

Acquisition pulse at 3.0 V and 125 C
------------------------------------
At 3.0 V and 125 C the acquisition pulse was 0.91 ns with ff devices and 1.22 ns with ss devices against its 1.5 to 3 ns budget (trigger bench, runs crossings_baseline/trigger-ff_hot_low and trigger-ss_hot_low). phib then led phi by 142 ps and fell only to 1.19 V during the pulse, the pedestal grew to -242 mV at 1.2 V, and the held VIN of 0.3 V went below ground, so the pedestal bench printed no figure there, and the switch gate overshoot reached 54.8 mV at ss. The width timer started at in_a, while the leading edge of the driver chain (window pulled down through two 2 um NMOS in series, then a 20 um PMOS into 212 um of gate) took 2.5 ns of the 2.6 ns timer, and the timer itself shortens with the supply through its inverter's trip point. The timer's steering switches now take drive_b and drive_a, so the ramp starts once the driver has turned the switch on, and CT is 4.77 um square. That gives 1.66 to 2.25 ns and at most 24 ps of phib lead at the eight corners (scratch decks of the trigger path, second trigger), and 41 to 49.6 mV of overshoot (runs crossings/trigger-*).

Looser tolerances for the offset readings
-----------------------------------------
With reltol 1e-3 in the offset session, ngspice took 3780 accepted time points in place of 8815, but the trim readings moved by up to 2.5 mV and the code went from 10 to 11 at tt (offset bench, scratch run e1_reltol, 27 C). Keeping reltol at 1e-4 and raising trtol to 25 or 70 moved them by 0.8 and 2.8 mV, so it is the step size and not the Newton tolerance that sets them: the held charge depends on how finely the switch's turn-off is integrated. A 5 ns maximum step saved only 4% of the time points, because nearly all of them fall within 15 ns of each trigger. Every reading keeps the project's tolerances and the 1 ns step.

Trim levels in one transient
----------------------------
Reading 1.4 V after 1.0 V in one transient, with VIN changed as the next pulse opened, gave trim code 9 in place of 10 at ss_cold (offset bench, scratch run n_ss, two triggers a level) and so moved the trimmed offset by 1.9 mV. At 1.4 V the reading still moves by about 0.6 mV a trigger at that corner, from above after the operating point and from below after 1.0 V, and the fitted offset went from 12.12 to 12.45 mV, across the 12.35 mV boundary between codes 10 and 9. Each trim level now keeps its own operating point, which gives the same code as before, and only the two readings at 1.2 V share a transient.

Looser tolerance for the whole ring_match deck
----------------------------------------------
With reltol 1e-3 for both the path and the ring runs, ring_match took about half the CPU, but ring_path_error_ps went from 7.97 and 17.29 ps to 14.89 and 37.87 ps on the first two mismatch samples at tt (scratch run rm_rt, schematic). The ring's stage delay moved by a nearly constant 15 to 20 ps, while the path's moved by -21 to +27 ps from level to level, which no single constant takes up. The path runs now keep reltol 1e-4 and only the ring runs take 1e-3.

Ring against path at the moved span
-----------------------------------
With the capture span at tt moved up to VANALOG 0.93 to 2.27 V, the ring_match deck's three levels followed it. The path then kept within 2.3 to 30.1 ps of the ring over the 10 samples (run rm_new, delay cell and sampler extracted, other cells schematic), against at most 19.7 ps over 0.6 to 1.96 V (run rm10_new), so the mismatch between the path's cell and the ring's six grows towards the top of VANALOG. VANALOG sits 0.70 to 0.79 mV apart between the ring's slow edges and the path's there, inside the 1 mV budget that it missed at 0.6 V.

Coarse readings at ff_hot
-------------------------
After the pulse timer change the coarse row gave 3.21% at ff_hot against 3% (coarse run co_ff_hot and CI run ci_3367123, sampler, follower pair and delay cell extracted, other cells schematic), where it had given 2.77% before. Its four readings sit 3.7 to 6.5 mV from the input, and the capture's transfer deck puts the offset at 125 C, after the 27 C trim, at 6.6 mV (run cd_ff_hot). The row compares absolute readings, so it counts that drift, which the offset drift row allows up to 10 mV, along with the settling that it is there to catch. It is not mended and stands in signoff/pending.

No capture at fast devices, 3.0 V and 125 C
-------------------------------------------
Simulations reported against main at 9f165b2, with the drawn cells extracted and the capture's own survey at PERIODS = 0, found that at ff, 3.0 V and 125 C with bcs passives (crossing ff_hot_low) the survey from 0.6 V to VDDA - 0.9 V spans less than the 12 ns capture span plus its 1 ns of table margin and guard, so segtrace.trim.span_start_ns stops with an error and no table or capture is made, with or without a mismatch sample. The project has not repeated that run. At 3.0 V the top of VANALOG is 2.1 V, and with fast devices at 125 C the delay from 0.6 to 2.1 V at VPLAGE 1.6 V is too short; the locked corners pair fast devices with 3.6 V, whose higher top left room in CI, and the capture was never run at the crossings. Not mended: the datasheet states the rule and this case, and signoff/pending keeps it open under corner_crossings.

VPLAGE near 0 V stalls the delay cell
-------------------------------------
Simulations reported against main at 9f165b2 found no acquisition pulse at tt, ss_cold or ff_hot with VPLAGE at 0 V and VANALOG at VDDA - 0.9 V, and the trigger latch stayed set, so every later TRIG edge was lost. With the parallel NMOS off, the series PMOS turns off once the ramp comes within about a threshold of VANALOG, which is above the sense trip, so the ramp stops short of the trip and sample_pulse never fires to clear the latch. The delay bench runs VPLAGE 1.6 and 1.2 V only, so it never reached this case. Not mended: the datasheet gives VPLAGE as its two characterised settings and states the stall.

Pedestal match after the first sample
-------------------------------------
The pedestal bench takes one trigger from its operating point and judges that first sample. Simulations reported against main at 9f165b2 found both hold nodes near 0 V at that operating point, although the deck's nodeset asks for them at their inputs, and, with the same deck given five triggers, every sample after the first outside 2 mV at tt, and the same with the slow devices and wcs passives of ss_cold, while the first sample stays inside it. The report puts the difference down to the first sample's start from holds near 0 V, where every later one starts from the last held level; the project has not repeated those runs. The bench's row passed on the one sample that a capture discards as its lead-in. The constant match sits in the untrimmed offset, which the trim removes, so the offset rows are met. Not mended: the datasheet and the range-crossings document qualify the figure as the first sample after power-up, and signoff/pending lists pedestal_match.
