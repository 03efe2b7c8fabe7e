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
xsample_ref vref hold_ref phi phib vssa sampler

* VREF branch
* The network and the trim loop take VREF through 4 kohm, so that the pin carries
* only the replica switch, as VIN carries only the main one. The pedestal moves 1 to
* 2 mV an ohm of source resistance at the switch edge, and the pin sees 49.4 ohm.
* The branch is rppd, whose 170 ppm/K and 10% corner spread hold that within 0.1 ohm;
* an rsil branch moved it by several ohm over temperature. It is the outer part of the
* network's vref arm, which keeps its drop out of VOUT.
* The capacitor is a compromise. With 4 kohm it sets a pole-zero pair in the network's
* transfer, which must stay above the 12 MHz closed loop (about 85 MHz at 0.6 pF), while
* a smaller one holds the branch's far end less well at the switch edge: 2.4, 1.0, 0.6
* and 0.24 pF gave 11.7, 12.5, 12.8 and 12.9 MHz and -1.55, -1.64, -1.79 and -2.12 mV of
* pedestal match at the worst corners.
xvref_network vref vref_network vssa rppd w=1u l=15.2u b=0 m=1
xcap_vref vref_network vssa cap_cmim w=20u l=20u m=1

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
