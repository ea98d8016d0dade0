BITRIM driver level, the first-order stream through the drawn driver into the ladder
.include $ROOT/benches/vrefl.inc
.param tclk=125n
.param level={vrefl + (vrail - vrefl) * code / 256}
.csparam rail={vrail}
.csparam clock={tclk}
.csparam count={code}

* SUPPLIES
vrail vrail 0 {vrail}

* STREAM
* Slot j carries floor(j code / 256) - floor((j - 1) code / 256), and the last 1 ns of each
* slot ramps to the next slot's level. The driver inverts, so the source is the complement
* at core levels.
.func slot(j) {floor(j * code / 256) - floor((j - 1) * code / 256)}
bstream source 0 v = {vdd} * (1 - slot(floor(time / tclk))
+ - (slot(floor(time / tclk) + 1) - slot(floor(time / tclk)))
+ * max(0, time - tclk * floor(time / tclk) - tclk + 1n) / 1n)
rsource source in 1k

* The B source sets no time points of its own, so a pulse source marks every ramp.
vedges edges 0 pulse(0 1 {tclk - 1n} 1n 1n {tclk / 2} {tclk})
redges edges 0 1meg

* DRIVER
xdrv vrail vrefl 0 in drv bitrim_driver

* LADDER
* Each resistor is one rhigh as long as its units in series, and each capacitor one
* cap_cmim of the same capacitance as its units.
xr1 drv n1 0 rhigh w=0.5u l=184.92u b=0    ; R1 0.60 MOhm
xc1 n1 0 cap_cmim w=81.36u l=81.36u        ; C1 9.94 pF
xr2 n1 n2 0 rhigh w=0.5u l=554.76u b=0     ; R2 1.80 MOhm
xc2 n2 0 cap_cmim w=47.39u l=47.39u        ; C2 3.38 pF
xr3 n2 n3 0 rhigh w=0.5u l=1479.36u b=0    ; R3 4.81 MOhm
xc3 n3 0 cap_cmim w=27.5u l=27.5u          ; C3 1.14 pF
xr4 n3 out 0 rhigh w=0.5u l=3082u b=0      ; R4 10.0 MOhm
xc4 out 0 cap_cmim w=16.1u l=16.1u         ; C4 0.39 pF
xinput out 0 cap_cmim w=2.6u l=2.6u        ; OTA input in unity gain (9 fF) and its wire

* SETTLED START
.ic v(n1)={level} v(n2)={level} v(n3)={level} v(out)={level}

.control
save v(drv)
let period = 256 * clock
let first = period
let second = 2 * period
let stop = 3 * period
tran 1n $&stop 0 20n

* RUN LENGTH
* A stop on a too-small time step is not run again here: it fails the run and its row.
echo "retried_runs = 0"
let reached = time[length(time) - 1]
if reached lt stop - 1n
  echo "error: the transient stopped at $&reached s"
  quit 1
end

* DRIVER AVERAGE
* One stream period of warm-up, then two whole periods measured apart.
let average1 = -1
let average2 = -1
meas tran average1 avg v(drv) from=$&first to=$&second
meas tran average2 avg v(drv) from=$&second to=$&stop
if (average1 lt 0) or (average2 lt 0)
  echo "error: no driver average over the last two stream periods"
  quit 1
end

* SETTLING CHECK
let lsb = (rail - low) / 256
let drift = abs(average2 - average1) / lsb
if drift gt 0.02
  echo "error: driver average moved $&drift LSB between the last two stream periods"
else
  let error_lsb = ((average1 + average2) / 2 - low - (rail - low) * count / 256) / lsb
  print error_lsb
end
.endc
.end
