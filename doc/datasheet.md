# sumcolp datasheet

sumcolp is a 2.4 GHz LC VCO hard block in SKY130 for a Bluetooth Low Energy radio. A
differential Colpitts core on an AC-coupled cross-coupled pair oscillates in a lumped 2 nH,
Q 10 inductor, a 4-bit switched MIM bank and an inversion-mode varactor in three slices. At each rising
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
   |  tank_bank: 4-bit MIM bank, three varactor slices on a PTAT bias   <-- band[3:0], vtune
   |  colpitts_core: CG Colpitts on AC-coupled cross-coupled pair  <-- vg, en, done
   +-----------+----------+------------+
               |          |
        peak_detector (AC-coupled followers, hold cap, replica) <-- vb, vref
               | det, ref |
          strongarm comparator + SR latch  <-- strobe
               | cmp
        sumcolp_cal (SAR logic)  <-- clk, en
          | code[4:0], det_rst, strobe, done, fail
        bias_dac: 5-bit R-2R on a tracking pedestal, MIM filter --> vg
```

The tail current follows vg through a replica of the Colpitts device at one twentieth of its
width, I_tail = 40 (vg - Vgs(replica) - 0.135 vdd) / 3 kOhm. The DAC gives
vg = 0.74 vp + 0.26 vdd code/32 on a pedestal vp of two stacked lvt diodes, so the code window
follows the stack's Vgs across process and temperature.

After the search the core's bias is filtered: the tail gate, the Colpitts gates and the pair's
gate bias each sit behind a long-pfet resistor of 6 MOhm to 8 GOhm on 3.1 to 3.2 pF, which a switch
bypasses while done is low and for 1 to 3 us after done rises, so the final code settles on the
fast path first. The varactor is three slices of the nfet_01v8 pair, each on its own gate bias
(about 0.9, 1.15 and 1.56 V at tt) through 1, 3 and 4 MOhm, from a PTAT current down a resistor
string into a replica of one varactor finger, so the biases follow the varactor's threshold and
not vdd. Slice 3 sits in an isolated p-well biased from the replica through 2 MOhm.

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
five crossings of these ranges, outside CI and before the quiet core bias and the sliced
varactor, calibrated at codes 3 to 28 with 0.484 to 0.547 V (doc/notes.md, Code window); they
were not run again on the present circuit.

## Operation

The band must be stable before en rises, and every band change needs an en low pulse and a new
search before the output is used. The calibrated code holds only for the band at which it was
found: the inductor's series resistance is fixed and the bank's switches load the low bands, so
the loaded tank's Rp at band 0 is about 60% of that at band 15 and the two bands calibrate 10
codes apart at tt. A code kept across a band change gives a swing far outside 0.40 to 0.65 V.

After en rises and passes a two-flop synchroniser, the logic assumes that code 31 passes and
finds the number of failing codes in five binary trials at acc + 15, acc + 7, acc + 3, acc + 1
and acc, where acc gains each weight whose trial fails. Only when acc reaches 31 does a sixth
trial check code 31, and a failure there raises fail with the code held at 31. Each trial sets
the code, holds the detector in reset, releases it two cycles before the strobe and reads the
latched comparator on the next edge. Trials last 20, 17, 14, 11, 8 and 8 cycles, so the
longest search, with a sixth trial, ends 80 cycles (2.5 us) after the first clock edge that
follows en. Without it done rises 2.23 us after en, as in every loop run.

One to three microseconds after done rises, the core's bias switches open and the filters take
over. The opening leaves a step of under 1 mV on the filtered nodes and moves the frequency by
more than 70 kHz at tt and ff_hot band 15 (scratch runs of the extracted core and bank at the
found code, in which the 70 kHz of an earlier core's scratch runs fails), which relaxes over
milliseconds (about 1.5 to 26 ms on the tail gate by its filter's values), slow enough for a
locked PLL to follow. A transient of the block past the opening needs a reltol tighter than
ngspice's default of 1e-3, because at the default the solver's charge error drifts the filtered
nodes, which have no DC path but their filters, and the swing with them.

![calibration transient](calibration.png)

## Electrical characteristics

Every figure comes from the `.ci/run` on a clean clone of commit 8d9ae7e unless its row names
another run, and each row says which view made it. "Loop" is the whole circuit on transistors
with the logic in d_cosim, colpitts_core and tank_bank extracted from their layouts, and the
DAC, detector and comparator as schematics with estimated wire loads. Two values are band 0 at
vtune 0.3 V and band 15 at vtune 1.5 V. The start-up and pushing benches were shortened after
that run (0d785fc); in the clean-clone run of b9cb978 the start-up times moved by under 1 ps and
the pushing by under 0.1 MHz/V, and every other figure came out the same.

| parameter | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| enable to done (us) | at most 3.0 | 2.2325 | 2.2326 | 2.2325 | loop |
| fail flag after the search | 0 | 0 / 0 | 0 / 0 | 0 / 0 | loop |
| calibrated bias code |  | 17 / 7 | 22 / 10 | 13 / 4 | loop |
| calibrated amplitude (V, differential peak) | 0.40 to 0.65 | 0.520 / 0.507 | 0.534 / 0.531 | 0.514 / 0.529 | loop |
| band 0 at 0.3 V (GHz) | at most 2.380 | 2.1752 | 2.0739 | 2.2885 | loop |
| band 15 at 1.5 V (GHz) | at least 2.5035 | 2.6413 | 2.5268 | 2.7690 | loop |
| phase noise at 1 MHz (dBc/Hz), Leeson estimate | at most -105 | -119.2 / -118.0 | -120.4 / -119.4 | -118.0 / -117.2 | loop and .noise on the core at its code |
| phase noise at 1 MHz (dBc/Hz), with the bias nodes' FM | at most -105 (-112 at tt), rows of the project's own | -118.9 / -117.7 | -120.1 / -119.1 | -117.7 / -117.0 | loop, .noise at each bias node and pushing runs at its code |
| supply current after calibration (mA) | at most 4.5 at tt | 3.82 / 2.41 | 4.10 / 2.47 | 3.84 / 2.57 | loop |
| current with en low (uA) |  | 513 | 381 | 689 | loop, settled en-low run |
| amplitude step at the calibrated code (mV) |  | 28 / 43 | 23 / 38 | 35 / 51 | settled amplitude map (`make amp_map` at 44ef8da), extracted core and bank |
| amplitude under mismatch (V), 5 samples at band 15 | 0.40 to 0.65 | 0.490 to 0.527 |  |  | loop |
| core start-up at code 31 (ns) | at most 100 | 16.9 / 14.2 | 17.1 / 14.1 | 17.2 / 14.6 | extracted core |
| supply pushing at vtune 0.9 V, code 31 (MHz/V), worst of bands 0, 8, 15 | at most 30, a row of the project's own | 24.9 | 26.2 | 24.7 | extracted bank, schematic core |
| bias DAC noise, 10 kHz to 10 MHz at 85 C (uV) | at most 20 | 17.5 | 16.8 | 18.3 | schematic |
| comparator offset sigma (mV), 30 samples | at most 5 | 2.50 | | | schematic |
| least overlap of adjacent bands (MHz) | at least 5 | 21.9 | 13.7 | 29.0 | model, maps from the extracted core and bank |
| tuning gain ratio, 0.2 V steps from 0.4 to 1.4 V | at most 3, a row of the project's own | 3.59 | 22.6 | 1.62 | model_freq on the extracted core and bank, unmet at tt and ss_cold |
| model's code against the loop's (LSB) | at most 1 | 0 / 0 | 0 / 0 | 0 / 0 | model and loop |
| current saving at tt (%), stretch | at least 25 | 16.9 / 15.1 |  |  | loop and block trials, unmet |

The largest voltage across any terminal pair of a core or bank device during the search is
1.960 V (core, ff_hot) and 1.909 V (bank, ff_hot), under the 1.98 V of the thin-oxide devices.
The bank's band input devices sit at 1.98 V gate to bulk with their band pin at vdd at ff_hot,
as any inverter does.

The calibration logic passes its self-checking bench (0 failures in 820 checks) and its reset
test in Icarus (no unknown output in 405 samples). Through the stock OpenROAD flow on
sky130_fd_sc_hd at 32 MHz with a 5% derate it routes with no violation, with 22.008 ns of setup
and 0.193 ns of hold slack, the worst of the slow and fast corners.

| block | area (um2) | extracted wiring (fF) | DRC | LVS |
|---|---|---|---|---|
| colpitts_core | 30,405 | 2,346 | 0 errors (KLayout, Magic) | match |
| tank_bank | 59,600 | 1,745 | 0 errors (KLayout, Magic) | match |

## Phase noise

Two estimates are given, since ngspice has no periodic noise analysis.

- Leeson's figure, which the locked rows judge: .noise on the core at its calibrated bias, the
  tank's Rp and Q from .ac, and Leeson's formula at 1 MHz. It holds the 1/f^2 region of the
  tank's and the core's white noise only, and the plot below falls 20 dB a decade for that
  reason. It leaves out every low-frequency source that modulates the frequency.
- The total: Leeson's figure plus, as powers, the FM of eight low-frequency sources on bias
  nodes. Each term is (K v)^2 / (2 (1 MHz)^2), with v the .noise density at the node at 1 MHz
  and K the node's pushing, the partial derivative of the frequency from short kicked
  transients at the found code with a small DC step on each node. It leaves out the core's own
  switching devices' low-frequency noise (XM1 to XM4), the correlation between nodes, and the
  vtune points between the band edges.

| term at 1 MHz (dBc/Hz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Leeson | -119.2 / -118.0 | -120.4 / -119.4 | -118.0 / -117.2 |
| tail current | -134.6 / -133.8 | -135.9 / -134.9 | -134.2 / -134.0 |
| Colpitts gates vgc | -141.4 / -137.9 | -143.0 / -138.3 | -140.8 / -137.8 |
| pair's gate bias | -141.2 / -136.1 | -141.7 / -136.0 | -141.1 / -135.8 |
| varactor slice 1 gates | -137.0 / -157.9 | -139.6 / -160.8 | -135.8 / -153.3 |
| varactor slice 2 gates | -143.5 / -158.5 | -142.7 / -161.5 | -143.1 / -154.4 |
| varactor slice 3 gates | -164.5 / -207.9 | -165.2 / -161.8 | -160.2 / -146.1 |
| slice 3's p-well | -168.8 / -154.0 | -169.4 / -156.4 | -165.8 / -148.9 |
| vtune's 1 kOhm source | -140.9 / -160.2 | -141.2 / -177.1 | -141.2 / -147.5 |
| total | -118.9 / -117.7 | -120.1 / -119.1 | -117.7 / -117.0 |

Every term lies 15 dB or more under Leeson's figure at the band edges. Before the core's bias
was filtered, the tail term alone was -108.6 / -108.7 dBc/Hz at tt and the total -108.1 /
-107.8 dBc/Hz (doc/notes.md, Phase noise beyond Leeson's floor). At the channels, vtune 0.9 V,
the varactor slices' terms are larger, because the tuning gain is: their sum is -135.6 / -133.4
/ -130.7 dBc/Hz at bands 0 / 8 / 15 at tt and -133.5 / -131.1 / -129.0 at ff_hot (scratch runs
of the schematic bank with the extracted core, doc/notes.md, Tank bank, sliced varactor), still
11 dB or more under Leeson's figure; no bench judges those points.

## Tuning

The frequency rises with vtune at every band and corner. The tuning gain at 0.4, 0.9 and 1.4 V,
as a centred difference over 0.1 V either side, from `make freq_map` at 44ef8da (model_freq's
block runs on the extracted core and bank, each band at its fixed bias code), in MHz/V:

| band | tt 0.4 V | tt 0.9 V | tt 1.4 V | ss_cold 0.4 V | ss_cold 0.9 V | ss_cold 1.4 V | ff_hot 0.4 V | ff_hot 0.9 V | ff_hot 1.4 V |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 34.6 | 56.0 | 7.3 | 35.8 | 53.6 | 0.9 | 33.3 | 54.6 | 22.7 |
| 1 | 35.7 | 57.7 | 7.4 | 36.9 | 55.5 | 0.9 | 34.2 | 55.9 | 23.2 |
| 2 | 36.8 | 59.7 | 7.6 | 38.1 | 57.4 | 0.9 | 35.3 | 57.5 | 23.8 |
| 3 | 37.6 | 61.2 | 7.9 | 39.1 | 58.6 | 1.0 | 36.0 | 59.3 | 24.7 |
| 4 | 39.1 | 63.3 | 8.1 | 40.5 | 60.7 | 1.0 | 37.4 | 61.2 | 25.4 |
| 5 | 40.2 | 65.6 | 8.2 | 41.7 | 63.2 | 1.0 | 38.5 | 62.8 | 26.0 |
| 6 | 41.7 | 67.9 | 8.4 | 43.2 | 65.7 | 1.1 | 39.9 | 64.9 | 26.8 |
| 7 | 43.1 | 70.4 | 8.5 | 44.8 | 68.3 | 1.0 | 41.3 | 66.9 | 27.6 |
| 8 | 44.4 | 72.6 | 9.3 | 46.3 | 69.8 | 1.2 | 42.5 | 69.7 | 29.1 |
| 9 | 46.1 | 75.2 | 9.5 | 47.9 | 72.9 | 1.2 | 43.8 | 71.5 | 29.7 |
| 10 | 47.9 | 78.2 | 9.6 | 49.9 | 76.0 | 1.2 | 45.6 | 74.3 | 30.8 |
| 11 | 49.7 | 81.5 | 9.7 | 51.9 | 79.7 | 1.2 | 47.3 | 76.6 | 31.5 |
| 12 | 51.9 | 85.1 | 10.1 | 54.1 | 83.5 | 1.3 | 49.1 | 79.6 | 33.2 |
| 13 | 53.5 | 87.8 | 11.0 | 55.9 | 85.3 | 1.3 | 50.4 | 82.9 | 34.6 |
| 14 | 56.0 | 91.6 | 11.2 | 58.3 | 89.8 | 1.5 | 52.5 | 86.0 | 35.9 |
| 15 | 58.3 | 95.8 | 11.4 | 61.3 | 94.2 | 1.5 | 54.7 | 89.2 | 37.1 |

The gain falls at the top of vtune at tt and ss_cold: slice 3's gate cannot rise above the
supply, so at ss_cold its transition sits near 0.8 V. A PLL must take a loop gain that spans
this range, or keep vtune below about 1.2 V at the slow, cold end by choosing the band at mid
range. The worst ratio between the 0.2 V steps is 3.59 at tt, 22.6 at ss_cold and 1.62 at
ff_hot (doc/freq_map.md).

Each varactor gate reaches its bias through its resistor, and its coupling MIM ties it to the
tank, so a step of vtune first moves the gate with the channel and then lets it return. This
puts a pole and a zero in the tuning path. At vtune 0.9 V, where slice 3 carries the tuning,
they sit at 14 to 26 kHz, and the gain above them is 0.87 to 0.94 of the DC gain, a tail of up
to 13% with a time constant of 6 to 11 us after a frequency step (scratch pole-zero runs of the
schematic bank at the three corners, doc/notes.md). Other vtune points were not run. A PLL
model should carry this doublet.

Supply pushing at vtune 0.9 V and code 31 is 24.9, 26.2 and 24.7 MHz/V at tt, ss_cold and
ff_hot, the worst of bands 0, 8 and 15 (tank_bank's push bench). At the calibrated codes the
core's share is larger, because vg, the tail current and the pair's gate bias follow vdd
through the DAC's pedestal: up to about 34 MHz/V at ss_cold in scratch runs of the schematic
core, which stays open.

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
and 1.4 V per corner. Both maps in doc/ were made at 44ef8da, the circuit of the run above.

## Plots

![tuning curves](tuning.png)

![amplitude against bias code](amplitude.png)

![phase-noise estimate](phase_noise.png)

| colpitts_core | tank_bank |
|---|---|
| ![core layout](colpitts_core.png) | ![bank layout](tank_bank.png) |

The tuning curves come from doc/freq_map.md (`make freq_map`), the amplitude curves from
doc/amp_map.md (`make amp_map`) with the codes of the loop runs in the `.ci/run` of 8d9ae7e,
and the calibration transient and phase-noise curves from that same run (`make plots`); the
dots on the phase-noise plot are the totals with the bias nodes' FM at 1 MHz. The layout
pictures come from `make layout_png`, drawn from the GDS that `make layout` writes.

## Open items

Every item below also stands in `signoff/pending`.

- Tuning gain ratio: 3.59 at tt and 22.6 at ss_cold against at most 3 (1.62 at ff_hot). At
  ss_cold slice 3 would need a gate above the 1.62 V supply with its channel on vtune; five
  attempts on its bulk are recorded in doc/notes.md.
- Supply pushing at the calibrated codes: about +27 and +43 MHz/V at ss_cold band 0 and 15 by
  the sum of the core's and the bank's shares in scratch runs, against 30 MHz/V; the bench
  holds code 31 (24.7 to 26.2 MHz/V).
- Power-down: 381 to 689 uA flow with en low (loop), and the DAC draws up to 0.35 mA at ff_hot
  (dac_noise bench at 85 C, an earlier run) against the plan's 0.2 mA. The power-down must also
  hold the filtered core nodes at a rail and bring the bank's gate biases back within the
  search, where a start from nothing takes 35 to 102 us.
- The calibration clock toggles inside the block after done; stopping clk after done is not
  yet allowed.
- The current saving at tt, a stretch row, is 16.9 / 15.1% against at least 25%. The bias law
  tracks the stack, so the slow corner's code sits only a few codes above typical's, from the
  tank's loss and the cold devices alone.
- Run time: the whole `.ci/run` of 8d9ae7e took 263 CPU minutes and 40 minutes of wall time on
  8 cores, and that of b9cb978 285 CPU minutes and 41 minutes, against 180 CPU minutes; their
  17 transistor loops took 481 to 629 CPU s each, against 360 s (doc/notes.md).
- At the detector release the DAC is still 0.34 to 0.51 LSB behind a falling code (design
  review X3), so a trial can pass about half a code early. Every settled swing after the search
  stays inside 0.40 to 0.65 V. The calibrated amplitude is read in the 200 ns after done, while
  vg is still about 0.2 LSB short.
- Not run: a band change after done (forbidden by the operating rule), the loop at crossed
  corners on the present circuit, the FM sum at the channel points by a bench, the start-up and
  tank benches with the detector on the tank, and the sf and fs corners.
