..
   ----------------------------------------------------------------------
   design_notes.rst      Design failures, their causes and fixes
   ----------------------------------------------------------------------

============
Design notes
============

Each entry below is a failure met while the first cut was designed and
assembled, with its cause and the fix that was made. Figures come from
``signoff sim`` runs of the named bench at the typical corner unless another
corner is named.

1 Delay line
============

1.1 Stage inverted
   The first stage netlist gave -180 degrees a stage. The series-pair
   collectors were crossed onto the shunt pair. Q1p's collector now drives
   ``shunt_p``.

1.2 Peaking from CE
   With CE of 20 fF in the stage and 24 fF in the buffer, the emitter zero
   sat near 9 to 12 GHz and gave 5 to 6 dB of peaking. CE is now 2 fF in the
   stage and 6 fF in the buffer.

1.3 Tail capacitance on the emitters
   Two 1 mA HV NMOS tails loaded each emitter with 10 to 50 fF, as much as the
   CE needed. RE is split around one tail, so the tail's drain sits on a
   common-mode node.

1.4 Buffer input pair near the VCE floor
   The input pair's VCE is VBE less the load drop's excess over 0.3 V less
   the swing, which gave 0.570 V at the slow corner and 85 C with a 400 ohm
   load. The load is 380 ohm and RE/2 is 350 ohm, which gives 0.593 V.

1.5 Too little delay for a deep notch
   At 9.2 ps a stage the codes that null 4 GHz leave only 0.18 of a full tap
   at 300 MHz even in an ideal filter. More CF alone over-damped the shunt
   loop, so four stages lost whole-circuit bandwidth quickly (8.49 GHz at
   typical and 7.40 GHz at the slow corner, both at 85 C). A tap capacitor
   CT of 19 fF lowers the loop's natural frequency and CF of 4.3 fF brings
   its Q back to a Bessel-like value, which gives about 12 ps a stage with
   9.4 GHz left at the slow corner and 85 C. CE stays at the smallest MIM,
   because its zero near 120 GHz only costs delay.

1.6 Line bench probing a port
   The line bench's power-down section read a stage's input through the
   stage's port name, which ngspice cannot probe. It reads the net of the
   level above.

1.7 Stray bench source
   An unused 500 uA source in the line bench showed as 500 uA of power-down
   current. It was removed.

2 Taps, summer and DACs
=======================

2.1 Weight law crushed by quad degeneration
   With 3 VT of degeneration on the quad and the same drop on the diodes,
   code 8 gave 9 % of full weight instead of 26 %. Degeneration makes the
   quad split a signal current by its small-signal emitter impedances, not
   by its DC current ratio, so the weight follows x / (1 + K (1 - x^2)) in
   the DAC fraction x. The degeneration is now 2 VT, which keeps the worst
   untrimmed feedthrough at 29.3 dB over 10 samples at every corner (the
   feedthrough bench), and every code's weight is fitted.

2.2 Level shift lost gain and bandwidth
   The 0.75 mA sink under the level-shift resistor put about 90 fF and its
   output resistance on the shift, for 13 % loss at DC and 1.4 GHz of
   bandwidth. The sink is cascoded, runs at 0.5 mA, and the 1 kohm shift
   resistor has 1 pF across it.

2.3 Bias mirrors floating
   The mirror diodes in the tap and summer sat on an inner node instead of
   the ``ib`` port, so the block was unbiased. They were rewired to ``ib``.

3 Bias, comparator and logic
============================

3.1 Swap switches reversed
   The comparator's swap PMOS were written with their terminals out of the
   kit's order (d g s b). The input bases sat 0.66 V low and VCE reached
   1.74 V. The terminals were reordered.

3.2 Redirection in a control block
   In an ngspice control block, ``let x = a > b`` takes ``>`` as output
   redirection, which wrote a stray file and spoiled the decisions. The
   comparison is written with ``gt``.

3.3 Double clock edges through the bridge
   An adc_bridge with in_low below in_high has an unknown band, so every
   clock edge passed through X, which Icarus counted as two rising edges.
   The sequence ran in 43 cycles instead of 87. in_low and in_high are both
   0.6 V.

3.4 Reset at time zero
   An asynchronous clear that is low from time zero gives the event-driven
   simulator no falling edge, so the flip-flops stay unknown. Every bench
   asserts the clear after time zero. Silicon is level-sensitive and is not
   affected.

3.5 Cell models in Icarus and Yosys
   The kit's whole cell Verilog gives about 200 Icarus warnings, and Yosys
   cannot parse it. Only the clock-gate model is taken for simulation, and
   synthesis writes its SPICE netlist through blackbox stubs made from the
   kit's SPICE subcircuit headers, with the supplies appended.

4 Assembly and benches
======================

4.1 Line schematic without its stage
   signoff reads one file a cell, so the delay line's schematic lacked the
   stage it instantiates. ``delay_stage`` is listed as a cell of its own.

4.2 Notch bench too slow
   The first notch bench solved a new operating point for every tap code.
   Each needed about 530 Newton iterations through dynamic gmin stepping
   (4.6 s), and the bench passed its 20 minute limit. The code is now one
   swept source decoded into bit levels, every magnitude is walked in one
   DC sweep, and at a corner without mismatch one tap stands for all five.

4.3 Shallow notch from a small low-frequency gain
   With 9.2 ps a stage, the codes that null 4 to 6 GHz leave only 0.04 to
   0.1 of gain at 300 MHz, against 0.47 for one full tap. A model error of
   1.3 % of a full tap then limits the notch to 17.7, 22.2 and 23.4 dB at
   4, 5 and 6 GHz. Two causes were found: the tap's phase moves with its
   weight, which a model of weight times one response misses (4 degrees at
   code 16), and the short delay. The tap model now carries the weight
   compression as a function of frequency, and the search ranks codes by
   depth with the model's own uncertainty added to the residue.

4.4 Newton never converges without gmin stepping
   Every block reached its operating point only through dynamic gmin
   stepping, and every step of a DC sweep fell back to it too. The kit's
   PSP build for ngspice has no voltage limiting, so current-fed diode
   nodes and flipped logic inputs throw Newton's iterates to NaN, and the
   npn self-heating node then fails on the NaN. No circuit change cures it.
   ``itl2=15`` makes failing steps give up sooner, which took one tap sweep
   from 29 s to 17 s, but it also caps each gmin step. Two trim samples of
   the first whole CI run (typical and slow, seed 4) then found no
   operating point at all, after 284 s, where the default reached it in
   6 s. ``noopiter`` had also lost the direct attempt that the cold corner
   needs in the trim bench. Both came back later for the model's decks
   only (7.10 and 7.11).
   Dynamic gmin stepping lowers gmin by a factor of 10 a step by default.
   With ``gminfactor=3`` each step converges more often, and the core's
   operating point took 671 Newton iterations instead of 857 and the
   tap block's code sweep 5283 instead of 6666 (typical, run by hand),
   so every configuration sets it.

4.5 Trim decisions each paid an operating point
   A decision run as its own transient spent 8 of its 13.5 s on the
   operating point. The trim bench runs one transient and halts it at the
   end of every decision, where the next codes are set.

4.6 Ideal steps at a halted transient
   Two trim samples of the first whole CI run stopped with "timestep too
   small" on the swap source, at the instant ``alter`` stepped it. Every
   code and control source of the benches now drives its pin through
   1 kohm, so an altered level arrives with an edge.

4.7 Whole-circuit transients with a data pattern
   A 600 ns transient with a 2.5 GHz input and the logic's gates had not
   finished after 13 minutes, because the input edges force picosecond
   steps through about 4000 MOS devices. Supply current hardly depends on
   the signal, so the power benches park the input.

5 Rated input, drawn line and review repairs
============================================

