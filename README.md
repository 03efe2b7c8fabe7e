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

Figures from the whole CI run (.ci/run) on a clean clone of commit 18570a4 with an empty HOME on 8 cores, run "ci_18570a4". It simulated the sampler, the follower pair and the delay cell as extracted from their layouts and every other cell as its schematic. Ranges span tt, ss_cold (3.0 V, -40 C) and ff_hot (3.6 V, 125 C), with the temperatures a row adds. The verdict of signoff/segtrace.toml was SIGNOFF OPEN, with only the ring_match row failing, which stands in signoff/pending, and each drawn cell's own configuration passed.

| Row | Limit | Result | Source |
|---|---|---|---|
| Reconstructed amplitude after trim | 0.95 to 1.05 | 0.994 (ss_cold) to 0.9997 | transistors, drawn cells extracted |
| RMS error of the 100 MHz capture | 3% of pk-pk | 0.09% to 0.38% (ss_cold) | transistors, drawn cells extracted |
| Capture span, from the measured sampling instants | 10 ns | 12.00 (ff_hot) to 12.06 ns | transistors, drawn cells extracted |
| Sampling instants against the delay table, after one constant | 50 ps | 8.8 (ff_hot) to 31.4 ps (ss_cold) | transistors, drawn cells extracted |
| Path against ring under mismatch, 10 samples at tt | 40 ps | 9.1 to 121.5 ps, 5 samples outside (open) | transistors, drawn delay cell extracted |
| Track bandwidth | 2 GHz | 2.09 GHz (ss_cold at 125 C) to 5.14 GHz | transistors, drawn cells extracted |
| Noise per sample at 125 C (estimate from .noise plus kT/C) | 400 uV | 372 to 392 uV | schematic with extracted sampler and follower pair |
| Offset after 27 C trim, 20 mismatch samples at -40, 27, 125 C | +/-10 mV | -4.4 to 4.0 mV in all 60 runs | transistors, drawn cells extracted |
| Offset before trim, same runs | reported | -16.4 to 2.0 mV | transistors, drawn cells extracted |
| Deviation from the best-fit line, 0.3 to 1.4 V | 8 mV | 1.1 to 3.7 mV | transistors, drawn cells extracted |
| Monotonic delay span at VPLAGE 1.2 V | 20 ns | 24.6 (ss_cold) to 29.9 ns | transistors, drawn delay cell extracted |
| Power capturing at tt, 3.3 V | 6 mW | 3.57 mW | transistors, drawn cells extracted |
| Output amplifier phase margin, by injection with every load in place | 50 deg | 51.7 deg (ff_hot, -40 C) to 65.2 deg | schematic with extracted followers |
| Start-up, supply ramp to bias and output in their settled bands | 5 us | 0.52 to 0.66 us (ss_cold) | transistors, drawn cells extracted |
| VOUT follows a 100 mV step after start-up | 5 mV | 1.7 to 3.1 mV | transistors, drawn cells extracted |
| Model against transistors, rms | 4 mV | 3.52 (tt), 3.17 (ss_cold), 3.76 mV (ff_hot) | model from block decks against transistors |
| One acquisition pulse per TRIG edge, high 10, 25, 40 ns | exactly 1 | 1 at every corner | transistors, drawn delay cell extracted |
| VOUT at the last four coarse entries (tt) | 3% of pk-pk | 0.62% | transistors, drawn cells extracted |
| Counter bench and reset test | 0 failures | 0 | RTL in Icarus |
| Counter flow, slow and fast with 5% derate | slack 0 ns, no route violation | setup 1.93 ns, hold 0.08 ns, 0 violations | routed layout |

The capture span starts at VANALOG 0.6 V, above the knee of the delay curve, and the acquisition pulse is steady from the first trigger (first_shift_ps 0.03 to 0.27 ps in the capture runs). The model's difference grew from 1.20, 0.88 and 2.66 mV in the previous CI run (span from 0.2 V) to the figures above, because its 100 MHz fit lags the transistors' by 65 to 91 ps, which is not explained yet (signoff/pending). What is not met or not built is listed in signoff/pending.

## CI time

The run "ci_18570a4" took 1589 s of wall time and 171.6 CPU-minutes for `make test`, within 30 minutes but over the 150 CPU-minutes of the budget (signoff/pending, ci_budget). Two other simulations shared the machine during the run, so its CPU time reads somewhat high. The ledger below sums the run time of each bench's runs in that CI run from their log times; the machine was oversubscribed (load about 18 on 8 cores), so each entry is roughly 1.5 times its CPU time.

| Bench | Runs in CI | Run minutes in CI |
|---|---|---|
| capture (survey and four-entry ring table, trim, capture, model decks) | 3 | 115 |
| offset (probe alone, 1 ns steps on DC readings) | 60 | 83 |
| ring_match (10 mismatch samples at tt) | 10 | 21 |
| linearity (probe alone) | 3 | 13 |
| delay | 3 | 7 |
| startup (6 us tail with TRIG stopped) | 3 | 6 |
| flow | 1 | 4 |
| coarse (eight-period table) | 1 | 4 |
| stability, trigger, track, noise, power, logic, with the planted faults | 30 | 3 |

The standalone ring bench was dropped from the configuration, since the capture command runs the same ring deck at every corner.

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
