.subckt madra_bias ib_a ib_b pd ready vdd vss
* CORE
* Unit NMOS at 4/2 um sits in moderate inversion at 10 uA; the long channel keeps the 1:4 ratio
* and the mirrors insensitive to drain voltage.
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Four units equal to XMN1, drawn apart so each keeps its own mismatch: the 1:4 ratio of the beta multiplier.
XMN2A vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2B vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* About 9 kohm sets 10 uA at tt; 0.69 um width keeps the width error of the poly small.
XR degen vss vss sky130_fd_pr__res_high_po w=0.69 l=18 mult=1
* LVT mirror at 12/2 um needs only 0.73 V (0.9 V at ss_cold) source to gate, so the NMOS diode
* keeps headroom at 1.71 V; the standard PMOS would need 1.24 V.
XMP3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Same size as XMP3 for the 1:1 core mirror.
XMP4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* OUTPUTS
* Same size as XMP4 for 10 uA out; L = 2 um gives about 2 Mohm, 2.8% over 0.4 to 1.0 V at the output.
XMPA ib_a vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Same as XMPA.
XMPB ib_b vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* START-UP
* Minimum width and 20 um length limit the pull-up to about 0.6 uA, the only current left once the core runs.
XMPU sense pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Same size as XMN1, so it sinks about 10 uA once the core runs and holds sense within 10 mV of vss.
XMSN sense vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/0.5 um is enough to drag vbp down and lift vbn within a few hundred ns against the decoupling.
XMST vbp sense vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECOUPLING
* The 0.5 pF caps tie vbp to vdd and vbn to vss, so a supply step moves neither gate drive. They also
* hold the core off through a supply ramp, so only the start-up device brings it up in time.
XCP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1
XCN vbn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1

* POWER-DOWN
* pd also turns off XMPU. Every power-down device has L = 0.5 um, which keeps its own leakage at
* ff, 85 C under 0.1 nA.
XMAWN awake pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAWP awake pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFP vbp awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFN vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFS sense pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The op-amps' bias diodes are pulled to vss, so the leakage of XMPA and XMPB cannot bias them.
XMOFFA ib_a pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFB ib_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SUPPLY CHECK
* headroom sits one LVT diode below vdd, and XMCN compares it with vbn. low_supply stays high until
* vdd exceeds the core's own two gate drives, where every core device has its headroom. The check
* runs at I/8 on 4 um lengths, four times the area of 2 um devices, to halve its mismatch. XMHD runs
* at a quarter of the current density of XMP4, which keeps the trip point near 1.6 V at ss, -40 C.
XMHD headroom headroom vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMHN headroom vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN low_supply headroom vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP low_supply vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* A second I/8 pull-up until ready rises, so vdd must fall back below the trip point before
* low_supply returns.
XMHP hysteresis vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMHS low_supply ready hysteresis vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* READY DELAY
* About I/60 charges delay from release until it comes within one PMOS gate drive of vdd, where
* XMTP gives way to XMTN. The charge needed grows with vdd - |Vth| where the current grows, which
* narrows the spread of the delay between corners.
XMCH delay vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRS delay sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRL delay low_supply vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRP delay pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCD delay vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=1
* XMTP at 2/0.5 um against I/16 in XMTN gives way within a few tens of mV of its threshold.
XMTP counting delay vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN counting vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
* Once ready is high a second I/16 holds counting low, so the edge is regenerative. On a 1 ms
* supply ramp ready can still fall once before vdd reaches its range.
XMTH held vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMTS counting ready held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SUPPLY SLOPE
* The current through XCR while vdd rises, four times over, drains delay faster than XMCH fills it,
* so the count waits for the end of ramps of 10 us or less. That current scales with the slope, so
* on slower ramps the count can end before vdd is in range. The output current keeps rising with vdd
* while it ramps.
XCR vdd slope sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1
XMSD slope slope vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSM drained slope vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
* Off once counting falls, so supply ripple cannot drain delay while ready is high.
XMSG delay counting drained vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* After a ramp, slope settles through XMSD for tens of us, so it is grounded in power-down to keep
* that tail out of the standby current.
XMOFFR slope pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT
* NOR of pd and counting, so pd takes ready low without waiting for the delay.
XMOP1 ready_p pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP2 ready counting ready_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON1 ready pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMON2 ready counting vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends madra_bias
