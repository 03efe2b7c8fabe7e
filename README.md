# segtrace

segtrace is an on-chip waveform probe for IHP SG13G2. It is a hard macro that records EMI-induced fluctuation of a 1.2 V core supply by sequential equivalent-time sampling: each trigger takes one sample of a repeated event, and a delay cell set by VANALOG and VPLAGE moves the sampling instant by a known step from one trigger to the next. It runs from an isolated 3.0 to 3.6 V supply with sg13_hv devices and cap_cmim, and is trimmed in production so that its volts and picoseconds can be trusted.

## Set-up and use

Two commands do all the set-up on a fresh machine. The tools (xschem, ngspice, Icarus Verilog, Yosys, OpenROAD and `signoff`) and the PDK under PDK_ROOT come with the machine.

| command | what it does |
|---|---|
| `make capture` | builds the netlists and the counter, runs one capture at the typical corner and prints the reconstructed waveform |
| `python3 -m pip install -r requirements.txt && make test` | runs pytest, then `signoff run` on each configuration in signoff/ |

`signoff` is the project's sign-off tool, and the project needs it. Its last line is the verdict, and only SIGNOFF PASS is signed off. What is not met or not built yet is listed in signoff/pending, which CI prints.
