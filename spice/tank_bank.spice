.subckt tank_bank outp outn vtune band0 band1 band2 band3 vdd vss

* BIAS STRING
* vvar sets the varactor gates at 0.65 vdd and voff the off switch nodes at
* 0.30 vdd. A higher vvar keeps more varactor swing at ss_cold, a lower one keeps
* the gate within 1.98 V of the bulk under a larger swing at ff_hot (up to about
* 0.7 V a side at 0.65 vdd).
* The switch drivers run from vhi (0.95 vdd) down to von (0.055 vdd), not from
* the rails. A switch gate line rides on the common-mode ripple of its nodes
* (about 50 mV at 0.7 V differential peak), and from a rail that ripple would
* take the driver past 1.98 V at ff_hot.
XRD1 vdd vhi vss sky130_fd_pr__res_high_po w=0.35 l=4.5  ; 5.4 kOhm, places vhi near 0.95 vdd
XRD2 vhi vvar vss sky130_fd_pr__res_high_po w=0.35 l=33  ; 34 kOhm, 16 uA through the string
XRD3 vvar voff vss sky130_fd_pr__res_high_po w=0.35 l=38.5  ; 39 kOhm
XRD4 voff von vss sky130_fd_pr__res_high_po w=0.35 l=26.7  ; 27.5 kOhm, places voff near 0.54 V
XRD5 von vss vss sky130_fd_pr__res_high_po w=0.35 l=5.3  ; 6.2 kOhm, places von near 0.1 V
XMDV vss vvar vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  ; about 1.4 pF gate decoupling on vvar
XMDO vss voff vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  ; about 0.35 pF gate decoupling on voff
XMDH vss vhi vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  ; as XMDO, on vhi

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
XCF0 outp outn sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6  ; 325 fF
XCF1 outn outp sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6  ; matched to XCF0

* VARACTOR
XMVP vtune gp vtune vss sky130_fd_pr__nfet_01v8 w=111.0 l=0.5 nf=10 ad=16.095 as=19.314 pd=113.9 ps=136.68  ; about 2.3 bank LSBs of swing over 0.3 to 1.5 V at tt
XMVN vtune gn vtune vss sky130_fd_pr__nfet_01v8 w=111.0 l=0.5 nf=10 ad=16.095 as=19.314 pd=113.9 ps=136.68  ; matched to XMVP
XCCP gp outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF, the largest unit the kit draws
XCCN gn outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; matched to XCCP
XRVP gp vvar vss sky130_fd_pr__res_high_po w=0.35 l=50  ; 51 kOhm gate bias
XRVN gn vvar vss sky130_fd_pr__res_high_po w=0.35 l=50  ; matched to XRVP

.ends tank_bank
