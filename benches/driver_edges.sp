driver_edges

.include $ROOT/benches/vrefl.inc

* The driver's output is timed at the middle of its swing, from vrefl to vrail.
.csparam middle={(vrefl + vrail) / 2}

* SUPPLIES
vddd vddd 0 {vdd}
vrail vrail 0 {vrail}
vhigh high 0 {vdd}

* CLOCK AND DATA
* d toggles every period on the rising clock edge, half a period from the sampling edge.
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
rclk clk_source clk 1k
vdata data_source 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)
rdata data_source d 1k

* FLIP-FLOP, DRIVER AND FIRST LADDER SECTION
xret vddd 0 clk d q qb bitrim_retime
xdrv vrail vrefl 0 qb out bitrim_driver
xr1 out ladder1 0 rhigh w=0.5u l=185u
xc1 ladder1 0 cap_cmim w=81.6u l=81.6u

* ON-RESISTANCE
* Each instance holds one device on with 10 mV across it, the pull-down's source on its own
* source at vrefl.
xup vrail 0 0 0 up bitrim_driver
vup up 0 {vrail-0.01}
xdown vrail down_source 0 high down bitrim_driver
vsource down_source 0 {vrefl}
vdown down 0 {vrefl+0.01}

.ic v(xret.master)=0 v(xret.slave)=0 v(ladder1)={(vrefl + vrail) / 2}

* Tighter truncation control holds edge times to about 1 ps without a small fixed step.
.option trtol=1

.control
save clk out vddd vrail vddd#branch vup#branch vdown#branch
tran 0.1n 480n

let half_vdd = v(vddd)[0]/2

* EDGE DELAYS
let rise_delay = -1
let fall_delay = -1
meas tran rise_delay trig v(clk) val=half_vdd fall=1 td=300n targ v(out) val=middle rise=1 td=300n
meas tran fall_delay trig v(clk) val=half_vdd fall=1 td=400n targ v(out) val=middle fall=1 td=400n

* ON-RESISTANCE
let up_current = 0
let down_current = 0
meas tran up_current find vup#branch at=200n
meas tran down_current find vdown#branch at=200n

* LOGIC POWER
* Two whole clock periods, each with one rising and one falling output.
let logic_current = 1
meas tran logic_current avg vddd#branch from=230n to=480n

* FIGURES
if (rise_delay gt 0) and (rise_delay lt 2e-9) and (fall_delay gt 0) and (fall_delay lt 2e-9)
  let rise_ns = rise_delay*1e9
  let fall_ns = fall_delay*1e9
  let skew_ns = rise_ns - fall_ns
  print rise_ns fall_ns skew_ns
else
  echo "error: no driver edge within 2 ns of the sampling clock edge"
end
if (up_current gt 0) and (down_current lt 0)
  let ron_up_ohm = 0.01/up_current
  let ron_down_ohm = -0.01/down_current
  print ron_up_ohm ron_down_ohm
else
  echo "error: on-resistance current missing or of the wrong sign"
end
if logic_current lt 0
  let logic_uw = -logic_current*v(vddd)[0]*1e6
  print logic_uw
else
  echo "error: flip-flop supply current missing"
end
.endc

.end
