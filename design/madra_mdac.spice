.subckt madra_mdac inp inn outp outn fbp fbn vrefp vrefn vcm ibias rst rstb smp smpb c1r c1rb c1z c1zb c2z c2zb amp ampb dp dpb dn dnb vdd vss
* OP-AMP
* The p-side capacitors drive inn, so outp follows the p-side input.
xamp sumn sump outp outn vcm ibias vdd vss madra_opamp

* CAPACITORS
* C1 and C2 are four separate 125 fF units per side, so each unit draws its own mismatch. 7.76 um
* square is 125 fF at 2 fF/um2 after the kit's 0.15 um growth of each side.
XC1P1 sump b1p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1
XC1P2 sump b1p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1
XC1P3 sump b1p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1
XC1P4 sump b1p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1
XC2P1 sump b2p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1
XC2P2 sump b2p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1
XC2P3 sump b2p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1
XC2P4 sump b2p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1
XC1N1 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1
XC1N2 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1
XC1N3 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1
XC1N4 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1
XC2N1 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1
XC2N2 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1
XC2N3 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1
XC2N4 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1

* RESET
* 8/0.35 LVT gate, about 1.1 kohm at 0.9 V, ss, 1.71 V, -40 C. Part of its channel charge leaves
* through the bottom plates as it opens, and the sampling gates' resistance differs with the input
* level, so that charge leaves an input-dependent residue error: 1.4 mV at tt with a 20 um gate
* and 6 um sampling gates, 0.27 mV at ff, 85 C as drawn here. Its pole with C1 + C2 inside the
* unity-gain loop sets how small it may be.
XRSTPN sump rst fbp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRSTPP sump rstb fbp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRSTNN sumn rst fbn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRSTNP sumn rstb fbn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* STRAY CANCELLATION
* An open reset gate still couples its output end to the summing node (diffusion sidewalls,
* contacts and straps), which scales the residue by C1/(C1 + Cf) and is not calibrated. A gate of
* the same geometry, held off, couples the opposite output to the same summing node, so the two
* strays cancel in the differential residue.
XDUMPN sump vss fbn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDUMPP sump vdd fbn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDUMNN sumn vss fbp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDUMNP sumn vdd fbp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SAMPLING
* 24/0.35 LVT gates, under 550 ohm from 0.5 to 1.3 V at ss, -40 C. They hold the bottom plates
* firmly while the reset gate opens, which cut its input-dependent error by a third against
* 12 um gates at ff, 85 C.
XSMP1PN b1p smp inp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSMP1PP b1p smpb inp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSMP2PN b2p smp inp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSMP2PP b2p smpb inp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSMP1NN b1n smp inn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSMP1NP b1n smpb inn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSMP2NN b2n smp inn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSMP2NP b2n smpb inn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* AMPLIFY
* 10/0.35 LVT gate in the feedback path, under 1.3 kohm at ss, -40 C, a pole near 400 MHz.
XAMPPN b1p amp fbp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XAMPPP b1p ampb fbp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XAMPNN b1n amp fbn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XAMPNP b1n ampb fbn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* REFERENCE AND COMMON-MODE SELECTS
* A switch to vrefp is a lone PMOS and a switch to vrefn a lone NMOS: each has at least 1.2 V of
* gate drive at its reference, where the other polarity would be off. 4/0.35 LVT gives 1.7 kohm
* (PMOS at 1.3 V) and 0.5 kohm (NMOS at 0.5 V) at ss, 1.71 V, -40 C, a time constant under 1 ns with
* the 0.5 pF.
XC1RP b1p c1rb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1RN b1n c1r vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPP b2p dpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPN b2n dp vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNP b2p dn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNN b2n dnb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.35 LVT gates to vcm, about 2.2 kohm at ss, -40 C, where a standard-threshold gate is off.
XC1ZPN b1p c1z vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1ZPP b1p c1zb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2ZPN b2p c2z vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2ZPP b2p c2zb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1ZNN b1n c1z vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1ZNP b1n c1zb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2ZNN b2n c2z vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2ZNP b2n c2zb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends madra_mdac
