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

## Flip amplitude

`make flip` drives the detector from a differential current into the lumped inductor and 4.2 pF
a side, and finds the differential tank peak at which det equals ref 60 ns after the reset is
released, and at which the comparator's output changes. Schematic, nominal devices:

| corner | flip, det = ref (V) | flip, comparator (V) | hold level (V) | detector current (uA) |
|---|---|---|---|---|
| tt | 0.4986 | 0.4988 | 0.786 | 18.9 |
| ss_cold | 0.5003 | 0.4989 | 0.753 | 14.2 |
| ff_hot | 0.4942 | 0.4986 | 0.822 | 24.6 |

The comparator column has about 12 mV of resolution (a six-point sweep).

## Bench load

**The load's drain resistors were 350 Ohm.** They were sized from the body's sheet resistance
alone, and the res_high_po head adds about 59 Ohm at 5.73 um wide. An operating-point check gave
350 Ohm for l = 4.9 um and 299 Ohm for l = 4.0 um, which the load now uses.
