# helder-taps: five-tap transversal equalizer on SG13G2

A continuous-time, five-tap transversal equalizer for the receive path of an optical link, built as a hard macro on IHP SG13G2 with a 3.3 V analog supply and 1.2 V logic. The terminated differential input drives a buffer and a line of four active Cherry-Hooper delay stages. The buffer output and each stage output feed a Gilbert-cell tap whose signed weight comes from a sign-plus-five-bit current DAC. The tap currents are summed through a common-base stage into a resistor load, which is the output. A sixth DAC trims the output offset against a latched comparator after every wake-up, under the control of a small SystemVerilog sequencer. A seventh, the test DAC, puts a DC step on the input buffer's loads, so that the part can measure its own tap weights through the comparator and the trim DAC.

```
in_p/n -> input_buffer -> delay_stage -> delay_stage -> delay_stage -> delay_stage
              | tap 0          | tap 1         | tap 2         | tap 3         | tap 4
          gilbert_tap     gilbert_tap     gilbert_tap     gilbert_tap     gilbert_tap   <- current_dac x5
              '----------------'---------------'-------.-------'---------------'
                                                       v summed current
                          current_dac (trim) ---> summer (common base, load) = out_p/n
                                                       |
                                                  comparator
                                                       |
                            equalizer_control -> DAC codes, strobe, swap, pd_analog
                     bias: mirrors of the 100 uA reference, power-down switches -> every block
```

## Results

The datasheet (doc/datasheet.rst, section 4.1) gives every row's worst figure, its corner and its netlist from the `signoff run` of `.ci/run` on a clean clone of commit 380363c with an empty HOME, which took 2259 s of wall time on 8 cores and ended with SIGNOFF PASS on both configurations. The main figures of that run are listed in the table below.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Notch between 4 and 6 GHz below the 300 MHz gain, codes chosen by the model, typical | at least 25 dB | 37.618 dB | typical | extracted line, other blocks schematic |
| Notch between 4 and 6 GHz below the 300 MHz gain, codes chosen by the model, every corner, extracted line | at least 18 dB | 33.028 dB | slow temp=-20 | extracted line, other blocks schematic |
| Notch between 4 and 6 GHz below the 300 MHz gain, 200 mVppd sine at the pins, codes chosen by the model, typical | at least 25 dB | 33.566 dB | typical | extracted line, other blocks schematic |
| Notch between 4 and 6 GHz below the 300 MHz gain, 200 mVppd sine at the pins, codes chosen by the model, every corner | at least 18 dB | 24.494 dB | fast temp=-20 | extracted line, other blocks schematic |
| Last-tap -3 dB bandwidth, every corner, extracted line | at least 7 GHz | 9.964 GHz | slow temp=85 | extracted line, other blocks schematic |
| Untrimmed zero-weight feedthrough below full weight at 1 GHz, worst tap, every corner and mismatch | at least 26 dB | 29.451 dB | fast sample 2 | schematic taps, DACs and summer |
| Output offset magnitude after trim, every corner and mismatch | at most 5 mV | 2.53 mV | fast sample 10 | extracted line, other blocks schematic |
| From power-down release to bias settled and trim complete, with the logic | at most 2 us | 1.731 us | typical | extracted line, other blocks schematic, logic RTL in co-simulation |
| Power-down current from every supply, bench reference excluded | at most 10 uA | 9.0799 uA | fast | extracted line, other blocks schematic, routed logic block |
| Active power from every supply | at most 260 mW | 245.77 mW | typical | extracted line, other blocks schematic, logic gates |
| Largest collector-emitter voltage of any npn in operation | at most 1.5 V | 1.4074 V | fast temp=-20 | extracted line, other blocks schematic |
| Phase margin of every Cherry-Hooper shunt loop | at least 45 deg | 76.86 deg | fast temp=-20 | schematic stages with the extracted wire loads |
| Each tap alone, model against transistors, up to 6 GHz | at most 1.5 dB | 0.0938 dB | fast | Verilog-A model against the extracted line, other blocks schematic |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 0 ns, input latches borrowing | slow and fast Liberty | routed gate netlist |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.076 ns | slow and fast Liberty | routed gate netlist |
| Violations left after detailed routing | at most 0 | 0 | routed layout | routed layout |
| Overshoot at each of the four tap points of the step that 200 mVppd at the pins leaves at the line input, each point loaded by a tap input as in the core, extracted line alone | at most 20 % | 9.028 % | fast temp=-20 | extracted line alone |

