nampulse trim range: trim current at the ends of the loop's VCTL range, gate at both ends of its range
xbias iref vbp vbpc vbn vbnc vref itail vswh vswh VDD 0 bias_mirror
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
* results go through variables because every op starts a new plot
op
let top = v(vdd) - 0.35
set top = "$&top"
foreach level 0.55 1.25
  alter vgate dc = $level
  alter vctl dc = 0
  op
  let off = i(vgate)
  set off = "$&off"
  alter vctl dc = 0.35
  op
  let trim_low_unit = ($off - i(vgate)) / 20e-6
  echo "trim_low_unit = $&trim_low_unit"
  alter vctl dc = $top
  op
  let trim_high_unit = ($off - i(vgate)) / 20e-6
  echo "trim_high_unit = $&trim_high_unit"
end
.endc
.end
