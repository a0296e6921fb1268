# sumcolp datasheet

sumcolp is a 2.4 GHz LC VCO hard block in SKY130 for a Bluetooth Low Energy radio. A
differential Colpitts core on an AC-coupled cross-coupled pair oscillates in a lumped 2 nH,
Q 10 inductor, a 4-bit switched MIM bank and an inversion-mode varactor pair. At each rising
enable a successive-approximation search sets the core's gate bias to the lowest of 32 codes
at which a peak detector and a StrongARM comparator see the target swing, so a fast part runs
at a lower current than a slow, cold one.

## Block diagram

```
            vdd (center tap)
               |
          L 2 nH diff, Q 10 (lumped)
          outp |          | outn ---------------> next buffer input
   +-----------+----------+------------+
   |  tank_bank: 4-bit MIM bank, varactor pair   <-- band[3:0], vtune
   |  colpitts_core: CG Colpitts on AC-coupled cross-coupled pair  <-- vg, en
   +-----------+----------+------------+
               |          |
        peak_detector (AC-coupled followers, hold cap, replica) <-- vb, vref
               | det, ref |
          strongarm comparator + SR latch  <-- strobe
               | cmp
        sumcolp_cal (SAR logic)  <-- clk, en
          | code[4:0], det_rst, strobe, done, fail
        bias_dac: 5-bit R-2R on a tracking pedestal, 18 pF MIM filter --> vg
```

The tail current follows vg through a replica of the Colpitts device at one twentieth of its
width, I_tail = 40 (vg - Vgs(replica) - 0.135 vdd) / 3 kOhm. The DAC gives
vg = 0.74 vp + 0.26 vdd code/32 on a pedestal vp of two stacked lvt diodes, so the code window
follows the stack's Vgs across process and temperature.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) |
| en | in | enable; a rising edge restarts the search from reset, a low level of any length clears the logic |
| band[3:0] | in | band code, frequency rises with the code; stable before en rises |
| vtune | in | 0.3 to 1.5 V from the PLL loop filter, frequency rises with vtune |
| clk | in | 32 MHz calibration clock |
| vb | in | detector bias, 1.30 V through 10 kOhm |
| vref | in | amplitude reference, vb + 0.23 V (1.53 V) through 10 kOhm |
| outp, outn | out | tank nodes, loaded by the next buffer's input |
| code[4:0] | out | calibrated bias code |
| done | out | search finished; code, done and fail hold until en falls |
| fail | out | no code reached the reference; code holds at 31 |

## Operating conditions

| parameter | min | typ | max |
|---|---|---|---|
| supply (V) | 1.62 | 1.80 | 1.98 |
| temperature (C) | -20 | 27 | 85 |
| vtune (V) | 0.3 | | 1.5 |
| clk (MHz) | | 32 | |

The three corners judged are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Loop runs at
five crossings of these ranges, outside CI, calibrate at codes 3 to 28 with 0.484 to 0.547 V
(doc/notes.md, Code window). Band 15 at ss, 1.62 V, 85 C with high capacitance reads
2.5045 GHz there, 1.0 MHz above its limit.

## Operation

The band must be stable before en rises, and every band change needs an en low pulse and a new
search before the output is used. The calibrated code holds only for the band at which it was
found: the inductor's series resistance is fixed and the bank's switches load the low bands, so
the loaded tank's Rp at band 0 is about 60% of that at band 15 and the two bands calibrate 9
codes apart at tt. A code kept across a band change gives a swing far outside 0.40 to 0.65 V.

After en rises and passes a two-flop synchroniser, the logic assumes that code 31 passes and
finds the number of failing codes in five binary trials at acc + 15, acc + 7, acc + 3, acc + 1
and acc, where acc gains each weight whose trial fails. Only when acc reaches 31 does a sixth
trial check code 31, and a failure there raises fail with the code held at 31. Each trial sets
the code, holds the detector in reset, releases it two cycles before the strobe and reads the
latched comparator on the next edge. Trials last 20, 17, 14, 11, 8 and 8 cycles, so the
longest search, with a sixth trial, ends 80 cycles (2.5 us) after the first clock edge that
follows en. Without it done rises 2.23 us after en, as in every loop run.

![calibration transient](calibration.png)

## Electrical characteristics

Every figure comes from the `.ci/run` on a clean clone of commit 1f91576 unless its row names
another run, and each row says which view made it. "Loop" is the whole circuit on transistors
with the logic in d_cosim, colpitts_core and tank_bank extracted from their layouts, and the
DAC, detector and comparator as schematics with estimated wire loads. Two values are band 0 at
vtune 0.3 V and band 15 at vtune 1.5 V.

