.subckt colpitts_core outp outn vg en vdd vss

* ENABLE BUFFER
XMEN1 en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; input gate only
XMEP1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; balanced edges with the nfet
XMEN2 en_on en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; discharges the footer gates in about 0.3 ns
XMEP2 en_on en_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; charges the footer gates in about 0.3 ns

* COLPITTS PAIR
XM1 outp vg sp vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=16 ad=58 as=65.25 pd=404.6 ps=455.2  ; moderate inversion at 1.7 mA, so the stack fits under vg at tt
XM2 outn vg sn vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=16 ad=58 as=65.25 pd=404.6 ps=455.2  ; matched to XM1

* FEEDBACK DIVIDER
* C1/(C1+C2) near 0.55 with the devices' own capacitance, and the pair's total
* capacitance keeps band 0 at 0.3 V near 2.18 GHz.
XC1P outp sp sky130_fd_pr__cap_mim_m3_1 w=40.8 l=40.8  ; 3.3 pF drain to source
XC1N outn sn sky130_fd_pr__cap_mim_m3_1 w=40.8 l=40.8  ; matched to XC1P
XC2P sp vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4  ; 1.5 pF source to ground
XC2N sn vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4  ; matched to XC2P

* CROSS-COUPLED PAIR
XM3 sp sn tail vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=16 ad=58 as=65.25 pd=404.6 ps=455.2  ; steers the tail current to the side whose Colpitts device is off
XM4 sn sp tail vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=16 ad=58 as=65.25 pd=404.6 ps=455.2  ; matched to XM3
XCT tail vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40  ; 3.2 pF, holds the tail at the second harmonic

* TAIL SOURCE AND FOOTER
* The tail current is set by the replica below and not by the swing, so the
* amplitude rises softly with the code.
XM5 tail nb foot vss sky130_fd_pr__nfet_01v8 w=1200 l=0.5 nf=20 ad=174 as=191.4 pd=1206 ps=1326  ; Vdsat near 0.1 V at 3.3 mA
XMF foot en_on vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4  ; about 4 Ohm on, off while en is low

* REPLICA OF THE STACK
* One twentieth of the core's stack carries I_r = (vg - Vgs1 - Vgs3)/R_r, and the
* drop across R_r sets the tail node, so M5 stays saturated.
XMP1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7  ; low-drop diode above the replica
XM1R pg vg sr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=20.58 ps=41.16  ; XM1 at the replica's density
XM3R sr sr rr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=20.58 ps=41.16  ; XM3 at the replica's density
XRR rr rb vss sky130_fd_pr__res_high_po w=2 l=14  ; 2.5 kOhm, about 60 mV of amplitude per code at band 15
XMSR rb en_on vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32  ; cuts the replica while en is low

* TAIL MIRROR
XMP2 nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=20.58 ps=41.16  ; half of the replica current
XMN6 nb nb f6 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=30.58 ps=30.58  ; 1:40 to XM5
XMF6 f6 en_on vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; cuts the mirror while en is low

* WIRE ESTIMATES
Cw_outp outp vss 15f  ; wire estimate
Cw_outn outn vss 15f  ; wire estimate
Cw_c1p sp vss 400f  ; wire estimate, C1 bottom plate
Cw_c1n sn vss 400f  ; wire estimate, C1 bottom plate
Cw_sp sp vss 10f  ; wire estimate
Cw_sn sn vss 10f  ; wire estimate
Cw_tail tail vss 10f  ; wire estimate
Cw_foot foot vss 5f  ; wire estimate
Cw_vg vg vss 20f  ; wire estimate
Cw_en_on en_on vss 5f  ; wire estimate
Cw_nb nb vss 10f  ; wire estimate
Cw_pg pg vss 3f  ; wire estimate

.ends colpitts_core
