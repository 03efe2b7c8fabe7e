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

The results table is kept once, in the Results section of the segtrace datasheet, with the figures of the whole CI run ci_3367123 (`.ci/run` on a clean clone of commit 3367123, empty HOME, nothing else on the machine), with the sampler, follower pair and delay cell simulated from their extracted layout and the other cells from their schematics. That run ended SIGNOFF OPEN: every row was met except the track bandwidth against the plan's 2.5 GHz (2.383 GHz at ss_cold and 125 C) and the coarse row at ff_hot (3.21% against 3%), both listed in signoff/pending. The drawn cells' configurations (sampler, follower pair, delay cell) ended SIGNOFF PASS.

![capture at tt](doc/capture_tt.png)

The capture above is a single run of the capture bench at tt (run cd_tt on commit 2dbb30f, drawn cells extracted), which also gave the block parameters for the long record below, rendered by the model with `make long-record RUN=...`: a 56.9 mV droop was recovered as 57.2 mV, with 0.81 mV rms error against the input and 276 uV of noise per sample.

![long droop record from the model](doc/long_record.png)

## CI time

The run ci_3367123 took 1871 s of wall time and 236.0 CPU-minutes on 8 cores, against the plan's 30 minutes and 180 CPU-minutes, so the CPU budget is not met and stands in signoff/pending. The ledger below sums the wall time of every simulation of each bench, from its deck's and log's times (`python3 -m segbench.ledger RUN_FOLDERS`). Up to about 18 simulations ran at once on the 8 cores, so these minutes overstate CPU time, by about half in all (368 against 236).

| Bench | Simulations | Simulation minutes |
|---|---|---|
| capture, three corners | 57 | 188.6 |
| offset, 60 runs | 60 | 98.2 |
| ring_match, 10 samples | 10 | 18.7 |
| coarse, three corners | 24 | 15.4 |
| linearity | 3 | 12.5 |
| flatness | 3 | 12.3 |
| delay | 3 | 10.6 |
| startup | 3 | 6.1 |
| planted faults | 18 | 1.3 |
| pedestal, power, trigger, stability, noise, track, level_down | 31 | 4.0 |
| drawn cells' configurations | 9 | 0.2 |
| all | 221 | 368.0 |

Within the capture, the ring decks of the delay table take half of the simulation time (92.5 of 188.6 minutes), the two capture transients a third (34.1 and 29.6), and the survey and the model's block decks the rest.

The later run ci_208d1d6, on a clean clone of 208d1d6, took 2126 s and 266.9 CPU-minutes, and its segtrace ledger 405.9 simulation minutes. Since 3367123 only documents and one refactor of the offset and capture helpers had changed, yet every bench's simulation minutes grew by 5 to 49%, the unchanged flatness deck's by 43%, so the same work took 13% more CPU in all from one run to the other on this machine.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one block a schematic |
| spice/ | hand-written assemblies: segtrace (top level), ring_osc, output_amp |
| rtl/ | ring_counter.sv, its self-checking bench and reset test |
| benches/ | ngspice decks, one a figure group |
| segtrace/ | Python library: trim procedure, delay table, reconstruction, error and noise model |
| segbench/ | Python benches: ngspice sessions, the capture, offset and coarse commands, the long model record, the datasheet plots and curves, and the CI ledger |
| flow/ | the counter's OpenROAD flow script and constraints |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | pytest cases and planted faults |
| doc/ | design review and design failures |
