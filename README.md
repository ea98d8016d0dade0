# BITRIM

BITRIM is a trimmed 8-bit programmable bias reference on IHP SG13G2. It sets one bias line at code/256 of the span between a second reference rail vrefl (0 V to 0.3 V, or vss) and a 0.6 V reference rail. The 8-bit code plus a signed 5-bit trim word drives a first-order pulse-density modulator, a transistor-level flip-flop retimes the stream, and an inverter between vrefl and the rail drives a fourth-order passive RC ladder. A unity-gain two-stage Miller OTA, with a folded-cascode first stage and its own beta-multiplier bias, buffers the ladder output onto a 20 pF load. The DC gain from the rail to the ladder output is one, so the accuracy is set by the stream's edges, the driver's on-resistance and the OTA's offset, and the offset is trimmed out at code 128.

```
code[7:0] ─┐
trim[4:0] ─┴─► modulator ──bit──► retime flip-flop ──qb──► driver ──► RC ladder ──► OTA ──► out (20 pF)
               (SystemVerilog)    (vddd, falling edge)     (vrail,    (rhigh,      x1
clk 8 MHz ─────────┴──────────────────────┘                vrefl)     cap_cmim)    ▲
                                                      beta-multiplier bias ──vbp───┘
```

## Results

Two whole runs give the figures below. **Extracted** is `signoff run signoff/bitrim.toml` in a clean clone's `.ci/run` of this revision: all five analog cells (flip-flop, driver, ladder, OTA and bias) are simulated from the netlists that signoff extracts from their drawn layouts. **Schematic** is `make schematic-run` of the same revision, the same benches and limits with every cell on its xschem schematic (recorded in `doc/schematic_run.txt`); it ends SIGNOFF FAIL, for the reasons in notes [1], [3] and [4]. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, slow resistors and capacitors) and ff_hot (1.32 V, 70 C, fast resistors and capacitors). vrefl is fed through 300 Ohm, at vss unless a row names 0.3 V, and the window's rows are in LSB of the window, 1.17 mV.

| Row | Limit | Schematic | Extracted | Where (extracted) |
|---|---|---|---|---|
| Output error at codes 40, 128 and 216, untrimmed | within 1 LSB at tt | no value [3] | 0.045 LSB | tt, code 128 |
| Worst error at codes 40, 128 and 216 after trim | within 1 LSB | 0.125 LSB | 0.105 LSB | ff_hot |
| Error at code 128 after trim, 1.08 V and 1.32 V at 0 C and 70 C, 10 mismatch samples | within 1 LSB | no value [1] | 0.547 LSB | tt, sample 10 |
| Change of trimmed code 128 to the worst end, 3 sigma over mismatch (project row) | within 0.5 LSB | no value [1] | 0.141 LSB | ss_cold |
| Error at code 128 before trim, 3 sigma (reported) | none | no value [1] | -1.83 LSB | ss_cold |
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
| Worst error at codes 40, 128 and 216 after the offset trim, vrefl 0.3 V (project row) | within 1 LSB of the window | 0.261 LSB | 0.190 LSB | ff_hot |
| OTA DC loop gain at 337.5 mV and 562.5 mV (project row) | at least 60 dB | 89.1 dB | 91.3 dB | ff_hot, 337.5 mV |
| OTA phase margin at 337.5 mV and 562.5 mV (project row) | at least 55 deg | 77.5 deg | 75.9 deg | ff_hot, 337.5 mV |
| Driver rise minus fall delay to the middle of its swing, vrefl 0.3 V (project row) | within 0.1 ns | -0.145 ns, missed [4] | -0.081 ns | ss_cold |
| Modulator testbench mismatches against the model's streams, and unknown outputs after reset | 0 and 0 | 0 and 0 [2] | 0 and 0 | Icarus |
| Modulator setup and hold slack, slow and fast corners with 5% derate | at least 0 ns | 96.8 and 0.131 ns [2] | 96.8 and 0.131 ns | routed netlist |
| Modulator routing and DRC violations | 0 | 0 [2] | 0 | routed layout |

