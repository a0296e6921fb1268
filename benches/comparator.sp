StrongARM comparator input offset, decision time and supply current

* The input common mode is the detector's own replica level at the corner, copied from an
* idle peak_detector (about 0.75, 0.79 and 0.82 V at ss_cold, tt and ff_hot).
.param ramp_on=1 step_on=0 v_offset=0

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* COMMON MODE FROM THE DETECTOR
Vvb vb_src 0 1.30
Rvb vb_src vb 10k
Vvref vref_src 0 1.53
Rvref vref_src vref 10k
Vdet vdd_det 0 {vdd}
Xdet vdd_det vdd_det vb vref vss det_idle ref_idle vdd_det vss peak_detector
Ecm cm 0 ref_idle 0 1

* STROBE
Vclk clk 0 PULSE(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)

* DIFFERENTIAL SOURCE
* The ramp holds -20 mV for 1 us, then crosses to +20 mV in 20 us (62.5 uV a strobe).
* The step sources put the difference 10 mV either side of v_offset, crossing up at 0.9 us
* and down at 1.4 us.
Vcp cmp cm PWL(0 {v_offset/2-step_on*0.005} 0.9u {v_offset/2-step_on*0.005} 0.9001u {v_offset/2+step_on*0.005} 1.4u {v_offset/2+step_on*0.005} 1.4001u {v_offset/2-step_on*0.005})
Vcn cmn cm PWL(0 {-v_offset/2+step_on*0.005} 0.9u {-v_offset/2+step_on*0.005} 0.9001u {-v_offset/2-step_on*0.005} 1.4u {-v_offset/2-step_on*0.005} 1.4001u {-v_offset/2+step_on*0.005})
Vrp srcp cmp PWL(0 {-ramp_on*0.01} 1u {-ramp_on*0.01} 21u {ramp_on*0.01})
Vrn srcn cmn PWL(0 {ramp_on*0.01} 1u {ramp_on*0.01} 21u {-ramp_on*0.01})

* DETECTOR-SIDE SOURCE IMPEDANCE
* A follower at its 2 uA bleed looks like about 18 kOhm, into the 0.5 pF hold MIM.
XRP srcp inp vss sky130_fd_pr__res_high_po w=1 l=54
XRN srcn inn vss sky130_fd_pr__res_high_po w=1 l=54
XCP inp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCN inn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* DEVICE UNDER TEST
Xdut inp inn clk out vdd vss strongarm
Cload out vss 5f

.control
save v(out) v(clk) v(vdd) v(srcp) v(srcn) i(Vdd)

* OFFSET RAMP
* The offset is the source difference when out first rises. The hold nodes lag the ramp by
* about 0.04 mV, the same in every sample.
tran 50p 21.2u 0 0.2n
meas tran vsupply find v(vdd) at=1n
let vmid = vsupply/2
set vmid = "$&vmid"
meas tran t_flip when v(out)=$vmid rise=1 from=1u
let vdiff = v(srcp)-v(srcn)
meas tran vd_flip find vdiff at=$&t_flip
let offset_mv = vd_flip*1000
meas tran idd avg i(Vdd) from=2u to=20u
let idd_ua = -idd*1e6
print offset_mv
print idd_ua

* DECISION TIME
* A second run steps the input to 10 mV either side of this sample's own offset. The plot of
* the first run is gone after reset, so the values travel in shell variables.
alterparam ramp_on=0
alterparam step_on=1
set v_offset = "$&vd_flip"
alterparam v_offset=$v_offset
reset
tran 20p 1.9u 0 0.1n
meas tran t_rise trig v(clk) val=$vmid rise=1 td=0.905u targ v(out) val=$vmid rise=1 td=0.905u
meas tran t_fall trig v(clk) val=$vmid rise=1 td=1.405u targ v(out) val=$vmid fall=1 td=1.405u
let t_decide_ns = 1e9*max(t_rise, t_fall)
print t_decide_ns
.endc
.end
