mean_loop loop gain, broken at VCTL
.param gt=55u
.param rpump=1meg
xdut GATE VBIAS VCTL VREF RST ITAIL VDD 0 mean_loop

vdd VDD 0 {vdd}
vbs VBS 0 0.9
rbs VBS VBIAS 1k
vref VREF 0 0.9
itail VDD ITAIL 2u
vrst RST 0 0

* The inductor keeps the loop closed for the operating point and opens it for AC,
* and the capacitor injects the test signal on the trim side.
lbrk VCTL VTRIM 1e12
cinj VTRIM VINJ 1
vinj VINJ 0 dc 0 ac 1

* pump stand-in, linearised
cg GATE 0 2p
rout GATE VMID {rpump}
vmid VMID 0 0.9
gtrim GATE 0 VTRIM VREF {gt}
* The trim gate stays on VCTL, as in the closed loop, and not on the injected side.
ctrim VCTL 0 85f
cw_vctl VCTL 0 10f   $ wire estimate

.control
set num_threads=1
foreach rp 1e6 3e6
alter rout $rp
echo "pump resistance $rp"
save v(GATE) v(VCTL) v(VTRIM) v(VBIAS) v(xdut.filt) v(xdut.zn)
op
let vctl_op = v(VCTL)
let gate_op = v(GATE)
echo "loop_vctl_op = $&vctl_op"
echo "loop_gate_op = $&gate_op"
ac dec 50 1 1e9
let lg = -v(VCTL)/v(VTRIM)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac fc WHEN lgdb=0 FALL=1
meas ac phc FIND lgph AT=fc
let pm = 180 + phc
let fcm = fc/1e6
echo "loop_crossover_mhz = $&fcm"
echo "loop_phase_margin_deg = $&pm"
let aota = mag(v(VCTL)/(v(xdut.filt)-v(VBIAS)))
let aotadb = db(aota)
meas ac again FIND aotadb AT=1
echo "ota_gain_db = $&again"
let lp = db(v(xdut.filt)/v(GATE))
meas ac fp WHEN lp=-3.0103 FALL=1
let fpm = fp/1e6
echo "lowpass_pole_mhz = $&fpm"
let zph = 180/pi*cph(v(VCTL)/(v(VCTL)-v(xdut.zn)))
meas ac fz WHEN zph=-45 RISE=1
let fzk = fz/1e3
echo "zero_khz = $&fzk"
end

* The 1 Mohm pump resistance puts a pole near 80 kHz, so the polarity is read
* with an integrating pump at 10 kHz, where a correct loop shows -180 deg.
alter rout 1e12
ac dec 50 1e3 1e6
let lg2 = -v(VCTL)/v(VTRIM)
let lgph2 = 180/pi*cph(lg2)
meas ac phlf FIND lgph2 AT=10e3
echo "loop_phase_lf_deg = $&phlf"
.endc
.end
