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

RESULTS_TABLE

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