5.1 Notch lost at the rated input
   With a 200 mVppd sine at the pins, the quad's split moved with the signal
   current and the null of large against middle codes lost its balance:
   14.9 dB at typical against 32.8 dB at small signal (third review,
   DR-14). The attempts, each a ``signoff sim`` of the notch bench:

   - More pair current at 2 VT of quad degeneration (3 and 3.5 mA a side)
     gave 23.86 to 24.00 dB at typical, on the schematic line.
   - 1.5 VT of degeneration, six instances a device and 3.5 mA a side gave
     26.25 dB at typical on the schematic line, but 22.43 dB at typical and
     15.83 dB at fast and -20 C once the extracted line replaced it (CI run
     of 112cd3c), because the faster line's codes lean on larger weights.
   - The input buffer's RE/2 went from 350 to 560 ohm (gain 0.62 from
     1.0), so each tap's signal current is smaller against its bias:
     28.92 dB at typical, 26.00 and 32.02 dB at -20 and 85 C.
   - The same with the pair at 2.5 mA a side, to save 31 mW, gave 24.97 dB
     at typical, so the pair stays at 3.5 mA a side.

5.2 The extracted line is faster than its schematic
   With the extracted line, the last-tap bandwidth at typical and 85 C rose
   from 10.65 to 12.64 GHz and a stage's delay fell from 11.7 to 10.8 ps.
   Without its capacitors the extracted netlist matched the schematic. The
   tracks of emitter_p and emitter_n run side by side and add 2.36 fF
   across the stage's 2 fF CE, which moves its zero down; and the
   common-centroid order makes shunt_p to emitter_n 1.72 fF against 0.78 fF
   for its mirror. The estimated wire loads that the schematic carried
   inside the line (dropped when it was drawn) had slowed it more than the
   real wiring does.

5.3 Wake transient stopped at slow
   The CI run of 112cd3c lost the wake bench at slow and one more corner
   to "timestep too small" at 1.61 us, and the first whole run with the
   drawn line lost it at slow at 2.19 us, where the third search loads
   every tap code at once. Each time ngspice named a device of the bench's
   limiting-amplifier load, but the load was not the cause. Runs of the
   same deck without the load's self-heating, with its collector resistors
   halved, with trapezoidal integration, with hysteresis at the
   comparator's bridge, with 150 ps or 1 ns DAC edges, and with a charge
   floor of 3e-14 all stopped, at 2.19 us or, with 1 ns edges, at 1.83 us.
   Only ngspice's own charge floor (chgtol of 1e-14, the other benches
   raise it to 1e-13) ran through, at about twice the cost, with the kit's
   note that its temperature limiting had received a NaN showing where the
   Newton iterates went. The wake bench became a command that runs the
   deck with one floor, and again with the other if it stops short, as the
   trim bench does (the order is given below). With the finer floor, Icarus's shim
   reports an "Error: time reversal" of a few picoseconds when ngspice
   rejects a time point; the run goes on, the bench passes that one line
   and prints how often it came (shim_time_reversals), and every other
   error still fails the run. A CI run of 85496b5, stopped before its end
   because of the trim case below, showed the fast corner stopping with
   ngspice's own floor at 0.73 us, on the comparator's clock level shifter
   (ck_b), and being taken again with the raised floor, so neither setting
   holds at every corner and the retry stays. The trim bench echoed
   ngspice's message when it retried (slow, sample 2, in the same run),
   which signoff takes as a failed run; both benches now leave that
   message in their logs and show the retry in their settings figure.

   The CI run of ce41dc0 still lost the wake rows at typical (both floors
   stopped at 2.19 us) and fast (0.73 and 0.95 us); slow ran with
   ngspice's own floor. Decks of that run, rerun by hand, gave the table
   below. Only gear with the raised floor and a 0.5 ns step limit ran
   through at every corner (1.731 us at each; 0.90 and 0.96 mV at typical
   and slow), so the deck now limits its step to 0.5 ns and the bench
   tries the raised floor first. In the CI runs of a09ef62 and 62e35a4
   it ran through at every corner with the raised floor.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - Setting
        - typical
        - slow
        - fast
      * - gear, ngspice's floor
        - stops, 2.19 us
        - runs
        - stops, 0.73 us
      * - gear, chgtol 1e-13
        - stops, 2.19 us
        - not run
        - stops, 0.95 us
      * - trapezoidal, chgtol 1e-13
        - stops, 1.73 us
        - stops, 2.19 us
        - runs
      * - gear, chgtol 1e-13, 0.5 ns step
        - runs
        - runs
        - runs
      * - gear, chgtol 1e-13, gmin 1e-11
        - not run
        - not run
        - stops, 0.13 us
      * - gear, chgtol 1e-13, no bypass
        - not run
        - not run
        - stops, 0.95 us

5.4 Line step row judged the undrawn blocks
   The first step bench of the drawn line ran the whole core, so its row
   was met only "on the schematic" of the buffer, taps, DACs, summer and
   bias, which are not drawn. The bench now drives the line alone through
   the buffer's 380 ohm loads and followers, and loads each tap point with
   a tap's input (benches/tap_input.sp, whose sizes a test ties to
   gilbert_tap.sp). The sharper step gives 10.3 % of overshoot at typical
   and -20 C, where the whole core gave 4.2 %.

5.5 Common-mode loop of the shunt pair
   The peak common-mode loop gain of the shunt loops was 0.5474 at the fast
   corner and -20 C on the stage schematic without wire loads, and 0.5245
   with the extracted wiring, against at most 0.5 (row stage_cm_loop). The
   2 mA tail's drain capacitance sat on the shunt pair's emitters and
   lowered the common-mode tail impedance near 16 GHz, where the loop
   peaked. A 150 ohm rppd (rtail3) now lies between the emitters and the
   tail's drain, and the differential path is unchanged because the tail
   is a common-mode node. The drawn line carries half of it on each side,
   with both drain buses joined across the axis so that LVS merges the
   halves. The ``signoff sim`` of the stability bench at fast, with the
   wire loads of the new extraction, gives a peak of 0.3633 at -20 C
   (now near 10 GHz) and a phase margin of 76.41 degrees. The same bench
   at typical and slow peaks at 0.3655 at most (typical, -20 C).

5.6 Extraction slows every transient
   Magic extracts each finger of a multi-finger MOS as a device of its
   own. With the tail halves drawn as 20 fingers of 5 um, the drawn line
   carried 558 MOS where its schematic has about 50, and a trim sample
   took about 5 minutes where the schematic line took 3.3. Joining
   parallel fingers of the extraction into one device with m set made
   the wake bench's operating point fail at slow, so that was dropped.
   Every tail half is now drawn as 5 fingers of 20 um with the same width
   and length, and the extraction carries 168 MOS. The reference keeps
   its 5 um fingers, so the tails copy it about 2 % low at 27 C and 4 %
   low at -20 C. The line's step, loop and bandwidth figures still meet
   their rows (README).

5.7 CI over its time target
   CI took 3309 s (ce41dc0), 3190 s (c918181), 3359 s (a09ef62) and
   2856 s (62e35a4, with gminfactor) on 8 cores, against the 30 minutes
   that DR-20 asks. The benches' runs share the 8 cores, and a run under
   that load took about 1.5 times as long as alone (a trim sample 5 to 6
   minutes against 3.8). The trim's 30 samples, each 18 decisions at the
   logic's timing, were 40 % of the CPU time, and the wake runs (10.6 to
   15.5 minutes) start only after every trim sample has, so they set the
   end. The attempts are listed below.

   - Fewer extracted MOS (5.6). Alone, a trim sample fell from 300 to
     229 s and a wake run from about 14 to 10 minutes, but the CI run of
     a09ef62 spent 402 CPU minutes against 415 before.
   - KLU (``.options klu``) factored four times faster, but the tap block
     and the headroom transients lost their operating point on singular
     matrices of the kit's compiled devices. Not used.
   - Node sets from an earlier operating point converged in 13 Newton
     iterations instead of 857, but ngspice spends about 0.6 s an iteration
     on them in this core, and a set of 137 top nodes fell back to gmin
     stepping. Not used.
   - Codes ramped through the tap block's DC sweep, to keep Newton on
     continuation, fell back to gmin stepping at every code all the same.
     Not used.
   - ``gminfactor=3`` (4.4) cut the operating points' Newton iterations by
     about a fifth. Kept.
   - A 1 ns step limit on the wake transient ran at typical and slow in
     7 minutes, and stopped at fast at 0.945 us. The limit stays 0.5 ns.
   - The feedthrough deck reads its logic level from a parameter and saves
     one operating point of eleven; the two configurations run side by
     side. Kept.

   The target needs about half of today's CPU time, which the locked
   samples and corners and the kit's device models leave no room for in
   these benches. The README gives the last run's table.


