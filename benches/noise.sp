segtrace noise per sample, estimate from .noise plus kT/C
.include $ROOT/spice/output_amp.spice

* supplies and bias
vdda vdda 0 dc {vdd}
ibias vdda ibias dc 10u
xbias ibias nbias pbias vdda 0 bias

* input and reference, each behind 50 ohm
vin vin_src 0 dc 1.2 ac 1
rin vin_src vin 50
vref vref_src 0 dc 1.2
rref vref_src vref 50

* replica and network each take VREF through their own branch, as at the top level
xvref_replica vref vref_replica 0 rsil w=4u l=1.4u b=0 m=1
xvref_network vref vref_network 0 rsil w=0.5u l=27.8u b=0 m=1
xcap_vref vref_network 0 cap_cmim w=40u l=40u m=1

* switch drive from the bench, altered between track and hold
.param track=1
vphi phi 0 dc {track * vdd}
vphib phib 0 dc {(1 - track) * vdd}

xsample_main vin hold_main phi phib 0 sampler
xsample_ref vref_replica hold_ref phi phib 0 sampler
xfollow hold_main hold_ref out_main out_ref pbias vdda 0 follower_pair
xamp out_main out_ref vref_network vdda 0 0 0 0 vout nbias vdda 0 output_amp
cload vout 0 10p

.control
* track: gain, and kT/C of one sampler from the whole hold-node noise band
ac lin 1 1k 1k
let gain = abs(v(vout))
noise v(hold_main) vin dec 20 1k 1t

* hold: followers, network and amplifier, 1 kHz to 1 GHz
alterparam track=0
reset
noise v(vout) vin dec 20 1k 1g
setplot noise4
let post_hold_uv = onoise_total / ac1.gain * 1e6
let ktc_uv = sqrt(2) * noise2.onoise_total * 1e6
let estimate_uv = sqrt(post_hold_uv * post_hold_uv + ktc_uv * ktc_uv)
print ktc_uv post_hold_uv estimate_uv
print ac1.gain
.endc
.end
