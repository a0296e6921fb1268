StrongARM comparator input offset, decision time, kickback and supply current

* The input common mode is the detector's own replica level at the corner, copied from an
* idle peak_detector (about 0.75, 0.79 and 0.82 V at ss_cold, tt and ff_hot).
.param d0=-0.008 d1=0.008 d2=0.008 ta=0.1u tb=0.6u tc=2u rip=0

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
* The difference holds d0 until ta, moves linearly to d1 at tb and steps to d2 at tc. Half of
* it goes to each side.
Vsp srcp cm PWL(0 {d0/2} {ta} {d0/2} {tb} {d1/2} {tc} {d1/2} {tc+0.1n} {d2/2})
Vsn srcn cm PWL(0 {-d0/2} {ta} {-d0/2} {tb} {-d1/2} {tc} {-d1/2} {tc+0.1n} {-d2/2})

* DETECTOR-SIDE SOURCE IMPEDANCE
* A follower at its 2 uA bleed looks like about 18 kOhm, into the 0.5 pF hold MIM. The
* followers' conduction at the carrier peaks leaves a ripple on the det side, which a
* current of rip peak through the hold capacitor stands in for (10.6 uA gives 3 mV
* peak to peak at 2.24 GHz).
XRP srcp inp vss sky130_fd_pr__res_high_po w=1 l=54
XRN srcn inn vss sky130_fd_pr__res_high_po w=1 l=54
XCP inp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCN inn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
Irip inp 0 sin(0 {rip} 2.24g)

* DEVICE UNDER TEST
Xdut inp inn clk out vdd vss strongarm
Cload out vss 5f

.control
set num_threads=1
save v(out) v(clk) v(vdd) v(srcp) v(srcn) v(inp) v(inn) v(xdut.vom) v(xdut.vop) i(Vdd)

* COARSE RAMP
* -8 to +8 mV over 16 strobes. The offset is the source difference when out first rises.
tran 50p 0.65u 0 0.2n
meas tran vsupply find v(vdd) at=1n
let vmid = vsupply/2
set vmid = "$&vmid"
meas tran t_flip when v(out)=$vmid rise=1 from=0.1u
let vdiff = v(srcp)-v(srcn)
meas tran vd_coarse find vdiff at=$&t_flip
meas tran idd avg i(Vdd) from=0.1u to=0.6u
let idd_ua = -idd*1e6
print idd_ua

* FINE RAMP
* The coarse flip lies up to 1.3 mV above the offset (one coarse step and the hold nodes'
* lag), so the fine ramp runs from 1.5 mV below it to 0.3 mV above it over 30 strobes, 60 uV
* a strobe. The hold nodes lag this ramp by about 20 uV, the same in every sample. Plots are gone after reset, so values
* travel in shell variables.
let lo = vd_coarse - 0.0015
let hi = vd_coarse + 0.0003
set lo = "$&lo"
set hi = "$&hi"
alterparam d0=$lo
alterparam d1=$hi
alterparam d2=$hi
alterparam tb=1.0375u
reset
tran 50p 1.06u 0 0.2n
meas tran t_flip when v(out)=$vmid rise=1 from=0.1u
let vdiff = v(srcp)-v(srcn)
meas tran vd_flip find vdiff at=$&t_flip
let offset_mv = vd_flip*1000
print offset_mv

* DECISION TIME
* 10 mV either side of this sample's own offset, crossing up at 110 ns and down at 204 ns, just
* after a strobe, so the hold nodes have 30 ns (about three time constants) before the next one.
let up = vd_flip + 0.01
let down = vd_flip - 0.01
set up = "$&up"
set down = "$&down"
let small_up = vd_flip + 0.002
let small_down = vd_flip - 0.002
set small_up = "$&small_up"
set small_down = "$&small_down"
alterparam d0=$down
alterparam d1=$up
alterparam d2=$down
alterparam ta=110n
alterparam tb=110.1n
alterparam tc=204n
reset
tran 20p 0.3u 0 0.1n
meas tran t_rise trig v(clk) val=$vmid rise=1 td=111n targ v(out) val=$vmid rise=1 td=111n
meas tran t_fall trig v(clk) val=$vmid rise=1 td=205n targ v(out) val=$vmid fall=1 td=205n
let t_decide_ns = 1e9*max(t_rise, t_fall)
print t_decide_ns

* KICKBACK AGAINST A SMALL INPUT
* 2 mV above the offset without ripple, strobed once at 15.6 ns. The latch has resolved when
* its nodes are vdd/2 apart, and the kick is how far the hold nodes' difference has moved
* towards zero by then and at its largest within 8 ns. The values were set before the
* decision-time run.
alterparam ta=1u
alterparam tb=1.1u
alterparam tc=1.2u
alterparam d0=$small_up
alterparam d1=$small_up
alterparam d2=$small_up
reset
tran 5p 24n 0 5p
meas tran t_strobe when v(clk)=$vmid rise=1
let latch = v(xdut.vop) - v(xdut.vom)
meas tran t_res when latch=$vmid rise=1 from=$&t_strobe
let hold = v(inp) - v(inn)
meas tran hold_strobe find hold at=$&t_strobe
meas tran hold_res find hold at=$&t_res
let t_window = t_strobe + 8n
meas tran hold_low min hold from=$&t_strobe to=$&t_window
let resolve_ns = 1e9*(t_res - t_strobe)
let kick_at_resolve_mv = 1e3*(hold_strobe - hold_res)
let kick_max_mv = 1e3*(hold_strobe - hold_low)
print resolve_ns kick_at_resolve_mv kick_max_mv

* SMALL INPUT WITH RIPPLE
* 2 mV either side of the offset with 3 mV of carrier ripple on det. Each must decide right.
alterparam rip=10.6u
reset
tran 5p 24n 0 5p
meas tran cmp_up find v(out) at=23n
let small_up_ok = cmp_up gt $vmid
print small_up_ok

alterparam d0=$small_down
alterparam d1=$small_down
alterparam d2=$small_down
reset
tran 5p 24n 0 5p
meas tran cmp_down find v(out) at=23n
let small_down_ok = cmp_down lt $vmid
print small_down_ok
.endc
.end