6 Crossed corners
=================

The locked corners move process, supply, temperature and every device
family together. signoff/crossed/corners.toml crosses them where the
specification's ranges allow, and each block's shortest bench ran once at
each crossing (``signoff run signoff/crossed/corners.toml`` on the circuits of
commit 83268f7, then ``signoff sim`` of feedthrough, trim and wake for the
runs that the first pass left out). After the tails were redrawn (5.6), the
notch, bandwidth, stability, wake and power benches ran again at every
crossing on commit 949e419 (``signoff sim signoff/crossed/corners.toml notch
wake power bandwidth stability``). The crossings are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - Devices
   * - slow_cold_high
     - ss
     - 3.465 V
     - -20 C
     - res, cap and hbt wcs
   * - fast_hot_low
     - ff
     - 3.135 V
     - 85 C
     - res, cap and hbt bcs
   * - slow_devices_fast_passives
     - ss
     - 3.135 V
     - -20 C
     - hbt wcs, res and cap bcs
   * - fast_devices_slow_passives
     - ff
     - 3.465 V
     - 85 C
     - hbt bcs, res and cap wcs

The worst figure of each bench over the crossings is given in the table
below, from 949e419 where it ran again and from 83268f7 otherwise. No row
that was measured missed its limit.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 28

   * - Figure
     - Limit
     - Worst
     - Where
   * - Notch, small signal
     - at least 18 dB
     - 33.19 dB
     - fast_hot_low (949e419)
   * - Notch, 200 mVppd at the pins
     - at least 18 dB
     - 27.42 dB
     - fast_hot_low (949e419)
   * - Last-tap bandwidth
     - at least 7 GHz
     - 11.81 GHz
     - slow_cold_high (949e419)
   * - Feedthrough, 10 samples a crossing
     - at least 26 dB
     - 29.73 dB
     - slow_devices_fast_passives, sample 7 (83268f7; the bench has no line)
   * - Trimmed offset, 3 samples a crossing
     - at most 5 mV
     - 1.97 mV
     - fast_devices_slow_passives (83268f7)
   * - Wake-up time
     - at most 2 us
     - 1.731 us
     - every crossing (949e419)
   * - Offset at the end of the wake-up run
     - at most 5 mV
     - 1.38 mV
     - slow_cold_high (949e419)
   * - Power-down current
     - at most 10 uA
     - 6.93 uA
     - fast_devices_slow_passives (83268f7)
   * - Active power (held at typical only)
     - reported
     - 267.8 mW
     - fast_devices_slow_passives (949e419)
   * - Largest VCE
     - at most 1.5 V
     - 1.436 V
     - slow_cold_high (83268f7)
   * - Cascode VDS - VDSAT
     - at least 0.05 V
     - 0.494 V
     - slow_devices_fast_passives (83268f7)
   * - Shunt-loop phase margin
     - at least 45 deg
     - 78.5 deg
     - slow_cold_high (949e419)
   * - Common-mode loop peak
     - at most 0.5
     - 0.377
     - fast_devices_slow_passives (949e419)

Some runs gave no figure, because ngspice stopped with a timestep too
small. They are listed below.

- Active power at fast_hot_low: the gate netlist's transient of the power
  bench stops on the clock node (at 6.6 ns on 83268f7, again on 949e419).
  At slow_cold_high, where the core's transient found no operating point
  on 83268f7, it ran on 949e419 (253.2 mW).
- Wake-up at fast_devices_slow_passives: on 83268f7 both settings of the
  wake bench stopped at 0.124 us, in the settle phase. On 949e419, with
  the 0.5 ns step limit, the raised charge floor stopped at 0.125 us and
  ngspice's own floor ran through (1.731 us, 0.57 mV).
- Wake-up at fast_hot_low with the first deck, at 0.947 us. The wake bench
  as a command then ran through (1.731 us, 0.49 mV).
- Trim sample 3 at slow_devices_fast_passives stopped with the raised
  charge floor and finished with ngspice's own (0.15 mV), but the bench
  echoed ngspice's message, so signoff voided the run. The bench now
  writes that message only to its log and shows the retry in
  trim_settings.

Active power reached 267.8 mW with fast devices, slow passives, 3.465 V and
85 C, above the 260 mW that the specification holds at the typical corner
only. At typical it is 247 mW. Trim, feedthrough, power-down and headroom
were not run again on the redrawn tails; feedthrough has no line in its
bench.

With the test DAC and the logic's weight reading in place (circuits of
commit 8962bbb), every bench but the notch ran again at every crossing
(``signoff sim signoff/crossed/corners.toml bandwidth power powerdown
stability headroom trim feedthrough wake -j 3``, 83 minutes on three
cores), the power bench once more on commit f5574c9 after its gates were
given a second charge floor (11.3), and the notch on the same commit. The
worst figures are listed in the table below. Every row that the
specification holds at the crossings was met. Active power is the
specification's at typical only and is reported here.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 28

   * - Figure
     - Limit
     - Worst
     - Where
   * - Last-tap bandwidth
     - at least 7 GHz
     - 11.246 GHz
     - slow_cold_high
   * - Feedthrough, 10 samples a crossing
     - at least 26 dB
     - 28.478 dB
     - slow_devices_fast_passives, sample 3
   * - Trimmed offset, 3 samples a crossing
     - at most 5 mV
     - 1.722 mV
     - fast_hot_low, sample 1
   * - Wake-up time
     - at most 2 us
     - 1.731 us
     - every crossing
   * - Offset at the end of the wake-up run
     - at most 5 mV
     - 1.386 mV
     - slow_cold_high
   * - Power-down current
     - at most 10 uA
     - 8.70 uA
     - fast_devices_slow_passives
   * - Active power (held at typical only)
     - reported
     - 268.8 mW (223.0 to 268.8)
     - fast_devices_slow_passives
   * - Largest VCE
     - at most 1.5 V
     - 1.4608 V
     - slow_devices_fast_passives
   * - Cascode VDS - VDSAT
     - at least 0.05 V
     - 0.480 V
     - slow_devices_fast_passives
   * - Shunt-loop phase margin
     - at least 45 deg
     - 78.61 deg
     - slow_cold_high
   * - Common-mode loop peak
     - at most 0.5
     - 0.3766
     - fast_devices_slow_passives

The notch bench, with the model fitted in the DAC's current, gave the
figures in the table below (``signoff sim signoff/crossed/corners.toml
notch -j 3`` on commit f5574c9). At slow devices with fast passives it
gave no figure: the rated-input transient at 4 GHz failed the bench's own
check that the last period agrees with the whole record within 2 %,
because the tone left at the output of a deep notch is small against the
settling that remains. That crossing's notch is not recorded on this
design.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Crossing
     - Notch, small signal
     - Notch, 200 mVppd
     - Worst target
   * - slow_cold_high
     - 36.890 dB
     - 33.930 dB
     - 5 GHz
   * - fast_hot_low
     - 37.033 dB
     - 29.558 dB
     - 6 GHz and 4 GHz
   * - fast_devices_slow_passives
     - 36.482 dB
     - 28.360 dB
     - 5 GHz and 4 GHz
   * - slow_devices_fast_passives
     - no figure
     - no figure
     - tone at 4 GHz not settled

The power bench's gates stopped with a timestep too small at three
crossings on the first pass, with the larger logic of the weight reading,
and ran at all four once a stopped run was taken again with the next
charge floor (fast_devices_slow_passives needed the second). The largest
VCE rose from 1.436 V to 1.461 V, now at slow devices with fast passives.


7 Model, logic flow and channel
===============================

7.1 Clock period read as zero by the flow's synthesis
   The constraints gave the clock period through a Tcl variable of their
   own, and the platform's synthesis script reads only ``clk_period`` or a
   literal ``-period``, so synthesis ran against a period of 0. The
   constraints now set ``clk_period``.

