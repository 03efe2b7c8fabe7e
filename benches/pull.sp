follower pull on the isolated hold node, input step before the switch opens
.include $ROOT/spice/output_amp.spice
.param early=5n late=5n

* one probe head per copy: sample_pulse, both samplers, the follower pair and the output amplifier
.subckt head vin_src edge_src hold_main out_main phi vdda
ibias vdda ibias dc 10u
xbias ibias nbias pbias vdda 0 bias
redge edge_src edge 50
xpulse edge phi phib clear_b pbias vdda 0 sample_pulse
cclear clear_b 0 5f
rin vin_src vin 50
vref vref_src 0 dc 1.2
rref vref_src vref 50
xmain vin hold_main phi phib 0 sampler
xrep vref hold_ref phi phib 0 sampler
xwire_main hold_main 0 cparasitic C=5f
xwire_ref hold_ref 0 cparasitic C=5f
xfollow hold_main hold_ref out_main out_ref pbias vdda 0 follower_pair
xamp out_main out_ref vref vdda 0 0 0 0 vout nbias vdda 0 output_amp
cload vout 0 10p
.ends

vdda vdda 0 dc {vdd}
vedge edge_src 0 pulse(0 {vdd} 1n 200p 200p 20n 50n)

* reference at the final level, an early step for the follower's time constant and a
* late step for the pull
vref_in ref_src 0 dc 1.3
vearly early_src 0 pwl(0 1.0 {early} 1.0 {early + 20p} 1.3)
vlate late_src 0 pwl(0 1.0 {late} 1.0 {late + 20p} 1.3)
xref ref_src edge_src hold_ref out_ref phi vdda head
xearly early_src edge_src hold_early out_early phi_early vdda head
xlate late_src edge_src hold_late out_late phi_late vdda head

* hold nodes start at their input levels, so the first pulse tracks from rest
.ic v(hold_ref)=1.3 v(hold_early)=1.0 v(hold_late)=1.0 v(xref.hold_ref)=1.2 v(xearly.hold_ref)=1.2 v(xlate.hold_ref)=1.2

.control
save vdda phi hold_ref out_ref hold_early out_early hold_late out_late

* switch release from a first run
tran 2p 7n
let half = v(vdda)[0]/2
meas tran release when v(phi)=$&half fall=1
let early_at = release - 1.2n
let late_at = release - 0.45n
let stop = release + 2.5n
set half = $&half
set first_release = $&release
set early_at = $&early_at
set late_at = $&late_at
set stop = $&stop
alterparam early = $early_at
alterparam late = $late_at
reset
tran 2p $stop
meas tran release when v(phi)=$half fall=1
let final = release + 2n
let early_at = $early_at
let drift = abs(release - $first_release)
let usable = (release gt 2e-9) * (drift lt 1e-12)

* the pull: once the switch is off the hold moves with the follower output through the
* gate capacitance; each difference is taken against the reference copy, which has the
* same release and pedestal but no step
meas tran h_ref find v(hold_ref) at=$&final
meas tran h_late find v(hold_late) at=$&final
meas tran o_ref find v(out_ref) at=$&final
meas tran o_late find v(out_late) at=$&final
meas tran h_ref0 find v(hold_ref) at=$&release
meas tran h_late0 find v(hold_late) at=$&release
meas tran o_ref0 find v(out_ref) at=$&release
meas tran o_late0 find v(out_late) at=$&release
let remaining = (o_late - o_ref) - (o_late0 - o_ref0)
let pull_k = ((h_late - h_ref) - (h_late0 - h_ref0)) / remaining

* follower time constant while tracking: its output's Elmore delay after the step less the hold's
meas tran o_step find v(out_early) at=$&early_at
meas tran o_base find v(out_ref) at=$&early_at
let in_window = (time gt early_at) * (time lt release)
let out_left = (v(out_ref) - v(out_early)) / (o_base - o_step)
let hold_left = (v(hold_ref) - v(hold_early)) / 0.3
let lag = integ((out_left - hold_left) * in_window)
let follower_ps = lag[length(lag) - 1] * 1e12

* flatness of the pull alone at 502.5 MHz
let wt = 2 * pi * 502.5e6 * follower_ps * 1e-12
let re = 1 + pull_k * wt * wt / (1 + wt * wt)
let im = pull_k * wt / (1 + wt * wt)
let pull_502_pct = (sqrt(re * re + im * im) - 1) * 100
let remaining_mv = remaining * 1000
echo remaining at release $&remaining_mv mV
if usable > 0 and remaining > 1m and follower_ps > 0
  print pull_k follower_ps pull_502_pct
end
.endc
.end