[1] On the schematic netlists 13 of the 30 mismatch trim runs stopped, each on an operating point of the buffer that ngspice reached only by source stepping after gmin stepping failed (at an internal node of the OTA's resistor units), which the trim bench treats as an error, and the model bench at ss_cold stopped on the same kind of operating point. The extracted runs reach every operating point by gmin stepping. With no model ripple at ss_cold, the planted fault `ladder_unit_half_length` has nothing to fail on the schematic.
[2] The logic and flow rows hold no analog cell, so both columns come from the same RTL and routed modulator.
[3] The dc run at code 216 on the schematic stopped on a time step too small at 126 us (DR11); codes 40 and 128 gave 0.047 LSB and 0.089 LSB.
[4] The flip-flop's qb stage and the driver are sized on their drawn cells, whose wiring delays the driver's fall less than the schematic's estimate: the schematic's skew at vrefl 0.3 V is -0.106 ns at tt and -0.145 ns at ss_cold, the extracted one -0.079 ns and -0.081 ns. The row is judged on the extracted cells.

All four items are listed in `signoff/pending`.

The extracted run ends SIGNOFF PASS. It gives the OTA a PSRR of at least 88.0 dB (ff_hot, 75 mV, from `ota_loop`) and catches all four planted faults of `signoff/bitrim.toml`: `nulling_bypassed` at 37.8 degrees of phase margin, `startup_open` at 1.81 us to 344 us of start time, `trim_sign_not_extended` (the trim's sign bit not extended in the modulator) at 1105 stream mismatches, and `ladder_unit_half_length` (the ladder's rhigh unit entered and drawn at half its length) at 1.162 LSB of model ripple (ff_hot). The datasheet, `doc/datasheet.md`, gives every figure over the corners with its curves.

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
| `make window-model` | the model bench at vrefl 0.3 V beside vrefl 0, every corner (`doc/window_model.txt`) | INL after trim at most 0.121 LSB of the window (ff_hot); model against transistors at codes 40, 128 and 216 within 0.094 LSB (ss_cold, code 128) against 0.047 LSB at vrefl 0 |
| `make reading-agreement` | trim readings against the dc bench at codes 40, 41, 128, 129, 216 and 217, ss_cold and ff_hot, all five cells extracted (`doc/reading_agreement.txt`) | differ by at most 0.0044 LSB (limit 0.05 LSB) |
| `make schematic-run` | the chain's whole run on schematics (`doc/schematic_run.txt`) | the schematic column above |
| `make stop-repro` | a chain reading that stops on a too-small time step | stops at 4.94006 us |
| `make stop-trace` | the same reading with the kit's models loaded through a tracing wrapper (`sweeps/osdi_trace.c`) | the 156 ps step after 4.940056509 us diverges to NaN across the master latch's flip, and every shorter retry starts from that NaN; the cause lies in ngspice |

What is still open is listed in `signoff/pending`, which CI prints: the stopped transients' cause in ngspice, the schematic run's stopped runs and its window skew, and the driver's skew and drift budgets over the whole sweep at both ends of vrefl.

### Model, logic and flow

- `bitrim/model.py` is the chain's model (stream, filter transfer, edge and driver-resistance error, buffer offset and ladder drop, ripple, noise, trim and INL). The bench `model` feeds it from block benches of the extracted cells at each corner (`benches/driver_edges.sp`, an `.ac` and a `.noise` of the ladder and buffer, buffer operating points) and reads the chain on transistors at codes 40, 96, 128, 160 and 216; `model_ripple` runs the chain's ripple bench at the model's worst code.
- `rtl/tb/` holds the modulator's self-checking testbench, which compares its stream clock by clock with the model's streams for 35 codes and trims that reach the ends of code plus trim, and its reset test. `benches/logic.py` runs both under Icarus Verilog.
- `flow/run.sh` takes the modulator through the kit's stock OpenROAD flow (platform ihp-sg13g2, 8 MHz, slow and fast corners with a 5% derate, and typical for power) and the kit's KLayout DRC deck; `benches/flow.py` reads its reports. The deck's global density rules, which judge a whole chip after fill, are switched off, and the flow's own LVS step compares nothing on this platform, so it is not run.

## Use

The main job runs the whole chain at the typical corner at one code and prints the output level (`output_v`) with its error in LSB and the power:

    make run CODE=128

`VREFL=0.3` raises the second reference rail (0 by default), and the error is then in LSB of the window. A code that is not a whole number from 0 to 255, or a vrefl that is not a decimal number from 0 V to 0.3 V, is refused before anything is built.

The tests run the unit tests and then the sign-off of every configuration in `signoff/`:

    make test

Both build what they need from source (xschem netlists of the leaf cells and the Verilator model of the modulator). `.ci/run` does the same from a clean clone, installs the Python packages, and prints `signoff/pending` and the run's wall time.

The project needs ngspice with d_cosim and OSDI, Verilator, xschem, Icarus Verilog, Magic, KLayout, OpenROAD-flow-scripts with Yosys and OpenROAD under `$FLOW_HOME` (default `/opt/orfs/flow`), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with pytest, numpy, scipy and matplotlib, and `signoff`, the sign-off command installed on this machine. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

A clean-clone `.ci/run` of this revision with an empty HOME, on 8 cores with all five cells drawn, took 1255 s (21 minutes), within the 30 minutes that CI aims at and below the 1262 s to 1428 s of the three clean-clone runs before the second reference rail was added. In it the spec group of `signoff run signoff/bitrim.toml` ran for 1098 s from its first run's start to its last run's end (1238 s before), and its runs add up to 7,696 s against a budget of 9,000 s (about 64 minutes on 2 cores); the window's new rows add about 110 s of that. A second clean-clone run, after the records below were written, took 1209 s with the same figures (spec group 1051 s, 7,336 s summed, longest run 492 s). A third, after the benches' vrefl source was moved into one include (`benches/vrefl.inc`), took 1403 s on the same machine with the same figures but for `window_function` at ss_cold, 0.1715 LSB against 0.171 LSB. The longest run was the step at ff_hot, 523 s, against 15 minutes, and a simulated microsecond of the chain took 1.56 s of run time over the 15 dc, ripple and step runs (2,544 us). `make run-times` reads these from signoff's logs into `doc/run_times.txt`, which holds every run's start, end and duration in that run; each bench's share:

| Bench | Runs | Summed | Longest |
|---|---|---|---|
| trim | 33 | 2,678 s | 131 s |
| ripple | 9 | 1,876 s | 304 s |
| step | 3 | 1,418 s | 523 s |
| model_ripple | 3 | 709 s | 255 s |
| dc | 3 | 673 s | 281 s |
| model | 3 | 129 s | 45 s |
| window | 3 | 94 s | 32 s |
| flow | 1 | 82 s | 82 s |
| ota_loop | 15 | 14 s | 1 s |
| startup | 6 | 10 s | 2 s |
| driver_edges | 3 | 10 s | 4 s |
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
| `tests/` | Unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Configuration, locked limits and the pending list |
| `layout/` | One Magic Tcl script a drawn cell, the rhigh layer fix-up, the rule script and the picture script |
| `doc/` | Design review, design notes, the recorded runs outside CI and a picture of each drawn cell |

## Trim

The production trim is found at code 128, 27 C and 1.2 V from two tester readings, at trim 0 and trim +8. `bitrim.trim.trim_word` reads them from a text file, checks that the step is one LSB per trim count with the expected sign, and returns the trim word:

```
rail volts=0.6
reading code=128 trim=0 volts=0.300913
reading code=128 trim=8 volts=0.319665
```

Each line is a keyword and `name=value` fields, and `#` starts a comment. The file holds exactly one `rail` line and at most one reading for each code and trim, each field given once. A code must be a whole number from 0 to 255, a trim one from -16 to +15, and volts a finite decimal number, above zero for the rail. A file that breaks any of these is refused with the line named once, and so is an unknown keyword or field, a missing field or reading, and an empty file. A second `rail` line is refused even when it repeats the first, because it means that two tester runs were joined. The routine also fails on a step off by more than 0.1 LSB per count, a reversed sign or a trim word outside -16 to +15. `tests/cases/` holds a file for each refusal. The trim bench uses the same routine on ngspice readings, and then verifies the trimmed part at codes 40, 128 and 216 at the corner's own supply and temperature and at code 128 at 1.08 V and 1.32 V, 0 C and 70 C.

A file read with the second reference rail raised states it on one `vrefl volts=...` line, from 0 V to 0.3 V (a reading up to 1 mV past either end is taken) and below the rail. A file without that line was read at vrefl 0. The routine then works in the window, with an LSB of (rail - vrefl)/256 and code n ideally at vrefl + (rail - vrefl) * n / 256. A trim word is valid only at the vrefl it was found at, so `trim_word(text, vrefl)` takes the vrefl the part will be used at (`python3 -m bitrim.trim --vrefl 0.3 READINGS`, 0 by default) and refuses a file whose vrefl is more than 1 mV from it. A second `vrefl` line is refused like a second rail.