The input is rated at 200 mVppd differential at the pins. The delay line is simulated as drawn and extracted (capacitance only), and every other block is its schematic. The drawn line has its own configuration, `signoff/delay_line.toml`, which runs DRC, LVS, extraction and the step response of the line alone.

## Use

Tap codes for a notch at a chosen frequency and corner come from the model, which the notch bench fits from block simulations at its corner, with the levels that a weight reading sees, and stores under `build/model/fits/` (the model bench fits its own without storing it). The command searches that fit in seconds and prints the codes, the predicted depth and the predicted response.

    make codes TARGET_GHZ=4.5 CORNER=slow

With `CHECK=1` it also runs the notch bench at that corner, which fits the model again and simulates the whole circuit with the codes that it chooses. A target outside 4 to 6 GHz, an unknown corner or a corner without a stored fit stops with one line of error.

Codes hold the notch only near the temperature that they were chosen for: on the fits of the CI run of 380363c at typical, the codes chosen at 27 C are predicted to leave 9.4 to 13.4 dB at -20 C and 4.0 to 10.5 dB at 85 C, below the specification's 18 dB (datasheet, section 3.3; predicted by the model, not simulated on transistors). The link chooses codes for the corner and the present temperature (`make codes` with `CORNER` and `TEMP`, from a fit stored at that temperature) and loads new codes with a pulse on pd as the temperature moves.

The model is also written as Verilog-A (`model/equalizer.va`), compiled by OpenVAF into `build/model/equalizer.osdi`. `model/verilog_a.py` writes the SPICE lines of a fitted model at five codes, and `netlist(model, codes, (in_p, in_n, out_p, out_n))` gives the whole equalizer between differential input and output nodes. Its input is terminated by 50 ohm a side, and its output is a differential voltage. A deck that uses it must load the OSDI file.

The test command builds everything and runs the project's tests and its sign-off:

    make test

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository. `make test` runs `signoff run` on every configuration in `signoff/`. Only a run whose last line reads SIGNOFF PASS is signed off. A row or part that is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list.

## Layout of the repository

The folders are listed in the table below.

