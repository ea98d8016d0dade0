BITRIM output error and power at one code
.include $ROOT/benches/chain.inc

.control
save v(out) i(vdda) i(vddd) i(vrail) i(vlow) v(xdut.xret.master) v(xdut.xret.master_b) v(xdut.xret.slave) v(xdut.xret.slave_b)
let period = 256 * 125n
let first = warm
let second = warm + period
let stop = warm + 2 * period
tran 1n $&stop 0 20n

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

meas tran out1 avg v(out) from=$&first to=$&second
meas tran out2 avg v(out) from=$&second to=$&stop
meas tran ia avg i(vdda) from=$&second to=$&stop
meas tran id avg i(vddd) from=$&second to=$&stop
meas tran ir avg i(vrail) from=$&second to=$&stop
meas tran il avg i(vlow) from=$&second to=$&stop

* SETTLING CHECK
let drift = abs(out2 - out1) / lsb
if drift gt 0.02
  echo "error: output moved $&drift LSB between the last two stream periods"
else
  let output_v = out2
  let error_lsb = (out2 - target) / lsb
  let analog_uw = -(ia * supply + ir * rail + il * low) * 1e6
  let logic_uw = -id * supply * 1e6
  let vrefl_sink_ua = il * 1e6
  print output_v error_lsb analog_uw logic_uw vrefl_sink_ua
end
.endc
.end
