# MADRA

MADRA is a 10-bit, 500 kS/s fully differential cyclic ADC for SKY130 at 1.8 V. It
monitors laser bias and optical power in a transceiver chip. Two identical 1.5-bit
stages pass the residue back and forth, so one conversion uses two op-amps and four
comparators. The stage capacitor ratio errors and the converter offset are measured by
on-chip logic and removed from the codes, after Lee's digitally self-calibrated
pipelined algorithmic ADC (sections III and IV).

The analog blocks are hand-written SPICE on the kit's devices, and the logic is
synthesisable SystemVerilog that runs in ngspice through d_cosim. The stage core
(madra_mdac: op-amp, capacitors and switches) is also drawn in Magic by
layout/madra_mdac.tcl and signed off on its own in signoff/madra_mdac.toml (DRC, LVS,
extraction and a residue-gain row). The bias generator (madra_bias) is drawn by
layout/madra_bias.tcl and signed off in signoff/madra_bias.toml (DRC, LVS, extraction
and a start-up row). The bias generator has a power-down input ``pd`` and a ``ready``
output that the logic waits for before it calibrates. ``ready`` can rise below 1.71 V on
a slow (1 ms) supply ramp, so ``rst_n`` must stay low until vdd is in range. The
calibration is kept through a power-down, so the converter converts again after a
wake-up without recalibrating.
Every bench that simulates either drawn block uses its extracted netlist; the other
blocks (comparators, ladder, clock generator and the stage glue) are schematics. A
real-number SystemVerilog model of the two stages, with parameters simulated at the
same corner, runs behind the same logic for the INL, DNL and SNDR figures, and the
logic goes through the kit's stock OpenROAD flow.

![The drawn stage core](doc/plots/madra_mdac_layout.png)

![The drawn bias generator](doc/plots/madra_bias_layout.png)

## Block diagram

```
            vinp/vinn (100 ohm per leg)
                 |
           +-----v------+  r1, r3 ... r9   +------------+
    +----->| stage A    |---------------->| stage B    |---+  r2, r4 ... r10
    |      | mux, MDAC, |                 | MDAC, 2    |   |
    |      | 2 comps    |<----------------| comps, mux |   |
    |      +-----^------+                 +-----^------+   |
    |            |  a_hi a_lo     b_hi b_lo x_hi x_lo |     |
    |            |      |              |            |     |
    |      +-----+------v--------------v-----+      |     |
    |      | madra_logic (d_cosim): sequence, |      |     |
    |      | calibration, weights, code[9:0]  |      |     |
    |      +----------------^-------------^---+      |     |
    |                       | clk         | ready    |     |
    |                       |    +--------+--+       |     |
    |                       |pd->| madra_bias|       |     |
    |                       |    | 2 x 10 uA |       |     |
    |                       |    +-----------+       |     |
    |   madra_clockgen: early (top-plate) phases, strobes after them,
    |                   late phases after the decisions, B mux select
    |   madra_ladder: th_hi 1.0 V, th_lo 0.8 V
    +-------------------------------------------------------+
```

Phase 1 (clock high) has stage A sampling and stage B amplifying; phase 2 the reverse.
A conversion takes five clock cycles: A samples vin, nine residue phases alternate
between the stages, and B's comparators then look at B's own output for the eleventh
decision, d11, during the next conversion's sampling phase. Each clock edge first opens
the top plates of the sampling stage, then strobes the comparators that read its
input, and only then opens the bottom plates and the feedback of the amplifying stage.

