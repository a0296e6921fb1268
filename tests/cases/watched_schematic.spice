* Made-up core and bank in schematic form, for the device voltage probes
.subckt colpitts_core outp outn vg en done vdd vss
XM1 outp vg sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; pair
XM2 outn vg sn vss sky130_fd_pr__nfet_01v8_lvt w=4
+ l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* enable buffer one level down
XINV en en_b vdd vss made_up_inverter
XC1 outp sp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw_sp sp vss 10f
.ends colpitts_core

.subckt made_up_inverter a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w = 2 l = 0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends made_up_inverter

.subckt tank_bank outp outn vtune band0 band1 band2 band3 vdd vss
XMS0 a0 sw0 b0 vss sky130_fd_pr__nfet_01v8 w=18.4 l=0.15 nf=2 ad=2.668 as=5.336 pd=18.98 ps=37.96
XMV vtune gp vtune vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XRA0 a0 band0 vss sky130_fd_pr__res_high_po w=1 l=60
.ends tank_bank
