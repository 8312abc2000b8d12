Okemod datasheet
================

Okemod is a second-order, single-bit, fully feedforward switched-capacitor delta-sigma modulator for
the precision measurement channel of a microcontroller. It is a hard macro on IHP SG13G2 built from
sg13_hv devices. It samples at 256 kHz with an oversampling ratio of 128, so its signal band is 1 kHz,
and it delivers a bitstream at the 1.2 V digital level for the decimation filter. A 6-bit current
trim of the first amplifier cancels the input offset. A trim-search state machine on sg13g2_stdcell
finds the code on the tester, and the code is then fused.

The loop is two delaying integrators (c1 = 1/3, c2 = 1/2) with feedforward of the input and both
states into a passive adder (a0 : a1 : a2 = 1 : 6 : 6), which drives a StrongARM comparator with an SR
latch. The first integrator uses a class-AB current-mirror amplifier with current starving and 1 pF
sampling capacitors. Its layout (int1, ota1 beside int1sc) is drawn in Magic and every bench that
holds it simulates the extracted netlist.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vinp, vinn
     - input
     - analog
     - differential input, common mode 1.5 V, full scale 1.5 V differential
   * - vrefp, vrefn
     - input
     - analog
     - reference, 2.25 V and 0.75 V
   * - clk
     - input
     - vddd
     - 256 kHz clock, 50% duty cycle. High is the sampling phase, low the integrating phase
   * - cal
     - input
     - vddd
     - test mode. Both input branches sample the common mode instead of vinp and vinn
   * - trim[5:0]
     - input
     - vddd
     - offset trim code, from the trim-search logic or the fuses. Code 32 is mid-scale
   * - bs
     - output
     - vddd
     - bitstream, valid within 500 ns after clk falls and held until the next fall of clk
   * - vdda
     - supply
     -
     - 3.0 to 3.6 V analog supply
   * - vddd
     - supply
     -
     - 1.08 to 1.32 V digital supply of the level shifters
   * - vss
     - supply
     -
     - ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - vdda
     - 3.0 to 3.6 V
   * - vddd
     - 1.08 to 1.32 V
   * - ambient temperature
     - -40 to 85 C
   * - clock
     - 256 kHz, edges of 2 ns through 50 ohm
   * - input source impedance
     - 1 kohm per side
   * - reference source impedance
     - 10 ohm per side
   * - supply ramp
     - vdda and vddd rise from zero in 10 us or longer
   * - power-up order
     - vdda rises before, or with, the references and the input, whose pins forward-bias the switch
       wells while vdda is low

The corners are tt (typical process, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, resistors and
capacitors at their worst case) and fast_hot (ff, 3.6 V, 85 C, best case). Block benches also run at
-40 and 85 C at every corner.

Performance
-----------

Each figure is the worst over the corners, temperatures and samples that its row names, unless a
single corner is given. The source column says where the figure comes from:

- official run: `signoff run signoff/okemod.toml` on the kit as installed, in the CI of commit f57b9a0
  (block rows unchanged since the previous circuit). ota1 and int1sc are extracted from their layout
  (capacitance only), the other blocks are schematics.
- stand-in: the same benches by `signoff sim` on the stand-in kit (`make modulator` in that CI, `make
  sine` and one offset run, design notes, Sign-off status of this circuit), whose PSP model alone differs from
  the installed kit by Newton limiting. The kit's compiled PSP cannot converge a whole-modulator
  transient, so every row of the whole modulator is judged there (design notes, Whole-modulator
  transient). ota1 and int1sc are extracted.
