follower pair gain at the top of the input range
vdd vdda 0 {vdd}

* pbias from a 4u/2u diode at 10 uA, as in the bias cell
ibias pbias 0 10u
xdiode pbias pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hold nodes, each behind 50 ohm
vhold hold_src 0 dc 1.4
rhold hold_src hold_main 50
vref ref_src 0 dc 1.2
rref ref_src vref 50
rhref vref hold_ref 50

xdut hold_main hold_ref out_main out_ref pbias vdda 0 follower_pair

* difference network inputs, 2R each to vref
xrm out_main vref 0 rsil w=0.5u l=2850u b=0 m=1
xrr out_ref vref 0 rsil w=0.5u l=2850u b=0 m=1

.control
dc vhold 0.2 1.5 0.01
let gain = deriv(v(out_main))
let lowest = 1
foreach level 0.3 1.2 1.4
  let slope = -1
  meas dc slope find gain at=$level
  if slope < 0
    echo vin $level: no gain found
    let lowest = 0
  else
    echo vin $level: gain $&slope
    if slope < lowest
      let lowest = slope
    end
  end
end
let shift = -1
meas dc shift find v(out_ref) at=1.2
let level_shift_mv = 0
if shift > 0
  let level_shift_mv = (shift - 1.2) * 1000
  echo level shift at vin 1.2 V: $&level_shift_mv mV
end
if lowest > 0
  let gain_min = lowest
  print gain_min
end
.endc
.end
