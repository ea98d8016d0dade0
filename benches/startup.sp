Bias and OTA start-up from the zero-current state and on a slow supply ramp

* SUPPLY ALREADY UP
* The operating point holds vbp at vdda and vbn at 0, which is the state with no loop current,
* and the transient releases both at its first step. With no current anywhere, the nodes between
* series devices in the OTA float, and at ss, 0 C and 1.32 V the operating point found the matrix
* singular and fell back to a transient start that dropped the hold. A 1 TOhm shunt on every node
* gives them a DC path; it adds about 1 pA where the bias runs on 300 nA.
.option rshunt=1e12
vdda_up vdda_up 0 {vdd}
vbias_up vdda_up bias_up 0
xbias_up bias_up 0 vbp_up bitrim_bias
xota_up vdda_up 0 vbp_up inp_up out_up out_up bitrim_ota
vin_up source_up 0 0.3
xrladder_up source_up inp_up 0 rhigh w=0.5e-6 l=7412e-6  ; 24 MOhm
xcladder_up inp_up 0 cap_cmim w=20e-6 l=20e-6  ; 0.6 pF
xcload_up out_up 0 cap_cmim w=115.5e-6 l=115.5e-6  ; 20 pF
.ic v(vbp_up)={vdd} v(xbias_up.vbn)=0

* SUPPLY RAMP FROM ZERO IN 1 MS
vdda_ramp vdda_ramp 0 pwl(0 0 1m {vdd})
vbias_ramp vdda_ramp bias_ramp 0
xbias_ramp bias_ramp 0 vbp_ramp bitrim_bias
xota_ramp vdda_ramp 0 vbp_ramp inp_ramp out_ramp out_ramp bitrim_ota
vin_ramp source_ramp 0 0.3
xrladder_ramp source_ramp inp_ramp 0 rhigh w=0.5e-6 l=7412e-6  ; 24 MOhm
xcladder_ramp inp_ramp 0 cap_cmim w=20e-6 l=20e-6  ; 0.6 pF
xcload_ramp out_ramp 0 cap_cmim w=115.5e-6 l=115.5e-6  ; 20 pF

.control
set num_threads=1
save i(vbias_up) i(vbias_ramp) v(xbias_up.deg) v(xbias_ramp.deg) v(xbias_up.vbn) v(vbp_up) v(vdda_up) v(out_up) v(inp_up) v(out_ramp) v(inp_ramp)
tran 1u 1.2m

* FINAL STATE
meas tran up_bias_a avg i(vbias_up) from=1.19m to=1.2m
meas tran up_loop_v avg v(xbias_up.deg) from=1.19m to=1.2m
meas tran up_out_v avg v(out_up) from=1.19m to=1.2m
meas tran up_in_v avg v(inp_up) from=1.19m to=1.2m
meas tran ramp_bias_a avg i(vbias_ramp) from=1.19m to=1.2m
meas tran ramp_loop_v avg v(xbias_ramp.deg) from=1.19m to=1.2m
meas tran ramp_out_v avg v(out_ramp) from=1.19m to=1.2m
meas tran ramp_in_v avg v(inp_ramp) from=1.19m to=1.2m
let bias_ua = 1e6 * up_bias_a
let ramp_bias_ua = 1e6 * ramp_bias_a
let follow_mv = 1000 * (up_out_v - up_in_v)
let ramp_follow_mv = 1000 * (ramp_out_v - ramp_in_v)
print bias_ua ramp_bias_ua follow_mv ramp_follow_mv

* START TIMES
* The loop current is read across the degeneration resistor, which carries no start-up current.
* Each time is the first simulated point at or above 90% of the final value, from time zero.
let up_late = time + 1 * (v(xbias_up.deg) lt 0.9 * up_loop_v)
let ramp_late = time + 1 * (v(xbias_ramp.deg) lt 0.9 * ramp_loop_v)
let up_reached = vecmin(up_late)
let ramp_reached = vecmin(ramp_late)
* The start is only a start from zero current if the operating point held vbp at vdda and vbn
* at 0. What the loop then carries is the leakage of its devices at zero gate drive.
let up_held = (v(xbias_up.vbn)[0] lt 0.01) and (v(vbp_up)[0] gt v(vdda_up)[0] - 0.01)
let up_found = (up_reached lt 1) and up_held
let ramp_found = ramp_reached lt 1
if up_found
  let start_us = 1e6 * up_reached
  print start_us
else
  if up_held
    echo "error: the bias held at zero current never reached 90% of its final current"
  else
    echo "error: the operating point did not hold the bias at zero current"
  end
end
if ramp_found
  let ramp_start_us = 1e6 * ramp_reached
  print ramp_start_us
else
  echo "error: the bias on the ramp never reached 90% of its final current"
end

* The bias must land within a factor of three of its 0.3 uA nominal and
* each buffer within 5 mV of its input.
let bias_ok = (bias_ua gt 0.1) and (bias_ua lt 0.9) and (ramp_bias_ua gt 0.1) and (ramp_bias_ua lt 0.9)
let follow_ok = (abs(follow_mv) lt 5) and (abs(ramp_follow_mv) lt 5)
let started = bias_ok and follow_ok and up_found and ramp_found
print started
.endc

.end
