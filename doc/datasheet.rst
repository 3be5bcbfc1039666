MADRA datasheet
===============

MADRA is a 10-bit, 500 kS/s fully differential cyclic ADC for SKY130 at 1.8 V. Two
identical 1.5-bit stages, each with one op-amp and two latch comparators, pass the
residue back and forth. On-chip logic measures each stage's capacitor ratio error and
the converter offset at start-up and removes them from every code, after Lee, "A
12-b 600 ks/s Digitally Self-Calibrated Pipelined Algorithmic ADC", sections III
and IV. The converter serves the laser-bias and optical-power monitor of a
transceiver chip.

Each figure below names the run that made it and says whether it comes from the
real-number model, from schematics or from an extracted layout. Every bench that
simulates the stage core or the bias generator uses its extracted netlist, and the
other blocks are schematics. The results of the CI run below predate the drawn bias
generator, which was a schematic in that run.

Operation
---------

The bench clock (2.5 MHz) sets two phases. In phase 1 (clock high) stage A samples
and stage B amplifies; in phase 2 the roles swap. A conversion takes five cycles:

.. list-table::
   :header-rows: 1

   * - half-cycle
     - stage A
     - stage B
     - decision at its end
   * - h1
     - samples vin
     - amplifies r9 into r10 of the previous conversion
     - d1 on vin (A), d11 on r10 (B, own output)
   * - h2
     - amplifies r1
     - samples r1
     - d2 (B)
   * - h3 to h9
     - alternate
     - alternate
     - d3 to d9
   * - h10
     - amplifies r9
     - samples r9
     - d10 (B)

Each residue is r = (2 + a) v - (1 + a) d Vref with C2 = (1 + a) C1, Vref = 0.8 V
differential and d = -1, 0 or +1 from two comparators at +-Vref/4. Comparator errors
below Vref/4 are absorbed by the redundancy, so a comparator may decide on a residue
that is still settling.

Every clock edge ends one phase in three steps, ordered by the clock generator's
delays rather than by the edge alone:

- The early phase falls about 0.6 ns after the edge and opens the top-plate
  switches of the stage that was sampling, which fixes its sample.
- About 1.1 ns later a strobe fires the comparators that read that stage's input, so
  their kick lands after the sample is fixed.
- A further 3.5 ns or so later (at tt), the late phase falls and opens the
  bottom-plate switches and the feedback of the stage that was amplifying, after the
  comparators reading its output have resolved. The next phase rises one gap delay
  (about 3.5 ns) later.

The edge-order bench holds these margins to at least 1 ns at every corner.

The logic captures each decision on the clock edge after its strobe, from latches
that hold it for a full cycle. Stage B's final decision d11 has its own latch pair
and is captured with d1 of the next conversion on the edge that ends h2.

Each switch control from the logic changes on the clock edge half a period away
from the top-plate edge of the phase it last served: stage A's sampling source and
stage B's force pair on the rising edge, stage A's force pair, stage B's sampling
source and ``final`` on the falling edge. Every switch a control drives is gated by
its phase, so a control only has to settle within the non-overlap gap (more than
5 ns) before that phase begins. The input mux of a stage conducts only while the
stage samples.

Calibration
-----------

After ``cal_start`` the logic runs, for each stage, an offset conversion (both
capacitors sample vcm, first decision forced to 0) and an error conversion (C1
samples +Vref, C2 samples vcm, first decision forced to +1), each with four extra
residue phases, and averages each 2^k times (k from ``avg_log2``). The ratio error is
a = -(D_err - D_off). The decision weights are
W_j = 2^-j (1 + a_j/2 - (1/2) sum_{i<j} a_i), the converter offset is stage A's
offset conversion weighted in full, and the code is floor(512 + Y/LSB) saturated
to 0 and 1023.

``rst_n`` clears the logic at once and is released through two flops in each edge
domain, so the logic leaves reset on the second rising edge after ``rst_n`` rises.
``cal_start`` and ``avg_log2`` pass two rising-edge flops, so the third rising edge
after the release is the first that can take ``cal_start``. Counting from the first
rising edge that samples ``cal_start`` high (edge 0), ``cal_busy`` rises on edge 2,
the first normal conversion samples on edge 3 + 35 2^k and its code is valid on edge
9 + 35 2^k (edges 38 and 44 for k = 0).

The calibration also waits for ``ready`` from the bias generator, which rises once the
generator's current is near its final value on supply ramps of 10 us or less and falls
at once when the generator is powered down. On a 1 ms supply ramp ``ready`` can rise,
fall and rise again below 1.71 V (Electrical conditions, power-up). The logic
synchronises it with two flops that are cleared while it is low, and calls it steady
once it has been high for four more rising edges, so the seventh rising edge after
``ready`` rises is the first that finds it steady. The calibration
leaves idle on the first rising edge from edge 2 on that finds ``ready`` steady
(edge C), and every later count moves with it:

