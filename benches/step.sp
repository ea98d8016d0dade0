BITRIM settling from code 32 to code 224
.include $ROOT/benches/chain.inc
.param code=32 final=224 change=1.03u
.csparam change={change}

.control
save v(out)
let period = 256 * 125n
let stop = 381u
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
let start = stop - period
meas tran settled avg v(out) from=$&start to=$&stop

* LAST TIME OUTSIDE 1 LSB
let lsb = rail / 256
let outside = abs(v(out) - settled) gt lsb
let settle_us = (vecmax(time * outside) - change) * 1e6
let final_lsb = (settled - rail * 224 / 256) / lsb
print settle_us final_lsb
.endc
.end
