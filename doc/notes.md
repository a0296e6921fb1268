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

**XSPICE devices cut trtol to 1.** With the bridges and d_cosim in the netlist ngspice reduces
trtol from 7 to 1 and takes several times more steps. The loop deck sets `xtrtol=7`.

**Noise breakpoints doubled the loop's time points.** The seeded trrandom source set a
breakpoint every 50 ps, and after each one ngspice restarts at first order with a tenth of the
step, so of 496,069 points only 186,000 were at the 10 ps cap (tt band 15, schematic). The noise
is now a B source on pwl(time) through Gaussian samples 50 ps apart, which sets no breakpoints,
sized from .noise with the sinc^4 of the linear interpolation divided out. The transient stops
201 ns after done in place of 3.1 us. On one frozen netlist (tt band 15) points fell from
496,069 to 127,047 and Newton iterations from 1,459,540 to 424,976 at 19.7 ps, with the same code, t_done and
current, the amplitude 3 mV higher (the old run's backward-Euler step after each breakpoint
damped the tank) and the corrected frequency 0.1 MHz away.

**The loop is still slower than its budget.** With the extracted bank and the new core the
netlist has 1,076 equations against 879. With eight loops side by side on the 8 cores, one loop
transient took 581 to 629 CPU s, against a budget of 6 minutes, and a nominal tt run adds
162 to 165 s for the block-level search of the current saving. The longest wall time of those
eight was 1,046 s, and the bench's time-out is 60 minutes, three times that.

**Every finger was its own device (third attempt at the loop's budget, after the
breakpoint-free noise source and the stop one settled span after done).** The extraction writes
each finger of a drawn device as an instance, so the loop evaluated 255 MOS of which 119 were
copies of a parallel neighbour, and device evaluation was 70% of the loop's CPU time (466 of
664 s in one run; the KLU solver, tried on the same deck, saved nothing). The loop's transient
decks now include a copy of the netlist in which identical parallel instances are one instance
with m and mult, 136 MOS in all. On the same tt deck this gave the same figures to six digits
and took 40 to 60% off the CPU time. The step went from 19.7 to 24.7 ps, which moved the tt
amplitudes by 1.5 and 0.2 mV and the frequencies by 0.3 MHz and took off another 20%; 29.7 ps
moved an amplitude by 3.2 mV and saved nothing more. Device bypass (`bypass=1`) saved 12% more
but moved a frequency by 2.5 MHz and an amplitude by 1.8 mV, so it is not used.

CPU seconds of one loop transient are not a steady measure on this machine: the same deck took
260 s with three other runs beside it and 437 s with eight. In the clean-clone `.ci/run`
of commit 64f7676, with sumcolp's runs and the two drawn blocks' configurations side by side,
the eleven loop runs of the sumcolp configuration took 328 to 474 CPU s each at 101,783 to
101,801 time points (352,229 Newton iterations at tt band 15), against the budget of 360 s. The
first eight, which ran with the machine full, took 458 to 474 s, so the budget is still missed by
about a third. The six loops inside model_cal took about the same. That whole `.ci/run` took
38 minutes of wall time and 256 CPU minutes, against 30 minutes on 8 cores: the sumcolp
configuration's rows took 2,014 s and its three planted faults 257 s. signoff started the
benches in the order of the locked rows and not of the configuration's [[bench]] list, so
model_cal, whose runs hold two loops each, began about 23 minutes into the run, after the other
transistor benches, and ended at 31 minutes.

The longest wall times in that run were 996 s for a loop, 470 s for a model_cal run (two loops
side by side) and 920 s for a start-up run on the extracted core (60,000 points at 5 ps, with
the machine oversubscribed by the three configurations). The time-outs are 60 minutes for the
loop and model_cal and, after that run, 50 minutes for the start-up bench in both
configurations that hold it, three times the longest wall time or more.

Of the 256 CPU minutes, the 17 transistor loops (eleven in the loop bench, six inside model_cal)
took about 130 and the twelve start-up runs (six in each of sumcolp's and colpitts_core's
configurations) about 85: one start-up run simulates 300 ns at a 5 ps step on the extracted core
as drawn, about 7 CPU minutes (404 to 442 s in the crossed-corner runs).

**The start-up noise set the step.** Each 10 ps step of the seeded noise source is a
breakpoint, so the start-up run took as many points at a 10 ps limit as at 5 ps: on a frozen tt
band 0 deck, 200 ns at 10 ps took 347 CPU s against about 420 s for 300 ns at 5 ps, with the
same start-up time (21.92 ns). With 50 ps noise steps at the same density (94% of it at
2.8 GHz) the same run took 90 s and read 22.12 ns and 0.734 V against 21.92 ns and 0.736 V.
A 20 ps limit took 34 s but read 25.95 ns and a frequency 12 MHz low, and 150 ns lowered the
final swing by 0.3%, so the deck now runs 200 ns at 10 ps with 50 ps noise steps. The core
reaches 90% of its swing within 45 ns at every corner tried, well inside the window.

In the clean-clone `.ci/run` of commit 3baed3d, with the new start-up deck and the wider DAC
span, the whole run took 26 minutes 12 s of wall time and 170 CPU minutes (30 minutes on 8
cores is the budget). The sumcolp configuration's rows took 1,338 s and its faults 216 s. The
twelve start-up runs took 98 to 255 s of wall time each (the longer ones in colpitts_core's
configuration, while every core was busy), against 920 s before, and the colpitts_core and
tank_bank configurations ended 281 s and 121 s after the run began. The loop bench's runs
took 312 to 425 CPU s (407 to 425 for the eight that ran with the machine full) and model_cal's
329 to 340 s, so the loop's own 360 s budget is still missed, now by up to 18%.

The clean-clone `.ci/run` of 1f91576, after the second DAC resize, took 25 minutes 57 s and 163
CPU minutes. Its loop runs took 313 to 382 CPU s (364 to 382 for the eight that ran with the
machine full) and model_cal's 310 to 341 s.

**Identical runs differ by a quarter.** A last clean-clone `.ci/run` of 72c9f9e, whose circuit,
decks and benches equal 1f91576's (only documents changed), took 36 minutes 59 s and 208 CPU
minutes, with loop runs of 375 to 483 CPU s, the sumcolp rows 1,845 s and its faults 356 s.
Nothing else ran on the machine. The 30-minute budget is met on a quiet machine but not held,
so it stands in `signoff/pending` as ci_time beside loop_cpu.

