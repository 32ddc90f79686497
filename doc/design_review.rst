..
   ----------------------------------------------------------------------
   design_review.rst     Review findings against the architecture
   ----------------------------------------------------------------------

=============
Design review
=============

1 Method
========

The architecture was read against the specification before any circuit was
designed. Each finding below is a concrete failing case, worked by hand with
the kit's model figures at the worst corner. No simulation was run for the
review itself. The last column names the bench or test that must show the fix
holds once the part exists.

2 First review
==============

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - One-emitter quad and diode devices give a tap 8.7 % rms of weight at
       code 0, against 5 % for 26 dB, because the kit spreads every npn13G2
       instance by 10 % of area.
     - serious
     - Four separate instances to each quad device and each diode, quad
       degeneration of about 3 VT matched at the diodes.
     - feedthrough bench, 10 samples a corner
   * - DR-2
     - Comparator and output followers add 3.7 to 4.4 mV rms each outside the
       trim loop, and the untrimmed offset overran a 28 mV range.
     - serious
     - No output followers, comparator on the load node with four instances
       a side, a second search with swapped inputs, 1.6 mV steps and a
       50 mV range.
     - trim bench, 10 samples a corner
   * - DR-3
     - At code 31 the conducting diode runs at 3 uA, so at the fast corner
       and 85 C the quad's VCE falls to 0.38 V.
     - serious
     - Common-base bases 0.10 V below the rail, 0.30 V on the summer load,
       three instances a side, every VBE taken at its own current.
     - headroom bench at +31, -31 and the notch codes
   * - DR-4
     - A follower ahead of the input pair gives tap 0 and stage 1 the same
       level, and the pair reached 1.71 V of VCE when cold.
     - serious
     - Pair on the pins, tap 0 on its loads, stage 1 from a follower.
     - headroom bench, bandwidth bench
   * - DR-5
     - With 400 mVppd in, the series pair reached 1.535 V and the followers
       1.525 V of VCE at -20 C.
     - serious
     - Input rated at 200 mVppd, 0.5 mA an instance, 0.15 V follower
       collector drop, HV NMOS tails.
     - hbt_vce row at both temperature ends
   * - DR-6
     - Bases on 450 and 90 ohm loads pulled to vss in power-down draw about
       3.4 mA at the fast corner.
     - serious
     - Replaced by the fix of case 1 of the second review (loads stay on
       vcc, tails off, VBE held at zero), which removes the switched rail.
     - powerdown bench
   * - DR-7
     - A free-running 50 MHz clock costs 30 to 37 uA in power-down, and a pd
       that acts only through the synchroniser leaves the analog running.
     - serious
     - pd forces pd_analog without the clock and gates the clock with the
       kit's clock-gate cell. The powerdown bench simulates the logic's gates.
     - powerdown bench, reset test, wake bench
   * - DR-8
     - Output followers reached 1.62 V with every tap at +31 and a long run
       of ones.
     - serious
     - Followers removed. Every tap at +31, every tap at -31 and the notch
       codes are checked.
     - headroom bench
   * - DR-9
     - Ten samples of the 2 us transient at three corners cost 100 to 265
       CPU minutes.
     - serious
     - Offsets come from short comparator decisions in the trim bench. The
       long transient runs once a corner.
     - CI wall time in the README
   * - DR-10
     - iref floats in power-down, which voids the run.
     - minor
     - pd shunts iref to vss.
     - powerdown bench
   * - DR-11
     - A 28 GHz stage delays about 9 ps, not 12 to 18 ps, which lowers the
       gain under a notch.
     - minor
     - Delay budgeted at 9 ps, and the model must match the transistors to
       about 1 % of a full tap near the notch.
     - notch bench
   * - DR-12
     - re and the diode currents bend the weight by up to 1.2 steps.
     - minor
     - Every code's weight comes from a DC sweep.
     - notch bench
   * - DR-13
     - Bandwidth budgets were schematic figures, and extraction takes 15 to
       20 %.
     - minor
     - Stage and tap targets are set for the extracted line.
     - bandwidth bench on the extracted line: rows last_tap_bandwidth and
       last_tap_bandwidth_stretch

3 Second review
===============

