.subckt madra_clockgen clk final p1 p1b p1e p1eb p2 p2b p2e p2eb stra strb strn strx selb selbb vdd vss
* DEVICE SIZES
* Static gates use single-finger standard-threshold devices at minimum length: 0.65/1.0 um
* (n/p) where a gate drives one or two gates, 1.3/2.0 um where it drives a chain or a fan-out of
* four, and 2.6/4.0 um where it drives an output (100 to 200 fF of switch drivers and wire, edges
* under 0.6 ns at ss_cold). NOR pull-ups are 2.0 um per series device to match an inverter.

* CLOCK INPUT
* 1.3/2.0 um: the clock fans out to both NOR gates, the strobe gates and the delay line.
XMCLKNn clkn clk vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMCLKNp clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCLKPn clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMCLKPp clkp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NON-OVERLAP
* Each phase may rise only after the other late phase has fallen at its output pin and
* the gap delay has run out, so a heavier load on p1 or p2 widens the gap instead of closing it.
XMRAW1na raw1 clkn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMRAW1nb raw1 gap2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMRAW1pa raw1_x clkn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRAW1pb raw1 gap2 raw1_x vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRAW2na raw2 clkp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMRAW2nb raw2 gap1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMRAW2pa raw2_x clkp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRAW2pb raw2 gap1 raw2_x vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE 1
* early1 opens the top-plate switches. Its falling edge runs through two delays: lead1 fires the
* strobe of the comparators that read this stage's input, once the top plate is open, and lag1
* lets the late phase (bottom plate, feedback) fall only after they have resolved. lead1: 0.42/1.5
* and 0.42/0.75 um inverters, about 1.1 ns at tt. lag1 and the gap: 0.42/2.7 and 0.42/1.35 um,
* about 3.5 ns each at tt.
XME1An early1_n raw1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XME1Ap early1_n raw1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME1Bn early1 early1_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XME1Bp early1 early1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLD1An lead1a early1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLD1Ap lead1a early1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLD1Bn lead1 lead1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLD1Bp lead1 lead1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLG1An lag1a lead1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLG1Ap lag1a lead1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLG1Bn lag1 lag1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLG1Bp lag1 lag1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLT1na late1_n early1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMLT1nb late1_n lag1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMLT1pa lt1_x early1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLT1pb late1_n lag1 lt1_x vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGP1An gap1a p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGP1Ap gap1a p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGP1Bn gap1 gap1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGP1Bp gap1 gap1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1ENn p1e_n early1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMP1ENp p1e_n early1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1En p1e p1e_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMP1Ep p1e p1e_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1EBn p1eb early1 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMP1EBp p1eb early1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1Nn p1 late1_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMP1Np p1 late1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1In late1 late1_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMP1Ip late1 late1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1Bn p1b late1 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMP1Bp p1b late1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PHASE 2
XME2An early2_n raw2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XME2Ap early2_n raw2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME2Bn early2 early2_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XME2Bp early2 early2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLD2An lead2a early2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLD2Ap lead2a early2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLD2Bn lead2 lead2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLD2Bp lead2 lead2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLG2An lag2a lead2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLG2Ap lag2a lead2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLG2Bn lag2 lag2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLG2Bp lag2 lag2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLT2na late2_n early2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMLT2nb late2_n lag2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMLT2pa lt2_x early2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLT2pb late2_n lag2 lt2_x vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGP2An gap2a p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGP2Ap gap2a p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGP2Bn gap2 gap2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGP2Bp gap2 gap2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2ENn p2e_n early2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMP2ENp p2e_n early2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2En p2e p2e_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMP2Ep p2e p2e_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2EBn p2eb early2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMP2EBp p2eb early2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2Nn p2 late2_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMP2Np p2 late2_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2In late2 late2_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMP2Ip late2 late2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2Bn p2b late2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMP2Bp p2b late2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STROBE DELAY LINE
* Eight weak long-channel inverters delay the clock by about 40 ns; the tap after two
* stages gives the select delay. The NMOS at 0.42/6 um and the LVT PMOS at 0.42/3 um load each
* other with about 30 fF, about 5 ns a stage.
XMDLY1n dly1 clkp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY1p dly1 clkp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY2n dly2 dly1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY2p dly2 dly1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY3n dly3 dly2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY3p dly3 dly2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY4n dly4 dly3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY4p dly4 dly3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY5n dly5 dly4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY5p dly5 dly4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY6n dly6 dly5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY6p dly6 dly5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY7n dly7 dly6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY7p dly7 dly6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY8n dly8 dly7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY8p dly8 dly7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Minimum inverters square up the slow edges; a larger input would load the line.
XMEND1n late40_n dly8 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMEND1p late40_n dly8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEND2n late40 late40_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMEND2p late40 late40_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTAP1n late10_n dly2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMTAP1p late10_n dly2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTAP2n late10 late10_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMTAP2p late10 late10_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STROBES
* strn rises when lead2 falls, about 1.1 ns after the top plates of phase 2 have opened, and stays
* high until the line catches up with the rising edge; stra likewise from lead1.
XMSTRNna strn_raw lead2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMSTRNnb strn_raw late40 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMSTRNpa strn_x lead2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTRNpb strn_raw late40 strn_x vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTRAna stra_raw lead1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMSTRAnb stra_raw late40_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMSTRApa stra_x lead1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTRApb stra_raw late40_n stra_x vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTRXna strx_n stra_raw strx_x vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMSTRXnb strx_x final_q vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMSTRXpa strx_n stra_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSTRXpb strx_n final_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSTRXIn strx_raw strx_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMSTRXIp strx_raw strx_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSTRBna strb_n strn_raw vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMSTRBnb strb_n strx_raw vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMSTRBpa strb_x strn_raw vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTRBpb strb_n strx_raw strb_x vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTRBIn strb_raw strb_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMSTRBIp strb_raw strb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBSTRA1n stra_i stra_raw vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMBSTRA1p stra_i stra_raw vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBSTRA2n stra stra_i vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMBSTRA2p stra stra_i vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBSTRN1n strn_i strn_raw vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMBSTRN1p strn_i strn_raw vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBSTRN2n strn strn_i vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMBSTRN2p strn strn_i vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBSTRX1n strx_i strx_raw vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMBSTRX1p strx_i strx_raw vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBSTRX2n strx strx_i vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMBSTRX2p strx strx_i vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBSTRB1n strb_i strb_raw vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMBSTRB1p strb_i strb_raw vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBSTRB2n strb strb_i vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMBSTRB2p strb strb_i vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MUX SELECT
* The kit's minimum flip-flop latches final: final is settled long before the edge.
* final_q changes just after the rising edge while late10 is still low, so the select cannot
* glitch. It rises about 10 ns after the rising edge and falls about 10 ns after the falling edge,
* each time after the strobe on that edge has resolved.
Xfinal clkp final vss vss vdd vdd final_q sky130_fd_sc_hd__dfxtp_1
XMSELna sel_n final_q sel_x vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMSELnb sel_x late10 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMSELpa sel_n final_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSELpb sel_n late10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSELIn sel_raw sel_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMSELIp sel_raw sel_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSELB1n sel_i sel_raw vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMSELB1p sel_i sel_raw vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSELB2n selb sel_i vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMSELB2p selb sel_i vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSELBBn selbb sel_raw vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMSELBBp selbb sel_raw vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
* Estimated wire loads of the feedback routes and of the longer internal nets.
CWgap1 gap1 vss 5f
CWgap2 gap2 vss 5f
CWlate40 late40 vss 5f
CWlate40n late40_n vss 5f
.ends madra_clockgen
