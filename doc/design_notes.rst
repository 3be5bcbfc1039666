Design notes
============

Failures met while building the converter, each with its cause and the fix that
stands now. Figures name the run that showed them.

Conversion bench too slow for CI
--------------------------------

The first whole-converter deck simulated 6.6 us in 17 minutes of CPU at tt, so the
41 us record would have taken close to two hours. Of its 1296 MOSFETs, 476 sat in
the clock generator and about 240 in each stage's glue, mostly inside kit standard
cells drawn with several fingers (a ``dlygate4sd3_1`` is eight devices, an
``inv_4`` eight). We redrew the clock generator and the stage glue as our own
single-finger static gates and transmission-gate latches (clock generator 141
devices, stage glue 138), with long-channel inverters for the early-phase and gap delays,
and turned on KLU in the conversion deck. A 2 us slice then took 66 s instead of
175 s (scratch runs at tt, same deck, one thread).

Noise probe on a node that did not exist
----------------------------------------

The first noise deck named its stage ``Xx`` and probed ``v(x.sump)``; ngspice
flattens that instance's nodes as ``xx.sump``, so the probe created new floating
nodes and the operating point failed as a singular matrix. The probe now uses the
instance's flattened names (``xa.sump``).

Kit cells missing from the conversion netlist
---------------------------------------------

A command bench receives only the cells it lists, and the two levels that the bench
includes itself use kit cells of their own. ngspice stopped on an unknown
``sky130_fd_sc_hd__buf_1``. The bench now lists the kit cells that the levels and
the deck use.

Clock edges counted twice by the logic
--------------------------------------

In the first conversion runs the calibration steps ran short (the offset
conversion of stage A lasted four cycles instead of seven) and the logged
decisions were unknown. The adc_bridge between the bench clock and the logic had
an unknown band from 0.4 to 0.6 VDD; a 0.5 ns clock edge passed through X, and the
logic took 0 to X and X to 1 as two rising edges. The same band made the latch
outputs read as X. The bridges now have one threshold at VDD/2, and the sequence
matches an Icarus run of the same stimulus (scratch runs at tt).

Telescopic first stage did not fit
----------------------------------

The op-amp began with a telescopic cascode first stage. With the kit's standard
PMOS needing 1.0 to 1.2 V of gate drive, the stacks did not fit between the 0.9 V
input common mode and 1.71 V at ss_cold while keeping the 0.5 to 1.3 V output
swing. The first stage is now a folded cascode with an NMOS LVT input pair.

Common-mode overshoot with a small sense bypass
-----------------------------------------------

With 40 fF across each 150 kohm common-mode sense resistor the output common mode
overshot 5 % after a 10 mV step of vcm. The bypass is now 100 fF of MIM, and the
overshoot is 0.4 to 0.6 % in both phases (loop bench, all four corners, in the CI
run named in the README).

Reset-switch charge as an input-dependent error
-----------------------------------------------

A 20 um reset gate with 6 um sampling gates left 1.4 mV of residue error that
depended on the input level (scratch settling deck of the core at tt), because part of the reset gate's channel charge
leaves through the bottom plates while the sampling gates' resistance varies with
the input. The reset gate is now 8/0.35 um and the sampling gates 24/0.35 um; the
error is 0.27 mV at ff, 85 C (same scratch deck). The unity-gain pole of the reset gate with C1 + C2
still leaves 73 to 79 deg of phase margin in the sampling phase (loop bench, CI run).

Comparator too slow at ss_cold with standard PMOS
-------------------------------------------------

With standard-threshold PMOS in the latch the comparator took 2.8 ns to decide at
1 mV and ss_cold, against a 3 ns budget (scratch decision-time deck). The latch
PMOS are LVT now (1.11 ns at ss_cold, same deck); they leak 0.69 uA at ff_hot while the strobe is high.

Bias current spread
-------------------

The constant-gm generator holds gm, not current: its outputs are 10.1 uA at tt,
6.75 uA at ss_cold, 9.6 uA at ss_hot and 15 uA at ff_hot (scratch transient of the
generator into diode loads at each corner). The settling, loop and
noise benches first ran the op-amp from an ideal 10 uA source; they now take their
bias from madra_bias, as the converter does.

Final decision taken on a moving output
---------------------------------------

The d11 check of the conversion bench finds one final decision at ss_cold that
disagrees with its residue: r10 = +0.305 V, taken as 0 (input +0.71 V), in a
``signoff sim`` run of the conversion bench and again in the CI run. The third
tt mismatch sample shows the same kind of miss on the negative side (r10 =
-0.261 V taken as 0), and tt, ss_hot and ff_hot show none. The codes are not
affected beyond the 0.25 LSB weight of d11. The likely cause is timing: the extra
strobe fires 0.7 to 1.0 ns after the falling clock edge and phase 1 falls 1.1 to
1.4 ns after it, so stage B's feedback switch opens while its comparators are
still resolving, and an op-amp left open loop moves its output within a
nanosecond. This was not confirmed on a waveform.

Attempt 1 delayed the phases by about 2 ns behind the clock edges (the strobes
stayed on the edges) and, because the logic's controls would then have changed
before the phases, delayed every logic control by 5 to 8 ns in madra_adc. In the
conversion bench at all four corners and three tt mismatch samples this moved the
codes near the ends of the range by 2 to 3 LSB against the first runs, an offset
of the normal conversions that the offset calibration did not see (it read 0).
The cause was not found within the session, so the attempt was reverted and the
row conversion_d11 stayed pending. The netlists of the attempt were kept outside
the project.

