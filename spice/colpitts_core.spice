.subckt colpitts_core outp outn vg en done vdd vss

* COLPITTS PAIR
XM1 outp vgc sp vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22  ; moderate inversion at 1.7 mA, so the stack fits under vg at ss_cold
XM2 outn vgc sn vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22  ; matched to XM1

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
XRB3 g3 vbxf vss sky130_fd_pr__res_high_po w=0.35 l=1  ; 2 kOhm, 5.7 nV/rtHz on the gate, still 20 times the gate's 0.1 kOhm at the carrier
XRB4 g4 vbxf vss sky130_fd_pr__res_high_po w=0.35 l=1  ; matched to XRB3
XCT0 tail vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3  ; one of two 1.6 pF units that hold the tail at the second harmonic
XCT1 tail vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3  ; one of two 1.6 pF units

* TAIL SOURCE AND FOOTER
* en drives the footer through a divider and no inverter. An inverter's output
* overshoots vdd at the enable edge (2.04 V at ff_hot), and the divider keeps the
* footer gate 2% under en, clear of the buffer's overshoot and the tail ripple.
* nb stays biased while en is low, so the tail comes on at its set current.
* XM5 hangs on nbf, which follows nb through XSB during the search and through
* the filter resistor XRF once done is high.
XREN en eng vss sky130_fd_pr__res_high_po w=0.35 l=2  ; about 3 kOhm, 1 ns with the footer gate
XRENB eng vss vss sky130_fd_pr__res_high_po w=0.35 l=150  ; about 150 kOhm, 12 uA from en while it is high
XM5 tail nbf foot vss sky130_fd_pr__nfet_01v8_lvt w=1200 l=0.5 nf=20 ad=174 as=191.4 pd=1205.8 ps=1326.38  ; 40 times XMN6; lvt, whose flicker current at 1 MHz is a twelfth of nfet_01v8's at this size
XMF foot eng vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38  ; about 4 Ohm on, off while en is low
XMN6 nb nb f6 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; one finger of XM5 at half its width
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

* QUIET BIAS
* Once done is high the three bias nodes that move the frequency are filtered
* far below 1 MHz: the tail gate nbf, the Colpitts gates vgc and the pair's gate
* bias vbxf. Each filter resistor is a long pfet with its gate on vss and its
* well on the driven side, which gives 0.47 GOhm or more on nb and 2 to 8 MOhm a
* device near 1 V in a few square microns, where res_high_po would need 0.1 mm2.
* While done is low (the search, and every en low) a switch bypasses each
* resistor, so the search sees the bias path of the first cut.
* The logic sets the final code with done, so the filters wait 1 to 3 us for
* vg and the tail to settle at it: XDLP charges dly slowly once done is high,
* and XDLN clears it at once when done falls. The inverters run from g6, 40 mV
* under vdd and up while en is low, so the switches are closed before en rises,
* and they take done through a 2% divider. From the rails, their outputs sat at
* vdd and the done edge pushed them to 2.00 V at ff_hot.
XRDN done dng vss sky130_fd_pr__res_high_po w=0.35 l=2  ; about 3 kOhm, as XREN
XRDNB dng vss vss sky130_fd_pr__res_high_po w=0.35 l=150  ; about 150 kOhm, 12 uA from done while it is high
XIDN doneb dng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; drives XDLN and XDLP
XIDP doneb dng g6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; twice the nfet for balanced edges
XDLN dly doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; empties XCD in a few ns when done falls
XDLP dly doneb g6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; a few hundred nA into XCD, the longest model bin
XCD dly vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF
XIBN sw dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long, as are the next two, so the slow edges draw a few uA through XRX1A
XIBP sw dly g6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; twice the nfet for balanced edges
XILN swl sw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; turns the nfet dummy on once XSB is off
XILP swl sw g6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; twice the nfet for balanced edges
XIMN swb swl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; turns the pfet dummies on once XSG and XSX are off
XIMP swb swl g6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; twice the nfet for balanced edges

* tail gate
* XRF holds nbf at nb through up to 8 GOhm, so nbf must not leak. XSB and XSBD
* sit in a p-well on nb inside a deep n-well, where a junction to the substrate
* would pull nbf down by millivolts.
XSB nbf sw nb nb sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16  ; on-resistance under the diode's 0.6 to 1.2 kOhm; body on nb
XSBD nbf swl nbf nb sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  ; cancels XSB's overlap charge; the slow sw edge sends XSB's channel charge to nb
XRF nbf vss nb nb sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; 0.47 to 8.3 GOhm at the lvt tail gate's 0.52 to 0.67 V

* Colpitts gates
* XCG0 and XCG1 are two of the bias DAC's filter plates, moved here, so the DAC
* sees the same 19.5 pF while done is low and the gates keep an RF ground once it
* is high.
XSG vg swl vgc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1.6 to 3.1 kOhm on, a 7 to 13 ns lag on 4.1 pF
XSGD vgc swb vgc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; half of XSG, takes back its channel charge
XRG1 rg1 vss vg vg sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; one of three in series, 5.7 to 23 MOhm for the three
XRG2 rg2 vss rg1 vg sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; one of three in series
XRG3 vgc vss rg2 vg sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; one of three in series
XCG0 vgc vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3  ; 1.62 pF, with XCG1 two DAC plates less the filter's own 0.4 pF
XCG1 vgc vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3  ; 1.62 pF

* pair gate bias
XSX vbx swl vbxf vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 7 to 9 kOhm on, 25 ns on XCX0 and XCX1, which hardly moves the swing
XSXD vbxf swb vbxf vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as XSX, takes back its charge; vbx is too soft to take half
XRX vbxf vss vbx vbx sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; 9 to 22 MOhm
XCX0 vbxf vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3  ; one of two 1.62 pF plates, 1 nV/rtHz of XRX at 1 MHz with both
XCX1 vbxf vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3  ; one of two 1.62 pF plates

.ends colpitts_core
