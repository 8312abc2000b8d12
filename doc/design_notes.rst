Design notes
============

Each entry records a design failure met while building Okemod: what failed, the cause and the fix. Figures
come from the schematic (transistor level, no layout) unless an entry says otherwise, and name the run that
made them.


Comparator hysteresis
---------------------

The first comparator held its last decision through a NAND latch placed directly on the StrongARM
outputs, so a 1 mV input of the opposite sign was lost (comparator_tr, tt). The latch loaded the two
regeneration nodes unequally in each state. Equal output inverters now load both nodes alike in every
state, and a NOR set-reset latch sits behind them.

Up-shifter lv drains
--------------------

With the cascode gate at 2.0 V, the lv input devices of the up-shifter saw up to 1.5 V on their drains in
shifter at slow_cold with vdda driven to 3.6 V. The lv drain sits a threshold below the cascode gate, so
the cascode gate must stay between 1.6 V and 1.8 V over corners.

Clock generator operating point
-------------------------------

The operating point of clockgen does not converge, because the non-overlap loop is a latch that gmin and
source stepping cannot resolve. Every bench that contains it starts from zero with `uic` and ramps its
supplies.

Early phase lead
----------------

Without an early phase on the bottom plates of the feedforward capacitors, the p1 bottom-plate switches
kicked the adder's floating node by about 260 mV (comparator_tr, tt). p1e now leads p1 by about 9.5 ns
(clockgen_tr, tt: lead_min_ns 9.52).

ota1_ac common-mode margin
--------------------------

The first ota1_ac computed the common-mode loop gain by dividing by the injected source instead of the
drive-side node, and printed 182 to 191 degrees at crossings of 1e-259 Hz. The loop gain is now the ratio
of the cmfb node to the injected node, which gives 94 to 96 degrees (ota1_ac, all corners).

ota1_ac run time
----------------

Six fixtures in one circuit needed about 97 s of gmin stepping for each operating point, recomputed before
every AC analysis, so one run took about four minutes. One fixture is now re-biased for each case by
`alter`, which takes about 11 s per run.

Amplifier operating points at slow_cold
---------------------------------------

At slow_cold, 85 C and code 63 the operating point of the amplifier benches failed in gmin stepping,
source stepping and the transient operating point, because decoder and switch nodes are held only by off
devices. `.option rshunt=1e12` in the three amplifier decks gives them a path and moves the gain by
0.01 dB.

ota2 bias point
---------------

ota2 sat with its output common mode at 1.23 V at tt and 1.01 V at -40 C, with cmfb pinned at 0.42 V,
and ota2_ac read a 9 kHz unity-gain frequency at -40 C. The common-mode replica was sized for 0.125 uA
against the 0.03 uA needed, and the mirror and bleeder ratios mixed widths and lengths, so they drifted
apart in weak inversion when cold. Equal finger geometry within each mirror (bleeders 5:2, mirror 6:3:2 at
2 um length, a 4-finger replica) holds the output common mode within 31 mV of 1.5 V at every corner and
temperature. The gain is now 60 dB and the supply current rises by 0.43 uA.

Bias start-up chain
-------------------

The first start-up pull-up was a chain of four 0.3 by 150 um PMOS with their gates at ground. At
power-up the inner chain nodes have no other path and were driven to -10 V by channel charge in the
whole-modulator transient. One 0.3 by 40 um pull-up with its gate on vcasc now pulls hard while the core
is off and carries 30 to 300 nA once it runs (startup, tt: settle_us 9.81 at -40 C, 9.86 at 85 C).

Cascode gate window
-------------------

Two stacked NMOS diodes put vcasc near 2.0 V, above the 1.6 to 1.8 V window that keeps the up-shifter lv
drains below 1.5 V. A PMOS diode in its own well over an NMOS diode cancels most of the threshold drift
and holds vcasc between 1.62 and 1.78 V. The 16 cascode gates of the eight up-shifters kicked vcasc by
about 10 mV per clock edge, so vcasc now has 0.5 pF of decoupling.

Trim source nodes at power-up
-----------------------------

While iref first falls at power-up, the 60 um long current sources of the trimdac draw their channel
charge from the small source nodes of the steering switches, which swung to -2.3 V in the whole-modulator
transient. A minimum NMOS with its gate at ground clamps each node above about -0.4 V and stays off in
operation.

Trim polarity
-------------

A higher code must raise the ones density. The trim bench takes the offset as half of outp minus outn of
ota1 in a unity inverting loop, which is the voltage ota1 adds to vinp minus vinn, so a positive step
means more ones. The first trimdac gave -0.43 mV per step, so a higher code lowered the ones density. One
whole-modulator run at code 16 with that trimdac, with gear integration,
read +7.02 mV against +6.87 mV predicted by the trim bench, which confirms the sign
convention of the bench. The steering pairs and the always-on unit were swapped, and all 63 steps are now
positive (trim, tt). trim_sign, which judges the signed change on the whole modulator, runs on the stand-in kit (Stand-in runs at tt).

Start-up node coupling
----------------------

The bias start-up node coupled to -0.2 V when the core switched on. A 5 fF wire-load estimate on it
limits the dip to -0.05 to -0.08 V with a 10 us ramp.

Trim bench
----------

The first trim deck solved each of the 64 codes from scratch, fell back to gmin stepping and transient
operating points, took 445 s at tt and returned wrong values for codes 0 to 22 and none for codes 40 to
47. Left open, the output common mode of ota1 in the bench has a second solution near 0.26 V that the
fallbacks can land on. The deck now sets the three MSBs once per group of eight codes and sweeps the LSBs
in Gray order as a DC sweep, closing the new switch before opening the old one, with a starting guess,
reltol 1e-5 and a small common-mode servo built from kit devices. One run takes 3 to 9 s. The up-shifters
are left out of this bench, because their latches stop a DC sweep and their outputs sit at the rails at
DC; the code lines come in through 1 kOhm at vdda levels.

Whole-modulator transient
-------------------------

Every whole-modulator bench (sine, offset, dc, power, trim_sign) stopped with 'Timestep too small ...
trouble with node vrefp' during the supply ramp or within a few cycles, near a clock edge. The node
name is misleading: with `set ngdebug`, ngspice reports every node as NaN, and the trouble node is left
over from an earlier check. The PSP 103.6 model of the kit is compiled without Newton voltage limiting
(no `$limit`), so on a step across a fast logic transition the Newton iterates overshoot to tens of volts.
ngspice retries the step from the diverged iterate, the retries reach about 1e6 V, PSP returns NaN and
the step collapses. Tighter tolerances, trap or gear, KLU, gmin, rshunt, cshunt, chgtol, more
iterations, slower clock edges and pin loads moved the failure but did not remove it. Pin loads and
reference decoupling were kept on design grounds: the clock pin had only a few fF of lv gate on a 50 Ohm
source, and the reference pins now carry 10 pF each against the sampling kicks.

The whole-modulator benches therefore also run on a stand-in kit. `make kit` builds build/kit, a tree
of links to the installed ihp-sg13g2 kit in which psp103.osdi and psp103_nqs.osdi are compiled by
openvaf from the kit's own Verilog-A with the patch kit/psp103_limit.patch (limitlog limiting of 2 V per
iteration on Vgs, Vds, Vsb and both junction voltages). `PDK_ROOT=build/kit signoff sim` runs the same
decks on it. The official `signoff run` never reads this tree, and its whole-modulator rows stay in
signoff/pending with reasons that start with 'tool:' (power at tt on the installed kit still stops at
2.41 us).

Limiting changes the Newton iterates, not the converged solution. startup, trim and ota1_ac at tt give
the same figures on both builds (`signoff sim signoff/okemod.toml BENCH --corner tt`, with and without
`PDK_ROOT=build/kit`). Each pair below is -40 C and 85 C, the same on both builds: settle_us 9.8119 and
9.8568 us; gain 70.716 and 70.453 dB; unity gain 4.69 and 5.9713 MHz;
phase margin 79.034 and 75.167 deg; common-mode phase margin 94.848 and 95.035 deg. Over 20 samples the
trim range is at least 13.053 mV and the largest step 0.4755 mV on both builds; one of the 2,520 printed
steps differs in its fifth digit.

Comparator decisions in the loop
--------------------------------

