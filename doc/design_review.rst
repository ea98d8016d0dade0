Design review
=============

Each finding below is a failing case worked through the plan or the built chain, with its
severity, the fix and the test or run that now covers it. Each figure names the run that made
it. "The whole sign-off run" is ``signoff run signoff/bitrim.toml`` of this revision, on the
netlists extracted from all five drawn cells: flip-flop, driver, ladder, OTA and bias. Figures
named as schematic come from the netlists drawn in xschem, without layout.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and the recorded figure
   * - DR1
     - The thesis ladder (poles 1, 4, 8 and 16, lowest at 10 kHz) ripples 0.72 LSB at code 129
       at ff_hot against a 0.5 LSB limit. The 2 LSB tones of code 129 sit at clock/128, and the
       ladder's RC falls to 0.61 of typical there.
     - Serious
     - Impedance-tapered ladder, each section about three times the resistance and a third of
       the capacitance of the one before, designed against code 129.
     - Locked row ``ripple`` at every corner. The whole sign-off run gives 0.273 LSB at ff_hot,
       code 129, inside the 0.3 LSB target.
   * - DR2
     - The after-trim budget summed to 1.13 to 1.16 LSB at codes 40 and 216 at ss_cold and
       ff_hot. An edge asymmetry free to move 0.4 ns between 27 C and an end gives 0.41 LSB
       alone.
     - Serious
     - Edge asymmetry of at most 0.1 ns, changing by at most 0.05 ns from 27 C and 1.2 V to any
       end. OTA gain, offset drift and gate current are budgeted, and the new sum is 0.92 LSB.
     - ``make driver-skew`` over 0, 27 and 70 C and 1.08, 1.2 and 1.32 V at tt, ss, ff, sf and
       fs, on the extracted flip-flop and driver: at most 0.0975 ns (ss, 0 C, 1.32 V) and a
       change of at most -0.0519 ns (ss, 70 C, 1.08 V) with vrefl at vss, over the 0.05 ns budget
       by 1.9 ps since the driver was resized for the second rail (DR14), and open in the pending
       list. Locked rows ``function`` and ``trim_error`` cover the effect on the output.
   * - DR3
     - Settled-start benches at ss_cold that hold reset for 8 clocks read -0.28 to -0.95 LSB of
       dc error and 0.45 to 0.57 LSB of ripple, from lost pulses and the slow ladder mode (23 us
       to 33 us).
     - Serious
     - Reset is released before the first clock edge, the flip-flop and the ladder start at
       their settled state, and every settled-start bench prints an error line and no figure
       when its last two stream periods differ by more than 0.02 LSB.
     - The benches' own settling check, and ``signoff sim`` at ss_cold with warm-up of 64 us
       (the benches' default) and 96 us. Code 128 reads -0.0757 and -0.0772 LSB, code 216 reads
       -0.0295 and -0.0315 LSB, and the ripple at code 129 is 0.0190 and 0.0186 LSB. Each pair
       agrees within 0.002 LSB (schematic, first two-stage OTA).
   * - DR4
     - One trim sample was 9 chain transients of up to 100 us. The trim rows then needed about
       300 CPU minutes, 37 minutes on 8 cores.
     - Serious
     - A trim reading is the driver output averaged over at least 32 clock periods, ending where
       the modulator's accumulator is back within 4 counts of its start, less the window's own
       count of ones against the code, so each reading is a transient of 5 us to 17 us where
       whole stream repeats took up to 33 us. That transient holds the stream path alone
       (flip-flop, driver, ladder); the OTA's offset and the ladder's drop come from an operating
       point of the whole macro with the same mismatch draw, because the buffer's transistors were
       most of each transient's cost (design notes, Chain benches).
     - ``signoff sim`` of trim at ss_cold (nominal sample) took 42 s of CPU on the schematic. At
       tt the reading gave -0.0099 LSB untrimmed and the dc bench -0.0004 LSB at code 128, which
       agree within the required 0.05 LSB. DR10 repeats the comparison at ss_cold and ff_hot on
       the extracted cells. CI prints the whole run's wall time: in a clean clone's ``.ci/run``
       on the extracted cells the 33 trim runs took about 63 CPU minutes, and CI took 29 minutes
       (1740 s), within its aim.
   * - DR5
     - An OTA current split of 0.3/1.2 uA with 3 pF and 20 pF gives about 50 degrees of phase
       margin.
     - Lesser
     - Tail 0.2 uA and second stage 1.3 uA, with a nulling resistor of about nine times 1/gm
       of the second stage.
     - Locked row ``phase_margin`` at every corner and input level: at least 75.8 degrees
       (ff_hot, 300 mV) in the whole sign-off run, on the folded OTA of DR9. The planted fault
       ``nulling_bypassed`` shorts the nulling resistor and is caught by that row (37.8 degrees
       at ff_hot, 300 mV).
   * - DR6
     - Driver and flip-flop power were understated, since the 30 um to 40 um pull-up is about
       100 fF of gate.
     - Lesser
     - Budget table updated.
     - dc bench at tt, code 128, in the whole sign-off run: 2.47 uW analog and 1.22 uW for the
       flip-flop, extracted.
   * - DR7
     - OTA gate current of 5 pA to 16 pA at ff and 70 C through about 24 MOhm of ladder is 0.03
       to 0.11 LSB, and the trim does not remove its drift.
     - Lesser
     - Budgeted at 0.1 LSB, with an input pair of 4 um by 1 um a side.
     - ``signoff sim`` of dc at ff_hot, untrimmed: -0.027, +0.081 and +0.076 LSB at codes 40,
       128 and 216, which hold the offset as well (schematic, first two-stage OTA). The trim
       readings now add this term (DR10), and so does the model, from operating points of the
       macro at codes 24, 64, 128, 192 and 232 at each corner (model bench).

Findings on the chain
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and the recorded figure
   * - DR8
     - The start-up bench could not fail: with the start-up branch removed (planted fault
       ``startup_open``) the beta multiplier still started on leakage during the 100 us supply
       ramp, at every corner and at 0 C and 70 C.
     - Serious
     - The bench releases the bias from its zero-current state with the supply already up, and
       also ramps the supply over 1 ms, at 0 C and 70 C, and prints ``start_us``, the time to 90%
       of the final bias current. The zero-current state does not hold without the start-up
       branch (it leaves on leakage in 1.3 us to 256 us); the analysis is in the design notes.
       The bench gives no start time unless its operating point held the zero-current state.
       The circuit was not changed.
     - Project row ``start_time`` (at most 0.3 us): at most 0.071 us (ss_cold, 0 C) in the whole
       sign-off run. ``startup_open`` is caught by that row at every corner, at 1.81 us to
       344 us.
   * - DR9
     - ``ota_loop`` at 75 mV gave 30.4 dB at ff_hot, 47 dB at tt and 54 dB at ss_cold, against
       the plan's 70 dB.
     - Serious
     - The first stage is now a PMOS pair folded into NMOS cascodes over NMOS sinks with a
       self-cascode PMOS load, followed by a PMOS common-source stage, so the first stage's
       output sits near vdda at every input level. This replaces the plan's two-stage Miller
       OTA with an NMOS second stage.
     - Project row ``ota_gain`` (at least 60 dB at 75, 300 and 525 mV): at least 73.2 dB
       (ff_hot, 75 mV) in the whole sign-off run, with PSRR of at least 88.0 dB from the same
       ``ota_loop`` runs (ff_hot, 75 mV). ``make crossings``: at least 72.4 dB
       (ff at 70 C and 1.08 V, 75 mV), phase margin at least 76.5 degrees (ff at 70 C and
       1.08 V, 300 mV) and PSRR at least 83.0 dB (ff MOS with wcs passives, 75 mV).
   * - DR10
     - A trim reading left out the OTA's input current times the ladder's series resistance
       (about 0.06 LSB at ff_hot, 75 mV), and its agreement with the dc bench had been shown at
       tt alone.
     - Lesser
     - Each reading subtracts the ladder's DC drop and adds the OTA's offset, both from an
       operating point of the whole macro with its ladder input held at the reading's level, at
       the reading's corner, supply and temperature; the trim log prints the drop as
       ``input_drop_lsb``.
     - ``make reading-agreement`` (recorded in the doc folder), on all five extracted cells:
       the reading and the dc bench differ by at most 0.0044 LSB (ss_cold, code 40) over codes
       40, 41, 128, 129, 216 and 217 at ss_cold and ff_hot, against 0.05 LSB, with the buffer
       read from its operating point and the reading over its shortened window. The drop is
       -0.0008 LSB to -0.0209 LSB there. Before the flip-flop was drawn the same run gave at
       most 0.0072 LSB (ss_cold, code 128). With the buffer read from the transient, the same run
       had differed by up to 0.018 LSB (ff_hot, code 40), and with a fixed 32-period window by
       0.065 LSB (ss_cold, code 217).
   * - DR11
     - About one chain run in 30 to 50 stopped with "Timestep too small" just after a modulator
       output event.
     - Serious
     - Cause found, in the simulator. ``make stop-repro`` runs a plain deck cut from a stopped
       reading, which stops at 4.94006 us on every run, and ``make stop-trace`` runs it with the
       kit's models loaded through a tracing wrapper: a Newton step across the master latch's
       flip diverges to NaN, and ngspice starts every shorter retry from that failed iterate,
       because its OSDI devices are evaluated at the previous iterate (design notes, Chain
       benches). The project does not change ngspice. Trim readings that stop are run again on
       another step limit and every trim log prints ``retried_readings``; every deck bench
       prints ``retried_runs = 0``, and a deck bench that stops prints an error line and no
       figure, so its row fails. A charge tolerance above the default makes stops frequent
       (DR25).
     - ``make stop-trace``: the last accepted point is 4.940056509 us; the 156 ps step after it
       ends with -3.1e7 V at the clock buffer's NMOS gate and NaN at every node, and the first
       iterate of each of the ten shorter retries is NaN. Listed as open in the pending list,
       with its cause.
   * - DR12
     - The driver's rise minus fall delay was 0.105 ns at ss, 0 C and 1.32 V (budget 0.1 ns)
       and changed by -0.055 ns from 27 C and 1.2 V to 70 C and 1.08 V (budget 0.05 ns).
     - Serious
     - The flip-flop's qb stage pulls qb down through an 8 um NMOS (11 um since the flip-flop
       was drawn, DR23), and the pull-up is 56 um in 8 fingers against a 3.2 um pull-down. The layout places the pull-up and pull-down as
       mirror images about one middle line, with their first contact columns at the same
       distance from it.
     - ``make driver-skew`` on the extracted driver with the flip-flop on its schematic, at tt,
       ss, ff, sf and fs: at most 0.0996 ns (ss, 0 C, 1.32 V) and a change of at most -0.047 ns
       (ss, 70 C, 1.08 V). With both drawn, see DR23.
   * - DR13
     - The crossings had never been simulated: ss at 0 C and 1.32 V, ff at 70 C and 1.08 V, ss
       MOS with bcs passives and ff MOS with wcs passives, and sf and fs for the driver and the
       flip-flop.
     - Serious
     - Each block's shortest bench runs once at each crossing, outside CI.
     - ``make crossings`` on all five drawn cells, recorded in the doc folder: driver skew from
       -0.0569 ns (ff, 70 C, 1.08 V) to 0.0975 ns (ss, 0 C, 1.32 V) with vrefl at vss, and from
       -0.132 ns (ff, 70 C, 1.08 V) to 0.049 ns with vrefl at 0.3 V; OTA gain at least 72.4 dB
       and phase margin at least 76.5 degrees at 75 mV to 562.5 mV; the bias and OTA start at
       every crossing at 0 C and 70 C, within 0.072 us from zero current; ripple at code 129 at
       most 0.273 LSB (ff, 70 C, 1.08 V) at either end of vrefl. Every point ran, and every one
       met its row but the driver's skew at vrefl 0.3 V at ff, 70 C, 1.08 V (-0.132 ns) and at
       sf (-0.102 ns), against 0.1 ns (DR14). A run of the same sweep with the chain
       decks at a 50 fC charge tolerance had lost its ripple point at ss, 0 C and 1.32 V to a
       time step too small (DR11, DR25). The first run found the startup bench's
       zero-current hold lost at ss, 0 C and 1.32 V; the bench was mended (design notes) and
       the run repeated.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and the recorded figure
   * - Trim drift
     - The trimmed error row judges ten samples one by one, with no 3-sigma statistic. A drift
       of 0.25 LSB sigma between 27 C and 70 C reaches 0.75 LSB at 3 sigma, and with 0.5 LSB of
       quantization such a part misses 1 LSB, yet all samples pass in about nine runs of ten.
     - Serious
     - The trim bench prints the change of trimmed code 128 from its 27 C, 1.2 V level to the
       worst supply and temperature end, and the project row ``trim_drift`` holds its 3-sigma
       spread within 0.5 LSB, the room that quantization leaves.
     - Project row ``trim_drift``, 10 samples at tt, ss_cold and ff_hot. ``signoff sim`` of
       trim with 10 samples gave at most 0.18 LSB at 3 sigma (ss_cold, flip-flop on its
       schematic); the whole sign-off run gives at most 0.138 LSB (ss_cold).

