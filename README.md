# Okemod

Okemod is a second-order, single-bit, fully feedforward switched-capacitor delta-sigma modulator macro for
the precision measurement channel of a microcontroller. It is built from sg13_hv devices on IHP SG13G2,
runs from a 3.0 to 3.6 V analog supply with a 1.08 to 1.32 V digital interface, samples at 256 kHz with an
oversampling ratio of 128 (1 kHz signal band), and carries a 6-bit current trim of the first amplifier's
offset that a trim-search state machine sets on the tester.

```
                   vcm
                    |
 vinp, vinn --[calmux]--+--> int1sc + ota1 --x1--> int2sc + ota2 --x2
                        |        ^        ^            |              |
                        |  dp/dn |        | mirp/mirn  |              |
                        |        |   trimdac <-- trimshift x6 <-- trim[5:0]
                        +------------------------> adder <-----------+
                                                     |
 clk --> upshift --> clockgen --> p1 p1e p2 p2e   comparator --> downshift --> bs
 cal --> upshift ---------------> calmux
 bias --> ota1 ota2 trimref upshift        trimref (vrefn across rppd) --> trimdac
```

## Results

The first integrator (ota1 and int1sc) is drawn, and every bench that holds it simulates its extracted
layout (capacitance only). Every other block is simulated from its schematic. Block rows come from
the official run (`signoff run signoff/okemod.toml` on the kit as installed, in the CI of commit
3beece4), at tt, run at -40 C and 85 C where the row asks, and give the worse value. Rows under
mismatch give the worst of their samples. Every block row is met at slow_cold and fast_hot as well.

| Row | Bench | Limit | tt |
|---|---|---|---|
| ota1_dc_gain | ota1_ac, extracted | at least 60 dB | 70.28 dB |
| ota1_unity_gain | ota1_ac, extracted | at least 3 MHz | 4.10 MHz |
| ota1_phase_margin | ota1_ac, extracted | at least 55 deg | 70.6 deg |
| ota1_cm_phase_margin | ota1_ac, extracted | at least 45 deg | 96.1 deg |
| ota1_psrr_1k | ota1_psrr, 20 samples, extracted | at least 55 dB | 67.9 dB |
| ota1_psrr_100k (stretch) | ota1_psrr, 20 samples, extracted | at least 40 dB | 69.0 dB |
| ota2_phase_margin | ota2_ac | at least 55 deg | 79.9 deg |
| ota2_cm_phase_margin | ota2_ac | at least 45 deg | 98.7 deg |
| trimref_phase_margin | trimref_ac | at least 55 deg | 77.2 deg |
| bias_startup | startup | at most 50 us | 9.87 us |
| trim_range | trim, 20 samples, extracted ota1 and int1sc, at the modulator input | at least 12 mV | 12.69 mV |
| trim_step | trim, 20 samples, extracted ota1 and int1sc, at the modulator input | at most 0.5 mV | 0.460 mV |

The trim bench refers every code's offset to the modulator input by the ratio of Cs1's top-plate
node capacitance to Cs1, which it measures on the extracted int1sc in the same run (1.086 at tt). Over
the three corners the smallest range is 12.56 mV (slow_cold, 85 C) and the largest step 0.465 mV
(fast_hot, -40 C).

The kit's compiled PSP model has no Newton voltage limiting, and no whole-modulator transient converges
with it. The whole-modulator rows are therefore judged on a stand-in kit, equal to the installed kit
except for PSP compiled from the kit's own Verilog-A with Newton limiting (`make kit`), by
`PDK_ROOT=build/kit signoff sim signoff/okemod.toml BENCH --corner CORNER` (`make modulator` for the CI
subset, `make modulator-full` for every corner). The official `signoff run` lists these rows in
`signoff/pending`. Every whole-modulator bench also prints its loop health: decision errors, bitstream
errors, the drift of a held x1 and the state swings. Figures below are from the stand-in runs of this
circuit (ota1 and int1sc extracted): `make modulator` in CI, `make sine`, and offset and three more dc
inputs at slow_cold and fast_hot by `signoff sim` (design notes, Sign-off status of this circuit). dc at
-0.45 V at slow_cold and fast_hot was not run on this circuit.

