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
- **The step bench reported 3 us to 9 us of settling.** In ngspice's control language a `>` inside `let` is output redirection, so `let outside = abs(v(out) - settled) > lsb` wrote a file named lsb and left the deviation itself in `outside`. Every comparison in the benches now uses `gt` and `lt`. The step then settles in 124 us at tt, 180 us at ss_cold and 77 us at ff_hot (`signoff sim` of step at each corner, schematic).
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
