* BITRIM chain from the modulator to the 20 pF bias line, settled at its code

.include $ROOT/spice/bitrim.spice
.include $ROOT/spice/bitrim_logic.spice
.include $ROOT/benches/vrefl.inc

* Defaults, which a deck overrides after its .include
.param code=128 trim=0 gain=0 fine=0 final=-1 change=1 warm=64u

* The modulator's effective code, rounded once with halves up as its arithmetic shift does
.func effective(code, trim, gain, fine) {min(max(code + trim + floor((gain * (code - 128) + 64 * fine + 512) / 1024), 0), 255)}
.param eff={effective(code, trim, gain, fine)}
.param span={vrail - vrefl}
.param level={vrefl + span * eff / 256}
.csparam rail={vrail}
.csparam warm={warm}
.csparam supply={vdd}
.csparam lsb={span / 256}
.csparam target={vrefl + span * code / 256}

* The chain benches limit the time step to 20 ns.

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrail vrail 0 {vrail}

* CLOCK AND RESET
* Reset is released at 20 ns, ahead of the first rising clock edge at 62.5 ns, so no pulse is lost.
* The driver output follows the falling edges at k 125 ns within about 0.5 ns, so its first
* slot, set by the flip-flop's initial state, is as long as the others.
vclk clk_source 0 pulse(0 {vdd} 62n 1n 1n 61.5n 125n)
rclk clk_source clk 1k
cclk clk 0 10f  ; clock wire from the logic
vrst rst_source 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_source rst_n 1k

* MODULATOR AND MACRO
xlogic clk rst_n bit_source vddd 0 bitrim_logic code={code} trim={trim} gain={gain} fine={fine}
+ final={final} change={change}
rbit bit_source bit 1k
cbit bit 0 10f  ; stream wire from the modulator
xdut vdda vddd 0 vrail vrefl clk bit out bitrim
cload out 0 20p

* SETTLED START
* The chain starts where a long run at this code would be at a stream period's end: every period
* ends on a carry, so the flip-flop holds a one (a zero at code 0), and the first node of the
* ladder sits below its mean by the ramp it will climb. With the modulator's accumulator a_k after
* k clocks, that node's ripple follows -(a_k - mean a) and the mean of a over one period is
* (256 - g) / 2, where g = gcd(eff, 256) is the largest power of two dividing eff. Its offset is
* then span T / tau1 (128 - eff + g / 2) / 256, where span = vrail - vrefl is the driver's swing.
* Starting at the mean level instead excites the ladder's slow mode (20 us at tt, about 29 us at
* ss_cold) by over a LSB. The ladder's RC moves by 0.61 to 1.46 over the corners, so the benches
* warm up for two stream periods before they measure, and tau1 is set near its ss_cold value,
* where that mode decays slowest.
.param tclk=125n
* tau1: R1 C1 at the first node is 6.0 us at tt, from its 6.2 mV ripple at code 128
.param tau1=8.0u
.param g={eff == 0 ? 256 : (eff - 2*floor(eff/2) > 0 ? 1 : (eff - 4*floor(eff/4) > 0 ? 2 : (eff - 8*floor(eff/8) > 0 ? 4
+ : (eff - 16*floor(eff/16) > 0 ? 8 : (eff - 32*floor(eff/32) > 0 ? 16 : (eff - 64*floor(eff/64) > 0 ? 32
+ : (eff - 128*floor(eff/128) > 0 ? 64 : 128)))))))}
.param n1start={eff == 0 ? level : level - span * tclk / tau1 * (128 - eff + g / 2) / 256}
.param qstart={eff == 0 ? 0 : vdd}
.csparam qstart={qstart}
.ic v(xdut.xret.master)={qstart} v(xdut.xret.master_b)={vdd - qstart}
+ v(xdut.xret.slave)={qstart} v(xdut.xret.slave_b)={vdd - qstart}
.ic v(xdut.xlad.n1)={n1start} v(xdut.xlad.n2)={level} v(xdut.xlad.n3)={level} v(xdut.lad)={level}
