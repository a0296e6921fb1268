# sumcolp

sumcolp is a 2.4 GHz LC VCO hard block in SKY130 for the Bluetooth Low Energy radio of a
wearable patch. A noise-shifting differential Colpitts core oscillates in a tank of a lumped
2 nH, Q 10 inductor, a 4-bit switched MIM bank and an inversion-mode varactor in three
slices. At each rising enable a successive-approximation search sets the core's gate bias to
the lowest code at which a peak detector and a StrongARM comparator see the target swing.

```
            vdd (center tap)
               |
          L 2 nH diff, Q 10 (lumped, top netlist)
          outp |          | outn ---------------> next buffer input (bench load)
   +-----------+----------+------------+
   |  tank_bank: 4-bit MIM bank, three varactor slices on a PTAT bias   <-- band[3:0], vtune
   |  colpitts_core: CG Colpitts on AC-coupled cross-coupled pair  <-- vg, en, done
   +-----------+----------+------------+
               |          |
        peak_detector (AC-coupled followers, hold cap, replica) <-- vb, vref
               | det, ref |
          strongarm comparator + SR latch  <-- strobe
               | cmp
        sumcolp_cal (SAR logic, SystemVerilog, d_cosim)  <-- clk, en
          | code[4:0], det_rst, strobe, done, fail
        bias_dac: 5-bit R-2R on a tracking pedestal, MIM filter --> vg
```

The core's tail current follows vg through a replica of the Colpitts device, one twentieth of
its width at its current density: I_tail = 40 (vg - Vgs(XM1R) - 0.135 vdd) / 3 kOhm, set by an
n-diffusion divider that moves about 2% across the corners. The cross-coupled pair takes its
gate swing from the opposite tank node through 0.52 pF and its DC bias from a replica at its
own density, so the stack holds one Vgs and one Vds. The DAC gives
vg = 0.74 vp + 0.26 vdd code/32, where vp is two stacked lvt diodes, so the code window
follows the stack's Vgs across the corners.

Once the search has ended, the core's bias nodes that move the frequency (the tail gate, the
Colpitts gates and the pair's gate bias) sit behind long-pfet filters of 6 MOhm to 8 GOhm on their
own 3.1 to 3.2 pF, poles well under 1 MHz; a switch bypasses each filter while done is low and
for 1 to 3 us after it, so the search and the settling of the final code see the fast path.
The varactor is three slices of the nfet_01v8 pair, each coupled through its own MIM and biased
through 1, 3 or 4 MOhm from a PTAT current down a string into a replica of one varactor finger,
so the gate biases follow the varactor's threshold and not vdd, and their C-V transitions
spread over vtune.

## Results

