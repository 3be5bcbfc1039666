.subckt madra_comparator inp inn thp thn clk q qb vdd vss
* CLOCK
* Inverter for the latch tail: the 1 um NMOS turns the 4 um tail on at the strobe edge, inside the
* 1.3 ns that the whole decision takes at ss_cold.
XCKN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3 um standard PMOS: the reset edge is not critical, and standard PMOS leak far less than LVT at ff_hot.
XCKP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* INPUT STAGE
* The signal and threshold pairs share one tail, so each side integrates the sum of its two currents
* and the stage compares (inp - inn) with (thp - thn).
* A 1 um tail integrates longer, so the input pair's gain hides more of the latch mismatch.
XTAIL tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Input devices at 4/0.5 um. At ss_cold a 0.8 V gate is barely above threshold, so the mismatch of
* the device on the higher gate of each side reaches the input almost twice over.
XINP pairn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTHN pairn thn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINN pairp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTHP pairp thp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cascodes hold the pair's drains still while fn and fp fall by a volt, so that swing does not
* couple back into the inputs.
XCASN fn vdd pairn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCASP fp vdd pairp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Minimum precharge devices: the reset phase lasts tens of ns, and a small gate couples little clock into fn and fp.
XPREN fn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPREP fp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* KICKBACK NEUTRALISATION
* The strobe turns the signal devices on from a floating tail, so their channels draw charge from
* inp and inn in step with the input. A device of the same size with its source and drain on clk
* gives that charge back as the strobe rises. The threshold inputs sit on decoupled ladder taps
* and need none.
XNEUP clk inp clk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNEUN clk inn clk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LATCH
* 4 um tail supplies the regeneration current at ss_cold. A standard device here keeps the reset
* phase free of leakage (85 pA at ff_hot, against 0.87 uA with an LVT tail).
XLTAIL ltail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cross-coupled pair at 2 um PMOS and 1 um NMOS: enough gain for a fast latch with little load on the tail.
* The PMOS are LVT because standard ones stretch the decision to 2.8 ns at ss_cold.
* They leak about 0.7 uA at ff_hot while the strobe is high.
XLPA outa outb ltail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB outb outa ltail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um NMOS, half the PMOS width for a balanced latch.
XLNA outa outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB outb outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Reset devices driven by fn and fp hold the outputs low through reset and release the faster
* side first. At 2 um they outweigh the LVT latch PMOS, whose mismatch (15 mV sigma at 2/0.35)
* would otherwise reach the input at 0.4 of its size.
XRSA outa fn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSB outb fp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SR LATCH
* Minimum inverters load the latch nodes lightly and equally.
XSAN seta outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1 um PMOS: it only restores seta during reset.
XSAP seta outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBN setb outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBP setb outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND gates of 1 um devices drive q and qb with their wire loads.
XQP1 q seta vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN1 q seta qstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN2 qstack qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBP1 qb setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBP2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBN1 qb setb qbstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBN2 qbstack q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
* Estimated wire loads of the latch nodes and of the routes to the logic.
CWFN fn vss 2f
CWFP fp vss 2f
CWOA outa vss 2f
CWOB outb vss 2f
CWQ q vss 5f
CWQB qb vss 5f
.ends madra_comparator
