# sumcolp

sumcolp is a 2.4 GHz LC VCO hard block in SKY130 for the Bluetooth Low Energy radio of a
wearable patch. A noise-shifting differential Colpitts core oscillates in a tank of a lumped
2 nH, Q 10 inductor, a 4-bit switched MIM bank and an inversion-mode varactor. At each rising
enable a successive-approximation search sets the core's gate bias to the lowest code at which
a peak detector and a StrongARM comparator see the target swing.

```
            vdd (center tap)
               |
          L 2 nH diff, Q 10 (lumped, top netlist)
          outp |          | outn ---------------> next buffer input (bench load)
   +-----------+----------+------------+
   |  tank_bank: 4-bit MIM bank, varactor pair   <-- band[3:0], vtune
   |  colpitts_core: CG Colpitts on AC-coupled cross-coupled pair  <-- vg, en
   +-----------+----------+------------+
               |          |
        peak_detector (AC-coupled followers, hold cap, replica) <-- vb, vref
               | det, ref |
          strongarm comparator + SR latch  <-- strobe
               | cmp
        sumcolp_cal (SAR logic, SystemVerilog, d_cosim)  <-- clk, en
          | code[4:0], det_rst, strobe, done, fail
        bias_dac: 5-bit R-2R on a tracking pedestal, 18 pF MIM filter --> vg
```

The core's tail current follows vg through a replica of the Colpitts device, one twentieth of
its width at its current density: I_tail = 40 (vg - Vgs(XM1R) - 0.135 vdd) / 3 kOhm, set by an
n-diffusion divider that moves about 2% across the corners. The cross-coupled pair takes its
gate swing from the opposite tank node through 0.52 pF and its DC bias from a replica at its
own density, so the stack holds one Vgs and one Vds. The DAC gives
vg = 0.74 vp + 0.26 vdd code/32, where vp is two stacked lvt diodes, so the code window
follows the stack's Vgs across the corners.

## Results

