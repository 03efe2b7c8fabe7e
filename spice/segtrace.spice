* segtrace top level

.subckt segtrace vdda vssa vddd vssd vin vref ibias trig vanalog vplage
+ trim4 trim3 trim2 trim1 trim0 ring_en vout ring_clk
xprobe vdda vssa vin vref ibias trig vanalog vplage trim4 trim3 trim2 trim1 trim0 vout segtrace_probe

* ring oscillator for the delay table, level shifted to the counter's supply
xring ring_en vanalog vplage ring_out vdda vssa ring_osc
xlevel ring_out ring_clk vddd vssd level_down
.ends

* the macro while it samples: the ring, level_down and the counter are off then, so
* benches that never build a table leave them out; ring_en, ring_clk and the digital
* supply stay unconnected
.subckt segtrace_sampling vdda vssa vddd vssd vin vref ibias trig vanalog vplage
+ trim4 trim3 trim2 trim1 trim0 ring_en vout ring_clk
xprobe vdda vssa vin vref ibias trig vanalog vplage trim4 trim3 trim2 trim1 trim0 vout segtrace_probe
.ends

.subckt segtrace_probe vdda vssa vin vref ibias trig vanalog vplage trim4 trim3 trim2 trim1 trim0 vout

* bias
xbias ibias nbias pbias vdda vssa bias

* trigger path
xtrigger trig clear_b start vdda vssa trigger_buffer
xdelay start delayed vanalog vplage vdda vssa delay_cell
xpulse delayed phi phib clear_b pbias vdda vssa sample_pulse

* samplers, main on the probed node and replica on VREF
xsample_main vin hold_main phi phib vssa sampler
xsample_ref vref_replica hold_ref phi phib vssa sampler

* VREF branches
* The network and the trim loop take VREF through 400 ohm onto their own 2.4 pF, so
* that the pin carries only the replica switch, as VIN carries only the main one.
* The pedestal moves about 1 mV an ohm of source resistance at the switch edge, and
* the 400 ohm leaves 44.4 ohm on the pin, so 4.7 ohm in front of the replica brings
* its source back near 50 ohm. Both resistors are narrow to keep their body
* capacitance off the pin, where each fF costs about 0.2 mV of pedestal.
xvref_replica vref vref_replica vssa rsil w=4u l=1.4u b=0 m=1
xvref_network vref vref_network vssa rsil w=0.5u l=27.8u b=0 m=1
xcap_vref vref_network vssa cap_cmim w=40u l=40u m=1

* hold wires, estimated: the samplers sit side by side over the follower pair, about
* 40 um of metal3 from each hold plate to its follower gate
xwire_main hold_main vssa cparasitic C=5f
xwire_ref hold_ref vssa cparasitic C=5f

* followers and output amplifier
xfollow hold_main hold_ref out_main out_ref pbias vdda vssa follower_pair
xamp out_main out_ref vref_network trim4 trim3 trim2 trim1 trim0 vout nbias vdda vssa output_amp

* control line filters
* about 1.8 pF each, so switching kickback barely moves the delay controls
xcap_vanalog vanalog vssa cap_cmim w=35u l=35u m=1
xcap_vplage vplage vssa cap_cmim w=35u l=35u m=1
.ends
