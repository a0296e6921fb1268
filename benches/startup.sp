sumcolp core start-up from noise with the gate bias settled at code 31
.param edge=0
.include spice/sumcolp.spice
.include spice/colpitts_core.spice
.include spice/tank_bank.spice
.include spice/bias_dac.spice

* NOISE SOURCE
* Seeded Gaussian steps of width ts have a one-sided density of 2 sigma^2 ts,
* so sigma is set equal to the tank's own noise 4kT F / Rp (Rp = 220 Ohm
* differential, F = 3, 300 K). Every step is a breakpoint, so they are 50 ps
* wide, where the density at 2.8 GHz is still 94% of its low-frequency value.
.param ts_noise=50p
.param sigma_noise={sqrt(4*1.380649e-23*300*3/220/(2*ts_noise))}

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vct vdd ctap 0

* CONTROLS
Ven en 0 pwl(0 0 2n 0 2.1n {vdd})
Vdone done 0 0
Vband band 0 {edge*vdd}
Vtune_src tune_src 0 {0.3+1.2*edge}
Rtune tune_src vtune 1k
Ctune vtune 0 20p

* DUT
XDAC vdd vdd vdd vdd vdd vg vdd 0 bias_dac
XCORE outp outn vg en done vdd 0 colpitts_core
XTANK outp outn vtune band band band band vdd 0 tank_bank
XL outp outn ctap sumcolp_inductor
XLOAD outp outn vdd_load 0 sumcolp_load
Inoise outp outn dc 0 trrandom(2 {ts_noise} 0 {sigma_noise} 0)

.control
set num_threads=1
save v(outp) v(outn) v(en) v(vdd) i(Vct)
* The core reaches 90% of its swing within 20 ns at every corner, so the final
* swing is read from 120 to 150 ns. On the extracted core at tt, 200 ns read it
* 0.2% higher at band 0 (0.981 against 0.980 V) with the same start-up time.
tran 10p 150n 0 10p
let vdiff = v(outp) - v(outn)
let en_frac = v(en)/v(vdd)
meas tran t_en when en_frac=0.5 rise=1
let t_end = 150e-9
let t_fin = t_end - 30e-9
let nwin = 30
let env = vector(nwin)
let k = 0
while k < nwin
  let ta = t_fin + k*1e-9
  let tb = ta + 1e-9
  meas tran vmax max vdiff from=$&ta to=$&tb
  meas tran vmin min vdiff from=$&ta to=$&tb
  let env[k] = (vmax - vmin)/2
  let k = k + 1
end
let amp_v = mean(env)
meas tran i_core avg i(Vct) from=$&t_fin to=$&t_end
let idd_ma = i_core*1e3

* A core that never starts would time and count its own noise, so it prints the
* whole run as its start-up time and no frequency.
if amp_v < 0.05
  let t_start_ns = (t_end - t_en)*1e9
  echo "t_start_ns = $&t_start_ns"
  echo "amp_v = $&amp_v"
  echo "idd_ma = $&idd_ma"
  echo "no oscillation, so no frequency"
else
  let thr = 0.9*amp_v
  let thr_neg = -thr
  meas tran t_pos when vdiff=$&thr rise=1 from=$&t_en
  meas tran t_neg when vdiff=$&thr_neg fall=1 from=$&t_en
  let t_start_ns = (min(t_pos, t_neg) - t_en)*1e9
  let t_per = t_end - 20e-9
  meas tran t_first when vdiff=0 rise=1 from=$&t_per
  meas tran t_last when vdiff=0 rise=31 from=$&t_per
  let f_ghz = 30/(t_last - t_first)/1e9
  echo "t_start_ns = $&t_start_ns"
  echo "amp_v = $&amp_v"
  echo "f_ghz = $&f_ghz"
  echo "idd_ma = $&idd_ma"
end
.endc
.end
