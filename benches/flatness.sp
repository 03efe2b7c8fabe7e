segtrace equivalent-time flatness and the follower's pull on its hold node
.include $ROOT/spice/output_amp.spice
.include $ROOT/spice/segtrace.spice

.param vanalog_set=0.6 vplage_set=1.6 code=16 tones=1
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
.csparam half_supply={vdd/2}
.csparam tone_runs={tones}

* supplies and bias
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}
ibias vdda ibias dc 10u

* trigger, 20 MHz through 50 ohm
vtrig trig_src 0 pulse(0 {vdd} 5n 200p 200p 10n 50n)
rtrig trig_src trig 50

* input, EMF behind 50 ohm: a level, a step while the switch is open, and a tone
vdc vin_dc 0 dc 1.2
vstep vin_step vin_dc pwl(0 0 1 0)
vtone vin_src vin_step sin(0 0 100meg 0 0 0)
rin vin_src vin 50
vref vref_src 0 dc 1.2
rref vref_src vref 50

* delay controls, trim code, ring off
vanalog vanalog_src 0 dc {vanalog_set}
ranalog vanalog_src vanalog 1k
vplage vplage_src 0 dc {vplage_set}
rplage vplage_src vplage 1k
vtrim4 trim_src4 0 dc {bit4 * vdd}
rtrim4 trim_src4 trim4 1k
vtrim3 trim_src3 0 dc {bit3 * vdd}
rtrim3 trim_src3 trim3 1k
vtrim2 trim_src2 0 dc {bit2 * vdd}
rtrim2 trim_src2 trim2 1k
vtrim1 trim_src1 0 dc {bit1 * vdd}
rtrim1 trim_src1 trim1 1k
vtrim0 trim_src0 0 dc {bit0 * vdd}
rtrim0 trim_src0 trim0 1k
vring ring_en 0 dc 0

xdut vdda 0 vddd 0 vin vref ibias trig vanalog vplage trim4 trim3 trim2 trim1 trim0 ring_en vout ring_clk segtrace_sampling
cload vout 0 10p


.nodeset v(xdut.xprobe.xtrigger.q)=0 v(xdut.xprobe.xtrigger.q_b)={vdd} v(xdut.xprobe.start)=0
+ v(xdut.xprobe.delayed)=0 v(xdut.xprobe.clear_b)={vdd} v(xdut.xprobe.phi)=0 v(xdut.xprobe.phib)={vdd}

.control
save v(xdut.xprobe.phi) v(xdut.xprobe.hold_main) v(xdut.xprobe.out_main) v(vout)
let half = half_supply
let step = 0.1
let settle = 3e-9
let frequencies = vector(4)
let frequencies[0] = 2.5e6
let frequencies[1] = 42.5e6
let frequencies[2] = 202.5e6
let frequencies[3] = 502.5e6
let amplitudes = vector(4)
let fail = 0

* every name is made before the first analysis, so that it lives in the constant plot
let opened = 0
let closed = 0
let t_step = 0
let t_stop = 0
let hold_end = 0
let follower_closed = 0
let follower_end = 0
let follower_gain = 0
let remaining = 0
let hold_dc = 0
let follower_dc = 0
let follower_early = 0
let follower_late = 0
let hold_settled = 0
let follower_settled = 0
let early = 0
let late = 0
let t_early = 0
let t_late = 0
let frequency = 0
let index = 0
let pulse = 0
let read_at = 0
let reading = 0
let sum_sin = 0
let sum_cos = 0
let t_edge = 0
let pull_k = 0
let follower_ps = 0
let ratios = vector(3)
let ratio_42 = 0
let ratio_202 = 0
let ratio_502 = 0
let amplitude_low = 0
let amplitude_high = 0
let amplitude_slow_mv = 0

* second trigger at 1.2 V: the gate times, and the held level and follower output after release
tran 20p 100n 0 100p
let opened = -1
let closed = -1
meas tran opened when v(xdut.xprobe.phi)=$&half rise=2
meas tran closed when v(xdut.xprobe.phi)=$&half fall=2
let read_at = closed + settle
let hold_dc = -1
let follower_dc = -1
meas tran hold_dc find v(xdut.xprobe.hold_main) at=$&read_at
meas tran follower_dc find v(xdut.xprobe.out_main) at=$&read_at
if opened < 0 or closed < opened or hold_dc < 0 or follower_dc < 0
  let fail = 1