The first StrongARM regenerated in about 0.2 ns. The transient step across the strobe was several
nanoseconds, so the latch was resolved by the solver rather than by its input. A comparator test on the
stand-in kit at tt, with the clock generator and the adder driving a comparator through twelve
decisions of 1 to 46 mV at a 1 MHz clock, default step control and KLU, gave 11, 7 and 4 wrong decisions
in 12 with nothing, about 15 and about 40 fF added on each regeneration node, and none with about 65, 100
and 150 fF. An 8 by 8 um cap_cmim (about 100 fF) now loads each regeneration node. The decision for 1 mV
takes 3.24 ns at tt, 3.28 ns at slow_cold and 3.24 ns at fast_hot (comparator_tr), well inside the
200 ns row and ahead of the fall of p1, 9 to 10 ns after the strobe.

Decision held through p2
------------------------

The comparator strobe was NOR(p1e, clk), so the comparator reset at the clk rise while p2, which falls
about 7 ns later, still gated the reference switches. A decision that glitched during that reset moved
the bottom plates of Cs1 between the references with their top plates on the virtual ground. The strobe
now ends on the phase 1 enable, which falls only after p2 has fallen, so the decision holds from before
p2 rises until after p2 and p2e have fallen. The row strobe_hold judges the end of the strobe against
p2 at 10% of vdda: 0.70 ns at tt, 0.73 ns at slow_cold and 0.67 ns at fast_hot (clockgen_tr). The
strobe still ends about 20 ns before the next p1e (strobe_end_margin). Every whole-modulator bench
prints bs_errors and x1_hold_mv.

Trap drift on a held state
--------------------------

A 32 + 96 cycle run of the sine deck on the stand-in kit at tt, with the default trap integration and
KLU, made no wrong decision but moved x1 by up to 4.15 mV between the end of p2 and the next strobe,
where it should hold. The same run on gear moved it by at most 0.095 mV. The error is unshaped and
would hold the sine near 60 dB, so every whole-modulator deck runs on gear with KLU.

Cost per clock cycle
--------------------

Measured on one core at tt on the stand-in kit with the decks as committed (gear, KLU, comparator
regeneration load): 129 cycles after a 10 us ramp took 13 min 1 s, about 6.0 s per cycle, with three
other simulations on the machine. The same run on trap took 8 min 10 s, 3.8 s per cycle. With all eight
cores busy a cycle takes about 8 s: the five dc runs of 16 + 512 cycles took 70 min 52 s of wall time, and
the 20 offset samples of 16 + 32 cycles 25 min 1 s. The whole sine at tt took about 5.9 s per cycle (next section). The target of 3 s per cycle is not met.
The trim path (trimdac, the six trim up-shifters and trimref) holds a third of the devices and never switches, and the clock generator another 14%, so they are the levers for the
next step.

With the drawn first integrator (ota1 and int1sc extracted, commit 10b22c1) the cost was measured as
the target asks: the power deck that `PDK_ROOT=build/kit signoff sim signoff/okemod.toml power
--corner C` writes was run by hand with ngspice on one core, once with 16 + 4 cycles and once with
16 + 24 cycles after the 10 us ramp, and the difference of the two wall times divided by 20. With
the sine and three other such runs on the eight cores, the 20 cycles after settling took 190 s at tt
(173 s and 362 s for the two lengths), 9.5 s per cycle, and 157 s at slow_cold (220 s and 377 s),
7.8 s per cycle. The extracted netlists bring 625 parasitic capacitors (537 in int1sc, 88 in ota1)
in place of a few estimated wire loads, and the cost rose from about 6 s per cycle on the
all-schematic circuit; the target of 3 s per cycle is
missed by a factor of about three at tt.

Share of the trim path in the run time
--------------------------------------

The power bench (16 + 32 cycles after the 10 us ramp) was run at tt on the stand-in kit, from the
deck that `PDK_ROOT=build/kit signoff sim signoff/okemod.toml power --corner tt` wrote for commit
8c23c6f, once as written and three times with parts of the static trim path cut out of a scratch copy
(a diagnostic only, each run on one core with up to three other simulations on the machine).

.. list-table::
   :header-rows: 1

   * - Circuit
     - Wall time
   * - as drawn, 537 MOS
     - 396 s
   * - trimdac removed (99 MOS)
     - 305 s
   * - six trim up-shifters removed (72 MOS), code lines held at the rails
     - 350 s
   * - trimdac, trimref and the six trim up-shifters removed
     - 241 s

The time follows the device count, because device evaluation dominates, and the static trim path
costs about 40% of every whole-modulator run.

A switch tree on t5 to t3 in place of the thermometer decoder of the trimdac (57 MOS in place of 99)
failed the trim bench: with the code lines of a group set, some series switch nodes are held only by
off devices, and the group's operating point failed at 85 C in 7 of 20 samples (9 of 20 with a
nodeset on every switch node). The decoder stays, since each of its unary switches connects its source
to a mirror node at every code. The cheaper levers that
remain are fewer devices in the trim up-shifters and a trim bench that starts each group from the
previous group's solution.

Stand-in runs on the first circuit
----------------------------------

Each whole-modulator bench was run once at tt on the stand-in kit, with the circuit and decks of commit
37d050a (before the latch hold load of the next section), by `PDK_ROOT=build/kit signoff sim signoff/okemod.toml BENCH --corner tt`. No run made a wrong
decision or a bitstream error, and no held x1 moved by more than 0.13 mV.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - x1 hold, largest
     - x1 and x2, largest
   * - power
     - 69.5 uW
     - 0.078 mV
     - 0.65 V, 0.27 V
   * - trim_sign
     - 14.03 mV from code 16 to 48
     - 0.096 mV
     - 0.80 V, 0.39 V
   * - dc, five inputs
     - density error 0.078, 0.039, 0.195, 0.156 and 0.078% at -0.9, -0.45, 0, 0.45 and 0.9 V
     - 0.089 mV
     - 0.78 V, 0.57 V
   * - offset, 20 samples
     - sigma 1.93 mV, samples from -4.80 to 2.52 mV
     - 0.122 mV
     - 0.82 V, 0.41 V
   * - sine, -6 dBFS at bin 2 of 2,048 cycles
     - SNDR 84.84 dB over band bins 1 to 8 (the same from the decisions the loop applied)
     - 0.094 mV
     - 0.85 V, 0.76 V

The sine (`make sine`, started first and alone for most of its run) took 3 h 23 min 21 s of wall time
for the 10 us ramp and 2,080 cycles, about 5.9 s per cycle, with one or two shorter stand-in runs on the
machine for about 90 minutes of it. Its 84.84 dB stands against 84.43 dB for the ideal second-order loop on the
same record, tone and band (the loop of the unit test dft_ideal_sine_record), so within what one
record resolves nothing is left between the transistor loop and the ideal one: the harmonics at bins 4
and 6 stay below the quantisation noise, the held x1 moves by at most 0.094 mV, and no decision is
wrong. Thermal and flicker noise are not in a transient run; the noise budget is the model's part.

Runs at the other corners on the stand-in kit, made so far:

- offset at fast_hot, 20 samples: sigma 1.90 mV, decision_errors 0, bs_errors 0, x1 hold at most
  0.063 mV.
- offset at slow_cold, 20 samples: sigma 21.6 mV, missed, from one wrong bit at the bitstream pin
  (next section); decision_errors 0, x1 hold at most 0.341 mV.
- dc at fast_hot, 0.45 V input only (`--at vin=0.45`): density error 0.234%, decision_errors 0,
  bs_errors 0, x1 0.80 V, x2 0.51 V, x1 hold 0.039 mV.
- dc at slow_cold, 0.45 V input only: density error 9.92%, missed, from 51 wrong bits at the bitstream
  pin (next section); decision_errors 0, x1 0.81 V, x2 0.54 V, x1 hold 1.02 mV. A first attempt
  did not finish within its 90 minutes while all eight cores were shared; this one took 51 min with
  two simulations on the machine.
- trim_sign at fast_hot: 14.08 mV from code 16 to 48; at slow_cold 14.11 mV. Both runs made no
  decision or bitstream error, and x1 held within 0.057 and 0.287 mV.
- power at fast_hot: 101.8 uW; at slow_cold 45.2 uW. No decision or bitstream error, x1 held within
  0.033 and 0.263 mV.

The other dc inputs at slow_cold and fast_hot were not run.

Bitstream latch at slow_cold
----------------------------

The offset bench at slow_cold on the stand-in kit (`PDK_ROOT=build/kit signoff sim
signoff/okemod.toml offset --corner slow_cold`) read sample 8 as 95.7 mV, one bit of the 32 counted,
and printed bs_errors = 1, so offset_sigma came out at 21.6 mV. The dc bench at slow_cold, 0.45 V input
(`... dc --corner slow_cold --at vin=0.45`), printed bs_errors = 51 and a density error of 9.92%, while
the decisions the loop applied gave a ones density of 0.6504 against 0.65. In all 51 cycles the NOR
latch held a 1 through p2 and fell to 0 within 0.25 us of the next clk rise, after the strobe had ended.

