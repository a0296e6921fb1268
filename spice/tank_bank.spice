.subckt tank_bank outp outn vtune band0 band1 band2 band3 vdd vss

* SWITCH BIAS STRING
* The switch drivers run from vhi (0.95 vdd) down to von (0.055 vdd), not from
* the rails. A switch gate line rides on the common-mode ripple of its nodes
* (about 50 mV at 0.7 V differential peak), and from a rail that ripple would
* take the driver past 1.98 V at ff_hot. voff holds the off switch nodes at
* 0.30 vdd.
XRD1 vdd vhi vss sky130_fd_pr__res_high_po w=0.35 l=15.9  ; places vhi near 0.95 vdd
XRD2 vhi voff vss sky130_fd_pr__res_high_po w=0.35 l=214  ; 5.4 uA through the string at tt
XRD3 voff von vss sky130_fd_pr__res_high_po w=0.35 l=81.5  ; places von near 0.055 vdd
XRD4 von vss vss sky130_fd_pr__res_high_po w=0.35 l=17.3  ; places von near 0.1 V
XMDO vss voff vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  ; about 0.35 pF gate decoupling on voff
XMDH vss vhi vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  ; as XMDO, on vhi

* VARACTOR GATE BIAS
* A PTAT current runs down a resistor string into a replica of one varactor
* finger, so each slice's gate bias is the replica's Vgs plus a PTAT step and
* does not follow vdd. The top of the string, vgate3, must stay at or below
* about 1.46 V at ss_cold, so that XMPC stays saturated at vdd - 50 mV there.
* XMCL takes part of the string current once vgate3 - vgate1 nears its
* threshold, which happens only at the fast, hot end. It holds vgate3 about
* 80 mV under the plain PTAT law at ff_hot, where slice 3's gate stress is
* highest, and moves it by under 3 mV at tt and not at all at ss_cold.
XMRA nref nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=10 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; reference diode in weak inversion, long against DIBL
XMRB pmirror nref sref vss sky130_fd_pr__nfet_01v8 w=64 l=10 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  ; eight times XMRA, about 78 mV across XRR at tt
XRR sref vss vss sky130_fd_pr__res_high_po w=0.35 l=150  ; 0.5 uA reference at tt
XMPA nref pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16  ; reference mirror
XMPB pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16  ; matched to XMPA
XMPC vgate3 pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7  ; 1 uA string current, weak inversion for 0.1 V of headroom
XMST nref vgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; start-up, off once vgate3 is up
XMREP vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; one varactor finger, the threshold replica
XRS1 vrep vgate1 vss sky130_fd_pr__res_high_po w=0.35 l=350  ; slice 1 transition near vtune 0.35 V at tt
XRS2 vgate1 vgate2 vss sky130_fd_pr__res_high_po w=0.35 l=245  ; slice 2 near 0.6 V
XRS3 vgate2 vgate3 vss sky130_fd_pr__res_high_po w=0.35 l=410  ; slice 3 near 1.0 V, as high as ss_cold allows
XMDG1 vss vgate1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  ; about 1.7 pF, string noise corner near 200 kHz
XMDG2 vss vgate2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  ; as XMDG1
XMDG3 vss vgate3 vss vss sky130_fd_pr__nfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  ; as XMDG1
XMDM vdd pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  ; about 0.8 pF, filters the mirror gate
XMCL vgate1 vgate1 vgate3 vgate3 sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; clamp across the top two steps, own n-well on vgate3

* SLICE 3 P-WELL BIAS
* The p-well follows the replica, about 0.52 V at tt, so it sits near 0.3 vdd
* at tt but falls at ff_hot, where the well junction leaks most. XRW and XCW
* filter it far below 1 MHz, because a move of vwell moves slice 3's threshold.
XRW vrep vwell vss sky130_fd_pr__res_high_po w=0.35 l=1820  ; 2 MOhm, a pole near 45 kHz with XCW
XCW vwell vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF, the largest unit the kit draws

* BIT 0
* A high band bit opens the switch and removes the bit. Its nodes then sit at
* voff, so the junctions stay reverse biased under the normal swing and no
* terminal pair passes 1.98 V up to about 1 V a side at ff_hot. An on switch
* holds its nodes at vss and its gate at vhi.
XMN0A sw0 band0 von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch gate driver, band is static
XMP0A sw0 band0 vhi vhi sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; twice the nfet, own well on vhi
XMN0B bias0 sw0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pulls the nodes to vss while the switch is on
XMN0C voff band0 bias0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; passes voff while the switch is off
XMS0 a0 sw0 b0 vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58  ; 13.5 um per unit, about 50 Ohm on; odd nf keeps a and b junctions equal
XCP0_0 outp a0 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, one LSB of about 46 fF differential after the off residue
XCN0_0 outn b0 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XRA0 a0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=19  ; 20 kOhm, far above the tank resistance seen through the MIM
XRB0 b0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=19  ; 20 kOhm, as bit 0