Every figure below comes from the `.ci/run` on a clean clone of commit 8d9ae7e, under a path
with capital letters and an empty HOME, unless its row names another run. In it
`signoff run signoff/sumcolp.toml` ended SIGNOFF OPEN: 20 of 21 rows met, the gain-ratio row
missed at ss_cold and tt and listed in `signoff/pending`, and the three planted faults caught.
colpitts_core and tank_bank each ended SIGNOFF PASS in their own configurations, and the
`.ci/run` exited 0. In the sumcolp runs colpitts_core and tank_bank are simulated from their
extracted layouts, and the DAC, detector and comparator from their schematics with wire-load
estimates (signoff's table calls such a mixed run "schematic"). Two values are band 0 at vtune
0.3 V (edge 0) and band 15 at vtune 1.5 V (edge 1). The start-up and pushing benches were then
shortened (0d785fc, 150 ns and a 10 ps step). In the clean-clone `.ci/run` of b9cb978, with
them, every other figure of the sumcolp configuration came out the same, the start-up times
moved by under 1 ps and the pushing by under 0.1 MHz/V (24.86, 26.23 and 24.61 MHz/V); that run
also exited 0 with the same three verdicts.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| enable to done (us) | at most 3.0 | 2.2325 / 2.2325 | 2.2326 / 2.2326 | 2.2325 / 2.2325 |
| fail after the search | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| calibrated code |  | 17 / 7 | 22 / 10 | 13 / 4 |
| calibrated amplitude (V, differential peak) | 0.40 to 0.65 | 0.520 / 0.507 | 0.534 / 0.531 | 0.514 / 0.529 |
| band 0 frequency (GHz, edge 0) | at most 2.380 | 2.1752 | 2.0739 | 2.2885 |
| band 15 frequency (GHz, edge 1) | at least 2.5035 | 2.6413 | 2.5268 | 2.7690 |
| phase noise at 1 MHz (dBc/Hz), Leeson estimate | at most -105 | -119.2 / -118.0 | -120.4 / -119.4 | -118.0 / -117.2 |
| phase noise at 1 MHz (dBc/Hz), with the bias nodes' FM | at most -105 (own row; -112 at tt) | -118.9 / -117.7 | -120.1 / -119.1 | -117.7 / -117.0 |
| largest FM term (dBc/Hz, node) |  | -134.6 tail / -133.8 tail | -135.9 tail / -134.9 tail | -134.2 tail / -134.0 tail |
| supply current after calibration (mA) | at most 4.5 at tt | 3.82 / 2.41 | 4.10 / 2.47 | 3.84 / 2.57 |
| current saving, stretch (%) | at least 25 at tt | 16.9 / 15.1 |  |  |
| amplitude step at the calibrated code (mV) | 60 (plan) | 28 / 43 | 23 / 38 | 35 / 51 |
| model's code against the loop's (LSB) | at most 1 | 0 / 0 (17 and 17, 7 and 7) | 0 / 0 (22 and 22, 10 and 10) | 0 / 0 (13 and 13, 4 and 4) |
| least band overlap (MHz, model, all 15 pairs) | at least 5 | 21.9 (bands 1 to 2) | 13.7 (7 to 8) | 29.0 (1 to 2) |
| tuning gain ratio, 0.2 V steps from 0.4 to 1.4 V | at most 3 (own row) | 3.59 (band 11) | 22.6 (band 7) | 1.62 (band 12) |
| largest core Vgd ; Vgs ; Vds in the search (V) | 1.98 (plan) | 1.784 / 1.782 ; 1.785 / 1.782 ; 1.785 / 1.782 | 1.613 / 1.610 ; 1.613 / 1.610 ; 1.613 / 1.610 | 1.959 / 1.957 ; 1.960 / 1.959 ; 1.960 / 1.959 |
| largest bank Vgd ; Vgs ; Vds in the search (V) | 1.98 (plan) | 1.750 / 1.715 ; 1.751 / 1.715 ; 1.651 / 1.624 | 1.574 / 1.543 ; 1.575 / 1.543 ; 1.485 / 1.461 | 1.909 / 1.886 ; 1.909 / 1.886 ; 1.798 / 1.785 |
| tail current / bias branches (mA / uA), ratio |  | 3.28 / 295, 11.1 ; 1.96 / 225, 8.7 | 3.61 / 300, 12.0 ; 2.07 / 219, 9.4 | 3.15 / 299, 10.5 ; 1.92 / 236, 8.2 |
| current with en low (uA) |  | 513 | 381 | 689 |

The Leeson estimate comes from .noise on the core at its calibrated bias and the tank Q from
.ac, as ngspice has no periodic noise analysis; it holds the 1/f^2 region of the tank's and the
core's white noise only. The second estimate adds, as powers, the FM of eight low-frequency
sources on bias nodes: the tail current, the Colpitts gates, the pair's gate bias, the gates of
the three varactor slices, slice 3's p-well and vtune behind its 1 kOhm source, each .noise at
that node at 1 MHz times the node's pushing, measured by a small step in a short transient at
the found code. It leaves out the low-frequency noise of the core's own switching devices XM1
to XM4, the correlation between nodes, and every other vtune point than the band edges: at the
channels (vtune 0.9 V) the varactor slices' terms sum to -130.7 dBc/Hz at tt band 15 and -129.0
at ff_hot in scratch runs of the schematic bank (doc/notes.md), 11 dB or more under Leeson's
figure. The tail term was -108.6 / -108.7 dBc/Hz at tt before the core's bias was filtered.

The amplitude step is the larger change to either neighbouring code in model_cal's settled
amplitude map (`make amp_map` at 44ef8da, the circuit of the run above), at the code that the
transistor loop found. The model rows come from the Verilog-A model with maps that model_freq
and model_cal fill from block runs at the same corner (see the datasheet).

| row | limit | figure | view and run |
|---|---|---|---|
| amplitude under mismatch, tt band 15 (V) | 0.40 to 0.65 | 0.490 to 0.527, codes 7, 6, 7, 7, 7 (5 samples) | loop, as above |
| core start-up at code 31 (ns) | at most 100 | 16.9 / 14.2 (tt), 17.1 / 14.1 (ss_cold), 17.2 / 14.6 (ff_hot) | extracted core; `signoff run signoff/colpitts_core.toml` |
| tank bench, band 0 / band 15 (GHz) | at most 2.380 / at least 2.5035 | 2.2457 / 2.7662 (tt), 2.1295 / 2.6375 (ss_cold), 2.3731 / 2.9033 (ff_hot) | extracted bank, schematic core at code 31; `signoff run signoff/tank_bank.toml` |
| supply pushing at vtune 0.9 V, worst of bands 0, 8 and 15 (MHz/V) | at most 30 (own row) | 24.9 (tt), 26.2 (ss_cold), 24.7 (ff_hot) at code 31 | extracted bank, schematic core; the same run |
| bias DAC noise, 10 kHz to 10 MHz at 85 C (uV) | at most 20 | 17.5 (tt), 16.8 (ss_cold), 18.3 (ff_hot), worst of codes 0, 15 and 31 | schematic |
| comparator offset sigma (mV) | at most 5 | 2.50 (tt, 30 samples) | schematic |
| logic bench failures | 0 | 0 of 820 checks | RTL in Icarus |
| unknown outputs after reset | 0 | 0 (405 samples) | RTL in Icarus |
| setup / hold slack, slow and fast, 5% derate (ns) | at least 0 | 22.008 / 0.193 | routed sky130_fd_sc_hd netlist; flow/run.sh |
| detailed-route violations | 0 | 0 | the same flow |
| flip amplitude, det = ref (V) | 0.48 to 0.52 (plan) | 0.4985 / 0.4981 (tt), 0.5004 / 0.5003 (ss_cold), 0.4942 / 0.4940 (ff_hot), at each corner's band 0 and band 15 frequency | schematic; model_cal in the run above |

The tuning gain of the sliced varactor meets the factor of 3 only at ff_hot. At tt the worst
band reads 3.59, and at ss_cold slice 3's transition sits near vtune 0.8 V, because its gate
cannot rise above the 1.62 V supply, so the gain falls to 1 to 2 MHz/V near 1.4 V. Five
attempts on slice 3's bulk are recorded in doc/notes.md (Tank bank, sliced varactor), and the
row stands in `signoff/pending`. The pushing row is judged at code 31; at the calibrated codes
the core's share alone reaches about 34 MHz/V at ss_cold in scratch runs, which stays open
(design review Q5).

The current saving of the stretch row is 16.9 / 15.1%. The bench searches for the slow
corner's code at ss_cold's transistors, supply, temperature and passives (doc/notes.md, Current
saving). With the bias law tracking the stack, the current at a given code hardly depends on
the transistors' speed, so only the tank's loss and the cold devices raise the slow corner's
code.

With en low the circuit draws 381 to 689 uA, because the core's replica and mirror, the DAC
and the bank's bias stay on so that the tail starts at its set current; the power-down is not
built yet (`signoff/pending`, B1). The DAC alone draws 0.18 to 0.22 mA at tt's process and
supply and up to 0.35 mA at ff_hot (dac_noise bench at 85 C, an earlier run), above the plan's
0.2 mA.

Each drawn block has its own configuration of kind analog:

| block | area (um2) | extracted wiring (fF) | DRC (KLayout, Magic) | LVS |
|---|---|---|---|---|
| colpitts_core | 30,405 | 2,346 | 0 errors | match |
| tank_bank | 59,600 | 1,745 | 0 errors | match |

The wiring figure is signoff's CELL.wiring_fF over all nets. The core grew by the bias filters,
their switches and the two plates moved from the DAC, and the bank by the three varactor slices,
their coupling plates, gate resistors and bias generator.

The run-time budgets are not held. The whole `.ci/run` above took 40 minutes 26 s of wall time
and 263 CPU minutes on 8 cores (sumcolp 13,558 s, tank_bank 1,156 s, colpitts_core 1,072 s),
against 180 CPU minutes, with a map run of one process beside it for most of its length. Its
17 transistor loops (eleven in the loop bench, six inside model_cal) took 481 to 538 CPU s
each, and the six nominal loop runs another 118 to 128 s each for the pushing runs. The run of
b9cb978, with the shorter start-up and pushing benches and nothing else on the machine, took
40 minutes 40 s and 285 CPU minutes (sumcolp 15,182 s, tank_bank 924 s, colpitts_core 973 s),
its loops 538 to 629 CPU s each: the same loop costs a fifth more from one run to the next. A
last run of 811357b (comments and documents changed only) took 45 minutes 48 s and 320 CPU
minutes, again with exit 0 and the same three verdicts. doc/notes.md
records the attempts, and `signoff/pending` lists the budgets and the stretch row's shortfall,
which gates nothing; `.ci/run` prints the list and, at its end, the CPU time of each
configuration and of its longest benches.

The loop also calibrated, before the quiet core bias and the sliced varactor, at five corners
that the locked three do not cross: ss at 1.62 V and 85 C, ff at 1.98 V and -20 C, ff at 1.62 V
and 85 C, each with resistors and capacitors at their process's side, ss at 1.62 V and -20 C
with them low, and ff at 1.98 V and 85 C with them high. Those runs (`signoff sim` from scratch
configurations, extracted core and bank of that time) ended with fail low at codes 3 to 28 and
0.484 to 0.547 V (doc/notes.md, Crossed corners and Code window). They were not run again on
the present circuit.

Not run: the crossed corners on the present circuit, a band change after done (the operating
rule below forbids it), the FM sum at the channel points by a bench (scratch runs only), the
pushing at the calibrated codes by a bench, the start-up and tank benches with the detector on
the tank (M4), impulse-sensitivity or periodic noise analyses, and the sf and fs corners.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V), -20 to 85 C |
| en | in | enable; a rising edge restarts the search from reset, and a low level of any length clears the logic |
| band[3:0] | in | band code, frequency rises with the code; must be stable before en rises |
| vtune | in | 0.3 to 1.5 V from the PLL loop filter, frequency rises with vtune |
| clk | in | 32 MHz calibration clock |
| vb | in | detector bias, 1.30 V, through 10 kOhm |
| vref | in | amplitude reference vb + 0.23 V (1.53 V), through 10 kOhm |
| outp, outn | out | tank nodes, loaded by the next buffer's input |
| code[4:0] | out | calibrated bias code |
| done | out | search finished; code, done and fail hold until en falls |
| fail | out | no code reached the reference; code holds at 31 |