7.2 Slow routing on the platform's tracks
   With the platform's routing tracks, pin access in global routing took
   206 s instead of 38 s. The flow now makes tracks at 0.48 um by 0.42 um
   on Metal1 to Metal5 and takes a layer adjustment of 0.3 with the
   platform's routing script left out.

7.3 Hold buffers and routing passes
   The first run took 372 s and inserted 103 hold buffers at 50 endpoints,
   and detailed routing needed five passes against 243 Metal2 violations
   beside Via1 pads. One site of padding beside each cell, a hold
   uncertainty of 0.05 ns and a 2 ns minimum delay on the comparator input
   left 61 buffers and four passes. A denser floorplan (55 %) routed more
   slowly and was dropped, and via-in-pin on Metal1 stopped the router
   (DRT-0073).

7.4 Clock root over its fanout
   At 100 um between clock buffers the root drove 16 leaf buffers against
   Liberty's fanout of 8. The flow now spaces them 50 um apart.

7.5 One corner in the flow's final report
   The flow's own final report gives the worse corner only, and this
   OpenROAD build has no ``-corner`` option on ``report_worst_slack``. A
   hook at the end of the final report writes the worst setup and hold
   slack of each corner, and the flow bench checks it against the flow's
   own figures.

7.6 Channel codes chosen for gain, not for the eye
   A coordinate descent on the absolute eye height set every tap to +31,
   and one on height over level favoured tiny or inverted levels and stopped
   in local optima (0.28 against 0.66 of the level at fast and -20 C). The
   search now solves a linear program for the eye height, less a 2 mV
   margin, over the eye's level at each sampling offset, and then tries
   every code within two steps of its answer. A least-squares fit to the
   channel's inverse drifted to the gain floor, where rounding closed the
   eye, and was dropped.

7.7 Ladder synthesis lost its coefficients
   The continued fraction of the fibre's Bessel-Thomson ladder dropped
   exactly-zero terms and its coefficients fell to 1e-54. It now works in
   units of the rms width, removes cancelled terms itself and checks the
   far termination.

7.8 S-parameter ports in place of AC runs
   One S-parameter sweep with series and shunt ports at every break would
   have solved the stability bench's sixteen injections at one operating
   point, and one S-parameter point with a port at each tap input would
   have given the feedthrough of all five taps at code 0 from one operating
   point instead of five. At typical neither had finished after 15 CPU
   minutes in ngspice's S-parameter analysis, against about three minutes
   for the stability bench's AC runs with their operating points and one
   for the feedthrough bench's, so both benches keep their AC runs.

7.9 KLU in the transients
   KLU factors the core about four times faster than ngspice's own solver,
   and it gave the same trim codes and offsets on two samples at typical
   and two at slow, in about three quarters of the time. The trim bench
   runs it first with each charge floor and falls back to the default
   solver. The wake transient with KLU stopped with a timestep too small
   at 0.73 us at typical, where the default solver runs through, so the
   wake bench keeps the default solver. KLU also found no operating point
   for the notch bench's tap block and the headroom bench (4.4, 5.7), so
   the configurations keep the default solver.

7.10 Direct Newton attempt spent in vain
   In the notch bench's block decks and whole-circuit deck, the direct
   Newton attempt before gmin stepping failed at every one of the seven
   corners and temperatures and spent its 100 iterations each time.
   ``.option noopiter`` in those decks and in the model bench's took the
   core's operating point from 411 to 311 iterations and the tap sweep from
   5283 to 4262, with the same results. The trim, wake and headroom benches
   keep the direct attempt.

7.11 Model bench slow at fast
   The core's operating point took about 960 Newton iterations at fast,
   against about 315 at typical. A gmin step that gives up after 30
   iterations instead of 50 (``itl2=30``) took it to about 410 at fast and
   420 at slow, and a deck that stops with it runs again with ngspice's own
   limit. gminfactor 2 to 10, KLU, a transient operating point, fixed gmin
   steps and source stepping all did worse. ``itl2=30`` saved only 10 % on
   the tap sweep and nothing on the core at typical (840 iterations against
   860), so it stays in the model bench's core deck.

7.12 Parallel decks in one bench
   Running the model bench's core cases beside its fit, two ngspice runs
   at once, cut its wall time but raised its CPU time by about 35 %, so the
   bench runs its decks one after another.

7.13 OpenVAF and the model's parameters
   OpenVAF has no array parameters, so each tap's weight table is 62 scalar
   parameters read through a case statement, and the code is an instance
   parameter, which needs ``(* type="instance" *)``. A compression fit of
   order zero was a complex mean, which a time-domain model cannot carry.
   It is now real, although every fit so far chose order one.

7.14 Smaller failures of the channel record
   The failures below were met while the channel record was built, and
   each was fixed as given.

   - Trying every neighbour code at all 384 sampling offsets needed 1.2 GB.
     The neighbours now run in batches of 256, within one bit of the best
     offset.
   - A tap left at code 0 divided its shape by a zero weight. Such a tap
     now uses its full-code shape.
   - Finding the record's latency with ``numpy.correlate`` took 3.7 s a
     record. It now correlates by FFT.
   - The model-only transient used ``{vdd-0.3}`` with no corner header to
     define it. The model has no common mode, so its source sits at 0 V.
   - The record read its commit after opening its own output, so a clean
     tree showed local changes. The commit is read first.
   - The first eye plot was 136 kB. One pattern drawn with a 64-colour
     palette brought it to 37 kB.

7.15 CI still over its time target
   With the model and flow benches and the three new faults, CI took
   2942 s on 8 cores (86832c4) and 2794 s once the notch runs below were
   shared (2f54014), against 2856 s before them (62e35a4) and the 30
   minutes that DR-20 asks. In the second run the rows took 2281 s and the
   faults 487 s after them, because signoff runs each fault's row at every
   corner once the rows are done, and the circuit fault's row is the model
   bench. The changes below were kept.

   - KLU in the trim transient (7.9) took the trim's 30 samples from 150
     to 87 CPU minutes.
   - ``noopiter`` in the notch and model decks (7.10) took the notch bench
     from 52 to about 44 CPU minutes over its seven runs.
   - The row of the Verilog-A model's agreement first ran the notch bench
     at slow and fast a second time, because it gave no temperatures; it
     now shares the other rows' runs.

   The changes below were tried and dropped: S-parameter ports in the
   stability and feedthrough benches (7.8), KLU in the wake transient and
   the AC benches (7.9), ``itl2=30`` beyond the model bench (7.11),
   ngspice's transient operating point (``optran``), which stopped on the
   npn's temperature node, and fixed gmin or source stepping, which found
   no operating point. About 600 operating points remain in a run, each
   taking 400 to 900 Newton iterations through gmin stepping on the kit's
   devices, and the locked rows fix the runs.

8 Model in the DAC current and the mismatch record
==================================================

8.1 The law alone misses codes near full weight
   The model now holds each tap's DAC as its code-0 fraction and one
   current step for each bit and sign, mapped through the tap's own law
   x / (1 + K (1 - x^2)). With the design's steps, that law left up to
   3.9e-3 of full weight against tap 2's DC sweep at typical (codes 8 to
   31, other taps at code 0), where the notch needs about 1e-3. Fitting the
   ten steps freely to the eleven bit states matched them to 1e-9 but missed
   codes 27 to 30 by 1 %. Each tap's law now carries three odd terms
   (x^3, x^5, x^7), the steps keep their design values on the nominal
   circuit, and the DC runs add codes 24 and 29. Codes 8 to 30 then follow
   within 1.2e-4 of full weight.

8.2 Taps load each other at the summing node
   Tap 2's gain at +31 read 0.33432 with the other taps at code 0 and
   0.33538 with them at full code, and 0.33449 with them at 16. The other
   taps' loading of the summing node grows with their ``|x|``, by about
   ``-8.4e-4 |x|^3`` each at typical. It scales every tap alike, so a notch does
   not see it, but the DC runs set all five taps to one code to share an
   operating point, which would have read full code 0.3 % high against the
   bits. One more operating point with unequal codes (31, 16, -31, -16, 8)
   measures the loading, and every gain is referred back to the other taps
   at code 0. The AC runs keep the other taps at code 0.

