* LUMPED TANK INDUCTOR
* Outside the drawn core. Two uncoupled 1 nH halves give 2 nH differential with
* the center tap on vdd. The series R of each half sets Q 10 at 2.44 GHz
* (2 pi 2.44 GHz x 1 nH / 10 = 1.533 Ohm) and stays fixed with frequency.
.subckt sumcolp_inductor outp outn ctap
Lp ctap xp 1n
Rp xp outp 1.533
Ln ctap xn 1n
Rn xn outn 1.533
.ends sumcolp_inductor

* NEXT BUFFER INPUT
* Bench load on the tank, fed from its own supply vdd_load.
.subckt sumcolp_load outp outn vdd_load vss
XMLP dp outp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; the next buffer's input pair, 20 um a side
XMLN dn outn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; matched to XMLP
XRP vdd_load dp vss sky130_fd_pr__res_high_po w=5.73 l=4.0  ; 300 Ohm drain load, head resistance included
XRN vdd_load dn vss sky130_fd_pr__res_high_po w=5.73 l=4.0  ; matched to XRP
Itail tail vss 1m
.ends sumcolp_load

* WHOLE CIRCUIT
* The calibration logic is the d_cosim model sumcolp_cal_logic, which the bench
* defines because its sim_args hold the path of the compiled logic.
.subckt sumcolp vdd vss en_in clk_in band0 band1 band2 band3 vtune vb vref outp outn
+ code0 code1 code2 code3 code4 done fail

* receivers
XBUFCLK clk_in vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_2  ; kit cell, squares the 200 ps bench edge
XBUFEN en_in vss vss vdd vdd en_buf sky130_fd_sc_hd__buf_2  ; kit cell, also drives the core's footer

* analog blocks
XCORE outp outn vg en_buf done_int vdd vss colpitts_core
XBANK outp outn vtune band0 band1 band2 band3 vdd vss tank_bank
XIND outp outn vdd sumcolp_inductor
XDAC code0 code1 code2 code3 code4 vg vdd vss bias_dac
XDET outp outn vb vref det_rst det ref vdd vss peak_detector
XCMP det ref strobe cmp vdd vss strongarm

* interconnect wire estimates
Cw_outp outp vss 10f
Cw_outn outn vss 10f
Cw_vg vg vss 5f
Cw_det det vss 3f
Cw_ref ref vss 3f

* logic and bridges
AIN [clk_buf en_buf cmp] [clk_d en_d cmp_d] sumcolp_adc
ACAL [clk_d en_d cmp_d] [code4_d code3_d code2_d code1_d code0_d det_rst_d strobe_d done_d fail_d]
+ sumcolp_cal_logic
AOUT [code4_d code3_d code2_d code1_d code0_d det_rst_d strobe_d done_d fail_d]
+ [code4 code3 code2 code1 code0 det_rst strobe done_int fail_int] sumcolp_dac

* output drivers
XBUFDONE done_int vss vss vdd vdd done sky130_fd_sc_hd__buf_2  ; kit cell, drives the pin
XBUFFAIL fail_int vss vss vdd vdd fail sky130_fd_sc_hd__buf_2  ; kit cell, drives the pin
.ends sumcolp

* BRIDGES
* XSPICE defaults are 1 ns edges and delays; the logic sees 100 ps edges here.
* The input bridge has one threshold and no unknown band, because a 0-X-1 edge is
* two posedges to the logic and doubled its clock.
* Its delay must differ from the loop's maximum step (19.7 ps). An event exactly one
* step after the crossing lands within rounding of the next time point, and ngspice
* then cuts the step to 1e-23 s and stops with "Timestep too small".
.model sumcolp_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=7.3p fall_delay=7.3p)
.model sumcolp_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=100p t_fall=100p)
