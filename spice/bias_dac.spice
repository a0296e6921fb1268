.subckt bias_dac code0 code1 code2 code3 code4 vg vdd vss

* INPUT INVERTERS
XMI0N codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; code bits see one small gate pair
XMI0P codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; twice the nfet for balanced edges
XMI1N codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; code bit sees one small gate pair
XMI1P codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; twice the nfet for balanced edges
XMI2N codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; code bit sees one small gate pair
XMI2P codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; twice the nfet for balanced edges
XMI3N codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; code bit sees one small gate pair
XMI3P codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; twice the nfet for balanced edges
XMI4N codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; code bit sees one small gate pair
XMI4P codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; twice the nfet for balanced edges

* LEG SWITCHES
* A leg sits at vdd for a one bit. Switch resistance in a 2R leg unbalances the
* binary weights, so the switches are wide enough to keep DNL under 0.06 LSB.
XMS0N leg0 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; about 200 Ohm on
XMS0P leg0 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; matched to the nfet on resistance
XMS1N leg1 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; about 200 Ohm on, as XMS0N
XMS1P leg1 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; matched to the nfet on resistance
XMS2N leg2 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; about 200 Ohm on, as XMS0N
XMS2P leg2 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; matched to the nfet on resistance
XMS3N leg3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; about 200 Ohm on, as XMS0N
XMS3P leg3 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; matched to the nfet on resistance
XMS4N leg4 codeb4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; about 200 Ohm on, as XMS0N
XMS4P leg4 codeb4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; matched to the nfet on resistance

* R-2R LADDER
* Unit R is 21.5 kOhm, and every 2R is two units in series.
XRL0A leg0 mid0 vss sky130_fd_pr__res_high_po w=0.69 l=45  ; one unit R of a 2R leg
XRL0B mid0 node0 vss sky130_fd_pr__res_high_po w=0.69 l=45  ; one unit R of a 2R leg
XRT0A vss midt vss sky130_fd_pr__res_high_po w=0.69 l=45  ; 2R termination
XRT0B midt node0 vss sky130_fd_pr__res_high_po w=0.69 l=45  ; one unit R of a 2R leg
XRS1 node0 node1 vss sky130_fd_pr__res_high_po w=0.69 l=45  ; unit R series arm
XRL1A leg1 mid1 vss sky130_fd_pr__res_high_po w=0.69 l=45  ; one unit R of a 2R leg
XRL1B mid1 node1 vss sky130_fd_pr__res_high_po w=0.69 l=45  ; one unit R of a 2R leg
XRS2 node1 node2 vss sky130_fd_pr__res_high_po w=0.69 l=45  ; unit R series arm
XRL2A leg2 mid2 vss sky130_fd_pr__res_high_po w=0.69 l=45  ; one unit R of a 2R leg
XRL2B mid2 node2 vss sky130_fd_pr__res_high_po w=0.69 l=45  ; one unit R of a 2R leg
XRS3 node2 node3 vss sky130_fd_pr__res_high_po w=0.69 l=45  ; unit R series arm
XRL3A leg3 mid3 vss sky130_fd_pr__res_high_po w=0.69 l=45  ; one unit R of a 2R leg
XRL3B mid3 node3 vss sky130_fd_pr__res_high_po w=0.69 l=45  ; one unit R of a 2R leg
XRS4 node3 vg vss sky130_fd_pr__res_high_po w=0.69 l=45  ; unit R series arm
XRL4A leg4 mid4 vss sky130_fd_pr__res_high_po w=0.69 l=45  ; one unit R of a 2R leg
XRL4B mid4 vg vss sky130_fd_pr__res_high_po w=0.69 l=45  ; one unit R of a 2R leg

* PEDESTAL
* With the ladder's own 21.5 kOhm the pedestal resistor sets
* vg = 0.74 vp + 0.26 vdd code/32 and leaves 5.5 kOhm at vg. vp is two lvt diodes,
* so the pedestal rises and falls with the replica's Vgs across the corners.
* The span covers the codes from ff, 1.98 V, -20 C at band 15 to ss, 1.62 V, 85 C
* with high capacitance at band 0 (doc/notes.md, Code window).
XRPU vp vg vss sky130_fd_pr__res_high_po w=0.69 l=14.7  ; 7.4 kOhm to the tracking node
XRF vdd vp vss sky130_fd_pr__res_high_po w=0.69 l=6  ; 3.4 kOhm feed, about 0.17 mA at tt
XD1 vp vp vm vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74  ; sized for vp near 1.23 V at tt, which centres the code window
XD2 vm vm vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74  ; matched to XD1

* OUTPUT FILTER
* The plates give 14.6 pF. The core adds 3.2 pF of plates behind its done
* switch, 0.4 pF of its filter and about 1.3 pF of gates, so the search sees
* 19.5 pF and a pole near 1.5 MHz on 5.5 kOhm. Bottom plates sit on vss, so their parasitic is shorted.
XCF0 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; one of eight 1.82 pF plates
XCF1 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; one of eight 1.82 pF plates
XCF2 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; one of eight 1.82 pF plates
XCF3 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; one of eight 1.82 pF plates
XCF4 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; one of eight 1.82 pF plates
XCF5 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; one of eight 1.82 pF plates
XCF6 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; one of eight 1.82 pF plates
XCF7 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; one of eight 1.82 pF plates

* WIRE LOADS
Cw_code0 code0 vss 2f ; wire estimate
Cw_code1 code1 vss 2f ; wire estimate
Cw_code2 code2 vss 2f ; wire estimate
Cw_code3 code3 vss 2f ; wire estimate
Cw_code4 code4 vss 2f ; wire estimate
Cw_codeb0 codeb0 vss 2f ; wire estimate
Cw_codeb1 codeb1 vss 2f ; wire estimate
Cw_codeb2 codeb2 vss 2f ; wire estimate
Cw_codeb3 codeb3 vss 2f ; wire estimate
Cw_codeb4 codeb4 vss 2f ; wire estimate
Cw_leg0 leg0 vss 3f ; wire estimate
Cw_leg1 leg1 vss 3f ; wire estimate
Cw_leg2 leg2 vss 3f ; wire estimate
Cw_leg3 leg3 vss 3f ; wire estimate
Cw_leg4 leg4 vss 3f ; wire estimate
Cw_node0 node0 vss 4f ; wire estimate
Cw_node1 node1 vss 4f ; wire estimate
Cw_node2 node2 vss 4f ; wire estimate
Cw_node3 node3 vss 4f ; wire estimate
Cw_vg vg vss 30f ; wire estimate, filter plates and the run to the core
Cw_vp vp vss 5f ; wire estimate
Cw_vm vm vss 3f ; wire estimate
.ends bias_dac
