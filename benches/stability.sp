output amplifier and trim loop stability
.include $ROOT/spice/output_amp.spice

vdd vdda 0 {vdd}
ibias vdda ibias 10u
xbias ibias nbias pbias vdda 0 bias

* input and reference, each behind 50 ohm
vin in_src 0 dc 0.3 ac 0
rin in_src hold_main 50
vref ref_src 0 dc 1.2 ac 0
rref ref_src vref 50

* trim code 16
vt4 t4_src 0 {vdd}
rt4 t4_src t4 50
rt0 0 tlow 50

* closed loop, the assembly as placed at the top level
xfollow hold_main vref main ref pbias vdda 0 follower_pair
xamp main ref vref t4 tlow tlow tlow tlow vout nbias vdda 0 output_amp
cload vout 0 10p

* loop broken at the inverting input, a copy with its own followers
xfollow_open hold_main vref main_open ref_open pbias vdda 0 follower_pair
xnetwork_open main_open ref_open vref inp_open inn_open vout_open 0 difference_network
xtrim_open t4 tlow tlow tlow tlow vref inp_open nbias vdda 0 trim_dac
xopamp_open inp_open inn_break vout_open nbias vdda 0 opamp
cload_open vout_open 0 10p
lbreak inn_open inn_break 1
cbreak inn_break inject 1
vinject inject 0 dc 0 ac 0

.control
save v(vout) v(main) v(ref) v(vref) v(nbias) v(inn_open) v(inn_break) v(xamp.xtrim.sense)
let fail = 0
let amp_pm = 1e30
let amp_mhz = 1e30
foreach level 0.3 1.4
  alter vin dc = $level

  * a failed operating point can land far off without an error, so check it
  op
  let gate = v(nbias)
  let trim_error = abs(v(xamp.xtrim.sense) - v(vref))
  let output_error = abs(v(vout) - (v(main) - v(ref) + v(vref)))
  if gate < 0.5 or gate > 2 or trim_error > 0.02 or output_error > 0.05
    echo vin $level: operating point off, nbias $&gate V
    let fail = 1
  end

  * output amplifier loop gain
  alter vin ac = 0
  alter vinject ac = 1
  ac dec 40 1e3 1e9
  let loop = -v(inn_open)/v(inn_break)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let crossing = 1e30
  let phase = 1e30
  meas ac crossing when loop_db=0 fall=1
  meas ac phase find loop_deg at=crossing
  if crossing > 1e29 or phase > 1e29
    let fail = 1
  else
    let margin = 180 + phase
    echo vin $level: loop crosses at $&crossing Hz, margin $&margin deg
    if margin < amp_pm
      let amp_pm = margin
    end
  end

  * closed loop from main to vout
  alter vinject ac = 0
  alter vin ac = 1
  ac dec 40 1e3 1e9
  let response = db(v(vout)/v(main))
  let flat = response[0]
  let droop = response - flat
  let corner = 1e30
  meas ac corner when droop=-3 fall=1
  if corner > 1e29
    let fail = 1
  else
    let mhz = corner/1e6
    echo vin $level: closed loop $&mhz MHz
    if mhz < amp_mhz
      let amp_mhz = mhz
    end
  end
end

* trim loop, from the closed response of sense to vref
alter vin ac = 0
alter vref ac = 1
ac dec 40 1e3 1e9
let follow = v(xamp.xtrim.sense)/v(vref)
let trim_loop = follow/(1 - follow)
let trim_db = db(trim_loop)
let trim_deg = 180/pi*cph(trim_loop)
let trim_crossing = 1e30
let trim_phase = 1e30
meas ac trim_crossing when trim_db=0 fall=1
meas ac trim_phase find trim_deg at=trim_crossing
if trim_crossing > 1e29 or trim_phase > 1e29
  let fail = 1
end

if fail = 0
  let trim_pm = 180 + trim_phase
  echo phase_margin_deg = $&amp_pm
  echo phase_margin_deg = $&trim_pm
  echo closed_loop_mhz = $&amp_mhz
else
  echo a measurement failed, no figures printed
end
.endc
.end