| Folder | Holds |
|---|---|
| circuits/ | one subcircuit a file, and `equalizer_core.sp` that joins them |
| logic/ | `equalizer_control.sv`, its testbenches and the build of its simulation image and gate netlist |
| flow/ | the logic's configuration, constraints and run script for the stock OpenROAD flow of the kit |
| model/ | the equalizer's model: its fit, the tap-code search and the code command, and the Verilog-A model with its parameter writer |
| benches/ | ngspice decks, command benches, the block simulations that the model is fitted from, the ngspice plumbing and the measurements that they share |
| layout/ | the delay line's layout script (gdstk), its kit PCells (KLayout), its picture and the measure of its substrate ties' reach (latch-up rule LU.b, each part of N+Activ, which the kit's deck does not judge) |
| signoff/ | the configurations, the copied limits, the pending list and the crossed corners |
| tests/ | tests of the measurement, fit and search code; `cases/` and the planted faults in `faults/` |
| doc/ | datasheet, design review and design notes, the plots and the generators of the datasheet's tables |

## Dependencies

`.ci/run` installs the Python packages from PyPI (numpy, scipy, matplotlib, gdstk, pytest) and checks that ngspice (with its shared library), OpenVAF, Icarus Verilog, Yosys and `signoff` are on the path. The kit's PCells are drawn by KLayout's Python module, run with `$PYTHON_EXE`. The IHP SG13G2 PDK is expected under `$PDK_ROOT/ihp-sg13g2`. The logic's flow needs OpenROAD-flow-scripts, whose flow folder is `$FLOW_HOME` (default /opt/orfs/flow), with its ihp-sg13g2 platform.

## Build targets

The make targets are listed in the table below.

| Target | Does |
|---|---|
| `make all` | logic image and gate netlist, the routed logic block and its SPICE netlist (build/flow), kit PCells and the drawn delay line (build/gds), and the compiled Verilog-A model (build/model) |
| `make test` | the Python tests and `signoff run` of every configuration in `signoff/` |
| `make codes TARGET_GHZ=5 CORNER=typical` | tap codes for a notch and the predicted response, from the fit stored at that corner and its temperature (`TEMP=` picks a fit stored at another temperature) |
| `make codes TARGET_GHZ=5 CORNER=typical CHECK=1` | the same, then the notch bench on the whole circuit at that corner |
| `make codes TARGET_GHZ=5 CORNER=typical CALIBRATION=part.txt` | the same from a part's 65 weight readings, each the mean of 64 (datasheet, section 4.7), taken at that corner and temperature (`TEMP=` picks another stored temperature) |
| `make amplitude` | notch and tap compression against input amplitude at typical, into doc/amplitude.csv |
| `make channel` | PRBS7 through a multimode fibre and the equalizer model at typical and slow, into doc/channel.csv |
| `make plots` | the datasheet's plots from the last sign-off run, doc/amplitude.csv, the drawn line and the typical channel run |
| `make layout_plot` | doc/delay_line_layout.png from the drawn line |
| `make flow` | the logic's gate netlist through the stock OpenROAD flow at the slow and fast corners (build/flow), with its slacks and routing violations |
| `make crossed` | the crossed corners, outside CI (signoff/crossed/corners.toml) |
| `make mismatch` | the notch of mismatch samples at typical 27 C and fast -20 C with nominal and calibrated codes, outside CI, into doc/mismatch.csv and the datasheet's tables (`SAMPLES=`, `JOBS=`); its goal of a 25 dB median with calibrated codes is not met (datasheet, section 4.7) and stands in `signoff/pending` |

## CI time

`.ci/run` on a clean clone of commit 380363c with an empty HOME, on an otherwise idle machine, exited 0 after 2259 s of wall time on 8 cores: pytest passed (319 tests, 191 s), the drawn line signed off, and the equalizer met its 27 rows in 1568 s and caught its four planted faults in 410 s after them, with `signoff/pending` holding only the mismatch record's goal, which CI does not run. That is still above the 30 minutes that the design review asks (DR-20), so that target is not met. The runs took 195 CPU minutes in all, against 375 in the run of 96f9d3d (4107 s), but every bench whose code did not change took about half its earlier CPU time, so the difference is the machine's speed and not a change of the project. The trim bench's thirty mismatch runs (54 minutes) and the notch bench at seven corners and temperatures (39 minutes) are the largest, followed by the wake, feedthrough, headroom, model and calibration benches. `make all` runs the logic's flow on every core before the sign-off (about 1.5 minutes in this run), and the flow bench reads its reports, so it takes no CPU time of its own. Every run finished within its limit; the longest were a wake run (9.8 of 30 minutes), a notch run (7.4 of 30) and a model run (6.0 of 20). Earlier runs: 2794 s at commit 2f54014, before the test DAC and the weight reading; commit 00c6a2c, started with mismatch samples beside it, lost its notch runs to their limits and exited 1 (doc/design_notes.rst 8.16), after which only the notch bench's fit measures the readings' levels (8.17). doc/design_notes.rst (5.7 and 7.15) gives what was tried to shorten CI. The CPU minutes of each bench in the run of 380363c are listed in the table below (written by `python3 -m doc.bench_minutes`), with the longest single run (span from a run's first file to its last).

| Configuration | Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|---|
| delay_line | line_step | 6 | 0.8 | 0.2 |
| equalizer | bandwidth | 6 | 1.3 | 0.3 |
| equalizer | calibration | 3 | 12.7 | 4.3 |
| equalizer | comparator | 6 | 0.6 | 0.1 |
| equalizer | feedthrough | 30 | 18.1 | 1.3 |
| equalizer | flow | 1 | 0.0 | 0.0 |
| equalizer | headroom | 6 | 18.0 | 3.3 |
| equalizer | logic | 1 | 0.0 | 0.0 |
| equalizer | model | 3 | 13.0 | 6.0 |
| equalizer | notch | 7 | 39.3 | 7.4 |
| equalizer | power | 1 | 4.4 | 4.4 |
| equalizer | powerdown | 1 | 2.8 | 2.8 |
| equalizer | stability | 6 | 10.3 | 2.1 |
| equalizer | trim | 30 | 54.3 | 3.8 |
| equalizer | wake | 3 | 19.4 | 9.8 |
| all | | 110 | 195.1 | |