Findings on the drawn flip-flop, the simulation cost and the trim routine
-------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and the recorded figure
   * - DR17
     - The chain's simulation cost set the CI time: a clean clone's CI took 2280 s, and the runs
       of the chain's spec group added up to about 14,100 s at about 3 s of CPU a chain
       microsecond, so that group could not end within 29 minutes on 8 cores, and on 2 cores it
       would need about two hours.
     - Serious
     - The OTA's and bias's parallel fingers that buy no matching are single devices (80 to 26
       OTA transistors, 138 to 80 in the chain); the step run ends at 336 us with a check of its
       final level; the locked file puts the step's row first. A charge tolerance of 50 fC cut
       the time points by 40% but made transients stop (DR25), so the decks keep the default.
       ``make run-times`` records each run's start, end and duration from signoff's logs.
     - Two clean-clone ``.ci/run`` with an empty HOME and all five cells drawn: 1428 s and
       1262 s on 8 cores, within 30 minutes, with the same figures. In the first,
       ``make run-times`` (recorded in the doc folder) gives the spec group's runs a summed
       8,620 s against 9,000 s, a wall time of 1238 s, a longest run of 574 s (step, ff_hot)
       against 15 minutes, and 1.74 s of run time a simulated chain microsecond; in the second
       the runs add up to 7,629 s, and the longest is 517 s. A third run, after the records
       were written, took 1402 s with the same figures. ``tests/test_run_times.py`` checks the table on known
       times, in both orders for the longest run, and fails on a missing or garbled log.
   * - DR18
     - The trim routine read a second ``rail`` line that differed from the first with the last
       one (a 0.6 V part then took a trim of 12), and took a reading at a code above 255 or a
       trim outside -16 to +15; one message repeated its "line N:" prefix.
     - Serious
     - Every keyword and every reading at most once, each field once, checked against its
       range, and each refusal names its line once. A second ``rail`` line is refused even when
       it repeats the first.
     - ``tests/test_trim.py`` runs each case file under ``tests/cases/`` through the routine and
       through its command, and checks the line named and the reason: a second rail, a
       repeated rail, a code above and below range, a trim above and below range, a repeated
       reading, a repeated field, a fractional code and trim, a code with an underscore, an
       unknown keyword, a missing, extra, bare, empty or spaced field, a garbled line, a NaN,
       infinite or overflowing reading, a zero, negative, infinite or missing rail, a file of
       comments only, an empty, missing or binary file. Every one is refused (unit tests of
       this revision, run in CI).
   * - DR22
     - Drawing the flip-flop would drop the benches' start state: Magic renames the latch
       nets, and ngspice answers an ``.ic`` on a missing node with a warning and ignores it.
     - Lesser
     - The layout labels ``master``, ``master_b``, ``slave`` and ``slave_b``. The dc, ripple,
       step and edges decks read the four latch nodes back at time zero and print an error and
       no figure when one is missing or off its start state, and the trim readings fail on
       ngspice's warning. signoff writes the extracted netlist with the schematic's net names,
       matched through LVS, so a planted fault that left out the ``master`` label was not
       caught and was dropped (design notes, Driver and flip-flop).
     - Every chain bench's log in the whole sign-off run: the 15 dc, ripple and step runs and
       the 270 trim readings of the first clean-clone run above, on the extracted flip-flop,
       hold no error on the start state and no ngspice warning on an ``.ic`` node, and none of
       them stopped. ``tests/test_readings.py`` feeds the reading parser ngspice's warning and
       expects a failure.
   * - DR23
     - The qb wire was in neither layout, and the driver's skew at ss, 0 C and 1.32 V was
       0.0996 ns against 0.1 ns.
     - Lesser
     - The flip-flop is drawn with its qb route to the driver's side in its own cell, and the
       qb stage resized for the drawn cells (2.8 um pull-up, 11 um pull-down, and a 6 um
       pull-up since the second rail, DR14; design notes, Driver and flip-flop). The locked
       row ``edge_skew`` of ``signoff/bitrim_retime.toml`` holds the skew through the drawn
       flip-flop and driver within 0.1 ns at every corner.
     - ``signoff run signoff/bitrim_retime.toml`` (SIGNOFF PASS): -0.011 ns at tt, 0.061 ns at
       ss_cold, -0.035 ns at ff_hot. ``make driver-skew`` on both drawn cells with vrefl at
       vss: at most 0.0975 ns (ss, 0 C, 1.32 V) and a change of at most -0.0519 ns (ss, 70 C,
       1.08 V); before the second rail the same run gave 0.0979 ns and -0.0497 ns. ``make
       crossings`` on both drawn cells with vrefl at vss: skew from -0.0569 ns (ff, 70 C,
       1.08 V) to 0.0975 ns (ss, 0 C, 1.32 V).
   * - DR25
     - Fewer time points at the flip-flop's edges could move the readings while edge times
       stay, since a reading averages the whole edge.
     - Lesser
     - The charge tolerance was judged by the readings, not by edge times. 50 fC moved a 4 us
       driver average by at most 0.0075 LSB and passed ``make reading-agreement`` (at most
       0.0069 LSB, ff_hot, code 129, both cells drawn), but it stopped 6 of the 269 trim
       readings and 2 of the 15 chain decks of a clean-clone CI run on a too-small time step,
       and the same readings at the default stopped none (design notes, Chain benches). The
       decks are back at the default, so no time point was given up at the edges.
     - ``make reading-agreement`` at the default tolerance, all five cells drawn: at most
       0.0044 LSB (ss_cold, code 40), against 0.05 LSB. The 269 trim readings of a clean-clone
       run, repeated at the default, stopped none, against 6 at 50 fC.