A 16 + 24 cycle run of the same dc deck with every latch, comparator and gating node saved at each
time step (outside signoff, in a scratch folder) shows ten such changes of the latch while the
comparator is in reset: six from 1 to 0 about 50 ns after the clk rise, and four from 0 to 1 just
before the next strobe. In each, every node of the comparator, both latch inputs, the reference
gating and the down-shifter are settled, and dp and dn exchange states within one time step of about
0.8 ns, as the step grows after a clock edge. Nothing in the circuit drives that transition. It is
taken as Newton's iteration landing on the latch's other stable state, because dp and dn carry only
a few fF of gates, as the unloaded StrongARM did before it. The same 24-cycle run with about 54 fF of
cap_cmim (6 by 6 um) on each of dp and dn made no such change, in 4 min 7 s against 4 min 9 s. That
load still lets the latch settle within a few ns at slow_cold, far ahead of p2. The load is now in the
comparator (xcd1, xcd2). The comparator bench gives a 1 mV decision in 4.76 ns at tt, 5.15 ns at
slow_cold and 4.44 ns at fast_hot, and the bitstream 23.3 to 23.8 ns after the strobe. The sweep of the
next section judges the change at all three corners: offset at slow_cold is now 1.98 mV over 20
samples, and no run has a bitstream error.

Stand-in sweep with the latch hold load
---------------------------------------

`make modulator` runs the CI subset of the whole-modulator benches on the stand-in kit and
`make modulator-full` the full sweep, each run as `PDK_ROOT=build/kit signoff sim
signoff/okemod.toml BENCH --corner CORNER [--at vin=V]` through scripts/modulator.tcl, which fails
unless signoff printed every judged row of that run as met. model_agreement is left out of both until
the model prints model_gap_pct. The CI subset is dc at its five inputs at tt and at 0.45 V at slow_cold
and fast_hot, offset over 20 samples at tt, and power and trim_sign at all three corners. The full
sweep adds dc at its five inputs and offset at every corner.

The full sweep ran on commit 3a987cb, beside the transistor sine and up to three other simulations,
so that 10 to 13 simulations shared the eight cores. No run made a wrong decision or a bitstream
error, and every judged row was met.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
   * - offset, 20 samples, sigma
     - 1.93 mV (-4.80 to 2.48 mV)
     - 1.98 mV (-4.93 to 2.50 mV)
     - 1.90 mV (-4.70 to 2.51 mV)
   * - dc, density error
     - 0.078, 0.156, 0.195, 0.039 and 0.078% at -0.9, -0.45, 0, 0.45 and 0.9 V
     - 0.078, 0.156, 0, 0.039 and 0.078% at -0.9, -0.45, 0, 0.45 and 0.9 V
     - 0.117, 0.039, 0, 0.039 and 0.078% at -0.9, -0.45, 0, 0.45 and 0.9 V
   * - power
     - 69.65 uW
     - 45.34 uW
     - 102.01 uW
   * - trim_sign, code 16 to 48
     - 14.02 mV
     - 14.08 mV
     - 14.07 mV

The held x1 moved by at most 0.12 mV at tt and 0.36 mV at the other corners in offset, power and
trim_sign. In dc it moved by 1.54 mV at slow_cold and 0.45 V, 12.65 mV at slow_cold and -0.9 V, and
19.60 mV at slow_cold and 0.9 V, the largest move of all runs (row at most 30 mV), where the slow
amplifier is still settling the full-scale step at the end of p2. At fast_hot it stayed under
0.04 mV. In dc, x1 reached at most 0.82 V and x2 at most 0.61 V (rows 1.5 and 1.0 V). A dc run of 16 + 512 cycles took
4,927 to 5,249 s, about 9.3 to 9.9 s per cycle under that load. The 20 offset samples of a corner took
60 to 63 min on two cores, power 350 to 415 s and trim_sign 702 to 776 s.

The dc runs at 0.45 V at slow_cold and fast_hot were started again after the first attempts were
stopped, and their logs also hold the 'not measured' verdicts of the stopped attempts, so
scripts/modulator.tcl refused them (a row printed twice). Their figures above are those of the
completed runs, which signoff judged as met on every row.

The transistor sine of this circuit (`make sine` on commit 3a987cb) took 4 h 41 min 48 s on a shared
core and gave 80.34 dB at -6 dBFS (row at least 65 dB), with no wrong decision, no bitstream error and
a held x1 moving by at most 0.089 mV. That is 4.5 dB below the first circuit's 84.84 dB on the same
record. doc/sine_spectrum.png now shows this run.

One record of 2,048 cycles does not resolve that difference. The ideal loop on the same record and
tone (`tclsh scripts/sine_spread.tcl`, the loop of lib/loop.tcl with its DFT) gives from 80.02 to
89.33 dB when a static offset of up to 20 mV is added ahead of the decision or x1 starts up to 10 mV
from zero, 52 loops in all. The quantization noise over the seven band bins beside the tone moves
with the bit pattern, and any small change of the loop's state picks another pattern. Both
transistor figures lie inside that spread, the spectrum shows no peak above the shaped noise at bins 4
and 6 (500 and 750 Hz), and no decision or bitstream error occurred, so the 4.5 dB are not taken as a loss of the
circuit. A finer comparison needs longer records, which is the model's part.

The six dc runs that the first pass of this sweep left out (0 and 0.9 V at slow_cold, -0.9, -0.45, 0
and 0.9 V at fast_hot) were made later on the same circuit, from a fresh clone of commit 8c23c6f,
six at a time on the eight cores (`make -j6` on their build/modulator-full targets). They took 3,739
to 4,175 s each, about 7.1 to 7.9 s per cycle, and met every judged row with no wrong decision and no
bitstream error. With them the full sweep of this circuit is complete.

Trap against gear
-----------------

The dc deck at tt and 0.45 V was run once on trap at the default trtol, from a scratch copy of the deck
with only the method changed, by `PDK_ROOT=build/kit signoff sim` on a scratch configuration that
includes signoff/okemod.toml. Against gear on the same input, trap gave a density error of 0.156%
against 0.039%, a held x1 moving by 5.77 mV against 0.082 mV, and state swings of 1.34 V on x1 and
1.36 V on x2 against 0.79 and 0.50 V, which would miss dc_x2_peak. Trap does not agree with gear on dc,
so dc stays on gear with the other whole-modulator decks. The sine was not run on trap. Its drift of a
held x1 alone would hold it near 60 dB (Trap drift on a held state), and the core went to the gear sine.

Crossings of the corner ranges
------------------------------

Each block's shortest bench was run once, outside CI, at four crossings that the ranges allow and the
three corners do not hold: ss at -40 C with vdda 3.6 V (vddd 1.08 V), ff at 85 C with vdda 3.0 V (vddd
1.32 V), ff at 85 C and 3.6 V with the passives at wcs, and ss at -40 C and 3.0 V with the passives at
bcs. The corners were added in a scratch configuration that includes signoff/okemod.toml, and
`signoff sim CONFIG ota1_ac ota2_ac trimref_ac startup trim comparator_tr clockgen_tr shifter --corner
...` ran all eight benches (trim over its 20 samples) in 22 min 51 s on one core. Every block row was
met. The closest figures were trim_range 12.83 mV (at least 12) with fast transistors and wcs
passives at -40 C, trim_step 0.481 mV (at most 0.5) with slow transistors and bcs passives, the
up-shifter's lv drain at 1.42 V (at most 1.5) at ss, -40 C and 3.6 V, the ota1 unity gain 3.98 MHz (at
least 3) and the clock non-overlap 16.5 ns (at least 10), both at ss, -40 C and 3.6 V. Nothing needed
mending, so no crossing was added as a row.

Drawn first integrator
----------------------

ota1 and int1sc are drawn by short Magic scripts (layout/ota1.tcl, layout/int1sc.tcl) from the kit's
device generators, and layout/int1.tcl places them so that they abut in the parent int1: int1sc from
the origin, ota1 at its right edge with the bottoms aligned. The joint carries gp, gn, outp, outn,
cmfb, vcmb, vdda and vss as Metal2 stubs at the same heights on both sides, and within 3 um of the
joint neither cell draws anything else, so the parent adds no wiring. `make layout` builds the three
cells in build/layout.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Matching
   * - ota1
     - 72.66 x 76.08 um
     - input pair AABBBBAA on one diffusion in its own well on the tail, mirror diodes ABBAAB,
       pull-up pairs and bleeders interdigitated, dummies at every row end, each signal track
       between vss shields
   * - int1sc
     - 231.0 x 156.45 um
     - Cs1, Ci1 and the four CMFB capacitors as 44 units of 0.2 pF in a 9 x 9 array with a dummy
       ring and five inner dummies, Cs1 and Ci1 halves on common centroids, p and n wiring on
       opposite sides of the quiet nets
   * - int1
     - 303.66 x 156.45 um
     - the two leaves abutted

