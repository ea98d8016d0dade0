# BITRIM datasheet

BITRIM is a trimmed 8-bit programmable bias reference on IHP SG13G2. It sets one bias line to code/256 of a 0.6 V reference rail. An 8-bit code plus a signed 5-bit trim word drives a first-order pulse-density modulator, a transistor-level flip-flop retimes the stream on the falling clock edge, and an inverter on the rail drives a fourth-order passive RC ladder of rhigh resistors and MIM capacitors. A unity-gain two-stage Miller OTA with a folded-cascode first stage and its own beta-multiplier bias buffers the ladder onto a 20 pF load. The gain from the rail to the output is one, so the accuracy is set by the driver's edges and on-resistance and by the OTA's offset, and the offset is trimmed out at code 128.

```
code[7:0] ─┐
trim[4:0] ─┴─► modulator ──bit──► retime flip-flop ──qb──► driver ──► RC ladder ──► OTA ──► out (20 pF)
               (SystemVerilog)    (vddd, falling edge)     (vrail)    (rhigh,      x1
clk 8 MHz ─────────┴──────────────────────┘                           cap_cmim)    ▲
                                                      beta-multiplier bias ──vbp───┘
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda | supply | OTA and bias supply, 1.08 V to 1.32 V |
| vddd | supply | modulator and flip-flop supply, 1.08 V to 1.32 V |
| vrail | supply | reference rail, 0.6 V; it feeds the driver, so its accuracy is the output's |
| vss | ground | common ground |
| clk | input | 8 MHz clock; the modulator steps on the rising edge and the flip-flop samples on the falling edge |
| rst_n | input | modulator reset, active low; code and trim are loaded while it is held |
| code[7:0] | input | output code, 0 to 255 |
| trim[4:0] | input | trim word, two's complement, -16 to 15, added to the code and clamped to 0 to 255 |
| out | output | bias level, code/256 of vrail, for up to 20 pF |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdda, vddd | 1.08 | 1.2 | 1.32 | V |
| Rail vrail | | 0.6 | | V |
| Temperature | 0 | 27 | 70 | C |
| Clock | | 8 | | MHz |
| Load capacitance | | 20 | | pF |

The corners are tt (1.2 V, 27 C, typical devices), ss_cold (1.08 V, 0 C, slow MOS with the high-resistance, high-capacitance passives) and ff_hot (1.32 V, 70 C, fast MOS with the low-resistance, low-capacitance passives). 1 LSB is vrail/256, 2.34 mV.

## Trim

The trim word is found once, at code 128, 27 C and 1.2 V, from two readings: one at trim 0 and one at trim 8. The routine checks that trim 8 moved the output by 8 LSB within 10% and in the right direction, and then takes the word that brings code 128 nearest its ideal level. The trim then holds over supply and temperature.

## Electrical characteristics

Every figure comes from one `signoff run signoff/bitrim.toml` in a clean clone's `.ci/run` of this revision (SIGNOFF PASS; the whole `.ci/run` took 1428 s on 8 cores). Transistor figures simulate all five analog cells (flip-flop, driver, ladder, OTA and bias) from the netlists extracted from their drawn layouts; model figures come from `bitrim/model.py` fed by block benches of the same extracted cells at the same corner. Min and max are over tt, ss_cold and ff_hot, and typ is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output error, untrimmed | codes 40, 128, 216, tt | 0.011 | | 0.022 | LSB | extracted |
| Output error after trim | codes 40, 128, 216 at each corner's own supply and temperature | -0.074 | 0.022 | 0.069 | LSB | extracted |
| Error at code 128 after trim | 1.08 V and 1.32 V at 0 C and 70 C, 10 mismatch samples a corner | -0.515 | | 0.575 | LSB | extracted |
| Change of trimmed code 128 to the worst supply and temperature end | 3 sigma over 10 mismatch samples | | | 0.138 | LSB | extracted |
| Error at code 128 before trim | 3 sigma over 10 mismatch samples | -1.84 | | 1.54 | LSB | extracted |
| INL after trim | codes 32 to 224 | | 0.020 | 0.088 | LSB | model |
| Model against transistors | codes 40, 96, 128, 160, 216 | | 0.009 | 0.013 | LSB | model and extracted |
| Ripple, peak to peak | codes 33, 129, 223 | 0.005 | 0.068 | 0.273 | LSB | extracted |
| Ripple, peak to peak, worst code | codes 32 to 224 (worst code 171 at every corner) | 0.056 | 0.144 | 0.361 | LSB | model |
| Ripple at the model's worst code | same codes, on transistors | 0.055 | 0.145 | 0.361 | LSB | extracted |
| Settling to 1 LSB | code 32 to code 224 | 77 | 124 | 179 | us | extracted |
| Output noise, estimate | settled at code 128, 1 Hz to the ladder's -3 dB frequency (4.7 kHz to 11 kHz) | 62.1 | 65.5 | 71.0 | uV rms | extracted, .noise |
| Share of that noise power from rhigh resistors | same | 0.36 | 0.38 | 0.39 | | extracted, .noise |
| OTA DC loop gain | 75, 300, 525 mV | 73.2 | | 100.7 | dB | extracted |
| OTA phase margin | 20 pF, 75, 300, 525 mV | 75.8 | | 95.6 | deg | extracted |
| OTA PSRR | DC, 75, 300, 525 mV | 88.0 | | | dB | extracted |
| Bias start time from zero current | supply up, 0 C and 70 C | 0.010 | | 0.071 | us | extracted |
| Analog power (bias, OTA, driver, ladder) | code 128, tt | | 2.47 | | uW | extracted |
| Retiming flip-flop power | code 128, tt | | 1.22 | | uW | extracted |
| Modulator power | 8 MHz, typical, from the flow's report | | 12.5 | | uW | routed netlist |
| Modulator setup slack | slow corner, 5% derate | 96.8 | | | ns | routed netlist |
| Modulator hold slack | fast corner, 5% derate | 0.131 | | | ns | routed netlist |
| Routing and DRC violations of the modulator | routed layout | | | 0 | | routed layout |
| Rise minus fall delay through the drawn flip-flop and driver into the first ladder section | tt, ss_cold, ff_hot (`signoff run` of bitrim_retime) | -0.025 | -0.005 | 0.080 | ns | extracted |

The output noise is an estimate, because ngspice has no periodic noise analysis: it is the `.noise` output of the ladder and buffer at the settled level, with the driver as a resistor of its mean on-resistance, integrated up to the ladder's corner. The rhigh units of the ladder give over a third of it. The modulator's DRC count leaves out the kit's global density rules, which judge a whole chip after fill, and the flow's own LVS step does not compare anything on this platform, so it is not counted.

## Curves

![Transfer and INL after trim](transfer_inl.png)

![Ripple against code](ripple.png)

![Output spectrum at the worst code, one line a harmonic of the stream](spectrum.png)

![Step at ss_cold](step.png)

![OTA loop gain at 75 mV and 525 mV](ota_bode.png)

`doc/plots.py` draws these from the run folders of the same run. The drawn cells are shown below, from `layout/plot.py`.

![flip-flop](bitrim_retime.png) ![driver](bitrim_driver.png) ![ladder](bitrim_ladder.png) ![OTA](bitrim_ota.png) ![bias](bitrim_bias.png)

## Model

The model states the output as the code's share of the rail, moved by two driver terms, less the ladder's drop from the OTA's input current, plus the OTA's offset at that level:

- Edge asymmetry: a rising edge later than a falling one by t shortens every high pulse by t, so the level falls by vrail t P / (256 T), with P the high pulses in a 256-clock period and T the clock period.
- Driver resistance: the ladder's first resistor R draws vrail d (1 - d) / R on average while the stream is high and returns it while it is low, so the level falls by (Rup - Rdown) vrail d (1 - d) / R, with d the code's share.
- Ripple: the stream's Fourier coefficients over one period, each bit held for one clock, times the ladder's and OTA's transfer from an `.ac` sweep of the extracted cells at the stream's 255 harmonics.

The model finds the trim with the product routine from its own code-128 readings, and the tone of each stream lies at gcd(code, 256) times the clock over 256.
