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
