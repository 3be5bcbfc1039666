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
and a start-up row). Every bench that simulates either block uses its extracted
netlist; the other blocks (comparators, ladder, clock generator and the stage glue)
are schematics. A real-number SystemVerilog model of the
two stages, with parameters simulated at the same corner, runs behind the same logic
for the INL, DNL and SNDR figures, and the logic goes through the kit's stock
OpenROAD flow.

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
    |      +----------------^-----------------+      |     |
    |                       | clk                    |     |
    |   madra_clockgen: early (top-plate) phases, strobes after them,
    |                   late phases after the decisions, B mux select
    |   madra_ladder: th_hi 1.0 V, th_lo 0.8 V     madra_bias: 2 x 10 uA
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
8d33bcf with an empty HOME, on 2026-12-21. `signoff run signoff/madra.toml` ended
**SIGNOFF PASS** (29 of 29 spec items, 3 of 3 planted faults) and `signoff run
signoff/madra_mdac.toml` ended **SIGNOFF PASS** (DRC, LVS, extraction, the residue
row and the layout fault). The run took 2342 s of wall time on this machine's 8 cores
and 254.6 min of CPU, more than the 200 minutes aimed at (listed in signoff/pending).
Only SIGNOFF PASS is signed off.

The commits after it change documents, plots, the plot script and its Makefile target,
signoff/pending (one row of the project's own, CI's CPU time) and .ci/run, which now
also prints signoff/pending. A second fresh-clone run of `.ci/run` on commit a7fecd3
(the last change to anything CI runs) exited 0 with both configurations at SIGNOFF
PASS and the same figures in every row, in 2804 s of wall time and 303.1 min of CPU.
Mismatch samples use signoff's fixed seeds.

The bias generator was drawn after these runs, so in the table below it is still a
schematic. Its start-up figures on the extracted netlist are in the datasheet
(section "Drawn bias generator"), and no CI run has been made with it yet.

The stage core is simulated from its extracted netlist in every bench that lists it
(settling, loop, noise, edges, conversion, linearity). The comparators, ladder, bias
generator, clock generator and stage glue are schematics. signoff's own table calls a
row "schematic" whenever any block of its bench is, so it says schematic for these rows
too.

| row | limit | tt | ss_cold | ss_hot | ff_hot | netlist, bench |
|---|---|---|---|---|---|---|
| inl (LSB, worst of five ratio-error runs) | 1 | 0.196 | 0.184 | 0.179 | 0.286 | model, parameters from the extracted core and schematic blocks; linearity |
| dnl (LSB, same runs) | 0.5 | 0.267 | 0.275 | 0.275 | 0.274 | model; linearity |
| sndr (dB, stretch, model with noise) | 58 | 60.12 | 60.62 | 60.02 | 59.65 | model; linearity |
| agreement (model against transistor codes, LSB rms) | 1 | 0.500 | 0.000 | 0.000 | 0.289 | model and transistors; conversion |
| conversion_typical, conversion (LSB from best line; unquantized in brackets) | 2 at tt, 4 | 0.337 (0.138) | 0.337 (0.151) | 0.422 (0.155) | 0.474 (0.085) | transistors, logic in d_cosim; conversion |
| conversion_mismatch (LSB, 3 samples at tt) | 2 | 0.474 (0.112), 0.474 (0.113), 0.474 (0.096) | | | | conversion |
| conversion_d11, conversion_d11_mismatch (final decisions against r10) | 0 | 0; 0, 0, 0 | 0 | 0 | 0 | conversion |
| power (mW: supply + logic) | 3.5 at tt | 1.479 (1.352 + 0.127) | 0.962 | 1.335 | 2.272 | conversion; logic from OpenSTA on the routed netlist with the run's activity |
| settling (ns to 0.05 %) | 140 | 70.9 | 102.0 | 89.5 | 50.4 | extracted core; settling |
| settling_mismatch (ns, 3 samples at tt) | 140 | 66.6, 67.3, 74.2 | | | | settling |
| phase_margin, amplify (deg) | 60 | 92.1 | 91.2 | 92.8 | 92.6 | extracted core; loop |
| phase_margin_sampling (deg) | 60 | 76.0 | 70.1 | 73.0 | 76.4 | extracted core; loop |
| cm_stability, amplify (%) | 5 | 1.59 | 1.39 | 1.34 | 1.87 | extracted core; loop |
| cm_stability_sampling (%) | 5 | 1.99 | 1.87 | 1.72 | 2.25 | extracted core; loop |
| noise (LSB rms, .noise estimate with kT/C) | 0.3 | 0.191 | 0.154 | 0.199 | 0.227 | extracted core; noise |
| startup (us, worse ramp) | 15 | 8.50 | 8.91 | 8.36 | 8.27 | schematic; startup |
| edge_strobes, edge_controls (ns) | 1 | 1.50, 7.60 | 1.89, 9.19 | 2.08, 10.61 | 1.23, 6.38 | edges |
| comparator_offset_hi, _lo (mV, mean and 3 sigma, 8 samples) | +-60 | 36.2, 25.5 | 47.4, 19.9 | | | schematic; comparator |
| comparator_decision (ns, worst sample) | 3 | 0.99 | 1.57 | | | comparator |
| comparator_reversals | 0 | 0 | 0 | | | comparator |
| residue_gain (1 - G, core alone) | 7e-4 | 2.28e-4 | 0.93e-4 | 1.41e-4 | 5.36e-4 | extracted core; residue (madra_mdac.toml) |
| logic_bench (failures), logic_reset (unknown outputs) | 0 | 0, 0 | | | | RTL around the model in Icarus; logic |
| flow_routing, flow_setup, flow_hold, flow_derate | 0, 0 ns, 0 ns, 5 % | 0, 1.59 ns, 0.12 ns, 5 % | | | | routed logic at the flow's ss 1.60 V 100 C and ff 1.95 V -40 C; flow |

The comparator rows show the worst of the mean plus or minus three sigma. The margins of
every row are the distance of these figures from the limit column; the benches also
print them (for example inl_margin_lsb, model_margin_lsb, offset_margin_mv). Other
figures of the same conversion runs: internal reference drop 0.56 to 0.68 mV,
calibrated ratio errors -7.3e-4 to +0.6e-4, converter offset -0.25 to -1.0 LSB. The
linearity bench runs the model with the core's simulated ratio error and with three
sigma of the kit's MIM mismatch (a = +-5.4e-3) in both stages in all four sign
combinations. The worst INL came from one of those combinations at every corner, and
the worst DNL at three corners (at one, the run without added ratio errors). The
routed logic has 6650 cells on 41462 um2 of cell area.

![Twelve DC inputs after calibration](doc/plots/conversion.png)

![Calibrated DNL and INL at the worst corner](doc/plots/linearity.png)

The plots are made by `make plots` (madra/plots.py) from that CI run's conversion and
linearity folders.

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
ss_cold), `make comparator-record` and `make d11-kick-plot`. `make layout-plot`
draws the pictures of both drawn blocks with KLayout's Python module.

CI runs `.ci/run`, which checks the tools, installs the Python packages, builds
everything (`make build`) and runs `make test`.
