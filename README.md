# BITRIM

BITRIM is a trimmed 8-bit programmable bias reference on IHP SG13G2. It sets one bias line at code/256 of the span between a second reference rail vrefl (0 V to 0.3 V, or vss) and a 0.6 V reference rail. The 8-bit code, with a signed 5-bit trim word, a signed 7-bit gain word and a 4-bit fine offset added in one rounding, drives a first-order pulse-density modulator, a transistor-level flip-flop retimes the stream, and an inverter between vrefl and the rail drives a fourth-order passive RC ladder. A unity-gain two-stage Miller OTA, with a folded-cascode first stage and its own beta-multiplier bias, buffers the ladder output onto a 20 pF load. The DC gain from the rail to the ladder output is one, so the accuracy is set by the stream's edges, the driver's on-resistance and the OTA's offset, and the offset and gain are trimmed out with the three words.

```
code[7:0] ─┐
trim[4:0] ─┤
gain[6:0] ─┤
fine[3:0] ─┴─► modulator ──bit──► retime flip-flop ──qb──► driver ──► RC ladder ──► OTA ──► out (20 pF)
               (SystemVerilog)    (vddd, falling edge)     (vrail,    (rhigh,      x1
clk 8 MHz ─────────┴──────────────────────┘                vrefl)     cap_cmim)    ▲
                                                      beta-multiplier bias ──vbp───┘
```

## Results

Two whole runs give the figures below. **Extracted** is `signoff run signoff/bitrim.toml` in a clean clone's `.ci/run` of this revision: all five analog cells (flip-flop, driver, ladder, OTA and bias) are simulated from the netlists that signoff extracts from their drawn layouts. **Schematic** is `make schematic-run` of the same revision, the same benches and limits with every cell on its xschem schematic (recorded in `doc/schematic_run.txt`); it ends SIGNOFF FAIL, for the reasons in notes [1], [3] and [4]. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, slow resistors and capacitors) and ff_hot (1.32 V, 70 C, fast resistors and capacitors). vrefl is fed through 300 Ohm, at vss unless a row names 0.3 V, and vrail from an ideal source, as the accuracy and skew figures need (through a series resistance the rail sags at each driver edge and they are exceeded); the window's rows are in LSB of the window, 1.17 mV.

