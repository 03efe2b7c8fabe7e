track-mode response of the sampler into the follower pair, written out for the datasheet
vdd vdda 0 {vdd}
ibias vdda ibias 10u
xbias ibias nbias pbias vdda 0 bias

* switch held on
vphi phi_src 0 {vdd}
rphi phi_src phi 50
vphib phib_src 0 0
rphib phib_src phib 50

* input and reference, each behind 50 ohm
vin in_src 0 dc 1.2 ac 1
rin in_src vin 50
vref ref_src 0 1.2
rref ref_src vref 50

xmain vin hold_main phi phib 0 sampler
xrep vref hold_ref phi phib 0 sampler
xfol hold_main hold_ref out_main out_ref pbias vdda 0 follower_pair

* hold wires, as estimated in the assembly
xwire_main hold_main 0 cparasitic C=5f
xwire_ref hold_ref 0 cparasitic C=5f

* difference network inputs, 2R each
xrm out_main vref 0 rsil w=0.5u l=2850u b=0 m=1
xrr out_ref vref 0 rsil w=0.5u l=2850u b=0 m=1

.control
set lowest = 1e3
foreach level 0.3 1.2 1.4
  alter vin dc = $level
  ac dec 40 1e6 30e9
  let gain = vm(hold_main)/vm(in_src)
  wrdata track_vin$level gain
  let edge = gain[0]/sqrt(2)
  let f3db = 0
  meas ac f3db when gain=$&edge fall=1
  let ghz = f3db/1e9
  if ghz > 0
    echo vin $level: $&ghz GHz
    if $level = 1.2
      echo bandwidth_at_vref_ghz = $&ghz
    end
    if ghz < $lowest
      set lowest = $&ghz
    end
  else
    echo vin $level: no -3 dB point found
    set lowest = 0
  end
end
if $lowest > 0
  echo bandwidth_ghz = $lowest
end
.endc
.end
