.subckt madra_opamp inp inn outp outn vocm ibias vdd vss
* UNIT COPIES
* m= stays on the mirrors and current sources below, whose mismatch moves only the op-amp's offset
* (stored and cancelled by the unity-gain sampling phase) or its currents by a few percent. ngspice
* gives all copies of one instance a single draw, so each also carries mult= of the same count,
* which the kit's models use to size that draw for the whole set rather than for one unit. The
* input pair and the common-mode pair, whose matching sets a figure, are separate instances.

* BIAS
* Two 2/1 units of 5 uA; every NMOS mirror is built of this unit so that narrow-width
* effects cancel in the ratios.
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* Ten units, 50 uA of tail.
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
* One unit, 5 uA for each bias branch.
XMB1 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* LVT PMOS unit, 4/1 at 1.25 uA/um, 5 uA, the reference of the second-stage loads.
XMPR vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPS vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FOLD SOURCE GATE
* Low-voltage cascode diode: XMPF sits at the drain voltage of the fold sources, so they mirror it
* to within a few percent. The fold sources and their diodes are standard-threshold PMOS because
* their 1 V of gate drive leaves room for the cascode under the diode at every corner; an LVT
* diode has only 0.35 V at ff, 85 C.
XMB3 vbf ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Standard PMOS unit, 4/1 at 1.25 uA/um, 5 uA.
XMPF xf vbf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA at the density of XM5P.
XMPFC vbf vbpc xf vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS CASCODE GATE
* Replica of XM10P at its current density.
XMNC vbnc vbnc vbnm vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* About 50 kohm, so the sinks keep 0.25 V of drain voltage.
XRNC vbnm vss vss sky130_fd_pr__res_high_po w=0.35 l=49 mult=1

* PMOS CASCODE GATE
* About 80 kohm, so the fold sources keep 0.4 V of drain voltage and mirror XMCD closely.
XRPC vdd vbpm vss sky130_fd_pr__res_high_po w=0.35 l=79 mult=1
* Replica of XM5P at its current density.
XMPC vbpc vbpc vbpm vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INPUT PAIR
* Each side is two separate 10/0.5 LVT devices so that their mismatch is drawn apart.
* LVT keeps the tail above 0.25 V at ss, -40 C with the inputs at 0.9 V.
XM1PA f1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1PB f1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1NA f1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1NB f1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FOLD SOURCES
* Fixed 20 uA, four units as XMPF. It stays below the 25 uA sink, so the first-stage outputs fall
* when the input pair and the common-mode amplifier are both off at power-up.
XM7PA f1p vbf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XM7NA f1n vbf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* Three units as XMCD, 30 uA when the common-mode loop is balanced.
XM7PB f1p vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 mult=3
XM7NB f1n vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 mult=3

* CASCODES
* 25 uA at 1 uA/um.
XM5P o1p vbpc f1p vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM5N o1n vbpc f1n vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
* 25 uA, five times the replica XMNC.
XM10P o1p vbnc s1p vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM10N o1n vbnc s1n vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Five units, 25 uA.
XM9P s1p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XM9N s1n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5

* SECOND STAGE
* 100 uA at about 0.1 V of overdrive; its 0.75 V gate keeps the folded cascode well saturated.
XM11P outp o1p vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM11N outn o1n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 20 PMOS units, 100 uA; at 1.25 uA/um it stays saturated with the output at 1.3 V and 1.71 V.
XM13P outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20
XM13N outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20

* COMPENSATION
* About 2.2 kohm, three times 1/gm of the second stage: the zero lies near 80 MHz in the left
* half-plane and keeps the unity-gain loop of the sampling phase above 70 deg.
XRZP o1p zp vss sky130_fd_pr__res_high_po w=0.69 l=3.55 mult=1
XRZN o1n zn vss sky130_fd_pr__res_high_po w=0.69 l=3.55 mult=1
* 1.3 pF with gm of the input pair sets the gain-bandwidth; the loop crosses 0 dB at 63 MHz at tt
* with 1.5 pF of load.
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 mult=1
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 mult=1

* COMMON-MODE SENSE
* About 150 kohm each, four times the output resistance of the second stage.
XRSP outp cms vss sky130_fd_pr__res_high_po w=0.35 l=150 mult=1
XRSN outn cms vss sky130_fd_pr__res_high_po w=0.35 l=150 mult=1
* 100 fF across each resistor. The resistor ends and the amplifier gate put about 12 fF on cms, and
* against 200 fF of sense that leaves a 6% step in the sense gain near 10 MHz; with 40 fF the step
* was 20% and the output common mode overshot 5%.
XCSP outp cms sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1
XCSN outn cms sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1

* COMMON-MODE AMPLIFIER
* Four units, 20 uA.
XMCT ctail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
* Narrow LVT pair: low gm/Id sets the common-mode crossover near 20 MHz with the 3:1 mirror.
* Each side is two 1/0.5 devices, drawn as a common-centroid quad.
XMC1A vcmfb cms ctail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1B vcmfb cms ctail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2A cref vocm ctail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2B cref vocm ctail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Low-voltage cascode diode, so XM7PB sees the same drain voltage and mirrors it 3:1.
XMCD xc vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCDC vcmfb vbpc xc vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Matches the load of XMC1.
XMCR xr cref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCRC cref vbpc xr vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends madra_opamp
