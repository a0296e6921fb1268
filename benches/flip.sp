peak detector flip amplitude
.include spice/sumcolp.spice

.param amp=0.5
.param f0=2.44g
.param ctank={1/(39.478418*f0*f0*1e-9)}
.param rtank={39.478418*f0*f0*4e-18/3.066}
.param trel=40n
.param tstrobe=102.5n

* SUPPLIES AND BIAS
* The detector has its own supply source so that idd is the detector's alone.
Vdd vdd 0 {vdd}
Vdet vdd_det 0 {vdd}
Vvb vb_src 0 1.30
Rvb vb_src vb 10k
Vvref vref_src 0 1.53
Rvref vref_src vref 10k

* TANK
* The lumped tank inductor and a tank capacitance resonate at f0. A
* differential current sets the swing through the tank's parallel resistance,
* which the inductor's fixed series resistance gives.
XIND outp outn vdd sumcolp_inductor
Ctankp outp 0 {ctank}
Ctankn outn 0 {ctank}
Idrive outp outn sin(0 {amp/rtank} {f0})

* RESET
Vrst rst 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)

XDET outp outn vb vref rst det ref vdd_det 0 peak_detector

* COMPARATOR
* Strobed two clock cycles after release, as in a search trial.
Vclk clk 0 pwl(0 0 {tstrobe} 0 {tstrobe+100p} {vdd})
XCMP det ref clk out vdd 0 strongarm
Cout out 0 5f

.control
set num_threads=1
save v(outp) v(outn) v(det) v(ref) v(out) i(Vdet)
let amps = vector(6)
let diffs = vector(6)
let dets = vector(6)
let refs = vector(6)
let outs = vector(6)
let idds = vector(6)
let k = 0

* AMPLITUDE SWEEP
* det - ref is taken 60 ns after release, just ahead of the strobe and its
* kickback, as a 1 ns mean over the ripple.
while k < 6
  let a = 0.44 + 0.024*k
  alterparam amp = $&a
  reset
  tran 10p 118n 0 10p
  let vtank = v(outp) - v(outn)
  meas tran vmax max vtank from=95n to=100n
  meas tran vmin min vtank from=95n to=100n
  meas tran detm avg v(det) from=99.5n to=100.5n
  meas tran refm avg v(ref) from=99.5n to=100.5n
  meas tran outm find v(out) at=117.5n
  meas tran iddm avg i(Vdet) from=90n to=100n
  let const.amps[const.k] = (vmax - vmin)/2
  let const.diffs[const.k] = detm - refm
  let const.dets[const.k] = detm
  let const.refs[const.k] = refm
  let const.outs[const.k] = outm
  let const.idds[const.k] = -iddm
  let const.k = const.k + 1
end

* FLIP AMPLITUDE
* Linear interpolation between the two sweep points around det = ref, and
* the midpoint between the last low and first high comparator decision.
setplot const
let flip = -1
let fdet = 0
let fref = 0
let flipcmp = -1
let j = 1
while j < 6
  if diffs[j-1] < 0
    if diffs[j] >= 0
      let t = -diffs[j-1]/(diffs[j] - diffs[j-1])
      let flip = amps[j-1] + t*(amps[j] - amps[j-1])
      let fdet = dets[j-1] + t*(dets[j] - dets[j-1])
      let fref = refs[j-1] + t*(refs[j] - refs[j-1])
    end
  end
  if outs[j-1] < 0.8
    if outs[j] > 0.8
      let flipcmp = (amps[j-1] + amps[j])/2
    end
  end
  let j = j + 1
end
let idd_ua = 1e6*vecmax(idds)
* A figure stays unprinted when the sweep does not bracket its flip.
if flip > 0
  echo flip_v = $&flip
  echo det_v = $&fdet
  echo ref_v = $&fref
end
if flipcmp > 0
  echo flip_cmp_v = $&flipcmp
end
echo idd_ua = $&idd_ua
.endc
.end
