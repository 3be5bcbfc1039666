MADRA stage core, residue gain and ratio error from settled outputs
.param half={0.5/fclk}
.param gap=1.5n early=2.5n edge=0.2n
.param tamp={3*half+gap+edge/2}
* The next stage's top plate opens an early-phase lead before the end of the half-cycle.
.param tread={4*half-early}
.param tstop={tread+1n}
.csparam tread={tread}
.csparam tstop={tstop}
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
* A control and its complement each come from a kit inverter, fed by a bench waveform with 0.2 ns
* edges. The waveform toggles at t1 ... t3, taking levels l0 ... l3 (1 is on).
.subckt phase_drive on onb vdd vss t1=1 t2=2 t3=3 l0=0 l1=0 l2=0 l3=0
Von von vss PWL(0 {(1-l0)*vdd} {t1} {(1-l0)*vdd} {t1+edge} {(1-l1)*vdd} {t2} {(1-l1)*vdd}
+ {t2+edge} {(1-l2)*vdd} {t3} {(1-l2)*vdd} {t3+edge} {(1-l3)*vdd})
Voff voff vss PWL(0 {l0*vdd} {t1} {l0*vdd} {t1+edge} {l1*vdd} {t2} {l1*vdd}
+ {t2+edge} {l2*vdd} {t3} {l2*vdd} {t3+edge} {l3*vdd})
Xon von vss vss vdd vdd on sky130_fd_sc_hd__inv_2
Xoff voff vss vss vdd vdd onb sky130_fd_sc_hd__inv_2
.ends phase_drive

* ONE CASE
* The stage amplifies a zero residue, samples vin for a full phase and amplifies it with the
* decision given (dp, dn or dz) for a normal amplify phase. The next stage samples its output. The
* comparators that also load the output in the converter are left out: the figure is read from
* settled outputs, which their few fF do not move.
.subckt residue_case outp outn vdd vrefp vrefn vcm vin=0 dp1=0 dn1=0 dz1=0
Vinp_src inp_src 0 PWL(0 {vcm} {2*half-50n} {vcm} {2*half-50n+edge} {vcm+vin/2})
Rinp inp_src inp 50
Vinn_src inn_src 0 PWL(0 {vcm} {2*half-50n} {vcm} {2*half-50n+edge} {vcm-vin/2})
Rinn inn_src inn 50

Xrst rst rstb vdd 0 phase_drive t1={half-early} t2={2*half+gap} t3={3*half-early} l0=1 l2=1
Xsmp smp smpb vdd 0 phase_drive t1={half-gap} t2={2*half+gap} t3={3*half-gap} l0=1 l2=1
Xamp amp ampb vdd 0 phase_drive t1={half+gap} t2={2*half-gap} t3={3*half+gap} l1=1 l3=1
Xdp dp dpb vdd 0 phase_drive t1={half+gap} t2={2*half-gap} t3={3*half+gap} l3={dp1}
Xdn dn dnb vdd 0 phase_drive t1={half+gap} t2={2*half-gap} t3={3*half+gap} l3={dn1}
Xdz dz dzb vdd 0 phase_drive t1={half+gap} t2={2*half-gap} t3={3*half+gap} l1=1 l3={dz1}
* The core alone: each op-amp takes the bias generator's output current at this corner from a
* bench source with the generator's 2 Mohm output resistance.
Ibias vdd ibias {ibias}
Rbias vdd ibias 2Meg
Xdut inp inn outp outn outp outn vrefp vrefn vcm ibias rst rstb smp smpb 0 vdd 0 vdd dz dzb
+ amp ampb dp dpb dn dnb vdd 0 madra_mdac

* NEXT STAGE
Xrst_next rst_next rstb_next vdd 0 phase_drive t1={2*half-early} t2={3*half+gap} l0=1 l2=1
Xsmp_next smp_next smpb_next vdd 0 phase_drive t1={2*half-gap} t2={3*half+gap} l0=1 l2=1
Xamp_next amp_next ampb_next vdd 0 phase_drive t1={2*half+gap} t2={3*half-gap} l1=1
Xdz_next dz_next dzb_next vdd 0 phase_drive t1={2*half+gap} t2={3*half-gap} l1=1
Ibias_next vdd ibias_next {ibias}
Rbias_next vdd ibias_next 2Meg
Xnext outp outn next_outp next_outn next_outp next_outn vrefp vrefn vcm ibias_next rst_next rstb_next
+ smp_next smpb_next 0 vdd 0 vdd dz_next dzb_next amp_next ampb_next 0 vdd 0 vdd vdd 0
+ madra_mdac
.ends residue_case

* CASES
* Two inputs with d = +1 give the slope G (2 + a); one of them again with d = 0 gives G (1 + a) Vref.
Xlow low_p low_n vdd vrefp vrefn vcm residue_case vin=0.3 dp1=1
Xhigh high_p high_n vdd vrefp vrefn vcm residue_case vin=0.7 dp1=1
Xzero zero_p zero_n vdd vrefp vrefn vcm residue_case vin=0.3 dz1=1

.control
set num_threads=1
save v(low_p) v(low_n) v(high_p) v(high_n) v(zero_p) v(zero_n) v(vrefp) v(vrefn)
tran 0.1n $&tstop

* RESIDUES AT THE NEXT STAGE'S SAMPLING INSTANT
let low = v(low_p) - v(low_n)
let high = v(high_p) - v(high_n)
let zero = v(zero_p) - v(zero_n)
let reference = v(vrefp) - v(vrefn)
meas tran r_low find low at=$&tread
meas tran r_high find high at=$&tread
meas tran r_zero find zero at=$&tread
meas tran vref find reference at=$&tread
let slope = (r_high - r_low) / 0.4
let step = (r_zero - r_low) / vref
let gain = slope - step
let ratio = step / gain - 1
let gain_error_signed = 1 - gain
let gain_error = abs(gain_error_signed)
echo "residue_low_v = $&r_low"
echo "residue_high_v = $&r_high"
echo "residue_zero_v = $&r_zero"
echo "gain = $&gain"
echo "ratio_error = $&ratio"
echo "gain_error_signed = $&gain_error_signed"
echo "gain_error = $&gain_error"
.endc
.end
