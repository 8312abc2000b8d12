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
