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

The datasheet (doc/datasheet.rst, section 4.1) gives every row's worst figure, its corner and its netlist from the `signoff run` of `.ci/run` on a clean clone of commit 2f54014, which took 2794 s of wall time on 8 cores and ended with SIGNOFF PASS on both configurations. The main figures of that run are listed in the table below.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Notch between 4 and 6 GHz below the 300 MHz gain, codes chosen by the model, typical | at least 25 dB | 36.579 dB | typical | extracted line, other blocks schematic |
| Notch between 4 and 6 GHz below the 300 MHz gain, codes chosen by the model, every corner, extracted line | at least 18 dB | 26.953 dB | fast temp=-20 | extracted line, other blocks schematic |
| Notch between 4 and 6 GHz below the 300 MHz gain, 200 mVppd sine at the pins, codes chosen by the model, typical | at least 25 dB | 27.953 dB | typical | extracted line, other blocks schematic |
| Notch between 4 and 6 GHz below the 300 MHz gain, 200 mVppd sine at the pins, codes chosen by the model, every corner | at least 18 dB | 20.044 dB | fast temp=-20 | extracted line, other blocks schematic |
| Last-tap -3 dB bandwidth, every corner, extracted line | at least 7 GHz | 10.46 GHz | slow temp=85 | extracted line, other blocks schematic |
| Untrimmed zero-weight feedthrough below full weight at 1 GHz, worst tap, every corner and mismatch | at least 26 dB | 31.11 dB | slow sample 7 | schematic taps, DACs and summer |
| Output offset magnitude after trim, every corner and mismatch | at most 5 mV | 2.074 mV | slow sample 3 | extracted line, other blocks schematic |
| From power-down release to bias settled and trim complete, with the logic | at most 2 us | 1.731 us | typical | extracted line, other blocks schematic, logic RTL in co-simulation |
| Power-down current from every supply, bench reference excluded | at most 10 uA | 6.9637 uA | fast | extracted line, other blocks schematic, logic gates |
| Active power from every supply | at most 260 mW | 244.89 mW | typical | extracted line, other blocks schematic, logic gates |
| Largest collector-emitter voltage of any npn in operation | at most 1.5 V | 1.3992 V | slow temp=-20 | extracted line, other blocks schematic |
| Phase margin of every Cherry-Hooper shunt loop | at least 45 deg | 76.8 deg | fast temp=-20 | schematic stages with the extracted wire loads |
| Each tap alone, model against transistors, up to 6 GHz | at most 1.5 dB | 0.0778 dB | typical | Verilog-A model against the extracted line, other blocks schematic |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 5.4751 ns | slow and fast Liberty | routed gate netlist |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.1106 ns | slow and fast Liberty | routed gate netlist |
| Violations left after detailed routing | at most 0 | 0 | routed layout | routed layout |
| Overshoot at each of the four tap points of the step that 200 mVppd at the pins leaves at the line input, each point loaded by a tap input as in the core, extracted line alone | at most 20 % | 9.028 % | fast temp=-20 | extracted line alone |

The input is rated at 200 mVppd differential at the pins. The delay line is simulated as drawn and extracted (capacitance only), and every other block is its schematic. The drawn line has its own configuration, `signoff/delay_line.toml`, which runs DRC, LVS, extraction and the step response of the line alone.

## Use

Tap codes for a notch at a chosen frequency and corner come from the model, which the notch bench fits from block simulations at its corner, with the levels that a weight reading sees, and stores under `build/model/fits/` (the model bench fits its own without storing it). The command searches that fit in seconds and prints the codes, the predicted depth and the predicted response.

    make codes TARGET_GHZ=4.5 CORNER=slow

With `CHECK=1` it also runs the notch bench at that corner, which fits the model again and simulates the whole circuit with the codes that it chooses. A target outside 4 to 6 GHz, an unknown corner or a corner without a stored fit stops with one line of error.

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
| layout/ | the delay line's layout script (gdstk), its kit PCells (KLayout) and its picture |
| signoff/ | the configurations, the copied limits, the pending list and the crossed corners |
| tests/ | tests of the measurement, fit and search code; `cases/` and the planted faults in `faults/` |
| doc/ | datasheet, design review and design notes, the plots and the generators of the datasheet's tables |

## Dependencies

`.ci/run` installs the Python packages from PyPI (numpy, scipy, matplotlib, gdstk, pytest) and checks that ngspice (with its shared library), OpenVAF, Icarus Verilog, Yosys and `signoff` are on the path. The kit's PCells are drawn by KLayout's Python module, run with `$PYTHON_EXE`. The IHP SG13G2 PDK is expected under `$PDK_ROOT/ihp-sg13g2`. The logic's flow needs OpenROAD-flow-scripts, whose flow folder is `$FLOW_HOME` (default /opt/orfs/flow), with its ihp-sg13g2 platform.

