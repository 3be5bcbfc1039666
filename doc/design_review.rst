Design review
=============

The plan was reviewed before design work started, by reading and hand calculation
against the specification and the locked limits; nothing was simulated in the review.
A second reading of the plan added the cases S1 to S5. A review of the first landed
converter (its netlists, benches, logic and measurement code, a CI rerun and further
conversion runs) added the cases L1 to L9, and we added one row of our own (P1) for a
figure of the plan's review that our benches contradict. A review of the second landing
(a CI rerun, the netlists, layout and benches, and conversion runs at other inputs,
skews and ramps) added the cases M1 to M7. The table keeps each finding,
its severity, what was done about it and the test or run that covers it now. Where
the cover is still missing, the finding stands in ``signoff/pending``.

Severity: *high* breaks a binding row, *medium* removes margin from one or hides a
fault from the benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Stage B's comparator mux followed ``final`` and switched on the same clock
       edge as the d10 and d2 strobes; at vin = +0.7 V d2 was taken on B's own
       output and the code read 896 instead of 960.
     - high
     - madra_clockgen makes the select from ``final`` latched on the rising edge
       and from phase 1; it rises after the d10 strobe has resolved and falls after
       the extra decision. Each stage has its own force pair.
     - conversion bench, inputs beyond +-0.6 V at both ends, every corner.
   * - R2
     - A probe that breaks one side only reads (A beta/2)/(1 + A beta/2): a 60 deg
       loop never crosses 0 dB and a 30 deg loop reads 65 deg.
     - high
     - Both loops are broken at outp/fbp and outn/fbn and driven in antiphase
       (differential Tian probe).
     - ``tests/test_loopgain.py`` (two-pole loops of 45 and 60 deg, and the
       one-sided formula refused); phase_margin row.
   * - R3
     - Standard-threshold switches are nearly off near VCM at ss_cold (1.71 V,
       -40 C); a feedback gate near 20 kohm costs about 25 deg and leaves 3 % of
       sampling error.
     - high
     - LVT transmission gates on every node between 0.5 and 1.3 V, sized at
       ss_cold for 0.9 to 1.05 V.
     - settling and loop benches at a residue near +Vref/4 with d = 0, every corner.
   * - R4
     - The op-amp ran open loop while sampling; with A0 above 3162 an offset above
       0.4 mV rails it and the next amplify phase starts up to 1 V from target.
     - high
     - The op-amp is closed in unity gain during its own sampling phase, which
       also auto-zeroes its offset.
     - settling bench starts after a full sampling phase; conversion_mismatch row.
   * - R5
     - At cap high the load is near 1.63 pF per side; a loop placed for 60 deg at
       1.5 pF gives 58 deg and settles in 149 to 162 ns.
     - high
     - Budget 1.65 pF at the slow corners, second pole at least 2 beta GBW, GBW at
       least 36 MHz, A0 at least 71 dB.
     - settling and phase_margin rows at ss_cold and ss_hot.
   * - R6
     - At +FS 512 + Y rounds to 1024 and wraps to 0; a positive offset clips the
       top of the range.
     - high
     - code = floor(512 + Y/LSB), saturated to 0 and 1023; offset auto-zeroed by R4.
     - Icarus test of the code mapping at +-FS, over-range and a negative offset;
       the logic bench's over-range cases saturate at codes 0 and 1023.
   * - R7
     - An 8 kohm ladder draws 100 uA through the 50 ohm references and makes the
       internal Vref 1.25 % low.
     - medium
     - Ladder of 135 kohm (res_high_po, 8 x 17 kohm).
     - reference drop printed by the conversion bench; agreement row (the model
       takes Vref as the converter sees it behind the ladder).
   * - R8
     - The logic draws no current in ngspice, so the power row leaves it out.
     - medium
     - The logic's share comes from OpenSTA on the routed netlist of the stock
       flow, with its parasitics and the same run's activity, and both parts are
       printed.
     - power row; ``tests/test_measurement.py`` (power sum).
   * - R9
     - B's latch held d10 and d11 only until the next strobe, which fired on the
       edge the logic sampled on.
     - medium
     - d11 has its own latch pair loaded by the extra strobe; every decision is
       captured on the edge after its strobe (d1 and d11 on the edge that ends h2).
     - Icarus test with two decisions on one edge; d11 check of the conversion bench.
   * - S1
     - In the sampling phase the op-amp is in unity gain with nearly the same
       load, so a second pole at 0.8 GBW leaves about 47 deg, and no bench
       measured that phase.
     - high
     - The loop bench also probes the sampling phase (differential and common
       mode) against the same limits.
     - project rows phase_margin_sampling and cm_stability_sampling.
   * - S2
     - The INL and DNL rows run on matched capacitors, so a lost or sign-flipped
       ratio-error correction would still pass.
     - high
     - The linearity bench runs the model with the simulated ratio error of the
       drawn core and again with three sigma of the kit's MIM mismatch (5.4e-3)
       added to both stages in all four sign combinations, and reports the worst
       INL and DNL. The logic bench calibrates known ratio errors of both signs in
       each stage, and a planted fault that flips the sign of stage B's correction
       fails it.
     - inl and dnl rows; logic_bench row and the fault logic_ratio_sign.
   * - S3
     - Stray capacitance from an output to its summing node scales the residue by
       C1/(C1 + Cf) in the amplify phase; calibration measures a only.
     - medium
     - The core is drawn with stray-cancelling dummy gates (L3), and its residue
       gain is measured from settled outputs at two inputs with the same d, with a
       third case at another d for a. The model takes G, a and the output offset
       from the same deck, run on the extracted core in its own bench at each corner.
     - residue_gain row of the core's configuration; inl, dnl and agreement rows.
   * - S4
     - d11 was captured on its own strobe edge, so a stale or dead d11 moved codes
       by at most 0.5 LSB and no row noticed.
     - medium
     - d11 latch outputs are ports of the converter, d1 and d11 are captured on
       the edge that ends h2, and the conversion bench compares each captured d11
       with the simulated r10.
     - project rows conversion_d11 and conversion_d11_mismatch; the miss at ss_cold
       was mended under L1.
   * - S5
     - The noise figure left out op-amp noise sampled in unity gain, the largest
       term of the budget.
     - high
     - The noise bench adds a .noise run of the sampling phase with the op-amp in
       unity gain, integrated across the sampling capacitors; the switch kT/C is
       part of that run and is not added again.
     - noise row.
   * - L1
     - d11 lost to comparator kickback through the comparator mux: at ss_cold the
       mux output dipped from 0.305 to 0.225 V differential at the strobe and
       r10 = +0.305 V was decided as 0; the same miss at tt, at a crossing and in a
       tt mismatch sample.
     - high
     - Fixed at the cause: a mux of 6/0.15 NMOS and 12/0.35 PMOS LVT per leg
       (1.2 kohm at most at ss_cold against 8.3 kohm), cascodes between the
       comparator's input pair and its precharged nodes, neutralising devices on
       the signal inputs, 3.9 pF on each ladder tap. The d11 tolerance is cut from
       60 to 40 mV, the three-sigma bound of the comparator bench's 20-sample
       ss_cold record.
     - conversion_d11 at every corner and conversion_d11_mismatch (three tt
       samples); comparator rows; ``doc/plots/d11_kick_ss_cold.png``.
   * - L2
     - Strobes resolved 0.2 to 0.3 ns before the phase edge they depend on, and
       logic controls reached the switches about when the top plate of their phase
       opened.
     - high
     - The strobe fires a short delay after the top plates open and the late phase
       (bottom plates, feedback) falls a further lag delay later. Each logic control
       changes on the clock edge half a period from the top-plate edge of the phase
       it last served, every switch it drives is gated by its phase, and the input
       mux conducts only while its stage samples. A first fix that delayed both
       phases behind the strobes let the kick reach the sampled input and cost
       0.5 % of gain; it is in the design notes.
     - Project rows edge_strobes and edge_controls (edges bench, every corner,
       at least 1 ns).
   * - L3
     - Stray capacitance from an output to its summing node scales the residue by
       C1/(C1 + Cf) and is not calibrated; about 0.3 to 0.5 fF from the reset
       gate alone.
     - medium
     - Off-state dummy gates of the reset gate's geometry from sump to fbn and
       from sumn to fbp, drawn as mirror images of the reset gates; summing nodes
       on metal4 with vss beside and under them. The extracted core leaves 0.012
       and 0.024 fF of net stray.
     - residue_gain, the row of the core's own configuration (1 - G at most 7e-4,
       extracted, every corner).
   * - L4
     - Comparator offset sampled only on three tt dies, where kick and input
       common mode weigh least; a d11 tolerance of 6.5 sigma.
     - medium
     - A comparator bench with the stage's mux and ladder taps, one strobe per
       input step, eight samples at tt and at ss_cold in CI and a 20-sample record
       at ss_cold.
     - Project rows comparator_offset_hi, comparator_offset_lo (mean and three
       sigma within 60 mV), comparator_decision, comparator_reversals.
   * - L5
     - m= copies draw one mismatch sized for a single device, so XM13P (m=20)
       drew 4.5 times the spread of twenty devices; no settling row on mismatch.
     - medium
     - Every set whose matching sets a figure is drawn as separate instances (the
       common-mode pair is now split in two per side); every remaining m= set also
       carries mult= of its count, which sizes the kit's draw for the whole set.
       The extracted core's merged fingers carry the same pair of parameters.
     - settling_mismatch (three tt samples) and the other mismatch rows.
   * - L6
     - The conversion figure sits at its own floor: an ideal quantizer with the
       measured gain error scores 0.401 LSB on the twelve inputs.
     - medium
     - The logic's log carries the sum before the floor; the conversion bench
       prints unquantized_error_lsb beside error_lsb.
     - conversion bench; ``tests/test_conversion.py``.
   * - L7
     - Reset release and cal_start were not synchronised; a release inside the
       recovery window of an edge could leave the sequence in a mixed state.
     - medium
     - Asynchronous assert and synchronous release through two flops in each edge
       domain; cal_start and avg_log2 through two rising-edge flops.
     - ``tests/rtl/tb_start.sv`` (52 cases, release and start at 16 phases and
       within 50 ps of both edges) and a netlist test of the synchronisers. The
       flow's slack figures include the recovery and removal checks of the routed
       logic (worst removal slack 0.12 ns, recovery 99.9 ns).
   * - L8
     - Measurement code that no test guarded: r10 one conversion early, the 4/3
       noise factor as 3/4 and a halved offset scaling all passed; a zero supply
       current printed 0 mW.
     - medium
     - Known-answer tests of the noise arithmetic, of the conversion schedule and
       r10 instants against an Icarus run, of the co-simulation log's scalings; the
       supply reading must be a load current; the logic's power is averaged over
       the supply's window.
     - ``tests/test_noise.py``, ``tests/test_conversion.py``,
       ``tests/test_measurement.py``, ``tests/test_logic_power.py``.
   * - L9
     - Records: the logic rows' pending reason, one d11 miss reported where there
       were two, two false comments, the leakage figure kept as a pending row.
     - low
     - signoff/pending names the logic bench around the model as what is missing;
       the comments of ``benches/startup.sp`` (its diode load, now the op-amp's own
       two 2/1 um devices) and ``design/madra_mdac.spice`` (the 4/0.35 reference
       gates, 1.7 kohm at ss_cold, not under 1.6 kohm) are corrected; the leakage
       figure is row P1.
     - This table and signoff/pending.
   * - P1
     - The plan's review puts summing-node leakage at ff_hot under 10 nV; the loop
       bench saw about 4 pA for each 10 um LVT switch at ff, 85 C, about 1 uV over
       an amplify phase.
     - low
     - None needed: 1 uV is 0.06 % of an LSB. The review's figure is wrong, and
       the plan's review is not ours to edit.
     - loop bench (summing-node bias path sized for this leakage).
   * - L10
     - The datasheet cannot be integrated from: the logic's ports and their mapping
       to the converter's pins, the calibration length for k above 0, the latency,
       the recalibration rule and the pins' electrical conditions are only in the
       RTL and the benches, and the changes from Lee's converter leave out the
       capacitors, the op-amp's gain floor, the common-mode sense, the dropped
       source followers and the rate.
     - medium
     - The datasheet has tables of the pins, the logic's ports and their mapping,
       the electrical conditions and the timing, and lists every change from Lee's
       converter with its reason.
     - doc/datasheet.rst; the timing figures are those that tests/rtl/tb_start.sv
       and the logic bench check.
   * - M1
     - Calibration could run before the bias generator had started: on a 10 us
       supply ramp with rst_n released at 1 us and cal_start high, ss_cold
       calibrated a_A = -1.499 and converted -0.78 V to code 43.
     - high
     - madra_bias gives ``ready`` (start-up sense through hysteresis, a supply
       check) and takes ``pd``; the logic takes ``ready`` through its synchronisers,
       holds a ``cal_start`` until ``ready`` has been steady for four edges, restarts
       a calibration that ``ready`` falls in, and flags no code converted while it was
       low. The calibration terms survive ``pd``. Since the clock may now run before
       the calibration, idle holds both stages in an offset conversion's first step
       (design notes, "Idle stages at a rail before the calibration"). A
       calibration on a 1 ms supply ramp still fails unless rst_n is held low until
       vdd is within 1.71 to 1.89 V, as the datasheet's electrical conditions
       require.
     - startup bench rows ready_after_settled, ready_no_chatter,
       ready_in_power_down and ready_after_wake at every corner on both ramps; the
       conversion bench rows standby, wake_conversion and wake_recalibration; the
       logic bench cases ready_late, pd_in_conversion and pd_in_calibration;
       tb_start's ready group; ``make slow-ramp-record`` (commit 5b1685b: the
       10 us ramp calibrates a_A = a_B = -5.49e-4 and an offset of -0.2504 LSB and
       gives the same twelve codes as the 1 us ramp).
   * - M2
     - ``make sim`` on a fresh clone stopped at once for want of the extracted core
       and would have run three mismatch samples too.
     - medium
     - ``make sim`` depends on ``make build`` and runs one tt conversion with
       ``--samples 0``, then prints its codes.
     - ``make sim`` on a fresh clone of commit 5b1685b with an empty HOME: it built
       the logic, the flow, both layouts and their extractions, ran the tt
       conversion and printed its twelve codes (6548 s of wall time, most of it the
       flow and the conversion).
   * - M3
     - The seven whole-converter transients were two thirds of CI's CPU and close to
       their 45-minute time-out.
     - medium
     - Measured (design notes, "Where the conversion bench's time goes"): the time
       is in model loading at the switching edges, the co-simulation costs under 1 %,
       and every tolerance that halves the time points changes decisions at ss_cold
       or ff_hot. Tolerances stay at ngspice's defaults; the mismatch samples end
       after the twelfth code; the time-out leaves twice the run time. Not fixed:
       the bench now also waits for ``ready`` and converts after a power-down, and
       runs longer than before.
     - The CI CPU time that ``.ci/run`` prints (182.8 and 219.9 min for the
       fresh-clone runs of commits e951053 and b141e5a, alone on the machine, and
       550.4 min for that of commit
       3cd71b1, its first 35 minutes beside other runs); the tt decks of
       commits e292966 and 5b1685b run side by side with ngspice alone took 3490 and
       4310 s of CPU.
       ``ci_cpu_time`` stays in ``signoff/pending``.
   * - M4
     - The sampled-noise term could fall below kT/C (0.83 of it for a 24/0.35 LVT
       gate into 1 pF).
     - low
     - The noise bench takes the larger of the simulated sampled term and kT/C and
       prints their ratio.
     - noise row; ``tests/test_noise.py``. In the CI run of commit 3cd71b1 the
       sampled term was 1.9 to 2.4 times kT/C at the four corners, so the floor did
       not bind there.
   * - M5
     - The records left out the process skews and over-range inputs on transistors,
       and the edges bench found no operating point at sf.
     - medium
     - ``make crossings`` runs sf and fs and a conversion of over-range inputs. The
       edges bench holds stage A's floating nodes at vcm and every latch low for its
       operating point only (design notes, "Edge bench without an operating point at
       sf").
     - ``make crossings``; the datasheet's section "Crossings of the specification's
       ranges" (conversions at sf and fs and the over-range conversion at sf on
       commit 5b1685b: the in-range codes within 0.42 LSB of their line, the
       over-range inputs at 0 and 1023, and no final decision against r10; the edges bench at sf gives 1.81 and 8.92 ns).
   * - M6
     - A comment on ``insel``'s timing, the datasheet's source of the model's Vref
       and its claim of symmetric summing-node routing were wrong, and the
       linearity bench left out end codes without a bound.
     - low
     - Each corrected; the linearity bench prints the codes short of 0 and 1023
       and the row code_range bounds them at one.
     - code_range row; this table.
   * - M7
     - The model's offset differs from the transistors' by a quarter to a half LSB
       at tt.
     - low
     - Open: goes with the next change to the model.
     - ``signoff/pending``.