8.3 Code steps in a DC sweep are not cheap
   Stepping the codes of the tap block in one DC sweep cost about 390
   Newton iterations a code, more than a fresh operating point (289),
   because every step fell back to gmin stepping. Ramping the bit levels
   in four or ten steps a code still cost 150 and 65 iterations a point.
   Five tap blocks in one deck took 7.7 times one block's operating point
   and 8 times its parsing. The taps' deck therefore sets all five taps to
   each code in turn and steps their inputs one after another, so one
   operating point serves five taps, and the input steps are one-sided
   (six points instead of ten). ngspice computes an operating point before
   every AC run even with ``noopac``, because the circuit is not linear,
   so each tap's AC run at codes 0, 16 and 31 costs one.

8.4 Single-bit readings and full-code weights
   The law's slope in x rises from 1 / (1 + K) at code 0 to about
   (1 + 2K) at full code, so a step error that a single-bit reading leaves
   at 0.4 % of full weight grows by about seven times at codes near 31,
   where the notch codes sit. On a synthetic part with 1 % per bit and
   readings at their mean value, the calibration restored notches of 31 to
   35 dB from 6 to 16 dB. With sixteen dithered pairs (about 3 counts of
   noise a reading) it made them worse, because the 62 corrections follow
   the noise of 55 readings. Each DAC's steps are held to their design span
   (every unit but the standing pair is in one step of each sign), because
   the readings alone cannot split a tap's path gain from the size of its
   steps, and a wrong split is worst at full code. The dithered case stays in tests/test_model_calibration.py as an expected
   failure. Readings of full code, or more pairs, are needed before the
   record can meet its goal.

8.5 Fitting five taps costs about two CPU minutes more a fit
   Run one after the other on the same loaded machine (typical), the old
   tap deck (tap 2 alone, ten DC codes and five AC runs) took 102 s of CPU
   and the new deck of five taps (sixteen DC operating points and fifteen
   AC runs) 217 s, with 12 s for the line in both. A fit thus grew from
   114 s to 229 s, against the 1.5 minutes that were allowed. Each DC
   state costs about 440 Newton iterations and each AC run about 290, and
   the AC runs at code 0 and 16 (ten operating points) are the part that
   a shared tap response would save.

8.6 Planted tap fault passed the DC gain row
   With tap 0's bias mirror at a tenth of its width, tap 0 is fitted from
   its own run and the model follows it (0.087 dB against the core, model
   bench at typical on the faulty copy). The first row on the model, the
   five full-scale DC gains within 1 % of their median, read 0.97 % on the
   faulty copy against 0.16 % on the clean one, so it passed. Earlier the
   fit had also stopped on the faulty copy, because tap 0 fitted K = -0.004
   and the fit took K below zero as unphysical. A starved tap now fits K
   down to -1, and the row holds each tap's fitted full-weight response up
   to 6 GHz within 0.2 dB of the median, where the faulty tap 0 lies 2.9 dB
   off and the clean taps at most 0.025 dB.

8.7 Calibrated codes of a mismatch sample
   The record failed every sample on purpose while the calibrated codes
   were missing. Each sample now takes its 55 readings through the shared
   sequence's arithmetic on 113 operating points of its own whole core, run
   in one DC sweep with KLU and noopiter. The sweep holds the all-zero row,
   the trim DAC's ten one-bit codes, and every tap at code 0 and at each of
   its ten one-bit codes with the test DAC at plus and minus 31, the other
   taps at code 0. The sample's trim transfer is built from its one-bit
   codes as in the reading bench. The comparator's offset is the
   preamplifier's differential output at the row nearest zero, divided by
   the preamplifier's gain from the .noise run, so the latch's own offset
   is left out. The dither is the comparator's noise from the same run,
   drawn reading by reading from numpy's default_rng seeded with the
   sample's seed. The readings are written in the table format of
   ``make codes CALIBRATION=`` and read back through it, and the nominal
   fit corrected by them gives the codes that the sample's whole-circuit AC
   scores beside the nominal ones.

   A 27 C calibration is also scored at -20 C and 85 C. Its corrections
   (DAC currents and path gains) are laid on the nominal fit of the same
   corner at that temperature, which ``make mismatch`` stores by running the
   notch bench at typical -20 C and 85 C before the samples. The sample's
   AC runs there use a copy of its header with only the .temp line changed,
   so the seed keeps its mismatch draws. A missing fit leaves those rows
   empty with the reason, and fails the sample.

8.8 Calibrated codes deepen no notch of the first sample
   On sample 202600002 at typical 27 C (commit aef93b9) the calibrated codes
   left 7.1, 10.9 and 14.3 dB at 4, 5 and 6 GHz, against 11.7, 17.5 and
   24.1 dB with the nominal codes, while the corrected model predicted 33.1,
   40.9 and 52.4 dB for its own codes. Its readings matched the model to
   4.4 counts rms, where a tap's reading at bit 16 is about 300 counts.

   The sample's operating-point table was then taken further by one-off
   scripts kept outside the project, on the bench code of commit 92b19a0.
   Against the operating-point difference that each reading measures, on
   the same ruler and offset, the readings erred by 6.8 counts rms and 14
   at most. Replayed with 256 dithered pairs a reading in place of 16 and
   scaled back to 16 pairs, the readings matched the model to 1.4 counts
   rms, and the path gains stayed within 0.03 of the 16-pair fit (0.93 to
   1.10). The codes of that fit, scored by the same whole-circuit AC, left
   10.4, 13.3 and 15.0 dB, still below the nominal codes, against a
   predicted 33.7, 43.4 and 42.3 dB. The dither that the model assumes
   (0.303 of a trim step) against the sample's own (419 uV over a 1.333 mV
   step, 0.315) changed no code at 5 and 6 GHz and gained 0.25 dB at 4 GHz.
   The reading noise is therefore not the main cause. The corrected model
   misplaces weights near full code, where every notch code of this sample
   lies, although it matches the single-bit readings, which agrees with
   8.4. Readings of codes near full weight are the next step, and the
   shared sequence is unchanged here.

8.9 A 27 C calibration at -20 C on the first sample
   The same sample's 27 C readings were laid on the nominal fit at typical
   -20 C (notch bench at typical -20 C, stopped once it had stored its fit)
   and scored by the sample's whole-circuit AC at -20 C, through the
   record's own functions called from a one-off script on commit 763af00.
   They left 0.9, 5.9 and 10.5 dB at 4, 5 and 6 GHz, and the nominal codes
   of the -20 C fit 3.7, 9.9 and 17.4 dB. Both are below the sample's
   figures at 27 C, and the calibration again loses to the nominal codes.
   The record's own run at -20 C and 85 C is not made yet.


8.10 Reading levels from the line's AC fit
   A calibration of the nominal circuit, which should leave every path
   gain at 1, gave 0.932, 0.950, 0.982, 1.052 and 1.069 for taps 0 to 4
   (typical 27 C, the nominal core's 113 operating points through the
   record's arithmetic, one-off scripts outside the project on commit
   e7ced75). Every state of tap k read about 4.3 % a tap more against the
   prediction. The prediction took each tap point's level in a reading
   from the line's AC fit at DC, 1.008 to 1.038 against tap point 0, but
   on the operating points with the test DAC at +31 the tap points stand at
   1.052, 1.107, 1.164 and 1.223 times tap point 0. A current of 10 uA into
   tap point 0 gives the same 1.056 a stage on the operating points, while
   an AC run from that current gives 0.967 at 1 kHz, 0.967 to 1.01 between
   1 and 70 MHz and about 1.01 up to 1 GHz. The kit's HBT models carry
   self-heating (rth about 11 kK/W and cth about 0.43 pF for one npn13G2,
   a 5 ns thermal time constant), which places a thermal pole in that
   band; why the 1 kHz AC run differs from the operating points was not
   found, and no transient was run to tell them apart. The readings take
   microseconds and are replayed on operating points, so the operating
   points are their levels. The line run now adds six operating points
   with the test DAC at +31 (every tap at code 0, then each tap alone at
   code 16), and the fit stores each tap point's reading level as the
   output's step over the DC fit's step for that tap at tap point 0's
   level. The levels are 1.006, 1.059, 1.115, 1.173 and 1.233 at typical
   27 C, 1.008 to 1.428 at -20 C and 1.004 to 1.024 at 85 C, and 1.007 to
   1.479 at fast -20 C (the stored fits of ``make mismatch`` at commit
   e1ec9a2). The nominal circuit's
   calibration then gives path gains of 0.994 to 1.003.

