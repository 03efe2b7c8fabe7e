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

* the network and trim loop take VREF through their own branch, as at the top level
xvref_network vref vref_network 0 rsil w=0.5u l=27.8u b=0 m=1
xcap_vref vref_network 0 cap_cmim w=40u l=40u m=1

* trim code 16
vt4 t4_src 0 {vdd}
rt4 t4_src t4 50
rt0 0 tlow 50

* the assembly as placed at the top level
xfollow hold_main vref main ref pbias vdda 0 follower_pair
xamp main ref vref_network t4 tlow tlow tlow tlow vout nbias vdda 0 output_amp
cload vout 0 10p

* injection points
* each loop is opened at an input gate without editing a cell: the control block
* switches the cell's own device off (mult 0) and these copies take its place with the
* gate behind a 0 V probe, so every load stays where it is
xamp_input xamp.xopamp.d1 amp_gate xamp.xopamp.tail 0 sg13_hv_nmos w=60u l=1u ng=6 m=1 as=14.4p ad=11.4p ps=82.88u pd=62.28u
vamp_probe amp_gate xamp.inn dc 0 ac 0
iamp_probe 0 xamp.inn dc 0 ac 0
xtrim_input xamp.xtrim.gate_n trim_gate xamp.xtrim.ota_tail 0 sg13_hv_nmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vtrim_probe trim_gate xamp.xtrim.sense dc 0 ac 0
itrim_probe 0 xamp.xtrim.sense dc 0 ac 0

.control
save v(vout) v(main) v(ref) v(vref) v(vref_network) v(nbias)
save v(xamp.inn) v(amp_gate) i(vamp_probe)
save v(xamp.xtrim.sense) v(trim_gate) i(vtrim_probe)

let fail = 0
let amp_pm = 1e30
let amp_gm = 1e30
let amp_mhz = 1e30
let trim_pm = 1e30
let trim_gm = 1e30
let amp_current = 0
let trim_current = 0
let drawn_vout = 0

* the copies must match the devices they replace
foreach param l w nf ngcon as ad ps pd sa sb sd sc nrs nrd dta delvto factuo
  let original = 1e30
  let copy = -1e30
  let original = @n.xamp.xopamp.xm2.nsg13_hv_nmos[$param]
  let copy = @n.xamp_input.nsg13_hv_nmos[$param]
  if abs(copy - original) > 1e-6*abs(original)
    echo amplifier input copy differs in $param
    let fail = 1
  end
  let original = 1e30
  let copy = -1e30
  let original = @n.xamp.xtrim.xma2.nsg13_hv_nmos[$param]
  let copy = @n.xtrim_input.nsg13_hv_nmos[$param]
  if abs(copy - original) > 1e-6*abs(original)
    echo trim input copy differs in $param
    let fail = 1
  end
end

* the cells as drawn, then with the copies in, must share one operating point
alter @n.xamp_input.nsg13_hv_nmos[mult] = 0
alter @n.xtrim_input.nsg13_hv_nmos[mult] = 0
op
let amp_current = 1e30
let trim_current = 1e30
let amp_current = @n.xamp.xopamp.xm2.nsg13_hv_nmos[ids]
let trim_current = @n.xamp.xtrim.xma2.nsg13_hv_nmos[ids]
let drawn_vout = v(vout)
alter @n.xamp.xopamp.xm2.nsg13_hv_nmos[mult] = 0
alter @n.xamp.xtrim.xma2.nsg13_hv_nmos[mult] = 0
alter @n.xamp_input.nsg13_hv_nmos[mult] = 1
alter @n.xtrim_input.nsg13_hv_nmos[mult] = 1
op
let amp_shift = 1e30
let trim_shift = 1e30
let vout_shift = 1e30
let amp_shift = abs(@n.xamp_input.nsg13_hv_nmos[ids]/amp_current - 1)
let trim_shift = abs(@n.xtrim_input.nsg13_hv_nmos[ids]/trim_current - 1)
let vout_shift = abs(v(vout) - drawn_vout)
if amp_shift > 1e-4 or trim_shift > 1e-4 or vout_shift > 1e-5
  echo copies move the operating point and vout by $&vout_shift V
  let fail = 1
end