| Row | Limit | Schematic | Extracted | Where (extracted) |
|---|---|---|---|---|
| Output error at codes 40, 128 and 216, untrimmed | within 1 LSB at tt | no value [3] | 0.045 LSB | tt, code 128 |
| Worst error at codes 40, 128 and 216 after trim | within 1 LSB | 0.125 LSB | 0.105 LSB | ff_hot |
| Error at code 128 after trim, 1.08 V and 1.32 V at 0 C and 70 C, 10 mismatch samples | within 1 LSB | no value [1] | 0.547 LSB | tt, sample 10 |
| Change of trimmed code 128 to the worst end, 3 sigma over mismatch (project row) | within 0.5 LSB | no value [1] | 0.141 LSB | ss_cold |
| Error at code 128 before trim, range of 10 mismatch samples a corner, not 3 sigma; ten samples understate this spread (reported) | none | no value [1] | -0.786 to 0.913 LSB | ss_cold sample 7, ff_hot sample 2 |
| Ripple peak to peak at codes 33, 129 and 223 | at most 0.5 LSB | 0.286 LSB | 0.273 LSB | ff_hot, code 129 |
| Settling from code 32 to code 224 within 1 LSB | at most 300 us | 177 us | 179 us | ss_cold |
| OTA phase margin with 20 pF at 75, 300 and 525 mV | at least 55 deg | 77.4 deg | 75.8 deg | ff_hot, 300 mV |
| OTA DC loop gain at 75, 300 and 525 mV (project row) | at least 60 dB | 72.6 dB | 73.2 dB | ff_hot, 75 mV |
| Bias start from zero current with the supply up, 0 C and 70 C (project row) | at most 0.3 us | 0.040 us | 0.071 us | ss_cold, 0 C |
| Bias and OTA start, from zero current with the supply up and on a 1 ms ramp from zero, 0 C and 70 C | starts | starts | starts | every corner |
| Analog power (bias, OTA, driver, ladder) at code 128 | at most 6 uW (stretch 4 uW) | 2.44 uW | 2.49 uW | tt |
| Retiming flip-flop power at code 128 (reported) | none | 1.16 uW | 1.39 uW | tt |
| INL after trim over codes 32 to 224, model | within 1 LSB (stretch 0.5 LSB) | no value [1] | 0.088 LSB | ss_cold, code 128 |
| Model against transistors at codes 40, 96, 128, 160 and 216 | within 0.5 LSB | no value [1] | 0.047 LSB | ff_hot, code 128 |
| Worst ripple over codes 32 to 224, model (project row) | at most 0.5 LSB | no value [1] | 0.361 LSB | ff_hot, code 171 |
| Ripple on transistors at the model's worst code (project row) | at most 0.5 LSB | 0.371 LSB | 0.360 LSB | ff_hot, code 171 |
| Worst error at codes 40, 128 and 216 after the offset trim, vrefl 0.3 V (project row) | within 1 LSB of the window | 0.215 LSB, no value at ss_cold [1] | 0.190 LSB | ff_hot |
| OTA DC loop gain at 337.5 mV and 562.5 mV (project row) | at least 60 dB | 89.1 dB | 91.3 dB | ff_hot, 337.5 mV |
| OTA phase margin at 337.5 mV and 562.5 mV (project row) | at least 55 deg | 77.5 deg | 75.9 deg | ff_hot, 337.5 mV |
| Driver rise minus fall delay to the middle of its swing, vrefl 0.3 V (project row) | within 0.1 ns | -0.145 ns, missed [4] | -0.081 ns | ss_cold |
| Worst error at codes 32, 40, 128, 216 and 224 after the three trims, vrefl 0.3 V (project row) | within 1 LSB of the window | 0.215 LSB, no value at ss_cold [1] | 0.190 LSB | ff_hot |
| The same codes after the offset trim alone (reported) | none | 0.215 LSB, no value at ss_cold [1] | 0.190 LSB | ff_hot |
| Worst error at codes 32, 128 and 224 against the nominal 0.6 V line after the three trims, rail 1.5% high and low, vrefl 0 (project row) | within 1 LSB | 0.515 LSB | 0.525 LSB | tt, rail 0.591 V |
| The same codes after the offset trim alone (reported) | none | 1.576 LSB | 1.560 LSB | ff_hot, rail 0.591 V |
| Modulator testbench mismatches against the model's streams, and unknown outputs after reset | 0 and 0 | 0 and 0 [2] | 0 and 0 | Icarus |
| Modulator setup and hold slack, slow and fast corners with 5% derate | at least 0 ns | 93.1 and 0.128 ns [2] | 93.1 and 0.128 ns | routed netlist |
| Modulator routing and DRC violations | 0 | 0 [2] | 0 | routed layout |