8.11 Reading noise
   With the levels mended, the first sample (seed 202600002, typical 27 C)
   calibrated from readings of 16 pairs left 13.9, 17.6 and 24.0 dB at 4, 5
   and 6 GHz, against 11.7, 17.5 and 24.1 dB with the nominal codes, and the
   nominal circuit's own calibration left 19.7, 20.8 and 26.7 dB where its
   nominal codes give 37.6 to 39.1 dB (one-off scripts on the stored
   operating points, levels computed from the nominal table, whole-circuit
   AC of each code set). One reading of 16 pairs carries about 4 counts of
   noise, 1.5 % of the largest bit, and five bits add up at full weight.
   The link's software therefore starts each tap and state several times
   and averages the results (REPEATS in the shared sequence), which is one
   reading of that many times 16 pairs in noise and needs no change of the
   logic. On the committed levels (commit e1ec9a2) the nominal circuit's
   own calibration left 24.8, 26.3 and 29.5 dB with 16 repeats, 29.8, 40.0
   and 37.6 dB with 64 and 38.8, 40.0 and 39.1 dB with 256. REPEATS is 64,
   so that the reading noise lies well below the record's goal on a part
   without mismatch. This is attempt 2 of the record's goal.

8.12 Single-bit states leave full weight loose
   On the first sample the calibrated codes left 24.2, 21.4 and 23.5 dB
   with 16 repeats, 20.5, 22.7 and 24.3 dB with 64 and 20.1, 20.7 and
   23.5 dB with 256: the sample did not follow the nominal circuit once the
   noise was gone. With 256 repeats the readings were matched to 0.25
   counts rms, yet the corrected model missed the sample's single-tap
   responses at 300 MHz by +2.2 % (tap 0), -2.3 % (tap 2) and +2.5 %
   (tap 3) of their size near full code, where the nominal model had
   missed taps 0 and 2 by less than 1 %. On the synthetic part of
   tests/test_model_calibration.py, 64 repeats left 18.7, 37.5 and 30.6 dB.
   Both agree with 8.4: eleven states of single bits fit each tap's twelve
   corrections (code 0, ten steps and the path gain) only through the
   spreads that hold them, and the direction that the bits do not see
   moves the weight most at full code.

8.13 Full-code states
   Two more states a tap, code +31 and code -31, each read against code 0
   of the same tap like a bit, measure the weight where the notch codes lie
   (STATES in the shared sequence, states 11 and 12 of cal_state). On the
   first sample, with 64 repeats, the calibrated codes left 30.4, 26.3 and
   28.1 dB (the sample's operating points with the twenty new rows added,
   one-off script on the code of commit 087cf8a), the nominal circuit's
   own calibration 37.6, 38.0 and 49.4 dB (its nominal codes at 4 and
   5 GHz), and the synthetic part 28.1, 33.4 and 40.6 dB. The dithered
   synthetic case of tests/test_model_calibration.py, an expected failure
   since 8.4, now passes and is an ordinary test. The 65 states of a
   calibration take 97.2 ms. On the nominal circuit the KLU sweep of the new rows stopped
   at tap 4's code -31 with the test DAC at +31 (timestep too small in the
   operating point), and ngspice's own solver, which the sweep falls back
   to, passed it. This is attempt 3 of the record's goal.

8.14 Whole-circuit run of a sample stopped at fast -20 C
   On sample 202600001 at fast -20 C (record of commit 087cf8a) the
   operating point before the second code set's AC run failed (gmin and
   source stepping, then the transient operating point, all stopped; the
   node voltages were NaN), after 14 minutes. ngspice went on and wrote
   the previous code set's response under the new name, and the log's
   error line failed the sample, so no wrong figure entered the record, but
   the sample left nothing. A sample's whole-circuit run now runs each
   code set in a deck of its own when the shared run stops, and once more
   with Newton tried directly before gmin stepping, and a code set that
   still stops is kept in the record as not run with its reason.

8.15 Full-code readings clip at fast -20 C
   At fast -20 C the reading levels reach 1.48 at tap 4 (8.10), and a
   mismatched tap at full code also moves the output's offset by up to 12
   trim steps. On sample 202600003 the untrimmed output with taps 2, 3 and
   4 at full code and the test DAC at 31 reached -32.9, -31.8 and -32.1
   trim steps, beyond the 31 steps that a search can count, so those
   readings saturate. The prediction of a reading counts the saturation,
   so nothing is misread, but those states then bound the weight instead
   of measuring it, and that sample's calibrated 4 GHz notch was 8.3 dB.
   A lower test code for every state (about 20 of 31 keeps the largest
   output seen below 22 steps) is the next step; it was not taken here.

8.16 Calibration fit without an end
   The calibration fit had no bound on its evaluations. On sample
   202600004 at typical, whose full-code readings clip (8.15), it had not
   ended after 60 minutes, at about 2 s an evaluation with its numerical
   Jacobian, where two other samples converged in 10 and 12 evaluations. It
   now stops after a count of evaluations and fails with its reason when it
   has not converged (50 in the record's reruns on commit a8fe7a6; 200
   since the synthetic part of tests/cases was found to need 78), so ``make codes CALIBRATION=`` and the record say so
   instead of running on. numpy's BLAS also ran each sample's fit on every
   core; ``make mismatch`` now holds it to one thread a sample. The CI run
   of commit 00c6a2c was started while two such fits and up to four sample
   runs went on beside it: every notch run but the typical one and the
   model run at slow passed their 20-minute limit, and the six operating
   points that give the readings' levels took 1.2 to 6.8 minutes of each
   line run under that load; the same points took 3.3 minutes at slow
   -20 C on a quiet machine. The notch and model benches now have 30
   minutes, as the wake bench has (11.4). CI was not run again.

8.17 Every fit paid the readings' operating points
   The six operating points of 8.10 were added to the line run that
   every fit makes, so the model and channel benches paid them too,
   though only a fit that a calibration reads needs the levels: 3.3
   minutes at slow -20 C on a quiet machine, and up to 6.8 minutes under
   the load of the CI run of commit 00c6a2c, where the model run at slow
   passed its 20-minute limit. Raising the limits to 30 minutes (8.16)
   treated that symptom. Now only the notch bench measures the levels and
   stores its fit under build/model/fits, where ``make codes`` and the
   mismatch record find it; the model and channel benches fit for their
   own run only, without the six points. ``signoff sim
   signoff/equalizer.toml model --corner typical`` on the change took
   5.1 minutes and met model_tap_error (0.0932 dB) and
   tap_response_agreement (0.0631 dB). The model bench is back at 20
   minutes.

