MADRA bias generator start-up from 0 V on two supply ramps

* SUPPLY RAMPS
Vfast supply_fast_source 0 pwl(0 0 0.1u {vdd})
Rfast supply_fast_source supply_fast 10
Vslow supply_slow_source 0 pwl(0 0 10u {vdd})
Rslow supply_slow_source supply_slow 10

* GENERATORS
Xfast ib_fast_a ib_fast_b supply_fast 0 madra_bias
Xslow ib_slow_a ib_slow_b supply_slow 0 madra_bias

* OP-AMP BIAS INPUTS
* Each output feeds a diode of two 2/1 um NMOS, the op-amp's ibias input.
Vmeter_fast_a ib_fast_a load_fast_a 0
Vmeter_fast_b ib_fast_b load_fast_b 0
Vmeter_slow_a ib_slow_a load_slow_a 0
Vmeter_slow_b ib_slow_b load_slow_b 0
Xload_fast_a load_fast_a load_fast_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Xload_fast_b load_fast_b load_fast_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Xload_slow_a load_slow_a load_slow_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Xload_slow_b load_slow_b load_slow_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

.control
set num_threads=1
save i(Vmeter_fast_a) i(Vmeter_fast_b) i(Vmeter_slow_a) i(Vmeter_slow_b)

* Every node starts at 0 V, and both ramps start at t = 0. Samples are at most 10 ns apart.
tran 10n 40u 0 10n uic

* SETTLING TIME
* Every value is reset before it is computed, so a missing vector cannot reuse the previous output's
* result. An output under 1 uA at the end of the run has not started and counts as the whole run.
let worst = 0
foreach port fast_a fast_b slow_a slow_b
  let current = 0
  let final = 0
  let last = 1
  let current = i(Vmeter_$port)
  let final = current[length(current) - 1]
  let outside = abs(current - final) gt 0.05 * final
  let last = vecmax(outside * time)
  if final lt 1e-6
    let last = time[length(time) - 1]
  end
  echo "output $port ends at $&final A, last outside 5% at $&last s"
  if last gt worst
    let worst = last
  end
end

* A run cut short by the simulator counts as a failure.
if time[length(time) - 1] lt 39.99e-6
  let worst = 1
end

let time_us = worst * 1e6
echo "time_us = $&time_us"
.endc

.end
