* BITRIM chain from the modulator to the 20 pF bias line, settled at its code

.include $ROOT/spice/bitrim.spice
.include $ROOT/spice/bitrim_logic.spice

* Defaults, which a deck overrides after its .include
.param code=128 trim=0 final=-1 change=1 warm=32u
.param level={vrail * min(max(code + trim, 0), 255) / 256}
.csparam rail={vrail}
.csparam warm={warm}
.csparam supply={vdd}
.csparam target={vrail * code / 256}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrail vrail 0 {vrail}

* CLOCK AND RESET
* Reset is released at 20 ns, ahead of the first rising clock edge at 62.5 ns, so no pulse is lost.
vclk clk_source 0 pulse(0 {vdd} 62n 1n 1n 61.5n 125n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_source rst_n 1k

* MODULATOR AND MACRO
xlogic clk rst_n bit_source vddd 0 bitrim_logic code={code} trim={trim} final={final} change={change}
rbit bit_source bit 1k
xdut vdda vddd 0 vrail clk bit out bitrim
cload out 0 20p

* SETTLED START
.ic v(xdut.xlad.n1)={level} v(xdut.xlad.n2)={level} v(xdut.xlad.n3)={level} v(xdut.lad)={level} v(out)={level}
