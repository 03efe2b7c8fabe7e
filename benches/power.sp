segtrace power while capturing
.include $ROOT/spice/output_amp.spice
.include $ROOT/spice/ring_osc.spice
.include $ROOT/spice/segtrace.spice

* supplies and bias
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}
ibias vdda ibias dc 10u

* trigger, 20 MHz through 50 ohm
vtrig trig_src 0 pulse(0 {vdd} 5n 200p 200p 10n 50n)
rtrig trig_src trig 50

* input tone behind 50 ohm
vdc vin_dc 0 dc 1.2
vtone vin_src vin_dc sin(0 0.1 100meg)
rin vin_src vin 50
vref vref_src 0 dc 1.2
rref vref_src vref 50

* delay controls at a mid capture step, trim mid-scale, ring off
vanalog vanalog_src 0 dc 0.5
ranalog vanalog_src vanalog 1k
vplage vplage_src 0 dc 1.6
rplage vplage_src vplage 1k
vtrim4 trim4 0 dc {vdd}
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
vring ring_en 0 dc 0

xdut vdda 0 vddd 0 vin vref ibias trig vanalog vplage trim4 trim3 trim2 trim1 trim0 ring_en vout ring_clk segtrace
cload vout 0 10p

* idle state for the operating point: ring stages high, trigger latch clear, no pulse
.nodeset v(xdut.xring.stage0)={vdd} v(xdut.xring.stage1)={vdd} v(xdut.xring.stage2)={vdd} v(xdut.xring.stage3)={vdd}
+ v(xdut.xring.stage4)={vdd} v(xdut.xring.stage5)={vdd} v(xdut.xring.stage6)={vdd} v(xdut.ring_out)=0
+ v(xdut.xprobe.xtrigger.q)=0 v(xdut.xprobe.xtrigger.q_b)={vdd} v(xdut.xprobe.start)=0 v(xdut.xprobe.delayed)=0 v(xdut.xprobe.clear_b)={vdd}
+ v(xdut.xprobe.phi)=0 v(xdut.xprobe.phib)={vdd}

.control
save v(vout) v(vdda) v(vddd) i(vdda) i(vddd)
tran 20p 210n 0 100p
let supply_power = -(v(vdda) * i(vdda) + v(vddd) * i(vddd))
meas tran power_w avg supply_power from=55n to=205n
let capture_mw = power_w * 1000
print capture_mw
.endc
.end
