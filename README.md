# helder-taps: five-tap transversal equalizer on SG13G2

A continuous-time, five-tap transversal equalizer for the receive path of an optical link, built as a hard macro on IHP SG13G2 with a 3.3 V analog supply and 1.2 V logic. The terminated differential input drives a buffer and a line of four active Cherry-Hooper delay stages. The buffer output and each stage output feed a Gilbert-cell tap whose signed weight comes from a sign-plus-five-bit current DAC. The tap currents are summed through a common-base stage into a resistor load, which is the output. A sixth DAC trims the output offset against a latched comparator after every wake-up, under the control of a small SystemVerilog sequencer.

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

The table below is the `signoff run` of `.ci/run` on a clean clone of commit ce41dc0, which took 3309 s of wall time on 8 cores. Each figure is the worst over the corners, temperatures and mismatch samples that its row names. The delay line is simulated as drawn and extracted (capacitance only). Every other block is still its schematic, which is what "met on the schematic" means. The run ended SIGNOFF FAIL on the two wake-up rows alone: at typical and fast the wake transient stopped with a timestep too small under both of the bench's charge floors, so those rows have no figure there, and at slow they read 1.731 us and 0.96 mV (doc/design_notes.rst, 5.3). The model and flow rows that are not measured stand in `signoff/pending`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Notch between 4 and 6 GHz below the 300 MHz gain, codes chosen by the model, typical | at least 25 dB | 36.757 dB | typical | met on the schematic |
| Notch between 4 and 6 GHz below the 300 MHz gain, codes chosen by the model, every corner, extracted line | at least 18 dB | 27.041 dB | fast temp=-20 | met on the schematic |
| Last-tap -3 dB bandwidth, every corner, extracted line | at least 7 GHz | 10.75 GHz | slow temp=85 | met on the schematic |
| Last-tap -3 dB bandwidth, stretch | at least 9 GHz | 10.75 GHz | slow temp=85 | met on the schematic (stretch) |
| Untrimmed zero-weight feedthrough below full weight at 1 GHz, worst tap, every corner and mismatch | at least 26 dB | 31.11 dB | slow sample 7 | met on the schematic |
| Output offset magnitude after trim, every corner and mismatch | at most 5 mV | 2.197 mV | typical sample 9 | met on the schematic |
| Output offset magnitude before trim, reported | no limit | 13.659 mV | typical sample 1 | measured on the schematic (stretch) |
| From power-down release to bias settled and trim complete, with the logic | at most 2 us | not measured | - | not measured |
| Power-down current from every supply, bench reference excluded | at most 10 uA | 6.9663 uA | fast | met on the schematic |
| Active power from every supply | at most 260 mW | 246.66 mW | typical | met on the schematic |
| Largest collector-emitter voltage of any npn in operation | at most 1.5 V | 1.4193 V | slow temp=-20 | met on the schematic |
| Phase margin of every Cherry-Hooper shunt loop | at least 45 deg | 76.41 deg | fast temp=-20 | met on the schematic |
| Each tap alone, model against transistors, up to 6 GHz | at most 1.5 dB | not measured | - | not measured |
| Self-checking logic bench around the model, failures | at most 0 | 0 | typical | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 | typical | met |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 | not measured | - | not measured |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 | not measured | - | not measured |
| Violations left after detailed routing | at most 0 | not measured | - | not measured |
| Output offset at the end of the wake-up run, against a known output imbalance of about 9 mV | at most 5 mV | not measured | - | not measured |
| Notch between 4 and 6 GHz below the 300 MHz gain, 200 mVppd sine at the pins, codes chosen by the model, typical | at least 25 dB | 30.791 dB | typical | met on the schematic |
| Notch between 4 and 6 GHz below the 300 MHz gain, 200 mVppd sine at the pins, codes chosen by the model, every corner | at least 18 dB | 20.097 dB | fast temp=-20 | met on the schematic |
| Lowest VDS - VDSAT of every tap's level-shift cascode in operation; 50 mV, about two thermal voltages, clears the knee into triode | at least 0.05 V | 0.3536 V | slow temp=-20 | met on the schematic |
| Peak common-mode loop gain of every shunt loop; at most 0.5 leaves 6 dB of gain margin at any phase, so the loop cannot ring | at most 0.5 | 0.3655 | typical temp=-20 | met on the schematic |
| Wrong comparator decisions at 0.5 mV and 5 mV in both swap states, at the logic's timing, with the bias block | at most 0 | 0 | typical temp=-20 | met on the schematic |