- model: the real-number model with every parameter from block simulations at the same corner.
- RTL and flow: the trim-search logic in Icarus, and its layout by the stock OpenROAD flow.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Source
   * - first amplifier DC gain
     - at least 60 dB
     - 70.12 dB
     - slow_cold, 85 C
     - official run, extracted
   * - first amplifier unity-gain frequency into its load
     - at least 3 MHz
     - 3.46 MHz
     - slow_cold, -40 C
     - official run, extracted
   * - first amplifier phase margin
     - at least 55 deg
     - 68.9 deg
     - fast_hot, 85 C
     - official run, extracted
   * - first amplifier common-mode loop phase margin
     - at least 45 deg
     - 95.8 deg
     - slow_cold, -40 C
     - official run, extracted
   * - first amplifier supply rejection at 1 kHz, 20 samples
     - at least 55 dB
     - 66.5 dB
     - fast_hot, -40 C, sample 7
     - official run, extracted
   * - first amplifier supply rejection at 100 kHz, 20 samples (stretch)
     - at least 40 dB
     - 69.0 dB
     - tt, -40 C, sample 7
     - official run, extracted
   * - second amplifier phase margin
     - at least 55 deg
     - 78.1 deg
     - fast_hot, -40 C
     - official run, schematic
   * - second amplifier common-mode loop phase margin
     - at least 45 deg
     - 98.0 deg
     - slow_cold, 85 C
     - official run, schematic
   * - trim reference servo phase margin
     - at least 55 deg
     - 75.7 deg
     - fast_hot, -40 C
     - official run, schematic
   * - bias start-up from zero state
     - at most 50 us
     - 9.94 us
     - slow_cold, 85 C
     - official run, schematic
   * - trim range from code 32 at the modulator input, 20 samples
     - at least 12 mV
     - 12.56 mV
     - slow_cold, 85 C, sample 2
     - official run, extracted
   * - trim step at the modulator input, 20 samples
     - at most 0.5 mV
     - 0.465 mV
     - fast_hot, -40 C, sample 20
     - official run, extracted
   * - offset before trim, sigma of 20 samples
     - at most 3 mV
     - 2.31 mV
     - slow_cold
     - stand-in, extracted
   * - total power
     - at most 260 uW
     - 80.98 uW
     - tt
     - stand-in, extracted
   * - transistor SNDR, -6 dBFS tone
     - at least 65 dB
     - 89.36 dB
     - tt
     - stand-in, extracted
   * - ones density against the ideal transfer, five DC inputs, 512 cycles
     - at most 1%
     - 0.156%
     - fast_hot, 0.45 V
     - stand-in, extracted
   * - model ones density against the transistors, five DC inputs, 512 cycles
     - at most 1%
     - 0.195% (one bit of 512)
     - tt, and fast_hot at 0.45 V
     - model and stand-in
   * - peak SNDR, 23 Hz to 1 kHz
     - at least 74 dB
     - 81.85 dB
     - tt, at -6 dBFS
     - model
   * - peak SNDR goal (stretch)
     - at least 82 dB
     - 81.85 dB, missed
     - tt, at -6 dBFS
     - model
   * - offset left after the trim search, 20 samples
     - at most 0.8 mV
     - 0.334 mV
     - slow_cold, sample 19
     - model, trim transfer from transistors
   * - trim-search logic bench failures
     - 0
     - 0
     -
     - RTL
   * - outputs unknown after reset
     - 0
     - 0
     -
     - RTL
   * - routing and rule violations of the logic's layout
     - 0
     - 0
     -
     - flow
   * - setup and hold slack of the logic, 1.08 V and 125 C, 5% derate
     - at least 0 ns
     - 1167.4 ns and 0.317 ns
     -
     - flow
   * - setup and hold slack of the logic, 1.32 V and -40 C, 5% derate
     - at least 0 ns
     - 1169.9 ns and 0.095 ns
     -
     - flow

The whole-modulator benches also judge the loop's health in every run: no decision against the sign
of an adder output beyond 150 mV, no bit at the bs pin that differs from the decision the loop
applied, and a held x1 that moves by at most 30 mV between the end of p2 and the next strobe. The
figures of each run are in the design notes (Sign-off status of this circuit). The block rows of the
comparator, the clock generator and the level shifters are met at every corner by the official run
(comparator decision 5.15 ns for 1 mV at slow_cold, strobe to bs 23.8 ns, non-overlap gap 19.6 to
20.5 ns, clock generator current 2.07 uA at fast_hot).

Transistor spectrum
-------------------

.. image:: sine_spectrum.png

