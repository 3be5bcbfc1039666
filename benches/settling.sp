MADRA stage core, residue settling after a full sampling phase
.param half={0.5/fclk}
.param gap=1.5n early=2.5n edge=0.2n
.param tamp={3*half+gap+edge/2}
.param tstop={3*half+1u}
.csparam tamp={tamp}
.csparam tstop={tstop}
* Tight tolerances: the band for a 0.2 V residue is 100 uV, finer than the default reltol resolves.
.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp_src vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 50
Vrefn_src vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 50
Vcm_src vcm_src 0 {vcm}
Rcm vcm_src vcm 50

* SWITCH DRIVERS
* A control and its complement each come from a kit inverter, fed by an ideal bench waveform with
* 0.2 ns edges. The waveform toggles at t1 ... t6, taking levels l0 ... l6 (1 is on).
.subckt phase_drive on onb vdd vss t1=1 t2=2 t3=3 t4=4 t5=5 t6=6 l0=0 l1=0 l2=0 l3=0 l4=0 l5=0 l6=0
Von von vss PWL(0 {(1-l0)*vdd} {t1} {(1-l0)*vdd} {t1+edge} {(1-l1)*vdd} {t2} {(1-l1)*vdd}
+ {t2+edge} {(1-l2)*vdd} {t3} {(1-l2)*vdd} {t3+edge} {(1-l3)*vdd} {t4} {(1-l3)*vdd}
+ {t4+edge} {(1-l4)*vdd} {t5} {(1-l4)*vdd} {t5+edge} {(1-l5)*vdd} {t6} {(1-l5)*vdd} {t6+edge} {(1-l6)*vdd})
Voff voff vss PWL(0 {l0*vdd} {t1} {l0*vdd} {t1+edge} {l1*vdd} {t2} {l1*vdd}
+ {t2+edge} {l2*vdd} {t3} {l2*vdd} {t3+edge} {l3*vdd} {t4} {l3*vdd}
+ {t4+edge} {l4*vdd} {t5} {l4*vdd} {t5+edge} {l5*vdd} {t6} {l5*vdd} {t6+edge} {l6*vdd})
Xon von vss vss vdd vdd on sky130_fd_sc_hd__inv_2
Xoff voff vss vss vdd vdd onb sky130_fd_sc_hd__inv_2
.ends phase_drive

* ONE CASE
* The stage under test samples vin0, amplifies it with decision 0, samples vin1 for a full phase
* and then amplifies it with decision 1 for 1 us. The next stage samples while the stage under test
* amplifies, and amplifies the first residue with its own decision in between, so its C1 bottom
* plates start the measured phase at the far end of the residue swing.
.subckt settle_case outp outn vdd vrefp vrefn vcm vin0=0 vin1=0 dp0=0 dn0=0 dz0=0 dp1=0 dn1=0 dz1=0
+ next_dp=0 next_dn=0 next_dz=0
Vinp_src inp_src 0 PWL(0 {vcm+vin0/2} {2*half-50n} {vcm+vin0/2} {2*half-50n+edge} {vcm+vin1/2})
Rinp inp_src inp 50
Vinn_src inn_src 0 PWL(0 {vcm-vin0/2} {2*half-50n} {vcm-vin0/2} {2*half-50n+edge} {vcm-vin1/2})
Rinn inn_src inn 50

Xrst rst rstb vdd 0 phase_drive t1={half-early} t2={2*half+gap} t3={3*half-early} l0=1 l2=1
Xsmp smp smpb vdd 0 phase_drive t1={half-gap} t2={2*half+gap} t3={3*half-gap} l0=1 l2=1
Xamp amp ampb vdd 0 phase_drive t1={half+gap} t2={2*half-gap} t3={3*half+gap} l1=1 l3=1
Xdp dp dpb vdd 0 phase_drive t1={half+gap} t2={2*half-gap} t3={3*half+gap} l1={dp0} l3={dp1}
Xdn dn dnb vdd 0 phase_drive t1={half+gap} t2={2*half-gap} t3={3*half+gap} l1={dn0} l3={dn1}
Xdz dz dzb vdd 0 phase_drive t1={half+gap} t2={2*half-gap} t3={3*half+gap} l1={dz0} l3={dz1}
* Both stages take their bias from one generator, as in the converter. Its ready drives a kit
* inverter and 20 fF of wire, as the logic's input.
Xbias ibias ibias_next 0 ready vdd 0 madra_bias
Xready ready 0 0 vdd vdd ready_b sky130_fd_sc_hd__inv_1
Cready ready 0 20f
Xdut inp inn outp outn outp outn vrefp vrefn vcm ibias rst rstb smp smpb 0 vdd 0 vdd dz dzb
+ amp ampb dp dpb dn dnb vdd 0 madra_mdac