* BIT 1
XMN1A sw1 band1 von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as bit 0
XMP1A sw1 band1 vhi vhi sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as bit 0
XMN1B bias1 sw1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as bit 0
XMN1C voff band1 bias1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as bit 0
XMS1 a1 sw1 b1 vss sky130_fd_pr__nfet_01v8 w=27.0 l=0.15 nf=3 ad=5.22 as=5.22 pd=37.16 ps=37.16  ; twice bit 0 on three fingers
XCP1_0 outp a1 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCP1_1 outp a1 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCN1_0 outn b1 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCN1_1 outn b1 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XRA1 a1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=19  ; 20 kOhm, as bit 0
XRB1 b1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=19  ; 20 kOhm, as bit 0

* BIT 2
XMN2A sw2 band2 von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as bit 0
XMP2A sw2 band2 vhi vhi sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as bit 0
XMN2B bias2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as bit 0
XMN2C voff band2 bias2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as bit 0
XMS2 a2 sw2 b2 vss sky130_fd_pr__nfet_01v8 w=54.0 l=0.15 nf=5 ad=9.396 as=9.396 pd=66.54 ps=66.54  ; four times bit 0 on five fingers
XCP2_0 outp a2 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCP2_1 outp a2 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCP2_2 outp a2 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCP2_3 outp a2 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCN2_0 outn b2 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCN2_1 outn b2 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCN2_2 outn b2 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCN2_3 outn b2 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XRA2 a2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=19  ; 20 kOhm, as bit 0
XRB2 b2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=19  ; 20 kOhm, as bit 0

* BIT 3
XMN3A sw3 band3 von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as bit 0
XMP3A sw3 band3 vhi vhi sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as bit 0
XMN3B bias3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as bit 0
XMN3C voff band3 bias3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as bit 0
XMS3 a3 sw3 b3 vss sky130_fd_pr__nfet_01v8 w=108.0 l=0.15 nf=9 ad=17.4 as=17.4 pd=122.9 ps=122.9  ; eight times bit 0 on nine fingers
XCP3_0 outp a3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCP3_1 outp a3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCP3_2 outp a3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCP3_3 outp a3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCP3_4 outp a3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCP3_5 outp a3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCP3_6 outp a3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCP3_7 outp a3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCN3_0 outn b3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCN3_1 outn b3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCN3_2 outn b3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCN3_3 outn b3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCN3_4 outn b3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCN3_5 outn b3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCN3_6 outn b3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XCN3_7 outn b3 sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38  ; 111 fF unit, as bit 0
XRA3 a3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=19  ; 20 kOhm, as bit 0
XRB3 b3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=19  ; 20 kOhm, as bit 0

* FIXED CAPACITANCE
* The trim that places both band edges. Two opposed plates keep the sides equal.
XCF0 outp outn sky130_fd_pr__cap_mim_m3_1 w=11.85 l=11.85  ; 290 fF
XCF1 outn outp sky130_fd_pr__cap_mim_m3_1 w=11.85 l=11.85  ; matched to XCF0

* VARACTOR
* Three slices of the inversion-mode pair, each on its own gate bias, spread the
* C-V transition over vtune. Slice 3 sits in an isolated p-well (deep n-well on
* vdd) biased at vwell, which takes 0.5 V off its gate-to-bulk stress and some
* of its body effect. A p-well tied to vtune would make the frequency fall with
* vtune from 1.4 to 1.5 V at ss_cold.
XMV1P vtune g1p vtune vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  ; slice 1, the bottom of vtune
XMV1N vtune g1n vtune vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  ; matched to XMV1P
XCC1P g1p outp sky130_fd_pr__cap_mim_m3_1 w=23 l=23  ; about 1.1 pF, large against the slice for low gate noise
XCC1N g1n outn sky130_fd_pr__cap_mim_m3_1 w=23 l=23  ; matched to XCC1P
XRV1P g1p vgate1 vss sky130_fd_pr__res_high_po w=0.35 l=910  ; 1 MOhm, keeps the gate noise at 1 MHz low and filters the bias near 30 kHz
XRV1N g1n vgate1 vss sky130_fd_pr__res_high_po w=0.35 l=910  ; matched to XRV1P
XMV2P vtune g2p vtune vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  ; slice 2, fills between slices 1 and 3
XMV2N vtune g2n vtune vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  ; matched to XMV2P
XCC2P g2p outp sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2  ; about 0.36 pF, a small slice between the others
XCC2N g2n outn sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2  ; matched to XCC2P
XRV2P g2p vgate2 vss sky130_fd_pr__res_high_po w=0.35 l=2730  ; 3 MOhm, keeps the gate noise at 1 MHz 10 dB under the Leeson floor at ff_hot
XRV2N g2n vgate2 vss sky130_fd_pr__res_high_po w=0.35 l=2730  ; matched to XRV2P
XMV3P vtune g3p vtune vwell sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  ; slice 3, the largest, because its tail sets the gain above 1.2 V
XMV3N vtune g3n vtune vwell sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  ; matched to XMV3P
XCC3P g3p outp sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8  ; about 1.47 pF, sets slice 3's share of the tuning
XCC3N g3n outn sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8  ; matched to XCC3P
XRV3P g3p vgate3 vss sky130_fd_pr__res_high_po w=0.35 l=3640  ; 4 MOhm, slice 3 carries the tuning at mid-range, so its gate noise matters most
XRV3N g3n vgate3 vss sky130_fd_pr__res_high_po w=0.35 l=3640  ; matched to XRV3P

.ends tank_bank
