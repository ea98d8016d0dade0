bitrim modulator stream
.include $ROOT/spice/bitrim_logic.spice
.param code=128 trim=0
.csparam level={vdd}

* LOGIC AND SOURCES
xlogic clk rst_n bit vddd 0 bitrim_logic code={code} trim={trim}
vddd vddd 0 {vdd}
vclock clock 0 pulse(0 {vdd} 60n 1n 1n 61.5n 125n)
rclock clock clk 1k
vreset rst_n 0 pwl(0 0 20n 0 21n {vdd})

* COUNT OVER 256 CLOCKS
.control
save bit
tran 1n 32.5u 0 20n
meas tran area integ v(bit) from=100n to=32.1u
let ones = area / (level * 125n)
print ones
.endc
.end