[1] On the schematic netlists 13 of the 30 mismatch trim runs stopped, each on an operating point of the buffer that ngspice reached only by source stepping after gmin stepping failed (at an internal node of the OTA's resistor units), which the trim bench treats as an error, and the model bench at ss_cold stopped on the same kind of operating point, and so did the window bench at ss_cold, at its reading of code 32 for the gain trim, which leaves the window's rows without a value there. The extracted runs reach every operating point by gmin stepping. With no model ripple at ss_cold, the planted fault `ladder_unit_half_length` has nothing to fail on the schematic.
[2] The logic and flow rows hold no analog cell, so both columns come from the same RTL and routed modulator.
[3] The dc run at code 216 on the schematic stopped on a time step too small at 126 us (DR11); codes 40 and 128 gave 0.047 LSB and 0.089 LSB.
[4] The flip-flop's qb stage and the driver are sized on their drawn cells, whose wiring delays the driver's fall less than the schematic's estimate: the schematic's skew at vrefl 0.3 V is -0.106 ns at tt and -0.145 ns at ss_cold, the extracted one -0.079 ns and -0.081 ns. The row is judged on the extracted cells.

All four items are listed in `signoff/pending`.

The extracted run ends SIGNOFF PASS. It gives the OTA a PSRR of at least 88.0 dB (ff_hot, 75 mV, from `ota_loop`) and catches all five planted faults of `signoff/bitrim.toml`: `nulling_bypassed` at 37.8 degrees of phase margin, `startup_open` at 1.81 us to 344 us of start time, `trim_sign_not_extended` (the trim's sign bit not extended in the modulator) at 1270 stream mismatches, `gain_unsigned` (the gain word multiplied as an unsigned number in the modulator) at 856 stream mismatches, and `ladder_unit_half_length` (the ladder's rhigh unit entered and drawn at half its length) at 1.162 LSB of model ripple (ff_hot). The datasheet, `doc/datasheet.md`, gives every figure over the corners with its curves.

### Drawn cells

Each drawn cell is one Magic Tcl script under `layout/`, signed off in a configuration of its own from its extracted netlist (`signoff run` of each, this revision; every one ends SIGNOFF PASS).

| Cell | Matching | Area | Configuration and its row |
|---|---|---|---|
| bitrim_retime | qb stage's pull-up and pull-down in one column, clock buffer between master and slave, keepers beside the stages whose nodes they hold, qb routed to the driver's side in the cell, latch nodes labelled | 436 um2 | `bitrim_retime` (with the driver): rise minus fall delay through the drawn flip-flop and driver into the first ladder section within 0.1 ns at every corner, worst 0.061 ns (ss_cold) |
| bitrim_driver | pull-up and pull-down mirrored about one middle line; the pull-down's source strap runs out to vrefl past its guard ring, which has its own tie to vss | 104 um2 | `bitrim_driver`: average level into the ladder at codes 40, 128 and 216 within 1 LSB, worst -0.464 LSB (ss_cold, code 128); planted layout faults `driver_outer_source_open` and `driver_source_on_vss` (the pull-down's source joined to its ring) caught by LVS |
| bitrim_ladder | 58 rhigh units of 91.73 um, 14 cap_cmim units | 15,493 um2 | `bitrim_ladder`: ripple through the drawn driver at most 0.5 LSB, 0.290 LSB (ff_hot, code 129) |
| bitrim_ota | common-centroid input pair and mirror units with dummies; devices that buy no matching as single fingers | 7,414 um2 | `bitrim_ota` (with the bias): phase margin at least 55 deg, 75.8 deg (ff_hot, 300 mV) |
| bitrim_bias | common-centroid 1:8 pair with dummies | 1,623 um2 | in `bitrim_ota` |

![flip-flop](doc/bitrim_retime.png) ![driver](doc/bitrim_driver.png) ![ladder](doc/bitrim_ladder.png) ![OTA](doc/bitrim_ota.png) ![bias](doc/bitrim_bias.png)

`layout/rules.py` measures two of the kit's rules on every drawn GDS in CI: the distance from every N+ area outside a well to a substrate tie (LU.b, 20 um), and the space beside wide Metal1 to TopMetal2 lines; it finds no violation in the five cells.

### Recorded runs outside CI