The spectrum of a -6 dBFS tone at 250 Hz over 2,048 cycles, on transistors with ota1 and int1sc
extracted, at tt on the stand-in kit (`make sine` on commit e44deaf, that is `signoff sim
signoff/okemod.toml sine --corner tt` with PDK_ROOT at the stand-in kit): 89.36 dB over the 1 kHz
band, with no decision or bitstream error. The transient is noise-free, so the floor is quantization
noise and distortion. The run is recorded in the design notes (Sine of the drawn circuit).

SNDR against amplitude
----------------------

.. image:: model_sndr.png

SNDR of the real-number model over 23 Hz to 1 kHz against the input amplitude at each corner, each
point a coherent tone over 32,768 cycles with a Hann window (`make datasheet-plots` on commit f57b9a0,
which runs `signoff sim signoff/okemod.toml model_sndr` on the kit as installed, with the figures of
the official run in CI). The model takes the gain,
bandwidth and slew of both amplifiers from AC and transient runs in their integrator networks, the
capacitors from the netlist at the corner, and the thermal and flicker densities of each amplifier
from .noise, so its noise is an estimate from .noise. The peak lies at -6 dBFS at every corner, where
quantization noise still dominates the circuit's own (about 21 uV rms in band at tt). The peak is
81.85 dB at tt, 82.49 dB at slow_cold and 82.00 dB at fast_hot, so the stretch goal of 82 dB is missed
at tt by a noise draw's worth.

Trim procedure
--------------

The tester runs the search with the modulator clocked at 256 kHz and the input left connected, since
cal shorts both input branches to the common mode.

.. list-table::
   :header-rows: 1

   * - Signal
     - Direction at the logic
     - Function
   * - clk
     - input
     - the modulator clock. Every input is sampled on its rising edge
   * - rst_n
     - input
     - asynchronous reset, active low. After reset cal and done are low and trim is 32
   * - start
     - input
     - a rising edge starts a search. It must be driven in step with clk, like every tester input
   * - bs
     - input
     - the modulator's bitstream, sampled on the rising edge of clk, half a period after the strobe
   * - cal
     - output
     - high from the clock edge after start until done
   * - trim[5:0]
     - output
     - the code under test, then the code found, held until the next start
   * - done
     - output
     - rises with the fall of cal when the code is found

After start, cal rises and the code is set to 32. For each of the six bits, most significant first,
the logic waits 64 cycles for the loop to settle at the new code and counts the ones of the next
16,384 cycles. A count above 8,192 means a positive offset, and since a higher code raises the
offset, the trial bit is cleared. After the sixth bit a seventh count is taken at the neighbouring
code on the side that the last count points to, and of the two codes the one whose count lies nearer
8,192 is kept. Where both counts lie on one side of half scale, the neighbour is kept, so an offset
beyond the trim range ends exactly on code 0 or 63. A search takes 7 x (64 + 16,384) = 115,136
cycles, 449.75 ms, or 98,688 cycles when the last trial code is 63 and its count is below half scale.
done then rises and cal falls on the same clock edge, and the tester fuses trim.

The count error of one count is the change of x1 over the count divided by c1 and the count length,
at most 0.31 mV at the input. Two counts can therefore disagree by more than one step, and the
residual can reach about one step, 0.5 mV, against the row's 0.8 mV.

Trim search
-----------

.. image:: trim_transfer.png

The offset at the modulator input at each of the 64 codes for 20 mismatch samples at tt, with ota1
and int1sc extracted, from the trim_search bench of the official run in the CI of commit f57b9a0,
plotted by `tclsh scripts/plot_trim.tcl` (`make datasheet-plots` runs the bench itself). Each
sample's transfer comes from one DC run of ota1 with the trim DAC, trim reference and bias, referred
to the input by the top-plate capacitance measured in the same run. The search then runs on the model
with that transfer, and the offset at the code it finds is the residual: at most 0.334 mV over the 60
searches at tt, slow_cold and fast_hot (slow_cold, sample 19), and as little as 0.004 mV.

Drawn first integrator
----------------------

.. image:: int1_layout.png

int1 is ota1 (right) abutting int1sc (left), 303.66 by 156.45 um, built by `make layout` from the
kit's device generators. Its DRC, LVS and extraction are judged by `signoff run signoff/int1.toml`,
and `make drc-magic` runs Magic's own rule deck on it.
