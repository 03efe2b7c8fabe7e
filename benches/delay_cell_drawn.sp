delay cell alone, slow and fast edge at one vanalog and vplage
.param vanalog_set=0.5
.csparam half_supply={vdd/2}

vdd vdda 0 {vdd}

* input, latched edge held for 60 ns
vin in_src 0 pulse(0 {vdd} 5n 200p 200p 60n 200n)
rin in_src in 50

* delay controls, on-chip line capacitors
va vanalog_src 0 {vanalog_set}
ra vanalog_src vanalog 1k
xca vanalog 0 cap_cmim w=40u l=40u m=1
vp vplage_src 0 1.2
rp vplage_src vplage 1k
xcp vplage 0 cap_cmim w=40u l=40u m=1

xdut in out vanalog vplage vdda 0 delay_cell

* next stage, the input inverter of sample_pulse
xmp next out vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn next out 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cnext next 0 5f

.control
let half = half_supply
tran 10p 100n
let t_in_rise = -1
let t_out_rise = -1
let t_in_fall = -1
let t_out_fall = -1
meas tran t_in_rise when v(in)=$&half rise=1
meas tran t_out_rise when v(out)=$&half rise=1
meas tran t_in_fall when v(in)=$&half fall=1
meas tran t_out_fall when v(out)=$&half fall=1 from=5n
if t_in_rise > 0 and t_out_rise > t_in_rise and t_out_rise < t_in_fall
  let slow = (t_out_rise - t_in_rise)*1e9
  echo slow_ns = $&slow
else
  echo slow edge: out did not rise while in was high
end
if t_in_fall > 0 and t_out_fall > t_in_fall
  let fast = (t_out_fall - t_in_fall)*1e9
  echo fast_ns = $&fast
else
  echo fast edge: out did not fall after in fell
end
.endc
.end
