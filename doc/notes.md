# Design notes

Each entry is a failure met while designing, with its cause and the fix now in the design.
Figures are from schematic runs with `signoff sim` unless a note says otherwise.

## Colpitts core

**Swing jumped by about 320 mV per code.** The first core had its gates at vg, the
cross-coupled pair straight on the footer, and no tail impedance. The source nodes follow the
Colpitts devices' conduction peaks and are also the pair's gates, so the average current rose
with the swing and the onset was hard: 0 V at code 20, 0.52 V at code 22 and 1.16 V at code 24
(tt, band 0). It never started at ss_cold and swung 2 V at code 0 at ff_hot, with 2.19 V
gate-drain at ff_hot. A 50 Ohm bypassed tail resistor was not enough. Fix: see the core's
degeneration entry below.

**The lvt threshold moves with length.** At l = 0.15 um the calibrated code spread over about
33 codes across corners, against about 25 at 0.25 um and 21 at 1 um. Length is chosen for the
corner window and not for capacitance alone.

**The tank reads higher with the core off.** With the core biased its devices add capacitance,
and the tank resonates about 50 MHz lower. Band edges are taken with the core running.

## Bias DAC

**DNL from the switch resistance.** A switch's resistance adds to its 2R leg and unbalances the
binary weights, and the MSB scales the error by 16. Switches of about 400 Ohm gave 0.14 LSB at
the 15 to 16 step. Wider switches (about 200 Ohm) brought it to 0.06 LSB.

**The filter's time constant includes the core's gates.** The first core loaded vg with about
2 pF, and with 20 pF of MIM the time constant at ss_cold was 132 ns, over the 130 ns that the
trial lengths assume. The MIM is sized with the gate load counted.

## Peak detector

**Mirror kick at reset release.** Switching the reset sinks off took the shared bias mirror from
saturation into triode and kicked its gate down 55 mV, so det and ref overshot and crept for
about 15 ns. The reset current is now steered between the hold node and vdd, so the sinks stay
saturated.

**Replica current sense.** Less replica current raises ref and so raises the flip amplitude.
With about 11% gate attenuation through the coupling capacitors, two units of bleed in the
replica put the flip at 0.556 V. Three units at 7/8 of a follower's width put it at 0.50 V.

## Comparator

**NAND latch hysteresis.** Driven straight from the StrongARM's latch nodes, the NAND inputs
loaded them unequally depending on the latch state, which read as +4 mV offset on a rising ramp
and -4 mV on a falling one. Two inverters on each side isolate the latch nodes, and the offset
is now under 0.1 mV both ways.

**Common mode of the offset bench.** The bench first held its inputs at vdd/2, but the
detector's hold nodes sit at 0.75 V at ss_cold, 0.79 V at tt and 0.82 V at ff_hot. The bench now
copies the level of an idle detector's replica node and drives through the follower's own output
resistance into the 0.5 pF hold capacitor.

**The offset ramp took 95 s a sample.** The first deck ramped the input over 20 us at 62.5 uV a
strobe, so the 30-sample row cost about 48 CPU minutes. A coarse ramp (1 mV a strobe) followed
by a fine one (60 uV a strobe) across the coarse flip now takes about 20 s a sample. On three
samples at tt the offsets agree with the slow ramp within 0.02 mV (2.055, 0.235 and 1.355 mV
against 2.036, 0.223 and 1.348 mV). The first fine window was centred on the coarse flip and
missed the offset in every sample, because the coarse flip lies up to one coarse step and the
hold nodes' lag above it. The fine ramp now starts 1.5 mV below the coarse flip.

