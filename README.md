# segtrace

segtrace is an on-chip waveform probe for IHP SG13G2. It is a hard macro that records EMI-induced fluctuation of a 1.2 V core supply by sequential equivalent-time sampling. Each trigger takes one sample of a repeated event, and a delay cell set by VANALOG and VPLAGE moves the sampling instant by a known step from one trigger to the next, so a slow output traces one period of a fast waveform over many triggers. The macro runs from an isolated 3.0 to 3.6 V supply with sg13_hv devices and cap_cmim, and it is trimmed in production so that its volts and picoseconds can be trusted.

## Block diagram

```
 TRIG -->[trigger_buffer]-->[delay_cell]-->[sample_pulse]--phi, phib--+-------------+
            ^ clear_b          VANALOG, VPLAGE    |                   |             |
            +-------------------------------------+                   |             |
 VIN  -->[sampler]--hold_main-->[follower_pair]--out_main-->+         |             |
 VREF -->[sampler]--hold_ref--->[follower_pair]--out_ref--->+--[difference_network + opamp]--> VOUT (10 pF)
                                                 TRIM[4:0]-->[trim_dac]--^
 IBIAS 10 uA -->[bias]--> follower_pair, sample_pulse, opamp, trim_dac
 RING_EN -->[ring_enable + 6 x delay_cell]-->[level_down]--> RING_CLK --> ring_counter (RTL)
```

A rising TRIG edge fires a one-shot that sets the trigger latch. The delay cell stretches the latched edge by d(VANALOG, VPLAGE), and sample_pulse turns the delayed edge into one acquisition pulse of about 2 ns for both samplers, then clears the latch by a level. The main sampler holds VIN and the replica holds VREF on 150 fF, matched PMOS followers buffer both, and the difference amplifier gives VOUT = V(main) - V(ref) + VREF, which removes the followers' level shift and the switches' pedestal together. VOUT is read 1 ns before the next acquisition pulse. The ring oscillator of six delay cells and the reciprocal period counter build the delay table while TRIG is stopped.

## Set-up and use

Two commands do all the set-up on a fresh machine. The tools (xschem, ngspice, Icarus Verilog, Yosys, OpenROAD and `signoff`) and the PDK under PDK_ROOT come with the machine.

| command | what it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make capture` | builds the netlists and the counter, runs one capture at the typical corner and prints the reconstructed waveform |
| `python3 -m pip install -r requirements.txt && make test` | runs pytest, then `signoff run` on each configuration in signoff/ |

`signoff` is the project's sign-off tool, and the project needs it. Its last line is the verdict, and only SIGNOFF PASS is signed off. What is not met or not built yet is listed in signoff/pending, which CI (.ci/run) prints.

## Results

The figures of the whole CI run "ci_18570a4" that this section used to give no longer describe the design, because the sampler, follower pair, difference network, opamp and delay cell have since been resized and the drawn cells redrawn. The table gives single bench runs of the present design, each named, schematic with the sampler, follower pair and delay cell extracted, over tt, ss_cold (3.0 V, -40 C) and ff_hot (3.6 V, 125 C). What is not met is listed in signoff/pending.

| Row | Limit | Result | Run |
|---|---|---|---|
| Reconstructed amplitude after trim | 0.95 to 1.05 | 0.967 (ss_cold) to 1.027 (ff_hot) | capm_* |
| RMS error of the 100 MHz capture | 3% of pk-pk | 0.23% to 1.92% (ff_hot) | capm_* |
| Sampling instants against the delay table | 50 ps | 20.8 (tt), 32.8 (ss_cold), 186.6 ps (ff_hot, open) | capm_* |
| Model against transistors | 4 mV (plan 2 mV) | 1.35 (tt), 1.30 (ss_cold), 7.85 mV (ff_hot, open) | capm_* |
| Path against ring, 10 mismatch samples at tt | 40 ps | 3.3 to 17.3 ps | rm_x4 |
| Equivalent-time response, 42.5 to 502.5 MHz | 0.97 to 1.03 | 0.985 to 1.022 | fl_* |
| Noise per sample at 125 C (estimate) | 400 uV (plan 340 uV) | 324.5 to 332.7 uV | nz_* |
| Track bandwidth | 2 GHz (plan 2.5 GHz) | 2.385 GHz at ss_cold and 125 C | g_track_ss_cold |
| Pedestal match at VIN = VREF = 1.2 V | 2 mV | -0.72 to +0.92 mV (schematic) | a2_ped_* |
| Switch gate overshoot | 50 mV | 38 to 43 mV | g_trig_* |
| Output amplifier phase margin by injection | 50 deg (plan 55) | 56.2 (ff_hot, -40 C) to 71.1 deg | s2_* |
| Power capturing at tt, 3.3 V | 6 mW (plan 4.5) | 5.74 mW | power bench in the CI run of cce9b1d |
| Deviation from the best-fit line | 8 mV (plan 4) | 4.36 to 5.49 mV | l2_* |
| Counter flow, slow and fast with 5% derate | slack 0 ns | setup 1.70 ns, hold 0.08 ns | flow bench at tt |

## CI time

The ledger of the run "ci_18570a4" (1589 s, 171.6 CPU-minutes, with other simulations on the machine) is out of date. The resized delay cell costs about 1.6 to 1.7 times as much CPU a ring period in the capture's table decks, and the flatness, aperture and 200 MHz capture benches are new. A capture took 23 to 28 CPU-minutes a corner in runs capm_*, with other runs on the machine. The CI time of the present design is not recorded yet (signoff/pending, ci_budget).

The plots below come from earlier runs and were not redrawn.

![capture at tt](doc/capture_tt.png)

The capture plot above and the long record below come from the earlier CI run "ci_34dc8a3" (capture span from VANALOG 0.2 V) and were not redrawn for this one. That run's tt capture gave the model parameters for `make long-record RUN=...`, which rendered a 3000-step droop record (run "ci_34dc8a3", tt, model): a 56.9 mV droop was recovered as 57.3 mV, with 0.88 mV rms error against the input and 320 uV of noise per sample.

![long droop record from the model](doc/long_record.png)

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one block a schematic |
| spice/ | hand-written assemblies: segtrace (top level), ring_osc, output_amp |
| rtl/ | ring_counter.sv, its self-checking bench and reset test |
| benches/ | ngspice decks, one a figure group |
| segtrace/ | Python library: trim procedure, delay table, reconstruction, error and noise model |
| segbench/ | Python benches: ngspice sessions, the capture, offset and coarse commands, the long model record and the datasheet plots |
| flow/ | the counter's OpenROAD flow script and constraints |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | pytest cases and planted faults |
| doc/ | design review and design failures |