The timing guess was wrong. The saved waveform of case L1 in "Design review of the
MADRA plan" (section "Review of the first landing") showed the comparator input
after the mux dipping 80 mV at the strobe while stage B's output
held still, and the latch resolving the wrong way 0.3 ns before phase 1 fell: the
comparator's kick through the high-resistance mux, fixed as the comparator entries
below say. Attempt 1's code shift has the cause that the first fix of the strobe
order met again below: with the phases 2 ns behind the strobe, the comparators
kicked the input node that their own stage was still sampling (not confirmed on
attempt 1's own netlists, which are not in the project). Every corner, the three tt
mismatch samples and the ss_cold mismatch record now read no final decision
against its residue.

Logic controls change close to the top-plate switches
-----------------------------------------------------

The logic changed a control on the clock edge that ends the phase in which it was
last used (stage A's sampling source on the falling edge that ends its sampling
phase), and the change reached the switches 0.4 to 0.5 ns after the edge, close to
when the top-plate switch of that phase opened (0.5 ns at tt). The entry on logic
controls racing the top-plate switches below says how it was mended.

Strobes resolving just before the feedback opens
------------------------------------------------

The edge-order bench (``edges``: the whole converter for four clock cycles, the
logic's outputs from kit inverters, three strobes at about 1 mV of overdrive) on
the clock generator as it was gave a least strobe margin of 0.51 ns at tt and
0.74 ns at ss_cold (``signoff sim signoff/madra.toml edges --corner tt`` and
``--corner ss_cold`` on a copy of commit 25f2171 with the bench added). The worst
was the extra decision: the strobe fires on the clock edge, the comparator parts
its outputs by half the supply about 0.6 ns later at tt, and the late phase that
opens stage B's feedback fell 1.65 ns after the edge (scratch run of the clock
generator alone). The strobe also fired together with the top-plate switch of the
stage that samples the node it reads (0.6 ns after the edge).

The first fix delayed both phases by 1.65 ns behind the clock (two long-channel
inverters) and left the strobes on the clock. The strobe margins rose to 1.8 to
2.7 ns, but a conversion at tt then read 1.26 LSB from its best line, with a gain
error of -0.51 % against +0.09 % and three final decisions against their residues
(``signoff sim signoff/madra.toml conversion --corner tt --samples 0`` on commit
72d5384). A scratch copy of the edge bench with the stage nodes saved showed the
cause: stage A's bottom plates stood at 100.30 mV for a 100.50 mV input when its
top plate opened, 2.3 ns after the edge, because stage A's own comparators had
kicked the shared input node 1.7 ns earlier and the node had not recovered. The
sampled charge was 0.47 % short (-100.03 fC against -100.50 fC), the gain error
seen in the codes.

The clock generator now orders the edges by construction: the falling edge of the
early phase (top plates) runs through a short delay (about 1.1 ns at tt) that fires
the strobe of the comparators reading that stage's input, and through a further
lag delay (2.5 ns at first) before the late phase (bottom plates and feedback)
falls. The top plates open before the kick, the comparators resolve while the
stage they read still has its feedback, and the amplify phase keeps its length
because the next phase rises a gap after the late one falls. The sampled charge is
-100.51 fC again (same scratch bench). The least strobe margin was 1.40 ns at tt,
1.76 ns at ss_cold and 1.16 ns at ff_hot (edges bench, commit 4c386f3).

The comparator with its kick fixed (cascodes, neutralising devices, a larger pair)
resolves later: with it the extra decision's margin to the feedback fell to
1.26 ns at tt and 1.05 ns at ff_hot (edges bench on the merged tree). The lag
delay is now 0.42/2.7 um inverters, about 3.5 ns at tt, which gave 1.5, 1.9 and
1.2 ns at tt, ss_cold and ff_hot, the top plate opening before the strobe being the
least (edges bench, commit 0c9a677).

Logic controls racing the top-plate switches
--------------------------------------------

The logic set stage A's sampling source (a_vin, a_cal_off, a_cal_err) on the
falling edge that ends stage A's sampling phase, and its force pair on the rising
edge that ends its amplify phase, so each change reached the stage 0.5 ns after an
edge whose top-plate switch opened 0.6 ns after it (1.65 ns for the late phase).
With the late phases delayed as above, every such change would have arrived inside
the phase it was meant to follow. Each control now changes on the other edge, half a
period away from the top-plate edge of the phase it last served and more than 5 ns
before the phase it serves next begins, and every switch it drives is gated by
that phase. The input mux, the one control path that was not gated, now conducts
only while its stage samples, so a change of the sampling source cannot kick the
residue that the other stage is sampling. The least control margin is 6.9 ns at
tt, 8.4 ns at ss_cold and 5.8 ns at ff_hot (edges bench).

Reset release and cal_start reached the state flops directly
------------------------------------------------------------

Every flop of the logic took rst_n as its asynchronous reset, and cal_start entered
the step logic with no flop in between. A release of rst_n inside the recovery window
of a rising edge with cal_start high can leave part of the flops in SETUP and part in
reset, so calibration runs with k = 0 and cal_busy never rises. The conversion bench
avoided this only by placing both controls a quarter period from the clock edges.

rst_n still clears every flop at once, but each edge domain is now released by a
two-flop synchroniser of its own, and cal_start passes two rising-edge flops. Rising
edges are counted from the release (edge 1 is the first after rst_n rises) or from
edge 0, the first that samples cal_start high:

.. list-table::
   :header-rows: 1

   * - event
     - rising edge
   * - rising-edge logic leaves reset
     - 2 after the release
   * - first edge that can sample cal_start
     - 3 after the release
   * - calibration starts, cal_busy rises
     - 2
   * - first normal conversion samples vin
     - 3 + 35 * 2^k
   * - first code valid
     - 9 + 35 * 2^k

The falling-edge logic leaves reset on the second falling edge after rst_n rises,
before calibration can start. With k = 0 the first code now comes 44 rising edges
after the edge that samples cal_start, two more than before.

avg_log2 is sampled beside cal_start. On a scratch copy that read it on the edge
that leaves IDLE instead, the averaging case of the converter testbench failed,
because that testbench holds avg_log2 for one period only.

A zero-delay simulation cannot show a recovery violation, so two kinds of test
cover the synchronisers. The Icarus testbench tb_start runs 52 calibrations with
the stage model of the time (it runs on the real-number model in model/ now),
releasing rst_n or raising cal_start at sixteen phases of the
period, at 50 ps and 1 ps on either side of both edges and exactly on them, with k
from 0 to 3. Every case passed: cal_busy rose on the predicted edge and stayed high
for 2 + 35 * 2^k rising edges, the ratio errors and offset matched the model's
reference, six codes followed, no output was unknown, and no state appeared with a
step out of IDLE but without cal_busy or the requested k. A second test reads the
generic Yosys netlist and checks that rst_n reaches only the reset pins of the four
synchroniser flops and cal_start only the first flop of its pair. A release exactly
on an edge was taken by that edge in Icarus, so the testbench accepts either edge
there. Its first run reported unknown outputs in the first case, because rst_n was
initialised low and no flop saw a falling edge; it now asserts rst_n at 1 ns.

The conversion bench now releases rst_n at 0.7 us, during the supply ramp, with
cal_start high from 0.5 us. The logic in d_cosim draws nothing from the ramping
supply and its outputs stay low until calibration, so calibration still starts at
2.4 us, and the record keeps its 41.4 us.

Conversion figure at its own floor
----------------------------------

error_lsb is 0.401 LSB at every corner, which an ideal quantizer with the
measured 0.09 % gain error also scores on the twelve inputs, so the figure could
not show an error below about 0.5 LSB. The logic's calibrated sum before the floor
is now logged with each code, and the conversion bench prints
unquantized_error_lsb, its largest distance from the best line. In a ``signoff sim``
run of the conversion bench at tt (no mismatch samples) it is 0.131 LSB, with
error_lsb 0.401 and the twelve codes and decisions equal to those of the run before
the synchronisers.

The measured r10 values of that run differ from the earlier run's by up to 1.0 mV,
although the converter sees the same stimulus from 2.4 us on. The earlier deck rerun
with one extra, unconnected source stepping at 0.5 and 0.7 us moved them by up to
0.5 mV with the same codes, so the change comes from the solver's time steps. r10
carries 512 times an error at the input, so 1 mV there is 2 uV at the input.

Bench timing that no test guarded
---------------------------------

Measuring r10 one conversion early, or halving a scaling of the co-simulation log,
left every test passing. The known-answer tests now run the wrapper and the stage
model in Icarus with the bench deck's own clock, rst_n, cal_start and input sources,
and check that each r10 instant of the deck falls in the half-cycle where stage B
holds r10 of that very conversion, that each input holds its value over its
conversion's sampling phase, that every code is found at its scheduled start, and
that the logged ratio errors and offset agree with stage errors set in the model.
Each test failed on scratch copies with r10 one conversion early or late or half a
period early, with the old calibration latency, with the input steps one conversion
late, with a record one period shorter, and with a factor of two in any scaling of
the log.
MIM units too close for Magic's rules
-------------------------------------

The first capacitor array had a 10.0 um column pitch and its dummy plates joined
by narrow metal3 bridges. Magic's full rules on the flattened core gave 1828
met3.3d and 1764 capm.11 markers (scratch DRC run of the array and switch blocks). Magic
holds every other metal3 1.34 um from a MIM, and the kit's unit carries its
bottom plate 1.66 um past the MIM on the side of its strap, so two units need
10.76 um of pitch; at 10.1 um the rule still fired 2345 times (same check). The
pitch is 10.8 um now, the dummy plates are joined by bridges as long as the plate
edge, and the vss spine under each summing-node trunk keeps 1.39 um from the
nearest MIM. Both of the kit's decks pass.

Bottom-plate vias under the MIM
-------------------------------

The first bottom-plate via2 of each unit sat under the middle of its MIM, which
gave 193 capm.8 markers (MiM cap spacing to via2, same scratch DRC run). The via now sits
between the MIM and the unit's own via3 strap, on the plate's margin.

Vias of two rows on one track
-----------------------------

Where a column of one row met a column of the row across the channel within a
via's pitch on the same track (the tail track under the input pair, the vdd track
between the fold sources and the loads), the two via1 cuts were 0.03 um apart
(8 via.2 markers, scratch DRC run of the op-amp). The second column now joins the
first one's via on metal1. Stacked vias that land alone on metal3 also fell under
its minimum area and now get a 0.5 um pad.

