segtrace linearity, twelve DC levels
.include $ROOT/spice/output_amp.spice
.include $ROOT/spice/segtrace.spice

* supplies and bias
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}
ibias vdda ibias dc 10u

* trigger, 20 MHz through 50 ohm
vtrig trig_src 0 pulse(0 {vdd} 5n 200p 200p 10n 50n)
rtrig trig_src trig 50

* 0.3 to 1.4 V in 100 mV steps, four triggers each, through 50 ohm
vin vin_src 0 pwl(0 0.3 175n 0.3 176n 0.4 375n 0.4 376n 0.5 575n 0.5 576n 0.6 775n 0.6 776n 0.7
+ 975n 0.7 976n 0.8 1175n 0.8 1176n 0.9 1375n 0.9 1376n 1.0 1575n 1.0 1576n 1.1 1775n 1.1 1776n 1.2
+ 1975n 1.2 1976n 1.3 2175n 1.3 2176n 1.4)
rin vin_src vin 50
vref vref_src 0 dc 1.2
rref vref_src vref 50

* mid capture delay, trim mid-scale, ring off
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

* probe alone, since the ring, level_down and the counter are off while sampling
xdut vdda 0 vddd 0 vin vref ibias trig vanalog vplage trim4 trim3 trim2 trim1 trim0 ring_en vout ring_clk segtrace_sampling
cload vout 0 10p

* follower current monitors
* The extracted follower pair renumbers its devices, so each follower's current is read
* from a copy of its device held at the same gate, source and drain voltages. The copies
* sense through E sources and load no node of the probe; they must match XMFM and XMFR.
emon_gate_main mon_gate_main 0 xdut.xprobe.hold_main 0 1
emon_source_main mon_source_main 0 xdut.xprobe.out_main 0 1
vmon_main mon_drain_main 0 dc 0
xmon_main mon_drain_main mon_gate_main mon_source_main mon_source_main sg13_hv_pmos w=40u l=0.5u ng=4 m=1
+ as=10.6p ad=7.6p ps=62.12u pd=41.52u
emon_gate_ref mon_gate_ref 0 xdut.xprobe.hold_ref 0 1
emon_source_ref mon_source_ref 0 xdut.xprobe.out_ref 0 1
vmon_ref mon_drain_ref 0 dc 0
xmon_ref mon_drain_ref mon_gate_ref mon_source_ref mon_source_ref sg13_hv_pmos w=40u l=0.5u ng=4 m=1
+ as=10.6p ad=7.6p ps=62.12u pd=41.52u

* idle state for the operating point: trigger latch clear, no pulse
.nodeset v(xdut.xprobe.xtrigger.q)=0 v(xdut.xprobe.xtrigger.q_b)={vdd} v(xdut.xprobe.start)=0 v(xdut.xprobe.delayed)=0
+ v(xdut.xprobe.clear_b)={vdd} v(xdut.xprobe.phi)=0 v(xdut.xprobe.phib)={vdd}

.control
save v(vout) v(xdut.xprobe.phi) v(vdda) i(vmon_main) i(vmon_ref)
tran 20p 2435n 0 100p

* last of four samples at each level, read 1 ns before the next pulse
let level = vector(12) * 0.1 + 0.3
let reading = vector(12)
let follower_least = 1
let index = 0
while index < 12
  let pulse = 4 * index + 5
  meas tran opened when v(xdut.xprobe.phi)=1.5 rise=$&pulse
  let read_at = opened - 1n
  meas tran held find v(vout) at=$&read_at
  let reading[index] = held
  meas tran main_now find i(vmon_main) at=$&read_at
  meas tran replica_now find i(vmon_ref) at=$&read_at
  if abs(main_now) < follower_least
    let follower_least = abs(main_now)
  end
  if abs(replica_now) < follower_least
    let follower_least = abs(replica_now)
  end
  let index = index + 1
end
let mean_x = mean(level)
let mean_y = mean(reading)
let slope = mean((level - mean_x) * (reading - mean_y)) / mean((level - mean_x) * (level - mean_x))
let deviation = reading - (mean_y + slope * (level - mean_x))
let deviation_mv = vecmax(abs(deviation)) * 1000
let gain = slope
* smallest follower current at the read instants, where the held level is settled
let follower_min_ua = follower_least * 1e6
print deviation_mv gain follower_min_ua
.endc
.end
