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

Final decision taken on a moving output (open)
----------------------------------------------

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
row conversion_d11 stays pending. The netlists of the attempt were kept outside
the project.

Logic controls change close to the top-plate switches
-----------------------------------------------------

The logic changes a control on the clock edge that ends the phase in which it was
last used (stage A's sampling source on the falling edge that ends its sampling
phase), and the change reaches the switches 0.4 to 0.5 ns after the edge, close to
when the top-plate switch of that phase opens (0.5 ns at tt). The conversion bench
passes at every corner, but the margin is small; it goes with the timing work on
the final decision above.

Strobes resolving just before the feedback opens
------------------------------------------------

The edge-order bench (``edges``: the whole converter for four clock cycles, the
logic's outputs from kit inverters, three strobes at about 1 mV of overdrive) on
the clock generator as it was gave a least strobe margin of 0.51 ns at tt and
0.74 ns at ss_cold (``signoff sim signoff/madra.toml edges --corner tt`` and
``--corner ss_cold`` on a copy of commit 25f2171 with the bench added). The worst
was the extra decision: the strobe fires on the clock edge, the comparator parts
its outputs by half the supply about 1.4 ns later at tt, and the late phase that
opens stage B's feedback fell 1.65 ns after the edge (scratch run of the clock
generator alone). The phases now follow the clock through two long-channel
inverters (about 1.65 ns at tt) while the strobes stay on the clock itself. The
least strobe margin is 2.2 ns at tt, 2.7 ns at ss_cold and 1.8 ns at ff_hot
(same bench on the new netlists).

Logic controls racing the top-plate switches
--------------------------------------------

The logic set stage A's sampling source (a_vin, a_cal_off, a_cal_err) on the
falling edge that ends stage A's sampling phase, and its force pair on the rising
edge that ends its amplify phase, so each change reached the stage 0.5 ns after an
edge whose top-plate switch opened 0.6 ns after it (1.65 ns for the late phase).
With the phases delayed as above, every such change would have arrived inside the
phase it was meant to follow. Each control now changes on the other edge, half a
period away from the top-plate edge of the phase it last served and more than 5 ns
before the phase it serves next begins, and every switch it drives is gated by
that phase. The input mux, the one control path that was not gated, now conducts
only while its stage samples, so a change of the sampling source cannot kick the
residue that the other stage is sampling. The least control margin is 6.1 ns at
tt, 7.5 ns at ss_cold and 5.1 ns at ff_hot (edges bench).
