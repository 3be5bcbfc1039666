MADRA bias generator start-up from 0 V on two supply ramps, and its power-down
.param pd_rise=12u pd_fall=24u
* Gear integration, because under the trapezoidal rule the supply current rang by +-1.5 uA from one
* time step to the next, far above the power-down current.
.options method=gear

* SUPPLY RAMPS
Vfast supply_fast_source 0 pwl(0 0 0.1u {vdd})
Rfast supply_fast_source supply_fast 10
Vslow supply_slow_source 0 pwl(0 0 10u {vdd})
Rslow supply_slow_source supply_slow 10

* POWER-DOWN
* The third generator starts on the fast ramp, is powered down from pd_rise to pd_fall and wakes up
* again. Its source feeds it alone, so the source's current is the generator's own.
Vwake supply_wake_source 0 pwl(0 0 0.1u {vdd})
Rwake supply_wake_source supply_wake 10
Vpd pd_wake 0 pwl(0 0 {pd_rise} 0 {pd_rise+1n} {vdd} {pd_fall} {vdd} {pd_fall+1n} 0)

* GENERATORS
Xfast ib_fast_a ib_fast_b 0 ready_fast supply_fast 0 madra_bias
Xslow ib_slow_a ib_slow_b 0 ready_slow supply_slow 0 madra_bias
Xwake ib_wake_a ib_wake_b pd_wake ready_wake supply_wake 0 madra_bias

* READY LOADS
* Each ready drives one kit inverter of the logic and 20 fF of wire. The wake generator's inverter has
* a source of its own on the same ramp, so its leakage stays out of the generator's current.
Vlogic supply_logic 0 pwl(0 0 0.1u {vdd})
Xready_fast ready_fast 0 0 supply_fast supply_fast ready_fast_b sky130_fd_sc_hd__inv_1
Xready_slow ready_slow 0 0 supply_slow supply_slow ready_slow_b sky130_fd_sc_hd__inv_1
Xready_wake ready_wake 0 0 supply_logic supply_logic ready_wake_b sky130_fd_sc_hd__inv_1
Cready_fast ready_fast 0 20f
Cready_slow ready_slow 0 20f
Cready_wake ready_wake 0 20f

* OP-AMP BIAS INPUTS
* Each output feeds a diode of two 2/1 um NMOS, the op-amp's ibias input.
Vmeter_fast_a ib_fast_a load_fast_a 0
Vmeter_fast_b ib_fast_b load_fast_b 0
Vmeter_slow_a ib_slow_a load_slow_a 0
Vmeter_slow_b ib_slow_b load_slow_b 0
Vmeter_wake_a ib_wake_a load_wake_a 0
Vmeter_wake_b ib_wake_b load_wake_b 0
Xload_fast_a load_fast_a load_fast_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Xload_fast_b load_fast_b load_fast_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Xload_slow_a load_slow_a load_slow_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Xload_slow_b load_slow_b load_slow_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Xload_wake_a load_wake_a load_wake_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Xload_wake_b load_wake_b load_wake_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

.control
set num_threads=1
save i(Vmeter_fast_a) i(Vmeter_fast_b) i(Vmeter_slow_a) i(Vmeter_slow_b) i(Vmeter_wake_a) i(Vmeter_wake_b)
save v(supply_fast) v(supply_slow) v(supply_wake) v(ready_fast) v(ready_slow) v(ready_wake) v(pd_wake) i(Vwake)

* Every node starts at 0 V, and every ramp starts at t = 0. Samples are at most 10 ns apart.
tran 10n 40u 0 10n uic

let stop = time[length(time) - 1]
let points = length(time)
let earlier = time[0, points - 2]
let later = time[1, points - 1]

* SETTLING TIME
* Every value is reset before it is computed, so a missing vector cannot reuse the previous output's
* result. An output under 1 uA at the end of the run has not started and counts as the whole run.
* The wake generator's current is outside 5% while pd is high, so its last time outside comes after
* pd falls.
foreach port fast_a fast_b slow_a slow_b wake_a wake_b
  let current = 0
  let final = 0
  let last = 1
  let current = i(Vmeter_$port)
  let final = current[length(current) - 1]
  let outside = abs(current - final) gt 0.05 * final
  let last = vecmax(outside * time)
  if final lt 1e-6
    let last = stop
  end
  echo "output $port ends at $&final A, last outside 5% at $&last s"
  let last_$port = last
