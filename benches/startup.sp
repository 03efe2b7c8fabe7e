segtrace start-up, supply ramp with TRIG low and with TRIG high
.include $ROOT/spice/output_amp.spice
.include $ROOT/spice/ring_osc.spice
.include $ROOT/spice/segtrace.spice

* VDDA ramps over 0.5 us with IBIAS already running, and the operating point at zero
* supply is the power-up state. ramp=0 puts every ramped source at its final value, for
* the operating point that gives the settled bias.
.param trig_high=0 ramp=1
vdda vdda 0 pwl(0 {vdd * (1 - ramp)} 500n {vdd})
vddd vddd 0 pwl(0 {vddd * (1 - ramp)} 500n {vddd})
ibias bias_src ibias dc 10u
vbias_src bias_src 0 dc 3.6

* TRIG held low or high through the ramp, stopped over the long tail, then six triggers
vtrig_run trig_run 0 pulse(0 {vdd} 6000n 200p 200p 10n 50n)
vtrig_hold trig_src trig_run pwl(0 0 100n 0 500n {trig_high * vdd} 1000n {trig_high * vdd} 1000.2n 0)
rtrig trig_src trig 50

* VIN steps by 100 mV between the read of the second sample and the fourth sample
vin vin_src 0 pwl(0 1.2 6130n 1.2 6130.2n 1.3)
rin vin_src vin 50
vref vref_src 0 dc 1.2
rref vref_src vref 50

* mid capture delay, trim mid-scale, ring off
vanalog vanalog_src 0 dc 0.5
ranalog vanalog_src vanalog 1k
vplage vplage_src 0 dc 1.6
rplage vplage_src vplage 1k
vtrim4 trim4 0 pwl(0 {vdd * (1 - ramp)} 500n {vdd})
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
vring ring_en 0 dc 0

xdut vdda 0 vddd 0 vin vref ibias trig vanalog vplage trim4 trim3 trim2 trim1 trim0 ring_en vout ring_clk segtrace
cload vout 0 10p

* idle state for the operating point at the full supply (ring stages high, latch clear,
* no pulse), scaled away at ramp=1 where every node starts near zero
.param idle={vdd * (1 - ramp)}
.nodeset v(xdut.xring.stage0)={idle} v(xdut.xring.stage1)={idle} v(xdut.xring.stage2)={idle} v(xdut.xring.stage3)={idle}
+ v(xdut.xring.stage4)={idle} v(xdut.xring.stage5)={idle} v(xdut.xring.stage6)={idle} v(xdut.ring_out)=0
+ v(xdut.xprobe.xtrigger.q)=0 v(xdut.xprobe.xtrigger.q_b)={idle} v(xdut.xprobe.start)=0 v(xdut.xprobe.delayed)=0 v(xdut.xprobe.clear_b)={idle}
+ v(xdut.xprobe.phi)=0 v(xdut.xprobe.phib)={idle}

.control
save v(vout) v(vref) v(xdut.xprobe.hold_main) v(xdut.xprobe.hold_ref) v(xdut.xprobe.phi) v(xdut.xprobe.pbias) v(xdut.xprobe.nbias) v(xdut.xprobe.xamp.xtrim.gate_p)

* settled bias at the full supply
alterparam ramp=0
reset
op
let pbias_op = v(xdut.xprobe.pbias)
let nbias_op = v(xdut.xprobe.nbias)
let dac_op = v(xdut.xprobe.xamp.xtrim.gate_p)
let vdda_op = v(vdda)
set pbias_set = $&pbias_op
set nbias_set = $&nbias_op
set dac_set = $&dac_op
set vdda_set = $&vdda_op
alterparam ramp=1

* each run makes its own plot, so running worsts are kept in variables
set settle_worst = 0
set follow_worst = 0
set idle_worst = 0
set failed = 0
set run = 0
repeat 2
  alterparam trig_high=$run
  reset
  tran 1n 6290n 0 5n

  * bands: 1% of each mirror's gate drive, and VOUT within the trim range of what the
  * holds ask for. Until the first trigger the holds keep whatever the ramp left on them
  * (about 75 mV apart at tt), so VOUT is judged against VREF plus their difference.
  let tail_end = 5990n
  let run_end = 6290n
  let outside = abs(v(xdut.xprobe.pbias) - $pbias_set) gt (0.01 * ($vdda_set - $pbias_set))
  let outside = outside + (abs(v(xdut.xprobe.nbias) - $nbias_set) gt (0.01 * $nbias_set))
  let outside = outside + (abs(v(xdut.xprobe.xamp.xtrim.gate_p) - $dac_set) gt (0.01 * ($vdda_set - $dac_set)))
  let vout_set = v(vref) + v(xdut.xprobe.hold_main) - v(xdut.xprobe.hold_ref)
  let outside = outside + (abs(v(vout) - vout_set) gt 0.03)

  * last instant of the tail outside a band; still outside at its end means never settled
  let last_out = vecmax(time * (outside gt 0) * (time le tail_end))
  let settle = last_out
  if last_out ge (tail_end - 20n)
    let settle = run_end
  end
  let settle_us = settle * 1e6
  let worst = $settle_worst
  if settle_us > worst
    set settle_worst = $&settle_us
  end

  * output error at the end of the tail, against its 30 mV band
  meas tran vout_tail find v(vout) at=5990n
  meas tran vref_tail find v(vref) at=5990n
  meas tran main_tail find v(xdut.xprobe.hold_main) at=5990n
  meas tran ref_tail find v(xdut.xprobe.hold_ref) at=5990n
  let idle_mv = abs(vout_tail - (vref_tail + main_tail - ref_tail)) * 1000
  let worst = $idle_worst
  if idle_mv > worst
    set idle_worst = $&idle_mv
  end

  * VOUT read 1 ns before the third pulse (second sample, 1.2 V) and the sixth (fifth,
  * 1.3 V). The step comes after the first read, because a held sample picks up about
  * 1 mV of feedthrough from a 100 mV step.
  * a failed measure keeps the first run's value, so each starts from -1 in this run's plot
  let open_before = -1
  let open_after = -1
  meas tran open_before when v(xdut.xprobe.phi)=1.5 rise=1 from=6095n
  meas tran open_after when v(xdut.xprobe.phi)=1.5 rise=1 from=6245n
  if open_before < 0 or open_after < 0
    set failed = 1
  end
  let before_at = open_before - 1n
  let after_at = open_after - 1n
  meas tran vout_before find v(vout) at=$&before_at
  meas tran vout_after find v(vout) at=$&after_at
  let follow_mv = abs((vout_after - vout_before) - 0.1) * 1000
  let worst = $follow_worst
  if follow_mv > worst
    set follow_worst = $&follow_mv
  end
  echo "trig_high $run: settle $&settle_us us, follow $&follow_mv mV"

  let next = $run + 1
  set run = $&next
end

let settle_us = $settle_worst
let follow_error_mv = $follow_worst
let idle_error_mv = $idle_worst
if $failed = 0
  print settle_us follow_error_mv idle_error_mv
else
  echo a pulse was missing, no figures printed
end
.endc
.end
