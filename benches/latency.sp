segtrace trigger path latency, sampling instant after the capture's lead-in triggers
.param vanalog_set=0.5 vplage_set=1.6 leadins=1
.csparam half_supply={vdd/2}
.csparam leadin_count={leadins}

* supplies and bias
vdd vdda 0 dc {vdd}
ibias vdda ibias dc 10u
xbias ibias nbias pbias vdda 0 bias

* trigger, 20 MHz through 50 ohm, first edge at 5 ns
vtrig trig_src 0 pulse(0 {vdd} 5n 200p 200p 10n 50n)
rtrig trig_src trig 50

* delay controls, bench DAC through 1 kohm onto the on-chip filters
vanalog vanalog_src 0 dc {vanalog_set}
ranalog vanalog_src vanalog 1k
xcap_vanalog vanalog 0 cap_cmim w=35u l=35u m=1
vplage vplage_src 0 dc {vplage_set}
rplage vplage_src vplage 1k
xcap_vplage vplage 0 cap_cmim w=35u l=35u m=1

xtrigger trig clear_b start vdda 0 trigger_buffer
xdelay start delayed vanalog vplage vdda 0 delay_cell
xpulse delayed phi phib clear_b pbias vdda 0 sample_pulse

* both samplers load the drivers, inputs behind 50 ohm
vin vin_src 0 dc 1.2
rin vin_src vin 50
vref vref_src 0 dc 1.2
rref vref_src vref 50
xsample_main vin hold_main phi phib 0 sampler
xsample_ref vref hold_ref phi phib 0 sampler
xwire_main hold_main 0 cparasitic C=5f
xwire_ref hold_ref 0 cparasitic C=5f

* followers on the same pbias as the pulse timer, each output into the network's 2R
xfollow hold_main hold_ref out_main out_ref pbias vdda 0 follower_pair
xnet_main out_main vref 0 rsil w=0.5u l=2850u b=0 m=1
xnet_ref out_ref vref 0 rsil w=0.5u l=2850u b=0 m=1

.nodeset v(xtrigger.q)=0 v(xtrigger.q_b)={vdd} v(start)=0 v(delayed)=0 v(clear_b)={vdd} v(phi)=0 v(phib)={vdd}

.control
save v(phi)
let half = half_supply
let pulse = leadin_count + 1
let last = 7
if leadin_count > last
  let last = leadin_count
end
let t_stop = (5 + 50 * last + 45) * 1e-9

* steps as in the capture's transient, so the latency carries the same step error
tran 20p $&t_stop 0 100p

* gate fall of the first kept trigger against the start of its TRIG edge
let closed = -1
meas tran closed when v(phi)=$&half fall=$&pulse
if closed > 0
  let sample_delay_ns = closed * 1e9 - 5 - 50 * leadin_count
  print sample_delay_ns
else
  echo no pulse closed, no figure printed
end

* the same against the eighth trigger, which has settled
let eighth = -1
meas tran eighth when v(phi)=$&half fall=8
if closed > 0 and eighth > 0
  let first_shift_ps = (closed - eighth) * 1e12 - 50000 * (leadin_count - 7)
  print first_shift_ps
else
  echo no eighth pulse closed, no first_shift_ps printed
end
.endc
.end
