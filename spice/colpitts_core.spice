.subckt colpitts_core outp outn vg en vdd vss

* ENABLE BUFFER
XMEN1 en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; en sees one small gate pair
XMEP1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; twice the nfet for balanced edges
XMEN2 en_on en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; turns the footer off within about 0.5 ns
XMEP2 en_on en_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; turns the footer on within about 0.5 ns

* COLPITTS PAIR
XM1 outp vg sp vss sky130_fd_pr__nfet_01v8_lvt w=800 l=0.15 nf=16 ad=116 as=130.5 pd=804.6 ps=905.2  ; about 1.5 mA a side near code 22 at tt, shortest l keeps the source node light
XM2 outn vg sn vss sky130_fd_pr__nfet_01v8_lvt w=800 l=0.15 nf=16 ad=116 as=130.5 pd=804.6 ps=905.2  ; equal to XM1

* FEEDBACK DIVIDER
XC1P outp sp sky130_fd_pr__cap_mim_m3_1 w=35 l=35  ; 2.5 pF, about equal to C2 plus the device capacitance on sp, so about half the drain swing reaches the source
XC1N outn sn sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC2P sp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17  ; 0.6 pF beside about 1.6 pF of gate and junction capacitance
XC2N sn vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* CROSS-COUPLED PAIR
XM3 sp sn tail vss sky130_fd_pr__nfet_01v8_lvt w=800 l=0.15 nf=16 ad=116 as=130.5 pd=804.6 ps=905.2  ; equal to XM1, so its negative conductance cancels the load of XM1 on sp
XM4 sn sp tail vss sky130_fd_pr__nfet_01v8_lvt w=800 l=0.15 nf=16 ad=116 as=130.5 pd=804.6 ps=905.2  ; equal to XM3

* TAIL DEGENERATION
* The stack current rises with the swing because the source nodes follow the
* conduction peaks. Without this 50 Ohm the swing jumps from zero to about 3.7 V
* at one code. The MIM holds the tail at 2f0.
XRT1 tail foot vss sky130_fd_pr__res_high_po w=5.73 l=0.48  ; 100 Ohm, two in parallel give 50 Ohm
XRT2 tail foot vss sky130_fd_pr__res_high_po w=5.73 l=0.48
XCT tail vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  ; 5 pF, 0.25 ns with 50 Ohm

* FOOTER SWITCH
XMF foot en_on vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4  ; 4 Ohm, 12 mV at 3 mA

* WIRE ESTIMATES
Cw_outp outp vss 15f  ; wire estimate
Cw_outn outn vss 15f  ; wire estimate
Cw_c1p sp vss 300f  ; wire estimate, C1 bottom plate
Cw_c1n sn vss 300f  ; wire estimate, C1 bottom plate
Cw_sp sp vss 10f  ; wire estimate
Cw_sn sn vss 10f  ; wire estimate
Cw_tail tail vss 10f  ; wire estimate
Cw_foot foot vss 5f  ; wire estimate
Cw_vg vg vss 20f  ; wire estimate
Cw_en_on en_on vss 5f  ; wire estimate

.ends colpitts_core