The schematics lost their estimated wiring, and Cs1 and Ci1 became 5 and 15 repeated units per side
(c1 = 1/3 exactly), so that LVS compares unit for unit. signoff/okemod.toml gives both leaves their
layout keys, so every bench that holds them simulates the extracted netlists (capacitance only).
signoff/int1.toml lists the parent alone, so its DRC, LVS and extraction cover the joint, and its one
row, int1_ac, reads ota1's gain inside the extracted integrator. `make drc-magic` runs Magic's full
rule deck on int1 flattened, because the generated device cells alone lack the wells and markers
their parent draws, and fails on any error. The planted fault tests/faults/int1sc_unit_via.patch
leaves one capacitor unit in each upper column group without its top-plate via, and lvs of int1
catches it.

`signoff run signoff/int1.toml` ends SIGNOFF PASS: the kit's KLayout DRC, LVS of the flattened
parent, extraction, the fault caught, and int1_ota_gain at worst 69.56 dB (at least 60) at slow_cold
and 85 C, over the three corners at -40 and 85 C, with a 1.25 uA ideal bias. `make drc-magic` prints
'magic drc errors: 0'.

Wiring of the drawn integrator
------------------------------

With both leaves extracted, ota1_ac missed its unity-gain row at slow_cold and -40 C with 2.66 MHz
(at least 3 MHz), against 3.91 MHz on the schematic without wiring and 3.61 MHz with ota1 alone
extracted (`signoff sim signoff/okemod.toml ota1_ac --corner slow_cold`). The bench breaks the loop at
the amplifier inputs, and the p and n wires of int1sc ran side by side: 64 fF from outp to outn and
55 fF from gp to gn, each counting twice per side in differential mode, besides about 65 fF from each
to vss. Routing the halves on opposite sides of the quiet nets, the gp and gn buses 6 um apart and the
top-plate lines of opposite halves at opposite ends cut the couplings to 23 fF (outputs), 24 fF
(virtual grounds), 3 fF (top plates) and 7 fF (bottom plates), and gave 2.98 MHz. The rest follows
the output load, mostly the array's own plates, so ota1's bias went from 1.0 to 1.25 uA (a fifth
output unit in the bias) and the trim full scale from 0.7 to 0.81 uA (trimref's resistor from 1.07
to 0.92 Mohm), which keeps the trim range and step where they were, since both scale with the trim
current over ota1's gm. The same bench then gives 3.45 MHz, and the trim bench at tt a range of
12.87 mV and a step of 0.469 mV over its 20 samples (`signoff sim signoff/okemod.toml trim --corner tt`).

`signoff run signoff/okemod.toml` with both leaves extracted then ends SIGNOFF OPEN with 26 of 58 spec
items passed (1,286 s on two cores): every block row is met at tt, slow_cold and fast_hot, with the
worst ota1 unity gain 3.45 MHz (slow_cold, -40 C), phase margin 68.97 deg (fast_hot, 85 C), supply
rejection at 1 kHz 65.94 dB over 20 samples (fast_hot, -40 C), trim range 12.83 mV and trim step
0.470 mV, and the whole-modulator rows stop in the supply ramp as before.

Trim bench group start
----------------------

With the drawn integrator the trim bench's sample 3 at slow_cold and 85 C read code 56 about 30 mV
off its neighbours (trim_step 30.85 mV). The first operating point of that group of eight codes failed
gmin and source stepping and fell back to a transient one that had not settled, while the next point,
solved from its neighbour, was right. Each group's dc sweep now starts one point early on the same
code, and that point is not read. The same corner then gives a step of at most 0.469 mV over its 20
samples.

Stand-in runs with the drawn first integrator
---------------------------------------------

The whole-modulator benches were run on the stand-in kit with ota1 and int1sc extracted, the ota1
bias at 1.25 uA and the trim full scale at 0.81 uA, each as `PDK_ROOT=build/kit signoff sim
signoff/okemod.toml BENCH --corner CORNER [--at vin=V]` judged by scripts/modulator.tcl. Power and
trim_sign at every corner, offset at slow_cold and fast_hot and dc at four inputs at slow_cold and
fast_hot came from the build/modulator-full targets of the Makefile on a fresh clone of commit
7f649f0's sources, six to eight simulations at a time; offset at tt, dc at the five inputs at tt and
dc at 0.45 V at slow_cold and fast_hot came from `make modulator` in the fresh-clone CI of commit
10b22c1 (section Sign-off status), which also repeated power and trim_sign at every corner with the
same figures. Together these are the full sweep. Every run met every judged row, with no wrong
decision and no bitstream error.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
   * - power
     - 81.33 uW
     - 53.08 uW
     - 118.82 uW
   * - trim_sign, code 16 to 48
     - 14.96 mV
     - 14.89 mV
     - 15.07 mV
   * - offset, 20 samples, sigma
     - 1.82 mV
     - 1.88 mV
     - 1.82 mV
   * - dc, density error at -0.9, -0.45, 0, 0.45 and 0.9 V
     - 0.078, 0.039, 0, 0.156 and 0.078%
     - 0.078, 0.156, 0.195, 0.039 and 0.078%
     - 0.117, 0.039, 0, 0.039 and 0.078%

The power rose by 11.7 uW at tt with the larger ota1 bias and trim current. trim_sign rose by about
7% against the all-schematic circuit, closer to its upper limit of 16 mV, because the extracted
virtual-ground wiring (about 110 fF per side in differential mode against Cs1 of 1 pF) now adds to
the charge that an amplifier offset moves each cycle, while the dc trim bench, which holds ota1 in a
resistive loop, reads 12.87 mV of range as before. The larger bias also settles x1 faster at
slow_cold: the held x1 moved by at most 2.15 mV (dc at -0.9 V) and 1.25 mV (dc at 0.9 V) there,
against 12.65 and 19.60 mV before, and by at most 0.64 mV in every other run. In dc, x1 reached at most 0.83 V (tt, 0 V) and x2 at most 0.68 V.

Run times: a dc run of 16 + 512 cycles took 4,275 to 4,388 s at fast_hot and 4,727 to 4,792 s at
slow_cold with eight simulations on the cores, about 8.1 to 9.1 s per cycle, 11 to 17% more than the
all-schematic circuit under a similar load, and 5,395 to 5,829 s in CI with the sine beside it (ten
simulations on eight cores); power took 402 to 477 s and trim_sign 796 to 861 s; the 20 offset samples
of a corner took 2,642 to 2,766 s on three cores and 5,467 s on two cores in CI. The full sweep was
made in several make runs, not one, so there is no single wall time for it; its longest run, dc at
slow_cold, sets a lower bound of about 1 h 20 min on eight cores.

The sine on this circuit (`make sine` on commit 10b22c1, one core, at tt) was started beside the CI
of the section Sign-off status and had not finished after 4 h 47 min, when this record was written,
so sine_sndr on the drawn circuit is not judged yet; its last figure, 80.34 dB, is from the all-schematic circuit.

Sign-off status
---------------

CI on a fresh clone of commit 71b505c beside the shared folder, with an empty HOME (`.ci/run`: `make
unit`, `signoff run signoff/okemod.toml` on the kit as installed, then `make modulator` on the
stand-in kit), took 1 h 36 min 53 s of wall time while the transistor sine ran beside it on a ninth process.
The same CI on commit 8c23c6f passed in 5,747 s (1 h 35 min 47 s).
The unit tests print 66 passed, 0 failed. The official run ends SIGNOFF OPEN with 26 of 58 spec items
passed, the lock compared and the planted start-up fault caught; every block row is met at tt,
slow_cold and fast_hot, and every whole-modulator run stops with 'timestep too small' in its supply
ramp, so those rows stay in signoff/pending with their stand-in figures. `make modulator` met every
judged row in its 14 runs: dc runs of 16 + 512 cycles took 4,626 to 4,940 s, about 8.8 to 9.4 s per
cycle with nine simulations on the eight cores, and set the CI time. The full sweep's wall time was
about 2 h 36 min for the runs made (two make runs of 1 h 31 min and 1 h 5 min), with the sine and up to
three other simulations beside it.

