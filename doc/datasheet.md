# BITRIM datasheet

BITRIM is a trimmed 8-bit programmable bias reference on IHP SG13G2. It sets one bias line to code/256 of the span between a second reference rail vrefl, from 0 V to 0.3 V, and a 0.6 V reference rail. An 8-bit code, with a signed 5-bit trim word, a signed 7-bit gain word and a 4-bit fine offset added in one rounding, drives a first-order pulse-density modulator, a transistor-level flip-flop retimes the stream on the falling clock edge, and an inverter between vrefl and the rail drives a fourth-order passive RC ladder of rhigh resistors and MIM capacitors. A unity-gain two-stage Miller OTA with a folded-cascode first stage and its own beta-multiplier bias buffers the ladder onto a 20 pF load. The gain from the rail to the output is one, so the accuracy is set by the driver's edges and on-resistance and by the OTA's offset, and the offset and gain are trimmed out with three words.

```
code[7:0] ─┐
trim[4:0] ─┤
gain[6:0] ─┤
fine[3:0] ─┴─► modulator ──bit──► retime flip-flop ──qb──► driver ──► RC ladder ──► OTA ──► out (20 pF)
               (SystemVerilog)    (vddd, falling edge)     (vrail,    (rhigh,      x1
clk 8 MHz ─────────┴──────────────────────┘                vrefl)     cap_cmim)    ▲
                                                      beta-multiplier bias ──vbp───┘
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda | supply | OTA and bias supply, 1.08 V to 1.32 V |
| vddd | supply | modulator and flip-flop supply, 1.08 V to 1.32 V |
| vrail | supply | reference rail, 0.6 V, from an ideal source in every figure here; it feeds the driver, so its accuracy is the output's |
| vrefl | supply | second reference rail, the bottom of the span, 0 V to 0.3 V; tie to vss for code/256 of vrail. It sinks the driver's current, 0.10 uA at codes 32 and 224 and 0.31 uA at code 128 (tt, 0.3 V, `make window-dc`), so its source impedance must be at most 300 Ohm |
| vss | ground | common ground |
| clk | input | 8 MHz clock; the modulator steps on the rising edge and the flip-flop samples on the falling edge |
| rst_n | input | modulator reset, active low; code and the trim words are loaded while it is held |
| code[7:0] | input | output code, 0 to 255 |
| trim[4:0] | input | offset trim word, two's complement, -16 to 15, in LSB |
| gain[6:0] | input | gain trim word, two's complement, -64 to 63, in 1/1024 of the code's distance from 128 |
| fine[3:0] | input | fine offset word, 0 to 15, in 1/16 LSB, rounded with the gain term |
| out | output | bias level, vrefl + (vrail - vrefl) code/256, for up to 20 pF |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdda, vddd | 1.08 | 1.2 | 1.32 | V |
| Rail vrail | | 0.6 | | V |
| Second rail vrefl | 0 | | 0.3 | V |
| Source impedance of vrefl | | | 300 | Ohm |
| Source impedance of vrail | | | 0, ideal source | Ohm |
| Temperature | 0 | 27 | 70 | C |
| Clock | | 8 | | MHz |
| Load capacitance | | 20 | | pF |

The corners are tt (1.2 V, 27 C, typical devices), ss_cold (1.08 V, 0 C, slow MOS with the high-resistance, high-capacitance passives) and ff_hot (1.32 V, 70 C, fast MOS with the low-resistance, low-capacitance passives). 1 LSB is (vrail - vrefl)/256: 2.34 mV with vrefl at vss and 1.17 mV in a 0.3 V window.

Every figure is for vrail fed from an ideal source. Through a series resistance, such as the 300 Ohm allowed for vrefl, the rail sags at each driver edge, and the output error after trim, the rise minus fall delay and the INL given here are exceeded.

## Trim

The modulator adds the three trim words to the code in one rounding:

    eff = clamp(code + trim + floor((gain (code - 128) + 64 fine + 512) / 1024), 0, 255)

The gain word scales the code's distance from code 128 by 1 + gain/1024, from -6.25% to +6.15% in steps of 0.098%, and leaves code 128 where it is. The fine word moves the rounding of the gain term by 1/16 LSB a count. The effective code stays a whole number, so the stream, its tones and the ripple are those of a plain code, and from one code to the next it rises by 0, 1 or 2, never falls. With gain and fine at 0 the modulator is the offset-trimmed one.

The words are found once, at 27 C and 1.2 V and at the vrefl the part will be used at. The tester reads the rail (and vrefl, when raised), and then the output six times with every other word at 0:

1. Code 128 at trim 0 and at trim +8.
2. Code 32 at gain 0 and at gain +32.
3. Code 224 at gain 0 and at gain +32.

The routine checks that trim +8 moved code 128 by 8 LSB and that gain +32 moved code 32 by -3 LSB and code 224 by +3 LSB, each within 10% and in the right direction. It predicts the output at any effective code on the line through the three gain-0 readings, and chooses the trim, fine and gain words that give the smallest predicted worst error over codes 32 to 224 against the target line, by default the line from vrefl to the rail as read. A tester that wants another line, such as the nominal 0.6 V line for a rail that is off, states it. Without the readings at codes 32 and 224 the routine gives the offset trim alone, the trim word that brings code 128 nearest its ideal level, with gain and fine at 0.

The trim then holds over supply and temperature, at the vrefl it was found at. A word found at vrefl 0 leaves about 3.3 LSB of a 0.3 V window (design review, DR21), so a part is trimmed at the window it will be used at: the tester's file states vrefl, and the routine refuses a file read more than 1 mV from the target's vrefl.

## Electrical characteristics

Every figure comes from one `signoff run signoff/bitrim.toml` in a clean clone's `.ci/run` of this revision (SIGNOFF PASS; the whole `.ci/run` took 1503 s on 8 cores). Transistor figures simulate all five analog cells (flip-flop, driver, ladder, OTA and bias) from the netlists extracted from their drawn layouts; model figures come from `bitrim/model.py` fed by block benches of the same extracted cells at the same corner. Min and max are over tt, ss_cold and ff_hot, and typ is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output error, untrimmed | codes 40, 128, 216, tt | 0.021 | | 0.045 | LSB | extracted |
| Output error after trim | codes 40, 128, 216 at each corner's own supply and temperature | -0.067 | 0.039 | 0.105 | LSB | extracted |
| Error at code 128 after trim | 1.08 V and 1.32 V at 0 C and 70 C, 10 mismatch samples a corner | -0.530 | | 0.547 | LSB | extracted |
| Change of trimmed code 128 to the worst supply and temperature end | 3 sigma over 10 mismatch samples | | | 0.141 | LSB | extracted |
| Error at code 128 before trim | 27 C and 1.2 V, range of the 10 mismatch samples a corner, not 3 sigma; ten samples understate this spread | -0.786 | | 0.913 | LSB | extracted |
| INL after trim | codes 32 to 224 | | 0.013 | 0.088 | LSB | model |
| Model against transistors | codes 40, 96, 128, 160, 216 | | 0.029 | 0.047 | LSB | model and extracted |
| Ripple, peak to peak | codes 33, 129, 223 | 0.005 | 0.068 | 0.273 | LSB | extracted |
| Ripple, peak to peak, worst code | codes 32 to 224 (worst code 171 at every corner) | 0.056 | 0.144 | 0.361 | LSB | model |
| Ripple at the model's worst code | same codes, on transistors | 0.055 | 0.146 | 0.360 | LSB | extracted |
| Settling to 1 LSB | code 32 to code 224 | 77 | 124 | 179 | us | extracted |
| Output noise, estimate | settled at code 128, 1 Hz to the ladder's -3 dB frequency (4.7 kHz to 11 kHz) | 62.1 | 65.5 | 71.0 | uV rms | extracted, .noise |
| Share of that noise power from rhigh resistors | same | 0.36 | 0.38 | 0.39 | | extracted, .noise |
| OTA DC loop gain | 75, 300, 525 mV | 73.2 | | 100.7 | dB | extracted |
| OTA phase margin | 20 pF, 75, 300, 525 mV | 75.8 | | 95.6 | deg | extracted |
| OTA PSRR | DC, 75 mV to 562.5 mV | 88.0 | | | dB | extracted |
| Bias start time from zero current | supply up, 0 C and 70 C | 0.010 | | 0.071 | us | extracted |
| Analog power (bias, OTA, driver, ladder) | code 128, tt | | 2.49 | | uW | extracted |
| Retiming flip-flop power | code 128, tt | | 1.39 | | uW | extracted |
| Modulator power | 8 MHz, typical, every input at the report's default switching activity | | 75 | | uW | routed netlist |
| Modulator area | standard cells, 654 of them | | 6,305 | | um2 | routed netlist |
| Modulator setup slack | slow corner, 5% derate | 93.1 | | | ns | routed netlist |
| Modulator hold slack | fast corner, 5% derate | 0.128 | | | ns | routed netlist |
| Routing and DRC violations of the modulator | routed layout | | | 0 | | routed layout |
| Rise minus fall delay through the drawn flip-flop and driver into the first ladder section | tt, ss_cold, ff_hot (`signoff run` of bitrim_retime) | -0.035 | -0.011 | 0.061 | ns | extracted |

The output noise is an estimate, because ngspice has no periodic noise analysis: it is the `.noise` output of the ladder and buffer at the settled level, with the driver as a resistor of its mean on-resistance, integrated up to the ladder's corner. The rhigh units of the ladder give over a third of it. The modulator's power is that of the flow's report, which gives the code and the trim words the same switching activity as the clock's data; in use they hold still, and the gain term's product, most of the modulator's cells, does not switch. The modulator's DRC count leaves out the kit's global density rules, which judge a whole chip after fill, and the flow's own LVS step does not compare anything on this platform, so it is not counted.

## Second reference rail

With vrefl raised the driver swings from vrefl to vrail, so a bias can sit in a narrow window above ground with a finer step. Errors fixed in volts, such as the OTA's offset drift and input current, count twice as many LSB in a 0.3 V window, while the edge and resistance terms and the ripple scale with the span and stay the same in LSB. The figures below are in LSB of a 0.3 V window (1.17 mV), with vrefl fed through 300 Ohm. The first five rows come from the same sign-off run as the table above, and the others from the recorded runs they name, all on the extracted cells of this revision.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output error after trim | codes 40, 128, 216 at each corner's own supply and temperature (row `window_function`) | 0.158 | 0.158 | 0.190 | LSB | extracted |
| OTA DC loop gain | 337.5 mV and 562.5 mV, codes 32 and 224 of the window | 91.3 | | 100.8 | dB | extracted |
| OTA phase margin | 20 pF, 337.5 mV and 562.5 mV | 75.9 | | 95.0 | deg | extracted |
| Rise minus fall delay, timed at the middle of the swing | driver_edges, vrefl 0.3 V | -0.081 | -0.079 | -0.076 | ns | extracted |
| Output error after the three trims | codes 32, 40, 128, 216, 224 at each corner's own supply and temperature (row `window_trim`); the routine keeps gain and fine at 0 at every corner, so the offset trim alone gives the same | 0.158 | 0.158 | 0.190 | LSB | extracted |
| Output error, untrimmed | codes 32, 128, 224, tt (`make window-dc`), min and max over the codes | 0.054 | | 0.163 | LSB | extracted |
| vrefl sink current | codes 32, 128, 224, tt (`make window-dc`), min and max over the codes | 0.10 | | 0.31 | uA | extracted |
| Change of trimmed code 128 to the worst supply and temperature end | 3 sigma over 10 mismatch samples, ss_cold and ff_hot (`make window-mismatch`) | | | 0.297 | LSB | extracted |
| INL after trim | codes 32 to 224 (`make window-model`) | 0.077 | 0.091 | 0.121 | LSB | model |
| Model against transistors | codes 40, 128, 216 (`make window-model`) | | 0.066 | 0.095 | LSB | model and extracted |
| Model against transistors, vrefl at vss | same run, codes 40, 128, 216 | | 0.029 | 0.047 | LSB | model and extracted |

The untrimmed error includes the drop of vrefl's sink current across its 300 Ohm source: 93 uV at code 128 and 30 uV at codes 32 and 224, so its code-dependent part is about 0.05 LSB of the window. `make window-mismatch` (`doc/window_mismatch.txt`) sets each after-trim term in volts against the window's budget: OTA offset drift 0.32 uV/K (limit 2.5 uV/K), input current 1.7 pA at 70 C (limit 5 pA), PSRR 90.5 dB (limit 66 dB), and edge drift 0.104 ns against its 0.05 ns limit, 125 uV or 0.106 LSB at code 128. With the trim word's half count the terms sum to 0.65 LSB against 1 LSB. The model leaves out vrefl's source impedance, which is why it reads about 0.04 LSB further below the transistors at code 128 in the window than at vrefl 0.

The driver's rise minus fall delay is within 0.1 ns at tt, ss_cold and ff_hot at both ends of vrefl, but not over the whole supply range at vrefl 0.3 V: at 1.08 V the pull-down's gate drive above its source is small, and `make driver-skew` gives up to -0.164 ns (sf, 0 C, 1.08 V) and a change of -0.104 ns from 27 C and 1.2 V (ss, 70 C, 1.08 V), against 0.1 ns and 0.05 ns. At vrefl 0 it gives at most 0.0975 ns and a change of -0.0519 ns. These are open in the project's pending list.

![Transfer and INL after trim in a 0.3 V window, from the model](window_transfer_inl.png)

## Gain trim

The gain word corrects a span that is off, for example a rail 1.5% away from 0.6 V against a target line at the nominal rail, which after the offset trim alone leaves about 1.5 LSB at codes 32 and 224. The words change the effective code by whole counts, so the error left after the three trims is the rounding of the best line through whole counts: about half an LSB over codes 32 to 224, where an integer gain term with the offset rounded on its own leaves up to 1.06 LSB (design review, DR16). On the nominal rail the routine keeps gain and fine at 0 at every corner, in the window as at vrefl 0 (`make window-model`, and the window runs of the sign-off run), because no word moves the error it predicts, which is then set by the offset's fraction of a count.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Gain trim range | gain -64 to 63 | -6.25 | | 6.15 | % | design |
| Gain trim step | one gain count | | 0.098 | | % | design |
| Fine offset step | one fine count, before the one rounding | | 1/16 | | LSB | design |
| Output error after the three trims, against the nominal 0.6 V line | rail 0.591 V and 0.609 V, vrefl 0, codes 32, 128, 224 at each corner's own supply and temperature (row `gain_trim`), largest magnitude over both rails | 0.463 | 0.525 | 0.525 | LSB | extracted |
| Output error after the offset trim alone, same part | same codes (row `gain_offset_only`) | 1.519 | 1.519 | 1.560 | LSB | extracted |
| Worst error after the three trims, rail 1.5% high or low | codes 32 to 224, against the nominal line, vrefl 0 (`make window-model`) | 0.526 | 0.526 | 0.543 | LSB | model |
| Same, vrefl 0.3 V | codes 32 to 224, in LSB of the nominal 0.3 V window (`make window-model`) | 0.547 | 0.566 | 0.566 | LSB | model |
| Same after the offset trim alone, vrefl 0 | codes 32 to 224 (`make window-model`) | 1.537 | 1.537 | 1.570 | LSB | model |
| Same after the offset trim alone, vrefl 0.3 V | codes 32 to 224 (`make window-model`) | 3.088 | 3.124 | 3.139 | LSB | model |
| INL after the three trims, nominal rail | codes 32 to 224, vrefl 0 and 0.3 V (`make window-model`) | 0.013 | | 0.121 | LSB | model |

The gain runs chose gain -15 for the rail at 0.609 V and gain 15 for the rail at 0.591 V at every corner, with trim -2 (rail high) or +1 to +2 (rail low) and fine 0 to 15. The extracted rows come from the same sign-off run as the tables above, read at codes 32, 128 and 224 alone, and the model's rows from `make window-model` of this revision, over every code from 32 to 224. A rail 1.5% off moves a 0.3 V window's span by 3%, so the offset trim alone leaves about 3 LSB of the window there, and the three trims about half an LSB.

![Error against code for a rail 1.5% high and low, after the offset trim alone and after the three trims, from the model](gain_trim_error.png)

## Curves

![Transfer and INL after trim](transfer_inl.png)

![Ripple against code](ripple.png)

![Output spectrum at the worst code, one line a harmonic of the stream](spectrum.png)

![Step at ss_cold](step.png)

![OTA loop gain at 75 mV and 525 mV](ota_bode.png)

`doc/plots.py` draws these from the run folders of the same run. The drawn cells are shown below, from `layout/plot.py`.

![flip-flop](bitrim_retime.png) ![driver](bitrim_driver.png) ![ladder](bitrim_ladder.png) ![OTA](bitrim_ota.png) ![bias](bitrim_bias.png)

## Model

The model states the output as vrefl plus the code's share of the span S = vrail - vrefl, moved by two driver terms, less the ladder's drop from the OTA's input current, plus the OTA's offset at that level:

- Edge asymmetry: a rising edge later than a falling one by t shortens every high pulse by t, so the level falls by S t P / (256 T), with P the high pulses in a 256-clock period and T the clock period.
- Driver resistance: the ladder's first resistor R draws S d (1 - d) / R on average while the stream is high and returns it while it is low, so the level falls by (Rup - Rdown) S d (1 - d) / R, with d the code's share.
- Ripple: the stream's Fourier coefficients over one period, each bit held for one clock, times the ladder's and OTA's transfer from an `.ac` sweep of the extracted cells at the stream's 255 harmonics.

The model finds the offset trim and the three trims with the product routine from its own readings, predicting every effective code with the modulator's arithmetic, and the tone of each stream lies at gcd(code, 256) times the clock over 256.
