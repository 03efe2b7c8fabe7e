segtrace trigger path, one pulse per edge
* supplies and bias
vdd vdda 0 dc {vdd}
ibias vdda ibias dc 10u
xbias ibias nbias pbias vdda 0 bias

* TRIG high 10, 25 and 40 ns at 20 MHz through 50 ohm
vtrig trig_src 0 pwl(0 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0 55n 0 55.2n {vdd} 80n {vdd} 80.2n 0
+ 105n 0 105.2n {vdd} 145n {vdd} 145.2n 0 155n 0)
rtrig trig_src trig 50

* shortest delay, each control behind 1 kohm with its on-chip filter capacitor
vanalog vanalog_src 0 dc 0
ranalog vanalog_src vanalog 1k
xcap_vanalog vanalog 0 cap_cmim w=35u l=35u m=1
vplage vplage_src 0 dc {vdd}
rplage vplage_src vplage 1k
xcap_vplage vplage 0 cap_cmim w=35u l=35u m=1

xtrigger trig clear_b start vdda 0 trigger_buffer
xdelay start delayed vanalog vplage vdda 0 delay_cell
xpulse delayed phi phib clear_b pbias vdda 0 sample_pulse

* both samplers load the drivers
xsample_main vin hold_main phi phib 0 sampler
xsample_ref vref hold_ref phi phib 0 sampler
vin vin_src 0 dc 1.2
rin vin_src vin 50
vref vref_src 0 dc 1.2
rref vref_src vref 50

.control
save time v(phi) v(phib) v(vdda) v(xtrigger.q) v(trig) v(vanalog) v(vplage)
tran 10p 155n 0 50p

* rising phi edges in each trigger window
let high = v(phi) gt (v(vdda) / 2)
let latch_mid = (v(xtrigger.q) gt (0.2 * v(vdda))) * (v(xtrigger.q) lt (0.8 * v(vdda)))
let count0 = 0
let count1 = 0
let count2 = 0
let latch_ns = 0
let points = length(time)
let index = 1
while index < points
  let window = floor((time[index] - 5n) / 50n)
  if high[index] > high[index - 1]
    if window = 0
      let count0 = count0 + 1
    end
    if window = 1
      let count1 = count1 + 1
    end
    if window = 2
      let count2 = count2 + 1
    end
  end
  if latch_mid[index] > 0
    let latch_ns = latch_ns + (time[index] - time[index - 1]) * 1e9
  end
  let index = index + 1
end
let counts = vector(3)
let counts[0] = count0
let counts[1] = count1
let counts[2] = count2
let pulses_min = vecmin(counts)
let pulses_max = vecmax(counts)
meas tran rise1 when v(phi)=1.5 rise=1
meas tran fall1 when v(phi)=1.5 fall=1
let pulse_ns = (fall1 - rise1) * 1e9
let latch_mid_ns = latch_ns / 3

* kick of the switching stages on the delay controls behind their sources
meas tran vanalog_low min v(vanalog) from=5n
meas tran vanalog_high max v(vanalog) from=5n
meas tran vplage_low min v(vplage) from=5n
meas tran vplage_high max v(vplage) from=5n
let vanalog_kick_mv = (vanalog_high - vanalog_low) * 1000
let vplage_kick_mv = (vplage_high - vplage_low) * 1000

* switch gates beyond the rails
meas tran phi_top max v(phi) from=5n
meas tran phi_bottom min v(phi) from=5n
meas tran phib_top max v(phib) from=5n
meas tran phib_bottom min v(phib) from=5n
let beyond = vector(4)
let beyond[0] = phi_top - v(vdda)[0]
let beyond[1] = phib_top - v(vdda)[0]
let beyond[2] = -phi_bottom
let beyond[3] = -phib_bottom
let gate_overshoot_mv = vecmax(beyond) * 1000
print pulses_min pulses_max pulse_ns latch_mid_ns vanalog_kick_mv vplage_kick_mv gate_overshoot_mv
.endc
.end
