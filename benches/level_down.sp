level_down settling into the counter's clock input
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}

* last ring stage through 50 ohm into the ring's own output tap, at 250 MHz,
* about nine times the fastest ring period
vstage stage_src 0 pulse(0 {vdd} 1n 200p 200p 1.8n 4n)
rstage stage_src stage6 50
xtap stage6 vdda ring_out vdda 0 ring_enable

xdut ring_out ring_clk vddd 0 level_down
* counter clock input and its wire
cload ring_clk 0 10f

.control
save time v(ring_clk) v(ring_out) v(vddd) v(vdda)
tran 5p 22n 0 20p
let rail = v(vddd)[0]
let half = rail / 2
let input_half = v(vdda)[0] / 2
let input_low = 0.3
let input_high = v(vdda)[0] - 0.3

* third fall and rise of the clock, each read until the input starts its next edge
meas tran t_in_fall when v(ring_out)=$&input_half fall=3
meas tran t_in_rise when v(ring_out)=$&input_half rise=3
meas tran t_fall when v(ring_clk)=$&half fall=3
meas tran t_rise when v(ring_clk)=$&half rise=3
meas tran t_fall_end when v(ring_out)=$&input_low rise=3
meas tran t_rise_end when v(ring_out)=$&input_high fall=4
let level_delay_ps = 1e12 * max(t_fall - t_in_fall, t_rise - t_in_rise)

* excursion beyond either rail over the whole period
let period = (time gt t_in_fall - 0.5e-9) * (time lt t_rise_end)
let above = (v(ring_clk) - rail) * period
let below = -v(ring_clk) * period
let level_overshoot_mv = 1e3 * max(vecmax(above), vecmax(below))

* settling, the last instant more than 50 mV from the rail after each crossing
let fall_out = (time gt t_fall) * (time lt t_fall_end) * (abs(v(ring_clk)) gt 0.05)
let rise_out = (time gt t_rise) * (time lt t_rise_end) * (abs(v(ring_clk) - rail) gt 0.05)
let level_settle_ps = 1e12 * max(vecmax(fall_out * time) - t_fall, vecmax(rise_out * time) - t_rise)
print level_overshoot_mv level_settle_ps level_delay_ps
.endc
.end