A second reading of the plan found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In power-down the input pair's base-collector junctions conduct from
       the pins into loads that hang from a rail pulled to vss.
     - serious
     - Loads stay on vcc, tails are off and a switch holds each VBE at zero.
       Input-pin current is added to the power-down figure.
     - powerdown bench
   * - 2
     - Loading the tap codes after a zero-weight trim brings the line's
       offset back, about 8 mV rms at the output.
     - serious
     - A third search runs with the codes loaded and is corrected by the
       comparator offset found by the first two.
     - trim bench, logic bench
   * - 3
     - ready rises after a fixed count, so the wake-up row can pass with an
       unsettled bias or a wrong trim.
     - serious
     - The wake time is the later of ready and the bias settling within
       1 %, and the run carries a known output imbalance that the final
       offset must null to 5 mV.
     - wake bench
   * - 4
     - The search picks its own notch frequency, which favours 6 GHz, so a
       notch at 4 GHz is never shown.
     - serious
     - The search takes a target. The notch figure is the worst depth over
       targets of 4, 5 and 6 GHz, each measured at its target.
     - notch bench

4 Third review
==============

The third review (DR-14 to DR-20 of the review of the plan) was taken when
the delay line was drawn. Each row says what changed and which bench or
test shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - The notch held at small signal only: 14.9 dB at typical with a
       200 mVppd sine at the pins, against 32.8 dB at 20 mVppd, because the
       quad's emitter degeneration makes its split depend on the signal
       current.
     - serious
     - The degeneration is 1.5 VT, matched at the diodes, each quad device
       and diode is six instances, and the input buffer's gain is 0.62, so
       the signal current stays small against the pair's 2.5 mA a side.
       The notch bench measures the fundamental at the rated input in a
       transient; the datasheet rates the input and plots the notch
       against amplitude.
     - notch bench: rows notch_rated_typical and notch_rated_corners;
       `make amplitude`; tests/test_measure.py for the fundamental
   * - DR-15
     - The headroom bench gave about 100 mVppd at the pins, not 200.
     - moderate
     - The sources are sized for 200 mVppd at the pins, and the bench
       says that the amplitude is the pins'.
     - headroom bench; tests/test_headroom.py
   * - DR-16
     - The trim bench strobed 3 ns after a code change, where the logic
       waits a clock period.
     - moderate
     - The bench strobes one 20 ns period after each code change, as the
       logic does.
     - trim bench; tests/test_trim_timing.py
   * - DR-17
     - The shunt loops were probed in differential mode only.
     - minor
     - A common-mode Tian probe of each shunt loop, with its peak loop
       gain printed.
     - stability bench: row stage_cm_loop
   * - DR-18
     - The tap's level-shift cascode sat near triode at slow and -20 C.
     - minor
     - The cascodes are four 10/0.5 um devices; the bench prints the
       lowest VCE and the lowest cascode VDS - VDSAT.
     - headroom bench: rows hbt_vce and tap_cascode_margin
   * - DR-19
     - Four block benches ran in no configuration.
     - minor
     - The line bench became the drawn line's step bench, the comparator
       bench became a bench of the equalizer, and the tap and bias
       benches went.
     - signoff/delay_line.toml (line_step_overshoot); signoff/equalizer.toml
       (comparator_decisions)
   * - DR-20
     - CI had no margin on its time limits.
     - serious
     - The wake transient runs its clock in the event domain with the
       kit's default truncation tolerance; the notch bench sweeps its DC
       codes in one deck and its rated tones over two periods; the trim
       bench runs each sample in one deck. The line's tails are drawn
       with 20 um fingers, so its extraction carries 168 MOS instead of
       558, every operating point lowers gmin by 3 a step, and the two
       configurations run side by side. The trim transient runs on KLU
       and the notch and model decks skip the direct Newton attempt.
       Every run finished within half of its limit at 2f54014 (longest
       9.8 minutes), but CI took 2794 s with the model and flow benches
       and the faults, over the 30 minutes asked (design notes 5.7 and
       7.15). Since the test DAC and the weight reading, a wake run at slow
       can need its retry and more than 20 minutes, so its limit is 30
       minutes (design notes 11.4); this fix is not complete.
     - CI wall time and the table of bench CPU minutes in the README

5 Review of the built specification
===================================

