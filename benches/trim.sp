nampulse trim range: trim current at the ends of the loop's VCTL range, gate at both ends of its range
xbias iref vbp vbpc vbn vbnc vref itail VDD 0 bias_mirror
xpump gate vctl 0 VDD 0 VDD 0 VDD vbp vbpc vbn vbnc VDD 0 pump_core

vdd VDD 0 {vdd}
bref_src 0 iref I = 20e-6 * min(1, max(0, (v(vdd) - v(iref)) / 0.1))
rref_src iref 0 10meg
vitail itail 0 0.9
vgate gate 0 0.9
vctl vctl 0 0

.control
set num_threads=1
* every sink steered to VDD, so the gate current is the source less the trim
foreach level 0.55 1.25
  alter vgate dc = $level
  dc vctl 0 1.98 0.005
  let top = v(vdd)[0] - 0.35
  meas dc off find i(vgate) at=0
  meas dc low find i(vgate) at=0.35
  meas dc high find i(vgate) at=$&top
  let trim_low_unit = (off - low) / 20e-6
  let trim_high_unit = (off - high) / 20e-6
  echo "trim_low_unit = $&trim_low_unit"
  echo "trim_high_unit = $&trim_high_unit"
end
.endc
.end
