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

- **The settled start still moved 0.2 LSB between stream periods.** With every ladder node at its mean level and the flip-flop starting low, the dc bench at code 128 and tt failed its own settling check (0.205 LSB between the periods after 32 us). Two things excited the ladder's slow mode, whose time constant is about 20 us at tt. The first slot was a zero, while a stream period always ends on a carry, and the first node started at its mean although its ripple puts it below the mean at the start of a period. We now start the flip-flop holding a one, and start the first node at level - vrail T / tau1 (128 - code + g/2) / 256, where g is gcd(code, 256), which is where a long run would leave it. An ideal stream into the schematic ladder then moves less than 0.01 LSB between the second and third periods at codes 40, 128, 129 and 216.
- **A clock shift made the first slot short.** We moved the clock 15 ns earlier on a misread of the driver's delay. The driver actually follows the falling clock edge within 0.5 ns, so the first slot lost 15 ns and code 40 at tt moved 0.029 LSB between periods. The clock is back at its first falling edge at 125 ns.
- **Transients stopped on a too-small time step.** Five of about twenty chain runs stopped a few nanoseconds after a clock edge, with gear or trapezoidal integration, at reltol 1e-3 and with tighter abstol and vntol alike (tt at code 216 after 82 us, ss_cold at code 128 after 1.2 us and at code 216 after 149 us, and two trim readings). A 20 ns limit on the time step ran every one of these decks to the end, and the clock and stream inputs now also carry a 10 fF wire load. Gear at reltol 1e-3 with abstol 1e-11 and vntol 1e-5 agrees with gear at reltol 1e-4 within 0.002 LSB at tt, code 216. Every chain bench also prints an error line when its transient stops short, because the measures still returned values over the part that ran.
- **An initial condition on the output biased the trim readings by 0.6 LSB.** The output node was held at the ladder level during the operating point, so the OTA started away from its own balance and took several microseconds to recover. A trim reading averaged from 1 us to 5 us at ss_cold read the buffer 1.4 mV low. The output now has no initial condition, so the operating point places it at the buffer's own offset (-0.03 mV in the same reading).
- **The trim reading could not average a differential voltage.** `meas avg v(out,xdut.lad)` is refused by ngspice's measure, so the reading now averages the two nodes apart.

## OTA and bias

- **The loop closed with positive feedback.** The first OTA netlist had the pair's inputs swapped against the mirror side, so the unity-gain connection latched the output at a rail. The non-inverting input is now the gate on the mirror's output side.
- **The bias current came out too high.** A beta multiplier with 1 um wide loop devices ran well above its 0.3 uA target, because the weak-inversion ratio set too little voltage across R1. Narrower, longer loop devices with an 8:1 ratio bring it to 0.30 uA at tt.
- **Gate current through the ladder.** Small input devices leaked enough at ff and 70 C to move the ladder's last node. The pair is now 4 um by 1 um a side, which holds gate current below 10 pA at ff_hot.
- **Systematic offset.** The mirror and the second stage sat at different drain voltages, which gave a systematic offset above the 0.5 mV budget. R1 in the mirror diode's drain drops that drain close to the second stage's gate, and the offset is now at most 0.15 mV at the locked corners.
- **Channel length is limited to 10 um.** The kit's sg13_lv devices stop at 10 um, so the long mirror devices are four 1u / 8u devices in series.
- **The start-up branch did not fire at ss_cold.** The sense node followed vdda through the injector's gate capacitance on a slow ramp, so M7 never turned on. C1 (0.22 pF) now holds sense low while vdda ramps.
- **The start-up fault is not caught.** With the injector's drain left open (the planted fault startup_open), the beta multiplier still starts on leakage at every corner and at 0 C and 70 C, between 25 us and 91 us into the 100 us ramp. The startup bench cannot tell the two apart, and the fault stays on the pending list.
