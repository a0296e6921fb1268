bias DAC output noise at codes 0, 15 and 31
.include spice/sumcolp.spice

.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

* SUPPLIES
* The DAC has its own supply source so that idd is the DAC's alone.
Vdd vdd 0 {vdd}
Vdac vdd_dac 0 {vdd}

* CODE INPUTS
* .noise needs an input source with an AC value. Vc0 serves, and its
* input-referred figure is not used.
Vc0 code0 0 dc {bit0*vdd} ac 1
Vc1 code1 0 {bit1*vdd}
Vc2 code2 0 {bit2*vdd}
Vc3 code3 0 {bit3*vdd}
Vc4 code4 0 {bit4*vdd}

* DAC WITH THE ENABLED CORE ON ITS OUTPUT
* done is high, as after the search, so the two plates inside the core sit
* behind its Colpitts gate filter and the DAC output sees its own eight.
XDAC code0 code1 code2 code3 code4 vg vdd_dac 0 bias_dac
XCORE outp outn vg vdd vdd vdd 0 colpitts_core
XIND outp outn vdd sumcolp_inductor

.control
set num_threads=1
* Each code prints its own figures as soon as its analyses are done, because
* every analysis opens a new plot.

* code 0
op
let idd_ua = -1e6*i(Vdac)
echo vg_code0 = $&v(vg)
echo idd_ua = $&idd_ua
noise v(vg) Vc0 dec 20 10k 10meg
let vn_uv = 1e6*onoise_total
echo vn_uv = $&vn_uv

* code 15
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
reset
op
let idd_ua = -1e6*i(Vdac)
echo vg_code15 = $&v(vg)
echo idd_ua = $&idd_ua
noise v(vg) Vc0 dec 20 10k 10meg
let vn_uv = 1e6*onoise_total
echo vn_uv = $&vn_uv

* code 31
alterparam bit4=1
reset
op
let idd_ua = -1e6*i(Vdac)
echo vg_code31 = $&v(vg)
echo idd_ua = $&idd_ua
noise v(vg) Vc0 dec 20 10k 10meg
let vn_uv = 1e6*onoise_total
echo vn_uv = $&vn_uv
.endc
.end
