ring against path, one mismatch sample at three capture delays
* capture's first, middle and last vanalog: path delay of start, start + 6 and start + 12 ns at tt,
* where the span starts above the knee of the delay curve (capture run cd_tt)
.param vanalog_first=0.93 vanalog_middle=1.57 vanalog_last=2.27
.param vanalog_set=0.6 ring_on=1 trig_on=0
.csparam vanalog_first={vanalog_first}
.csparam vanalog_middle={vanalog_middle}
.csparam vanalog_last={vanalog_last}
.csparam half_supply={vdd/2}
.include $ROOT/spice/ring_osc.spice

* trapezoidal steps of up to 200 ps kept the path delay less the ring stage delay within
* 3 ps of a 10 ps gear reference on a resized cell's schematic, at under half the cost
.option method=trap

* supplies and bias
vdd vdda 0 dc {vdd}
ibias vdda ibias dc 10u
xbias ibias nbias pbias vdda 0 bias

* delay controls, bench DAC through 1 kohm onto the on-chip filters shared by ring and path
vanalog vanalog_src 0 dc {vanalog_set}
ranalog vanalog_src vanalog 1k
xcap_vanalog vanalog 0 cap_cmim w=35u l=35u m=1
vplage vplage_src 0 dc 1.6
rplage vplage_src vplage 1k
xcap_vplage vplage 0 cap_cmim w=35u l=35u m=1

* ring, enabled at 5 ns in the ring runs only
vring ring_src 0 pwl(0 0 5n 0 5.2n {vdd*ring_on})
rring ring_src ring_en 50
xring ring_en vanalog vplage ring_out vdda 0 ring_osc

* trigger path, TRIG at 20 MHz in the path runs only
vtrig trig_src 0 pulse(0 {vdd*trig_on} 5n 200p 200p 10n 50n)
rtrig trig_src trig 50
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

* ring stages fired and trigger latch clear while both are idle
.nodeset v(xring.stage0)={vdd} v(xring.stage1)={vdd} v(xring.stage2)={vdd} v(xring.stage3)={vdd}
+ v(xring.stage4)={vdd} v(xring.stage5)={vdd} v(xring.stage6)={vdd} v(ring_out)=0
+ v(xtrigger.q)=0 v(xtrigger.q_b)={vdd} v(start)=0 v(delayed)=0 v(clear_b)={vdd} v(phi)=0 v(phib)={vdd}

.control
save ring_out trig start delayed phi vanalog vplage xring.stage0 xring.stage1 xring.stage2
+ xring.stage3 xring.stage4 xring.stage5 xring.stage6

* results live in the constant plot, since each tran run opens a plot of its own
let half = half_supply
let levels = vector(3)
let levels[0] = vanalog_first
let levels[1] = vanalog_middle
let levels[2] = vanalog_last
let errors = vector(3)
let ring_analog = vector(6)
let ring_plage = vector(6)
let level = 0
let path_ns = 0
let stage_ns = 0
let path_analog = 0
let path_plage = 0
let analog_worst = 0
let plage_worst = 0
let analog_shift = 0
let plage_shift = 0
let stage = 0
let before = 0
let index = 0
let failed = 0

let point = 0
while point < 3
  let level = levels[point]
  alterparam vanalog_set = $&level

  * path alone: the fourth trigger, after three lead-ins
  alterparam ring_on = 0
  alterparam trig_on = 1
  reset
  * the path keeps the project's reltol, set again so that the ring's looser one never reaches it
  option reltol=1e-4
  tran 20p 190n 0 200p
  let trig4 = -1
  let closed4 = -1
  let fired = -1
  let tripped = -1
  meas tran trig4 when v(trig)=$&half rise=4
  meas tran closed4 when v(phi)=$&half fall=4
  meas tran fired when v(start)=$&half rise=4
  meas tran tripped when v(delayed)=$&half rise=4
  if trig4 < 0 or closed4 < trig4 or fired < 0 or tripped < fired
    echo vanalog $&level V: no fourth pulse on the path
    let failed = 1
    break
  end
  let path_ns = (closed4 - trig4) * 1e9
  let analog_mean = -1
  let plage_mean = -1
  meas tran analog_mean avg v(vanalog) from=$&fired to=$&tripped
  meas tran plage_mean avg v(vplage) from=$&fired to=$&tripped
  if analog_mean < 0 or plage_mean < 0
    let failed = 1
    break
  end
  let path_analog = analog_mean
  let path_plage = plage_mean

  * ring alone up to its fourth rise, which comes about 12 ns plus 18 stage delays from the
  * start, each stage about the path delay less 3.5 ns: the period over two after the first,
  * and the controls over each slow edge of the wave that follows the second rise of ring_out
  alterparam ring_on = 1
  alterparam trig_on = 0
  reset
  let ring_stop = (20 + 19 * (path_ns - 3)) * 1e-9
  * at reltol 1e-3 every ring stage reads 16 to 20 ps longer over the three levels, a shift that
  * the single constant takes up, and the deck takes about a quarter less CPU
  option reltol=1e-3
  tran 20p $&ring_stop 0 200p
  let edge2 = -1
  let edge4 = -1
  meas tran edge2 when v(ring_out)=$&half rise=2
  meas tran edge4 when v(ring_out)=$&half rise=4
  if edge2 < 0 or edge4 < edge2
    echo vanalog $&level V: the ring gave fewer than four periods
    let failed = 1
    break
  end
  let stage_ns = (edge4 - edge2) / 12 * 1e9
  * the next slow wave starts as the last stage falls and the nand output rises
  let sweep = edge2 - 3e-9
  let wave = -1
  meas tran wave when v(xring.stage6)=$&half fall=1 from=$&sweep
  if wave < 0
    echo vanalog $&level V: the last stage did not fall after the second period
    let failed = 1
    break
  end
  let stage = 1
  while stage < 7
    let before = stage - 1
    let index = stage - 1
    let fired = -1
    let tripped = -1
    meas tran fired when v(xring.stage$&before)=$&half rise=1 from=$&wave
    meas tran tripped when v(xring.stage$&stage)=$&half rise=1 from=$&wave
    if fired < 0 or tripped < fired
      let failed = 1
      break
    end
    let analog_mean = -1
    let plage_mean = -1
    meas tran analog_mean avg v(vanalog) from=$&fired to=$&tripped
    meas tran plage_mean avg v(vplage) from=$&fired to=$&tripped
    if analog_mean < 0 or plage_mean < 0
      let failed = 1
      break
    end
    let ring_analog[$&index] = analog_mean
    let ring_plage[$&index] = plage_mean
    let stage = stage + 1
  end
  if failed > 0
    echo vanalog $&level V: the slow edge of a ring stage was not found
    break
  end

  let errors[$&point] = path_ns - stage_ns
  let analog_worst = vecmax(abs(ring_analog - path_analog)) * 1e3
  let plage_worst = vecmax(abs(ring_plage - path_plage)) * 1e3
  if analog_worst > analog_shift
    let analog_shift = analog_worst
  end
  if plage_worst > plage_shift
    let plage_shift = plage_worst
  end
  echo vanalog $&level V: path $&path_ns ns, ring period over six $&stage_ns ns, controls apart by $&analog_worst and $&plage_worst mV
  let point = point + 1
end

* error left after the best single constant
if failed = 0
  let centre = (vecmax(errors) + vecmin(errors)) / 2
  let ring_path_error_ps = vecmax(abs(errors - centre)) * 1e3
  let control_vanalog_mv = analog_shift
  let control_vplage_mv = plage_shift
  print ring_path_error_ps
  print control_vanalog_mv
  print control_vplage_mv
end
.endc
.end
