segtrace aperture at each level and slope, written out for the datasheet
.include $ROOT/spice/output_amp.spice
.include $ROOT/spice/segtrace.spice

.param vanalog_set=0.6 vplage_set=1.6 leadins=1 code=16 full=1
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
.csparam half_supply={vdd/2}
.csparam leadin_count={leadins}
.csparam full_run={full}

* supplies and bias
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}
ibias vdda ibias dc 10u

* trigger, 20 MHz through 50 ohm
vtrig trig_src 0 pulse(0 {vdd} 5n 200p 200p 10n 50n)
rtrig trig_src trig 50

* the capture's tone, EMF behind 50 ohm; its level and phase are set per run
vdc vin_dc 0 dc 1.2
vtone vin_src vin_dc sin(0 0 100meg 0 0 0)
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

* step forcer: its edges put a time point every picosecond over a window set per run, and
* it drives only this resistor
vfine fine 0 pulse(0 1m 1 1p 1p 1p 4p 1)
rfine fine 0 1g

.nodeset v(xdut.xprobe.xtrigger.q)=0 v(xdut.xprobe.xtrigger.q_b)={vdd} v(xdut.xprobe.start)=0
+ v(xdut.xprobe.delayed)=0 v(xdut.xprobe.clear_b)={vdd} v(xdut.xprobe.phi)=0 v(xdut.xprobe.phib)={vdd}

.control
save v(xdut.xprobe.phi) v(xdut.xprobe.hold_main)
let half = half_supply
let kept = leadin_count + 1
let t_stop = (5 + 50 * leadin_count + 45) * 1e-9
let amplitude = 0.1
let omega = 2 * pi * 100e6
let settle = 3e-9
let levels = vector(3)
let levels[0] = 1.2
let levels[1] = 0.3
let levels[2] = 1.4
let rise_ps = vector(3)
let fall_ps = vector(3)
let pedestal_mv = vector(3)
let effective_first = vector(2)
let fine_ps = vector(2)
let shift_ps = vector(2)
let closed_first = 0
let pedestal_first = 0
let fail = 0

* every name is made before the first analysis, so that it lives in the constant plot
* and survives the plots that each tran opens
let index = 0
let slope = 0
let level = 0
let closed = 0
let closed_tone = 0
let held = 0
let read_at = 0
let pedestal = 0
let phase = 0
let ratio = 0
let after = 0
let effective = 0
let window_start = 0
let level_count = 0
let aperture_fine_ps = 0
let step_shift_ps = 0
let fine_periods = 0

* per level: a DC run for the pedestal and the gate fall, then the tone crossing the level
* at that fall, rising and falling; the pedestal cancels between the two slopes
* the model needs the 1.2 V crossings alone; the other levels and the fine steps are for
* the datasheet
let level_count = 1 + 2 * full_run
let index = 0
while index < level_count
  let level = levels[index]
  alter vdc dc = $&level
  alter @vtone[sin] = [ 0 0 100meg 0 0 0 ]
  tran 20p $&t_stop 0 100p
  let closed = -1
  meas tran closed when v(xdut.xprobe.phi)=$&half fall=$&kept
  let read_at = closed + settle
  let held = -1
  meas tran held find v(xdut.xprobe.hold_main) at=$&read_at
  if closed < 0 or held < 0
    let fail = 1
  end
  let pedestal = held - level
  let pedestal_mv[index] = pedestal * 1000
  if index = 0
    let closed_first = closed
    let pedestal_first = pedestal
  end

  let slope = 0
  while slope < 2
    let phase = 180 * slope - 360 * 100e6 * closed
    alter @vtone[sin] = [ 0 $&amplitude 100meg 0 0 $&phase ]
    tran 20p $&t_stop 0 100p
    let closed_tone = -1
    meas tran closed_tone when v(xdut.xprobe.phi)=$&half fall=$&kept
    let read_at = closed_tone + settle
    let held = -1
    meas tran held find v(xdut.xprobe.hold_main) at=$&read_at
    if closed_tone < 0 or held < 0
      let fail = 1
    end

    * the input equalled the held value less its pedestal this long after the crossing
    let ratio = (held - pedestal - level) / amplitude
    let after = atan(ratio / sqrt(1 - ratio * ratio)) / omega * (1 - 2 * slope)
    if slope = 0
      let rise_ps[index] = (closed + after - closed_tone) * 1e12
    else
      let fall_ps[index] = (closed + after - closed_tone) * 1e12
    end
    if index = 0
      let effective_first[slope] = closed + after
    end
    let slope = slope + 1
  end
  let index = index + 1
end

* the 1.2 V crossings again with 1 ps steps from the kept trigger's edge to 0.3 ns after the fall
if full_run > 0
  let level = levels[0]
  alter vdc dc = $&level
  let window_start = (5 + 50 * leadin_count) * 1e-9 - 0.2e-9
  let fine_periods = floor((closed_first + 0.3e-9 - window_start) / 4e-12) + 1
  alter @vfine[pulse] = [ 0 1m $&window_start 1p 1p 1p 4p $&fine_periods ]
  let slope = 0
  while slope < 2
    let phase = 180 * slope - 360 * 100e6 * closed_first
    alter @vtone[sin] = [ 0 $&amplitude 100meg 0 0 $&phase ]
    tran 20p $&t_stop 0 100p
    let closed_tone = -1
    meas tran closed_tone when v(xdut.xprobe.phi)=$&half fall=$&kept
    let read_at = closed_tone + settle
    let held = -1
    meas tran held find v(xdut.xprobe.hold_main) at=$&read_at
    if closed_tone < 0 or held < 0
      let fail = 1
    end
    let ratio = (held - pedestal_first - level) / amplitude
    let effective = closed_first + atan(ratio / sqrt(1 - ratio * ratio)) / omega * (1 - 2 * slope)
    let fine_ps[slope] = (effective - closed_tone) * 1e12
    let shift_ps[slope] = (effective_first[slope] - effective) * 1e12
    let slope = slope + 1
  end
  let aperture_fine_ps = (fine_ps[0] + fine_ps[1]) / 2
  let step_shift_ps = (shift_ps[0] + shift_ps[1]) / 2

  * each level's instants on a plot of their own, so that wrdata takes the levels as its scale
  set aperture_run = $curplot
  setplot new
  let written_level = const.levels
  let written_rise_ps = const.rise_ps
  let written_fall_ps = const.fall_ps
  let written_pedestal_mv = const.pedestal_mv
  setscale written_level
  wrdata aperture_levels written_rise_ps written_fall_ps written_pedestal_mv
  setplot $aperture_run
end

if fail = 0
  let aperture_ps = (rise_ps[0] + fall_ps[0]) / 2
  let aperture_slope_ps = rise_ps[0] - fall_ps[0]
  let sample_delay_ns = closed_first * 1e9 - 5 - 50 * leadin_count
  let pedestal_at_vref_mv = pedestal_mv[0]
  print aperture_ps aperture_slope_ps sample_delay_ns pedestal_at_vref_mv
  if full_run > 0
    let aperture_low_ps = (rise_ps[1] + fall_ps[1]) / 2
    let aperture_high_ps = (rise_ps[2] + fall_ps[2]) / 2
    let pedestal_low_mv = pedestal_mv[1]
    let pedestal_high_mv = pedestal_mv[2]
    print aperture_low_ps aperture_high_ps pedestal_low_mv pedestal_high_mv
    print aperture_fine_ps step_shift_ps
  end
else
  echo a pulse or a reading was missing, no figures printed
end
.endc
.end
