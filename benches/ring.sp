ring period counted by the ring counter rtl, one delay table entry
.param vanalog_set=0.3 vplage_set=1.6 periods_set=3
.param stages=6
.param periods_bit2={floor(periods_set/4)}
.param periods_bit1={floor(periods_set/2)-2*floor(periods_set/4)}
.param periods_bit0={periods_set-2*floor(periods_set/2)}
.csparam periods_value={periods_set}
.csparam stage_count={stages}
.csparam half_supply={vdd/2}
.include $ROOT/spice/ring_osc.spice

vdd vdda 0 {vdd}
vddd vddd 0 {vddd}

* delay controls, on-chip line capacitors
va vanalog_src 0 {vanalog_set}
ra vanalog_src vanalog 1k
xca vanalog 0 cap_cmim w=40u l=40u m=1
vp vplage_src 0 {vplage_set}
rp vplage_src vplage 1k
xcp vplage 0 cap_cmim w=40u l=40u m=1

* ring enable
vre ring_en_src 0 pwl(0 0 20n 0 20.2n {vdd})
rre ring_en_src ring_en 50

xring ring_en vanalog vplage ring_out vdda 0 ring_osc
* stages held high while the ring is off, else the operating point fails
.nodeset v(xring.stage0)={vdd} v(xring.stage1)={vdd} v(xring.stage2)={vdd} v(xring.stage3)={vdd}
+ v(xring.stage4)={vdd} v(xring.stage5)={vdd} v(xring.stage6)={vdd} v(ring_out)=0
xshift ring_out ring_clk vddd 0 level_down

* counter inputs, reset and start change between reference edges
* rst_n falls after time 0, because the ring clock does not run yet and a reset
* held from time 0 never reaches the ring domain's flops in the rtl simulation
vrefclk refclk_src 0 pulse(0 {vddd} 0 200p 200p 4.8n 10n)
rrefclk refclk_src refclk 50
vrst rst_n_src 0 pwl(0 {vddd} 2.5n {vddd} 2.7n 0 52.5n 0 52.7n {vddd})
rrst rst_n_src rst_n 50
vstart start_src 0 pwl(0 0 102.5n 0 102.7n {vddd})
rstart start_src start 50
vp2 periods2_src 0 {vddd*periods_bit2}
rp2 periods2_src periods2 50
vp1 periods1_src 0 {vddd*periods_bit1}
rp1 periods1_src periods1 50
vp0 periods0_src 0 {vddd*periods_bit0}
rp0 periods0_src periods0 50

* bridges at 10 ps, since the 1 ns default would shift every edge
* one threshold, because an unknown state between two clocks the rtl twice per edge
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model to_level dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=10p t_fall=10p)
abridge_in [ring_clk refclk rst_n start periods2 periods1 periods0]
+ [ring_clk_d refclk_d rst_n_d start_d periods2_d periods1_d periods0_d] to_logic

.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ring_counter.vvp"]
acounter [ring_clk_d refclk_d rst_n_d start_d periods2_d periods1_d periods0_d]
+ [count15_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ overflow_d done_d] counter

abridge_out [count15_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d overflow_d done_d]
+ [count15 count14 count13 count12 count11 count10 count9 count8
+ count7 count6 count5 count4 count3 count2 count1 count0 overflow done] to_level

* trapezoidal steps with reltol 1e-3 and at most 300 ps lengthen the period by 140 ps at 50 ns
* and 163 ps at 144 ns (tt, 16 periods, against reltol 1e-4 and 150 ps steps), so the table moves
* by a constant that the capture removes, with a slope error of 0.03%, at half the CPU
.option method=trap reltol=1e-3

.control
* keep the default truncation tolerance, which the bridges would cut to 1 and
* so slow the run by a third
set xtrtol=7
let half = half_supply
let ring_periods = 2^(periods_value + 3)
* the longest table entry is under 300 ns of ring period
let t_stop = 200e-9 + (ring_periods + 4)*300e-9
save ring_out done overflow count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
stop when v(done) gt 0.6
tran 50p $&t_stop 0 300p
let last = length(time) - 1
let done_bit = v(done)[last] gt 0.6
let overflow_bit = v(overflow)[last] gt 0.6
let count_value = 0
foreach bit 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let count_value = 2*count_value + (v(count$bit)[last] gt 0.6)
end
echo count = $&count_value
echo overflow = $&overflow_bit
echo done = $&done_bit

if done_bit > 0 and overflow_bit = 0 and count_value > 0
  * count is in half refclk periods
  let stage_delay = count_value*5/ring_periods/stage_count
  echo stage_delay_ns = $&stage_delay
end

let edge_end = ring_periods + 1
let t_first = -1
let t_end = -1
meas tran t_first when v(ring_out)=$&half rise=1 from=102.5n
meas tran t_end when v(ring_out)=$&half rise=$&edge_end from=102.5n
if t_first > 0 and t_end > t_first
  let period = (t_end - t_first)/ring_periods*1e9
  echo period_ns = $&period
end
.endc
.end