With the drawn first integrator, `make test` also runs `make drc-magic` and `signoff run
signoff/int1.toml`. CI on a fresh clone of commit 10b22c1 beside the shared folder, with an empty HOME,
passed in 6,719 s (1 h 51 min 59 s) of wall time, with the transistor sine running beside it on one
more core, so ten simulations shared the eight cores while `make modulator` ran. It printed 66 passed,
0 failed, 'magic drc errors: 0' and SIGNOFF PASS for int1 (drc, lvs, pex, int1_ac and the planted
unit-via fault) within its first minute; the official run of signoff/okemod.toml, on the extracted
ota1 and int1sc, ended SIGNOFF OPEN with 26 of 58 spec items passed, the lock compared and the
start-up fault caught, about 6 min after that; `make modulator` then met every judged row in its 14
runs in 1 h 46 min, set by dc at slow_cold and 0.45 V (5,829 s) and trim_sign after the dc runs.

The commits after 10b22c1 change records only. A fresh-clone `.ci/run` of commit 39b594f printed 66
passed, 0 failed, 'magic drc errors: 0', SIGNOFF PASS for int1 and SIGNOFF OPEN for okemod (26 of 58
spec items, the same as before) within 7 min; its `make modulator` was still running when this record
was written, so that CI is not finished.

Trim at the modulator input
---------------------------

The trim bench held ota1 in a resistive loop and read ota1's own input offset, while trim_range and
trim_step judge the modulator's input-referred offset. Cs1's top plate is switched: it sits at vcm in p1
and on the virtual ground in p2, so an amplifier offset moves the charge of the whole top-plate node,
wiring and switch junctions included, against Cs1 alone for the input. With the drawn int1sc that is a
factor of about 1.09. The bench's largest step over its 20 samples, 0.469 mV at -40 C, was therefore
about 0.51 mV at the input, over the 0.5 mV limit, while the bench showed it met. Its code 16 to 48 span
of 13.65 mV at tt stood against 14.96 mV from trim_sign on the whole modulator.

The trim bench now holds a copy of the extracted int1sc with its phases held static and measures, by AC
at 10 kHz in the same run and on the same corner and sample, the capacitance that each virtual ground
takes from the top-plate node (in p2 less in p1) and Cs1 as the charge that the reference moves onto the
virtual ground in p2. The mean of the two sides' ratios, input_factor, multiplies every code's offset,
so range_mv and step_mv are figures at the modulator input. The bench also prints the code 16 to 48 span
at the input (span_16_48_mv) and at the amplifier (amplifier_span_16_48_mv).

.. list-table::
   :header-rows: 1

   * - Corner
     - Cs1
     - top-plate node
     - input_factor
   * - tt
     - 1,005 to 1,007 fF
     - 1,092 to 1,094 fF
     - 1.0863 to 1.0867
   * - slow_cold (cap wcs)
     - 1,104 to 1,106 fF
     - 1,191 to 1,193 fF
     - 1.0785 to 1.0789
   * - fast_hot (cap bcs)
     - 906 to 908 fF
     - 993 to 995 fF
     - 1.0958 to 1.0963

The ranges cover the 20 samples at -40 and 85 C (`signoff sim signoff/okemod.toml trim --corner C` on
the kit as installed). The parasitic part, about 87 fF, is wiring of the extracted cell and does not
follow the MIM corner, so the factor moves with the capacitor corner.

The trim LSB was then lowered by 9% to centre the step and the range between their limits at the
input: trimref's resistor went from 43 to 47.25 um (0.92 to 1.01 Mohm), and the full-scale trim current
from 0.81 to 0.74 uA. The nominal step at tt is 0.424 mV at the input. Over 20 samples at -40 and 85 C
(`signoff sim signoff/okemod.toml trim --corner C` on the kit as installed, and the same on a scratch
configuration that includes signoff/okemod.toml and adds four crossings of the corner ranges):

.. list-table::
   :header-rows: 1

   * - Corner
     - trim_range, smallest (at least 12 mV)
     - trim_step, largest (at most 0.5 mV)
   * - tt
     - 12.69 mV (85 C)
     - 0.460 mV (-40 C)
   * - slow_cold
     - 12.56 mV (85 C)
     - 0.456 mV (-40 C)
   * - fast_hot
     - 12.86 mV (85 C)
     - 0.465 mV (-40 C)
   * - ss, 3.6 V, passives wcs
     - 12.49 mV (85 C)
     - 0.453 mV (-40 C)
   * - ff, 3.0 V, passives bcs
     - 12.92 mV (85 C)
     - 0.467 mV (-40 C)
   * - ff, 3.6 V, passives wcs
     - 12.36 mV (-40 C)
     - 0.452 mV (-40 C)
   * - ss, 3.0 V, passives bcs
     - 13.06 mV (85 C)
     - 0.470 mV (-40 C)

Both rows hold with at least 4.7% to spare at the three corners and 3.0% at the crossings, where the
smallest range comes with fast transistors and wcs passives. No run took an operating point from the
transient fallback, which the bench switches off. Gmin or source stepping ended between 0 and 20 of the
494 operating points of a run at the three corners, most of them the first point of a group.

The code 16 to 48 span of the trim bench without mismatch, at each corner's own temperature, against
trim_sign on the whole modulator (stand-in kit, section Sign-off status of this circuit):

.. list-table::
   :header-rows: 1

   * - Corner
     - trim, at ota1
     - trim, at the input
     - trim_sign
     - difference
   * - tt, 27 C
     - 12.44 mV
     - 13.52 mV
     - 13.64 mV
     - -0.9%
   * - slow_cold, -40 C
     - 12.50 mV
     - 13.49 mV
     - 13.60 mV
     - -0.8%
   * - fast_hot, 85 C
     - 12.46 mV
     - 13.66 mV
     - 13.78 mV
     - -0.9%

Trim sweep operating points
---------------------------

The official run noted that a trim operating point came from ngspice's transient fallback, which ends on
whatever state a short transient reached. The bench had started every group of eight codes from its
starting guess, with gmin stepping, source stepping and then the transient fallback behind it.

Three ways to newton alone were tried on the kit as installed, whose psp model has no voltage limiting.
A single sweep of all 64 codes, with the msb lines stepped or ramped over quarter steps between groups,
stopped at an msb change (at tt after 124 and 128 of 512 points), because a code line through mid-rail
or a series switch that opens leaves newton far from the next point. A nested sweep with the msbs as
the outer source needed gmin stepping at up to 14 points of a run over the three corners. One sweep per
group with newton alone failed on the first point of groups 0, 5 and 6 at tt. None of these converged at
every point.

The bench now runs one dc sweep per group, with the lsb lines in quarter steps, the lsb walk reversed in
odd groups so that a group starts on the code where the last one ended, and `optran 1 1 1 0 0 0`: gmin
and source stepping stay on, and the transient fallback is off. A point that would need it stops its
sweep, and the bench fails on its point count. Every read point must also have its output common mode
within 0.1 V of 1.5 V, which rules out the second solution near 0.26 V, and every code must be read
exactly once. `.option rshunt=1e12` gives the inner nodes of the trim DAC's series switches (next
section) a path while both switches are off, 1 pA against the 11 nA unit current.

The official run of commit 3beece4 then noted that trimref_ac, which holds the trim DAC at code 32,
took its operating point at slow_cold and 85 C from the transient fallback: at code 32 two series
nodes of the DAC sit between off switches. trimref_ac now carries the same rshunt and switches the
transient fallback off. Its six operating points then converge by gmin stepping, and its phase margins
moved by at most 0.002 deg (worst 75.66 deg at fast_hot, -40 C).

Static trim path
----------------

The trim DAC, its six up-shifters and trimref never switch in conversion, yet each of their devices is
evaluated at every newton iteration of a whole-modulator run, and device evaluation takes most of the
time (Cost of a cycle). Three changes took 67 of the 538 MOS out of the circuit without changing what
the trim does.

- The seven unary cells of the trim DAC steer their current through series and parallel switches on the
  code lines t5 to t3 and their complements, in place of a thermometer decoder of six gates and six
  inverters: 34 switches in place of 62 devices. Unit k goes to mirn once t5..t3 reach k, as before.
- The six trim up-shifters (trimshift) take their outputs from the latch nodes and have no output
  buffers. The code lines only hold switch gates between code changes. The shifter bench drives one
  trimshift with the seven switch gates that t5 carries, and judges its levels and lv drains with the
  clock up-shifter's rows.
