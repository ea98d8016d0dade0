BITRIM edge skew through the drawn flip-flop and driver into the first ladder section

.include $ROOT/benches/vrefl.inc

* The driver's output is timed at the middle of its swing, from vrefl to vrail.
.csparam middle={(vrefl + vrail) / 2}

* SUPPLIES
vddd vddd 0 {vdd}
vrail vrail 0 {vrail}

* CLOCK AND DATA
* d toggles on every rising clock edge, half a period from the sampling edge, so the driver
* rises after the falling clock edge at 322.5 ns and falls after the one at 447.5 ns.
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
rclk clk_source clk 1k
cclk clk 0 10f  ; clock wire from the logic
vdata data_source 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)
rdata data_source d 1k
cdata d 0 10f  ; stream wire from the modulator

* FLIP-FLOP AND DRIVER
xret vddd 0 clk d q qb bitrim_retime
xdrv vrail vrefl 0 qb drv bitrim_driver

* FIRST LADDER SECTION
* The ladder's own units: R1 two 91.73 um segments, 0.595 MOhm, and C1 eight 28.73 um squares,
* 9.94 pF.
xr1a drv r1 0 rhigh w=0.5u l=91.73u m=1 b=0
xr1b r1 n1 0 rhigh w=0.5u l=91.73u m=1 b=0
xc1 n1 0 cap_cmim w=28.73u l=28.73u m=8

* START STATE
* The flip-flop holds the d of its first clock phase, and n1 sits at the middle of a stream
* of equal halves.
.ic v(xret.master)=0 v(xret.master_b)={vdd} v(xret.slave)=0 v(xret.slave_b)={vdd}
.ic v(n1)={(vrefl + vrail) / 2}

* Tighter truncation control holds edge times to about 1 ps without a small fixed step.
.option trtol=1

.control
save clk drv vddd vrail xret.master xret.master_b xret.slave xret.slave_b
tran 0.1n 480n

* RUN LENGTH
let reached = time[length(time) - 1]
if reached lt 480n - 1p
  echo "error: the transient stopped at $&reached s"
  quit 1
end

* START STATE CHECK
* ngspice only warns about an .ic on a node that is missing, so each latch node must exist
* and start where it was set. A node that is missing leaves its error at 1 V.
let high = v(vddd)[0]
let master_error = 1
let master_b_error = 1
let slave_error = 1
let slave_b_error = 1
let master_error = abs(v(xret.master)[0])
let master_b_error = abs(v(xret.master_b)[0] - high)
let slave_error = abs(v(xret.slave)[0])
let slave_b_error = abs(v(xret.slave_b)[0] - high)
let start_error = master_error + master_b_error + slave_error + slave_b_error
if start_error gt 0.01
  echo "error: the latch nodes started $&start_error V away from their start state"
  quit 1
end

let half_vdd = high / 2

* EDGE DELAYS
let rise_delay = -1
let fall_delay = -1
meas tran rise_delay trig v(clk) val=half_vdd fall=1 td=300n targ v(drv) val=middle rise=1 td=300n
meas tran fall_delay trig v(clk) val=half_vdd fall=1 td=400n targ v(drv) val=middle fall=1 td=400n
if (rise_delay le 0) or (rise_delay ge 2n) or (fall_delay le 0) or (fall_delay ge 2n)
  echo "error: no driver edge within 2 ns of the sampling clock edge"
  quit 1
end

* FIGURES
let rise_ns = rise_delay * 1e9
let fall_ns = fall_delay * 1e9
let skew_ns = rise_ns - fall_ns
print rise_ns fall_ns skew_ns
.endc
.end
