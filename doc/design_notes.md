# Design notes

Each entry is a failure met while building BITRIM, with its cause and the fix.

## Ladder

- **The last node fell below its own parasitics.** With the plain x3 taper the fourth section needs 16.2 MOhm and 0.37 pF, but a 16 MOhm rhigh in 0.5 um width carries about 0.27 pF at each end, which leaves almost no room for a cap_cmim and makes the last pole depend on the resistor body. We shortened R4 to 10 MOhm and raised the node targets to 10, 3.5, 1.4 and 0.6 pF. A scratch model of the ideal ladder gives 0.26 LSB ripple at code 129 with the ff_hot RC scale of 0.61 and 186 us settling with the ss_cold scale of 1.46; the schematic ladder alone, driven by an ideal code-129 stream, gave 0.27 LSB at ff_hot.

## Benches

- **Deck parameters were overridden by the shared chain file.** The chain include first held `.param final=-1 change=1` behind the deck's own values, and ngspice keeps the last definition, so the step bench would never have stepped. The defaults now sit in the include, and each deck sets its own values after the `.include`.

## Modulator

- **Icarus warned on the clamp.** Bit-selects of the 10-bit sum inside `always_comb` gave "constant selects in always_* processes are not fully supported". The clamp is now a continuous `assign` with a conditional.
- **Two parameters in one `--at` gave wrong stream counts.** `signoff sim --at code=128,trim=0` is read as a sweep of `code`. Each parameter now gets its own `--at`.
- **Two modulator instances in one deck crashed ngspice.** The Verilator interface of d_cosim keeps its port state in static storage shared by every instance of one library. A deck holds one `bitrim_logic`, and the step bench changes the code inside it instead of adding a second modulator.

## Chain benches