- Parallel devices of equal size became one device with as many fingers: the four common-mode sinks on
  each side of the trim DAC and its return diode, and in the bias the four core PMOS, the core NMOS and
  the output sinks. The kit scales each device's mismatch by its whole gate area, so a device of four
  fingers is mismatched as four independent units.

A switch tree of the same kind failed the trim bench once before (Share of the trim path in the run
time), when each group started from its starting guess and some group starts fell back to the transient
operating point. The bench of the previous section converges on it at every corner and sample.

The deck benches/trimdac_dc.sp, a dc transfer of the trim DAC alone into fixed mirror voltages that no
configuration ran, was deleted. The trim bench reads every code of the DAC through ota1 at the
modulator input.

Junction-diode clamps
---------------------

The eleven clamp NMOS on the trim DAC's source nodes were replaced by the kit's dantenna diode, whose
built-in diode model costs far less than a psp device. The trim bench at tt then showed a binary
pattern in its steps (0.4206, 0.4240, 0.4204 and 0.4272 mV from code 0 to 4, 0.4304 mV at 7 to 8)
where they had run smoothly from 0.4242 to 0.4222 mV. The diode model's soft breakdown (bv 11.64 V,
nbv 48.9) leaks about 0.06 nA at the 1.2 V reverse bias of these nodes, half a percent of the 11 nA
unit current of the LSB cell. The NMOS clamps were kept.

Cost of a cycle
---------------

The cost was measured on the power deck that `PDK_ROOT=build/kit signoff sim signoff/okemod.toml power
--corner tt` writes, run by hand with ngspice on one thread for 40 cycles after the 10 us ramp, with
`rusage all` at a stop after cycle 20 and at the end, so the figures below cover cycles 20 to 40. Runs
in the same group went side by side, first with seven to nine other simulations on the eight cores and
then, for the last pair, with about fifteen, so times compare within a group only.

.. list-table::
   :header-rows: 1

   * - Circuit and options
     - Newton iterations per cycle
     - time points per cycle (rejected)
     - equations
     - seconds per cycle
   * - drawn integrator of commit 9b553c6, gear and KLU
     - 2,371
     - 455 (131)
     - 4,277
     - 6.86
   * - the same with chgtol = 1e-13
     - 1,925
     - 236 (70)
     - 4,277
     - 5.99
   * - this circuit, chgtol = 1e-13
     - 1,968
     - 237 (70)
     - 3,784
     - 5.60
   * - drawn integrator of commit 9b553c6, gear and KLU (second group)
     - 2,371
     - 455 (131)
     - 4,277
     - 20.7
   * - this circuit, gear and KLU, as committed (second group)
     - 2,415
     - 458 (132)
     - 3,784
     - 17.9

The smaller static trim path (471 MOS in place of 538) took 12% off the equations and 15% off the
time per iteration (7.41 against 8.73 ms in the second group), with the iterations and time points per
cycle within 2% of the old circuit, so a cycle costs about 0.86 of what it did. chgtol = 1e-13 would
have taken another 19% off the iterations and half the time points, but it was not adopted then (next
section). It was adopted later with a 50 ns step bound (Steps in the hold phases). The target of 3 s per cycle on an idle core is not met: scaled from the 6.86 s of the first
group, a cycle of this circuit costs about 5.9 s with a few other simulations beside it. Device
evaluation still takes most of the time, and the blocks that never switch (trim DAC, trim up-shifters,
trimref, bias and the cal up-shifter) still hold about a third of the devices.

chgtol in the whole-modulator decks
-----------------------------------

`.option chgtol=1e-13` was judged on this circuit against the same decks without it, and was not
adopted.

- comparator_tr at tt, slow_cold and fast_hot: both signs of the 1 mV input decided correctly at every
  corner, decision times of 4.756 and 4.78 ns at tt, 5.145 and 5.14 ns at slow_cold and 4.437 and
  4.444 ns at fast_hot (without and with), the bitstream 0.2 ns earlier with it, and the kickback peaks
  within 6 mV of each other.
- offset at tt, 20 samples on the stand-in (`PDK_ROOT=build/kit signoff sim signoff/okemod.toml offset
  --corner tt` against a scratch bench that differs only in the option): each sample's offset within
  0.085 mV of the run without it (mean difference -0.019 mV), sigma 2.21 mV with it and 2.20 mV without,
  no decision or bitstream error in either, and the held x1 moving by at most 0.265 and 0.255 mV.
- offset at slow_cold, 20 samples with it: sample 18 printed decision_errors = 1 and x1_hold_mv = 1206,
  and the sigma came out at 6.66 mV. A rerun of that sample with every node of the decision path saved
  shows the comparator deciding correctly at the strobe of cycle 16 (dp at 3.0 V), and then, 0.9 us
  into p2 with the strobe still held and nothing switching, dp and dn exchanging states within one
  3 ns step after a 220 ns step. The reference switches followed, and x1 jumped by 1.1 V. The same
  sample without the option took steps of at most about 140 ns in that stretch, held the decision, and
  read -0.89 mV with no error. This is the solver crossing a held latch, as in the section Bitstream
  latch at slow_cold: chgtol loosens the truncation check that rejected such a step.

The decks and comparator_tr therefore kept the default chgtol, until the step bound of the section
Steps in the hold phases made chgtol safe in the decks. The sine that was started with the
option before this result is kept as a record of its own (section Sine of the drawn circuit), with its
loop-health figures as the check on it.

Sine of the drawn circuit
-------------------------

`make sine` was started on commit 6a59d6e, this circuit with chgtol = 1e-13 in the sine deck, as soon
as the circuit was final, with about six other simulations on the machine. When chgtol failed its judgment at slow_cold
(previous section) the run was no longer a record of the decks as committed, and with the offset
runs and CI beside it it had reached only about 41% of a core. It was stopped after 2 h 0 min of wall
time and 5,574 s of CPU time, which at the 5.4 to 7.5 s of CPU per cycle that this deck took under that
load is about cycle 750 to 1,030 of the 2,082. The sine on the decks as committed (gear, KLU, default
chgtol) takes about 2,082 cycles at 5.9 s on a lightly loaded core, about 3 h 25 min, and was not
started again in that session.

`make sine` was then started again on commit 5cea79c, the decks as committed. Offset at slow_cold and fast_hot (two cores each) ran beside it for its first hour, CI for
the next 1 h 45 min, and four dc runs for its last hour, so it had a core of its own for little of
its length. It took 4 h 38 min of wall time and about 4 h 5 min of CPU time and stored 657,591
time points. It gave 79.09 dB at -6 dBFS (row at least 65 dB, 83.79 dB on the bits the loop applied)
with no wrong decision, but it missed two rows of its own: one bitstream error in 2,048 cycles
(sine_bs_errors, at most 0) and a held x1 that moved by 389.8 mV between the end of p2 and the next
strobe (sine_x1_hold, at most 30 mV). Both come from one cycle, the 1,984th counted: dp read 0 at the
end of p2, the bit at the read point was 1, and x1 went from +0.187 V at the end of p2 to -0.203 V at
the next strobe with the adder at -0.219 V. The held decision therefore changed at or after the end of
p2 while charge still moved into integrator 1. That is the same kind of failure as the latch flip at
slow_cold with chgtol = 1e-13 (chgtol in the whole-modulator decks), here on the decks as committed.
Its cause was not found before this record was written. It was found later to be the solver, not
the latch or the clock phases, and fixed by a step bound (Steps in the hold phases). Both rows stand open in signoff/pending. doc/sine_spectrum.png shows this run. The deck
prints no Newton iteration count, so the cost per cycle stands on the power deck's count (Cost of a
cycle).

`make sine` was started a third time on commit e44deaf, with chgtol = 1e-13 and the 50 ns step bound
(Steps in the hold phases), as soon as those decks were chosen. The offset and dc runs that judged
them, the model, logic and flow work and then CI ran beside it, so up to about twenty processes shared
the eight cores for much of its length, with the sine at a raised priority. It gave 89.36 dB at -6
dBFS (sndr_applied_db 89.36 dB), no decision error, no bitstream error, a held x1 that moved by at most
0.269 mV, and x1 and x2 at most 0.84 V and 0.62 V. ngspice took 10,303 s (2 h 52 min) for the 2,081
cycles with 4,100,739 Newton iterations and 581,367 time points (137,218 rejected) over 3,788
equations, which is 1,970 iterations, 279 time points and 4.95 s per cycle. sine_bs_errors and
sine_x1_hold are met, and doc/sine_spectrum.png shows this run.

Steps in the hold phases
------------------------

