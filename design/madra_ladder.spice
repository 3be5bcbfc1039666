.subckt madra_ladder vrefp vrefn th_hi th_lo vss
* LADDER
* Eight 0.35 x 16 um res_high_po of about 17 kohm each (135 kohm in all at tt, near 115 kohm at res low).
* The 6 uA ladder current drops 0.3 mV across each 50 ohm reference source.
XR1 vrefp n1 vss sky130_fd_pr__res_high_po w=0.35 l=16 mult=1
XR2 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=16 mult=1
XR3 n2 th_hi vss sky130_fd_pr__res_high_po w=0.35 l=16 mult=1
XR4 th_hi mid vss sky130_fd_pr__res_high_po w=0.35 l=16 mult=1
XR5 mid th_lo vss sky130_fd_pr__res_high_po w=0.35 l=16 mult=1
XR6 th_lo n6 vss sky130_fd_pr__res_high_po w=0.35 l=16 mult=1
XR7 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l=16 mult=1
XR8 n7 vrefn vss sky130_fd_pr__res_high_po w=0.35 l=16 mult=1

* TAP DECOUPLING
* About 3.9 pF of MIM on each tap. One stage's strobe draws about 15 fC from each tap through its
* threshold pairs, and d1 and d11 share an edge, so both stages draw at once. On 1 pF that pulled
* the thresholds about 10 mV inward at tt while the comparators decided. With about 32 kohm seen
* from a tap it settles from power-up to 0.1 mV in about 1.2 us.
XC1 th_hi vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 mult=1
XC2 th_lo vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 mult=1
.ends madra_ladder