| Command | What it records | Result |
|---|---|---|
| `make driver-skew` | driver rise minus fall delay over tt, ss, ff, sf and fs, 0, 27 and 70 C, 1.08 to 1.32 V, extracted flip-flop and driver, at vrefl 0 (`doc/driver_skew.txt`) and 0.3 V (`doc/driver_skew_window.txt`) | vrefl 0: at most 0.0975 ns (budget 0.1 ns), change at most -0.0519 ns (budget 0.05 ns, missed); vrefl 0.3 V: at most -0.164 ns (sf, 0 C, 1.08 V) and change -0.104 ns (ss, 70 C, 1.08 V), both missed |
| `make crossings` | each block's shortest bench at the crossings, all five cells extracted, at vrefl 0 and 0.3 V (`doc/crossings.txt`) | every point ran: skew 0.0975 ns to -0.0569 ns at vrefl 0 and 0.049 ns to -0.132 ns at 0.3 V (past 0.1 ns at ff, 70 C, 1.08 V and at sf), OTA gain at least 72.4 dB and phase margin at least 76.5 deg from 75 mV to 562.5 mV, start within 0.072 us, ripple at most 0.273 LSB |
| `make window-dc` | the dc bench at tt, codes 32, 128 and 224, vrefl 0.3 V through 300 Ohm (`doc/window_dc.txt`) | untrimmed error 0.054 to 0.163 LSB of the window; vrefl sinks 0.10 to 0.31 uA |
| `make window-mismatch` | the trim bench at vrefl 0.3 V over 10 mismatch samples at ss_cold and ff_hot, and the window's after-trim terms in volts (`doc/window_mismatch.txt`) | trimmed code 128 moves at most 0.297 LSB of the window, 3 sigma (ss_cold); edge drift 0.104 ns over its 0.05 ns limit, the other terms within theirs; sum with rounding 0.65 LSB |
| `make window-model` | the model bench at vrefl 0.3 V beside vrefl 0, every corner (`doc/window_model.txt`) | INL after trim at most 0.121 LSB of the window (ff_hot), and the same after the three trims, which keep gain and fine at 0 on the nominal rail; model against transistors at codes 40, 128 and 216 within 0.095 LSB (ss_cold, code 128) against 0.047 LSB at vrefl 0; for a rail 1.5% high or low, the worst error against the nominal line over codes 32 to 224 is 0.51 to 0.54 LSB at vrefl 0 and 0.51 to 0.57 LSB of the window at 0.3 V after the three trims, against 1.47 to 1.57 LSB and 2.94 to 3.14 LSB after the offset trim alone |
| `make reading-agreement` | trim readings against the dc bench at codes 40, 41, 128, 129, 216 and 217, ss_cold and ff_hot, all five cells extracted (`doc/reading_agreement.txt`) | differ by at most 0.0044 LSB (limit 0.05 LSB) |
| `make schematic-run` | the chain's whole run on schematics (`doc/schematic_run.txt`) | the schematic column above |
| `make stop-repro` | a chain reading that stops on a too-small time step | stops at 4.94006 us |
| `make stop-trace` | the same reading with the kit's models loaded through a tracing wrapper (`sweeps/osdi_trace.c`) | the 156 ps step after 4.940056509 us diverges to NaN across the master latch's flip, and every shorter retry starts from that NaN; the cause lies in ngspice |

What is still open is listed in `signoff/pending`, which CI prints: the stopped transients' cause in ngspice, the schematic run's stopped runs and its window skew, the driver's skew and drift budgets over the whole sweep at both ends of vrefl, and the CI time, which this revision's clean-clone runs took past that of the runs after the second reference rail.

### Model, logic and flow

