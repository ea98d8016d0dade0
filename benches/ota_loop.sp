OTA and bias in unity gain, loop gain at {vin}

* SUPPLY
* The bias cell draws through its own zero-volt source so both currents can be read.
vdda vdda 0 dc {vdd} ac 0
vbias vdda vdda_bias 0

* BIAS AND OTA
xbias vdda_bias 0 vbp bitrim_bias
xota vdda 0 vbp inp feedback out bitrim_ota

* LADDER END AND LOAD
* The ladder's output resistance, its last node and the bias line are kit devices, so the same
* deck serves the drawn cells. The 7.41 mm rhigh is 24 MOhm at tt and adds about 0.35 pF of its
* own at the input end, beside the 0.6 pF MIM. The zero-volt source reads the input current.
vin source 0 {vin}
vinput source feed 0
xrladder feed inp 0 rhigh w=0.5e-6 l=7412e-6
xcladder inp 0 cap_cmim w=20e-6 l=20e-6  ; 0.6 pF
xcload out 0 cap_cmim w=115.5e-6 l=115.5e-6  ; 20 pF

* LOOP BREAK
* The loop is cut at the inverting gate, whose impedance is far above the output's,
* so a series voltage injection returns the loop gain directly and closes the loop at DC.
vloop feedback out dc 0 ac 1

.control
set num_threads=1

* OPERATING POINT
op
let offset_mv = 1000 * (v(out) - v(inp))
let input_pa = 1e12 * i(vinput)
let bias_ua = 1e6 * i(vbias)
let ota_ua = -1e6 * i(vdda) - bias_ua
let tail_headroom_mv = 1000 * (v(vdda) - v(xota.tail))
let pair_headroom_mv = 1000 * (v(xota.tail) - v(xota.fold2))
let sink_headroom_mv = 1000 * v(xota.fold2)
print offset_mv input_pa bias_ua ota_ua tail_headroom_mv pair_headroom_mv sink_headroom_mv

* LOOP GAIN
ac dec 20 1m 100meg
let loop = -v(out) / v(feedback)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
wrdata bode.txt loop_db loop_deg
let ugf_hz = -1
let gain_db = -1000
let phase_low_deg = -1000
let phase_ugf_deg = -1000
meas ac ugf_hz when loop_db=0 fall=1
meas ac gain_db find loop_db at=1m
meas ac phase_low_deg find loop_deg at=1m
if ugf_hz lt 0
  echo "error: the loop gain never falls through 0 dB"
else
  meas ac phase_ugf_deg find loop_deg at=ugf_hz
end

* The lowest point must sit far below the first pole to stand for DC.
if (gain_db lt 0) or (abs(phase_low_deg) gt 1) or (phase_ugf_deg lt -900)
  echo "error: loop gain has no flat start or no phase at crossing"
else
  let pm_deg = 180 + phase_ugf_deg
  print pm_deg ugf_hz gain_db
end

* SUPPLY REJECTION NEAR DC
alter vloop acmag=0
alter vdda acmag=1
ac lin 1 1m 1m
let psrr_db = -db(v(out))
print psrr_db

* OFFSET DRIFT FROM 0 C TO 70 C
dc temp 0 70 70
let offset_sweep = 1000 * (v(out) - v(inp))
let drift_uv_per_k = 1000 * (offset_sweep[1] - offset_sweep[0]) / 70
print drift_uv_per_k
.endc

.end
