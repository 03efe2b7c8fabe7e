sampler pedestal, driven by sample_pulse from a trigger edge
.param level=0.3 high=10n
vdd vdda 0 {vdd}
ibias vdda ibias 10u
xbias ibias nbias pbias vdda 0 bias

* trigger, two edges 50 ns apart
vtr trig_src 0 pulse(0 {vdd} 10n 200p 200p {high} 50n)
rtr trig_src trig 50
xtb trig clear_b start vdda 0 trigger_buffer
xsp start phi phib clear_b pbias vdda 0 sample_pulse

* input and reference, each behind 50 ohm
vin in_src 0 {level}
rin in_src vin 50
vref ref_src 0 1.2
rref ref_src vref 50

xmain vin hold_main phi phib 0 sampler
xrep vref hold_ref phi phib 0 sampler
xfol hold_main hold_ref out_main out_ref pbias vdda 0 follower_pair

* difference network inputs, 2R each
xrm out_main vref 0 rsil w=0.5u l=2850u b=0 m=1
xrr out_ref vref 0 rsil w=0.5u l=2850u b=0 m=1

* rshunt gives the floating hold nodes a dc path for the operating point.
* At 1 Tohm it moves a held value by under 1 uV in 50 ns.
.option rshunt=1e12

* latch starts cleared
.nodeset v(xtb.q)=0

.control
save trig start phi phib clear_b hold_main vdda
set worst = 0
set fewest = 99
set most = 0
set widest = 0
set narrowest = 99
set slowest = 0
set skew = 0
set clear_lag = 1e6
set clear_floor = 99
set valid = 1
let levels = vector(3)
let levels[0] = 0.3
let levels[1] = 1.2
let levels[2] = 1.4
let highs = vector(3)
let highs[0] = 10n
let highs[1] = 25n
let highs[2] = 40n
let k = 0
while k < 3
  let lv = levels[k]
  let hv = highs[k]
  alterparam level = $&lv
  alterparam high = $&hv
  reset
  tran 20p 110n
  let half = v(vdda)[0]/2
  let top = v(vdda)[0]*0.9
  let bottom = v(vdda)[0]*0.1

  * pulses in each trigger period
  let n = length(time)
  let above = v(phi) gt half
  let prev = above[0,n-2]
  let cur = above[1,n-1]
  let stamp = time[1,n-1]
  let first = mean(cur*(1-prev)*(stamp gt 10n)*(stamp lt 60n))*(n-1)
  let second = mean(cur*(1-prev)*(stamp gt 60n))*(n-1)
  if first < $fewest
    set fewest = $&first
  end
  if second < $fewest
    set fewest = $&second
  end
  if first > $most
    set most = $&first
  end
  if second > $most
    set most = $&second
  end

  * first pulse, then the held value 10 ns after it
  let open = 0
  let close = 0
  let upper = 0
  let lower = 0
  let dummy = 0
  let begin = 0
  let release = 0
  meas tran begin when v(start)=$&half rise=1 td=10n
  meas tran release when v(clear_b)=$&half fall=1 td=10n
  meas tran open when v(phi)=$&half rise=1 td=10n
  meas tran close when v(phi)=$&half fall=1 td=10n
  meas tran upper when v(phi)=$&top fall=1 td=10n
  meas tran lower when v(phi)=$&bottom fall=1 td=10n
  meas tran dummy when v(phib)=$&half rise=1 td=10n
  if begin > 0 and open > 0 and close > open and lower > upper and dummy > 0 and release > 0
    let late = close + 10n
    let held = 0
    let floor = -1
    meas tran held find v(hold_main) at=$&late
    meas tran floor min v(clear_b) from=$&begin to=$&close
    if held <= 0 or floor < 0
      echo vin $&lv: held value or clear_b level not measured
      set valid = 0
    end
    let offset = (held - lv)*1e3
    let width = (close - open)*1e9
    let fall = (lower - upper)*1e12
    let lag = (dummy - close)*1e12
    let wait = (release - close)*1e12
    echo vin $&lv trig high $&hv: pulses $&first $&second, width $&width ns, fall $&fall ps, phib lag $&lag ps, pedestal $&offset mV
    if abs(offset) > abs($worst)
      set worst = $&offset
    end
    if width > $widest
      set widest = $&width
    end
    if width < $narrowest
      set narrowest = $&width
    end
    if fall > $slowest
      set slowest = $&fall
    end
    if abs(lag) > abs($skew)
      set skew = $&lag
    end
    if wait < $clear_lag
      set clear_lag = $&wait
    end
    if floor < $clear_floor
      set clear_floor = $&floor
    end
  else
    echo vin $&lv trig high $&hv: no complete pulse after the first edge
    set valid = 0
  end
  let k = k + 1
end
if $valid > 0
  echo pedestal_mv = $worst
  echo pulses_min = $fewest
  echo pulses_max = $most
  echo pulse_width_min_ns = $narrowest
  echo pulse_width_max_ns = $widest
  echo phi_fall_ps = $slowest
  echo phib_lag_ps = $skew
  echo clear_after_fall_ps = $clear_lag
  echo clear_b_min_v = $clear_floor
end
.endc
.end
