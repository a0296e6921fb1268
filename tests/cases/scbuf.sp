sc buffer check
Vdd vdd 0 {vdd}
Vin a 0 pulse(0 {vdd} 1n 200p 200p 5n 10n)
X1 a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2
.tran 10p 12n
.control
run
meas tran tpd trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1
.endc
.end
