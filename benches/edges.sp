MADRA edge order: strobes against feedback phases, logic controls against their phases
.param period={1/fclk}
.param start=50n
.param tstop={start+4*period+12n}
.csparam tstop={tstop}
* Logic outputs change this long after their clock edge.
.param logic=0.5n

* SUPPLY, REFERENCES, CLOCK
Vdd vdd 0 {vdd}
Vrefp_src vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 50
Vrefn_src vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 50
Vcm_src vcm_src 0 {vcm}
Rcm vcm_src vcm 50
Vclk clk_src 0 PULSE(0 {vdd} {start} 0.5n 0.5n {period/2-0.5n} {period})
Rclk clk_src clk 50

* INPUT
* Each conversion samples a new input, chosen so that one strobe of each kind looks at about 1 mV of
* overdrive: 0.1005 V gives r1 = 0.201 V at stage B's strobe, 0.05025 V gives a final residue of
* 0.201 V at the extra strobe, and 0.201 V sits 1 mV above stage A's upper threshold. The three
* strobes saw overdrives within 1.3 mV at tt and ss_cold.
.param vin1=0.1005 vin2=0.05025 vin3=0.201
.param tin1={start+period/2+20n} tin2={tin1+period} tin3={tin2+period}
Vinp_src vinp_src 0 PWL(0 {vcm} {tin1} {vcm} {tin1+5n} {vcm+vin1/2} {tin2} {vcm+vin1/2} {tin2+5n} {vcm+vin2/2}
+ {tin3} {vcm+vin2/2} {tin3+5n} {vcm+vin3/2})
Rinp vinp_src vinp 100
Vinn_src vinn_src 0 PWL(0 {vcm} {tin1} {vcm} {tin1+5n} {vcm-vin1/2} {tin2} {vcm-vin1/2} {tin2+5n} {vcm-vin2/2}
+ {tin3} {vcm-vin2/2} {tin3+5n} {vcm-vin3/2})
Rinn vinn_src vinn 100

* LOGIC OUTPUTS
* Each control comes from a kit inverter, as from a logic gate, and toggles at the clock edges that
* the logic uses for it: stage A's sampling controls and stage B's force on rising edges, stage A's
* force, stage B's sampling controls and final on falling edges. Each toggles where no strobe that
* is measured depends on it. One level change a line: from the level l0 to 1 - l0 at t1, back at t2.
.subckt logic_pin out vdd t1=1 t2=1 l0=0
Vpin pin 0 PWL(0 {(1-l0)*vdd} {t1} {(1-l0)*vdd} {t1+0.1n} {l0*vdd} {t2} {l0*vdd} {t2+0.1n} {(1-l0)*vdd})
Xinv pin 0 0 vdd vdd out sky130_fd_sc_hd__inv_1
.ends logic_pin
.param rise0={start+logic} fall0={start+period/2+logic}
Xa_vin a_vin vdd logic_pin t1={rise0+period} t2=1
Xa_cale a_cale vdd logic_pin t1={rise0} t2={rise0+period}
Xa_calo a_calo vdd logic_pin t1={rise0+4*period} t2=1
Xa_fen a_fen vdd logic_pin t1={fall0} t2={fall0+period}
Xa_fval a_fval vdd logic_pin t1={fall0} t2={fall0+period}
Xb_calo b_calo vdd logic_pin t1={fall0} t2={fall0+period}
Xb_cale b_cale vdd logic_pin t1={fall0+3*period} t2=1
Xb_fen b_fen vdd logic_pin t1={rise0+period} t2={rise0+2*period}
Xb_fval b_fval vdd logic_pin t1={rise0+period} t2={rise0+2*period}
Xfinal final vdd logic_pin t1={fall0+2*period} t2={fall0+3*period}

* CONVERTER
.include "$ROOT/design/madra_stage.spice"
.include "$ROOT/design/madra_adc.spice"
* The decision inputs of the logic and ready each load a kit inverter, as a real logic input would.
* ready also carries 20 fF of wire.
Xadc vinp vinn clk vrefp vrefn vcm a_vin a_calo a_cale a_fen a_fval b_calo b_cale b_fen b_fval final
+ a_hi a_lo b_hi b_lo x_hi x_lo 0 ready vdd 0 madra_adc
Xl_ahi a_hi 0 0 vdd vdd l_ahi sky130_fd_sc_hd__inv_1
Xl_alo a_lo 0 0 vdd vdd l_alo sky130_fd_sc_hd__inv_1
Xl_bhi b_hi 0 0 vdd vdd l_bhi sky130_fd_sc_hd__inv_1
Xl_blo b_lo 0 0 vdd vdd l_blo sky130_fd_sc_hd__inv_1
Xl_xhi x_hi 0 0 vdd vdd l_xhi sky130_fd_sc_hd__inv_1
Xl_xlo x_lo 0 0 vdd vdd l_xlo sky130_fd_sc_hd__inv_1
Xl_ready ready 0 0 vdd vdd l_ready sky130_fd_sc_hd__inv_1
Cl_ready ready 0 20f