**Kickback against a small input.** The comparator bench strobes a 2 mV input (either side of
the sample's offset) with 3 mV of carrier ripple on the det side through the follower's
18 kOhm and the 0.5 pF hold capacitor. Both decisions are right, and the latch resolves 1.5 ns
after the strobe. By then the kick has moved the hold nodes' difference away from zero, in the
input's direction (by about 4.9 mV), and within 8 ns it moves it towards zero by at most
0.47 mV (tt, three mismatch samples). An `>` in a `let` line of the control language is read
as a redirection into a file, so the deck compares with `gt` and `lt`.

## Loop bench

**A clock edge off the step grid stalled the run.** With a 10 ps maximum step, a clock fall at
15.625 ns into each period made ngspice shrink the step to 1e-23 s and abort ("Timestep too
small") one and a half periods in. The bench clock's edges now sit on the 10 ps grid.

**XSPICE devices cut trtol to 1.** With the bridges and d_cosim in the netlist ngspice reduces
trtol from 7 to 1 and takes several times more steps. The loop deck sets `xtrtol=7`. A 10 ps
hold on the seeded noise source also forced a breakpoint every step, so the noise is held for
50 ps, which keeps it flat well past 2.8 GHz. The first loop runs stopped past 11 CPU minutes
with less than a third of the record done. In the full run recorded in the README, one loop
transient takes about 7 CPU minutes, over the 6-minute budget, and the two tt runs add about 6
more each for the current-saving search. The whole `signoff run` took 17 minutes on 8 cores
(130 CPU minutes), so a 2-core machine needs about an hour.

## Logic

**`$isunknown` on a concatenation.** Icarus 13 returns 1 for a concatenation of known bits. The
testbench checks `^{...} === 1'bx` instead.

**The logic counted each clock edge twice.** The input bridge first had an unknown band between
0.45 and 0.55 vdd. A rising clock then reached the logic as 0 to X to 1, which is two posedge
events, so every trial ran at half its length and the first run stopped at code 15 after 1.1 us.
The bridge now has a single threshold at vdd/2.

## Colpitts core, second and third attempts

**Tail degeneration resistor (second attempt).** A res_high_po tail resistor of 170 to 242 Ohm,
with and without a second-harmonic bypass, softened the onset at band 15 but not at band 0. Band
15 needs more than about 3 k Rse 2n (roughly 200 to 300 Ohm) to stop the swing feeding the
current, where k is the fundamental over the DC current, Rse half the differential Rp and n the
divider ratio. Band 0 needs about 2.9 mA for 0.5 V on its 208 Ohm, so the drop would exceed the
headroom. Lowering n cuts the start-up conductance as fast as it cuts the feedback.

**Replica-biased tail source (third attempt, now in the design).** A saturated nfet tail source
takes the swing out of the DC current, and a one-twentieth replica of the stack with a 2.5 kOhm
resistor sets that current from vg. At tt the onset is soft at both edges (steps of about 31 mV
at band 0 and 60 to 64 mV at band 15 near 0.5 V). The corners still fail: the replica keeps the
full process spread of the two stacked Vgs (about 0.4 V between ss and ff), and at ss_cold the
stack needs vg near 1.60 V for 2.9 mA, above any ratiometric DAC at 1.62 V. ss_cold found no
passing code and ff_hot passed already at code 0. A bias law that does not carry the stack's
Vgs, and a stack with lower Vgs, are the next steps.

**The pfet mirror runs 25% high.** The replica's pfet diode and its mirror sit at different
source-drain voltages at l = 0.35 um, so the core runs about 25% above N I_r. The calibration
absorbs it, and a longer or cascoded mirror would remove it.

## Tank bank, resized and drawn

**The tank spanned twice what the band rows need.** The first bank ran from 2.166 to 2.837 GHz
at tt, and because the inductor's series R is fixed, band 0 needed twice the current of band 15.
The bank now uses 111 fF units (7.38 um MIM) and a fixed trim, and the tt edges sit near 2.20 and
2.71 GHz.

**The corners spread the edges more than planned.** With the edges first placed at 2.252 and
2.721 GHz at tt, band 0 reached 2.39 GHz at ff_hot. The spread is +5.4% (band 0, ff_hot) and
-4.4% (band 15, ss_cold) on the schematic, not +5% and -4%, so the tt edges moved out to 2.206
and 2.708 GHz.

**A ratiometric varactor bias lost its swing at ss_cold.** A gate bias of 0.6 vdd keeps the
varactor gate within 1.98 V of its bulk, but it left only 1.14 LSB of swing at ss_cold, since vdd
and the threshold both move against the swing. The bias is now 0.65 vdd with a larger varactor
(2.3 LSB at tt, 1.7 at ss_cold).

**Off switches saw more than 1.98 V.** Off switch nodes were pulled to vdd with the gate at 0 V.
They now sit at 0.30 vdd through a pass device, so the junctions stay reverse biased and no
terminal pair of an off switch passes 1.98 V up to about 1 V a side at ff_hot.

**The old wire estimates were far off.** The schematic carried 311 fF for the coupling MIM's
bottom plate and 21 fF a unit, while metal3 has about 12.4 aF/um2 to the substrate. The
extraction then added about 105 fF differential over the schematic without estimates (top-plate
straps over bottom plates, the fixed MIMs' wiring, the coupling MIM's surround). The fixed MIMs
went from 12.35 to 12.0 um to take it back.

**The tank bench timed a decaying kick.** With no oscillation at ss_cold band 0 the deck printed
a frequency from the starting kick (3 uV). It now prints f_ghz only above 50 mV with less than 3%
drift over the last 15 ns.

**Magic generator traps.** Multi-finger gates get alternating top and bottom poly contacts that
are not joined, so the script joins them with metal1 straps and a metal3 line through via
stacks. Unused gate pads of small devices are below the metal1 minimum area and are grown.
Contacts painted at minimum area fail the one-direction enclosure rules (via.5a, met2.5), so the
metal is grown past each contact. Equal-width metal3 L-corners read as width errors and get
square ends, and a metal2 strap ending 0.06 um short of a via pad failed met2.2.

## Flip amplitude

`make flip` drives the detector from a differential current into the lumped inductor and a
capacitance that resonates at f0, and finds the differential tank peak at which det equals ref
60 ns after the reset is released, and at which the comparator's output changes. It runs at the
two band edges (2.24 and 2.70 GHz), because the flip depends on frequency through the coupling
and hold capacitors. Schematic, nominal devices, `make flip`:

| corner | f0 (GHz) | flip, det = ref (V) | flip, comparator (V) | hold level (V) | detector current (uA) |
|---|---|---|---|---|---|
| tt | 2.24 | 0.4989 | 0.4910 | 0.786 | 18.9 |
| tt | 2.70 | 0.4985 | 0.5004 | 0.786 | 18.8 |
| ss_cold | 2.24 | 0.5005 | 0.4911 | 0.753 | 14.2 |
| ss_cold | 2.70 | 0.5002 | 0.5007 | 0.753 | 14.2 |
| ff_hot | 2.24 | 0.4945 | 0.4908 | 0.822 | 24.6 |
| ff_hot | 2.70 | 0.4940 | 0.5000 | 0.822 | 24.5 |

The comparator column has about 12 mV of resolution (a six-point sweep), so the det = ref
column is the figure to read. It moves by less than 1 mV between the band edges, so the 8 mV
that the loop read above `make flip` at band 0 does not come from the detector's frequency
response.

## Bench load

**The load's drain resistors were 350 Ohm.** They were sized from the body's sheet resistance
alone, and the res_high_po head adds about 59 Ohm at 5.73 um wide. An operating-point check gave
350 Ohm for l = 4.9 um and 299 Ohm for l = 4.0 um, which the load now uses.