8.18 A lower test code, tried on stored operating points
   The next step of 8.15, a lower test code, was tried before building it,
   on the operating points that the record of commit 087cf8a stored for
   fast -20 C samples 202600001 and 202600003 and typical 27 C sample
   202600006 (one-off scripts outside the project, on the code of commit
   ab01067 with the stored nominal fits of that record). The points at
   plus and minus 20 were interpolated linearly from those at plus and
   minus 31 about their mean, the readings taken by the record's own
   arithmetic with the sample's dither, the fit allowed 1000 evaluations,
   and the codes scored by the sample's whole-circuit AC. Each cell gives
   the notch at 4, 5 and 6 GHz.

   .. list-table::
      :header-rows: 1
      :widths: 28 24 24 24

      * - Sample
        - Record, test code 31 (dB)
        - Test code 20 (dB)
        - Test code 20, readings without noise (dB)
      * - fast -20 C, 202600001
        - 15.2 / 26.4 / 29.2
        - 20.7 / 20.9 / 28.5
        - not run
      * - fast -20 C, 202600003
        - 8.3 / 26.5 / 20.5
        - 15.6 / 19.5 / 23.1
        - 28.1 / 19.5 / 15.7
      * - typical 27 C, 202600006
        - 22.0 / 29.1 / 30.7
        - not run
        - 24.1 / 28.0 / 31.0 (test code 31)

   The readings without noise are the dithered searches' expectation
   (model/calibration.py's expected_count with a linear ruler of the
   sample's mean trim step), so they hold no sampling noise at all. At
   test code 20 the largest output of sample 202600003 is 26.4 trim steps
   and nothing clips, yet the model's best fit still leaves 1.27 counts
   rms of those noise-free readings unexplained (0.53 counts at typical),
   where the averaged readings carry about 1 count of noise. A lower test
   code raises the worst target of the two fast samples from 8.3 and 15.2
   dB to 15.6 and 20.7 dB, but neither it nor noise-free readings reach
   25 dB at fast -20 C: what limits the calibrated notch there is the
   model's description of a mismatched part (each tap's DAC units and
   path gain corrected, its compression law and its code-dependent
   feedthrough taken from the nominal fit), not the readings. At T = 20
   the fit on sample 202600003 needed 563 evaluations, more than the 200
   that the project allows. The lower test code was therefore not built;
   the next lever is a model that can follow the readings (each tap's
   compression law and feedthrough among the corrections), or the longer
   delay of the architecture's section 11.4.

8.19 Samples stopped by the record's time limit left nothing
   In ``make mismatch`` on commit ab01067, ten samples ran at once on the
   eight cores (JOBS=5 a corner) with one-off analyses beside them. Typical
   samples took about 35 minutes. Five samples passed the bench's
   60-minute limit and were stopped: typical 202600001 and 202600005 while
   scoring their 27 C calibration at -20 C, where a code set's operating
   point stops and is retried alone, fast 202600001 in the same retries of
   its nominal codes, fast 202600002 in its whole-circuit run and fast
   202600005. A sample wrote its mismatch.json only at its end, and the
   record read only the files that existed, so a stopped sample left no
   row and would have dropped out of the record's counts unseen. Each
   sample now writes every planned row first, as not run, and replaces
   each stage's rows as it scores them; the record takes the samples' run
   folders and lists a folder without rows as not run with its reason;
   and a sample has 120 minutes. The five stopped samples were finished
   from the operating points that they had stored, by a one-off script
   outside the project that runs the bench's main on commit 8e95f22; the
   scoring of typical 202600001 at -20 C and the whole-circuit run of fast
   202600002 were stopped after 57 minutes, and their rows say so
   (datasheet, section 4.7).

9 Test DAC and weight reading
=============================

9.1 Test DAC's capacitance on tap 0
   With its outputs straight on tap0_p and tap0_n, the test DAC took the
   last tap's bandwidth from 11.98 to 10.24 GHz (typical, 85 C, schematic
   line), because the buffer's 380 ohm loads carry the pole of the whole
   line and every fF there costs about 0.2 GHz. A 5 kohm rppd resistor 1 um
   wide in series with each output gave 11.08 GHz. With the DAC removed the
   resistors alone still cost 0.57 GHz, which is their own capacitance, so
   they were narrowed to 0.5 um and 6.5 kohm, which gave 11.38 GHz. rhigh
   of about 8 kohm gave 11.58 GHz but leaves the cascodes 0.3 V less at
   slow, and was not taken. These are ``signoff sim signoff/equalizer.toml
   bandwidth --corner typical`` runs on commit aea15fa and on variants of
   the core of 3c7032f. The resistors drop 1 V at code 31 (160 uA), which
   leaves the DAC's cascode drain at 1.8 V, 1.2 V above its source, at
   typical. The step at tap 0 is 59.2 mV at code 31 and 72.4 mV at tap 4
   (operating points at typical, run by hand on the core of 3c7032f).

9.2 Every operating point of the reading paid gmin stepping
   A DC sweep over a row index, with the code bits stepped by behavioural
   sources, fell back to dynamic gmin stepping at every row, 15 to 18 s a
   row with ngspice's own solver. Steps of a tenth of a row did not cure it
   (4.4). KLU took a row to about 6.6 s, and the trim DAC's transfer is
   built from its ten one-bit codes, whose outputs add on the summer's low
   input impedance: on two mismatch samples at typical (seeds of the trim
   bench's samples 1 and 2, the sweep run by hand on 292bed2's bench code)
   the sum matched the operating points of codes 31, -31, 15 and -17 to
   within 0.002 of a step. The bench's sweep holds 17 rows.

9.3 Searches that straddle zero lost a step
   The first reading on transistors (tap 4, code 16, one pair, typical)
   read 10 steps where the operating points give 11.16, 3.2 % of a full
   tap's 36.8 steps. The search truncates its magnitude toward zero, so a
   pair whose two searches lie on either side of zero reads one step short
   on average, while the reference phase at code 0 sits on one side of the
   offset and does not. Each search is now counted at the middle of the
   step it found, sign times (2 magnitude + 1) half steps, with the sign of
   its first decision, which the logic holds even at magnitude 0. The
   reading is then unbiased wherever the outputs lie. The rerun read 10
   steps again, and 10 at slow and 8 at fast (10.22), because at the
   nominal part's zero offset both searches of the reference phase decide
   their sign on the dither alone, and this seed's draws cost one to two
   steps. A replay of the reading with an ideal comparator on the same
   operating points and draws gave the same 10 and 8 steps, so the
   transistors add nothing to the pair's quantisation (0.85 step rms at
   typical, 1.02 at fast). The row's bar of 10 % is three times that error
   at fast, and the bench prints the replay beside the reading.

9.4 Reference state
   The trim DAC's one-bit codes at typical, on the two mismatch samples of
   9.2, are within 0.052 of a step of their ideal (in mean steps of the
   same DAC), and the codes 1 and 2 within 0.016. A reading against code 0
   of the same tap spans the offset plus and minus the state's swing, so
   its ruler error is the difference of the transfer's bends over that
   span. Over the ten one-bit states of tap 4 it was at most 0.067 step,
   0.17 % of a full tap's reading, against 1 step for the truncation of
   9.3. The reference therefore stays at code 0 of the same tap, which also
   takes off every tap's feedthrough of the test step at code 0, and the
   truncation is removed by counting each search at the middle of its step.
   A reference that lands on the same trim codes would have to carry nearly
   the same weight, so each reading would become a difference of two
   weights, and the chain back to an absolute weight would add the errors
   of every link.

