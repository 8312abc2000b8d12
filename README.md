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

The table follows the datasheet (doc/datasheet.rst), which gives each row's corner and source in
full. Each figure is the worst over the corners, temperatures and samples of its row. The first
integrator (ota1 and int1sc) is drawn, and every bench that holds it simulates its extracted layout
(capacitance only). Every other block is simulated from its schematic.

- official run: `signoff run signoff/okemod.toml` on the kit as installed, in the CI of commit d23137e (every figure as in the CI of commit f57b9a0).
- stand-in: the same benches by `PDK_ROOT=build/kit signoff sim signoff/okemod.toml BENCH --corner
  CORNER` on a kit that differs from the installed one only by Newton limiting in its PSP model
  (`make kit`). The kit's compiled PSP cannot converge a whole-modulator transient, so the official run
  lists those rows in `signoff/pending` with reasons that start with 'tool:', and `make modulator`
  judges them on the stand-in in CI.
- model: the real-number model, model/okemod_model.sv, with every parameter from block simulations at
  the same corner.
- RTL and flow: the trim-search logic, rtl/trim_search.sv, in Icarus and through the stock OpenROAD flow.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| ota1_dc_gain | at least 60 dB | 70.12 dB | slow_cold, 85 C | official run, extracted |
| ota1_unity_gain | at least 3 MHz | 3.46 MHz | slow_cold, -40 C | official run, extracted |
| ota1_phase_margin | at least 55 deg | 68.9 deg | fast_hot, 85 C | official run, extracted |
| ota1_cm_phase_margin | at least 45 deg | 95.8 deg | slow_cold, -40 C | official run, extracted |
| ota1_psrr_1k | at least 55 dB | 66.5 dB | fast_hot, -40 C, sample 7 of 20 | official run, extracted |
| ota1_psrr_100k (stretch) | at least 40 dB | 69.0 dB | tt, -40 C, sample 7 of 20 | official run, extracted |
| ota2_phase_margin | at least 55 deg | 78.1 deg | fast_hot, -40 C | official run, schematic |
| ota2_cm_phase_margin | at least 45 deg | 98.0 deg | slow_cold, 85 C | official run, schematic |
| trimref_phase_margin | at least 55 deg | 75.7 deg | fast_hot, -40 C | official run, schematic |
| bias_startup | at most 50 us | 9.94 us | slow_cold, 85 C | official run, schematic |
| trim_range | at least 12 mV | 12.56 mV | slow_cold, 85 C, sample 2 of 20 | official run, extracted |
| trim_step | at most 0.5 mV | 0.465 mV | fast_hot, -40 C, sample 20 of 20 | official run, extracted |
| offset_sigma | at most 3 mV | 2.31 mV | slow_cold, 20 samples | stand-in, extracted |
| total_power | at most 260 uW | 80.98 uW | tt | stand-in, extracted |
| sine_sndr | at least 65 dB | 89.36 dB | tt, -6 dBFS | stand-in, extracted |
| dc_transfer | at most 1% | 0.156% | fast_hot, 0.45 V | stand-in, extracted |
| model_agreement | at most 1% | 0.195% (one bit of 512) | tt, and fast_hot at 0.45 V | model and stand-in |
| peak_sndr | at least 74 dB | 81.85 dB | tt, -6 dBFS | model |
| peak_sndr_stretch (stretch) | at least 82 dB | 81.85 dB, missed | tt, -6 dBFS | model |
| trim_residual | at most 0.8 mV | 0.334 mV | slow_cold, sample 19 of 20 | model, trim transfer from transistors |
| logic_bench | 0 failures | 0 | | RTL |
| logic_reset | 0 unknown outputs | 0 | | RTL |
| flow_violations | 0 | 0 | | flow |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 1167.4 ns, 0.317 ns | 1.08 V, 125 C | flow |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 1169.9 ns, 0.095 ns | 1.32 V, -40 C | flow |

Every whole-modulator bench also prints its loop health, and every run of this circuit on these decks
met it: no decision against the sign of an adder output beyond 150 mV, no bit at the bs pin that
differs from the decision the loop applied, and a held x1 that moved by at most 0.28 mV (limit 30 mV).
The whole-modulator figures are from `make modulator` in that CI (dc at the five inputs at tt and at
0.45 V at slow_cold and fast_hot, offset at tt, power and trim_sign at every corner), `make sine` and
offset at slow_cold by `signoff sim`. Offset at fast_hot and dc at the other inputs at slow_cold and
fast_hot were last run on the decks before chgtol and the 50 ns step bound (design notes, Sign-off
status of this circuit). The stretch row peak_sndr_stretch is missed at tt by 0.15 dB.