The fourth review (DR-21 to DR-31) was taken on the built specification
(commit fefc2e2), and its second half on the plan for the notch of a
mismatched part that followed. Each row says what changed and which bench,
test or record shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-21
     - On ten mismatch samples at typical, the codes of the nominal model
       left notches of median 12.8, 16.0 and 18.4 dB at 4, 5 and 6 GHz,
       worst 5.5 dB, against 36.6 to 49.7 dB nominal. No row saw it.
     - serious
     - Each part measures its own weights on chip (weight calibration
       through the comparator and trim DAC, with a test DAC at the input
       buffer), and the model refits its DAC currents from those readings.
       The notch over mismatch is recorded with nominal and calibrated
       codes.
     - `make mismatch` (doc/mismatch.csv); calibration bench, row
       calibration_reading_error; logic bench
   * - DR-22
     - Noise was not a figure anywhere.
     - moderate
     - The notch bench runs .noise after each whole-circuit AC run and
       prints the output noise to 10 GHz, the input-referred density at
       300 MHz and the signal-to-noise ratio at the rated input.
     - notch bench figures; datasheet section 4.8; tests/test_measure.py
   * - DR-23
     - CI took 2928 s on 8 cores.
     - moderate
     - Not repaired. The 30-minute target stays open with the work on CI
       time (design notes 5.7 and 7.15); the weight reading's bench, the
       five-tap fit and the noise runs add to it (README).
     - CI wall time and the README's table
   * - DR-24
     - The stability bench carried the drawn line's wire loads as typed
       numbers, so a redraw left them stale.
     - minor
     - The stability bench is a command that reads every capacitor of the
       extracted line from the run's netlist, lumps them on each stage's
       nets, and fails when the line is not extracted.
     - stability bench; tests/test_wire_loads.py
   * - DR-25
     - The power bench stopped on the clock node of the logic's gate
       netlist at fast devices, 3.135 V and 85 C, and trim, feedthrough,
       power-down and headroom had not run at the crossings since the
       tails were redrawn.
     - minor
     - The gates' transient is taken again with a higher charge floor of
       the truncation error when it stops, and the power bench ran at
       every crossing. Every bench but the notch ran again at every
       crossing on the circuits with the test DAC, and the notch once the
       model was fitted in the DAC's current; at slow devices with fast
       passives the rated tone at 4 GHz did not settle and gave no figure.
     - power bench; tests/test_supply.py; crossed-corner record in the
       design notes, section 6
   * - DR-26
     - Active power had 6 % of margin at typical, and 267.8 mW at fast
       devices, slow passives, 3.465 V and 85 C.
     - minor
     - The test DAC takes 0.6 mW and the larger logic about 0.1 mW, within
       the typical limit, and the datasheet gives the power at the
       crossings (268.8 mW at most, with fast devices and slow passives).
     - active_power row; datasheet section 4.9
   * - DR-27
     - A shipped part has no route to codes measured at its pins.
     - serious
     - On-chip weight calibration, run on its own command, with a seventh
       current_dac as the test input at the input buffer.
     - calibration bench; logic bench; `make mismatch`
   * - DR-28
     - The fit copied tap 2 to five taps, mirrored negative codes, stopped
       on a 0.1 % mirror error, and splined weights through nine codes,
       though bits add in current and not in weight.
     - serious
     - Each tap and each sign are held as DAC currents (code 0 and each
       bit) through that tap's own compression law, and all five taps are
       fitted. The mirror check runs on nominal circuits only.
     - tests/test_fit.py; model and notch benches; `make mismatch`
   * - DR-29
     - Codes from one temperature drift at another (21.8 dB at 85 C for
       codes chosen at 27 C on a nominal part).
     - serious
     - Calibration readings correct the nominal fit at the temperature of
       use, and the record also scores codes from a 27 C calibration at
       -20 C and 85 C.
     - `make mismatch`
   * - DR-30
     - Matching by area cannot reach the 0.25 % rms that 25 dB on every
       sample needs.
     - serious
     - No area is added for matching; the calibration carries the notch,
       and the record states its result over ten samples.
     - `make mismatch`
   * - DR-31
     - The robust search assumed that middle codes spread most.
     - moderate
     - Spreads are taken in absolute weight, and no robust search or
       degeneration trade is made.
     - `make mismatch`
   * - DR-32
     - The power-down bench ran the synthesis netlist, while the routed
       block drew 14.9 uA.
     - serious
     - The bench runs the routed block. Input latches, an OR on the clock
       gate's clock and lean flow settings give 9.1 uA.
     - powerdown bench