foreach level 0.3 1.4
  alter vin dc = $level

  * a failed operating point can land far off without an error, so check it
  op
  let gate = v(nbias)
  let trim_error = abs(v(xamp.xtrim.sense) - v(vref_network))
  let output_error = abs(v(vout) - (v(main) - v(ref) + v(vref_network)))
  if gate < 0.5 or gate > 2 or trim_error > 0.02 or output_error > 0.05
    echo vin $level: operating point off with nbias at $&gate V
    let fail = 1
  end

  * output amplifier loop: voltage, then current injected at the inverting input
  alter vamp_probe ac = 1
  ac dec 40 10 1e10
  let amp_tv = -v(xamp.inn)/v(amp_gate)
  set voltage_run = $curplot
  alter vamp_probe ac = 0
  alter iamp_probe ac = 1
  ac dec 40 10 1e10
  alter iamp_probe ac = 0
  let forward = -i(vamp_probe)
  let amp_ti = (1 - forward)/forward

  * tian: tv is the voltage ratio across the probe in the first run and ti the ratio of
  * the currents leaving the node on either side in the second, and their combination
  * is exact with the loads of both sides in place
  let tv = {$voltage_run}.amp_tv
  let loop = (tv*amp_ti - 1)/(tv + amp_ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let crossing = 1e30
  let phase = 1e30
  let flip = 1e30
  let gain = 1e30
  meas ac crossing when loop_db=0 fall=1
  meas ac phase find loop_deg at=crossing
  meas ac flip when loop_deg=-180 fall=1
  meas ac gain find loop_db at=flip
  if loop_db[0] < 20 or abs(loop_deg[0]) > 30
    echo vin $level: amplifier loop gain at 10 Hz is not large and positive
    let fail = 1
  end
  if crossing > 1e29 or phase > 1e29 or flip > 1e29 or gain > 1e29
    let fail = 1
  else
    let margin = 180 + phase
    echo vin $level: amplifier loop crosses at $&crossing Hz with margin $&margin deg and -180 deg at $&flip Hz with $&gain dB
    if margin < amp_pm
      let amp_pm = margin
    end
    if -gain < amp_gm
      let amp_gm = -gain
    end
  end

  * trim loop: the same at the gate that senses its resistor
  alter vtrim_probe ac = 1
  ac dec 40 10 1e10
  let trim_tv = -v(xamp.xtrim.sense)/v(trim_gate)
  set voltage_run = $curplot
  alter vtrim_probe ac = 0
  alter itrim_probe ac = 1
  ac dec 40 10 1e10
  alter itrim_probe ac = 0
  let forward = -i(vtrim_probe)
  let trim_ti = (1 - forward)/forward
  let tv = {$voltage_run}.trim_tv
  let loop = (tv*trim_ti - 1)/(tv + trim_ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let crossing = 1e30
  let phase = 1e30
  let flip = 1e30
  let gain = 1e30
  meas ac crossing when loop_db=0 fall=1
  meas ac phase find loop_deg at=crossing
  meas ac flip when loop_deg=-180 fall=1
  meas ac gain find loop_db at=flip
  if loop_db[0] < 20 or abs(loop_deg[0]) > 30
    echo vin $level: trim loop gain at 10 Hz is not large and positive
    let fail = 1
  end
  if crossing > 1e29 or phase > 1e29 or flip > 1e29 or gain > 1e29
    let fail = 1
  else
    let margin = 180 + phase
    echo vin $level: trim loop crosses at $&crossing Hz with margin $&margin deg and -180 deg at $&flip Hz with $&gain dB
    if margin < trim_pm
      let trim_pm = margin
    end
    if -gain < trim_gm
      let trim_gm = -gain
    end
  end

  * closed loop from main to vout
  alter vin ac = 1
  ac dec 40 1e3 1e9
  alter vin ac = 0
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

if fail = 0
  echo phase_margin_deg = $&amp_pm
  echo gain_margin_db = $&amp_gm
  echo trim_phase_margin_deg = $&trim_pm
  echo trim_gain_margin_db = $&trim_gm
  echo closed_loop_mhz = $&amp_mhz
else
  echo a check or measurement failed so no figures are printed
end
.endc
.end