| parameter | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| enable to done (us) | at most 3.0 | 2.232 | 2.233 | 2.232 | loop |
| fail flag after the search | 0 | 0 / 0 | 0 / 0 | 0 / 0 | loop |
| calibrated bias code |  | 16 / 7 | 22 / 9 | 13 / 4 | loop |
| calibrated amplitude (V, differential peak) | 0.40 to 0.65 | 0.511 / 0.521 | 0.544 / 0.496 | 0.517 / 0.541 | loop |
| band 0 at 0.3 V (GHz) | at most 2.380 | 2.1581 | 2.0658 | 2.2675 | loop |
| band 15 at 1.5 V (GHz) | at least 2.5035 | 2.6268 | 2.5130 | 2.7508 | loop |
| phase noise at 1 MHz (dBc/Hz), Leeson estimate | at most -105 | -119.4 / -118.3 | -120.8 / -119.1 | -118.3 / -117.6 | loop and .noise on the core at its code |
| supply current after calibration (mA) | at most 4.5 at tt | 3.72 / 2.41 | 4.12 / 2.31 | 3.83 / 2.57 | loop |
| current with en low (uA) |  | 521 | 388 | 699 | loop, settled en-low run |
| amplitude step at the calibrated code (mV) |  | 28 / 44 | 23 / 38 | 35 / 51 | settled amplitude map, extracted core and bank |
| amplitude under mismatch (V), 5 samples at band 15 | 0.40 to 0.65 | 0.500 to 0.518 |  |  | loop |
| core start-up at code 31 (ns) | at most 100 | 17.3 / 13.3 | 17.0 / 13.3 | 17.9 / 13.9 | extracted core |
| bias DAC noise, 10 kHz to 10 MHz at 85 C (uV) | at most 20 | 15.8 | 15.0 | 16.5 | schematic |
| comparator offset sigma (mV), 30 samples | at most 5 | 2.50 | | | schematic |
| least overlap of adjacent bands (MHz) | at least 5 | 27.4 | 13.5 | 37.2 | model, maps from the extracted core and bank |
| model's code against the loop's (LSB) | at most 1 | 0 / 1 | 1 / 0 | 0 / 0 | model and loop |
| current saving at tt (%), stretch | at least 25 | 18.1 / 10.4 |  |  | loop and block trials, unmet |

The largest voltage across any terminal pair of a core or bank device during the search is
1.944 V (core, ff_hot) and 1.917 V (bank, ff_hot), under the 1.98 V of the thin-oxide devices.
The phase-noise estimate holds only the 1/f^2 region of Leeson's formula, since ngspice has no
periodic noise analysis, and the plot below falls 20 dB a decade for that reason.

The calibration logic passes its self-checking bench (0 failures in 820 checks) and its reset
test in Icarus (no unknown output in 405 samples). Through the stock OpenROAD flow on
sky130_fd_sc_hd at 32 MHz with a 5% derate it routes with no violation, with 22.008 ns of setup
and 0.193 ns of hold slack, the worst of the slow and fast corners.

| block | area (um2) | extracted wiring (fF) | DRC | LVS |
|---|---|---|---|---|
| colpitts_core | 21,556 | 1,676 | 0 errors (KLayout, Magic) | match |
| tank_bank | 21,891 | 941 | 0 errors (KLayout, Magic) | match |

## Behavioural model

model/sumcolp_vco.va, compiled by OpenVAF, holds two static maps: the oscillation frequency
against band code and vtune, linear between vtune points 0.1 V apart, and the differential
amplitude against bias code. Both are filled at each corner from block runs on the extracted
core and bank: model_freq runs one transient per band code and vtune end for the overlap, and
one per band code at 0.4 to 1.4 V in 0.2 V steps for the tuning gain, and model_cal runs one
transient in which vg steps through the 32 codes as the DAC gives them. In the model loop the
maps stand for the analog blocks, while the comparator and the search stay in the logic in
d_cosim, with the comparator's threshold at the flip amplitude from detector and comparator
block runs. The whole maps at every corner are in doc/freq_map.md (`make freq_map`) and
doc/amp_map.md (`make amp_map`). `make freq_map` also writes each band's tuning gain at 0.4, 0.9
and 1.4 V per corner. The map now in doc/freq_map.md is the 7-point one of 93f857e, written
before the 0.1 V grid.

## Plots

![tuning curves](tuning.png)

![amplitude against bias code](amplitude.png)

![phase-noise estimate](phase_noise.png)

| colpitts_core | tank_bank |
|---|---|
| ![core layout](colpitts_core.png) | ![bank layout](tank_bank.png) |

The tuning curves come from doc/freq_map.md (`make freq_map`), the amplitude curves from
doc/amp_map.md (`make amp_map`) with the codes of the loop runs in the `.ci/run` of 1f91576,
and the calibration transient and phase-noise curves from that same run (`make plots`). The
layout pictures come from `make layout_png`, drawn from the GDS that `make layout` writes.

## Open items

- The current saving at tt, a stretch row, is 18.1 / 10.4% against at least 25%. The bias law
  tracks the stack, so the slow corner's code (21 / 9) sits only 5 / 2 codes above typical's
  (16 / 7), from the tank's loss and the cold devices alone.
- Run time: a loop run took 313 to 382 CPU s in the run above and 375 to 483 s in a later
  clean-clone run of the same circuit (72c9f9e), against a budget of 360 s. The whole `.ci/run`
  took 26 minutes on 8 cores in the first and 37 in the second, against 30 (doc/notes.md).
- Not run: a band change after done (forbidden by the operating rule), the loop at crossed
  corners other than those listed in doc/notes.md, the tank, start-up and DAC noise benches at
  the crossings after the last DAC resize, and any phase-noise figure beyond Leeson's estimate.
  The flip amplitude comes from an earlier `make flip` run.
- At the detector release the DAC is still 0.34 to 0.51 LSB behind a falling code (design
  review X3), so a trial can pass about half a code early. Every settled swing after the search
  stays inside 0.40 to 0.65 V.
- The varactor hardly tunes above 0.9 V at tt and ss_cold (doc/freq_map.md), so the PLL sees
  little tuning gain in the top third of vtune. The gain_ratio row (at most 3 between the 0.2 V
  steps from 0.4 to 1.4 V) fails with it: 137 at tt, band 15 (doc/notes.md).
- The DAC draws up to 0.35 mA at ff_hot (dac_noise bench at 85 C, schematic) against the plan's
  0.2 mA, and 388 to 699 uA flow with en low (loop).
