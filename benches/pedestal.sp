segtrace pedestal of both samplers with the top-level loads
.include $ROOT/spice/output_amp.spice
.include $ROOT/spice/segtrace.spice
.param level=1.2

* supplies and bias
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}
ibias vdda ibias dc 10u

* one trigger through 50 ohm
vtrig trig_src 0 pulse(0 {vdd} 5n 200p 200p 10n 50n)
rtrig trig_src trig 50

* input and reference, each behind 50 ohm
vin vin_src 0 dc {level}
rin vin_src vin 50
vref vref_src 0 dc 1.2
rref vref_src vref 50

* shortest delay, trim mid-scale, ring off
vanalog vanalog_src 0 dc 0
ranalog vanalog_src vanalog 1k
vplage vplage_src 0 dc {vdd}
rplage vplage_src vplage 1k
vtrim4 trim4 0 dc {vdd}
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
vring ring_en 0 dc 0

xdut vdda 0 vddd 0 vin vref ibias trig vanalog vplage trim4 trim3 trim2 trim1 trim0 ring_en vout ring_clk segtrace_sampling
cload vout 0 10p

* idle state for the operating point: trigger latch clear, no pulse, holds at their inputs
.nodeset v(xdut.xprobe.xtrigger.q)=0 v(xdut.xprobe.xtrigger.q_b)={vdd} v(xdut.xprobe.start)=0 v(xdut.xprobe.delayed)=0
+ v(xdut.xprobe.clear_b)={vdd} v(xdut.xprobe.phi)=0 v(xdut.xprobe.phib)={vdd}
+ v(xdut.xprobe.hold_main)={level} v(xdut.xprobe.hold_ref)=1.2

.control
save v(xdut.xprobe.phi) v(xdut.xprobe.phib) v(xdut.xprobe.hold_main) v(xdut.xprobe.hold_ref) v(vdda)
save v(vref) v(xdut.xprobe.vref_network)
set valid = 1
set slowest = 0
set skew = 0
let levels = vector(3)
let levels[0] = 1.2
let levels[1] = 0.3
let levels[2] = 1.4
let k = 0
while k < 3
  let lv = levels[k]
  alterparam level = $&lv
  reset
  tran 10p 30n 0 20p
  let half = v(vdda)[0]/2
  let top = v(vdda)[0]*0.9
  let bottom = v(vdda)[0]*0.1
  let close = 0
  let upper = 0
  let lower = 0
  let dummy = 0
  meas tran close when v(xdut.xprobe.phi)=$&half fall=1
  meas tran upper when v(xdut.xprobe.phi)=$&top fall=1
  meas tran lower when v(xdut.xprobe.phi)=$&bottom fall=1
  meas tran dummy when v(xdut.xprobe.phib)=$&half rise=1
  if close > 5n and lower > upper and dummy > 0
    let late = close + 10n
    let main = -1
    let replica = -1
    meas tran main find v(xdut.xprobe.hold_main) at=$&late
    meas tran replica find v(xdut.xprobe.hold_ref) at=$&late
    if main <= 0 or replica <= 0
      set valid = 0
    end
    let pedestal = (main - lv) * 1000
    let mismatch = (main - lv - replica + 1.2) * 1000
    let fall = (lower - upper) * 1e12
    let lag = (dummy - close) * 1e12
    echo vin $&lv: main $&pedestal mV, replica to main $&mismatch mV, fall $&fall ps, phib lag $&lag ps
    if k = 0
      set pedestal = $&pedestal
      set mismatch = $&mismatch
      let pin = -1
      let network = -1
      meas tran pin find v(vref) at=$&late
      meas tran network find v(xdut.xprobe.vref_network) at=$&late
      if pin <= 0 or network <= 0
        set valid = 0
      end
      let branch = (network - pin) * 1000
      set branch = $&branch
    end
    if k = 1
      set pedestal_low = $&pedestal
    end
    if k = 2
      set pedestal_high = $&pedestal
    end
    if fall > $slowest
      set slowest = $&fall
    end
    if abs(lag) > abs($skew)
      set skew = $&lag
    end
  else
    echo vin $&lv: no complete pulse
    set valid = 0
  end
  let k = k + 1
end
if $valid > 0
  echo pedestal_mv = $pedestal
  echo pedestal_mismatch_mv = $mismatch
  echo vref_branch_mv = $branch
  let gain_pct = ($pedestal_high - $pedestal_low) / 1.1 / 10
  echo pedestal_gain_pct = $&gain_pct
  echo phi_fall_ps = $slowest
  echo phib_lag_ps = $skew
end
.endc
.end