Common-mode overshoot of the extracted core
-------------------------------------------

The first extracted core raised the output common-mode overshoot after the 10 mV
step of vcm from 0.35 to 2.8 % (amplify) and 3.6 % (sampling) at ss_cold, and to
3.9 and 4.6 % at ff_hot, against a limit of 5 % (loop bench of the converter's
configuration on the extracted core). The sense node cms had 18 fF to quiet nets:
13 fF to vss, mostly from a 100 um metal2 track across the op-amp and from the
sense capacitors' bottom plates, and 5.4 fF to vcm from the track beside it. In
the sampling case at ff_hot the sensed level lagged the output common mode while
it rose, and the loop drove the output past its final value. The same deck with
the quiet capacitance of cms deleted from the extracted netlist gave 1.2 %; with
the strays of vcmfb, cref and ctail deleted instead it gave 4.4 %, and with those
of vcm 4.6 %, so the sense node was the cause (scratch runs of the sampling case).

cms now runs on metal4 between an outp and an outn line, each sense capacitor has
a plate of its own output under it in place of the substrate, and vcm no longer
runs beside it. That leaves 6.4 fF to quiet nets and adds 19.5 fF to each output,
which acts as more sense capacitance. The overshoot is now 1.4 % (amplify) and
1.9 % (sampling) at ss_cold, and 1.9 and 2.2 % at ff_hot (same bench).
Final decision lost to comparator kickback
------------------------------------------

The comparator bench settles the open entry above: the cause is kickback through the
comparator mux, not the phase edge. The bench puts one stage's comparator pair behind
its mux, with the ladder, on 1.65 pF sources of 500 ohm, strobes once per half-cycle
and ramps the input across each threshold. With the first comparator the strobe on
+0.305 V pulled the mux output 86 mV down differentially and 91 mV in common mode at
ss_cold (71 and 84 mV at tt), and comp_hi decided 0 at both corners. The trip points
sat at +-0.359 V at ss_cold and +-0.300 V at tt, 159 mV and 100 mV farther from zero
than +-0.2 V on both comparators (nominal models, the bench with its ramps widened). On
stiff inputs the same comparators tripped within 3 mV of +-0.2 V.

The saved waveform shows why. In reset the shared tail floats up to 0.63 V and the
input devices are off. The strobe pulls the tail to 0.08 V within 0.1 ns, and the
channels that form draw about 3 fC from each signal input, more from the higher one.
The mux (1/0.35 NMOS and 2/0.35 PMOS LVT) reached 8.3 kohm at 0.9 V and ss_cold, so
the charge stayed on the comparator input for most of the decision. The threshold
inputs sit on decoupled taps and hardly move. The signal is therefore attenuated
against the threshold, and its common mode drops, which lowers the overdrive of the
signal pair alone. Both push the trip points outward.

The fixes, each checked at ss_cold on an earlier version of the bench with 100 ns
between strobes (nominal, comp_hi):

- Mux legs of 6/0.15 NMOS and 12/0.35 PMOS LVT, at most 1.21 kohm from 0.5 to 1.3 V at
  ss_cold. With the first comparator this left 24 mV.
- Cascodes between each side of the input stage and fn or fp, so the precharged nodes'
  fall no longer couples into the inputs: 19 mV.
- A neutralising device of the input device's size on each signal input, with source and
  drain on the strobe, which gives back its channel charge as the strobe rises: 3.5 mV
  with the 2/0.5 pair.