**Looser solver tolerances (fourth attempt at the loop's budget).** On the frozen tt band 15
deck of that run, reltol 2e-3, or vntol 1e-5 with abstol 1e-11, or all three, gave the same
code, t_done, amplitude (within 0.03 mV) and frequency (within 0.04 MHz), with 0.9 to 7% fewer
Newton iterations at the same 101,780 time points and 2 to 6% less CPU time (295 to 308 s
against 313 s, four runs side by side). No setting comes near the 15% that the budget needs,
so the kit's default tolerances stay. Every point sits at the 24.7 ps cap, and device
evaluation is 70% of the time, so the budget would need fewer devices or a longer step.

**Transient frequencies read low.** The trapezoidal rule turns an oscillation by 2 atan(w h/2)
in each step h in place of w h, so a transient reads f low by about (w h)^2/12: 7.6 MHz at
2.85 GHz with 10 ps steps, 5.6 MHz in the old loop's mixed steps. A block-level run at 20 to
2.5 ps followed this law to 0.3%. loop.f_ghz is now corrected from the run's own steps, and
loop.f_read_ghz is the reading. The tank bench applies the same correction.

**An input-bridge delay equal to the maximum step stalled the loop.** With the noise
breakpoints gone, the loop stopped at 626.2 ns ("Timestep too small", step 1.25e-23 s), at the
first detector release. The input bridge's 10 ps delay put its event exactly one 10 ps step
after the crossing. The delay is now 7.3 ps. A 20 ps step still stalled at 93.75 ns, where a step
lands exactly on the clock's breakpoint, and ngspice's XSPICE path has no minimum-step floor
there. The loop runs at 19.7 ps and reruns once at 17.3 ps if it stalls (loop_step_ps says
which). The earlier stall
blamed on a clock edge off the step grid was the same fault. The bench also fails on "Timestep
too small" in any log, because the control script went on after the error once and measured a
0.83 us record as done = 0.

**stop and resume.** The loop stops ngspice one settled span after done (`stop when`, then
`resume`). Each pause prints "simulation interrupted", which the bench first read as a failure,
and a `resume` after a run that had already reached its end ran the whole transient again. Only
"interrupted due to error" counts now, and the deck resumes only when the run stopped early.

**The idle current was read while vg charged.** It now comes from a 30 ns block-level transient
with en low and code 15 applied from the operating point (125.8 uA at tt band 15 on the first
core, against 160 uA in the old 20 to 45 ns window). The comparator draws 68 uA at the operating
point and about 1 uA a few ns later, as its latch leaves the metastable point, which is why the
figure comes from a transient. The present design draws 514 uA with en low at tt, because the
core's replica and mirror (253 uA) and the DAC stay biased so that the tail starts at its set
current.

## Current saving

**The slow-corner code was searched with nominal passives.** The loop bench finds the code that
the slow corner needs with block-level trials at tt's netlist, and its header swapped in the ss
transistors, 1.62 V and -20 C but kept resistors and capacitors nominal, on the claim that they
barely move the code. The crossed corners showed the opposite: the res/cap corner alone moves
band 0 by 12 codes. The locked slow corner, ss_cold, has both high, so the header now swaps in
the high resistor and capacitor files as well. In a `signoff sim` of the loop at tt with this
header the trials then find codes 20 and 7, the ss_cold loop's own codes, against 15 and 5
before, and the stretch row reads 15.9 and 15.3% in place of 0 and 6.2% (0.24 vdd span). With
the 0.26 vdd span, the clean-clone `.ci/run` of 1f91576 reads 18.1 and 10.4% (slow-corner codes
21 and 9 against typical's 16 and 7, 4.46 against 3.72 mA and 2.71 against 2.41 mA).

The row stays short of 25%. The tail current follows vg - Vgs through the replica, and the
pedestal tracks the stack's Vgs, so at a given code the current hardly depends on the
transistors' speed. What moves the slow corner's code is the tank's loss at high capacitance and
the cold devices, which at tt cost a few codes and a few tenths of a mA. A law that tracked the
stack less would raise the slow corner's code and the figure, but it would widen the code
window that the crossings already fill. No design change was made for this stretch row.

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

## Colpitts core, fourth attempt (now in the design)

**The window followed vdd while the need followed Vgs.** With the pair AC-coupled, the tail
current that gives 0.5 V is nearly the same at every corner (within 8%), and only the voltage
that makes it spreads (one lvt Vgs, 0.19 V from ss_cold to ff_hot). A law of vdd over a
res_high_po resistor spreads 1.53:1 from ss_cold to ff_hot, since the resistor moves +11% and
-11.5% at the corners. The law now uses an n-diffusion divider (2% across the corners) whose
0.14 vdd term cancels most of the DAC span's vdd dependence, and the DAC's pedestal returns to
two stacked lvt diodes.

**The pair's gates fed from the opposite source held back the start.** At the en edge the
sources fall 0.5 to 0.65 V and kick the gates below their bias, which recovers through the
bias resistor in about 100 to 170 ns. The gates now take their swing from the opposite tank
node through 0.52 pF. The tank nodes stay at vdd at the en edge, and the start from en low at
code 31 takes 24 to 31 ns.

**A resistor-fed diode pedestal lost its tracking at ss_cold.** Its feed was starved (0.4 V of
headroom), so it tracked 0.12 V a diode against the replica's 0.22 V. Feeding it from the
replica's mirror instead formed a positive bias loop that lengthened vg's settling, and was
dropped. Wide diodes in weak inversion and a 0.8 pedestal weight brought the spread between
ss_cold band 0 and ff_hot band 15 from 21 to 25 codes down to 14 to 17.

**An l = 2 um, 80 um pfet diode put the replica in triode at ss_cold code 28.** The diode is now
160 um wide, one of a 1:1 pair with the mirror output.

**A series switch in the mirror's output clipped the tail.** Placed to cut the idle current, it
sat at a Vgs of 0.9 V with body effect at ss_cold and held the tail at 1.45 mA. It was removed,
so the replica and the DAC stay biased while en is low.

**The enable inverter overshot vdd.** Its output overshot by 63 mV at the en edge through the
inverter's Miller capacitance, 2.043 V at ff_hot. The core now has no inverter. A footer under
the tail source takes its gate from en through a 2% divider, and a matched footer under the
mirror diode takes its gate from a tap 40 mV under vdd, so that its drain dipping 5 mV below vss
at the en edge no longer reads 1.985 V.

**The loop reads the ff_hot band 15 amplitude low.** It read 0.476 V for a code that settles at
0.497 V, because the last trial (one code lower) leaves the swing near 0.45 V and the final
one-LSB step settles with vg's 105 ns pole inside the 200 ns window. The reading is
conservative.

## Colpitts core layout

**MIMs over 30 um.** The first-cut C1 (40.8 um) and tail capacitor (40 um) were larger than the
kit draws. Each is now two units in the netlist and the layout.

**capm.11.** Metal3 on another net must stay 1.34 um from a MIM's capacitor layer, and the outp
track ended 1.0 um away. Tracks, via stacks and the coupling capacitor's bridge now stop
1.34 um clear.

**Metal notches and minimum areas.** A metal4 wire starting 0.06 um past the first via3 pad of
its column broke metal4 spacing and minimum area, so wires now start below the via column. A
lone via2 and via3 stack leaves a 0.23 um2 metal3 pad (the minimum is 0.24), so each stack gets
a 0.5 um metal3 square.

**Overlapping resistor rings.** Guard rings of resistors of different lengths laid on each
other gave 434 contact-spacing errors (licon.2), because each cell places its own ring contacts.
The rings now stand 0.3 um apart.

**An LVS short from the coupling capacitor's new net.** When the coupling capacitor's bottom
plate moved to the tank node, g4's metal4 tap crossed the sp feeder to C2. sp now reaches C2
through C1's bottom-plate metal3 running down outside the coupling capacitor.

**The footer would have shorted foot to vss.** XM5's sources reached vss through vias on its
guard ring. With a footer under XM5 that via row would short the foot node, so it was removed
and XM5's ring is tied to the footer's ring.

**A failed script left a stale GDS.** Magic exits 0 after a Tcl error in the script, so
`make layout` reported success with the old GDS in place. The rule now removes the GDS first,
and `test -s` catches a script that stops early.

**Magic extracts a MIM's top plate to its bottom plate.** About 0.09 fF/um2 between a MIM's
metal4 top-plate connection and its metal3 bottom plate comes on top of the kit's MIM device,
73 fF on one 28.8 um unit, so the extracted C1 is about 4.4% above the drawn one.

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

**On switches saw more than 1.98 V.** An on switch had its gate at vdd over nodes at vss, up to
2.022 V at ff_hot with the node ripple. Its gate line also picks up about 87% of that ripple
through the switch's own gate capacitance, so a gate driven from a rail ripples past the rail,
and holding the on nodes at a small positive voltage alone did not clear the small driver
devices. The drivers now run between two taps of the bias string, vhi = 0.951 vdd and
von = 0.055 vdd, and the worst bank device reads 1.925 V at ff_hot (extracted bank, fixed
codes up to a 0.87 V swing). Moving the pull-down sources to von as well doubled the
on-resistance loss for no voltage gain, so they stay on vss. The on resistance rose 4.4% at tt
and 7.2% at ss_cold.

**The code-31 tank bench is optimistic for band_high.** The frequency rises with the swing, and
at code 31 the swing is two to four times the calibrated 0.5 V, so the bench reads ss_cold
band 15 about 30 MHz high. The detector's loading lowers both edges by a further 17 to 25 MHz in
the loop. The trim (12.6 um fixed MIMs) balances the worse reading of each edge: band_low from
the tank bench at ff_hot and band_high from the loop at ss_cold.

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

**The dummy unit's via3 sat at a fixed height.** layout/tank_bank.tcl placed the dummy's via3
and metal4 strap at the y of row 0, which is right only while the dummy stays in row 0. They
now follow the dummy's row. A KLayout layout diff of the GDS before and after found the
geometry identical.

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

## Crossed corners

Each block's bench and then the whole loop were run once at corners that the locked three do
not cross, from scratch configurations (not in CI) with the same corner settings as the locked
ones. The comparator and detector ran on their schematics with nominal devices.

| corner | process, vdd, temp, res/cap | flip at 2.24 / 2.70 GHz (V) | comparator offset (mV) | decision (ns) |
|---|---|---|---|---|
| ss_hot | ss, 1.62 V, 85 C, high | 0.4834 / 0.4830 | 0.06 | 1.79 |
| ff_cold | ff, 1.98 V, -20 C, low | 0.5147 / 0.5143 | 0.01 | 1.53 |
| ff_hot_low | ff, 1.62 V, 85 C, low | 0.4958 / 0.4952 | 0.01 | 1.12 |
| ss_cold_rc_low | ss, 1.62 V, -20 C, low | 0.5146 / 0.5141 | 0.04 | 2.94 |
| ff_hot_rc_high | ff, 1.98 V, 85 C, high | 0.4808 / 0.4804 | -1.85 | 0.95 |

- The flip stays inside 0.48 to 0.52 V, but with 3 to 5 mV to spare at ss_hot, ff_cold,
  ss_cold_rc_low and ff_hot_rc_high against 15 mV or more at the locked corners. The flip
  rises with cold and falls with heat, so the crossings of temperature with process spread it
  more than the locked corners do.
- At ff_hot_rc_high a nominal comparator reads -1.85 mV on the offset ramp, where every other
  corner reads under 0.1 mV. The ramp strobes every cycle, so the kick of each decision is
  charged into the hold nodes through the source's 18 kOhm and builds up between strobes. The
  loop strobes once a trial with the detector reset in between, so this bench effect does not
  reach the search, but it has not been shown separately.
- The first decision-time step at ff_hot_rc_high came one strobe late, because the step landed
  9 ns before a strobe and the hold nodes (about 12 ns there) had not followed it. The steps now
  land just after a strobe.

**Block benches at the crossings.** `signoff sim` of startup (both edges), tank (both edges)
and dac_noise, with the core and bank extracted and the DAC as its schematic. The start-up and
tank benches run at code 31, so their swings are larger than calibrated ones. The DAC noise is
the worst of codes 0, 15 and 31 at the corner's own temperature, not at 85 C.

| corner | start-up band 0 / 15 (ns) | tank bench band 0 / 15 (GHz) | DAC noise (uV) |
|---|---|---|---|
| ss_hot | 43.2 / 25.4 | 2.0618 / 2.5449 | 14.9 |
| ff_cold | 16.0 / 12.3 | 2.3212 / 2.8300 | 13.6 |
| ff_hot_low | 33.4 / 23.3 | 2.2975 / 2.8011 | 16.3 |
| ss_cold_rc_low | 16.2 / 12.8 | 2.3203 / 2.7988 | 13.7 |
| ff_hot_rc_high | 36.5 / 23.3 | 2.0666 / 2.5730 | 14.9 |

Every block works at every crossing and meets its row. The tank bench's band 15 at ss_hot,
41 MHz above its limit at code 31, called for the loop there.

**The search fails at band 0 where heat meets high capacitance.** `signoff sim` of the loop
bench (extracted core and bank) at the crossings:

| corner | band | code | fail | amplitude (V) | frequency (GHz) |
|---|---|---|---|---|---|
| ss_hot | 0 | 31 | 1 | 0.391 | 2.0480 |
| ss_hot | 15 | 17 | 0 | 0.487 | 2.5047 |
| ff_hot_rc_high | 0 | 31 | 1 | 0.481 | 2.0529 |
| ff_hot_rc_high | 15 | 14 | 0 | 0.503 | 2.5272 |
| ff_cold | 0 | 12 | 0 | 0.556 | 2.2763 |
| ff_cold | 15 | 3 | 0 | 0.528 | 2.7595 |
| ff_hot_low | 0 | 25 | 0 | 0.497 | 2.2723 |
| ss_cold_rc_low | 0 | 13 | 0 | 0.521 | 2.2753 |
| ss_cold_rc_low | 15 | 3 | 0 | 0.506 | 2.7306 |

At ss_hot and at ff_hot_rc_high band 0 needs more bias than code 31 gives: the search ends with
fail, and at ss_hot the swing (0.391 V) is also under the amplitude row's 0.40 V. At ss_hot
band 15 reads 2.5047 GHz, 1.2 MHz above its limit. The locked corners pair high capacitance
with the slow cold section and low capacitance with the fast hot one, so each pulls the code
the other way, while the crossings add the two. The res/cap corner alone moves band 0 by 12
codes (ss_cold 25 against ss_cold_rc_low 13), and heat by more than 6 at ss (ss_cold 25, ss_hot
above 31). High capacitance lowers the frequency and so the loaded tank's Rp, and heat lowers
the devices' gm at a given vg, while the pedestal's two diodes track only their Vgs. From
code 3 (ff_cold and ss_cold_rc_low, band 15) to about 36 (ss_hot band 0, about 0.1 V short at
about 20 mV a code) the calibration needs about 34 codes where the DAC has 32. A mend needs a
wider code window, for example a sixth DAC bit or a span of about 0.24 vdd with the pedestal
re-centred. The wider span is now in the design (Code window, below).

## Code window

**The span was widened and the pedestal raised (first resize).** Amplitude maps with vg
stepped by a source from 40 mV below code 0 to 140 mV above code 31 (model_cal's map deck with
32 even levels, scratch runs at the three locked corners and the five crossings, extracted core
and bank) put the need, at each corner's flip, between 1.7 codes (ff_cold band 15) and 36.2
codes (ss_hot band 0) of the old 0.19 vdd/32 step, or 34.5 codes. The ladder's unit went from
28 to 23.3 kOhm and the pedestal resistor from 6.8 to 7.2 kOhm, which widens the span to
0.24 vdd and keeps 5.5 kOhm at vg, so the filter's pole and its kT/C noise stay as they were.
The two pedestal diodes went from 200 to 48 um, which raises vp by about 0.1 V. DAC levels from
operating points, laid over the same maps, predicted the loop's codes within one. The loop then
passed at all eight corners (the clean-clone `.ci/run` of 3baed3d for the locked three), with
codes from 0 (ff_cold band 15) to 28 (ss_hot band 0).

**The first resize left too few codes at the bottom.** An independent reading of the change
found ff_hot band 15 at code 2, where the plan's bias range asks for three codes to spare at
each end of the window (code 3 or above there), and ff_cold band 15 at code 0. The span is now
0.26 vdd (unit 21.5 kOhm, pedestal resistor 7.4 kOhm, still 5.5 kOhm at vg) and the diodes
56 um, chosen with the same maps. The circuit keeps the plan's structure (a 5-bit R-2R ladder,
a diode pedestal and the RC filter); only sizes changed, and no separate review was held
before the build.

`signoff sim` after the second resize, extracted core and bank (the locked corners' loops are
those inside model_cal):

| corner | band 0 code, amplitude (V), GHz | band 15 code, amplitude (V), GHz |
|---|---|---|
| tt | 16, 0.511 | 7, 0.521 |
| ss_cold | 22, 0.544 | 9, 0.496 |
| ff_hot | 13, 0.517 | 4, 0.541 |
| ss_hot | 28, 0.499, 2.0541 | 12, 0.484, 2.5045 |
| ff_hot_rc_high | 23, 0.494, 2.0537 | 9, 0.490, 2.5267 |
| ff_cold | 9, 0.526, 2.2744 | 3, 0.547, 2.7606 |
| ff_hot_low | 18, 0.522, 2.2737 | 7, 0.520, 2.7448 |
| ss_cold_rc_low | 12, 0.531, 2.2760 | 5, 0.528, 2.7320 |

- Every run ends with fail low, and every amplitude is inside 0.40 to 0.65 V. The codes run
  from 3 (ff_cold band 15) to 28 (ss_hot band 0), so even the crossings keep three codes at
  each end, and the locked corners run from 4 (ff_hot band 15) to 22 (ss_cold band 0).
- A code is about 15 mV of vg at tt in place of 11.4 mV, and the amplitude step at the
  calibrated code rises with it, to 51 mV at ff_hot band 15 (model_cal's map) against the
  plan's 60 mV, and to about 55 mV at ff_cold band 15 by the maps.
- ss_hot band 15 reads 2.5045 GHz, 1.0 MHz above its limit. It is a crossing, not a locked
  corner, and its margin is the tank bank's, which the bias does not move.
- The DAC noise at 85 C is 15.0 to 16.5 uV (`signoff sim` of dac_noise at the three locked
  corners), against 14.9 to 16.3 uV with the old span, and the DAC draws 0.18 to 0.22 mA at
  tt's process and supply and up to 0.35 mA at ff_hot. The core starts in 13.5 to 18.5 ns at
  code 31 at the locked corners.
- With the first resize, the five crossings (`signoff sim` of startup and dac_noise, band 0
  only for the start-up) started in 13.0 to 29.4 ns at code 31 (16.0 to 43.2 ns with the old
  span) and gave 13.7 to 16.5 uV of DAC noise at each corner's own temperature. Neither was run
  again after the second resize, nor the tank bench at the crossings.

## Bench load

**The load's drain resistors were 350 Ohm.** They were sized from the body's sheet resistance
alone, and the res_high_po head adds about 59 Ohm at 5.73 um wide. An operating-point check gave
350 Ohm for l = 4.9 um and 299 Ohm for l = 4.0 um, which the load now uses.

## Logic bench, reset test and flow

The logic bench (benches/logic.sh on tests/logic/tb_sumcolp_cal.sv) runs the RTL in Icarus
against a behavioural model of the detector and comparator: the swing rises 12 mV a code, and
the latch takes a decision on the strobe only when the detector was released at least 1.5
cycles before it and its code settled 125 ns before the release, else its output goes unknown
and counts as a failure. The reset test (tb_sumcolp_cal_reset.sv) starts from unknown state and
counts output bits that are ever x or z after three clock edges with en low. flow/run.sh runs
the stock OpenROAD flow on sky130hd with the slow and fast libraries and times the routed
netlist in OpenSTA, one corner loaded at a time, with the 5% derate in the SDC.

**The first slack read 0.000.** `sta::worst_slack_cmd` printed 0.000 for both slacks. The
script now parses `report_worst_slack -max` and `-min`, and fails on INF or a missing value.

**The flow repairs hold only up to its margin.** With HOLD_SLACK_MARGIN 0.1 the fast corner's
hold slack came out at 0.097 ns. With 0.2 it is 0.19 to 0.20 ns.

**The reset test first watched from the falling en.** A synchronous-reset variant then counted
nine unknown bits before its first clock edge, which is the variant's fault and not the test's
point. Watching now starts after three clock edges with en low.

**Reset values through buffers.** A gate-level run of the routed netlist with the kit's cell
models and unit delays failed the reset-value check 0.1 ns after en falls, because the reset
passes through buffers. The check now samples 1 ns after the edge, and the gate-level run then
passes both testbenches. That run is not one of the benches.

**Icarus 12 is also on the machine.** /usr/bin/iverilog is Icarus 12, which cannot compile the
testbench (whole-array assignment). Icarus 13 in /usr/local/bin comes first in PATH.

Fourteen RTL variants with a planted slip each (a weight off by one, the release a cycle early
or late, trials too short, a synchronous reset, no sixth trial, an inverted fail, the wrong idle
code, an inverted accumulator update and others) were run against the logic bench outside the
project, and it failed on every one. The reset test failed on the one that drops done's reset.
The planted fault in the project is tests/faults/cal_not_frozen.patch (9 failures).

## Frequency map and band overlap

The model_freq bench fills the model's frequency map from block transients of the extracted
core and bank with the inductor, DAC, detector and load, and judges every pair of adjacent band
codes on the model's own output. Each band runs at a fixed code, about the codes that ss_cold
calibrates to, so that every band oscillates at every corner. With the original DAC span these
were 25 at band 0 and one less a band. Since the span was widened (Code window) they run in
even steps between ss_cold's codes at band 0 and band 15.

The map's grid is 0.1 V, 13 points from 0.3 to 1.5 V. The band_overlap run fills the 30 entries
that the overlaps read (each band at 0.3 and 1.5 V). With gain set, for the gain_ratio row, the
same bench runs every band at 0.4 to 1.4 V in 0.2 V steps instead (96 points) and judges the
gain of each step. The entries that a run does not fill stay zero, and no judged figure reads
them. `make freq_map` runs all 208 points and gives both.

**A vtune step does not settle inside a short window.** The varactor gate returns to its bias
through 51 kOhm and the 1.8 pF coupling capacitor in about 100 ns, so each point is its own
transient from the operating point (20 ns, frequency from 12 to 20 ns, refused when the two
halves of that window differ by more than 3% in swing or 1 MHz).

**Netlist setup cost more than a point.** One ngspice start spent about 4.3 s loading and
expanding the extracted netlists. All points now run in one ngspice run with alter.

**Joined fingers cut a point to 1.6 CPU s.** The gain run holds 96 points a corner, so the map
deck now includes the netlist with identical parallel fingers joined (214 MOS instances as 97),
as the loop does. The loop's 24.7 ps step was tried beside it. We ran band 0
and band 15 at 0.3, 0.9 and 1.5 V at tt, one ngspice run per deck on the header and netlist of a
`signoff sim` run (extracted core and bank):

| deck | CPU a point (s) | frequency against the first row (MHz) | swing against the first row (mV) |
|---|---|---|---|
| as extracted, 19.7 ps | 3.94 | | |
| fingers joined, 19.7 ps | 1.57 | 0.000 | 0.00 |
| fingers joined, 24.7 ps | 1.55 | -0.25 to -0.40 | +0.8 to +2.2 |

The CPU time is the run's over its six points, setup included. The joined fingers give the
whole saving and the same frequencies within 1 kHz. The longer step takes 18% off the
iterations but no measurable CPU time, and moves every frequency down, band 0 by 0.30 to
0.40 MHz and band 15 by 0.25 to 0.30 MHz, so the map keeps its 19.7 ps step. With the longer
step, over the 30 points of the overlap run at tt, the frequencies moved by -0.25 to -0.45 MHz
and the overlaps by -0.11 to +0.02 MHz. That run took 164.5 CPU s before the change and 53.7 s
after (`signoff sim signoff/sumcolp.toml model_freq --corner tt`, runs of 8a416c0 and c09f074,
both steps costing the same). In the same run the gain run took 163.8 s for its 96 points, and
the whole map at tt (`make freq_map` for tt alone) 317.2 s for 208.

**The bias code moves the map more than the overlap.** At tt, raising the swing from 0.53 to
0.73 V moved band 0 by 11 MHz and its overlap with band 1 by 0.8 MHz.

**The tuning gain collapses above 0.8 V.** The PLL needs a gain that holds over the whole
vtune range, so the gain_ratio row asks that the gains of the five 0.2 V steps from 0.4 to
1.4 V lie within a factor of 3 at every band code. At tt the present varactor gives 97 to
166 MHz/V from 0.4 to 0.6 V and 0.80 to 1.3 MHz/V from 1.2 to 1.4 V, a ratio of 116 to 137
(worst at band 15), so the row fails (`signoff sim signoff/sumcolp.toml model_freq --corner tt
--at gain=1`, run of c09f074). At ff_hot the tuning goes on to about 1.1 V (doc/freq_map.md).

**A dead step fails the row.** A step whose gain is zero or negative makes the ratio infinite.
The bench then prints gain_ratio = inf and names the band and step. signoff reads no value from
inf (nor from nan) and fails the row, as a scratch command bench that printed each showed.

**The model needs a tight reltol on the 0.1 V grid.** At ngspice's default reltol of 1e-3 the
model deck's DC sweep left four of the 13 grid points 2 MHz off a test map whose steps change
by 2 MHz from one point to the next, which the bench's model check (1 kHz) refuses. The deck now
sets reltol and vntol to 1e-9, and the model gives back every entry within 5e-6 MHz. A sweep in
10 mV steps from 0.1 to 1.7 V matched linear interpolation of the map, held at its ends.

Figures from model_freq runs with the original DAC span on the extracted core and bank, all
15 pairs (tt through `signoff sim`; ss_cold and ff_hot by the bench on signoff's header and
netlist, ff_hot on an earlier revision of the bench with the same method):

| corner | least overlap (MHz) | pair | 0 to 1 (MHz) | 7 to 8 (MHz) | swing (V) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 27.2 | 1 to 2 | 29.2 | 30.3 | 0.54 to 0.63 | 127 |
| ss_cold | 14.3 | 3 to 4 | 16.5 | 15.0 | 0.52 to 0.54 | 120 |
| ff_hot | 36.9 | 1 to 2 | 38.9 | 41.4 | 0.60 to 0.72 | 94 |

With bit 1 drawn with three units (tests/faults/bank_bit1_three_units.patch) the least overlap at
ss_cold is -15.2 MHz (13 to 14) with the joined fingers and a 24.7 ps step, and was -16.0 MHz
before them (overlap run in a patched copy of c09f074, 48.1 CPU s). LVS of the bank also refuses
that layout. The full map at every corner (`make freq_map`) is in doc/freq_map.md, still on the
7-point grid of 93f857e.

## Model calibration bench

model_cal runs once per corner and covers both band edges side by side. At each edge it builds
the amplitude map and the detector threshold from block runs, runs the logic's search on the
Verilog-A model in d_cosim, and runs the transistor loop. The map, threshold and model loop take
50 to 80 CPU s an edge, and the transistor loops take the rest.

**Thirty-two trials would cost as much as a loop.** vg for every code comes from 32 operating
points of the DAC on transistors (about 3 s). One transient of the extracted core and bank with
the detector and bench load then steps vg down from code 31, 25.3 ns a code, after a 60.3 ns
start from a 0.1 ns differential kick. The amplitude is the mean cycle amplitude over the last
5 ns of a step, and the window before it gives the drift. Within two codes of the result the
drift is 0.3 to 1.6 mV at band 0 and 1.2 to 4.0 mV at band 15, and against a 30 ns dwell at tt
the 25.3 ns dwell moved the map by at most 0.7 mV near the result. Through the DAC's own 105 ns
pole each step would take five times longer.

**The sine's flip read low against the loop at band 0.** At tt band 0 the transistor loop
calibrated at code 22, while the map and the flip from a sine drive (0.499 V) gave code 21. A loop
run with the detector nodes saved showed det - ref at -1.8 mV with a 0.506 V swing (code 21),
+5.1 mV at 0.527 V (code 22) and -14.3 mV at 0.468 V (code 19), so the loop's detector flipped
near 0.511 V. The detector follows each tank node's own top, and at band 0 the tank nodes carry
a common-mode second harmonic that flattens the tops: the top above the node's mean is 0.980 to
0.984 of half the differential amplitude at band 0, against 1.001 to 1.002 at band 15 and 0.9995
for the sine drive. The threshold is now the sine's flip divided by this ratio at the code
nearest the flip, taken from the map's own run (0.507 V at tt band 0). Without it the codes were
the same at tt (21 and 8 against the loop's 22 and 8), but biased low at band 0.

**The DAC lags in the short trials.** In the same loop run vg was still 3 mV (0.27 LSB) below
its settled level when the detector was released in trial 4 (code 21, 14 cycles), which took
about 5 mV off the swing, so code 21 failed by about 5 mV at the detector. The static map has no
such lag, so the model stops at code 21 where the loop goes on to 22. This is the 1 LSB at tt
band 0.

**A stopped oscillator has no cycle to measure.** At ff_hot band 0 the core stops below about
code 3, and the map's last windows held no whole cycle, which failed the bench. A window with no
whole cycle now reads half its peak-to-peak swing, and the bench fails if that is 10 mV or more.
The start from the kick took about 30 ns at ff_hot, so code 31 gets 60.3 ns.

**The sine sweep missed the flip at band 15.** The detector's coupling capacitors detune the
ideal tank of the sine bench, more at 2.75 GHz, so at ff_hot band 15 drives of 0.46 to 0.54 V
read 0.416 to 0.489 V and did not bracket the flip. The first point's reading now scales the
drive of the others.

**Two loops in a row took 17 minutes.** The first whole run at tt ran its two edges one after
the other (741 CPU s, about 17 minutes). The edges now run side by side, as two processes of one
ngspice thread each, since model_cal's runs are the longest of sumcolp's configuration.

## Phase noise beyond Leeson's floor

Leeson's figure comes from .noise at the bias point and holds only the 1/f^2 floor of the
tank and the core. Noise at 1 MHz on a node that sets the tail current or the varactor's
capacitance moves the frequency, and a .noise run around the carrier cannot see it. The loop
now adds, at the found code, the FM of five bias nodes: the tail mirror's gate nb, vg, the mean
of the pair's two gates, the mean of the two varactor gates and vtune behind its 1 kOhm source.

- Each node's density comes from .noise on a mean node (a B source, noiseless) at 1 MHz, in the
  same run as the Leeson figure.
- Each node's pushing is a partial derivative. One short transient (130 ns from a kick) runs as
  it is, and one for each node with a small DC current into it, or vtune's source moved, so the
  operating point already holds the move and no filter has to settle. The currents come from
  each node's DC resistance, for moves of 3 mV on nb, 10 mV on vg and 20 mV on the others. A
  linear fit of the frequency against every node's mean over the last 40 ns of each run gives
  the coefficients. A plain ratio would count vg's move on nb through the replica as vg's own.
- A term is L = (K v)^2 / (2 df^2). The total adds Leeson's figure and the five terms as powers.
  Correlation between nodes (vg's noise reaches nb through the replica) is left out.

The pushing runs take about 65 CPU s an edge and are left out of the mismatch samples.

**The total sees the tail term on the present circuit.** At tt (signoff sim of the loop on
the extracted core and bank, commit 90b572c with this bench) the terms are:

| node | band 0, code 16 | band 15, code 7 |
|---|---|---|
| tail mirror gate nb | 13.9 nV/rtHz, 379 MHz/V, -108.6 dBc/Hz | 14.5 nV/rtHz, 358 MHz/V, -108.7 dBc/Hz |
| vg | 8.2 nV/rtHz, 40 MHz/V, -132.6 dBc/Hz | 8.2 nV/rtHz, 78 MHz/V, -126.9 dBc/Hz |
| pair gates | 24.5 nV/rtHz, -28 MHz/V, -126.4 dBc/Hz | 25.8 nV/rtHz, -66 MHz/V, -118.4 dBc/Hz |
| varactor gates | 15.4 nV/rtHz, -31 MHz/V, -129.5 dBc/Hz | 16.7 nV/rtHz, 10 MHz/V, -138.9 dBc/Hz |
| vtune source | 4.1 nV/rtHz, 42 MHz/V, -138.3 dBc/Hz | 4.1 nV/rtHz, 0.16 MHz/V, -186.9 dBc/Hz |
| Leeson | -119.4 dBc/Hz | -118.3 dBc/Hz |
| total | -108.1 dBc/Hz | -107.8 dBc/Hz |

The tail term sits 11 dB above the Leeson floor at both edges. With XM5's 48 mS its pushing is
7.9 MHz/mA, against the 10 MHz/mA that a current step into the tail gave in the design review,
and the term is 2 dB below that review's impulse-sensitivity figure (-106.6 dBc/Hz at band 0).
The pair's gate bias is a second term at band 15, as large as the floor itself.

With the sliced varactor the loop reads eight nodes: the tail current through the center tap
(the core's own term, below), the Colpitts gates vgc, the pair's gates, each varactor slice's
two gates, slice 3's p-well vwell and vtune. A slice's test current goes into both of its gates
(10 nA, a 10 to 40 mV move behind 1 to 4 MOhm), since a current into the bias string would move
all three slices and the replica together. The pushing runs now take about 150 CPU s an edge.

## Failures met while merging the core and the bank

- **The loop read nodes that the sliced bank no longer has.** With the sliced varactor in and
  the filtered core not yet merged, the loop's FM terms still probed the single varactor's
  gates and injected into its old bias node. The `.ci/run` of 7161dfa ended SIGNOFF FAIL on
  sumcolp's spec rows, with loop runs that printed no CPU time; only that summary was read, not
  the runs' logs, so this cause is the one found in the bench, not one read from the failing run.
  Cause: the bias-node table named nets of the first bank. Fix: one entry for each slice's gate pair and
  one for slice 3's p-well, each with its own test current, and tests of the deck lines.
- **The CPU report failed on that run.** A bench whose failed runs printed no CPU time mixed
  counted and uncounted runs, which the report refused, so a failed CI printed no CPU times at
  all. Fix: it sums the runs that printed their time and names the others, so the sum is a
  lower bound; a bench that mixes command and deck runs still fails it.
- **The pushing bench lacked the core's new done pin** after the merge; it now holds done low,
  as tank.sp does, since the filters carry no DC current.
- **Two make targets deleted the compiled model.** `make freq_map` and `make amp_map` side by
  side both ran OpenVAF on the same output name, and the second removed the first's objects, so
  amp_map found no .osdi. Fix: the model compiles under a name of its own process and is moved
  into place.

## Run time after the quiet bias

The clean-clone `.ci/run` of 8d9ae7e, the first with the filtered core and the sliced varactor,
took 40 minutes 26 s of wall time and 263 CPU minutes on 8 cores (sumcolp 13,558 s, tank_bank
1,156 s, colpitts_core 1,072 s), against 180 CPU minutes, with a one-process frequency-map run
beside it for most of its length. Its longest benches were the loop (6,643 CPU s over eleven
runs), model_cal (3,686 s over three), the start-up runs of colpitts_core's configuration
(2,623 s of wall time over six) and tank_bank's pushing bench (1,547 s of wall time over
three). The 17 transistor loops took 481 to 538 CPU s each, and the six nominal loop runs 118
to 128 s more each for their nine pushing runs.

- **Noise sources (a check).** A 300 ns cut of the tt band 0 loop deck took 46.9 CPU s with
  its fifteen noise sources and 49.3 s without them (two runs side by side, 12,301 points each),
  so they cost nothing measurable. Device evaluation was 32.0 of the 47.2 s.
- **Pushing bench at a 10 ps step (first attempt).** The pushing is a difference of two runs
  at the same step, so the shift that the trapezoidal correction leaves cancels in it. At tt
  the bench took 109 s of wall time against 183 s at 5 ps and read 24.86 MHz/V both times
  (`signoff sim signoff/tank_bank.toml push --corner tt`); the bank's own share read 12.28
  against 12.67 MHz/V.
- **Start-up over 150 ns (second attempt).** The core reaches 90% of its swing within 45 ns,
  so the final swing is read from 120 to 150 ns. At tt the extracted core read 16.870 and
  14.224 ns, the same as over 200 ns, in 84 and 89 s of wall time against about 100 s.
- **Pushing runs out of the mismatch samples (third attempt, with the loop's FM terms).** The
  five mismatch samples run the search and the Leeson figure only, 500 to 543 CPU s each
  against 608 to 783 s for a nominal run.

The clean-clone `.ci/run` of b9cb978, with the first two attempts in it and nothing else on the
machine, took 40 minutes 40 s and 285 CPU minutes (sumcolp 15,182 s, tank_bank 924 s,
colpitts_core 973 s). tank_bank's pushing bench fell from 1,547 to 1,032 s of wall time and
colpitts_core's start-up runs from 2,623 to 2,230 s, but its 17 transistor loops took 538 to
629 CPU s each against 481 to 538 s in the run before, with the same decks, so the saving was
lost in the spread of the machine's CPU seconds. The run of 811357b, whose decks differ only in
comments, took 45 minutes 48 s and 320 CPU minutes. None of these comes near the 80 to 105 CPU
minutes that the budget needs. The 17 transistor loops that
the locked rows need (both edges at three corners in the loop bench and again inside model_cal,
which shares no results with it, and five mismatch samples) take about 140 CPU minutes at the
machine's load by themselves, and device evaluation is most of each. The row stands in
signoff/pending as ci_cpu.

## Quiet core bias

The core's bias is filtered once the search has ended. Each filter is a long pfet
(pfet_01v8 0.42/20 um, gate on vss, well on the driven side) into the node's own capacitance:

| node | sets | filter | time constant |
|---|---|---|---|
| nbf, XM5's gate | the tail current | XRF, 0.47 to 8.3 GOhm at the lvt tail gate's 0.52 to 0.67 V, on XM5's 3.1 pF | about 1.5 to 26 ms |
| vgc, XM1 and XM2's gates | the Colpitts drive | XRG1 to XRG3, 6 to 23 MOhm, on XCG0 and XCG1 (3.2 pF) | 24 to 95 us |
| vbxf, the pair's gate bias | the pair's drain-source voltage | XRX, 9 to 22 MOhm, on XCX (3.2 pF) | 28 to 69 us |

While done is low, and for 1 to 3 us after it rises, a switch with a dummy bypasses each filter,
so the search, the start-up and the settling of the final code see the unfiltered path. The
logic sets the final code with done, so a first version that opened the switches at done froze
the nodes at the last trial's bias: at ff_hot band 15 the swing stayed at 0.453 V where the
unfiltered core settled at 0.540 V. The delay (a 0.42/20 um pfet into 1 pF, 0.97 to 2.9 us)
fixed it. A first version that ran the switch inverters from vdd put 1.98 and 2.00 V across two
of their devices at ff_hot; they now run from g6, the replica divider's top, behind a 2%
divider on done. With the inverters on eng the tail gate floated for the first nanoseconds
after en and start-up took 20.2, 27.8 and 18.9 ns at band 0; from g6 the switches are closed
before en rises. The pair's bias resistors fell from 30 to 2 kOhm, since their own noise on
each gate (22 nV/rtHz) was a term of its own. Two of the DAC's ten filter plates moved into the
core as XCG0 and XCG1, so the search still sees 19.5 pF on vg.

A design review of the change (hand work and scratch decks) found that XM5's own flicker
(2.7 to 3.0 nV/rtHz at its gate) acts on the tail as nbf's noise does and was left out of the
sum. XM5 and the mirror diode XMN6 are now nfet_01v8_lvt, whose flicker at 1 MHz is about a
twelfth of nfet_01v8's, and the loop's tail term reads the tail current itself, through a
0 V source at the inductor's center tap, so XM5's channel noise counts with its gate's.

At tt (signoff sim of the loop at 44ef8da, extracted core and bank) the tail term is 37.6 /
29.1 pA/rtHz at +7.0 / +9.9 MHz/mA, -134.6 / -133.8 dBc/Hz at band 0 / band 15, where it was
-108.6 / -108.7 dBc/Hz. The pair's term fell from -126.4 / -118.4 to -141.2 / -136.1 dBc/Hz and
vg's from -132.6 / -126.9 to -141.4 / -137.9. Every core term is 14 dB or more under Leeson's
figure there, and the total is -118.9 / -117.7 dBc/Hz against Leeson's -119.2 / -118.0. The
code at band 0 moved from 16 to 17 with the new bank.

The switches leave a step on each filtered node when they open: -0.11 mV on nbf and -70 kHz at
tt band 15, +0.21 mV and +34 kHz at ff_hot band 15 (scratch runs of the schematic core with
done rising in a kicked transient). Those runs were made before XM5 and XMN6 became lvt and
XSB moved into a deep n-well, when XRF was 76 to 780 MOhm and the steps relaxed within 0.1 to
2.4 ms; with the lvt tail gate near 0.52 to 0.67 V XRF is 0.47 to 8.3 GOhm, so the step on nbf
now relaxes over about 1.5 to 26 ms. In that first sizing XSB's and XSBD's junctions to the
substrate leaked about 10 pA from nbf at ff_hot, 0.7 mV between nb and nbf and 1% of the tail
current. Their p-well now sits on nb inside a deep n-well, so nbf has no junction to the
substrate, and the leak was not measured again. A code step into the DAC and the core with done
low gives the same lag of the tail gate at the detector release as before the change
(0.185 / 0.263 / 0.120 LSB at tt / ss_cold / ff_hot, scratch settling runs), and the extracted
core starts in 16.9 / 14.2 ns at tt, 17.1 / 14.1 ns at ss_cold and 17.2 / 14.6 ns at ff_hot
(band 0 / 15, `signoff run signoff/colpitts_core.toml` at 44ef8da).

**The step at the opening outgrew the earlier core's figure.** The datasheet carried the 70 kHz
of the runs above as the frequency step at the opening. Scratch runs of the present circuit
past the opening (extracted core and bank, tt and ff_hot band 15, at the found code) show a
step under 1 mV on the filtered nodes but a frequency step above 70 kHz. The figure of an
earlier core was kept after the tail gate and XSB changed, and no bench runs through the
opening, because the loop stops about 200 ns after done. The datasheet now says only that the
step exceeds 70 kHz there. Those runs also showed the filtered nodes drifting at ngspice's
default reltol of 1e-3, because they have no DC path but their filters and the solver's charge
error moves them, and the swing drifts with them. At a tighter reltol the drift is gone, and the
datasheet tells integrators so.

**Supply pushing at the calibrated codes is left open.** The core's share of the pushing at
vtune 0.9 V (scratch runs of the schematic core, done low) is +15 to +20 MHz/V at tt and up to
+30 to +34 MHz/V at ss_cold at the calibrated codes, because vg (0.13 to 0.42 V/V through the
DAC's pedestal), the tail current and vbx follow vdd. With the bank's share this sums to about
+27 and +43 MHz/V at ss_cold band 0 and band 15, while the tank bench at code 31 reads 26 MHz/V.
The remedies are a supply-independent pedestal or a vdd term in the calibration law, both
changes of the DAC and the code window, which the power-down reworks as well; the item stands
in signoff/pending.

## Tank bank, sliced varactor

The varactor is cut into three slices of the inversion-mode nfet_01v8 pair, each on its own gate
bias, so that their C-V transitions spread over vtune. Each slice couples to the tank through its
own MIM and takes its bias through res_high_po gate resistors. The biases come from a PTAT current
that runs down a resistor string into a replica of one varactor finger, so each is the replica's
Vgs plus a PTAT step and follows the varactor's threshold and temperature rather than vdd. Slice 3
sits in an isolated p-well (deep n-well on vdd) whose bias follows the replica.

| slice | nfet pair, each side | coupling MIM | gate resistor | bulk | gate bias tt / ss_cold / ff_hot (V) |
|---|---|---|---|---|---|
| 1 | 20 / 0.5 um, 2 fingers | 23 x 23 um | 1 MOhm | vss | 0.898 / 0.892 / 0.917 |
| 2 | 20 / 0.5 um, 2 fingers | 13.2 x 13.2 um | 3 MOhm | vss | 1.147 / 1.105 / 1.183 |
| 3 | 60 / 0.5 um, 6 fingers | 26.8 x 26.8 um | 4 MOhm | p-well at 0.540 / 0.588 / 0.489 V | 1.564 / 1.461 / 1.629 |

The biases are operating points of the schematic bank at vtune 0.3 V, where the bank draws 7.5,
6.2 and 9.3 uA (/work/scratch/bank/runs/op_CORNER). The fixed trim is 11.85 um. Run folders
named below are under /work/scratch/bank/runs unless a path is given.

**vgate3 is bounded from both sides.** At ss_cold XMPC must keep about 0.1 V across it at vdd -
50 mV, which caps vgate3 near 1.46 V. At ff_hot trial 1 can put up to 0.70 V a side on the tank,
and slice 3's gate follows about 0.85 of it. The plain PTAT law gave 1.714 V there, 1.98 V
gate-to-channel at 0.70 V a side, and 2.01 V with a 2 mV offset in XMRA/XMRB, which moves vgate3
by about 13 mV per mV. By a linear estimate, a law through both bounds would cost 14 mV at tt, so
the law was bent instead. XMCL, a pfet from vgate3 to vgate1 in its own n-well on vgate3, conducts only when the
two top steps exceed its threshold, which happens at the fast, hot end alone. It takes vgate3 to
1.629 V at ff_hot and moves it by 2 mV at tt and not at all at ss_cold. Its size comes from the
generator alone (/work/scratch/bank/q7). A device across the top step alone hardly conducts, and an
nfet across both steps cost three to four times more at tt for the same drop at ff_hot. With a 2 mV source in series with XMRB's gate and the core at codes 15, 19 and
23 (0.55, 0.65 and 0.76 V a side at band 15, vtune 0.3 V), slice 3's gate-to-channel voltage
reads 1.804, 1.888 and 1.971 V, 1.924 V at 0.70 V a side by interpolation
(D1_stress_cCODE_ff_hot). The worst bank device is still the band input pair at 1.98 V
gate-to-bulk with its band pin at vdd.

**The gate noise at mid-range set the resistors.** Each slice's FM term is (K v)^2 / (2 (1
MHz)^2), with v from .noise at the mean of its two gates and K from a 20 mV shift of both (the
first cut's method). The rule is 10 dB under Leeson's figure, -119.4 / -118.3 dBc/Hz (band 0 /
15) at tt, -120.8 / -119.1 at ss_cold and -118.3 / -117.6 at ff_hot. With 1 MOhm everywhere the
sum at vtune 0.9 V, band 15, was -123.6 dBc/Hz at tt. Slice 3 carries the tuning there, and at
ff_hot slice 2's transition sits near 0.8 V and adds a term of its own (-127.8 dBc/Hz with 1
MOhm). We ran three steps:

| gate resistors, slices 1 / 2 / 3 (MOhm) | ff_hot band 15 at 0.9 V (dBc/Hz) | tt band 15 at 0.9 V | run |
|---|---|---|---|
| 1 / 1 / 3 | -126.0 | -128.7 | /work/scratch/bank/g, B1 |
| 1 / 3 / 3 | -127.6 | -128.8 | B2 |
| 1 / 3 / 4 | -129.0 | -130.7 | /work/scratch/bank/c, D1 (now in the design) |

The sums of the design, with the vwell term included (D1_k_CORNER, D1_n_CORNER_BAND_VTUNE,
schematic bank, extracted core):

| dBc/Hz | band 0 at 0.9 V | band 8 at 0.9 V | band 15 at 0.9 V | band 0 at 0.3 V | band 15 at 1.5 V |
|---|---|---|---|---|---|
| tt | -135.6 | -133.4 | -130.7 | -135.7 | -150.1 |
| ss_cold | -137.9 | -135.5 | -132.8 | -136.6 | -152.5 |
| ff_hot | -133.5 | -131.1 | -129.0 | -134.4 | -141.8 |

The least margin is 11.4 dB, at ff_hot band 15. The longer resistors cost three things:

- Their capacitance. The kit's model puts half of each resistor's poly-to-substrate capacitance
  at each end, about 16 fF per MOhm, on the gate. It took 29 MHz off band 15 at 1.5 V at ss_cold
  in the map bench (D1_map_ss_cold against the first cut), so the fixed trim went from 12.3 to
  11.85 um.
- The doublet. Slice 3's pole and zero moved from 29 to 45 kHz to 14 to 26 kHz at 0.9 V, with
  the gain above them at 0.87 to 0.94 of the DC gain (pzF_CORNER_VTUNE). A frequency step leaves
  a tail of up to 13% with a time constant of 6 to 11 us.
- The wake-up. From an unpowered bank every gate settles within 10 mV in 60, 102 and 35 us and
  within 1 mV in 85, 131 and 54 us at tt, ss_cold and ff_hot (wake_CORNER), against 50, 81 and
  35 us and 67, 100 and 50 us before. Slice 3 is now the last to settle. XMPC's 1 uA charging the
  decoupling still sets most of it.

**vwell is filtered and tracks the replica.** The p-well bias is vrep through XRW (2 MOhm) with
XCW (1.8 pF MIM to vss), a pole near 44 kHz, where the first cut took 0.25 vdd from the switch
string at 62 kOhm with about 0.35 pF. Its FM term at 0.9 V is -145.3 / -143.2 / -140.2 dBc/Hz
(band 0 / 8 / 15) at tt, -146.9 / -144.8 / -142.3 at ss_cold and -143.9 / -141.5 / -139.5 at
ff_hot, with K of 9 to 19 MHz/V and v of 5.9 to 9.7 nV/rtHz (D1 runs above). vwell moves by
4 mV per volt of vdd, against 0.25 V/V from the string. The p-well junction is forward biased by
up to 0.29 V at vtune 0.3 V and draws 0.13 nA from vtune at tt, 1.5 pA at ss_cold and 4.0 nA at
ff_hot (op_CORNER).

### Gain ratio

The gain_ratio row asks that the gains of the five 0.2 V steps from 0.4 to 1.4 V lie within a
factor of 3.

At ss_cold the row is out of reach with the channel on vtune and a gate bias under the 1.62 V
supply. vgate3 is capped at 1.46 V by XMPC's headroom, and the slow, cold finger needs about
0.66 V of gate-to-channel voltage at 1 uA, so slice 3's transition sits near vtune 0.8 V. Gain
from 1.2 to 1.4 V would need a gate near 1.9 to 2.0 V, above the supply. The remaining routes
move slice 3's channel instead of its gate (a follower from vtune, so that the channel no longer
sits on vtune itself) or lower its threshold (an lvt device, which the specification rules out).

At tt we made five attempts on slice 3's bulk. Each ran on the same bank, with the clamp and 3 MOhm
on slice 3, in the map bench (model_freq's codes, extracted core, schematic bank, bands 0, 8 and
15, runs A_NAME_CORNER from /work/scratch/bank/g/maps.py). The figure is the worst band's ratio.

| attempt | slice 3 bulk | tt | ss_cold | ff_hot | also |
|---|---|---|---|---|---|
| 1 | vss, no deep n-well | 5.86 to 6.25 | 49.5 to 50.9 | 2.37 to 2.40 | gate-to-bulk stress 0.4 V higher |
| 2 | vtune | 1.77 to 1.78 | 13.6 to 15.5 | 1.21 to 1.24 | frequency falls from 1.4 to 1.5 V at ss_cold, -6.6 to -12.2 MHz/V |
| 3 | 0.25 vdd (the first cut) | 3.65 to 3.82 | 22.8 to 24.8 | 1.62 to 1.65 | 4.8 nA from vtune at ff_hot |
| 4 | 0.3 vdd (voff) | 3.27 to 3.38 | 19.4 to 21.2 | 1.52 to 1.54 | about 58 nA from vtune at ff_hot (the first cut's estimate) |
| 5 | the replica, vrep | 3.31 to 3.43 | 16.9 to 18.0 | 1.64 to 1.66 | 4.0 nA from vtune at ff_hot |

Attempt 2 is rejected, because a negative gain at the top of vtune turns the PLL's feedback
around there; the row does not see it, since its steps end at 1.4 V. Attempt 4 reads 0.04 better
at tt, but the row takes the worst corner, where attempt 5 is better by 3, and attempt 5 leaks 14
times less and does not follow vdd. The design keeps attempt 5. The first cut read 3.52 to 3.70 at
tt in the same bench (F1_m13_tt).

On the design (4 MOhm on slice 3, 3 MOhm on slice 2, trim 11.85 um), `signoff sim
signoff/sumcolp.toml model_freq --corner tt --at gain=1` on the extracted bank gives 3.48 (band
12), every band between 3.30 and 3.48, for example band 15 at 60.5, 65.4, 95.4, 76.9 and
27.5 MHz/V (run at 7c27116, with the old core). The map bench reads 17.4 to 19.6 at
ss_cold and 1.61 to 1.63 at ff_hot (bands 0, 1, 7, 8 and 15, D1_map_CORNER).

### Power-down

The bank has no en pin yet, and the power-down is not built. Its bias draws 7.5 uA at tt, so it
must stop with en, and the gates must then be back within the search (2.2 us from en to done),
not after the 35 to 102 us of a start from nothing. We would build it in three parts, none of
them simulated:

- While en is low, stop XMPC and the reference and open the string at its foot, so that nothing
  drains the decoupling and the gate nodes. They then keep their charge for milliseconds by
  estimate, since only junction leakage of nA or less reaches them.
- At en, short each gate resistor and each step of the string with a switch (slice 3's in its
  own p-well) and feed about 20 uA into vgate3 for the first microsecond. By charge alone, the
  15 pC that the decoupling and the gates hold comes back in under 1 us.
- Size the switches small, with dummies, so that their charge injection moves a gate by no more
  than a few mV when they open.

### Layout

layout/tank_bank.tcl keeps the unit array, the switches and their drivers, and adds the varactor
and its generator above the tank bus:

- Coupling MIMs sit above the bus on each side, slice 3 inside, slice 1 outside and slice 2
  above slice 1, each with its bottom plate strip on the bus. Each slice's pair is mirrored about
  the tank's axis, as the unit MIMs are.
- Slice 3's pair shares one deep n-well (sky130::deep_nwell_draw) across the axis, its p-well
  contacted on both bottom ring sides to one vwell line up the axis, its n-well ring on vdd.
- The gate resistors form one block of snakes above the varactors, 4, 3 and 1 MOhm outward from
  the axis on each side, bottom ends on the gates and top ends on three bias lines.
- The generator stands above: the decoupling, the reference pair with XMRA between the two
  halves of XMRB, the pfets on vdd, then the string, the replica, XRW and XCW.
- vdd reaches the generator on a metal4 line up the left edge and vss on one up the right edge,
  since signoff's LVS refuses a source that reaches vss through the substrate alone.

**Snakes extract shorter than their strips.** The generator's snake of nx strips of length l
extracts 4.16 um shorter than nx l and 0.13 um longer for each bend, so 214 um drawn as five
strips of 43.07 um read 211.7 um and failed LVS. The script now sets the strip length from the
schematic's length with that correction.

**Lone via stacks and short jogs.** A via2 on a pad that carries only metal2 leaves a metal3
square under the minimum area, so those pads stop at via1. A metal1 jog from a resistor pad to a
via 0.39 um away left a 0.12 um notch, and the jog is now as wide as the via's metal1.

The drawn bank covers 59,600 um2, against 21,891 um2 before, most of it the 14.6 mm of gate
resistor (a block of about 13,600 um2) and the generator. Coupling MIMs over the gate resistors
would save about 4,500 um2 by estimate. The extracted wiring is 1,745 fF.

| extracted bank, `signoff run signoff/tank_bank.toml` (SIGNOFF PASS) | tt | ss_cold | ff_hot |
|---|---|---|---|
| tank bench, band 0 at 0.3 V (GHz, at most 2.380) | 2.2406 | 2.1252 | 2.3671 |
| tank bench, band 15 at 1.5 V (GHz, at least 2.5035) | 2.7602 | 2.6327 | 2.8964 |
| supply pushing, whole, worst of bands 0, 8, 15 (MHz/V, at most 30) | 24.4 | 26.0 | 24.1 |
| the bank's own share, band 0 / 8 / 15 (MHz/V) | 3.3 / 6.2 / 13.1 | -0.8 / 2.0 / 10.9 | 6.8 / 9.9 / 16.6 |

The least overlap of all 15 pairs on the extracted bank is 21.7 MHz at tt (bands 1 to 2), 13.6 at
ss_cold (7 to 8) and 28.8 at ff_hot (1 to 2) (`signoff sim signoff/sumcolp.toml model_freq
--at gain=0`, the old core). Band 15 at 1.5 V at model_freq's code reads 2.5224 GHz at ss_cold
(map bench on the extracted netlist, /work/scratch/bank/c/X2_bank.spice), which the loop's
band_high row follows. With bit 1 drawn with three units (tests/faults/bank_bit1_three_units.patch
on a copy) the least overlap at ss_cold is -15.8 MHz (bands 13 to 14).