| Row | Bench | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| sine_sndr | sine, -6 dBFS at 250 Hz, 2,048 cycles | at least 65 dB | 79.09 dB (80.34 dB on the all-schematic circuit) | | |
| total_power | power | at most 260 uW | 80.79 uW | 52.63 uW | 118.12 uW |
| dc_transfer | dc, 512 cycles, worst of the inputs run | at most 1% | 0.156% (five inputs) | 0.195% (four inputs) | 0.195% (four inputs) |
| trim_sign | trim_sign, code 16 to 48 | 12.4 to 16 mV | 13.64 mV | 13.60 mV | 13.78 mV |
| offset_sigma | offset, 20 samples | at most 3 mV | 2.20 mV | 2.31 mV | 2.14 mV |
| decision errors, bitstream errors | every whole-modulator bench | 0 | 0, except one bitstream error in the sine (missed) | 0 | 0 |
| x1 hold | every whole-modulator bench | at most 30 mV | 0.26 mV, except 389.8 mV once in the sine (missed) | 1.94 mV | 0.24 mV |

The sine spectrum below comes from `make sine` (`signoff sim signoff/okemod.toml sine --corner tt` on the
stand-in kit) on this circuit (commit 5cea79c, ota1 and int1sc extracted) at tt, SNDR 79.09 dB in the
1 kHz band. The same run missed sine_bs_errors (1) and sine_x1_hold (389.8 mV), which are open in
`signoff/pending`.

![Sine spectrum](doc/sine_spectrum.png)

The drawn first integrator, int1, is ota1 (right) abutting int1sc (left), 303.66 by 156.45 um. It
is built by `make layout` and judged whole by `signoff run signoff/int1.toml` (DRC, LVS, extraction and
ota1's gain inside it, worst 69.56 dB against at least 60 dB), and `make drc-magic` runs Magic's own
rule deck on it.

![Drawn first integrator](doc/int1_layout.png)

The model, the trim-search logic and the datasheet are not built yet. They and every other open row
are listed in `signoff/pending`.

## Set-up

Two commands, from a clone that sits beside the project's `shared` folder, on a machine with ngspice 45,
openvaf, Magic 8.3, the IHP SG13G2 kit under `$PDK_ROOT`, Tcl 8.6 and the `signoff` tool:

    apt-get install -y tcl make patch gnuplot-nox && make sine   # transistor-level sine at tt, SNDR and build/sine_spectrum.png
    .ci/run                                                      # installs what it uses, then runs `make test`

`make sine` builds the stand-in kit in build/kit and runs the sine on one core. On the all-schematic
circuit it took 3 h 23 min with one or two other simulations on the machine and 4 h 42 min with the
cores shared by about ten, and on the drawn circuit 4 h 38 min with up to eleven simulations beside
it for part of its length. A cycle of this circuit costs about 5.9 s on a lightly loaded core (design
notes, Cost of a cycle), so the 2,082 cycles of the sine take about 3 h 25 min there. `make test` runs
`make unit` (the DFT, bitstream and verdict tests, one line `N passed, N failed`) and `make drc-magic`,
then `signoff run` on signoff/okemod.toml and signoff/int1.toml on the kit as installed, beside `make
modulator` (the CI subset of whole-modulator runs on the stand-in kit, eight at a time), and prints
`signoff/pending`. CI took 91 min at the landing of commit 5cea79c, and 1 h 45 min with the sine
running beside it, against a target of 60 min that the cost of a cycle does not allow yet (design
notes, Sign-off status of this circuit). It fails when the official run ends SIGNOFF FAIL or when a stand-in run misses a judged row.

`signoff` is a tool this project needs: it judges the benches against the locked rows of the
specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item is listed in `signoff/pending`, with its reason and best figure.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit per block, the top level okemod and the drawn parent int1 |
| layout | Magic scripts of the drawn cells ota1, int1sc and int1, and the Magic DRC run |
| benches | ngspice decks, one per bench, and Tcl scripts that read their waveforms |
| lib | the Hann-windowed DFT, the bitstream reader, the reader of signoff's verdicts and the ideal loop, in Tcl |
| kit | the Newton-limiting patch of the stand-in kit's PSP |
| tests | unit tests of lib with their inputs in tests/cases, and planted faults in tests/faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | design review table, design notes and plots |
| scripts | the stand-in kit, the stand-in runs of `make modulator`, plotting and the sine spread study |