Driving the neutralising devices from the strobe delayed by one more inverter put their
charge inside the integration and moved the trip points 72 mV inward, so they stay on
the strobe itself. Turning the input pair on before the latch, with the precharge held
by a delayed strobe, let fn and fp fall to 0.2 and 0.5 V through the 0.42 um precharge
devices before the latch started, and comp_hi decided wrongly; that was dropped. The
neutralising devices release their charge early in the strobe edge, before the tail
conducts, so the mux output now rises 64 mV (44 mV in common mode) at the strobe edge
and dips at most 22 mV while the latch decides (ss_cold, +0.305 V). The trip points
include both. In nominal runs of the bench (``signoff sim signoff/madra.toml comparator
--corner tt,ss_cold,ss_hot,ff_hot --samples 0``) they lie within 6.4 mV of +-0.2 V at
every corner, and the decision near a trip point takes 0.90 ns at tt and 1.29 ns at
ss_cold. The larger mux puts 10.2 um2 of gate on each select line of stage B instead of
2.1 um2, and the neutralising devices add 4 um2 of gate a comparator to the strobe line
(2.0 um2 before).

In the converter at ss_cold (``make d11-kick-plot``, which reruns the conversion deck
with stage B's comparator nodes saved and draws ``doc/plots/d11_kick_ss_cold.png``) the
input +0.71 V now leaves r10 = +0.356 V, and d11 = 1. The mux output rises 76 mV at the
strobe edge and falls 10 mV below its earlier value while comp_hi decides, which it
does 1.6 ns after the falling clock edge, 0.4 ns before phase 1 falls. Stage B's output
moves 15 mV.

Comparator offset at ss_cold
----------------------------

A smaller pair (1/0.35 with cascodes) also stopped the kick, but three mismatch samples
at ss_cold on stiff inputs (six trip points) gave an offset sigma of about 24 mV, over
the 20 mV budget.

With 20 mV put in series with single gates of the bench's comparator at ss_cold, the
trip point moved 38 mV for an input device on the higher gate of its side, under 2 mV
on the lower gate, 8 mV for a latch PMOS and 4 mV for a reset device. At ss_cold a
0.8 V gate is close to threshold, so the device on the higher gate carries the
comparison. The input devices are now 4/0.5 and the reset devices 2/0.35, which halves
the weight of the LVT latch PMOS (15 mV sigma each). Over 20 mismatch samples at ss_cold
(``make comparator-record``) the trip point of comp_hi has a mean of +6.1 mV and a sigma
of 11.1 mV, that of comp_lo -2.6 mV and 9.4 mV; the worst samples are +29.4 and
-26.3 mV. The d11 check of the conversion bench now excuses residues within 40 mV of a
threshold, the larger magnitude of mean +- 3 sigma in that record, instead of 60 mV.
The CI rows take eight samples at tt and at ss_cold and hold mean +- 3 sigma within
+-60 mV and every decision within 3 ns. Their worst figures were 47.9 mV (a margin of
12.1 mV) and 1.18 ns (1.82 ns), both at ss_cold.

Thresholds pulled inward by the strobe
--------------------------------------

With the larger threshold pairs the tt trip points sat 10.6 mV inside +-0.2 V. On
stiff comparator inputs they stayed there (11.6 mV), and with stiff taps as well they
came within 2.6 mV. One stage's strobe drew about 15 fC from each 1 pF tap and pulled
the tap difference down 5.4 mV while the latch decided, and d1 and d11 share an edge,
so both stages draw at once in the converter. The tap decoupling is now 3.9 pF (44 by
44 um of MIM per tap), which cut the pull to 1.5 mV; the nominal trip points are those
of the entry above.

Conversion error moved by one code
----------------------------------

After these changes the conversion bench gave d11_errors = 0 at ss_cold and tt, but
error_lsb rose from 0.401 to 0.625 at both (``signoff sim signoff/madra.toml
conversion --corner ss_cold --samples 0``, and the same at tt). Only one code changed
against an ideal quantizer with the run's 0.103 % gain error: +0.22 V reads 653 where
652.95 would floor to 652. With the old comparators tripping near +0.30 V, that input
took d1 = 0 and a first residue of 0.44 V; now it takes d1 = 1 and 0.04 V. The
uncalibrated op-amp gain error (up to 7e-4) on a 0.4 V smaller residue moves the result
by about 0.1 LSB, enough to cross a code boundary that lay 0.05 LSB away. Like the
0.401 before it, the figure is set by where the twelve inputs fall between codes. Power
at tt went from 1.393 to 1.398 mW.

Restoring trtol beside the co-simulation
----------------------------------------

ngspice cuts the truncation-error factor trtol from 7 to 1 for the whole circuit
when an XSPICE device (here the d_cosim logic) is present, so the conversion bench
takes smaller steps than any other bench. With ``set xtrtol=7`` a 5 us slice of the
conversion ran in half the time (scratch runs at tt, 177 s against 361 s with the
extracted core), but the whole conversion then calibrated stage B's ratio error as
0.031 instead of -0.0006 and read 1023 for an input of +0.71 V (scratch rerun of
the tt conversion deck of commit f201cc5 with only that line added). The bench
keeps trtol at 1.

Extracted core doubled the conversion's run time
------------------------------------------------

With the drawn core, the tt conversion took 2080 s of ngspice time against about
1000 s on the schematic core (``signoff sim signoff/madra.toml conversion --corner
tt`` on commit f201cc5 and on commit 72d5384). Magic writes every finger of a
multi-finger transistor as a device of its own, so each core had 235 transistors to
evaluate where the schematic had about 60 instances (m= copies count once); the
583 wiring capacitors cost nothing measurable (a 5 us slice of the same deck took
383 s without them and 361 s with them). The benches now simulate the extraction
with the parallel fingers of each transistor merged into one instance carrying m=
and mult= of their count and the fingers' junctions (``madra/fingers.py``, 72
transistors a core). signoff checks that netlist against the schematic and its
capacitance against Magic's before any bench uses it. The same 5 us slice took
218 s, against 233 s on the schematic core. mult= sizes the kit's mismatch draw for
the whole set, so a merged transistor still varies as its full area does; the
schematic's m= copies carry it too now.

A 0.3 V threshold stops both comparators
----------------------------------------

To have a comparator fault give a figure, we moved the ladder's upper tap one
resistor up in a copy of the project, so that comp_hi's threshold becomes 0.3 V and
comp_lo's -0.3 V (``signoff sim signoff/madra.toml comparator --corner tt --samples 0``
on that copy). Neither trip point was found: the saved outputs showed qhi low and qlo
high on every strobe of both ramps, 0.305 V and +-0.39 V included, so both
comparators had stopped deciding. We did not look at the inner nodes, so the cause
is not established. In the converter the thresholds stay at +-0.2 V, so nothing
changed in the design; the comparator bench's first pass now spans +-192 mV in 16
mV steps, nearly the whole redundancy window, and its second pass +-10 mV in 1 mV
steps. The tt offsets moved by 0.1 mV with the new ramps (-2.71 and +2.57 mV against
-2.61 and +2.47 mV), within the 1 mV step; the waveforms of the two runs were not
compared, so the cause of that shift was not seen.