- **The settled start still moved 0.2 LSB between stream periods.** With every ladder node at its mean level and the flip-flop starting low, the dc bench at code 128 and tt failed its own settling check (0.205 LSB between the periods after 32 us). Two things excited the ladder's slow mode, whose time constant is about 20 us at tt. The first slot was a zero, while a stream period always ends on a carry, and the first node started at its mean although its ripple puts it below the mean at the start of a period. We now start the flip-flop holding a one, and start the first node at level - vrail T / tau1 (128 - code + g/2) / 256, where g is gcd(code, 256), which is where a long run would leave it. An ideal stream into the schematic ladder then moves less than 0.01 LSB between the second and third periods at codes 40, 128, 129 and 216. The first node's time constant tau1 in that formula is 6.0 us at tt, but the ladder's RC moves by 0.61 to 1.46 over the corners, and with 64 us of warm-up the ripple bench at ss_cold, code 223 still moved 0.0204 LSB. tau1 is now set to 8 us, near its ss_cold value, where the slow mode decays slowest.
- **A clock shift made the first slot short.** We moved the clock 15 ns earlier on a misread of the driver's delay. The driver actually follows the falling clock edge within 0.5 ns, so the first slot lost 15 ns and code 40 at tt moved 0.029 LSB between periods. The clock is back at its first falling edge at 125 ns.
- **Transients stop on a too-small time step after a modulator event.** Chain runs stop at random with "Timestep too small, cause unrecorded", with gear or trapezoidal integration and with every tolerance, step limit (none, 20 ns, 5 ns, 1 ns) and d_cosim output delay we tried. In each of two whole sign-off runs, 11 of about 300 chain runs stopped. With the default 1 ns delays every stop came 2.5 ns to 2.8 ns after a rising clock edge, and with a 10 ns d_cosim delay the stops moved to 11 ns after the edge, so they follow the modulator's output event into the dac_bridge, where nothing analog is moving yet. The same deck stops at the same point on every run, so a stopped run is a fixed outcome of its deck and options rather than noise. We keep a 20 ns step limit, a trim reading that stops is run again with a 10 ns limit and then with trapezoidal integration (every log is kept), and a bench run that stops is listed as pending with its time. One ff_hot reading stopped at 20 ns, 16 ns and 12 ns alike and ran at 10 ns and with trapezoidal integration, both within 0.001 LSB of each other. Every chain bench also prints an error line when its transient stops short, because the measures still returned values over the part that ran.
- **The stopped transient comes from ngspice restarting a shortened step from a failed iterate.** `make stop-repro` runs a trim reading cut from a stopped ff_hot run (mismatch sample 3, 1.32 V, 70 C) as a plain deck, and it stops at 4.94006 us on every run. Earlier attempts changed the deck (a 25 ns d_cosim delay still stopped 5 of 88 readings, a 1e13 ohm rshunt on every node left 1 stop in 175, a Newton iteration limit of 100 changed nothing, and the bias and OTA taken out ran through), and every change moved the stop rather than removing it. `make stop-trace` loads the kit's compiled models through `sweeps/osdi_trace.c`, which hands ngspice the same model descriptors and prints, without changing a value, the voltages each time point's first Newton iterate gives one device (the flip-flop's qb pull-down) and every evaluation that is not finite. It shows the whole sequence. The last point accepted is 4.940056509 us, as the master latch flips on the stream's ramp. The next step, 156 ps, does not converge: the iterates wander through the flip-flop's nodes (its slave node reaches 19 V, then -1111 V), and the last one reaches megavolts at the clock buffer (-3.1e7 V on the gate of its second NMOS), where the PSP model gives NaN, and the NaN spreads through the whole solution. ngspice then cuts the step by 8 and tries again, but the first iterate of every shorter step (19.5 ps, 2.4 ps, and on down to 2.5e-20 s) hands the devices NaN again: ngspice's OSDI interface evaluates each device at the previous Newton iterate, which after a failed step is the failed one, where its built-in models predict their voltages from the last accepted point. A solution of NaN also fails ngspice's convergence test without naming a node, hence "cause unrecorded". So the stop needs two things at once: a Newton step that diverges across the latch's flip (a rare event: the kit's compiled PSP library asks the simulator for no voltage limiting), and a simulator that then starts every retry from NaN. The second is the cause of the stop and lies in ngspice, which the project does not change; no option of the deck restores the accepted solution before a retry. The project's handling stays: a trim reading that stops is run again with a 10 ns step limit and then with trapezoidal integration, which lands its steps elsewhere (every log is kept and `retried_readings` printed), and a deck bench that stops prints an error line and no figure, so its row fails. The open cause stays in the pending list.
- **The 50 fC charge tolerance made chain transients stop.** In a clean clone's `.ci/run` with all five cells extracted and the chain decks at 50 fC, 2 of the 15 dc, ripple and step runs stopped on a too-small time step (step at tt at 127.065 us, ripple at tt and code 223 at 5.81511 us), and so did 6 of the 269 trim readings and `make crossings`'s ripple run at ss, 0 C and 1.32 V (7.3153 us). The CI run ended SIGNOFF FAIL. The decks were first made to run a stopped transient again on a 10 ns step limit, as the trim readings do, and the stopped ripple run then ran through (0.0169 LSB), but signoff counts a run whose log holds a stop as giving no value, so the next clean-clone run failed on the same two rows, and that change was taken out. The same 269 readings run again at the default 10 fC, with the same netlists and everything else alike, stopped none; the 6 that had stopped stopped again at the same times when run again at 50 fC. A larger tolerance lets the step across a latch flip grow, and a Newton step that diverges there is what stops the run (DR11). The chain decks are back at the default charge tolerance, which takes about 1.7 times the time points of 50 fC.
- **Trim readings on the schematic stop on their operating point.** `make schematic-run` (every cell on its schematic) lost 9 of its 33 trim runs, and 12 of 33 in its run after the OTA's fingers were merged and the qb stage resized: the operating point of a reading or of its ladder-drop deck failed dynamic and true gmin stepping, with a singular matrix at an internal node of one of the OTA's resistor units, and converged only by source stepping. The trim bench takes any "failed" in a log as an error, so those runs gave no figure. Every chain operating point needs gmin stepping, and on the extracted netlists it completes (no trim run of the whole sign-off run, and none of the 18 operating points of `make reading-agreement`, needed more). The cause is open: a node shunt as in the startup bench, or node sets at the settled levels, would give those nodes a DC path, but the chain's figures would then have to be run again, and the fix is listed as pending.
- **The step bench reported 3 us to 9 us of settling.** In ngspice's control language a `>` inside `let` is output redirection, so `let outside = abs(v(out) - settled) > lsb` wrote a file named lsb and left the deviation itself in `outside`. Every comparison in the benches now uses `gt` and `lt`. The step then settles in 124 us at tt, 180 us at ss_cold and 77 us at ff_hot (`signoff sim` of step at each corner, schematic).
- **An initial condition on the output biased the trim readings by 0.6 LSB.** The output node was held at the ladder level during the operating point, so the OTA started away from its own balance and took several microseconds to recover. A trim reading averaged from 1 us to 5 us at ss_cold read the buffer 1.4 mV low. The output now has no initial condition, so the operating point places it at the buffer's own offset (-0.03 mV in the same reading).
- **The trim reading could not average a differential voltage.** `meas avg v(out,xdut.lad)` is refused by ngspice's measure, so the reading now averages the two nodes apart.
- **The trim readings spent most of the sign-off run solving the buffer.** A clean clone's CI took 40 minutes, and by a count of each bench's simulated microseconds the trim runs were about two thirds of its CPU time: 33 runs of up to nine readings, each a chain transient of 5 us to 33 us. A `perf` profile of the dc bench at tt (first 4 us) put about 60% of the time in the PSP model's evaluation and 5% in the rhigh model's, and the stream path's clock edges set the time step (about 110 accepted points a clock period, 25% more rejected). The buffer's hundred transistors were solved at every one of those points for a figure that is DC. The reading's transient now holds the stream path alone (flip-flop, driver, ladder), and an operating point of the whole macro with its ladder input held at the reading's level gives the buffer's offset and the ladder's drop. Printing each device's `delvto` from one mismatch sample (ss_cold sample 1) gave the same values in the stream-path deck, the whole chain and the operating point, because the cut keeps the macro's devices in their order. A 4 us stream-path transient runs in 4.6 s against 14.2 s for the whole chain, and `signoff sim` of trim at ss_cold with two mismatch samples took 7 min 46 s of CPU. In the clean clone's `.ci/run` the 33 trim runs took about 110 CPU minutes, and two whole CI runs took 31 and 37 minutes (1866 s and 2194 s) against 40 and 50 minutes before, with the same figures in both. Each reading's transient still costs about 1.8 s per microsecond at ff_hot, for the flip-flop's and driver's transistors at some 150 time points a clock period. `make reading-agreement` puts the readings within 0.0023 LSB of the dc bench, closer than the 0.018 LSB of the transient buffer reading.
- **A reading over whole stream repeats took up to 33 us of transient.** At a code whose stream repeats only every 256 clocks (any odd code plus trim) a whole repeat is 32 us, and most trim words make the verify and end readings such codes. A reading now averages from the middle of slot 8 to the middle of a later slot, and takes away what the window's own count of ones adds against the code; the modulator's arithmetic gives that count exactly (its accumulator starts at zero after reset and each carry is a one). A first cut used a fixed 32-slot window, and `make reading-agreement` then read code 217 at ss_cold 0.065 LSB away from the dc bench (0.031 LSB at ff_hot), while codes 41 and 129 agreed within 0.005 LSB: over those 32 slots the accumulator ends 32 counts from where it began, and the ladder does not end the window in the state it began it. The window now runs for the shortest whole number of slots, at least 32, after which the accumulator is back within 4 counts of its start (46 slots at code 217, 125 at codes 127 and 129, 32 wherever the stream repeats within 32 slots). The same recorded run at codes 40, 41, 128, 129, 216 and 217 then puts every reading within 0.0072 LSB of the dc bench (ss_cold, code 128) at ss_cold and ff_hot. The half-slot start moved the whole-repeat readings at codes 40, 128 and 216 by up to 0.01 LSB from those of the window from 1 us. In a clean clone's `.ci/run` the 33 trim runs then took about 63 CPU minutes (from about 110), one reading was run again after a stop (tt, mismatch sample 8, code 129 at 1.32 V and 70 C, as before), and CI took 29 minutes (1740 s), within its 30-minute aim, with the same figures elsewhere and a trim_drift of 0.118 LSB (from 0.192).

## Driver and flip-flop

- **The driver's rise minus fall delay missed its budget at the ss process.** `make driver-skew` on the schematic gave 0.105 ns at ss, 0 C and 1.32 V against 0.1 ns, and a change of -0.055 ns from 27 C and 1.2 V to 70 C and 1.08 V against 0.05 ns. The pull-up has only the 0.6 V rail as gate drive, so it conducts only once qb is within about 0.15 V of ground, and its delay follows the PMOS threshold: slow at ss and cold, fast at sf and hot. The qb stage's NMOS is now 8 um, so qb reaches ground fast, the slave input is 1.65 um PMOS and 1.1 um NMOS, and the pull-up is 56 um in 8 fingers. The extracted driver then gives at most 0.0996 ns (ss, 0 C, 1.32 V) and a change of at most -0.047 ns (ss, 70 C, 1.08 V) over tt, ss, ff, sf and fs (`make driver-skew`, extracted driver, schematic flip-flop). A 2.4 um pull-down centred the skew better (0.083 ns at worst) but moved the change to -0.054 ns, so the pull-down stays 3.2 um.
- **A first cut drew the pull-down as 8 fingers of 0.4 um.** The layout's drain and source straps cross every finger and need fingers of at least 1.1 um, which the script checks. The pull-down is two fingers of 1.6 um. On the schematic that moved the worst skew from 0.095 ns to 0.101 ns, because two wide fingers give less on-resistance than eight narrow ones of the same total width in the kit's model, and the wider pull-up above brought it back.
- **The driver carried an estimated wire load.** The 5 fF load on the output stood in for wiring before the cell was drawn, and LVS refuses it as an element that can't be drawn. It is gone, and every bench now simulates the extracted driver.
- **The drawn flip-flop missed the skew budget with the schematic's qb stage.** With its 3 um qb pull-up and 8 um pull-down the drawn flip-flop and driver gave 0.122 ns of skew at ss_cold against 0.1 ns (`signoff run` of bitrim_retime, bench `edges`). The drawn cell is slower than the schematic with its estimated wire loads (rise 1.03 ns against 0.89 ns at ss, 0 C, 1.08 V), and the skew moves about 0.09 ns for 1 um of pull-up at the slow corner. A 2 um pull-up centred `edges` (0.027 ns at ss_cold, -0.034 ns at ff_hot), but `make driver-skew` then gave a change of -0.064 ns from 27 C and 1.2 V to 70 C and 1.08 V at ss, against 0.05 ns. A trial of 39 sizings of the qb stage and the slave input (`signoff sim` of driver_edges at 15 corner, temperature and supply points each, on the drawn cells, run by a throw-away script) found every sizing on one line: the slow corner's drop from 27 C and 1.2 V to 70 C and 1.08 V is 0.072 ns less 0.31 times its skew at 27 C and 1.2 V, within 3.4 ps, and its rise to 0 C and 1.32 V is 0.024 to 0.048 ns, smallest where the skew is largest. A drop within 0.05 ns needs a skew of at least 0.069 ns at 27 C and 1.2 V, and the rise then takes the worst skew to about 0.1 ns. The cause is in the driver: its pull-up has the 0.6 V rail as gate drive, so its delay follows the PMOS threshold, which falls with temperature, and its pull-down's gate drive is the supply. The qb stage is now a 2.8 um pull-up and an 11 um pull-down in two fingers, which holds the skew within 0.1 ns and its drift within 0.05 ns with 2.2 ps and 0.3 ps to spare in that trial (`make driver-skew` gives the whole table). The margins are thin; only a change of the driver can widen them.
- **A planted fault on the latch labels could not fail.** The flip-flop's layout labels `master`, `master_b`, `slave` and `slave_b`, so that the benches' start state names nets that exist. A patch that left out the `master` label, run as a planted fault of `signoff/bitrim_retime.toml`, was not caught: the edges bench still started `xret.master` at 0 V at every corner. signoff writes the extracted netlist with the schematic's net names, matched through LVS, so an unlabelled latch node still reaches the benches by name. The fault was dropped, since the design it guards cannot fail that way under signoff. The labels stay, for the layout's own extraction and for reading the layout, and every chain bench and the edges bench still read their latch nodes back at time zero and fail when one is missing or off its start state.

## OTA and bias

- **The loop closed with positive feedback.** The first OTA netlist had the pair's inputs swapped against the mirror side, so the unity-gain connection latched the output at a rail. The non-inverting input is now the gate on the mirror's output side.
- **The bias current came out too high.** A beta multiplier with 1 um wide loop devices ran well above its 0.3 uA target, because the weak-inversion ratio set too little voltage across R1. Narrower, longer loop devices with an 8:1 ratio bring it to 0.30 uA at tt.
- **Gate current through the ladder.** Small input devices leaked enough at ff and 70 C to move the ladder's last node. The pair is now 4 um by 1 um a side, which holds gate current below 10 pA at ff_hot.
- **Systematic offset.** The mirror and the second stage sat at different drain voltages, which gave a systematic offset above the 0.5 mV budget. R1 in the mirror diode's drain drops that drain close to the second stage's gate, and the offset is now at most 0.15 mV at the locked corners.
- **Channel length is limited to 10 um.** The kit's sg13_lv devices stop at 10 um, so the long mirror devices are four 1u / 8u devices in series.
- **The start-up branch did not fire at ss_cold.** The sense node followed vdda through the injector's gate capacitance on a slow ramp, so M7 never turned on. C1 (0.22 pF) now holds sense low while vdda ramps.
- **OTA gain collapsed at the bottom of the input range.** `ota_loop` at 75 mV gave 30 dB at ff_hot, 47 dB at tt and 54 dB at ss_cold. Drain headroom of the pair was not the main cause. At 75 mV the NMOS second-stage device of the old two-stage OTA sat at a drain voltage of 75 mV, in triode at ff_hot, so that stage gained less than one there. Resizing reached 46 dB at best, and even an ideal level shift with a self-cascode mirror topped out near 58 dB. We changed the first stage to a PMOS pair folded into NMOS cascodes over NMOS sinks, with a self-cascode PMOS load, followed by a PMOS common-source stage with an NMOS sink. The first stage's output now sits near vdda, and the gain is 73.7 dB at ff_hot and 75 mV (`signoff sim` of ota_loop, schematic).
- **The fold nodes sat too high.** With a 4.7 MOhm resistor setting the cascode gates, the fold nodes sat at 323 mV at ff_hot and left the pair 137 mV at 75 mV (63 dB). A 2.6 MOhm resistor puts them at 116 mV to 176 mV.
- **Short NMOS units lost the fold nodes.** With 2 um long sink units, the output sink current rose about 50% from 75 mV to 525 mV and pulled the fold nodes to about 0.1 V. The units stay 8 um long.
- **The zero-current state of the bias does not hold.** Held at vbp = vdda and vbn = 0, every loop device still conducts a little at zero gate drive, and the 8:1 loop gain is above one, so the beta multiplier leaves that state on leakage alone, in 1.3 us (ff, 70 C) to 256 us (ss, 0 C) without its start-up branch. On a 1 ms ramp it starts at low supply with or without the injector. The start-up branch is still what makes the start fast: released from the zero-current state with the supply up, the bias reaches 90% of its current within 0.08 us at every corner and at 0 C and 70 C. The project row `start_time` holds that time within 0.3 us, and the planted fault `startup_open` misses it at every corner.
- **`uic` did not hold the zero-current state.** With `.ic` and `uic`, vbp fell from 1.32 V to 1.07 V within 1 ns, because every other node started at zero, and the faulted bias then started within 0.3 us. The bench now applies the `.ic` to the operating point alone and releases it at the first transient step.
- **A start time of zero at a crossing.** At ss, 0 C and 1.32 V (`make crossings`) the startup bench gave 0 us. With no current anywhere, nodes between series devices in the OTA float, the operating point found the matrix singular, and ngspice fell back to a transient start that dropped the hold on vbp and vbn, so the bias began already running. The bench now puts a 1 TOhm shunt on every node, which gives those nodes a DC path and adds about 1 pA beside 300 nA of bias, and it gives no start time, with an error line, unless the operating point held vbp within 10 mV of vdda and vbn within 10 mV of ground. A first version of that check asked for a loop current below a tenth of its final value, but at ff, 70 C and wcs resistors the held loop leaks 12% of its final current at zero gate drive, so the check now reads the held nodes themselves. The start takes at most 0.071 us at the sign-off corners, and the planted fault `startup_open` still takes 1.4 us to 256 us (`signoff sim` of startup at tt, ss_cold and ff_hot, extracted bias and OTA, with and without the fault's patch).
- **A start time came out negative.** `meas ... when ... rise=1` interpolated a crossing inside the first time step. The bench takes the first time point at or above 90% instead.
- **The start-up fault was not caught.** With the injector's drain left open (the planted fault startup_open), the beta multiplier still started on leakage at every corner and at 0 C and 70 C, between 25 us and 91 us into a 100 us ramp, and the old startup bench could not tell the two apart. The start from the zero-current state above now tells them apart.

- **Wide fingers carry more current per um than the 2 um unit.** To cut the chain's transistor count, the OTA's second-stage sink M6 (22 fingers of the M15 unit, 2u / 8u) was first drawn as two 22 um fingers. In the kit's models a 22 um finger at l = 8 um carries 3.1 to 3.8 times the current per um of the 2 um unit at the same gate voltage, so the OTA drew 2.92 uA at ss_cold in place of 0.81 uA. M6 is now one 16.5 um finger, which gives 23.6 times the unit's current at tt, 27.3 at ss_cold and 20.4 at ff_hot, against 22.9 to 24.6 with the fingers. The worst extracted phase margin went from 77.5 to 75.8 degrees (ff_hot, 300 mV, `signoff run` of bitrim_ota) and the gain stays at least 73.2 dB (`signoff sim` of ota_loop at every corner).
- **The cascode bias moved with the diode's finger width.** With the bias diode M3 as one 3 um finger, the 1u / 2u M14 carried 12% to 19% more than its third, and the gain at ff_hot, 75 mV fell to 70.0 dB. M14 is now one 3u / 6.5u finger, as wide as the diode, and holds 0.332 to 0.341 of the diode current over the corners.

## Layout

- **Magic drew one array unit where three were meant.** LVS counted one NMOS against three, because Magic places no second copy of a generated cell exactly on top of the first. Each device is now generated at its own place and then moved.
- **The generator's narrowest devices fail DRC.** A 0.15 um device has Metal1 corners 0.15 um apart (M1.b needs 0.18 um) and too little metal area (M1.d, M2.d). The bias's start-up devices M6 and M7 are 0.3 um wide at the same W/L, and the start-up and bias current did not change.
- **A TopMetal1 strap left a gap to the capacitor plate.** A strap narrower than its via stack's pad left 1.25 um to the plate against the 1.64 um of TM1.b. The strap is now as tall as the pad.
- **The OTA's output devices sat on a net of their own.** A missing Via2 at the top of the out column isolated the drains of M7, and LVS caught it.
- **Resistor values were written low.** The model's xw narrows the 0.5 um bar to 0.42 um, so the bent resistors of the first OTA and bias were about 10% above the values written beside them. The straight unit resistors now carry their simulated values (2.87, 0.49 and 0.55 MOhm).
- **The OTA bench read the wrong input current at the corners.** It divided by a nominal 24 MOhm, but the kit's rhigh is about 16 MOhm at ff_hot. A zero-volt source in the bench now reads the current.
- **The Miller capacitor was above the generator's 30 um limit.** It is now four units of 21.47 um.
- **Extraction cost phase margin.** The extraction puts about 40 fF on stage1 and 63 fF on out, and the worst phase margin (ff_hot) falls from 80.4 degrees to 77.5 degrees (`signoff run` of bitrim_ota, extracted).
- **The ladder's ripple rose with unit segments.** At ff_hot and code 129 it went from 0.269 LSB to 0.288 LSB on the schematic, because the bent-resistor model lumps each resistor's capacitance at its two ends, and a chain of units spreads it along the resistor. It stays inside the 0.3 LSB budget, and the extraction gives 0.272 LSB.
- **The ladder bench failed its settling check.** From a start at code/256 it moved 0.025 to 0.049 LSB between periods at codes 33 and 223, and 0.088 LSB at ss_cold, code 129, because the driver's average sits 0.08 to 0.33 LSB below code/256 with 1 ns source edges, and a fixed tau1 of 8 us is wrong at other corners (3.7 us to 8.8 us). The bench now runs one stream period first, measures the driver's average and tau1 from the first node's climb, and restarts from there with `alterparam` and `reset`.
- **Small Metal2 pads on the resistor ends.** The generator's pads (0.133 um2) are below M2.d (0.144 um2), so the ladder draws its rhigh units with `vias 0` and places Via1 and Metal2 only at its taps.
- **EXTBlock over a guard ring.** The fix-up step copies a rhigh cell's pSD onto EXTBlock and nSD, and with `guard 1` that pSD is one box over the body and its ring, so EXTBlock covered the ring's contacts (1,182 Rhi.d errors). Every rhigh is drawn with `guard 0` and a tie strip of its own in the top cell.
- **The kit's via procedures drew nothing.** `sg13g2::via1_draw` and `via2_draw` read the box in internal units, so under `units microns` they drew nothing. The scripts switch units around those calls.
- **The capacitor generator joins bottom plates only within a column.** Metal5 fill now covers each array and the gaps between arrays.
- **Extracted ladder transients ran fifteen times slower.** Magic extracts each rhigh body as a net of its own, and 172 floating nets slowed ngspice's default sparse solver (13 min 41 s against 55 s for three ff_hot runs). The configurations use KLU, and any `.noise` deck must set `.option sparse`, because KLU breaks `.noise`.
- **The chain ran slowly on the extracted ladder.** Each rhigh unit is a model instance with its own internal nodes, and the dc bench at tt, code 128 took 10 min with 172 units of 30.82 um. The ladder now uses 58 units of 91.73 um in two columns, and the same run takes 5 min 40 s (`signoff sim` of dc at tt, extracted driver, ladder, OTA and bias). The ladder's ripple at ff_hot and code 129 went from 0.272 LSB to 0.291 LSB (`signoff run` of bitrim_ladder, extracted). With the OTA and bias on their schematics the same run takes 3 min 31 s, so their 45 extracted resistor units and finger devices are the next cost.
- **The extracted resistor units were not the chain's main cost.** The dc bench at tt with every rhigh unit of the extracted ladder, OTA and bias replaced by a plain resistor (a profiling copy of the deck, 16 us) ran in 55 s against 60 s as extracted. Fewer, longer units would have saved little, and the cost lies in the transistors solved at each clock edge (see Chain benches).

## Model

- **A quarter-width pull-up moved the model but passed its INL row.** The first planted circuit fault for the model drew and entered the driver's pull-up with 2 fingers in place of 8. At ss_cold its on-resistance rose from about 260 ohm to 1391 ohm and its rising edge came 0.22 ns after the falling one, and the model's INL after trim went from 0.02 LSB to 0.31 LSB at code 128, while the chain at codes 40 to 216 agreed with the model within 0.009 LSB (`signoff sim` of model at ss_cold on a patched copy). At 0.31 LSB against the 1 LSB row it was not caught, so it is no planted fault. Swapping the pull-up's and pull-down's sizes gave 0.65 LSB at tt and 0.80 LSB at ff_hot, also inside the row, and at ss_cold the edge bench found no rising edge within 2 ns and gave no figure, which counts as a crash rather than a catch.
- **Shrinking C1 or C3 in the ladder's layout script left C4 unconnected, and a small C4 was not caught.** The planted ladder fault for the model's ripple row was first a smaller capacitor. The output's Metal3 track runs from the resistor column's right edge to just beyond C4, and C4's via stack sits 3 um into C4, so a smaller C1 or C3 moves C4 to the left of the resistor column, off the track; the extracted ladder then had a floating node and no operating point. C4 itself at a quarter of its area, and then at a side of 5 um, raised the model's worst ripple only to 0.455 and 0.476 LSB at ff_hot, because R4's own capacitance holds the last node, and the 0.5 LSB row was still met. The planted fault is now an rhigh unit of half its length in the schematic generator and the layout, which halves every section's resistance: the model's worst ripple is then 0.511 LSB at tt and 1.149 LSB at ff_hot (`signoff sim` of model on a patched copy).
- **A shorter warm-up of the ripple bench missed its settling check.** To save CI time, the ripple runs were tried with 32 us of warm-up in place of 64 us (`signoff sim` of ripple at codes 33, 129 and 223, ss_cold and ff_hot). At ff_hot codes 33 and 223 the output then moved by 0.030 and 0.031 LSB between the last two stream periods, over the bench's 0.02 LSB check, so the warm-up stays at 64 us.
- **ngspice's per-device noise sums of the compiled models were wrong.** In the `.noise` summary of the ladder and buffer, the entry that adds up each OSDI device's noise grew from one device to the next (up to 23 V for a 144 uV total), while the device's own sources (body thermal, 1/f, end resistances, channel, gate) added in power to the total within rounding. The model bench reads only the sources, and checks that their powers add to the total within 1%.
- **The model's ripple check on transistors took CI over its aim again.** The ripple bench at the model's worst code costs about 7 CPU minutes a corner, and with it the clean clone's `.ci/run` took 35 minutes (2100 s) against 29 minutes before. It is kept, because it is the transistor side of the model's ripple figure (0.3592 against 0.3597 LSB at ff_hot, code 85), and the CI time stays in the pending list.

- **At vrefl 0.3 V the driver's fall came late.** With its source at 0.3 V and its body at vss, the 3.2 um pull-down of the first drawn driver turns on only when qb passes about 0.8 V, and qb rose through the 2.8 um pull-up of the qb stage: the skew at ss_cold moved from 0.080 ns to -0.251 ns (design review DR14). The pull-down is now 11 um in two fingers of 5.5 um, the qb stage's pull-up 6 um so that qb is near the supply before the pull-down turns on, and the slave input's PMOS 3.8 um to re-centre the skew. On the drawn cells (`signoff sim` of driver_edges, timed at the middle of the swing) the skew at tt, ss_cold and ff_hot is -0.012, 0.067 and -0.035 ns at vrefl 0 and -0.079, -0.081 and -0.076 ns at vrefl 0.3 V (`make driver-skew`), so rows `edge_skew` and `edge_skew_window` hold. The pull-down gives at most 205 Ohm at ss and 0 C with its source at 0.3 V, against 590 Ohm.
- **The skew and drift budgets do not hold over the whole sweep at both ends of vrefl.** `make driver-skew` on the drawn cells gives at vrefl 0 a worst skew of 0.0975 ns (ss, 0 C, 1.32 V) and a drift of -0.0519 ns (ss, 70 C, 1.08 V) against 0.05 ns, and at vrefl 0.3 V a worst skew of -0.164 ns (sf, 0 C, 1.08 V) and a drift of -0.104 ns (ss, 70 C, 1.08 V). At 1.08 V and vrefl 0.3 V the pull-down's gate drive above its source is only 0.78 V against a threshold near 0.5 V with its body 0.3 V below the source, so the fall slows at the low supply at every process. Three attempts are recorded, each on copies of the extracted flip-flop netlist with the sizes scaled by a throw-away script and ngspice run at both vrefl ends:
  1. One qb stage, 96 sizings (qb pull-up 3 to 8 um, pull-down 8 to 16 um, four slave input ratios, pull-down 8 or 11 um) at six corner, temperature and supply points: at best 0.118 ns of skew, with a drift of about 0.10 ns at vrefl 0.3 V on the whole sweep.
  2. A qb buffer of three inverters, the last one large and the first one a weak PMOS that tracks the pull-up's process, eight sizings on the whole sweep: the skew spread over both ends was at best 0.209 ns, which no centring fits into plus or minus 0.1 ns, and the drift at vrefl 0.3 V 0.063 to 0.125 ns.
  3. A pull-down of 16 to 33 um: its on-resistance fell to 68 Ohm but the drift at vrefl 0.3 V stayed 0.078 to 0.095 ns, since the fall waits for qb to cross the raised threshold, not for the device.
  On the drawn cells 13 more sizings of the slave input (3.3 to 5.2 um), the qb pull-up (3 to 10 um), the qb pull-down (9 to 13 um) and the driver's pull-down (4 to 16 um), by `signoff sim` of driver_edges at eight points each, fell within about 2.5 ps of one line at vrefl 0: the drift is -0.052 ns plus 0.3 times the amount by which the worst skew exceeds 0.0975 ns. Only a narrower pull-down moved off it toward both budgets (6 um: 0.077 ns and -0.0555 ns), and that took the window's skew at ss_cold to -0.160 ns, past row `edge_skew_window`. The 3.2 um pull-down and 2.8 um qb pull-up before the second rail met both budgets at vrefl 0 by 0.2 ps and 0.3 ps. So no sizing of the flip-flop and driver holds both budgets at vrefl 0 together with the window's row, and the chosen one keeps the skew and the rows. Both budgets stay open in `signoff/pending` with these figures. A pull-down whose gate drive does not fall with vrefl, for example a level shifter onto its own rail, is the change that could close them.

- **On the schematic the window's skew misses its row.** `make schematic-run` gives -0.106 ns at tt and -0.145 ns at ss_cold at vrefl 0.3 V against 0.1 ns, where the drawn cells give -0.079 ns and -0.081 ns. The drawn flip-flop and driver were already 0.1 ns apart from the schematic at vrefl 0 (0.080 ns against -0.015 ns at ss_cold before the second rail), and the sizes are chosen on the drawn cells, which the rows judge. The schematic's figure is recorded as it is.

## Simulation cost

- **A charge tolerance of 100 fC moved a reading by 0.05 LSB.** ngspice's time step after each flip-flop edge is set by the charge on the latch nodes, a few fC each, against the default charge tolerance of 10 fC. In profiling copies of the dc deck (8 us, the driver's average from 4 us to 8 us, flip-flop on its schematic, the other cells extracted) a tolerance of 100 fC halved the time points but moved that average by 0.053 LSB at ss_cold, code 129, and 200 fC, 500 fC and 1 pC moved it by 0.064, 0.13 and 0.31 LSB at tt, code 128. At 50 fC the points fell by 40% and the average moved 0.004 LSB at ss_cold and 0.0075 LSB at ff_hot, about as far as the default itself lies from a 2 fC run (0.0076 LSB at ss_cold), so the chain decks used 50 fC for a while. With it the dc bench at tt, code 128 moved from 0.0195 to 0.0210 LSB and the step at ss_cold settled at 179.2 us as before (`signoff sim`, flip-flop on its schematic), but it made chain transients stop (Chain benches above), and the decks are back at the default. Raising the truncation factor trtol from 7 to 20 left every time point where it was.
- **The step ran 45 us past what it needs.** It ended at 381 us and read its final level over the last stream period of code 32. Code 224 repeats its stream every 8 clocks, so the level is now read over the last 16 us of a run that ends at 336 us, where the slow mode left at ss_cold has decayed to about 0.01 LSB, and the run fails if that level moved over 0.02 LSB from the 16 us before. At ss_cold the two windows agreed within 0.005 LSB and the run took 466 s against 1,220 s in the last clean-clone CI.
- **The gain trim's runs came with a longer CI.** The first clean-clone `.ci/run` with the gain trim took 1503 s, against 1209 s to 1403 s after the second reference rail, and its spec group's runs added up to 9,372 s against the 9,000 s budget. The six gain runs and the window's added readings are about 580 s of that, and they ended 90 s before the group's last runs (the model's ripple check on transistors, which start once the locked rows' runs are under way), so they did not lengthen the group. The rest came from the machine: a simulated microsecond of the chain took 1.80 s of run time against 1.56 s and 1.67 s, and the locked step, dc and ripple runs, which this work did not change, took 7% to 11% longer. The same trim reading at tt, run alone before and after the co-simulated modulator gained its 11 inputs, took 7.0 s and 7.2 s with the old logic and 6.3 s and 6.7 s with the new, and read the same level. A second clean-clone run took 1693 s with the same figures, at 2.07 s a simulated microsecond, and the same reading alone took 7.3 s and 7.7 s just after it, so the machine itself had slowed. The CI time stays in `signoff/pending`.

## Gain trim

- **The gain term made the modulator four times larger.** The one rounding of the gain and fine words needs the whole signed product of the 7-bit gain and code - 128, and the routed modulator grew from 131 cells and 1,564 um2 to 654 cells and 6,305 um2 (`python3 benches/flow.py`, before and after the change), with the setup slack at the slow corner down from 96.8 ns to 93.1 ns and the hold slack at the fast corner from 0.131 ns to 0.128 ns. An 8-bit form of code - 128, from its top bit inverted, saved almost nothing in a trial synthesis. The flow's power at the typical corner rose from 12.5 uW to 75 uW, because its report gives every input the default switching activity, while in use the code and the three words hold still and the product does not switch. A product formed over a few clocks after each code change would be smaller, but the stream would then lag the code and no longer match the model clock by clock after a change, so the combinational product stays.
- **The trim's planted fault stopped applying.** `tests/faults/trim_sign_not_extended.patch` was written against the old lines of the effective code, and `git apply` refused it once the gain term was added. It was written again with the same fault, and the logic bench on a patched copy gives 1,270 stream mismatches.
- **A co-simulated deck with the old input vector runs without a word.** `tests/cases/timestep_stop.sp` holds its own copy of the 15-input `bitrim_logic`. With the 26-input library, d_cosim feeds those 15 inputs to the top bits of the vector and leaves the gain and fine bits at zero, without a warning (a logic-only copy at code 192 gave 192 ones in 256 clocks). A deck that drops or reorders bits is not caught by the simulator, so `tests/test_logic_cosim.py` counts the ones of the project's own subcircuit over 256 clocks at five rows of the RTL's table, with nonzero gain of both signs, fine 8 and both clamps; gain or fine bits reversed, or gain[0] swapped with fine[3], fail one to three of them. The repro deck stays as recorded, since its gain and fine are zero either way, and `make stop-repro` still stops at 4.94006 us.
- **signoff sim shortens a long result line.** The model bench's new figures (the three words, their INL, and the errors for a rail 1.5% off) took the figures that `make window-model` reads past the 29 that `signoff sim` writes out, which ends its line with "and 8 more", and the sweep failed at every point. A shortened line's other figures are now read from the bench's own log in the run folder, after checking that the log holds every figure the line shows and no other count.