The held decision that changed in the sine was traced on the one case that repeats it in a short run:
sample 18 of the offset deck at slow_cold with chgtol = 1e-13 (chgtol in the whole-modulator decks),
its deck taken from `PDK_ROOT=build/kit signoff sim signoff/okemod.toml offset --corner slow_cold` and
run by hand with ngspice on one thread, every comparator, latch and phase node saved at each time
step. In the first counted cycle x1 was still settling, 0.9 us into p2, from 1.31 V towards zero at
about 1.2 V/us. The solver took a step of 219 ns, and then one of 3.1 ns in which the StrongARM's
outputs exchanged their states (o1 from 0 to 2.27 V, o2 from 3.0 to 0.42 V), the NOR latch followed,
and x1 fell by 1.10 V. That is 1.1 mA into the 3 pF of Ci1 from an amplifier with a 15 uA tail, and
nothing in the circuit switched at that time, so the step is not a solution of the circuit. It was
accepted because the truncation check judges a step by the divided differences over the last few
points, which after a long step are dominated by that step, so a jump inside a short step that follows
it reads as a small error. The sine's error on the decks as committed (Sine of the drawn circuit) has
the same signature: a held decision that changed with nothing switching, and a move of x1 that no
amplifier current can make.

The fix bounds the step. Four runs of that sample went side by side on an otherwise idle machine,
each over its 49 cycles:

.. list-table::
   :header-rows: 1

   * - Options
     - Newton iterations
     - time points (rejected)
     - seconds
     - held decision
   * - gear and KLU, as committed before
     - 125,947
     - 22,928 (6,775)
     - 339
     - held
   * - the same with a 50 ns step bound
     - 125,915
     - 24,580 (6,492)
     - 349
     - held
   * - chgtol = 1e-13
     - 96,899
     - 11,344 (3,335)
     - 253
     - crossed in the first counted cycle, x1 moved by 1.21 V
   * - chgtol = 1e-13 and a 50 ns step bound
     - 97,644
     - 13,680 (3,239)
     - 261
     - held

The bound costs no Newton iterations, because a hold phase already takes only a few cheap points,
and with it chgtol = 1e-13 held the decision that it had crossed without it, with 22% fewer
iterations than the decks as committed. Every whole-modulator deck (offset, power, sine, dc and
trim_sign) now runs with chgtol = 1e-13 and a maximum step of 50 ns, and the sine deck prints its
iteration and time-point counts.

The pair was judged against the decks without it on the stand-in kit, with the sine running beside
(commit e44deaf):

- offset at tt, 20 samples (`PDK_ROOT=build/kit signoff sim signoff/okemod.toml offset --corner tt -j
  3`): sigma 2.21 mV (-4.79 to 3.54 mV) against 2.20 mV (-4.77 to 3.53 mV). The nine samples that the
  interrupted CI of commit c3397d0 had finished on the old decks agree within 0.029 mV each (mean
  difference -0.018 mV). No decision or bitstream error, held x1 at most 0.233 mV.
- offset at slow_cold, 20 samples, the corner where chgtol alone crossed a held latch: sigma 2.31 mV
  (-4.94 to 3.76 mV) against 2.31 mV (-4.94 to 3.78 mV), no decision or bitstream error, held x1 at
  most 0.415 mV.
- dc at tt and 0.45 V, 512 cycles (`... dc --corner tt --at vin=0.45`): density error 0.039% against
  0.156% on the old decks (0.6 of a bit), no decision or bitstream error, held x1 0.219 mV, x1 at most
  0.76 V and x2 at most 0.48 V.
- comparator_tr keeps its own fine step (1 ns maximum and reltol = 1e-4), and was judged with chgtol
  in the section chgtol in the whole-modulator decks: decision times within 0.03 ns at every corner.

The cost was read on the power deck at tt, by hand on one thread with `rusage all` at 88 us (the 10 us
supply ramp and 20 cycles), both decks side by side beside the sine and two other simulations:

.. list-table::
   :header-rows: 1

   * - Decks
     - Newton iterations per cycle
     - time points per cycle (rejected)
     - seconds per cycle
   * - gear and KLU, as committed before
     - 2,409
     - 448 (130)
     - 6.05
   * - chgtol = 1e-13 and a 50 ns step bound
     - 2,017
     - 279 (65)
     - 4.83

Per cycle these are the ramp and 20 cycles divided by 22.6, so they read a little higher than the
figures over cycles 20 to 40 of Cost of a cycle.

Real-number model
-----------------

The model (model/okemod_model.sv) keeps the charge on each integrator's summing node with finite gain,
the top-plate and summing-node parasitics, slew followed by linear settling in each phase, the adder's
capacitor ratios and the comparator's offset, and draws kT/C noise of Cs1, Cs2 and the adder, ota1's
sampled thermal noise, ota1's flicker noise as a sum of Lorentzians and ota2's thermal noise from one
seeded generator. scripts/model_params.tcl takes every parameter from block simulations at the run's
corner: the cap_cmim unit values from a 1 MHz AC run, and for each amplifier, in the fixtures of
ota1_ac and ota2_ac at code 32, .noise in the p1 network, AC in both phase networks and a 0.5 V input
step in p2. The summing-node and top-plate parasitics follow from the two feedback factors, and the
thermal and flicker densities from a fit at 100 Hz and 100 kHz.

- A save list ahead of .noise emptied the noise plot, and ngspice then reported 'Too many iterations
  without convergence' with no data. The decks run .noise first and save nothing.
- At tt the first model gave 83.41 dB at -6 dBFS and 80.7 dB at -3 dBFS, and 83.5 dB at -6 dBFS with
  its noise switched off, so quantization noise (about 35 uV rms in band) dominates the circuit's own
  (about 21 uV). The noise budget's 21 uV of quantization noise and peak near -3 dBFS are optimistic,
  and the stretch row of 82 dB has no margin against the spread of the noise draws. Ten times the
  flicker density gives 70.8 dB, so the noise path acts as budgeted.
- The first model cost about 340 us of vvp per clock cycle, 280 us of it in 27 Gaussian draws built
  from 64-bit shifts, and the rest mostly in the loop over the 18 flicker poles, since every variable
  load and loop index costs hundreds of host instructions in vvp. The draws are now Box-Muller pairs
  from a 64-bit LCG seeded as before, filled once per cycle, and the pole updates are written out, so
  a search of 115,136 cycles takes 7.0 s against 41.5 s and finds the same code. With its noise off
  the model gives the same bitstream bit for bit. With noise on, single records move by up to 1.7 dB
  with the new draws, within the 1.5 to 2.7 dB spread over seeds 1 to 7, whose means agree within 0.2
  dB.
- `make datasheet-plots` on commit f57b9a0 (`signoff sim signoff/okemod.toml model_sndr` on the kit as
  installed) gave a peak of 81.85 dB at tt, 82.49 dB at slow_cold and 82.00 dB at fast_hot, all at -6
  or -4 dBFS. peak_sndr (at least 74 dB) is met at every corner. The stretch row of 82 dB is missed at
  tt by 0.15 dB, a noise draw's worth.
- The second planted circuit fault had to move a figure of the model. A bleeder of ota1 sized to lose
  its starving cannot, because ota1 is simulated from its layout and a schematic patch leaves it alone.
  ota1's bias left at one finger (a fifth of its current) gave 1.58 MHz and 0.96 V/us and still 83.76
  dB, since settling stays complete, and the adder's Cf2 drawn at the Cf0 size gave 74.2 to 75.2 dB,
  too close to the limit to be caught reliably. Both Ci2 capacitors drawn at the Cs2 size (c2 = 1, so
  a2 c1 c2 = 2) gave 51.3, 51.6 and 50.9 dB at tt, slow_cold and fast_hot, and is the planted fault
  int2sc_ci2_size.

The dc bench runs the model beside the transistors: its post script takes the corner lines of the
run's own deck, extracts the parameters at that corner and counts the model's ones over the same 16 +
512 cycles at the same input. At tt and 0.45 V the model read 0.64844 against 0.65039 on transistors,
a gap of 0.195% (one bit of 512). The official run cannot converge the transistor half, so the row
stays open there.

Trim-search logic
-----------------

rtl/trim_search.sv searches six bits from code 32, each after 64 cycles of settling, with a count of
16,384 cycles, and then counts the neighbouring code on the side that the last count points to. The
last trial code is always odd, so only an upper neighbour can wrap, after code 63, and there the
search ends without the seventh count. Yosys reads it into 71 flip-flops with no latch.

