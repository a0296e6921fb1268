.subckt colpitts_core outp outn vg en vdd vss

* COLPITTS PAIR
XM1 outp vg sp vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22  ; moderate inversion at 1.7 mA, so the stack fits under vg at ss_cold
XM2 outn vg sn vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22  ; matched to XM1

* FEEDBACK DIVIDER
XC1PA outp sp sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8  ; one of two 1.68 pF units for 3.35 pF drain to source
XC1PB outp sp sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8  ; one of two 1.68 pF units
XC1NA outn sn sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8  ; matched to XC1PA
XC1NB outn sn sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8  ; matched to XC1PB
XC2P sp vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4  ; 1.5 pF source to ground, C1/(C1+C2) near 0.55 with the devices
XC2N sn vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4  ; matched to XC2P

* CROSS-COUPLED PAIR
* The gates take the swing from the tank nodes, which stay at vdd while the
* sources fall at the enable edge, so no common-mode step reaches the gates and
* their slow bias network never holds back the start.
XM3 sp g3 tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9  ; works as a switch, so only a Vds sits in the stack
XM4 sn g4 tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9  ; matched to XM3
XCC3 g3 outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; 0.52 pF, about 0.6 of the tank swing on the gate; bottom plate on the tank node
XCC4 g4 outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; matched to XCC3
XRB3 g3 vbx vss sky130_fd_pr__res_high_po w=0.35 l=30  ; 30 kOhm, far above the gate's 0.1 kOhm at the carrier
XRB4 g4 vbx vss sky130_fd_pr__res_high_po w=0.35 l=30  ; matched to XRB3
XCT0 tail vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3  ; one of two 1.6 pF units that hold the tail at the second harmonic
XCT1 tail vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3  ; one of two 1.6 pF units

* TAIL SOURCE AND FOOTER
* en drives the footer through a divider and no inverter. An inverter's output
* overshoots vdd at the enable edge (2.04 V at ff_hot), and the divider keeps the
* footer gate 2% under en, clear of the buffer's overshoot and the tail ripple.
* nb stays biased while en is low, so the tail comes on at its set current.
XREN en eng vss sky130_fd_pr__res_high_po w=0.35 l=2  ; about 3 kOhm, 1 ns with the footer gate
XRENB eng vss vss sky130_fd_pr__res_high_po w=0.35 l=150  ; about 150 kOhm, 12 uA from en while it is high
XM5 tail nb foot vss sky130_fd_pr__nfet_01v8 w=1200 l=0.5 nf=20 ad=174 as=191.4 pd=1205.8 ps=1326.38  ; 40 times XMN6, within 5% of its current above 0.18 V
XMF foot eng vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38  ; about 4 Ohm on, off while en is low
XMN6 nb nb f6 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; one finger of XM5 at half its width
XMF6 f6 g6 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; always on, XMF at XMN6's current, so both sources sit equally high

* REPLICA
* I_tail = 40 I_r with I_r = (vg - Vgs(XM1R) - 0.135 vdd) / 3 kOhm. The divider's
* vdd term offsets the DAC's vdd-ratiometric span, so the current per code stays
* nearly equal from ss_cold to ff_hot.
XMP1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9  ; long for a ratio error under 5%, wide to keep pg above vg - Vth at ss_cold
XM1R pg vg sr vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; XM1 at I_tail/40, the Colpitts device's density
XRX1A vdd g6 vss sky130_fd_pr__res_generic_nd w=1 l=5.1  ; 0.6 kOhm, holds XMF6's gate about 40 mV under vdd
XRX1B g6 sr vss sky130_fd_pr__res_generic_nd w=1 l=183.2  ; 21.6 kOhm, divider top with XRX1A; n diffusion moves 2% across the corners
XRX2 sr vss vss sky130_fd_pr__res_generic_nd w=1 l=29.4  ; 3.5 kOhm, divider bottom, 3.0 kOhm Thevenin with the top

* TAIL MIRROR
XMP2 nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9  ; matched to XMP1, I_r into XMN6

* PAIR GATE BIAS
* vbx sits one pair Vgs above rt, so the tail rests near rt (0.18 to 0.22 V):
* XM5 stays saturated and the pair keeps its Vds at ss_cold band 0.
XMP4 vbx pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; one finger of XMP1, I_r/8
XM3R vbx vbx rt vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  ; XM3 at the pair's density
XRT rt vss vss sky130_fd_pr__res_high_po w=0.35 l=2.6  ; 3.5 kOhm
XRC vdd rt vss sky130_fd_pr__res_high_po w=0.35 l=32  ; 33 kOhm, a floor current that does not scale with the code

.ends colpitts_core
