.. Written by python3 -m doc.mismatch_table from doc/mismatch.csv; do not edit.

The notches of each sample at 4, 5 and 6 GHz are listed in the table below
(doc/mismatch.csv, written by python3 -m benches.mismatch record (make mismatch) at commit 2613e0b+local changes).

.. list-table::
   :header-rows: 1
   :widths: 14 12 19 19 18 18

   * - Corner
     - Seed
     - Nominal codes (dB)
     - Calibrated codes (dB)
     - 27 C calibration at -20 C (dB)
     - 27 C calibration at 85 C (dB)
   * - typical 27 C
     - 202600001
     - 6.4 / 12.8 / 19.4
     - 30.1 / 28.0 / 32.0
     - not run
     - not run
   * - typical 27 C
     - 202600002
     - 11.7 / 17.5 / 24.1
     - 27.6 / 24.2 / 32.6
     - 27.2 / 32.5 / 26.5
     - 27.0 / 27.8 / 30.5
   * - typical 27 C
     - 202600003
     - 4.7 / 12.0 / 20.1
     - 31.4 / 26.5 / 30.7
     - 21.8 / 23.0 / 27.2
     - 47.2 / 37.6 / 35.9
   * - typical 27 C
     - 202600004
     - 3.5 / 10.0 / 14.8
     - not run
     - not run
     - not run
   * - typical 27 C
     - 202600005
     - 10.9 / 14.3 / 18.5
     - 24.5 / 30.5 / 32.3
     - 18.0 / 21.5 / 30.4
     - 19.4 / 28.6 / 25.9
   * - typical 27 C
     - 202600006
     - 15.6 / 19.1 / 22.8
     - 22.0 / 29.1 / 30.7
     - 25.9 / 24.1 / 24.2
     - 22.0 / 25.3 / 29.0
   * - fast -20 C
     - 202600001
     - -5.9 / 3.4 / 9.8
     - 15.2 / 26.4 / 29.2
     -
     -
   * - fast -20 C
     - 202600003
     - -7.0 / 4.0 / 10.2
     - 8.3 / 26.5 / 20.5
     -
     -
   * - fast -20 C
     - 202600004
     - -19.1 / -3.8 / 4.2
     - not run
     -
     -

Each cell gives the notch at 4, 5 and 6 GHz; a sample without a figure is not run, and
doc/mismatch.csv gives its reason.

The median and the worst over the samples are given in the table below, for each
target and for each sample's worst target, with the number of samples that have a figure.

.. list-table::
   :header-rows: 1
   :widths: 16 26 12 12 12 12 10

   * - Corner
     - Codes
     - 4 GHz (dB)
     - 5 GHz (dB)
     - 6 GHz (dB)
     - Worst target (dB)
     - Samples
   * - typical 27 C
     - nominal, median / worst
     - 8.6 / 3.5
     - 13.5 / 10.0
     - 19.8 / 14.8
     - 8.6 / 3.5
     - 6 of 6
   * - typical 27 C
     - calibrated, median / worst
     - 27.6 / 22.0
     - 28.0 / 24.2
     - 32.0 / 30.7
     - 24.5 / 22.0
     - 5 of 6
   * - typical 27 C
     - 27 C calibration at -20 C, median / worst
     - 23.9 / 18.0
     - 23.6 / 21.5
     - 26.8 / 24.2
     - 23.0 / 18.0
     - 4 of 6
   * - typical 27 C
     - 27 C calibration at 85 C, median / worst
     - 24.5 / 19.4
     - 28.2 / 25.3
     - 29.7 / 25.9
     - 24.5 / 19.4
     - 4 of 6
   * - fast -20 C
     - nominal, median / worst
     - -7.0 / -19.1
     - 3.4 / -3.8
     - 9.8 / 4.2
     - -7.0 / -19.1
     - 3 of 3
   * - fast -20 C
     - calibrated, median / worst
     - 11.8 / 8.3
     - 26.5 / 26.4
     - 24.9 / 20.5
     - 11.8 / 8.3
     - 2 of 3
