.. Written by python3 -m doc.mismatch_table from doc/mismatch.csv; do not edit.

The notches of each sample at 4, 5 and 6 GHz are listed in the table below
(doc/mismatch.csv, written by python3 -m benches.mismatch record (make mismatch) at commit 8e95f22).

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
   * - typical 27 C
     - 202600007
     - 8.7 / 12.0 / 15.4
     - 19.1 / 34.9 / 26.6
     - 24.2 / 21.9 / 26.3
     - 20.5 / 26.6 / 27.5
   * - typical 27 C
     - 202600008
     - 10.4 / 14.4 / 18.0
     - 16.7 / 18.6 / 18.2
     - 14.3 / 17.3 / 19.0
     - 12.3 / 20.1 / 23.3
   * - typical 27 C
     - 202600009
     - 47.9 / 29.8 / 24.8
     - 24.0 / 25.0 / 26.2
     - 19.8 / 18.8 / 24.3
     - 21.1 / 23.4 / 26.4
   * - typical 27 C
     - 202600010
     - 14.0 / 17.2 / 20.7
     - 44.8 / 31.7 / 35.8
     - 23.7 / 34.8 / 27.4
     - 38.5 / 34.9 / 38.0
   * - fast -20 C
     - 202600001
     - -5.9 / 3.4 / 9.8
     - 15.2 / 26.4 / 29.2
     -
     -
   * - fast -20 C
     - 202600002
     - not run
     - not run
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
   * - fast -20 C
     - 202600005
     - 7.8 / 14.0 / 17.0
     - not run
     -
     -
   * - fast -20 C
     - 202600006
     - 8.6 / 13.1 / 15.7
     - not run
     -
     -
   * - fast -20 C
     - 202600007
     - 5.6 / 8.6 / 10.8
     - not run
     -
     -
   * - fast -20 C
     - 202600008
     - 6.3 / 9.8 / 12.5
     - 20.5 / 30.1 / 37.7
     -
     -
   * - fast -20 C
     - 202600009
     - 12.6 / 17.6 / 19.0
     - 15.2 / 22.0 / 25.5
     -
     -
   * - fast -20 C
     - 202600010
     - 8.6 / 13.9 / 16.3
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
     - 10.6 / 3.5
     - 14.3 / 10.0
     - 19.8 / 14.8
     - 10.6 / 3.5
     - 10 of 10
   * - typical 27 C
     - calibrated, median / worst
     - 24.5 / 16.7
     - 28.0 / 18.6
     - 30.7 / 18.2
     - 24.2 / 16.7
     - 9 of 10
   * - typical 27 C
     - 27 C calibration at -20 C, median / worst
     - 22.8 / 14.3
     - 22.5 / 17.3
     - 26.4 / 19.0
     - 21.9 / 14.3
     - 8 of 10
   * - typical 27 C
     - 27 C calibration at 85 C, median / worst
     - 21.6 / 12.3
     - 27.2 / 20.1
     - 28.2 / 23.3
     - 21.6 / 12.3
     - 8 of 10
   * - fast -20 C
     - nominal, median / worst
     - 6.3 / -19.1
     - 9.8 / -3.8
     - 12.5 / 4.2
     - 6.3 / -19.1
     - 9 of 10
   * - fast -20 C
     - calibrated, median / worst
     - 15.2 / 8.3
     - 26.5 / 22.0
     - 27.4 / 20.5
     - 15.2 / 8.3
     - 4 of 10