* OPERATING POINT
* The clock starts low, so stage A starts in its amplify phase, where its summing nodes and input
* nodes have no DC path, and every latch holds a state that nothing sets before the first edges.
* The operating point holds the floating nodes at vcm, where stage A's reset leaves them, and every
* latch low, and releases them at the first time point. Left to the solver, the operating point
* failed at sf, 1.71 V, -40 C, and at ss_cold it left the select flop at 0.48 V.
.ic v(xadc.xa.xmdac.sump)={vcm} v(xadc.xa.xmdac.sumn)={vcm} v(xadc.xa.inp)={vcm} v(xadc.xa.inn)={vcm}
.ic v(xadc.xa.qhi)=0 v(xadc.xa.qlo)=0 v(xadc.xb.qhi)=0 v(xadc.xb.qlo)=0
+ v(xadc.xa.lhi_x)=0 v(xadc.xa.llo_x)=0 v(xadc.xa.lxhi_x)=0 v(xadc.xa.lxlo_x)=0
+ v(xadc.xb.lhi_x)=0 v(xadc.xb.llo_x)=0 v(xadc.xb.lxhi_x)=0 v(xadc.xb.lxlo_x)=0
* slave node of the kit flop that holds final_q, low as the logic's final
.ic v(xadc.xclockgen.xfinal.a_891_413#)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* reltol 1e-4 with 1 ns steps gave every margin within 0.03 ns of a run with 20 ps steps at tt, in a
* quarter of its time; the default reltol misplaced the phase edges by up to 0.5 ns.
option klu reltol=1e-4
save v(clk) v(xadc.p1) v(xadc.p2) 
+ v(xadc.xa.amp) v(xadc.xb.amp) v(xadc.xa.rst) v(xadc.xb.rst) v(xadc.stra) v(xadc.strb) v(xadc.strx)
+ v(xadc.xa.xcomp_hi.outa) v(xadc.xa.xcomp_hi.outb) v(xadc.xa.xcomp_lo.outa) v(xadc.xa.xcomp_lo.outb)
+ v(xadc.xb.xcomp_hi.outa) v(xadc.xb.xcomp_hi.outb) v(xadc.xb.xcomp_lo.outa) v(xadc.xb.xcomp_lo.outb)
+ v(xadc.xa.cinp) v(xadc.xa.cinn) v(xadc.xb.cinp) v(xadc.xb.cinn) v(xadc.th_hi) v(xadc.th_lo) v(xadc.selb)
+ v(xadc.xa.dsel_p) v(xadc.xa.dsel_n) v(xadc.xa.dsel_z) v(xadc.xb.dsel_p) v(xadc.xb.dsel_n) v(xadc.xb.dsel_z)
+ v(xadc.a_vin_d) v(xadc.a_calo_d) v(xadc.a_cale_d) v(xadc.a_fen_d) v(xadc.a_fval_d)
+ v(xadc.b_calo_d) v(xadc.b_cale_d) v(xadc.b_fen_d) v(xadc.b_fval_d)
tran 0.1n $&tstop 0 1n
wrdata edges.txt v(clk) v(xadc.p1) v(xadc.p2) 
+ v(xadc.xa.amp) v(xadc.xb.amp) v(xadc.xa.rst) v(xadc.xb.rst) v(xadc.stra) v(xadc.strb) v(xadc.strx)
+ v(xadc.xa.xcomp_hi.outa) v(xadc.xa.xcomp_hi.outb) v(xadc.xa.xcomp_lo.outa) v(xadc.xa.xcomp_lo.outb)
+ v(xadc.xb.xcomp_hi.outa) v(xadc.xb.xcomp_hi.outb) v(xadc.xb.xcomp_lo.outa) v(xadc.xb.xcomp_lo.outb)
+ v(xadc.xa.cinp) v(xadc.xa.cinn) v(xadc.xb.cinp) v(xadc.xb.cinn) v(xadc.th_hi) v(xadc.th_lo) v(xadc.selb)
+ v(xadc.xa.dsel_p) v(xadc.xa.dsel_n) v(xadc.xa.dsel_z) v(xadc.xb.dsel_p) v(xadc.xb.dsel_n) v(xadc.xb.dsel_z)
+ v(xadc.a_vin_d) v(xadc.a_calo_d) v(xadc.a_cale_d) v(xadc.a_fen_d) v(xadc.a_fval_d)
+ v(xadc.b_calo_d) v(xadc.b_cale_d) v(xadc.b_fen_d) v(xadc.b_fval_d)
.endc
.end
