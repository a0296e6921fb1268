* Made-up core with its .ends missing
.subckt colpitts_core outp outn vg en done vdd vss
XM1 outp vg sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.subckt tank_bank outp outn vtune band0 band1 band2 band3 vdd vss
XMS0 a0 sw0 b0 vss sky130_fd_pr__nfet_01v8 w=18.4 l=0.15
.ends tank_bank
