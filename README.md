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

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one block a schematic |
| spice/ | hand-written assemblies: segtrace (top level), ring_osc, output_amp |
| rtl/ | ring_counter.sv, its self-checking bench and reset test |
| benches/ | ngspice decks, one a figure group |
| segtrace/ | Python: trim procedure, reconstruction, error model, the capture and offset commands |
| flow/ | the counter's OpenROAD flow script and constraints |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | pytest cases and planted faults |
| doc/ | design review and design failures |