The sine spectrum below comes from `make sine` (`signoff sim signoff/okemod.toml sine --corner tt` on the
stand-in kit) on commit e44deaf at tt, ota1 and int1sc extracted: 89.36 dB in the 1 kHz band.

![Sine spectrum](doc/sine_spectrum.png)

The model's SNDR against amplitude at the three corners (`make datasheet-plots`, `signoff sim
signoff/okemod.toml model_sndr` on the kit as installed, commit f57b9a0):

![Model SNDR against amplitude](doc/model_sndr.png)

The trim transfer at the modulator input for the 20 samples at tt, from the trim_search bench of the
official run in the CI of commit f57b9a0:

![Trim transfer](doc/trim_transfer.png)

The drawn first integrator, int1, is ota1 (right) abutting int1sc (left), 303.66 by 156.45 um. It
is built by `make layout` and judged whole by `signoff run signoff/int1.toml` (DRC, LVS, extraction and
ota1's gain inside it, worst 69.56 dB against at least 60 dB), and `make drc-magic` runs Magic's own
rule deck on it.

![Drawn first integrator](doc/int1_layout.png)

## Set-up

Two commands, from a clone that sits beside the project's `shared` folder, on a machine with ngspice 45,
openvaf, Magic 8.3, Icarus Verilog 13, yosys, OpenROAD with its flow under `$FLOW_HOME`, KLayout, the IHP SG13G2
kit under `$PDK_ROOT`, Tcl 8.6 and the `signoff` tool:

    apt-get install -y tcl make patch gnuplot-nox && make sine   # transistor-level sine at tt, SNDR and build/sine_spectrum.png
    .ci/run                                                      # installs what it uses, then runs `make test`

`make sine` builds the stand-in kit in build/kit and runs the sine on one core. On the drawn circuit
with the decks of commit e44deaf it took 2 h 52 min (4.95 s per cycle, 1,970 Newton iterations and
279 time points per cycle) with up to about twenty processes on the machine. `make test` runs `make
unit` (the DFT, bitstream, verdict, model and Icarus tests, one line `N passed, N failed`) and `make
drc-magic`, then `signoff run` on signoff/okemod.toml and signoff/int1.toml on the kit as installed,
beside `make modulator` (the CI subset of whole-modulator runs on the stand-in kit, eight at a time),
and prints `signoff/pending`. The official run includes the model's SNDR sweep, the 60 trim searches
on the model, the logic's Icarus benches and the stock OpenROAD flow of the logic, which `make logic`
and `make flow` also run alone. CI took 84 min 55 s on commit f57b9a0 with the sine beside it, 67 min 37
s on commit f8eb141 on a quiet machine, and 82 min 10 s and 89 min 41 s in two runs on commit d23137e
with nothing beside them, against a target of 60 min that the cost of a cycle does not allow yet (design notes, Sign-off status of this
circuit). It fails when the official run ends SIGNOFF FAIL or when a stand-in run misses a judged row.

`signoff` is a tool this project needs: it judges the benches against the locked rows of the
specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item is listed in `signoff/pending`, with its reason and best figure.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit per block, the top level okemod and the drawn parent int1 |
| layout | Magic scripts of the drawn cells ota1, int1sc and int1, and the Magic DRC run |
| benches | ngspice decks, one per bench, and Tcl scripts that read their waveforms |
| model | the real-number SystemVerilog model of the modulator and its sine and dc testbenches |
| rtl | the trim-search state machine |
| tb | the logic's self-checking bench, its reset test and the trim-search testbench on the model |
| flow | the stock OpenROAD flow's design settings and constraints for the trim-search logic |
| lib | the Hann-windowed DFT, the bitstream reader, the reader of signoff's verdicts, the ideal loop, the model's parameter readers and the Icarus runner, in Tcl |
| kit | the Newton-limiting patch of the stand-in kit's PSP |
| tests | unit tests of lib with their inputs in tests/cases, and planted faults in tests/faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | datasheet, design review table, design notes and plots |
| scripts | the stand-in kit, the stand-in runs of `make modulator`, the model's parameters and SNDR sweep, the trim search, the logic benches, the flow, plotting and the sine spread study |
