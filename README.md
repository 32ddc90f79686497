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

The table below is the `signoff run` of `.ci/run` on a clean clone of commit 17e6e52, which took 1632 s of wall time on 8 cores. Each figure is the worst over the corners, temperatures and mismatch samples that its row names, and every figure is from the schematic with estimated wire loads, because no block is drawn yet. Rows that are not measured stand in `signoff/pending`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Notch between 4 and 6 GHz below the 300 MHz gain, codes chosen by the model, typical | at least 25 dB | 33.97 dB | typical | met on the schematic |
| Notch between 4 and 6 GHz below the 300 MHz gain, codes chosen by the model, every corner, extracted line | at least 18 dB | 29.713 dB | typical temp=-20 | met on the schematic |
| Last-tap -3 dB bandwidth, every corner, extracted line | at least 7 GHz | 9.382 GHz | slow temp=85 | met on the schematic |
| Last-tap -3 dB bandwidth, stretch | at least 9 GHz | 9.382 GHz | slow temp=85 | met on the schematic (stretch) |
| Untrimmed zero-weight feedthrough below full weight at 1 GHz, worst tap, every corner and mismatch | at least 26 dB | 32.284 dB | fast sample 8 | met on the schematic |
| Output offset magnitude after trim, every corner and mismatch | at most 5 mV | 2.467 mV | typical sample 6 | met on the schematic |
| Output offset magnitude before trim, reported | reported | 7.316 mV | typical sample 1 | measured on the schematic (stretch) |
| From power-down release to bias settled and trim complete, with the logic | at most 2 us | 1.7311 us | typical | met on the schematic |
| Power-down current from every supply, bench reference excluded | at most 10 uA | 6.9224 uA | fast | met on the schematic |
| Active power from every supply | at most 260 mW | 167.4 mW | typical | met on the schematic |
| Largest collector-emitter voltage of any npn in operation | at most 1.5 V | 1.4052 V | slow temp=-20 | met on the schematic |
| Phase margin of every Cherry-Hooper shunt loop | at least 45 deg | 79.81 deg | fast temp=-20 | met on the schematic |
| Each tap alone, model against transistors, up to 6 GHz | at most 1.5 dB | not measured | - | not measured |
| Self-checking logic bench around the model, failures | at most 0 | 0 | typical | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 | typical | met |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 | not measured | - | not measured |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 | not measured | - | not measured |
| Violations left after detailed routing | at most 0 | not measured | - | not measured |
| Output offset at the end of the wake-up run, against a known output imbalance of about 9 mV | at most 5 mV | 1.393 mV | typical | met on the schematic |

Before the trim, the output offset with the notch codes loaded ranged from 0.62 to 12.4 mV over the 30 mismatch samples of the same run. The last row is the project's own, not the specification's.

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
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | tests of the measurement, fit and search code; `cases/` |
| doc/ | datasheet, design review and design notes |

## Dependencies

`.ci/run` installs the Python packages from PyPI (numpy, scipy, matplotlib, gdstk, pytest) and checks that ngspice (with its shared library), Icarus Verilog, Yosys and `signoff` are on the path. The IHP SG13G2 PDK is expected under `$PDK_ROOT/ihp-sg13g2`.

## Block benches

`benches/line_ac.sp`, `benches/tap_ac.sp`, `benches/bias_tb.sp` and `benches/comparator_tb.sp` are the block benches used while the blocks were sized. They are not part of the sign-off. The line, tap and comparator benches feed bias from ideal current sources that stand in for the bias block, while every sign-off bench uses the bias block itself.
