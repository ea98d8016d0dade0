Bias and OTA start-up on a supply ramped from zero

* SUPPLY RAMP FROM ZERO IN 100 US
vdda vdda 0 pwl(0 0 100u {vdd})
vbias vdda vdda_bias 0

* BIAS AND OTA IN UNITY GAIN
xbias vdda_bias 0 vbp bitrim_bias
xota vdda 0 vbp inp out out bitrim_ota

* LADDER END AND LOAD
vin source 0 0.3
rladder source inp 24meg
cladder inp 0 0.6p
cload out 0 20p

.control
set num_threads=1
tran 0.2u 200u

* FINAL STATE
let bias_a = i(vbias)
let kick_vsg = v(vdda) - v(xbias.sense)
meas tran bias_final_a avg bias_a from=190u to=200u
meas tran out_final_v avg v(out) from=190u to=200u
meas tran kick_final_v avg kick_vsg from=190u to=200u
let bias_ua = 1e6 * bias_final_a
let out_mv = 1000 * out_final_v
let injector_vsg_mv = 1000 * kick_final_v
print bias_ua out_mv injector_vsg_mv

* Time for the bias to reach half its final current
let start_time_s = -1
meas tran start_time_s when bias_a=0.5*bias_final_a rise=1
if start_time_s gt 0
  let start_us = 1e6 * start_time_s
  print start_us
end

* The bias must land within a factor of three of its 0.3 uA nominal and
* the buffer within 5 mV of its input.
let bias_ok = (bias_ua gt 0.1) and (bias_ua lt 1.0)
let out_ok = abs(out_mv - 300) lt 5
let started = bias_ok and out_ok
print started
.endc

.end
