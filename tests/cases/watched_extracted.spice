* colpitts_core, extracted by Magic (made up, flat)
.subckt colpitts_core outp outn vg en done vdd vss
X0 outp vg sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X1 outn vg sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X2 xinv_y en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
M3 xinv_y en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Rw0 sp sp__1 0.5
Cw0 outp vss 1.2f
Cw1 sn vss 3.4f
.ends colpitts_core
* tank_bank, extracted by Magic (made up, flat)
.subckt tank_bank outp outn vtune band0 band1 band2 band3 vdd vss
X0 a0 sw0 b0 vss sky130_fd_pr__nfet_01v8 w=18.4 l=0.15
X1 vtune gp vtune vss sky130_fd_pr__nfet_01v8 w=100 l=0.5
X2 bus[3] band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a0 vss 21f
.ends tank_bank
