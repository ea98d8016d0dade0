# BITRIM

BITRIM is a trimmed 8-bit programmable bias reference on IHP SG13G2. It sets one bias line at code/256 of a 0.6 V reference rail. The 8-bit code plus a signed 5-bit trim word drives a first-order pulse-density modulator, a transistor-level flip-flop retimes the stream, and an inverter on the rail drives a fourth-order passive RC ladder. A unity-gain Miller OTA with its own beta-multiplier bias buffers the ladder output onto a 20 pF load. The DC gain from the rail to the ladder output is one, so the accuracy is set by the stream's edges, the driver's on-resistance and the OTA's offset, and the offset is trimmed out at code 128.

```
code[7:0] ─┐
trim[4:0] ─┴─► modulator ──bit──► retime flip-flop ──qb──► driver ──► RC ladder ──► OTA ──► out (20 pF)
               (SystemVerilog)    (vddd, falling edge)     (vrail)    (rhigh,      x1
clk 8 MHz ─────────┴──────────────────────┘                           cap_cmim)    ▲
                                                      beta-multiplier bias ──vbp───┘
```

## Results

Every figure below comes from the schematic netlists with estimated wire loads (no block is drawn yet), from the whole run `signoff run signoff/bitrim.toml` of this revision. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, slow resistors and capacitors) and ff_hot (1.32 V, 70 C, fast resistors and capacitors).

| Row | Limit | Result | Where |
|---|---|---|---|
| Output error at codes 40, 128 and 216, untrimmed | within 1 LSB at tt | -0.023 LSB | tt, code 40 |
| Worst error at codes 40, 128 and 216 after trim | within 1 LSB | -0.095 LSB | ff_hot |
| Error at code 128 after trim, 1.08 V and 1.32 V at 0 C and 70 C, 10 mismatch samples | within 1 LSB | -0.54 LSB | ss_cold, sample 9 |
| Change of trimmed code 128 to the worst end, 3 sigma over mismatch | within 0.5 LSB | 0.18 LSB | ss_cold |
| Error at code 128 before trim, mean and 3 sigma (reported) | none | -1.96 LSB | tt |
| Ripple peak to peak at codes 33, 129 and 223 | at most 0.5 LSB | 0.27 LSB | ff_hot, code 129 |
| Settling from code 32 to code 224 within 1 LSB | at most 300 us | 180 us | ss_cold (124 us at tt) |
| OTA phase margin with 20 pF at 75, 300 and 525 mV | at least 55 deg | 66.1 deg | ff_hot, 525 mV |
| Start-up from a supply ramped from zero at 0 C and 70 C | starts | starts | every corner |
| Analog power (bias, OTA, driver, ladder) at code 128 | at most 6 uW (stretch 4 uW) | 2.41 uW | tt |
| Retiming flip-flop power at code 128 (reported) | none | 0.80 uW | tt |

The rows on mismatch come from `signoff sim signoff/bitrim.toml trim --samples 10`, which runs the same 33 trim runs as the whole sign-off run. INL and the model's agreement with the transistors have no figure yet.

The Python model, the modulator's own testbench and flow, and the layouts are not built yet. They and every unmet figure are listed in `signoff/pending`, which CI prints.

## Use

The main job runs the whole chain at the typical corner at one code and prints the output level (`output_v`) with its error in LSB and the power:

    make run CODE=128

The tests run the unit tests and then the sign-off of every configuration in `signoff/`:

    make test

Both build what they need from source (xschem netlists of the leaf cells and the Verilator model of the modulator). `.ci/run` does the same from a clean clone, installs the Python packages, and prints `signoff/pending` and the run's wall time.

The project needs ngspice with d_cosim and OSDI, Verilator, xschem, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with pytest, and `signoff`, the sign-off command installed on this machine. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

A whole `signoff run` took 14 minutes of wall time on 8 cores (856 s), inside the 30 minutes that CI aims at. About 300 chain transients make up most of it, and the 33 trim runs alone take 11 minutes.

## Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: bitrim_retime, bitrim_driver, bitrim_ladder, bitrim_ota, bitrim_bias |
| `spice/bitrim.spice` | The macro `bitrim` above the leaf cells |
| `spice/bitrim_logic.spice` | The modulator in the benches, through d_cosim |
| `rtl/` | `bitrim_modulator` in SystemVerilog and its single-vector co-simulation wrapper |
| `benches/` | ngspice decks and the trim command, `chain.inc` for the settled chain |
| `bitrim/` | Production trim routine and the trim bench's readings, in Python |
| `tests/` | Unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Configuration, locked limits and the pending list |
| `doc/` | Design review and design notes |

## Trim

The production trim is found at code 128, 27 C and 1.2 V from two tester readings, at trim 0 and trim +8. `bitrim.trim.trim_word` reads them from a text file, checks that the step is one LSB per trim count with the expected sign, and returns the trim word:

```
rail volts=0.6
reading code=128 trim=0 volts=0.300913
reading code=128 trim=8 volts=0.319665
```

Each line is a keyword and `name=value` fields, and `#` starts a comment. It fails with a clear message on a step off by more than 0.1 LSB per count, a reversed sign, a trim word outside -16 to +15, a missing reading, a reading given twice, or any line it cannot parse (naming the line). The trim bench uses the same routine on ngspice readings, and then verifies the trimmed part at codes 40, 128 and 216 at the corner's own supply and temperature and at code 128 at 1.08 V and 1.32 V, 0 C and 70 C.