9.5 Reading bench over its CPU target
   One reading of one pair is 24 decisions, the least the logic runs, and
   its transient with its operating point took 337 s at typical (217 s of
   transient analysis by ngspice's count, 3036 time points). With the noise
   run (2 s) and the operating-point sweep (112 s) the bench took 7.5 CPU
   minutes alone and 9.2 to 10.0 with a second simulation beside it, at each
   of the three corners, against the 3 minutes it was meant to stay within.
   The three-cycle decision with its lead code is kept as the logic runs
   it.

9.6 Tap block on the old bias block
   The bias block has a new output, ib_test, and the notch and model
   benches' tap block (benches/blocks.py) still instantiated the bias block
   with the old ports, so those benches stopped on the port count. The
   instance now carries ib_test into a diode load, as the feedthrough bench
   does.


10 Calibration mode of the logic
================================

10.1 Outputs joined by 0 V sources
   The sign extension of cal_result and the equal magnitude bits of
   test_dac share nets, and Yosys's write_spice joined them by 0 V
   sources, which the gate netlist's filter dropped, so cal_result_15 to
   cal_result_12 and test_dac_4 to test_dac_1 floated. A buffer now drives
   each such output (``insbuf`` after the last ``opt_clean``), and the
   build fails on any line of the flat netlist that is not a cell. Run
   before ``opt_clean``, ``insbuf`` added 316 buffers instead of 8.

10.2 Power-down leakage of the added logic
   The reading adds 29 flip-flops, and the gate netlist grew from 8575 to
   12613 um2 of cell area. Power-down current at fast rose from
   6.96 uA to 8.66 uA, all of it on vdig, against the specification's
   10 uA (``signoff sim signoff/equalizer.toml powerdown --corner fast`` on
   the gate netlist of commit 3beb0a0). Registered tap and test DAC codes
   would have needed 30 more flip-flops to keep the loaded codes, so
   those outputs are decoded instead.

10.3 Dithered reading checked against the weight alone
   The logic bench first checked a dithered reading of tap 0 at -16
   against twice the model's weight within 1.5 steps, and missed by
   0.24 step. When the searches of a pair lie either side of zero, each
   truncates toward zero and the pair reads about one step short in
   magnitude. The check then took that step off, and held the mean within
   1.0 step. Once the reading counted each search at the middle of its
   step (9.3), the logic followed: each search adds twice its code plus one
   on the side of its first decision, the result's LSB is 1/32 of a step,
   the rejected-start marker moved from -2048 to -4096, and the check holds
   the mean within 1.0 step of twice the model's weight with no correction.

10.4 Function arguments in Icarus
   Icarus rejects inout arguments of functions and ``$value$plusargs``
   into array elements. The comparator model and the bench's reference
   reading draw their noise through two functions, each with its own seed,
   and the replay bench reads each gain into a scalar first.


11 Noise and review repairs
===========================

11.1 Noise run saved nothing
   The first .noise run in the notch bench's whole-circuit deck stopped
   with "no data saved for Noise analysis", because the deck's save list
   names only the output and pin voltages and ngspice then keeps no noise
   vector. The save list is deleted before each noise run and given again
   after it.

11.2 Stale wire loads in the stability bench
   The stability bench added the drawn line's wire loads as fifteen
   numbers typed in from one extraction, so a redraw would have left them
   stale (DR-24). The bench is now a command that reads every capacitor of
   the extracted line from the run's netlist, lumps each stage's own, and
   fails when the line in the netlist is not extracted. On the current
   layout it gives the typed figures to 0.01 fF for stages 2 to 4 and adds
   what the typed figures lacked: stage 1's own values (its emitters carry
   0.3 fF less) and every series tail (19.8 fF on stage 1, 23.6 fF on the
   others). The phase margin at typical moved from 79.25 to 79.26 degrees
   and the common-mode peak from 0.3664 to 0.3663
   (``signoff sim signoff/equalizer.toml stability --corner typical
   --at temp=27`` before and after, on commit 16cde76's parent and on
   16cde76).

11.3 Gates stopped on their clock at fast devices and low supply
   The power bench's transient of the logic's gate netlist stopped with a
   timestep too small on node clk at 6.57 ns (fast devices, 3.135 V,
   85 C, 1.08 V logic), just after reset, with and without KLU (DR-25).
   With the raised charge floor of the truncation error (chgtol=1e-13),
   as the trim bench uses, it runs through: 236.69 mW at that crossing,
   and 244.89 mW at typical as before (``signoff sim
   signoff/crossed/corners.toml power --corner fast_hot_low`` and
   ``signoff sim signoff/equalizer.toml power --corner typical``).

11.4 Wake run over its limit at slow
   In the clean-clone CI run of 5edeb3c the wake bench at slow lost its
   run to the 20-minute limit. Its first settings (the raised charge floor)
   stopped with a timestep too small on the limiting-amplifier load's npn at
   1.672 us, after 6.5 minutes, and the retry with ngspice's own floor runs
   the whole 2.7 us transient again, which takes 11 to 12 minutes with
   CI's load beside it (typical and fast took 12.2 and 11.0 minutes in the
   same run). The first settings ran through at slow before the test DAC
   and the larger logic were added. The wake bench's limit is now 30
   minutes, so DR-20's aim that every run finishes within half of its
   limit is no longer met by this bench. The cause of the stop at slow has
   not been found yet.


12 Power-down with the routed logic
===================================

12.1 The bench ran the synthesis netlist
   The power-down row came from the logic's synthesis netlist (863 cells),
   while the chip holds the routed block. On the routed block of 79519bd
   the macro drew 15.62 uA at fast and 85 C with the clock running and
   14.91 uA with it stopped at either level, against 10 uA
   (``signoff sim signoff/equalizer.toml powerdown --corner fast`` on
   8a5d74d's bench with 79519bd's logic and flow). The flow had added 192
   port buffers, a clock tree of 22 sg13g2_buf_16 and 33 sg13g2_buf_8, 83
   hold delay cells and a synthesis mapped for speed: 1486 cells that leaked
   12.5 uA from vdig, where the synthesis netlist leaked 5.7 uA. The bench
   now runs the routed netlist, which make all writes as SPICE on the kit's
   cells.

12.2 Flow settings alone
   Placing the project's own gate netlist, without port buffers, with a
   tree of sg13g2_buf_2 and no dummy loads, and a hold margin of 0.02 ns
   brought the routed block to 7.4 uA with the clock stopped and 8.0 uA
   running, about 9.9 and 10.5 uA with the core (a one-off script on the
   routed netlist, logic alone, ff at 85 C and 1.32 V; not a project
   bench). About 80 hold delay cells stayed, at 13 nA each, because the
   customer's inputs may change right at the clock edge and the tree is
   0.9 ns deep at slow and 0.39 ns at fast, two delay cells deep. Changing
   the tree's cluster size, buffer distance or buffer sizes moved the count
   by a few cells. Mapping the logic for leakage instead of area saved
   0.13 uA, and rewriting the trim's arithmetic in sign and magnitude
   0.09 uA; neither was kept.

12.3 Latches on the inputs and the clock gate's clock
   The 38 customer inputs now pass latches open while the gated clock is
   high. They meet the hold check without delay cells and leak about
   0.7 uA, where the delay cells leaked 1.0 to 1.4 uA, and they close half
   a period after the edge, where the constraints already have every input
   settled. A running clock into the clock gate drew 0.7 uA more, which an
   OR with pd in front of the gate stops. The OR first added 30 hold delay
   cells, because it deepened the tree, which the latches removed. The
   macro now draws 9.08 uA with the clock running and 9.07 uA stopped
   (``signoff sim signoff/equalizer.toml powerdown --corner fast`` on
   570f852).

12.4 Gating check exception lost after floorplan
   The OR in front of the clock gate gave an inferred gating check on pd
   with -0.12 ns of setup slack at both corners, because pd may arrive at
   the half period, when the clock falls. The first exception,
   ``set_disable_inferred_clock_gating``, stood only in the flow's first
   SDC, because OpenSTA's write_sdc does not write it, so later stages
   timed the check again. The exception is now a false path from pd to
   the OR's B pin, which write_sdc keeps to the final SDC (make flow
   during the work on 570f852).


13 Drawn line against the kit's rules
=====================================

13.1 Tail channels out of a substrate tie's reach
   The kit's latch-up rule LU.b keeps every part of N+Activ outside NWell
   within 20 um of a substrate tie. Each tail half is a 20 um channel
   whose source rail, the only tie of its row, lies at the near end. On
   the p side nothing else lay near the far end, which was 20.90 um from
   a tie in each of the 13 tail rows (``python3 -m layout.ties`` on the
   GDS of 4bc21b6). The kit's KLayout deck passed it, because it flags
   only a shape of N+Activ that lies wholly out of reach. The n side's
   tails reach the bias rows' rails. A substrate tie now runs beyond the
   far ends of the p side's tails, at the height of the bias rows' rails,
   and each stage's vss strap joins it. The farthest part of N+Activ now
   lies 17.02 um from a tie, at the corner of the n side's first series
   tail (the same command on the GDS of 81f2218).
   tests/test_layout_ties.py holds the drawn line to the rule. Magic's
   extraction of the drawn line (``signoff run signoff/delay_line.toml
   --only drawn`` on 4bc21b6 and on 81f2218) gives each ib node 0.2 to
   0.3 fF more and changes no other net but the dummy's tail (2 aF).