Icarus 13 and the model's testbenches
-------------------------------------

Three faults of Icarus 13 met while writing the real-number model and the logic
bench. A queue declared inside an automatic task crashed vvp at start-up, so the
queue is declared in the module. ``$isunknown`` returned 1 for known values of any
width once they were concatenated, even ``{valid}``, so every unknown check takes a
reduction XOR of one port at a time. A ``case`` on a string matched the wrong item
and then raised a VVP error, so the benches compare strings with an ``==`` chain.

A calibrated offset moves the end code
--------------------------------------

The first linearity run at tt (``signoff sim signoff/madra.toml linearity --corner
tt``) gave an INL of 10.96 LSB and a DNL of 10.79 LSB, both at code 1. The model's
log showed why: with the calibrated offset of -0.75 LSB removed, eleven decisions of
-1 sum to 1.002 LSB above the bottom, so no input reaches code 0 and code 1 took the
ramp's whole overdrive. Code 0 is not missing in the DNL sense, it lies outside the
converter's digital range, which the offset correction shifts by under one LSB. The
code-density measurement now takes the lowest and highest codes that the record
reaches as its end codes, refuses a record whose end codes hold fewer hits than an
inner code (a ramp that does not overdrive), and the bench prints each run's code
range. The rerun gave an INL of 0.20 LSB and a DNL of 0.275 LSB at tt, with the
range from code 1 or 0 to 1023 depending on the sign of the ratio errors.

The MIM mismatch of the three-sigma runs
----------------------------------------

The kit carries two MIM mismatch figures. Its ngspice model set gives a 125 fF unit
a sigma of 0.362 % and the combined set that signoff's headers include gives 0.059 %
(each also checked with a 3000-unit ngspice Monte Carlo run outside the project:
0.363 % and 0.059 %). With four units to each capacitor and the residue averaging
both sides, the ratio error a of a stage spreads by half a unit's sigma, 1.81e-3 or
2.97e-4. The linearity bench takes the larger, so its runs at plus and minus three
sigma cover ratio errors of 5.4e-3 in both stages.

The model's reference
---------------------

The first agreement run at tt (``signoff sim signoff/madra.toml conversion --corner tt
--samples 0``) put the model's codes 0.65 LSB rms from the transistors'. The
unquantized results of both logs differed by +0.75 LSB at -0.78 V falling evenly to
-0.25 LSB at +0.77 V, a gain difference of 0.1 % and an offset of about 0.25 LSB.
The gain part matched the reference drop that the same run measured: the threshold
ladder draws 6 uA through the bench's 50 ohm reference sources, so the converter
sees Vref 0.59 mV low (0.074 %), while the model took Vref from the corner. The
model now takes Vref from a block deck of the ladder behind the same 50 ohm sources
(0.799408 V at tt). With the run's other parameters unchanged the model's codes
came 0.50 LSB rms from the transistors' (three of twelve codes one apart, a scratch
run of the model alone). The remaining offset of about 0.25 LSB (0.4 mV at the input)
was not traced; the residue deck samples from ideal sources without the stage's
input mux.

The logic through the stock flow
--------------------------------

The flow's built-in Verilog reader stops on the logic's functions that end in
``return`` statements, so the flow reads the RTL through slang (SYNTH_HDL_FRONTEND).
The first complete flow run took 24 minutes on one thread: the first detailed-routing
pass left 2846 violations, mostly metal1 shorts spread over the whole die, and
detailed routing alone took 1169 s. Padding the cells by two sites in global
placement and one in detailed placement took the first pass to 1981 violations and
detailed routing to 714 s; a metal1 layer adjustment of 0.5 (1328 violations on the
first pass, but more passes and no time saved), 30 % utilisation alone (2390) and
four and two sites of padding (placement failed at 106 % utilisation) did not help.
The logic has 6650 cells on a 306.5 um die, of which 245 flip-flops.

The routed netlist with its parasitics puts the logic at 0.127 mW in the tt
conversion, against 0.066 mW for the synthesised netlist on the same activity. The
routed netlist adds 46 clock buffers, 20 clock inverters, 350 repair buffers and the
wires' capacitance (the flow's final report of the CI run of commit 8d33bcf); the
power estimate prints only its total, so the share of each was not seen.

Calibration before the bias generator had started
-------------------------------------------------