The calibrated code is only valid for the band at which it was found. The tank's loss changes
with frequency, because the inductor's series resistance is fixed and the bank's switches load
the low bands. The loaded tank's Rp is 211 Ohm at band 0 and 346 Ohm at band 15 (tt loop runs
of the run in Results, extracted core and bank), and those runs calibrate at codes 17 and 7,
so a code found at one band gives a swing far outside 0.40 to 0.65 V at another. The band must
therefore be stable before en rises, and every later band change needs an en low pulse and a
new search before the output is used.

## Calibration

After en rises and passes a two-flop synchroniser, the logic assumes that code 31 passes and
finds the number of failing codes in five binary trials at acc + 15, acc + 7, acc + 3, acc + 1
and acc, where acc gains each weight whose trial fails. Only when acc reaches 31 does a sixth
trial check code 31, and a failure there raises fail with the code held at 31. Each trial sets
the code, holds the detector in reset, releases it two cycles before the strobe and reads the
latched comparator on the next edge. Trials last 20, 17, 14, 11, 8 and 8 cycles, so the longest
search takes 80 cycles from the first clock edge after en rises.

## Use

The tools come with the machine image: ngspice 45 with d_cosim, Icarus Verilog 13, OpenVAF,
Magic, Netgen, KLayout, Yosys, OpenROAD with its flow scripts, and `signoff`, the project's
sign-off command, which the project needs. Only a `signoff run` whose last line is SIGNOFF PASS
is signed off; SIGNOFF OPEN means that every failing item is on the list of open items in
`signoff/pending`.