* NEXT STAGE
Xrst_next rst_next rstb_next vdd 0 phase_drive t1={2*half-early} t2={3*half+gap} l0=1 l2=1
Xsmp_next smp_next smpb_next vdd 0 phase_drive t1={2*half-gap} t2={3*half+gap} l0=1 l2=1
Xamp_next amp_next ampb_next vdd 0 phase_drive t1={2*half+gap} t2={3*half-gap} l1=1
Xdp_next dp_next dpb_next vdd 0 phase_drive t1={2*half+gap} t2={3*half-gap} l1={next_dp}
Xdn_next dn_next dnb_next vdd 0 phase_drive t1={2*half+gap} t2={3*half-gap} l1={next_dn}
Xdz_next dz_next dzb_next vdd 0 phase_drive t1={2*half+gap} t2={3*half-gap} l1={next_dz}
Xnext outp outn next_outp next_outn next_outp next_outn vrefp vrefn vcm ibias_next rst_next rstb_next
+ smp_next smpb_next 0 vdd 0 vdd dz_next dzb_next amp_next ampb_next dp_next dpb_next dn_next dnb_next vdd 0
+ madra_mdac
* The next stage's two comparators, in reset until their strobe at the end of the phase, on
* thresholds from their own ladder.
Xladder vrefp vrefn th_hi th_lo 0 madra_ladder
Xcomp_hi outp outn th_hi th_lo 0 q_hi qb_hi vdd 0 madra_comparator
Xcomp_lo outp outn th_lo th_hi 0 q_lo qb_lo vdd 0 madra_comparator
.ends settle_case

* CASES
* Largest step: +0.8 V in with d = +1 gives +0.8 V out, after a -0.8 V residue. At tt and at
* ss, -40 C its mirror (-0.8 V, d = -1) settled within 0.01 ns of it, the same step after a +0.8 V
* residue 1.5 to 2 ns sooner, and a -0.38 V residue (0.21 V in, d = +1) 23 to 29 ns sooner.
Xstep step_p step_n vdd vrefp vrefn vcm settle_case vin0=-0.8 dn0=1 vin1=0.8 dp1=1 next_dn=1
* Residue near +Vref/4 with d = 0: outputs near 1.0 and 0.8 V.
Xquarter quarter_p quarter_n vdd vrefp vrefn vcm settle_case vin0=-0.1 dz0=1 vin1=0.1 dz1=1 next_dz=1

.control
tran 0.1n $&tstop

* SETTLING TIME
* Each case is measured against its own final value, and a case that never enters the band leaves
* its time undefined, so time_ns cannot be printed from an old value.
let step_diff = v(step_p) - v(step_n)
let step_final = step_diff[length(step_diff) - 1]
let step_error = abs(step_diff - step_final) - 5e-4 * abs(step_final)
meas tran step_cross when step_error=0 fall=last from=$&tamp
let quarter_diff = v(quarter_p) - v(quarter_n)
let quarter_final = quarter_diff[length(quarter_diff) - 1]
let quarter_error = abs(quarter_diff - quarter_final) - 5e-4 * abs(quarter_final)
meas tran quarter_cross when quarter_error=0 fall=last from=$&tamp
let step_ns = (step_cross - tamp) * 1e9
let quarter_ns = (quarter_cross - tamp) * 1e9
let time_ns = step_ns
if quarter_ns > step_ns
  let time_ns = quarter_ns
end
echo "final_step_v = $&step_final"
echo "final_quarter_v = $&quarter_final"
echo "time_step_ns = $&step_ns"
echo "time_quarter_ns = $&quarter_ns"
echo "time_ns = $&time_ns"
.endc
.end
