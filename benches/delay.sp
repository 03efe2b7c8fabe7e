delay from trig to the switch gate over vanalog at the coarse vplage
.param vplage_set=1.2 vanalog_set=0
.csparam vanalog_top={vdd-0.9}
.csparam half_supply={vdd/2}

vdd vdda 0 {vdd}
ibias vdda ibias 10u
xbias ibias nbias pbias vdda 0 bias

* trigger, 20 MHz, first edge after vanalog has settled
vtr trig_src 0 pulse(0 {vdd} 40n 200p 200p 10n 50n)
rtr trig_src trig 50

* delay controls, on-chip line capacitors
* vanalog starts at 0 V in every run because the operating point of the
* trigger loop does not always converge at other levels
va vanalog_src 0 pwl(0 0 5n {vanalog_set})
ra vanalog_src vanalog 1k
xca vanalog 0 cap_cmim w=40u l=40u m=1
vp vplage_src 0 {vplage_set}
rp vplage_src vplage 1k
xcp vplage 0 cap_cmim w=40u l=40u m=1

xtb trig clear_b start vdda 0 trigger_buffer
xdc start delayed vanalog vplage vdda 0 delay_cell
xsp delayed phi phib clear_b pbias vdda 0 sample_pulse

* both samplers load phi and phib
vin in_src 0 1.2
rin in_src vin 50
vref ref_src 0 1.2
rref ref_src vref 50
xmain vin hold_main phi phib 0 sampler
xrep vref hold_ref phi phib 0 sampler

* latch cleared, else newton stalls in the trigger loop
.nodeset v(xtb.q)=0 v(xtb.q_b)={vdd} v(start)=0 v(delayed)=0 v(clear_b)={vdd} v(phi)=0 v(phib)={vdd}

.control
let top = vanalog_top
let half = half_supply
let limit = 40e-9
let level = 0
let points = 0
let previous = 0
let run_start = 0
let best = 0
let last_level = -1
let failed = 0

* one trigger per point
while points < 30
  alterparam vanalog_set = $&level
  reset
  destroy all
  tran 20p 100n
  let t_trig = -1
  let t_phi = -1
  meas tran t_trig when v(trig)=$&half rise=1
  meas tran t_phi when v(phi)=$&half fall=1 from=40n
  if t_trig < 39e-9
    let failed = 1
    break
  end
  if t_phi < t_trig
    echo vanalog $&level V: no pulse within the window
    let last_level = level
    break
  end
  let delay = t_phi - t_trig
  let delay_ns = delay*1e9
  echo vanalog $&level V: $&delay_ns ns
  if delay > limit
    let last_level = level
    break
  end
  if points = 0
    let run_start = delay
  else
    if delay <= previous
      let run_start = delay
    end
  end
  if delay - run_start > best
    let best = delay - run_start
  end
  let previous = delay
  let last_level = level
  let points = points + 1
  let level = level + 0.1
  if level > top + 1e-6
    break
  end
end

* last point, a second trigger one period after the first
if last_level >= 0
  alterparam vanalog_set = $&last_level
  reset
  destroy all
  tran 20p 150n
  let t_trig1 = -1
  let t_trig2 = -1
  let t_phi1 = -1
  let t_phi2 = -1
  meas tran t_trig1 when v(trig)=$&half rise=1
  meas tran t_trig2 when v(trig)=$&half rise=2
  meas tran t_phi1 when v(phi)=$&half fall=1 from=40n
  let from2 = t_trig2
  if from2 > 0
    meas tran t_phi2 when v(phi)=$&half fall=1 from=$&from2
  end
  if t_trig1 > 0 and t_trig2 > t_trig1 and t_phi1 > t_trig1 and t_phi1 < t_trig2 and t_phi2 > t_trig2
    let repeat = ((t_phi2 - t_trig2) - (t_phi1 - t_trig1))*1e12
    echo repeat_ps = $&repeat
  else
    echo last point: a pulse is missing
  end
end

if failed = 0 and points > 1
  let span_ns = best*1e9
  echo monotonic_span_ns = $&span_ns
end
.endc
.end
