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

The table below is the `signoff run` of `.ci/run` on a clean clone of commit COMMIT, which took WALL s of wall time on 8 cores. Each figure is the worst over the corners, temperatures and mismatch samples that its row names. The delay line is simulated as drawn and extracted (capacitance only). Every other block is still its schematic, which is what "met on the schematic" means. Rows that are not measured stand in `signoff/pending`.

TABLE

The input is rated at 200 mVppd differential at the pins. The two rows of the notch at the rated input and the last four rows are the project's own, not the specification's. The drawn line has its own configuration, `signoff/delay_line.toml`, which runs DRC, LVS, extraction and the step response of the line alone (LINESTEP).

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

CI ran in WALL s of wall time on 8 cores, against a target of 30 minutes. The CPU minutes of each bench in that run are listed in the table below, with the longest single run.

CPUTABLE