The input is rated at 200 mVppd differential at the pins. The two rows of the notch at the rated input and the last four rows are the project's own, not the specification's. The drawn line has its own configuration, `signoff/delay_line.toml`, which runs DRC, LVS, extraction and the step response of the line alone (10.943 % of overshoot at worst, fast temp=-20).

## Use

Tap codes for a notch at a chosen frequency and corner come from the model, which is fitted from block simulations at that corner. The command prints the codes, the predicted depth and the depth simulated on the whole circuit, with both responses.

    make codes TARGET_GHZ=4.5 CORNER=slow

A target outside 4 to 6 GHz, an unknown corner or a missing build stops with an error.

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
| model/ | fit, code search, trim search and measurement code |
| benches/ | ngspice decks and command benches |
| layout/ | the delay line's layout script (gdstk), its kit PCells (KLayout) and its picture |
| signoff/ | the configurations, the copied limits, the pending list and the crossed corners |
| tests/ | tests of the measurement, fit and search code; `cases/` and the planted faults in `faults/` |
| doc/ | datasheet, design review and design notes |

## Dependencies

`.ci/run` installs the Python packages from PyPI (numpy, scipy, matplotlib, gdstk, pytest) and checks that ngspice (with its shared library), Icarus Verilog, Yosys and `signoff` are on the path. The kit's PCells are drawn by KLayout's Python module, run with `$PYTHON_EXE`. The IHP SG13G2 PDK is expected under `$PDK_ROOT/ihp-sg13g2`.

## Build targets

The make targets are listed in the table below.

| Target | Does |
|---|---|
| `make all` | logic image and gate netlist, kit PCells and the drawn delay line (build/gds) |
| `make test` | the Python tests and `signoff run` of every configuration in `signoff/` |
| `make codes TARGET_GHZ=5 CORNER=typical` | tap codes for a notch, from the model, checked on the whole circuit |
| `make amplitude` | notch and tap compression against input amplitude at typical, into doc/amplitude.csv |
| `make plots` | the datasheet's plots from the last sign-off run and doc/amplitude.csv |
| `make layout_plot` | doc/delay_line_layout.png from the drawn line |
| `make crossed` | the crossed corners, outside CI (signoff/crossed/corners.toml) |

## CI time

CI ran in 3309 s of wall time on 8 cores, which misses the target of 30 minutes, and the wake bench's runs take more than half of their 20-minute limit. The drawn line's extraction carries every MOS finger as its own device, about 560 where the schematic line has 50, and the trim samples, the notch bench and the wake bench's second charge floor pay for it most. The CPU minutes of each bench in that run are listed in the table below, with the longest single run (span from a run's first file to its last).

| Configuration | Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|---|
| delay_line | line_step | 6 | 1.9 | 0.4 |
| equalizer | bandwidth | 6 | 3.0 | 0.6 |
| equalizer | comparator | 6 | 1.7 | 0.4 |
| equalizer | feedthrough | 30 | 40.4 | 1.9 |
| equalizer | headroom | 6 | 46.7 | 8.8 |
| equalizer | logic | 1 | 0.0 | 0.0 |
| equalizer | notch | 7 | 67.1 | 11.6 |
| equalizer | power | 1 | 4.4 | 4.4 |
| equalizer | powerdown | 1 | 2.9 | 2.9 |
| equalizer | stability | 6 | 24.1 | 6.4 |
| equalizer | trim | 30 | 182.9 | 14.7 |
| equalizer | wake | 3 | 40.4 | 19.9 |
| all | | 103 | 415.5 | |
