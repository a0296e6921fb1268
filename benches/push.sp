sumcolp tank bank supply pushing at vtune 0.9 V with the core oscillating at code 31
.param dv=0.05
.param core_dv=0.05
.param band=0
.include spice/sumcolp.spice
.include spice/colpitts_core.spice
.include spice/bias_dac.spice

* SUPPLIES
* The bank, its band inputs and the inductor's center tap take vdd + dv. The core,
* its DAC and enable take vdd + core_dv, so core_dv = 0 leaves the core at nominal
* and gives the bank's own share of the pushing.
Vbank vdd_bank 0 {vdd+dv}
Vcore vdd_core 0 {vdd+core_dv}
Vload vdd_load 0 {vdd}
Vct vdd_bank ctap 0

* CONTROLS
Ven en 0 {vdd+core_dv}
* done stays low, as in tank.sp: the core's bias filters carry no DC current, so
* they move with the supply as the bypassed path does, and engaged from the
* operating point they would hold nodes that the swing pumps.
Vdone done 0 0
Vb0 band0 0 {band==15 ? vdd+dv : 0}
Vb1 band1 0 {band==15 ? vdd+dv : 0}
Vb2 band2 0 {band==15 ? vdd+dv : 0}
Vb3 band3 0 {band>=8 ? vdd+dv : 0}
Vtune tune_src 0 0.9
Rtune tune_src vtune 1k
Ctune vtune 0 20p

* DUT
XDAC vdd_core vdd_core vdd_core vdd_core vdd_core vg vdd_core 0 bias_dac
XCORE outp outn vg en done vdd_core 0 colpitts_core
XTANK outp outn vtune band0 band1 band2 band3 vdd_bank 0 tank_bank
XL outp outn ctap sumcolp_inductor
XLOAD outp outn vdd_load 0 sumcolp_load

* KICK
Ikick outp outn pulse(0 2m 0.2n 0.1n 0.1n 0.3n 1)

.control
set num_threads=1
set worst = 0
set worst_bank = 0

* Each reading is one transient from its own operating point, so the bias
* networks start settled at each supply. The frequency is read as in tank.sp,
* from 25 to 40 ns, with the trapezoidal rule's shift undone. The step is 10 ps,
* where tank.sp takes 5 ps: the pushing is a difference of two runs at the same
* step, so the shift that the correction leaves cancels in it, at half the CPU.
foreach band 0 8 15
  foreach share 1 0
    foreach sign 1 -1
      let step = 0.05*$sign
      let core_step = step*$share
      alterparam band = $band
      alterparam dv = $&step
      alterparam core_dv = $&core_step
      reset
      save v(outp) v(outn)
      tran 10p 40n 0 10p
      let vdiff = v(outp) - v(outn)
      meas tran early_max max vdiff from=25n to=30n
      meas tran early_min min vdiff from=25n to=30n
      meas tran late_max max vdiff from=35n to=40n
      meas tran late_min min vdiff from=35n to=40n
      let amp_v = (late_max - late_min)/2
      let drift = abs(amp_v - (early_max - early_min)/2)/amp_v
      if (amp_v < 0.05) | (drift > 0.03)
        echo "push: no settled oscillation at band $band"
        let f_mhz = no_settled_oscillation
      end

      meas tran t_first when vdiff=0 rise=1 from=25n
      meas tran t_last when vdiff=0 rise=31 from=25n
      let inside = (time ge t_first) & (time le t_last)
      let mean_step = (t_last - t_first)/(mean(inside)*length(inside) - 1)
      let f_read = 30/(t_last - t_first)
      let f_mhz = tan(pi*f_read*mean_step)/(pi*mean_step)/1e6

      * Kept as an offset from 2.4 GHz, because a variable holds six digits.
      let f_offset = f_mhz - 2400
      if $sign > 0
        set f_plus = "$&f_offset"
      else
        set f_minus = "$&f_offset"
      end
      destroy all
    end

    let push = ($f_plus - $f_minus)/0.1
    let size = abs(push)
    if $share
      echo "push_b{$band}_mhz_per_v = $&push"
      if size > $worst
        set worst = "$&size"
      end
    else
      echo "push_bank_b{$band}_mhz_per_v = $&push"
      if size > $worst_bank
        set worst_bank = "$&size"
      end
    end
  end
end

echo "push_mhz_per_v = $worst"
echo "push_bank_mhz_per_v = $worst_bank"
.endc
.end
