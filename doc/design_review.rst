Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
is a failing case that was worked through the plan, with its severity, the fix and the test or
run that now covers it. The figures come from the schematic netlists with estimated wire loads,
because no block is drawn yet, and each names the run that made it.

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
     - Locked row ``ripple`` at every corner. The whole sign-off run gives 0.267 LSB at ff_hot,
       code 129, inside the 0.3 LSB target.
   * - DR2
     - The after-trim budget summed to 1.13 to 1.16 LSB at codes 40 and 216 at ss_cold and
       ff_hot. An edge asymmetry free to move 0.4 ns between 27 C and an end gives 0.41 LSB
       alone.
     - Serious
     - Edge asymmetry of at most 0.1 ns, changing by at most 0.05 ns from 27 C and 1.2 V to any
       end. OTA gain, offset drift and gate current are budgeted, and the new sum is 0.92 LSB.
     - ``make driver-skew`` over 0, 27 and 70 C and 1.08, 1.2 and 1.32 V. At tt the asymmetry
       stays within -0.029 ns to +0.026 ns and changes by at most 0.035 ns. The ss process
       misses the budget at two points, 0.105 ns at 0 C and 1.32 V, and a change of -0.055 ns at
       70 C and 1.08 V (listed as pending). Locked rows ``function`` and ``trim_error`` cover
       the effect on the output.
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
       agrees within 0.002 LSB.
   * - DR4
     - One trim sample was 9 chain transients of up to 100 us. The trim rows then needed about
       300 CPU minutes, 37 minutes on 8 cores.
     - Serious
     - A trim reading is the driver output averaged over whole repeats of its stream plus the
       OTA's output minus input, so each reading is a transient of 5 us to 33 us.
     - ``signoff sim`` of trim at ss_cold (nominal sample) takes 42 s of CPU. At tt the reading
       gives -0.0099 LSB untrimmed and the dc bench -0.0004 LSB at code 128, which agree within
       the required 0.05 LSB. CI prints the whole run's wall time.
   * - DR5
     - An OTA current split of 0.3/1.2 uA with 3 pF and 20 pF gives about 50 degrees of phase
       margin.
     - Lesser
     - Tail 0.2 uA and second stage 1.3 uA, with a nulling resistor of about nine times 1/gm
       of the second stage.
     - Locked row ``phase_margin`` at every corner and input level, at least 66.1 degrees
       (ff_hot, 525 mV). The planted fault ``nulling_bypassed`` shorts the nulling resistor and
       is caught by that row.
   * - DR6
     - Driver and flip-flop power were understated, since the 30 um to 40 um pull-up is about
       100 fF of gate.
     - Lesser
     - Budget table updated.
     - dc bench at tt, code 128, in the whole sign-off run: 2.41 uW analog and 0.80 uW for the
       flip-flop.
   * - DR7
     - OTA gate current of 5 pA to 16 pA at ff and 70 C through about 24 MOhm of ladder is 0.03
       to 0.11 LSB, and the trim does not remove its drift.
     - Lesser
     - Budgeted at 0.1 LSB, with an input pair of 4 um by 1 um a side.
     - ``signoff sim`` of dc at ff_hot, untrimmed: -0.027, +0.081 and +0.076 LSB at codes 40,
       128 and 216, which hold the offset as well. The model's own term is not built yet.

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
       trim with 10 samples gives at most 0.18 LSB at 3 sigma (ss_cold).
