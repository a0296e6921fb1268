.subckt tank_bank outp outn vtune band0 band1 band2 band3 vdd vss

* BIT 0
* A high band bit opens the switch and removes the bit. The switch nodes are
* pulled to the buffered bit through 20 kOhm, so they sit at vss when the switch
* is on and at vdd when it is off, which keeps its junctions reverse biased and
* its channel off under the full tank swing.
XMN0A sw0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch gate driver, band is static
XMP0A sw0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; twice the nfet, as bit 0
XMN0B bias0 sw0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives only the bias resistors
XMP0B bias0 sw0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; twice the nfet, as bit 0
XMS0 a0 sw0 b0 vss sky130_fd_pr__nfet_01v8 w=18.4 l=0.15 nf=2 ad=2.668 as=5.336 pd=18.98 ps=37.96  ; about 27 Ohm on per LSB, width doubles with each bit
XCP0_0 outp a0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, one LSB of about 67 fF differential after the off-state residue
XCN0_0 outn b0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XRA0 a0 bias0 vss sky130_fd_pr__res_high_po w=1 l=60  ; 20 kOhm, far above the tank resistance seen through the MIM
XRB0 b0 bias0 vss sky130_fd_pr__res_high_po w=1 l=60  ; 20 kOhm, as bit 0
Cw_a0 a0 vss 21.2f  ; wire estimate, MIM bottom plates
Cw_b0 b0 vss 21.2f  ; wire estimate, MIM bottom plates

* BIT 1
XMN1A sw1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch gate driver, as bit 0
XMP1A sw1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; twice the nfet, as bit 0
XMN1B bias1 sw1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives only the bias resistors, as bit 0
XMP1B bias1 sw1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; twice the nfet, as bit 0
XMS1 a1 sw1 b1 vss sky130_fd_pr__nfet_01v8 w=36.8 l=0.15 nf=4 ad=5.336 as=8.004 pd=37.96 ps=56.94  ; twice bit 0, same on resistance per unit capacitor
XCP1_0 outp a1 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCP1_1 outp a1 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCN1_0 outn b1 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCN1_1 outn b1 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XRA1 a1 bias1 vss sky130_fd_pr__res_high_po w=1 l=60  ; 20 kOhm, as bit 0
XRB1 b1 bias1 vss sky130_fd_pr__res_high_po w=1 l=60  ; 20 kOhm, as bit 0
Cw_a1 a1 vss 42.4f  ; wire estimate, MIM bottom plates
Cw_b1 b1 vss 42.4f  ; wire estimate, MIM bottom plates

* BIT 2
XMN2A sw2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch gate driver, as bit 0
XMP2A sw2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; twice the nfet, as bit 0
XMN2B bias2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives only the bias resistors, as bit 0
XMP2B bias2 sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; twice the nfet, as bit 0
XMS2 a2 sw2 b2 vss sky130_fd_pr__nfet_01v8 w=73.6 l=0.15 nf=8 ad=10.67 as=13.34 pd=75.92 ps=94.9  ; four times bit 0
XCP2_0 outp a2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCP2_1 outp a2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCP2_2 outp a2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCP2_3 outp a2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCN2_0 outn b2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCN2_1 outn b2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCN2_2 outn b2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCN2_3 outn b2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XRA2 a2 bias2 vss sky130_fd_pr__res_high_po w=1 l=60  ; 20 kOhm, as bit 0
XRB2 b2 bias2 vss sky130_fd_pr__res_high_po w=1 l=60  ; 20 kOhm, as bit 0
Cw_a2 a2 vss 84.9f  ; wire estimate, MIM bottom plates
Cw_b2 b2 vss 84.9f  ; wire estimate, MIM bottom plates

* BIT 3
XMN3A sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch gate driver, as bit 0
XMP3A sw3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; twice the nfet, as bit 0
XMN3B bias3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives only the bias resistors, as bit 0
XMP3B bias3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; twice the nfet, as bit 0
XMS3 a3 sw3 b3 vss sky130_fd_pr__nfet_01v8 w=147.2 l=0.15 nf=16 ad=21.34 as=24.01 pd=151.8 ps=170.8  ; eight times bit 0
XCP3_0 outp a3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCP3_1 outp a3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCP3_2 outp a3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCP3_3 outp a3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCP3_4 outp a3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCP3_5 outp a3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCP3_6 outp a3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCP3_7 outp a3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCN3_0 outn b3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCN3_1 outn b3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCN3_2 outn b3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCN3_3 outn b3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCN3_4 outn b3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCN3_5 outn b3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCN3_6 outn b3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XCN3_7 outn b3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  ; 160 fF unit, as bit 0
XRA3 a3 bias3 vss sky130_fd_pr__res_high_po w=1 l=60  ; 20 kOhm, as bit 0
XRB3 b3 bias3 vss sky130_fd_pr__res_high_po w=1 l=60  ; 20 kOhm, as bit 0
Cw_a3 a3 vss 170f  ; wire estimate, MIM bottom plates
Cw_b3 b3 vss 170f  ; wire estimate, MIM bottom plates

* FIXED CAPACITANCE
XCFP outp outn sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7  ; places both band edges, two opposed plates keep the sides equal
XCFN outn outp sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7  ; matched to XCFP

* VARACTOR
XMVP vtune gp vtune vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  ; about 130 fF differential swing over 0.3 to 1.5 V
XMVN vtune gn vtune vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  ; matched to XMVP
XCCP gp outp sky130_fd_pr__cap_mim_m3_1 w=34 l=34  ; 2.3 pF, passes about 80% of the varactor swing
XCCN gn outn sky130_fd_pr__cap_mim_m3_1 w=34 l=34  ; matched to XCCP
XRVP gp vdd vss sky130_fd_pr__res_high_po w=1 l=120  ; 40 kOhm gate bias at vdd
XRVN gn vdd vss sky130_fd_pr__res_high_po w=1 l=120  ; matched to XRVP

* WIRE ESTIMATES
Cw_outp outp vss 311f  ; wire estimate, coupling MIM bottom plate
Cw_outn outn vss 311f  ; wire estimate, coupling MIM bottom plate
Cw_gp gp vss 5f  ; wire estimate
Cw_gn gn vss 5f  ; wire estimate

.ends tank_bank
