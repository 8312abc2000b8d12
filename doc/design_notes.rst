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
positive (trim, tt). trim_sign, which judges the signed change on the whole modulator, cannot run yet.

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

Every whole-modulator bench (sine, offset, dc, power, trim_sign) stops with 'Timestep too small ...
trouble with node vrefp' during the supply ramp or within a few cycles, near a clock edge. The node
name is misleading: with `set ngdebug`, ngspice reports every node as NaN, and the trouble node is left
over from an earlier check. The PSP 103.6 model of the kit is compiled without Newton voltage limiting
(no `$limit`), so on a step across a fast logic transition the Newton iterates overshoot to tens of volts.
ngspice retries the step from the diverged iterate, the retries reach about 1e6 V, PSP returns NaN and
the step collapses. About ten such events occur per clock cycle (comparator latch, clockgen drivers,
switch drivers, the clock up-shifter), and any one of them can be fatal, so the failure time moves
chaotically with any change. Tighter tolerances, trap or gear, KLU, gmin, rshunt, cshunt, chgtol, more
iterations, slower clock edges and pin loads moved the failure but did not remove it. Pin loads and
reference decoupling were kept on design grounds: the clock pin had only a few fF of lv gate on a 50 Ohm
source, and the reference pins now carry 10 pF each against the sampling kicks.

A build of the kit's own PSP 103.6 source with `$limit(..., "limitlog", 1.0)` on its internal voltages
ran 41 cycles at tt with no failure, and its bits and first-integrator values matched a reltol 1e-4
reference. That build is not used by any bench yet, because it would replace the kit's model in every
sign-off run. Whether to use it stays open, together with the cost below.

Cost per clock cycle
--------------------

Measured on one core at tt on the whole modulator with the limited PSP build, cshunt 1e-15: gear at
reltol 1e-3 takes about 2200 Newton iterations and 5.4 s per cycle, gear with trtol 14 and KLU about 4 s,
trap with KLU about 3.4 s. Loading the 530 PSP devices is 87% of the time, at about 2.4 ms per
iteration, and the clocked events alone need about 200 timepoints per cycle. The 0.3 s per cycle of the
plan would need about 120 iterations per cycle and is out of reach with these models. At 4 s per cycle
the 4160-cycle sine takes about 4.6 hours and the 15 dc runs of 545 cycles about 9 CPU-hours, so the
whole-modulator rows cannot run at their specified lengths inside the 120-minute CI on 8 cores. The sine
length and the split between transistor and model runs must be settled before these rows can be met.

Sign-off status
---------------

The whole of CI (`.ci/run` on a fresh clone: unit tests, then `signoff run signoff/okemod.toml`) took
4 min 44 s of wall time on 8 cores and 36 CPU-minutes, and ended SIGNOFF OPEN with 25 of 40 items passed.
Every whole-modulator run still stopped in its supply ramp.

Met at tt, slow_cold and fast_hot on the schematic (worst value at tt, -40 and 85 C where the row asks):
ota1_dc_gain 70.5 dB, ota1_unity_gain 4.70 MHz, ota1_phase_margin 75.2 deg, ota1_cm_phase_margin
94.9 deg, ota1_psrr_1k 75.2 dB (20 samples), ota1_psrr_100k 70.5 dB (stretch), ota2_phase_margin 79.9 deg,
ota2_cm_phase_margin 98.7 deg, trimref_phase_margin 77.1 deg, bias_startup 9.86 us, trim_range 13.05 mV
and trim_step 0.476 mV (20 samples), and the project's rows for the shifters, comparator and clock
generator.

Unmet, with no figure: sine_sndr, total_power and trim_sign stop at 1.48 us, the 60 offset runs between
1.08 and 4.57 us and the 15 dc runs between 1.48 and 2.50 us of the 10 us supply ramp, before the first
clock cycle. The model rows, the trim-search rows and the flow rows have no bench yet.
