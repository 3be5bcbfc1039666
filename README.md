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
extraction and a residue-gain row). Every bench that simulates the core uses its
extracted netlist; the other blocks (comparators, ladder, bias generator, clock
generator and the stage glue) are schematics.

![The drawn stage core](doc/plots/madra_mdac_layout.png)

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
| madra_bias | design/madra_bias.spice | self-biased constant-gm generator with start-up |
| madra_clockgen | design/madra_clockgen.spice | non-overlapping early and late phases, strobes between them, B's extra strobe and mux select |
| madra_stage (level) | design/madra_stage.spice | MDAC, comparators, input and comparator muxes, decision and d11 latches, DAC decoder, drivers |
| madra_adc (level) | design/madra_adc.spice | two stages, ladder, bias, clock generator, logic input drivers |
| madra_logic | rtl/madra_logic.sv | sequencer, calibration, weights, accumulator, saturated code |
| real-number model | model/*.sv, madra/model.py | both stages and their comparators in real numbers, run behind madra_logic in Icarus |

## Results

All figures are schematic simulations, made before the stage core was drawn (the
datasheet lists the extracted core's figures). They come from one run of
`.ci/run` on a fresh clone of commit 63bf6eb with an empty HOME, on 2026-12-20
(`signoff run signoff/madra.toml`, ending SIGNOFF OPEN; its table is
`build/signoff/madra/spec/table.md`). Mismatch samples use signoff's fixed seeds. The
rows of the model, the logic bench and the flow have no figures: those parts are not
built.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| conversion_typical, conversion (error from best line, LSB) | 2 at tt, 4 | 0.401 | 0.401 | 0.401 | 0.401 | conversion: transistors, logic in d_cosim |
| conversion_mismatch (LSB, 3 samples at tt) | 2 | 0.337, 0.401, 0.698 | | | | conversion, tt mismatch |
| power (mW: supply + logic) | 3.5 at tt | 1.393 (1.345 + 0.048) | 0.876 | 1.249 | 2.185 | conversion; logic share from OpenSTA with the run's activity |
| conversion_d11 (final decisions against r10) | 0 | 0 | **1, unmet** | 0 | 0 | conversion; listed in signoff/pending |
| settling (ns to 0.05 %) | 140 | 67.5 | 97.4 | 85.5 | 47.8 | settling |
| phase_margin, amplify (deg) | 60 | 93.8 | 92.7 | 94.3 | 94.3 | loop, differential Tian probe |
| phase_margin_sampling (deg) | 60 | 78.5 | 72.8 | 75.4 | 78.9 | loop |
| cm_stability, amplify (%) | 5 | 0.41 | 0.38 | 0.38 | 0.44 | loop |
| cm_stability_sampling (%) | 5 | 0.55 | 0.55 | 0.51 | 0.56 | loop |
| noise (LSB rms, input-referred) | 0.3 | 0.199 | 0.161 | 0.207 | 0.237 | noise: .noise estimate with kT/C |
| startup (us, worse ramp) | 15 | 8.50 | 8.91 | 8.35 | 8.26 | startup |
| inl, dnl, agreement, sndr (stretch) | 1, 0.5, 1, 58 dB | | | | | not built (model) |
| logic bench and reset, flow rows | | | | | | not built |

Other figures of the same conversion runs: internal reference drop 0.54 to 0.67 mV,
measured ratio errors a_A and a_B from 6e-5 to 1.8e-4, converter offset 0 LSB, gain
error 0.09 %. The tt conversion took 1406 s of ngspice CPU. The planted fault (the
start-up device's output left unconnected) is caught by the startup row.

![Twelve DC inputs after calibration](doc/plots/conversion.png)

The plot is made by `make plots` (madra/plots.py) from the codes of the four corner
runs of the conversion bench in that CI run.

## Tools

The project needs ngspice 45, Icarus Verilog 13, Yosys with `read_slang`, OpenSTA,
Magic and KLayout, the SKY130 kit under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the
project's sign-off command. signoff's last line is its verdict: only **SIGNOFF PASS**
is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, each row with its reason.

## Use

```
make build    # logic, the core's layout and its extraction, the logic's routed netlist
make test     # unit tests, then signoff run on both configurations, whole
make sim      # the whole converter on transistors at tt (signoff sim, conversion bench)
make bench BENCH=linearity CORNER=ss_cold   # one bench at one corner
make model    # the real-number model behind the logic, compiled into build/model
make flow     # the logic through the stock OpenROAD flow into build/flow
make plots    # the datasheet's plots from the runs of the last make test
```

Records too long for CI have their own targets, with results under `build/`:
`make crossings` (every bench at six crossings of the specification's ranges),
`make mismatch-record` (20 comparator and 20 settling samples and 3 conversions at
ss_cold), `make comparator-record` and `make d11-kick-plot`. `make layout-plot`
draws the core's picture with KLayout's Python module.

CI runs `.ci/run`, which checks the tools, installs the Python packages, builds
everything (`make build`) and runs `make test`.
