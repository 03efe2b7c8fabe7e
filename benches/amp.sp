output amplifier transfer and trim steps
.include $ROOT/spice/output_amp.spice

vdd vdda 0 {vdd}
ibias vdda ibias 10u
xbias ibias nbias pbias vdda 0 bias

* input, stepped 0.3 V, 1.4 V, then held at 1.2 V
vin in_src 0 pwl(0 0.3 2u 0.3 2.0002u 1.4 4u 1.4 4.0002u 1.2)
rin in_src hold_main 50
vref ref_src 0 1.2
rref ref_src vref 50

* the network and trim loop take VREF through their own branch, as at the top level
xvref_network vref vref_network 0 rsil w=0.5u l=27.8u b=0 m=1
xcap_vref vref_network 0 cap_cmim w=40u l=40u m=1
xfollow hold_main vref main ref pbias vdda 0 follower_pair

* trim code 16 for the first three steps, then 17, 0 and 31
vt4 t4_src 0 pwl(0 {vdd} 8u {vdd} 8.0002u 0 10u 0 10.0002u {vdd})
vt3 t3_src 0 pwl(0 0 10u 0 10.0002u {vdd})
vt2 t2_src 0 pwl(0 0 10u 0 10.0002u {vdd})
vt1 t1_src 0 pwl(0 0 10u 0 10.0002u {vdd})
vt0 t0_src 0 pwl(0 0 6u 0 6.0002u {vdd} 8u {vdd} 8.0002u 0 10u 0 10.0002u {vdd})
rt4 t4_src t4 50
rt3 t3_src t3 50
rt2 t2_src t2 50
rt1 t1_src t1 50
rt0 t0_src t0 50

* amplifier supply kept apart so its current can be read
vamp vdda amp_vdda 0
xamp main ref vref_network t4 t3 t2 t1 t0 vout nbias amp_vdda 0 output_amp
cload vout 0 10p

.control
save v(vout) v(main) v(ref) v(vref) v(vref_network) i(vamp) v(nbias) v(xamp.xtrim.sense)
tran 5n 12u
let ideal = v(main) - v(ref) + v(vref_network)
let fail = 0
foreach step 1 2 3 4 5 6
  let stop = $step*2u
  let start = stop - 0.5u
  let vo$step = 1e30
  let ideal$step = 1e30
  meas tran vo$step avg v(vout) from=$&start to=$&stop
  meas tran ideal$step avg ideal from=$&start to=$&stop
  if vo$step > 1e29 or ideal$step > 1e29
    let fail = 1
  end
end
* a failed operating point can land far off without an error, so check it
let trim_error = abs(v(xamp.xtrim.sense) - v(vref_network))
if minimum(v(nbias)) < 0.5 or maximum(v(nbias)) > 2 or maximum(trim_error) > 0.02
  echo bias or trim loop off
  let fail = 1
end

let supply = 1e30
meas tran supply avg i(vamp) from=5.5u to=6u
if supply > 1e29
  let fail = 1
end
if fail = 0
  let gain = (vo2 - vo1)/(ideal2 - ideal1)
  let offset_mv = 1000*(vo3 - ideal3)
  let lsb_mv = 1000*(vo4 - vo3)
  let range_lo_mv = 1000*(vo5 - vo3)
  let range_hi_mv = 1000*(vo6 - vo3)
  let iamp_ua = 1e6*supply
  echo gain = $&gain
  echo offset_mv = $&offset_mv
  echo lsb_mv = $&lsb_mv
  echo range_lo_mv = $&range_lo_mv
  echo range_hi_mv = $&range_hi_mv
  echo iamp_ua = $&iamp_ua
else
  echo a measurement failed, no figures printed
end
.endc
.end