The logic took ``cal_start`` whenever it came, so a calibration could run on op-amps
that the self-biased generator had not started yet. A conversion run at ss_cold with a
10 us supply ramp and rst_n released at 1 us calibrated a_A = -1.499 and converted
-0.78 V to code 43 ("Design review of the MADRA plan", section "Review of the second
landing", case M1). The bias generator now gives ``ready``, and the logic waits for it.

- ``ready`` enters through two rising-edge flops that are cleared while it is low, so a
  fall is seen at once and a rise after two edges.
- Four more flops, cleared by the synchronised level, fill with ones on the following
  rising edges. The last one is sampled on the falling edge into ``ready_steady``, which
  is all the rest of the logic reads. The rising-edge logic therefore never samples a
  level that changed in its setup window, and the falling edge that strobes a
  conversion's last decision also records whether the stages were still biased then,
  even when the clock stops before the next rising edge.
- A request leaves idle only with ``ready_steady`` high. ``cal_busy`` still rises on
  edge 2, so the request is not lost while it waits.
- A calibration that finds ``ready_steady`` low goes back to idle with ``cal_busy`` held
  high and starts again from its first step, because the averages taken so far may hold
  conversions of unbiased stages. Results that close after that are dropped.
- A rising-edge count of edges in a row that found ``ready_steady`` high flags a code
  valid only if all seven edges from its conversion's start to its load found it. The
  sequencer keeps converting meanwhile, and the calibration results are left as they
  are.

Counted in rising edges, with ``ready`` rising between edge R0 and edge R1:

.. list-table::
   :header-rows: 1

   * - event
     - rising edge
   * - synchronised ready high
     - R2
   * - ``ready_steady`` high, taken on the falling edge after
     - R6
   * - first edge that finds ``ready`` steady (C, when the calibration waits)
     - R7
   * - first normal conversion samples vin
     - C + 1 + 35 * 2^k
   * - its code valid
     - C + 7 + 35 * 2^k
   * - after a power-down, first conversion with a valid code starts on or after
     - R7
   * - after ``ready`` falls, calibration abandoned and codes unflagged from
     - the first rising edge after the next falling edge

With ``ready`` steady before the request, C is edge 2 and the conversion bench and the
model keep their timing. The logic bench gained three cases on the model, which gained a
``pd`` input and a ``ready`` output that follows it 2 us after it falls. ``ready_late``
raises ``cal_start`` with the generator powered down and gets the terms and the
seventeen codes of a run with ``ready`` up, bit for bit. ``pd_in_conversion`` powers the
generator down 2.3 periods into a conversion for 7.5 periods; the five conversions from
that one on give no code, and the next ten convert with the same terms and without a
new calibration. ``pd_in_calibration`` powers it down in stage B's offset step; the
calibration is abandoned on the next edge, starts again on edge 50 and matches the
reference of its own conversions. tb_start's ready group raises ``ready`` around both
clock edges and at sixteen phases of the period, with k from 0 to 3.

The ready counter stayed unknown in simulation
----------------------------------------------

The first version counted the edges of a steady ``ready`` in a three-bit counter that was
cleared only while the synchronised level was low. tb_decision_pairs drives ``ready``
high from time zero, so the counter was never cleared, an unknown plus one stayed
unknown, and the calibration waited forever with ``cal_busy`` high: 163 failures, the
first "a_vin low in the first cycle of conversion 0" (Icarus run of the testbench, the
counter printed at 20 us as ``xxx``). On silicon a counter that powers up at a random
value also counts on to four, but a testbench cannot show it. The count is now a row of
four flops that shift in ones, which fill from any start within four edges.

Codes after conversions that gave none
--------------------------------------

The co-simulation wrapper filed each conversion's decisions in one of four places and
gave the n-th code the place of the n-th conversion, which holds only while every
conversion gives a code. With ``ready`` low for part of a run the codes no longer
match their conversions. The wrapper now gives a code the one conversion whose d11 is
captured on the edge that loads it, and logs an error line, which the log's reader
refuses, when it finds none or two. The known-answer test drives ``ready`` low inside
the conversion bench's schedule and compares every logged code's decisions with the
model's decisions for that conversion. Its first version skipped four conversions,
exactly the number of places, and passed with the old wrapper too (Icarus run of the
test against the wrapper of the commit before). It now skips three, and the old wrapper
fails it.

The leakage of the stopped logic
--------------------------------

The flow bench also prints the routed logic's leakage with the clock stopped, from
OpenSTA on the final netlist with the kit's ff 1.95 V 100 C Liberty, as a current from
VPWR. The first script set every pin's activity relative to a clock and OpenSTA
stopped with "-activity requires a clock to be defined". It now sets an absolute
toggle density of zero, with every pin high half the time, and the reader refuses a
report that shows internal or switching power. The flow run of the logic with
``ready`` (``make flow FLOW_THREADS=2``, 1089 s) left no routing violation, 1.58 ns of
setup slack and 0.11 ns of hold slack, on 42100 um2 of cells. Its leakage is 50.3 uW,
25.8 uA from the supply, of which 9.0 uW in flip-flops (``signoff sim
signoff/madra.toml flow``).

Bias current still rising after the start-up sense falls
--------------------------------------------------------

``ready`` was first meant to follow the start-up sense node of madra_bias. We ran the
generator as it stood on the start-up bench's 10 us ramp at six corners, with the
supply, the sense node and output A saved (scratch copies of the start-up deck). The
sense node falls once the core passes about 1 uA, but the output current then keeps
rising with vdd, by about 18 % per volt, until the ramp ends. At ff_hot it was 87 %
of its final value at 1.2 V.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd when sense falls
     - vdd when the current is within 5 % of final
   * - tt
     - 1.21 V
     - 1.53 V
   * - ss_cold
     - 1.45 V
     - 1.52 V
   * - ss_hot
     - 1.15 V
     - 1.43 V
   * - ff_hot
     - 1.03 V
     - 1.56 V
   * - sf, 1.71 V, -40 C
     - 1.40 V
     - 1.52 V
   * - fs, 1.71 V, 85 C
     - 1.10 V
     - 1.43 V

A fixed delay after the sense node cannot cover this on slow ramps. ``ready`` now also
waits for a supply check, which passes once vdd exceeds the core's own two gate drives,
and then for a delay that does not start while vdd is still rising. The entries below
follow how that delay was found.

Supply check too close to 1.71 V at ss_cold
-------------------------------------------

The first supply check compared a 3/2 um LVT diode at I/8 with vbn through 0.5/2 um
NMOS. It passed at 1.63 V at ss_cold, and at 1.59 to 1.675 V over eight mismatch
samples (scratch start-up deck, seeds 1 to 8, the slow ramp with low_supply saved),
so a worse sample could have kept ``ready`` low for good at 1.71 V. The check's
devices now have 4 um lengths and four times the area, and the diode runs at a quarter
of XMP4's current density. The check passes at 1.595 V at ss_cold and at 1.580 to
1.613 V over the same eight seeds, and at 1.29 V at ff_hot.

Ready delay shortest where it was needed most
---------------------------------------------

A delay after the supply check must cover the rest of the 10 us ramp, about 1 us at
ff_hot, where the first check passed at 1.39 V and the current settles only at 1.56 V.

- The first delay charged 0.5 pF with I/48 into a Schmitt trigger. It gave ``ready``
  0.52 us after the current settled at ff_hot, but took 4.3 us at ss_cold, where the
  current is less than half as large.
- The second ended the count when the delay node came within one PMOS gate drive of
  vdd (XMTP against XMTN), so that the charge needed grows where the current does. On
  the slow ramp at ff_hot, with the nodes of the delay saved (scratch deck), the delay
  node reached XMTP's threshold at 0.37 V and 7.9 us, with vdd at only 1.49 V, and
  ``ready`` rose at 7.87 us, 0.41 us before the current settled. The count ran while
  vdd was low, so the threshold was low too.

The count now waits for the end of the ramp. The current of a 0.5 pF capacitor from
vdd, mirrored four times, drains the delay node faster than XMCH charges it while vdd
rises at the bench's slow rate. ``ready`` then rises 1.0 to 3.2 us after the ramp ends,
and 1.7 to 3.6 us after the fast ramp (``signoff sim`` of the start-up bench at the
four corners and at sf and fs, commit 31b8352).

The node after that capacitor settled through its diode for tens of microseconds after
a ramp. The wake generator's supply current in power-down read 1.31 nA at tt, of which
0.94 to 1.26 nA flowed in that diode (scratch deck with its current saved). The node is
now grounded in power-down, and the figure reads 0.24 nA.

Ready read high at the first time step
--------------------------------------

The first start-up bench fed the load inverters of ``ready`` from a constant source.
At 0.1 ns the inverter's output was already at 1.75 V and had lifted ``ready`` to
85 mV through its gate, while the generator's own supply was at 1.8 mV (scratch deck
of the fast ramp at tt with these three nodes saved). ``ready`` read high, and the
bench counted two falls. Each inverter now takes its supply from its generator's ramp,
or from a source with the same ramp for the wake generator.

