MADRA stage core, differential loop gain and common-mode reference steps
.param vprobe=1 iprobe=0
.param tstep=200n tstop=1u
.csparam tstep={tstep}
.csparam tstop={tstop}
.options reltol=1e-4

* SUPPLY
Vdd vdd 0 {vdd}

* STATIC SWITCH DRIVE
* A kit inverter driven from a bench level holds each control and its complement, as the stage's
* drivers do.
.subckt static_drive on onb vdd vss level=0
Von von vss {(1-level)*vdd}
Voff voff vss {level*vdd}
Xon von vss vss vdd vdd on sky130_fd_sc_hd__inv_2
Xoff voff vss vss vdd vdd onb sky130_fd_sc_hd__inv_2
.ends static_drive

* ONE CASE
* The stage under test is held in one phase at the outputs it would have there. Its references,
* vcm and bias are its own, so a probe in one case cannot reach another. vcm steps by 10 mV at tstep.
.subckt loop_case outp outn vdd vin=0 r=0 sampling=0 dp_on=0 dz_on=0
Vrefp_src vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 50
Vrefn_src vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 50
Vcm_src vcm_src 0 PWL(0 {vcm} {tstep} {vcm} {tstep+1n} {vcm+10m})
Rcm vcm_src vcm 50
Vinp_src inp_src 0 {vcm+vin/2}
Rinp inp_src inp 50
Vinn_src inn_src 0 {vcm-vin/2}
Rinn inn_src inn 50

Xrst rst rstb vdd 0 static_drive level={sampling}
Xsmp smp smpb vdd 0 static_drive level={sampling}
Xamp amp ampb vdd 0 static_drive level={1-sampling}
Xdp dp dpb vdd 0 static_drive level={dp_on}
Xdz dz dzb vdd 0 static_drive level={dz_on}
* Each case has its own generator, which also biases its next stage. Its ready drives a kit inverter
* and 20 fF of wire, as the logic's input.
Xbias ibias ibias_next 0 ready vdd 0 madra_bias
Xready ready 0 0 vdd vdd ready_b sky130_fd_sc_hd__inv_1
Cready ready 0 20f
Xdut inp inn outp outn fbp fbn vrefp vrefn vcm ibias rst rstb smp smpb 0 vdd 0 vdd dz dzb
+ amp ampb dp dpb 0 vdd vdd 0 madra_mdac

* PROBE
* Both loops break between the op-amp outputs and the far ends of the feedback switches. The voltage
* sources and the current sources are driven in antiphase, one pair at a time.
Vprobe_p fbp outp dc 0 ac {vprobe/2}
Vprobe_n fbn outn dc 0 ac {-vprobe/2}
Iprobe_p 0 fbp dc 0 ac {iprobe/2}
Iprobe_n 0 fbn dc 0 ac {-iprobe/2}

* SUMMING-NODE BIAS
* The summing nodes float while the stage amplifies, so .op and .ac need a DC path. A 100 Mohm
* resistor to the far end of the feedback switch, shifted by half the residue, closes a DC loop that
* puts the outputs at the residue. Its corner is near 1.5 kHz, far below the crossover. It must not
* be larger: the switch junctions leak about 10 pA at 85 C, and through 1 Tohm that pulled the
* summing nodes out of the input range.
Rdc_p xdut.sump shift_p 1e8
Vshift_p shift_p fbp {-r/2}
Rdc_n xdut.sumn shift_n 1e8
Vshift_n shift_n fbn {r/2}

* NEXT STAGE
* In its sampling phase in every case. While the stage under test samples, the real next stage
* amplifies and its sampling switches are open, so the sampling case carries a heavier load than
* the converter does.
Xrst_next rst_next rstb_next vdd 0 static_drive level=1
Xsmp_next smp_next smpb_next vdd 0 static_drive level=1
Xamp_next amp_next ampb_next vdd 0 static_drive level=0
Xnext outp outn next_outp next_outn next_outp next_outn vrefp vrefn vcm ibias_next rst_next rstb_next
+ smp_next smpb_next 0 vdd 0 vdd amp_next ampb_next amp_next ampb_next 0 vdd 0 vdd vdd 0 madra_mdac
* The next stage's two comparators in reset, on thresholds from their own ladder.
Xladder vrefp vrefn th_hi th_lo 0 madra_ladder
Xcomp_hi outp outn th_hi th_lo 0 q_hi qb_hi vdd 0 madra_comparator
Xcomp_lo outp outn th_lo th_hi 0 q_lo qb_lo vdd 0 madra_comparator
.ends loop_case

* CASES
* Amplify phase at the largest residue (+0.8 V in, d = +1) and near +Vref/4 (d = 0).
Xstep step_p step_n vdd loop_case vin=0.8 r=0.8 dp_on=1
Xquarter quarter_p quarter_n vdd loop_case vin=0.1 r=0.2 dz_on=1
* Sampling phase: reset and sampling switches on, inputs near 1.0 and 0.8 V.
Xsampling sampling_p sampling_n vdd loop_case vin=0.2 sampling=1

.control
set wr_singlescale
set wr_vecnames

* LOOP GAIN
ac dec 40 10 10g
let step_v = v(xstep.fbp) - v(xstep.fbn)
let quarter_v = v(xquarter.fbp) - v(xquarter.fbn)
let sampling_v = v(xsampling.fbp) - v(xsampling.fbn)
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 40 10 10g
* ngspice gives each source's current from + to -, so the current from an op-amp output toward its
* feedback side is the negative.
let step_i = i(v.xstep.vprobe_n) - i(v.xstep.vprobe_p)
let quarter_i = i(v.xquarter.vprobe_n) - i(v.xquarter.vprobe_p)
let sampling_i = i(v.xsampling.vprobe_n) - i(v.xsampling.vprobe_p)
let step_v = ac1.step_v
let quarter_v = ac1.quarter_v
let sampling_v = ac1.sampling_v
wrdata loop_step.txt step_v step_i
wrdata loop_quarter.txt quarter_v quarter_i
wrdata loop_sampling.txt sampling_v sampling_i

* COMMON-MODE STEPS
alterparam vprobe=0
alterparam iprobe=0
reset
tran 0.05n $&tstop
let step_cm = (v(step_p) + v(step_n)) / 2
let sampling_cm = (v(sampling_p) + v(sampling_n)) / 2
meas tran step_before find step_cm at=$&tstep
meas tran step_peak max step_cm from=$&tstep to=$&tstop
meas tran sampling_before find sampling_cm at=$&tstep
meas tran sampling_peak max sampling_cm from=$&tstep to=$&tstop
let step_after = step_cm[length(step_cm) - 1]
let sampling_after = sampling_cm[length(sampling_cm) - 1]
let step_over = 100 * (step_peak - step_after) / (step_after - step_before)
let sampling_over = 100 * (sampling_peak - sampling_after) / (sampling_after - sampling_before)
let step_mv = 1000 * (step_after - step_before)
echo "cm_step_mv = $&step_mv"
echo "cm_overshoot_pct = $&step_over"
echo "cm_overshoot_sampling_pct = $&sampling_over"
.endc
.end