- `bitrim/model.py` is the chain's model (stream, filter transfer, edge and driver-resistance error, buffer offset and ladder drop, ripple, noise, the offset trim and the three trims, and INL). The bench `model` feeds it from block benches of the extracted cells at each corner (`benches/driver_edges.sp`, an `.ac` and a `.noise` of the ladder and buffer, buffer operating points) and reads the chain on transistors at codes 40, 96, 128, 160 and 216; it also prints the INL after the three trims and the error for a rail 1.5% high and low against the nominal line. `model_ripple` runs the chain's ripple bench at the model's worst code.
- `rtl/tb/` holds the modulator's self-checking testbench, which compares its stream clock by clock with the model's streams for 59 cases (35 codes and trims that reach the ends of code plus trim, with gain and fine at 0, and 24 with gain and fine words: both ends of the gain, odd negative gains, halfway roundings and both clamps reached through the gain term), and its reset test, with code and the three words unknown while reset is held. `benches/logic.py` runs both under Icarus Verilog.
- The modulator's arithmetic is defined once, to the bit, by a table of known answers made from the RTL: `tests/cases/effective_table.py` runs the modulator in Icarus for 357 inputs (63 halfway roundings on both signs, 47 clamps, odd negative gains and a seeded sample) and counts the ones of 256 clocks after reset, which is the effective code. The routine and the model (`tests/test_effective.py`), the chain decks' parameter arithmetic in ngspice (`tests/test_bench_arithmetic.py`) and the co-simulated subcircuit (`tests/test_logic_cosim.py`, five rows) are tested against it. Rounding halves to even disagrees with 31 of its rows.
- `flow/run.sh` takes the modulator through the kit's stock OpenROAD flow (platform ihp-sg13g2, 8 MHz, slow and fast corners with a 5% derate, and typical for power) and the kit's KLayout DRC deck; `benches/flow.py` reads its reports. The deck's global density rules, which judge a whole chip after fill, are switched off, and the flow's own LVS step compares nothing on this platform, so it is not run. With the gain term the routed modulator has 654 cells in 6,305 um2 (131 cells and 1,564 um2 before), with 93.1 ns of setup slack and 0.128 ns of hold slack (96.8 ns and 0.131 ns before); its power at the typical corner, 75 uW (12.5 uW before), gives every input the report's default switching activity, while in use the code and the words hold still.

## Use

The main job runs the whole chain at the typical corner at one code and prints the output level (`output_v`) with its error in LSB and the power:

    make run CODE=128

`VREFL=0.3` raises the second reference rail (0 by default), and the error is then in LSB of the window. `TRIM`, `GAIN` and `FINE` set the trim words (0 by default), and the error stays against the code's ideal level, so it shows what the words do. A code or word that is not a whole number within its range (code 0 to 255, trim -16 to 15, gain -64 to 63, fine 0 to 15), or a vrefl that is not a decimal number from 0 V to 0.3 V, is refused before anything is built.

The tests run the unit tests and then the sign-off of every configuration in `signoff/`:

    make test

Both build what they need from source (xschem netlists of the leaf cells and the Verilator model of the modulator). `.ci/run` does the same from a clean clone, installs the Python packages, and prints `signoff/pending` and the run's wall time.

The project needs ngspice with d_cosim and OSDI, Verilator, xschem, Icarus Verilog, Magic, KLayout, OpenROAD-flow-scripts with Yosys and OpenROAD under `$FLOW_HOME` (default `/opt/orfs/flow`), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with pytest, numpy, scipy and matplotlib, and `signoff`, the sign-off command installed on this machine. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

A clean-clone `.ci/run` of this revision with an empty HOME, on 8 cores with all five cells drawn, took 1503 s (25 minutes), within the 30 minutes that CI aims at but longer than the 1209 s to 1403 s of the three clean-clone runs after the second reference rail was added. In it the spec group of `signoff run signoff/bitrim.toml` ran for 1261 s from its first run's start to its last run's end, against 1098 s and 1215 s in the first and third of those runs, and its runs add up to 9,372 s against a budget of 9,000 s (about 78 minutes on 2 cores), against 7,696 s and 8,564 s. The gain trim's new runs, the six gain runs and the window's four added readings a corner, add about 580 s of that. They ran beside the model's ripple check on transistors, the group's last three runs, and ended 90 s before it, so they did not lengthen the group. The machine ran the chain slower than in those runs: a simulated microsecond of the chain took 1.80 s of run time over the 15 dc, ripple and step runs (2,544 us), against 1.56 s and 1.67 s, and the step at ff_hot, the longest run, took 596 s against 523 s and 559 s. The same trim reading at tt, run alone on a quiet machine before and after the gain and fine inputs were added to the co-simulated modulator, took 7.0 s and 7.2 s with the old logic and 6.3 s and 6.7 s with the new, and read the same 0.3000665 V. A second clean-clone run of the same revision, after the records below were written, took 1693 s (28 minutes) with the same figures in every row: its spec group ran for 1419 s with 10,694 s of runs, the longest again the step at ff_hot (674 s), and the chain took 2.07 s a simulated microsecond; the same trim reading alone, right after it, took 7.3 s and 7.7 s. `make run-times` reads these from signoff's logs into `doc/run_times.txt`, which holds every run's start, end and duration in the first run; each bench's share:

| Bench | Runs | Summed | Longest |
|---|---|---|---|
| trim | 33 | 2,914 s | 150 s |
| ripple | 9 | 2,224 s | 339 s |
| step | 3 | 1,614 s | 596 s |
| model_ripple | 3 | 863 s | 306 s |
| dc | 3 | 750 s | 326 s |
| gain | 6 | 512 s | 98 s |
| window | 3 | 189 s | 70 s |
| model | 3 | 155 s | 54 s |
| flow | 1 | 110 s | 110 s |
| ota_loop | 15 | 16 s | 2 s |
| driver_edges | 3 | 13 s | 5 s |
| startup | 6 | 11 s | 2 s |
| logic | 1 | 1 s | 1 s |

Two earlier clean-clone runs, with the flip-flop drawn, took 975 s and 1010 s and ended SIGNOFF FAIL: the chain decks then used a 50 fC charge tolerance, and two of their runs stopped on a too-small time step (design notes, Chain benches). Before the OTA's and bias's fingers were merged and the flip-flop drawn, clean-clone runs took 2100 s to 2280 s, with a spec group of about 14,100 s summed. The main job's dc run alone takes about 5 minutes (281 s at code 128 in the run above).

`python3 doc/plots.py RUN` draws the datasheet's curves from a sign-off run's spec folder (the figures in `doc/` come from `build/signoff/bitrim/spec` of the clean-clone run above, and the window's plot from `make window-model`). `make layout` draws the five cells into `build/gds/` (Magic, then `layout/rhigh_layers.py`, which adds the layers that Magic leaves out of rhigh), `make rules` measures them, and `make plots` redraws the pictures in `doc/`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: bitrim_retime, bitrim_driver, bitrim_ladder, bitrim_ota, bitrim_bias |
| `spice/bitrim.spice` | The macro `bitrim` above the leaf cells |
| `spice/bitrim_logic.spice` | The modulator in the benches, through d_cosim |
| `rtl/` | `bitrim_modulator` in SystemVerilog and its single-vector co-simulation wrapper |
| `benches/` | The sign-off benches: ngspice decks, `chain.inc` for the settled chain, and the trim, model, logic and flow commands |
| `sweeps/` | The scripts of the recorded runs outside CI (`crossings.toml` adds the crossing corners) |
| `bitrim/` | Production trim routine and the trim bench's readings, in Python |
| `tests/` | Unit tests, their inputs in `tests/cases/` (with the generators of the modulator's known-answer table and of the gain trim's readings files), planted faults in `tests/faults/` |
| `signoff/` | Configuration, locked limits and the pending list |
| `layout/` | One Magic Tcl script a drawn cell, the rhigh layer fix-up, the rule script and the picture script |
| `doc/` | Design review, design notes, the recorded runs outside CI and a picture of each drawn cell |

## Trim

The production trim is found at 27 C and 1.2 V, at the vrefl the part will be used at, from six tester readings: code 128 at trim 0 and trim +8, then codes 32 and 224 each at gain 0 and gain +32 (every other word at 0). `bitrim.trim.trim_words` reads them from a text file and returns the trim, fine and gain words (`python3 -m bitrim.trim READINGS` prints `trim=T fine=F gain=G`):

```
rail volts=0.6
reading code=128 trim=0 volts=0.308203125
reading code=128 trim=8 volts=0.327098511
reading code=32 trim=0 volts=0.080689453
reading code=32 trim=0 gain=32 volts=0.073588148
reading code=224 trim=0 volts=0.535189453
reading code=224 trim=0 gain=32 volts=0.542291273
```

The routine first checks every step in LSB of (rail - vrefl)/256: trim +8 must move code 128 by 8 LSB, and gain +32 must move code 32 by -3 LSB and code 224 by +3 LSB (the modulator's own arithmetic gives those counts), each within 10% and with its sign. It then predicts the output at any effective code on the line through the three gain-0 readings at codes 32, 128 and 224, each side of code 128 with its own slope, so that the bow of the driver's edge and resistance terms, which is symmetric about code 128, does not tilt the slope. Every trim, fine and gain word is judged by the effective codes that `bitrim.trim.effective`, the modulator's arithmetic to the bit, gives it at codes 32 to 224, and the words with the smallest predicted worst error against the target line win (ties go to the gain nearest zero, then the trim nearest zero, then the smallest fine). The example above is a part with 3.4 LSB of offset and a 1% slope error, and gets trim -4, fine 9 and gain -11, with a predicted worst error of 0.52 LSB. A file without the code 32 and 224 readings gets the offset trim alone, the word that brings code 128 nearest its ideal level, with fine and gain 0; `trim_word` gives that word from any file, and the benches print its figures beside those of the three trims.

The target line runs from the vrefl as read to the rail as read, and a `target low=... high=...` line sets another one, such as the nominal 0.6 V line for a part whose rail is off; errors are then counted in LSB of (high - low)/256. A target whose best words leave more than 1 LSB is refused as out of reach, with its figure and code.

Each line is a keyword and `name=value` fields, and `#` starts a comment. The file holds exactly one `rail` line, at most one `vrefl` and one `target` line, and at most one reading for each code, trim, gain and fine, each field given once. A code must be a whole number from 0 to 255, a trim one from -16 to +15, a gain one from -64 to +63 and a fine one from 0 to 15 (gain and fine are 0 when left out), and volts a finite decimal number, above zero for the rail. A file that breaks any of these is refused with the line named once, and so is an unknown keyword or field, a missing field or reading, some but not all of the four gain readings, and an empty file. A second `rail`, `vrefl` or `target` line is refused even when it repeats the first, because it means that two tester runs were joined. A step off by more than 10% or of the wrong sign is refused at the line of its probe reading, and so is a word outside its range. `tests/cases/` holds a file for each refusal, and `tests/cases/trim_gain_cases.py` writes the gain trim's case files from parts of known offset, slope and bow, with known answers from its own plain search over all 65,536 words.

A file read with the second reference rail raised states it on one `vrefl volts=...` line, from 0 V to 0.3 V (a reading up to 1 mV past either end is taken) and below the rail. A file without that line was read at vrefl 0. The routine then works in the window, with an LSB of (rail - vrefl)/256 and code n ideally at vrefl + (rail - vrefl) * n / 256. A trim is valid only at the vrefl it was found at, so the routine takes the vrefl the part will be used at (`python3 -m bitrim.trim --vrefl 0.3 READINGS`, 0 by default) and refuses a file whose vrefl is more than 1 mV from it.

The trim bench uses the offset trim on ngspice readings, and then verifies the trimmed part at codes 40, 128 and 216 at the corner's own supply and temperature and at code 128 at 1.08 V and 1.32 V, 0 C and 70 C. The window bench takes the six readings at vrefl 0.3 V and verifies codes 32, 40, 128, 216 and 224 after each trim, and the gain bench takes them on a rail 1.5% high or low against the nominal line and verifies codes 32, 128 and 224.