Power-down current in trapezoidal ringing
-----------------------------------------

The wake generator's supply current in power-down alternated between +1.46 and
-1.46 uA from one time step to the next (scratch deck at tt with the supply current
saved). The average over pairs of samples cancelled most of it, but an average window
that reached the falling edge of pd also took in the generator's wake-up current and
read 1.47 nA against 0.125 nA. The bench now uses Gear integration, under which the
current is smooth at 0.115 nA by the end of power-down, and its window ends 0.1 us
before pd falls.

Start-up at ss_cold 90 ns later
-------------------------------

With ``ready`` added, the start-up figure at ss_cold rose from 8.91 to 9.00 us, and
the other corners moved by 10 ns at most. In scratch copies of the generator on the
slow ramp at ss_cold, the core and power-down devices alone gave 8.91 us, and the
sense node fell 50 ns later with the supply check in place. With the gates of XMCP and
XMHP fed from a buffered copy of vbp instead of vbp itself, the figure was 8.92 us, so
their 24 um2 of gate on vbp slows the start-up device's pull on vbp. The row's limit is
15 us, and the devices keep their 4 um lengths for matching.

Tap columns too short for their contacts
----------------------------------------

The first drawing of the bias generator had tap columns 1 um long. KLayout's deck gave
9 m1.5 markers and Magic's rules 36 met1.5 markers, all at the ends of those columns,
where the last contact had less than 0.06 um of metal1 around it (``signoff run
signoff/madra_bias.toml --only drc`` on the first drawing). The tap columns are 2 um
long now.

Devices too far from a tap
--------------------------

The same run gave 15 LU.3 markers in the middle of the PMOS mirror strip, then 41 um
long with taps only at its ends, and 4 LU.2 markers around the 1:4 pair. Each row now
has a tap line along it beyond the gate contacts, on local interconnect only so that
the gate columns cross it, joined to the row's tap columns.

Riser vias beside column vias
-----------------------------

The same run gave 4 m2.2 markers in KLayout and 20 met2.2 in Magic, on the delay
track of the PMOS gate channel and on the vss track of the NMOS diffusion channel. At
the delay track a riser's via2 had landed 0.4 um from a column's via1, and the two
pads left a notch in the track narrower than the metal2 spacing. The markers on the
vss track were not looked at one by one. The drawing's own short check compares
different nets only, so it had passed. Two pads of one net closer than 0.8 um on a
track are now filled into one, and the second run had no marker in either deck.

The extracted bias generator
----------------------------

The first drawing split each 12/2 mirror device into four 3 um fingers. On its
extracted netlist the start-up bench's supply current in power-down read 27.2 nA at
ff_hot against 13.2 nA on the schematic (``signoff sim signoff/madra.toml startup
--corner ff_hot --samples 0``). A scratch copy of the schematic run with the four
mirror devices as 3 um fingers gave 27.2 nA as well, and one with 6 um fingers
15.4 nA, so the cause is the leakage per width of the continuous models, which rises
at narrow fingers, and not the wiring. The mirror devices are two 6 um fingers each
now, and the extracted generator reads 15.5 nA.

The other differences come from the wiring, as scratch copies of the tt run of the
final drawing showed:

- With every wiring capacitor deleted from the extracted netlist, the figures return
  to the schematic's within 0.07 us (ready 2.54 us after the fast ramp's start against
  2.51 us, 0.26 nA in power-down against 0.24 nA).
- With the wiring, ``ready`` rises 2.84 us after the fast ramp's start, 0.29 us later
  than without it. Deleting only the wiring of delay and slope takes 0.23 us of that
  away.
- The headroom node is still rising by about 5 mV/us through XMHD at the end of
  power-down, so its 24 fF of wiring draws current from the supply in the averaging
  window. Deleting only that wiring takes the power-down current from 0.35 to
  0.27 nA.

Nothing in the circuit was changed for these. The ready margins grow with the later
``ready``, and the start-up time falls by 0.05 to 0.12 us.

Edge bench without an operating point at sf
-------------------------------------------

At sf, 1.71 V, -40 C with high passives the edges bench stopped at its first time point.
Gmin stepping and source stepping failed, the transient operating point ended with
"timestep too small", and its last iteration had 8.7e7 A in the supply (``signoff sim``
of the edges bench on a scratch configuration with that corner added, commit e292966).
That iteration is no solution, since the ladder's taps stood out of order and the clock
generator's nodes at up to 6e8 V, so the cause was found from the runs below.

The clock is low when the bench starts, so the clock generator holds phase 2 and stage A
starts in its amplify phase. Its summing nodes, and the input nodes between its mux and
its sampling switches, then see only capacitors, gates and off switches. At ss_cold the
same bench found its operating point only by true gmin stepping, with these four nodes
at 0.855 V, where the stepping left them, and the select flop's output final_q at
0.478 V, between its two states. The conversion bench never meets this, since it starts
with uic on a supply ramp and stage A resets in the first phase 1.

Holding stage A's four floating nodes at vcm let true gmin stepping converge at sf (a
scratch copy of the deck), while holding only the flop's state did not. With the
floating nodes held, the solver left stage A's comp_hi latch at 0.62 V on both outputs.
The bench now holds, for the operating point only, the floating nodes at vcm, where
stage A's reset leaves them, and every latch low (the comparators' SR latches, the
decision latches and the select flop). At tt, ss_cold, ss_hot, ff_hot and fs the strobe
and control margins are within 0.01 ns of the runs before, and sf gives 1.81 and 8.92 ns
(``signoff sim`` of the edges bench at each corner, commit f5e7055).

Where the conversion bench's time goes
--------------------------------------