## Build targets

The make targets are listed in the table below.

| Target | Does |
|---|---|
| `make all` | logic image and gate netlist, kit PCells and the drawn delay line (build/gds), and the compiled Verilog-A model (build/model) |
| `make test` | the Python tests and `signoff run` of every configuration in `signoff/` |
| `make codes TARGET_GHZ=5 CORNER=typical` | tap codes for a notch and the predicted response, from the fit stored at that corner |
| `make codes TARGET_GHZ=5 CORNER=typical CHECK=1` | the same, then the notch bench on the whole circuit at that corner |
| `make codes TARGET_GHZ=5 CORNER=typical CALIBRATION=part.txt` | the same from a part's 65 weight readings, each the mean of 64 (datasheet, section 4.7), taken at that corner and temperature (`TEMP=` picks another stored temperature) |
| `make amplitude` | notch and tap compression against input amplitude at typical, into doc/amplitude.csv |
| `make channel` | PRBS7 through a multimode fibre and the equalizer model at typical and slow, into doc/channel.csv |
| `make plots` | the datasheet's plots from the last sign-off run, doc/amplitude.csv, the drawn line and the typical channel run |
| `make layout_plot` | doc/delay_line_layout.png from the drawn line |
| `make flow` | the logic through the stock OpenROAD flow at the slow and fast corners (build/flow), with its slacks and routing violations |
| `make crossed` | the crossed corners, outside CI (signoff/crossed/corners.toml) |
| `make mismatch` | the notch of mismatch samples at typical 27 C and fast -20 C with nominal and calibrated codes, outside CI, into doc/mismatch.csv and the datasheet's tables (`SAMPLES=`, `JOBS=`); its goal of a 25 dB median with calibrated codes is not met (datasheet, section 4.7) and stands in `signoff/pending` |

## CI time

CI ran in 2794 s of wall time on 8 cores (commit 2f54014), against the 30 minutes that the design review asks (DR-20), so that target is not met. The clean-clone run of commit 5edeb3c, with the test DAC, the weight reading's bench, the five-tap fit and the noise runs, spent 3798 s on the equalizer's rows alone and lost the wake run at slow to its 20-minute limit (doc/design_notes.rst 11.4), so the wake bench now has 30 minutes; the figures and the table below are still those of 2f54014. The clean-clone run of commit 00c6a2c (the weight reading at thirteen states and the readings' levels measured by six more operating points in every fit) was started while mismatch samples ran beside it, two of them with numpy on every core: pytest passed (304), the drawn line signed off, and 20 of the equalizer's 25 rows were met, but every notch run but the typical one and the model run at slow passed their 20-minute limit and gave no value; two of the three planted faults were caught and the third was not judged, because its row had no value on the clean run, so the equalizer ended SIGNOFF FAIL and `.ci/run` exited 1 after 6687 s (design notes 8.16). The six operating points took 3.3 minutes of the line run at slow -20 C on a quiet machine, so the notch and model benches now have 30 minutes, as the wake bench has; no CI run has used that limit yet. The equalizer's rows took 2281 s and its planted faults another 487 s after them, most of it the model bench at three corners on the faulty copy. Every run finished within half of its limit; the longest were a wake run (9.8 minutes) and a notch run (7.6 minutes). doc/design_notes.rst (5.7 and 7.15) gives what was tried. The CPU minutes of each bench in that run are listed in the table below, with the longest single run (span from a run's first file to its last). The flow runs on two threads, 345 s of CPU time in 256 s.

| Configuration | Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|---|
| delay_line | line_step | 6 | 2.3 | 0.5 |
| equalizer | bandwidth | 6 | 2.5 | 0.6 |
| equalizer | comparator | 6 | 1.4 | 0.2 |
| equalizer | feedthrough | 30 | 36.1 | 2.1 |
| equalizer | flow | 1 | 4.3 | 4.3 |
| equalizer | headroom | 6 | 35.0 | 6.4 |
| equalizer | logic | 1 | 0.0 | 0.0 |
| equalizer | model | 3 | 12.7 | 5.3 |
| equalizer | notch | 7 | 43.4 | 7.6 |
| equalizer | power | 1 | 3.9 | 3.9 |
| equalizer | powerdown | 1 | 3.0 | 3.0 |
| equalizer | stability | 6 | 27.7 | 7.4 |
| equalizer | trim | 30 | 93.4 | 5.9 |
| equalizer | wake | 3 | 27.4 | 9.8 |
| all | | 107 | 292.9 | |