Every figure below comes from the `.ci/run` on a clean clone of commit 1f91576, unless its row
names another run. In it `signoff run signoff/sumcolp.toml` ended SIGNOFF PASS (19 of 19 rows,
the three planted faults caught), and colpitts_core and tank_bank each ended SIGNOFF PASS in
their own configurations; the `.ci/run` exited 0. In the sumcolp runs colpitts_core and
tank_bank are simulated from their extracted layouts, and the DAC, detector and comparator from
their schematics with wire-load estimates (signoff's table calls such a mixed run "schematic").
Two values are band 0 at vtune 0.3 V (edge 0) and band 15 at vtune 1.5 V (edge 1). The phase
noise is an estimate by Leeson's formula from .noise on the core at its calibrated bias and the
tank Q from .ac, as ngspice has no periodic noise analysis. The tightest row is band 15 at
ss_cold, 9.5 MHz above its limit.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| enable to done (us) | at most 3.0 | 2.232 / 2.232 | 2.233 / 2.233 | 2.232 / 2.232 |
| fail after the search | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| calibrated code |  | 16 / 7 | 22 / 9 | 13 / 4 |
| calibrated amplitude (V, differential peak) | 0.40 to 0.65 | 0.511 / 0.521 | 0.544 / 0.496 | 0.517 / 0.541 |
| band 0 frequency (GHz, edge 0) | at most 2.380 | 2.1581 | 2.0658 | 2.2675 |
| band 15 frequency (GHz, edge 1) | at least 2.5035 | 2.6268 | 2.5130 | 2.7508 |
| phase noise at 1 MHz (dBc/Hz, Leeson estimate) | at most -105 | -119.4 / -118.3 | -120.8 / -119.1 | -118.3 / -117.6 |
| supply current after calibration (mA) | at most 4.5 at tt | 3.72 / 2.41 | 4.12 / 2.31 | 3.83 / 2.57 |
| current saving, stretch (%) | at least 25 at tt | 18.1 / 10.4 (slow-corner code 21 / 9) |  |  |
| amplitude step at the calibrated code (mV) | 60 (plan) | 28 / 44 | 23 / 38 | 35 / 51 |
| model's code against the loop's (LSB) | at most 1 | 0 / 1 (16 and 16, 6 and 7) | 1 / 0 (21 and 22, 9 and 9) | 0 / 0 |
| flip amplitude used by the model loop (V) |  | 0.507 / 0.498 | 0.511 / 0.499 | 0.502 / 0.493 |
| least band overlap (MHz, model, all 15 pairs) | at least 5 | 27.4 (bands 1 to 2) | 13.5 (7 to 8) | 37.2 (1 to 2) |
| largest core Vgd ; Vgs ; Vds in the search (V) | 1.98 (plan) | 1.767 / 1.764 ; 1.765 / 1.765 ; 1.360 / 1.422 | 1.590 / 1.588 ; 1.588 / 1.588 ; 1.225 / 1.250 | 1.941 / 1.941 ; 1.944 / 1.944 ; 1.562 / 1.565 |
| largest bank Vgd ; Vgs ; Vds in the search (V) | 1.98 (plan) | 1.762 / 1.716 ; 1.762 / 1.716 ; 1.661 / 1.629 | 1.585 / 1.544 ; 1.586 / 1.544 ; 1.494 / 1.465 | 1.917 / 1.887 ; 1.917 / 1.887 ; 1.806 / 1.792 |
| tail current / bias branches (mA / uA), ratio |  | 3.15 / 287, 11.0 ; 1.97 / 225, 8.8 | 3.64 / 300, 12.1 ; 1.97 / 212, 9.3 | 3.13 / 298, 10.5 ; 1.91 / 235, 8.1 |
| current with en low (uA) |  | 521 | 388 | 699 |

The amplitude step is the larger change to either neighbouring code in model_cal's settled
amplitude map (one transient of the extracted core and bank with vg stepped through the codes),
at the code that the transistor loop found. The model rows come from the Verilog-A model with
maps that model_freq and model_cal fill from block runs at the same corner (see the datasheet).

| row | limit | figure | view and run |
|---|---|---|---|
| amplitude under mismatch, tt band 15 (V) | 0.40 to 0.65 | 0.500 to 0.518, codes 6, 7, 7, 7, 7 (5 samples) | loop, as above |
| core start-up at code 31 (ns) | at most 100 | 17.3 / 13.3 (tt), 17.0 / 13.3 (ss_cold), 17.9 / 13.9 (ff_hot) | extracted core; `signoff run signoff/colpitts_core.toml` |
| tank bench, band 0 / band 15 (GHz) | at most 2.380 / at least 2.5035 | 2.2308 / 2.7531 (tt), 2.1228 / 2.6255 (ss_cold), 2.3514 / 2.8885 (ff_hot) | extracted bank, schematic core at code 31; `signoff run signoff/tank_bank.toml` |
| bias DAC noise, 10 kHz to 10 MHz at 85 C (uV) | at most 20 | 15.8 (tt), 15.0 (ss_cold), 16.5 (ff_hot), worst of codes 0, 15 and 31 | schematic |
| comparator offset sigma (mV) | at most 5 | 2.50 (tt, 30 samples) | schematic |
| logic bench failures | 0 | 0 of 820 checks | RTL in Icarus |
| unknown outputs after reset | 0 | 0 (405 samples) | RTL in Icarus |
| setup / hold slack, slow and fast, 5% derate (ns) | at least 0 | 22.008 / 0.193 | routed sky130_fd_sc_hd netlist; flow/run.sh |
| detailed-route violations | 0 | 0 | the same flow |
| flip amplitude, det = ref (V) | 0.48 to 0.52 (plan) | 0.4989 / 0.4985 (tt), 0.5005 / 0.5002 (ss_cold), 0.4945 / 0.4940 (ff_hot), at 2.24 / 2.70 GHz | schematic; `make flip`, an earlier run on the same detector and comparator |

The current saving of the stretch row is 18.1 / 10.4%. The bench searches for the slow
corner's code at ss_cold's transistors, supply, temperature and passives (doc/notes.md, Current
saving). With the bias law tracking the stack, the current at a given code hardly depends on
the transistors' speed, so only the tank's loss and the cold devices raise the slow corner's
code, by 5 and 2 codes, which draw 0.73 and 0.29 mA more at tt.

With en low the circuit draws 388 to 699 uA, because the core's replica and mirror and the DAC
stay biased so that the tail starts at its set current. The DAC alone draws 0.18 to 0.22 mA at
tt's process and supply and up to 0.35 mA at ff_hot (dac_noise bench at 85 C), above the plan's
0.2 mA.

Each drawn block has its own configuration of kind analog:

| block | area (um2) | extracted wiring (fF) | DRC (KLayout, Magic) | LVS |
|---|---|---|---|---|
| colpitts_core | 21,556 | 1,676 | 0 errors | match |
| tank_bank | 21,891 | 941 | 0 errors | match |

The wiring figure is signoff's CELL.wiring_fF over all nets. In the core 219 fF of it sits
between each tank node and its source node, most of it Magic's top-plate to bottom-plate
capacitance on C1, and the outp and outn sides agree within 1%.

The run-time budgets are not held. The whole `.ci/run` above took 26 minutes of wall time and
163 CPU minutes on 8 cores, inside its 30 minutes, but a later clean-clone run of commit 72c9f9e,
with the same circuit and decks, took 37 minutes and 208 CPU minutes on the same machine, so
the CPU time of identical runs moves by about a quarter with the machine's load. A loop run took
313 to 382 CPU s in the run above and 375 to 483 s in the later one, against 360 s. doc/notes.md
records the attempts. `signoff/pending` lists both budgets and the stretch row's shortfall,
which gates nothing; `.ci/run` prints the list.

The loop also calibrates at five corners that the locked three do not cross: ss at 1.62 V and
85 C, ff at 1.98 V and -20 C, ff at 1.62 V and 85 C, each with resistors and capacitors at their
process's side, ss at 1.62 V and -20 C with them low, and ff at 1.98 V and 85 C with them high.
Those runs (`signoff sim` from scratch configurations, not in CI, extracted core and bank) end
with fail low at codes 3 to 28 and 0.484 to 0.547 V. Before the DAC's span was widened from
0.19 to 0.26 vdd, band 0 failed at two of them (doc/notes.md, Crossed corners and Code
window). Band 15 at ss, 1.62 V, 85 C reads 2.5045 GHz, 1.0 MHz above its limit.

Not run: a band change after done (the operating rule below forbids it), crossings of the
corners other than those five, the tank, start-up and DAC noise benches at the crossings after
the last DAC resize, the flip bench after its earlier `make flip` run, and any phase-noise
figure beyond Leeson's estimate.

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
the low bands. The loaded tank's Rp is 215 Ohm at band 0 and 357 Ohm at band 15 (tt loop runs
of the run in Results, extracted core and bank), and those runs calibrate at codes 16 and 7,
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
