Design review
=============

The plan was reviewed before design started. Each finding below was worked as a concrete case by hand, and
the plan carries its fix. The last column names the run that covers it. A later review of the plan added
findings 8 and 9.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - A steering trim DAC that always delivers its full scale into the mirror nodes adds about 0.5 uA to
       each 0.65 uA mirror diode and undoes the current starving, so gain falls by about 5 dB at tt and to
       60 dB at slow_cold.
     - high
     - PMOS steering with two fixed NMOS sinks of half full scale, so the trim adds no common-mode current
       at any code.
     - ota1_ac and ota1_psrr with bias, trimref and trimdac attached at codes 0, 32 and 63, worst printed
   * - 2
     - A trim reference made of a resistor into a diode gives (0.75 V - VGS)/R, which moves with
       temperature and process, so the range falls to about 10 mV at -40 C and the step rises to 0.51 mV
       at 85 C.
     - high
     - trimref is a servo amplifier that holds vrefn across an rppd resistor through a cascoded NMOS.
     - trimref_ac (servo phase margin) and startup, which includes trimref
   * - 3
     - Only 31 steps lie above code 32, so an LSB of 0.42 mV less 8% gives 11.97 mV of range. Sample gain
       mismatch and tanh compression at the end codes push the range to 11.5 mV and the end step to
       0.51 mV.
     - high
     - Range measured from code 32 each way, pair in moderate inversion (full scale a tenth of the tail),
       LSB centred at 0.43 mV, unary MSBs.
     - trim, printing all 63 steps and the range from code 32 both ways, at 20 samples, both temperatures
       and three corners
   * - 4
     - The phase margin was judged into a 2.5 pF load that no phase presents. The holding phase has a
       feedback factor of 0.92, so a bench reading of 65 deg becomes about 51 deg in operation.
     - high
     - Loop gain is measured with the real switched network of each phase and the worse phase is printed.
     - ota1_ac and ota2_ac
   * - 5
     - At slow_cold with vddd at 1.08 V, an hv pass device gated from vddd passes less than the lv trip
       point, so bs sticks. An hv cascode gated from vddd in the up-shifter has no overdrive, and one gated
       from vdda lets an lv drain reach 2.7 V.
     - high
     - hv NMOS pull-downs under a cross-coupled PMOS pair on vddd in the down-shifter, lv inputs under hv
       cascodes biased near 2 V in the up-shifter.
     - shifter (ss, -40 C, vdda 3.6 V, vddd 1.08 V, and a power-up with vddd held at zero)
   * - 6
     - With rhigh in the constant-gm bias, gm1 at slow_cold and -40 C is 0.69 times nominal and the UGF falls
       to 3.1 MHz against the 3 MHz limit.
     - medium
     - rppd for the bias, trimref and vcm resistors.
     - ota1_ac at -40 and 85 C at every corner
   * - 7
     - At 0.3 s per cycle the sine alone takes 21 minutes, and the other benches fill the other seven cores,
       so a slower cycle misses the 30 minute aim.
     - medium
     - Short offset record with the x1 correction, all trim codes in one run, the sine started first and its
       length fixed after the cost per cycle was measured.
     - CI wall time and the measured cost per cycle, recorded in the design notes. The cost is about
       4 s per cycle, so the case holds and is still open.
   * - 8
     - The trim polarity from code to bitstream was never defined. The trim rows use magnitudes and the
       whole-modulator offset runs at code 32 only, so a crossed mirp and mirn passes every row and a part
       ends at code 0 or 63 on silicon.
     - high
     - A higher code raises the ones density. The whole modulator runs at codes 16 and 48 and the signed
       change must lie within 32 steps of 0.387 to 0.5 mV.
     - trim (every step signed, all positive) and trim_sign on the whole modulator, which cannot run yet
       and is listed in signoff/pending
   * - 9
     - ota1 and int1sc drawn as two cells leave the virtual-ground, output and CMFB wires between them
       unchecked. A 1 fF imbalance from a clock line onto the virtual-ground pair is a 3.3 mV offset.
     - high
     - A parent cell places and wires ota1 and int1sc, and DRC, LVS and extraction run on it. Its extracted
       netlist replaces both schematics in the whole-modulator benches.
     - not built yet, listed in signoff/pending