end
let worst = 0
foreach port fast_a fast_b slow_a slow_b
  if last_$port gt worst
    let worst = last_$port
  end
end

* A run cut short by the simulator counts as a failure, and leaves the ready figures unprinted.
if stop lt 39.99e-6
  let worst = 1
end

let time_us = worst * 1e6
let time_margin_us = 15 - time_us
echo "time_us = $&time_us"
echo "time_margin_us = $&time_margin_us"

* READY ON THE RAMPS
* ready reads high above half the generator's supply. A ready that never rises has no rise time,
* so the margin stays unprinted. Each fall after the first rise is counted.
let margin = 1
let risen = 0
let falls = 0
foreach ramp fast slow
  let high = 0
  let rise = 1
  let high = v(ready_$ramp) gt 0.5 * v(supply_$ramp)
  let rise = vecmin(time + (1 - high) * 1e3)
  let falls = falls + mean(high[0, points - 2] * (1 - high[1, points - 1])) * (points - 1)
  if rise gt stop
    echo "ready of the $ramp ramp never rose"
  else
    let risen = risen + 1
    let ready_us = rise * 1e6
    echo "ready_{$ramp}_us = $&ready_us"
    foreach port a b
      let gap = rise - last_{$ramp}_$port
      if gap lt margin
        let margin = gap
      end
    end
  end
end
if risen eq 2 and stop ge 39.99e-6
  let ready_margin_us = margin * 1e6
  echo "ready_margin_us = $&ready_margin_us"
  echo "ready_falls = $&falls"
end

* POWER-DOWN
* pd edges are read from the waveform. ready must be high before pd rises, low from 20 ns into pd
* to its end, and rise again after pd falls. The supply current is averaged over the second half of
* pd, up to 0.1 us before its end.
let pd_high = v(pd_wake) gt 0.5 * v(supply_wake)
let pd_on = vecmin(time + (1 - pd_high) * 1e3)
let pd_off = vecmin(time + (1 - (1 - pd_high) * (time gt pd_on)) * 1e3)
let ready_high = v(ready_wake) gt 0.5 * v(supply_wake)
let ready_before = vecmax(ready_high * (time lt pd_on) * (time gt pd_on - 1e-6))
let ready_off = vecmin(time + (1 - (1 - ready_high) * (time gt pd_on)) * 1e3)
let rising = ready_high[1, points - 1] * (1 - ready_high[0, points - 2]) * (later gt pd_off)
let ready_on = vecmin(later + (1 - rising) * 1e3)
if pd_off gt stop or stop lt 39.99e-6
  echo "pd of the wake generator never fell within the run"
else
  let step = later - earlier
  let in_pd = (earlier ge pd_on + 20e-9) * (later le pd_off)
  let pd_ready_high_ns = 1e9 * mean(ready_high[1, points - 1] * step * in_pd) * (points - 1)
  echo "pd_ready_high_ns = $&pd_ready_high_ns"
  let settled = (earlier ge 0.5 * (pd_on + pd_off)) * (later le pd_off - 0.1e-6)
  let drawn = -i(Vwake)
  let drawn = 0.5 * (drawn[1, points - 1] + drawn[0, points - 2])
  let pd_current_na = 1e9 * mean(drawn * step * settled) / mean(step * settled)
  echo "pd_current_na = $&pd_current_na"
  let pd_output_na = 0
  foreach port wake_a wake_b
    let output = i(Vmeter_$port)
    let output = 0.5 * (output[1, points - 1] + output[0, points - 2])
    let output_na = 1e9 * mean(output * step * settled) / mean(step * settled)
    if abs(output_na) gt abs(pd_output_na)
      let pd_output_na = output_na
    end
  end
  echo "pd_output_na = $&pd_output_na"
  if ready_before lt 1 or ready_off gt pd_off
    echo "ready of the wake generator was not high before pd, or did not fall in pd"
  else
    let pd_ready_fall_ns = (ready_off - pd_on) * 1e9
    echo "pd_ready_fall_ns = $&pd_ready_fall_ns"
  end
  if ready_on gt stop
    echo "ready of the wake generator never rose after pd"
  else
    let wake_ready_us = (ready_on - pd_off) * 1e6
    let last_wake = last_wake_a
    if last_wake_b gt last_wake
      let last_wake = last_wake_b
    end
    let wake_margin_us = (ready_on - last_wake) * 1e6
    echo "wake_ready_us = $&wake_ready_us"
    echo "wake_margin_us = $&wake_margin_us"
  end
end
.endc

.end