Findings on the second reference rail
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and the recorded figure
   * - DR14
     - With its source at 0.3 V the 3.2 um pull-down turned on only when qb passed about
       0.8 V: at ss_cold it gave 886 Ohm and -0.251 ns of skew, which moved 0.16 ns from the
       trim point, and a bench timed at half the rail saw no falling edge.
     - Serious
     - The pull-down is 11 um with its source on the ``vrefl`` pin and its body on vss, the qb
       stage's pull-up 6 um and the slave input's PMOS 3.8 um; the edge benches time the output
       at the middle of its swing, start the first ladder node there and measure the pull-down
       with its source at vrefl. The driver is redrawn with its edges mirrored as before.
     - Row ``edge_skew_window`` (project row, vrefl 0.3 V) in the whole sign-off run:
       -0.079 ns at tt, -0.081 ns at ss_cold and -0.076 ns at ff_hot. Locked row ``edge_skew`` (``signoff run signoff/bitrim_retime.toml``,
       vrefl 0): -0.011 ns at tt, 0.061 ns at
       ss_cold and -0.035 ns at ff_hot. ``make driver-skew`` at both ends on the drawn cells: at vrefl 0
       at most 0.0975 ns and a change of -0.0519 ns, and at vrefl 0.3 V at most -0.164 ns (sf,
       0 C, 1.08 V) and a change of -0.104 ns (ss, 70 C, 1.08 V), against 0.1 ns and 0.05 ns.
       Not met over the whole sweep after three recorded attempts and 13 sizings of the drawn
       cells (design notes, Driver and flip-flop), and open in the pending list. The pull-down
       gives at most 205 Ohm at ss and 0 C with its source at 0.3 V. A planted layout fault,
       the pull-down's source joined to its guard ring, is caught by LVS in
       ``signoff/bitrim_driver.toml``.
   * - DR15
     - In LSB of a 0.3 V window every error fixed in volts doubles, and the after-trim budget
       summed to 1.16 to 1.21 LSB.
     - Serious
     - The window's budget in volts with halved limits: OTA offset drift at most 2.5 uV/K,
       input current at most 5 pA at 70 C through the ladder, PSRR at least 66 dB, edge drift
       0.05 ns, and the window's 3-sigma change measured.
     - Row ``window_function`` in the whole sign-off run: 0.158 LSB of the window at tt,
       0.171 LSB at ss_cold and 0.190 LSB at ff_hot.
       ``make window-mismatch``: the trimmed code 128 moves at most 0.297 LSB of the window to
       the worst end, 3 sigma over 10 samples (ss_cold), and the terms in volts are 0.32 uV/K,
       1.7 pA, 90.5 dB and 0.104 ns, the last over its limit; with rounding they sum to
       0.65 LSB.
   * - DR21
     - A trim word found at vrefl 0 leaves 3.3 LSB of a 0.3 V window.
     - Lesser
     - The readings file states ``vrefl``, the routine takes the target's vrefl and works in
       the window's LSB, and the datasheet says to trim at the window of use.
     - ``tests/test_trim.py`` (unit tests of this revision, run in CI): a file at vrefl 0 for a
       0.3 V target and the reverse are refused with their line named, and so are a missing,
       doubled, garbled, out-of-range or above-rail vrefl line; known answers at 0.3 V catch a
       doubled and a halved step and a flipped sign. The trim bench writes its own readings
       with the run's vrefl.
   * - DR24
     - vrefl sinks a current that changes with the code, which moves the output through the
       rail's source impedance.
     - Lesser
     - Every bench feeds vrefl through 300 Ohm, the datasheet's largest source impedance, and
       the datasheet gives the current.
     - Rows ``window_function`` and ``edge_skew_window`` run with 300 Ohm. ``make window-dc`` at
       tt and vrefl 0.3 V: 0.10 uA at codes 32 and 224 and 0.31 uA at code 128, 30 uV and
       93 uV across 300 Ohm.