| block | file | contents |
|---|---|---|
| madra_opamp | design/madra_opamp.spice | two-stage Miller op-amp, cascoded first stage, poly-resistor CM sense, continuous-time CMFB |
| madra_mdac | design/madra_mdac.spice, layout/madra_mdac.tcl | op-amp, C1 and C2 as four 125 fF MIM units each per side, LVT transmission gates, stray-cancelling dummy gates, loop-break ports fbp/fbn; drawn, 134.7 x 136.4 um |
| madra_comparator | design/madra_comparator.spice | dynamic latch with signal and threshold pairs, cascoded and kick-neutralised inputs, NAND SR latch |
| madra_ladder | design/madra_ladder.spice | eight 17 kohm res_high_po, MIM-decoupled taps |
| madra_bias | design/madra_bias.spice, layout/madra_bias.tcl | self-biased constant-gm generator with start-up, power-down and a ready output; 1:4 pair and PMOS mirrors common-centroid; drawn, 97.6 x 57.2 um |
| madra_clockgen | design/madra_clockgen.spice | non-overlapping early and late phases, strobes between them, B's extra strobe and mux select |
| madra_stage (level) | design/madra_stage.spice | MDAC, comparators, input and comparator muxes, decision and d11 latches, DAC decoder, drivers |
| madra_adc (level) | design/madra_adc.spice | two stages, ladder, bias, clock generator, logic input drivers |
| madra_logic | rtl/madra_logic.sv | sequencer, calibration, weights, accumulator, saturated code |
| real-number model | model/*.sv, madra/model.py | both stages and their comparators in real numbers, run behind madra_logic in Icarus |

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit
b141e5a with an empty HOME, on 2026-12-22, alone on the machine. `signoff run
signoff/madra.toml` ended **SIGNOFF PASS** (lock, 37 of 37 spec items, 3 of 3 planted
faults), `signoff run signoff/madra_mdac.toml` ended **SIGNOFF PASS** (DRC, LVS,
extraction, the residue row and the layout fault) and `signoff run
signoff/madra_bias.toml` ended **SIGNOFF PASS** (DRC, LVS, extraction, the start-up
row and its faults); 377 unit tests passed. The run took 2061 s of wall time on this
machine's 8 cores and 219.9 min of CPU, over the 150 minutes aimed at (listed in
signoff/pending). Only SIGNOFF PASS is signed off. Mismatch samples use signoff's fixed
seeds. At the table's rounding, every row and every figure of the next paragraph is
the same as in the run of commit 3cd71b1, the last commit to change a circuit or a
bench. A second fresh-clone run, of commit e951053 (documents only since b141e5a),
ended SIGNOFF PASS in all three configurations with the same conversion figures, in
1717 s of wall time and 182.8 min of CPU.

The stage core and the bias generator are simulated from their extracted netlists in
every bench that lists them (the core in settling, loop, noise, edges, conversion and
linearity; the bias generator in those and in the start-up bench). The comparators,
ladder, clock generator and stage glue are schematics, and signoff's own table calls a
row "schematic" whenever any block of its bench is.

| row | limit | tt | ss_cold | ss_hot | ff_hot | netlist, bench |
|---|---|---|---|---|---|---|
| inl (LSB, worst of five ratio-error runs) | 1 | 0.196 | 0.184 | 0.179 | 0.286 | model, parameters from the extracted blocks and schematic ones; linearity |
| dnl (LSB, same runs) | 0.5 | 0.267 | 0.275 | 0.275 | 0.274 | model; linearity |
| sndr (dB, stretch, model with noise) | 58 | 60.10 | 60.54 | 59.97 | 59.46 | model; linearity |
| code_range (codes short of 0 and 1023, worst run) | 1 | 1 | 0 | 0 | 1 | model; linearity |
| agreement (model against transistor codes, LSB rms) | 1 | 0.500 | 0.000 | 0.000 | 0.289 | model and transistors; conversion |
| conversion_typical, conversion (LSB from best line; unquantized in brackets) | 2 at tt, 4 | 0.337 (0.138) | 0.337 (0.151) | 0.422 (0.155) | 0.474 (0.090) | transistors, logic in d_cosim; conversion |
| conversion_mismatch (LSB, 3 samples at tt) | 2 | 0.474 (0.087), 0.337 (0.119), 0.474 (0.091) | | | | conversion |
| conversion_d11, conversion_d11_mismatch (final decisions against r10) | 0 | 0; 0, 0, 0 | 0 | 0 | 0 | conversion |
| power (mW: supply + logic) | 3.5 at tt | 1.481 (1.355 + 0.126) | 0.965 | 1.337 | 2.280 | conversion; logic from OpenSTA on the routed netlist with the run's activity |
| standby (uA, pd high, clock stopped) | 10 | 1.89 | 1.34 | 2.07 | 7.33 | conversion; the routed logic's leakage is 25.3 uA at ff 1.95 V 100 C (flow) |
| wake_conversion (LSB, first code after pd falls) | 2 | 0.090 | 0.049 | 0.111 | 0.007 | conversion |
| wake_recalibration | 0 | 0 | 0 | 0 | 0 | conversion |
| settling (ns to 0.05 %) | 140 | 70.9 | 101.9 | 89.5 | 50.4 | extracted core and bias; settling |
| settling_mismatch (ns, 3 samples at tt) | 140 | 68.8, 70.2, 69.3 | | | | settling |
| phase_margin, amplify (deg) | 60 | 92.1 | 91.0 | 92.7 | 92.6 | extracted core and bias; loop |
| phase_margin_sampling (deg) | 60 | 76.0 | 70.1 | 73.0 | 76.4 | extracted core and bias; loop |
| cm_stability, amplify (%) | 5 | 1.59 | 1.39 | 1.34 | 1.87 | extracted core and bias; loop |
| cm_stability_sampling (%) | 5 | 1.99 | 1.87 | 1.72 | 2.25 | extracted core and bias; loop |
| noise (LSB rms, .noise estimate, sampled term at least kT/C) | 0.3 | 0.191 | 0.154 | 0.199 | 0.227 | extracted core; noise |
| startup (us, worse ramp) | 15 | 8.39 | 8.95 | 8.22 | 8.19 | extracted bias; startup |
| ready_after_settled (us, least of both ramps) | 0 | 2.40 | 3.56 | 3.24 | 1.55 | extracted bias; startup |
| ready_after_wake (us) | 0 | 1.29 | 1.74 | 1.61 | 0.91 | extracted bias; startup |
| ready_no_chatter, ready_in_power_down (falls; ns high) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | extracted bias; startup |
| edge_strobes, edge_controls (ns) | 1 | 1.50, 7.60 | 1.89, 9.19 | 2.08, 10.61 | 1.23, 6.38 | edges |
| comparator_offset_hi, _lo (mV, mean and 3 sigma, 8 samples) | +-60 | 36.2, 25.5 | 47.4, 19.9 | | | schematic; comparator |
| comparator_decision (ns, worst sample) | 3 | 0.99 | 1.57 | | | comparator |
| comparator_reversals | 0 | 0 | 0 | | | comparator |
| residue_gain (1 - G, core alone) | 7e-4 | 2.28e-4 | 0.93e-4 | 1.41e-4 | 5.36e-4 | extracted core; residue (madra_mdac.toml) |
| bias start-up (us, generator alone) | 15 | 8.39 | 8.95 | 8.22 | 8.19 | extracted bias; startup (madra_bias.toml) |
| logic_bench (failures), logic_reset (unknown outputs) | 0 | 0, 0 | | | | RTL around the model in Icarus; logic |
| flow_routing, flow_setup, flow_hold, flow_derate | 0, 0 ns, 0 ns, 5 % | 0, 1.55 ns, 0.14 ns, 5 % | | | | routed logic at the flow's ss 1.60 V 100 C and ff 1.95 V -40 C; flow |

The comparator rows show the worst of the mean plus or minus three sigma. The margins of
every row are the distance of these figures from the limit column; the benches also
print them (for example inl_margin_lsb, model_margin_lsb, standby_margin_ua,
input_margin_lsb). Other figures of the same conversion runs: `ready` rose 1.94 to
4.17 us after the supply ramp began, 0.63 to 2.86 us before the clock's first edge;
after the power-down, `ready` rose 1.23 to 2.41 us after `pd` fell and the first valid
code came 8.8 us after `pd` fell at every corner, set by the bench's clock, which
starts again 3.2 us after `pd` falls; internal reference drop 0.56 to 0.68 mV;
calibrated ratio errors -9.2e-4 to -5.5e-4; converter offset -0.25 to -1.0 LSB. The
noise bench's sampled term is 1.9 to 2.4 times kT/C, so the kT/C floor does not bind.
The routed logic has 41490 um2 of cell area.

The bench of each conversion run waits for the bias generator: the supply ramps in
0.1 us, the clock starts on its twelfth rising edge (4.8 us), and the calibration leaves
idle on edge 18. After the twelfth code `pd` rises, the clock stops low for 13
periods, `pd` falls 8 periods before it starts again, and the first code after the
restart converts 0.30 V on the terms of the one calibration. The mismatch samples end
after the twelfth code.

![Twelve DC inputs after calibration](doc/plots/conversion.png)

![Calibrated DNL and INL at the worst corner](doc/plots/linearity.png)

The plots are made by `make plots` (madra/plots.py) from the conversion and linearity
folders of the CI run of commit 8d33bcf and were not redrawn from the run above. Their
rows differ between the two runs: the conversion rows only in ff_hot's unquantized
error (0.090 against 0.085 LSB), INL and DNL not at all, SNDR by up to 0.2 dB (not
traced; the model's parameters now come from block runs on the extracted bias
generator, and its noise from the noise bench with the kT/C floor).


## Tools

The project needs ngspice 45, Icarus Verilog 13, Yosys with `read_slang`, OpenSTA,
OpenROAD with its flow scripts under `$FLOW_HOME`, Magic and KLayout, the SKY130 kit under
`$PDK_ROOT`, Python 3 with pytest and numpy (matplotlib for the plots), and `signoff`, the
project's sign-off command. signoff's last line is its verdict: only **SIGNOFF PASS**
is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, each row with its reason.

## Use

```
make build    # logic, the layouts of the core and the bias generator and their extractions, the logic's routed netlist
make test     # unit tests, then signoff run on every configuration, whole
make sim      # the whole converter on transistors at tt (signoff sim, conversion bench)
make bench BENCH=linearity CORNER=ss_cold   # one bench at one corner
make model    # the real-number model behind the logic, compiled into build/model
make flow     # the logic through the stock OpenROAD flow into build/flow
make plots    # the datasheet's plots from the runs of the last make test
```

Records too long for CI have their own targets, with results under `build/`:
`make crossings` (every bench at six crossings of the specification's ranges and at the
process skews sf and fs, with a conversion of over-range inputs),
`make mismatch-record` (20 comparator and 20 settling samples and 3 conversions at
ss_cold), `make slow-ramp-record` (calibration and codes at ss_cold on a 10 us and a
1 us supply ramp, with the clock running and `cal_start` high from the start),
`make comparator-record` and `make d11-kick-plot`. `make layout-plot`
draws the pictures of both drawn blocks with KLayout's Python module.

CI runs `.ci/run`, which checks the tools, installs the Python packages, builds
everything (`make build`) and runs `make test` (the unit tests, then `signoff run` on
signoff/madra.toml, signoff/madra_mdac.toml and signoff/madra_bias.toml, each whole).
It then prints signoff/pending, its wall time and the CPU time of every process it
started.
