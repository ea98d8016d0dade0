BITRIM output error and power at one code
.include $ROOT/benches/chain.inc

.control
save v(out) i(vdda) i(vddd) i(vrail) v(xdut.xret.master) v(xdut.xret.master_b) v(xdut.xret.slave) v(xdut.xret.slave_b)
let period = 256 * 125n
let first = warm
let second = warm + period
let stop = warm + 2 * period
set retried_runs = 0
set stopped_us = 0
tran 1n $&stop 0 20n
let reached = time[length(time) - 1]

* RUN LENGTH
* ngspice stops now and then on a time step below its minimum as the master latch flips
* (design notes, Chain benches). The run is then repeated from the start on a 10 ns step
* limit, and last with trapezoidal integration, which land their time points elsewhere, as
* the trim readings are. Each stop is printed, and chain_us counts the stopped runs too.
if reached lt stop - 1n
  echo "stopped at $&reached s; run again on a 10 ns step limit"
  let stopped_us = $stopped_us + reached * 1e6
  set stopped_us = "$&stopped_us"
  set retried_runs = 1
  tran 1n $&stop 0 10n
  let reached = time[length(time) - 1]
end
if reached lt stop - 1n
  echo "stopped at $&reached s; run again with trapezoidal integration"
  let stopped_us = $stopped_us + reached * 1e6
  set stopped_us = "$&stopped_us"
  set retried_runs = 2
  option method=trap
  tran 1n $&stop 0 20n
  let reached = time[length(time) - 1]
end
echo "retried_runs = $retried_runs"
if reached lt stop - 1n
  echo "error: the transient stopped at $&reached s"
  quit 1
end
let chain_us = $stopped_us + reached * 1e6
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

* SETTLING CHECK
let lsb = rail / 256
let drift = abs(out2 - out1) / lsb
if drift gt 0.02
  echo "error: output moved $&drift LSB between the last two stream periods"
else
  let output_v = out2
  let error_lsb = (out2 - target) / lsb
  let analog_uw = -(ia * supply + ir * rail) * 1e6
  let logic_uw = -id * supply * 1e6
  print output_v error_lsb analog_uw logic_uw
end
.endc
.end
