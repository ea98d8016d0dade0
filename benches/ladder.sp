BITRIM ladder ripple, driven by the first-order stream through the drawn driver
.param tclk=125n
.param level={vrail * code / 256}
.csparam rail={vrail}
.csparam clock={tclk}

* SUPPLY
vrail vrail 0 {vrail}

* STREAM
* Slot j carries floor(j code / 256) - floor((j - 1) code / 256), so slot 0 holds the carry
* that ends a stream period, as the chain's flip-flop does at its start. The last 1 ns of
* each slot ramps to the next slot's level. The driver inverts, so the source is the
* complement at core levels.
.func slot(j) {floor(j * code / 256) - floor((j - 1) * code / 256)}
bstream source 0 v = {vdd} * (1 - slot(floor(time / tclk))
+ - (slot(floor(time / tclk) + 1) - slot(floor(time / tclk)))
+ * max(0, time - tclk * floor(time / tclk) - tclk + 1n) / 1n)
rsource source in 1k

* The B source sets no time points of its own, so a pulse source marks every ramp.
vedges edges 0 pulse(0 1 {tclk - 1n} 1n 1n {tclk / 2} {tclk})
redges edges 0 1meg

* DRIVER, LADDER AND BUFFER INPUT
xdrv vrail 0 0 in drv bitrim_driver
xlad drv out 0 bitrim_ladder
xinput out 0 cap_cmim w=2.6u l=2.6u  ; OTA input in unity gain (9 fF) and its wire

* SETTLED START
* Every node starts at the driver's average except the first, which sits below it by the ramp
* that it climbs over one slot of each stream period: vrail T / tau1 (128 - code + g / 2) / 256,
* with g the largest power of two dividing the code. The first run below sets both the
* average and tau1.
.param start={level}
.param tau1=6u
.param g={code - 2*floor(code/2) > 0 ? 1 : (code - 4*floor(code/4) > 0 ? 2 : (code - 8*floor(code/8) > 0 ? 4
+ : (code - 16*floor(code/16) > 0 ? 8 : (code - 32*floor(code/32) > 0 ? 16 : (code - 64*floor(code/64) > 0 ? 32
+ : (code - 128*floor(code/128) > 0 ? 64 : 128))))))}
.param n1start={start - vrail * tclk / tau1 * (128 - code + g / 2) / 256}
.ic v(xlad.n1)={n1start} v(xlad.n2)={start} v(xlad.n3)={start} v(out)={start}

.control
save v(out) v(drv) v(xlad.n1)
let period = 256 * clock
let first = period
let second = 2 * period
let stop = 3 * period

* DRIVER AVERAGE AND FIRST NODE
* The driver's unequal edges move its average a few tenths of a LSB from code/256, and the
* RC of the first node moves by 0.61 to 1.46 over the corners. Either error left in the start
* excites the ladder's slow mode, so one stream period sets both. tau1 comes from the first
* node's climb over slot 0, which holds a one.
tran 1n $&period 0 20n
let climb = clock - 1n
let drive = -1
let slot_drive = -1
let slot_node = -1
let climbed = -1
meas tran drive avg v(drv) from=0 to=$&period
meas tran slot_drive avg v(drv) from=0 to=$&climb
meas tran slot_node avg v(xlad.n1) from=0 to=$&climb
meas tran climbed find v(xlad.n1) at=$&climb
let rise = climbed - v(xlad.n1)[0]
if (drive lt 0) or (slot_drive lt 0) or (slot_node lt 0) or (rise le 0)
  echo "error: no driver average or first node climb in the first stream period"
  quit 1
end
let first_tau = (slot_drive - slot_node) * climb / rise
let tau1_us = first_tau * 1e6
print tau1_us
alterparam start = $&drive
alterparam tau1 = $&first_tau
reset

* RIPPLE RUN
tran 1n $&stop 0 20n

* RUN LENGTH
* A stop on a too-small time step is not run again here: it fails the run and its row.
echo "retried_runs = 0"
let reached = time[length(time) - 1]
if reached lt stop - 1n
  echo "error: the transient stopped at $&reached s"
  quit 1
end

* TWO LAST PERIODS
meas tran out1 avg v(out) from=$&first to=$&second
meas tran out2 avg v(out) from=$&second to=$&stop
meas tran high max v(out) from=$&second to=$&stop
meas tran low min v(out) from=$&second to=$&stop

* SETTLING CHECK
let lsb = rail / 256
let drift = abs(out2 - out1) / lsb
if drift gt 0.02
  echo "error: ladder output moved $&drift LSB between the last two stream periods"
else
  let ripple_lsb = (high - low) / lsb
  print ripple_lsb
end
.endc
.end
