BITRIM settling from code 32 to code 224
.include $ROOT/benches/chain.inc
.param code=32 final=224 change=1.03u
.csparam change={change}

.control
save v(out) v(xdut.xret.master) v(xdut.xret.master_b) v(xdut.xret.slave) v(xdut.xret.slave_b)
* Code 224 repeats its stream every 8 clocks, so each 16 us window averages out its ripple.
let window = 16u
let stop = 336u
tran 1n $&stop 0 20n
wrdata step.txt v(out)

* RUN LENGTH
* A stop on a too-small time step is not run again here: it fails the run and its row.
echo "retried_runs = 0"
let reached = time[length(time) - 1]
if reached lt stop - 1n
  echo "error: the transient stopped at $&reached s"
  quit 1
end
let chain_us = reached * 1e6
print chain_us

* START STATE
* ngspice drops an .ic on a net that the layout has renamed with only a warning, so the
* latch is read back at the first time point.
let start_error = abs(v(xdut.xret.master)[0] - qstart) + abs(v(xdut.xret.slave)[0] - qstart)
let start_error = start_error + abs(v(xdut.xret.master_b)[0] + qstart - supply) + abs(v(xdut.xret.slave_b)[0] + qstart - supply)
if start_error gt 0.01
  echo "error: the flip-flop did not start from its .ic state"
  quit 1
end

* FINAL LEVEL
* The run ends 36 us after the settling limit, where the slow mode left at ss_cold (about
* 29 us) has decayed to about 0.01 LSB. The last two windows must agree within 0.02 LSB.
let middle = stop - window
let start = stop - 2 * window
meas tran before avg v(out) from=$&start to=$&middle
meas tran settled avg v(out) from=$&middle to=$&stop
let moving = abs(settled - before) / lsb
if moving gt 0.02
  echo "error: the final level moved $&moving LSB between the last two windows"
  quit 1
end

* LAST TIME OUTSIDE 1 LSB
let outside = abs(v(out) - settled) gt lsb
let settle_us = (vecmax(time * outside) - change) * 1e6
let final_lsb = (settled - low - (rail - low) * 224 / 256) / lsb
print settle_us final_lsb
.endc
.end
