.subckt peak_detector outp outn vb vref rst det ref vdd vss

* RESET BUFFER
XMR1N rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; rst sees one small gate pair
XMR1P rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; twice the nfet for balanced edges
XMR2N rsth rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; drives two switch gates
XMR2P rsth rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; twice the nfet for balanced edges

* INPUT COUPLING
* Bottom plates face the tank, so their parasitic loads the tank and not the
* follower gates.
XCCP gp outp sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2  ; 250 fF, the gate keeps about 89% of the swing
XCCN gn outn sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2  ; matched to XCCP
XRBP vb gp vss sky130_fd_pr__res_high_po w=0.35 l=49.2  ; 50 kOhm, 13 ns with the gate node
XRBN vb gn vss sky130_fd_pr__res_high_po w=0.35 l=49.2  ; matched to XRBP

* FOLLOWERS
XMFP vdd gp det vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; weak inversion at its peak current
XMFN vdd gn det vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; matched to XMFP
XCHD det vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  ; 0.5 pF, droops under 1 mV between peaks

* REPLICA
* Its gate sees the same divider as a follower gate, with the coupling plate
* on vdd in place of the tank.
XCCR gr vdd sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2  ; matched to XCCP
XRBR vref gr vss sky130_fd_pr__res_high_po w=0.35 l=49.2  ; matched to XRBP
XMFR vdd gr ref vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; follower length, width sets the flip
XCHR ref vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  ; matched to XCHD

* BIAS MIRROR
* The unit device carries 2 uA.
XRREF vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=262  ; 262 kOhm sets 4 uA at tt
XMB1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; reference, two units
XMB2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; second reference unit

* BLEEDS
* The replica carries three times the followers' bleed at 7/8 of a follower's
* width, close to the current density that a follower reaches at its peaks.
* This ratio sets the flip amplitude.
XMKD det nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; one unit on det
XMKR1 ref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; three units on ref
XMKR2 ref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; second of three units
XMKR3 ref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; third of three units

* RESET SWITCHES
* Each reset sink is steered, never switched off. It takes two units from its
* hold node during reset and from vdd otherwise, so the sinks stay saturated and
* nbias is not kicked at release. In reset a hold node falls to where its
* followers carry the extra current, about 40 mV below the held peak, and the
* followers stay in weak inversion.
XMSD det rsth resd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; steering only, the sink sets the current
XMSDB vdd rstb resd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; matched to XMSD
XMSR ref rsth resr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; matched to XMSD
XMSRB vdd rstb resr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; matched to XMSD
XMKSD1 resd nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 4 uA in two units
XMKSD2 resd nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; second unit of the det sink
XMKSR1 resr nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matched to XMKSD1
XMKSR2 resr nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matched to XMKSD2

* WIRE LOADS
Cw_outp_plate outp vss 30f ; wire estimate, XCCP bottom plate
Cw_outn_plate outn vss 30f ; wire estimate, XCCN bottom plate
Cw_vdd_plate vdd vss 30f ; wire estimate, XCCR bottom plate
Cw_outp outp vss 5f ; wire estimate
Cw_outn outn vss 5f ; wire estimate
Cw_gp gp vss 3f ; wire estimate
Cw_gn gn vss 3f ; wire estimate
Cw_gr gr vss 3f ; wire estimate
Cw_vb vb vss 5f ; wire estimate
Cw_vref vref vss 3f ; wire estimate
Cw_det det vss 5f ; wire estimate
Cw_ref ref vss 5f ; wire estimate
Cw_nbias nbias vss 5f ; wire estimate
Cw_rstb rstb vss 3f ; wire estimate
Cw_rsth rsth vss 3f ; wire estimate
Cw_resd resd vss 1f ; wire estimate
Cw_resr resr vss 1f ; wire estimate
.ends peak_detector