Findings on the gain trim
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and the recorded figure
   * - DR16
     - With the rail 1.5% high, an integer gain term with the offset word rounded on its own,
       eff = code + trim + round(g (code - 128) / 256), leaves 0.98 to 1.06 LSB over codes 32 to
       224 from rounding alone, with nothing left for the analog terms.
     - Serious
     - One rounding of a 7-bit gain in 1/1024 of the distance from code 128 and a 4-bit fine
       offset in 1/16 LSB, chosen together with the trim word.
     - Row ``gain_trim`` in the whole sign-off run, rail 0.591 V and 0.609 V at every corner:
       at most 0.525 LSB against the nominal line at codes 32, 128 and 224 (tt, 0.591 V), where
       the offset trim alone leaves up to 1.560 LSB (row ``gain_offset_only``, ff_hot).
       ``make window-model``: over codes 32 to 224 the model leaves 0.51 to 0.54 LSB at vrefl 0
       and 0.51 to 0.57 LSB of the window at 0.3 V after the three trims, against 1.47 to 1.57
       and 2.94 to 3.14 LSB after the offset trim alone. Known answers in
       ``tests/test_trim.py``: a rail 1.5% high gets trim -2, fine 2 and gain -15 with a
       predicted 0.520 LSB.
   * - DR19
     - Python's round() takes halves to even and the RTL's shift takes them up, so gain +4 at
       code 32 differs by 1 LSB between the routine and the modulator.
     - Lesser
     - floor((x + 512) / 1024) in the RTL, the routine, the model and the chain decks, and a
       table of known answers made from the RTL.
     - ``tests/cases/effective_table.txt``, 357 rows from the modulator in Icarus (63 halfway
       roundings on both signs, 47 clamps, odd negative gains), with which rounding halves to
       even disagrees on 31 rows. Unit tests of this revision, run in CI, check the routine's
       and the model's arithmetic (``tests/test_effective.py``), the chain decks' parameter
       arithmetic in ngspice (``tests/test_bench_arithmetic.py``) against every row, and the
       co-simulated subcircuit (``tests/test_logic_cosim.py``) against five of them. The
       modulator's testbench compares 59 streams clock by clock with the model's (row
       ``logic_bench``, 0 mismatches), and the planted fault ``gain_unsigned``, the gain
       multiplied as an unsigned number, is caught there with 856 mismatches.
   * - DR20
     - A slope taken from codes 128 and 224 is tilted by the edge tent: 0.107 LSB at code 128
       and 0.027 LSB at 224 (ff, vrefl 0.3 V) put code 32 off by 0.16 LSB.
     - Lesser
     - The routine reads codes 32 and 224, symmetric about the pivot, and predicts the output
       through the three gain-0 readings with each side's own slope.
     - Known answers in ``tests/test_trim.py``, from parts of known offset, slope, tent and bow
       written by ``tests/cases/trim_gain_cases.py`` and solved by its own plain search over
       all 65,536 words: a part with 3.4 LSB of offset, a 1% slope and a 0.3 LSB tent gets
       trim -4, fine 9 and gain -11; an odd negative gain (-15); a halfway case where the
       modulator's rounding gives fine 14 and round() gives fine 15; a doubled, halved and
       flipped step on each of the three probes, each refused at its line. Row
       ``window_trim`` in the whole sign-off run at vrefl 0.3 V: at most 0.190 LSB of the
       window at codes 32, 40, 128, 216 and 224 (ff_hot), with gain and fine kept at 0.