```
make layout        # the drawn core and bank, GDS into build/layout/
make model         # the Verilog-A model, compiled by OpenVAF into build/model/
make calibrate     # the whole circuit calibrating at typical (both band edges), with its figures
make test          # pytest, the logic tests and signoff run on every configuration
make flow          # the calibration logic through the OpenROAD flow on sky130_fd_sc_hd
make freq_map      # the model's whole frequency map at every corner, into doc/freq_map.md
make amp_map       # amplitude against every bias code at every corner, into doc/amp_map.md
make plots         # the datasheet's plots, from the maps and the last signoff run
make layout_png    # pictures of the drawn core and bank into doc/
make flip          # the flip amplitude of detector and comparator at each corner and band edge
```

`.ci/run` installs what is missing and runs `make test`.

## Files

| path | content |
|---|---|
| spice/ | one block a file, and the top netlist `sumcolp.spice` with the inductor, the bench load, the receivers and the bridges to the logic |
| layout/ | Magic scripts that draw colpitts_core and tank_bank from the kit's generators |
| model/ | the Verilog-A model (`sumcolp_vco.va`) and the comparator wrapper of the model loop |
| rtl/sumcolp_cal.sv | calibration logic |
| flow/ | the OpenROAD flow script of the logic, its configuration, SDC and timing script |
| benches/ | ngspice decks, the loop bench (`loop.py`), the model benches, the logic bench and the plot script |
| sumcolp/measure.py | frequency, amplitude, tank and phase-noise measurements |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, design review table, design notes, maps and plots |
| tests/ | pytest tests, the logic testbenches, test cases and planted faults |
| .ci/ | the CI script, which installs what it uses and runs `make test`, and the report of each configuration's CPU time that it prints at its end |