- ``cal_busy`` rises on edge 2 even while the calibration waits.
- The first normal conversion samples on edge C + 1 + 35 2^k, and its code is valid on
  edge C + 7 + 35 2^k.
- A calibration that loses ``ready`` is abandoned on the next rising edge, with
  ``cal_busy`` held high, and starts again from its first step on edge C of the next
  rise.

With ``ready`` steady before edge 2, C is edge 2 and the counts above hold unchanged.

While the logic is idle (after reset, and while the calibration waits for ``ready``), it
holds both stages in an offset conversion's first step: each samples vcm and its first
decision is forced to 0. A clock that runs before the calibration therefore leaves the
stages where reset leaves them ("Design notes", section "Idle stages at a rail before
the calibration").

Real-number model
-----------------

The model (model/) replaces the two stages, their comparators and the input
sampling with real numbers and runs behind the calibration logic itself
(rtl/madra_logic.sv), so its codes are the logic's codes. Each stage leaves its
sampling phase with v1 on C1 and v2 on C2 (both v for a normal residue) and
amplifies

.. math::

   r = G \left( v_1 + (1 + a)(v_2 - d\,V_{ref}) \right) + V_{os},

which for v1 = v2 = v is r = G ((2 + a) v - (1 + a) d Vref) + Vos. A comparator pair
decides d = +1 above Vref/4 plus its trip-point error and -1 below -Vref/4 plus its
error. Noise is one Gaussian draw per conversion, of the input-referred rms, added
where the conversion first samples. Every parameter comes from block simulations at
the same corner, made by the bench that uses them:

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - from
   * - G
     - residue gain (finite op-amp gain and the core's strays)
     - residue deck on the extracted core, slope of two inputs with d = +1
   * - a
     - capacitor ratio error, C2 = (1 + a) C1
     - the same deck, one input with d = +1 and d = 0
   * - Vos
     - op-amp offset at the stage output
     - the same three residues
   * - trip-point errors
     - of the hi and lo comparators, used for all three pairs
     - comparator deck, one run without mismatch
   * - noise
     - input-referred rms
     - the noise bench's .noise estimate, its sampled term never below kT/C
   * - Vref
     - vrefp - vrefn as the converter sees it
     - reference deck, the ladder behind the bench's 50 ohm reference sources

The op-amp bias current of the residue deck is the one the bias generator settles
to in the start-up deck of the same run. The linearity bench also runs a of both
stages at plus and minus three sigma of the kit's MIM mismatch (1.81e-3 for a, from
a 125 fF unit's 0.362 % with four units to a capacitor and both sides averaged), in
all four sign combinations, and reports the worst INL and DNL.

Pins of madra_adc
-----------------

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - meaning
   * - vinp, vinn
     - in
     - differential input, +-0.8 V about 0.9 V
   * - vrefp, vrefn, vcm
     - in
     - 1.3 V, 0.5 V, 0.9 V from the bench
   * - clk
     - in
     - 2.5 MHz bench clock
   * - a_vin, a_calo, a_cale, a_fen, a_fval
     - in (logic)
     - stage A sampling source, calibration selects, forced decision
   * - b_calo, b_cale, b_fen, b_fval
     - in (logic)
     - the same for stage B
   * - final
     - in (logic)
     - marks h10 to h1, when B's comparators take the final decision
   * - a_hi, a_lo, b_hi, b_lo
     - out (logic)
     - latched decisions of stages A and B
   * - x_hi, x_lo
     - out (logic)
     - latched final decision d11
   * - pd
     - in (logic)
     - power-down, high stops the bias generator and every op-amp current
   * - ready
     - out (logic)
     - high once the bias currents have settled after a wake-up or a supply ramp of 10 us
       or less, low while pd is high; on a 1 ms supply ramp it can rise, fall and rise
       again below 1.71 V
   * - vdd, vss
     - supply
     - 1.8 V (1.71 to 1.89 V)

Ports of the logic
------------------

madra_logic (rtl/madra_logic.sv) is the user's interface. Its switch controls and
decision inputs connect one to one to the converter's pins.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - meaning
     - madra_adc pin
   * - clk
     - in
     - 1
     - the converter's clock, both edges used
     - clk
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, released synchronously
     -
   * - cal_start
     - in
     - 1
     - starts the calibration sequence, taken from idle only
     -
   * - avg_log2
     - in
     - 4
     - k, each calibration conversion is averaged 2^k times
     -
   * - ready
     - in
     - 1
     - the bias generator has started, asynchronous; the calibration waits for it, a code
       is flagged only if it stayed steady through its conversion, and the calibration
       results are kept while it is low. It marks settled currents on supply ramps of
       10 us or less; on a 1 ms supply ramp it can rise, fall and rise again below 1.71 V
     - ready
   * - a_hi, a_lo, b_hi, b_lo, x_hi, x_lo
     - in
     - 1 each
     - latched decisions
     - the pins of the same names
   * - a_vin
     - out
     - 1
     - stage A samples vin (else stage B's output)
     - a_vin
   * - a_cal_off, a_cal_err
     - out
     - 1 each
     - stage A offset and error conversion inputs
     - a_calo, a_cale
   * - a_force_en, a_force_val
     - out
     - 1 each
     - stage A's first decision forced, and to what (0 or +1)
     - a_fen, a_fval
   * - b_cal_off, b_cal_err, b_force_en, b_force_val
     - out
     - 1 each
     - the same for stage B
     - b_calo, b_cale, b_fen, b_fval
   * - final_decision
     - out
     - 1
     - marks the phase in which stage B takes d11
     - final
   * - code
     - out
     - 10
     - offset binary, 512 at zero input, saturated to 0 and 1023
     -
   * - valid
     - out
     - 1
     - high for one clock cycle from the rising edge that loads code; code is loaded only
       when it is valid
     -
   * - cal_busy
     - out
     - 1
     - high from the second rising edge after cal_start is taken until the offset is
       loaded, while the calibration waits for ready too
     -
   * - offset
     - out
     - 32, signed
     - converter offset, Vref units with 24 fraction bits
     -
   * - ratio_error_a, ratio_error_b
     - out
     - 32, signed
     - measured ratio errors a of stages A and B, 24 fraction bits
     -

Electrical conditions
---------------------

Every figure of this datasheet was simulated under these conditions. Values outside
them were not simulated.

.. list-table::
   :header-rows: 1

   * - item
     - condition
   * - supply vdd
     - 1.71 to 1.89 V, through 0.2 ohm in the conversion bench, 0.5 ohm in the noise bench
       and directly in the other benches
   * - temperature
     - -40 to 85 C
   * - input vinp, vinn
     - +-0.8 V differential full scale about 0.9 V, each leg from 100 ohm
   * - input load
     - C1 + C2 = 1 pF per side through the input mux and the sampling switches, charged
       in the sampling phase (h1, about 190 ns); the op-amp is in unity gain meanwhile
   * - references vrefp, vrefn, vcm
     - 1.3, 0.5 and 0.9 V, each from 50 ohm; the ladder draws 6 uA from vrefp to vrefn
       and the capacitors draw charge on every phase edge
   * - clock clk
     - 2.5 MHz, 50 % duty, 0.5 ns edges, from 50 ohm; no other duty was simulated
   * - power-up
     - rst_n must stay low until vdd is within 1.71 to 1.89 V. ready does not show that
       vdd is in range. On a 1 ms supply ramp it rises below 1.71 V, and a calibration
       started then fails
   * - logic pins
     - rst_n, cal_start and ready may change at any time once vdd is within its range;
       avg_log2 must be steady while cal_start rises
   * - power-down
     - the logic stays powered while the bias generator is powered down, and the clock
       may be stopped in that time

Timing
------

At 2.5 MHz one cycle is 400 ns. Edges are counted as in the Calibration section,
from the first rising edge that samples ``cal_start`` high (edge 0).

.. list-table::
   :header-rows: 1

   * - item
     - cycles
     - ns at 2.5 MHz
   * - conversion period (500 kS/s)
     - 5
     - 2000
   * - sampling phase h1 of a conversion
     - 0.5
     - 200 (about 190 ns of it with the switches closed)
   * - from the end of sampling to the rising edge that loads code and raises valid
     - 5.5
     - 2200
   * - valid high
     - 1
     - 400
   * - reset release, rst_n rising to the logic leaving reset
     - at most 2
     - at most 800
   * - rst_n rising to the first edge that can take cal_start
     - at most 3
     - at most 1200
   * - calibration, edge 0 to the first normal sampling edge
     - 3 + 35 2^k
     - 15200 (k = 0), 3.585e6 (k = 8), 0.459e9 (k = 15)
   * - calibration, edge 0 to the first valid code
     - 9 + 35 2^k
     - 17600 (k = 0), 3.588e6 (k = 8)
   * - ready rising to the first rising edge that finds it steady
     - 6 to 7
     - 2400 to 2800
   * - ready high before a conversion's start, for its code to be valid
     - 6
     - 2400
   * - ready high after a conversion's start, up to the falling edge before its code
     - 5.5
     - 2200

The calibration is taken from idle only. A ``cal_start`` while ``cal_busy`` is high,
or after the calibration has ended, is ignored, and the logic keeps converting. To
calibrate again, assert ``rst_n``, release it and raise ``cal_start``; the codes are
not valid until the new calibration ends. A ``cal_start`` held high through reset
starts the calibration as soon as the logic leaves reset and ``ready`` is steady.

When the bias generator is powered down, ``ready`` falls and the converter keeps
converting, but no code is flagged valid until ``ready`` is steady again. The offset and
ratio errors are kept through the power-down and any stop of the clock, and only
``rst_n`` or a new calibration changes them. After ``ready`` returns, the converter
converts with the old results and does not calibrate again. The conversion in which
``ready`` falls, and every conversion that starts less than six periods after it rises
again, gives no valid code.

Changes from the reference converter
------------------------------------

Lee's prototype (section V) is a 12-bit, 600 kS/s two-stage pipelined cyclic
converter in 1.6 um CMOS at +-2.5 V. We kept its stage (one op-amp closed in unity
gain while sampling, two latches, fully differential, 1.5 bits) and its calibration
method, and changed the following.

- Process and supply. SKY130's 1.8 V devices replace 1.6 um CMOS at +-2.5 V, because
  the transceiver chip is built there. The references become 1.3 and 0.5 V about a
  0.9 V common mode, so each output swings 0.5 to 1.3 V.
- Rate. A 2.5 MHz clock and five cycles per conversion give 500 kS/s instead of 600
  kS/s, which leaves each amplify phase about 190 ns for a residue that must settle
  in 140 ns at the slow, cold corner with a 1.8 V op-amp.
- Decisions. Ten bits take eleven decisions from the two stages. The eleventh (d11)
  is taken by stage B's comparators on B's own output while stage A samples the next
  input, when B would otherwise be idle, so a conversion still takes five cycles. A
  behavioural model of the plan gave a calibrated DNL of 0.46 to 0.67 LSB with ten
  decisions and 0.24 to 0.35 LSB with eleven. It costs a comparator input mux, one
  more strobe and a latch pair.
- Capacitors. C1 and C2 are 0.5 pF each (four 125 fF MIM units), so kT/C stays at
  91 uV against a 1.56 mV LSB and the noise row holds with room for the op-amp.
- Op-amp. A folded-cascode first stage with an NMOS LVT pair and a class-A, Miller
  compensated second stage fit 1.8 V where a telescopic first stage did not.
  Common-mode feedback is continuous-time, sensed by 150 kohm poly resistors
  bypassed by 100 fF, in the manner of Lee's resistive sense. The calibration
  measures the capacitor ratio error a but not the finite gain, so the gain error
  1/(A0 beta) must stay below 7e-4 with beta near 0.4. The op-amp therefore keeps at
  least 71 dB of gain over +-0.4 V per side at every corner.
- Comparator thresholds. Lee skews the widths of source followers to set the
  +-Vref/4 thresholds. We take them from a 135 kohm poly ladder between the
  references and drop the source followers, which would not fit the 1.8 V headroom;
  the ladder draws 6 uA and each tap carries 3.9 pF against the strobes' kick.
- Calibration logic. It is synthesisable SystemVerilog on chip, where the
  prototype's was a computer program. Each calibration conversion runs four extra
  residue phases instead of two extra pipeline bits, so a resolves to 2^-14 Vref.
- Stray capacitance. A drawn switch puts a few fF between each output and its
  summing node, which scales the residue by C1/(C1 + Cf) and is not calibrated.
  Each reset gate has an off dummy of the same geometry from its summing node to the
  opposite output, so the two strays cancel.
- Switches. Every switch on a node between 0.5 and 1.3 V is an LVT transmission
  gate, because standard-threshold gates are nearly off near vcm at 1.71 V and
  -40 C. A switch to vrefp is a lone PMOS and a switch to vrefn a lone NMOS, each
  with at least 1.2 V of gate drive at its reference.

Results
-------

From the fresh-clone CI run of commit 3cd71b1 (2026-12-21), in which all three
configurations ended SIGNOFF PASS. The fresh-clone CI run of commit b141e5a
(2026-12-22) ended SIGNOFF PASS too and gave every figure of the table below at the
rounding shown. Core means the extracted stage core with the extracted bias generator
and schematic neighbours; model means the real-number model with parameters from block
simulations of the same corner.

.. list-table::
   :header-rows: 1

   * - figure
     - source
     - tt
     - worst corner
     - limit
   * - calibrated INL, worst of five ratio-error runs
     - model
     - 0.20 LSB
     - 0.29 LSB at ff_hot
     - 1 LSB
   * - calibrated DNL, same runs
     - model
     - 0.27 LSB
     - 0.275 LSB at ss_hot
     - 0.5 LSB
   * - SNDR with noise, full-scale sine (stretch)
     - model
     - 60.1 dB
     - 59.5 dB at ff_hot
     - 58 dB
   * - model against transistor codes, twelve inputs
     - model and core
     - 0.50 LSB rms
     - 0.50 LSB rms at tt
     - 1 LSB rms
   * - twelve DC inputs from their best line (unquantized)
     - core
     - 0.34 (0.14) LSB
     - 0.47 LSB at ff_hot (0.09) and in two tt mismatch samples (0.09)
     - 2 LSB at tt, 4 LSB
   * - power from 1.8 V with the logic
     - core, routed logic
     - 1.48 mW
     - 2.28 mW at ff_hot
     - 3.5 mW at tt
   * - standby current, pd high and clock stopped
     - core, extracted bias
     - 1.89 uA
     - 7.33 uA at ff_hot
     - 10 uA
   * - first code after a wake-up, from the twelve inputs' line
     - core
     - 0.09 LSB
     - 0.11 LSB at ss_hot
     - 2 LSB
   * - residue settling to 0.05 %
     - core
     - 70.9 ns
     - 101.9 ns at ss_cold
     - 140 ns
   * - phase margin, amplify and sampling phase
     - core
     - 92.1 and 76.0 deg
     - 91.0 and 70.1 deg at ss_cold
     - 60 deg
   * - common-mode overshoot, amplify and sampling phase
     - core
     - 1.6 and 2.0 %
     - 1.9 and 2.3 % at ff_hot
     - 5 %
   * - input-referred noise (.noise estimate, sampled term at least kT/C)
     - core
     - 0.19 LSB
     - 0.23 LSB at ff_hot
     - 0.3 LSB
   * - bias start-up
     - extracted bias
     - 8.39 us
     - 8.95 us at ss_cold
     - 15 us
   * - ready after the currents settle, least of both ramps; after a wake-up
     - extracted bias
     - 2.40 us; 1.29 us
     - 1.55 us; 0.91 us at ff_hot
     - 0 us
   * - comparator trip point, mean and three sigma over 8 samples
     - schematic
     - 36.2 mV
     - 47.4 mV at ss_cold
     - 60 mV
   * - strobe and control edge margins
     - core
     - 1.50 and 7.60 ns
     - 1.23 and 6.38 ns at ff_hot
     - 1 ns
   * - routed logic: violations, setup and hold slack with 5 % derate
     - flow
     - 0, 1.55 ns, 0.14 ns
     - the flow's ss 1.60 V 100 C and ff 1.95 V -40 C
     - 0, 0 ns, 0 ns

No final decision disagreed with its residue at any corner or mismatch sample, and the
logic's self-checking bench and reset test found no failure and no unknown output.

.. image:: plots/conversion.png
   :width: 70%

.. image:: plots/linearity.png
   :width: 70%

.. image:: plots/spectrum.png
   :width: 70%

The plots are made by ``make plots`` from the folders of the CI run of commit 8d33bcf
and were not redrawn from the run above: the twelve inputs at each corner, the worst DNL
and INL over the corners (each from the run that gave it), and the model's spectrum
with noise at ff_hot, where its SNDR is lowest. Between the two runs the conversion rows
differ only in ff_hot's unquantized error (0.090 against 0.085 LSB), INL and DNL not at
all, and the SNDR by up to 0.2 dB (59.46 against 59.65 dB at ff_hot; not traced).

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

Each corner's conversion run raises ``pd`` a quarter period after the twelfth code,
stops the clock low for 13 periods, lowers ``pd`` 8 periods before the clock starts
again, and converts 0.30 V in the second conversion slot after the restart. The
standby current is the supply's average over the microsecond before ``pd`` falls (the
bench's reference sources are outside it). From the same CI run:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - limit
   * - standby current of the analog blocks
     - 1.89 uA
     - 1.34 uA
     - 2.07 uA
     - 7.33 uA
     - 10 uA
   * - current from the vrefp source meanwhile (the ladder)
     - 5.92 uA
     - 5.52 uA
     - 5.20 uA
     - 6.50 uA
     -
   * - ``ready`` rises after ``pd`` falls
     - 1.71 us
     - 2.41 us
     - 2.16 us
     - 1.23 us
     -
   * - first valid code after ``pd`` falls
     - 8.8 us
     - 8.8 us
     - 8.8 us
     - 8.8 us
     -
   * - that code (0.30 V), from the twelve inputs' line
     - 0.090 LSB
     - 0.049 LSB
     - 0.111 LSB
     - 0.007 LSB
     - 2 LSB
   * - calibrations after the wake-up
     - 0
     - 0
     - 0
     - 0
     - 0

The first valid code comes 8.8 us after ``pd`` falls at every corner because the bench
starts the clock 3.2 us after ``pd`` falls and the code of the second conversion slot
after that is the first one valid. With the clock running through the power-down, the
Timing section gives the time: ``ready``'s rise, six to seven periods until it is
steady, up to four more until the next conversion slot, and six periods to that
conversion's code, 6.0 to 9.2 us after ``pd`` falls at these corners (computed, not
simulated). The routed logic leaks
25.3 uA at the flow's ff 1.95 V 100 C corner with its clock stopped (flow bench), more
than the analog blocks at any corner; the logic stays powered through ``pd``.

Drawn stage core
----------------

The stage core madra_mdac (switches, C1 and C2 of both sides and the op-amp) is
drawn in Magic from the kit's device generators by ``make layout`` and measures
134.7 x 136.4 um (18366 um2). The sixteen 125 fF units sit in one common-centroid
array inside a ring of shorted dummies, with the switch blocks on either side and
the op-amp above. The input pair and the common-mode pair are each drawn
common-centroid in one row (n p p n), with shorted dummies at their ends. Each reset
gate shares its strip with a dummy gate mirrored about the summing-node column, so the
summing node couples to both feedback nets alike. The summing nodes reach the op-amp on
metal4 with vss beside and under them, but their routes differ. sump joins the array on
two metal4 straps and a trunk, sumn on one strap and a trunk, so the extraction puts
36.9 fF from sump to vss and 27.5 fF from sumn. Every bench on the extracted core
includes this difference.

.. image:: plots/madra_mdac_layout.png
   :width: 60%

Both of the kit's DRC decks pass and LVS matches (``signoff run
signoff/madra_mdac.toml --only drc,lvs,pex``). The extracted core has 1411 fF of
wiring capacitance. It puts 2.687 and 2.675 fF between sump and fbp and fbn, and
2.692 and 2.668 fF between sumn and fbn and fbp, which leaves 0.012 and 0.024 fF
of net stray from an output to its own summing node. The outputs themselves have no
capacitance to the summing nodes.

.. list-table:: Extracted core, ``signoff sim`` runs of the residue, settling and loop benches
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - limit
   * - residue gain error 1 - G
     - 2.28e-4
     - 0.95e-4
     - 1.40e-4
     - 5.33e-4
     - 7e-4
   * - capacitor ratio error a (calibrated)
     - -6.0e-4
     - -6.4e-4
     - -6.0e-4
     - -4.2e-4
     -
   * - residue settling to 0.05 %
     -
     - 102.1 ns
     -
     -
     - 140 ns
   * - phase margin, amplify and sampling phase
     -
     - 91.3 and 70.3 deg
     -
     - 92.8 and 76.7 deg
     - 60 deg
   * - common-mode overshoot, amplify and sampling phase
     -
     - 1.4 and 1.9 %
     -
     - 1.9 and 2.2 %
     - 5 %


Drawn bias generator
--------------------

The bias generator madra_bias is drawn in Magic from the kit's device generators by
``make layout`` and measures 97.6 x 57.2 um (5581 um2). The NMOS devices and the
degeneration resistor sit in one row with their gate channel below and their diffusion
channel above, the PMOS devices in a second row with the two channels mirrored, and
the four MIMs in a row above the PMOS gates. Nets that cross channels climb on metal3.

- The 1:4 pair is common-centroid: XMN2A and XMN2B, XMN1, XMN2C and XMN2D, in three
  diffusion islands with shorted dummies at the ends and on both sides of XMN1. The
  supply check's NMOS (XMHN, XMCN) stand beside it with the same orientation.
- The PMOS mirror devices (XMPA, XMP3, XMP4, XMPB) are two 6 um fingers each, placed
  XMPA XMP3, XMP4 XMPB, XMPB XMP4, XMP3 XMPA between shorted dummies, so every device
  is centred on the middle of the group. XMCP and XMHP follow beside them.
- Tap lines run along both rows, so no device lies further than the 15 um that the
  latch-up rules allow from a tap.

.. image:: plots/madra_bias_layout.png
   :width: 70%

Both of the kit's DRC decks pass, LVS matches, and the extracted generator holds
444 fF of wiring capacitance, of which 104 fF lies between vdd and vss (``signoff run
signoff/madra_bias.toml`` on a fresh clone of commit e2c04fe). The outputs ib_a and ib_b carry 14.6 and
10.6 fF, where the schematic had estimated 30 fF each.

.. list-table:: Start-up bench, ``signoff sim signoff/madra.toml startup --corner CORNER --samples 0`` on commit e2c04fe, with ``--schematic`` for the schematic rows
   :header-rows: 1

   * - figure
     - netlist
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - start-up time
     - schematic
     - 8.51 us
     - 9.00 us
     - 8.27 us
     - 15 us
   * -
     - extracted
     - 8.39 us
     - 8.95 us
     - 8.19 us
     -
   * - ready after the currents settle, least of both ramps
     - schematic
     - 2.15 us
     - 3.00 us
     - 1.42 us
     - 0 us
   * -
     - extracted
     - 2.40 us
     - 3.56 us
     - 1.55 us
     -
   * - ready after the currents settle on wake-up
     - schematic
     - 1.12 us
     - 1.43 us
     - 0.79 us
     - 0 us
   * -
     - extracted
     - 1.29 us
     - 1.74 us
     - 0.91 us
     -
   * - supply current in power-down
     - schematic
     - 0.24 nA
     - 0.17 nA
     - 13.2 nA
     -
   * -
     - extracted
     - 0.35 nA
     - 0.27 nA
     - 15.5 nA
     -

``ready`` rises 0.2 to 0.6 us later on the extracted generator, while the output
currents settle as before, so both ready margins grow. At tt the wiring of the delay
and slope nodes accounts for most of the shift ("Design notes", section "The
extracted bias generator"). The start-up row of signoff/madra_bias.toml gives 8.39, 8.95,
8.22 and 8.19 us at tt, ss_cold, ss_hot and ff_hot, and the settling bench on the
extracted generator gives 70.9 ns at tt, as before.

Crossings of the specification's ranges
---------------------------------------

The four sign-off corners join slow transistors with slow passives at 1.71 V and
fast with fast at 1.89 V. Every bench was also run once at six crossings of the
process, supply, temperature and passive ranges, by ``make crossings``
(``python3 -m madra.records crossings -j 6``, which writes its own configuration
with these corners and the project's rows into ``build/records``), on the netlists
of commit c351634. The residue bench takes the bias current that the start-up bench
settled to at the same crossing. Every row held; nothing failed.

The record now also covers the process skews sf (1.71 V, -40 C, passives high) and fs
(1.71 V, 85 C, passives low), which weigh most on the comparator and the common-mode
loop, and a conversion of over-range inputs (+-0.85 to +-0.95 V, each followed by an
in-range input) at every crossing. At the two skews the short benches ran one at a time
with ``signoff sim build/records/crossings.toml BENCH --corner sf_cold --samples 0`` (and
``fs_hot``) on commit 8ace18a, and the edges bench of commit f5e7055 ran on a scratch
configuration with the same two corners. Their conversions ran on commit 5b1685b with
``signoff sim build/records/crossings.toml conversion --corner sf_cold,fs_hot --samples 0
-j 2`` (the configuration that ``make crossings`` writes, made by madra.records'
own function without running the record's other benches), and the over-range
conversion at sf_cold with ``signoff sim build/records/crossings.toml conversion_overrange
--corner sf_cold --samples 0``. The over-range conversion has not run at the other
crossings.

.. list-table:: The stage core (extracted) and its neighbours
   :header-rows: 1

   * - crossing
     - settling
     - phase margin, amplify and sampling
     - CM overshoot, amplify and sampling
     - 1 - G
     - noise
     - start-up
   * - ss, 1.89 V, -40 C, passives high
     - 98.6 ns
     - 92.3, 79.2 deg
     - 1.41, 1.74 %
     - 1.94e-4
     - 0.160 LSB
     - 8.87 us
   * - ff, 1.71 V, 85 C, passives low
     - 51.3 ns
     - 92.1, 72.4 deg
     - 1.83, 2.29 %
     - 2.93e-4
     - 0.223 LSB
     - 8.30 us
   * - ff, 1.89 V, -40 C, passives low
     - 56.4 ns
     - 91.7, 78.1 deg
     - 1.96, 2.43 %
     - 5.12e-4
     - 0.177 LSB
     - 8.69 us
   * - ss, 1.71 V, -40 C, passives low
     - 56.7 ns
     - 90.2, 64.2 deg
     - 1.86, 2.64 %
     - 1.08e-4
     - 0.169 LSB
     - 8.78 us
   * - ss, 1.71 V, 85 C, passives low
     - 49.8 ns
     - 91.2, 66.4 deg
     - 1.77, 2.42 %
     - 1.89e-4
     - 0.217 LSB
     - 8.44 us
   * - ff, 1.89 V, 85 C, passives high
     - 89.8 ns
     - 94.3, 82.1 deg
     - 1.46, 1.72 %
     - 4.41e-4
     - 0.209 LSB
     - 8.28 us
   * - sf, 1.71 V, -40 C, passives high
     - 103.4 ns
     - 91.3, 74.5 deg
     - 1.45, 1.86 %
     - 0.75e-4
     - 0.156 LSB
     - 8.88 us
   * - fs, 1.71 V, 85 C, passives low
     - 50.3 ns
     - 92.0, 69.2 deg
     - 1.82, 2.39 %
     - 2.47e-4
     - 0.221 LSB
     - 8.36 us
   * - limit
     - 140 ns
     - 60 deg
     - 5 %
     - 7e-4
     - 0.3 LSB
     - 15 us

.. list-table:: The converter (comparators and clock generator schematic, core extracted)
   :header-rows: 1

   * - crossing
     - twelve inputs from their line (unquantized)
     - final decisions against r10
     - strobe and control margins
     - comparator trip points (no mismatch)
     - power
   * - ss, 1.89 V, -40 C, passives high
     - 0.42 (0.149) LSB
     - 0
     - 1.45, 6.88 ns
     - -3.6, +3.5 mV
     - 1.06 mW
   * - ff, 1.71 V, 85 C, passives low
     - 0.57 (0.125) LSB
     - 0
     - 1.47, 7.73 ns
     - -1.6, +2.5 mV
     - 1.92 mW
   * - ff, 1.89 V, -40 C, passives low
     - 0.40 (0.157) LSB
     - 0
     - 1.09, 5.37 ns
     - -7.6, +7.5 mV
     - 1.55 mW
   * - ss, 1.71 V, -40 C, passives low
     - 0.40 (0.127) LSB
     - 0
     - 1.89, 9.19 ns
     - +3.4, -3.5 mV
     - 1.33 mW
   * - ss, 1.71 V, 85 C, passives low
     - 0.59 (0.120) LSB
     - 0
     - 2.08, 10.61 ns
     - +1.4, -0.5 mV
     - 1.95 mW
   * - ff, 1.89 V, 85 C, passives high
     - 0.54 (0.147) LSB
     - 0
     - 1.23, 6.38 ns
     - -4.6, +4.4 mV
     - 1.47 mW
   * - sf, 1.71 V, -40 C, passives high
     - 0.42 (0.155) LSB
     - 0
     - 1.81, 8.92 ns
     - +5.3, -5.4 mV
     - 0.94 mW
   * - fs, 1.71 V, 85 C, passives low
     - 0.34 (0.127) LSB
     - 0
     - 1.62, 8.51 ns
     - -1.7, +1.6 mV
     - 2.07 mW
   * - limit
     - 4 LSB
     - 0
     - 1 ns each
     - 
     - 

The same two runs gave a standby current of 1.29 and 4.87 uA and a first code after the
wake-up 0.11 and 0.06 LSB from the twelve inputs' line, with no recalibration. At sf_cold
the over-range inputs of -0.95, -0.90 and -0.85 V gave code 0 and those of +0.85, +0.90
and +0.95 V code 1023, every one with all eleven decisions at the same end, and the six
in-range inputs between them converted 0.23 LSB from their best line (0.11 unquantized)
with no final decision against r10.

The tightest figures are the sampling-phase phase margin with slow transistors and
low passives (64.2 deg, against 70.3 deg at ss_cold) and the strobe margin fast and
cold (1.09 ns). Their causes were not looked into. At sf the residue settles in 103.4 ns,
the slowest of any corner or crossing so far (ss_cold gives 102.0 ns).

Mismatch record
---------------

``make mismatch-record`` runs, at ss_cold with signoff's fixed seeds, 20 samples of
the comparator bench (``make comparator-record``), 20 of the settling bench and 3
of the conversion bench, on the netlists of commit c351634:

- Comparators: comp_hi's trip point sits 6.1 mV above +Vref/4 on average with a
  sigma of 11.1 mV, comp_lo's 2.6 mV below -Vref/4 with 9.4 mV; the largest mean plus
  three sigma is 39.4 mV against 60 mV. Every decision took 0.99 to 1.18 ns, and no
  sample reversed.
- Settling: 90.5 to 118.6 ns (sigma 6.2 ns) against 140 ns.
- Conversion: each sample 0.474 LSB from its best line (0.101 to 0.117 LSB
  unquantized), no final decision against its residue, 0.91 to 1.01 mW. The record's
  command ended in an error because its configuration still carried the agreement
  row, which no bench can measure until the model exists; the records leave the rows
  of signoff/pending out since.

Slow supply ramp
----------------

``make slow-ramp-record`` (``python3 -m madra.records slow-ramp -j 2``) runs the
conversion bench at ss_cold with the clock running from its first edge, ``rst_n``
released at 1 us and ``cal_start`` high from 0.5 us, once on the start-up bench's 10 us
supply ramp and once on a 1 us ramp. Each run first simulates up to the calibration to
find the edge on which it starts, since the clock now runs before ``ready`` rises. On
commit 5b1685b (build/records/slow-ramp.md):

.. list-table::
   :header-rows: 1

   * - figure
     - 10 us ramp
     - 1 us ramp
   * - ``ready`` rises (from the ramp's start)
     - 13.77 us
     - 5.01 us
   * - calibration leaves idle on rising edge
     - 41
     - 19
   * - a_A, a_B
     - -5.49e-4, -5.49e-4
     - -5.49e-4, -5.49e-4
   * - converter offset
     - -0.2504 LSB
     - -0.2504 LSB
   * - twelve inputs from their line (unquantized)
     - 0.337 (0.151) LSB
     - 0.337 (0.151) LSB
   * - final decisions against r10
     - 0
     - 0

The twelve codes are the same on both ramps (12, 63, 114, 210, 313, 428, 537, 652, 761,
915, 966 and 1004 for -0.78 to +0.77 V). On a 1 ms ramp with ``rst_n`` released this
early, ``ready`` rises below 1.71 V and the calibration runs there and fails, so
``rst_n`` is held low until vdd is within its range. Before the logic waited for
``ready``, the same 10 us case calibrated a_A = -1.499 and converted -0.78 V to code 43
("Design review of the MADRA plan", section "Review of the second landing", case M1).
The bench's ``ready_clock_margin_us`` reads negative in these runs because their clock
runs from the start by design; it is a margin of the CI bench's schedule only.