end

* a 100 mV step 1.2 ns before the gate falls, after which the follower has settled when the
* switch opens, and the same step 500 ps before the gate falls; the gate edges and the switch's
* own charge disturb both runs alike, so the difference of the follower outputs is the later
* step's remaining tail, and the difference of the held values after release is the pull
let t_step = closed - 1.2e-9
let t_edge = t_step + 20e-12
alter @vstep[pwl] = [ 0 0 $&t_step 0 $&t_edge $&step ]
tran 20p 100n 0 100p
let t_early = closed - 300e-12
let t_late = closed - 50e-12
let early = -1
let late = -1
let hold_settled = -1
let follower_settled = -1
let follower_end = -1
meas tran early find v(xdut.xprobe.out_main) at=$&t_early
meas tran late find v(xdut.xprobe.out_main) at=$&t_late
meas tran hold_settled find v(xdut.xprobe.hold_main) at=$&read_at
meas tran follower_settled find v(xdut.xprobe.out_main) at=$&closed
meas tran follower_end find v(xdut.xprobe.out_main) at=$&read_at
if early < 0 or late < 0 or hold_settled < 0 or follower_settled < 0 or follower_end < 0
  let fail = 1
end
let follower_early = early
let follower_late = late
let follower_gain = (follower_end - follower_dc) / (hold_settled - hold_dc)

let t_step = closed - 500e-12
let t_edge = t_step + 20e-12
alter @vstep[pwl] = [ 0 0 $&t_step 0 $&t_edge $&step ]
tran 20p 100n 0 100p
let early = -1
let late = -1
let hold_end = -1
let follower_closed = -1
meas tran early find v(xdut.xprobe.out_main) at=$&t_early
meas tran late find v(xdut.xprobe.out_main) at=$&t_late
meas tran hold_end find v(xdut.xprobe.hold_main) at=$&read_at
meas tran follower_closed find v(xdut.xprobe.out_main) at=$&closed
if early < 0 or late < 0 or hold_end < 0 or follower_closed < 0
  let fail = 1
end
let follower_ps = 250 / ln((follower_early - early) / (follower_late - late))
let remaining = (follower_settled - follower_closed) / follower_gain
let pull_k = (hold_end - hold_settled) / remaining
alter @vstep[pwl] = [ 0 0 1 0 ]
print pull_k follower_ps follower_gain

* tones of n + 1/8 periods a trigger at 1.2 V: a lead-in, then eight readings, each 1 ns
* before the next pulse opens, and the first harmonic of the eight over their 45 degree steps
if tone_runs > 0
  let t_stop = opened + 400e-9 + 100e-12
  let index = 0
  while index < 4
    let frequency = frequencies[index]
    alter @vtone[sin] = [ 0 0.1 $&frequency 0 0 0 ]
    tran 20p $&t_stop 0 100p
    let sum_sin = 0
    let sum_cos = 0
    let pulse = 3
    while pulse < 11
      let opened = -1
      meas tran opened when v(xdut.xprobe.phi)=$&half rise=$&pulse
      let read_at = opened - 1e-9
      let reading = -1
      meas tran reading find v(vout) at=$&read_at
      if opened < 0 or reading < 0
        let fail = 1
      end
      let sum_sin = sum_sin + reading * sin(pi / 4 * (pulse - 3))
      let sum_cos = sum_cos + reading * cos(pi / 4 * (pulse - 3))
      let pulse = pulse + 1
    end
    let amplitudes[index] = sqrt(sum_sin^2 + sum_cos^2) / 4
    let index = index + 1
  end
  let ratio_42 = amplitudes[1] / amplitudes[0]
  let ratio_202 = amplitudes[2] / amplitudes[0]
  let ratio_502 = amplitudes[3] / amplitudes[0]
  let ratios[0] = ratio_42
  let ratios[1] = ratio_202
  let ratios[2] = ratio_502
  let amplitude_low = vecmin(ratios)
  let amplitude_high = vecmax(ratios)
  let amplitude_slow_mv = 1000 * amplitudes[0]
  if fail = 0
    print ratio_42 ratio_202 ratio_502 amplitude_low amplitude_high amplitude_slow_mv
  end
end
if fail > 0
  echo a pulse or a reading was missing, no figures are valid
end
.endc
.end
