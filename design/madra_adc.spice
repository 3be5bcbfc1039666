.subckt madra_adc vinp vinn clk vrefp vrefn vcm a_vin a_calo a_cale a_fen a_fval
+ b_calo b_cale b_fen b_fval final a_hi a_lo b_hi b_lo x_hi x_lo pd ready vdd vss

* REFERENCES AND BIAS
Xladder vrefp vrefn th_hi th_lo vss madra_ladder
Xbias ib_a ib_b pd_d ready vdd vss madra_bias

* CLOCKS
Xclockgen clk final_d p1 p1b p1e p1eb p2 p2b p2e p2eb stra strb strn strx selb selbb vdd vss
+ madra_clockgen

* LOGIC INPUT DRIVERS
* Every control from the logic enters through a kit buffer, so the stages see real edges.
Xd_avin a_vin vss vss vdd vdd a_vin_d sky130_fd_sc_hd__buf_1
Xd_acalo a_calo vss vss vdd vdd a_calo_d sky130_fd_sc_hd__buf_1
Xd_acale a_cale vss vss vdd vdd a_cale_d sky130_fd_sc_hd__buf_1
Xd_afen a_fen vss vss vdd vdd a_fen_d sky130_fd_sc_hd__buf_1
Xd_afval a_fval vss vss vdd vdd a_fval_d sky130_fd_sc_hd__buf_1
Xd_bcalo b_calo vss vss vdd vdd b_calo_d sky130_fd_sc_hd__buf_1
Xd_bcale b_cale vss vss vdd vdd b_cale_d sky130_fd_sc_hd__buf_1
Xd_bfen b_fen vss vss vdd vdd b_fen_d sky130_fd_sc_hd__buf_1
Xd_bfval b_fval vss vss vdd vdd b_fval_d sky130_fd_sc_hd__buf_1
Xd_final final vss vss vdd vdd final_d sky130_fd_sc_hd__buf_1
Xd_pd pd vss vss vdd vdd pd_d sky130_fd_sc_hd__buf_1

* STAGE A
* Samples vin or stage B's output in phase 1 and amplifies in phase 2; its comparators
* never look at its own output.
Xa vinp vinn outp_b outn_b a_vin_d outp_a outn_a vrefp vrefn vcm th_hi th_lo ib_a
+ p1 p1b p1e p1eb p2 p2b stra stra vss vss vdd a_calo_d a_cale_d a_fen_d a_fval_d
+ a_hi a_lo a_xhi a_xlo vdd vss madra_stage

* STAGE B
* Always samples stage A's output, in phase 2; its comparators turn to its own output
* for the final decision while selb is high.
Xb outp_a outn_a vcm vcm vdd outp_b outn_b vrefp vrefn vcm th_hi th_lo ib_b
+ p2 p2b p2e p2eb p1 p1b strb strn strx selb selbb b_calo_d b_cale_d b_fen_d b_fval_d
+ b_hi b_lo x_hi x_lo vdd vss madra_stage

* wire load, estimated: the residue lines between the stages
Cw_ap outp_a vss 30f
Cw_an outn_a vss 30f
Cw_bp outp_b vss 30f
Cw_bn outn_b vss 30f
.ends madra_adc
