sumcolp tank bank band edges with the core oscillating at code 31
.param edge=0
.include spice/sumcolp.spice
.include spice/colpitts_core.spice
.include spice/bias_dac.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vct vdd ctap 0

* CONTROLS
Ven en 0 {vdd}

* done stays low, so the core's bias filters are bypassed. Engaged from the
* operating point, they would hold nodes that the swing pumps for milliseconds,
* and the short run would read another frequency than the settled core's.
Vdone done 0 0
Vband band 0 {edge*vdd}
Vtune tune_src 0 {0.3+1.2*edge}
Rtune tune_src vtune 1k
Ctune vtune 0 20p

* DUT
XDAC vdd vdd vdd vdd vdd vg vdd 0 bias_dac
XCORE outp outn vg en done vdd 0 colpitts_core
XTANK outp outn vtune band band band band vdd 0 tank_bank
XL outp outn ctap sumcolp_inductor
XLOAD outp outn vdd_load 0 sumcolp_load

* KICK
* A 0.3 ns differential current pulse starts the core in place of noise, so the
* swing settles well inside the run.
Ikick outp outn pulse(0 2m 0.2n 0.1n 0.1n 0.3n 1)

.control
set num_threads=1
save v(outp) v(outn)
tran 5p 80n 0 5p
let vdiff = v(outp) - v(outn)

* AMPLITUDE
meas tran early_max max vdiff from=60n to=65n
meas tran early_min min vdiff from=60n to=65n
meas tran late_max max vdiff from=75n to=80n
meas tran late_min min vdiff from=75n to=80n
let amp_early = (early_max - early_min)/2
let amp_v = (late_max - late_min)/2
let drift = abs(amp_v - amp_early)/amp_v
echo "amp_v = $&amp_v"

* FREQUENCY
* Taken only from a swing above 50 mV that moved by less than 3% over the last
* 15 ns, so a core that does not start prints no frequency.
* The trapezoidal rule turns each step of h by 2 atan(w h/2), which reads about
* 1 MHz low at 5 ps, so the reading is undone with the mean step of its window.
if (amp_v > 0.05) & (drift < 0.03)
  meas tran t_first when vdiff=0 rise=1 from=65n
  meas tran t_last when vdiff=0 rise=31 from=65n
  let inside = (time ge t_first) & (time le t_last)
  let mean_step = (t_last - t_first)/(mean(inside)*length(inside) - 1)
  let f_read_ghz = 30/(t_last - t_first)/1e9
  let f_ghz = tan(pi*f_read_ghz*1e9*mean_step)/(pi*mean_step)/1e9
  echo "f_read_ghz = $&f_read_ghz"
  echo "f_ghz = $&f_ghz"
end
.endc
.end