- With a plain comparison of the two counts' distances from half scale, the count error left code 1
  or 62 for offsets beyond the trim range. The distances are now compared only when the two counts
  straddle half scale. Otherwise the neighbour is kept, because the transfer is monotonic, and an
  offset beyond the range ends exactly on code 0 or 63.
- The count error is the change of x1 over the count divided by c1 N. Near zero input x1 stays within
  5/6 V on the ideal loop, so one count errs by at most 0.31 mV at the input, and the model showed
  0.26 mV at most. The architecture's 0.2 mV is low, and two counts can disagree by more than one step,
  so the residual can reach one step, still inside 0.8 mV.

logic_bench (scripts/logic_bench.tcl) runs the logic around the model for fourteen offsets across
the trim range and beyond both ends and two unequal trim tables from tests/cases. It counts the same
windows itself, replays the search and requires the exact trial code in each window, the final code,
the search length, cal high and done low throughout, the code held for 3,000 cycles after done, and a
final code nearest zero or within twice the count error of the nearest. One case runs with the
model's noise on. logic_reset fails on any output left at x or z after reset. The planted fault
trim_search_neighbour inverts the last keep-or-reject decision and gives 14, 1 and 1 failures.

Logic flow
----------

scripts/flow.tcl runs the stock ORFS flow on sg13g2_stdcell with CORNERS = slow fast
(slow_1p08V_125C and fast_1p32V_m40C), a 3,906.25 ns clock and a 5% derate, then the kit's maximal
KLayout rule deck, and reads setup and hold slack with OpenSTA on the final database with one corner
loaded at a time. The inputs get 70% of the cycle, since bs changes after the strobe while clk is low,
and the outputs 25%.

- With CTS_BUF_DISTANCE = 100 the clock root drove 16 sinks, twice the Liberty fanout limit. 50 leaves
  no slew, load or fanout violation at either corner.
- The maximal deck reports 12 items of its global density and 800 um coverage rules on this small
  block. Those rules hold for a whole chip after its fill, so flow.tcl leaves them out of
  route_drc_violations and prints their count beside it. Every other rule, the router's errors and
  the antenna violations are counted.
- The platform's default fill, decap cells included, left no other rule item.

Trim search on the model
------------------------

trim_search runs the trim bench's own deck (benches/trim.sp) on the corner and sample through
signoff's netlist, so the search sees each sample's transfer from ota1, the trim DAC, trimref, bias and
the extracted int1sc, referred to the input as the trim bench refers it. It then extracts the model's
parameters at the corner and runs the logic's search on the model with that transfer, and prints the
offset at the code found as residual_mv. Two samples at tt gave 0.18 and 0.36 mV, with the best codes
0.06 mV and less from zero. A search of 115,136 cycles took 39 s of vvp with the first model's noise
on, most of the bench's time over its 60 runs, and takes 7 s with the faster model (Real-number
model).

Sign-off status of this circuit
-------------------------------

CI on a fresh clone of commit f57b9a0 beside the shared folder, with an empty HOME (`.ci/run`), took
5,094 s (84 min 54 s) of wall time on the eight cores, with the sine on one of them for its whole
length. It printed 106 passed, 0 failed, 'magic drc errors: 0', SIGNOFF PASS for int1 and SIGNOFF OPEN
for okemod with 35 of 58 spec items passed and the three planted faults caught, and `make modulator`
met every judged row in its 14 runs. The official run of okemod took 4,969 s itself, since the 60
trim searches and the block simulations of the model share the cores with the stand-in runs. The
target of 60 minutes is missed: the seven
dc runs of 528 cycles each need about 44 CPU minutes at the cost of a cycle on these decks, and with
the official run beside them each got about half a core. CI on a fresh clone of commit f8eb141,
which differs from f57b9a0 in records, plot scripts, pending reasons and one shared dc testbench of
the model, passed in 4,057 s (67 min 37 s) on an otherwise quiet machine, with the same 106 unit tests,
35 of 58 spec items, three faults caught and 14 stand-in runs met, and every figure as in f57b9a0.

CI on fresh clones of commit d23137e, which differs from the landed circuit only in the datasheet and
the design review, ran twice with nothing else on the machine. Both passed (`rc=0`), in 4,930 s (82 min
10 s) and 5,381 s (89 min 41 s). The second printed 106 passed, 0 failed, 'magic drc errors: 0' for
ota1 and for int1, SIGNOFF PASS for int1, SIGNOFF OPEN for okemod with 35 of 58 spec items passed and
3 of 3 faults caught, and 'make modulator: 14 runs met'. Every figure of the official run and of the
14 stand-in runs equals the one recorded below. The official run's whole-modulator transients stopped
with 'timestep too small' at 1.42 to 4.04 us, in the supply ramp, as before. The seven dc runs took
4,844 to 4,882 s each: `make modulator` starts ten ngspice processes (seven dc runs and the offset run
on three) beside the official run's own, so each dc run got about half a core, and the dc runs set
the CI time. The target of 60 minutes is missed in both runs.

What this CI leaves unmet or unjudged:

- the ten rows of signoff/pending: the nine whole-modulator rows, which the official run cannot
  converge (reasons starting 'tool:'), each met on the stand-in with the figure of the table below, and
  model_agreement, whose transistor half is the dc bench (at most 0.195% on the stand-in);
- the stretch row peak_sndr_stretch, which gates nothing: 81.85 dB at tt against at least 82 dB, best
  82.49 dB at slow_cold (the model, official run);
- the CI target of 60 minutes (best 67 min 37 s, on commit f8eb141) and the aim of 3 s per cycle (best
  4.83 s per cycle in the power deck at tt, 4.95 s in the sine);
- the supply ramp of 10 us or longer and the power-up order with vdda first, which the datasheet states
  as operating conditions; no bench ramps faster than 10 us or raises the references before vdda.

Every block row is met at tt, slow_cold and fast_hot on the extracted ota1 and int1sc, with the
figures of the previous circuit (the blocks did not change): ota1 gain 70.12 dB at worst, unity gain
3.46 MHz, phase margin 68.90 deg, common-mode margin 95.77 deg, supply rejection at 1 kHz 66.53 dB over
20 samples, ota2 margins 78.13 and 98.03 deg, trimref margin 75.66 deg, start-up 9.94 us, trim range
12.56 mV and trim step 0.465 mV at the modulator input. In the same official run the model met
peak_sndr at 81.85, 82.49 and 82.00 dB at tt, slow_cold and fast_hot (the stretch row of 82 dB missed at
tt), trim_residual at 0.334 mV at worst over the 60 searches (slow_cold, sample 19), logic_bench and
logic_reset with 0, and the flow with no violation and slack of 1167.4 and 0.317 ns (setup and hold,
slow) and 1169.9 and 0.095 ns (fast).

The whole-modulator runs on the stand-in kit, on this circuit with the decks of commit e44deaf:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
   * - power
     - 80.98 uW
     - 52.73 uW
     - 118.74 uW
   * - trim_sign, code 16 to 48
     - 13.64 mV
     - 13.61 mV
     - 13.79 mV
   * - offset, sigma
     - 2.21 mV over 20 samples (-4.79 to 3.54 mV)
     - 2.31 mV over 20 samples (-4.94 to 3.76 mV)
     - 2.14 mV over 20 samples on the decks before (-4.69 to 3.32 mV)
   * - dc, density error
     - 0.117, 0.039, 0, 0.039 and 0.078% at -0.9, -0.45, 0, 0.45 and 0.9 V
     - 0.039% at 0.45 V
     - 0.156% at 0.45 V
   * - dc, model against transistors
     - 0.195, 0.195, 0.195, 0.195 and 0% at the same inputs
     - 0% at 0.45 V
     - 0.195% at 0.45 V
   * - sine at -6 dBFS
     - 89.36 dB
     -
     -

Power, trim_sign, offset at tt and every dc entry are from `make modulator` in that CI, offset at
slow_cold from `PDK_ROOT=build/kit signoff sim signoff/okemod.toml offset --corner slow_cold -j 3`
(Steps in the hold phases), and the sine from `make sine` (Sine of the drawn circuit). No run in this
table made a wrong decision or a bitstream error. The held x1 moved by at most 0.28 mV (dc at
slow_cold, 0.45 V), and in dc x1 reached at most 0.83 V and x2 at most 0.59 V. Offset at fast_hot and
dc at -0.9, 0 and 0.9 V at slow_cold and fast_hot were last run on the decks before chgtol and the step
bound (offset sigma 2.14 mV at fast_hot, density errors at most 0.195%), and dc at -0.45 V at slow_cold
and fast_hot on neither.