One tt conversion of commit e292966 with ``.option acct`` added to its deck (one of
several runs on this machine's 8 cores, in a scratch folder on 2026-12-21) took 2451 s:
97,780 time points of which 27,064 were rejected, 403,304 Newton iterations, 4,499
equations, and 1,850 s (75 %) in loading the device models against 261 s factoring,
67 s solving and 90 s in the truncation-error test. Binning the accepted time points by
their place in the clock period gave 60 % in the 13 ns after each clock edge, 17 % at
41 to 47 ns (the strobe's fall, which also precharges the comparators), 13 % between
them and 9 % in the rest of the period. The time goes where the switches move, at every
edge of a 14 us calibration and twelve conversions; no quiet stretch of the run is
worth cutting.

The same deck with the logic replaced by fixed sources (every output of the co-simulated
logic recorded and played back as a piecewise-linear source, and ``set xtrtol=1`` to keep
the truncation factor that the XSPICE device imposes) took 97,165 points, 400,614
iterations and 2588 s. The co-simulation itself therefore costs under 1 % of the time
points. Without any XSPICE device ngspice returns trtol to 7 and the replay ran in
1038 s, but its decisions no longer followed the recorded ones.

Each setting below was a scratch copy of the conversion deck with one or two options changed,
judged by its calibration terms, its twelve codes and the r10 values against the
unchanged deck at the same corner:

.. list-table::
   :header-rows: 1

   * - change
     - time points
     - what changed
   * - none (tt)
     - 97,780
     - reference
   * - ``xtrtol=7``
     - 30,105
     - codes wrong by up to 256 LSB: stage A's DAC select changed 40 ns into an
       amplify phase, at a comparator precharge
   * - ``xtrtol=3``
     - 51,709
     - a_B moved by +1.77e-3
   * - ``xtrtol=2``
     - 66,573
     - tt: terms identical, r10 moved by -5 to -24 mV; ss_cold: -0.78 V and +0.04 V
       gave unquantized codes 256.4 and 544.5
   * - ``chgtol=3e-14``
     - 61,663
     - tt: none that a row reads
   * - ``chgtol=5e-14``
     - 46,817
     - tt: none; ss_cold: -0.47 V and -0.31 V gave codes 514 and 569; ff_hot: codes
       moved by one LSB
   * - ``chgtol=1e-13``
     - not counted
     - calibration broken (a_A = 0.25)
   * - ``chgtol=2e-14``, ss_cold
     - not counted
     - codes within 0.25 LSB of the reference
   * - ``xtrtol=3``, ``chgtol=3.33e-15``
     - 73,133
     - tt: none
   * - ``xtrtol=2``, ``chgtol=1.5e-14``
     - 56,748
     - not judged
   * - ``bypass=1``
     - no fewer
     - r10 up to 0.77 V off
   * - ``method=gear``
     - stopped
     - much slower than the trapezoidal rule

Slices of 5 us of the same deck with ``itl4=25``, ``abstol=1e-10``, a maximum step of
20 ns, DAC-bridge edges of 0.4 ns, or the 210 extracted capacitors under 0.1 fF deleted
each changed the run time by less than 6 %. Saving fewer vectors changes nothing that
the solver does; the deck already saves only what the measures read.

The settings that halve the time points change decisions at ss_cold or ff_hot, where the
decision latches close on the strobe's falling edge, the same edge that precharges the
comparators. With ``xtrtol=7`` the saved waveforms showed stage A's DAC select changing
at a comparator precharge; how the looser settings move the decisions at ss_cold was
not examined. The bench keeps ngspice's default tolerances. What it does differently now serves the new
rows and costs run time: the clock starts only on rising edge 12, once the bias
generator's ``ready`` can have risen at every corner, and a power-down with a wake-up
conversion follows the twelve codes. The mismatch samples, which read only the codes,
end after the twelfth.

The tt decks of commit e292966 and of commit 5b1685b, each run by ngspice alone
(``ngspice -b conversion.sp`` in a copy of the bench's run folder, one thread each)
side by side on this machine, which other conversion runs and, for the last half hour,
the CI run of commit 3cd71b1 shared, took
3490 s and 4310 s of CPU for 41.4 us and 57.2 us of simulated time. The bar of half
the run time of commit e292966 is missed: the new bench costs 1.23 times as much, or
0.89 times as much per simulated microsecond. Three attempts are recorded above: the
tolerances and step controls (rejected, since they change decisions), the
co-simulation, bridges, saved vectors and small parasitics (under 6 % each), and the
bench's schedule (the mismatch samples end after the twelfth code). CI's CPU time
stays in ``signoff/pending`` with its best figure.

The fresh-clone CI run of commit b141e5a, alone on the machine, used 219.9 min of CPU
against 550.4 min for that of commit 3cd71b1, with the same figures and no circuit or
bench changed between them. Its tt deck, run again by ngspice alone with ``.option
acct`` and signoff's start-up file (2026-12-22), gave the same measures to the last
digit, 115,731 time points (31,625 rejected), 473,249 Newton iterations and 1190 s of
CPU, 844 s of it loading the models. That is 10.3 ms a time point, against 25 ms for
the run of commit e292966 above, which shared the machine. The deck's work is measured
by its time points, 1.18 times those of commit e292966; its CPU time also moves by
about 2.5 times with the machine's load, and a CI run's CPU figure holds only for the
load it ran under.

Idle stages at a rail before the calibration
--------------------------------------------

With the clock started before the calibration (the conversion bench now starts it on
rising edge 12 and calibrates from edge 18), the ff_hot conversion calibrated a_A =
-5.55e-3 against -6.1e-4 at tt, and its unquantized error rose from 0.085 to 0.79 LSB
(``signoff sim signoff/madra.toml conversion --corner ff_hot --samples 0`` on commit
77626d2). With the stage outputs and residues saved, the idle logic was seen passing
residues between the stages with every control low: stage A's output ran to a rail, and
the first offset conversion's residue read -5.2 mV where the run of commit e292966,
whose calibration starts two edges after reset, read -1.4 mV. The offset conversion no
longer started from the state that reset leaves, and a_A took the difference. Why one
sampling phase does not clear it was not examined.

The logic now holds both stages in an offset conversion's first step while idle: the
common mode sampled and the decision forced to 0. The same ff_hot run then calibrated
a_A = -6.1e-4, a_B = -6.7e-4 and an offset of -1.00 LSB (commit 5b1685b, same command).
The logic bench and tb_start check that idle holds these four controls high.

A probe run that ran nothing
----------------------------

A conversion whose clock starts before ``ready`` (the slow-ramp record) first runs the
deck up to the calibration to find the edge it starts on. ``make slow-ramp-record``
stopped at once: ngspice answered "incomplete or empty netlist or no .plot, .print, or
.fourier lines in batch mode; no simulations run!" (build/records/slow-ramp, commit
77626d2), since that deck saved one vector and measured nothing. It now measures
``ready``'s rise, which it saves, and ngspice runs it.

Two benches that simulated the bias generator's schematic
---------------------------------------------------------

The settling and loop benches instantiate madra_bias, as the converter does, but their
cell lists named only madra_mdac, so signoff gave them the generator's schematic
without a note, while every bench that listed it simulated the extraction. Both now
list it. The tt settling time stayed 70.917 ns (``signoff sim signoff/madra.toml
settling --corner tt --samples 0`` on the tree of commit 3cd71b1).
