Design review
=============

The plan was reviewed before design started. Each finding below was worked as a concrete case by hand, and
the plan carries its fix. The last column names the run that covers it. A later review of the plan added
findings 8 and 9, the review after the first whole circuit ran added findings 10 to 20, the review of
the drawn first integrator added findings 21 and 22, and a review of the datasheet added finding 23.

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
       6 s per cycle on the stand-in, so the case holds, and finding 13 carries it.
   * - 8
     - The trim polarity from code to bitstream was never defined. The trim rows use magnitudes and the
       whole-modulator offset runs at code 32 only, so a crossed mirp and mirn passes every row and a part
       ends at code 0 or 63 on silicon.
     - high
     - A higher code raises the ones density. The whole modulator runs at codes 16 and 48 and the signed
       change must lie within 32 steps of 0.387 to 0.5 mV.
     - trim (every step signed, all positive), and trim_sign on the whole modulator on the stand-in kit
       (14.03 mV at tt)
   * - 9
     - ota1 and int1sc drawn as two cells leave the virtual-ground, output and CMFB wires between them
       unchecked. A 1 fF imbalance from a clock line onto the virtual-ground pair is a 3.3 mV offset.
     - high
     - Superseded by findings 14 and 19: two leaf cells that abut in a parent int1, the parent checked on its
       own.
     - signoff/int1.toml and `make drc-magic` on the drawn parent int1, as for findings 14 and 19
   * - 10
     - No whole-modulator transient converges with the kit's compiled PSP, which has no Newton limiting.
       Every run stops with 'timestep too small' in the supply ramp or within the first cycles.
     - high
     - The whole-modulator benches also run on a stand-in kit, equal to the installed kit except for PSP
       built from the kit's own Verilog-A with limitlog limiting (`make kit`). The official run keeps these
       rows pending with reasons that start with 'tool:'.
     - `make modulator` in CI and `make modulator-full` (every whole-modulator row on the stand-in at
       tt, slow_cold and fast_hot), `make sine`, and startup, trim and ota1_ac with equal figures on both
       builds (design notes)
   * - 11
     - A StrongARM that regenerates in 0.2 ns is decided by the solver's step, not by its input, so one
       decision in six was wrong and the loop ran a large limit cycle.
     - high
     - About 100 fF of cap_cmim on each regeneration node slows the decision to 3.3 ns, which the default
       step control resolves. Every whole-modulator bench prints decision_errors, x1_peak_v and x2_peak_v.
     - the loop-health rows of every whole-modulator bench (decision_errors at most 0), and the
       x1 and x2 rows of dc
   * - 12
     - The ones density of a loop in a large limit cycle lands within about 1% of ideal, so dc_transfer
       and model_agreement alone pass a broken modulator.
     - medium
     - The decision and state-swing rows of finding 11, and the transistor sine as the main job.
     - dc_x1_peak, dc_x2_peak and *_decision_errors, and sine_sndr on the stand-in
   * - 13
     - At 3.4 to 6.9 s per cycle the plan's records take hours, far beyond CI.
     - high
     - Shorter records (sine 2,048 counted cycles, offset, power and trim_sign 32, dc 512), long spectra on
       the model, and fewer devices in the static trim path (series steering in place of the thermometer
       decoder, trim up-shifters without output buffers, parallel devices merged into fingers).
       chgtol = 1e-13 with a maximum step of 50 ns in every whole-modulator deck (chgtol alone let the
       solver cross a held decision latch at slow_cold).
     - iterations, time points and seconds per cycle and the CI time in the design notes (Cost of a cycle,
       Steps in the hold phases, Sign-off status of this circuit). 2,017 iterations and 279 time points
       per cycle at tt against 2,409 and 448 before. The targets of 3 s per cycle and of CI within 60
       minutes are not met (4.8 to 4.95 s per cycle beside other runs, CI 85 minutes on commit f57b9a0).
   * - 14
     - A listed parent cell hides its children's layouts, so ota1_ac and ota1_psrr would stay on the
       schematic.
     - medium
     - ota1 and int1sc are leaf cells that abut. The models configuration lists the leaves.
     - ota1 and int1sc carry layout keys in signoff/okemod.toml, so ota1_ac, ota1_psrr, trim and every
       other bench that holds them simulate the extracted netlists (design notes, Drawn first integrator)
   * - 15
     - With every whole-modulator row pending in the official run, only the stand-in can fail CI, and a
       subset without the sine misses a reference loading that pulls the SNDR below 65 dB.
     - high
     - A CI subset of stand-in runs that judges every whole-modulator row at one point, and the sine run
       before every landing that changes a circuit or a deck, recorded with its figures.
     - `make modulator` after the official run in CI, which fails on any judged row not met, and the
       sine and full sweep recorded in the design notes
   * - 16
     - With the tone at bin 5 of 2,048 cycles, HD2 and HD3 fall outside the band, so the sine cannot see
       distortion.
     - high
     - Tone at bin 2, record mean removed, Hann over bins 1 to 8, so HD2 (bin 4) and HD3 (bin 6) are in band.
     - sine, and the unit tests dft_hd2_bin4, dft_hd3_bin6 and dft_mean_removed
   * - 17
     - Trap drifts 1 to 4 mV on a held x1, which the x1-corrected offset reads as several millivolts.
     - medium
     - Every whole-modulator deck runs on gear.
     - *_x1_hold rows of every whole-modulator bench (trap 4.15 mV, gear 0.10 mV in the same 96-cycle run),
       and dc at tt and 0.45 V on trap against gear (design notes, Trap against gear)
   * - 18
     - A decision window of 1 mV fails a working loop on the comparator's own offset and on the adder's
       switch kick.
     - medium
     - decision_errors counts only adder outputs beyond 150 mV just before the strobe.
     - unit test decision_errors, and the loop-health rows
   * - 19
     - The leaf cells can pass DRC and LVS alone with crossed pins or a spacing fault across the abutment.
     - medium
     - An analog configuration lists the placed parent int1 alone, and Magic's DRC runs on int1 too.
     - signoff/int1.toml (drc, lvs and pex of int1, int1_ac, the planted unit-via fault) and `make
       drc-magic` on int1 flattened, both in `make test`
   * - 20
     - The comparator reset at the clk rise while p2 still gated the reference switches, so a glitch of the
       decision dumped up to a full reference step into integrator 1 (39.1 dB SNDR).
     - high
     - The strobe ends only after p2 has fallen (reset on the phase 1 enable), so the decision holds from
       before p2 rises until after p2 and p2e fall. Every whole-modulator bench prints bs_errors and
       x1_hold_mv.
     - strobe_hold in clockgen_tr (0.70 ns at tt), the *_bs_errors and *_x1_hold rows, and the whole
       sine at tt on the stand-in (84.84 dB on the first circuit and 80.34 dB with the latch hold load, no
       bitstream error, x1 hold under 0.1 mV, both inside the 80.0 to 89.3 dB that the ideal loop gives on
       the same record under small offsets, `tclsh scripts/sine_spread.tcl`). On the drawn integrator the
       sine made one bitstream error where the solver crossed a held latch after a long step; with a 50 ns
       step bound it gave 89.36 dB with none and x1 hold 0.269 mV (design notes, Steps in the hold phases)
   * - 21
     - Cs1's top plate is switched, so ota1's offset reaches the modulator input times (Cs1 + Cp)/Cs1, about
       1.09 with the drawn int1sc. The trim bench read ota1's own offset, so its largest step of 0.469 mV was
       0.51 mV at the input, over the 0.5 mV limit.
     - high
     - The trim bench measures the top-plate capacitance and Cs1 of the extracted int1sc by AC in the same
       run and refers every code's offset to the input. The trim LSB is lowered by 9% (trimref's resistor
       from 0.92 to 1.01 Mohm).
     - trim at 20 samples, both temperatures and three corners (input_factor, range_mv, step_mv), and its
       code 16 to 48 span against trim_sign on the stand-in at tt, slow_cold and fast_hot (design notes,
       Trim at the modulator input)
   * - 22
     - A trim operating point that ngspice took from its transient fallback could sit on an unsettled
       state or the second solution near 0.26 V, and read a step of tens of millivolts or none.
     - medium
     - The transient fallback is switched off (optran), so such a point stops its sweep and the bench fails
       on its point count. Gmin and source stepping stay on, because newton alone does not converge on the
       kit's psp model, and every read point is checked for the output common mode.
     - trim at the three corners and at four crossings of the corner ranges (design notes, Trim sweep
       operating points)
   * - 23
     - A 1 us supply ramp lifts an up-shifter's lv drain to 1.93 V (bound 1.5 V); references up before
       vdda forward-bias the switch wells.
     - medium
     - Datasheet: ramp 10 us or longer, vdda first.
     - benches ramp in 10 us
